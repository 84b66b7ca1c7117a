"""Noise figure from .noise densities, the worst over the codes run."""
import math
import os
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.common import MeasureError, read_columns  # noqa: E402


def noise_figure_db(total, source):
    """NF in dB from the output noise density and the part of it due to the source."""
    if not total > 0 or not source > 0:
        raise MeasureError(f"noise densities must be positive, got total {total:g} and source {source:g}")
    if source > total * (1 + 1e-9):
        raise MeasureError(f"source noise {source:g} exceeds the total {total:g}")
    return 10 * math.log10(total / source)


def worst_noise_figure(path):
    """(worst NF in dB, its code, NF of every code) from rows `code total source`."""
    data = read_columns(path, 3)
    figures = {int(row[0]): noise_figure_db(row[1], row[2]) for row in data}
    if len(figures) != len(data):
        raise MeasureError(f"{path}: a code is listed twice")
    code = max(figures, key=figures.get)
    return figures[code], code, figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        paths = [Path(name) for name in argv[:2]]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        paths = [folder / "noise.txt", folder / "noise_low_gain.txt"]
    else:
        print("usage: python3 measure/nf.py FILE [LOW_GAIN_FILE] (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    for path, name in zip(paths, ("nf_db", "low_gain_nf_db")):
        try:
            worst, code, figures = worst_noise_figure(path)
        except MeasureError as error:
            print(f"nf: {error}", file=sys.stderr)
            return 1
        print("# " + ", ".join(f"code {key}: {value:.3f} dB" for key, value in sorted(figures.items())))
        print(f"{name} = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
