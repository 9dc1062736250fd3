# ---------------------------------------------------------------------------
# load.py    inverter load with its loops, drawn on kit PCells
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/load.py -rd out=build/layout/load.gds
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (LAYER, box, device, label, layout, pcell, place, square,  # noqa: E402
                  stack_to_m3, via1, via2, via3, write)
from unit_cell import OUTER_STRAP, half_cell, unit_cells  # noqa: E402
from unit_cell import SOURCE_X as TAIL_X  # noqa: E402

OUT = globals().get("out") or "build/layout/load.gds"

def via4(cell, x, y):
    square(cell, "via4", x, y, 0.095)
    square(cell, "m4", x, y, 0.145, 0.36)
    square(cell, "m5", x, y, 0.36, 0.145)


def stack_m3_to_m5(cell, x, y):
    via3(cell, x, y)
    via4(cell, x, y)


def hline(cell, layer, x1, x2, y, half=0.1):
    box(cell, layer, x1, y - half, x2, y + half)


def vline(cell, layer, x, y1, y2, half=0.1):
    box(cell, layer, x - half, y1, x + half, y2)


# ---------------------------------------------------------------------------
# gm3 unit
# ---------------------------------------------------------------------------
# The array's unit cell with tail sources in place of the switches. The
# tails are 0.2 um and 0.4 um wider than the switches, so every part above
# the NMOS tail moves up by 0.2 um and the supply rail by 0.6 um.
UNIT_WIDTH  = 5.4
NMOS_TAIL_Y = 0.72
NMOS_PAIR_Y = 2.04
PMOS_PAIR_Y = 5.64
PMOS_TAIL_Y = 5.90
GATE_LINES  = {"gn_n": 1.30, "gp_n": 2.85, "gp_p": 5.13, "gn_p": 7.70}
BAR_Y       = (3.78, 4.20)
UNIT_VSS    = (0.0, 0.44)
UNIT_VDD    = (8.71, 9.15)
UNIT_PTAP   = (0.07, 0.37)
UNIT_NTAP   = (8.78, 9.08)
UNIT_NWELL  = (5.33, 9.32)
XN_STRIPE   = OUTER_STRAP
XP_STRIPE   = UNIT_WIDTH - XN_STRIPE
NMOS_TAIL_PAD = (0.42, NMOS_TAIL_Y + 1.54)
PMOS_TAIL_PAD = (0.85, PMOS_TAIL_Y - 0.325)

half = half_cell("load_unit_half", (1.2, 2.4), (NMOS_TAIL_Y, NMOS_PAIR_Y, PMOS_PAIR_Y, PMOS_TAIL_Y),
                 GATE_LINES, (NMOS_TAIL_PAD, PMOS_TAIL_PAD), (UNIT_VSS[1], UNIT_VDD[0]))
units = unit_cells("load_unit", half, UNIT_WIDTH, BAR_Y)

# The inverted half's tails are off: their gate landings drop to the rails.
for unit in units:
    for (pad_x, pad_y), rail in ((NMOS_TAIL_PAD, UNIT_VSS), (PMOS_TAIL_PAD, UNIT_VDD)):
        rail_y = sum(rail) / 2
        stack_to_m3(unit, UNIT_WIDTH - pad_x, rail_y, "y")
        vline(unit, "m3", UNIT_WIDTH - pad_x, min(rail_y, pad_y), max(rail_y, pad_y))


# ---------------------------------------------------------------------------
# transistor with straps
# ---------------------------------------------------------------------------
# Drains toward the row's middle, sources toward its rail, the gate bar on
# the source side with its contact left of the device. side is +1 when the
# drains face up. Returns the gate pad and the drain and source columns.
def mos(cell, kind, width, length, fingers, x, drain_edge, side, rail=None, strap=None):
    master = device(kind, width, length, fingers)
    active = pya.Region(master.begin_shapes_rec(LAYER["activ"])).bbox().to_dtype(layout.dbu)
    gates = pya.Region(master.begin_shapes_rec(LAYER["poly"])).bbox().to_dtype(layout.dbu)
    metal = pya.Region(master.begin_shapes_rec(LAYER["m1"])).merged()
    columns = sorted(x + shape.bbox().center().x * layout.dbu for shape in metal.each())
    bottom = drain_edge - active.height() if side > 0 else drain_edge
    place(cell, master, x, bottom)
    poly_end = bottom + (gates.bottom if side > 0 else gates.top)
    bar = (poly_end, poly_end - side * 0.30)
    gate = (x - 0.45, sum(bar) / 2)
    box(cell, "poly", gate[0] - 0.15, bar[0], x + gates.right, bar[1])
    square(cell, "cont", gate[0], gate[1], 0.08)
    box(cell, "m1", gate[0] - 0.175, gate[1] - 0.145, gate[0] + 0.145, gate[1] + 0.145)
    via1(cell, gate[0], gate[1], "y")
    drains, sources = columns[1::2], columns[0::2]
    centre = bottom + active.height() / 2
    if strap is not None:
        for column in drains:
            box(cell, "m1", column - 0.08, min(centre, strap), column + 0.08, max(centre, strap))
    if rail is not None:
        for column in sources:
            box(cell, "m1", column - 0.08, min(centre, rail), column + 0.08, max(centre, rail))
    return {"gate": gate, "drains": drains, "sources": sources, "right": columns[-1] + 0.08}


