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

# Finger counts of 0.3 um NMOS and 0.6 um PMOS. Each X load finger moves the
# gain by about 0.2 dB, so the X loads take 1 to 4 and centre the gain.
X_LOAD_FINGERS  = 1
OUT_CM_FINGERS  = 8              # 8 to 16


def via4(cell, x, y):
    square(cell, "via4", x, y, 0.095)
    square(cell, "m4", x, y, 0.145, 0.36)
    square(cell, "m5", x, y, 0.36, 0.145)


def stack_m3_to_m5(cell, x, y):
    via3(cell, x, y)
    via4(cell, x, y)


def top_via(cell, x, y):
    square(cell, "topvia1", x, y, 0.21)
    square(cell, "m5", x, y, 0.36)
    via4(cell, x, y)


def hline(cell, layer, x1, x2, y, half=0.1):
    box(cell, layer, x1, y - half, x2, y + half)


def vline(cell, layer, x, y1, y2, half=0.1):
    box(cell, layer, x - half, y1, x + half, y2)


def track(cell, layer, xs, y):
    """A line on Metal2 or Metal4 over the landings at xs."""
    hline(cell, layer, min(xs) - 0.145, max(xs) + 0.145, y)


# ---------------------------------------------------------------------------
# gm3 unit
# ---------------------------------------------------------------------------
# The array's unit cell with long tail sources in place of the switches.
# A long tail reaches past its pair's edge, so it stands beyond the pair and
# the unit is 4.25 um taller than the array's.
UNIT_WIDTH    = 5.4
TAIL_WIDTHS   = (2.4, 4.8)
TAIL_LENGTH   = 0.5
NMOS_TAIL_Y   = 0.72
NMOS_PAIR_Y   = 3.34
PMOS_PAIR_Y   = 6.94
PMOS_TAIL_Y   = 7.75
GATE_LINES    = {"gn_n": 2.60, "gp_n": 4.15, "gp_p": 6.43, "gn_p": 9.00}
BAR_Y         = (5.08, 5.50)
UNIT_VSS      = (0.0, 0.44)
UNIT_VDD      = (12.96, 13.40)
UNIT_PTAP     = (0.07, 0.37)
UNIT_NTAP     = (13.03, 13.33)
UNIT_NWELL    = (6.63, 13.57)
XN_STRIPE     = OUTER_STRAP
XP_STRIPE     = UNIT_WIDTH - XN_STRIPE
NMOS_TAIL_PAD = (0.42, NMOS_TAIL_Y + TAIL_WIDTHS[0] + 0.34)
PMOS_TAIL_PAD = (0.82, PMOS_TAIL_Y - 0.325)
TAIL_GATE_X   = TAIL_X + 0.34 + TAIL_LENGTH / 2

half = half_cell("load_unit_half", TAIL_WIDTHS, (NMOS_TAIL_Y, NMOS_PAIR_Y, PMOS_PAIR_Y, PMOS_TAIL_Y),
                 GATE_LINES, (NMOS_TAIL_PAD, PMOS_TAIL_PAD), (UNIT_VSS[1], UNIT_VDD[0]), TAIL_LENGTH)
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
    master = device(kind, round(width, 2), length, fingers)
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
# bias lines, a row of resistors and a row of MIM capacitors. From left to
# right: the OUT common-mode load and gm2 on outp, the OUT loop, the X loads,
# gm3 with the local bias, and the X common-mode load with the X loop.
ROW_Y      = 7.4                 # device row, vss rail at its bottom
ROW_MIDDLE = 4.15                # drain straps, from the row's bottom
ROW_VSS    = (0.0, 0.44)
ROW_PTAP   = (0.07, 0.37)
ROW_VDD    = (8.0, 8.44)
ROW_NTAP   = (8.07, 8.37)
ROW_NWELL  = (4.15, 8.61)
RES_Y      = 20.9                # resistor bodies start here
CAP_Y      = 31.5                # bottom edge of the capacitors' Metal5
WIDTH      = 142.0
BIAS_LINES = {"bias_n": 19.9, "cm_gate": 19.4, "vbl": 18.9, "vb3n": 18.4, "vb3p": 17.9, "vb2n": 17.4}
BIAS_JOIN  = {"bias_n": 5.0, "vbl": 5.6, "cm_gate": 6.2, "vb3n": 6.8, "vb3p": 7.4, "vb2n": 8.0}
LINE_LEFT  = 4.0
VSS_LINE   = (16.0, 82.0, 16.9)  # shared resistors' ground, from x to x at y
VSS_TIE    = 64.5
X_BUS      = 5.4                 # xp on Metal4, over the centre band's edge
CONTACT    = RES_Y - 0.29        # resistor contacts
OS_LINE    = CONTACT - 1.0       # os on Metal4
PLATE      = CAP_Y + 0.3         # gate nets onto the bottom plates

