import pytest

from tapram import margin_summary

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, name, margin, one_below, bracket=1, conditions="fs, 1.62 V, 0 C"):
    run = folder / "spec" / "margin" / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run at {conditions}\n.end\n")
    (run / "run.log").write_text(
        f"flip points: 1.655 V (0)\nmargin0_mv = 2.35e+02\nread_margin_mv = {margin}\nrbl_drop_mv = 4.4e+02\n"
        f"one_below_vref_mv = {one_below}\nown_write_bracket = {bracket}\n")


def sampled_folder(tmp_path, margins=(120.0, 100.0, 110.0), statistic="8.0000000000e+01"):
    folder = tmp_path / "own_fs_0c"
    for sample, margin in enumerate(margins, 1):
        write_run(folder, f"fs_hot_own_write_replica_1.0_temp_0.0_sample_{sample}", margin, 400.0 + sample)
    (folder / "spec" / "values.csv").write_text(
        HEADER + f"read_margin,\"fs_hot own_write_replica=1.0 temp=0.0, 3sigma of {len(margins)} samples\",{statistic},mV,configured\n")
    return folder


def nominal_folder(tmp_path, name, margin, bracket=0):
    folder = tmp_path / name
    write_run(folder, "ss_cold", margin, 240.3, bracket, "ss, 1.62 V, 0 C, res high, cap high")
    (folder / "spec" / "values.csv").write_text(HEADER)
    return folder


# KNOWN ANSWER
def test_three_samples_give_their_mean_sigma_and_lowest(tmp_path):
    table = margin_summary.summarize(margin_summary.read_folder(sampled_folder(tmp_path)))
    assert len(table) == 1
    group = table[0]
    assert group["place"] == "fs_hot temp=0"
    assert group["conditions"] == "fs, 0 C, 1.62 V, R/C typical"
    assert group["bracket"] == "own write"
    assert group["samples"] == 3
    assert group["mean"] == pytest.approx(110.0)
    assert group["sigma"] == pytest.approx(10.0)
    assert group["three_sigma"] == pytest.approx(80.0)
    assert (group["lowest"], group["lowest_sample"]) == (100.0, 2)
    assert group["one_below"] == pytest.approx(401.0)


def test_a_run_without_samples_is_its_own_figure(tmp_path):
    group = margin_summary.summarize(margin_summary.read_folder(nominal_folder(tmp_path, "present", 235.0)))[0]
    assert (group["samples"], group["bracket"], group["sigma"], group["three_sigma"]) == (0, "present", None, None)
    assert group["lowest"] == 235.0
    assert "| ss_cold | ss, 0 C, 1.62 V, R/C high | present | none | 235.0 |  |  | 235.0 | 240.3 |" in margin_summary.markdown([group])


# WORST PICK IN BOTH ORDERS
def test_the_lowest_group_is_picked_in_either_order(tmp_path):
    sampled = margin_summary.summarize(margin_summary.read_folder(sampled_folder(tmp_path)))
    nominal = margin_summary.summarize(margin_summary.read_folder(nominal_folder(tmp_path, "present", 95.0)))
    for table in (sampled + nominal, nominal + sampled):
        assert margin_summary.worst(table)["place"] == "fs_hot temp=0"
    higher = margin_summary.summarize(margin_summary.read_folder(nominal_folder(tmp_path, "low", 60.0)))
    for table in (sampled + higher, higher + sampled):
        assert margin_summary.worst(table)["lowest"] == 60.0


# GARBLED INPUT
def test_a_missing_values_file_fails(tmp_path):
    folder = sampled_folder(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(margin_summary.SummaryError, match="missing"):
        margin_summary.read_folder(folder)


def test_a_truncated_log_fails(tmp_path):
    folder = sampled_folder(tmp_path)
    log = folder / "spec" / "margin" / "fs_hot_own_write_replica_1.0_temp_0.0_sample_2" / "run.log"
    log.write_text(log.read_text()[:60])
    with pytest.raises(margin_summary.SummaryError, match="no figure"):
        margin_summary.read_folder(folder)


def test_an_unparsed_number_fails(tmp_path):
    folder = sampled_folder(tmp_path)
    log = folder / "spec" / "margin" / "fs_hot_own_write_replica_1.0_temp_0.0_sample_1" / "run.log"
    log.write_text(log.read_text().replace("read_margin_mv = 120.0", "read_margin_mv = 1.2e+0x"))
    with pytest.raises(margin_summary.SummaryError, match="not a number"):
        margin_summary.read_folder(folder)


def test_a_statistic_that_signoff_did_not_write_fails(tmp_path):
    with pytest.raises(margin_summary.SummaryError, match="holds no read_margin"):
        margin_summary.read_folder(sampled_folder(tmp_path, statistic="9.0e+01"))


def test_a_garbled_values_header_fails_and_main_exits_one(tmp_path, capsys):
    folder = sampled_folder(tmp_path)
    (folder / "spec" / "values.csv").write_text("row;where;value\n")
    assert margin_summary.main([str(folder)]) == 1
    assert "header" in capsys.readouterr().err


# LIMIT
def test_only_the_own_write_bracket_is_held_to_the_limit(tmp_path, capsys):
    present = nominal_folder(tmp_path, "present", 20.0, bracket=0)
    assert margin_summary.main([str(present), "--limit", "50"]) == 0
    own = nominal_folder(tmp_path, "own", 40.0, bracket=1)
    assert margin_summary.main([str(present), str(own), "--limit", "50"]) == 1
    assert "Missed: ss_cold (own write), 40.0 mV under 50 mV" in capsys.readouterr().out
