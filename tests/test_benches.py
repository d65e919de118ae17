import numpy as np
import pytest

from tapram import measure, raw, stimulus
from tapram.benches import common, pattern, powerup, sleep_power

VDD = 1.8


def pulse(time, start, width=12e-9):
    return np.where((time >= start) & (time < start + width), VDD, 0.0)


# PASS PULSES
@pytest.fixture
def pass_lines():
    time = np.linspace(0, 1e-6, 20001)
    lines = [pulse(time, 100e-9 + 50e-9 * row + 25e-9) for row in range(16)]
    return time, lines


def test_a_whole_pass_counts_each_row_once(pass_lines):
    time, lines = pass_lines
    rows = sleep_power.pass_pulses(time, lines, VDD, 100e-9, 900e-9)
    assert rows == list(range(16))
    sleep_power.check_whole_pass(rows)


def test_a_pass_cut_short_fails(pass_lines):
    time, lines = pass_lines
    # the window of the first cut: the first four rows already done before it
    rows = sleep_power.pass_pulses(time, lines, VDD, 300e-9, 900e-9)
    assert len(rows) == 12
    with pytest.raises(measure.MeasureError):
        sleep_power.check_whole_pass(rows)


def test_a_row_written_twice_fails(pass_lines):
    time, lines = pass_lines
    lines[3] = lines[3] + pulse(time, 880e-9)
    lines[4] = np.zeros_like(time)
    rows = sleep_power.pass_pulses(time, lines, VDD, 100e-9, 900e-9)
    assert len(rows) == 16
    with pytest.raises(measure.MeasureError):
        sleep_power.check_whole_pass(rows)


# ENERGY
def test_energy_of_a_known_current():
    # 1 mA for 10 ns from 1.8 V is 18 pJ
    time = np.linspace(0, 50e-9, 5001)
    current = np.where((time >= 20e-9) & (time < 30e-9), 1e-3, 0.0)
    assert sleep_power.energy(time, current, VDD, 0, 50e-9) == pytest.approx(18e-12, rel=0.01)
    assert sleep_power.energy(time, current, VDD, 25e-9, 50e-9) == pytest.approx(9e-12, rel=0.01)
    with pytest.raises(measure.MeasureError):
        sleep_power.energy(time, current, VDD, 60e-9, 70e-9)


# GATED PERIPHERY
def periphery(header=0.0, rail=0.02, wbl_drop=0.0):
    time = np.array([0.0, 1e-6])
    waves = {"time": time, "v(xmacro.hdr_en)": np.full(2, header), "v(xmacro.xcore.vvdd)": np.full(2, rail)}
    for bit in range(16):
        waves[f"v(xmacro.xcore.wbl{bit})"] = np.full(2, VDD - (wbl_drop if bit == 9 else 0.0))
    return time, waves


@pytest.mark.parametrize("state, gated", [({}, True), ({"rail": 0.06}, False), ({"header": VDD}, False),
                                          ({"wbl_drop": 0.08}, False)])
def test_gated_periphery(state, gated):
    time, waves = periphery(**state)
    assert pattern.gated_at(time, waves, VDD, 0.5e-6) is gated


def test_gated_periphery_needs_its_nodes():
    time, waves = periphery()
    del waves["v(xmacro.xcore.vvdd)"]
    with pytest.raises(raw.RawError):
        pattern.gated_at(time, waves, VDD, 0.5e-6)


# ROWS READ BACK AFTER A WAKE
def test_rows_read_back_between_wakes():
    program = stimulus.Program()
    for row in range(16):
        program.add(addr=row, din=row, we=1)
    for row in range(16):
        program.add(addr=row, re=1)
    found = [(index, program.edge(index), True, 0, expected) for index, expected in stimulus.reference(program).items()]
    assert pattern.rows_read_back(program, found, 0.0, 1.0) == set(range(16))
    # a wake after the read of row 4 leaves rows 5 to 15
    assert pattern.rows_read_back(program, found, program.edge(20) + 1e-9, 1.0) == set(range(5, 16))
    # reads of rows never written are not checks
    assert pattern.rows_read_back(program, [(index, edge, True, 0, None) for index, edge, *_ in found], 0.0, 1.0) == set()


# RUN AGAINST ITS PROGRAM
def sleep_n_wave(program):
    time = [0.0]
    level = [0.0]
    for index, cycle in enumerate(program.cycles):
        start = program.edge(index - 1) + stimulus.LAUNCH if index else 0.0
        time += [start + 1e-12, program.edge(index) + stimulus.LAUNCH]
        level += [VDD * cycle.sleep_n] * 2
    time.append(program.stop())
    level.append(level[-1])
    return {"time": np.array(time), "v(sleep_n)": np.array(level)}


def test_a_run_matches_its_own_program():
    program = stimulus.wake()
    common.check_program(program, sleep_n_wave(program), VDD)


def test_a_run_of_another_program_fails():
    program = stimulus.wake()
    other = stimulus.wake()
    other.cycles[12].sleep_n = 1
    with pytest.raises(SystemExit):
        common.check_program(program, sleep_n_wave(other), VDD)


def test_a_run_cut_short_fails():
    program = stimulus.wake()
    waves = sleep_n_wave(program)
    keep = waves["time"] < program.stop() - 100e-9
    with pytest.raises(SystemExit):
        common.check_program(program, {name: wave[keep] for name, wave in waves.items()}, VDD)


# TIMED PASSES
def test_timed_passes_leave_out_the_power_up():
    time = np.linspace(0, 4e-6, 4001)
    sleep_n = np.where((time > 0.1e-6) & (time < 1e-6) | (time > 3e-6), VDD, 0.0)
    # hdr_en rises out of the operating point and falls, then a wake and one pass in the sleep
    header = np.where((time > 0.15e-6) & (time < 1.2e-6) | (time > 2.4e-6) & (time < 2.8e-6), VDD, 0.0)
    header[1] = VDD
    found = pattern.timed_passes(time, header, sleep_n, VDD, 0.2e-6)
    assert found == pytest.approx([2.4e-6], abs=2e-9)
    assert len(pattern.timed_passes(time, header, sleep_n, VDD, 0.0)) == 2


# POWER-UP STROBE
def test_a_strobe_counts_only_in_its_own_read_phase():
    time = np.linspace(0, 200e-9, 4001)
    strobe = pulse(time, 106e-9, width=2e-9)
    assert powerup.strobed(time, strobe, 100e-9, VDD)
    assert not powerup.strobed(time, strobe, 50e-9, VDD)
    assert not powerup.strobed(time, strobe, 150e-9, VDD)


def test_a_strobe_below_half_the_supply_does_not_count():
    time = np.linspace(0, 200e-9, 4001)
    assert not powerup.strobed(time, 0.45 * pulse(time, 106e-9), 100e-9, VDD)
    assert powerup.strobed(time, 0.55 * pulse(time, 106e-9), 100e-9, VDD)


def test_a_read_phase_outside_the_run_fails():
    time = np.linspace(0, 200e-9, 4001)
    with pytest.raises(measure.MeasureError):
        powerup.strobed(time, pulse(time, 106e-9), 300e-9, VDD)