# capacitors by the left edge of their Metal5, and their size
CAPS = {"co": (0.0, 14.1), "c2n": (16.9, 18.3), "c2p": (38.0, 18.3), "cln": (59.1, 14.1),
        "clp": (76.0, 14.1), "c3n": (92.9, 12.85), "c3p": (109.8, 12.85),
        "ccn": (126.72, 5.8), "ccp": (135.0, 5.8)}
BRIDGES = [("c2n", "c2p"), ("c2p", "cln"), ("cln", "clp"), ("c3n", "c3p"), ("ccn", "ccp")]
CO_DROP = 11.5                   # os from its capacitors' top plates

# common-mode amplifiers, and os down to the OUT one
OUT_AMP_X, X_AMP_X = 46.5, 100.0
OS_X = OUT_AMP_X + 3.4

# gm3 row, centred on the axis
GM3_X = 95.1
GM3_Y = -UNIT_VDD[1] / 2
GM3_RIGHT = GM3_X + 5 * UNIT_WIDTH
JOG_Y = -7.05


def row(y):
    return ROW_Y + y


def cap_right(name):
    return sum(CAPS[name]) + 1.2


def between(left, right):
    return (cap_right(left) + CAPS[right][0]) / 2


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


def inverter_pair(cell, nmos, pmos, left):
    """An NMOS and a PMOS of one row whose drains share the row's middle strap."""
    n = mos(cell, "nmos", *nmos, left[0], row(ROW_MIDDLE - 0.4), 1, rail=row(sum(ROW_VSS) / 2), strap=row(ROW_MIDDLE))
    p = mos(cell, "pmos", *pmos, left[1], row(ROW_MIDDLE + 0.4), -1, rail=row(sum(ROW_VDD) / 2), strap=row(ROW_MIDDLE))
    box(cell, "m1", min(left) - 0.1, row(ROW_MIDDLE) - 0.15, max(n["right"], p["right"]), row(ROW_MIDDLE) + 0.15)
    return n, p


def fingers(count, finger):
    return (count * finger, 0.13, count)


def gate_to_plate(cell, gate, top=PLATE):
    """A gate pad's Metal3 line up to its capacitor's bottom plate."""
    via2(cell, gate[0], gate[1], "y")
    vline(cell, "m3", gate[0], gate[1], top)
    stack_m3_to_m5(cell, gate[0], top)


def contact_to_m3(cell, x_from, x_to, y):
    """A resistor contact along Metal1 to a Metal3 line at x_to."""
    box(cell, "m1", min(x_from, x_to) - 0.145, y - 0.13, max(x_from, x_to) + 0.145, y + 0.13)
    stack_to_m3(cell, x_to, y, "y")


def contact_to_line(cell, x, y, line_y):
    """A resistor contact down Metal1 to a Metal2 line."""
    box(cell, "m1", x - 0.08, min(y, line_y), x + 0.08, max(y, line_y))
    via1(cell, x, line_y)


def link(cell, x, y1, y2):
    """A Metal3 line between Metal4 landings."""
    via3(cell, x, y1)
    vline(cell, "m3", x, min(y1, y2), max(y1, y2))
    via3(cell, x, y2)


def riser(cell, x, strap_y, line_y):
    """A Metal1 strap or contact up to a Metal4 line."""
    stack_to_m3(cell, x, strap_y, "y")
    vline(cell, "m3", x, min(strap_y, line_y), max(strap_y, line_y))
    via3(cell, x, line_y)