# ---------------------------------------------------------------------------
# floorplan, um
# ---------------------------------------------------------------------------
# The p side lies above the axis y = 0 and the n side is its mirror image.
# From the axis outward: the shared centre band, a device row, a channel of
# bias lines, a row of gate-bias resistors and a row of MIM capacitors.
ROW_Y      = 7.0                 # device row, vss rail at its bottom
ROW_MIDDLE = 4.15                # drain straps, from the row's bottom
ROW_VSS    = (0.0, 0.44)
ROW_PTAP   = (0.07, 0.37)
ROW_VDD    = (8.0, 8.44)
ROW_NTAP   = (8.07, 8.37)
ROW_NWELL  = (4.15, 8.61)
RES_Y      = 20.0                # resistor bodies start here
CAP_Y      = 30.6                # bottom edge of the capacitors' Metal5
WIDTH      = 125.1
BIAS_LINES = {"bias_n": 19.0, "cm_gate": 18.5, "vbl": 18.0, "vb3n": 17.5, "vb3p": 17.0}
X_BUS      = 5.4                 # xp on Metal4, over the centre band's edge
RAIL_RIGHT = 128.2
RX_LEFT    = 109.32              # xp end of the sense divider
GCM_X      = {"gcm_n": 126.0, "gcm_p": 126.6}
GCM_TRACK  = {"gcm_n": 2.0, "gcm_p": 6.5}
VSS_LINE   = 16.4                # zone of the shared resistors
VSS_TIE    = 124.6

# capacitors by the left edge of their Metal5, and their size
CAPS = {"c2n": (0.0, 18.3), "c2p": (21.1, 18.3), "cln": (42.2, 14.1), "clp": (59.1, 14.1),
        "c3n": (76.0, 14.1), "c3p": (92.9, 14.1)}
X_DROP = 41.4

# gm3 row, centred on the axis
GM3_X = 78.2
GM3_Y = -(UNIT_VDD[1]) / 2


def row(y):
    return ROW_Y + y


def rhigh(cell, length, stripes, x, y=RES_Y):
    """A bent rhigh with its body's corner at (x, y); the l that gives the schematic's length."""
    stripe = round((length - (stripes - 1) * 0.6773) / stripes, 2)
    place(cell, pcell("rhigh", w="0.5u", l=f"{stripe}u", b=stripes - 1), x, y)
    return x + 0.25, x + 0.25 + (stripes - 1) * 0.68


def rails(cell, x1, x2, y, vss, vdd, ptap, ntap, nwell):
    """Supply rails of a device row, with taps and the PMOS well."""
    box(cell, "m1", x1, y + vss[0], x2, y + vss[1])
    box(cell, "m1", x1, y + vdd[0], x2, y + vdd[1])
    box(cell, "activ", x1 + 0.1, y + ptap[0], x2 - 0.1, y + ptap[1])
    box(cell, "psd", x1 + 0.07, y + ptap[0] - 0.03, x2 - 0.07, y + ptap[1] + 0.03)
    box(cell, "activ", x1 + 0.3, y + ntap[0], x2 - 0.3, y + ntap[1])
    box(cell, "nwell", x1, y + nwell[0], x2, y + nwell[1])
    for index in range(int((x2 - x1 - 0.9) / 0.6) + 1):
        square(cell, "cont", x1 + 0.45 + 0.6 * index, y + sum(ptap) / 2, 0.08)
        square(cell, "cont", x1 + 0.45 + 0.6 * index, y + sum(ntap) / 2, 0.08)


def capacitor(cell, left, size):
    place(cell, pcell("cmim", w=f"{size}u", l=f"{size}u"), left + 0.6, CAP_Y + 0.6)


def top_plate_bridge(cell, x1, x2, y=CAP_Y + 4.0):
    box(cell, "topmetal1", x1, y, x2, y + 2.0)


def inverter_pair(cell, nmos, pmos, left):
    """An NMOS and a PMOS of one row whose drains share the row's middle strap."""
    n = mos(cell, "nmos", *nmos, left[0], row(ROW_MIDDLE - 0.4), 1, rail=row(sum(ROW_VSS) / 2), strap=row(ROW_MIDDLE))
    p = mos(cell, "pmos", *pmos, left[1], row(ROW_MIDDLE + 0.4), -1, rail=row(sum(ROW_VDD) / 2), strap=row(ROW_MIDDLE))
    return n, p


def gate_to_plate(cell, gate, top=CAP_Y + 0.3):
    """A gate pad's Metal3 line up to its capacitor's bottom plate."""
    via2(cell, gate[0], gate[1], "y")
    vline(cell, "m3", gate[0], gate[1], top)
    stack_m3_to_m5(cell, gate[0], top)


def contact_to_m3(cell, x_from, x_to, y):
    """A resistor contact along Metal1 to a Metal3 line at x_to."""
    box(cell, "m1", min(x_from, x_to) - 0.145, y - 0.13, max(x_from, x_to) + 0.145, y + 0.13)
    stack_to_m3(cell, x_to, y, "y")


def contact_to_line(cell, x, y, line_y):
    """A resistor contact down Metal1 to a Metal2 bias line."""
    box(cell, "m1", x - 0.08, min(y, line_y), x + 0.08, max(y, line_y))
    via1(cell, x, line_y)


# ---------------------------------------------------------------------------
# p side: gm2, X loads, common-mode loads, their capacitors and resistors
# ---------------------------------------------------------------------------
side = layout.create_cell("load_side")
rails(side, -2.0, RAIL_RIGHT, ROW_Y, ROW_VSS, ROW_VDD, ROW_PTAP, ROW_NTAP, ROW_NWELL)
for left, size in CAPS.values():
    capacitor(side, left, size)

# devices
m2n, m2p = inverter_pair(side, (10, 0.13, 4), (20, 0.13, 8), (16.9, 21.9))
mcn, mcp = inverter_pair(side, (7.2, 0.13, 24), (14.4, 0.13, 24), (43.4, 43.4))
mln, mlp = inverter_pair(side, (1.2, 0.13, 4), (2.4, 0.13, 4), (57.2, 60.4))
strap = row(ROW_MIDDLE)
box(side, "m1", 1.9, strap - 0.15, m2p["right"], strap + 0.15)
box(side, "m1", 43.4, strap - 0.15, mlp["right"], strap + 0.15)

