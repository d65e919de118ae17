import argparse
import csv
import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")

# Command benches name no netlist, so their source is stated here by bench
COMMAND_SOURCES = {
    "refresh": "sequencer RTL in Icarus",
    "logic": "sequencer RTL in Icarus",
    "model": "real-number model against the extracted core",
    "flow": "sequencer routed with the stock flow",
}

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    bench: str
    values: list = field(default_factory=list)   # (corner, qualifier, value, netlist)


# CONFIGURATION
def load_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    root = path.parent.parent
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(root / include)
        for key in merged:
            merged[key] += part[key]
        merged.setdefault("kind", part.get("kind"))
    for key in merged:
        if key != "kind":
            merged[key] += config.get(key, [])
    if "kind" in config:
        merged["kind"] = config["kind"]
    return merged


def spec_rows(config):
    rows = {}
    for spec in config["spec"]:
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"row {spec['name']} has no limit")
        rows[spec["name"]] = Row(spec["name"], spec.get("about", ""), spec.get("unit", ""),
                                 spec.get("min"), spec.get("max"), bool(spec.get("stretch")),
                                 spec["figure"].split(".")[0])
    return rows


# VALUES
def read_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    reader = csv.DictReader(text.splitlines())
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)} (columns {reader.fieldnames})")
    entries = []
    for number, line in enumerate(reader, start=2):
        if None in line or any(line[name] in (None, "") for name in ("row", "where", "value", "netlist")):
            raise DatasheetError(f"{path}, line {number}: the line is short or has empty fields")
        try:
            value = float(line["value"])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {line['value']!r} is not a number") from None
        entries.append((line["row"], line["where"], value, line["unit"], line["netlist"]))
    if not entries:
        raise DatasheetError(f"{path}: no values")
    return entries


def split_where(where, corners):
    """A corner name, then what the row adds to it (supply, sample, statistic)."""
    head = re.split(r"[ ,]", where, maxsplit=1)[0]
    if head not in corners:
        raise DatasheetError(f"{where!r} names no corner of the configuration ({', '.join(corners)})")
    return head, where[len(head):].lstrip(" ,")


def attach(rows, entries, corners):
    for name, where, value, unit, netlist in entries:
        if name not in rows:
            raise DatasheetError(f"values.csv holds row {name}, which the configuration does not have")
        row = rows[name]
        if unit and row.unit and unit != row.unit:
            raise DatasheetError(f"row {name} is in {row.unit}, and values.csv gives {unit}")
        corner, qualifier = split_where(where, corners)
        row.values.append((corner, qualifier, value, netlist))


# WORST PICK
def margin(row, value):
    """Distance inside the limit, negative outside it."""
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins)


def worst(row, values=None):
    values = row.values if values is None else values
    if not values:
        return None
    return min(values, key=lambda entry: margin(row, entry[2]))


