"""Model bench: block runs at the corner, the fitted model in Icarus, and its transistor reference."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from tapram import icarus, measure, model, raw, stimulus
from tapram.benches import common

ROOT = Path(__file__).resolve().parents[2]
DATA = 0xC3A5
WORD = 0xFFFF
RETENTION_VDD = 1.62          # the specification writes both levels at 1.62 V
LEAK_TEMPS_C = (0.0, 25.0, 70.0)
CELL = (7, 0)                 # a data cell of row 7 that the reference writes with a 1
NGSPICE_MINUTES = 20


# CELL DECK
# Run after the read path, at the level that the reference wrote into a 1. ngspice puts gmin
# (1e-12 S by default) across every junction, about 1 pA at a stored 1, which is more than the
# cell's own leakage at tt, so the leakage sweeps lower it to 1e-18 S.
def cell_deck(header, netlist, cell, vdd, temp, level):
    return f"""tapram model: extracted cell read current, leakage and storage capacitance
.include {header}
.include {netlist}
{cell}
vsupply vdd 0 {vdd}
vground vss 0 0
vzero zero 0 0

* READ CURRENT
* select on, storage node and bitline swept in turn
vreadsn read_sn 0 {level}
vreadbl read_bl 0 {vdd}
xread zero vdd vdd read_bl read_sn vss tapram_model_cell

* LEAKAGE UNDER SLEEP BIAS
* write word line clamped, write bitline parked at vdd, read lines low
vholdsn hold_sn 0 0
xhold zero vdd zero zero hold_sn vss tapram_model_cell

* STORAGE CAPACITANCE
vrampsn ramp_sn 0 pwl(0 0 1n 0 3n {vdd})
xramp zero vdd zero zero ramp_sn vss tapram_model_cell

* READ WORD-LINE COUPLING
* the storage node floats from the written 1 while the read word line rises in 100 ps
vliftrwl lift_rwl 0 pwl(0 0 1n 0 1.1n {vdd})
vliftbl lift_bl 0 {vdd}
xlift zero vdd lift_rwl lift_bl lift_sn vss tapram_model_cell
.ic v(lift_sn)={level}

.control
set num_threads=1
tran 10p 4n 0 20p
wrdata storage_ramp.txt v(ramp_sn) i(vrampsn)
meas tran lift_before find v(lift_sn) at=0.9n
meas tran lift_after find v(lift_sn) at=1.3n
let read_lift_v = lift_after - lift_before
print read_lift_v
let gate_v = {level} + read_lift_v
alter vreadsn dc = $&gate_v
dc vreadbl 0 {vdd} 0.02
wrdata read_drain.txt i(vreadbl)
alter vreadbl dc = {vdd}
dc vreadsn 0 {vdd} 0.02
wrdata read_current.txt i(vreadbl)
option gmin=1e-18
{leak_sweeps(vdd)}
.endc
.end
"""


def leak_sweeps(vdd):
    lines = []
    for temp in LEAK_TEMPS_C:
        lines += [f"set temp={temp:g}", f"dc vholdsn 0 {vdd} 0.025", f"wrdata leak_{temp:g}.txt i(vholdsn)"]
    return "\n".join(lines)


# BITLINE LOADS DECK
# The extracted array with word lines low and precharge off, column 0 before its strobe and the
# timing block with clk low, so its detector stays armed while both lines are ramped down.
def loads_deck(header, netlist, vdd):
    return f"""tapram model: read bitline and replica bitline loads on the extracted array
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vground vss 0 0
vzero zero 0 0
vdata rbl0 0 pwl(0 {vdd} 1n {vdd} 11n {0.5 * vdd})
vreplica rbl_rep 0 pwl(0 {vdd} 1n {vdd} 11n {0.5 * vdd})
vrest rest 0 {vdd}
vref vref 0 {vdd - 0.2}
xarray zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rbl0 rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rbl_rep vdd vdd vdd vss tapram_array
xcolumn rbl0 vref zero zero zero zero x q vdd vdd vss tapram_column
xtiming zero vdd zero zero zero rbl_rep pre_b rwl_en wwl_en sa_en wphase rep_x ur_en vdd vdd vss tapram_timing

