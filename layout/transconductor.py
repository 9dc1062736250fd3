# ---------------------------------------------------------------------------
# transconductor.py    unit array of the transconductor, drawn on kit PCells
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/transconductor.py -rd out=build/layout/transconductor.gds
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, device, label, layout, place, square, stack_to_m3, via1, via2, via3, write  # noqa: E402
from unit_cell import OUTER_STRAP, half_cell, unit_cells  # noqa: E402
from unit_cell import SOURCE_X as SWITCH_X  # noqa: E402

OUT = globals().get("out") or "build/layout/transconductor.gds"

# ---------------------------------------------------------------------------
# placement map
# ---------------------------------------------------------------------------
# Row 0 is at the bottom, column 0 at the left. F is an always-forward unit,
# a number is the segment of the code table. Position (c, r) pairs with
# (15 - c, 9 - r), so even segments are point-symmetric about the centre.
PLACEMENT = [
    # 0   1   2   3   4   5   6   7   8   9  10  11  12  13  14  15
    " F   F   F   F   F   F   F   F   F   F   F   F   F   F   F   F",   # 0
    " F   F   F   F  15  15  15  15  15  15  15  15   F   F   F   F",   # 1
    "14  14  14  13  13  13  12  12  12  12  13  13  14  14  14  14",   # 2
    " F   F   F   F  10   9  11   8   8  11   9  10   F   F   F   F",   # 3
    " F   F   F   F   F   6   4   1   3   5   7   F   F   F   F   F",   # 4
    " F   F   F   F   F   7   5   7   2   4   6   F   F   F   F   F",   # 5
    " F   F   F   F  10   9  11   8  11  11   9  10   F   F   F   F",   # 6
    "14  14  14  14  13  13  12  12  15  12  13  13  13  14  14  14",   # 7
    " F   F   F   F  15  15  15  15  15  15  15  15   F   F   F   F",   # 8
    " F   F   F   F   F   F   F   F   F   F   F   F   F   F   F   F",   # 9
]
SEGMENT_SIZES = [1, 1, 1, 2, 2, 2, 3, 3, 4, 4, 5, 7, 10, 14, 17]
COLUMNS, ROWS = 16, 10

# ---------------------------------------------------------------------------
# pitches and positions, um
# ---------------------------------------------------------------------------
UNIT_WIDTH    = 5.4
ROW_PITCH     = 9.0
NMOS_SWITCH_Y = 0.72
NMOS_PAIR_Y   = 1.84
PMOS_PAIR_Y   = 5.44
PMOS_SWITCH_Y = 5.70

# Each gp line sits between the pairs and each gn line outside them, so that
# lines of opposite polarity are far apart. Their coupling counts twice as
# input capacitance.
GATE_LINES  = {"gn_n": 1.10, "gp_n": 2.65, "gp_p": 4.93, "gn_p": 7.50}
BAR_Y       = (3.58, 4.00)

# enable tracks on Metal4, in order of use, kept off the gate lines
# The first ones lie between the gp lines, where a stub from either switch
# crosses only one gp line.
TRACKS = [3.00, 3.42, 3.84, 4.26, 1.55, 1.97, 5.30, 5.72, 6.14, 6.56, 6.98, 0.45, 7.95, 8.37]

VSS_RAIL = (0.0, 0.44)
VDD_RAIL = (8.11, 8.55)
PTAP     = (0.07, 0.37)
NTAP     = (8.18, 8.48)
NWELL    = (5.13, 8.72)

# X nets: drain straps of each half, stripes over the outer straps
XN_STRIPE   = OUTER_STRAP
XP_STRIPE   = UNIT_WIDTH - XN_STRIPE

# enable pads: NMOS switch above its device, PMOS switch below its device
NMOS_ENABLE_PAD = (0.42, NMOS_SWITCH_Y + 1.34)
PMOS_ENABLE_PAD = (0.85, PMOS_SWITCH_Y - 0.325)

DRIVER_PITCH = 5.9
DRIVER_Y0    = -3.4
DRIVER_X     = -19.9

nmos_switch = device("nmos", 1.0)
pmos_switch = device("pmos", 2.0)

# ---------------------------------------------------------------------------
# unit cells
# ---------------------------------------------------------------------------
half = half_cell("array_half", (1.0, 2.0), (NMOS_SWITCH_Y, NMOS_PAIR_Y, PMOS_PAIR_Y, PMOS_SWITCH_Y),
                 GATE_LINES, (NMOS_ENABLE_PAD, PMOS_ENABLE_PAD), (VSS_RAIL[1], VDD_RAIL[0]))
