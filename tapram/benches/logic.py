"""Logic bench of the sequencer in Icarus: the model scoreboard, the reset test and the refresh test on the netlist."""

import os
import re
import sys
import tempfile
from pathlib import Path

from tapram import icarus, power_up

ROOT = icarus.ROOT
TESTBENCHES = ROOT / "tests/rtl"
MODEL = [ROOT / "rtl/tapram_macro_model.sv", ROOT / "rtl/tapram_core_model.sv"]
CASES = ("documented", "asleep", "awake")
LOGIC_FIGURES = ("cycles", "wakes", "reads_checked", "hold_checks", "worst_age_cycles", "read_misses", "hold_misses",
                 "age_misses", "ready_misses", "host_misses", "failures")
REFRESH_FIGURES = ("worst_age_cycles", "unknown_cycles", "failures")
AGE_LIMIT = 340
TRACE = re.compile(r"^trace (\d+) (\d+) (.*)$")
FIELD = re.compile(r"(\w+) (\S+)")
OUTPUTS = ("row", "tog", "act", "wsel", "uread", "din_q", "hdr_en", "iso", "ready")


class BenchError(Exception):
    pass


def stimulus_seed(name):
    """The host's seed for a named power-up state, fixed by the name alone."""
    return sum((index + 1) * ord(character) for index, character in enumerate(name))


def traces(output):
    """[(wake, {output: value})] of every traced edge; the edges from the first wake on."""
    found = []
    for line in output.splitlines():
        match = TRACE.match(line)
        if match:
            values = dict(FIELD.findall(match.group(3)))
            if set(values) != set(OUTPUTS):
                raise BenchError(f"a trace line that cannot be read: {line}")
            found.append((int(match.group(1)), values))
    if not any(wake == 1 for wake, _ in found) or not any(wake == 2 for wake, _ in found):
        raise BenchError("the reset testbench traced no edge after one of its two wakes")
    return found


def unknown_bits(edges):
    """Output bits that are X or Z at any traced edge."""
    return sum(sum(character in "xXzZ" for character in value) for _, values in edges for value in values.values())


def differences(edges, reference):
    """Output fields after the second wake that differ from the reference run.

    The row is compared on user accesses alone: a refresh pass may start at any row, and between
    accesses the row output keeps the last row refreshed.
    """
    ours = [values for wake, values in edges if wake == 2]
    theirs = [values for wake, values in reference if wake == 2]
    if len(ours) != len(theirs):
        return max(len(ours), len(theirs)) * len(OUTPUTS)
    count = 0
    for mine, other in zip(ours, theirs):
        user = other["act"] == "1" and (other["wsel"] == "1" or other["uread"] == "1")
        for name in OUTPUTS:
            if name == "row" and not user:
                continue
            count += mine[name] != other[name]
    return count


def reset_test(folder, states):
    """Reset test on the RTL and on the netlist: unknown and state-dependent outputs, ready and the timer."""
    figures = {"x_outputs": 0, "state_dependent_outputs": 0, "ready_violations": 0, "timer_misses": 0, "reset_runs": 0}
    references = {}
    for design in ("rtl", "gates"):
        binary, names = icarus.compile_bench(folder, "reset_tb", [TESTBENCHES / "reset_tb.sv"], design)
        for case in CASES:
            for name, state in states.items():
                output = icarus.run(binary, names, state, [f"+case={case}"], label=name)
                edges = traces(output)
                found = icarus.figures(output, ["ready_violations"])
                x_outputs = unknown_bits(edges)
                dependent = differences(edges, references.setdefault(case, edges))
                misses = 0
                if case == "asleep":
                    timer = icarus.figures(output, ["full_timed_passes", "period_misses", "timed_pass_period"])
                    misses = (timer["full_timed_passes"] < 2) + timer["period_misses"]
                figures["x_outputs"] += x_outputs
                figures["state_dependent_outputs"] += dependent
                figures["ready_violations"] += found["ready_violations"]
                figures["timer_misses"] += misses
                figures["reset_runs"] += 1
                if x_outputs or dependent or found["ready_violations"] or misses:
                    print(f"reset {design} {case} {name}: {x_outputs} unknown, {dependent} state-dependent, "
                          f"{found['ready_violations']} ready violations, {misses} timer misses")
    return figures


def model_bench(folder, states):
    """The seeded host against the macro model, one run a power-up state."""
    binary, names = icarus.compile_bench(folder, "logic_tb", [TESTBENCHES / "logic_tb.sv", *MODEL], "rtl",
                                         scope="logic_tb.dut.sequencer")
    totals = {name: 0 for name in LOGIC_FIGURES}
    for name, state in states.items():
        found = icarus.figures(icarus.run(binary, names, state, [f"+seed={stimulus_seed(name)}"], timeout=600, label=name),
                               LOGIC_FIGURES)
        print(f"logic {name}: {found['cycles']} cycles, {found['wakes']} wakes, {found['reads_checked']} reads, "
              f"oldest row {found['worst_age_cycles']} cycles, {found['failures']} failures")
        for figure in LOGIC_FIGURES:
            totals[figure] = max(totals[figure], found[figure]) if figure == "worst_age_cycles" else totals[figure] + found[figure]
    return totals


def refresh_on_gates(folder, states):
    """The refresh testbench on the synthesized netlist, which must agree with the RTL's row ages."""
    binary, names = icarus.compile_bench(folder, "refresh_tb", [TESTBENCHES / "refresh_tb.sv"], "gates")
    worst, misses = 0, 0
    for name, state in states.items():
        found = icarus.figures(icarus.run(binary, names, state, label=name), REFRESH_FIGURES)
        worst = max(worst, found["worst_age_cycles"])
        missed = found["failures"] + found["unknown_cycles"] + (found["worst_age_cycles"] > AGE_LIMIT)
        if missed:
            print(f"refresh gates {name}: {found}")
        misses += missed
    return worst, misses


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    try:
        states = icarus.states()
        model = model_bench(folder, states)
        reset = reset_test(folder, states)
        refresh_worst, refresh_misses = refresh_on_gates(folder, states)
    except (icarus.IcarusError, power_up.PowerUpError, BenchError) as error:
        sys.exit(str(error))

    print(f"power_up_states = {len(states)}")
    print(f"model_cycles = {model['cycles']}")
    print(f"model_wakes = {model['wakes']}")
    print(f"reads_checked = {model['reads_checked']}")
    print(f"hold_checks = {model['hold_checks']}")
    print(f"worst_age_cycles = {model['worst_age_cycles']}")
    for figure in ("read_misses", "hold_misses", "age_misses", "ready_misses", "host_misses"):
        print(f"{figure} = {model[figure]}")
    print(f"reset_runs = {reset['reset_runs']}")
    print(f"x_outputs = {reset['x_outputs']}")
    print(f"state_dependent_outputs = {reset['state_dependent_outputs']}")
    print(f"reset_ready_violations = {reset['ready_violations']}")
    print(f"timer_misses = {reset['timer_misses']}")
    print(f"gates_worst_age_cycles = {refresh_worst}")
    print(f"gates_refresh_misses = {refresh_misses}")
    print(f"failures = {model['failures'] + reset['ready_violations'] + reset['timer_misses'] + refresh_misses}")
    print(f"unknown_outputs = {reset['x_outputs'] + reset['state_dependent_outputs']}")


if __name__ == "__main__":
    main()
