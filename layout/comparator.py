# ---------------------------------------------------------------------------
# comparator.py    StrongARM comparator and SR latch on kit cells
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/comparator.py -rd out=build/layout/comparator.gds
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, device, label, layout, place, square, stdcell, write  # noqa: E402

OUT = globals().get("out") or "build/layout/comparator.gds"

# ---------------------------------------------------------------------------
# heights, um
# ---------------------------------------------------------------------------
# The block is mirrored about x = 0: the minus side (inp, dinm, outm) on the
# left, the plus side on the right.
VSS_RAIL   = (0.0, 0.44)
CLOCK_Y    = 0.96
TAIL_Y     = 1.3
ROW1_Y     = 3.1
ROW2_Y     = 5.7
ROW1_PAD_Y = 2.7
ROW2_PAD_Y = {"inp": 8.1, "inn": 8.6}
LATCH_N_Y  = 9.2
CROSS_Y    = {"outp": 11.55, "outm": 12.05}
LATCH_P_Y  = 12.4
RESET_W    = 0.6
VDD_Y      = 15.12
CELL_H     = 3.78
TOP_VSS_Y  = VDD_Y + CELL_H

# ---------------------------------------------------------------------------
# columns, um
# ---------------------------------------------------------------------------
PAIR_X       = -1.53      # left edge of the input pair rows
DUMMY_X      = -3.63      # left edge of the left dummies
LATCH_X      = 0.4        # inner edge of the latch devices
RESET_X      = -3.2       # left edge of the left reset pair
BUFFER_X     = 0.49       # inner edge of the output inverters
NOR_X        = 2.0        # inner edge of the NOR cells
TRUNK        = {"inp": 2.3, "din": 3.05, "clk": 3.7, "decision": 4.3, "vss": 4.85}
DRAIN_ROW1_Y = ROW1_Y + 1.0
DRAIN_ROW2_Y = {"dinm": ROW2_Y + 0.6, "dinp": ROW2_Y + 1.4}
LATCH_SRC_Y  = LATCH_N_Y + 1.0
RESET_OUT_Y  = LATCH_P_Y + 0.3
EDGE         = 5.2

tail     = device("nmos", 2.0, 0.13, 2)
pair     = device("nmos", 4.0, 1.0, 2)
dummy    = device("nmos", 2.0, 1.0)
latch_n  = device("nmos", 2.0, 0.3)
latch_p  = device("pmos", 2.0, 0.3)
reset    = device("pmos", 2 * RESET_W, 0.13, 2)
buffer_n = device("nmos", 1.0, 0.13)
buffer_p = device("pmos", 0.3, 0.13)
nor      = stdcell("sg13g2_nor2_1")

top = layout.create_cell("comparator")


# ---------------------------------------------------------------------------
# mirrored drawing
# ---------------------------------------------------------------------------
def both(layer, x1, y1, x2, y2):
    box(top, layer, x1, y1, x2, y2)
    box(top, layer, -x1, y1, -x2, y2)


def place_both(cell, left_edge, y):
    place(top, cell, left_edge, y)
    place(top, cell, -left_edge, y, pya.Trans.M90)


def via1_at(x, y, mirrored=True):
    for sign in ((1, -1) if mirrored else (1,)):
        square(top, "via1", sign * x, y, 0.095)
        square(top, "m1", sign * x, y, 0.145, 0.16)
        square(top, "m2", sign * x, y, 0.145, 0.10)


def via2_at(x, y, mirrored=True, stacked=False):
    for sign in ((1, -1) if mirrored else (1,)):
        square(top, "via2", sign * x, y, 0.095)
        square(top, "m2", sign * x, y, *((0.195, 0.195) if stacked else (0.145, 0.10)))
        square(top, "m3", sign * x, y, 0.10, 0.145)


def contact_pad(x, y, mirrored=True, via=True):
    for sign in ((1, -1) if mirrored else (1,)):
        square(top, "poly", sign * x, y, 0.15)
        square(top, "cont", sign * x, y, 0.08)
        square(top, "m1", sign * x, y, 0.145, 0.16)
    if via:
        via1_at(x, y, mirrored)


def m2_line(x1, x2, y, mirrored=True):
    box(top, "m2", x1, y - 0.10, x2, y + 0.10)
    if mirrored:
        box(top, "m2", -x1, y - 0.10, -x2, y + 0.10)


def m3_line(x, y1, y2, mirrored=True):
    box(top, "m3", x - 0.10, y1, x + 0.10, y2)
    if mirrored:
        box(top, "m3", -x - 0.10, y1, -x + 0.10, y2)