# ---------------------------------------------------------------------------
# p side: gm2, X loads, common-mode loads, their capacitors and resistors
# ---------------------------------------------------------------------------
side = layout.create_cell("load_side")
rails(side, -2.0, WIDTH, ROW_Y, ROW_VSS, ROW_VDD, ROW_PTAP, ROW_NTAP, ROW_NWELL)
for left, size in CAPS.values():
    capacitor(side, left, size)

# devices
mon, mop = inverter_pair(side, fingers(OUT_CM_FINGERS, 0.3), fingers(OUT_CM_FINGERS, 0.6), (1.5, 2.1))
m2n, m2p = inverter_pair(side, (15, 0.13, 6), (30, 0.13, 12), (33.0, 39.0))
mln, mlp = inverter_pair(side, fingers(X_LOAD_FINGERS, 0.3), fingers(X_LOAD_FINGERS, 0.6), (72.8, 77.0))
mcn, mcp = inverter_pair(side, (7.2, 0.13, 24), (14.4, 0.13, 24), (128.0, 128.6))
strap = row(ROW_MIDDLE)
box(side, "m1", mop["right"], strap - 0.15, m2n["drains"][0], strap + 0.15)

# gate nets up to their plates
GATE_X = {"g2_n": m2n["gate"][0], "g2_p": m2p["gate"][0], "gl_n": mln["gate"][0], "gl_p": mlp["gate"][0],
          "g3_n": GM3_X - 1.0, "g3_p": GM3_RIGHT + 1.0}
for device_pins in (m2n, m2p, mln, mlp):
    gate_to_plate(side, device_pins["gate"])
for net in ("g3_n", "g3_p"):
    vline(side, "m3", GATE_X[net], -JOG_Y, PLATE)
    stack_m3_to_m5(side, GATE_X[net], PLATE)

# gate-bias resistors, gate end first
for length, stripes, x, gate, line in ((15, 2, 30.0, "g2_n", "vb2n"), (15, 2, 39.5, "g2_p", "cm_gate"),
                                       (40, 4, 69.0, "gl_n", "bias_n"), (40, 4, 77.5, "gl_p", "vbl"),
                                       (60, 6, 95.9, "g3_n", "vb3n"), (60, 6, 113.4, "g3_p", "vb3p")):
    ends = rhigh(side, length, stripes, x)
    gate_end, line_end = sorted(ends, key=lambda end: abs(end - GATE_X[gate]))
    contact_to_m3(side, gate_end, GATE_X[gate], CONTACT)
    contact_to_line(side, line_end, CONTACT, BIAS_LINES[line])

# output divider resistor, outp to os
outp_end, os_end = rhigh(side, 18.75, 2, 13.5)
stack_to_m3(side, outp_end, CONTACT, "y")
vline(side, "m3", outp_end, strap, CONTACT)
stack_to_m3(side, outp_end, strap, "y")
riser(side, os_end, CONTACT, OS_LINE)

# os capacitor's top plate down to the os line
box(side, "topmetal1", CO_DROP - 0.82, OS_LINE - 0.63, CO_DROP + 0.82, CAP_Y + 2.0)
top_via(side, CO_DROP, OS_LINE)
hline(side, "m4", CO_DROP - 0.145, OS_X + 0.145, OS_LINE)

# bias lines, joined to the n side's at the left
# cm_gate stops past its resistor, because its capacitance sits inside the
# OUT common-mode loop, where the lines beside it cost phase margin.
BIAS_LINE_END = {"cm_gate": 41.5}
for net, y in BIAS_LINES.items():
    hline(side, "m2", LINE_LEFT, BIAS_LINE_END.get(net, WIDTH), y)
    via2(side, BIAS_JOIN[net], y, "x")
    vline(side, "m3", BIAS_JOIN[net], 0.0, y)
hline(side, "m2", VSS_LINE[0], VSS_LINE[1], VSS_LINE[2])
via2(side, VSS_TIE, VSS_LINE[2], "x")
stack_to_m3(side, VSS_TIE, row(sum(ROW_VSS) / 2), "y")
vline(side, "m3", VSS_TIE, row(sum(ROW_VSS) / 2), VSS_LINE[2])

