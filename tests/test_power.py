import numpy as np
import pytest

from tapram.benches import active_power, sleep_power

VDD = 1.8


def supply_waves(supply_current, sequencer_current, points=1001, stop=100e-9):
    time = np.linspace(0, stop, points)
    return time, {"time": time, "i(vsupply)": np.full(points, supply_current),
                  "i(vsequencer)": np.full(points, sequencer_current)}


# CURRENT SIGNS
def test_the_supply_current_is_drawn_with_its_sign_turned():
    # ngspice gives the supply's current from vdd through the source to ground, negative when it feeds the macro
    _, waves = supply_waves(-100e-6, 20e-6)
    supply, logic = active_power.drawn_currents(waves)
    assert supply[0] == pytest.approx(100e-6)
    assert logic[0] == pytest.approx(20e-6)


# AVERAGE POWER
def test_100_microamps_at_1v8_is_180_microwatts():
    time, waves = supply_waves(-100e-6, 0.0)
    supply, _ = active_power.drawn_currents(waves)
    assert active_power.average_power(time, supply, VDD, 10e-9, 90e-9) == pytest.approx(180e-6, rel=1e-3)


def test_average_power_is_taken_over_its_window_alone():
    # 200 uA for the first half, nothing after: the second half averages to zero
    time = np.linspace(0, 100e-9, 1001)
    drawn = np.where(time < 50e-9, 200e-6, 0.0)
    assert active_power.average_power(time, drawn, VDD, 0, 49e-9) == pytest.approx(360e-6, rel=1e-3)
    assert active_power.average_power(time, drawn, VDD, 51e-9, 100e-9) == pytest.approx(0.0, abs=1e-9)


# TURN-ON ENERGY
def test_a_known_1_pj_pulse_above_the_gated_power():
    # 10 uW gated, plus a pulse of 1 pJ: 1/1.8 mA for 1 ns at 20 ns
    time = np.linspace(0, 100e-9, 10001)
    gated = 10e-6
    drawn = np.full_like(time, gated / VDD) + np.where((time >= 20e-9) & (time < 21e-9), 1e-12 / VDD / 1e-9, 0.0)
    found = sleep_power.turn_on_energy(time, drawn, VDD, 0, 100e-9, gated)
    assert found == pytest.approx(1e-12, rel=0.01)


# SLEEP SUM
def test_sleep_power_adds_one_pass_and_one_turn_on_a_period_to_the_gated_power():
    # (90 pJ + 15 pJ) every 15 us is 7 uW, plus 3 uW gated
    assert sleep_power.sleep_power(90e-12, 15e-12, 3e-6) == pytest.approx(10e-6, rel=1e-6)
    assert sleep_power.sleep_power(90e-12, 0.0, 3e-6) == pytest.approx(9e-6, rel=1e-6)
    assert sleep_power.sleep_power(0.0, 0.0, 3e-6) == pytest.approx(3e-6, rel=1e-6)
