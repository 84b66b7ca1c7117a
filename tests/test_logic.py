from pathlib import Path

import pytest

from measure.common import MeasureError
from measure.logic import logic_failures, rtl_outputs, unknown_outputs

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
WAKE_OUTPUTS = {"bias_en": 1, "trim": 5, "ready": 1, "low_gain": 1}


def case(name):
    return (CASES / name).read_text()


def test_passing_bench():
    assert logic_failures(case("logic_pass.txt")) == (217, 0)


def test_failures_counted():
    assert logic_failures(case("logic_fail.txt")) == (170, 2)


@pytest.mark.parametrize("name", ["logic_garbled.txt", "empty.txt", "logic_miscounted.txt"])
def test_bad_summary_fails(name):
    with pytest.raises(MeasureError):
        logic_failures(case(name))


def test_two_summaries_fail():
    with pytest.raises(MeasureError, match="2 summary lines"):
        logic_failures(case("logic_pass.txt") * 2)


def test_no_checks_fail():
    with pytest.raises(MeasureError, match="no checks"):
        logic_failures("logic_tb: checks 0 failures 0\n")


def test_ports_of_the_sequencer():
    assert rtl_outputs((ROOT / "rtl/wake_seq.sv").read_text()) == WAKE_OUTPUTS


def test_ports_skip_comments():
    assert rtl_outputs(case("logic_ports.sv")) == {"flag": 1, "level": 8, "taps": 3}


def test_no_ports_fail():
    with pytest.raises(MeasureError):
        rtl_outputs("module empty; endmodule\n")


def test_reset_clean():
    assert unknown_outputs(case("logic_reset_mode_pass.txt"), WAKE_OUTPUTS) == 0


def test_reset_counts_every_bit():
    assert unknown_outputs(case("logic_reset_mode_unknown.txt"), WAKE_OUTPUTS) == 8


def test_reset_counts_the_mode_output_alone():
    text = case("logic_reset_mode_pass.txt").replace("low_gain bits 1 unknown 0", "low_gain bits 1 unknown 1")
    assert unknown_outputs(text, WAKE_OUTPUTS) == 1


def test_reset_without_the_mode_output_fails():
    with pytest.raises(MeasureError, match="did not read output low_gain"):
        unknown_outputs(case("logic_reset_pass.txt"), WAKE_OUTPUTS)


@pytest.mark.parametrize("name", ["logic_reset_short.txt", "empty.txt", "logic_garbled.txt"])
def test_reset_unread_output_fails(name):
    with pytest.raises(MeasureError):
        unknown_outputs(case(name), WAKE_OUTPUTS)


def test_reset_extra_output_fails():
    with pytest.raises(MeasureError, match="does not declare"):
        unknown_outputs(case("logic_reset_mode_pass.txt"), {"bias_en": 1, "trim": 5, "ready": 1})
