import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# A transistor's footprint is its channel with one contacted diffusion on each side, as the
# schematics' ad = w x 0.29 has it.
DIFFUSION_UM = 0.29
UTILIZATION = 0.7   # placed area over cell area, for kit cells and hand-written gates alike

KIT = Path(os.environ.get("PDK_ROOT", "$PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
KIT_LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
           "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
MIM = "sky130_fd_pr__cap_mim_m3_1"


class AreaError(ValueError):
    pass


@dataclass
class Parts:
    footprint: float = 0.0   # um², transistors
    mim: float = 0.0         # um², capacitor plates
    transistors: int = 0
    kit: dict = field(default_factory=dict)   # kit cell name: count

    def add(self, other):
        self.footprint += other.footprint
        self.mim += other.mim
        self.transistors += other.transistors
        for name, count in other.kit.items():
            self.kit[name] = self.kit.get(name, 0) + count


# NETLISTS
def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[munpfk])?", text.lower())
    if not match:
        raise AreaError(f"{text!r} is not a number")
    scale = {None: 1, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale[match[2]]


def evaluate(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = text[1:-1]
        if not re.fullmatch(r"[\w\s.+\-*/()]+", expression):
            raise AreaError(f"expression {text} is not plain arithmetic")
        try:
            return float(eval(expression, {"__builtins__": {}}, dict(params)))
        except (NameError, SyntaxError, ZeroDivisionError) as error:
            raise AreaError(f"expression {text}: {error}") from None
    return spice_number(text)


def read_subcircuits(paths):
    """{name: (default parameters, element lines)} from SPICE files, with continuations joined."""
    circuits = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise AreaError(f"{path}: {error.strerror}") from None
        lines = []
        for line in text.splitlines():
            line = line.split(";")[0].split("$ ")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                circuits[name] = (defaults, [])
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name is not None:
                circuits[name][1].append(words)
    return circuits


def parts_of(name, circuits, params=None):
    if name not in circuits:
        raise AreaError(f"subcircuit {name} is not defined")
    defaults, elements = circuits[name]
    scope = {key: evaluate(value, {}) for key, value in defaults.items()}
    scope.update(params or {})
    parts = Parts()
    for words in elements:
        if not words[0].lower().startswith("x"):
            continue
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        values = {key.lower(): evaluate(value, scope) for key, value in settings.items()}
        if "m" in values or "mult" in values:
            raise AreaError(f"{words[0]} in {name} has a multiplier, which this count does not follow")
        if model in MOSFETS:
            if "w" not in values or "l" not in values:
                raise AreaError(f"{words[0]} in {name} has no w or l")
            parts.footprint += values["w"] * (values["l"] + 2 * DIFFUSION_UM)
            parts.transistors += 1
        elif model == MIM:
            parts.mim += values["w"] * values["l"]
        elif model.startswith("sky130_fd_sc_hd__"):
            parts.kit[model] = parts.kit.get(model, 0) + 1
        else:
            parts.add(parts_of(model, circuits, values))
    return parts


# KIT CELLS
def liberty_areas(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaError(f"{path}: {error.strerror}") from None
    areas = {}
    for match in re.finditer(r'cell \("([^"]+)"\)\s*\{.*?area\s*:\s*([\d.]+)', text, re.S):
        areas.setdefault(match[1], float(match[2]))
    if not areas:
        raise AreaError(f"{path}: no cell areas")
    return areas


def kit_footprints(path, names):
    """Transistor footprint of each named kit cell, from the kit's SPICE netlist (lengths in u)."""
    circuits = read_subcircuits([path])
    found = {}
    for name in names:
        if name not in circuits:
            raise AreaError(f"{path}: no subcircuit {name}")
        # The kit writes lengths under a 1e-6 scale, so w=420000u is 0.42 um
        total = 0.0
        for words in circuits[name][1]:
            settings = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" in settings and "l" in settings:
                total += spice_number(settings["w"]) * (spice_number(settings["l"]) + 2 * DIFFUSION_UM)
        if total == 0:
            raise AreaError(f"{path}: subcircuit {name} has no transistor")
        found[name] = total
    return found


def sequencer_cells(path):
    """{kit cell: count} and the total cell area from a Yosys stat report."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaError(f"{path}: {error.strerror}") from None
    cells = {match[2]: int(match[1]) for match in re.finditer(r"^\s+(\d+)\s+[\d.E+]+\s+(sky130_fd_sc_hd__\w+)\s*$", text, re.M)}
    total = re.search(r"Chip area for module '\\?(\w+)':\s*([\d.]+)", text)
    if not cells or not total:
        raise AreaError(f"{path}: no cell list or no chip area")
    return cells, float(total[2])


# ESTIMATE
def estimate(spice_files, stat, top="tapram_core", core="tapram_array", liberty=KIT_LIBERTY, kit_spice=KIT_SPICE):
    circuits = read_subcircuits(spice_files)
    if top not in circuits:
        raise AreaError(f"subcircuit {top} is not defined")
    areas = liberty_areas(liberty)
    sequencer, sequencer_area = sequencer_cells(stat)

    # Layout factor: cell area over transistor footprint on the sequencer's own kit cells
    footprints = kit_footprints(kit_spice, sequencer)
    drawn = sum(count * areas[name] for name, count in sequencer.items())
    factor = drawn / sum(count * footprints[name] for name, count in sequencer.items())

    blocks = {}
    for words in circuits[top][1]:
        if not words[0].lower().startswith("x"):
            continue
        model = words[-1]
        if model == core:
            continue
        parts = parts_of(model, circuits)
        blocks.setdefault(model, [0, parts])[0] += 1

    lines = []
    for model, (count, parts) in blocks.items():
        kit = sum(number * areas[name] for name, number in parts.kit.items())
        cell = count * (parts.footprint * factor + kit)
        lines.append((model, count, count * parts.transistors, cell, count * parts.mim))
    lines.append(("sequencer (synthesized)", 1, None, sequencer_area, 0.0))
    return factor, lines


def core_area(path, core="tapram_array"):
    """The drawn core's area as the lvs check of a signoff run recorded it."""
    try:
        figures = json.loads(Path(path).read_text())["checks"]["lvs"]["figures"]
        return float(figures[f"{core}.area_um2"]["value"])
    except OSError as error:
        raise AreaError(f"{path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise AreaError(f"{path}: no lvs figure {core}.area_um2") from None


def report(factor, lines, core=None):
    out = [f"Layout factor {factor:.2f} (kit cell area over transistor footprint, on the sequencer's cells), "
           f"placement utilization {UTILIZATION:.0%}.", "",
           "| Block | Instances | Hand-written transistors | Cell area (um²) | Placed (um²) | MIM plates (um²) |",
           "|---|---|---|---|---|---|"]
    for model, count, transistors, cell, mim in lines:
        out.append(f"| {model} | {count} | {'' if transistors is None else transistors} | {cell:.0f} | "
                   f"{cell / UTILIZATION:.0f} | {mim:.0f} |")
    cell = sum(line[3] for line in lines)
    mim = sum(line[4] for line in lines)
    out.append(f"| periphery | | | {cell:.0f} | {cell / UTILIZATION:.0f} | {mim:.0f} |")
    if core is not None:
        placed = core + cell / UTILIZATION
        out += ["", "| Macro | Area (um²) |", "|---|---|",
                f"| drawn core (lvs figure) | {core:.2f} |",
                f"| core and placed periphery, MIM plates above them | {placed:.0f} |",
                f"| core and placed periphery, MIM plates beside them | {placed + mim:.0f} |"]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tapram.area")
    parser.add_argument("--spice", nargs="+", type=Path, default=sorted(Path("spice").glob("*.spice")))
    parser.add_argument("--stat", type=Path, default=Path("build/sequencer_gates.stat"))
    parser.add_argument("--core-report", type=Path, help="report.json of a signoff run of the drawn core")
    args = parser.parse_args(argv)
    try:
        core = core_area(args.core_report) if args.core_report else None
        print(report(*estimate(args.spice, args.stat), core))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
