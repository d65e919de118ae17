"""One table of the margin bench's runs at the corners and crossings, from their run folders."""

import argparse
import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURES = ("read_margin_mv", "one_below_vref_mv", "own_write_bracket")
CONDITIONS = re.compile(r"^\* run at (\w+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C(?:, res (\w+), cap \w+)?\s*$", re.M)
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")
SWITCH = re.compile(r"_own_write_replica_[-+0-9.]+")
CHANGE = re.compile(r"_(temp|vdd)_([-+0-9.]+)")
BRACKETS = {0: "present", 1: "own write"}


class SummaryError(ValueError):
    """A run folder or a run in it that cannot be read."""


@dataclass(frozen=True)
class Run:
    place: str
    conditions: str
    bracket: str
    sample: int   # 0 for a run without mismatch
    margin: float
    one_below: float


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SummaryError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SummaryError(f"{where}: {text} is not finite")
    return value


def read_values(folder):
    """The read_margin statistics that signoff wrote into values.csv, as a list of (where, value)."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise SummaryError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise SummaryError(f"{path}: the header is not {','.join(HEADER)}")
    found = []
    for line in lines[1:]:
        if len(line) != len(HEADER):
            raise SummaryError(f"{path}: a line has {len(line)} fields: {line}")
        if line[0] == "read_margin":
            found.append((line[1], number(line[2], path)))
    return found


def read_run(folder):
    """One run of the margin deck from its run.sp and run.log."""
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise SummaryError(f"{path} is missing")
    conditions = CONDITIONS.search(deck.read_text(errors="replace"))
    if not conditions:
        raise SummaryError(f"{deck}: no line says the process, supply and temperature of the run")
    process, vdd, temp, rescap = conditions.group(1), float(conditions.group(2)), float(conditions.group(3)), conditions.group(4) or "typical"
    printed = {}
    for name, text in VALUE.findall(log.read_text(errors="replace")):
        if name in FIGURES:
            if name in printed:
                raise SummaryError(f"{log}: {name} is printed twice")
            printed[name] = number(text, f"{log}, {name}")
    if missing := [name for name in FIGURES if name not in printed]:
        raise SummaryError(f"{log}: no figure {', '.join(missing)}, so the run gave no margin")
    bracket = BRACKETS.get(int(printed["own_write_bracket"])) if printed["own_write_bracket"] in (0, 1) else None
    if bracket is None:
        raise SummaryError(f"{log}: own_write_bracket is {printed['own_write_bracket']}, neither 0 nor 1")
    place, sample = folder.name, 0
    if match := SAMPLE.match(place):
        place, sample = match.group(1), int(match.group(2))
    place = CHANGE.sub(lambda match: f" {match.group(1)}={float(match.group(2)):g}", SWITCH.sub("", place))
    return Run(place, f"{process}, {temp:g} C, {vdd:g} V, R/C {rescap}", bracket, sample,
               printed["read_margin_mv"], printed["one_below_vref_mv"])


def read_folder(folder):
    """Every run under an output folder of `signoff sim ... margin`, checked against its values.csv."""
    folder = Path(folder)
    statistics_given = read_values(folder)
    runs = [read_run(path) for path in sorted((folder / "spec" / "margin").glob("*")) if path.is_dir()]
    if not runs:
        raise SummaryError(f"{folder}: no run of the margin bench")
    for group in summarize(runs):
        if group["samples"] < 2:
            continue
        if not any(math.isclose(value, group["three_sigma"], rel_tol=1e-6, abs_tol=1e-6) for _, value in statistics_given):
            raise SummaryError(f"{folder}: values.csv holds no read_margin of {group['three_sigma']:.5g} mV "
                               f"for the {group['samples']} samples at {group['place']}")
    return runs


def summarize(runs):
    """One group a place and bracket, in the order first met, with the samples' statistics."""
    groups = {}
    for run in runs:
        groups.setdefault((run.place, run.conditions, run.bracket, run.sample > 0), []).append(run)
    table = []
    for (place, conditions, bracket, sampled), members in groups.items():
        margins = [run.margin for run in members]
        if sampled and len(margins) < 2:
            raise SummaryError(f"{place}: one sample gives no sigma")
        mean = statistics.fmean(margins)
        sigma = statistics.stdev(margins) if sampled else None
        table.append({
            "place": place, "conditions": conditions, "bracket": bracket,
            "samples": len(members) if sampled else 0, "mean": mean, "sigma": sigma,
            "three_sigma": mean - 3 * sigma if sampled else None,
            "lowest": min(margins), "lowest_sample": min(members, key=lambda run: run.margin).sample,
            "one_below": min(run.one_below for run in members),
        })
    return table


def figure(group):
    """Mean less 3 sigma where sampled, the margin where not."""
    return group["three_sigma"] if group["samples"] else group["lowest"]


def worst(table):
    if not table:
        raise SummaryError("no group to pick from")
    return min(table, key=figure)


def misses(table, limit):
    """Groups of the own-write bracket under the limit. The present bracket is a state that no access produces."""
    return [group for group in table if group["bracket"] == BRACKETS[1] and figure(group) < limit]


def markdown(table):
    def shown(value):
        return "" if value is None else f"{value:.1f}"

    lines = ["| Corner | Devices, temperature, supply | Bracket of the 1 | Samples | Mean (mV) | Sigma (mV) "
             "| Mean less 3 sigma (mV) | Lowest (mV) | Lowest data 1 below vref (mV) |", "|---" * 9 + "|"]
    for group in table:
        lowest = shown(group["lowest"]) + (f" (sample {group['lowest_sample']})" if group["samples"] else "")
        lines.append(f"| {group['place']} | {group['conditions']} | {group['bracket']} | {group['samples'] or 'none'} "
                     f"| {shown(group['mean'])} | {shown(group['sigma'])} | {shown(group['three_sigma'])} | {lowest} "
                     f"| {shown(group['one_below'])} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="output folders of `signoff sim signoff/tapram.toml margin`")
    parser.add_argument("--out", help="also write the table here")
    parser.add_argument("--limit", type=float, help="fail when an own-write group is under this many mV")
    arguments = parser.parse_args(argv)
    try:
        runs = [run for folder in arguments.folders for run in read_folder(folder)]
        table = sorted(summarize(runs), key=lambda group: (group["place"], group["bracket"], group["samples"]))
        low = worst(table)
    except SummaryError as error:
        print(f"margin summary: {error}", file=sys.stderr)
        return 1
    missed = misses(table, arguments.limit) if arguments.limit is not None else []
    text = markdown(table) + f"\nLowest: {low['place']} ({low['bracket']}), {figure(low):.1f} mV\n"
    text += "".join(f"Missed: {group['place']} ({group['bracket']}), {figure(group):.1f} mV under {arguments.limit:g} mV\n"
                    for group in missed)
    print(text, end="")
    if arguments.out:
        Path(arguments.out).write_text(text)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
