import math

import numpy as np
import pytest

from doc.plots import (PlotError, envelope, gain_step, main, parse_iip3_sweep, read_modes, read_sweep,
                       run_words)
from measure.common import MeasureError

RECORD = "tests/cases/iip3_sweep_small.md"
HEADER = "| code | tt 27 C 1.2 V, d | tt 27 C 1.2 V, rf_out |\n|---:|---:|---:|\n"
LOW_HEADER = "| code | tt 27 C 1.2 V, low gain, d | tt 27 C 1.2 V, low gain, rf_out |\n|---:|---:|---:|\n"
TT = ("tt", 27, 1.2, "high")
TT_LOW = ("tt", 27, 1.2, "low")


def small_table(rows, held=5, header=HEADER, mark="held"):
    lines = []
    for code in rows:
        front = f"{1.0 + code / 10:.2f}" + (" (best)" if code == 31 else "")
        marks = [name for name, at in ((mark, held), ("best", 0)) if at == code]
        output = f"{2.0 - code / 10:.2f}" + (f" ({', '.join(marks)})" if marks else "")
        lines.append(f"| {code} | {front} | {output} |")
    return "# IIP3 against trim code\n\n" + header + "\n".join(lines) + "\n"


def low_gain_table(rows, fused=7):
    return small_table(rows, fused, LOW_HEADER, "fused").replace("# IIP3 against trim code\n", "## Low gain\n")


# IIP3 RECORD
def test_case_record_parses():
    sweeps = parse_iip3_sweep(open(RECORD).read())
    assert list(sweeps) == [TT, ("ss", -40, 1.08, "high"), ("ss", -40, 1.2, "high")]
    assert [sweeps[key]["held"] for key in sweeps] == [13, 13, 13]
    assert [sweeps[key]["best"] for key in sweeps] == [18, 21, 19]
    assert [sweeps[key]["best_d"] for key in sweeps] == [14, 16, 16]
    assert sweeps[TT]["d"][2] == pytest.approx(0.22)
    assert sweeps[("ss", -40, 1.08, "high")]["rf_out"][13] == pytest.approx(4.83)
    assert all(len(sweep["d"]) == len(sweep["rf_out"]) == 32 for sweep in sweeps.values())


def test_codes_not_swept_are_blank():
    coarse = parse_iip3_sweep(open(RECORD).read())[("ss", -40, 1.2, "high")]
    swept = [code for code, value in enumerate(coarse["rf_out"]) if value is not None]
    assert swept == [0, 4, 8, 12, 13, 16, 17, 18, 19, 20, 21, 22, 24, 28, 31]
    assert [code for code, value in enumerate(coarse["d"]) if value is not None] == swept
    assert coarse["rf_out"][19] == pytest.approx(5.10)


def test_columns_keep_their_own_values():
    sweeps = parse_iip3_sweep(small_table(range(32), held=9))
    sweep = sweeps[TT]
    assert (sweep["held"], sweep["best"], sweep["best_d"]) == (9, 0, 31)
    assert sweep["d"][9] == pytest.approx(1.9)
    assert sweep["rf_out"][9] == pytest.approx(1.1)


def test_held_and_best_on_one_code():
    sweep = parse_iip3_sweep(small_table(range(32), held=0))[TT]
    assert sweep["held"] == sweep["best"] == 0


@pytest.mark.parametrize("text, message", [
    (small_table(range(31)), "31 codes"),
    (small_table([0, 2, 1] + list(range(3, 32))), "code 2 where 1"),
    (small_table(range(32)).replace("| 7 | 1.70 |", "| 7 | 1.7O |"), "not an IIP3"),
    (small_table(range(32)).replace("| 7 | 1.70 | 1.30 |", "| 7 | 1.70 |"), "2 cells, 3 expected"),
    (small_table(range(32)).replace("| 7 | 1.70 | 1.30 |", "| 7 | 1.70 | 1.30 (held) |"), "2 held codes"),
    (small_table(range(32), held=40), "0 held codes"),
    (small_table(range(32)).replace("| 7 | 1.70 | 1.30 |", "| 7 | 1.70 | 1.30 (trimmed) |"), "not an IIP3"),
    (small_table(range(32)).replace("| 7 | 1.70 |", "| 7 | 1.70 (held) |"), "held code at d"),
    (small_table(range(32)).replace("| 7 | 1.70 | 1.30 |", "| 7 | 1.70 | 1.30 (best) |"), "2 best codes"),
    (small_table(range(32)).replace("| 0 | 1.00 | 2.00 (best) |", "| 0 | 1.00 | 2.00 |")
                           .replace("| 7 | 1.70 | 1.30 |", "| 7 | 1.70 | 1.30 (best) |"), "another code is higher"),
    (small_table(range(32)).replace("| 5 | 1.50 | 1.50 (held) |", "| 5 | 1.50 |  |"), "0 held codes"),
    (small_table(range(32)).replace("tt 27 C 1.2 V, rf_out", "tt 27 C 1.2 V, out"), "is not"),
    (small_table(range(32)).replace("tt 27 C 1.2 V, rf_out", "tt 27 C, rf_out"), "is not"),
    (small_table(range(32)).replace("|---:|---:|---:|\n", ""), "no rule line"),
    (small_table(range(32)) + "\n" + small_table(range(32)), "is repeated"),
    ("no table here\n", "no table headed 'code'"),
])
def test_garbled_record_fails(text, message):
    with pytest.raises(PlotError, match=message):
        parse_iip3_sweep(text)