# STATUS FROM THE RUN
def statuses(table_path, rows):
    """Each row's status as signoff's own table gives it, without the netlist words."""
    path = Path(table_path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise DatasheetError(f"{path}: the table has no header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}: the table has no Row or Status column")
    by_label = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a line has {len(cells)} cells, the header {len(header)}")
        by_label[cells[header.index("Row")]] = cells[header.index("Status")]
    found = {}
    for row in rows.values():
        label = row.about or row.name
        if label not in by_label:
            raise DatasheetError(f"{path}: no line for row {row.name}")
        found[row.name] = re.sub(r" on the \w+", "", by_label[label])
    return found


def pending_keys(path, name):
    keys = set()
    if not Path(path).exists():
        return keys
    for line in Path(path).read_text().splitlines():
        key = line.split("#")[0].split()
        if key and key[0].startswith(f"{name}:spec:"):
            keys.add(key[0].split(":")[2])
    return keys


# SOURCE
def source(row, netlist, extracted, benches):
    kit = [cell for cell in extracted if cell.startswith("sky130_")]
    drawn = [cell for cell in extracted if not cell.startswith("sky130_")]
    if netlist == "configured":
        if "command" not in benches.get(row.bench, {}):
            raise DatasheetError(f"row {row.name}: netlist 'configured' on bench {row.bench}, which is no command")
        return COMMAND_SOURCES.get(row.bench, f"command bench {row.bench}")
    if netlist == "layout":
        if not drawn:
            raise DatasheetError(f"row {row.name}: netlist 'layout', and the run extracted no cell")
        return "extracted core and kit cells" if kit else "extracted core"
    if netlist == "schematic":
        # A configuration of kind models calls every row schematic, even where a cell was extracted
        return "extracted core, other blocks schematic" if drawn else "schematic"
    raise DatasheetError(f"row {row.name}: netlist {netlist!r} is not one that signoff writes")


# FORMAT
def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {number(row.low)}")
    if row.high is not None:
        parts.append(f"at most {number(row.high)}")
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")


def cell_text(row, values):
    if not values:
        return ""
    pick = worst(row, values)
    least = min(entry[2] for entry in values)
    greatest = max(entry[2] for entry in values)
    qualifier = re.sub(r",? ?sample \d+", "", pick[1]).strip(" ,")
    sigma = re.fullmatch(r"3sigma of (\d+) samples", qualifier)
    samples = sum(bool(re.search(r"sample \d+", entry[1])) for entry in values)
    detail = []
    if sigma:
        side = "less" if pick[2] == least else "plus"
        detail.append(f"mean {side} 3 sigma, {sigma[1]} samples")
    else:
        if qualifier:
            detail.append(qualifier)
        if samples:
            spread = f"all {number(least)}" if least == greatest else f"{number(least)} to {number(greatest)}"
            detail.append(f"{samples} samples, {spread}")
        elif len(values) > 1:
            detail.append(f"{len(values)} values, {number(least)} to {number(greatest)}")
    return number(pick[2]) + (f" ({', '.join(detail)})" if detail else "")


def table(rows, corners, status, pending, extracted, benches):
    used = [corner for corner in corners if any(value[0] == corner for row in rows.values() for value in row.values)]
    header = ["Row", "Limit", *used, "Worst", "Source", "Status"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows.values():
        cells = [f"`{row.name}`", limit_text(row)]
        cells += [cell_text(row, [value for value in row.values if value[0] == corner]) for corner in used]
        pick = worst(row)
        if pick is None:
            cells += ["", ""]
        else:
            cells.append(f"{number(pick[2])} at {pick[0]}")
            sources = sorted({source(row, value[3], extracted, benches) for value in row.values})
            cells.append(", ".join(sources))
        words = status[row.name]
        if row.name in pending:
            words += ", pending"
        cells.append(words)
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def about_table(rows):
    lines = ["| Row | Meaning |", "|---|---|"]
    for row in rows.values():
        about = row.about
        if not about and row.stretch:
            about = next((other.about for other in rows.values()
                          if other.bench == row.bench and other.about and not other.stretch), "")
            about = f"{about} (stretch)" if about else "stretch"
        lines.append(f"| `{row.name}` | {about} |")
    return "\n".join(lines)


# BENCH FIGURES
def bench_figures(spec_folder, corners):
    """Every 'name = number' line that a bench printed at a corner, as {bench: {figure: {corner: value}}}."""
    found = {}
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        for corner in corners:
            folder = bench / corner
            if not folder.is_dir():
                continue
            for log in ("run.log", "post.log"):
                if not (folder / log).exists():
                    continue
                for line in (folder / log).read_text(errors="replace").splitlines():
                    match = FIGURE_LINE.match(line.strip())
                    if match:
                        found.setdefault(bench.name, {}).setdefault(match[1], {})[corner] = float(match[2])
    return found


def figures_table(found, corners):
    if not found:
        raise DatasheetError("no bench of the run printed a figure at a corner")
    used = [corner for corner in corners
            if any(corner in values for figures in found.values() for values in figures.values())]
    lines = ["| Bench | Figure | " + " | ".join(used) + " |", "|" + "---|" * (len(used) + 2)]
    for bench, figures in found.items():
        for figure, values in figures.items():
            cells = [number(values[corner]) if corner in values else "" for corner in used]
            lines.append(f"| {bench} | `{figure}` | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# ONE RUN
def run_tables(values_path, config_path=None, figures=False):
    values_path = Path(values_path)
    spec_folder = values_path.parent
    run_folder = spec_folder.parent
    root = run_folder.parent.parent.parent
    report_path = run_folder / "report.json"
    name = None
    if report_path.exists():
        try:
            name = json.loads(report_path.read_text())["name"]
        except (ValueError, KeyError):
            raise DatasheetError(f"{report_path}: no configuration name") from None
    if config_path is None:
        if name is None:
            raise DatasheetError(f"{run_folder} has no report.json, so give the configuration with --config")
        config_path = root / "signoff" / f"{name}.toml"
    config_path = Path(config_path)
    name = name or config_path.stem
    config = load_config(config_path)

    corners = [corner["name"] for corner in config["corner"]]
    rows = spec_rows(config)
    attach(rows, read_values(values_path), corners)
    status = statuses(spec_folder / "table.md", rows)
    pending = pending_keys(config_path.parent / "pending", name)
    extracted = sorted(path.name for path in (run_folder / "cells").iterdir()) if (run_folder / "cells").is_dir() else []
    benches = {bench["name"]: bench for bench in config["bench"]}

    parts = [f"### {name}", "", table(rows, corners, status, pending, extracted, benches), "",
             about_table(rows)]
    if figures:
        parts += ["", figures_table(bench_figures(spec_folder, corners), corners)]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tapram.datasheet")
    parser.add_argument("values", nargs="+", type=Path, help="values.csv of a signoff run")
    parser.add_argument("--config", type=Path, action="append",
                        help="configuration of each run, in order, where its folder has no report.json")
    parser.add_argument("--figures", action="store_true", help="also every figure the benches printed at a corner")
    args = parser.parse_args(argv)
    configs = args.config or []
    if configs and len(configs) != len(args.values):
        parser.error("give one --config for every values.csv, or none")
    try:
        out = [run_tables(values, configs[index] if configs else None, args.figures)
               for index, values in enumerate(args.values)]
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
