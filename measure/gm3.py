"""Third derivative of a drain current by central finite differences."""
import sys

from measure.common import MeasureError, read_columns


def third_derivative(currents, step):
    """d3I/dV3 at the centre of five currents taken at -2, -1, 0, +1, +2 steps."""
    if len(currents) != 5:
        raise MeasureError(f"five currents are needed, got {len(currents)}")
    if not step > 0:
        raise MeasureError(f"step must be positive, got {step}")
    minus2, minus1, _, plus1, plus2 = currents
    return (plus2 - 2 * plus1 + 2 * minus1 - minus2) / (2 * step ** 3)


def gm3_from_file(path):
    """gm3 from a file of five rows `offset current`, offsets equally spaced and rising."""
    data = read_columns(path, 2)
    if len(data) != 5:
        raise MeasureError(f"{path}: five rows are needed, got {len(data)}")
    offsets = data[:, 0]
    steps = offsets[1:] - offsets[:-1]
    step = steps.mean()
    if not step > 0 or abs(steps - step).max() > 1e-6 * step or abs(offsets[2]) > 1e-6 * step:
        raise MeasureError(f"{path}: offsets must be -2, -1, 0, 1, 2 equal steps about zero")
    return third_derivative(list(data[:, 1]), step)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.gm3 FILE", file=sys.stderr)
        return 2
    try:
        print(f"gm3 = {gm3_from_file(argv[0]):.6e}")
    except MeasureError as error:
        print(f"gm3: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