# LOW GAIN IN THE IIP3 RECORD
def test_low_gain_table_stands_beside_high_gain():
    sweeps = parse_iip3_sweep(small_table(range(32), held=9) + "\n" + low_gain_table(range(32), fused=12))
    assert list(sweeps) == [TT, TT_LOW]
    high, low = sweeps[TT], sweeps[TT_LOW]
    assert (high["held"], low["fused"]) == (9, 12)
    assert "fused" not in high and "held" not in low
    assert low["rf_out"][12] == pytest.approx(0.8) and low["d"][12] == pytest.approx(2.2)


def test_low_gain_best_is_read_in_either_order():
    rising = low_gain_table(range(32)).replace("2.00 (best)", "2.00").replace("| 31 | 4.10 (best) | -1.10 |",
                                                                                 "| 31 | 4.10 (best) | 9.00 (best) |")
    assert parse_iip3_sweep(rising)[TT_LOW]["best"] == 31
    assert parse_iip3_sweep(low_gain_table(range(32)))[TT_LOW]["best"] == 0


@pytest.mark.parametrize("text, message", [
    (low_gain_table(range(32)).replace("| 7 | 1.70 | 1.30 (fused) |", "| 7 | 1.70 | 1.30 (held) |"),
     "marks a held code, where the code from 27 C is marked fused"),
    (small_table(range(32)).replace("| 5 | 1.50 | 1.50 (held) |", "| 5 | 1.50 | 1.50 (fused) |"),
     "marks a fused code, where the code from 27 C is marked held"),
    (low_gain_table(range(32)).replace("| 7 | 1.70 |", "| 7 | 1.70 (fused) |"), "marks a fused code at d"),
    (low_gain_table(range(32), fused=40), "low gain marks 0 fused codes"),
    (low_gain_table(range(32)).replace("1.2 V, low gain, rf_out", "1.2 V, low, rf_out"), "is not"),
    (low_gain_table(range(32)) + "\n" + low_gain_table(range(32)), "1.2 V, low gain, d is repeated"),
    (low_gain_table(range(30)), "30 codes"),
])
def test_garbled_low_gain_table_fails(text, message):
    with pytest.raises(PlotError, match=message):
        parse_iip3_sweep(text)


def test_record_with_low_gain_is_drawn(tmp_path):
    path = tmp_path / "iip3_sweep.md"
    path.write_text(open(RECORD).read() + "\n" + low_gain_table(range(32)))
    assert main(["iip3", str(path), str(tmp_path / "out.png")]) == 0
    assert (tmp_path / "out.png").stat().st_size > 0


def test_garbled_record_stops_the_plot(tmp_path, capsys):
    path = tmp_path / "iip3_sweep.md"
    path.write_text(small_table(range(30)))
    assert main(["iip3", str(path), str(tmp_path / "out.png")]) == 1
    assert "30 codes" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_case_record_is_drawn(tmp_path):
    assert main(["iip3", RECORD, str(tmp_path / "out.png")]) == 0
    assert (tmp_path / "out.png").stat().st_size > 0


# FREQUENCY SWEEP
def write_sweep(folder, code, freqs, gain, s11, total, source):
    with open(folder / f"sweep_ac_code{code}.txt", "w") as handle:
        for row in zip(freqs, gain, s11):
            handle.write(f"{row[0]:e} {row[1]:e} {row[0]:e} {row[2]:e}\n")
    with open(folder / f"sweep_noise_code{code}.txt", "w") as handle:
        for row in zip(freqs, total, source):
            handle.write(f"{row[0]:e} {row[1]:e} {row[0]:e} {row[2]:e}\n")


def test_sweep_noise_figure_is_total_over_source(tmp_path):
    freqs = np.array([5e9, 5.5e9, 6e9])
    write_sweep(tmp_path, 0, freqs, [10, 15, 11], [-5, -16, -6], [2e-18, 4e-18, 1e-18], [1e-18, 1e-18, 1e-18])
    freq, gain, s11, nf = read_sweep(tmp_path, 0)
    assert list(freq) == list(freqs)
    assert gain[1] == 15 and s11[1] == -16
    assert nf == pytest.approx([10 * math.log10(2), 10 * math.log10(4), 0.0], abs=1e-9)


def test_sweep_on_other_frequencies_fails(tmp_path):
    write_sweep(tmp_path, 31, [5e9, 6e9], [1, 2], [-1, -2], [2e-18, 2e-18], [1e-18, 1e-18])
    noise = tmp_path / "sweep_noise_code31.txt"
    noise.write_text(noise.read_text().replace("6.000000e+09", "6.100000e+09"))
    with pytest.raises(PlotError, match="same frequencies"):
        read_sweep(tmp_path, 31)


