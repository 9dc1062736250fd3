# ---------------------------------------------------------------------------
# input_network.py    coupling capacitors, gate bias and input short
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/input_network.py -rd out=build/layout/input_network.gds
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (box, device, label, layout, pcell, place, poly_contact, square,  # noqa: E402
                  via1, via2, via3, write)

OUT = globals().get("out") or "build/layout/input_network.gds"

# ---------------------------------------------------------------------------
# floor plan, um
# ---------------------------------------------------------------------------
# The capacitors stand in two rows about the channel's axis at y = 0, inp
# above and inn below, so each gp net is the mirror image of its gn net. The
# gate lines, the shorts and the bias resistors lie in the channel.
CAP_SIDE    = 51.6
CAP_X       = (0.6, 54.0)
CAP_Y       = 6.9
PLATE_EDGE  = CAP_Y - 0.6
RIGHT_EDGE  = CAP_X[1] + CAP_SIDE + 0.6

# gate lines on Metal3, the same length for all four nets
LINES       = {"gp_n": 4.4, "gp_p": 5.4, "gn_n": -4.4, "gn_p": -5.4}
LINE_HALF   = 0.2
LINE_START  = 51.9
TABS        = {"gp_n": (52.2, 1), "gn_n": (52.2, -1), "gp_p": (54.0, 1), "gn_p": (54.0, -1)}

BUS_Y       = 3.5
VDD_Y       = 1.0
SHORT_B_Y   = -0.6
SHORT_Y     = 2.48
VSS_Y       = -1.0

# channel row, left edges
BIAS_N_X    = 55.0
NTAP_X      = (56.8, 80.0)
PMOS_X      = 57.7
INVERTER_X  = (80.9, 83.0)
PTAP_X      = (84.5, 95.5)
NMOS_X      = 85.4
BIAS_P_X    = 96.5
RESISTOR_Y  = 0.83


# ---------------------------------------------------------------------------
# local helpers
# ---------------------------------------------------------------------------
def via4(cell, x, y):
    square(cell, "via4", x, y, 0.095)
    square(cell, "m4", x, y, 0.2)
    square(cell, "m5", x, y, 0.2)


def stub(cell, x, y_from, y_to):
    box(cell, "m2", x - 0.1, y_from, x + 0.1, y_to)
    via2(cell, x, y_to, "y")


def tap(cell, kind, x, low, high):
    box(cell, "activ", x, low, x + 0.3, high)
    box(cell, "m1", x, low, x + 0.3, high)
    if kind == "p":
        box(cell, "psd", x - 0.03, low - 0.03, x + 0.33, high + 0.03)
    count = int((high - low - 0.3) / 0.5) + 1
    first = (low + high) / 2 - 0.25 * (count - 1)
    for index in range(count):
        square(cell, "cont", x + 0.15, first + 0.5 * index, 0.08)


# ---------------------------------------------------------------------------
# short switch half
# ---------------------------------------------------------------------------
# Each short is two halves of half its fingers. The second half is the first
# turned by 180 degrees about the gate strap between them, so each gate net
# gets the same strips, the same crossing of the gate bar and the same bus.
# Even strips rise to the upper bus, odd strips fall to the lower one.
def switch_half(name, kind, width, fingers):
    half = layout.create_cell(name)
    height = width / fingers
    place(half, pcell(kind, w=f"{width}u", l="0.13u", ng=fingers), 0, 0)
    upper, lower = height / 2 + BUS_Y, height / 2 - BUS_Y
    gate_x = 0.51 * fingers + 0.65

    box(half, "poly", 0.34, height + 0.18, gate_x + 0.15, height + 0.48)
    poly_contact(half, gate_x, height + 0.33)
    box(half, "m1", gate_x - 0.1, height / 2, gate_x + 0.1, height + 0.33)

    for strip in range(fingers + 1):
        x = 0.15 + 0.51 * strip
        end = upper if strip % 2 == 0 else lower
        box(half, "m1", x - 0.08, min(end, height / 2), x + 0.08, max(end, height / 2))
        via1(half, x, end)
    for end, first in ((upper, 0), (lower, 1)):
        box(half, "m2", 0.15 + 0.51 * first - 0.36, end - 0.15, 0.15 + 0.51 * (fingers - first) + 0.36, end + 0.15)
    return half, height, gate_x


def place_switch(cell, half, height, gate_x, left):
    place(cell, half, left, -height / 2)
    place(cell, half, left + 2 * gate_x, height / 2, pya.Trans.R180)
    return left + gate_x


top = layout.create_cell("input_network")

# ---------------------------------------------------------------------------
# coupling capacitors
# ---------------------------------------------------------------------------
capacitor = pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
for x in CAP_X:
    place(top, capacitor, x, CAP_Y)
    place(top, capacitor, x, -CAP_Y, pya.Trans.M0)

# top plates joined in each row
for net, side in (("inp", 1), ("inn", -1)):
    y = side * (CAP_Y + CAP_SIDE / 2)
    box(top, "topmetal1", CAP_X[0] + CAP_SIDE - 4.0, y - 2.0, CAP_X[1] + 4.0, y + 2.0)
    label(top, "topmetal1_label", net, (CAP_X[0] + CAP_SIDE + CAP_X[1]) / 2, y)

