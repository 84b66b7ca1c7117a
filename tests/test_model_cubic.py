import cmath
import math

import numpy as np
import pytest

from measure.common import MeasureError
from measure.cubic import (cubic_from_phasors, cubic_from_wave, drive_weights, main, mixed_third_differences,
                           phasors, polar_interpolation, quasi_static_cubic)

F1, F2 = 5.45e9, 5.55e9
START, STOP = 3e-9, 23e-9
LOW = 0.01 * cmath.exp(0.4j)
HIGH = 0.012 * cmath.exp(-1.1j)


def tone(time, phasor, freq):
    return np.real(phasor * np.exp(2j * math.pi * freq * (time - START)))


def two_tone(a1, a3, points=100001):
    """Input and output of an amplifier with a complex cubic term, built from its phasors."""
    time = np.linspace(0, 25e-9, points)
    x = tone(time, LOW, F1) + tone(time, HIGH, F2)
    y = (tone(time, a1 * LOW, F1) + tone(time, a1 * HIGH, F2)
         + tone(time, 0.75 * a3 * LOW ** 2 * HIGH.conjugate(), 2 * F1 - F2)
         + tone(time, 0.75 * a3 * HIGH ** 2 * LOW.conjugate(), 2 * F2 - F1))
    return time, x, y


@pytest.mark.parametrize("a3", [-60 + 25j, 80 * cmath.exp(-2.5j), 40j])
def test_known_complex_cubic(a3):
    a1 = 6 * cmath.exp(1.7j)
    time, x, y = two_tone(a1, a3)
    result = cubic_from_wave(time, x, y, F1, F2, START, STOP)
    assert abs(result["a3"] - a3) < 1e-3 * abs(a3)
    assert abs(result["a3_high"] - a3) < 1e-3 * abs(a3)
    assert abs(result["a1"] - a1) < 1e-4 * abs(a1)


def test_memoryless_cubic_is_real():
    time = np.linspace(0, 25e-9, 100001)
    x = tone(time, LOW, F1) + tone(time, HIGH, F2)
    result = cubic_from_wave(time, x, 5 * x - 60 * x ** 3, F1, F2, START, STOP)
    assert result["a3"] == pytest.approx(-60, abs=0.01)
    assert result["a3_high"] == pytest.approx(-60, abs=0.01)


def test_factor_sign_and_conjugate_are_seen():
    a3 = 50 * cmath.exp(0.9j)
    time, x, y = two_tone(4.0, a3)
    measured = cubic_from_wave(time, x, y, F1, F2, START, STOP)["a3"]
    for wrong in (2 * a3, a3 / 2, -a3, a3.conjugate()):
        assert abs(measured - wrong) > 0.3 * abs(a3)

    # with the conjugate on the wrong tone the phase moves by twice the tones' phase difference
    low, high = phasors(time, x, (F1, F2), START, STOP)
    im3, = phasors(time, y, (2 * F1 - F2,), START, STOP)
    swapped = im3 / (0.75 * low.conjugate() ** 2 * high)
    assert abs(swapped - a3) > 0.3 * abs(a3)
    assert abs(cubic_from_phasors(low, high, im3) - a3) < 1e-3 * abs(a3)


# DRIVE WEIGHTS
@pytest.mark.parametrize("terms", [(0.2, 0.0, 0.0), (0.0, 0.01, 0.0), (0.0, 0.0, 0.004), (0.2, -0.01, 0.004)])
def test_drive_weights_match_a_two_tone_run(terms):
    gm3, gate2_drain, gate_drain2 = terms
    gate = (4.4 * cmath.exp(-0.6j), 4.1 * cmath.exp(-0.9j))
    drain = (9.5 * cmath.exp(2.1j), 9.9 * cmath.exp(1.7j))
    time = np.linspace(0, 25e-9, 100001)
    x = tone(time, LOW, F1) + tone(time, HIGH, F2)
    u = tone(time, gate[0] * LOW, F1) + tone(time, gate[1] * HIGH, F2)
    w = tone(time, drain[0] * LOW, F1) + tone(time, drain[1] * HIGH, F2)
    current = 0.05 * u + gm3 / 6 * u ** 3 + gate2_drain / 2 * u ** 2 * w + gate_drain2 / 2 * u * w ** 2
    result = cubic_from_wave(time, x, current, F1, F2, START, STOP)
    for name, weights in (("a3", drive_weights(gate[0], drain[0], gate[1], drain[1])),
                          ("a3_high", drive_weights(gate[1], drain[1], gate[0], drain[0]))):
        expected = gm3 * weights["gate3"] + gate2_drain * weights["gate2_drain"] + gate_drain2 * weights["gate_drain2"]
        assert abs(result[name] - expected) < 1e-3 * abs(expected)


