"""Gain after ready, wake error and MA's settling, from the top bench's wave file."""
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
FUSE_CODE = 16
BASE_UNITS = 2  # DAC units always on, so one trim step is I_MA / (code + 2)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "top.txt"
    try:
        data = read_columns(path, 10)
        time, port, out, ready, supply, ma = (data[:, column] for column in (0, 1, 3, 5, 7, 9))
        level = 0.5 * value_at(time, supply, EN_TIME + FINAL)
        ready_at = first_rise(time, ready, level, after=EN_TIME)
        if ready_at > EN_TIME + FINAL - WINDOW:
            raise MeasureError(f"ready rose {1e6 * (ready_at - EN_TIME):.2f} us after en, after the final reading began")
        gains = {}
        for name, reading in (("early", EARLY), ("final", FINAL)):
            stop = EN_TIME + reading
            gains[name] = tone_gain_db(time, port, out, TONE, stop - WINDOW, stop)
        ma_ready = abs(window_mean(time, ma, ready_at - WINDOW, ready_at))
        ma_final = abs(window_mean(time, ma, EN_TIME + SETTLED - WINDOW, EN_TIME + SETTLED))
        if not ma_final > 0:
            raise MeasureError("MA carries no current at the final reading")
    except MeasureError as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    step = ma_final / (FUSE_CODE + BASE_UNITS)
    print(f"# ready {1e6 * (ready_at - EN_TIME):.3f} us after en; MA {1e6 * ma_ready:.2f} uA at ready, {1e6 * ma_final:.2f} uA final")
    print(f"ready_us = {1e6 * (ready_at - EN_TIME):.4f}")
    print(f"gain_db = {gains['final']:.3f}")
    print(f"gain_early_db = {gains['early']:.3f}")
    print(f"wake_error_db = {abs(gains['early'] - gains['final']):.4f}")
    print(f"ma_settle_lsb = {abs(ma_ready - ma_final) / step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
