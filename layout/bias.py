# ---------------------------------------------------------------------------
# bias.py    beta-multiplier reference, output diode and start-up
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/bias.py -rd out=build/layout/bias.gds
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (box, device, label, layout, pcell, place, poly_contact, square,  # noqa: E402
                  via1, via2, via3, write)

OUT = globals().get("out") or "build/layout/bias.gds"

# ---------------------------------------------------------------------------
# floor plan, um
# ---------------------------------------------------------------------------
# Self-cascodes at the left, the 3 x 3 core beside them with its trunks on
# both sides, the PMOS mirrors above, the decoupling capacitor at the right
# with the core resistor and the start-up devices above it.
CASCODE_X   = (1.0, 5.6, 7.56)
CASCODE_TOP = 40.0

CORE_X      = 14.0
CORE_PITCH  = (3.6, 13.0)
CORE_Y      = 1.0
CORE_MAP    = ["xmn2 xmn2 xmn2",
               "xmn2 xmn1 xmn2",
               "xmn2 xmn2 xmn2"]

# gap buses above each core row, from the row's top edge
NG_RISE, X2_RISE, NR_RISE = 0.43, 1.1, 1.8

TRUNK = {"ng": 12.0, "x2": 12.6, "nr": 13.2, "x2_right": 24.5, "nr_right": 25.1}

PMOS_X      = [1.0 + 3.5 * index for index in range(6)]
PMOS_ROLE   = ["xmpout", "xmpout", "xmp1", "xmp2", "xmpout", "xmpout"]
PMOS_Y      = 44.0
PMOS_TOP    = PMOS_Y + 16.0
PG_Y, BIAS_Y, NG_Y = PMOS_TOP + 0.43, PMOS_TOP + 1.1, PMOS_TOP + 1.8
PG_TRUNK    = 10.0

CAP_ORIGIN  = (26.8, -1.0)
CAP_SIDE    = 36.5
RING_TOP    = CAP_ORIGIN[1] + CAP_SIDE + 0.3
RESISTOR    = (55.0, 39.2)

STARTUP_Y   = 47.0
TAP_Y       = 44.6
PULL        = (23.2, 54.0)
KICK_X      = 31.0
SENSE_X     = 33.0
DIODE_X     = [35.4, 36.9, 38.4, 39.9]
BIAS_RISER  = 42.0
PLATE_TIE   = (44.5, 46.0)


# ---------------------------------------------------------------------------
# local helpers
# ---------------------------------------------------------------------------
def stack(cell, x, y, upto, start=1):
    if start == 1:
        via1(cell, x, y)
    if upto >= 3:
        via2(cell, x, y)
    if upto >= 4:
        via3(cell, x, y)
        square(cell, "m4", x, y, 0.19)
    if upto >= 5:
        square(cell, "via4", x, y, 0.095)
        square(cell, "m5", x, y, 0.19)


def plate_via(cell, x, y):
    square(cell, "via4", x, y, 0.095)
    square(cell, "m4", x, y, 0.19)
    square(cell, "m5", x, y, 0.19)