# X: top plates bridged, drops to the Metal4 bus in the centre band
# The common-mode load's capacitors drop onto a drain riser of its own rows.
for left, right in BRIDGES:
    box(side, "topmetal1", cap_right(left) - 1.0, CAP_Y + 4.0, CAPS[right][0] + 1.0, CAP_Y + 6.0)
X_DROPS = (between("c2p", "cln"), between("ccn", "ccp"))
X_RISERS = (75.6, X_DROPS[1])
drop_y = CAP_Y + 5.0
for x in X_DROPS:
    top_via(side, x, drop_y)
    link(side, x, drop_y, X_BUS)
for x in X_RISERS:
    riser(side, x, strap, X_BUS)
hline(side, "m4", X_DROPS[0] - 0.145, X_RISERS[-1] + 0.145, X_BUS)


# ---------------------------------------------------------------------------
# top cell: both sides
# ---------------------------------------------------------------------------
top = layout.create_cell("load")
place(top, side, 0, 0)
place(top, side, 0, 0, pya.Trans.M0)

# ---------------------------------------------------------------------------
# common-mode-only loads
# ---------------------------------------------------------------------------
# Each gate net joins both rows on one Metal3 line across the axis. The
# devices stand under their capacitors, because the lines' capacitance
# divides the coupling. Each net's bias resistor sits beside its line, to
# bias_n on the p side and to vbl on the n side.
def common_mode_gates(name, nmos, pmos, resistor_x):
    for x, y in (nmos["gate"], pmos["gate"]):
        via2(top, x, y, "y")
        via2(top, x, -y, "y")
    for (gate_x, _), line, transform in ((nmos["gate"], "bias_n", pya.Trans.R0), (pmos["gate"], "vbl", pya.Trans.M0)):
        resistor = layout.create_cell(f"{name}_{line}")
        gate_end, line_end = rhigh(resistor, 40, 4, resistor_x)
        contact_to_m3(resistor, gate_end, gate_x, CONTACT)
        contact_to_line(resistor, line_end, CONTACT, BIAS_LINES[line])
        place(top, resistor, 0, 0, transform)


# OUT: the p side's capacitor drives the NMOS gates and the n side's the PMOS
common_mode_gates("load_out_cm", mon, mop, 2.3)
for (x, y), plate in ((mon["gate"], PLATE), (mop["gate"], -PLATE)):
    vline(top, "m3", x, min(-y, plate), max(y, plate))
    stack_m3_to_m5(top, x, plate)

# X: both nets reach a capacitor on each side, the PMOS gates' net by a
# Metal4 jog below the capacitors
common_mode_gates("load_x_cm", mcn, mcp, 129.5)
GCM_N_X, GCM_P_X = mcn["gate"][0], mcp["gate"][0]
GCM_P_PLATE = CAPS["ccp"][0] + 0.5
GCM_P_JOG = CAP_Y - 0.3
vline(top, "m3", GCM_N_X, -PLATE, PLATE)
vline(top, "m3", GCM_P_X, -GCM_P_JOG, GCM_P_JOG)
for sign in (1, -1):
    stack_m3_to_m5(top, GCM_N_X, sign * PLATE)
    via3(top, GCM_P_X, sign * GCM_P_JOG)
    track(top, "m4", (GCM_P_X, GCM_P_PLATE), sign * GCM_P_JOG)
    vline(top, "m4", GCM_P_PLATE, min(sign * GCM_P_JOG, sign * PLATE), max(sign * GCM_P_JOG, sign * PLATE), 0.145)
    via4(top, GCM_P_PLATE, sign * PLATE)

