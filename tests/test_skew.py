import pytest

from tapram import skew

GOOD = """ngspice banner
RESULT wrong_15_to_7 = 0
RESULT wrong_7_to_15 = 8
RESULT old_rwl15_v = 0.011
RESULT old_rwl7_v = 0.752
RESULT strobe_15_to_7_v = 1.87
RESULT strobe_7_to_15_v = 1.86
"""


def point(value, early, late, corner="tt", old=0.01):
    return skew.Point(corner, value, {"wrong_15_to_7": early, "wrong_7_to_15": late, "old_rwl15_v": old, "old_rwl7_v": old})


def sweep_points():
    # row 7 after row 15 fails from -0.4 ns down and at +0.8 ns, row 15 after row 7 only at -0.9 ns
    points = []
    for step in range(-10, 11):
        value = step / 10
        points.append(point(value, 16 if value <= -0.4 or value == 0.8 else 0, 8 if value == -0.9 else 0))
    points.append(point(-0.1, 3, 0, corner="ff_hot"))
    return points


# FIRST FAILURE
def test_first_failure_is_the_wrong_read_nearest_zero():
    points = sweep_points()
    assert skew.first_failure(points, "tt", -1, skew.wrong_read("15_to_7")) == -0.4
    assert skew.first_failure(points, "tt", 1, skew.wrong_read("15_to_7")) == 0.8
    assert skew.first_failure(points, "tt", -1, skew.wrong_read("7_to_15")) == -0.9
    assert skew.first_failure(points, "tt", 1, skew.wrong_read("7_to_15")) is None
    assert skew.first_failure(points, "ff_hot", -1, skew.wrong_read("15_to_7")) == -0.1


def test_first_failure_does_not_depend_on_the_order_of_the_runs():
    points = sweep_points()
    for read in skew.READS:
        for side in (-1, 1):
            failed = skew.wrong_read(read)
            assert skew.first_failure(points, "tt", side, failed) == skew.first_failure(points[::-1], "tt", side, failed)


def test_a_failure_at_zero_counts_on_both_sides():
    points = [point(0.0, 4, 0), point(-0.1, 4, 0), point(0.1, 4, 0)]
    for ordered in (points, points[::-1]):
        assert skew.first_failure(ordered, "tt", -1, skew.wrong_read("15_to_7")) == 0.0
        assert skew.first_failure(ordered, "tt", 1, skew.wrong_read("15_to_7")) == 0.0


def test_summary_names_the_edge_when_nothing_failed():
    sweep = skew.SWEEPS["tog"]
    points = [point(value / 10, 0, 0, corner) for corner in sweep.corners for value in range(-10, 11)]
    lines = skew.summary(sweep, points)
    assert len(lines) == len(sweep.corners) * 4
    assert all("no wrong read to" in line and "below 0.1 V" in line for line in lines)
    assert any("-1.00 ns" in line for line in lines) and any("+1.00 ns" in line for line in lines)


def test_an_old_row_opens_before_its_read_goes_wrong():
    points = [point(-step / 10, 8 if step >= 7 else 0, 0, old=0.75 if step >= 5 else 0.012) for step in range(11)]
    for ordered in (points, points[::-1]):
        assert skew.first_failure(ordered, "tt", -1, skew.old_row_open("15_to_7")) == -0.5
        assert skew.first_failure(ordered, "tt", -1, skew.wrong_read("15_to_7")) == -0.7
    line = skew.summary(skew.Sweep("tog", "skew", -1.0, 0.0, 0.1, ("tt",), ""), points)[0]
    assert line == "tt, tog early, row 7 after row 15: first wrong read at -0.70 ns, old row's RWL above 0.1 V from -0.50 ns"


def test_a_one_sided_sweep_reports_one_side():
    sweep = skew.SWEEPS["clk"]
    points = [point(value, 16 if value >= 0.75 else 0, 16 if value >= 0.75 else 0, "ff_hot") for value in skew.values(0.0, 2.0, 0.25)]
    lines = skew.summary(sweep, points)
    assert lines == ["ff_hot, clk late, row 7 after row 15: first wrong read at +0.75 ns, old row's RWL below 0.1 V to +2.00 ns",
                     "ff_hot, clk late, row 15 after row 7: first wrong read at +0.75 ns, old row's RWL below 0.1 V to +2.00 ns"]


# DECK OUTPUT
def test_the_deck_figures_are_read():
    found = skew.parse(GOOD)
    assert found["wrong_7_to_15"] == 8 and found["old_rwl7_v"] == pytest.approx(0.752)


@pytest.mark.parametrize("output", [
    GOOD.replace("RESULT wrong_7_to_15 = 8\n", ""),
    GOOD.replace("wrong_7_to_15 = 8", "wrong_7_to_15 = 8.0.1"),
    GOOD.replace("old_rwl15_v = 0.011", "old_rwl15_v = nan"),
    GOOD + "FAIL: dout3 not measured\n",
    GOOD.replace("wrong_15_to_7 = 0", "wrong_15_to_7 = 2.5"),
    GOOD.replace("wrong_15_to_7 = 0", "wrong_15_to_7 = 17"),
    "",
])
def test_a_missing_or_garbled_run_fails(output):
    with pytest.raises(ValueError):
        skew.parse(output)


# SWEEP SETUP
def test_sweep_values_land_on_both_ends():
    assert skew.values(-1.0, 1.0, 0.1)[0] == -1.0
    assert skew.values(-1.0, 1.0, 0.1)[-1] == 1.0
    assert len(skew.values(-1.0, 1.0, 0.1)) == 21
    assert skew.values(0.0, 2.0, 0.25) == [0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]
    with pytest.raises(ValueError):
        skew.values(0.0, 1.0, 0.3)


def test_the_swept_parameter_is_set_once():
    deck = "* title\n.param vsup=1.8\n.param skew=0 clk_delay=0\n"
    assert ".param skew=-0.3 clk_delay=0" in skew.set_parameter(deck, "skew", -0.3)
    assert ".param skew=0 clk_delay=1.25" in skew.set_parameter(deck, "clk_delay", 1.25)
    with pytest.raises(ValueError):
        skew.set_parameter(deck, "tog_delay", 1.0)


def test_a_run_without_its_log_is_an_error(tmp_path):
    sweep = skew.SWEEPS["tog"]
    missing = skew.read_point(sweep, "tt", -0.3, tmp_path)
    assert missing.error and not missing.found
    folder = skew.point_folder(tmp_path, sweep, "tt", -0.3)
    folder.mkdir(parents=True)
    (folder / "timing_skew.log").write_text(GOOD.replace("RESULT old_rwl7_v = 0.752\n", ""))
    assert "old_rwl7_v" in skew.read_point(sweep, "tt", -0.3, tmp_path).error
    (folder / "timing_skew.log").write_text(GOOD)
    assert skew.read_point(sweep, "tt", -0.3, tmp_path).found["wrong_7_to_15"] == 8
