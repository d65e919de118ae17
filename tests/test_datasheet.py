from pathlib import Path

import pytest

from tapram import area, datasheet, plots, raw

CASES = Path(__file__).parent / "cases"
DEMO = CASES / "datasheet"
VALUES = DEMO / "runs/signoff/demo/spec/values.csv"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def demo_rows(values=VALUES):
    config = datasheet.load_config(DEMO / "signoff/demo.toml")
    rows = datasheet.spec_rows(config)
    datasheet.attach(rows, datasheet.read_values(values), CORNERS)
    return rows


def table_line(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| `{row}` | at"))


# KNOWN TABLE
def test_the_demo_run_gives_its_known_lines():
    text = datasheet.run_tables(VALUES)
    assert table_line(text, "read_access") == (
        "| `read_access` | at most 12 ns | 1.605 | 3.52 | 1.068 | 3.52 at ss_cold "
        "| extracted core, other blocks schematic | met |")
    assert table_line(text, "read_margin") == (
        "| `read_margin` | at least 50 mV |  | 164.3 (mean less 3 sigma, 3 samples) |  | 164.3 at ss_cold "
        "| extracted core, other blocks schematic | met |")
    assert table_line(text, "retention") == (
        "| `retention` | at least 20 us |  |  | 33 (vdd=1.62, 2 samples, 33 to 55) | 33 at ff_hot "
        "| extracted core, other blocks schematic | met |")
    assert table_line(text, "model_access").endswith("|  |  | not measured, pending |")
    assert table_line(text, "wakeup_stretch").endswith("| missed (stretch) |")
    assert table_line(text, "refresh_row_age") == (
        "| `refresh_row_age` | at most 340 cycles | 305 |  |  | 305 at tt | sequencer RTL in Icarus | met |")


def test_the_header_has_the_configuration_corners_in_order():
    text = datasheet.run_tables(VALUES)
    assert "| Row | Limit | tt | ss_cold | ff_hot | Worst | Source | Status |" in text


def test_a_stretch_row_borrows_the_words_of_its_binding_row():
    text = datasheet.run_tables(VALUES)
    assert "| `wakeup_stretch` | Read access (stretch) |" in text


def test_printed_figures_are_read_and_meas_lines_left_out():
    text = datasheet.run_tables(VALUES, figures=True)
    assert "| access | `t_access_ns` | 1.605 | 3.52 |" in text
    assert "startup" not in text


# WORST PICK IN BOTH ORDERS
def test_the_worst_is_the_same_with_the_corners_reversed():
    forward, backward = demo_rows(), demo_rows(DEMO / "values_reversed.csv")
    for name in ("read_access", "read_margin", "retention", "wakeup_stretch"):
        assert datasheet.worst(forward[name])[2] == datasheet.worst(backward[name])[2]
        assert datasheet.worst(forward[name])[0] == datasheet.worst(backward[name])[0]


def test_a_maximum_row_picks_the_highest_and_a_minimum_row_the_lowest():
    high = datasheet.Row("t", "", "ns", None, 12, False, "access")
    low = datasheet.Row("m", "", "mV", 50, None, False, "margin")
    values = [("tt", "", 1.6, "schematic"), ("ss_cold", "", 3.5, "schematic")]
    for order in (values, values[::-1]):
        assert datasheet.worst(high, order)[0] == "ss_cold"
        assert datasheet.worst(low, order)[0] == "tt"


def test_a_value_past_its_limit_is_worse_than_any_inside_it():
    row = datasheet.Row("m", "", "mV", 50, None, False, "margin")
    assert datasheet.margin(row, 40) == pytest.approx(-10)
    assert datasheet.worst(row, [("tt", "", 60, "x"), ("ss_cold", "", 40, "x")])[2] == 40


# BAD INPUTS
def test_a_missing_column_fails():
    with pytest.raises(datasheet.DatasheetError, match="no column netlist"):
        datasheet.read_values(DEMO / "values_no_netlist.csv")


def test_a_value_that_is_no_number_fails():
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(DEMO / "values_garbled.csv")


def test_a_corner_the_configuration_lacks_fails():
    with pytest.raises(datasheet.DatasheetError, match="names no corner"):
        demo_rows(DEMO / "values_unknown_corner.csv")


def test_a_missing_file_fails_the_command():
    assert datasheet.main([str(DEMO / "absent/values.csv"), "--config", str(DEMO / "signoff/demo.toml")]) == 1
    assert datasheet.main([str(DEMO / "values_no_netlist.csv")]) == 1


def test_a_netlist_word_that_signoff_does_not_write_fails():
    row = datasheet.Row("t", "", "ns", None, 12, False, "access")
    with pytest.raises(datasheet.DatasheetError, match="not one that signoff writes"):
        datasheet.source(row, "magic", ["tapram_array"], {})


def test_schematic_in_a_run_with_an_extracted_core_is_said_so():
    row = datasheet.Row("t", "", "ns", None, 12, False, "access")
    assert datasheet.source(row, "schematic", ["tapram_array"], {}) == "extracted core, other blocks schematic"
    assert datasheet.source(row, "schematic", [], {}) == "schematic"
    assert datasheet.source(row, "layout", ["sky130_fd_sc_hd__buf_2", "tapram_array"], {}) == "extracted core and kit cells"


# PLOTS
def test_droop_records_are_read_by_their_columns():
    time, one, zero = plots.read_droop(CASES / "droop/droop_70C.csv")
    assert time[0] == 0 and time[-1] == pytest.approx(60.0)
    assert one[0] > one[-1] and zero[0] < zero[-1]


def test_the_droop_plot_is_small(tmp_path):
    png = tmp_path / "droop.png"
    plots.plot_droop(CASES / "droop", png)
    assert 5_000 < png.stat().st_size < 100_000


def test_droop_records_without_a_column_or_out_of_order_fail():
    with pytest.raises(plots.PlotError, match="no column v_zero"):
        plots.read_droop(CASES / "droop_bad/droop_0C.csv")
    with pytest.raises(plots.PlotError, match="time does not increase"):
        plots.read_droop(CASES / "droop_bad/droop_25C.csv")
    with pytest.raises(plots.PlotError):
        plots.plot_droop(CASES / "droop_bad", Path("unused.png"))


def test_access_points_come_from_the_read_access_row():
    assert plots.access_points(VALUES) == [("tt", 1.6051), ("ss_cold", 3.5204), ("ff_hot", 1.0684)]


def test_a_header_run_without_its_log_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.header_run(tmp_path)


def test_a_header_run_without_its_waveforms_fails(tmp_path):
    (tmp_path / "run.log").write_text("t_startup_ns = 9.6\n")
    with pytest.raises(raw.RawError):
        plots.header_run(tmp_path)


# AREA ESTIMATE
def test_a_parameterized_netlist_gives_its_known_footprint():
    circuits = area.read_subcircuits([CASES / "area/tiny.spice"])
    parts = area.parts_of("tiny_block", circuits)
    # 0.42 x 0.73 + 0.84 x 0.73 for the default stage, 1 x 0.73 + 2 x 0.73 for the larger one
    assert parts.footprint == pytest.approx(3.1098)
    assert parts.mim == pytest.approx(6.0)
    assert parts.transistors == 4
    assert parts.kit == {"sky130_fd_sc_hd__buf_2": 1}


def test_the_layout_factor_and_the_blocks_of_a_known_case():
    factor, lines = area.estimate([CASES / "area/tiny.spice"], CASES / "area/gates.stat", top="tiny_top",
                                  liberty=CASES / "area/liberty.lib", kit_spice=CASES / "area/kit.spice")
    # 18.768 um² of cells over 2 x 1.2045 + 0.3066 um² of footprint
    assert factor == pytest.approx(18.768 / 2.7156)
    block = next(line for line in lines if line[0] == "tiny_block")
    assert block[1:3] == (2, 8)
    assert block[3] == pytest.approx(2 * (3.1098 * factor + 11.2608))
    assert block[4] == pytest.approx(12.0)
    assert not any(line[0] == "tapram_array" for line in lines)
    assert lines[-1][3] == pytest.approx(18.768)


def test_the_core_area_is_the_lvs_figure():
    assert area.core_area(CASES / "area/report.json") == pytest.approx(2434.96)
    with pytest.raises(area.AreaError, match="no lvs figure"):
        area.core_area(CASES / "area/report_without_lvs.json")


def test_a_multiplier_or_a_missing_stat_fails():
    circuits = area.read_subcircuits([CASES / "area/multiplier.spice"])
    with pytest.raises(area.AreaError, match="multiplier"):
        area.parts_of("tiny_wide", circuits)
    with pytest.raises(area.AreaError):
        area.sequencer_cells(CASES / "area/absent.stat")
    assert area.main(["--spice", str(CASES / "area/tiny.spice"), "--stat", str(CASES / "area/absent.stat")]) == 1
