"""Datasheet plots from simulation output and the committed IIP3 sweep record."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.common import MeasureError, read_columns  # noqa: E402
from measure.nf import noise_figure_db  # noqa: E402
from measure.wake import first_rise, tone_gain_db, value_at  # noqa: E402

CODES = (0, 31)
CENTRE = 5.5e9
LIMITS = {"gain": 12.0, "s11": -8.0, "nf": 4.5, "iip3": -8.0}  # the specification's rows, for reference lines

# wake-up bench timing, as set in benches/top.sp
EN_TIME = 1e-6
TONE_WINDOWS = ((1.96e-6, 2.0e-6), (3.96e-6, 4.0e-6))
TONE_WINDOW = 20e-9

WIDTH, HEIGHT, DPI = 6.4, 4.8, 100


class PlotError(Exception):
    """An input that a plot can't use."""


# INPUT LOOKUP
def single_file(run, bench, name):
    """The one file NAME in the run folders of BENCH under a `signoff sim --out` folder."""
    found = sorted(Path(run).glob(f"spec/{bench}/*/{name}"))
    if len(found) != 1:
        raise PlotError(f"{run}: expected one spec/{bench}/*/{name}, found {len(found)}")
    return found[0]


# FREQUENCY SWEEP
def read_sweep(folder, code):
    """Frequency, gain, S11 and NF of one code from the sweep bench's wrdata files."""
    ac = read_columns(Path(folder) / f"sweep_ac_code{code}.txt", 4)
    noise = read_columns(Path(folder) / f"sweep_noise_code{code}.txt", 4)
    if len(ac) != len(noise) or not np.allclose(ac[:, 0], noise[:, 0], rtol=1e-9):
        raise PlotError(f"{folder}: ac and noise of code {code} are not on the same frequencies")
    if not np.array_equal(ac[:, 0], ac[:, 2]) or not np.array_equal(noise[:, 0], noise[:, 2]):
        raise PlotError(f"{folder}: the columns of code {code} are not on one frequency axis")
    nf = np.array([noise_figure_db(total, source) for total, source in noise[:, (1, 3)]])
    return ac[:, 0], ac[:, 1], ac[:, 3], nf


def plot_sweep(run, output):
    import matplotlib.pyplot as plt

    folder = single_file(run, "sweep", "sweep_ac_code0.txt").parent
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(WIDTH, HEIGHT + 1), dpi=DPI)
    for code, style in zip(CODES, ("-", "--")):
        freq, gain, s11, nf = read_sweep(folder, code)
        for axis, values in zip(axes, (gain, s11, nf)):
            axis.plot(freq / 1e9, values, style, color="black", label=f"code {code}")

    for axis, key, label in zip(axes, ("gain", "s11", "nf"), ("gain (dB)", "S11 (dB)", "NF (dB)")):
        axis.axhline(LIMITS[key], color="tab:red", linewidth=0.8, linestyle=":")
        axis.axvline(CENTRE / 1e9, color="grey", linewidth=0.6)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(loc="lower center", fontsize=8)
    axes[-1].set_xlabel("frequency (GHz)")
    axes[0].set_title("Port to mixer load, tt, 1.2 V, 27 C, extracted core", fontsize=10)
    source_note(figure, f"doc/plots.py sweep, from {folder} "
                        "(signoff sim benches/plots.toml sweep --corner tt)")
    save(figure, output)


# IIP3 AGAINST CODE
CELL = re.compile(r"^(-?\d+\.\d+)( \(trimmed\))?$")
COLUMN = re.compile(r"^(tt|ss|ff) (-?\d+) C, (d|rf_out)$")


