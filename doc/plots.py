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
MODE_EDGES = (4e-6, 5e-6)  # gain_low in benches/top.sp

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


RUN_TITLE = re.compile(r"^\* run at (.+)$")
EXTRACTED_MARK = "extracted by Magic"


def run_words(folder):
    """Corner, supply and temperature from the deck's title line, and whether lna_core was extracted."""
    folder = Path(folder)
    lines = (folder / "run.sp").read_text().splitlines()
    match = RUN_TITLE.match(lines[0]) if lines else None
    if not match:
        raise PlotError(f"{folder}/run.sp does not begin with '* run at'")
    core = "extracted core" if EXTRACTED_MARK in (folder / "cells.spice").read_text() else "schematic core"
    return f"{match[1]}, {core}"


# FREQUENCY SWEEP
def read_ac(folder, name):
    """Frequency, gain and S11 from one of the sweep bench's ac files."""
    ac = read_columns(Path(folder) / name, 4)
    if not np.array_equal(ac[:, 0], ac[:, 2]):
        raise PlotError(f"{folder}: the columns of {name} are not on one frequency axis")
    return ac[:, 0], ac[:, 1], ac[:, 3]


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
    axes[0].set_title(f"Port to mixer load, {run_words(folder)}", fontsize=10)
    source_note(figure, f"doc/plots.py sweep, from {folder} "
                        "(signoff sim benches/plots.toml sweep --corner tt)")
    save(figure, output)


# BOTH MODES
MODE_FILES = {"high gain": "sweep_ac_code{}.txt", "low gain": "sweep_ac_low_gain_code{}.txt"}
MODE_COLOURS = {"high gain": "black", "low gain": "tab:blue"}


def read_modes(folder):
    """{(mode, code): (frequency, gain, S11)} of both modes at codes 0 and 31, on one frequency axis."""
    curves = {(mode, code): read_ac(folder, name.format(code)) for mode, name in MODE_FILES.items() for code in CODES}
    first = next(iter(curves.values()))[0]
    for (mode, code), (freq, _, _) in curves.items():
        if len(freq) != len(first) or not np.allclose(freq, first, rtol=1e-9):
            raise PlotError(f"{folder}: {mode} at code {code} is not on the frequencies of the others")
    return curves


def gain_step(curves, code, freq=CENTRE):
    """High-gain gain less low-gain gain at one code and frequency, in dB."""
    frequency = curves[("high gain", code)][0]
    if not frequency[0] <= freq <= frequency[-1]:
        raise PlotError(f"{freq / 1e9:g} GHz is outside the sweep")
    high = np.interp(freq, frequency, curves[("high gain", code)][1])
    low = np.interp(freq, frequency, curves[("low gain", code)][1])
    return float(high - low)


def plot_modes(run, output):
    import matplotlib.pyplot as plt

    folder = single_file(run, "sweep", MODE_FILES["low gain"].format(CODES[0])).parent
    curves = read_modes(folder)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT), dpi=DPI)
    for (mode, code), (freq, gain, s11) in curves.items():
        style = "-" if code == CODES[0] else "--"
        for axis, values in zip(axes, (gain, s11)):
            axis.plot(freq / 1e9, values, style, color=MODE_COLOURS[mode], label=f"{mode}, code {code}")

    steps = ", ".join(f"{gain_step(curves, code):.2f} dB at code {code}" for code in CODES)
    axes[0].annotate(f"step at {CENTRE / 1e9:g} GHz: {steps}", (0.02, 0.04), xycoords="axes fraction", fontsize=8)
    for axis, label in zip(axes, ("gain (dB)", "S11 (dB)")):
        axis.axvline(CENTRE / 1e9, color="grey", linewidth=0.6)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[1].legend(loc="lower right", fontsize=7, ncol=2)
    axes[-1].set_xlabel("frequency (GHz)")
    axes[0].set_title(f"Port to mixer load in high and low gain, {run_words(folder)}", fontsize=10)
    source_note(figure, f"doc/plots.py modes, from {folder} "
                        "(signoff sim benches/plots.toml sweep --corner tt)")
    save(figure, output)


