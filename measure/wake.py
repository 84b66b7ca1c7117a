"""Small-tone gain and wake-up figures from the whole-circuit transient."""
import math

import numpy as np

from measure.common import MeasureError
from measure.iip3 import tone_amplitudes


def tone_gain_db(time, source, output, freq, start, stop):
    """Gain in dB of one tone from source to output over a window of whole periods."""
    into, out = (tone_amplitudes(time, wave, (freq,), start, stop)[0] for wave in (source, output))
    if not into > 0 or not out > 0:
        raise MeasureError(f"no tone at {freq:g} Hz between {start:g} and {stop:g} s")
    return 20 * math.log10(out / into)


def first_rise(time, value, level, after=None):
    """Time of the first upward crossing of level (after a given time), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    begin = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(begin, 1), len(time)):
        if value[index - 1] < level <= value[index]:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise MeasureError(f"no rise through {level:g} after {time[begin] if begin < len(time) else time[-1]:g} s")


def value_at(time, value, when):
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s is outside the wave")
    return float(np.interp(when, time, value))


def window_mean(time, value, start, stop, samples=4096):
    """Mean of value over [start, stop], which removes a tone of whole periods in the window."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the wave")
    grid = start + (stop - start) * np.arange(samples) / samples
    return float(np.mean(np.interp(grid, time, value)))
