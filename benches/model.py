import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import iip3  # noqa: E402
from benches.bench import BenchError, env, printed  # noqa: E402
from measure.common import MeasureError, read_columns  # noqa: E402
from measure.cubic import (cubic_from_wave, drive_weights, mixed_third_differences, phasors,  # noqa: E402
                           quasi_static_cubic)
from measure.gm3 import third_derivative  # noqa: E402
from measure.iip3 import iip3_from_wave  # noqa: E402

FREQ = 5.5e9
CODES = range(32)
GAIN_CODES = (0, 16, 31)
MID_CODE = iip3.MID_CODE
OFFSET_STEP = iip3.OFFSET_STEP
F1, F2 = iip3.F1, iip3.F2
SETTLE, WINDOW = iip3.SETTLE, iip3.WINDOW
TONE_DBM, TONE_EMF = iip3.TONE_DBM, iip3.TONE_EMF
TRIM_VDD = iip3.TRIM_VDD
SIDES = {"low": ("f1", "f2", 2 * F1 - F2), "high": ("f2", "f1", 2 * F2 - F1)}  # doubled tone, conjugated tone, IM3
LARGE_WINDOW = 0.12  # V of MA's DC curve either side of a code's level, beyond its two-tone swing
SMALL_TONE = 1e-3  # V at rf_in, for the model's gain, far below its compression

# Trapezoidal steps of 3 ps gave the same IIP3 as the iip3 bench's 1 ps gear steps within 0.03 dB at
# tt and code 16, in under half the time. The spread over step and method was 0.1 dB.
TONE_STEP = 3e-12

ENABLE_TIME = 100e-9
SETTLE_STOP = 2.1e-6
SETTLE_BAND = 0.05  # the first-order rise meets the current's 5% band at the same time

MODEL = ROOT / "model" / "scila_lna_model.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"
PARAMS = "scila_lna.params"
TABLE = "model_codes.csv"

# EXTRA ELEMENTS
# The short at d passes no DC, so every analysis keeps the chain's own operating point.
SHORT = """
* D AT AC GROUND WHILE RSHORT IS CLOSED
cshort xdut.d dshort 1
vshort dshort dswitch dc 0
rshort dswitch 0 1e15
"""

# d forced only for the sweep of MA's drain terms; the other sweeps leave it on Ld
DRAIN_FORCING = """
* D FORCED WHILE RFORCE_D IS CLOSED
vforce_d fd 0 dc 0
rforce_d fd xdut.d 1e15
"""


def vdd():
    return float(env("SIGNOFF_VDD"))


def with_elements(text, elements):
    if text.count("\n.control\n") != 1:
        raise BenchError("the iip3 deck has no single .control line")
    return text.replace("\n.control\n", f"\n{elements}\n.control\n")


def chain_deck(title, code, control):
    """iip3's chain with the short at d added."""
    return with_elements(iip3.deck(title, code, control), SHORT)


def run(name, text, log):
    try:
        return iip3.run(name, text, log)
    except BenchError:
        raise BenchError(f"ngspice failed in {name} (see {Path(env('SIGNOFF_DIR')) / 'model.log'})")


def complex_printed(output, name):
    return complex(printed(output, f"real({name})"), printed(output, f"imag({name})"))


def set_code(code, supply=None):
    supply = vdd() if supply is None else supply
    return [f"alter vbit{bit} dc = {supply * (code >> bit & 1):g}" for bit in range(5)]


def ac(freq=FREQ):
    return f"ac lin 1 {freq:g} {freq:g}"


def show(name, expression):
    return [f"let {name} = {expression}", f"print real({name}) imag({name})"]