# IIP3 AGAINST CODE
CODE_COUNT = 32
TRIM_VDD = 1.2  # fuses are written at this supply, so ss and ff are swept there as well
CELL = re.compile(r"^(-?\d+\.\d+)(?: \(((?:held|fused|best)(?:, (?:held|fused|best))?)\))?$")
COLUMN = re.compile(r"^(tt|ss|ff) (-?\d+) C (\d+(?:\.\d+)?) V(, low gain)?, (d|rf_out)$")
TRIM_MARKS = {"high": "held", "low": "fused"}  # the code from 27 C is held in high gain and fused in low gain
TEMP_COLOURS = {-40: "tab:blue", 27: "black", 85: "tab:red"}


def table_rows(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def code_columns(header):
    columns = []
    for name in header[1:]:
        match = COLUMN.match(name)
        if not match:
            raise PlotError(f"column {name!r} is not 'CORNER TEMP C VDD V, d' or '..., rf_out', "
                            "with ', low gain' before the node in low gain")
        mode = "low" if match[4] else "high"
        columns.append(((match[1], int(match[2]), float(match[3]), mode), match[5]))
    return columns


def read_code_table(lines, start, sweeps):
    """One table headed 'code' from line START into SWEEPS; the index of the line after it."""
    header = table_rows(lines[start])
    columns = code_columns(header)
    rule = table_rows(lines[start + 1]) if start + 1 < len(lines) else None
    if not rule or len(rule) != len(header) or not all(re.fullmatch(r":?-+:?", cell) for cell in rule):
        raise PlotError(f"line {start + 1}: the code table has no rule line under its header")
    for position, (key, node) in enumerate(columns):
        sweep = sweeps.setdefault(key, {"d": [], "rf_out": [], "marks": {"d": {}, "rf_out": {}}})
        if sweep[node] or (key, node) in columns[:position]:
            raise PlotError(f"{sweep_name(key)}, {node} is repeated")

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
        for (key, node), text in zip(columns, cells[1:]):
            if not text:
                sweeps[key][node].append(None)
                continue
            match = CELL.match(text)
            if not match:
                raise PlotError(f"line {index + 1}: {text!r} is not an IIP3 in dBm")
            sweeps[key][node].append(float(match[1]))
            for mark in (match[2] or "").split(", "):
                if mark:
                    sweeps[key]["marks"][node].setdefault(mark, []).append(code)
        index += 1
    if index - start - 2 != CODE_COUNT:
        raise PlotError(f"line {start + 1}: the code table holds {index - start - 2} codes, {CODE_COUNT} expected")
    return index


def sweep_name(key):
    corner, temp, vdd, mode = key
    return f"{corner} {temp} C {vdd:g} V" + (", low gain" if mode == "low" else "")


def one_mark(sweep, node, mark, name):
    codes = sweep["marks"][node].get(mark, [])
    if len(codes) != 1:
        raise PlotError(f"{name} marks {len(codes)} {mark} codes at {node}, one expected")
    return codes[0]


def parse_iip3_sweep(text):
    """{(corner, temp, vdd, mode): {"d": [...], "rf_out": [...], "held" or "fused": code, "best": code,
    "best_d": code}} from the code tables of the IIP3 sweep record, with mode "high" or "low";
    None stands for a code not swept."""
    lines = [line.strip() for line in text.splitlines()]
    sweeps = {}
    index, tables = 0, 0
    while index < len(lines):
        if (table_rows(lines[index]) or [""])[0] == "code":
            index = read_code_table(lines, index, sweeps)
            tables += 1
        else:
            index += 1
    if not tables:
        raise PlotError("no table headed 'code'")

    for key, sweep in sweeps.items():
        name = sweep_name(key)
        if len(sweep["d"]) != CODE_COUNT or len(sweep["rf_out"]) != CODE_COUNT:
            raise PlotError(f"{name} lacks its d or rf_out column")
        for mark in TRIM_MARKS.values():
            if sweep["marks"]["d"].get(mark):
                raise PlotError(f"{name} marks a {mark} code at d, where only rf_out carries it")
        mark = TRIM_MARKS[key[3]]
        other = next(other for other in TRIM_MARKS.values() if other != mark)
        if sweep["marks"]["rf_out"].get(other):
            raise PlotError(f"{name} marks a {other} code, where the code from 27 C is marked {mark}")
        sweep[mark] = one_mark(sweep, "rf_out", mark, name)
        sweep["best"] = one_mark(sweep, "rf_out", "best", name)
        sweep["best_d"] = one_mark(sweep, "d", "best", name)
        for node, code in (("rf_out", sweep["best"]), ("d", sweep["best_d"])):
            if sweep[node][code] < max(value for value in sweep[node] if value is not None):
                raise PlotError(f"{name}: code {code} is marked best at {node}, but another code is higher")
        del sweep["marks"]
    return sweeps


def plot_iip3(record, output):
    import matplotlib.pyplot as plt

    sweeps = parse_iip3_sweep(Path(record).read_text())
    corners = list(dict.fromkeys(corner for corner, _, _, _ in sweeps))
    figure, axes = plt.subplots(len(corners), 1, sharex=True, sharey=True, squeeze=False,
                                figsize=(WIDTH, 2.6 * len(corners) + 0.8), dpi=DPI)
    for axis, corner in zip(axes[:, 0], corners):
        keys = [key for key in sweeps if key[0] == corner and key[3] == "high"]
        supplies = {vdd for _, _, vdd, _ in keys}
        for key in keys:
            _, temp, vdd, _ = key
            sweep = sweeps[key]
            colour = TEMP_COLOURS.get(temp, "grey")
            # the 1.2 V reference sweeps of ss and ff are drawn light, beside the corner's own supply
            light = len(supplies) > 1 and vdd == TRIM_VDD
            style = {"color": colour, "linewidth": 0.8 if light else 1.4, "alpha": 0.55 if light else 1.0,
                     "marker": "." if light else None, "markersize": 4}
            for node, line in (("rf_out", "-"), ("d", ":")):
                codes = [code for code, value in enumerate(sweep[node]) if value is not None]
                label = f"{temp} C {vdd:g} V" if node == "rf_out" else None
                axis.plot(codes, [sweep[node][code] for code in codes], line, label=label, **style)
            held = sweep["held"]
            axis.plot(held, sweep["rf_out"][held], "o", color=colour, markersize=5, alpha=style["alpha"])
        # the macro alone in low gain, to keep the panel readable
        for key in (key for key in sweeps if key[0] == corner and key[3] == "low"):
            _, temp, vdd, _ = key
            sweep = sweeps[key]
            colour = TEMP_COLOURS.get(temp, "grey")
            codes = [code for code, value in enumerate(sweep["rf_out"]) if value is not None]
            axis.plot(codes, [sweep["rf_out"][code] for code in codes], "-.", color=colour, linewidth=1.2,
                      marker=".", markersize=4, label=f"{temp} C {vdd:g} V, low gain")
            fused = sweep["fused"]
            axis.plot(fused, sweep["rf_out"][fused], "s", color=colour, markersize=5)
        axis.axhline(LIMITS["iip3"], color="tab:red", linewidth=0.8, linestyle=":")
        axis.set_ylabel(f"{corner}: IIP3 (dBm)")
        axis.set_xlim(0, CODE_COUNT - 1)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, ncol=2, loc="lower center")
    axes[-1, 0].set_xlabel("trim code")
    lines = "solid: macro (rf_out), dotted: front end (d), dots: code held from 27 C"
    if any(key[3] == "low" for key in sweeps):
        lines += "\ndash-dot: macro in low gain, squares: fused code"
    axes[0, 0].set_title(f"Two-tone IIP3 against trim code, port referred\n{lines}", fontsize=10)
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
        for edge in MODE_EDGES:
            axis.axvline(edge * 1e6, color="tab:red", linewidth=0.6, linestyle=":")
        axis.grid(True, linewidth=0.3)
    for edge, words in zip(MODE_EDGES, ("gain_low rises", "gain_low falls")):
        axes[0].annotate(words, (edge * 1e6, 0.25 * full), xytext=(3, 0), textcoords="offset points", fontsize=7,
                         color="tab:red")
    axes[0].set_title("Power-up, wake-up and mode changes, whole circuit, tt, 1.2 V, 27 C, code 16", fontsize=10)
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
    parser.add_argument("plot", choices=("sweep", "modes", "iip3", "wake"))
    parser.add_argument("source", help="signoff sim --out folder (sweep, modes, wake) or the IIP3 sweep record (iip3)")
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    drawers = {"sweep": plot_sweep, "modes": plot_modes, "iip3": plot_iip3, "wake": plot_wake}
    try:
        drawers[arguments.plot](arguments.source, arguments.output)
    except (MeasureError, PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