# gate nets up to their plates
GATE_X = {"g2_n": m2n["gate"][0], "g2_p": m2p["gate"][0], "gl_n": mln["gate"][0], "gl_p": mlp["gate"][0],
          "g3_n": 77.2, "g3_p": 106.2}
for device_pins in (m2n, m2p, mln, mlp):
    gate_to_plate(side, device_pins["gate"])
for net in ("g3_n", "g3_p"):
    vline(side, "m3", GATE_X[net], 6.5, CAP_Y + 0.3)
    stack_m3_to_m5(side, GATE_X[net], CAP_Y + 0.3)

# gate-bias resistors, gate end first
contact = RES_Y - 0.29
for length, stripes, x, gate, line in ((15, 2, 12.0, "g2_n", "bias_n"), (15, 2, 27.0, "g2_p", "cm_gate"),
                                       (40, 4, 50.0, "gl_n", "bias_n"), (40, 4, 63.0, "gl_p", "vbl"),
                                       (120, 12, 79.0, "g3_n", "vb3n"), (120, 12, 96.5, "g3_p", "vb3p")):
    ends = rhigh(side, length, stripes, x)
    gate_end, line_end = sorted(ends, key=lambda end: abs(end - GATE_X[gate]))
    contact_to_m3(side, gate_end, GATE_X[gate], contact)
    contact_to_line(side, line_end, contact, BIAS_LINES[line])

# output divider resistor, outp to os
OS_LINE = contact - 1.0
outp_end, os_end = rhigh(side, 18.75, 2, 2.0)
stack_to_m3(side, outp_end, contact, "y")
vline(side, "m3", outp_end, strap, contact)
stack_to_m3(side, outp_end, strap, "y")
box(side, "m1", os_end - 0.08, OS_LINE, os_end + 0.08, contact)
stack_to_m3(side, os_end, OS_LINE, "y")
via3(side, os_end, OS_LINE)
hline(side, "m4", os_end - 0.145, WIDTH - 10.0, OS_LINE)

# bias lines, joined to the n side's at the left
# cm_gate stops past its resistor, because its capacitance sits inside the
# OUT common-mode loop, where the lines beside it cost phase margin.
BIAS_JOIN_X = {"bias_n": 6.0, "cm_gate": 6.6, "vbl": 7.2, "vb3n": 7.8, "vb3p": 8.4}
BIAS_LINE_END = {"cm_gate": 31.0}
for net, y in BIAS_LINES.items():
    hline(side, "m2", BIAS_JOIN_X[net] - 0.36, BIAS_LINE_END.get(net, WIDTH), y)
    via2(side, BIAS_JOIN_X[net], y, "x")
    vline(side, "m3", BIAS_JOIN_X[net], 0.0, y)
hline(side, "m2", 106.6, RAIL_RIGHT - 1.0, VSS_LINE)
via2(side, VSS_TIE, VSS_LINE, "x")
stack_to_m3(side, VSS_TIE, row(sum(ROW_VSS) / 2), "y")
vline(side, "m3", VSS_TIE, row(sum(ROW_VSS) / 2), VSS_LINE)

# common-mode load gates out to the right on Metal4
for net, device_gate in (("gcm_n", mcn), ("gcm_p", mcp)):
    gx, gy = device_gate["gate"]
    track = row(GCM_TRACK[net])
    via2(side, gx, gy, "y")
    vline(side, "m3", gx, min(gy, track), max(gy, track))
    via3(side, gx, track)
    hline(side, "m4", gx - 0.145, GCM_X[net] + 0.145, track)
    via3(side, GCM_X[net], track)

# X: top plates bridged, one drop to the Metal4 bus under the row
top_plate_bridge(side, 18.5, 22.1)
top_plate_bridge(side, 39.6, 43.2)
top_plate_bridge(side, 56.5, 60.1)
top_plate_bridge(side, 90.3, 93.9)
drop_y = CAP_Y + 5.0
square(side, "topvia1", X_DROP, drop_y, 0.21)
square(side, "m5", X_DROP, drop_y, 0.36)
via4(side, X_DROP, drop_y)
via3(side, X_DROP, drop_y)
vline(side, "m3", X_DROP, X_BUS, drop_y)
via3(side, X_DROP, X_BUS)
hline(side, "m4", X_DROP - 0.145, RX_LEFT + 0.145, X_BUS, 0.1)
for x in (50.0, 62.0):
    stack_to_m3(side, x, strap, "y")
    vline(side, "m3", x, X_BUS, strap)
    via3(side, x, X_BUS)


# ---------------------------------------------------------------------------
# top cell: both sides
# ---------------------------------------------------------------------------
top = layout.create_cell("load")
place(top, side, 0, 0)
place(top, side, 0, 0, pya.Trans.M0)

# ---------------------------------------------------------------------------
# gm3 row on the axis
# ---------------------------------------------------------------------------
gm3_right = GM3_X + 5 * UNIT_WIDTH
rails(top, GM3_X, gm3_right, GM3_Y, UNIT_VSS, UNIT_VDD, UNIT_PTAP, UNIT_NTAP, UNIT_NWELL)
for index in range(5):
    left = GM3_X + index * UNIT_WIDTH
    place(top, units[index % 2], left, GM3_Y)
    via3(top, left + NMOS_TAIL_PAD[0], GM3_Y + NMOS_TAIL_PAD[1])
    via3(top, left + PMOS_TAIL_PAD[0], GM3_Y + PMOS_TAIL_PAD[1])
    for stripe, bus in ((XP_STRIPE, X_BUS), (XN_STRIPE, -X_BUS)):
        box(top, "m3", left + stripe - 0.14, min(GM3_Y, bus) - 0.2, left + stripe + 0.14, max(GM3_Y + UNIT_VDD[1], bus) + 0.2)
        via3(top, left + stripe, bus)