def test_drive_weights_see_a_swapped_conjugate():
    gate, drain = 4.4 * cmath.exp(-0.6j), 9.5 * cmath.exp(2.1j)
    weights = drive_weights(gate, drain)
    wrong = (gate ** 2 * drain + 2 * abs(gate) ** 2 * drain.conjugate()) / 6
    assert abs(weights["gate2_drain"] - wrong) > 0.3 * abs(weights["gate2_drain"])
    assert drive_weights(gate, 0j)["gate2_drain"] == 0


def test_mixed_differences_of_a_known_polynomial():
    gate_step, drain_step = 5e-3, 4e-3
    vg = 0.3 + gate_step * np.arange(9)
    vd = 1.2 + drain_step * np.array([-1, 0, 1])
    g, d = np.meshgrid(vg, vd)
    currents = 1e-3 * g + 0.2 / 6 * g ** 3 + 0.03 * g ** 2 * d + 0.004 * g * d ** 2 + 0.01 * d ** 3 + 0.5 * g ** 3 * d
    gate2_drain, gate_drain2 = mixed_third_differences(currents, gate_step, drain_step)
    assert gate2_drain == pytest.approx(0.06 + 3.0 * vg[1:-1], rel=1e-6)
    assert gate_drain2 == pytest.approx(np.full(7, 0.008), rel=1e-4)

    # the drain rows in the wrong order turn the sign
    assert mixed_third_differences(currents[::-1], gate_step, drain_step)[0] == pytest.approx(-gate2_drain)


def test_mixed_differences_need_three_rows():
    with pytest.raises(MeasureError, match="three rows"):
        mixed_third_differences(np.zeros((2, 9)), 5e-3, 5e-3)
    with pytest.raises(MeasureError, match="positive"):
        mixed_third_differences(np.zeros((3, 9)), 0.0, 5e-3)


# QUASI-STATIC CUBIC
LEVELS = np.arange(0.1, 0.6, 0.005)
LEVEL = 0.35


def test_quasi_static_cubic_of_a_cubic_curve_is_its_gm3():
    gate = (4.3 * cmath.exp(-1.7j), 4.4 * cmath.exp(-1.65j))
    tones = (0.0085 * cmath.exp(0.02j), 0.0086 * cmath.exp(0.03j))
    result = quasi_static_cubic(LEVELS, 1e-3 * (LEVELS - LEVEL) + 0.04 * (LEVELS - LEVEL) ** 3, LEVEL, gate, tones,
                                (F1, F2))
    assert abs(result["low"] - 0.24 * drive_weights(gate[0], 0j, gate[1])["gate3"]) < 1e-6 * abs(result["low"])
    assert abs(result["high"] - 0.24 * drive_weights(gate[1], 0j, gate[0])["gate3"]) < 1e-6 * abs(result["high"])


def test_quasi_static_cubic_carries_the_fifth_order():
    # (A cos a + A cos b)^5 puts 25/8 A^5 at 2a-b, against 3/4 A^3 for the cubic
    amplitude = 0.03
    result = quasi_static_cubic(LEVELS, 2.0 * (LEVELS - LEVEL) ** 5, LEVEL, (1 + 0j, 1 + 0j),
                                (amplitude + 0j, amplitude + 0j), (F1, F2))
    assert result["low"] == pytest.approx(2.0 * amplitude ** 2 * 25 / 6, rel=1e-6)
    assert result["high"] == pytest.approx(2.0 * amplitude ** 2 * 25 / 6, rel=1e-6)


