import math

import numpy as np
import pytest

from tapram import model

NETLIST = """* two cells of an extracted array
.subckt tapram_array rwl7 wwl7 wbl0 rbl0 vss
X1 xc7_0_mid xc7_0_sn vss vss sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.05 as=0.252 ps=2.28 w=0.84 l=0.6
X2 rbl0 rwl7 xc7_0_mid vss sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.0882 ps=1.05 w=0.84 l=0.15
X3 xc7_0_sn wwl7 wbl0 vss sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.5
X4 xc7_1_mid xc7_1_sn vss vss sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.05 as=0.252 ps=2.28 w=0.84 l=0.6
C1 vss xc7_0_sn 2.8e-16
C2 rwl7 xc7_0_sn 4e-17
C3 xc7_0_sn xc7_1_sn 1e-17
C4 rbl0 xc7_1_sn 5e-17
.ends
"""


# EXTRACTED CELL
def test_the_cell_copy_keeps_its_three_devices_and_storage_capacitors():
    text, wiring = model.cell_copy(NETLIST, 7, 0)
    assert text.splitlines()[0] == ".subckt tapram_model_cell wwl wbl rwl rbl sn vss"
    assert "X1 mid sn vss vss" in text and "X2 rbl rwl mid vss" in text and "X3 sn wwl wbl vss" in text
    assert "X4" not in text and "C4" not in text
    # the neighbour's storage node is an AC ground of the copy
    assert "C3 sn vss 1e-17" in text
    assert wiring == pytest.approx(3.3e-16)


def test_a_cell_with_a_missing_device_fails():
    with pytest.raises(model.FitError):
        model.cell_copy(NETLIST.replace("X2 rbl0 rwl7 xc7_0_mid", "X2 rbl0 rwl7 xc9_9_mid"), 7, 0)


def test_a_netlist_without_the_array_fails():
    with pytest.raises(model.FitError):
        model.cell_copy(NETLIST.replace("tapram_array", "nokit_array"), 7, 0)


def test_spice_numbers_read_their_suffix():
    assert model.spice_number("2.58e-18") == pytest.approx(2.58e-18)
    assert model.spice_number("11.4f") == pytest.approx(11.4e-15)
    assert model.spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(model.FitError):
        model.spice_number("1.2.3")


