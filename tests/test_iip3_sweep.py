from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import benches.iip3_sweep as iip3_sweep
from benches.iip3_sweep import (Condition, SweepError, around_peak, check_against_bench, codes_to_sweep,
                                low_gain_rows, low_gain_statement, record, slug, summary_rows, sweep_all)
from benches.iip3_sweep import figures as bench_figures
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
    assert list(sweeps) == [("tt", 27, 1.2, "high"), ("ff", 85, 1.32, "high"), ("ff", 85, 1.2, "high")]
    for condition in OWN + AT_TRIM_SUPPLY:
        read = sweeps[(*condition, "high")]
        assert (read["held"], read["best"], read["best_d"]) == (HELD[condition.corner], PEAKS[condition], PEAKS[condition])
        swept = [code for code, value in enumerate(read["rf_out"]) if value is not None]
        assert swept == sorted(output[condition])
        assert read["rf_out"][swept[-1]] == pytest.approx(output[condition][swept[-1]], abs=0.005)


# LOW GAIN
LOW_PEAKS = {OWN[0]: 15, OWN[1]: 2}


@pytest.fixture
def low_gain():
    steps = {OWN[0]: 1, OWN[1]: 4}
    output, front = {}, {}
    for condition in OWN:
        codes = range(32) if steps[condition] == 1 else [0, 1, 2, 3, 4, 5, 6, 8, 12, 16, 20, 24, 28, 31]
        output[condition] = {code: 5.0 - 0.1 * (code - LOW_PEAKS[condition]) ** 2 for code in codes}
        front[condition] = {code: 6.0 - 0.1 * (code - LOW_PEAKS[condition] + 1) ** 2 for code in codes}
    return steps, output, front


def test_low_gain_rows_give_the_cost_at_the_fused_code(sweep, low_gain):
    benches = sweep[0]
    _, output, front = low_gain
    tt, ff = low_gain_rows(OWN, benches, output, front)
    assert tt == ["tt", "27 C", "1.2 V", "10", "6.00 dBm (14)", "4.40 dBm", "5.00 dBm (15)", "2.50 dBm", "2.50 dB"]
    assert ff[3:] == ["6", "6.00 dBm (1)", "3.50 dBm", "5.00 dBm (2)", "3.40 dBm", "1.60 dB"]


@pytest.mark.parametrize("peak, words", [
    (14, "best code in low gain is 14, 4 codes above the fused code 10, which costs 1.60 dB (3.40 dBm against 5.00 dBm)"),
    (9, "best code in low gain is 9, one code below the fused code 10, which costs 0.10 dB (4.90 dBm against 5.00 dBm)"),
    (10, "best code in low gain is the fused code 10 (5.00 dBm)"),
])
def test_low_gain_statement_on_either_side(peak, words):
    values = {code: 5.0 - 0.1 * (code - peak) ** 2 for code in range(32)}
    assert low_gain_statement(OWN[0], 10, values) == f"At tt 27 C 1.2 V the macro's {words}."


def test_low_gain_record_reads_back_in_the_plot(sweep, low_gain):
    benches, output, front = sweep
    text = record(OWN, AT_TRIM_SUPPLY, STEPS, benches, output, front, {}, True, low_gain)
    assert "## Low gain at the fused code" in text
    assert "4 codes below the fused code 6" in text
    sweeps = parse_iip3_sweep(text)
    assert list(sweeps) == [("tt", 27, 1.2, "high"), ("ff", 85, 1.32, "high"), ("ff", 85, 1.2, "high"),
                            ("tt", 27, 1.2, "low"), ("ff", 85, 1.32, "low")]
    for condition in OWN:
        read = sweeps[(*condition, "low")]
        assert (read["fused"], read["best"], read["best_d"]) == (HELD[condition.corner], LOW_PEAKS[condition],
                                                                LOW_PEAKS[condition] - 1)
        swept = [code for code, value in enumerate(read["rf_out"]) if value is not None]
        assert swept == sorted(low_gain[1][condition])
        assert read["d"][swept[-1]] == pytest.approx(low_gain[2][condition][swept[-1]], abs=0.005)
        assert "held" not in read


def test_record_without_low_gain_has_no_low_gain_section(sweep):
    benches, output, front = sweep
    text = record(OWN, AT_TRIM_SUPPLY, STEPS, benches, output, front, {}, True, ({}, {}, {}))
    assert "low gain" not in text.lower()


# BENCH FIGURES
def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)
    return folder


BENCH_LOG = "code = 17\niip3_dbm = 3.300\niip3_mid_dbm = 3.200\niip3_d_dbm = 3.990\n"


def test_bench_figures_in_low_gain(tmp_path):
    folder = write_log(tmp_path, BENCH_LOG + "low_gain_iip3_dbm = 6.120\nlow_gain_iip3_d_dbm = 7.015\n")
    found = bench_figures(folder, low_gain=True)
    assert found["code"] == 17 and isinstance(found["code"], int)
    assert (found["low_gain_iip3_dbm"], found["low_gain_iip3_d_dbm"]) == (6.12, 7.015)


