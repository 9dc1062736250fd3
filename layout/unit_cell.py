# ---------------------------------------------------------------------------
# unit_cell.py    split-gate unit cell of the array and of gm3
# ---------------------------------------------------------------------------
# The array's unit and gm3's tailed unit are one drawing. Only the devices
# at the pairs' sources (enables or tails) and the heights differ.

import pya

from draw import box, device, landing, layout, place, poly_contact, square, via1, via2

PAIR_X      = 1.25
SOURCE_X    = PAIR_X - 1.02
OUTER_STRAP = PAIR_X + 0.15
INNER_STRAP = PAIR_X + 1.17

nmos_signal = device("nmos", 0.3)
pmos_signal = device("pmos", 0.6)


def half_cell(name, widths, heights, gate_lines, pads, rails, length=0.13):
    """Forward half: the signal pairs and the devices at their sources.

    widths: (NMOS, PMOS) widths of the source devices, whose gate length is
    length; heights: y of the NMOS source device, the NMOS pair, the PMOS
    pair and the PMOS source device; pads: (x, y) of the NMOS and PMOS source
    gates' Metal3 landings; rails: top of the vss rail and bottom of the vdd
    rail.
    """
    nmos_source_y, nmos_pair_y, pmos_pair_y, pmos_source_y = heights
    nmos_pad, pmos_pad = pads
    vss_top, vdd_bottom = rails
    pmos_width = widths[1]

    # The pair shares its source column: device A is mirrored onto device
    # B's source diffusion. The inverted half is this cell mirrored about
    # the unit's axis, so both halves are one drawing.
    half = layout.create_cell(name)
    x = PAIR_X
    nmos_top = nmos_pair_y + 0.3
    pmos_top = pmos_pair_y + 0.6

    # devices
    for kind, y in ((nmos_signal, nmos_pair_y), (pmos_signal, pmos_pair_y)):
        place(half, kind, x + 0.81, y, pya.Trans.M90)
        place(half, kind, x + 0.51, y)
    place(half, device("nmos", widths[0], length), SOURCE_X, nmos_source_y)
    place(half, device("pmos", pmos_width, length), SOURCE_X, pmos_source_y)

    # gn gates, pads outside the pairs
    poly_contact(half, x + 1.065, gate_lines["gn_n"], via=True, grow=0.03)
    box(half, "poly", x + 0.85, gate_lines["gn_n"], x + 0.98, nmos_pair_y - 0.15)
    poly_contact(half, x + 1.065, gate_lines["gn_p"], via=True, grow=0.03)
    box(half, "poly", x + 0.85, pmos_top + 0.15, x + 0.98, gate_lines["gn_p"])

    # gp gates, pads between the pairs
    # Each pad sits midway between the drain straps, with the via on the
    # contact, because its side coupling to the straps loads the gate net.
    for edge, side in ((nmos_top, 1), (pmos_pair_y, -1)):
        contact_y = edge + side * 0.51
        box(half, "poly", x + 0.34, edge + side * 0.10, x + 0.47, edge + side * 0.66)
        box(half, "poly", x + 0.34, edge + side * 0.36, x + 0.81, edge + side * 0.66)
        square(half, "cont", x + 0.66, contact_y, 0.08)
        box(half, "m1", x + 0.515, edge + side * 0.35, x + 0.805, edge + side * 0.67)
        square(half, "via1", x + 0.66, contact_y, 0.095)
        square(half, "m2", x + 0.66, contact_y, 0.145, 0.10)

    # source device gates, up to a Metal3 landing
    gate_x = SOURCE_X + 0.34
    # The NMOS landing is square because a long one would reach the gp_n line.
    for (pad_x, pad_y), grow, landing_size in ((nmos_pad, -0.03, (0.19, 0.19)),
                                               (pmos_pad, 0.03, (0.36, 0.10))):
        poly_contact(half, pad_x, pad_y, grow=grow)
        box(half, "poly", min(pad_x, gate_x), pad_y - 0.07, max(pad_x, gate_x + length), pad_y + 0.07)
        square(half, "via1", pad_x, pad_y, 0.095)
        square(half, "m2", pad_x, pad_y, *landing_size)
        square(half, "via2", pad_x, pad_y, 0.095)
        landing(half, "m3", pad_x, pad_y, "y")
    box(half, "poly", gate_x, nmos_source_y + widths[0] - 0.1, gate_x + length, nmos_pad[1])
    box(half, "poly", gate_x, pmos_pad[1], gate_x + length, pmos_source_y - 0.1)

    # pSD of the PMOS source devices joined across the unit edge
    box(half, "psd", 0.0, pmos_source_y - 0.3, SOURCE_X, pmos_source_y + pmos_width + 0.3)

    # sources: device to rail, device to pair
    # A long source device reaches past the pair's edge, so the pair then
    # stands beyond its end, where the strap meets its drain column.
    drain_x = SOURCE_X + 0.45 + length
    box(half, "m1", SOURCE_X + 0.07, vss_top - 0.14, SOURCE_X + 0.23, nmos_source_y + 0.1)
    box(half, "m1", SOURCE_X + 0.07, pmos_source_y + pmos_width - 0.1, SOURCE_X + 0.23, vdd_bottom + 0.1)
    box(half, "m1", drain_x, nmos_pair_y - 0.34, x + 0.74, nmos_pair_y - 0.18)
    box(half, "m1", x + 0.58, nmos_pair_y - 0.34, x + 0.74, nmos_pair_y + 0.05)
    box(half, "m1", drain_x, pmos_top + 0.18, x + 0.74, pmos_top + 0.34)
    box(half, "m1", x + 0.58, pmos_top - 0.05, x + 0.74, pmos_top + 0.34)

    # drain straps, NMOS to PMOS
    for strap_x in (OUTER_STRAP, INNER_STRAP):
        box(half, "m1", strap_x - 0.08, nmos_pair_y, strap_x + 0.08, pmos_top)
    return half


def unit_cells(prefix, half, width, bar_heights):
    """Even and odd units: the half and its mirror, with the X bars.

    Each bar joins an inner strap, the stripe of its net and the outer strap
    of the same net. The two variants swap the bars' heights and alternate by
    column, so no gate net sees one X net's bar more often than the other's.
    """
    xn_stripe = OUTER_STRAP
    xp_stripe = width - xn_stripe
    units = []
    for name, (xn_bar, xp_bar) in ((f"{prefix}_even", bar_heights), (f"{prefix}_odd", bar_heights[::-1])):
        unit = layout.create_cell(name)
        place(unit, half, 0, 0)
        place(unit, half, width, 0, pya.Trans.M90)
        for y, straps, stripe in ((xn_bar, (OUTER_STRAP, width - INNER_STRAP), xn_stripe),
                                  (xp_bar, (INNER_STRAP, width - OUTER_STRAP), xp_stripe)):
            box(unit, "m2", straps[0] - 0.145, y - 0.10, straps[1] + 0.145, y + 0.10)
            for strap_x in straps:
                via1(unit, strap_x, y)
            via2(unit, stripe, y)
        units.append(unit)
    return units