# BLOCK FIGURES
def blocks_control():
    """Every code: operating point, y_sc and z_d. Codes 0, 16 and 31 add the chain and the IM3 weights."""
    lines = []
    for code in CODES:
        lines += set_code(code)
        lines += [
            "op",
            f"let idd_{code} = -i(vsupply)",
            f"let vd_{code} = v(xdut.d)",
            f"let va_{code} = v(xdut.xstage.va)",
            f"print idd_{code} vd_{code} va_{code}",

            # short-circuit transadmittance into d
            "alter rshort resistance = 1e-6",
            "alter vtone1 ac = 1",
            ac(),
            *show(f"ysc_{code}", "i(vshort) / v(rf_in)"),
            "alter rshort resistance = 1e15",
            "alter vtone1 ac = 0",

            # impedance at d with the port at AC ground; the injection pulls current out of d
            "alter rsource resistance = 1e-6",
            "alter iinject_auxiliary ac = 1",
            ac(),
            *show(f"zd_{code}", "-v(xdut.d)"),
            "alter rsource resistance = 50",
        ]
        if code in GAIN_CODES:
            lines += [
                # drain current transfers to d with the port terminated
                ac(),
                *show(f"taux_{code}", "v(xdut.d)"),
                "alter iinject_auxiliary ac = 0",
                "alter iinject_main ac = 1",
                ac(),
                *show(f"tmain_{code}", "v(xdut.d)"),
                "alter iinject_main ac = 0",

                # the chain as the ac bench sees it, and the drives per volt at rf_in
                "alter vtone1 ac = 1",
                ac(),
                *show(f"chain_{code}", "v(rf_out) / v(rf_in)"),
                *show(f"port_{code}", "v(rf_in)"),
                *show(f"ddrain_{code}", "v(xdut.d) / v(rf_in)"),
                *show(f"dmain_{code}", f"({iip3.voltage(iip3.MAIN_NODES[1])} - {iip3.voltage(iip3.MAIN_NODES[2])}) / v(rf_in)"),
                *show(f"daux_{code}", f"({iip3.voltage(iip3.AUXILIARY_NODES[1])} - {iip3.voltage(iip3.AUXILIARY_NODES[2])}) / v(rf_in)"),
            ]

            # drives at each tone, and transfers to rf_out at each IM3 product
            for tag, freq in (("f1", F1), ("f2", F2)):
                lines += [
                    ac(freq),
                    *show(f"port_{tag}_{code}", "v(rf_in)"),
                    *show(f"dmain_{tag}_{code}", f"({iip3.voltage(iip3.MAIN_NODES[1])} - {iip3.voltage(iip3.MAIN_NODES[2])}) / v(rf_in)"),
                    *show(f"daux_{tag}_{code}", f"({iip3.voltage(iip3.AUXILIARY_NODES[1])} - {iip3.voltage(iip3.AUXILIARY_NODES[2])}) / v(rf_in)"),
                    *show(f"ddrain_{tag}_{code}", "v(xdut.d) / v(rf_in)"),
                ]
            lines.append("alter vtone1 ac = 0")
            for side, (_, _, freq) in SIDES.items():
                lines += [
                    "alter iinject_auxiliary ac = 1",
                    ac(freq),
                    *show(f"oaux_{side}_{code}", "v(rf_out)"),
                    "alter iinject_auxiliary ac = 0",
                    "alter iinject_main ac = 1",
                    ac(freq),
                    *show(f"omain_{side}_{code}", "v(rf_out)"),
                    "alter iinject_main ac = 0",
                ]
        else:
            lines.append("alter iinject_auxiliary ac = 0")
    return "\n".join(lines)


def blocks(log):
    output = run("blocks", chain_deck("model blocks", 0, blocks_control()), log)
    figures = {}
    for code in CODES:
        figure = {
            "idd": printed(output, f"idd_{code}"),
            "vd": printed(output, f"vd_{code}"),
            "va": printed(output, f"va_{code}"),
            "ysc": complex_printed(output, f"ysc_{code}"),
            "zd": complex_printed(output, f"zd_{code}"),
        }
        if code in GAIN_CODES:
            names = ["taux", "tmain", "chain", "port", "dmain", "daux", "ddrain"]
            names += [f"{name}_{tag}" for name in ("port", "dmain", "daux", "ddrain") for tag in ("f1", "f2")]
            names += [f"{name}_{side}" for name in ("oaux", "omain") for side in SIDES]
            for name in names:
                figure[name] = complex_printed(output, f"{name}_{code}")
        figures[code] = figure
    return figures


BUFFER = """
* BUFFER ALONE, DRIVEN AT THE DC LEVEL OF D
vsupply vdd 0 dc {vdd}
ven bias_en 0 dc {vdd}
vin d 0 dc {level} ac 1
xbias bias_en vb ibuf idac vdd 0 bias_cgm
xbuf d rf_out ibuf vdd 0 sf_buffer
rload rf_out 0 200
cload rf_out 0 150f

* REFERENCE LOADS
* MB at vb and the four-unit DAC diode at idac, as in the buffer's own two-tone bench
xmb vb vb 0 0 sg13_lv_nmos w=0.86u l=0.13u ng=1 ad=0.292p as=0.292p pd=2.4u ps=2.4u
xpr0 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpr1 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpr2 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpr3 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
"""


