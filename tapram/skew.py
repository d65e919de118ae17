import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tapram.crossings import DECKS, LOCKED, ROOT, figures, model_library, placed_deck

DECK = DECKS / "timing_skew.sp"
READS = {"15_to_7": "row 7 after row 15", "7_to_15": "row 15 after row 7"}
FIGURES = ["wrong_15_to_7", "wrong_7_to_15", "old_rwl15_v", "old_rwl7_v", "strobe_15_to_7_v", "strobe_7_to_15_v"]


@dataclass(frozen=True)
class Sweep:
    name: str
    parameter: str    # the deck's .param
    start: float
    stop: float
    step: float
    corners: tuple
    meaning: str


SWEEPS = {
    "tog": Sweep("tog", "skew", -1.0, 1.0, 0.1, ("tt", "ff_hot", "sf_cold"), "Skew of tog against the row bits"),
    "clk": Sweep("clk", "clk_delay", 0.0, 2.0, 0.25, ("ff_hot",), "Core clk late against tog and the row bits"),
}


@dataclass
class Point:
    corner: str
    value: float
    found: dict
    error: str = ""


def values(start, stop, step):
    count = int(round((stop - start) / step))
    if count < 0 or abs(start + count * step - stop) > 1e-9:
        raise ValueError(f"{start} to {stop} is not a whole number of {step} steps")
    return [round(start + index * step, 6) for index in range(count + 1)]


def set_parameter(text, name, value):
    text, found = re.subn(rf"^(\.param\b.*\b{name})=\S+", rf"\g<1>={value}", text, flags=re.M)
    if found != 1:
        raise ValueError(f"no single .param {name} in the deck")
    return text


def parse(output):
    """The deck's figures, or ValueError if the run failed or left a figure out."""
    failures = [line.strip() for line in output.splitlines() if "FAIL" in line]
    if failures:
        raise ValueError("; ".join(failures))
    found = figures(output)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    for read in READS:
        wrong = found[f"wrong_{read}"]
        if wrong != int(wrong) or not 0 <= wrong <= 16:
            raise ValueError(f"wrong_{read} = {wrong} is not a count of bits")
    return {name: found[name] for name in FIGURES}


def point_folder(out, sweep, corner, value):
    return out / sweep.name / corner / f"{value:+.2f}"


