"""Complex cubic coefficient of an amplifier from the DFT of its input and output in a two-tone run."""
import argparse
import cmath
import math
import sys

import numpy as np

from measure.common import MeasureError, read_columns

SAMPLES = 16384


def phasors(time, value, freqs, start, stop):
    """Complex amplitude of each frequency in value(time) over [start, stop], phase referred to start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.size != value.size:
        raise MeasureError("time and value must be equal arrays of two points or more")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not np.all(np.isfinite(value)):
        raise MeasureError("value is not finite")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the wave ({time[0]:g} to {time[-1]:g} s)")
    span = stop - start
    for freq in freqs:
        periods = freq * span
        if abs(periods - round(periods)) > 1e-6 * max(periods, 1):
            raise MeasureError(f"window of {span:g} s holds {periods:.6f} periods of {freq:g} Hz, not a whole number")

    # uniform grid without the end point, so the window closes on itself
    offset = span * np.arange(SAMPLES) / SAMPLES
    samples = np.interp(start + offset, time, value)
    return [complex(2.0 / SAMPLES * np.sum(samples * np.exp(-2j * math.pi * freq * offset))) for freq in freqs]


def cubic_from_phasors(input_low, input_high, output_im3):
    """a3 of y = a1 x + a3 x^3 from the input tones at f1, f2 and the output at 2f1-f2."""
    drive = 0.75 * input_low ** 2 * input_high.conjugate()
    if not abs(drive) > 0:
        raise MeasureError("the input carries no two-tone drive")
    return output_im3 / drive


def cubic_from_wave(time, x, y, f1, f2, start, stop):
    """Linear and cubic coefficients, complex, from input x and output y of a two-tone run.

    a3 is read at 2f1-f2. a3_high, read at 2f2-f1, differs from it where the amplifier has memory.
    """
    if not f2 > f1 > 0:
        raise MeasureError(f"tones must satisfy f2 > f1 > 0, got {f1:g} and {f2:g}")
    input_low, input_high = phasors(time, x, (f1, f2), start, stop)
    output_low, output_im3, output_im3_high = phasors(time, y, (f1, 2 * f1 - f2, 2 * f2 - f1), start, stop)
    for name, tone in (("2f1-f2", output_im3), ("2f2-f1", output_im3_high)):
        if not abs(tone) > 1e-9 * abs(output_low):
            raise MeasureError(f"no tone at {name} above the numerical floor")
    return {
        "a1": output_low / input_low,
        "a3": cubic_from_phasors(input_low, input_high, output_im3),
        "a3_high": cubic_from_phasors(input_high, input_low, output_im3_high),
        "input_low": input_low,
        "input_high": input_high,
    }


def drive_weights(gate, drain, gate_other=None, drain_other=None):
    """a3 per unit of each third-order term of a drain current, for gate and drain swings per volt of input.

    The terms are gm3 (d3I/dvg3), the mixed d3I/dvg2 dvd and d3I/dvg dvd2. gate and drain are the swings at
    the tone that appears twice in the IM3 product (f1 for 2f1-f2), and gate_other and drain_other those at
    the conjugated tone. Without them both tones see the same swing.
    """
    gate_other = gate if gate_other is None else gate_other
    drain_other = drain if drain_other is None else drain_other
    return {
        "gate3": gate ** 2 * gate_other.conjugate() / 6,
        "gate2_drain": (gate ** 2 * drain_other.conjugate() + 2 * gate * gate_other.conjugate() * drain) / 6,
        "gate_drain2": (drain ** 2 * gate_other.conjugate() + 2 * drain * drain_other.conjugate() * gate) / 6,
    }


def quasi_static_cubic(levels, currents, level, gate, tones, freqs, window=0.12, degree=9):
    """a3 of a current at both IM3 sidebands for two tones at the gate, from its DC curve, at every order.

    levels and currents are the DC curve, gate the gate swing per volt of input at each tone, and tones the
    input phasors. The curve is fitted by a polynomial within window of level.
    """
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    f1, f2 = freqs
    if not f2 > f1 > 0:
        raise MeasureError(f"tones must satisfy f2 > f1 > 0, got {f1:g} and {f2:g}")
    swings = [g * x for g, x in zip(gate, tones)]
    peak = sum(abs(swing) for swing in swings)
    if not peak > 0:
        raise MeasureError("the gate carries no two-tone swing")
    if peak > 0.8 * window:
        raise MeasureError(f"the gate swing of {peak * 1e3:.1f} mV does not fit the fitted window")
    inside = np.abs(levels - level) <= window
    if levels[inside].min() > level - 0.9 * window or levels[inside].max() < level + 0.9 * window:
        raise MeasureError(f"the DC curve does not cover {level:.4f} V +- {window:g} V")
    if inside.sum() < 2 * degree:
        raise MeasureError(f"{inside.sum()} points in the window, {2 * degree} needed")
    curve = np.polynomial.Polynomial.fit(levels[inside] - level, currents[inside], degree)

    # the shortest span holding whole periods of both tones holds every product too
    span = next((count / (f2 - f1) for count in range(1, 101)
                 if abs(f1 * count / (f2 - f1) - round(f1 * count / (f2 - f1))) < 1e-6), None)
    if span is None:
        raise MeasureError(f"no span under 100 periods of {f2 - f1:g} Hz holds whole periods of both tones")
    time = span * np.arange(SAMPLES) / SAMPLES
    swing = np.real(swings[0] * np.exp(2j * math.pi * f1 * time) + swings[1] * np.exp(2j * math.pi * f2 * time))
    current = curve(swing)

    def tone(freq):
        return complex(2.0 / SAMPLES * np.sum(current * np.exp(-2j * math.pi * freq * time)))

    low, high = tones
    return {
        "low": cubic_from_phasors(low, high, tone(2 * f1 - f2)),
        "high": cubic_from_phasors(high, low, tone(2 * f2 - f1)),
    }


def mixed_third_differences(currents, gate_step, drain_step):
    """d3I/dvg2 dvd and d3I/dvg dvd2 at the inner gate points of currents[drain][gate].

    The three rows are taken at one drain step below, at and above the centre level.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[0] != 3 or currents.shape[1] < 3:
        raise MeasureError("three rows of at least three currents are needed")
    if not (gate_step > 0 and drain_step > 0):
        raise MeasureError("steps must be positive")
    below, centre, above = currents
    gate_second = (above[2:] - 2 * above[1:-1] + above[:-2]) - (below[2:] - 2 * below[1:-1] + below[:-2])
    drain_second = (above - 2 * centre + below)
    return (gate_second / (2 * drain_step * gate_step ** 2),
            (drain_second[2:] - drain_second[:-2]) / (2 * gate_step * drain_step ** 2))