def buffer_gains(levels, log):
    """v(rf_out)/v(in) of sf_buffer alone into the mixer load, at each code's level of d."""
    lines = []
    for code in CODES:
        lines += [f"alter vin dc = {levels[code]:.9g}", ac(), *show(f"abuf_{code}", "v(rf_out) / v(d)")]
    text = "\n".join([
        "* sf_buffer alone into the mixer load",
        iip3.header(),
        f".include {env('SIGNOFF_NETLIST')}",
        ".option method=gear reltol=1e-4",
        BUFFER.format(vdd=vdd(), level=levels[MID_CODE]),
        ".control",
        "set num_threads=1",
        *lines,
        "quit",
        ".endc",
        ".end",
        "",
    ])
    output = run("buffer", text, log)
    return {code: complex_printed(output, f"abuf_{code}") for code in CODES}


# DC GM3
def device_gm3(gate_levels, log, supply=None, drain=False):
    """M1's gm3 with MA at code 0, and MA's at each code's gate level, from DC sweeps with the gates forced.

    With ga forced, MA's current depends on ga alone, so one sweep across every code's level
    replaces a sweep per code. Each grid point is the centre of iip3's five-point difference.
    With drain set, the ga sweep is repeated with d forced one step below, at and above its level,
    and MA's mixed terms come from the current into vss, because only MA depends on ga.
    """
    name = "gm3_sweep" if supply is None else "gm3_sweep_trim"
    low, high = min(gate_levels.values()), max(gate_levels.values())
    margin = LARGE_WINDOW + 2.5 * OFFSET_STEP
    gate_sweep = f"dc vforce_ga {low - margin:.9g} {high + margin + 0.5 * OFFSET_STEP:.9g} {OFFSET_STEP:g}"
    lines = [
        "op",
        "let vb0 = v(xdut.vb)",
        "let va0 = v(xdut.xstage.va)",
        "let vd0 = v(xdut.d)",
        "print vb0 va0 vd0",
        "set vb0 = $&vb0",
        "set va0 = $&va0",
        *[line for index, step in enumerate((-1, 0, 1))
          for line in (f"let drain{index} = vd0 + {step * OFFSET_STEP:g}", f"set drain{index} = $&drain{index}")],
        "alter rforce_vb resistance = 1e-3",
        "alter rforce_g resistance = 1e-3",
        "alter rforce_va resistance = 1e-3",
        "alter rforce_ga resistance = 1e-3",
        "alter vforce_vb dc = $vb0",
        "alter vforce_va dc = $va0",
        "alter vforce_ga dc = $va0",
        "alter vforce_g dc = $vb0",
        f"let low = vb0 - {2 * OFFSET_STEP:g}",
        f"let high = vb0 + {2.5 * OFFSET_STEP:g}",
        "set low = $&low",
        "set high = $&high",
        f"dc vforce_g $low $high {OFFSET_STEP:g}",
        f"wrdata {name}_main.txt -i(vsupply)",
        "alter vforce_g dc = $vb0",
        gate_sweep,
        f"wrdata {name}_auxiliary.txt -i(vsupply)",
    ]
    if drain:
        lines += ["alter vforce_ga dc = $va0", "alter rforce_d resistance = 1e-3"]
        for index in range(3):
            lines += [
                f"alter vforce_d dc = $drain{index}",
                gate_sweep,
                f"wrdata {name}_drain{index}.txt i(vground)",
            ]
    text = iip3.deck("model gm3 sweeps", 0, "\n".join(lines), vdd=supply, precise=True)
    run(name, with_elements(text, DRAIN_FORCING), log)
    folder = Path(env("SIGNOFF_DIR"))
    try:
        main = read_columns(folder / f"{name}_main.txt", 2)
        auxiliary = read_columns(folder / f"{name}_auxiliary.txt", 2)
        rows = [read_columns(folder / f"{name}_drain{index}.txt", 2) for index in range(3)] if drain else []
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
    """MA's gate level at every code and the drives and transfers at mid-code, at the trim supply."""
    lines = []
    for code in CODES:
        lines += [*set_code(code, TRIM_VDD), "op", f"let va_{code} = v(xdut.xstage.va)", f"print va_{code}"]
    lines += [
        *set_code(MID_CODE, TRIM_VDD),
        "alter vtone1 ac = 1",
        ac(),
        *show("dmain", f"{iip3.voltage(iip3.MAIN_NODES[1])} - {iip3.voltage(iip3.MAIN_NODES[2])}"),
        *show("daux", f"{iip3.voltage(iip3.AUXILIARY_NODES[1])} - {iip3.voltage(iip3.AUXILIARY_NODES[2])}"),
        "alter vtone1 ac = 0",
        "alter iinject_main ac = 1",
        ac(),
        *show("tmain", "v(xdut.d)"),
        "alter iinject_main ac = 0",
        "alter iinject_auxiliary ac = 1",
        ac(),
        *show("taux", "v(xdut.d)"),
    ]
    output = run("trim_conditions", iip3.deck("model trim conditions", MID_CODE, "\n".join(lines), vdd=TRIM_VDD), log)
    levels = {code: printed(output, f"va_{code}") for code in CODES}
    return levels, {name: complex_printed(output, name) for name in ("dmain", "daux", "tmain", "taux")}


