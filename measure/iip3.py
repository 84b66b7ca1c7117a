"""Two-tone IIP3 from a transient, by DFT over a window of whole periods."""
import argparse
import math
import sys

from measure.common import MeasureError, read_columns
from measure.cubic import phasors

FLOOR = 1e-9  # relative to the largest tone; below it a DFT bin is rounding noise


def tone_amplitudes(time, value, freqs, start, stop):
    """Peak amplitude of each frequency in value(time) over [start, stop]."""
    return [abs(phasor) for phasor in phasors(time, value, freqs, start, stop)]


def iip3_sides(pin_dbm, fundamental_low, fundamental_high, im3_low, im3_high):
    """Input IP3 of each side: (low side from f1 and 2f1-f2, high side from f2 and 2f2-f1)."""
    amplitudes = (fundamental_low, fundamental_high, im3_low, im3_high)
    if any(not amplitude > 0 for amplitude in amplitudes):
        raise MeasureError(f"tone amplitudes must be positive: {amplitudes}")
    low = pin_dbm + 10 * math.log10(fundamental_low / im3_low)
    high = pin_dbm + 10 * math.log10(fundamental_high / im3_high)
    return low, high


def iip3_from_wave(time, value, f1, f2, pin_dbm, start, stop):
    """Worse-side IIP3 (dBm) and its details from an output wave of a two-tone run."""
    if not f2 > f1 > 0:
        raise MeasureError(f"tones must satisfy f2 > f1 > 0, got {f1:g} and {f2:g}")
    freqs = (f1, f2, 2 * f1 - f2, 2 * f2 - f1)
    a1, a2, a_low, a_high = tone_amplitudes(time, value, freqs, start, stop)
    floor = FLOOR * max(a1, a2, a_low, a_high)
    for name, amplitude in (("f1", a1), ("f2", a2), ("2f1-f2", a_low), ("2f2-f1", a_high)):
        if not amplitude > floor:
            raise MeasureError(f"no tone at {name}: {amplitude:.3g} V is at the numerical floor, amplitudes must be positive")
    low, high = iip3_sides(pin_dbm, a1, a2, a_low, a_high)
    return {
        "iip3_dbm": min(low, high),
        "side": "low" if low <= high else "high",
        "iip3_low_dbm": low,
        "iip3_high_dbm": high,
        "amplitudes": {"f1": a1, "f2": a2, "2f1-f2": a_low, "2f2-f1": a_high},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="ngspice wrdata file: time and output voltage")
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--pin-dbm", type=float, required=True, help="available input power per tone")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--name", default="iip3_dbm", help="figure name to print")
    args = parser.parse_args(argv)
    try:
        data = read_columns(args.wave, 2)
        result = iip3_from_wave(data[:, 0], data[:, 1], args.f1, args.f2, args.pin_dbm, args.start, args.stop)
    except MeasureError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    amplitudes = " ".join(f"{key} {value:.4g} V" for key, value in result["amplitudes"].items())
    print(f"# tones {amplitudes}; low side {result['iip3_low_dbm']:.2f} dBm, high side {result['iip3_high_dbm']:.2f} dBm")
    print(f"{args.name} = {result['iip3_dbm']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
