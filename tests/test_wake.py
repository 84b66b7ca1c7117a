import math

import numpy as np
import pytest

from measure.common import MeasureError
from measure.wake import first_rise, tone_gain_db, value_at, window_mean

FREQ = 5.5e9


def waves(gain, points=40001):
    time = np.linspace(0, 30e-9, points)
    source = 1e-3 * np.sin(2 * math.pi * FREQ * time)
    return time, source, gain * 1e-3 * np.sin(2 * math.pi * FREQ * time + 1.0)


def test_known_gain():
    time, source, output = waves(5.0)
    assert tone_gain_db(time, source, output, FREQ, 5e-9, 25e-9) == pytest.approx(20 * math.log10(5), abs=0.01)


def test_factor_of_two_is_six_db():
    time, source, output = waves(5.0)
    twice = tone_gain_db(time, source, 2 * output, FREQ, 5e-9, 25e-9)
    assert twice - tone_gain_db(time, source, output, FREQ, 5e-9, 25e-9) == pytest.approx(6.0206, abs=0.01)


def test_silent_output_fails():
    time, source, _ = waves(5.0)
    with pytest.raises(MeasureError, match="no tone"):
        tone_gain_db(time, source, np.zeros_like(time), FREQ, 5e-9, 25e-9)


def test_rise_and_not_fall():
    time = np.linspace(0, 10, 11)
    rising = np.clip(time - 4, 0, 1) * 1.2
    assert first_rise(time, rising, 0.6) == pytest.approx(4.5)
    with pytest.raises(MeasureError, match="no rise"):
        first_rise(time, 1.2 - rising, 0.6)


def test_rise_after_a_time():
    time = np.linspace(0, 10, 101)
    pulses = 1.2 * ((time % 4) >= 2)
    assert first_rise(time, pulses, 0.6, after=3.0) == pytest.approx(5.95, abs=0.06)


def test_value_outside_wave_fails():
    with pytest.raises(MeasureError):
        value_at([0, 1], [0, 1], 2)


def test_window_mean_removes_whole_periods_of_a_tone():
    time, source, _ = waves(1.0)
    assert window_mean(time, 2.0 + source, 5e-9, 25e-9) == pytest.approx(2.0, abs=1e-6)
    assert window_mean(time, 2.0 * (time > 15e-9), 5e-9, 25e-9) == pytest.approx(1.0, abs=1e-3)


def test_window_mean_outside_wave_fails():
    time, source, _ = waves(1.0)
    with pytest.raises(MeasureError):
        window_mean(time, source, 20e-9, 40e-9)
