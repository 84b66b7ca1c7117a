import math
import shutil
import subprocess

import pytest

from measure.common import MeasureError
from measure.nf import main, noise_figure_db, worst_noise_figure

BOLTZMANN = 1.380649e-23


def test_worst_code_is_picked_in_both_orders(tmp_path):
    first, code, _ = worst_noise_figure("tests/cases/noise_two_codes.txt")
    assert code == 31
    assert first == pytest.approx(10 * math.log10(1.5e-18 / 8e-19), abs=1e-6)
    path = tmp_path / "noise.txt"
    path.write_text("0 1.5e-18 8e-19\n31 1e-18 8e-19\n")
    second, code, _ = worst_noise_figure(path)
    assert code == 0
    assert second == pytest.approx(first, abs=1e-9)


def test_factor_of_two_is_three_db():
    assert noise_figure_db(2.0, 1.0) == pytest.approx(3.0103, abs=1e-4)


def test_source_above_total_fails():
    with pytest.raises(MeasureError, match="exceeds"):
        noise_figure_db(1.0, 2.0)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "no data rows"),
    ("noise_garbled.txt", "not a row of numbers"),
])
def test_bad_inputs_fail(case, message, capsys):
    assert main([f"tests/cases/{case}"]) == 1
    assert message in capsys.readouterr().err


def run_resistor_deck(tmp_path, series_ohms):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = open("tests/cases/resistor_noise.sp").read().replace(".param rseries = 0", f".param rseries = {series_ohms}")
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    return tmp_path / "noise.txt"


def test_bare_resistor_is_at_290_kelvin(tmp_path):
    path = run_resistor_deck(tmp_path, 0)
    rows = path.read_text().split()
    assert float(rows[2]) == pytest.approx(4 * BOLTZMANN * 290 * 50, rel=1e-3)
    figure, _, _ = worst_noise_figure(path)
    assert figure == pytest.approx(0.0, abs=0.01)


def test_matched_series_resistor_is_three_db(tmp_path):
    figure, _, _ = worst_noise_figure(run_resistor_deck(tmp_path, 50))
    assert figure == pytest.approx(10 * math.log10(2), abs=0.01)