# Contacts stay clear of the NOR cells, which bring their own.
def tap(y, kind, skip=()):
    box(top, "activ", -EDGE + 0.3, y - 0.15, EDGE - 0.3, y + 0.15)
    if kind == "p":
        box(top, "psd", -EDGE + 0.27, y - 0.18, EDGE - 0.27, y + 0.18)
    count = int((2 * EDGE - 1.0) / 0.5) + 1
    for index in range(count):
        x = -EDGE + 0.5 + 0.5 * index
        if not any(low - 0.3 < abs(x) < high + 0.3 for low, high in skip):
            square(top, "cont", x, y, 0.08)


# ---------------------------------------------------------------------------
# rails and wells
# ---------------------------------------------------------------------------
for y in (sum(VSS_RAIL) / 2, VDD_Y, TOP_VSS_Y):
    box(top, "m1", -EDGE, y - 0.22, EDGE, y + 0.22)
tap(sum(VSS_RAIL) / 2, "p")
tap(VDD_Y, "n", [(NOR_X, NOR_X + 1.92)])
tap(TOP_VSS_Y, "p", [(NOR_X, NOR_X + 1.92)])
box(top, "nwell", -EDGE, LATCH_P_Y - 0.31, EDGE, VDD_Y + 0.39)
box(top, "nwell", -EDGE, VDD_Y, EDGE, VDD_Y + 1.31)
box(top, "psd", RESET_X - 0.18, LATCH_P_Y - 0.3, -RESET_X + 0.18, LATCH_P_Y + 2.3)

# vss straps between the two vss rails
for x in (-TRUNK["vss"], TRUNK["vss"]):
    box(top, "m3", x - 0.2, sum(VSS_RAIL) / 2 - 0.2, x + 0.2, TOP_VSS_Y + 0.2)
    for y in (sum(VSS_RAIL) / 2, TOP_VSS_Y):
        square(top, "via1", x, y, 0.095)
        square(top, "via2", x, y, 0.095)
        square(top, "m2", x, y, 0.2)

# ---------------------------------------------------------------------------
# tail
# ---------------------------------------------------------------------------
place(top, tail, -0.66, TAIL_Y)
box(top, "poly", -0.32, CLOCK_Y - 0.15, 0.32, TAIL_Y - 0.1)
contact_pad(0.0, CLOCK_Y, mirrored=False)
both("m1", -0.59, VSS_RAIL[1] - 0.1, -0.43, TAIL_Y + 0.1)
box(top, "m1", -0.08, TAIL_Y + 0.9, 0.08, ROW2_Y + 0.1)

# ---------------------------------------------------------------------------
# input pair, cross-coupled, with dummies
# ---------------------------------------------------------------------------
# Row 1 holds the inp half at the left, row 2 the inp half at the right.
place(top, pair, PAIR_X, ROW1_Y)
place(top, pair, -PAIR_X, ROW2_Y, pya.Trans.M90)
for y in (ROW1_Y, ROW2_Y):
    place_both(dummy, DUMMY_X, y)

# gates
both("poly", -0.84, ROW1_PAD_Y - 0.15, -0.54, ROW1_Y)
contact_pad(0.69, ROW1_PAD_Y)
top_poly = ROW2_PAD_Y["inn"] + 0.15
both("poly", -1.19, ROW2_Y + 2.0, -0.19, top_poly)
contact_pad(0.69, ROW2_PAD_Y["inp"], mirrored=False)
contact_pad(-0.69, ROW2_PAD_Y["inn"], mirrored=False)
m2_line(-0.69, -TRUNK["inp"], ROW1_PAD_Y)
m2_line(0.69, -TRUNK["inp"], ROW2_PAD_Y["inp"], mirrored=False)
m2_line(-0.69, TRUNK["inp"], ROW2_PAD_Y["inn"], mirrored=False)
via2_at(-TRUNK["inp"], ROW1_PAD_Y)
via2_at(-TRUNK["inp"], ROW2_PAD_Y["inp"], mirrored=False)
via2_at(TRUNK["inp"], ROW2_PAD_Y["inn"], mirrored=False)
m3_line(-TRUNK["inp"], ROW1_PAD_Y - 0.145, ROW2_PAD_Y["inp"] + 0.145, mirrored=False)
m3_line(TRUNK["inp"], ROW1_PAD_Y - 0.145, ROW2_PAD_Y["inn"] + 0.145, mirrored=False)