def net_gm3(figures, main_gm3, auxiliary_gm3):
    """iip3's weighted net DC gm3 at every code: MA's drive cubed and transfer to d against M1's."""
    main = abs(figures["dmain"]) ** 2 * figures["dmain"] * figures["tmain"]
    auxiliary = abs(figures["daux"]) ** 2 * figures["daux"] * figures["taux"]
    ratio = auxiliary / main
    return {code: main_gm3 + ratio.real * auxiliary_gm3[code] for code in CODES}, ratio


# BIAS SETTLING
def settling(log):
    """Supply current before and after bias_en rises, and the time constant of its rise."""
    control = "\n".join([
        f"tran 2e-9 {SETTLE_STOP:g} 0 2e-9",
        "wrdata settling.txt -i(vsupply)",
    ])
    text = iip3.deck("model bias settling", MID_CODE, control)
    enable = "ven bias_en 0 dc {vdd}"
    if text.count(enable) != 1:
        raise BenchError("the iip3 deck has no single enable source")
    text = text.replace(enable, f"ven bias_en 0 dc 0 pwl(0 0 {ENABLE_TIME:g} 0 {ENABLE_TIME + 1e-9:g} {vdd():g})")
    run("settling", text, log)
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
def two_tone(code, log):
    """Complex a1 and a3 from v(rf_in) and v(rf_out), and IIP3 at rf_out, at this code."""
    name = f"tones_code{code}"
    wave = f"{name}.txt"
    stop = SETTLE + WINDOW
    control = "\n".join([
        "option method=trap",
        "save v(rf_in) v(rf_out)",
        f"tran {TONE_STEP:g} {stop:g} 0 {TONE_STEP:g}",
        f"wrdata {wave} v(rf_in) v(rf_out)",
    ])
    run(name, iip3.deck(f"two tones at code {code}", code, control, tones=True), log)
    path = Path(env("SIGNOFF_DIR")) / wave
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


def simulate_model(binary, params, code, low, high, wave, log):
    """The model's response to one or two tones at rf_in, as time, rf_in and rf_out, and its wake figures."""
    command = ["vvp", "-n", str(binary), f"+scila_params={params}", f"+code={code}",
               f"+low={low:.9g}", f"+high={high:.9g}", f"+wave={wave}"]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write(f"\n==== {' '.join(command)}\n{output}")
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP error)", output, re.M | re.I):
        raise BenchError(f"the model failed at code {code}: {output.strip()[-300:]}")
    try:
        data = read_columns(wave, 3)
    except MeasureError as error:
        raise BenchError(str(error))
    Path(wave).unlink()
    return data, {name: printed(output, name) for name in ("wake_gain_db", "final_gain_db")}


def model_gain_db(binary, params, code, folder, log):
    wave = folder / f"model_gain{code}.txt"
    data, wake = simulate_model(binary, params, code, SMALL_TONE, 0.0, wave, log)
    try:
        (input_tone,), (output_tone,) = (phasors(data[:, 0], data[:, column], (F1,), SETTLE, SETTLE + WINDOW)
                                         for column in (1, 2))
    except MeasureError as error:
        raise BenchError(str(error))
    return 20 * math.log10(abs(output_tone / input_tone)), wake