units = unit_cells("array_unit", half, UNIT_WIDTH, BAR_Y)

# ---------------------------------------------------------------------------
# segment driver
# ---------------------------------------------------------------------------
# Two inverters: segment to enb, enb to en. Input on Metal1 at the left
# edge, outputs leave on Metal2 at two heights.
driver = layout.create_cell("array_driver")
first, second = 0.6, 2.1
DRIVER_NMOS_Y = 0.72
DRIVER_PMOS_Y = 2.45
DRIVER_PAD_Y = 2.035
DRIVER_OUT_Y = {"enb": 3.2, "en": 3.8}
DRIVER_RAIL = {"vss": (0.0, 0.44), "vdd": (4.86, 5.30)}
DRIVER_WIDTH = 3.4

for device_x in (first, second):
    place(driver, nmos_switch, device_x, DRIVER_NMOS_Y)
    place(driver, pmos_switch, device_x, DRIVER_PMOS_Y)
    box(driver, "poly", device_x + 0.34, DRIVER_NMOS_Y + 1.1, device_x + 0.47, DRIVER_PMOS_Y - 0.1)
    poly_contact_x = device_x + 0.255
    square(driver, "poly", poly_contact_x, DRIVER_PAD_Y, 0.15)
    square(driver, "cont", poly_contact_x, DRIVER_PAD_Y, 0.08)
    square(driver, "m1", poly_contact_x, DRIVER_PAD_Y, 0.08, 0.13)
    box(driver, "m1", device_x + 0.07, VSS_RAIL[1] - 0.1, device_x + 0.23, DRIVER_NMOS_Y + 0.1)
    box(driver, "m1", device_x + 0.07, DRIVER_PMOS_Y + 1.9, device_x + 0.23, DRIVER_RAIL["vdd"][0] + 0.1)
    box(driver, "m1", device_x + 0.58, DRIVER_NMOS_Y + 0.1, device_x + 0.74, DRIVER_PMOS_Y + 1.9)

box(driver, "m1", 0.0, DRIVER_PAD_Y - 0.08, first + 0.335, DRIVER_PAD_Y + 0.08)
box(driver, "m1", first + 0.58, DRIVER_PAD_Y - 0.08, second + 0.335, DRIVER_PAD_Y + 0.08)
via1(driver, first + 0.66, DRIVER_OUT_Y["enb"])
via1(driver, second + 0.66, DRIVER_OUT_Y["en"])

# rails and taps
for rail in DRIVER_RAIL.values():
    box(driver, "m1", 0.0, rail[0], DRIVER_WIDTH, rail[1])
box(driver, "activ", 0.2, 0.07, DRIVER_WIDTH - 0.2, 0.37)
box(driver, "psd", 0.17, 0.04, DRIVER_WIDTH - 0.17, 0.40)
box(driver, "activ", 0.3, 4.93, DRIVER_WIDTH - 0.3, 5.23)
box(driver, "nwell", 0.0, DRIVER_PMOS_Y - 0.31, DRIVER_WIDTH, 5.54)
for index in range(int((DRIVER_WIDTH - 0.9) / 0.5) + 1):
    square(driver, "cont", 0.45 + 0.5 * index, 0.22, 0.08)
    square(driver, "cont", 0.45 + 0.5 * index, 5.08, 0.08)

# ---------------------------------------------------------------------------
# array
# ---------------------------------------------------------------------------
top = layout.create_cell("transconductor")
array_width = COLUMNS * UNIT_WIDTH
array_height = ROWS * ROW_PITCH


def segment_rows():
    rows = {}
    for row, text in enumerate(PLACEMENT):
        for name in text.split():
            rows.setdefault(row, [])
            if name not in rows[row]:
                rows[row].append(name)
    return {row: ["F"] + sorted((name for name in names if name != "F"), key=int) for row, names in rows.items()}