def test_sweep_with_source_noise_above_total_fails(tmp_path):
    write_sweep(tmp_path, 0, [5e9], [1], [-1], [1e-18], [2e-18])
    with pytest.raises(MeasureError, match="exceeds"):
        read_sweep(tmp_path, 0)


def test_sweep_with_unequal_columns_fails(tmp_path):
    write_sweep(tmp_path, 0, [5e9, 6e9], [1, 2], [-1, -2], [2e-18, 2e-18], [1e-18, 1e-18])
    ac = tmp_path / "sweep_ac_code0.txt"
    ac.write_text(ac.read_text().replace("6.000000e+09 2.000000e+00 6.000000e+09", "6.000000e+09 2.000000e+00 6.100000e+09"))
    with pytest.raises(PlotError, match="one frequency axis"):
        read_sweep(tmp_path, 0)


def test_missing_sweep_fails(tmp_path, capsys):
    assert main(["sweep", str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert "found 0" in capsys.readouterr().err


# WAKE-UP
def test_envelope_keeps_the_extremes_of_each_slot():
    time = np.linspace(0, 1, 1001)
    value = np.sin(2 * np.pi * 50 * time) * (time > 0.5)
    (_, low), (_, high) = envelope(time, value, 10)
    assert np.all(high[:4] == 0) and np.all(low[:4] == 0)
    assert high[-1] == pytest.approx(1, abs=1e-3) and low[-1] == pytest.approx(-1, abs=1e-3)


# BOTH MODES
FREQS = [5e9, 5.5e9, 6e9]


def write_ac(folder, name, gain, s11, freqs=FREQS):
    with open(folder / name, "w") as handle:
        for row in zip(freqs, gain, s11):
            handle.write(f"{row[0]:e} {row[1]:e} {row[0]:e} {row[2]:e}\n")


def modes_run(root, low_code0=(9, 11, 10), low_code31=(10, 12, 11), freqs=FREQS):
    folder = root / "spec" / "sweep" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.lib models mos_tt\n")
    (folder / "cells.spice").write_text("* The cells of bench sweep\n* lna_core, extracted by Magic\n")
    write_ac(folder, "sweep_ac_code0.txt", [15, 17, 16], [-10, -20, -12])
    write_ac(folder, "sweep_ac_code31.txt", [16, 18, 17], [-11, -22, -13])
    write_ac(folder, "sweep_ac_low_gain_code0.txt", low_code0, [-9, -18, -11], freqs)
    write_ac(folder, "sweep_ac_low_gain_code31.txt", low_code31, [-9, -19, -12])
    return folder


def test_modes_read_both_codes_of_both_modes(tmp_path):
    curves = read_modes(modes_run(tmp_path))
    assert sorted(curves) == [("high gain", 0), ("high gain", 31), ("low gain", 0), ("low gain", 31)]
    assert list(curves[("low gain", 31)][2]) == [-9, -19, -12]


def test_gain_step_at_the_centre(tmp_path):
    curves = read_modes(modes_run(tmp_path))
    assert gain_step(curves, 0) == pytest.approx(6.0)
    assert gain_step(curves, 31) == pytest.approx(6.0)
    assert gain_step(curves, 0, 5.25e9) == pytest.approx(6.0)
    curves = read_modes(modes_run(tmp_path / "other", low_code0=(9, 18.5, 10)))
    assert gain_step(curves, 0) == pytest.approx(-1.5)


def test_gain_step_outside_the_sweep_fails(tmp_path):
    with pytest.raises(PlotError, match="outside"):
        gain_step(read_modes(modes_run(tmp_path)), 0, 7e9)


def test_modes_on_other_frequencies_fail(tmp_path):
    with pytest.raises(PlotError, match="low gain at code 0 is not on the frequencies"):
        read_modes(modes_run(tmp_path, freqs=[5e9, 5.6e9, 6e9]))


def test_modes_plot_is_drawn(tmp_path):
    modes_run(tmp_path)
    assert main(["modes", str(tmp_path), str(tmp_path / "out.png")]) == 0
    assert (tmp_path / "out.png").stat().st_size > 0


def test_modes_without_low_gain_fail(tmp_path, capsys):
    folder = modes_run(tmp_path)
    (folder / "sweep_ac_low_gain_code31.txt").unlink()
    assert main(["modes", str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert "sweep_ac_low_gain_code31.txt" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_run_words_name_the_condition_and_the_core(tmp_path):
    folder = modes_run(tmp_path)
    assert run_words(folder) == "tt, 1.2 V, 27 C, extracted core"
    (folder / "cells.spice").write_text("* The cells of bench sweep\n* lna_core\n")
    assert run_words(folder) == "tt, 1.2 V, 27 C, schematic core"


def test_run_words_without_a_title_or_cells_fail(tmp_path):
    folder = modes_run(tmp_path)
    (folder / "run.sp").write_text(".lib models mos_tt\n")
    with pytest.raises(PlotError, match="does not begin with"):
        run_words(folder)
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n")
    (folder / "cells.spice").unlink()
    with pytest.raises(OSError):
        run_words(folder)