@pytest.mark.parametrize("text", [
    BENCH_LOG,
    BENCH_LOG + "low_gain_iip3_dbm = 6.120\n",
    BENCH_LOG + "low_gain_iip3_dbm = 6.120\nlow_gain_iip3_d_dbm: 7.015\n",
    BENCH_LOG + "# low gain not run: the mismatch samples judge the trim alone\n",
])
def test_bench_without_low_gain_figures_fails(tmp_path, text):
    with pytest.raises(SweepError, match="printed no low_gain_iip3"):
        bench_figures(write_log(tmp_path, text), low_gain=True)
    assert bench_figures(tmp_path)["code"] == 17


@pytest.mark.parametrize("high, low, message", [
    (3.30, 6.12, None),
    (3.30, 6.135, "6.135 dBm in low gain at code 17, the sweep 6.120"),
    (3.32, 6.12, "3.32 dBm at code 17, the sweep 3.300"),
])
def test_bench_and_sweep_agree_in_both_modes(high, low, message):
    condition = OWN[0]
    benches = {condition: ({"code": 17, "iip3_dbm": high, "low_gain_iip3_dbm": low}, Path("/runs"))}
    output, low_output = {condition: {17: 3.30}}, {condition: {17: 6.12}}
    if message is None:
        check_against_bench(benches, output, low_output)
    else:
        with pytest.raises(SweepError, match=message):
            check_against_bench(benches, output, low_output)


def test_bench_without_a_low_gain_sweep_is_checked_in_high_gain_alone():
    condition = OWN[1]
    benches = {condition: ({"code": 6, "iip3_dbm": 1.0}, Path("/runs"))}
    check_against_bench(benches, {condition: {6: 1.0}}, {})


# JOBS
def fake_bench(condition, sweep, schematic, low_gain=False):
    found = {"code": HELD[condition.corner], "low_gain": low_gain}
    return found, Path(f"/runs/{slug(condition)}/bench/spec/iip3/run")


def fake_code(run, code, low_gain=False):
    # in low gain the coarse codes put the peak at 16, and the first refinement finds 19 at its edge
    peak = 19 if low_gain else 12
    value = -0.1 * (code - peak) ** 2 + (10.0 if low_gain else 0.0)
    return code, value, value - 1, "chain"


def test_sweep_runs_each_mode_on_its_own_steps(monkeypatch):
    monkeypatch.setattr(iip3_sweep, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(iip3_sweep, "chain_digest", lambda: "chain")
    monkeypatch.setattr(iip3_sweep, "run_bench", fake_bench)
    monkeypatch.setattr(iip3_sweep, "one_code", fake_code)
    steps = {OWN[0]: 1, OWN[1]: 1}
    benches, output, front, low_output, low_front = sweep_all(steps, Path("/runs"), True, 2, {OWN[0]: 8})
    assert [benches[condition][0]["low_gain"] for condition in OWN] == [True, False]
    assert sorted(output[OWN[0]]) == sorted(output[OWN[1]]) == list(range(32))
    assert list(low_output) == [OWN[0]]
    assert sorted(low_output[OWN[0]]) == [0, 8, 10] + list(range(13, 23)) + [24, 31]
    assert max(low_output[OWN[0]], key=low_output[OWN[0]].get) == 19
    assert max(output[OWN[0]], key=output[OWN[0]].get) == 12
    assert low_front[OWN[0]][16] == pytest.approx(low_output[OWN[0]][16] - 1)


def test_low_gain_sweep_needs_its_bench_run():
    with pytest.raises(SweepError, match="needs the bench run"):
        sweep_all({OWN[0]: 1}, Path("/runs"), True, 1, {OWN[1]: 4})


def test_edited_chain_stops_the_sweep(monkeypatch):
    digests = iter(["chain"] + ["edited"] * 200)
    monkeypatch.setattr(iip3_sweep, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(iip3_sweep, "chain_digest", lambda: next(digests))
    monkeypatch.setattr(iip3_sweep, "run_bench", fake_bench)
    monkeypatch.setattr(iip3_sweep, "one_code", lambda run, code, low_gain=False: (*fake_code(run, code)[:3], "edited"))
    with pytest.raises(SweepError, match="changed during the sweep"):
        sweep_all({OWN[0]: 8}, Path("/runs"), True, 1)


def test_chain_digest_follows_the_files(tmp_path, monkeypatch):
    for name in iip3_sweep.iip3.CHAIN:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(f"* {name}\n")
    monkeypatch.setattr(iip3_sweep.iip3, "ROOT", tmp_path)
    first = iip3_sweep.chain_digest()
    assert iip3_sweep.chain_digest() == first
    (tmp_path / iip3_sweep.iip3.CHAIN[1]).write_text("* edited\n")
    assert iip3_sweep.chain_digest() != first
    (tmp_path / iip3_sweep.iip3.CHAIN[0]).unlink()
    with pytest.raises(OSError):
        iip3_sweep.chain_digest()