def check_placement():
    cells = {}
    for row, text in enumerate(PLACEMENT):
        names = text.split()
        assert len(names) == COLUMNS, f"row {row} has {len(names)} columns"
        for column, name in enumerate(names):
            cells.setdefault(name, []).append((column, row))
    sizes = {str(index + 1): size for index, size in enumerate(SEGMENT_SIZES)}
    sizes["F"] = COLUMNS * ROWS - sum(SEGMENT_SIZES)
    assert {name: len(where) for name, where in cells.items()} == sizes, "segment sizes differ from the code table"
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    for name, where in cells.items():
        cx = sum(c for c, _ in where) / len(where) - centre[0]
        cy = sum(r for _, r in where) / len(where) - centre[1]
        assert (cx * cx + cy * cy) ** 0.5 <= 1.0, f"centroid of {name} is off centre"
        if len(where) % 2 == 0:
            assert {(COLUMNS - 1 - c, ROWS - 1 - r) for c, r in where} == set(where), f"{name} is not point-symmetric"


check_placement()
ROW_SEGMENTS = segment_rows()
assert max(len(names) for names in ROW_SEGMENTS.values()) * 2 <= len(TRACKS)

# rails, taps and wells of every row
LEFT_VSS, LEFT_VDD = -1.1, -1.8
RIGHT_GATE = {net: array_width + 0.7 + 0.55 * index for index, net in enumerate(("gp_n", "gn_n", "gp_p", "gn_p"))}
RIGHT_VSS, RIGHT_VDD = array_width + 3.0, array_width + 3.7
for row in range(ROWS):
    base = row * ROW_PITCH
    box(top, "m1", LEFT_VDD - 0.2, base + VSS_RAIL[0], RIGHT_VDD + 0.2, base + VSS_RAIL[1])
    box(top, "m1", LEFT_VDD - 0.2, base + VDD_RAIL[0], RIGHT_VDD + 0.2, base + VDD_RAIL[1])
    box(top, "activ", 0.1, base + PTAP[0], array_width - 0.1, base + PTAP[1])
    box(top, "psd", 0.07, base + PTAP[0] - 0.03, array_width - 0.07, base + PTAP[1] + 0.03)
    box(top, "activ", 0.3, base + NTAP[0], array_width - 0.3, base + NTAP[1])
    box(top, "nwell", 0.0, base + NWELL[0], array_width, base + NWELL[1])
    for index in range(int((array_width - 0.9) / 0.6) + 1):
        square(top, "cont", 0.45 + 0.6 * index, base + (PTAP[0] + PTAP[1]) / 2, 0.08)
        square(top, "cont", 0.45 + 0.6 * index, base + (NTAP[0] + NTAP[1]) / 2, 0.08)
    for x, rail in ((LEFT_VSS, VSS_RAIL), (LEFT_VDD, VDD_RAIL), (RIGHT_VSS, VSS_RAIL), (RIGHT_VDD, VDD_RAIL)):
        stack_to_m3(top, x, base + sum(rail) / 2)

    # gate lines, out to the trunks at the right
    for net, y in GATE_LINES.items():
        box(top, "m2", 0.0, base + y - 0.10, RIGHT_GATE[net] + 0.145, base + y + 0.10)
        via2(top, RIGHT_GATE[net], base + y)

# Dummy gates at both array edges take the place of the missing neighbour's
# switch gates. They lie on no diffusion and are tied to the rails, so they
# form no device and no floating node.
for row in range(ROWS):
    base = row * ROW_PITCH
    for x in (-(SWITCH_X + 0.405), array_width + SWITCH_X + 0.405):
        for low, high, rail in ((VSS_RAIL[0] + 0.07, NMOS_SWITCH_Y + 1.18, VSS_RAIL),
                                (PMOS_SWITCH_Y - 0.18, VDD_RAIL[1] - 0.07, VDD_RAIL)):
            box(top, "poly", x - 0.065, base + low, x + 0.065, base + high)
            rail_y = base + sum(rail) / 2
            square(top, "poly", x, rail_y, 0.15)
            square(top, "cont", x, rail_y, 0.08)

# units
enable_tracks = {}
for row in range(ROWS):
    base = row * ROW_PITCH
    for index, name in enumerate(ROW_SEGMENTS[row]):
        enable_tracks[row, name, "en"] = base + TRACKS[2 * index]
        enable_tracks[row, name, "enb"] = base + TRACKS[2 * index + 1]
    for column, name in enumerate(PLACEMENT[row].split()):
        left = column * UNIT_WIDTH
        place(top, units[column % 2], left, base)
        stubs = ((NMOS_ENABLE_PAD, False, "en"), (NMOS_ENABLE_PAD, True, "enb"),
                 (PMOS_ENABLE_PAD, False, "enb"), (PMOS_ENABLE_PAD, True, "en"))
        for (pad_x, pad_y), mirrored, net in stubs:
            stub_x = left + (UNIT_WIDTH - pad_x if mirrored else pad_x)
            track = enable_tracks[row, name, net]
            box(top, "m3", stub_x - 0.10, base + pad_y, stub_x + 0.10, track)
            via3(top, stub_x, track)

