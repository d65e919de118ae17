"""Each block's own deck at the crossings of the specification's process, supply and temperature ranges."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "blocks"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    rescap: str   # low, high or typical, for resistors and capacitors together


# Passives go against the devices: low with slow transistors, high with fast ones.
CROSSINGS = [
    Crossing("ss_0c_1v62_rc_low", "ss", 0, 1.62, "low"),
    Crossing("ff_70c_1v62_rc_high", "ff", 70, 1.62, "high"),
    Crossing("ff_0c_1v98_rc_high", "ff", 0, 1.98, "high"),
    Crossing("sf_0c_1v62", "sf", 0, 1.62, "typical"),
    Crossing("sf_70c_1v62", "sf", 70, 1.62, "typical"),
    Crossing("fs_0c_1v62", "fs", 0, 1.62, "typical"),
    Crossing("fs_70c_1v62", "fs", 70, 1.62, "typical"),
]

# The sign-off corners, for comparison with the crossings.
LOCKED = [
    Crossing("tt", "tt", 25, 1.8, "typical"),
    Crossing("ss_cold", "ss", 0, 1.62, "high"),
    Crossing("ff_hot", "ff", 70, 1.98, "low"),
    Crossing("sf_cold", "sf", 0, 1.62, "typical"),
    Crossing("fs_hot", "fs", 70, 1.62, "typical"),
]

# BLOCK BUDGETS
# Each deck's figures against the budgets that the blocks were designed to (figure, lowest,
# highest; a bound may be written against the crossing's supply, as "vdd-0.25"). A data-0 bitline
# above the supply at the strobe was kicked by a write bitline rising in the read phase. A figure missing
# from a deck's output counts as a miss, as does any FAIL line. A figure without bounds is only
# required to be there (the replica detector's trip is recorded, not bounded).
BUDGETS = {
    "aon_tt": [("t_wbl_fall_ns", None, 2.0), ("t_wbl_rise_ns", None, 2.0), ("v_rwl_sleep_mv", None, 50.0),
               ("v_wbl_sleep_drop_mv", None, 50.0)],
    "array_cell": [("sn_high", 0.5, None), ("read_ns", None, 4.0)],
    "column_logic": [("q_one", "vdd/2", None), ("q_zero", None, "vdd/2"), ("strobe_to_q_ps", None, 1000.0)],
    "decoder_delay": [("t_decode_ns", None, 2.0), ("dtog_margin_ns", 0.0, None)],
    "wl_driver_edges": [("t_rwl_on_ps", None, 2000.0), ("t_wwl_on_ps", None, 2000.0), ("tf_wwl_ps", None, 2000.0),
                        ("unselected_wwl_v", None, 0.1), ("unselected_rwl_v", None, 0.1)],
    "timing_pulse": [("tw_ns", 8.0, 20.0), ("t_wphase_off_ns", 0.3, None), ("t_wphase_early_ns", 2.0, None)],
    "timing_read": [("skew_sa_ps", None, 200.0), ("vbl1_v", None, "vdd-0.25"), ("vbl0_v", "vdd-0.15", "vdd+0.05"),
                    ("old15_v", None, 0.05), ("old7_v", None, 0.05), ("vdet_frac", None, None), ("vrep_frac", None, None)],
    "header": [("t_startup_ns", None, 100.0), ("t_pgood_ns", None, 100.0), ("i_inrush_ma", None, 5.0)],
}


def model_library(crossing, folder):
    """A .lib file of the kit's combined models with this crossing's transistors and passives."""
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    res = {"typical": "nom", "low": "low", "high": "high"}[crossing.rescap]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for part in (f"parameters_fet_{crossing.process}", f"parameters_res_{res}", f"parameters_cap_{res}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {combined}/continuous/{part}.spice")
    lines.append(f".include {combined}/corners/{crossing.process}.spice")
    lines.append(f".include {combined}/corners/{crossing.process}/specialized_cells.spice")
    lines.append(f".include {combined}/rescap/res_{crossing.rescap}__cap_{crossing.rescap}.spice")
    lines.append(f".include {combined}/rescap/res_{crossing.rescap}__cap_{crossing.rescap}__lin.spice")
    path = folder / "models.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def extracted_array(folder):
    """Include lines for the drawn core's extraction and the schematic's other cells.

    The array has lost its estimated wire loads to the layout, so a deck that places it whole
    takes the extraction that the sign-off writes.
    """
    extracted = ROOT / "build" / "extracted" / "tapram_array.spice"
    if not extracted.exists():
        raise SystemExit(f"{extracted} is missing: run `signoff extract signoff/tapram_array.toml` first")
    schematic = (ROOT / "spice" / "array.spice").read_text()
    cells = re.sub(r"^\.subckt tapram_array\b.*?^\.ends tapram_array\s*$", "", schematic, flags=re.M | re.S)
    (folder / "array_cells.spice").write_text(cells)
    return f".include {folder / 'array_cells.spice'}\n.include {extracted}"


def placed_deck(deck, crossing, folder, models):
    """The deck with this crossing's models, supply and temperature, and absolute paths.

    A block deck names the kit's library itself. A sign-off deck gets the models, the
    temperature and every block of spice/ ahead of its own lines, as the sign-off supplies them.
    """
    text = deck.read_text()
    text, found = re.subn(r"^\.lib\s+\S+sky130\.lib\.spice\s+\w+\s*$", f".include {models}", text, flags=re.M)
    if found == 0 and "$ROOT" in text:
        title, body = text.split("\n", 1)
        blocks = "".join(f".include {block}\n" for block in sorted((ROOT / "spice").glob("*.spice"))
                         if f"$ROOT/spice/{block.name}" not in text)
        cells = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
        text = f"{title}\n.include {models}\n.include {cells}\n.temp {crossing.temp}\n{blocks}{body}".replace("$ROOT", str(ROOT))
    elif found != 1:
        raise SystemExit(f"{deck.name}: no single kit .lib line to replace")
    text = re.sub(r"^\.temp\s+\S+", f".temp {crossing.temp}", text, flags=re.M)
    text, supplies = re.subn(r"^(\.param\s+(?:vsup|vdd))=\S+", rf"\g<1>={crossing.vdd}", text, flags=re.M)
    if supplies != 1:
        raise SystemExit(f"{deck.name}: no single supply parameter (vsup or vdd) to set")
    text = text.replace("/opt/pdk", os.environ["PDK_ROOT"]).replace("../../spice/", f"{ROOT}/spice/")
    if re.search(r"^x\S*\s.*\btapram_(array|core)\s*$", text, flags=re.M | re.I):
        text = text.replace(f".include {ROOT}/spice/array.spice", extracted_array(folder))
    path = folder / deck.name
    path.write_text(text)
    return path


FIGURE = re.compile(r"^(?:RESULT\s+)?([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def bound(value, vdd):
    if value is None or isinstance(value, float):
        return value
    if value == "vdd/2":
        return vdd / 2
    if value.startswith("vdd-"):
        return vdd - float(value[4:])
    if value.startswith("vdd+"):
        return vdd + float(value[4:])
    raise ValueError(f"unknown bound {value}")


def judge(name, found, output, crossing):
    misses = [line.strip() for line in output.splitlines() if "FAIL" in line]
    for figure, lowest, highest in BUDGETS[name]:
        if figure not in found:
            misses.append(f"{figure} missing")
            continue
        low, high = bound(lowest, crossing.vdd), bound(highest, crossing.vdd)
        if low is not None and found[figure] < low:
            misses.append(f"{figure} = {found[figure]:.4g} below {low:.4g}")
        if high is not None and found[figure] > high:
            misses.append(f"{figure} = {found[figure]:.4g} above {high:.4g}")
    return misses


def deck_path(name):
    block = DECKS / f"{name}.sp"
    return block if block.exists() else ROOT / "bench" / f"{name}.sp"


def run_one(deck, crossing, out):
    folder = out / crossing.name
    folder.mkdir(parents=True, exist_ok=True)
    models = model_library(crossing, folder)
    placed = placed_deck(deck, crossing, folder, models)
    try:
        done = subprocess.run(["ngspice", "-b", placed.name], cwd=folder, capture_output=True, text=True, timeout=3600)
        output = done.stdout + done.stderr
        failed = done.returncode != 0
    except subprocess.TimeoutExpired:
        output, failed = "time-out after 3600 s", True
    (folder / f"{deck.stem}.log").write_text(output)
    found = figures(output)
    misses = judge(deck.stem, found, output, crossing)
    if failed:
        misses.insert(0, "ngspice exited with an error")
    return deck.stem, crossing.name, found, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--locked", action="store_true", help="the sign-off corners in place of the crossings")
    parser.add_argument("decks", nargs="*", help="deck names without .sp (default: every deck with a budget)")
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    names = arguments.decks or sorted(BUDGETS)
    jobs = [(deck_path(name), crossing) for name in names for crossing in (LOCKED if arguments.locked else CROSSINGS)]
    with ThreadPoolExecutor(arguments.j) as pool:
        results = list(pool.map(lambda job: run_one(job[0], job[1], out), jobs))

    lines = ["| Deck | Crossing | Figures | Result |", "|---|---|---|---|"]
    for deck, crossing, found, misses in results:
        shown = ", ".join(f"{key} {value:.4g}" for key, value in sorted(found.items()))
        lines.append(f"| {deck} | {crossing} | {shown} | {'; '.join(misses) if misses else 'within budget'} |")
    table = "\n".join(lines) + "\n"
    (out / "crossings.md").write_text(table)
    print(table)
    missed = sum(1 for *_, misses in results if misses)
    print(f"{missed} of {len(results)} deck runs missed a budget or failed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
