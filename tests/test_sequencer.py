import pytest

from tapram import icarus, power_up

REFRESH_FIGURES = ("worst_age_cycles", "unknown_cycles", "failures")
RESET_FIGURES = ("ready_violations", "timed_passes", "full_timed_passes", "period_misses", "timed_pass_period")


@pytest.fixture(scope="module")
def refresh_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("refresh")
    binary, names = icarus.compile_bench(folder, "refresh_tb", [icarus.ROOT / "tests/rtl/refresh_tb.sv"])
    runs = {}
    for name, state in list(icarus.states().items())[:3]:
        output = icarus.run(binary, names, state, timeout=120, label=name)
        runs[name] = icarus.figures(output, REFRESH_FIGURES), output
    return runs


def test_no_row_outlives_the_refresh_bound(refresh_runs):
    for name, (figures, log) in refresh_runs.items():
        assert figures["failures"] == 0, log
        assert figures["worst_age_cycles"] <= 340, name


def test_outputs_known_after_the_power_up_wake(refresh_runs):
    for name, (figures, log) in refresh_runs.items():
        assert figures["unknown_cycles"] == 0, log


# TIMER PERIOD
@pytest.mark.parametrize("period", [300, 64])
def test_timed_passes_come_exactly_one_period_apart(tmp_path, period):
    binary, names = icarus.compile_bench(tmp_path, "reset_tb", [icarus.ROOT / "tests/rtl/reset_tb.sv"],
                                         parameters={"PERIOD": period})
    figures = icarus.figures(icarus.run(binary, names, 1, ["+case=asleep"]), RESET_FIGURES)
    assert figures["timed_pass_period"] == period
    assert figures["period_misses"] == 0
    assert figures["full_timed_passes"] >= 2
    assert figures["ready_violations"] == 0


# POWER-UP LOADER
def test_loader_finds_every_register_of_the_rtl():
    names = power_up.rtl_registers(icarus.RTL)
    assert {"state", "refresh_row", "pass_left", "count", "timer_clear", "timer_clear_late", "sleep_n_q"} <= set(names)
    assert "alive" not in names and "ready" not in names and "expire" not in names


NETLIST = """module tapram_sequencer (clk, d, q);
  sky130_fd_sc_hd__dfrtp_1 _10_ (.CLK(clk), .D(d0), .Q(q[0]), .RESET_B(r));
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(g), .GCLK(gclk));
  sky130_fd_sc_hd__dlygate4sd3_1 _11_ (.A(a), .X(b));
  sky130_fd_sc_hd__edfxtp_1 \\state[1]$_DFFE_  (.CLK(gclk), .D(d1), .DE(e), .Q(q[1]));
endmodule
"""


def test_loader_clocks_each_flop_and_leaves_the_rest(tmp_path):
    netlist = tmp_path / "gates.v"
    netlist.write_text(NETLIST)
    assert power_up.netlist_flops(netlist) == [("_10_", "dfrtp", "q[0]"), ("\\state[1]$_DFFE_", "edfxtp", "q[1]")]
    text = power_up.netlist_loader(netlist, "tb.dut", ["p", "q"])
    assert "if (words[1][0]) force tb.dut._10_.D = 1'b1; else force tb.dut._10_.D = 1'b0;" in text
    assert "force tb.dut._10_.RESET_B = 1'b1;" in text
    assert "if (words[1][1]) force tb.dut.\\state[1]$_DFFE_ .D" in text
    assert "force tb.dut.\\state[1]$_DFFE_ .DE = 1'b1;" in text
    assert text.index("release tb.dut._10_.CLK;") < text.index("release tb.dut._10_.D;")


def test_loader_fails_on_a_flop_it_cannot_set(tmp_path):
    netlist = tmp_path / "gates.v"
    netlist.write_text(NETLIST.replace("edfxtp_1", "sdfxtp_1"))
    with pytest.raises(power_up.PowerUpError):
        power_up.netlist_flops(netlist)
    netlist.write_text(NETLIST)
    with pytest.raises(power_up.PowerUpError):
        power_up.netlist_loader(netlist, "tb.dut", ["p"])
    netlist.write_text(NETLIST.replace(".D(d1)", ".D(d0)"))
    with pytest.raises(power_up.PowerUpError):
        power_up.netlist_loader(netlist, "tb.dut", ["p", "q"])
    netlist.write_text("module empty; endmodule\n")
    with pytest.raises(power_up.PowerUpError):
        power_up.netlist_flops(netlist)


def test_words_follow_the_seed_or_the_names(tmp_path):
    words = tmp_path / "words.hex"
    power_up.write_words(words, ["a", "b", "c"], 1)
    lines = words.read_text().split()
    assert len(lines) == 3 and int(lines[0], 16) == 577090037
    power_up.write_words(words, ["a", "b", "c"], {"b": 5})
    assert words.read_text().split() == ["00000000", "00000005", "00000000"]
    with pytest.raises(power_up.PowerUpError):
        power_up.write_words(words, ["a", "b", "c"], {"alive": 1})


def test_state_file_must_be_well_formed(tmp_path):
    states = tmp_path / "states.txt"
    states.write_text("# names\nash 1\nstuck state=0 timer_clear=1\n")
    assert power_up.read_states(states) == {"ash": 1, "stuck": {"state": 0, "timer_clear": 1}}
    for garbled in ("ash 1\nash 2\n", "ash one\n", "ash\n", "# nothing\n", "stuck state=zero\n", "stuck a=1 a=2\n"):
        states.write_text(garbled)
        with pytest.raises(power_up.PowerUpError):
            power_up.read_states(states)
