import math
import os

import klayout.db as db

# DEVICE SIZES
# model, W (um), L (um) and fingers of each instance in cells/lna_core.spice, with M1 and M2 per half
SIZES = {
    "M1": ("nmos", 10.0, 0.13, 8),
    "M2": ("nmos", 60.0, 0.13, 30),
    "M2C": ("nmos", 22.0, 0.13, 11),
    "MA": ("nmos", 32.0, 0.13, 16),
    "MR": ("nmos", 128.0, 0.13, 64),
    "MB": ("nmos", 0.86, 0.13, 1),
    "unit": ("pmos", 1.0, 2.0, 1),  # XPR and XPU
    "XIN": ("nmos", 0.5, 0.13, 1),
    "XIP": ("pmos", 1.0, 0.13, 1),
    "XNP": ("nmos", 0.5, 0.13, 1),
    "XPP": ("pmos", 1.0, 0.13, 1),
    "XPH": ("pmos", 1.0, 0.13, 1),
    "XLI": ("nmos", 0.5, 0.13, 1),
    "XLP": ("pmos", 1.0, 0.13, 1),
    "XSBP": ("pmos", 2.0, 1.0, 1),
    "XSBN": ("nmos", 2.0, 0.13, 1),
    "XSCP": ("pmos", 2.0, 1.0, 1),
    "XSCN": ("nmos", 2.0, 0.13, 1),
    "XSG": ("nmos", 4.0, 0.13, 2),
    "XRP": ("pmos", 1.0, 0.13, 1),
    "XRN": ("nmos", 0.5, 0.13, 1),
    "XRH": ("pmos", 1.0, 0.13, 1),
}

# DAC unit counts: reference diode, low-gain reference diode (XPRL), then bits 0 to 4
REFERENCE_UNITS = 4
LOW_GAIN_REFERENCE_UNITS = 2
BIT_UNITS = [1, 2, 4, 8, 16]

# LAYERS
# GDS numbers from the kit's layer map (sg13g2.map for metals and vias, sg13g2.lyp for the rest)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
}
TEXT_DATATYPE = 25