# ---------------------------------------------------------------------------
# gm3 row on the axis
# ---------------------------------------------------------------------------
rails(top, GM3_X, GM3_RIGHT, GM3_Y, UNIT_VSS, UNIT_VDD, UNIT_PTAP, UNIT_NTAP, UNIT_NWELL)
for index in range(5):
    left = GM3_X + index * UNIT_WIDTH
    place(top, units[index % 2], left, GM3_Y)
    via3(top, left + NMOS_TAIL_PAD[0], GM3_Y + NMOS_TAIL_PAD[1])
    via3(top, left + PMOS_TAIL_PAD[0], GM3_Y + PMOS_TAIL_PAD[1])
    for stripe, bus in ((XP_STRIPE, X_BUS), (XN_STRIPE, -X_BUS)):
        box(top, "m3", left + stripe - 0.14, min(GM3_Y, bus) - 0.2, left + stripe + 0.14, max(GM3_Y + UNIT_VDD[1], bus) + 0.2)
        via3(top, left + stripe, bus)

for rail in (UNIT_VSS, UNIT_VDD):
    box(top, "m1", GM3_X - 2.5, GM3_Y + rail[0], GM3_RIGHT + 2.6, GM3_Y + rail[1])

# Dummy gates at both row ends stand in for the missing neighbours' tails.
for x in (GM3_X - TAIL_GATE_X, GM3_RIGHT + TAIL_GATE_X):
    for low, high, rail in ((UNIT_VSS[0] + 0.07, NMOS_TAIL_Y + TAIL_WIDTHS[0] + 0.18, UNIT_VSS),
                            (PMOS_TAIL_Y - 0.18, UNIT_VDD[1] - 0.07, UNIT_VDD)):
        box(top, "poly", x - TAIL_LENGTH / 2, GM3_Y + low, x + TAIL_LENGTH / 2, GM3_Y + high)
        square(top, "poly", x, GM3_Y + sum(rail) / 2, 0.15)
        square(top, "cont", x, GM3_Y + sum(rail) / 2, 0.08)

# gate lines: g3p up at both ends, g3n down with a jog onto the mirrored line
for net, x_end, x_line in (("gp_n", GATE_X["g3_n"], None), ("gn_n", GATE_X["g3_n"] - 0.6, GATE_X["g3_n"]),
                           ("gp_p", GATE_X["g3_p"], None), ("gn_p", GATE_X["g3_p"] + 0.6, GATE_X["g3_p"])):
    y = GM3_Y + GATE_LINES[net]
    hline(top, "m2", min(x_end, GM3_X) - 0.145, max(x_end, GM3_RIGHT), y)
    via2(top, x_end, y, "y")
    if x_line is None:
        vline(top, "m3", x_end, y, -JOG_Y)
    else:
        vline(top, "m3", x_end, JOG_Y, y)
        via2(top, x_end, JOG_Y, "y")
        hline(top, "m2", min(x_end, x_line), max(x_end, x_line), JOG_Y)
        via2(top, x_line, JOG_Y, "y")

