import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tapram import datasheet, measure, raw

ACCESS_LIMIT_NS = 12
DROOP_TEMPERATURES = (0, 25, 70)
DROOP_COLUMNS = ("time_us", "v_one", "v_zero")
HEADER_VECTORS = ("time", "vdd", "hdr_en", "xcore.vvdd", "pgood")
DPI = 100


class PlotError(ValueError):
    pass


def save(figure, png, source):
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI, metadata={"Description": f"Written by python3 -m tapram.plots from {source}"})
    plt.close(figure)


# READ ACCESS AT EACH CORNER
def access_points(values_path):
    """(corner, t_access_ns) of the read_access row, in the file's order."""
    points = [(where, value) for row, where, value, unit, netlist in datasheet.read_values(values_path)
              if row == "read_access"]
    if not points:
        raise PlotError(f"{values_path}: no read_access row")
    return points


def plot_access(values_paths, labels, png):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    corners = []
    for values_path in values_paths:
        corners += [where for where, _ in access_points(values_path) if where not in corners]
    width = 0.8 / len(values_paths)
    for index, (values_path, label) in enumerate(zip(values_paths, labels)):
        points = dict(access_points(values_path))
        place = [corners.index(corner) + (index - (len(values_paths) - 1) / 2) * width for corner in points]
        bars = axis.bar(place, list(points.values()), width, label=label)
        axis.bar_label(bars, fmt="%.2f", fontsize=7)
    axis.axhline(ACCESS_LIMIT_NS, color="red", linestyle="--", linewidth=1, label="limit, 12 ns")
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("read access (ns)")
    axis.set_ylim(0, ACCESS_LIMIT_NS * 1.15)
    axis.set_xlabel("corner")
    axis.legend(fontsize=7, loc="center right")
    save(figure, png, ", ".join(str(path) for path in values_paths))


# STORAGE NODE DROOP
def read_droop(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    reader = csv.DictReader(text.splitlines())
    missing = [name for name in DROOP_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array([[float(line[name]) for name in DROOP_COLUMNS] for line in reader])
    except (TypeError, ValueError):
        raise PlotError(f"{path}: a value is missing or not a number") from None
    if len(table) < 2:
        raise PlotError(f"{path}: fewer than two points")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: time does not increase")
    return table[:, 0], table[:, 1], table[:, 2]


def plot_droop(folder, png):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    colours = {0: "tab:blue", 25: "tab:green", 70: "tab:red"}
    for temperature in DROOP_TEMPERATURES:
        time, one, zero = read_droop(Path(folder) / f"droop_{temperature}C.csv")
        axis.plot(time, one, color=colours[temperature], label=f"stored 1, {temperature} C")
        axis.plot(time, zero, color=colours[temperature], linestyle="--", label=f"stored 0, {temperature} C")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("storage node (V)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    save(figure, png, folder)


# HEADER START-UP
def printed(log_text, name):
    match = re.search(rf"^{name} = (\S+)$", log_text, re.M)
    if not match:
        raise PlotError(f"the log prints no {name}")
    return float(match[1])


def header_run(run_folder):
    """The saved vectors and the start-up time of one run folder of the header bench."""
    run_folder = Path(run_folder)
    try:
        logged = (run_folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"{run_folder}: {error.strerror}") from None
    waves = raw.read(run_folder / "header.raw")
    for name in HEADER_VECTORS:
        raw.wave(waves, name)
    return waves, printed(logged, "t_startup_ns")


def corner_label(run_folder):
    match = re.match(r"\* run at \S+, ([\d.]+) V, (-?\d+) C", (Path(run_folder) / "run.sp").read_text())
    if not match:
        raise PlotError(f"{run_folder}: run.sp does not give its supply and temperature")
    return f"{Path(run_folder).name} ({match[1]} V, {match[2]} C)"


def plot_header(run_folders, png):
    figure, (rail, good) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for run_folder in run_folders:
        waves, startup = header_run(run_folder)
        enable = raw.wave(waves, "hdr_en")
        supply = raw.wave(waves, "vdd")[0]
        start = measure.first_crossing(waves["time"], enable, supply / 2)
        time = (waves["time"] - start) * 1e9
        label = corner_label(run_folder)
        line, = rail.plot(time, raw.wave(waves, "xcore.vvdd"), label=f"vvdd, {label}")
        good.plot(time, raw.wave(waves, "pgood"), color=line.get_color(), label=f"pgood, {label}")
        print(f"{run_folder}: t_startup_ns = {startup}")
    rail.set_ylabel("vvdd (V)")
    good.set_ylabel("pgood (V)")
    good.set_xlabel("time after hdr_en rises (ns)")
    rail.set_xlim(-5, 100)
    rail.legend(fontsize=7, loc="lower right")
    good.legend(fontsize=7, loc="lower right")
    for axis in (rail, good):
        axis.grid(alpha=0.3)
    save(figure, png, ", ".join(str(folder) for folder in run_folders))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tapram.plots")
    plots = parser.add_subparsers(dest="plot", required=True)
    access = plots.add_parser("access", help="read access at each corner from values.csv files")
    access.add_argument("values", nargs="+", type=Path)
    access.add_argument("--label", action="append", help="legend entry of each values.csv, in order")
    access.add_argument("--png", type=Path, default=Path("doc/access_vs_corner.png"))
    droop = plots.add_parser("droop", help="storage node droop from the model's records")
    droop.add_argument("folder", type=Path)
    droop.add_argument("--png", type=Path, default=Path("doc/droop_vs_time.png"))
    header = plots.add_parser("header", help="header start-up from run folders of the header bench")
    header.add_argument("runs", nargs="+", type=Path)
    header.add_argument("--png", type=Path, default=Path("doc/header_startup.png"))
    args = parser.parse_args(argv)

    try:
        if args.plot == "access":
            labels = args.label or [str(path) for path in args.values]
            if len(labels) != len(args.values):
                parser.error("give one --label for every values.csv, or none")
            plot_access(args.values, labels, args.png)
        elif args.plot == "droop":
            plot_droop(args.folder, args.png)
        else:
            plot_header(args.runs, args.png)
    except (PlotError, datasheet.DatasheetError, raw.RawError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
