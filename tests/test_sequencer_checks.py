import dataclasses
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sequencer_tb  # noqa: E402
from sequencer_checks import (ALL_COLUMNS_OFF, IDLE_CYCLE, AnalogMacro, Sample, expected_sample,  # noqa: E402
                              one_cold, one_hot, response_error, schedule_errors, shifted_bits)

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "sequencer")


def recorded_read(name):
    """The row, its bits and the samples of a read recorded from Icarus, starting at cycle 0."""
    row, bits, samples = None, None, []
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0] == "#":
                continue
            if fields[0] == "row":
                row, bits = int(fields[1]), [character == "1" for character in fields[2]]
                continue
            cycle, en, eq, latch_clk, row_sel, col_sel_n, dout, dout_valid, busy = fields
            if int(cycle) >= 0:
                samples.append(Sample(int(en), int(eq), int(latch_clk), int(row_sel, 16), int(col_sel_n, 16),
                                      int(dout), int(dout_valid), int(busy)))
    return row, bits, samples


def bits_of(pattern):
    return [character == "1" for character in pattern]


ROW = bits_of("1100111111101100")


def test_response_matches():
    assert response_error([int(bit) for bit in ROW], ROW) is None


def test_response_reversed():
    error = response_error([int(bit) for bit in reversed(ROW)], ROW)
    assert error is not None and "wrong in columns" in error


def test_response_truncated():
    assert "15 bits" in response_error([int(bit) for bit in ROW[:15]], ROW)


def test_response_unknown_bit():
    shifted = [int(bit) for bit in ROW]
    shifted[3] = None
    assert "bit 3" in response_error(shifted, ROW)


def test_one_hot_and_cold():
    assert one_hot(1 << 9) == 9
    assert one_hot(0) is None and one_hot(0b101) is None and one_hot(None) is None
    assert one_cold(ALL_COLUMNS_OFF & ~(1 << 15)) == 15
    assert one_cold(ALL_COLUMNS_OFF) is None and one_cold(0) is None


def test_recorded_read_passes():
    row, bits, samples = recorded_read("read_row5.txt")
    assert schedule_errors(samples, row) == []
    assert response_error(shifted_bits(samples), bits) is None


def test_recorded_read_wrong_row():
    row, _, samples = recorded_read("read_row5.txt")
    errors = schedule_errors(samples, row + 1)
    assert len(errors) == 1 and errors[0].startswith("row_sel")


def test_latch_one_cycle_early():
    row, _, samples = recorded_read("read_row5.txt")
    early = [dataclasses.replace(sample, latch_clk=int(cycle % 20 == 18 and cycle < 320))
             for cycle, sample in enumerate(samples)]
    errors = schedule_errors(early, row)
    assert [error.split()[0] for error in errors] == ["latch_clk"]


def test_read_cut_short():
    row, _, samples = recorded_read("read_row5.txt")
    errors = schedule_errors(samples[:200], row)
    assert any("watched for 200 cycles" in error for error in errors)


def macro_errors(samples, bits):
    macro = AnalogMacro(bits)
    for sample in samples:
        macro.cycle(sample)
    return macro, macro.take_errors()


def chip():
    return [[(row * 7 + column * 3) % 5 < 2 for column in range(16)] for row in range(16)]


def test_macro_accepts_schedule():
    samples = [expected_sample(cycle, 4) for cycle in range(-3, IDLE_CYCLE + 3)]
    macro, errors = macro_errors(samples, chip())
    assert errors == [] and macro.latches == 16


def test_macro_answers_selected_cell():
    bits = chip()
    macro = AnalogMacro(bits)
    for row, column in ((0, 0), (4, 9), (15, 15)):
        assert macro.answer(1 << row, ALL_COLUMNS_OFF & ~(1 << column)) == int(bits[row][column])
    assert macro.answer(0b11, ALL_COLUMNS_OFF & ~1) is None
    assert macro.answer(1, ALL_COLUMNS_OFF) is None


@pytest.mark.parametrize("fault, rule", [
    (lambda cycle, sample: dataclasses.replace(sample, eq=int(cycle < 8)) if cycle < 20 else sample,
     "latch too early"),
    (lambda cycle, sample: dataclasses.replace(sample, row_sel=1 << 5) if 100 <= cycle < 320 else sample,
     "row changed"),
    (lambda cycle, sample: dataclasses.replace(sample, row_sel=0b11 << 4) if cycle == 50 else sample,
     "row select"),
    (lambda cycle, sample: dataclasses.replace(sample, eq=0) if cycle == 40 else sample,
     "column without eq"),
    (lambda cycle, sample: dataclasses.replace(sample, latch_clk=1) if cycle == 320 else sample,
     "control while off"),
    (lambda cycle, sample: dataclasses.replace(sample, latch_clk=1) if cycle == 18 else sample,
     "latch too early"),
    (lambda cycle, sample: dataclasses.replace(sample, eq=None) if cycle == 7 else sample,
     "unknown control"),
])
def test_macro_catches(fault, rule):
    samples = [fault(cycle, expected_sample(cycle, 4)) for cycle in range(IDLE_CYCLE + 2)]
    _, errors = macro_errors(samples, chip())
    assert any(error.startswith(rule) for error in errors), errors


def test_tally_counts_stopped_tests():
    tests = sequencer_tb.reported_tests(Path(CASES) / "results.xml")
    assert tests == {"every_challenge": True, "wake_through_reset": False, "reset_during_read": False}
    failures, performed, messages = sequencer_tb.tally(tests, sequencer_tb.recorded_checks(Path(CASES) / "checks.jsonl"))
    assert (failures, performed) == (4, 126)
    assert messages[-1].startswith("reset_during_read: the test stopped")


def test_tally_without_records():
    assert sequencer_tb.tally({"every_challenge": False}, {})[0] == 1
    assert sequencer_tb.tally({"every_challenge": True}, {})[0] == 0