# ---------------------------------------------------------------------------
# gm2 short between the sides
# ---------------------------------------------------------------------------
# Each switch sits on the line of its p-side gate, and its other terminal
# meets the mirrored line below the axis.
SHORT_X = (29.0, 43.0)
SHORT_NWELL = 1.85
short_vdd = (-2 * GM3_Y - UNIT_VSS[1], -2 * GM3_Y - UNIT_VSS[0])
short_ntap = (-2 * GM3_Y - UNIT_PTAP[1], -2 * GM3_Y - UNIT_PTAP[0])
rails(top, *SHORT_X, GM3_Y, UNIT_VSS, short_vdd, UNIT_PTAP, short_ntap, (SHORT_NWELL - GM3_Y, -2 * GM3_Y + 0.17))
for y in (UNIT_VSS, short_vdd):
    box(top, "m1", -2.0, GM3_Y + y[0], SHORT_X[0], GM3_Y + y[1])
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
INVERTER_X = 40.5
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
for x in (GM3_X - 2.2, GM3_RIGHT + 2.2):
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
        riser_x = tail["drains"][0]
        square(cell, "m1", riser_x, middle, 0.145)
        via1(cell, riser_x, middle, "y")
        vline(cell, "m2", riser_x, middle, AMP_ST)
        via2(cell, tail["gate"][0], tail["gate"][1], "y")
        sources = [half["sources"][0] for half in group]
        box(cell, "m1", (riser_x - 0.145) if copy == 0 else sources[0] - 0.08, AMP_ST - 0.15, sources[-1] + 0.08, AMP_ST + 0.15)
        if copy == 0:
            via1(cell, riser_x, AMP_ST, "y")
        else:
            via1(cell, sources[-1], AMP_ST, "y")
            hline(cell, "m2", sources[-1] - 0.1, riser_x + 0.1, AMP_ST)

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
# local bias, in the p row over gm3
# ---------------------------------------------------------------------------
# Each slot is an NMOS and one or two PMOS with a common drain. A gate is a
# bias line, a diode to its own drain, or the vbp line on Metal4. The vb3n
# slot stands left of the gm3 row, because its source resistor lies below
# the row.
BIAS = [
    # x, drain, NMOS (w, l, gate), PMOS list (w, l, gate, fingers), NMOS source, PMOS source
    (88.0,  "vb3n", (0.6, 0.13, "diode"),   [(2.4, 0.13, "vbp", 1)],                          "r3n", "vdd"),
    (95.9,  "vb3p", (0.6, 0.13, "bias_n"),  [(1.2, 0.13, "diode", 1)],                        "vss", "r3p"),
    (98.5,  "vbp",  (1.2, 0.13, "bias_n"),  [(2.4, 0.13, "diode", 1), (2.4, 0.13, "diode", 1)], "vss", "vdd"),
    (102.6, "vbtn", (2.4, 0.5, "diode"),    [(2.4, 0.13, "vbp", 1)],                          "vss", "vdd"),
    (105.2, "vbtp", (0.6, 0.13, "bias_n"),  [(4.8, 0.5, "diode", 2)],                         "vss", "vdd"),
    (108.8, "vbl",  (1.2, 0.13, "bias_n"),  [(2.4, 0.13, "diode", 1)],                        "vss", "vdd"),
    (111.4, "vbap", (0.15, 0.52, "bias_n"), [(2.0, 0.5, "diode", 1)],                         "vss", "vdd"),
    (114.2, "vb2n", (1.5, 0.13, "diode"),   [(4.8, 0.13, "vbp", 2)],                          "vss", "vdd"),
]
middle = row(ROW_MIDDLE)
VBP_Y = row(7.28)
drain_x, sources, vbp_x = {}, {}, []
for x, net, (width, length, gate), pmos_list, nmos_source, pmos_source in BIAS:
    nmos = mos(top, "nmos", width, length, 1, x, row(3.75), 1,
               rail=row(sum(ROW_VSS) / 2) if nmos_source == "vss" else None, strap=middle)
    devices = [(nmos, gate)]
    for index, (p_width, p_length, p_gate, p_fingers) in enumerate(pmos_list):
        pmos = mos(top, "pmos", p_width, p_length, p_fingers, x + 0.6 + 1.5 * index, row(4.55), -1,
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
    drain_x[net] = nmos["drains"][0]
    sources[nmos_source] = nmos["sources"][0]
    sources[pmos_source] = devices[1][0]["sources"][0]
track(top, "m4", vbp_x, VBP_Y)

# drains to the bias lines above the row
for net in ("vb3n", "vb3p", "vbl", "vb2n"):
    stack_to_m3(top, drain_x[net], middle, "y")
    vline(top, "m3", drain_x[net], middle, BIAS_LINES[net])
    via2(top, drain_x[net], BIAS_LINES[net], "x")

# tail bias down to the gm3 row, vbap along the row to the amplifiers
TAIL_LINES = {"vbtn": GM3_Y + NMOS_TAIL_PAD[1], "vbtp": GM3_Y + PMOS_TAIL_PAD[1]}
VBTN_DROP, VBTP_DROP = GM3_RIGHT + 0.4, GM3_RIGHT + 2.7
VBTP_TRACK, VBAP_TRACK = row(5.0), row(3.3)
stack_to_m3(top, drain_x["vbtn"], middle, "y")
via3(top, drain_x["vbtn"], middle)
track(top, "m4", (drain_x["vbtn"], VBTN_DROP), middle)
for net, tail_track, drop in (("vbtp", VBTP_TRACK, VBTP_DROP), ("vbap", VBAP_TRACK, None)):
    riser(top, drain_x[net], middle, tail_track)
    if drop:
        track(top, "m4", (drain_x[net], drop), tail_track)
for drop, tail_track, line in ((VBTN_DROP, middle, "vbtn"), (VBTP_DROP, VBTP_TRACK, "vbtp")):
    link(top, drop, tail_track, TAIL_LINES[line])
    hline(top, "m4", GM3_X, drop + 0.145, TAIL_LINES[line])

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
# amplifiers: OUT loop in the p row by gm2, X loop in the n row
# ---------------------------------------------------------------------------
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
track(top, "m4", (drain_x["vbap"], VBAP_X), VBAP_TRACK)
via3(top, VBAP_X, VBAP_TRACK)
vline(top, "m3", VBAP_X, VBAP_N_TRACK, out_pins["tail"][0][1])
via3(top, VBAP_X, VBAP_N_TRACK)
x_tails = [(x + X_AMP_X, -y) for x, y in x_pins["tail"]]
track(top, "m4", [VBAP_X] + [x for x, _ in x_tails], VBAP_N_TRACK)
for tail_x, tail_y in x_tails:
    via3(top, tail_x, VBAP_N_TRACK)
    vline(top, "m3", tail_x, VBAP_N_TRACK, tail_y)

# os from both output dividers down to the OUT amplifier's inp
inp_y = pin(out_pins, "inp", OUT_AMP_X)[1]
vline(top, "m3", OS_X, -OS_LINE, OS_LINE)
for y in (OS_LINE, -OS_LINE):
    via3(top, OS_X, y)
via2(top, OS_X, inp_y, "x")

# The OUT divider's reference string lies above the OUT amplifier, and rr
# comes down into its inn.
vdd_end, rr_top = rhigh(top, 190, 20, 44.0)
rr_bottom, vss_end = rhigh(top, 80, 8, 58.5)
box(top, "m1", rr_top - 0.145, CONTACT - 0.13, rr_bottom + 0.145, CONTACT + 0.13)
vline(top, "m1", vdd_end, row(ROW_VDD[1]) - 0.1, CONTACT, 0.13)
contact_to_line(top, vss_end, CONTACT, VSS_LINE[2])
inn_x, inn_y = pin(out_pins, "inn", OUT_AMP_X)
stack_to_m3(top, rr_top, CONTACT, "y")
vline(top, "m3", rr_top, inn_y, CONTACT)
hline(top, "m3", inn_x, rr_top + 0.1, inn_y)

label(top, "m2_label", "cm_out", *pin(out_pins, "out", OUT_AMP_X))
label(top, "m2_label", "bias_p", *pin(x_pins, "out", X_AMP_X, True))

# ---------------------------------------------------------------------------
# trip-point reference, n row left of the X amplifier
# ---------------------------------------------------------------------------
reference = layout.create_cell("load_reference")
ref_n = mos(reference, "nmos", 1.0, 0.13, 1, 0.6, row(3.75), 1, rail=row(sum(ROW_VSS) / 2), strap=middle)
ref_p = mos(reference, "pmos", 2.0, 0.13, 1, 1.2, row(4.55), -1, rail=row(sum(ROW_VDD) / 2), strap=middle)
box(reference, "m1", 0.0, middle - 0.15, 2.5, middle + 0.15)
for device_pins in (ref_n, ref_p):
    gx, gy = device_pins["gate"]
    vline(reference, "m2", gx, min(gy, middle), max(gy, middle))
    via1(reference, gx, middle, "y")
REF_X = 86.5
place(top, reference, REF_X, 0, pya.Trans.M0)

# ---------------------------------------------------------------------------
# resistors below the n row
# ---------------------------------------------------------------------------
# The OUT divider's os to vss, and the X loop's reference divider, drawn in
# the p frame and mirrored.
zone = layout.create_cell("load_resistors_n")
os_end_n, os_vss = rhigh(zone, 13.75, 2, 15.6)
vs_vss, vs_end = rhigh(zone, 30, 4, 81.3)
vm_vs, vm_end = rhigh(zone, 20, 2, 84.8)
for x in (os_vss, vs_vss):
    contact_to_line(zone, x, CONTACT, VSS_LINE[2])
riser(zone, os_end_n, CONTACT, OS_LINE)
box(zone, "m1", vs_end - 0.145, CONTACT - 0.13, vm_vs + 0.145, CONTACT + 0.13)
VS_TRACK = row(4.9)
riser(zone, vs_end, CONTACT, VS_TRACK)
stack_to_m3(zone, vm_end, CONTACT, "y")
vline(zone, "m3", vm_end, middle, CONTACT)
stack_to_m3(zone, vm_end, middle, "y")
box(zone, "m1", vm_end - 0.145, middle - 0.15, REF_X + 0.1, middle + 0.15)
place(top, zone, 0, 0, pya.Trans.M0)

# vs into the X amplifier's inn
x_inn = pin(x_pins, "inn", X_AMP_X, True)
VS_DROP = x_inn[0] + 9.0 - 0.05
track(top, "m4", (vs_end, VS_DROP), -VS_TRACK)
via3(top, VS_DROP, -VS_TRACK)
vline(top, "m3", VS_DROP, x_inn[1], -VS_TRACK)

# ---------------------------------------------------------------------------
# X sense divider under the X common-mode load
# ---------------------------------------------------------------------------
# xp and xn pieces meet at xs on the right, and the ground piece runs back
# between them.
RX_LEFT, RX_Y = 129.0, 2.0
XS_X = RX_LEFT + 10.56
for sign in (1, -1):
    place(top, pcell("rhigh", w="0.5u", l="10u", b=0), RX_LEFT + 10.28, sign * RX_Y - 0.25, pya.Trans.R90)
    via3(top, RX_LEFT, sign * X_BUS)
    vline(top, "m3", RX_LEFT, min(sign * RX_Y, sign * X_BUS), max(sign * RX_Y, sign * X_BUS))
    stack_to_m3(top, RX_LEFT, sign * RX_Y, "y")
vline(top, "m1", XS_X, -RX_Y - 0.23, RX_Y + 0.23, 0.13)
place(top, pcell("rhigh", w="0.5u", l="7.5u", b=0), XS_X - 0.28, -0.25, pya.Trans.R90)
XS_VSS = XS_X - 8.06
via1(top, XS_VSS, 0.0, "y")
vline(top, "m2", XS_VSS, -row(sum(ROW_VSS) / 2), 0.0)
via1(top, XS_VSS, -row(sum(ROW_VSS) / 2), "y")

# xs to the X amplifier's inp
XS_TRACK = -AMP_INP
XS_TURN = 126.0
XS_TAP = pin(x_pins, "inp", X_AMP_X, True)[0] + 13.05
stack_to_m3(top, XS_X, 0.0, "y")
via3(top, XS_X, 0.0)
track(top, "m4", (XS_TURN, XS_X), 0.0)
link(top, XS_TURN, 0.0, XS_TRACK)
track(top, "m4", (XS_TAP, XS_TURN), XS_TRACK)
via2(top, XS_TAP, XS_TRACK, "y")
via3(top, XS_TAP, XS_TRACK)

# ---------------------------------------------------------------------------
# ports
# ---------------------------------------------------------------------------
# X is labelled on the top plate at the left, where the array's bus arrives.
FB_X = between("c3n", "c3p")
for sign, suffix in ((1, "p"), (-1, "n")):
    label(top, "topmetal1_label", "x" + suffix, CAPS["c2n"][0] + 1.5, sign * (CAP_Y + 5.0))
    label(top, "m3_label", "out" + suffix, outp_end, sign * (strap + 1.0))
    square(top, "topvia1", FB_X, sign * (CAP_Y + 5.0), 0.21)
    square(top, "m5", FB_X, sign * (CAP_Y + 5.0), 0.36)
    label(top, "m5_label", "fb" + suffix, FB_X, sign * (CAP_Y + 5.0))
label(top, "m2_label", "bias_n", 20.0, BIAS_LINES["bias_n"])
label(top, "m2_label", "cm_gate", 30.0, BIAS_LINES["cm_gate"])

write(top, OUT)
