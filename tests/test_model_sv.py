import math
import shutil
import subprocess
from pathlib import Path

import pytest

from measure.common import read_columns
from measure.cubic import cubic_from_wave

ROOT = Path(__file__).resolve().parent.parent

MODEL = ROOT / "model" / "scila_lna_model.sv"
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_params_modes.params"
TAU = 1e-7

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def compile_bench(tmp_path, testbench):
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(testbench)], check=True)
    return binary


def simulate(binary, *arguments):
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result, figures


@pytest.fixture(scope="module")
def power_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("power"), ROOT / "tests" / "cases" / "model_power_tb.sv")


@pytest.fixture(scope="module")
def mode_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("mode"), CASES / "model_mode_tb.sv")


@pytest.fixture(scope="module")
def tone_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("tones"), ROOT / "benches" / "model_tb.sv")


def test_power_down_and_wake(power_bench):
    result, figures = simulate(power_bench, f"+scila_params={PARAMS}")
    assert result.returncode == 0, result.stdout + result.stderr
    gain = 20 * math.log10(4.3)
    assert figures["off_gain_db"] == -200
    assert figures["off_idd"] == pytest.approx(2e-9)
    assert figures["off_out"] == 0
    assert figures["final_gain_db"] == pytest.approx(gain, abs=1e-6)
    assert figures["final_idd"] == pytest.approx(7.03e-3, rel=1e-6)
    assert figures["final_out"] == pytest.approx(4.3 * 0.01 - 17 * 0.01 ** 3, rel=1e-9)
    settle = 1 - math.exp(-800e-9 / TAU)
    assert figures["wake_gain_db"] == pytest.approx(gain + 20 * math.log10(settle), abs=1e-4)
    assert figures["unknown_gain_db"] == -200
    assert figures["down_gain_db"] == -200
    assert figures["rewake_gain_db"] == pytest.approx(gain + 20 * math.log10(1 - math.exp(-1)), abs=1e-3)


