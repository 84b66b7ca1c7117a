import pytest

from doc.characteristics import BEGIN, END, LOW_GAIN_LABELS, TableError, main, read_values, table

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = -40
cap = "wcs"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 12
unit = "dB"
at = {temp = [-40, 85]}

[[spec]]
name = "iip3_mismatch"
figure = "iip3.iip3_dbm"
min = -8
unit = "dBm"
samples = 3

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"

[[spec]]
name = "logic_reset"
figure = "logic.unknown_outputs"
max = 0
corners = ["tt"]

[[spec]]
name = "nf_stretch"
figure = "ac.nf_db"
max = 3.5
stretch = true
corners = ["tt"]
"""

HEADER = "row,where,value,unit,netlist\n"
MEASURED = HEADER + """gain,tt temp=-40,15.04768,dB,schematic
gain,tt temp=85,14.5394,dB,schematic
gain,ss temp=-40,13.1,dB,schematic
gain,ss temp=85,12.6699,dB,schematic
iip3_mismatch,tt sample 1,0.556,dBm,schematic
iip3_mismatch,tt sample 2,-0.236,dBm,schematic
iip3_mismatch,tt sample 3,0.2,dBm,schematic
nf_stretch,tt,3.3181,dB,schematic
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    (tmp_path / "values.csv").write_text(MEASURED)
    (tmp_path / "datasheet.md").write_text(f"# Title\n\nabove\n\n{BEGIN}\nold table\n{END}\n\nbelow\n")
    return tmp_path


def rows_of(lines):
    return {line.split(" | ")[0].strip("| "): line for line in lines if line.startswith("| ")}


def run_table(project, values="values.csv"):
    return table(project / values, None, project / "config.toml", None)


def test_measured_rows_land_in_their_columns(project):
    lines = run_table(project)
    head = next(line for line in lines if line.startswith("| parameter"))
    assert head.split(" | ")[3:7] == ["tt -40 C", "tt 27 C", "tt 85 C", "ss -40 C"]
    gain = rows_of(lines)["Gain, RF port to mixer load, 5.5 GHz"]
    assert "| 15.05 |  | 14.54 | 13.10 | 12.67 |" in gain
    mismatch = rows_of(lines)["IIP3 at the trimmed code, mismatch samples"]
    assert "-0.236 to 0.556 (3 samples)" in mismatch
    stretch = rows_of(lines)["nf_stretch"]
    assert "| <= 3.5 (stretch) |" in stretch and "|  | 3.32 |" in stretch


def test_rows_without_values_are_not_yet_measured(project):
    rows = rows_of(run_table(project))
    for label in ("Model gain, distance from the extracted core", "Sequencer outputs unknown after reset"):
        cells = rows[label].strip("| ").split(" | ")
        assert cells[-1] == "not yet measured"
        assert all(cell == "" for cell in cells[3:-1])


def test_model_and_logic_rows_are_taken_in_once_measured(project):
    (project / "later.csv").write_text(MEASURED + "model_gain,tt,0.31,dB,schematic\n"
                                                  "logic_reset,tt,0,,schematic\n")
    rows = rows_of(run_table(project, "later.csv"))
    model = rows["Model gain, distance from the extracted core"]
    assert "| 0.310 |" in model and model.rstrip().endswith("| model |")
    assert rows["Sequencer outputs unknown after reset"].rstrip().endswith("| RTL in Icarus |")


def test_extracted_core_is_read_from_the_run_folders(project):
    folder = project / "ac" / "tt_temp_-40"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench ac\n* lna_core, extracted by Magic\n")
    gain = rows_of(run_table(project))["Gain, RF port to mixer load, 5.5 GHz"]
    assert gain.rstrip().endswith("| extracted core |")
    (folder / "cells.spice").write_text("* The cells of bench ac\n")
    gain = rows_of(run_table(project))["Gain, RF port to mixer load, 5.5 GHz"]
    assert gain.rstrip().endswith("| schematic |")


@pytest.mark.parametrize("text, message", [
    ("row,where,value\n", "header"),
    (HEADER + "gain,tt temp=-40,15.0,dB\n", "4 fields"),
    (HEADER + "gain,tt temp=-40,fifteen,dB,schematic\n", "not a number"),
    (HEADER + "gain,zz temp=-40,15.0,dB,schematic\n", "unknown place"),
    (HEADER + "gain,tt temp=-40,15.0,dB,schematic\ngain,tt temp=-40,15.0,dB,schematic\n", "twice"),
])
def test_garbled_values_fail(project, text, message):
    (project / "bad.csv").write_text(text)
    with pytest.raises(TableError, match=message):
        read_values(project / "bad.csv", [{"name": "tt", "temp": 27}])