for rail in (UNIT_VSS, UNIT_VDD):
    box(top, "m1", GM3_X - 2.5, GM3_Y + rail[0], gm3_right + 2.6, GM3_Y + rail[1])

# Dummy gates at both row ends stand in for the missing neighbours' tails.
for x in (GM3_X - (TAIL_X + 0.405), gm3_right + TAIL_X + 0.405):
    for low, high, rail in ((UNIT_VSS[0] + 0.07, NMOS_TAIL_Y + 1.38, UNIT_VSS),
                            (PMOS_TAIL_Y - 0.18, UNIT_VDD[1] - 0.07, UNIT_VDD)):
        box(top, "poly", x - 0.065, GM3_Y + low, x + 0.065, GM3_Y + high)
        square(top, "poly", x, GM3_Y + sum(rail) / 2, 0.15)
        square(top, "cont", x, GM3_Y + sum(rail) / 2, 0.08)

# tail bias lines
TAIL_LINES = {"vbtn": GM3_Y + NMOS_TAIL_PAD[1], "vbtp": GM3_Y + PMOS_TAIL_PAD[1]}
for y in TAIL_LINES.values():
    hline(top, "m4", GM3_X, WIDTH, y)

# gate lines: g3p up at both ends, g3n down with a jog onto the mirrored line
JOG_Y = -6.5
for net, y, x_end, x_line in (("gp_n", 2.85, 77.2, None), ("gn_n", 1.30, 76.6, 77.2),
                              ("gp_p", 5.13, 106.2, None), ("gn_p", 7.70, 106.8, 106.2)):
    y += GM3_Y
    hline(top, "m2", min(x_end, GM3_X) - 0.145, max(x_end, gm3_right), y)
    via2(top, x_end, y, "y")
    if x_line is None:
        vline(top, "m3", x_end, y, -JOG_Y)
    else:
        vline(top, "m3", x_end, JOG_Y, y)
        via2(top, x_end, JOG_Y, "x")
        hline(top, "m2", min(x_end, x_line), max(x_end, x_line), JOG_Y)
        via2(top, x_line, JOG_Y, "x")

# ---------------------------------------------------------------------------
# X resistor, folded about the axis
# ---------------------------------------------------------------------------
# Eight silicided pieces in series, xp at the top piece and xn at its mirror
# image.
RSIL_X, RSIL_PIECE, RSIL_PITCH = 45.0, 20.0, 1.2
rsil = pcell("rsil", w="0.5u", l=f"{RSIL_PIECE}u", b=0)
centres = [RSIL_PITCH * (3.5 - index) for index in range(8)]
for index, y in enumerate(centres):
    place(top, rsil, RSIL_X + RSIL_PIECE, y - 0.25, pya.Trans.R90)
ends = {"left": RSIL_X - 0.2, "right": RSIL_X + RSIL_PIECE + 0.2}
for index in range(7):
    x = ends["right" if index % 2 == 0 else "left"]
    box(top, "m1", x - 0.13, centres[index + 1] - 0.23, x + 0.13, centres[index] + 0.23)
for y, bus in ((centres[0], X_BUS), (centres[-1], -X_BUS)):
    stack_to_m3(top, ends["left"], y, "y")
    vline(top, "m3", ends["left"], min(y, bus), max(y, bus))
    via3(top, ends["left"], bus)

# ---------------------------------------------------------------------------
# gm2 short between the sides
# ---------------------------------------------------------------------------
# Each switch sits on the line of its p-side gate, and its other terminal
# meets the mirrored line below the axis.
SHORT_NWELL = 1.85
box(top, "m1", -2.0, GM3_Y + UNIT_VSS[0], 41.0, GM3_Y + UNIT_VSS[1])
box(top, "m1", -2.0, -GM3_Y - UNIT_VSS[1], 41.0, -GM3_Y - UNIT_VSS[0])
box(top, "activ", 0.1, GM3_Y + UNIT_PTAP[0], 40.9, GM3_Y + UNIT_PTAP[1])
box(top, "psd", 0.07, GM3_Y + UNIT_PTAP[0] - 0.03, 40.93, GM3_Y + UNIT_PTAP[1] + 0.03)
box(top, "activ", 0.3, -GM3_Y - UNIT_PTAP[1], 40.7, -GM3_Y - UNIT_PTAP[0])
box(top, "nwell", 0.0, SHORT_NWELL, 41.0, -GM3_Y + 0.17)
for index in range(67):
    square(top, "cont", 0.45 + 0.6 * index, GM3_Y + sum(UNIT_PTAP) / 2, 0.08)
    square(top, "cont", 0.45 + 0.6 * index, -GM3_Y - sum(UNIT_PTAP) / 2, 0.08)
vss_y, vdd_y = GM3_Y + sum(UNIT_VSS) / 2, -GM3_Y - sum(UNIT_VSS) / 2

g2n = m2n["gate"][0]
g2p = m2p["gate"][0]
short_n = mos(top, "pmos", 10, 0.13, 2, g2n - 0.66, 2.5, 1, rail=-3.5, strap=3.3)
box(top, "nwell", g2n - 1.3, -2.9, g2n + 1.3, SHORT_NWELL)
box(top, "m1", short_n["sources"][0] - 0.08, -3.65, short_n["sources"][-1] + 0.08, -3.35)
short_p = mos(top, "nmos", 4, 0.13, 1, g2p - 0.66, 1.5, 1, rail=-3.5, strap=3.3)
box(top, "m1", short_p["sources"][0] - 0.08, -3.65, g2p + 0.145, -3.35)
for x, gate_y in ((g2n, m2n["gate"][1]), (g2p, m2p["gate"][1])):
    stack_to_m3(top, x, 3.3, "y")
    vline(top, "m3", x, 3.3, gate_y)
    stack_to_m3(top, x, -3.5, "y")
    vline(top, "m3", x, -gate_y, -3.5)

