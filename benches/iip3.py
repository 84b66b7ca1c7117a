"""IIP3 bench: weights from an ac run, five-step trim on the weighted net gm3, two-tone transients."""
import cmath
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.bench import BenchError, env, printed, simulate  # noqa: E402
from measure.common import MeasureError, read_columns  # noqa: E402
from measure.gm3 import gm3_from_file  # noqa: E402
from measure.iip3 import iip3_from_wave  # noqa: E402

TRIM_VDD = 1.2  # fuses are written at nominal supply and room temperature
TRIM_TEMP = 27
MID_CODE = 16
OFFSET_STEP = 5e-3  # D, small beside MA's thermal voltage and M1's overdrive
STEPS = (-2, -1, 0, 1, 2)
F1, F2 = 5.45e9, 5.55e9
TONE_DBM = -30.0
TONE_EMF = (8 * 50 * 10 ** (TONE_DBM / 10) * 1e-3) ** 0.5  # peak EMF for -30 dBm available into 50 ohm
SETTLE, WINDOW = 3e-9, 20e-9
MAX_STEP = 1e-12

# The 5.5 GHz null lies where MA's weighted DC gm3 is about twice M1's, because M1's IM3 at RF exceeds
# what its DC gm3 predicts and the buffer's input adds IM3 at d. The search compares with this fixed offset:
# the weighted net gm3 at the macro's two-tone best on the drawn core at 27 C and 1.2 V was 0.086 (tt),
# 0.083 (ss) and 0.068 A/V^3 (ff), and the offset is their mean (datasheet, Trim).
TRIM_OFFSET = 0.08  # A/V^3

# The extracted core's devices are renumbered finger by finger, so no probe can name M1 or MA.
# Their currents are read as the supply current instead: with vb, g, va and ga forced, only the
# device whose gate moves changes it, and the constant remainder drops out of the third difference.
MISMATCH_PROBE = "n.xdut.xbias.xn1.nsg13_lv_nmos"
MAIN_CURRENT = "-i(vsupply)"
AUXILIARY_CURRENT = "-i(vsupply)"

# DEVICE NODES
# MA's source is on vss inside lna_stage, so its own return carries none of the IM3 that it removes
MAIN_NODES = ("xdut.xstage.xcore.x", "xdut.xstage.g", "xdut.s")
AUXILIARY_NODES = ("xdut.d", "xdut.xstage.ga", "vss")
OUTPUT_NODE = "xdut.d"

# the port, scila_lna, the mixer load and the forcing and injection sources, with the trim code as parameter code
CHAIN = ("benches/port_fixture.spice", "cells/lna_stage.spice", "cells/scila_lna.spice", "benches/iip3_chain.spice")


def header(vdd=None, temp=None):
    """The corner's header, with supply and temperature replaced where given."""
    text = Path(env("SIGNOFF_HEADER")).read_text()
    if vdd is not None:
        text, count = re.subn(r"^\.param vdd=\S+", f".param vdd={vdd}", text, flags=re.M)
        if count != 1:
            raise BenchError("header has no single '.param vdd=' line")
    if temp is not None:
        text, count = re.subn(r"^\.temp \S+", f".temp {temp}", text, flags=re.M)
        if count != 1:
            raise BenchError("header has no single '.temp' line")
    return text


def mismatch_sample():
    """True in a mismatch sample, whose header loads the kit's mismatch libraries."""
    return bool(re.search(r"^\.lib \S+ \w+_mismatch$", header(), re.M))


