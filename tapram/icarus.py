"""Sequencer testbenches in Icarus, on the RTL or on the synthesized netlist, from seeded power-up states."""

import os
import re
import subprocess
from pathlib import Path

from tapram import power_up

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RTL = ROOT / "rtl/sequencer.sv"
GATES = ROOT / "build/sequencer_gates.v"
STATES = ROOT / "tests/cases/power_up_states.txt"
FIGURE = re.compile(r"(?m)^(\w+) = (-?\d+)$")


class IcarusError(Exception):
    pass


def compile_bench(folder, top, sources, design="rtl", scope=None, parameters=None):
    """Compiles a testbench with the loader of its sequencer's power-up state; returns (binary, registers).

    design is "rtl" or "gates" (build/sequencer_gates.v, with GATES defined). scope is the
    sequencer's instance, top.dut unless named.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    scope = scope or f"{top}.dut"
    names = power_up.rtl_registers(RTL)
    if design == "rtl":
        text = power_up.rtl_loader(names, scope)
        design_files, defines = [RTL], []
    elif design == "gates":
        if not GATES.exists():
            raise IcarusError(f"{GATES} is missing: run make synth")
        text = power_up.netlist_loader(GATES, scope, names)
        design_files, defines = [GATES], ["-DGATES"]
    else:
        raise IcarusError(f"unknown design {design}")
    loader = folder / f"{top}_{design}_power_up.sv"
    loader.write_text(text)
    binary = folder / f"{top}_{design}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", *defines, "-s", top, "-s", "sequencer_power_up"]
    for name, value in (parameters or {}).items():
        command += ["-P", f"{top}.{name}={value}"]
    command += ["-o", str(binary), *map(str, sources), str(loader), *map(str, design_files),
                str(KIT / "primitives.v"), str(KIT / "sky130_fd_sc_hd.v")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise IcarusError(f"iverilog failed for {top} on the {design}:\n{done.stderr}")
    return binary, names


def run(binary, names, state, plusargs=(), timeout=300, label=None):
    """Runs a compiled testbench from one power-up state (a seed or register values); returns its output."""
    label = label or (str(state) if isinstance(state, int) else "state")
    words = Path(binary).with_suffix(f".{label}.hex")
    power_up.write_words(words, names, state)
    done = subprocess.run(["vvp", "-n", str(binary), f"+power_up={words}", *plusargs],
                          capture_output=True, text=True, timeout=timeout)
    failed = done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", done.stdout + done.stderr)
    if failed or "$finish called" not in done.stdout + done.stderr:
        raise IcarusError(f"{Path(binary).name} failed from power-up state {label}:\n{done.stdout[-3000:]}\n{done.stderr[-3000:]}")
    return done.stdout


def figures(output, names):
    """{name: int} of the "name = N" lines; fails unless every name is there."""
    found = {name: int(value) for name, value in FIGURE.findall(output)}
    missing = [name for name in names if name not in found]
    if missing:
        raise IcarusError(f"the testbench printed no {', '.join(missing)}:\n{output[-2000:]}")
    return found


def states():
    """The named power-up states of the sequencer's testbenches."""
    return power_up.read_states(STATES)
