#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# LAYERS
# GDS numbers from the kit's layer map (sg13g2.map for the metals, sg13g2.lyp for the rest)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# RULES
LATCHUP_DISTANCE = 20.0  # um from any N+ point outside an N-well to a substrate tie (LU.b)
DISC_POINTS = 256  # the disc is inscribed, so a point up to 0.002 um inside the limit may still be flagged

# name, layer, line wider than (um), run longer than (um), least space (um)
WIDE_SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_SPACING += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                     (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no GDS at {path}; build it first (make layout)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        text = str(error).split("\n")[0]
        raise LayoutError(f"cannot read {path} as a layout ({text})") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path} has no cell {cell_name}")
        cell = layout.cell(cell_name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            names = ", ".join(layout.cell(index).name for index in tops) or "none"
            raise LayoutError(f"{path} must have exactly one top cell, or name one with --cell (top cells: {names})")
        cell = layout.cell(tops[0])
    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} in {path} has no shapes")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def microns(layout, value):
    return int(round(value / layout.dbu))


def where(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


# LU.b
def substrate_ties(layout, cell):
    activ, psd, nwell = (flat(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - flat(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    return nplus, ties


def latchup(layout, cell, distance=LATCHUP_DISTANCE):
    """Parts of N+ outside an N-well that lie further than the distance from every substrate tie."""
    nplus, ties = substrate_ties(layout, cell)
    radius = microns(layout, distance)
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISC_POINTS))) for k in range(DISC_POINTS)])
    reach = db.Region()
    for polygon in ties.each():
        reach += db.Region(polygon.minkowski_sum(disc, False))
    reach.merge()
    far = nplus - reach
    findings = []
    for polygon in far.each():
        box = polygon.bbox()
        findings.append(f"LU.b: N+ at {where(layout, box)}, {box.width() * layout.dbu:.2f} x {box.height() * layout.dbu:.2f} um, "
                        f"lies more than {distance:g} um from every substrate tie")
    return findings, nplus.count(), ties.count()


# SPACE BESIDE WIDE METAL
def wide_spacing(layout, cell, rules=WIDE_SPACING):
    findings = []
    for name, layer, width, run, space in rules:
        metal = flat(layout, cell, METALS[layer])
        if metal.is_empty():
            continue
        half = microns(layout, width) // 2
        wide = metal.sized(-half).sized(half)  # parts wider than the width, since a line of exactly that width vanishes
        if wide.is_empty():
            continue
        # Shielding stays off: with it, the wide part's own edge hides the gap from itself.
        pairs = wide.separation_check(metal, microns(layout, space), False, db.Metrics.Euclidian, None,
                                      microns(layout, run) + 1, None, False)
        for pair in pairs.each():
            findings.append(f"{name}: {layer} at {where(layout, pair.bbox())} is {pair.distance() * layout.dbu:.3f} um "
                            f"beside a line wider than {width:g} um over a run above {run:g} um (least {space:g} um)")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the space beside wide metal, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check, when the file has more than one top cell")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    findings, nplus, ties = latchup(layout, cell)
    print(f"LU.b: {nplus} N+ areas outside N-wells, {ties} substrate ties, {len(findings)} violations")
    spacing = wide_spacing(layout, cell)
    print(f"wide-metal spacing: {len(spacing)} violations")
    for finding in findings + spacing:
        print(finding)
    if findings or spacing:
        print(f"FAIL {arguments.gds}: {len(findings) + len(spacing)} violations")
        return 1
    print(f"PASS {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
