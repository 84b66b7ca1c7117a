import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import iip3  # noqa: E402
from benches.bench import BenchError, env, printed  # noqa: E402
from measure.common import MeasureError, read_columns  # noqa: E402
from measure.cubic import (cubic_from_wave, drive_weights, mixed_third_differences, phasors,  # noqa: E402
                           polar_interpolation, quasi_static_cubic)
from measure.gm3 import third_derivative  # noqa: E402
from measure.iip3 import iip3_from_wave  # noqa: E402

CODES = range(32)
GAIN_CODES = (0, 16, 31)  # as in benches/model_blocks.sp
MID_CODE = iip3.MID_CODE
OFFSET_STEP = iip3.OFFSET_STEP  # as in benches/model_gm3.sp
F1, F2 = iip3.F1, iip3.F2
SETTLE, WINDOW = iip3.SETTLE, iip3.WINDOW
TONE_DBM, TONE_EMF = iip3.TONE_DBM, iip3.TONE_EMF
TRIM_VDD, TRIM_TEMP = iip3.TRIM_VDD, iip3.TRIM_TEMP
TRIM_OFFSET = iip3.TRIM_OFFSET
SIDES = {"low": ("f1", "f2", 2 * F1 - F2), "high": ("f2", "f1", 2 * F2 - F1)}  # doubled tone, conjugated tone, IM3
LARGE_WINDOW = 0.12  # V of MA's DC curve either side of a code's level, beyond its two-tone swing
SMALL_TONE = 1e-3  # V at rf_in, for the model's gain, far below its compression

# the parameter file's and the table's name for each mode, by the value of the chain's low_gain pin
MODES = {False: "high", True: "low"}

ENABLE_TIME = 100e-9  # as in benches/model_settling.sp
SETTLE_STOP = 2.1e-6
SETTLE_BAND = 0.05  # the first-order rise meets the current's 5% band at the same time

MODEL = ROOT / "model" / "scila_lna_model.sv"
TESTBENCH = BENCHES / "model_tb.sv"
SEARCH = BENCHES / "trim_search.sv"
PARAMS = "scila_lna.params"
TABLE = "model_codes.csv"
SECTION = re.compile(r"^==== (.+?)\s*$", re.M)


def temp():
    return float(env("SIGNOFF_TEMP"))


# DECKS
def deck(name, vdd=None, temp=None, **parameters):
    """A deck of benches/ with the corner's header, the netlist and its parameters ahead of its body."""
    title, *body = (BENCHES / name).read_text().splitlines()
    return "\n".join([
        title,
        iip3.header(vdd, temp),
        f".include {env('SIGNOFF_NETLIST')}",
        ".param " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items()),
        *(line.replace("$ROOT", str(ROOT)) for line in body),
        "",
    ])


def run(name, log, deck_name=None, low_gain=False, **parameters):
    text = deck(deck_name or f"model_{name}.sp", low=int(low_gain), **parameters)
    try:
        return iip3.run(name, text, log)
    except BenchError:
        raise BenchError(f"ngspice failed in {name} (see {Path(env('SIGNOFF_DIR')) / 'model.log'})")


def sections(output):
    """The printed figures of a deck, by the heading that its control loop echoes before them."""
    parts = SECTION.split(output)
    return {parts[index]: parts[index + 1] for index in range(1, len(parts), 2)}


def section(found, heading):
    if heading not in found:
        raise BenchError(f"ngspice printed no '==== {heading}'")
    return found[heading]


def complex_printed(output, name):
    return complex(printed(output, f"real({name})"), printed(output, f"imag({name})"))


def mode_name(name, low_gain):
    return f"{name}_low_gain" if low_gain else name


# BLOCK FIGURES
def blocks(log, low_gain):
    """Every code: operating point, y_sc and z_d. Codes 0, 16 and 31 add the chain and the IM3 weights."""
    found = sections(run(mode_name("blocks", low_gain), log, "model_blocks.sp", low_gain, code=0, tone_emf=0))
    figures = {}
    for code in CODES:
        text = section(found, f"code {code}")
        figure = {name: printed(text, name) for name in ("idd", "vd", "va")}
        figure.update({name: complex_printed(text, name) for name in ("ysc", "zd")})
        if code in GAIN_CODES:
            text = section(found, f"gain code {code}")
            names = ["taux", "tmain", "chain", "port", "dmain", "daux", "ddrain"]
            names += [f"{name}_{tag}" for name in ("port", "dmain", "daux", "ddrain") for tag in ("f1", "f2")]
            names += [f"{name}_{side}" for name in ("oaux", "omain") for side in SIDES]
            figure.update({name: complex_printed(text, name) for name in names})
        figures[code] = figure
    return figures