# drains, out to the trunks
via1_at(-1.38, DRAIN_ROW1_Y)
m2_line(-1.38, -TRUNK["din"], DRAIN_ROW1_Y)
via1_at(1.38, DRAIN_ROW2_Y["dinm"], mirrored=False)
via1_at(-1.38, DRAIN_ROW2_Y["dinp"], mirrored=False)
m2_line(1.38, -TRUNK["din"], DRAIN_ROW2_Y["dinm"], mirrored=False)
m2_line(-1.38, TRUNK["din"], DRAIN_ROW2_Y["dinp"], mirrored=False)
via2_at(-TRUNK["din"], DRAIN_ROW1_Y)
via2_at(-TRUNK["din"], DRAIN_ROW2_Y["dinm"], mirrored=False)
via2_at(TRUNK["din"], DRAIN_ROW2_Y["dinp"], mirrored=False)

# dummies: gate and both diffusions on vss
for pad_y, strap in ((ROW1_PAD_Y, (ROW1_PAD_Y - 0.16, ROW1_PAD_Y + 0.16)),
                     (ROW2_PAD_Y["inp"], (ROW2_PAD_Y["inp"] - 0.16, ROW2_PAD_Y["inp"] + 0.16))):
    contact_pad(DUMMY_X + 0.84, pad_y, via=False)
    both("m1", DUMMY_X + 0.84, strap[0], DUMMY_X + 1.61, strap[1])
both("poly", DUMMY_X + 0.34, ROW1_PAD_Y - 0.15, DUMMY_X + 1.34, ROW1_Y)
both("poly", DUMMY_X + 0.34, ROW2_Y + 2.0, DUMMY_X + 1.34, ROW2_PAD_Y["inp"] + 0.15)
both("poly", DUMMY_X + 0.34, ROW1_Y + 2.0, DUMMY_X + 1.34, ROW2_Y)
both("m1", DUMMY_X + 0.07, VSS_RAIL[1] - 0.1, DUMMY_X + 0.23, ROW2_Y + 2.0)
both("m1", DUMMY_X + 1.45, VSS_RAIL[1] - 0.1, DUMMY_X + 1.61, ROW2_PAD_Y["inp"] + 0.16)

# ---------------------------------------------------------------------------
# latch
# ---------------------------------------------------------------------------
# Each side is an inverter column: NMOS below, PMOS above, one gate poly.
latch_left = -LATCH_X - 0.98
place_both(latch_n, latch_left, LATCH_N_Y)
place_both(latch_p, latch_left, LATCH_P_Y)
both("poly", latch_left + 0.34, LATCH_N_Y + 2.0, latch_left + 0.64, LATCH_P_Y)
inner = -LATCH_X - 0.15
outer = latch_left + 0.15
both("m1", inner - 0.08, LATCH_N_Y + 1.9, inner + 0.08, LATCH_P_Y + 0.1)

# cross-coupling: each side's gate pad sits away from its own drain strap
gate_pad = latch_left + 0.415
contact_pad(gate_pad, CROSS_Y["outp"], mirrored=False)
contact_pad(-gate_pad, CROSS_Y["outm"], mirrored=False)
via1_at(inner, CROSS_Y["outm"], mirrored=False)
via1_at(-inner, CROSS_Y["outp"], mirrored=False)
m2_line(inner, -gate_pad, CROSS_Y["outm"], mirrored=False)
m2_line(-inner, gate_pad, CROSS_Y["outp"], mirrored=False)

# sources: NMOS to dinm, PMOS to vdd
via1_at(outer, LATCH_SRC_Y)
m2_line(outer, -TRUNK["din"], LATCH_SRC_Y)
via2_at(-TRUNK["din"], LATCH_SRC_Y)
both("m1", outer - 0.08, LATCH_P_Y + 1.9, outer + 0.08, VDD_Y)

# ---------------------------------------------------------------------------
# reset devices
# ---------------------------------------------------------------------------
# Strips from the left: dinm, vdd, outm.
place_both(reset, RESET_X, LATCH_P_Y)
reset_pad_y = LATCH_P_Y - 0.35
both("poly", RESET_X + 0.34, reset_pad_y - 0.15, RESET_X + 0.98, LATCH_P_Y - 0.1)
contact_pad(RESET_X + 0.66, reset_pad_y)
m2_line(RESET_X + 0.66, -TRUNK["clk"], reset_pad_y)
via2_at(-TRUNK["clk"], reset_pad_y)
both("m1", RESET_X + 0.58, LATCH_P_Y + 0.5, RESET_X + 0.74, VDD_Y)
via1_at(RESET_X + 0.15, RESET_OUT_Y)
via2_at(RESET_X + 0.15, RESET_OUT_Y, stacked=True)
m3_line(RESET_X + 0.15, DRAIN_ROW1_Y - 0.145, RESET_OUT_Y + 0.145)
via1_at(RESET_X + 1.17, RESET_OUT_Y)
via1_at(inner, RESET_OUT_Y)
m2_line(RESET_X + 1.17, inner, RESET_OUT_Y)