.control
set num_threads=1
tran 20p 12n 0 100p
wrdata bitline_ramps.txt v(rbl0) i(vdata) v(rbl_rep) i(vreplica)
.endc
.end
"""


# READ PATH DECK
# The access deck's circuit, with the sequencer in Icarus, cut to its power-up, the two writes and
# three reads: row 7, then row 15 and row 7 again, each of which flips every dout bit.
def read_program():
    program = stimulus.Program()
    program.power_up(wait=3)
    program.add(addr=7, din=DATA, we=1)
    program.add(addr=15, din=DATA ^ WORD, we=1)
    for row in (7, 15, 7):
        program.add(addr=row, re=1)
    return program


def read_path_deck(header, netlist, vdd, vref_drop, vectors, sequencer):
    row, column = CELL
    saves = ["v(clk)", "v(ready)", "v(sleep_n)", "v(pgood)", "v(vref)", "v(xmacro.hdr_en)", "v(xmacro.xcore.vvdd)",
             "v(xmacro.xcore.rwl7)", "v(xmacro.xcore.rwl15)", "v(xmacro.xcore.wwl7)", "v(xmacro.xcore.rbl_rep)",
             "v(xmacro.xcore.xtiming.det)", "v(xmacro.xcore.sa_en)", f"v(xmacro.xcore.xarray.xc{row}_{column}_sn)"]
    saves += [f"v(xmacro.xcore.rbl{bit})" for bit in range(16)] + [f"v(xmacro.xcore.q{bit})" for bit in range(16)]
    saves += [f"v(dout{bit})" for bit in range(16)]
    pins = " ".join([f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(16)])
    douts = " ".join(f"dout{bit}" for bit in range(16))
    return f"""tapram model: transistor read path, the access deck cut to two writes and three reads
.param vdd={vdd} vref_drop={vref_drop}
.include {header}
.include {netlist}
.model tapram_stimulus d_source(input_file="{vectors}")
.model tapram_sequencer_rtl d_cosim simulation="ivlng" sim_args=["./{sequencer.name}"]
.include {ROOT}/bench/include/host.spice
.include {ROOT}/bench/include/macro_rtl.spice
.include {ROOT}/spice/tapram.spice
.include {ROOT}/bench/include/whole_macro_options.spice

* MACRO
xmacro clk sleep_n {pins} we re vref {douts} ready pgood vdd vss tapram_macro