def buffer_gains(modes, log):
    """v(rf_out)/v(d) of sf_buffer alone into the mixer load, linear between five levels across d in both modes."""
    levels = [figures[code]["vd"] for figures in modes.values() for code in CODES]
    low, high = min(levels), max(levels)
    found = sections(run("buffer", log, level_low=low, level_high=high))
    grid = np.linspace(low, high, 5)
    gains = np.array([complex_printed(section(found, f"level {index}"), "abuf") for index in range(5)])
    for figures in modes.values():
        for code in CODES:
            level = figures[code]["vd"]
            figures[code]["abuf"] = complex(np.interp(level, grid, gains.real), np.interp(level, grid, gains.imag))


# DC GM3
def device_gm3(gate_levels, log, trim=False, drain=False, low_gain=False):
    """M1's gm3 with MA at code 0, and MA's at each code's gate level, from DC sweeps with the gates forced.

    With ga forced, MA's current depends on ga alone, so one sweep across every code's level
    replaces a sweep per code. Each grid point is the centre of a five-point difference.
    With drain set, the ga sweep is repeated with d forced one step below, at and above its level,
    and MA's mixed terms come from the current into vss, because only MA depends on ga.
    """
    low, high = min(gate_levels.values()), max(gate_levels.values())
    margin = LARGE_WINDOW + 2.5 * OFFSET_STEP
    conditions = {"vdd": TRIM_VDD, "temp": TRIM_TEMP} if trim else {}
    run(mode_name("gm3_sweep_trim" if trim else "gm3_sweep", low_gain), log, "model_gm3.sp", low_gain, **conditions,
        code=0, tone_emf=0, ga_low=low - margin, ga_high=high + margin + 0.5 * OFFSET_STEP, drain_sweeps=int(drain))
    folder = Path(env("SIGNOFF_DIR"))
    try:
        main = read_columns(folder / "gm3_main.txt", 2)
        auxiliary = read_columns(folder / "gm3_auxiliary.txt", 2)
        rows = [read_columns(folder / f"gm3_drain{index}.txt", 2) for index in range(3)] if drain else []
    except MeasureError as error:
        raise BenchError(str(error))
    if len(main) != 5:
        raise BenchError(f"the main sweep has {len(main)} points, 5 expected")
    main_gm3 = third_derivative(list(main[:, 1]), OFFSET_STEP)

    # third difference at every inner grid point, then linear in the gate level between them
    levels, currents = auxiliary[:, 0], auxiliary[:, 1]
    if len(levels) < 5 or np.any(np.abs(np.diff(levels) - OFFSET_STEP) > 1e-6 * OFFSET_STEP):
        raise BenchError("the auxiliary sweep is not an even 5 mV grid")
    centres = levels[2:-2]
    differences = np.array([third_derivative(list(currents[index - 2:index + 3]), OFFSET_STEP)
                            for index in range(2, len(levels) - 2)])
    for code, level in gate_levels.items():
        if not centres[0] <= level <= centres[-1]:
            raise BenchError(f"MA's level at code {code} ({level:.4f} V) lies outside the sweep")
    auxiliary_gm3 = {code: float(np.interp(level, centres, differences)) for code, level in gate_levels.items()}
    if not drain:
        return main_gm3, auxiliary_gm3, None, None

    if any(len(row) != len(levels) or np.any(np.abs(row[:, 0] - levels) > 1e-6 * OFFSET_STEP) for row in rows):
        raise BenchError("the drain sweeps do not share the auxiliary sweep's grid")
    gate2_drain, gate_drain2 = mixed_third_differences([row[:, 1] for row in rows], OFFSET_STEP, OFFSET_STEP)
    drain_terms = {code: (float(np.interp(level, levels[1:-1], gate2_drain)),
                          float(np.interp(level, levels[1:-1], gate_drain2)))
                   for code, level in gate_levels.items()}
    return main_gm3, auxiliary_gm3, drain_terms, (levels, currents)