# clock trunks from the tail to the reset gates
m2_line(-TRUNK["clk"], TRUNK["clk"], CLOCK_Y, mirrored=False)
via2_at(-TRUNK["clk"], CLOCK_Y)
m3_line(-TRUNK["clk"], CLOCK_Y - 0.145, reset_pad_y + 0.145)

# ---------------------------------------------------------------------------
# output inverters
# ---------------------------------------------------------------------------
# PMOS by the vdd rail, NMOS above it; drains on the outer strip.
buffer_left = -BUFFER_X - 0.81
buffer_p_y = VDD_Y + 0.7
buffer_n_y = VDD_Y + 1.7
buffer_pad_y = VDD_Y + 1.35
place_both(buffer_p, buffer_left, buffer_p_y)
place_both(buffer_n, buffer_left, buffer_n_y)
both("poly", buffer_left + 0.34, buffer_p_y + 0.3, buffer_left + 0.47, buffer_n_y)
contact_pad(buffer_left + 0.555, buffer_pad_y)
drain = buffer_left + 0.15
source = buffer_left + 0.66
both("m1", drain - 0.08, buffer_p_y + 0.2, drain + 0.08, buffer_n_y + 0.1)
both("m1", source - 0.08, VDD_Y, source + 0.08, buffer_p_y + 0.1)
both("m1", source - 0.08, buffer_n_y + 0.9, source + 0.08, TOP_VSS_Y)

# outm and outp up to the inverter gates
via1_at(inner, LATCH_P_Y + 1.8)
box(top, "m2", inner - 0.10, LATCH_P_Y + 1.8, inner + 0.10, buffer_pad_y + 0.10)
box(top, "m2", -inner - 0.10, LATCH_P_Y + 1.8, -inner + 0.10, buffer_pad_y + 0.10)
m2_line(inner, buffer_left + 0.555, buffer_pad_y)

# ---------------------------------------------------------------------------
# SR latch
# ---------------------------------------------------------------------------
# Both NOR cells flipped, vdd rail at the bottom; the left one also mirrored.
place(top, nor, NOR_X, TOP_VSS_Y, pya.Trans.M0)
place(top, nor, -NOR_X, TOP_VSS_Y, pya.Trans.R180)
pin_a = (NOR_X + 0.515, TOP_VSS_Y - 1.685)
pin_b = (NOR_X + 1.41, TOP_VSS_Y - 1.685)
pin_y = (NOR_X + 1.41, VDD_Y + 0.8)

# latch_set and latch_reset into pin A
via1_at(drain, pin_a[1])
via1_at(pin_a[0], pin_a[1])
m2_line(drain, -pin_a[0], pin_a[1])

# decision and decision_n, crossed on Metal3
for sign, y in ((1, VDD_Y + 0.8), (-1, VDD_Y + 1.35)):
    x_out = sign * pin_y[0]
    x_in = -sign * pin_b[0]
    via1_at(x_out, y, mirrored=False)
    via2_at(x_out, y, mirrored=False, stacked=True)
    box(top, "m3", -sign * TRUNK["decision"], y - 0.10, x_out, y + 0.10)
    m3_line(-sign * TRUNK["decision"], y - 0.10, pin_b[1] + 0.10, mirrored=False)
    box(top, "m3", -sign * TRUNK["decision"], pin_b[1] - 0.10, x_in, pin_b[1] + 0.10)
    via1_at(x_in, pin_b[1], mirrored=False)
    via2_at(x_in, pin_b[1], mirrored=False, stacked=True)

# ---------------------------------------------------------------------------
# ports
# ---------------------------------------------------------------------------
label(top, "m3_label", "inp", -TRUNK["inp"], (ROW1_PAD_Y + ROW2_PAD_Y["inp"]) / 2)
label(top, "m3_label", "inn", TRUNK["inp"], (ROW1_PAD_Y + ROW2_PAD_Y["inp"]) / 2)
label(top, "m2_label", "clk", 0.0, CLOCK_Y)
label(top, "m1_label", "decision", pin_y[0], pin_y[1])
label(top, "m1_label", "vdd", 0.0, VDD_Y)
label(top, "m1_label", "vss", 0.0, sum(VSS_RAIL) / 2)

write(top, OUT)