# enable tracks, out to the trunks at the left
ENABLE_TRUNK_X0 = -2.5
trunk_x = {"F": {"en": LEFT_VDD, "enb": LEFT_VSS}}
for segment in range(1, 16):
    trunk_x[str(segment)] = {"en": ENABLE_TRUNK_X0 - 0.84 * (segment - 1),
                             "enb": ENABLE_TRUNK_X0 - 0.84 * (segment - 1) - 0.42}
trunk_span = {}
for (row, name, net), y in enable_tracks.items():
    x = trunk_x[name][net]
    box(top, "m4", x - 0.145, y - 0.10, array_width, y + 0.10)
    via3(top, x, y)
    if name != "F":
        low, high = trunk_span.get((name, net), (y, y))
        trunk_span[name, net] = (min(low, y), max(high, y))

# drivers at the left edge
DRIVER_VSS, DRIVER_VDD = DRIVER_X + DRIVER_WIDTH + 0.5, DRIVER_X + DRIVER_WIDTH + 1.2
for segment in range(1, 16):
    y = DRIVER_Y0 + DRIVER_PITCH * (segment - 1)
    place(top, driver, DRIVER_X, y)
    label(top, "m1_label", f"segment{segment}", DRIVER_X + 0.1, y + DRIVER_PAD_Y)
    for net, rail in DRIVER_RAIL.items():
        trunk = DRIVER_VSS if net == "vss" else DRIVER_VDD
        box(top, "m1", DRIVER_X + DRIVER_WIDTH, y + rail[0], trunk + 0.2, y + rail[1])
        stack_to_m3(top, trunk, y + sum(rail) / 2)
    for net, source_x in (("enb", first + 0.66), ("en", second + 0.66)):
        out_y = y + DRIVER_OUT_Y[net]
        x = trunk_x[str(segment)][net]
        box(top, "m2", DRIVER_X + source_x, out_y - 0.10, x + 0.145, out_y + 0.10)
        via2(top, x, out_y)
        low, high = trunk_span[str(segment), net]
        box(top, "m3", x - 0.10, min(low, out_y), x + 0.10, max(high, out_y))

# supply and gate trunks
driver_bottom = DRIVER_Y0
bottom_vss, bottom_vdd = driver_bottom - 1.0, driver_bottom - 1.7
for x, strap in ((DRIVER_VSS, bottom_vss), (DRIVER_VDD, bottom_vdd), (LEFT_VSS, bottom_vss),
                 (LEFT_VDD, bottom_vdd), (RIGHT_VSS, bottom_vss), (RIGHT_VDD, bottom_vdd)):
    high = array_height if x > DRIVER_VDD else DRIVER_Y0 + DRIVER_PITCH * 15
    box(top, "m3", x - 0.2, strap - 0.2, x + 0.2, high)
    square(top, "via3", x, strap, 0.095)
for strap, net in ((bottom_vss, "vss"), (bottom_vdd, "vdd")):
    box(top, "m4", DRIVER_VSS - 0.4, strap - 0.2, RIGHT_VDD + 0.4, strap + 0.2)
    label(top, "m4_label", net, RIGHT_VDD, strap)
for net, x in RIGHT_GATE.items():
    box(top, "m3", x - 0.15, GATE_LINES["gn_n"] - 0.2, x + 0.15, (ROWS - 1) * ROW_PITCH + GATE_LINES["gn_p"] + 0.2)
    label(top, "m3_label", net, x, GATE_LINES["gn_n"])

# X stripes over every column, xp bus above the array and xn bus below
BUSES = {"xp": array_height + 0.8, "xn": -0.8}
for column in range(COLUMNS):
    for net, stripe in (("xp", XP_STRIPE), ("xn", XN_STRIPE)):
        x = column * UNIT_WIDTH + stripe
        box(top, "m3", x - 0.14, min(0.0, BUSES[net]) - 0.2, x + 0.14, max(array_height, BUSES[net]) + 0.2)
        square(top, "via3", x, BUSES[net], 0.095)
for net, y in BUSES.items():
    box(top, "m4", 0.5, y - 0.2, array_width - 0.5, y + 0.2)
    label(top, "m4_label", net, array_width / 2, y)

write(top, OUT)