# inverter for short_b
INVERTER_X = 28.0
inverter_n = mos(top, "nmos", 0.5, 0.13, 1, INVERTER_X, -2.5, 1, rail=vss_y, strap=-2.5)
inverter_p = mos(top, "pmos", 1.0, 0.13, 1, INVERTER_X, 2.2, -1, rail=vdd_y, strap=2.2)
column = inverter_n["drains"][0]
vline(top, "m1", column, -2.5, 2.2, 0.08)
via1(top, column, -1.0)
hline(top, "m2", short_n["gate"][0] - 0.1, column, -1.0)
vline(top, "m2", short_n["gate"][0], short_n["gate"][1], -1.0)
short_x = inverter_n["gate"][0]
for gate in (inverter_n["gate"], inverter_p["gate"]):
    via2(top, gate[0], gate[1], "y")
vline(top, "m3", short_x, inverter_n["gate"][1], inverter_p["gate"][1])
hline(top, "m2", short_p["gate"][0], short_x + 0.1, short_p["gate"][1])
vline(top, "m2", short_x, inverter_n["gate"][1], short_p["gate"][1] + 0.1)
label(top, "m3_label", "short", short_x, 0.0)

# ---------------------------------------------------------------------------
# supplies
# ---------------------------------------------------------------------------
SUPPLY_X = {"vss": -0.9, "vdd": -1.6}
rails_y = {"vss": (row(0.22), -row(0.22), vss_y), "vdd": (row(8.22), -row(8.22), vdd_y)}
for net, x in SUPPLY_X.items():
    vline(top, "m3", x, -row(8.6), row(8.6), 0.2)
    for y in rails_y[net]:
        stack_to_m3(top, x, y, "y")
    label(top, "m3_label", net, x, 0.0)
for x in (76.0, 107.4):
    for start, end in ((GM3_Y + 0.22, -row(0.22)), (-GM3_Y - 0.22, row(8.22))):
        for y in (start, end):
            stack_to_m3(top, x, y, "y")
        vline(top, "m3", x, min(start, end), max(start, end))

# ---------------------------------------------------------------------------
# common-mode amplifier
# ---------------------------------------------------------------------------
# Drawn in the p row's frame. The input pair is split into 2 um halves in the
# order A B B A, with the NMOS loads under the halves that they serve. A
# second copy in parallel repeats the group to the right with its tail at the
# far end, and keeps its own tail node and mirror node, as the schematic's
# two copies do.
AMP_ST  = row(7.55)
AMP_INP = row(5.9)
AMP_OUT = row(1.5)


def cmamp(name, copies):
    cell = layout.create_cell(name)
    middle = row(ROW_MIDDLE)
    first = 3.0
    tail_x = [0.6] + [first + 8.0 * copies + 0.2]
    halves, loads, tails = [], [], []
    for copy in range(copies):
        tail = mos(cell, "pmos", 2.0, 0.5, 1, tail_x[copy], row(4.55), -1, rail=row(sum(ROW_VDD) / 2), strap=middle)
        tails.append(tail)
        group = [mos(cell, "pmos", 2.0, 0.5, 1, first + 8.0 * copy + 2.0 * index, row(4.55), -1, rail=AMP_ST, strap=middle)
                 for index in range(4)]
        halves += group
        pair = [mos(cell, "nmos", 1.0, 0.5, 1, first + 8.0 * copy + 2.0 * index, row(3.75), 1,
                    rail=row(sum(ROW_VSS) / 2), strap=middle) for index in (0, 2)]
        loads += pair

        # tail node: the tail's drain rises on Metal2 to the sources' bar
        riser = tail["drains"][0]
        square(cell, "m1", riser, middle, 0.145)
        via1(cell, riser, middle, "y")
        vline(cell, "m2", riser, middle, AMP_ST)
        via2(cell, tail["gate"][0], tail["gate"][1], "y")
        sources = [half["sources"][0] for half in group]
        box(cell, "m1", (riser - 0.145) if copy == 0 else sources[0] - 0.08, AMP_ST - 0.15, sources[-1] + 0.08, AMP_ST + 0.15)
        if copy == 0:
            via1(cell, riser, AMP_ST, "y")
        else:
            via1(cell, sources[-1], AMP_ST, "y")
            hline(cell, "m2", sources[-1] - 0.1, riser + 0.1, AMP_ST)

        # mirror node: A drains and both loads' gates
        drains = [half["drains"][0] for half in group]
        box(cell, "m1", drains[0] - 0.145, middle - 0.15, drains[0] + 0.145, middle + 0.15)
        box(cell, "m1", drains[3] - 0.145, middle - 0.15, drains[3] + 0.145, middle + 0.15)
        box(cell, "m1", drains[1] - 0.145, middle - 0.15, drains[2] + 0.145, middle + 0.15)
        for x in (drains[0], drains[3]):
            via1(cell, x, middle, "y")
        gates = [load["gate"] for load in pair]
        hline(cell, "m2", gates[0][0] - 0.1, drains[3], middle)
        vline(cell, "m2", gates[0][0], gates[0][1], middle)
        hline(cell, "m2", gates[0][0], gates[1][0], gates[0][1])

    # output: the B drains through the second load of each group
    outs = [load["drains"][0] for load in loads[1::2]]
    for x in outs:
        vline(cell, "m1", x, AMP_OUT, row(3.75), 0.08)
        via1(cell, x, AMP_OUT)
    hline(cell, "m2", outs[0] - 0.36, outs[-1] + 0.36, AMP_OUT)

    # inputs: inp on Metal2 under the pads, inn on Metal3 along them
    roles = ("A", "B", "B", "A") * copies
    inp = [half["gate"] for half, role in zip(halves, roles) if role == "A"]
    inn = [half["gate"] for half, role in zip(halves, roles) if role == "B"]
    for x, y in inp:
        vline(cell, "m2", x, AMP_INP, y)
    hline(cell, "m2", inp[0][0] - 0.1, inp[-1][0] + 0.1, AMP_INP)
    for x, y in inn:
        via2(cell, x, y, "y")
    hline(cell, "m3", inn[0][0], inn[-1][0], inn[0][1])
    pins = {"tail": [tail["gate"] for tail in tails], "inp": (inp[0][0], AMP_INP), "inn": inn[0], "out": (outs[0], AMP_OUT)}
    return cell, pins


