import pytest

from tapram.benches import logic

LINE = "trace {wake} {index} row {row} tog 0 act {act} wsel {wsel} uread 0 din_q {din} hdr_en 1 iso 0 ready 1"


def run(*edges):
    return "\n".join(LINE.format(wake=wake, index=index, row=row, act=act, wsel=wsel, din=din)
                     for index, (wake, row, act, wsel, din) in enumerate(edges)) + "\nready_violations = 0\n"


def test_unknown_bits_are_counted_in_every_output():
    edges = logic.traces(run((1, "0000", 1, 0, "00x0"), (2, "0x00", 0, 0, "zzzz")))
    assert logic.unknown_bits(edges) == 6


def test_row_is_compared_on_user_accesses_alone():
    reference = logic.traces(run((1, "0000", 0, 0, "0000"), (2, "0011", 1, 0, "1234"), (2, "0101", 1, 1, "1234")))
    refresh_elsewhere = logic.traces(run((1, "0000", 0, 0, "0000"), (2, "1001", 1, 0, "1234"), (2, "0101", 1, 1, "1234")))
    write_elsewhere = logic.traces(run((1, "0000", 0, 0, "0000"), (2, "0011", 1, 0, "1234"), (2, "0110", 1, 1, "1234")))
    assert logic.differences(refresh_elsewhere, reference) == 0
    assert logic.differences(write_elsewhere, reference) == 1
    assert logic.differences(reference, write_elsewhere) == 1


def test_a_shorter_trace_counts_every_output_of_the_longer():
    reference = logic.traces(run((1, "0000", 0, 0, "0000"), (2, "0000", 0, 0, "0000"), (2, "0000", 0, 0, "0000")))
    short = logic.traces(run((1, "0000", 0, 0, "0000"), (2, "0000", 0, 0, "0000")))
    assert logic.differences(short, reference) == 2 * len(logic.OUTPUTS)


@pytest.mark.parametrize("output", [
    run((1, "0000", 0, 0, "0000")),
    run((2, "0000", 0, 0, "0000")),
    run((1, "0000", 0, 0, "0000"), (2, "0000", 0, 0, "0000")).replace(" ready 1", "", 1),
])
def test_a_trace_that_cannot_be_read_fails(output):
    with pytest.raises(logic.BenchError):
        logic.traces(output)
