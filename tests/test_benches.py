import numpy as np
import pytest

from tapram import measure
from tapram.benches import sleep_power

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