def model_iip3_dbm(binary, params, code, port_ratio, folder, log):
    """The model's IIP3 for tones of TONE_DBM available power, with v(rf_in)/EMF from the ac run."""
    wave = folder / f"model_tones{code}.txt"
    amplitude = TONE_EMF * abs(port_ratio)
    data, _ = simulate_model(binary, params, code, amplitude, amplitude, wave, log)
    try:
        return iip3_from_wave(data[:, 0], data[:, 2], F1, F2, TONE_DBM, SETTLE, SETTLE + WINDOW)["iip3_dbm"]
    except MeasureError as error:
        raise BenchError(str(error))


# PARAMETERS
def interpolate(figures, name, code):
    """A figure taken at codes 0, 16 and 31 only, linear in code between them."""
    below = max(known for known in GAIN_CODES if known <= code)
    above = min(known for known in GAIN_CODES if known >= code)
    if below == above:
        return figures[below][name]
    share = (code - below) / (above - below)
    return (1 - share) * figures[below][name] + share * figures[above][name]


def model_parameters(figures, buffer, main_gm3, auxiliary_gm3, drain_terms, curve, side):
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
            "a1": figures[code]["ysc"] * figures[code]["zd"] * buffer[code],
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


def write_params(path, rows, residual, leakage, tau, figures, net):
    command = f"signoff sim signoff/scila.toml model --corner {env('SIGNOFF_CORNER')} --at temp={float(env('SIGNOFF_TEMP')):g}"
    lines = [
        f"# written by benches/model.py ({command}); a3 is |a3| with the sign of its projection on a1",
        f"# net_gm3 is the weighted net DC gm3 at {TRIM_VDD:g} V, the supply at which fuses are written",
        f"settle_tau {tau:.6e}",
        f"idd_leakage {leakage:.6e}",
    ]
    for code in CODES:
        a1 = rows[code]["a1"]
        a3 = rows[code]["a3_dc"] + residual
        lines.append(f"a1 {code} {abs(a1):.8e}")
        lines.append(f"a3 {code} {projected_sign(a3, a1) * abs(a3):.8e}")
    for code in CODES:
        lines.append(f"idd {code} {figures[code]['idd']:.6e}")
    for code in CODES:
        lines.append(f"net_gm3 {code} {net[code]:.6e}")
    path.write_text("\n".join(lines) + "\n")


def write_table(path, rows, residual, figures, buffer, auxiliary_gm3, drain_terms, net):
    """Every code's complex figures, for make trim and for reading."""
    complex_columns = ("a1", "a3", "a3_dc", "a3_gate", "a3_gate_small", "a3_drain", "port", "ysc", "zd", "abuf")
    header = ["code"] + [f"{name}_{part}" for name in complex_columns for part in ("re", "im")]
    header += ["a3_on_a1", "ma_gm3", "ma_gate2_drain", "ma_gate_drain2", "net_gm3", "idd"]
    lines = [",".join(header)]
    for code in CODES:
        row = rows[code]
        a3 = row["a3_dc"] + residual
        values = [row["a1"], a3, row["a3_dc"], row["a3_gate"], row["a3_gate_small"], row["a3_drain"], row["port"],
                  figures[code]["ysc"], figures[code]["zd"], buffer[code]]
        cells = [f"{value.real:.6e},{value.imag:.6e}" for value in values]
        cells.append(f"{(a3 * row['a1'].conjugate()).real / abs(row['a1']):.6e}")
        cells += [f"{value:.6e}" for value in (auxiliary_gm3[code], *drain_terms[code], net[code], figures[code]["idd"])]
        lines.append(f"{code}," + ",".join(cells))
    path.write_text("\n".join(lines) + "\n")


def polar(value):
    return f"{abs(value):.5g} at {math.degrees(cmath.phase(value)):.1f} deg"