# ---------------------------------------------------------------------------
# local bias, in the p row right of the gm3 gate lines
# ---------------------------------------------------------------------------
# Each slot is an NMOS and one or two PMOS with a common drain. A gate is a
# bias line, a diode to its own drain, or the vbp line on Metal4.
BIAS_X = 79.0
BIAS = [
    # drain, NMOS (w, l, gate), PMOS list, NMOS source, PMOS source
    ("vb3n", (0.6, 0.13, "diode"), [(2.4, 0.13, "vbp")], "r3n", "vdd"),
    ("vb3p", (0.6, 0.13, "bias_n"), [(1.2, 0.13, "diode")], "vss", "r3p"),
    ("vbp", (1.2, 0.13, "bias_n"), [(2.4, 0.13, "diode"), (2.4, 0.13, "diode")], "vss", "vdd"),
    ("vbtn", (1.2, 0.13, "diode"), [(2.4, 0.13, "vbp")], "vss", "vdd"),
    ("vbtp", (0.6, 0.13, "bias_n"), [(2.4, 0.13, "diode")], "vss", "vdd"),
    ("vbl", (1.2, 0.13, "bias_n"), [(2.4, 0.13, "diode")], "vss", "vdd"),
    ("vbap", (0.15, 0.52, "bias_n"), [(2.0, 0.5, "diode")], "vss", "vdd"),
]
middle = row(ROW_MIDDLE)
VBP_Y = row(7.28)
riser, sources, vbp_x = {}, {}, []
x = BIAS_X
for net, (width, length, gate), pmos_list, nmos_source, pmos_source in BIAS:
    nmos = mos(top, "nmos", width, length, 1, x, row(3.75), 1,
               rail=row(sum(ROW_VSS) / 2) if nmos_source == "vss" else None, strap=middle)
    devices = [(nmos, gate)]
    for index, (p_width, p_length, p_gate) in enumerate(pmos_list):
        pmos = mos(top, "pmos", p_width, p_length, 1, x + 0.6 + 1.5 * index, row(4.55), -1,
                   rail=row(sum(ROW_VDD) / 2) if pmos_source == "vdd" else None, strap=middle)
        devices.append((pmos, p_gate))
    box(top, "m1", x - 0.6, middle - 0.15, max(device["drains"][-1] for device, _ in devices) + 0.145, middle + 0.15)
    for device_pins, gate in devices:
        gx, gy = device_pins["gate"]
        if gate == "diode":
            vline(top, "m2", gx, min(gy, middle), max(gy, middle))
            via1(top, gx, middle, "y")
        elif gate == "bias_n":
            via2(top, gx, gy, "y")
            vline(top, "m3", gx, gy, BIAS_LINES["bias_n"])
            via2(top, gx, BIAS_LINES["bias_n"], "x")
        if gate == "vbp" or (net == "vbp" and device_pins is devices[1][0]):
            via2(top, gx, gy, "y")
            via3(top, gx, gy)
            vbp_x.append(gx)
    riser[net] = nmos["drains"][0]
    sources[nmos_source] = nmos["sources"][0]
    sources[pmos_source] = devices[1][0]["sources"][0]
    x += 2.6 + 1.5 * (len(pmos_list) - 1)
hline(top, "m4", min(vbp_x) - 0.145, max(vbp_x) + 0.145, VBP_Y)

# drains to the bias lines above the row
for net in ("vb3n", "vb3p", "vbl"):
    stack_to_m3(top, riser[net], middle, "y")
    vline(top, "m3", riser[net], middle, BIAS_LINES[net])
    via2(top, riser[net], BIAS_LINES[net], "x")

# tail bias down to the gm3 row, vbap along the row to the amplifiers
VBTN_DROP, VBTP_DROP = 105.6, 107.9
VBTP_TRACK, VBAP_TRACK = row(5.0), row(3.3)
stack_to_m3(top, riser["vbtn"], middle, "y")
via3(top, riser["vbtn"], middle)
hline(top, "m4", riser["vbtn"] - 0.145, VBTN_DROP + 0.145, middle)
for net, track, drop in (("vbtp", VBTP_TRACK, VBTP_DROP), ("vbap", VBAP_TRACK, None)):
    stack_to_m3(top, riser[net], middle, "y")
    vline(top, "m3", riser[net], min(middle, track), max(middle, track))
    via3(top, riser[net], track)
    if drop:
        hline(top, "m4", riser[net] - 0.145, drop + 0.145, track)
