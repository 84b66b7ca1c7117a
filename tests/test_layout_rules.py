import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def draw(path, boxes):
    """Writes a one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def check(path):
    return subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True, timeout=60)


def tie(x, y, size=1.0):
    return [("Activ", x, y, x + size, y + size), ("pSD", x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)]


# LATCH-UP (LU.b)
def test_nplus_just_inside_the_distance_passes(tmp_path):
    result = check(draw(tmp_path / "near.gds", tie(0, 0) + [("Activ", 5, 0, 20.9, 1)]))
    assert result.returncode == 0, result.stdout
    assert "LU.b: 1 N+ areas outside N-wells, 1 substrate ties, 0 violations" in result.stdout


def test_nplus_just_beyond_the_distance_fails(tmp_path):
    result = check(draw(tmp_path / "far.gds", tie(0, 0) + [("Activ", 5, 0, 21.1, 1)]))
    assert result.returncode == 1
    assert "LU.b: N+ at" in result.stdout


def test_distance_is_measured_on_the_diagonal(tmp_path):
    # 15 um off in x and in y: within 20 um on each axis, 21.2 um away in fact
    result = check(draw(tmp_path / "diagonal.gds", tie(0, 0) + [("Activ", 16, 16, 16.5, 16.5)]))
    assert result.returncode == 1
    assert "LU.b" in result.stdout


def test_nplus_inside_an_nwell_needs_no_tie(tmp_path):
    boxes = tie(0, 0) + [("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2)]
    assert check(draw(tmp_path / "well.gds", boxes)).returncode == 0


def test_a_tie_inside_an_nwell_does_not_count(tmp_path):
    boxes = tie(0, 0) + [("NWell", -1, -1, 2, 2), ("Activ", 5, 0, 6, 1)]
    result = check(draw(tmp_path / "tie_in_well.gds", boxes))
    assert result.returncode == 1
    assert "0 substrate ties" in result.stdout


def test_only_the_far_part_of_a_long_area_is_flagged(tmp_path):
    result = check(draw(tmp_path / "long.gds", tie(0, 0) + [("Activ", 2, 0, 30, 1)]))
    assert result.returncode == 1
    flagged = [line for line in result.stdout.splitlines() if line.startswith("LU.b: N+ at")]
    assert len(flagged) == 1
    assert "(25.5" in flagged[0]


# SPACE BESIDE WIDE METAL
def pair(layer, wide, space, run, wide_first, narrow=0.2, vertical=False):
    """A wide line and a narrow one with a gap between them, the wide one below (left of) the gap or above it."""
    lower, upper = (wide, narrow) if wide_first else (narrow, wide)
    boxes = [(layer, 0, 0, run, lower), (layer, 0, lower + space, run, lower + space + upper)]
    if vertical:
        boxes = [(name, y1, x1, y2, x2) for name, x1, y1, x2, y2 in boxes]
    return boxes


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("vertical", [False, True])
@pytest.mark.parametrize("layer, wide, run, space, rule", [
    ("Metal1", 0.5, 5.0, 0.22, "M1.e"),
    ("Metal3", 0.5, 5.0, 0.24, "M3.e"),
    ("Metal2", 12.0, 12.0, 0.6, "M2.f"),
    ("TopMetal2", 6.0, 60.0, 5.0, "TM2.bR"),
])
def test_gap_below_the_rule_fails_and_at_it_passes(tmp_path, layer, wide, run, space, rule, wide_first, vertical):
    narrow = 2.0 if layer == "TopMetal2" else 0.2
    tight = check(draw(tmp_path / "tight.gds", pair(layer, wide, space - 0.01, run, wide_first, narrow, vertical)))
    assert tight.returncode == 1
    assert f"{rule}: {layer}" in tight.stdout
    clear = check(draw(tmp_path / "clear.gds", pair(layer, wide, space, run, wide_first, narrow, vertical)))
    assert clear.returncode == 0, clear.stdout


@pytest.mark.parametrize("wide_first", [True, False])
def test_line_of_exactly_the_width_is_not_wide(tmp_path, wide_first):
    assert check(draw(tmp_path / "edge.gds", pair("Metal1", 0.30, 0.2, 5.0, wide_first))).returncode == 0
    result = check(draw(tmp_path / "over.gds", pair("Metal1", 0.31, 0.2, 5.0, wide_first)))
    assert result.returncode == 1
    assert "M1.e" in result.stdout


def test_short_run_is_exempt(tmp_path):
    assert check(draw(tmp_path / "short.gds", pair("Metal5", 0.5, 0.22, 0.9, True))).returncode == 0
    assert check(draw(tmp_path / "long.gds", pair("Metal5", 0.5, 0.22, 1.1, True))).returncode == 1


def test_wide_metal_rule_ten_needs_both_width_and_run(tmp_path):
    assert check(draw(tmp_path / "narrow.gds", pair("Metal2", 9.0, 0.5, 12.0, False))).returncode == 0
    assert check(draw(tmp_path / "short.gds", pair("Metal2", 12.0, 0.5, 9.0, True))).returncode == 0


def test_topmetal2_short_run_passes(tmp_path):
    assert check(draw(tmp_path / "short.gds", pair("TopMetal2", 6.0, 3.0, 40.0, True, narrow=2.0))).returncode == 0


def test_notch_in_one_wide_shape_fails(tmp_path):
    boxes = [("Metal1", 0, 0, 5, 0.5), ("Metal1", 0, 0.7, 5, 1.2), ("Metal1", 4.5, 0, 5, 1.2)]
    result = check(draw(tmp_path / "notch.gds", boxes))
    assert result.returncode == 1
    assert "M1.e" in result.stdout


# FILES
def test_missing_gds_fails_clearly(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert f"error: no GDS at {tmp_path / 'absent.gds'}" in result.stderr


def test_garbled_gds_fails_clearly(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    result = check(path)
    assert result.returncode == 2
    assert f"error: cannot read {path} as a layout" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    result = check(tmp_path / "two.gds")
    assert result.returncode == 2
    assert "exactly one top cell" in result.stderr


def test_empty_cell_fails_clearly(tmp_path):
    layout = db.Layout()
    layout.create_cell("blank")
    layout.write(str(tmp_path / "blank.gds"))
    result = check(tmp_path / "blank.gds")
    assert result.returncode == 2
    assert "cell blank in" in result.stderr and "has no shapes" in result.stderr
