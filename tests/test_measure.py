import subprocess

import numpy as np
import pytest

from tapram import measure, raw


def write_raw(path, names, rows, binary=True):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    text = "\n".join(lines) + "\n"
    if binary:
        path.write_bytes(text.encode() + b"Binary:\n" + np.asarray(rows, "<f8").tobytes())
    else:
        body = "".join(f"{index}\t" + "\n".join(f"\t{value:.12e}" for value in row) + "\n" for index, row in enumerate(rows))
        path.write_text(text + "Values:\n" + body)


# BITLINE RAMP
def test_bitline_ramp_crosses_vref_at_the_known_time():
    # 1.8 V falling at 0.1 V/ns from 1 ns meets vref = 1.6 V at exactly 3 ns.
    time = np.linspace(0, 10e-9, 401)
    rbl = np.where(time < 1e-9, 1.8, 1.8 - 0.1 * (time - 1e-9) / 1e-9)
    found = measure.first_crossing(time, rbl, 1.6, "fall")
    assert found == pytest.approx(3e-9, rel=0.01)


def test_a_ramp_that_never_reaches_vref_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, np.full_like(time, 1.8), 1.6, "fall")


# STROBE EDGES
def test_swapped_strobe_edges_are_told_apart():
    time = np.linspace(0, 50e-9, 5001)
    strobe = np.where((time > 5e-9) & (time < 25e-9), 1.8, 0.0)
    assert measure.first_crossing(time, strobe, 0.9, "rise") == pytest.approx(5e-9, abs=2e-11)
    assert measure.first_crossing(time, strobe, 0.9, "fall") == pytest.approx(25e-9, abs=2e-11)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, strobe, 0.9, "rise", start=6e-9)


def test_access_time_uses_the_rising_word_line():
    from tapram.benches.common import access_time
    time = np.linspace(0, 50e-9, 5001)
    rwl = np.where((time > 2e-9) & (time < 8e-9), 1.8, 0.0)
    dout = np.where(time > 7e-9, 1.8, 0.0)
    assert access_time(time, rwl, dout, 1.8, 0, 20e-9) == pytest.approx(5e-9, abs=5e-11)
    with pytest.raises(measure.MeasureError):
        access_time(time, 1.8 - rwl, dout, 1.8, 0, 20e-9)


def test_access_time_waits_out_a_glitch():
    from tapram.benches.common import access_time
    time = np.linspace(0, 50e-9, 5001)
    rwl = np.where((time > 2e-9) & (time < 8e-9), 1.8, 0.0)
    dout = np.where(((time > 4e-9) & (time < 5e-9)) | (time > 9e-9), 1.8, 0.0)
    assert access_time(time, rwl, dout, 1.8, 0, 20e-9) == pytest.approx(7e-9, abs=5e-11)


# WORST-CASE PICKS
@pytest.mark.parametrize("order", [1, -1])
def test_worst_pick_is_independent_of_order(order):
    pairs = [(3.2, "tt"), (9.7, "ss_cold"), (5.1, "ff_hot")][::order]
    assert measure.worst(pairs) == (9.7, "ss_cold")
    assert measure.worst(pairs, larger_is_worse=False) == (3.2, "tt")


def test_worst_pick_refuses_a_missing_value():
    with pytest.raises(measure.MeasureError):
        measure.worst([(1.0, "a"), (float("nan"), "b")])


# BIT READS
def test_bits_read_and_compared():
    time = np.array([0.0, 1.0])
    waves = [np.array([0.0, 1.8]), np.array([1.8, 0.0])]
    assert measure.read_bits(time, waves, 1.0, 0.54, 1.26) == [1, 0]
    assert measure.bit_errors([1, 0, 1], [1, 1, 1]) == 1
    with pytest.raises(measure.MeasureError):
        measure.read_bits(time, [np.array([0.9, 0.9])], 0.5, 0.54, 1.26)


# RAW FILES
@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(rbl)"], [[0.0, 1.8], [1e-9, 1.7], [2e-9, 1.5]], binary)
    waves = raw.read(path)
    assert raw.wave(waves, "rbl") == pytest.approx([1.8, 1.7, 1.5])


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(rbl)"], [[0.0, 1.8], [1e-9, 1.7], [2e-9, 1.5]], binary)
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(rbl)"], [[0.0, 1.8], [1e-9, 1.7]])
    path.write_bytes(path.read_bytes().replace(b"No. Points: 2", b"No. Points: x"))
    with pytest.raises(raw.RawError):
        raw.read(path)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")


def test_raw_from_ngspice(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc step\nv1 in 0 pwl(0 0 1n 1)\nr1 in out 1k\nc1 out 0 1p\n"
                    ".control\nset num_threads=1\ntran 10p 5n\nwrite rc.raw v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    waves = raw.read(tmp_path / "rc.raw")
    time, out = waves["time"], raw.wave(waves, "out")
    # After a 1 ns ramp into a 1 ns RC, out = 1 - (e - 1) exp(-t / 1 ns), so it crosses 0.5 V at ln(2 (e - 1)) ns.
    assert measure.first_crossing(time, out, 0.5, "rise") == pytest.approx(np.log(2 * (np.e - 1)) * 1e-9, rel=0.01)