# TRIM QUANTITY
def trim_conditions(log):
    """MA's gate level at every code and the drives and transfers at mid-code, at the trim supply and temperature."""
    found = sections(run("trim_conditions", log, "model_trim.sp", vdd=TRIM_VDD, temp=TRIM_TEMP,
                         code=MID_CODE, tone_emf=0))
    levels = {code: printed(section(found, f"code {code}"), "va") for code in CODES}
    text = section(found, f"first code {MID_CODE}")
    return levels, {name: complex_printed(text, name) for name in ("dmain", "daux", "tmain", "taux")}


def net_gm3(figures, main_gm3, auxiliary_gm3):
    """iip3's weighted net DC gm3 at every code: MA's drive cubed and transfer to d against M1's."""
    main = abs(figures["dmain"]) ** 2 * figures["dmain"] * figures["tmain"]
    auxiliary = abs(figures["daux"]) ** 2 * figures["daux"] * figures["taux"]
    ratio = auxiliary / main
    return {code: main_gm3 + ratio.real * auxiliary_gm3[code] for code in CODES}, ratio


# BIAS SETTLING
def settling(log):
    """Supply current before and after bias_en rises, and the time constant of its rise."""
    run("settling", log, code=MID_CODE, tone_emf=0)
    try:
        data = read_columns(Path(env("SIGNOFF_DIR")) / "settling.txt", 2)
    except MeasureError as error:
        raise BenchError(str(error))
    time, current = data[:, 0], data[:, 1]
    leakage = current[(time > ENABLE_TIME / 2) & (time < ENABLE_TIME)].mean()
    final = current[time > SETTLE_STOP - 100e-9].mean()
    outside = np.nonzero(np.abs(current - final) > SETTLE_BAND * abs(final - leakage))[0]
    if not final > leakage or outside.size == 0 or time[outside[-1]] < ENABLE_TIME:
        raise BenchError(f"the supply current does not rise after bias_en ({leakage:.3g} A to {final:.3g} A)")
    settled = time[outside[-1]] - ENABLE_TIME
    if settled > SETTLE_STOP - ENABLE_TIME - 200e-9:
        raise BenchError(f"the supply current has not settled {settled:.3g} s after bias_en")
    return leakage, final, settled / math.log(1 / SETTLE_BAND)


# TWO TONES
def two_tone(code, log, low_gain):
    """Complex a1 and a3 from v(rf_in) and v(rf_out), and IIP3 at rf_out, at this code."""
    name = mode_name("model_tones", low_gain) + f"_code{code}"
    run(name, log, "model_tones.sp", low_gain, code=code, tone_emf=TONE_EMF)
    path = Path(env("SIGNOFF_DIR")) / "tones.txt"
    stop = SETTLE + WINDOW
    try:
        data = read_columns(path, 4)
        result = cubic_from_wave(data[:, 0], data[:, 1], data[:, 3], F1, F2, SETTLE, stop)
        result.update(iip3_from_wave(data[:, 0], data[:, 3], F1, F2, TONE_DBM, SETTLE, stop))
    except MeasureError as error:
        raise BenchError(f"{name}: {error}")
    path.unlink()
    return result


# MODEL IN ICARUS
def compile_model(folder, testbench=TESTBENCH):
    binary = folder / f"{testbench.stem}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(testbench)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return binary


def simulate_model(binary, params, code, low, high, wave, log, low_gain=False):
    """The model's response to one or two tones at rf_in, as time, rf_in and rf_out, and its wake figures."""
    command = ["vvp", "-n", str(binary), f"+scila_params={params}", f"+code={code}", f"+low_gain={int(low_gain)}",
               f"+low={low:.9g}", f"+high={high:.9g}", f"+wave={wave}"]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write(f"\n==== {' '.join(command)}\n{output}")
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP error)", output, re.M | re.I):
        raise BenchError(f"the model failed at code {code} in {MODES[low_gain]} gain: {output.strip()[-300:]}")
    try:
        data = read_columns(wave, 3)
    except MeasureError as error:
        raise BenchError(str(error))
    Path(wave).unlink()
    return data, {name: printed(output, name) for name in ("wake_gain_db", "final_gain_db")}


