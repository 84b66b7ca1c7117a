import subprocess

import pytest

import crossings.run as crossings

FIGURES = {
    "ac": "gain_db=13.10, s11_db=-10.8, low_gain_gain_db=7.20, low_gain_s11_db=-12.4, low_gain_step_db=5.90",
    "noise": "nf_db=3.09, low_gain_nf_db=4.61",
    "sparam": "k_min=10.5, low_gain_k_min=3.2",
    "startup": "current_ratio=1.000",
    "iip3": "weight=1.2, code=4, iip3_dbm=-2.20, low_gain_iip3_dbm=4.35, low_gain_iip3_d_dbm=5.01",
    "top": "gain_db=13.85, wake_error_db=0.000, mode_settle_db=0.042",
    "supply": "idd_ma=9.50, ipd_ua=1.50",
}


@pytest.fixture
def record(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RESULT", tmp_path / "crossings.md")
    monkeypatch.setattr(crossings, "OUT", tmp_path / "build")
    return tmp_path / "crossings.md"


def fake_signoff(failing=(), calls=None, figures=FIGURES):
    """signoff sim as seen by the script: one line of figures, or a failure for (corner, bench) in failing."""
    def run(command, **_):
        bench, corner, temp = command[3], command[5], command[7].split("=")[1]
        if calls is not None:
            calls.append((corner, bench))
        if (corner, bench) in failing:
            return subprocess.CompletedProcess(command, 1, "", f"{bench}: ngspice failed\n")
        text = f"{bench} {corner} temp={temp}: {figures[bench]}\n"
        if corner == "ss_bcs_hot" and bench == "ac":
            text += "row gain, missed on the schematic: 11.2 dB (at least 12)\n"
        return subprocess.CompletedProcess(command, 0, text, "")
    return run


def test_every_bench_runs_once_at_every_corner(record, monkeypatch):
    calls = []
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff(calls=calls))
    assert crossings.main() == 0
    names = [corner["name"] for corner in crossings.corners()]
    expected = {(name, bench) for name in names for bench in crossings.BENCHES}
    expected |= {(name, "supply") for name in crossings.SUPPLY_CORNERS}
    assert sorted(calls) == sorted(expected)
    assert [bench for _, bench in calls[:len(names)]] == ["top"] * len(names)


def test_record_holds_every_corner_with_iip3_and_code(record, monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff())
    crossings.main()
    text = record.read_text()
    assert "| IIP3 (dBm) | code |" in text
    for corner in crossings.corners():
        assert f"| {corner['name']} |" in text
    assert "| -2.20 | 4 |" in text
    assert "| ss_bcs_hot |" in text and "| gain |" in text
    assert "| tt_bcs_hot | 85 | 9.50 | 1.50 |" in text
    assert "no figure" not in text and "failed" not in text.split("|---|")[-1]


def test_failed_bench_is_written_as_failed(record, monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff(failing={("ff_hot_1v08", "iip3"), ("tt_bcs_cold", "supply")}))
    assert crossings.main() == 1
    text = record.read_text()
    row = next(line for line in text.splitlines() if line.startswith("| ff_hot_1v08 |"))
    assert "| failed | failed |" in row
    assert row.endswith("| iip3 failed to run |")
    assert "| tt_bcs_cold | -40 | failed | failed |" in text
    assert "- ff_hot_1v08: iip3 failed to run (exit 1)" in text
    assert "- tt_bcs_cold: supply failed to run (exit 1)" in text


def test_record_is_replaced_whole(record, monkeypatch):
    record.write_text("old record\n")

    def stopped(command, **_):
        raise KeyboardInterrupt

    monkeypatch.setattr(crossings.subprocess, "run", stopped)
    with pytest.raises(KeyboardInterrupt):
        crossings.main()
    assert record.read_text() == "old record\n"


def test_low_gain_columns_follow_the_high_gain_ones(record, monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff())
    assert crossings.main() == 0
    lines = record.read_text().splitlines()
    head = next(line for line in lines if line.startswith("| corner |"))
    assert "| wake error (dB) | low-gain step (dB) | low-gain S11 (dB) | low-gain NF (dB) | low-gain K min " \
           "| low-gain IIP3 (dBm) | mode settle (dB) | rows missed |" in head
    row = next(line for line in lines if line.startswith("| tt_wcs_hot |"))
    assert row.endswith("| 0.000 | 5.90 | -12.4 | 4.61 | 3.2 | 4.35 | 0.042 | none |")
    assert len(row.split("|")) == len(head.split("|"))


def test_missing_low_gain_figure_is_a_problem(record, monkeypatch, capsys):
    figures = dict(FIGURES, top="gain_db=13.85, wake_error_db=0.000", noise="nf_db=3.09, low_gain_nf_db=4.6O")
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff(figures=figures))
    assert crossings.main() == 1
    text = record.read_text()
    row = next(line for line in text.splitlines() if line.startswith("| ss_cold_1v32 |"))
    assert "| 5.90 | -12.4 | no figure | 3.2 | 4.35 | no figure | none |" in row
    assert "- ss_cold_1v32: no top.mode_settle_db" in text
    assert "- ss_cold_1v32: no noise.low_gain_nf_db" in text
    assert "no top.mode_settle_db" in capsys.readouterr().err