# GEOMETRY RULES USED BY THE DRAWING (um)
GRID = 0.005
CUT = 0.19  # Via1 to Via3 size
VIA_PAD = 0.29  # metal square around a single cut, 0.05 on every side
VIA_PITCH = 0.48  # cut pitch inside arrays (V1.b1, 0.29 space)
CONT = 0.16
TRACK = 0.29  # Metal2 track width, kept under the 0.39 um wide-metal threshold
TRACK_PITCH = 0.5
VERTICAL_PITCH = 0.6
STRIP_OFFSET = 0.15  # first source/drain strip centre from the PCell origin
FINGER_EXTRA = 0.38  # strip pitch minus gate length in the kit's MOS PCells

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}
text_index = {name: layout.layer(LAYERS[name][0], TEXT_DATATYPE) for name in ("Metal1", "Metal2", "Metal3")}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer_index[layer]).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(text_index[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]


def via(level, x, y):
    """One cut from Metal{level} to Metal{level+1}, with square pads on both."""
    rect(f"Via{level}", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    for metal in METALS[level - 1:level + 1]:
        rect(metal, x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)


def via_array(level, x1, y1, x2, y2):
    """Fills a box that both metals already cover with cuts, 0.06 um inside its edges."""
    columns = max(1, int((x2 - x1 - 0.12 - CUT) / VIA_PITCH) + 1)
    rows = max(1, int((y2 - y1 - 0.12 - CUT) / VIA_PITCH) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * VIA_PITCH / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * VIA_PITCH / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * VIA_PITCH, y0 + j * VIA_PITCH
            rect(f"Via{level}", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def bus(x1, y1, x2, y2, metals=("Metal1", "Metal2", "Metal3")):
    for metal in metals:
        rect(metal, x1, y1, x2, y2)
    for lower, upper in zip(metals, metals[1:]):
        via_array(METALS.index(lower) + 1, x1, y1, x2, y2)


# DEVICES
pcell_cache = {}


class Device:
    """A kit MOS PCell placed at (x, y), with the centres of its source/drain strips and its gate fingers."""

    def __init__(self, model, width, length, fingers, x, y):
        x, y = snap(x), snap(y)
        key = (model, width, length, fingers)
        if key not in pcell_cache:
            parameters = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}
            cell = layout.create_cell(model, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"the kit's PCell library SG13_dev has no {model}; is KLAYOUT_PATH set?")
            pcell_cache[key] = cell
        cell = pcell_cache[key]
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        pitch = length + FINGER_EXTRA
        self.x, self.y = x, y
        self.finger_width = width / fingers
        self.top = y + self.finger_width
        self.strips = [x + STRIP_OFFSET + k * pitch for k in range(fingers + 1)]
        self.gates = [(x + STRIP_OFFSET + 0.19 + k * pitch, x + STRIP_OFFSET + 0.19 + k * pitch + length) for k in range(fingers)]
        self.right = x + fingers * pitch + 0.3
        strip_metal = db.Region(cell.begin_shapes_rec(layer_index["Metal1"])).merged()
        found = sorted(round(polygon.bbox().center().x * layout.dbu + x, 3) for polygon in strip_metal.each())
        expected = [round(centre, 3) for centre in self.strips]
        if found != expected:
            raise RuntimeError(f"{model} PCell strips at {found}, not at {expected}; the kit's PCell changed")


def strip_extension(x, y1, y2, width=0.26):
    rect("Metal1", x - width / 2, y1, x + width / 2, y2)


def gate_bar_below(devices, contact_strips, bus_from, bus_to):
    """Joins every finger below the active area with a poly bar and takes it to a Metal2 gate bus.

    Contacts sit under the strips that run upwards, so the strips that run down pass between them.
    """
    y0 = devices[0].y
    left = devices[0].gates[0][0]
    right = devices[-1].gates[-1][1]
    rect("GatPoly", left, y0 - 0.50, right, y0 - 0.15)
    for x in contact_strips:
        rect("Cont", x - CONT / 2, y0 - 0.43, x + CONT / 2, y0 - 0.27)
        via(1, x, y0 - 0.35)
        rect("Metal1", x - VIA_PAD / 2, y0 - 0.545, x + VIA_PAD / 2, y0 - 0.2)  # 0.1 um2, over M1.d
    rect("Metal2", bus_from, y0 - 0.45, bus_to, y0 - 0.25)  # 0.2 um, the least width, with 0.29 um pads at the cuts


def even(items):
    return items[0::2]


def odd(items):
    return items[1::2]


# RF BLOCK
# Rows from the bottom: the s bus, M1 with MR's lower half beside it, the x bus with the sa bus beside it, M2A and
# the M2B/M2C diffusion with MA and XSG beside them, the d bus, MR's upper half. The lower strips of each device run
# down to the bus below it, the upper strips up to the bus above, so M1's drains and M2's sources meet on the x bus
# and M2's and MA's drains on d. M2C's drains stop short of the d bus and leave on Metal4.
def mirrored_alternate(strips):
    """Every other strip, counted from both ends towards the middle, so the picks mirror about the centre."""
    half = len(strips) // 2
    return strips[:half][::2] + strips[half:][::-1][::2][::-1]


def interleave(b_pairs, c_pairs):
    """Which of b_pairs + c_pairs drain slots are M2C's: spread evenly, each the last of its period."""
    slots = b_pairs + c_pairs
    return [(k + 1) * c_pairs // slots > k * c_pairs // slots for k in range(slots)]


def replica_half(device, line_end, bar_below):
    """MR's half wired in Metal2 over its own active area, with its gate bar joined to va at the right edge.

    No strip leaves the half. The va line runs on the side of the gate bar, the vss line on the other.
    """
    quarter, three_quarters = device.y + 0.25 * device.finger_width, device.y + 0.75 * device.finger_width
    vss_line, va_line = (three_quarters, quarter) if bar_below else (quarter, three_quarters)
    for x in even(device.strips):
        via(1, x, vss_line)
    for x in odd(device.strips):
        via(1, x, va_line)

    # gate bar, contacted over every inner strip
    edge, sign = (device.y, -1) if bar_below else (device.top, 1)

    def band(near, far):
        return edge + sign * near, edge + sign * far

    low, high = band(0.15, 0.55)
    rect("GatPoly", device.gates[0][0], low, device.gates[-1][1], high)
    for x in device.strips[1:-1]:
        low, high = band(0.32, 0.48)
        rect("Cont", x - CONT / 2, low, x + CONT / 2, high)
        via(1, x, edge + sign * 0.40)
        low, high = band(0.255, 0.60)
        rect("Metal1", x - VIA_PAD / 2, low, x + VIA_PAD / 2, high)
    low, high = band(0.21, 0.59)
    rect("Metal2", device.strips[0] - 0.2, low, device.right + 0.445, high)
    rect("Metal2", device.right + 0.155, va_line - sign * TRACK / 2, device.right + 0.445, high)

    rect("Metal2", device.strips[0] - 0.2, va_line - TRACK / 2, line_end, va_line + TRACK / 2)
    rect("Metal2", device.strips[0] - 0.2, vss_line - TRACK / 2, line_end, vss_line + TRACK / 2)
    return va_line, vss_line


def rf_block(x0, y0):
    _, m1_width, m1_length, m1_fingers = SIZES["M1"]
    _, m2_width, m2_length, m2_fingers = SIZES["M2"]
    _, m2c_width, m2c_length, m2c_fingers = SIZES["M2C"]
    _, ma_width, ma_length, ma_fingers = SIZES["MA"]
    _, mr_width, mr_length, mr_fingers = SIZES["MR"]
    if m1_fingers % 2 or m2_fingers % 2 or mr_fingers % 2:
        raise RuntimeError("the RF rows need an even finger count for each M1 and M2 half and for MR")
    if mr_width / mr_fingers != ma_width / ma_fingers or mr_length != ma_length:
        raise RuntimeError("MR and MA must have the same finger width and length to match")
    if m2c_width / m2c_fingers != m2_width / m2_fingers or m2c_length != m2_length:
        raise RuntimeError("M2C must have M2's finger width and length to share M2B's diffusion")

    bus_height = 1.5
    m2_pitch = m2_length + FINGER_EXTRA
    m1_pitch = m1_length + FINGER_EXTRA

    # M1 halves as A B B A, each piece sharing its outer source strips with the next.
    # The centre source sits under the x strip that M2A and M2B share, to keep the x bus's sideways run short.
    row_b = y0 + bus_height + 1.2
    pieces = 4 if m1_fingers % 4 == 0 else 2
    piece_fingers = 2 * m1_fingers // pieces
    piece_width = m1_width * piece_fingers / m1_fingers
    m1_x = snap(x0 + m2_fingers * m2_pitch - m1_fingers * m1_pitch)
    m1 = [Device("nmos", piece_width, m1_length, piece_fingers, m1_x + i * piece_fingers * m1_pitch, row_b)
          for i in range(pieces)]
    m1_strips = m1[0].strips[:-1] + [strip for piece in m1[1:] for strip in piece.strips[:-1]] + m1[-1].strips[-1:]
    x_bus = m1[0].top + 1.1
    row_a = x_bus + bus_height + 1.2

    # M2A, AND M2B WITH M2C IN ONE DIFFUSION
    # M2A and the M2B/M2C diffusion share one x strip in the middle. In the diffusion every drain strip serves two
    # fingers of one device, and M2C's drain strips (vdd) are spread evenly among M2B's (d), so each M2C finger
    # shares its x strip with an M2B finger. An odd M2C finger count leaves its last finger at the right end.
    m2a = Device("nmos", m2_width, m2_length, m2_fingers, x0, row_a)
    bc_fingers = m2_fingers + m2c_fingers
    bc = Device("nmos", m2_width + m2c_width, m2_length, bc_fingers, x0 + m2_fingers * m2_pitch, row_a)
    c_slot = interleave(m2_fingers // 2, m2c_fingers // 2) + [True] * (m2c_fingers % 2)
    d_strips = [x for x, c in zip(odd(bc.strips), c_slot) if not c]
    v_strips = [x for x, c in zip(odd(bc.strips), c_slot) if c]
    bc_x_strips = even(bc.strips)

    # The cascode gate lines leave on the right, through a column between the diffusion and MA:
    # vcas_c on Metal3, vdd from M2C's drains on Metal4, vcas_b on Metal3.
    vcas_c_x, vdd_x, vcas_b_x = bc.right + 0.65, bc.right + 1.25, bc.right + 1.55

    # MA beside the diffusion, clear of that column
    ma = Device("nmos", ma_width, ma_length, ma_fingers, bc.right + 1.8, row_a)
    d_bus = max(m2a.top, bc.top, ma.top) + 1.1

    # MR HALVES ABOVE AND BELOW MA
    # Both halves are centred on MA and lie equally far from it, so the three share one centroid. The upper half
    # keeps 1.5 um above the d bus and the lower one 1.4 um below the x bus, and each half's gate bar is on its far
    # side, so only MR's vss and va strips face d and x.
    half_fingers = mr_fingers // 2
    half_span = half_fingers * (mr_length + FINGER_EXTRA)
    mr_x = (ma.strips[0] + ma.strips[-1] - half_span) / 2 - STRIP_OFFSET
    ma_centre = row_a + ma.finger_width / 2
    mr_upper_y = d_bus + bus_height + 1.5
    mr_lower_y = 2 * ma_centre - mr_upper_y - ma.finger_width
    if mr_lower_y + ma.finger_width > x_bus - 1.4 + GRID / 2:
        raise RuntimeError("MR's lower half reaches the x bus")
    mr_upper = Device("nmos", mr_width / 2, mr_length, half_fingers, mr_x, mr_upper_y)
    mr_lower = Device("nmos", mr_width / 2, mr_length, half_fingers, mr_x, mr_lower_y)
    rf_right = mr_upper.right + 0.4
    line_end = rf_right + 0.6

    # S BUS
    bus(m1[0].x - 0.6, y0, m1[-1].right + 0.2, y0 + bus_height)
    for x in even(m1_strips):
        strip_extension(x, y0 + bus_height - 0.1, row_b + 0.1)
    label("Metal2", "s", m1[0].x - 0.3, y0 + bus_height / 2)

    # MAIN GATE
    # every other contact, mirrored about the shared source, keeps the pads beside s few
    m1_contacts = mirrored_alternate(odd(m1_strips))
    gate_bar_below(m1, m1_contacts, m1[0].x - 0.6, m1_contacts[-1] + 0.2)
    label("Metal2", "g", m1[0].x - 0.4, row_b - 0.35)

    # X BUS
    bus(m2a.x - 0.2, x_bus, bc_x_strips[-1] + 0.35, x_bus + bus_height)
    for x in odd(m1_strips):
        strip_extension(x, m1[0].top - 0.1, x_bus + 0.1)
    for x in even(m2a.strips) + bc_x_strips[1:]:
        strip_extension(x, x_bus + bus_height - 0.1, row_a + 0.1)

    # CASCODE GATES
    # M2A's bar as before, its bus reaching left to the vcas riser. In the diffusion each run of M2B fingers has
    # its own bar below the active area, contacted under its drain strips to the vcas_b bus. Each run of M2C
    # fingers has its bar above the active area instead, where the x strips do not reach, contacted over its
    # drain strips, which end in the active area. A Metal4 line above the row joins them (vcas_c): it crosses the
    # d strips, and Metal4 couples less to them than Metal3.
    vcas_x = x0 - 1.2
    gate_bar_below([m2a], odd(m2a.strips), vcas_x - VIA_PAD / 2, odd(m2a.strips)[-1] + 0.2)
    via(2, vcas_x, row_a - 0.35)
    label("Metal2", "vcas", x0 - 0.8, row_a - 0.35)

    fingers_c = [c_slot[j // 2] for j in range(bc_fingers)]
    runs = []
    for j, c in enumerate(fingers_c):
        if runs and runs[-1][0] == c:
            runs[-1][2] = j
        else:
            runs.append([c, j, j])
    vcas_c_contacts = []
    for c, first, last in runs:
        left, right = bc.gates[first][0], bc.gates[last][1]
        inside = [x for x in (v_strips if c else d_strips) if left < x < right]
        if not c:
            rect("GatPoly", left, row_a - 0.50, right, row_a - 0.15)
            for x in inside:
                rect("Cont", x - CONT / 2, row_a - 0.43, x + CONT / 2, row_a - 0.27)
                via(1, x, row_a - 0.35)
                rect("Metal1", x - VIA_PAD / 2, row_a - 0.545, x + VIA_PAD / 2, row_a - 0.2)
            continue
        rect("GatPoly", left, bc.top + 0.15, right, bc.top + 0.50)
        for x in inside:
            rect("Cont", x - CONT / 2, bc.top + 0.27, x + CONT / 2, bc.top + 0.43)
            rect("Metal1", x - VIA_PAD / 2, bc.top + 0.2, x + VIA_PAD / 2, bc.top + 0.545)  # 0.1 um2, over M1.d
            via(1, x, bc.top + 0.35)
            for level in (2, 3):
                rect(METALS[level - 1], x - 0.25, bc.top + 0.205, x + 0.25, bc.top + 0.495)  # 0.145 um2, over M2.d, M3.d
                via(level, x, bc.top + 0.35)
            vcas_c_contacts.append(x)
    rect("Metal2", d_strips[0] - 0.2, row_a - 0.45, vcas_b_x + VIA_PAD / 2, row_a - 0.25)  # as gate_bar_below's
    via(2, vcas_b_x, row_a - 0.35)
    rect("Metal4", vcas_c_contacts[0] - VIA_PAD / 2, bc.top + 0.205, vcas_c_x + VIA_PAD / 2, bc.top + 0.495)
    via(3, vcas_c_x, bc.top + 0.35)
    label("Metal2", "vcas_b", vcas_b_x, row_a - 0.35)
    label("Metal3", "vcas_c", vcas_c_x, bc.top + 0.35)

    # M2C'S DRAINS
    # Wired over the active area, like MR: each drain strip takes a stack of two cuts a level up to a Metal4 line
    # across the middle of the row, which leaves through the column on the right and runs up over MR to the vdd
    # spine (floorplan).
    vdd_y = row_a + bc.finger_width / 2
    for x in v_strips:
        bus(x - VIA_PAD / 2, vdd_y - 0.4, x + VIA_PAD / 2, vdd_y + 0.4, metals=METALS)
    rect("Metal4", v_strips[0] - VIA_PAD / 2, vdd_y - 0.2, vdd_x + 0.2, vdd_y + 0.2)

    # SA BUS
    # Metal1 alone beside the x bus, because MA carries 60 uA at most
    bus(ma.x - 0.2, x_bus + bus_height - 0.6, ma.right + 0.2, x_bus + bus_height, metals=("Metal1",))
    for x in even(ma.strips):
        strip_extension(x, x_bus + bus_height - 0.1, row_a + 0.1)
    label("Metal1", "sa", ma.right - 0.1, x_bus + bus_height - 0.3)

    # AUXILIARY GATE
    # MA's gate is fed through Cc and Ra, so every other contact is enough and halves the pads beside sa
    ma_contacts = mirrored_alternate(odd(ma.strips))
    gate_bar_below([ma], ma_contacts, ma_contacts[0] - 0.2, ma_contacts[-1] + 0.2)
    label("Metal2", "ga", ma_contacts[-1], row_a - 0.35)

    # GA LOAD SWITCH
    # XSG sits right of MA, so ga_hold, which loads ga through the MIM in high gain, stays a short strip beside the
    # ga pin. Its gate bar is contacted under the drain and rises on Metal3 (low_gain), its sources run down to a
    # Metal1 line to the right tie column (floorplan).
    _, sg_width, sg_length, sg_fingers = SIZES["XSG"]
    if sg_fingers != 2:
        raise RuntimeError("XSG is drawn as two fingers around one drain strip")
    sg = Device("nmos", sg_width, sg_length, sg_fingers, ma.right + 1.0, row_a)
    rect("GatPoly", sg.gates[0][0], row_a - 0.50, sg.gates[-1][1], row_a - 0.15)
    drain = sg.strips[1]
    rect("Cont", drain - CONT / 2, row_a - 0.43, drain + CONT / 2, row_a - 0.27)
    via(1, drain, row_a - 0.35)
    rect("Metal1", drain - VIA_PAD / 2, row_a - 0.545, drain + VIA_PAD / 2, row_a - 0.2)
    rect("Metal2", drain - 0.25, row_a - 0.495, drain + 0.25, row_a - 0.205)
    via(2, drain, row_a - 0.35)
    strip_extension(drain, sg.top - 0.1, sg.top + 0.4)
    label("Metal1", "ga_hold", drain, sg.top + 0.25)
    sg_vss_y = row_a - 1.15
    for x in (sg.strips[0], sg.strips[2]):
        strip_extension(x, sg_vss_y - 0.3, row_a + 0.1)

    # D BUS
    # MA's drains join it by one Metal1 line across the gap to the diffusion. The line stays 0.3 um wide,
    # enough for MA's current and less capacitance on the tank node than the bus stack.
    d_end = d_strips[-1] + 0.35
    bus(m2a.x - 0.2, d_bus, d_end, d_bus + bus_height)
    for x in odd(m2a.strips) + d_strips:
        strip_extension(x, m2a.top - 0.1, d_bus + 0.1)
    rect("Metal1", d_strips[-1], d_bus, odd(ma.strips)[-1] + 0.13, d_bus + 0.3)
    for x in odd(ma.strips):
        strip_extension(x, ma.top - 0.1, d_bus + 0.1)
    label("Metal2", "d", (m2a.x + d_end) / 2, d_bus + bus_height / 2)

    # MR
    upper_va, upper_vss = replica_half(mr_upper, line_end, bar_below=False)
    lower_va, lower_vss = replica_half(mr_lower, line_end, bar_below=True)

    top = mr_upper.top + 0.6
    # vdd from M2C rises in the column and turns left above MR
    rect("Metal4", vdd_x - 0.2, vdd_y - 0.2, vdd_x + 0.2, top + 0.25)
    risers = {"vcas": (vcas_x, row_a - 0.35), "vcas_b": (vcas_b_x, row_a - 0.35), "vcas_c": (vcas_c_x, bc.top + 0.35),
              "low_gain": (drain, row_a - 0.35)}
    return {"right": rf_right, "top": top, "va_lines": (lower_va, upper_va), "vss_lines": (lower_vss, upper_vss),
            "line_end": line_end, "risers": risers, "vdd_turn": (vdd_x, top),
            "sg_vss": (sg.strips[0] - 0.13, sg_vss_y)}


# SMALL-DEVICE ROWS
# Every device in a row has its gate contact above its active area and its strips running down.
# Gate stubs go up to Metal2 tracks above the row, strip stubs down to tracks below it.
# Metal3 verticals join one net's tracks across rows.
class Row:
    def __init__(self, items):
        self.items = items  # (name, size key, x, left net, gate net, right net)
        self.taps = []  # (net, x): a tap column's Metal1 that a bottom track of that net must reach

    def terminals(self):
        found = {"top": {}, "bottom": {}}
        for name, key, x, left, gate, right in self.items:
            model, width, length, fingers = SIZES[key]
            pitch = length + FINGER_EXTRA
            found["bottom"].setdefault(left, []).append(x + STRIP_OFFSET)
            found["bottom"].setdefault(right, []).append(x + STRIP_OFFSET + pitch)
            found["top"].setdefault(gate, []).append(x + STRIP_OFFSET + 0.19 + length / 2)
        for net, x in self.taps:
            found["bottom"].setdefault(net, []).append(x)
        return found

    def plan(self, verticals):
        """Assigns each net's segment on each side to a track, first fit from the left."""
        self.tracks = {}
        self.counts = {}
        for side, nets in self.terminals().items():
            segments = []
            for net, xs in nets.items():
                reach = list(xs) + ([verticals[net]] if net in verticals else [])
                segments.append((min(reach) - 0.3, max(reach) + 0.3, net))
            ends = []
            for start, end, net in sorted(segments):
                for index, last in enumerate(ends):
                    if start > last + TRACK_PITCH - TRACK:
                        ends[index] = end
                        break
                else:
                    index = len(ends)
                    ends.append(end)
                self.tracks[(side, net)] = (index, start, end)
            self.counts[side] = len(ends)
        self.height_below = 0.55 + self.counts["bottom"] * TRACK_PITCH
        self.device_height = max(SIZES[item[1]][1] / SIZES[item[1]][3] for item in self.items)
        self.height_above = 0.9 + self.counts["top"] * TRACK_PITCH

    def track_y(self, side, net):
        index = self.tracks[(side, net)][0]
        if side == "bottom":
            return self.y - 0.55 - index * TRACK_PITCH - TRACK / 2
        return self.y + self.device_height + 0.9 + index * TRACK_PITCH + TRACK / 2

    def draw(self, y, verticals, vertical_ends):
        self.y = y
        for (side, net), (index, start, end) in self.tracks.items():
            track = self.track_y(side, net)
            rect("Metal2", start, track - TRACK / 2, end, track + TRACK / 2)
            if net in verticals:
                via(2, verticals[net], track)
                low, high = vertical_ends.get(net, (track, track))
                vertical_ends[net] = (min(low, track), max(high, track))
        for name, key, x, left, gate, right in self.items:
            model, width, length, fingers = SIZES[key]
            device = Device(model, width, length, fingers, x, y)
            for strip, net in zip(device.strips, (left, right)):
                track = self.track_y("bottom", net)
                rect("Metal1", strip - VIA_PAD / 2, track, strip + VIA_PAD / 2, y + 0.1)
                via(1, strip, track)
            centre = (device.gates[0][0] + device.gates[0][1]) / 2
            track = self.track_y("top", gate)
            rect("GatPoly", centre - 0.15, device.top + 0.1, centre + 0.15, device.top + 0.5)
            rect("Cont", centre - CONT / 2, device.top + 0.27, centre + CONT / 2, device.top + 0.43)
            rect("Metal1", centre - 0.13, device.top + 0.22, centre + 0.13, track)
            via(1, centre, track)
        for net, x in self.taps:
            via(1, x, self.track_y("bottom", net))


def tap(kind, x1, y1, x2, y2):
    """A substrate tie (ptap) or an N-well tie (ntap) as one box, contacts along its middle, Metal1 over all."""
    rect("Activ", x1, y1, x2, y2)
    rect("Metal1", x1, y1, x2, y2)
    if kind == "ptap":
        rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - 0.3) / 0.36) + 1
    for i in range(count):
        along = (length - (count - 1) * 0.36) / 2 + i * 0.36
        cx, cy = (x1 + along, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, y1 + along)
        rect("Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)


def tap_ring(x1, y1, x2, y2, width=0.6):
    """A ptap ring whose inner edge is the box given."""
    tap("ptap", x1 - width, y1 - width, x2 + width, y1)
    tap("ptap", x1 - width, y2, x2 + width, y2 + width)
    tap("ptap", x1 - width, y1, x1, y2)
    tap("ptap", x2, y1, x2 + width, y2)


# DAC ARRAY PLACEMENT
# The active units fill a 4 x 10 grid in point-symmetric pairs, smaller groups nearer the centre, and the
# pairs left over hold dummies. A ring of dummies surrounds the grid. Should the units outgrow the grid, it
# gains two columns at a time, so the middle tie column stays at its centre.
def dac_units():
    units = [(f"unitgate{bit}", count) for bit, count in enumerate(BIT_UNITS)]
    units += [("ref", REFERENCE_UNITS), ("refl", LOW_GAIN_REFERENCE_UNITS)]
    return sorted(units, key=lambda unit: unit[1])


def dac_grid_size(rows=4, columns=10):
    while rows * columns < sum(count + count % 2 for _, count in dac_units()):
        columns += 2
    return rows, columns


def dac_assignment(rows, columns):
    units = dac_units()
    if rows * columns < sum(count + count % 2 for _, count in units):
        raise RuntimeError("the DAC grid is too small for its units")
    slots = [(r, c) for r in range(rows) for c in range(columns)]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = []
    for r, c in slots:
        mirror = (rows - 1 - r, columns - 1 - c)
        if (r, c) < mirror:
            pairs.append(((r, c), mirror))
    pairs.sort(key=lambda pair: (math.hypot((pair[0][0] - centre[0]) * 2.0, pair[0][1] - centre[1]), pair[0]))
    grid = {}
    queue = list(pairs)
    for net, count in units:
        while count >= 2:
            first, second = queue.pop(0)
            grid[first] = grid[second] = net
            count -= 2
        if count:
            first, second = queue.pop(0)
            grid[first], grid[second] = net, "dummy"
    for first, second in queue:
        grid[first] = grid[second] = "dummy"
    return grid


UNIT_NETS = {  # left strip, gate, right strip
    "ref": ("vdd", "idac", "idac"),
    "refl": ("vdd", "refgate", "idac"),
    "unitgate0": ("vdd", "unitgate0", "va"),
    "unitgate1": ("vdd", "unitgate1", "va"),
    "unitgate2": ("vdd", "unitgate2", "va"),
    "unitgate3": ("vdd", "unitgate3", "va"),
    "unitgate4": ("vdd", "unitgate4", "va"),
    "dummy": ("vdd", "vdd", "vdd"),
}


def free_x(verticals, start):
    """The first x from start that keeps a vertical's pitch from every vertical placed."""
    x = start
    while any(abs(x - other) < VERTICAL_PITCH - GRID / 2 for other in verticals.values()):
        x += 0.05
    return snap(x)


def dac_block(x0, y0, risers):
    """risers: net -> x of a vertical that comes up from the RF block, which the block must keep free."""
    spine = ["va", "vdd", "idac", "unitgate0", "unitgate1", "unitgate2", "unitgate3", "unitgate4"]
    verticals = {net: x0 + 0.3 + i * VERTICAL_PITCH for i, net in enumerate(spine)}
    left = x0 + len(spine) * VERTICAL_PITCH + 1.4

    # BIT SWITCHES AND INVERTERS
    slice_pitch = 6.0
    nmos_items, pmos_items = [], []
    for bit in range(5):
        x = left + bit * slice_pitch
        t, tb, ug = f"t{bit}", f"t{bit}b", f"unitgate{bit}"
        nmos_items += [(f"XIN_{bit}", "XIN", x, "vss", t, tb), (f"XNP_{bit}", "XNP", x + 1.6, ug, t, "idac")]
        pmos_items += [(f"XIP_{bit}", "XIP", x, "vdd", t, tb), (f"XPH_{bit}", "XPH", x + 1.6, ug, t, "vdd"),
                       (f"XPP_{bit}", "XPP", x + 3.2, ug, tb, "idac")]
        verticals[t] = x + 4.6
        verticals[tb] = x + 5.2
    for net, x in risers.items():
        if any(abs(x - other) < VERTICAL_PITCH - GRID / 2 for other in verticals.values()):
            raise RuntimeError(f"the riser of {net} at x = {x:.2f} meets a vertical of the DAC")
        verticals[net] = x
    mb_x = left + 5 * slice_pitch
    nmos_items.append(("MB", "MB", mb_x, "vss", "vb", "vb"))
    verticals["vb"] = free_x(verticals, mb_x + 1.6)

    # LOW-GAIN SWITCHES
    # After MB in the NMOS row, after bit 4 in the PMOS row: the mode inverter, the vcas_b and vcas_c switches and
    # the switch of the low-gain reference. vcas, vcas_b, vcas_c and low_gain have verticals that come from the
    # RF block (risers); low_gain_b and refgate have theirs here.
    nx = verticals["vb"] + 0.6
    nmos_items += [("XLI", "XLI", nx, "vss", "low_gain", "low_gain_b"),
                   ("XSBN", "XSBN", nx + 1.6, "vss", "low_gain", "vcas_b"),
                   ("XRN", "XRN", nx + 3.2, "idac", "low_gain", "refgate"),
                   ("XSCN", "XSCN", nx + 4.8, "vss", "low_gain_b", "vcas_c")]
    px = left + 5 * slice_pitch - 1.2
    pmos_items += [("XLP", "XLP", px, "vdd", "low_gain", "low_gain_b"),
                   ("XSBP", "XSBP", px + 1.6, "vcas", "low_gain", "vcas_b"),
                   ("XRH", "XRH", px + 4.0, "vdd", "low_gain", "refgate"),
                   ("XRP", "XRP", px + 5.6, "idac", "low_gain_b", "refgate"),
                   ("XSCP", "XSCP", px + 7.2, "vcas", "low_gain_b", "vcas_c")]
    verticals["low_gain_b"] = free_x(verticals, nx + 2.6)
    verticals["refgate"] = free_x(verticals, verticals["low_gain_b"] + 0.6)
    nmos_row = Row(nmos_items)
    nmos_row.taps.append(("vss", x0 - 1.5))  # a tie column at the block's left edge
    pmos_row = Row(pmos_items)

    # UNIT ARRAY
    unit_pitch = 3.4
    middle_gap = 1.6  # room for a third N-well tie, so every unit lies within 20 um of one (LU.a)
    grid_rows, grid_columns = dac_grid_size()
    rows_drawn, columns_drawn = grid_rows + 2, grid_columns + 2
    half = columns_drawn // 2
    unit_x = [left + c * unit_pitch + (middle_gap if c >= half else 0.0) for c in range(columns_drawn)]
    grid = dac_assignment(grid_rows, grid_columns)
    array_rows = []
    for r in range(rows_drawn):
        items = []
        for c in range(columns_drawn):
            inner = (r - 1, c - 1)
            group = grid.get(inner, "dummy") if 1 <= r <= grid_rows and 1 <= c <= grid_columns else "dummy"
            left_net, gate, right_net = UNIT_NETS[group]
            items.append((f"unit_{r}_{c}", "unit", unit_x[c], left_net, gate, right_net))
        array_rows.append(Row(items))
    ntap_left = left - 0.9
    unit_activ = SIZES["unit"][2] + FINGER_EXTRA + 0.3
    ntap_middle = (unit_x[half - 1] + unit_activ + unit_x[half]) / 2
    ntap_right = unit_x[-1] + unit_pitch
    pmos_right = max(x + SIZES[key][2] + FINGER_EXTRA + 0.3 for _, key, x, *_ in pmos_items)
    if pmos_right > ntap_right - 0.9:
        raise RuntimeError("the PMOS switch row reaches the right N-well tie")
    for row in [pmos_row] + array_rows:
        row.taps += [("vdd", ntap_left), ("vdd", ntap_right)]
    for row in array_rows:
        row.taps.append(("vdd", ntap_middle))

    # STACK
    rows = [nmos_row, pmos_row] + array_rows
    y = y0
    vertical_ends = {}
    for row in rows:
        row.plan(verticals)
    for row in rows:
        y += row.height_below
        row.draw(y, verticals, vertical_ends)
        y += row.device_height + row.height_above + 0.4
    top_y = y

    # VERTICALS
    for net, x in verticals.items():
        low, high = vertical_ends[net]
        rect("Metal3", x - TRACK / 2, low - VIA_PAD / 2, x + TRACK / 2, high + VIA_PAD / 2)
    for net in ["va", "vdd", "idac", "vb", "t0", "t1", "t2", "t3", "t4", "low_gain"]:
        low, high = vertical_ends[net]
        label("Metal3", net, verticals[net], (low + high) / 2)

    # WELL AND ITS TIES
    well_bottom = pmos_row.y - pmos_row.height_below - 0.3
    well_top = array_rows[-1].y + array_rows[-1].device_height + 0.8
    rect("NWell", ntap_left - 0.9, well_bottom, ntap_right + 0.9, well_top)
    for x in (ntap_left, ntap_right):
        tap("ntap", x - 0.3, well_bottom + 0.4, x + 0.3, well_top - 0.4)
    tap("ntap", ntap_middle - 0.3, array_rows[0].y - array_rows[0].height_below, ntap_middle + 0.3, well_top - 0.4)

    right = ntap_right + 0.9
    return {"verticals": verticals, "vertical_ends": vertical_ends, "top": top_y, "right": right,
            "nmos_row": nmos_row, "grid": (grid_rows, grid_columns)}


# FLOORPLAN
# The RF rows sit at the bottom, a substrate tie strip above them, and the DAC with its switches above that.
rf = rf_block(0.0, 0.0)
strip_y = rf["top"] + 1.2
dac = dac_block(0.0, strip_y + 2.0, {net: x for net, (x, _) in rf["risers"].items()})
ring_x1, ring_y1 = -2.5, -3.5
ring_x2, ring_y2 = max(dac["right"], rf["right"] + 2.5) + 1.5, dac["top"] + 1.0

# SUBSTRATE TIES
tap_ring(ring_x1, ring_y1, ring_x2, ring_y2)
tap("ptap", ring_x1, strip_y, ring_x2, strip_y + 0.6)
column_x = rf["right"] + 2.0
tap("ptap", column_x - 0.3, ring_y1, column_x + 0.3, strip_y)
for vss_line in rf["vss_lines"]:
    rect("Metal2", rf["line_end"] - 0.3, vss_line - TRACK / 2, column_x + VIA_PAD / 2, vss_line + TRACK / 2)
    via(1, column_x, vss_line)
sg_x, sg_y = rf["sg_vss"]
rect("Metal1", sg_x, sg_y - 0.3, column_x, sg_y)  # XSG's sources
nmos_row = dac["nmos_row"]
tap("ptap", -1.8, strip_y + 0.6, -1.2, nmos_row.y + 0.5)
label("Metal1", "vss", ring_x1 - 0.3, ring_y1 - 0.3)

# RISERS FROM THE RF BLOCK
# vcas, vcas_b, vcas_c and low_gain go straight up on Metal3 to their verticals in the switch rows.
for net, (x, y) in rf["risers"].items():
    low, high = dac["vertical_ends"][net]
    rect("Metal3", x - TRACK / 2, y - VIA_PAD / 2, x + TRACK / 2, low + VIA_PAD / 2)

# vdd FROM M2C TO THE SPINE
# The Metal4 line from M2C's drains turns left above MR and drops onto the vdd vertical, extended down to it.
vdd_x, vdd_y = rf["vdd_turn"]
spine_vdd = dac["verticals"]["vdd"]
rect("Metal4", spine_vdd - 0.25, vdd_y - 0.25, vdd_x + 0.25, vdd_y + 0.25)
via(3, spine_vdd, vdd_y)
low, high = dac["vertical_ends"]["vdd"]
rect("Metal3", spine_vdd - TRACK / 2, vdd_y - VIA_PAD / 2, spine_vdd + TRACK / 2, low + VIA_PAD / 2)

# va FROM MR UP TO THE DAC SPINE
# One Metal4 riser joins the va lines of both MR halves, and Metal4 crosses the spine, which is all Metal3.
va_x = dac["verticals"]["va"]
riser_x = rf["line_end"] - 0.15
route_y = strip_y + 0.3
for va_line in rf["va_lines"]:
    via(2, riser_x, va_line)
    via(3, riser_x, va_line)
    rect("Metal3", riser_x - VIA_PAD / 2, va_line - 0.3, riser_x + VIA_PAD / 2, va_line + 0.3)  # M3.d area
rect("Metal4", riser_x - TRACK / 2, min(rf["va_lines"]) - TRACK / 2, riser_x + TRACK / 2, route_y + TRACK / 2)
rect("Metal4", va_x - TRACK / 2, route_y - TRACK / 2, riser_x + TRACK / 2, route_y + TRACK / 2)
via(3, va_x, route_y)
low, high = dac["vertical_ends"]["va"]
rect("Metal3", va_x - TRACK / 2, route_y - VIA_PAD / 2, va_x + TRACK / 2, high + VIA_PAD / 2)

output = globals().get("output", "build/layout/lna_core.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"wrote {output}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