def deck(title, code, control, tones=False, vdd=None, temp=None, precise=False, low_gain=False):
    """The chain of benches/iip3_chain.spice at this code and mode, with the control lines given."""
    return "\n".join([
        f"* {title}",
        header(vdd, temp),
        f".include {env('SIGNOFF_NETLIST')}",
        f".param code={code} low={int(low_gain)} tone_emf={TONE_EMF if tones else 0:.6g}",
        *(f".include {ROOT / name}" for name in CHAIN),
        "ven bias_en 0 dc {vdd}",
        # finite differences need the operating point far below their third-order term
        ".option reltol=1e-7 abstol=1e-14 vntol=1e-10" if precise else ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        control,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def run(name, text, log):
    folder = Path(env("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(text)
    output, failed = simulate(path)
    log.write(f"\n==== {name}\n{output}")
    if failed:
        raise BenchError(f"ngspice failed in {name} (see {log.name})")
    return output


def probe_threshold():
    return f"print @{MISMATCH_PROBE}[delvto]"


def voltage(node):
    return "0" if node == "vss" else f"v({node})"


def weighting(code, log):
    """Each device's IM3 weight: its drive cubed, with its phase, times the transfer of its own drain current to d."""
    main_drive = f"{voltage(MAIN_NODES[1])} - {voltage(MAIN_NODES[2])}"
    auxiliary_drive = f"{voltage(AUXILIARY_NODES[1])} - {voltage(AUXILIARY_NODES[2])}"
    control = "\n".join([
        "alter vtone1 ac = 1",
        "ac lin 1 5.5e9 5.5e9",
        f"let main_drive = {main_drive}",
        f"let auxiliary_drive = {auxiliary_drive}",
        "alter vtone1 ac = 0",
        "alter iinject_main ac = 1",
        "ac lin 1 5.5e9 5.5e9",
        f"let main_transfer = {voltage(OUTPUT_NODE)}",
        "alter iinject_main ac = 0",
        "alter iinject_auxiliary ac = 1",
        "ac lin 1 5.5e9 5.5e9",
        f"let auxiliary_transfer = {voltage(OUTPUT_NODE)}",
        "print real(ac1.main_drive) imag(ac1.main_drive) real(ac1.auxiliary_drive) imag(ac1.auxiliary_drive)",
        "print real(ac2.main_transfer) imag(ac2.main_transfer) real(auxiliary_transfer) imag(auxiliary_transfer)",
    ])
    output = run("weighting", deck("weighting ac", code, control, vdd=TRIM_VDD, temp=TRIM_TEMP), log)

    def phasor(name):
        return complex(printed(output, f"real({name})"), printed(output, f"imag({name})"))

    weights = []
    for drive, transfer in (("ac1.main_drive", "ac2.main_transfer"), ("ac1.auxiliary_drive", "auxiliary_transfer")):
        value = phasor(drive)
        weights.append(abs(value) ** 3 * cmath.exp(1j * cmath.phase(value)) * phasor(transfer))
    if not abs(weights[0]) > 0:
        raise BenchError("the main device has no weight at 5.5 GHz")
    ratio = weights[1] / weights[0]
    return abs(ratio), math.degrees(cmath.phase(ratio))


def sweep_control(main_only=False):
    """Operating point, then the forcing closed: g swept with ga held, then ga swept with g held."""
    lines = [
        probe_threshold(),
        "op",
        "let vb0 = v(xdut.vb)",
        "let va0 = v(xdut.xstage.va)",
        "print vb0 va0",
        "set vb0 = $&vb0",
        "set va0 = $&va0",
        f"set ga0 = {'0' if main_only else '$&va0'}",
        "alter rforce_vb resistance = 1e-3",
        "alter rforce_g resistance = 1e-3",
        "alter rforce_va resistance = 1e-3",
        "alter rforce_ga resistance = 1e-3",
        "alter vforce_vb dc = $vb0",
        "alter vforce_va dc = $va0",
        "alter vforce_ga dc = $ga0",
        "alter vforce_g dc = $vb0",
    ]
    sweeps = [("main", "vforce_g", "$vb0", MAIN_CURRENT)]
    if not main_only:
        sweeps.append(("auxiliary", "vforce_ga", "$ga0", AUXILIARY_CURRENT))

    # Each sweep is one dc analysis, so every point starts from its neighbour's solution. Separate
    # op runs once stopped short of convergence, 1 uA off the curve, and moved the code at ss.
    for name, source, centre, current in sweeps:
        lines += [
            f"let low = {centre} - {-STEPS[0] * OFFSET_STEP:g}",
            f"let high = {centre} + {(STEPS[-1] + 0.5) * OFFSET_STEP:g}",
            "set low = $&low",
            "set high = $&high",
            f"dc {source} $low $high {OFFSET_STEP:g}",
            f"let {name} = {current}",
            f"let {name}_points = length({name})",
            f"print {name}_points",
        ]
        for index in range(len(STEPS)):
            lines += [f"let {name}_point = {name}[{index}]", f"print {name}_point"]
    return "\n".join(lines)


def gm3_of(name, currents):
    if len(currents) != len(STEPS):
        raise BenchError(f"{name}: {len(currents)} currents printed, {len(STEPS)} expected")
    sweep = Path(env("SIGNOFF_DIR")) / f"{name}.txt"
    sweep.write_text("".join(f"{step * OFFSET_STEP:.6g} {current}\n" for step, current in zip(STEPS, currents)))
    try:
        return gm3_from_file(sweep)
    except MeasureError as error:
        raise BenchError(str(error))


def device_gm3(code, log, main_only=False, vdd=TRIM_VDD, temp=TRIM_TEMP):
    """DC gm3 of M1 and, unless main_only, of MA at this code."""
    name = "gm3_main" if main_only else f"gm3_code{code}"
    text = deck(f"device gm3 at code {code}", code, sweep_control(main_only), vdd=vdd, temp=temp, precise=True)
    output = run(name, text, log)
    sweeps = ("main",) if main_only else ("main", "auxiliary")
    for sweep in sweeps:
        if printed(output, f"{sweep}_points") != len(STEPS):
            raise BenchError(f"{name}: the {sweep} sweep has {printed(output, f'{sweep}_points'):g} points, {len(STEPS)} expected")
    main = gm3_of(f"{name}_main", re.findall(r"^main_point\s*=\s*(\S+)", output, re.M))
    if main_only:
        return main, None
    return main, gm3_of(f"{name}_auxiliary", re.findall(r"^auxiliary_point\s*=\s*(\S+)", output, re.M))


def search(weight, phase, log):
    """Five-step successive approximation: a bit stays while the weighted net gm3 is still below the offset."""
    projection = weight * math.cos(math.radians(phase))
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        main, auxiliary = device_gm3(trial, log)
        net = main + projection * auxiliary
        keep = net < TRIM_OFFSET
        log.write(f"\ntrim: code {trial:2d} gm3 M1 {main:+.4e} MA {auxiliary:+.4e} weighted net {net:+.4e} A/V^3, "
                  f"bit {bit} {'kept' if keep else 'cleared'}\n")
        if keep:
            code = trial
    return code


def two_tone(code, log, low_gain=False):
    """IIP3 at rf_out and referred from d, in one transient."""
    name = f"tones_{'low_gain_' if low_gain else ''}code{code}"
    wave = f"{name}.txt"
    stop = SETTLE + WINDOW
    control = "\n".join([
        probe_threshold(),
        f"save v(rf_out) v({OUTPUT_NODE})",
        f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
        f"wrdata {wave} v(rf_out) v({OUTPUT_NODE})",
    ])
    run(name, deck(f"two tones at code {code}", code, control, tones=True, low_gain=low_gain), log)
    try:
        data = read_columns(Path(env("SIGNOFF_DIR")) / wave, 4)
        output = iip3_from_wave(data[:, 0], data[:, 1], F1, F2, TONE_DBM, SETTLE, stop)
        front = iip3_from_wave(data[:, 2], data[:, 3], F1, F2, TONE_DBM, SETTLE, stop)
    except MeasureError as error:
        raise BenchError(str(error))
    (Path(env("SIGNOFF_DIR")) / wave).unlink()
    log.write(f"\ntones at code {code}{' in low gain' if low_gain else ''}: rf_out {output}\nd {front}\n")
    return output["iip3_dbm"], front["iip3_dbm"]


def main():
    folder = Path(env("SIGNOFF_DIR"))
    with open(folder / "iip3.log", "w") as log:
        try:
            weight, phase = weighting(MID_CODE, log)
            code = search(weight, phase, log)
            main_gm3, _ = device_gm3(MID_CODE, log, main_only=True, vdd=None, temp=None)
            trimmed, trimmed_front = two_tone(code, log)
            # The mismatch samples judge the trim alone, so mid-code and low gain run at the corners only.
            sample = mismatch_sample()
            middle = None if sample else trimmed if code == MID_CODE else two_tone(MID_CODE, log)[0]
            low_gain = None if sample else two_tone(code, log, low_gain=True)
        except BenchError as error:
            print(f"iip3: {error}", file=sys.stderr)
            return 1
    thresholds = set(re.findall(r"^@\S+\[delvto\]\s*=\s*(\S+)", (folder / "iip3.log").read_text(), re.M))
    if len(thresholds) != 1:
        print(f"iip3: the bias reference's threshold offset differs between runs ({', '.join(sorted(thresholds))}), so the trim and the tones saw different mismatch", file=sys.stderr)
        return 1
    print(f"# bias reference threshold offset {thresholds.pop()} V in the weighting, trim, gm3 and two-tone runs alike")
    print(f"weight = {weight:.4f}")
    print(f"phase_deg = {phase:.2f}")
    print(f"code = {code}")
    print(f"m1_gm3 = {main_gm3:.5e}")
    print(f"iip3_dbm = {trimmed:.3f}")
    print(f"iip3_d_dbm = {trimmed_front:.3f}")
    if sample:
        print("# mid-code and low gain not run: the mismatch samples judge the trim alone")
    else:
        print(f"iip3_mid_dbm = {middle:.3f}")
        print(f"low_gain_iip3_dbm = {low_gain[0]:.3f}")
        print(f"low_gain_iip3_d_dbm = {low_gain[1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