# bottom plates down to the gate lines
for net, (x, side) in TABS.items():
    y = LINES[net]
    box(top, "m5", x - 0.25, y - 0.25 * side, x + 0.25, side * PLATE_EDGE)
    via4(top, x, y)
    via3(top, x, y)

for net, y in LINES.items():
    box(top, "m3", LINE_START, y - LINE_HALF, RIGHT_EDGE, y + LINE_HALF)
    label(top, "m3_label", net, RIGHT_EDGE - 0.3, y)

# ---------------------------------------------------------------------------
# shorts and inverter
# ---------------------------------------------------------------------------
pmos_half = switch_half("short_pmos_half", "pmos", 100, 20)
nmos_half = switch_half("short_nmos_half", "nmos", 36, 8)
pmos_gate = place_switch(top, *pmos_half, PMOS_X)
nmos_gate = place_switch(top, *nmos_half, NMOS_X)
nmos_end = 2 * nmos_gate - NMOS_X

# bus stubs at the middle strip of each half
for left, center, fingers, nets in ((PMOS_X, pmos_gate, 20, ("gp_n", "gn_n")),
                                    (NMOS_X, nmos_gate, 8, ("gp_p", "gn_p"))):
    middle = left + 0.15 + 0.51 * fingers / 2
    for x in (middle, 2 * center - middle):
        stub(top, x, BUS_Y, LINES[nets[0]])
        stub(top, x, -BUS_Y, LINES[nets[1]])

# inverter, short to short_b
pmos_inverter = device("pmos", 4.0)
nmos_inverter = device("nmos", 2.0)
place(top, pmos_inverter, INVERTER_X[0], -2.0)
place(top, nmos_inverter, INVERTER_X[1], -1.0)
for x, gate_top in ((INVERTER_X[0], 2.18), (INVERTER_X[1], 1.18)):
    box(top, "poly", x + 0.34, gate_top - 0.1, x + 0.47, SHORT_Y)
    poly_contact(top, x + 0.405, SHORT_Y)
box(top, "m1", INVERTER_X[0] + 0.26, SHORT_Y - 0.145, INVERTER_X[1] + 0.55, SHORT_Y + 0.145)
box(top, "m1", INVERTER_X[0] + 0.58, SHORT_B_Y - 0.1, INVERTER_X[1] + 0.23, SHORT_B_Y + 0.1)

# ---------------------------------------------------------------------------
# wells and taps
# ---------------------------------------------------------------------------
box(top, "nwell", NTAP_X[0] - 0.4, -2.81, INVERTER_X[0] + 1.12, 2.81)
for x in NTAP_X:
    tap(top, "n", x, -2.4, 2.4)
for x in PTAP_X:
    tap(top, "p", x, -2.4, 2.4)
box(top, "m1", NTAP_X[1], -0.1, INVERTER_X[0] + 0.23, 0.1)
box(top, "m1", INVERTER_X[1] + 0.58, -0.1, PTAP_X[0] + 0.3, 0.1)

# ---------------------------------------------------------------------------
# gate bias resistors
# ---------------------------------------------------------------------------
# Each pair is mirrored about the axis, bias net in the middle, far enough
# apart that their pSD and EXTBlock leave no notch.
resistor = pcell("rhigh", w="0.5u", l="2.5u", b="0")
for x, nets, bias in ((BIAS_N_X, ("gp_n", "gn_n"), "bias_n"), (BIAS_P_X, ("gp_p", "gn_p"), "bias_p")):
    place(top, resistor, x, RESISTOR_Y)
    place(top, resistor, x, -RESISTOR_Y, pya.Trans.M0)
    box(top, "m1", x + 0.1, -RESISTOR_Y + 0.28, x + 0.4, RESISTOR_Y - 0.28)
    label(top, "m1_label", bias, x + 0.25, 0.0)
    for net, side in zip(nets, (1, -1)):
        via1(top, x + 0.25, side * (RESISTOR_Y + 2.78), "y")
        stub(top, x + 0.25, side * (RESISTOR_Y + 2.78), LINES[net])

# ---------------------------------------------------------------------------
# supplies and controls
# ---------------------------------------------------------------------------
# Every line over a short crosses both of its halves, so it meets as many
# strips of one gate net as of the other.
for y, low, high, net in ((VDD_Y, NTAP_X[0] + 0.15, NTAP_X[1] + 0.15, "vdd"),
                          (VSS_Y, PTAP_X[0] + 0.15, PTAP_X[1] + 0.15, "vss")):
    box(top, "m2", low - 0.1, y - 0.1, high + 0.1, y + 0.1)
    via1(top, low, y)
    via1(top, high, y)
    label(top, "m2_label", net, (low + high) / 2, y)

box(top, "m2", PMOS_X, SHORT_B_Y - 0.1, INVERTER_X[0] + 1.2, SHORT_B_Y + 0.1)
via1(top, pmos_gate, SHORT_B_Y)
via1(top, INVERTER_X[0] + 1.1, SHORT_B_Y)

inverter_gate = INVERTER_X[1] + 0.405
via1(top, inverter_gate, SHORT_Y, "y")
box(top, "m2", inverter_gate - 0.1, 0.0, inverter_gate + 0.1, SHORT_Y)
box(top, "m2", inverter_gate - 0.1, -0.1, nmos_end, 0.1)
via1(top, nmos_gate, 0.0)
label(top, "m2_label", "short", inverter_gate, 0.0)

write(top, OUT)