for drop, track, line in ((VBTN_DROP, middle, TAIL_LINES["vbtn"]), (VBTP_DROP, VBTP_TRACK, TAIL_LINES["vbtp"])):
    via3(top, drop, track)
    vline(top, "m3", drop, line, track)
    via3(top, drop, line)

# gm3 gate-bias replicas: their source resistors lie just outside the row
for source, y, device_y, edge, supply_y in ((sources["r3n"], row(-0.75), row(1.3), row(3.75), row(ROW_VSS[0])),
                                            (sources["r3p"], row(9.2), row(7.6), row(4.55), row(ROW_VDD[1]))):
    place(top, pcell("rhigh", w="0.5u", l="2.6u", b=0), source + 2.88, y - 0.25, pya.Trans.R90)
    vline(top, "m1", source, min(device_y, edge), max(device_y, edge), 0.08)
    via1(top, source, device_y, "y")
    via1(top, source, y, "y")
    vline(top, "m2", source, min(y, device_y), max(y, device_y))
    far = source + 3.16
    vline(top, "m1", far, min(y, supply_y), max(y, supply_y), 0.13)

# ---------------------------------------------------------------------------
# amplifiers: OUT loop in the p row, X loop below the axis
# ---------------------------------------------------------------------------
OUT_AMP_X, X_AMP_X = 108.3, 80.0
out_amp, out_pins = cmamp("load_amp_out", 1)
place(top, out_amp, OUT_AMP_X, 0)
x_amp, x_pins = cmamp("load_amp_x", 2)
place(top, x_amp, X_AMP_X, 0, pya.Trans.M0)


def pin(pins, name, x0, mirrored=False):
    x, y = pins[name]
    return x + x0, -y if mirrored else y


# vbap from the bias slot to every tail
VBAP_X = out_pins["tail"][0][0] + OUT_AMP_X
VBAP_N_TRACK = -row(7.6)
hline(top, "m4", riser["vbap"] - 0.145, VBAP_X + 0.145, VBAP_TRACK)
via3(top, VBAP_X, VBAP_TRACK)
vline(top, "m3", VBAP_X, VBAP_N_TRACK, out_pins["tail"][0][1])
via3(top, VBAP_X, VBAP_N_TRACK)
x_tails = [(x + X_AMP_X, -y) for x, y in x_pins["tail"]]
hline(top, "m4", x_tails[0][0] - 0.145, VBAP_X + 0.145, VBAP_N_TRACK)
for tail_x, tail_y in x_tails:
    via3(top, tail_x, VBAP_N_TRACK)
    vline(top, "m3", tail_x, VBAP_N_TRACK, tail_y)

# os from both output dividers down to the OUT amplifier's inp
OS_X = 111.7
inp_y = pin(out_pins, "inp", OUT_AMP_X)[1]
vline(top, "m3", OS_X, -OS_LINE, OS_LINE)
for y in (OS_LINE, -OS_LINE):
    via3(top, OS_X, y)
via2(top, OS_X, inp_y, "x")

# The OUT divider's reference string lies above the p row, and rr comes
# down into the OUT amplifier's inn.
contact = RES_Y - 0.29
vdd_end, rr_top = rhigh(top, 190, 20, 107.5)
rr_bottom, vss_end = rhigh(top, 80, 8, 121.9)
box(top, "m1", rr_top - 0.145, contact - 0.13, rr_bottom + 0.145, contact + 0.13)
vline(top, "m1", vdd_end, row(ROW_VDD[1]) - 0.1, contact, 0.13)
contact_to_line(top, vss_end, contact, VSS_LINE)
inn_x, inn_y = pin(out_pins, "inn", OUT_AMP_X)
stack_to_m3(top, rr_top, contact, "y")
vline(top, "m3", rr_top, inn_y, contact)
hline(top, "m3", inn_x, rr_top + 0.1, inn_y)

label(top, "m2_label", "cm_out", *pin(out_pins, "out", OUT_AMP_X))
label(top, "m2_label", "bias_p", *pin(x_pins, "out", X_AMP_X, True))

# ---------------------------------------------------------------------------
# trip-point reference, n row right of the X amplifier
# ---------------------------------------------------------------------------
reference = layout.create_cell("load_reference")
ref_n = mos(reference, "nmos", 1.0, 0.13, 1, 0.6, row(3.75), 1, rail=row(sum(ROW_VSS) / 2), strap=middle)
ref_p = mos(reference, "pmos", 2.0, 0.13, 1, 1.2, row(4.55), -1, rail=row(sum(ROW_VDD) / 2), strap=middle)
box(reference, "m1", 0.0, middle - 0.15, 2.5, middle + 0.15)
for device_pins in (ref_n, ref_p):
    gx, gy = device_pins["gate"]
    vline(reference, "m2", gx, min(gy, middle), max(gy, middle))
    via1(reference, gx, middle, "y")
REF_X = 113.0
place(top, reference, REF_X, 0, pya.Trans.M0)

# ---------------------------------------------------------------------------
# resistors below the n row
# ---------------------------------------------------------------------------
# The X loop's divider and the common-mode gate resistors, drawn in the p
# frame and mirrored.
zone = layout.create_cell("load_resistors_n")
os_end_n, os_vss = rhigh(zone, 13.75, 2, 107.5)
vs_vss, vs_end = rhigh(zone, 30, 4, 110.9)
vm_vs, vm_end = rhigh(zone, 20, 2, 114.3)
gcm_p_end, vbl_end = rhigh(zone, 40, 4, 116.6)
bias_end, gcm_n_end = rhigh(zone, 40, 4, 120.1)
for x in (os_vss, vs_vss):
    contact_to_line(zone, x, contact, VSS_LINE)
