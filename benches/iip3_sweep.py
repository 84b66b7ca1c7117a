"""Two-tone IIP3 at every trim code at the sign-off corners, in low gain at three of them, and the trim of mismatch samples, written to doc/results/iip3_sweep.md."""
import argparse
import hashlib
import os
import re
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import iip3  # noqa: E402

SWEEP = ROOT / "build/iip3_sweep"
RESULT = ROOT / "doc/results/iip3_sweep.md"
WORKERS = int(os.environ.get("SWEEP_JOBS", 8))
CODES = 32
COARSE_STEP = 4
NEIGHBOURS = 3  # codes each side of a coarse peak that are swept as well
SAMPLES = 16
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# CONDITIONS
# The corners at both temperatures of the rows and at their own supply, with tt at 27 C where the
# code is trimmed. ss and ff are swept again at 1.2 V, which leaves the supply's share of the loss.
SUPPLIES = {"tt": 1.2, "ss": 1.08, "ff": 1.32}
TEMPS = (-40, 85)

Condition = namedtuple("Condition", "corner temp vdd")

# LOW GAIN
# the trim condition and the two far corners, each at the code its own bench run fuses at 27 C and 1.2 V
LOW_GAIN = (Condition("tt", 27, 1.2), Condition("ss", -40, 1.08), Condition("ff", 85, 1.32))


class SweepError(Exception):
    pass


def label(condition):
    return f"{condition.corner} {condition.temp} C {condition.vdd:g} V"


def slug(condition):
    return f"{condition.corner}_{condition.temp}C_{condition.vdd:g}V"


def all_conditions():
    """Conditions at their corner's own supply, and the same corners and temperatures at the trim supply."""
    own = [Condition("tt", iip3.TRIM_TEMP, iip3.TRIM_VDD)]
    at_trim_supply = []
    for corner, supply in SUPPLIES.items():
        for temp in TEMPS:
            own.append(Condition(corner, temp, supply))
            if supply != iip3.TRIM_VDD:
                at_trim_supply.append(Condition(corner, temp, iip3.TRIM_VDD))
    return own, at_trim_supply


def reference(condition):
    """The sweep at the same corner and temperature at 1.2 V."""
    return Condition(condition.corner, condition.temp, iip3.TRIM_VDD)