def test_row_unknown_to_the_configuration_fails(project):
    (project / "extra.csv").write_text(MEASURED + "gain_typo,tt,1,dB,schematic\n")
    with pytest.raises(TableError, match="gain_typo"):
        run_table(project, "extra.csv")


def test_only_the_marked_section_is_rewritten(project):
    arguments = [str(project / "values.csv"), "--configuration", str(project / "config.toml"),
                 "--datasheet", str(project / "datasheet.md")]
    assert main(arguments) == 0
    text = (project / "datasheet.md").read_text()
    assert text.startswith("# Title\n\nabove\n\n" + BEGIN)
    assert text.endswith(END + "\n\nbelow\n")
    assert "old table" not in text and "15.05" in text
    assert main(arguments) == 0
    assert (project / "datasheet.md").read_text() == text


def test_datasheet_without_markers_fails(project, capsys):
    (project / "datasheet.md").write_text("# Title\n")
    assert main([str(project / "values.csv"), "--configuration", str(project / "config.toml"),
                 "--datasheet", str(project / "datasheet.md")]) == 1
    assert "marked once" in capsys.readouterr().err


def test_missing_values_fail(project, capsys):
    assert main([str(project / "none.csv"), "--configuration", str(project / "config.toml"),
                 "--datasheet", str(project / "datasheet.md")]) == 1
    assert "no such file" in capsys.readouterr().err


# LOW-GAIN MODE
LOW_GAIN_LIMITS = """
[[spec]]
name = "low_gain_step"
figure = "ac.low_gain_step_db"
min = 5
max = 7
unit = "dB"
at = {temp = [-40, 85]}

[[spec]]
name = "low_gain_iip3"
figure = "iip3.low_gain_iip3_dbm"
min = 0
unit = "dBm"
at = {temp = [-40, 85]}

[[spec]]
name = "mode_settle"
figure = "top.mode_settle_db"
max = 1
unit = "dB"
corners = ["ss"]
at = {temp = [0]}
"""

LOW_GAIN_MEASURED = MEASURED + """low_gain_step,tt temp=-40,5.912,dB,schematic
low_gain_step,tt temp=85,6.3,dB,schematic
low_gain_step,ss temp=-40,5.1,dB,schematic
low_gain_iip3,ss temp=85,4.126,dBm,schematic
mode_settle,ss temp=0,0.05,dB,schematic
"""


def tables_of(lines):
    """The lines of each table in the section, in order."""
    found, current = [], None
    for line in lines:
        if line.startswith("|"):
            if current is None:
                current = []
                found.append(current)
            current.append(line)
        else:
            current = None
    return found


@pytest.fixture
def low_gain_project(project):
    (project / "limits.toml").write_text(LIMITS + LOW_GAIN_LIMITS)
    (project / "values.csv").write_text(LOW_GAIN_MEASURED)
    return project


def test_low_gain_rows_stand_in_a_table_of_their_own(low_gain_project):
    lines = run_table(low_gain_project)
    high, low = tables_of(lines)
    assert not any("low gain" in line or "mode change" in line for line in high)
    assert high[0].split(" | ")[3:7] == ["tt -40 C", "tt 27 C", "tt 85 C", "ss -40 C"]
    rows = rows_of(low)
    step = rows[LOW_GAIN_LABELS["low_gain_step"]]
    assert "| dB | 5 to 7 |" in step
    iip3 = rows[LOW_GAIN_LABELS["low_gain_iip3"]]
    assert "| dBm | >= 0 |" in iip3 and "| 4.13 |" in iip3
    settle = rows[LOW_GAIN_LABELS["mode_settle"]]
    assert "| 0.05 |" in settle


def test_low_gain_columns_are_sorted_by_corner_and_temperature(low_gain_project):
    _, low = tables_of(run_table(low_gain_project))
    assert low[0].split(" | ")[3:-1] == ["tt -40 C", "tt 85 C", "ss -40 C", "ss 0 C", "ss 85 C"]
    step = rows_of(low)[LOW_GAIN_LABELS["low_gain_step"]].split(" | ")
    assert step[3:8] == ["5.91", "6.30", "5.10", "", ""]


def test_low_gain_rows_without_values_are_not_yet_measured(low_gain_project):
    (low_gain_project / "values.csv").write_text(MEASURED)
    lines = run_table(low_gain_project)
    _, low = tables_of(lines)
    assert all(line.rstrip().endswith("| not yet measured |") for line in low[2:])
    assert "5 rows have no figure in that run and are marked not yet measured." in lines


def test_without_low_gain_rows_there_is_one_table(project):
    lines = run_table(project)
    assert len(tables_of(lines)) == 1
    assert not any("low-gain mode" in line for line in lines)