contact_to_line(zone, vbl_end, contact, BIAS_LINES["vbl"])
contact_to_line(zone, bias_end, contact, BIAS_LINES["bias_n"])
stack_to_m3(zone, os_end_n, contact, "y")
vline(zone, "m3", os_end_n, OS_LINE, contact)
via3(zone, os_end_n, OS_LINE)
box(zone, "m1", vs_end - 0.145, contact - 0.13, vm_vs + 0.145, contact + 0.13)
VS_TRACK = row(4.9)
stack_to_m3(zone, vs_end, contact, "y")
vline(zone, "m3", vs_end, VS_TRACK, contact)
via3(zone, vs_end, VS_TRACK)
stack_to_m3(zone, vm_end, contact, "y")
vline(zone, "m3", vm_end, middle, contact)
stack_to_m3(zone, vm_end, middle, "y")
contact_to_m3(zone, gcm_n_end, GCM_X["gcm_n"], contact)
vline(zone, "m1", gcm_p_end, contact, RES_Y + 0.6, 0.13)
via1(zone, gcm_p_end, RES_Y + 0.6)
hline(zone, "m2", gcm_p_end, GCM_X["gcm_p"], RES_Y + 0.6)
via2(zone, GCM_X["gcm_p"], RES_Y + 0.6, "x")
place(top, zone, 0, 0, pya.Trans.M0)

# vs into the X amplifier's inn
x_inn = pin(x_pins, "inn", X_AMP_X, True)
VS_DROP = x_inn[0] + 9.0 - 0.05
hline(top, "m4", VS_DROP - 0.145, vs_end + 0.145, -VS_TRACK)
via3(top, VS_DROP, -VS_TRACK)
vline(top, "m3", VS_DROP, x_inn[1], -VS_TRACK)

# reference strap out to the vm resistor
box(top, "m1", REF_X + 2.4, -middle - 0.15, vm_end + 0.145, -middle + 0.15)

# ---------------------------------------------------------------------------
# X sense divider and common-mode load capacitors
# ---------------------------------------------------------------------------
RX_Y = 2.0
for sign in (1, -1):
    place(top, pcell("rhigh", w="0.5u", l="10u", b=0), RX_LEFT + 10.28, sign * RX_Y - 0.25, pya.Trans.R90)
    via3(top, RX_LEFT, sign * X_BUS)
    vline(top, "m3", RX_LEFT, min(sign * RX_Y, sign * X_BUS), max(sign * RX_Y, sign * X_BUS))
    stack_to_m3(top, RX_LEFT, sign * RX_Y, "y")
XS_X = RX_LEFT + 10.56
vline(top, "m1", XS_X, -RX_Y - 0.23, RX_Y + 0.23, 0.13)
place(top, pcell("rhigh", w="0.5u", l="7.5u", b=0), XS_X + 7.78, -0.25, pya.Trans.R90)
vline(top, "m1", XS_X + 7.78 + 0.28, -row(ROW_VSS[1]) + 0.1, 0.0, 0.13)

# xs to the X amplifier's inp and to both capacitors' top plates
XS_TRACK = -AMP_INP
xs_inp = pin(x_pins, "inp", X_AMP_X, True)
XS_TAP = xs_inp[0] + 13.05
stack_to_m3(top, XS_X, 0.0, "y")
via3(top, XS_X, 0.0)
vline(top, "m3", XS_X, XS_TRACK, 0.0)
via3(top, XS_X, XS_TRACK)
hline(top, "m4", XS_TAP - 0.145, XS_X + 0.145, XS_TRACK)
via2(top, XS_TAP, XS_TRACK, "y")
via3(top, XS_TAP, XS_TRACK)

CC_LEFT, CC_STRIP = 109.8, 121.0
common_cap = layout.create_cell("load_common_cap")
capacitor(common_cap, CC_LEFT, 14.1)
for transform in (pya.Trans.R0, pya.Trans.M0):
    place(top, common_cap, 0, 0, transform)
box(top, "topmetal1", CC_STRIP, -(CAP_Y + 8.0), CC_STRIP + 1.64, CAP_Y + 8.0)
square(top, "topvia1", CC_STRIP + 0.82, 0.0, 0.21)
square(top, "m5", CC_STRIP + 0.82, 0.0, 0.36)
via4(top, CC_STRIP + 0.82, 0.0)
hline(top, "m4", XS_X - 0.145, CC_STRIP + 0.82 + 0.145, 0.0)

# gcm nets: both load rows, their resistors and their bottom plates
for net, low, high, plate in (("gcm_n", -contact, CAP_Y + 0.3, CAP_Y + 0.3), ("gcm_p", -(CAP_Y + 0.3), row(GCM_TRACK["gcm_p"]), -(CAP_Y + 0.3))):
    x = GCM_X[net]
    vline(top, "m3", x, low, high)
    via3(top, x, plate)
    hline(top, "m4", VSS_TIE, x + 0.145, plate)
    via4(top, VSS_TIE, plate)

# ---------------------------------------------------------------------------
# ports
# ---------------------------------------------------------------------------
# X is labelled on the top plate at the left edge, where the array's bus arrives.
for sign, suffix in ((1, "p"), (-1, "n")):
    label(top, "topmetal1_label", "x" + suffix, 1.5, sign * (CAP_Y + 5.0))
    label(top, "m3_label", "out" + suffix, outp_end, sign * (strap + 1.0))
    square(top, "topvia1", 92.1, sign * (CAP_Y + 5.0), 0.21)
    square(top, "m5", 92.1, sign * (CAP_Y + 5.0), 0.36)
    label(top, "m5_label", "fb" + suffix, 92.1, sign * (CAP_Y + 5.0))
label(top, "m2_label", "bias_n", 12.0, BIAS_LINES["bias_n"])
label(top, "m2_label", "cm_gate", 30.0, BIAS_LINES["cm_gate"])

write(top, OUT)