def hline(cell, layer, y, x1, x2, half=0.1):
    box(cell, layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vline(cell, layer, x, y1, y2, half=0.1):
    box(cell, layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def tap(cell, kind, x1, y1, x2, y2):
    box(cell, "activ", x1, y1, x2, y2)
    box(cell, "m1", x1, y1, x2, y2)
    if kind == "p":
        box(cell, "psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    along_x = x2 - x1 > y2 - y1
    length = (x2 - x1) if along_x else (y2 - y1)
    count = int((length - 0.3) / 0.5) + 1
    start = ((x1 + x2) if along_x else (y1 + y2)) / 2 - 0.25 * (count - 1)
    for index in range(count):
        if along_x:
            square(cell, "cont", start + 0.5 * index, (y1 + y2) / 2, 0.08)
        else:
            square(cell, "cont", (x1 + x2) / 2, start + 0.5 * index, 0.08)


# Gate pad above a vertical device: the gate poly is carried up to a contact.
def gate_pad(cell, x, gate_left, gate_right, poly_top, pad_y):
    box(cell, "poly", gate_left, poly_top - 0.05, gate_right, pad_y + 0.15)
    poly_contact(cell, x, pad_y, grow=0.03)


top = layout.create_cell("bias")

# ---------------------------------------------------------------------------
# self-cascodes
# ---------------------------------------------------------------------------
# Four copies of xmc2 on either side of xmc1, one gate bar over all nine.
# xmc1's drain meets the bar at its contact, which makes the ng diode.
cascode_group = pcell("nmos", w="160u", l="0.5u", ng=4)
cascode_single = pcell("nmos", w="40u", l="0.5u", ng=1)
place(top, cascode_group, CASCODE_X[0], 0.0)
place(top, cascode_single, CASCODE_X[1], 0.0)
place(top, cascode_group, CASCODE_X[2], 0.0)

box(top, "poly", CASCODE_X[0] + 0.34, CASCODE_TOP + 0.18, CASCODE_X[2] + 3.48, CASCODE_TOP + 0.68)
ng_tap = CASCODE_X[1] + 1.03
poly_contact(top, ng_tap, CASCODE_TOP + 0.43, grow=0.03)
vline(top, "m1", ng_tap, CASCODE_TOP, CASCODE_TOP + 0.43, 0.08)
via1(top, ng_tap, CASCODE_TOP + 0.43)
hline(top, "m2", CASCODE_TOP + 0.43, ng_tap, TRUNK["ng"])
via2(top, TRUNK["ng"], CASCODE_TOP + 0.43)

pg_strips, x2_strips = [], []
for left in (CASCODE_X[0], CASCODE_X[2]):
    for strip in range(5):
        (x2_strips if strip % 2 == 0 else pg_strips).append(left + 0.15 + 0.88 * strip)
for x in pg_strips:
    vline(top, "m1", x, CASCODE_TOP, CASCODE_TOP + 1.2, 0.08)
    via1(top, x, CASCODE_TOP + 1.2)
hline(top, "m2", CASCODE_TOP + 1.2, pg_strips[0], pg_strips[-1], 0.15)
for x in x2_strips:
    vline(top, "m1", x, 0.0, -0.8, 0.08)
    via1(top, x, -0.8)
hline(top, "m2", -0.8, x2_strips[0], TRUNK["x2"], 0.15)
via2(top, TRUNK["x2"], -0.8)

# ---------------------------------------------------------------------------
# core, 3 x 3 common centroid
# ---------------------------------------------------------------------------
core_unit = device("nmos", 10.0, 2.0)
rows = [line.split() for line in reversed(CORE_MAP)]
for row, names in enumerate(rows):
    bottom = CORE_Y + CORE_PITCH[1] * row
    summit = bottom + 10.0
    for column, name in enumerate(names):
        left = CORE_X + CORE_PITCH[0] * column
        place(top, core_unit, left, bottom)
        gate_pad(top, left + 1.34, left + 0.34, left + 2.34, summit + 0.18, summit + NG_RISE)
        via1(top, left + 1.34, summit + NG_RISE)
        source, drain = left + 0.15, left + 2.53
        vline(top, "m1", drain, summit, summit + X2_RISE, 0.08)
        vline(top, "m1", source, bottom, bottom - (3.0 - NR_RISE), 0.08)
        if name == "xmn2":
            via1(top, drain, summit + X2_RISE)
            via1(top, source, bottom - (3.0 - NR_RISE))
        else:
            stack(top, source, bottom - (3.0 - NR_RISE), 4)
            stack(top, drain, summit + X2_RISE, 4)
            reference = (source, bottom - (3.0 - NR_RISE), drain, summit + X2_RISE)

core_right = CORE_X + 2 * CORE_PITCH[0] + 2.68
columns = [CORE_X + CORE_PITCH[0] * column for column in range(3)]
for row in range(3):
    summit = CORE_Y + CORE_PITCH[1] * row + 10.0
    hline(top, "m2", summit + NG_RISE, TRUNK["ng"], columns[2] + 1.34, 0.15)
    via2(top, TRUNK["ng"], summit + NG_RISE)

    # drains of this row and sources of the next, split around xmn1
    for net, y, rise_row in (("x2", summit + X2_RISE, row), ("nr", summit + NR_RISE, row + 1)):
        if rise_row > 2:
            continue
        strip = 2.53 if net == "x2" else 0.15
        if "xmn1" in rows[rise_row]:
            hline(top, "m2", y, TRUNK[net], columns[0] + strip, 0.15)
            hline(top, "m2", y, columns[2] + strip, TRUNK[net + "_right"], 0.15)
        else:
            hline(top, "m2", y, TRUNK[net], TRUNK[net + "_right"], 0.15)
        via2(top, TRUNK[net], y)
        via2(top, TRUNK[net + "_right"], y)

# sources of the bottom row
hline(top, "m2", CORE_Y - (3.0 - NR_RISE), TRUNK["nr"], TRUNK["nr_right"], 0.15)
via2(top, TRUNK["nr"], CORE_Y - (3.0 - NR_RISE))
via2(top, TRUNK["nr_right"], CORE_Y - (3.0 - NR_RISE))

first_gap = CORE_Y + 10.0
vline(top, "m3", TRUNK["ng"], first_gap + NG_RISE, NG_Y)
vline(top, "m3", TRUNK["x2"], -0.8, first_gap + 2 * CORE_PITCH[1] + X2_RISE)
vline(top, "m3", TRUNK["nr"], CORE_Y - (3.0 - NR_RISE), first_gap + CORE_PITCH[1] + NR_RISE)
vline(top, "m3", TRUNK["x2_right"], first_gap + X2_RISE, first_gap + 2 * CORE_PITCH[1] + X2_RISE)
vline(top, "m3", TRUNK["nr_right"], CORE_Y - (3.0 - NR_RISE), RESISTOR[1] + 0.5)

# substrate taps along the bottom and the left edge, tied to the plate
tap(top, "p", 0.2, -2.4, 25.8, -2.1)
tap(top, "p", 0.2, -2.1, 0.5, CASCODE_TOP)
stack(top, 25.6, -2.25, 4)
hline(top, "m4", -2.25, 25.6, CAP_ORIGIN[0] - 0.3, 0.19)
vline(top, "m4", CAP_ORIGIN[0] - 0.3, -2.25, CAP_ORIGIN[1] - 0.3, 0.19)
plate_via(top, CAP_ORIGIN[0] - 0.3, CAP_ORIGIN[1] - 0.3)

# xmn1's source to the capacitor's plate (vss), its drain to xmc1's source
vss_source_x, vss_source_y, x1_x, x1_y = reference
hline(top, "m4", vss_source_y, vss_source_x, CAP_ORIGIN[0] - 0.3, 0.19)
plate_via(top, CAP_ORIGIN[0] - 0.3, vss_source_y)
x1_strip = CASCODE_X[1] + 0.15
hline(top, "m4", x1_y, x1_strip, x1_x, 0.19)
stack(top, x1_strip, x1_y, 4)

# ---------------------------------------------------------------------------
# PMOS mirrors
# ---------------------------------------------------------------------------
mirror = device("pmos", 16.0, 2.0)
box(top, "nwell", 0.4, TAP_Y - 2.4, PULL[0] + 6.6, PMOS_TOP + 0.31)
tap(top, "n", PMOS_X[0], PMOS_Y - 1.2, PULL[0] + 5.8, PMOS_Y - 0.9)
for left, role in zip(PMOS_X, PMOS_ROLE):
    place(top, mirror, left, PMOS_Y)
    gate_pad(top, left + 1.34, left + 0.34, left + 2.34, PMOS_TOP + 0.18, PG_Y)
    via1(top, left + 1.34, PG_Y)
    vline(top, "m1", left + 0.15, PMOS_Y, PMOS_Y - 1.0, 0.08)
    drain = left + 2.53
    end = {"xmpout": BIAS_Y, "xmp1": NG_Y, "xmp2": PG_Y}[role]
    vline(top, "m1", drain, PMOS_TOP, end, 0.08)
    via1(top, drain, end)
    if role == "xmp1":
        hline(top, "m2", NG_Y, drain, TRUNK["ng"])
        via2(top, TRUNK["ng"], NG_Y)

hline(top, "m2", PG_Y, PMOS_X[0] + 1.34, KICK_X + 1.03, 0.15)
hline(top, "m2", BIAS_Y, PMOS_X[0] + 2.53, BIAS_RISER, 0.15)
via2(top, PG_TRUNK, PG_Y)
via2(top, PG_TRUNK, CASCODE_TOP + 1.2)
vline(top, "m3", PG_TRUNK, CASCODE_TOP + 1.2, PG_Y)

# ---------------------------------------------------------------------------
# decoupling capacitor and core resistor
# ---------------------------------------------------------------------------
place(top, pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u"), *CAP_ORIGIN)

resistor = pcell("rppd", w="1u", l="27.5u", b="0")
place(top, resistor, RESISTOR[0], RESISTOR[1], pya.Trans.R90)
nr_pin = (RESISTOR[0] - 27.78, RESISTOR[1] + 0.5)
vss_pin = (RESISTOR[0] + 0.28, RESISTOR[1] + 0.5)
via2(top, TRUNK["nr_right"], nr_pin[1])
hline(top, "m2", nr_pin[1], TRUNK["nr_right"], nr_pin[0])
via1(top, *nr_pin)
stack(top, *vss_pin, 4)
vline(top, "m4", vss_pin[0], vss_pin[1], RING_TOP, 0.19)
plate_via(top, vss_pin[0], RING_TOP)

# ---------------------------------------------------------------------------
# start-up and output diode
# ---------------------------------------------------------------------------
tap(top, "p", KICK_X - 0.3, TAP_Y, PLATE_TIE[0] - 1.0, TAP_Y + 0.3)
stack(top, PLATE_TIE[0] - 1.5, TAP_Y + 0.15, 4)
vline(top, "m4", PLATE_TIE[0] - 1.5, TAP_Y + 0.15, RING_TOP, 0.19)
plate_via(top, PLATE_TIE[0] - 1.5, RING_TOP)
label(top, "m1_label", "vss", PLATE_TIE[0] - 3.0, TAP_Y + 0.15)

# pull-up, gate on vss
pull = device("pmos", 0.15, 5.0)
place(top, pull, *PULL)
vline(top, "m1", PULL[0] + 0.15, PULL[1] + 0.15, PMOS_Y - 1.0, 0.08)
gate_pad(top, PULL[0] + 2.87, PULL[0] + 2.72, PULL[0] + 3.02, PULL[1] + 0.405, PULL[1] + 0.85)
vline(top, "m1", PULL[0] + 2.87, PULL[1] + 0.85, TAP_Y + 0.15)
hline(top, "m1", TAP_Y + 0.15, PULL[0] + 2.87, KICK_X - 0.3)
kick_y = PULL[1] + 1.8
vline(top, "m1", PULL[0] + 5.59, PULL[1] + 0.15, kick_y, 0.08)
via1(top, PULL[0] + 5.59, kick_y)

# sense, kick and diodes stand on the tap row
sense = device("nmos", 1.0, 0.5)
kick = device("nmos", 0.3, 0.5)
diode = device("nmos", 0.3)
place(top, kick, KICK_X, STARTUP_Y)
place(top, sense, SENSE_X, STARTUP_Y)
for x in DIODE_X:
    place(top, diode, x, STARTUP_Y)
    vline(top, "m1", x + 0.15, STARTUP_Y, TAP_Y + 0.3, 0.08)
    gate_pad(top, x + 0.405, x + 0.34, x + 0.47, STARTUP_Y + 0.48, STARTUP_Y + 0.85)
    box(top, "m1", x + 0.26, STARTUP_Y + 0.7, x + 0.74, STARTUP_Y + 1.0)
    vline(top, "m1", x + 0.66, STARTUP_Y + 0.3, STARTUP_Y + 1.0, 0.08)
    via1(top, x + 0.66, STARTUP_Y + 0.85)
hline(top, "m2", STARTUP_Y + 0.85, DIODE_X[0] + 0.66, BIAS_RISER, 0.15)
vline(top, "m2", BIAS_RISER, PLATE_TIE[1], BIAS_Y)
label(top, "m2_label", "bias_n", BIAS_RISER, BIAS_Y)

# sense: source to the tap, gate on bias_n, drain to kick
vline(top, "m1", SENSE_X + 0.15, STARTUP_Y, TAP_Y + 0.3, 0.08)
gate_pad(top, SENSE_X + 0.59, SENSE_X + 0.34, SENSE_X + 0.84, STARTUP_Y + 1.18, STARTUP_Y + 1.6)
via1(top, SENSE_X + 0.59, STARTUP_Y + 1.6)
hline(top, "m2", STARTUP_Y + 1.6, SENSE_X + 0.59, BIAS_RISER)
vline(top, "m1", SENSE_X + 1.03, STARTUP_Y + 1.0, kick_y, 0.08)
via1(top, SENSE_X + 1.03, kick_y)

# kick: gate on kick, source to ng, drain to pg
gate_pad(top, KICK_X + 0.59, KICK_X + 0.34, KICK_X + 0.84, STARTUP_Y + 0.48, STARTUP_Y + 1.6)
via1(top, KICK_X + 0.59, STARTUP_Y + 1.6)
vline(top, "m2", KICK_X + 0.59, STARTUP_Y + 1.6, kick_y)
hline(top, "m2", kick_y, PULL[0] + 5.59, SENSE_X + 1.03)
vline(top, "m1", KICK_X + 1.03, STARTUP_Y + 0.3, PG_Y, 0.08)
via1(top, KICK_X + 1.03, PG_Y)
vline(top, "m1", KICK_X + 0.15, STARTUP_Y, STARTUP_Y - 0.9, 0.08)
stack(top, KICK_X + 0.15, STARTUP_Y - 0.9, 3)
hline(top, "m3", STARTUP_Y - 0.9, TRUNK["ng"], KICK_X + 0.15)

# ---------------------------------------------------------------------------
# capacitor's top plate to bias_n, labels
# ---------------------------------------------------------------------------
box(top, "topmetal1", PLATE_TIE[0] - 1.0, CAP_ORIGIN[1] + CAP_SIDE - 2.0, PLATE_TIE[0] + 1.0, PLATE_TIE[1] + 1.0)
square(top, "topvia1", PLATE_TIE[0], PLATE_TIE[1], 0.21)
square(top, "m5", *PLATE_TIE, 0.4)
stack(top, *PLATE_TIE, 5, start=2)
hline(top, "m2", PLATE_TIE[1], BIAS_RISER, PLATE_TIE[0])

label(top, "m1_label", "vdd", PMOS_X[0] + 1.0, PMOS_Y - 1.05)

write(top, OUT)