def polar_interpolation(fitted, point):
    """A complex value between the points where it is known, its size and phase each linear in the point.

    Linear interpolation of the complex value itself would shrink it between points of different phase.
    """
    if not fitted:
        raise MeasureError("no fitted points")
    known = sorted(fitted)
    if not known[0] <= point <= known[-1]:
        raise MeasureError(f"{point} lies outside the fitted points {known[0]} to {known[-1]}")
    below = max(key for key in known if key <= point)
    above = min(key for key in known if key >= point)
    if below == above:
        return complex(fitted[below])
    share = (point - below) / (above - below)
    low, high = fitted[below], fitted[above]
    turn = math.remainder(cmath.phase(high) - cmath.phase(low), 2 * math.pi)
    return cmath.rect((1 - share) * abs(low) + share * abs(high), cmath.phase(low) + share * turn)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="three columns: time, input and output voltage")
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        data = read_columns(args.wave, 3)
        result = cubic_from_wave(data[:, 0], data[:, 1], data[:, 2], args.f1, args.f2, args.start, args.stop)
    except MeasureError as error:
        print(f"cubic: {error}", file=sys.stderr)
        return 1
    for name in ("a1", "a3", "a3_high"):
        value = result[name]
        print(f"{name}_abs = {abs(value):.6g}")
        print(f"{name}_phase_deg = {math.degrees(cmath.phase(value)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
