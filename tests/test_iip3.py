import math

import numpy as np
import pytest

from measure.common import MeasureError, dbm, read_columns
from measure.iip3 import iip3_from_wave, iip3_sides, main, tone_amplitudes

F1, F2 = 5.45e9, 5.55e9
START, STOP = 3e-9, 23e-9


def cubic_wave(amplitude, a1=4.0, a3=-20.0, points=60001):
    time = np.linspace(0, 25e-9, points)
    x = amplitude * (np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time))
    return time, a1 * x + a3 * x ** 3


def known_iip3_dbm(a1, a3):
    return dbm(math.sqrt(4 / 3 * abs(a1 / a3)))


@pytest.mark.parametrize("a3", [-20.0, 20.0])
def test_known_cubic(a3):
    amplitude = 2e-3
    time, value = cubic_wave(amplitude, a3=a3)
    result = iip3_from_wave(time, value, F1, F2, dbm(amplitude), START, STOP)
    assert result["iip3_dbm"] == pytest.approx(known_iip3_dbm(4.0, a3), abs=0.1)


def test_factor_of_two_in_amplitude_is_seen():
    amplitude = 2e-3
    time, value = cubic_wave(amplitude)
    right = iip3_from_wave(time, value, F1, F2, dbm(amplitude), START, STOP)["iip3_dbm"]
    doubled = iip3_from_wave(time, value, F1, F2, dbm(2 * amplitude), START, STOP)["iip3_dbm"]
    assert doubled - right == pytest.approx(20 * math.log10(2), abs=0.05)
    assert abs(doubled - known_iip3_dbm(4.0, -20.0)) > 1


def test_amplitude_of_one_tone():
    time = np.linspace(0, 25e-9, 40001)
    value = 0.3 * np.sin(2 * math.pi * F1 * time) + 0.01 * np.cos(2 * math.pi * (2 * F1 - F2) * time)
    fundamental, im3 = tone_amplitudes(time, value, (F1, 2 * F1 - F2), START, STOP)
    assert fundamental == pytest.approx(0.3, rel=1e-3)
    assert im3 == pytest.approx(0.01, rel=1e-2)


@pytest.mark.parametrize("low_im3, high_im3, side", [(2e-3, 1e-3, "low"), (1e-3, 2e-3, "high")])
def test_worse_side_is_picked(low_im3, high_im3, side):
    time = np.linspace(0, 25e-9, 60001)
    tone = lambda freq, amplitude: amplitude * np.cos(2 * math.pi * freq * time)
    value = tone(F1, 0.2) + tone(F2, 0.2) + tone(2 * F1 - F2, low_im3) + tone(2 * F2 - F1, high_im3)
    result = iip3_from_wave(time, value, F1, F2, -30.0, START, STOP)
    assert result["side"] == side
    expected = -30.0 + 10 * math.log10(0.2 / max(low_im3, high_im3))
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.05)


def test_sides_in_both_orders():
    low, high = iip3_sides(-30.0, 0.2, 0.2, 2e-3, 1e-3)
    assert low < high
    low, high = iip3_sides(-30.0, 0.2, 0.2, 1e-3, 2e-3)
    assert high < low


def test_window_of_broken_periods_fails():
    time, value = cubic_wave(1e-3)
    with pytest.raises(MeasureError, match="whole number"):
        iip3_from_wave(time, value, F1, F2, -30.0, START, START + 19.99e-9)


def test_window_outside_wave_fails():
    time, value = cubic_wave(1e-3)
    with pytest.raises(MeasureError, match="not inside"):
        iip3_from_wave(time, value, F1, F2, -30.0, START, 30e-9)


def test_missing_tone_fails():
    time = np.linspace(0, 25e-9, 20001)
    value = 0.2 * np.cos(2 * math.pi * F1 * time)
    with pytest.raises(MeasureError, match="positive"):
        iip3_from_wave(time, value, F1, F2, -30.0, START, STOP)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "no data rows"),
    ("noise_garbled.txt", "not a row of numbers"),
    ("wave_nan.txt", "not finite"),
])
def test_bad_inputs_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        read_columns(f"tests/cases/{case}", 2)


def test_command_line_fails_on_garbled_input(capsys):
    code = main(["tests/cases/noise_garbled.txt", "--f1", "5.45e9", "--f2", "5.55e9",
                 "--pin-dbm", "-30", "--start", "3e-9", "--stop", "23e-9"])
    assert code == 1
    assert "not a row of numbers" in capsys.readouterr().err


def test_command_line_prints_figure(tmp_path, capsys):
    time, value = cubic_wave(2e-3)
    wave = tmp_path / "wave.txt"
    np.savetxt(wave, np.column_stack([time, value]))
    code = main([str(wave), "--f1", "5.45e9", "--f2", "5.55e9", "--pin-dbm", str(dbm(2e-3)),
                 "--start", "3e-9", "--stop", "23e-9"])
    assert code == 0
    line = capsys.readouterr().out.strip().splitlines()[-1]
    assert line.startswith("iip3_dbm = ")
    assert float(line.split("=")[1]) == pytest.approx(known_iip3_dbm(4.0, -20.0), abs=0.1)