def model_gain_db(binary, params, code, folder, log, low_gain=False):
    wave = folder / f"{mode_name('model_gain', low_gain)}{code}.txt"
    data, wake = simulate_model(binary, params, code, SMALL_TONE, 0.0, wave, log, low_gain)
    try:
        (input_tone,), (output_tone,) = (phasors(data[:, 0], data[:, column], (F1,), SETTLE, SETTLE + WINDOW)
                                         for column in (1, 2))
    except MeasureError as error:
        raise BenchError(str(error))
    return 20 * math.log10(abs(output_tone / input_tone)), wake


def model_iip3_dbm(binary, params, code, port_ratio, folder, log, low_gain=False):
    """The model's IIP3 for tones of TONE_DBM available power, with v(rf_in)/EMF from the ac run."""
    wave = folder / f"{mode_name('model_tones', low_gain)}{code}.txt"
    amplitude = TONE_EMF * abs(port_ratio)
    data, _ = simulate_model(binary, params, code, amplitude, amplitude, wave, log, low_gain)
    try:
        return iip3_from_wave(data[:, 0], data[:, 2], F1, F2, TONE_DBM, SETTLE, SETTLE + WINDOW)["iip3_dbm"]
    except MeasureError as error:
        raise BenchError(str(error))


def search(binary, params, offset=TRIM_OFFSET):
    """The code that benches/trim_search.sv finds on one parameter file, and its five trials."""
    result = subprocess.run(["vvp", "-n", str(binary), f"+scila_params={params}", f"+offset={offset:.9g}"],
                            capture_output=True, text=True)
    found = re.search(r"^code = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or not found:
        raise BenchError(f"the trim search failed on {params}: {result.stdout}{result.stderr}")
    return int(found[1]), [" ".join(trial.split()) for trial in re.findall(r"^# (trial .*)$", result.stdout, re.M)]


# PARAMETERS
def interpolate(figures, name, code):
    """A figure taken at codes 0, 16 and 31 only, linear in code between them."""
    below = max(known for known in GAIN_CODES if known <= code)
    above = min(known for known in GAIN_CODES if known >= code)
    if below == above:
        return figures[below][name]
    share = (code - below) / (above - below)
    return (1 - share) * figures[below][name] + share * figures[above][name]


def model_parameters(figures, main_gm3, auxiliary_gm3, drain_terms, curve, side):
    """Complex a1 and the DC part of a3 at every code, read at one IM3 sideband.

    Each term is weighted by its drives at the two tones and the transfer of its drain current to rf_out
    at the sideband. MA's gate term comes from its DC curve at the test tones, so that its higher orders
    count at -30 dBm as they do in the two-tone run.
    """
    doubled, conjugated, _ = SIDES[side]
    rows = {}
    for code in CODES:
        def at(name, tag):
            return interpolate(figures, f"{name}_{tag}", code)

        main_weights = drive_weights(at("dmain", doubled), 0j, at("dmain", conjugated), 0j)
        weights = drive_weights(at("daux", doubled), at("ddrain", doubled), at("daux", conjugated), at("ddrain", conjugated))
        main_out, auxiliary_out = at("omain", side), at("oaux", side)
        gate = (at("daux", "f1"), at("daux", "f2"))
        tones = (TONE_EMF * at("port", "f1"), TONE_EMF * at("port", "f2"))
        try:
            gate_cubic = quasi_static_cubic(*curve, figures[code]["va"], gate, tones, (F1, F2), window=LARGE_WINDOW)[side]
        except MeasureError as error:
            raise BenchError(f"MA's curve at code {code}: {error}")
        gate2_drain, gate_drain2 = drain_terms[code]
        rows[code] = {
            "a1": figures[code]["ysc"] * figures[code]["zd"] * figures[code]["abuf"],
            "a3_main": main_gm3 * main_weights["gate3"] * main_out,
            "a3_gate": gate_cubic * auxiliary_out,
            "a3_gate_small": auxiliary_gm3[code] * weights["gate3"] * auxiliary_out,
            "a3_drain": (gate2_drain * weights["gate2_drain"] + gate_drain2 * weights["gate_drain2"]) * auxiliary_out,
            "port": interpolate(figures, "port", code),
        }
        rows[code]["a3_dc"] = rows[code]["a3_main"] + rows[code]["a3_gate"] + rows[code]["a3_drain"]
    return rows


def projected_sign(a3, a1):
    return 1.0 if (a3 * a1.conjugate()).real >= 0 else -1.0


def write_params(path, modes, leakage, tau, net):
    command = f"signoff sim signoff/scila.toml model --corner {env('SIGNOFF_CORNER')} --at temp={temp():g}"
    lines = [
        f"# written by benches/model.py ({command}); a3 is |a3| with the sign of its projection on a1",
        "# a1, a3 and idd are given for each mode (high or low gain) and code",
        f"# net_gm3 is the weighted net DC gm3 in high gain at {TRIM_VDD:g} V and {TRIM_TEMP:g} C, where fuses are written",
        f"settle_tau {tau:.6e}",
        f"idd_leakage {leakage:.6e}",
    ]
    for low_gain, mode in modes.items():
        rows, figures = mode["rows"], mode["figures"]
        for code in CODES:
            a1, a3 = rows[code]["a1"], rows[code]["a3"]
            lines.append(f"a1 {MODES[low_gain]} {code} {abs(a1):.8e}")
            lines.append(f"a3 {MODES[low_gain]} {code} {projected_sign(a3, a1) * abs(a3):.8e}")
        for code in CODES:
            lines.append(f"idd {MODES[low_gain]} {code} {figures[code]['idd']:.6e}")
    for code in CODES:
        lines.append(f"net_gm3 {code} {net[code]:.6e}")
    path.write_text("\n".join(lines) + "\n")


def write_table(path, modes, net):
    """Every code's complex figures in each mode, for make trim and for reading."""
    complex_columns = ("a1", "a3", "a3_dc", "a3_gate", "a3_gate_small", "a3_drain", "residual", "port", "ysc", "zd",
                       "abuf")
    header = ["mode", "code"] + [f"{name}_{part}" for name in complex_columns for part in ("re", "im")]
    header += ["a3_on_a1", "ma_gm3", "ma_gate2_drain", "ma_gate_drain2", "net_gm3", "idd"]
    lines = [",".join(header)]
    for low_gain, mode in modes.items():
        rows, figures = mode["rows"], mode["figures"]
        for code in CODES:
            row = rows[code]
            values = [row[name] for name in complex_columns[:8]] + [figures[code][name] for name in ("ysc", "zd", "abuf")]
            cells = [f"{value.real:.6e},{value.imag:.6e}" for value in values]
            cells.append(f"{(row['a3'] * row['a1'].conjugate()).real / abs(row['a1']):.6e}")
            cells += [f"{value:.6e}" for value in (mode["auxiliary_gm3"][code], *mode["drain_terms"][code], net[code],
                                                    figures[code]["idd"])]
            lines.append(f"{MODES[low_gain]},{code}," + ",".join(cells))
    path.write_text("\n".join(lines) + "\n")


def fit_mode(figures, log, low_gain, shape=None):
    """a1 and a3 at every code in one mode: DC sweeps in that mode, then the residual fitted to its two-tone runs.

    The residual is everything the DC sweeps leave out, fitted at codes 0, 16 and 31 on mid-code's worse sideband.
    Given the residuals of another mode as shape, only mid-code is run and the shape is scaled onto it.
    """
    main_gm3, auxiliary_gm3, drain_terms, curve = device_gm3({code: figures[code]["va"] for code in CODES}, log,
                                                             drain=True, low_gain=low_gain)
    tone_codes = (MID_CODE,) if shape else GAIN_CODES
    tones = {code: two_tone(code, log, low_gain) for code in tone_codes}
    mid = tones[MID_CODE]
    side = "high" if mid["iip3_high_dbm"] < mid["iip3_low_dbm"] else "low"
    rows = model_parameters(figures, main_gm3, auxiliary_gm3, drain_terms, curve, side)
    fitted = {code: tones[code]["a3_high" if side == "high" else "a3"] - rows[code]["a3_dc"] for code in tone_codes}
    if shape:
        # Each two-tone transient costs about a minute and a half, so the low-gain residual keeps the high-gain
        # residual's dependence on the code and takes its size and phase from mid-code alone.
        scale = fitted[MID_CODE] / shape[MID_CODE]
        fitted = {code: scale * shape[code] for code in GAIN_CODES}
    for code, row in rows.items():
        row["residual"] = polar_interpolation(fitted, code)
        row["a3"] = row["a3_dc"] + row["residual"]
    return {"figures": figures, "rows": rows, "tones": tones, "side": side, "main_gm3": main_gm3,
            "auxiliary_gm3": auxiliary_gm3, "drain_terms": drain_terms, "fitted": fitted}


def polar(value):
    return f"{abs(value):.5g} at {math.degrees(cmath.phase(value)):.1f} deg"


def main():
    folder = Path(env("SIGNOFF_DIR"))
    with open(folder / "model.log", "w") as log:
        # the same block runs with the chain's low_gain pin low, then high
        figures = {low_gain: blocks(log, low_gain) for low_gain in MODES}
        buffer_gains(figures, log)
        leakage, enabled, tau = settling(log)

        # Search quantity where fuses are written, in high gain. Its decks run at every corner and temperature, even
        # where they match the run's own, so that the runs of one corner share their code.
        levels, trim_figures = trim_conditions(log)
        trim_main, trim_auxiliary, _, _ = device_gm3(levels, log, trim=True)
        net, ratio = net_gm3(trim_figures, trim_main, trim_auxiliary)

        modes = {False: fit_mode(figures[False], log, False)}
        modes[True] = fit_mode(figures[True], log, True, shape=modes[False]["fitted"])

        params = folder / PARAMS
        write_params(params, modes, leakage, tau, net)
        write_table(folder / TABLE, modes, net)
        binary = compile_model(folder)
        for low_gain, mode in modes.items():
            mode["model_gain"] = {}
            for gain_code in GAIN_CODES:
                mode["model_gain"][gain_code], mode["wake"] = model_gain_db(binary, params, gain_code, folder, log,
                                                                            low_gain)
            mode["model_mid"] = model_iip3_dbm(binary, params, MID_CODE, mode["rows"][MID_CODE]["port"], folder, log,
                                               low_gain)

        # the production search on the model, then both IIP3 figures at its code in high gain and the model's in low
        code, trials = search(compile_model(folder, SEARCH), params)
        transistor_iip3, _ = iip3.two_tone(code, log)
        model_iip3 = model_iip3_dbm(binary, params, code, modes[False]["rows"][code]["port"], folder, log)
        model_low_gain_iip3 = model_iip3_dbm(binary, params, code, modes[True]["rows"][code]["port"], folder, log, True)

    for mode in modes.values():
        mode["chain_gain"] = {gain_code: 20 * math.log10(abs(mode["figures"][gain_code]["chain"]))
                              for gain_code in GAIN_CODES}
        mode["error"] = max(abs(mode["model_gain"][gain_code] - mode["chain_gain"][gain_code]) for gain_code in GAIN_CODES)

    for low_gain, mode in modes.items():
        figures, rows, tones, side = mode["figures"], mode["rows"], mode["tones"], mode["side"]

        # BLOCK FIGURES
        for gain_code in GAIN_CODES:
            figure = figures[gain_code]
            print(f"# {MODES[low_gain]} gain, code {gain_code}: y_sc {polar(figure['ysc'] * 1e3)} mS, "
                  f"z_d {polar(figure['zd'])} ohm, a_buf {polar(figure['abuf'])}, "
                  f"model {mode['model_gain'][gain_code]:.3f} dB, chain {mode['chain_gain'][gain_code]:.3f} dB")

        # CUBIC TERM
        middle = rows[MID_CODE]
        for gain_code in tones:
            row, tone = rows[gain_code], tones[gain_code]
            print(f"# {MODES[low_gain]} gain, a3 at code {gain_code}: two tones {polar(tone['a3'])} at 2f1-f2 and "
                  f"{polar(tone['a3_high'])} at 2f2-f1, DC sweeps {polar(row['a3_dc'])} "
                  f"(MA's drain terms {polar(row['a3_drain'])}), residual {polar(row['residual'])} 1/V^2, "
                  f"fitted at {'2f2-f1' if side == 'high' else '2f1-f2'}")
        print(f"# {MODES[low_gain]} gain, MA's gate term at code {MID_CODE}: {polar(middle['a3_gate'])} from its DC "
              f"curve at the test tones, {polar(middle['a3_gate_small'])} from its gm3 alone")
        print(f"# {MODES[low_gain]} gain, M1's a3 projected on a1 at code {MID_CODE}: "
              f"{(middle['a3_main'] * middle['a1'].conjugate()).real / abs(middle['a1']):+.4g} 1/V^2")
    print(f"# trim weighting at {TRIM_VDD:g} V and {TRIM_TEMP:g} C: MA against M1 {abs(ratio):.4f} "
          f"at {math.degrees(cmath.phase(ratio)):.2f} deg")
    print(f"# supply {leakage * 1e9:.4g} nA powered down, {enabled * 1e3:.4g} mA enabled at code {MID_CODE}")

    # TRIMMED CODE
    print(f"# code {code} from the five-step search on the model's net_gm3 (benches/trim_search.sv, "
          f"offset {TRIM_OFFSET:g} A/V^3): " + "; ".join(trials))
    print(f"# IIP3 at code {code}: transistors from the iip3 bench's two-tone run at this corner in high gain, "
          f"model from its simulated output for the same tones in each mode")

    high, low = modes[False], modes[True]
    for gain_code in GAIN_CODES:
        print(f"gain_code{gain_code}_db = {high['chain_gain'][gain_code]:.4f}")
        print(f"model_gain_code{gain_code}_db = {high['model_gain'][gain_code]:.4f}")
    for gain_code in GAIN_CODES:
        print(f"low_gain_gain_code{gain_code}_db = {low['chain_gain'][gain_code]:.4f}")
        print(f"low_gain_model_gain_code{gain_code}_db = {low['model_gain'][gain_code]:.4f}")
    print(f"gain_error_high_db = {high['error']:.4f}")
    print(f"gain_error_low_db = {low['error']:.4f}")
    print(f"gain_error_db = {max(high['error'], low['error']):.4f}")
    print(f"zd_ohm = {abs(high['figures'][MID_CODE]['zd']):.4g}")
    print(f"ysc_ms = {abs(high['figures'][MID_CODE]['ysc']) * 1e3:.4g}")
    print(f"low_gain_ysc_ms = {abs(low['figures'][MID_CODE]['ysc']) * 1e3:.4g}")
    print(f"abuf = {abs(high['figures'][MID_CODE]['abuf']):.4g}")
    print(f"m1_gm3 = {high['main_gm3']:.5e}")
    print(f"ma_gm3_mid = {high['auxiliary_gm3'][MID_CODE]:.5e}")
    print(f"low_gain_ma_gm3_mid = {low['auxiliary_gm3'][MID_CODE]:.5e}")
    print(f"net_gm3_mid = {net[MID_CODE]:.5e}")
    print(f"settle_tau_ns = {tau * 1e9:.4g}")
    print(f"model_wake_db = {high['wake']['final_gain_db'] - high['wake']['wake_gain_db']:.4f}")
    mid = high["tones"][MID_CODE]
    print(f"iip3_mid_dbm = {mid['iip3_dbm']:.3f}")
    print(f"iip3_mid_low_dbm = {mid['iip3_low_dbm']:.3f}")
    print(f"iip3_mid_high_dbm = {mid['iip3_high_dbm']:.3f}")
    print(f"model_iip3_mid_dbm = {high['model_mid']:.3f}")
    print(f"low_gain_iip3_mid_dbm = {low['tones'][MID_CODE]['iip3_dbm']:.3f}")
    print(f"low_gain_model_iip3_mid_dbm = {low['model_mid']:.3f}")
    print(f"code = {code}")
    print(f"transistor_iip3_dbm = {transistor_iip3:.3f}")
    print(f"model_iip3_dbm = {model_iip3:.3f}")
    print(f"model_iip3_error_db = {abs(model_iip3 - transistor_iip3):.3f}")
    print(f"low_gain_model_iip3_dbm = {model_low_gain_iip3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