def test_quasi_static_cubic_needs_the_curve_around_the_swing():
    with pytest.raises(MeasureError, match="does not fit"):
        quasi_static_cubic(LEVELS, LEVELS ** 3, LEVEL, (1 + 0j, 1 + 0j), (0.06 + 0j, 0.06 + 0j), (F1, F2))
    with pytest.raises(MeasureError, match="does not cover"):
        quasi_static_cubic(LEVELS, LEVELS ** 3, 0.55, (1 + 0j, 1 + 0j), (0.01 + 0j, 0.01 + 0j), (F1, F2))
    with pytest.raises(MeasureError, match="no two-tone swing"):
        quasi_static_cubic(LEVELS, LEVELS ** 3, LEVEL, (0j, 0j), (0.01 + 0j, 0.01 + 0j), (F1, F2))


def test_phase_is_referred_to_the_window_start():
    time = np.linspace(0, 25e-9, 100001)
    (phasor,) = phasors(time, tone(time, 0.3 * cmath.exp(0.7j), F1), (F1,), START, STOP)
    assert abs(phasor - 0.3 * cmath.exp(0.7j)) < 1e-5


def test_window_of_broken_periods_fails():
    time, x, y = two_tone(4.0, -20.0)
    with pytest.raises(MeasureError, match="whole number"):
        cubic_from_wave(time, x, y, F1, F2, START, STOP - 1e-10)


def test_missing_im3_fails():
    time = np.linspace(0, 25e-9, 100001)
    x = tone(time, LOW, F1) + tone(time, HIGH, F2)
    with pytest.raises(MeasureError, match="2f1-f2"):
        cubic_from_wave(time, x, 4 * x, F1, F2, START, STOP)


def test_silent_input_fails():
    time = np.linspace(0, 25e-9, 1001)
    with pytest.raises(MeasureError):
        cubic_from_phasors(0j, 0.01, 1e-6)
    with pytest.raises(MeasureError, match="not finite"):
        phasors(time, np.full(time.size, np.nan), (F1,), START, STOP)


def test_file_too_narrow_fails(tmp_path, capsys):
    wave = tmp_path / "two_columns.txt"
    wave.write_text("0 0\n1e-9 0.1\n")
    assert main([str(wave), "--f1", "5.45e9", "--f2", "5.55e9", "--start", "0", "--stop", "1e-9"]) == 1
    assert "3 needed" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    arguments = ["tests/cases/model_wave_garbled.txt", "--f1", "5.45e9", "--f2", "5.55e9", "--start", "3e-9", "--stop", "23e-9"]
    assert main(arguments) == 1
    assert "not a row of numbers" in capsys.readouterr().err


def test_missing_file_fails(capsys):
    assert main(["tests/cases/no_such_wave.txt", "--f1", "5.45e9", "--f2", "5.55e9", "--start", "0", "--stop", "1"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_file_round_trip(tmp_path, capsys):
    time, x, y = two_tone(4.0, -30 + 10j, points=40001)
    wave = tmp_path / "wave.txt"
    np.savetxt(wave, np.column_stack([time, x, y]))
    assert main([str(wave), "--f1", str(F1), "--f2", str(F2), "--start", str(START), "--stop", str(STOP)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["a3_abs"]) == pytest.approx(abs(-30 + 10j), rel=2e-3)
    assert float(printed["a3_phase_deg"]) == pytest.approx(math.degrees(cmath.phase(-30 + 10j)), abs=0.2)


# POLAR INTERPOLATION
def test_polar_interpolation_keeps_size_between_turned_points():
    fitted = {0: cmath.rect(100, math.radians(-80)), 16: cmath.rect(120, math.radians(-40)), 31: 140j}
    assert polar_interpolation(fitted, 16) == fitted[16]
    middle = polar_interpolation(fitted, 8)
    assert abs(middle) == pytest.approx(110)
    assert math.degrees(cmath.phase(middle)) == pytest.approx(-60)
    assert abs(polar_interpolation(fitted, 23.5)) == pytest.approx(130)


def test_polar_interpolation_turns_the_short_way_across_180_degrees():
    fitted = {0: cmath.rect(1, math.radians(170)), 10: cmath.rect(1, math.radians(-170))}
    assert abs(math.degrees(cmath.phase(polar_interpolation(fitted, 5)))) == pytest.approx(180)


def test_polar_interpolation_refuses_points_outside():
    with pytest.raises(MeasureError, match="outside"):
        polar_interpolation({0: 1, 16: 2}, 17)