def table_rows(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def parse_iip3_sweep(text):
    """{(corner, temp): {"d": [...], "rf_out": [...], "trimmed": code}} from the IIP3 sweep record."""
    lines = [line.strip() for line in text.splitlines()]
    headers = [index for index, line in enumerate(lines) if (table_rows(line) or [""])[0] == "code"]
    if len(headers) != 1:
        raise PlotError(f"expected one table headed 'code', found {len(headers)}")
    start = headers[0]
    header = table_rows(lines[start])
    columns = []
    for name in header[1:]:
        match = COLUMN.match(name)
        if not match:
            raise PlotError(f"column {name!r} is not 'CORNER TEMP C, d' or '..., rf_out'")
        columns.append((match[1], int(match[2]), match[3]))
    if len(set(columns)) != len(columns):
        raise PlotError("a column is repeated")
    rule = table_rows(lines[start + 1]) if start + 1 < len(lines) else None
    if not rule or len(rule) != len(header) or not all(re.fullmatch(r":?-+:?", cell) for cell in rule):
        raise PlotError("the code table has no rule line under its header")

    sweeps = {}
    for corner, temp, node in columns:
        sweeps.setdefault((corner, temp), {"d": [], "rf_out": [], "trimmed": []})
    index = start + 2
    while index < len(lines) and lines[index].startswith("|"):
        cells = table_rows(lines[index])
        if cells is None or len(cells) != len(header):
            raise PlotError(f"line {index + 1}: {len(cells or [])} cells, {len(header)} expected")
        try:
            code = int(cells[0])
        except ValueError:
            raise PlotError(f"line {index + 1}: code {cells[0]!r} is not a number")
        expected = index - start - 2
        if code != expected:
            raise PlotError(f"line {index + 1}: code {code} where {expected} was expected")
        for (corner, temp, node), cell in zip(columns, cells[1:]):
            match = CELL.match(cell)
            if not match:
                raise PlotError(f"line {index + 1}: {cell!r} is not an IIP3 in dBm")
            sweeps[(corner, temp)][node].append(float(match[1]))
            if match[2]:
                sweeps[(corner, temp)]["trimmed"].append(code)
        index += 1

    if index - start - 2 != 32:
        raise PlotError(f"the code table holds {index - start - 2} codes, 32 expected")
    for key, sweep in sweeps.items():
        if len(sweep["d"]) != 32 or len(sweep["rf_out"]) != 32:
            raise PlotError(f"{key[0]} {key[1]} C lacks its d or rf_out column")
        if len(sweep["trimmed"]) != 1:
            raise PlotError(f"{key[0]} {key[1]} C marks {len(sweep['trimmed'])} trimmed codes, one expected")
        sweep["trimmed"] = sweep["trimmed"][0]
    return sweeps


def plot_iip3(record, output):
    import matplotlib.pyplot as plt

    sweeps = parse_iip3_sweep(Path(record).read_text())
    codes = np.arange(32)
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    colours = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
    for (corner, temp), sweep in sweeps.items():
        colour = colours.get(corner, "grey")
        axis.plot(codes, sweep["rf_out"], "-", color=colour, label=f"{corner} {temp} C, macro (rf_out)")
        axis.plot(codes, sweep["d"], ":", color=colour, label=f"{corner} {temp} C, front end (d)")
        trimmed = sweep["trimmed"]
        axis.plot(trimmed, sweep["rf_out"][trimmed], "o", color=colour, markersize=5)
    axis.axhline(LIMITS["iip3"], color="tab:red", linewidth=0.8, linestyle=":")
    axis.set_xlabel("trim code (dots: code held from the search at 27 C)")
    axis.set_ylabel("IIP3, port referred (dBm)")
    axis.set_xlim(0, 31)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower center")
    axis.set_title("Two-tone IIP3 against trim code, extracted core", fontsize=10)
    source_note(figure, f"doc/plots.py iip3, from {record} (make iip3-sweep)")
    save(figure, output)


# WAKE-UP
def plot_wake(run, output):
    import matplotlib.pyplot as plt

    path = single_file(run, "top", "top.txt")
    data = read_columns(path, 10)
    time, port, out, ready, supply, gate = (data[:, column] for column in (0, 1, 3, 5, 7, 9))
    full = value_at(time, supply, TONE_WINDOWS[-1][1])
    ready_at = first_rise(time, ready, 0.5 * full, after=EN_TIME)
    gains = [tone_gain_db(time, port, out, 5.5e9, stop - TONE_WINDOW, stop) for _, stop in TONE_WINDOWS]

    micro = time * 1e6
    enable = np.where(time < EN_TIME, 0.0, full)  # the bench's en source, not a saved node
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(WIDTH, HEIGHT + 1), dpi=DPI)
    axes[0].plot(micro, supply, color="grey", label="vdd")
    axes[0].plot(micro, enable, "--", color="tab:blue", label="en (source)")
    axes[0].plot(micro, ready, color="black", label="ready")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="upper left")
    axes[0].annotate(f"ready {1e6 * (ready_at - EN_TIME):.2f} us after en", (ready_at * 1e6, 0.5 * full),
                     xytext=(10, -12), textcoords="offset points", fontsize=8)

    axes[1].plot(micro, 1e3 * gate, color="black")
    axes[1].set_ylabel("MA gate (mV)")

    low, high = envelope(time, out, 2000)
    axes[2].fill_between(low[0] * 1e6, low[1] * 1e3, high[1] * 1e3, color="black", linewidth=0.5)
    axes[2].set_ylabel("rf_out (mV)")
    for (start, stop), gain in zip(TONE_WINDOWS, gains):
        after = (stop - EN_TIME) * 1e6
        axes[2].annotate(f"{gain:.2f} dB at {after:.0f} us", (start * 1e6, 0), xytext=(-75, 8),
                         textcoords="offset points", fontsize=8)
    axes[-1].set_xlabel("time (us)")
    for axis in axes:
        axis.axvline(EN_TIME * 1e6, color="tab:blue", linewidth=0.6, linestyle=":")
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("Power-up and wake-up, whole circuit, tt, 1.2 V, 27 C, code 16", fontsize=10)
    source_note(figure, f"doc/plots.py wake, from {path} (signoff sim signoff/scila.toml top --corner tt --at temp=27)")
    save(figure, output)


def envelope(time, value, bins):
    """Least and greatest value in each of BINS equal time slots, to draw a dense tone as a band."""
    edges = np.linspace(time[0], time[-1], bins + 1)
    slots = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, bins - 1)
    low = np.full(bins, np.inf)
    high = np.full(bins, -np.inf)
    np.minimum.at(low, slots, value)
    np.maximum.at(high, slots, value)
    filled = np.isfinite(low)
    centres = 0.5 * (edges[:-1] + edges[1:])
    return (centres[filled], low[filled]), (centres[filled], high[filled])


# OUTPUT
def source_note(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6, color="dimgrey", ha="left", va="bottom", wrap=True)


def save(figure, output):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=DPI)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=("sweep", "iip3", "wake"))
    parser.add_argument("source", help="signoff sim --out folder (sweep, wake) or the IIP3 sweep record (iip3)")
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    drawers = {"sweep": plot_sweep, "iip3": plot_iip3, "wake": plot_wake}
    try:
        drawers[arguments.plot](arguments.source, arguments.output)
    except (MeasureError, PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