.control
set num_threads=1
save {" ".join(saves)}
tran 50p {read_program().stop() * 1e9:.1f}n 0 1n
write read_path.raw
rusage traniter tranpoints
.endc
.end
"""


# RUNS
def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        common.fail(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|simulation\(s\) aborted|no such vector", done.stdout + done.stderr):
        common.fail(f"{name}: ngspice failed, see {log}")
    return done.stdout


def run_icarus(folder, name, sources, top, plusargs, timeout=600):
    try:
        binary = icarus.compile_sources((folder / f"{name}.vvp").resolve(), top, sources)
        output = icarus.simulate(binary, plusargs, timeout=timeout, cwd=folder)
    except (icarus.IcarusError, subprocess.TimeoutExpired) as error:
        common.fail(f"{name}: the model run failed: {error}")
    (folder / f"{name}.log").write_text(output)
    if re.search(r"(?m)^model .* errors", output):
        common.fail(f"{name}: the model run failed:\n{output[-2000:]}")
    return model.figures(output)


MODEL_SOURCES = [ROOT / "rtl/tapram_core_model.sv", ROOT / "rtl/tapram_macro_model.sv", ROOT / "rtl/sequencer.sv"]


# CELL FIT
def fit_cell(folder, vdd, level, log):
    lift = model.figures(log).get("read_lift_v")
    if lift is None or not 0.0 <= lift < 0.5 * vdd:
        common.fail(f"the cell deck gave no read word-line lift of the storage node ({lift})")
    drain = model.table(folder / "read_drain.txt", 1)
    knee = model.fit_knee(drain[:, 0], -drain[:, 1])
    table = model.table(folder / "read_current.txt", 1)
    reference = level + lift
    read_a, read_vt, read_exponent = model.fit_read_current(table[:, 0], -table[:, 1], reference)

    leak_one, leak_zero, ideality = [], [], []
    for temp_c in LEAK_TEMPS_C:
        sweep = model.table(folder / f"leak_{temp_c:g}.txt", 1)
        one_a, zero_a, n = model.fit_storage_leak(sweep[:, 0], sweep[:, 1], level, temp_c)
        leak_one.append(one_a)
        leak_zero.append(zero_a)
        ideality.append(n)
    one_a, one_ev = model.fit_arrhenius(LEAK_TEMPS_C, leak_one)
    zero_a, zero_ev = model.fit_arrhenius(LEAK_TEMPS_C, leak_zero)

    ramp = model.table(folder / "storage_ramp.txt", 2)
    storage = model.ramp_capacitance(ramp[:, 0], ramp[:, 1], ramp[:, 2], 0.35 * vdd, 0.7 * vdd)
    # the bitline ramps fall, so their windows are read on the time axis in reverse
    ramps = model.table(folder / "bitline_ramps.txt", 4)[::-1]
    bitline = model.ramp_capacitance(ramps[:, 0], ramps[:, 1], ramps[:, 2], 0.75 * vdd, vdd - 0.01)
    replica = model.ramp_capacitance(ramps[:, 0], ramps[:, 3], ramps[:, 4], 0.5 * vdd + 0.01, vdd - 0.01)
    return {
        "read_coupling": lift / vdd,
        "read_current_a": read_a, "read_level_v": reference, "read_vt_v": read_vt, "read_exponent": read_exponent,
        "read_knee_v": knee,
        "bitline_capacitance_f": bitline, "replica_capacitance_f": replica,
        "storage_capacitance_f": storage, "leak_reference_temp_c": 25.0,
        "leak_one_a": one_a, "leak_one_activation_ev": one_ev,
        "leak_zero_a": zero_a, "leak_zero_activation_ev": zero_ev,
        "leak_zero_ideality": float(np.mean(ideality)),
    }, {"leak_one": leak_one, "leak_zero": leak_zero}


# READ PATH FIT AND REFERENCE
def fit_read_path(folder, vdd):
    waves = raw.read(folder / "read_path.raw")
    program = read_program()
    common.check_program(program, waves, vdd)
    found = common.reads(program, waves, vdd)
    common.check_reads(found)
    time = waves["time"]
    half = vdd / 2
    clk = raw.wave(waves, "clk")
    vvdd = raw.wave(waves, "xmacro.xcore.vvdd")
    core = "xmacro.xcore."

    # header, from the power-up wake: the last turn-on before the first write, because hdr_en
    # settles from an unknown flop state in the first nanoseconds
    write = next(index for index, cycle in enumerate(program.cycles) if cycle.we and cycle.addr == CELL[0])
    edge = program.edge(write)
    on = measure.last_crossing(time, raw.wave(waves, "xmacro.hdr_en"), half, "rise", 10e-9, edge)
    rail = measure.first_crossing(time, vvdd, 0.97 * vdd, "rise", on)
    pgood = measure.first_crossing(time, raw.wave(waves, "pgood"), half, "rise", on)

    # write of row 7
    fall = measure.first_crossing(time, clk, half, "fall", edge)
    wwl_end = measure.first_crossing(time, raw.wave(waves, core + "wwl7"), half, "fall", fall)
    written = measure.level_at(time, raw.wave(waves, f"{core}xarray.xc{CELL[0]}_{CELL[1]}_sn"), edge + 48e-9)

    # the reads after the first, each flipping every bit
    reads, signals, sense_ns, dout_ns, wordline_ns, detector_ns, trips = [], [], [], [], [], [], []
    for index, edge, _, _, _ in found[1:]:
        row = program.cycles[index].addr
        stop = edge + common.SAMPLE
        clock = measure.first_crossing(time, clk, half, "rise", edge - 1e-9)
        rwl = measure.first_crossing(time, raw.wave(waves, f"{core}rwl{row}"), half, "rise", edge - 1e-9, stop)
        rail_now = measure.level_at(time, vvdd, rwl)
        det = measure.first_crossing(time, raw.wave(waves, core + "xtiming.det"), rail_now / 2, "rise", rwl, stop)
        strobe = measure.first_crossing(time, raw.wave(waves, core + "sa_en"), rail_now / 2, "rise", rwl, stop)
        trips.append(measure.level_at(time, raw.wave(waves, core + "rbl_rep"), det) / rail_now)
        wordline_ns.append((rwl - clock) * 1e9)
        detector_ns.append((strobe - det) * 1e9)
        vref = measure.level_at(time, raw.wave(waves, "vref"), strobe)
        bits = []
        for bit in range(16):
            q = measure.last_crossing(time, raw.wave(waves, f"{core}q{bit}"), rail_now / 2, "either", strobe, stop)
            dout = measure.last_crossing(time, raw.wave(waves, f"dout{bit}"), half, "either", rwl, stop)
            signals.append(measure.level_at(time, raw.wave(waves, f"{core}rbl{bit}"), strobe) - vref)
            sense_ns.append((q - strobe) * 1e9)
            dout_ns.append((dout - q) * 1e9)
            bits.append(dout - rwl)
        reads.append((max(bits), f"read of row {row} in cycle {index}"))
    access, where = measure.worst(reads)
    sense_ref = 0.2
    t_sense, tau = model.fit_sense(signals, sense_ns, sense_ref)
    return {
        "t_wordline_ns": float(np.mean(wordline_ns)),
        "detector_trip_fraction": float(np.mean(trips)),
        "t_detector_ns": float(np.mean(detector_ns)),
        "t_sense_ns": t_sense, "sense_signal_v": sense_ref, "sense_tau_ns": tau,
        "t_dout_ns": float(np.mean(dout_ns)),
        "write_drop_v": vdd - written,
        "write_pulse_ns": (wwl_end - fall) * 1e9,
        "t_rail_ns": (rail - on) * 1e9,
        "t_pgood_ns": (pgood - on) * 1e9,
    }, access, where


# MODEL RUNS
def run_model(folder, parameters_path, vdd):
    args = [f"+tapram_model={parameters_path}", f"+vdd={vdd}"]
    access = run_icarus(folder, "model_access", [ROOT / "bench/model/access_tb.sv", *MODEL_SOURCES], "model_access_tb", args)
    if "t_access_model_ns" not in access:
        common.fail("the model's access testbench printed no t_access_model_ns")
    retention = run_icarus(folder, "model_retention", [ROOT / "bench/model/retention_tb.sv", ROOT / "rtl/tapram_core_model.sv"],
                       "model_retention_tb", [*args, f"+write_vdd={RETENTION_VDD}"])
    if "retention_model_us" not in retention:
        common.fail("the model's retention testbench printed no retention_model_us")
    wake = run_icarus(folder, "model_wake", [ROOT / "bench/model/wake_tb.sv", *MODEL_SOURCES], "model_wake_tb", args)
    if "t_wake_model_ns" not in wake:
        common.fail("the model's wake testbench printed no t_wake_model_ns")
    return {**access, **retention, **wake}


def main():
    folder = common.run_folder()
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = common.supply()
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vref_drop = float(os.environ["SIGNOFF_VREF_DROP"])
    except KeyError as error:
        common.fail(f"{error.args[0]} is not set")
    except ValueError:
        common.fail("SIGNOFF_TEMP or SIGNOFF_VREF_DROP is not a number")
    netlist = netlist_path.read_text()
    cell, wiring = model.cell_copy(netlist, *CELL)

    # BLOCK RUNS
    ngspice(folder, "loads", loads_deck(header, netlist_path, vdd))
    vectors = folder / "read_path.vec"
    vectors.write_text(read_program().vector_file())
    sequencer = folder / "sequencer.vvp"
    built = ROOT / "build/sequencer.vvp"
    if not built.is_file():
        common.fail(f"{built} is missing: run make all")
    sequencer.unlink(missing_ok=True)
    sequencer.symlink_to(built)
    ngspice(folder, "read_path", read_path_deck(header, netlist_path, vdd, vref_drop, vectors, sequencer))
    path_parameters, reference, where = fit_read_path(folder, vdd)
    written = vdd - path_parameters["write_drop_v"]
    cell_log = ngspice(folder, "cell", cell_deck(header, netlist_path, cell, vdd, temp, written))

    # FIT
    cell_parameters, leaks = fit_cell(folder, vdd, written, cell_log)
    parameters = {"vdd_v": vdd, "temp_c": temp, **path_parameters, **cell_parameters}
    parameters_path = folder / "model_parameters.txt"
    model.write_parameters(parameters_path, parameters)

    # MODEL
    found = run_model(folder, parameters_path, vdd)
    access_model = found["t_access_model_ns"]
    access_transistor = reference * 1e9
    print(f"* transistor reference: {where}")
    print(f"t_access_transistor_ns = {access_transistor:.4f}")
    print(f"t_access_model_ns = {access_model:.4f}")
    print(f"access_error_pct = {abs(access_model - access_transistor) / access_transistor * 100:.3f}")
    print(f"retention_model_us = {found['retention_model_us']:.4g}")
    print(f"t_wake_model_ns = {found['t_wake_model_ns']:.3f}")
    print(f"storage_capacitance_ff = {parameters['storage_capacitance_f'] * 1e15:.4f}")
    print(f"storage_wiring_capacitance_ff = {wiring * 1e15:.4f}")
    for temp_c, one, zero in zip(LEAK_TEMPS_C, leaks["leak_one"], leaks["leak_zero"]):
        print(f"leak_one_{temp_c:g}c_a = {one:.4e}")
        print(f"leak_zero_{temp_c:g}c_a = {zero:.4e}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        common.run(main)
    except model.FitError as error:
        common.fail(str(error))
