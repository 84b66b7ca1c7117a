from pathlib import Path

import pytest

from benches.iip3_sweep import Condition, around_peak, codes_to_sweep, record, summary_rows
from doc.plots import parse_iip3_sweep

OWN = [Condition("tt", 27, 1.2), Condition("ff", 85, 1.32)]
AT_TRIM_SUPPLY = [Condition("ff", 85, 1.2)]
STEPS = {OWN[0]: 1, OWN[1]: 1, AT_TRIM_SUPPLY[0]: 4}
HELD = {"tt": 10, "ff": 6}
PEAKS = {OWN[0]: 12, OWN[1]: 3, AT_TRIM_SUPPLY[0]: 5}


def figures(condition, top):
    codes = range(32) if STEPS[condition] == 1 else [0, 2, 3, 4, 5, 6, 7, 8, 12, 16, 20, 24, 28, 31]
    return {code: top - 0.05 * (code - PEAKS[condition]) ** 2 for code in codes}


@pytest.fixture
def sweep():
    conditions = OWN + AT_TRIM_SUPPLY
    output = {condition: figures(condition, 3.0) for condition in conditions}
    front = {condition: figures(condition, 2.0) for condition in conditions}
    benches = {condition: ({"code": HELD[condition.corner]}, Path(f"/runs/{condition.corner}/bench/spec/iip3/run"))
               for condition in conditions}
    return benches, output, front


# CODES
def test_coarse_codes_take_the_end_and_the_held_code():
    assert codes_to_sweep(8, 13) == [0, 8, 13, 16, 24, 31]
    assert codes_to_sweep(1, 13) == list(range(32))


def test_neighbours_of_the_coarse_peak():
    assert around_peak({0: 1.0, 8: 3.0, 16: 2.0, 31: 0.0}) == [5, 6, 7, 9, 10, 11]
    assert around_peak({0: 3.0, 2: 1.0, 8: 2.0}) == [1, 3]
    assert around_peak({28: 1.0, 31: 2.0}) == [29, 30]


# RECORD
def test_loss_and_the_supply_share(sweep):
    tt, ff = summary_rows(OWN, *sweep)
    assert tt[3:] == ["10", "2.00 dBm (12)", "3.00 dBm (12)", "2.80 dBm", "0.20 dB", "0.20 dB", "0.00 dB"]
    assert ff[:4] == ["ff", "85 C", "1.32 V", "6"]
    assert ff[7:] == ["0.45 dB", "0.05 dB", "0.40 dB"]


def test_record_reads_back_in_the_plot(sweep):
    benches, output, front = sweep
    sweeps = parse_iip3_sweep(record(OWN, AT_TRIM_SUPPLY, STEPS, benches, output, front, {}, True))
    assert list(sweeps) == [("tt", 27, 1.2), ("ff", 85, 1.32), ("ff", 85, 1.2)]
    for condition in OWN + AT_TRIM_SUPPLY:
        read = sweeps[tuple(condition)]
        assert (read["held"], read["best"], read["best_d"]) == (HELD[condition.corner], PEAKS[condition], PEAKS[condition])
        swept = [code for code, value in enumerate(read["rf_out"]) if value is not None]
        assert swept == sorted(output[condition])
        assert read["rf_out"][swept[-1]] == pytest.approx(output[condition][swept[-1]], abs=0.005)