def main():
    folder = Path(env("SIGNOFF_DIR"))
    with open(folder / "model.log", "w") as log:
        figures = blocks(log)
        buffer = buffer_gains({code: figures[code]["vd"] for code in CODES}, log)
        main_gm3, auxiliary_gm3, drain_terms, curve = device_gm3({code: figures[code]["va"] for code in CODES}, log,
                                                                 drain=True)
        leakage, enabled, tau = settling(log)

        # search quantity at the trim supply and the run's temperature
        if abs(vdd() - TRIM_VDD) < 1e-9:
            net, ratio = net_gm3(figures[MID_CODE], main_gm3, auxiliary_gm3)
        else:
            levels, trim_figures = trim_conditions(log)
            trim_main, trim_auxiliary, _, _ = device_gm3(levels, log, supply=TRIM_VDD)
            net, ratio = net_gm3(trim_figures, trim_main, trim_auxiliary)

        # the residual is everything the DC sweeps leave out, taken once at mid-code on the worse sideband
        mid = two_tone(MID_CODE, log)
        side = "high" if mid["iip3_high_dbm"] < mid["iip3_low_dbm"] else "low"
        rows = model_parameters(figures, buffer, main_gm3, auxiliary_gm3, drain_terms, curve, side)
        residual = mid["a3_high" if side == "high" else "a3"] - rows[MID_CODE]["a3_dc"]

        params = folder / PARAMS
        write_params(params, rows, residual, leakage, tau, figures, net)
        write_table(folder / TABLE, rows, residual, figures, buffer, auxiliary_gm3, drain_terms, net)
        binary = compile_model(folder)
        model_gain = {}
        for gain_code in GAIN_CODES:
            model_gain[gain_code], wake = model_gain_db(binary, params, gain_code, folder, log)
        model_mid = model_iip3_dbm(binary, params, MID_CODE, rows[MID_CODE]["port"], folder, log)

    chain_gain = {gain_code: 20 * math.log10(abs(figures[gain_code]["chain"])) for gain_code in GAIN_CODES}
    error = max(abs(model_gain[gain_code] - chain_gain[gain_code]) for gain_code in GAIN_CODES)

    # BLOCK FIGURES
    for gain_code in GAIN_CODES:
        figure = figures[gain_code]
        print(f"# code {gain_code}: y_sc {polar(figure['ysc'] * 1e3)} mS, z_d {polar(figure['zd'])} ohm, "
              f"a_buf {polar(buffer[gain_code])}, model {model_gain[gain_code]:.3f} dB, chain {chain_gain[gain_code]:.3f} dB")

    # CUBIC TERM
    middle = rows[MID_CODE]
    print(f"# a3 at code {MID_CODE}: two tones {polar(mid['a3'])} at 2f1-f2 and {polar(mid['a3_high'])} at 2f2-f1, "
          f"DC sweeps {polar(middle['a3_dc'])} (MA's drain terms {polar(middle['a3_drain'])}), "
          f"residual {polar(residual)} 1/V^2, fitted at {'2f2-f1' if side == 'high' else '2f1-f2'}")
    print(f"# MA's gate term at code {MID_CODE}: {polar(middle['a3_gate'])} from its DC curve at the test tones, "
          f"{polar(middle['a3_gate_small'])} from its gm3 alone")
    print(f"# M1's a3 projected on a1 at code {MID_CODE}: "
          f"{(middle['a3_main'] * middle['a1'].conjugate()).real / abs(middle['a1']):+.4g} 1/V^2")
    print(f"# trim weighting at {TRIM_VDD:g} V: MA against M1 {abs(ratio):.4f} at {math.degrees(cmath.phase(ratio)):.2f} deg")
    print(f"# supply {leakage * 1e9:.4g} nA powered down, {enabled * 1e3:.4g} mA enabled at code {MID_CODE}")
    for gain_code in GAIN_CODES:
        print(f"gain_code{gain_code}_db = {chain_gain[gain_code]:.4f}")
        print(f"model_gain_code{gain_code}_db = {model_gain[gain_code]:.4f}")
    print(f"gain_error_db = {error:.4f}")
    print(f"zd_ohm = {abs(figures[MID_CODE]['zd']):.4g}")
    print(f"ysc_ms = {abs(figures[MID_CODE]['ysc']) * 1e3:.4g}")
    print(f"abuf = {abs(buffer[MID_CODE]):.4g}")
    print(f"m1_gm3 = {main_gm3:.5e}")
    print(f"ma_gm3_mid = {auxiliary_gm3[MID_CODE]:.5e}")
    print(f"net_gm3_mid = {net[MID_CODE]:.5e}")
    print(f"settle_tau_ns = {tau * 1e9:.4g}")
    print(f"model_wake_db = {wake['final_gain_db'] - wake['wake_gain_db']:.4f}")
    print(f"iip3_mid_dbm = {mid['iip3_dbm']:.3f}")
    print(f"iip3_mid_low_dbm = {mid['iip3_low_dbm']:.3f}")
    print(f"iip3_mid_high_dbm = {mid['iip3_high_dbm']:.3f}")
    print(f"model_iip3_mid_dbm = {model_mid:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