# BENCH RUNS
def signoff_iip3(corner, out, schematic, jobs, temp=None, vdd=None, samples=0):
    command = ["signoff", "sim", "signoff/scila.toml", "iip3", "--corner", corner, "--samples", str(samples)]
    if temp is not None:
        command += ["--at", f"temp={temp}"]
    if vdd is not None:
        command += ["--at", f"vdd={vdd:g}"]
    command += ["-j", str(jobs), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    return command


def figures(folder, low_gain=False, sample=False):
    """The bench's figures from one run folder, which it prints only after every simulation passed.

    A mismatch sample prints no mid-code figure, because the bench runs the trim alone there.
    """
    found = {name: float(value) for name, value in FIGURE.findall((folder / "command.log").read_text())}
    needed = {"code", "iip3_dbm", "iip3_d_dbm"} | (set() if sample else {"iip3_mid_dbm"})
    if low_gain:
        needed |= {"low_gain_iip3_dbm", "low_gain_iip3_d_dbm"}
    missing = needed - set(found)
    if missing:
        raise SweepError(f"{folder}: the iip3 bench printed no {', '.join(sorted(missing))}")
    found["code"] = int(found["code"])
    return found


def run_signoff(command, log):
    # A missed row makes signoff exit non-zero with every figure printed, so the run folders decide.
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result.returncode


def run_bench(condition, sweep, schematic, low_gain=False):
    """The bench's own trim and two tones at one condition; its figures and run folder."""
    out = sweep / slug(condition) / "bench"
    command = signoff_iip3(condition.corner, out, schematic, 1, condition.temp, condition.vdd)
    status = run_signoff(command, sweep / slug(condition) / "bench.log")
    runs = sorted((out / "spec/iip3").glob("*/header.spice"))
    if len(runs) != 1:
        raise SweepError(f"{label(condition)}: {len(runs)} iip3 runs under {out} (exit {status}, see bench.log)")
    try:
        return figures(runs[0].parent, low_gain), runs[0].parent
    except SweepError as error:
        raise SweepError(f"{error} (exit {status}, see bench.log)")


def chain_digest():
    """Digest of the chain's files, which every two-tone deck includes from the tree, not from the bench run."""
    digest = hashlib.sha256()
    for name in iip3.CHAIN:
        digest.update(name.encode() + b"\0" + (iip3.ROOT / name).read_bytes())
    return digest.hexdigest()


def one_code(run, code, low_gain=False):
    """Two tones at one code and mode, on the header and netlist of the condition's bench run."""
    condition_folder = run.parents[3]
    folder = condition_folder / f"{'low_gain_' if low_gain else ''}code{code}"
    folder.mkdir(parents=True, exist_ok=True)
    saved = dict(os.environ)
    os.environ.update(SPICE_USERINIT_DIR=str(condition_folder / "bench/spice"), SIGNOFF_DIR=str(folder),
                      SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"))
    try:
        before = chain_digest()
        with open(folder / "iip3.log", "w") as log:
            output, front = iip3.two_tone(code, log, low_gain)
        if chain_digest() != before:
            raise SweepError(f"{', '.join(iip3.CHAIN)} changed while code {code} ran")
    finally:
        os.environ.clear()
        os.environ.update(saved)
    return code, output, front, before


def mismatch(sweep, samples, schematic, jobs):
    """Trimmed code and IIP3 of each mismatch sample at tt and 27 C."""
    out = sweep / "mismatch"
    command = signoff_iip3("tt", out, schematic, jobs, iip3.TRIM_TEMP, samples=samples)
    status = run_signoff(command, sweep / "mismatch.log")
    found = {}
    for folder in (out / "spec/iip3").glob("*_sample_*"):
        found[int(folder.name.rsplit("_", 1)[1])] = (figures(folder, sample=True), folder)
    if sorted(found) != list(range(1, samples + 1)):
        raise SweepError(f"mismatch: samples {sorted(found)} under {out}, 1 to {samples} expected (exit {status}, see mismatch.log)")
    return dict(sorted(found.items()))


# SWEEP
def codes_to_sweep(step, held):
    return sorted(set(range(0, CODES, step)) | {CODES - 1, held})


def around_peak(output):
    peak = max(output, key=output.get)
    return sorted(set(range(max(0, peak - NEIGHBOURS), min(CODES, peak + NEIGHBOURS + 1))) - set(output))


def sweep_all(steps, sweep, schematic, workers, low_gain_steps=None):
    """Every condition's bench run, then its codes in each mode, as jobs on one pool of WORKERS.
    The high-gain sweeps are keyed by condition, the low-gain ones by condition in a dict of their own."""
    low_gain_steps = low_gain_steps or {}
    if set(low_gain_steps) - set(steps):
        raise SweepError("a low-gain sweep needs the bench run of its condition")
    series = {(condition, False): step for condition, step in steps.items()}
    series.update({(condition, True): step for condition, step in low_gain_steps.items()})
    benches, output, front = {}, {key: {} for key in series}, {key: {} for key in series}
    # An edit to the chain's files during a sweep would mix two circuits in one record, so it stops the sweep.
    digest = chain_digest()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(run_bench, condition, sweep, schematic, condition in low_gain_steps): ("bench", condition)
                   for condition in steps}
        try:
            while pending:
                done, _ = wait(pending, return_when=FIRST_COMPLETED)
                for future in done:
                    kind, what = pending.pop(future)
                    todo = []
                    if kind == "bench":
                        condition = what
                        found, run = future.result()
                        benches[condition] = (found, run)
                        held = {benches[other][0]["code"] for other in benches if other.corner == condition.corner}
                        if len(held) != 1:
                            raise SweepError(f"{condition.corner}: the search at 1.2 V and 27 C gave codes "
                                             f"{sorted(held)} in the runs of different conditions")
                        for key in series:
                            if key[0] == condition:
                                todo += [(key, code) for code in codes_to_sweep(series[key], found["code"])]
                    else:
                        code, output[what][code], front[what][code], used = future.result()
                        if used != digest:
                            raise SweepError(f"{', '.join(iip3.CHAIN)} changed during the sweep, "
                                             f"before code {code} ran")
                        # Refinement repeats until every code near the best has run, because a best found at
                        # the edge of one refinement can hide a higher code just beyond it.
                        if series[what] > 1 and ("code", what) not in pending.values():
                            todo = [(what, code) for code in around_peak(output[what])]
                    for key, code in todo:
                        pending[pool.submit(one_code, benches[key[0]][1], code, key[1])] = ("code", key)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    def mode(low_gain, values):
        return {key[0]: found for key, found in values.items() if key[1] == low_gain}

    return benches, mode(False, output), mode(False, front), mode(True, output), mode(True, front)


def check_against_bench(benches, output, low_output):
    """The bench's own two tones at the held code are the sweep's, in each mode, so they must agree."""
    for condition, (found, _) in benches.items():
        held = found["code"]
        compared = [("iip3_dbm", output, "")]
        if condition in low_output:
            compared.append(("low_gain_iip3_dbm", low_output, " in low gain"))
        for name, swept, mode in compared:
            if abs(found[name] - swept[condition][held]) > 0.01:
                raise SweepError(f"{label(condition)}: the bench has {found[name]} dBm{mode} at code {held}, "
                                 f"the sweep {swept[condition][held]:.3f} dBm")


# RECORD
def best(values):
    return max(values, key=values.get)


def summary_rows(conditions, benches, output, front):
    rows = []
    for condition in conditions:
        held = benches[condition][0]["code"]
        peak = best(output[condition])
        loss = output[condition][peak] - output[condition][held]
        row = [condition.corner, f"{condition.temp} C", f"{condition.vdd:g} V", str(held),
               f"{decibels(front[condition][best(front[condition])])} dBm ({best(front[condition])})",
               f"{decibels(output[condition][peak])} dBm ({peak})", f"{decibels(output[condition][held])} dBm",
               f"{decibels(loss)} dB"]
        at_trim = reference(condition)
        if at_trim == condition:
            row += [f"{decibels(loss)} dB", "0.00 dB"]
        elif at_trim in output:
            trim_loss = output[at_trim][best(output[at_trim])] - output[at_trim][held]
            row += [f"{decibels(trim_loss)} dB", f"{decibels(loss - trim_loss)} dB"]
        else:
            row += ["", ""]
        rows.append(row)
    return rows


def decibels(value):
    return f"{value:.2f}".replace("-0.00", "0.00")


def cell(values, code, marks):
    if code not in values:
        return ""
    named = [name for name, at in marks if at == code]
    return decibels(values[code]) + (f" ({', '.join(named)})" if named else "")


def table(head, rows):
    return ["| " + " | ".join(head) + " |", "|---|" + "---:|" * (len(head) - 1)] + \
           ["| " + " | ".join(row) + " |" for row in rows]


def code_table(conditions, benches, output, front, low_gain=False):
    mode, mark = (", low gain", "fused") if low_gain else ("", "held")
    head = ["code"]
    for condition in conditions:
        head += [f"{label(condition)}{mode}, d", f"{label(condition)}{mode}, rf_out"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---:|" * len(head)]
    for code in range(CODES):
        cells = [str(code)]
        for condition in conditions:
            cells.append(cell(front[condition], code, [("best", best(front[condition]))]))
            cells.append(cell(output[condition], code, [(mark, benches[condition][0]["code"]),
                                                        ("best", best(output[condition]))]))
        lines.append("| " + " | ".join(cells) + " |")
    return lines


# LOW-GAIN RECORD
def low_gain_rows(conditions, benches, output, front):
    rows = []
    for condition in conditions:
        fused = benches[condition][0]["code"]
        peak, peak_d = best(output[condition]), best(front[condition])
        rows.append([condition.corner, f"{condition.temp} C", f"{condition.vdd:g} V", str(fused),
                     f"{decibels(front[condition][peak_d])} dBm ({peak_d})",
                     f"{decibels(front[condition][fused])} dBm",
                     f"{decibels(output[condition][peak])} dBm ({peak})",
                     f"{decibels(output[condition][fused])} dBm",
                     f"{decibels(output[condition][peak] - output[condition][fused])} dB"])
    return rows


def codes_apart(count):
    return "one code" if count == 1 else f"{count} codes"


def low_gain_statement(condition, fused, output):
    """How far the macro's low-gain best lies from the fused code, and what the fused code costs."""
    peak = best(output)
    if peak == fused:
        return (f"At {label(condition)} the macro's best code in low gain is the fused code {fused} "
                f"({decibels(output[fused])} dBm).")
    side = "above" if peak > fused else "below"
    return (f"At {label(condition)} the macro's best code in low gain is {peak}, {codes_apart(abs(peak - fused))} "
            f"{side} the fused code {fused}, which costs {decibels(output[peak] - output[fused])} dB "
            f"({decibels(output[fused])} dBm against {decibels(output[peak])} dBm).")


def low_gain_section(conditions, steps, benches, output, front):
    lines = [
        "## Low gain at the fused code", "",
        "These sweeps run the same two tones with low_gain high. The fused code is the held code of the condition's "
        "own bench run, "
        "found at 27 C and 1.2 V in high gain, since the fuses hold one code for both modes. "
        "The cost is the macro's IIP3 at the fused code below the best over the codes swept in low gain.", "",
        f"Each low-gain sweep takes {' or '.join(sorted({swept_words(steps[condition], 'fused') for condition in conditions}))}.",
        "",
    ]
    lines += [" ".join(low_gain_statement(condition, benches[condition][0]["code"], output[condition])
                       for condition in conditions), ""]
    lines += table(["corner", "temperature", "supply", "fused code", "front end best (code)", "front end at fused code",
                    "macro best (code)", "macro at fused code", "cost at fused code"],
                   low_gain_rows(conditions, benches, output, front))
    lines += ["", "IIP3 in dBm. Marks: the fused code (fused) and the best code of each column (best).", ""]
    lines += code_table(conditions, benches, output, front, low_gain=True) + [""]
    return lines


def relative(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def swept_words(step, kept="held"):
    if step == 1:
        return "every code"
    return f"one code in {step}, code 31 and the {kept} code, then every code within {NEIGHBOURS} of the peak at rf_out"


def record(own, at_trim_supply, steps, benches, output, front, samples, schematic, low_gain=None):
    """The record; LOW_GAIN is (steps, output, front) of the low-gain sweeps, keyed by condition."""
    netlist = "lna_core's schematic" if schematic else "the drawn and extracted lna_core"
    lines = [
        "# IIP3 against trim code",
        "",
        "Generated by `make iip3-sweep` (benches/iip3_sweep.py). Do not edit by hand.",
        "",
        f"Two-tone transients on {netlist} with the other blocks as schematics, two tones of -30 dBm available "
        "power at 5.45 and 5.55 GHz. The front end's IIP3 is referred from v(d) in the same run as the macro's at rf_out, "
        "and both are referred to available power at the port.",
        "",
        "The held code comes from the five-step search of the iip3 bench "
        "(`signoff sim signoff/scila.toml iip3 --corner C --samples 0 --at temp=T --at vdd=V`), which trims at 1.2 V "
        "and 27 C on the corner's devices and holds the code at the condition's own supply and temperature. "
        "The loss is the macro's IIP3 at the held code below the best over the codes swept at that condition. "
        "The loss at 1.2 V is taken the same way from the sweep at the same corner and temperature with the supply "
        "at 1.2 V, and the supply's share is the loss less the loss at 1.2 V.",
        "",
    ]
    own_steps = sorted({steps[condition] for condition in own})
    trim_steps = sorted({steps[condition] for condition in at_trim_supply})
    lines.append(f"At each corner's own supply the sweep takes {' or '.join(swept_words(step) for step in own_steps)}.")
    if trim_steps:
        lines.append(f"The sweeps at 1.2 V of ss and ff take {' or '.join(swept_words(step) for step in trim_steps)}, "
                     "so their blank cells were not simulated.")
    lines.append("")

    lines += ["## Summary", ""]
    lines += table(["corner", "temperature", "supply", "held code", "front end best (code)", "macro best (code)",
                    "macro at held code", "loss at held code", "loss at 1.2 V", "supply's share"],
                   summary_rows(own, benches, output, front))
    lines += ["", "## Front end and macro at every code", "",
              "IIP3 in dBm. Marks: the code held from 27 C (held) and the best code of each column (best).", ""]
    # each temperature's sweep at 1.2 V stands beside the one at the corner's own supply
    for corner in dict.fromkeys(condition.corner for condition in own):
        chosen = sorted((condition for condition in own + at_trim_supply if condition.corner == corner),
                        key=lambda condition: [other.temp for other in own].index(condition.temp))
        lines += [f"### {corner}", ""] + code_table(chosen, benches, output, front) + [""]

    if low_gain and low_gain[0]:
        low_steps, low_output, low_front = low_gain
        lines += low_gain_section(list(low_steps), low_steps, benches, low_output, low_front)

    if samples:
        codes = [found["code"] for found, _ in samples.values()]
        figures_at_code = [found["iip3_dbm"] for found, _ in samples.values()]
        lines += [
            "## Mismatch samples at tt and 27 C", "",
            f"Each of the {len(samples)} mismatch samples is trimmed on its own by the iip3 bench "
            f"(`signoff sim signoff/scila.toml iip3 --corner tt --samples {len(samples)} --at temp=27`). "
            f"The trimmed code runs from {min(codes)} to {max(codes)} and the macro's IIP3 at it "
            f"from {decibels(min(figures_at_code))} to {decibels(max(figures_at_code))} dBm.", "",
        ]
        rows = [[str(sample), str(found["code"]), f"{decibels(found['iip3_dbm'])} dBm",
                 f"{decibels(found['iip3_d_dbm'])} dBm"]
                for sample, (found, _) in samples.items()]
        lines += table(["sample", "trimmed code", "macro at trimmed code", "front end at trimmed code"], rows)
        lines.append("")

    lines += ["## Runs", "", "The two-tone runs of each condition include the header and netlist of its bench run.", ""]
    low_conditions = set(low_gain[0]) if low_gain else set()
    for condition in own + at_trim_supply:
        run = benches[condition][1]
        tones = f"{relative(run.parents[3])}/codeN"
        if condition in low_conditions:
            tones += f" and, in low gain, {relative(run.parents[3])}/low_gain_codeN"
        lines.append(f"- {label(condition)}: bench in {relative(run)}, two tones in {tones}")
    if samples:
        folders = sorted({relative(folder.parent) for _, folder in samples.values()})
        lines.append(f"- mismatch samples: {', '.join(folders)}/tt_temp_27.0_sample_N")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=int, default=1, help="code step at the corners' own supplies")
    parser.add_argument("--coarse-step", type=int, default=COARSE_STEP, help="code step at 1.2 V for ss and ff")
    parser.add_argument("--low-gain-step", type=int, default=COARSE_STEP, help="code step of the low-gain sweeps")
    parser.add_argument("--only", action="append", default=[], metavar="CORNER:TEMP",
                        help="these corners and temperatures alone, at both supplies (repeatable)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples at tt and 27 C, 0 for none")
    parser.add_argument("--schematic", action="store_true", help="lna_core's schematic in place of its extraction")
    parser.add_argument("--folder", type=Path, default=SWEEP, help="run folders")
    parser.add_argument("--record", type=Path, default=RESULT, help="record to write")
    arguments = parser.parse_args(argv)
    os.chdir(ROOT)

    own, at_trim_supply = all_conditions()
    if arguments.only:
        chosen = {tuple(item.split(":")) for item in arguments.only}
        own = [condition for condition in own if (condition.corner, str(condition.temp)) in chosen]
        at_trim_supply = [condition for condition in at_trim_supply if (condition.corner, str(condition.temp)) in chosen]
        if not own:
            print(f"iip3-sweep: no condition matches {', '.join(arguments.only)}", file=sys.stderr)
            return 1
    steps = {condition: arguments.step for condition in own}
    steps.update({condition: arguments.coarse_step for condition in at_trim_supply})
    low_gain_steps = {condition: arguments.low_gain_step for condition in LOW_GAIN if condition in own}
    folder = arguments.folder.resolve()

    # SWEEP
    try:
        benches, output, front, low_output, low_front = sweep_all(steps, folder, arguments.schematic, WORKERS,
                                                                  low_gain_steps)
        check_against_bench(benches, output, low_output)
        samples = mismatch(folder, arguments.samples, arguments.schematic, WORKERS) if arguments.samples else {}
    except (SweepError, iip3.BenchError) as error:
        print(f"iip3-sweep: {error}", file=sys.stderr)
        return 1

    # RECORD
    text = record(own, at_trim_supply, steps, benches, output, front, samples, arguments.schematic,
                  (low_gain_steps, low_output, low_front))
    arguments.record.parent.mkdir(parents=True, exist_ok=True)
    arguments.record.write_text(text)
    for row in summary_rows(own, benches, output, front):
        print(" ".join(row[:3]) + f": held code {row[3]}, macro best {row[5]}, loss {row[7]}, "
              f"at 1.2 V {row[8] or 'not swept'}")
    for row in low_gain_rows(list(low_gain_steps), benches, low_output, low_front):
        print(" ".join(row[:3]) + f" low gain: fused code {row[3]}, macro best {row[6]}, cost {row[8]}")
    print(f"written to {relative(arguments.record)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