@pytest.mark.parametrize("mode, a1, a3", [("0", 4.7, -13), ("1", 2.35, -16)])
def test_gain_and_cubic_from_two_tones(tone_bench, tmp_path, mode, a1, a3):
    wave = tmp_path / "wave.txt"
    result, figures = simulate(tone_bench, f"+scila_params={PARAMS}", "+code=7", f"+low_gain={mode}", "+low=0.02",
                               "+high=0.02", f"+wave={wave}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["final_gain_db"] == pytest.approx(20 * math.log10(a1), abs=1e-6)
    data = read_columns(wave, 3)
    fitted = cubic_from_wave(data[:, 0], data[:, 1], data[:, 2], 5.45e9, 5.55e9, 3e-9, 23e-9)
    assert fitted["a3"] == pytest.approx(a3, abs=0.01)
    assert fitted["a1"] == pytest.approx(a1 + 0.75 * a3 * 3 * 0.02 ** 2, abs=1e-3)


def test_tone_bench_needs_the_mode(tone_bench, tmp_path):
    result, _ = simulate(tone_bench, f"+scila_params={PARAMS}", "+code=7", "+low=0.02", "+high=0.02",
                         f"+wave={tmp_path / 'wave.txt'}")
    assert result.returncode != 0 and "+low_gain" in result.stdout + result.stderr


def test_mode_switches_the_tables(mode_bench):
    result, figures = simulate(mode_bench, f"+scila_params={PARAMS}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["high_gain_db"] == pytest.approx(20 * math.log10(4.3), abs=1e-6)
    assert figures["high_idd"] == pytest.approx(7.03e-3, rel=1e-6)
    assert figures["low_gain_db"] == pytest.approx(20 * math.log10(2.15), abs=1e-6)
    assert figures["low_idd"] == pytest.approx(6.53e-3, rel=1e-6)
    assert figures["low_out"] == pytest.approx(2.15 * 0.01 - 24 * 0.01 ** 3, rel=1e-9)
    assert figures["back_gain_db"] == pytest.approx(figures["high_gain_db"], abs=1e-9)
    assert figures["unknown_gain_db"] == -200


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("a3 high 5 -15\n", ""), "a1, a3 and idd once each for code 5 in high gain"),
    (lambda text: text.replace("a3 low 5 -20\n", ""), "a1, a3 and idd once each for code 5 in low gain"),
    (lambda text: text.replace("a1 high 9 4.9\n", "a1 high 9 4.9\na1 high 9 5.0\n"),
     "a1, a3 and idd once each for code 9 in high gain"),
    (lambda text: text.replace("a1 low 7 2.35\n", "a1 high 7 2.35\n"), "a1, a3 and idd once each for code 7 in high gain"),
    (lambda text: text.replace("net_gm3 12 0.02\n", ""), "net_gm3 once for code 12"),
    (lambda text: text.replace("idd high 2 ", "idd high 2 x"), "expected 'idd MODE CODE VALUE'"),
    (lambda text: text.replace("idd low 2 ", "idd low 2.5 "), "expected 'idd MODE CODE VALUE'"),
    (lambda text: text.replace("a1 low 7 2.35", "a1 low 7 2.35x"), "expected 'a1 MODE CODE VALUE'"),
    (lambda text: text.replace("a1 low 7 2.35", "a1 7 2.35"), "expected 'a1 MODE CODE VALUE'"),
    (lambda text: text.replace("a3 low 5 -20", "a3 medium 5 -20"), "expected 'a3 MODE CODE VALUE'"),
    (lambda text: text.replace("a1 high 3 4.3", "a1 high 32 4.3"), "CODE 0 to 31"),
    (lambda text: text.replace("settle_tau 1e-07\n", ""), "idd_leakage and settle_tau once each"),
    (lambda text: text + "gain 7\n", "unknown parameter 'gain'"),
    (lambda text: text.replace("settle_tau 1e-07", "settle_tau 1e-07 s"), "expected 'settle_tau VALUE'"),
])
def test_broken_parameters_stop_the_model(power_bench, tmp_path, change, message):
    broken = tmp_path / "broken.params"
    text = change(PARAMS.read_text())
    assert text != PARAMS.read_text()
    broken.write_text(text)
    result, _ = simulate(power_bench, f"+scila_params={broken}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_old_parameter_format_stops_the_model(power_bench):
    result, _ = simulate(power_bench, f"+scila_params={CASES / 'model_params.params'}")
    assert result.returncode != 0 and "expected 'a1 MODE CODE VALUE'" in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_model(power_bench, tmp_path):
    result, _ = simulate(power_bench)
    assert result.returncode != 0 and "no +scila_params" in result.stdout + result.stderr
    result, _ = simulate(power_bench, f"+scila_params={tmp_path / 'none.params'}")
    assert result.returncode != 0 and "cannot open" in result.stdout + result.stderr


def test_committed_parameters_load(power_bench):
    result, figures = simulate(power_bench, f"+scila_params={ROOT / 'model' / 'scila_lna_tt.params'}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["final_gain_db"] > 12
    assert figures["final_gain_db"] - figures["wake_gain_db"] < 1


def test_committed_parameters_step_down_in_low_gain(mode_bench):
    # at least half of the designed 6 dB step, so tables of one mode copied into the other fail
    result, figures = simulate(mode_bench, f"+scila_params={ROOT / 'model' / 'scila_lna_tt.params'}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["high_gain_db"] - figures["low_gain_db"] >= 3


# TRIM SEARCH
@pytest.fixture(scope="module")
def search_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("search"), ROOT / "benches" / "trim_search.sv")


@pytest.mark.parametrize("offset, code", [(0.105, 20), (0.005, 10), (-0.5, 0), (0.5, 31)])
def test_search_keeps_bits_below_the_offset(search_bench, offset, code):
    result, figures = simulate(search_bench, f"+scila_params={PARAMS}", f"+offset={offset}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["code"] == code
    assert result.stdout.count("# trial") == 5


def test_search_reads_the_trial_code(search_bench, tmp_path):
    # one wrong value on the search's path moves the code there, as a bad DC point would
    glitch = tmp_path / "glitch.params"
    glitch.write_text(PARAMS.read_text().replace("net_gm3 24 0.14\n", "net_gm3 24 -4\n"))
    result, figures = simulate(search_bench, f"+scila_params={glitch}", "+offset=0.105")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["code"] == 24


def test_search_needs_an_offset(search_bench):
    result, _ = simulate(search_bench, f"+scila_params={PARAMS}")
    assert result.returncode != 0 and "no +offset" in result.stdout + result.stderr
