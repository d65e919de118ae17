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


def compile_sources(binary, top, sources, tops=(), defines=(), parameters=None):
    """Compiles sources with the kit's Verilog models into binary, top and any extra tops as roots."""
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", *defines, "-s", top]
    for extra in tops:
        command += ["-s", extra]
    for name, value in (parameters or {}).items():
        command += ["-P", f"{top}.{name}={value}"]
    command += ["-o", str(binary), *map(str, sources), str(KIT / "primitives.v"), str(KIT / "sky130_fd_sc_hd.v")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise IcarusError(f"iverilog failed for {top}:\n{done.stderr}")
    return binary


def simulate(binary, plusargs=(), timeout=300, cwd=None):
    """Runs a compiled testbench to its $finish; returns its output."""
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=cwd, capture_output=True, text=True, timeout=timeout)
    failed = done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", done.stdout + done.stderr)
    if failed or "$finish called" not in done.stdout + done.stderr:
        raise IcarusError(f"{Path(binary).name} {' '.join(plusargs)} failed:\n{done.stdout[-3000:]}\n{done.stderr[-3000:]}")
    return done.stdout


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
    binary = compile_sources(folder / f"{top}_{design}.vvp", top, [*sources, loader, *design_files],
                             tops=["sequencer_power_up"], defines=defines, parameters=parameters)
    return binary, names


def run(binary, names, state, plusargs=(), timeout=300, label=None):
    """Runs a compiled testbench from one power-up state (a seed or register values); returns its output."""
    label = label or (str(state) if isinstance(state, int) else "state")
    words = Path(binary).with_suffix(f".{label}.hex")
    power_up.write_words(words, names, state)
    try:
        return simulate(binary, [f"+power_up={words}", *plusargs], timeout=timeout)
    except IcarusError as error:
        raise IcarusError(f"from power-up state {label}: {error}") from None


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