# NGSPICE OUTPUT
def test_a_wrdata_table_of_two_vectors_is_read(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("0 1 0 -1\n1e-9 2 1e-9 -2\n2e-9 3 2e-9 -3\n")
    data = model.table(path, 2)
    assert data.shape == (3, 3)
    assert data[2, 2] == -3


def test_a_truncated_wrdata_table_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("0 1 0 -1\n1e-9 2 1e-9\n")
    with pytest.raises(model.FitError):
        model.table(path, 2)


def test_a_missing_wrdata_table_fails(tmp_path):
    with pytest.raises(model.FitError):
        model.table(tmp_path / "absent.txt", 1)


def test_figures_are_read_and_a_garbled_one_fails():
    assert model.figures("t_access_model_ns = 1.62\n* note\nx = -3e-2\n") == {"t_access_model_ns": 1.62, "x": -0.03}
    with pytest.raises(model.FitError):
        model.figures("t_access_model_ns = 1.6.2\n")


# FITS
def test_arrhenius_known_answer():
    ev = 0.95
    temps = [0.0, 25.0, 70.0]
    currents = [model.arrhenius(5e-16, ev, t) for t in temps]
    current, activation = model.fit_arrhenius(temps, currents)
    assert current == pytest.approx(5e-16, rel=1e-6)
    assert activation == pytest.approx(ev, rel=1e-6)
    # exp(0.95 eV / k (1/298.15 K - 1/343.15 K)), worked by hand
    assert currents[2] / currents[1] == pytest.approx(127.6, rel=1e-3)


def test_arrhenius_needs_positive_currents_at_two_temperatures():
    with pytest.raises(model.FitError):
        model.fit_arrhenius([25.0, 70.0], [1e-15, -1e-15])
    with pytest.raises(model.FitError):
        model.fit_arrhenius([25.0], [1e-15])


def test_storage_leak_known_answer():
    temp = 70.0
    slope = 1.2 * model.BOLTZMANN_EV * (temp + model.KELVIN)
    levels = np.arange(0.0, 1.81, 0.025)
    into = 1.3e-12 * np.exp(-levels / slope) - 7e-14
    one, zero, ideality = model.fit_storage_leak(levels, into, 1.2, temp)
    assert one == pytest.approx(7e-14, rel=1e-6)
    assert zero == pytest.approx(1.3e-12, rel=1e-3)
    assert ideality == pytest.approx(1.2, rel=1e-3)


def test_a_storage_node_that_gains_charge_at_its_one_fails():
    levels = np.arange(0.0, 1.81, 0.025)
    with pytest.raises(model.FitError):
        model.fit_storage_leak(levels, 1e-13 * np.exp(-levels / 0.04) + 1e-15, 1.2, 25.0)


def test_read_current_known_answer():
    levels = np.arange(0.0, 1.81, 0.02)
    current = 3e-5 * np.clip((levels - 0.6) / (1.2 - 0.6), 0, None) ** 1.5
    reference, vt, alpha = model.fit_read_current(levels, current, 1.2)
    assert reference == pytest.approx(3e-5, rel=1e-3)
    assert vt == pytest.approx(0.6, abs=2e-3)
    assert alpha == pytest.approx(1.5, rel=1e-2)


def test_a_read_current_of_the_wrong_sign_fails():
    levels = np.arange(0.0, 1.81, 0.02)
    with pytest.raises(model.FitError):
        model.fit_read_current(levels, -1e-5 * levels, 1.2)


def test_sense_delay_known_answer():
    signals = np.array([0.2, 0.2, 0.05, 0.02])
    delays = 0.3 + 0.08 * np.log(0.2 / signals)
    offset, tau = model.fit_sense(signals, delays, 0.2)
    assert offset == pytest.approx(0.3)
    assert tau == pytest.approx(0.08)


def test_sense_delays_at_one_signal_fail():
    with pytest.raises(model.FitError):
        model.fit_sense([0.2, 0.2], [0.3, 0.31], 0.2)


def test_ramp_capacitance_known_answer():
    time = np.linspace(0, 2e-9, 201)
    voltage = 0.9 * time / 1e-9
    current = np.full_like(time, -4e-15 * 0.9 / 1e-9)
    assert model.ramp_capacitance(time, voltage, current, 0.5, 1.5) == pytest.approx(4e-15, rel=1e-6)


def test_a_ramp_that_misses_its_window_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(model.FitError):
        model.ramp_capacitance(time, 0.1 * time / 1e-9, np.ones_like(time), 0.5, 1.5)


# PARAMETER FILE
def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, {"storage_capacitance_f": 4.9e-15, "t_dout_ns": 0.45})
    assert model.read_parameters(path) == pytest.approx({"storage_capacitance_f": 4.9e-15, "t_dout_ns": 0.45})


def test_a_parameter_that_is_not_finite_is_refused(tmp_path):
    with pytest.raises(model.FitError):
        model.write_parameters(tmp_path / "parameters.txt", {"leak_one_a": math.nan})


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("leak_one_a 1e-15\nleak_zero_a\n")
    with pytest.raises(model.FitError):
        model.read_parameters(path)


def test_bitline_knee_known_answer():
    bitline = np.arange(0.0, 1.81, 0.02)
    current = 4e-5 * (1.0 - np.exp(-bitline / 0.2))
    assert model.fit_knee(bitline, current) == pytest.approx(0.2, rel=1e-3)


def test_a_bitline_sweep_without_a_knee_fails():
    bitline = np.arange(0.0, 1.81, 0.02)
    with pytest.raises(model.FitError):
        model.fit_knee(bitline, np.full_like(bitline, 4e-5))
