# ---------------------------------------------------------------------------
# trim_dac.py    common-centroid trim DAC array on kit cells
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/trim_dac.py -rd out=build/layout/trim_dac.gds
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, device, label, layout, place, square, stdcell, write  # noqa: E402

OUT = globals().get("out") or "build/layout/trim_dac.gds"

# ---------------------------------------------------------------------------
# placement map
# ---------------------------------------------------------------------------
# Row 0 is at the bottom, column 0 at the left. A digit is a bit's unit,
# R a unit of the sink reference, D a slot of one quarter-unit diode
# device and d a slot of two. Position (c, r) mostly pairs with (9 - c, 7 - r);
# the odd groups take the two places next to the centre.
SOURCES = [
    # 0  1  2  3  4  5  6  7  8  9
    " 5  R  4  5  R  3  5  4  R  5",   # 0
    " 5  4  D  D  5  3  5  1  4  5",   # 1
    " 5  3  2  5  4  5  D  D  5  4",   # 2
    " 4  5  d  d  5  0  3  5  4  5",   # 3
    " 5  4  5  2  R  5  2  3  5  4",   # 4
    " 4  5  D  D  5  4  5  2  3  5",   # 5
    " 5  4  1  5  3  5  D  D  4  5",   # 6
    " 5  R  4  5  3  R  5  4  R  5",   # 7
]
# P sinks into outp, N into outn, G is the sink diode.
SINKS = {
    "bottom": " P  N  P  N  G  P  N  P  N  P",
    "top":    " N  P  N  P  N  G  P  N  P  N",
}
SOURCE_SIZES = {"5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "R": 7}
DIODE_QUARTERS = {"D": 1, "d": 2}
SINK_SIZES = {"P": 9, "N": 9, "G": 2}
COLUMNS = 10

# ---------------------------------------------------------------------------
# pitches and positions, um
# ---------------------------------------------------------------------------
# Columns come in pairs that share their source strip; a dummy column
# stands at each end and a dummy row at the top and the bottom.
UNIT_LENGTH = 4.68        # diffusion of one 2u/4u unit along x
UNIT_HEIGHT = 2.0
PAIR_WIDTH  = 2 * UNIT_LENGTH - 0.3
PAIR_GAP    = 0.4
PAIR_PITCH  = PAIR_WIDTH + PAIR_GAP
FIRST_PAIR  = UNIT_LENGTH + PAIR_GAP
ARRAY_RIGHT = FIRST_PAIR + 5 * PAIR_PITCH + UNIT_LENGTH
CENTRE_X    = ARRAY_RIGHT / 2

# region heights between rows, diffusion edge to diffusion edge
GATE_REGION  = 0.8
RAIL_REGION  = 1.4
MIXED_REGION = 1.7

# Rows bottom up: kind, orientation (U: rail below, gate above; D: the
# reverse) and the row of the placement map it holds.
ROWS = [("n", "D", None), ("n", "U", "bottom")] + \
       [("p", "UD"[index % 2], index) for index in range(8)] + \
       [("n", "D", "top"), ("n", "U", None)]
REGIONS = ["rail", "mixed", "gate", "rail", "gate", "rail", "gate", "rail", "gate", "mixed", "rail"]

# M2 tracks over a row, from its diffusion's bottom edge
TRACK_SLOTS = {1: [1.0], 2: [0.25, 1.75], 3: [0.4, 1.0, 1.6], 4: [0.25, 0.75, 1.25, 1.75],
               5: [0.18, 0.59, 1.0, 1.41, 1.82]}
NET_ORDER = ["5", "4", "3", "2", "1", "0", "R", "P", "N"]
NET_NAME = {"5": "cell5", "4": "cell4", "3": "cell3", "2": "cell2", "1": "cell1", "0": "cell0",
            "R": "gate_n", "P": "outp", "N": "outn"}

# Metal3 spines over the middle of the array, from the centre
SPINES = {"cell5": -6.25, "cell4": -3.75, "cell3": -1.25, "cell2": 1.25, "cell1": 3.75,
          "cell0": 6.25, "outp": -2.5, "outn": 2.5, "gate_n": 0.0}
BITS = ["5", "4", "3", "2", "1", "0"]
SWITCH_WIDTHS = {"5": 2.4, "4": 1.2, "3": 0.6, "2": 0.3, "1": 0.3, "0": 0.3}

# straps at the array's sides
LEFT_STRAPS  = {"gate_p": -0.6, "vdd": -1.4, "vss": -2.2}
RIGHT_STRAPS = {"vdd": ARRAY_RIGHT + 0.8, "vss": ARRAY_RIGHT + 1.6}

# below the array: output buses, switches, inverters and the reference
BUS_Y        = {"outn": -0.5, "outp": -1.5}
SWITCH_TOP   = -2.0
INVERTER_TOP = SWITCH_TOP - 3.4
INVERTER_BOT = INVERTER_TOP - 3.78
REFERENCE_X  = 6.0

unit_p    = device("pmos", 2.0, 4.0)
unit_n    = device("nmos", 2.0, 4.0)
quarter_p = device("pmos", 0.5, 4.0)
switches  = {width: device("pmos", 2 * width, 0.13, 2) for width in set(SWITCH_WIDTHS.values())}
reference = device("nmos", 1.2, 0.13, 4)
inverter  = stdcell("sg13g2_inv_1")

top = layout.create_cell("trim_dac")


# ---------------------------------------------------------------------------
# placement checks
# ---------------------------------------------------------------------------
def grid():
    rows = [text.split() for text in SOURCES]
    assert all(len(row) == COLUMNS for row in rows)
    return rows


def check_placement():
    rows = grid()
    centre = ((COLUMNS - 1) / 2, (len(rows) - 1) / 2)
    places = {}
    for r, row in enumerate(rows):
        for c, name in enumerate(row):
            places.setdefault(name, []).append((c, r))
        for c in range(0, COLUMNS, 2):
            assert (row[c] in DIODE_QUARTERS) == (row[c + 1] in DIODE_QUARTERS), "a diode slot shares its source"
            if row[c] in DIODE_QUARTERS:
                assert row[c] == row[c + 1]
    counts = {name: len(where) for name, where in places.items() if name not in DIODE_QUARTERS}
    assert counts == SOURCE_SIZES, f"unit counts {counts}"
    assert sum(DIODE_QUARTERS[name] * len(places.get(name, [])) for name in DIODE_QUARTERS) == 12

    groups = dict(places)
    groups["diode"] = [where for name in DIODE_QUARTERS for where in places.get(name, [])
                       for _ in range(DIODE_QUARTERS[name])]
    for name in DIODE_QUARTERS:
        groups.pop(name, None)
    for name, where in groups.items():
        cx = sum(c for c, _ in where) / len(where) - centre[0]
        cy = sum(r for _, r in where) / len(where) - centre[1]
        assert (cx * cx + cy * cy) ** 0.5 <= 1.0, f"centroid of {name} is off centre"

    # the sinks: two rows, at -5.5 and +5.5 rows from the centre
    sinks = {}
    for row, text in SINKS.items():
        for c, name in enumerate(text.split()):
            sinks.setdefault(name, []).append((c, -5.5 if row == "bottom" else 5.5))
    assert {name: len(where) for name, where in sinks.items()} == SINK_SIZES
    for name, where in sinks.items():
        cx = sum(c for c, _ in where) / len(where) - centre[0]
        cy = sum(r for _, r in where) / len(where)
        assert (cx * cx + cy * cy) ** 0.5 <= 1.0, f"centroid of sink {name} is off centre"


check_placement()


# ---------------------------------------------------------------------------
# geometry helpers
# ---------------------------------------------------------------------------
# left edge of a column's diffusion, drain and source strip centres, gate's left edge
def column_x(column):
    if column < 0:
        return 0.0, None, None, 0.34
    if column >= COLUMNS:
        left = ARRAY_RIGHT - UNIT_LENGTH
        return left, None, None, left + 0.34
    pair_left = FIRST_PAIR + (column // 2) * PAIR_PITCH
    if column % 2 == 0:
        return pair_left, pair_left + 0.15, pair_left + 4.53, pair_left + 0.34
    left = pair_left + UNIT_LENGTH - 0.3
    return left, pair_left + PAIR_WIDTH - 0.15, pair_left + 4.53, left + 0.34


def place_unit(cell, column, y):
    left = column_x(column)[0]
    mirrored = 0 <= column < COLUMNS and column % 2 == 1
    if mirrored:
        place(top, cell, left + UNIT_LENGTH, y, pya.Trans.M90)
    else:
        place(top, cell, left, y)


def via1(x, y):
    square(top, "via1", x, y, 0.095)
    square(top, "m1", x, y, 0.145, 0.16)
    square(top, "m2", x, y, 0.145, 0.10)


def via2(x, y, m2_square=False):
    square(top, "via2", x, y, 0.095)
    square(top, "m2", x, y, *((0.195, 0.195) if m2_square else (0.145, 0.10)))
    square(top, "m3", x, y, 0.14, 0.145)


def stack(x, y):
    via1(x, y)
    via2(x, y, m2_square=True)


# drain up to a Metal4 track; the landings lie along the track or the strip
def stack_to_m4(x, y):
    via1(x, y)
    square(top, "m2", x, y, 0.36, 0.10)
    square(top, "via2", x, y, 0.095)
    square(top, "m3", x, y, 0.10, 0.36)
    via3(x, y)


def via3(x, y):
    square(top, "via3", x, y, 0.095)
    square(top, "m3", x, y, 0.14, 0.145)
    square(top, "m4", x, y, 0.145, 0.10)


def poly_pad(x, y):
    square(top, "poly", x, y, 0.15)
    square(top, "cont", x, y, 0.08)
    square(top, "m1", x, y, 0.145, 0.16)


# diode slots: one or two quarter devices joined by full-height strips
# The poly spans the whole slot, or a lone quarter device's gate would
# not reach the gate region and would float.
diode_cells = {}
for name, offsets in (("D", (0.75,)), ("d", (0.0, 1.5))):
    slot = layout.create_cell(f"trim_diode_{len(offsets)}")
    for offset in offsets:
        place(slot, quarter_p, 0.0, offset)
    for strip in (0.07, 4.45):
        box(slot, "m1", strip, 0.0, strip + 0.16, UNIT_HEIGHT)
    box(slot, "poly", 0.34, -0.18, 4.34, UNIT_HEIGHT + 0.18)
    diode_cells[name] = slot

# ---------------------------------------------------------------------------
# rows and regions
# ---------------------------------------------------------------------------
row_y = []
y = 0.0
for index, _ in enumerate(ROWS):
    row_y.append(y)
    if index < len(REGIONS):
        y += UNIT_HEIGHT + {"gate": GATE_REGION, "rail": RAIL_REGION, "mixed": MIXED_REGION}[REGIONS[index]]
ARRAY_TOP = row_y[-1] + UNIT_HEIGHT
LEFT_EDGE = LEFT_STRAPS["vss"] - 0.3
RIGHT_EDGE = RIGHT_STRAPS["vss"] + 0.3


# a row's diffusion edge on its rail side, and the direction towards the rail
def rail_side(index):
    orientation = ROWS[index][1]
    return (row_y[index], -1) if orientation == "U" else (row_y[index] + UNIT_HEIGHT, 1)


def gate_side(index):
    orientation = ROWS[index][1]
    return (row_y[index] + UNIT_HEIGHT, 1) if orientation == "U" else (row_y[index], -1)


def tap(y, kind, x1=0.3, x2=ARRAY_RIGHT - 0.3):
    box(top, "activ", x1, y - 0.15, x2, y + 0.15)
    if kind == "vss":
        box(top, "psd", x1 - 0.03, y - 0.18, x2 + 0.03, y + 0.18)
    for index in range(int((x2 - x1 - 0.46) / 0.5) + 1):
        square(top, "cont", x1 + 0.23 + 0.5 * index, y, 0.08)


# rails in the rail regions and the mixed regions
rails = []
for index, region in enumerate(REGIONS):
    low = row_y[index] + UNIT_HEIGHT
    if region == "rail":
        net = "vss" if ROWS[index][0] == "n" else "vdd"
        rails.append((net, low + 0.2, low + 1.2))
        tap(low + 0.7, net)
    elif region == "mixed":
        # gate_n line next to the NMOS row, vdd rail next to the PMOS row
        nmos_below = ROWS[index][0] == "n"
        offset = 1.0 if nmos_below else MIXED_REGION - 1.0
        rails.append(("vdd", low + offset - 0.25, low + offset + 0.3) if nmos_below
                     else ("vdd", low + offset - 0.3, low + offset + 0.25))
        tap(low + offset, "vdd")

for net, low, high in rails:
    box(top, "m1", LEFT_STRAPS[net], low, RIGHT_STRAPS[net], high)

# ---------------------------------------------------------------------------
# units
# ---------------------------------------------------------------------------
tracks = {}       # (row index, net) -> [x of drains]
gate_lines = {}   # row index of the gate line's region -> (net, y)


def rail_reach(index):
    edge, direction = rail_side(index)
    region = REGIONS[index] if direction > 0 else REGIONS[index - 1]
    if region == "mixed":
        return edge + direction * 0.45
    return edge + direction * 0.25


def draw_dummy(index, column):
    kind = ROWS[index][0]
    place_unit(unit_n if kind == "n" else unit_p, column, row_y[index])
    left, _, _, gate_left = column_x(column)
    edge, direction = rail_side(index)
    reach = rail_reach(index)
    for strip in (left + 0.07, left + UNIT_LENGTH - 0.23):
        box(top, "m1", strip, edge - direction * 0.5, strip + 0.16, reach)
    pad_y = edge + direction * 0.3
    box(top, "poly", gate_left, edge, gate_left + 4.0, edge + direction * 0.45)
    poly_pad(gate_left + 2.0, pad_y)
    box(top, "m1", gate_left + 1.855, pad_y, gate_left + 2.145, reach)


for index, (kind, orientation, content) in enumerate(ROWS):
    y = row_y[index]
    if content is None:
        for column in range(-1, COLUMNS + 1):
            draw_dummy(index, column)
        continue
    draw_dummy(index, -1)
    draw_dummy(index, COLUMNS)
    names = SINKS[content].split() if kind == "n" else grid()[content]
    edge, direction = rail_side(index)
    gate_edge, gate_direction = gate_side(index)
    for column, name in enumerate(names):
        left, drain, source, gate_left = column_x(column)
        if name in diode_cells:
            place_unit(diode_cells[name], column, y)
        else:
            place_unit(unit_n if kind == "n" else unit_p, column, y)
        if column % 2 == 0:
            box(top, "m1", source - 0.08, edge - direction * 0.5, source + 0.08, rail_reach(index))
        if name == "G" or name in diode_cells:
            box(top, "m1", drain - 0.08, gate_edge - gate_direction * 0.5, drain + 0.08,
                gate_edge + gate_direction * 0.4)
        else:
            tracks.setdefault((index, NET_NAME[name]), []).append(drain)

# ---------------------------------------------------------------------------
# gate regions
# ---------------------------------------------------------------------------
# Poly fills the gap between the rows over every working column, with a
# Metal1 line on contacts along the middle.
for index, region in enumerate(REGIONS):
    low = row_y[index] + UNIT_HEIGHT
    high = row_y[index + 1]
    if region == "gate":
        line_y = (low + high) / 2
        span = (low, high)
        net = "gate_p"
    elif region == "mixed":
        nmos_below = ROWS[index][0] == "n"
        line_y = low + 0.35 if nmos_below else high - 0.35
        span = (low, low + 0.5) if nmos_below else (high - 0.5, high)
        net = "gate_n"
    else:
        continue
    for column in range(COLUMNS):
        gate_left = column_x(column)[3]
        box(top, "poly", gate_left, span[0], gate_left + 4.0, span[1])
        for offset in (0.7, 2.0, 3.3):
            square(top, "cont", gate_left + offset, line_y, 0.08)
    x1 = LEFT_STRAPS["gate_p"] - 0.145 if net == "gate_p" else FIRST_PAIR
    box(top, "m1", x1, line_y - 0.16, ARRAY_RIGHT - UNIT_LENGTH - PAIR_GAP, line_y + 0.16)
    gate_lines[index] = (net, line_y)
    if net == "gate_p":
        stack(LEFT_STRAPS["gate_p"], line_y)
    else:
        stack(CENTRE_X + SPINES["gate_n"], line_y)

# ---------------------------------------------------------------------------
# drain tracks and spines
# ---------------------------------------------------------------------------
# Neighbouring source tracks alternate between Metal2 and Metal4, which cuts
# the coupling between cell nodes that an on switch hands to the output. The
# two output tracks of a sink row both stay on Metal2.
spine_span = {}
for index in range(len(ROWS)):
    nets = sorted({net for (row, net) in tracks if row == index},
                  key=lambda net: [NET_NAME[key] for key in NET_ORDER].index(net))
    if not nets:
        continue
    for number, (slot, net) in enumerate(zip(TRACK_SLOTS[len(nets)], nets)):
        y = row_y[index] + slot
        drains = tracks[index, net]
        spine = CENTRE_X + SPINES[net]
        layer = "m4" if number % 2 and ROWS[index][0] == "p" else "m2"
        box(top, layer, min(drains + [spine]) - 0.145, y - 0.10, max(drains + [spine]) + 0.145, y + 0.10)
        for x in drains:
            (stack_to_m4 if layer == "m4" else via1)(x, y)
        (via3 if layer == "m4" else via2)(spine, y)
        low, high = spine_span.get(net, (y, y))
        spine_span[net] = (min(low, y), max(high, y))
for net, y in gate_lines.values():
    if net == "gate_n":
        low, high = spine_span.get("gate_n", (y, y))
        spine_span["gate_n"] = (min(low, y), max(high, y))

# Both output spines run the same length.
output_top = max(spine_span["outp"][1], spine_span["outn"][1])
for net in ("outp", "outn"):
    spine_span[net] = (BUS_Y["outp"], output_top)

# ---------------------------------------------------------------------------
# switches and inverters
# ---------------------------------------------------------------------------
# Each pair is one two-finger device: outp strip, cell strip, outn strip.
# Both strips reach up past both buses, so outp and outn see the same metal.
for bit in BITS:
    net = f"cell{bit}"
    x = CENTRE_X + SPINES[net]
    width = SWITCH_WIDTHS[bit]
    bottom = SWITCH_TOP - width
    place(top, switches[width], x - 0.66, bottom)
    stack(x, SWITCH_TOP - width / 2)
    spine_span[net] = (SWITCH_TOP - width / 2, spine_span[net][1])
    for strip, bus in ((x - 0.51, "outp"), (x + 0.51, "outn")):
        box(top, "m1", strip - 0.08, SWITCH_TOP - 0.1, strip + 0.08, BUS_Y["outn"] + 0.16)
        via1(strip, BUS_Y[bus])

    # gates, pads below: trim_n on the outp finger, trim on the outn finger
    pad_y = bottom - 0.38
    for finger, name, pin_y in ((x - 0.255, f"trim{bit}_n", INVERTER_BOT + 2.8),
                                (x + 0.255, f"trim{bit}", INVERTER_BOT + 1.685)):
        box(top, "poly", finger - 0.065, pad_y, finger + 0.065, bottom)
        poly_pad(finger, pad_y)
        via1(finger, pad_y)
        box(top, "m2", finger - 0.10, pin_y, finger + 0.10, pad_y)
        via1(finger, pin_y)
        if name == f"trim{bit}":
            label(top, "m2_label", name, finger, INVERTER_TOP - 0.6)

    # inverter mirrored, so Y lies under the outp finger and A under the outn one
    place(top, inverter, x + 0.72, INVERTER_BOT, pya.Trans.M90)

for net, y in BUS_Y.items():
    strips = [CENTRE_X + SPINES[f"cell{bit}"] + (-0.51 if net == "outp" else 0.51) for bit in BITS]
    box(top, "m2", min(strips) - 0.145, y - 0.10, max(strips) + 0.145, y + 0.10)
    label(top, "m2_label", net, CENTRE_X + SPINES[net], y)

for net, (low, high) in spine_span.items():
    x = CENTRE_X + SPINES[net]
    box(top, "m3", x - 0.14, low - 0.145, x + 0.14, high + 0.145)
for net in ("outp", "outn"):
    via2(CENTRE_X + SPINES[net], BUS_Y[net])

# switch and inverter wells
switch_left = CENTRE_X + SPINES["cell5"] - 1.5
switch_right = CENTRE_X + SPINES["cell0"] + 1.5
box(top, "nwell", switch_left, INVERTER_BOT + 1.75, switch_right, SWITCH_TOP + 0.31)

# inverter rails
for net, y in (("vss", INVERTER_BOT), ("vdd", INVERTER_TOP)):
    strap = LEFT_STRAPS[net]
    box(top, "m1", strap, y - 0.22, RIGHT_STRAPS[net], y + 0.22)
    rails.append((net, y - 0.22, y + 0.22))

# ---------------------------------------------------------------------------
# unit reference
# ---------------------------------------------------------------------------
# One four-finger device: strips vss, refb, gate_p, refa, vss; every gate
# on bias_n.
reference_y = INVERTER_BOT + 0.6
place(top, reference, REFERENCE_X, reference_y)
strips = [REFERENCE_X + 0.15 + 0.51 * index for index in range(5)]
for x in (strips[0], strips[4]):
    box(top, "m1", x - 0.08, INVERTER_BOT, x + 0.08, reference_y + 0.1)
for x in (strips[1], strips[3]):
    box(top, "m1", x - 0.08, reference_y, x + 0.08, reference_y + 0.6)
bar_y = reference_y + 0.3 + 0.35
box(top, "poly", REFERENCE_X + 0.34, reference_y + 0.4, REFERENCE_X + 2.0, bar_y + 0.15)
poly_pad(REFERENCE_X + 1.17, bar_y)
label(top, "m1_label", "bias_n", REFERENCE_X + 1.17, bar_y)
tap(INVERTER_BOT, "vss", REFERENCE_X - 0.5, REFERENCE_X + 2.85)
via1(strips[2], reference_y + 0.15)
box(top, "m2", LEFT_STRAPS["gate_p"] - 0.145, reference_y + 0.05, strips[2] + 0.145, reference_y + 0.25)
via2(LEFT_STRAPS["gate_p"], reference_y + 0.15)
gate_p_lines = [y for net, y in gate_lines.values() if net == "gate_p"]
box(top, "m3", LEFT_STRAPS["gate_p"] - 0.14, reference_y, LEFT_STRAPS["gate_p"] + 0.14, max(gate_p_lines) + 0.145)

# ---------------------------------------------------------------------------
# wells, implants and straps
# ---------------------------------------------------------------------------
pmos_rows = [index for index, row in enumerate(ROWS) if row[0] == "p"]
nwell_low = row_y[pmos_rows[0]] - MIXED_REGION + 0.6
nwell_high = row_y[pmos_rows[-1]] + UNIT_HEIGHT + MIXED_REGION - 0.6
box(top, "nwell", -0.5, nwell_low, ARRAY_RIGHT + 0.5, nwell_high)
for first in pmos_rows[::2]:
    box(top, "psd", -0.18, row_y[first] - 0.3, ARRAY_RIGHT + 0.18, row_y[first + 1] + UNIT_HEIGHT + 0.3)

for straps in (LEFT_STRAPS, RIGHT_STRAPS):
    for net in ("vdd", "vss"):
        x = straps[net]
        ys = [(low + high) / 2 for rail, low, high in rails if rail == net]
        box(top, "m3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for y in ys:
            stack(x, y)

# ---------------------------------------------------------------------------
# ports
# ---------------------------------------------------------------------------
vdd_y = [(low + high) / 2 for net, low, high in rails if net == "vdd"]
vss_y = [(low + high) / 2 for net, low, high in rails if net == "vss"]
label(top, "m1_label", "vdd", CENTRE_X, vdd_y[0])
label(top, "m1_label", "vss", CENTRE_X, vss_y[0])

write(top, OUT)
