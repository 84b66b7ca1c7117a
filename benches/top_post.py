"""Gain after ready, wake error, MA's settling and the mode changes, from the top bench's wave file."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.common import MeasureError, read_columns  # noqa: E402
from measure.wake import first_rise, tone_gain_db, value_at, window_mean  # noqa: E402

EN_TIME = 1e-6  # en rises at 1 us in benches/top.sp
TONE = 5.5e9
WINDOW = 20e-9  # 110 periods, closing at each reading
EARLY, FINAL = 1e-6, 3e-6  # readings after en
SETTLED = 2.9e-6  # after en, before the second tone window opens
LOW_GAIN_ON, LOW_GAIN_OFF = 4e-6, 5e-6  # gain_low edges in benches/top.sp
MODE_READING = 250e-9  # after each gain_low edge
FUSE_CODE = 16  # code 0 leaves MA off, so one trim step is I_MA / 16

# MA's current is taken from its gate voltage as exp(dv / (n kT/q)). n = 1.2 sits at the low end
# of the usual weak-inversion range, so the figure errs high. The kit's value was not extracted.
SLOPE_FACTOR = 1.2
BOLTZMANN_OVER_CHARGE = 8.617333e-5  # V/K


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "top.txt"
    try:
        data = read_columns(path, 10)
        time, port, out, ready, supply, gate = (data[:, column] for column in (0, 1, 3, 5, 7, 9))
        level = 0.5 * value_at(time, supply, EN_TIME + FINAL)
        ready_at = first_rise(time, ready, level, after=EN_TIME)
        if ready_at > EN_TIME + FINAL - WINDOW:
            raise MeasureError(f"ready rose {1e6 * (ready_at - EN_TIME):.2f} us after en, after the final reading began")
        readings = {"early": EN_TIME + EARLY, "final": EN_TIME + FINAL, "to_low": LOW_GAIN_ON + MODE_READING,
                    "low": LOW_GAIN_OFF, "to_high": LOW_GAIN_OFF + MODE_READING}
        gains = {name: tone_gain_db(time, port, out, TONE, stop - WINDOW, stop) for name, stop in readings.items()}
        if not min(value for when, value in zip(time, ready) if when > ready_at + WINDOW) > level:
            raise MeasureError("ready fell after it rose")
        gate_ready = window_mean(time, gate, ready_at - WINDOW, ready_at)
        gate_final = window_mean(time, gate, EN_TIME + SETTLED - WINDOW, EN_TIME + SETTLED)
        if not gate_final > 0:
            raise MeasureError("MA's gate is at vss at the final reading")
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise MeasureError("SIGNOFF_TEMP is not set; run this bench through signoff")
        thermal = BOLTZMANN_OVER_CHARGE * (float(temperature) + 273.15)
    except (MeasureError, ValueError) as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    ratio = math.exp((gate_ready - gate_final) / (SLOPE_FACTOR * thermal))
    print(f"# ready {1e6 * (ready_at - EN_TIME):.3f} us after en; MA's gate {1e3 * gate_ready:.2f} mV at ready, {1e3 * gate_final:.2f} mV final")
    print(f"ready_us = {1e6 * (ready_at - EN_TIME):.4f}")
    print(f"gain_db = {gains['final']:.3f}")
    print(f"gain_early_db = {gains['early']:.3f}")
    print(f"wake_error_db = {abs(gains['early'] - gains['final']):.4f}")
    print(f"ma_settle_lsb = {abs(ratio - 1) * FUSE_CODE:.4f}")

    # MODE CHANGES
    # Each reading is judged against the settled gain of the mode that it enters.
    to_low = abs(gains["to_low"] - gains["low"])
    to_high = abs(gains["to_high"] - gains["final"])
    print(f"# gain {gains['final']:.3f} dB in high gain, {gains['low']:.3f} dB in low gain, "
          f"{gains['to_low']:.3f} and {gains['to_high']:.3f} dB 250 ns after each change")
    print(f"low_gain_gain_db = {gains['low']:.3f}")
    print(f"mode_settle_to_low_db = {to_low:.4f}")
    print(f"mode_settle_to_high_db = {to_high:.4f}")
    print(f"mode_settle_db = {max(to_low, to_high):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