def run_point(sweep, corner, value, out):
    crossing = next(locked for locked in LOCKED if locked.name == corner)
    folder = point_folder(out, sweep, corner, value)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # ngspice's HSPICE mode expands the kit's binned models several times faster, as in the sign-off
        (folder / ".spiceinit").write_text("set ngbehavior=hs\n")
        models = model_library(crossing, folder)
        deck = placed_deck(DECK, crossing, folder, models)
        deck.write_text(set_parameter(deck.read_text(), sweep.parameter, value))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3600)
        (folder / "timing_skew.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            return Point(corner, value, {}, f"ngspice exited with {done.returncode}")
    except subprocess.TimeoutExpired:
        return Point(corner, value, {}, "time-out after 3600 s")
    except (ValueError, SystemExit) as problem:
        return Point(corner, value, {}, str(problem))
    return read_point(sweep, corner, value, out)


def read_point(sweep, corner, value, out):
    log = point_folder(out, sweep, corner, value) / "timing_skew.log"
    try:
        return Point(corner, value, parse(log.read_text()))
    except OSError as problem:
        return Point(corner, value, {}, f"{log}: {problem.strerror}")
    except ValueError as problem:
        return Point(corner, value, {}, str(problem))


# FIRST FAILURES
OLD_ROW = {"15_to_7": "old_rwl15_v", "7_to_15": "old_rwl7_v"}
OLD_ROW_LIMIT = 0.1   # V, as in the timing_read deck


def wrong_read(read):
    return lambda found: found[f"wrong_{read}"] > 0


def old_row_open(read):
    return lambda found: found[OLD_ROW[read]] > OLD_ROW_LIMIT


def first_failure(points, corner, side, failed):
    """The swept value nearest zero on one side (-1 or +1) at which failed(figures) holds, or None."""
    hits = [point.value for point in points if point.corner == corner and point.value * side >= 0 and failed(point.found)]
    return min(hits, key=lambda value: (abs(value), value * side)) if hits else None


def summary(sweep, points):
    lines = []
    sides = [side for side in (-1, 1) if (sweep.start if side < 0 else sweep.stop) * side > 0]
    for corner in sweep.corners:
        for read, words in READS.items():
            for side in sides:
                reached = [point.value for point in points if point.corner == corner and point.value * side >= 0]
                edge = max(reached, key=abs) if reached else 0.0
                wrong = first_failure(points, corner, side, wrong_read(read))
                opened = first_failure(points, corner, side, old_row_open(read))
                verdict = f"first wrong read at {wrong:+.2f} ns" if wrong is not None else f"no wrong read to {edge:+.2f} ns"
                verdict += (f", old row's RWL above {OLD_ROW_LIMIT} V from {opened:+.2f} ns" if opened is not None
                            else f", old row's RWL below {OLD_ROW_LIMIT} V to {edge:+.2f} ns")
                lines.append(f"{corner}, {sweep.name} {'late' if side > 0 else 'early'}, {words}: {verdict}")
    return lines


def table(sweep, points):
    lines = [f"| Corner | {sweep.parameter} (ns) | Wrong bits, 15 to 7 | Wrong bits, 7 to 15 | Old RWL15 (V) | Old RWL7 (V) |",
             "|---|---|---|---|---|---|"]
    for point in points:
        if point.error:
            lines.append(f"| {point.corner} | {point.value:+.2f} | run failed: {point.error} | | | |")
            continue
        found = point.found
        lines.append(f"| {point.corner} | {point.value:+.2f} | {found['wrong_15_to_7']:.0f} | {found['wrong_7_to_15']:.0f} "
                     f"| {found['old_rwl15_v']:.3f} | {found['old_rwl7_v']:.3f} |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", choices=sorted(SWEEPS), default="tog")
    parser.add_argument("--corners", help="comma-separated sign-off corners (default: the sweep's own)")
    parser.add_argument("--start", type=float, help="first swept value in ns (default: the sweep's own)")
    parser.add_argument("--stop", type=float, help="last swept value in ns")
    parser.add_argument("--out", default=str(ROOT / "build" / "skew"))
    parser.add_argument("-j", type=int, default=3)
    parser.add_argument("--logs", action="store_true", help="read the logs of an earlier sweep in --out instead of running")
    arguments = parser.parse_args()
    sweep = SWEEPS[arguments.sweep]
    corners = tuple(arguments.corners.split(",")) if arguments.corners else sweep.corners
    unknown = set(corners) - {locked.name for locked in LOCKED}
    if unknown:
        raise SystemExit(f"not a sign-off corner: {', '.join(sorted(unknown))}")
    start = sweep.start if arguments.start is None else arguments.start
    stop = sweep.stop if arguments.stop is None else arguments.stop
    sweep = Sweep(sweep.name, sweep.parameter, start, stop, sweep.step, corners, sweep.meaning)
    out = Path(arguments.out).resolve()
    jobs = [(corner, value) for corner in sweep.corners for value in values(sweep.start, sweep.stop, sweep.step)]
    action = read_point if arguments.logs else run_point
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(arguments.j) as pool:
        points = list(pool.map(lambda job: action(sweep, job[0], job[1], out), jobs))

    lines = table(sweep, points)
    errors = [point for point in points if point.error]
    if errors:
        lines += ["", f"{len(errors)} of {len(points)} runs failed, so no first failure is given."]
    else:
        lines += [""] + [f"- {line}" for line in summary(sweep, points)]
    text = "\n".join(lines) + "\n"
    (out / f"{sweep.name}.md").write_text(f"# {sweep.meaning}, {DECK.name}, extracted core\n\n" + text)
    print(text)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
