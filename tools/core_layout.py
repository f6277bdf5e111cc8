#!/usr/bin/env python3
"""Okavi converter core (okavi_core), drawn flat with gdstk: core_layout.py GDS"""

import datetime
import sys

import gdstk

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}

# rules used below
SD = 0.36           # source/drain strip, licon 0.095 clear of the gate
CUT = 0.17          # licon and mcon
BUS = 0.5           # met2 bus height
TRUNK = 0.8         # met3 trunk width

cell = gdstk.Cell("okavi_core")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer_number, datatype=datatype))


def cuts(layer, size, pitch, x0, y0, x1, y1):
    """Rows and columns of square cuts, centred in the box."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - size - (columns - 1) * pitch) / 2)
    bottom = snap((y0 + y1 - size - (rows - 1) * pitch) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(layer, x, y, x + size, y + size)


def via1(x, y):
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    for dx in (-0.2, 0.2):
        rect("via2", x + dx - 0.1, y - 0.1, x + dx + 0.1, y + 0.1)


def met1_line(x, y0, y1):
    """Vertical met1 that covers an mcon or via centred on either end."""
    rect("met1", x - 0.115, min(y0, y1) - 0.145, x + 0.115, max(y0, y1) + 0.145)


def bus(y, x0, x1):
    rect("met2", x0, y - BUS / 2, x1, y + BUS / 2)


def label(text, layer, x, y):
    layer_number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def tap(x0, y0, x1, y1):
    """p-tap strip to VSS with licon, li, mcon and met1 along it."""
    rect("tap", x0, y0, x1, y1)
    rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect("li", x0, y0, x1, y1)
    rect("met1", x0, y0, x1, y1)
    cuts("licon", CUT, 0.34, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    cuts("mcon", CUT, 0.36, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)


def source_drain(x, y0, y1):
    """Contacted strip over a source or drain, li and met1 over the diffusion only."""
    rect("li", x - 0.085, y0 + 0.05, x + 0.085, y1 - 0.05)
    cuts("licon", CUT, 0.34, x - 0.085, y0 + 0.13, x + 0.085, y1 - 0.13)
    rect("met1", x - 0.115, y0 + 0.05, x + 0.115, y1 - 0.05)
    cuts("mcon", CUT, 0.36, x - 0.085, y0 + 0.11, x + 0.085, y1 - 0.11)


def gate_contact(x, length, y):
    """Poly head with one licon at height y, above or below the diffusion."""
    half = max(length / 2, 0.185)
    rect("poly", x - half, y - 0.185, x + half, y + 0.185)
    rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def finger_row(x, y0, width, islands, gap):
    """Islands of nfet fingers on one row, drawn from x rightwards.

    Each island alternates strip nets and (gate net, length), for example
    ["DP", ("GP", 0.5), "SA"]. Returns the strips and gates as (x, net), the
    gates with their length, and the right edge of the row."""
    strips, gates = [], []
    for island in islands:
        start = x
        for item in island:
            if isinstance(item, tuple):
                net, length = item
                gates.append((x + length / 2, net, length))
                rect("poly", x, y0, x + length, y0 + width)
                x += length
            else:
                strips.append((x + SD / 2, item))
                source_drain(x + SD / 2, y0, y0 + width)
                x += SD
        rect("diff", start, y0, x, y0 + width)
        x += gap
    x -= gap
    rect("nsdm", strips[0][0] - SD / 2 - 0.125, y0 - 0.125, x + 0.125, y0 + width + 0.125)
    return strips, gates, x


def gate_strap(gates, nets, y, diff_edge, pads):
    """Poly up or down to height y, licons, one li strap, mcon and met1 at each pad x."""
    chosen = [(x, length) for x, net, length in gates if net in nets]
    for x, length in chosen:
        rect("poly", x - length / 2, min(y, diff_edge), x + length / 2, max(y, diff_edge))
        gate_contact(x, length, y)
    left = min(x for x, _ in chosen) - 0.185
    right = max(x for x, _ in chosen) + 0.185
    rect("li", min(left, *pads) - 0.1, y - 0.165, max(right, *pads) + 0.1, y + 0.165)
    for x in pads:
        rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def gate_ends(gates, nets, y0, y1):
    """The uncontacted end of each gate, 0.2 past the diffusion."""
    for x, net, length in gates:
        if net in nets:
            rect("poly", x - length / 2, y0, x + length / 2, y1)


def dummy_gate(x, y0, y1, length, tap_x):
    """Poly finger off the diffusion, tied by li to the p-tap at tap_x."""
    rect("poly", x - length / 2, y0 - 0.5, x + length / 2, y1)
    gate_contact(x, length, y0 - 0.5)
    rect("li", min(x, tap_x) - 0.185, y0 - 0.665, max(x, tap_x) + 0.185, y0 - 0.335)


def resistor(x, y):
    """res_high_po, w=5.73, l=1.12, body centred at (x, y), current along y."""
    half_w, half_l, head = 2.865, 0.56, 2.08
    top = half_l + head
    rect("poly", x - half_w, y - top, x + half_w, y + top)
    rect("polyres", x - half_w, y - half_l, x + half_w, y + half_l)
    rect("rpm", x - half_w - 0.2, y - top - 0.2, x + half_w + 0.2, y + top + 0.2)
    rect("psdm", x - half_w - 0.11, y - top - 0.11, x + half_w + 0.11, y + top + 0.11)
    rect("npc", x - half_w - 0.095, y - top - 0.095, x + half_w + 0.095, y + top + 0.095)
    for sign in (1, -1):
        inner, outer = y + sign * half_l, y + sign * (half_l + 2.0)
        for slot in range(8):
            left = x - 2.58 + slot * 0.71
            rect("licon", left, min(inner, outer), left + 0.19, max(inner, outer))
        li_inner, li_outer = y + sign * (half_l - 0.08), y + sign * top
        rect("li", x - half_w, min(li_inner, li_outer), x + half_w, max(li_inner, li_outer))
        m1_inner, m1_outer = y + sign * (half_l - 0.025), y + sign * (top - 0.06)
        rect("met1", x - 2.845, min(m1_inner, m1_outer), x + 2.845, max(m1_inner, m1_outer))
        cuts("mcon", CUT, 0.36, x - 2.845, min(m1_inner, m1_outer) + 0.03,
             x + 2.845, max(m1_inner, m1_outer) - 0.03)
    return y - half_l - 1.04, y + half_l + 1.04    # centres of the two heads


# Converter unit: 17 by 38 um. Tail halves at both ends of the row, the pair as A BB A
# in the middle, so the A and B centroids coincide at the unit centre. The B fingers
# share their source, so DP and DN each have two unshared drain strips per unit.
UNIT_W, UNIT_H = 17.0, 38.0
ROW_Y, ROW_W = 12.6, 20.0
PAIR_L, TAIL_L = 0.5, 0.8
UNIT_ISLANDS = [
    ["VSS", ("NTAIL", TAIL_L), "S", ("NTAIL", TAIL_L), "VSS"],
    ["DP", ("GP", PAIR_L), "SA"],
    ["DN", ("GN", PAIR_L), "SB", ("GN", PAIR_L), "DN"],
    ["SA", ("GP", PAIR_L), "DP"],
    ["VSS", ("NTAIL", TAIL_L), "S", ("NTAIL", TAIL_L), "VSS"],
]
ISLAND_GAP = 0.8
ROW_SPAN = 2 * (3 * SD + 2 * TAIL_L) + 2 * (2 * SD + PAIR_L) + (3 * SD + 2 * PAIR_L) + 4 * ISLAND_GAP

# met2 buses of a unit, by height above the unit origin
UNIT_BUSES = {"S2": 2.3, "SB": 8.3, "SA": 9.3, "S1": 10.3, "GN": 11.3,
              "GP": 33.9, "NTAIL": 34.9, "DN": 35.9, "DP": 36.9}
# met3 trunks of a column, by offset from the unit centre
TRUNKS = {"S": -5.0, "GP": -3.0, "DP": -1.0, "DN": 1.0, "GN": 3.0, "NTAIL": 5.0}
# which bus each trunk takes, by bus name
TRUNK_BUSES = {"S1": "S", "S2": "S", "GP": "GP", "GN": "GN", "NTAIL": "NTAIL",
               "DP": "DP", "DN": "DN"}


def unit(x0, y0, swapped):
    centre = x0 + UNIT_W / 2
    row_bottom, row_top = y0 + ROW_Y, y0 + ROW_Y + ROW_W
    strips, gates, _ = finger_row(centre - ROW_SPAN / 2, row_bottom, ROW_W, UNIT_ISLANDS,
                                  ISLAND_GAP)

    # dummy gates at both row ends, at the gate pitch
    for side in (-1, 1):
        dummy_gate(centre + side * (ROW_SPAN / 2 + SD + TAIL_L / 2), row_bottom, row_top + 0.2,
                   TAIL_L, centre + side * (UNIT_W / 2 - 0.205))

    # gates: GP and NTAIL contacted above the row, GN below
    top_contact, bottom_contact = row_top + 0.5, row_bottom - 0.5
    sa_x = [x for x, net in strips if net == "SA"]
    s_x = [x for x, net in strips if net == "S"]
    gate_strap(gates, {"GP"}, top_contact, row_top, sa_x)
    for x in s_x:
        tail_half = [gate for gate in gates if gate[1] == "NTAIL" and abs(gate[0] - x) < 1.0]
        gate_strap(tail_half, {"NTAIL"}, top_contact, row_top, [x])
    dn_x = [x for x, net in strips if net == "DN"]
    gate_strap(gates, {"GN"}, bottom_contact, row_bottom, dn_x)
    gate_ends(gates, {"GP", "NTAIL"}, row_bottom - 0.2, row_bottom)
    gate_ends(gates, {"GN"}, row_top, row_top + 0.2)
    for x in sa_x:
        met1_line(x, top_contact, y0 + UNIT_BUSES["GP"])
        via1(x, y0 + UNIT_BUSES["GP"])
    for x in s_x:
        met1_line(x, top_contact, y0 + UNIT_BUSES["NTAIL"])
        via1(x, y0 + UNIT_BUSES["NTAIL"])
    for x in dn_x:
        met1_line(x, bottom_contact, y0 + UNIT_BUSES["GN"])
        via1(x, y0 + UNIT_BUSES["GN"])

    # resistors, A on the left unless swapped, each dropped from its source bus
    res_y = y0 + 4.4
    res_a, res_b = centre - 3.365, centre + 3.365
    if swapped:
        res_a, res_b = res_b, res_a
    rect("rpm", centre - 3.365, res_y - 3.4, centre + 3.365, res_y + 3.4)    # one rpm, 0.84 spacing otherwise
    for x, net in ((res_a, "SA"), (res_b, "SB")):
        resistor(x, res_y)
        met1_line(x, res_y + 2.2, y0 + UNIT_BUSES[net])
        via1(x, y0 + UNIT_BUSES[net])
        for dx in (-2.0, -1.0, 0.0, 1.0, 2.0):
            via1(x + dx, y0 + UNIT_BUSES["S2"])

    # strips to their buses; VSS strips run up into the tap strip
    for x, net in strips:
        if net == "VSS":
            met1_line(x, row_top - 0.1, y0 + UNIT_H - 0.2)
        elif net in ("DP", "DN"):
            met1_line(x, row_top - 0.1, y0 + UNIT_BUSES[net])
            via1(x, y0 + UNIT_BUSES[net])
        else:
            bus_name = "S1" if net == "S" else net
            met1_line(x, row_bottom + 0.1, y0 + UNIT_BUSES[bus_name])
            via1(x, y0 + UNIT_BUSES[bus_name])

    for name, y in UNIT_BUSES.items():
        bus(y0 + y, x0 + 0.6, x0 + UNIT_W - 0.6)

    # side taps; the horizontal strips are drawn across the whole array
    tap(x0, y0 + 0.41, x0 + 0.41, y0 + UNIT_H - 0.41)
    tap(x0 + UNIT_W - 0.41, y0 + 0.41, x0 + UNIT_W, y0 + UNIT_H - 0.41)


# Array: columns 4 um apart, rows abutting. The replica is the middle unit. The resistors
# swap sides in a checkerboard, so the main units have four A resistors on each side.
GAP = 4.0
PITCH_X = UNIT_W + GAP
COLUMNS = ROWS = 3
ARRAY_W = COLUMNS * UNIT_W + (COLUMNS - 1) * GAP
ARRAY_H = ROWS * UNIT_H
REPLICA = (1, 1)

TOP_JOINS = {"GP": ARRAY_H + 1.0, "GN": ARRAY_H + 2.0, "S": ARRAY_H + 3.0, "NTAIL": ARRAY_H + 4.0}
DRAIN_JOINS = {"DP": -0.9, "DN": -1.9}
TRUNK_BOTTOM, TRUNK_TOP = -2.2, ARRAY_H + 4.3

for column in range(COLUMNS):
    for row in range(ROWS):
        unit(column * PITCH_X, row * UNIT_H, (column + row) % 2 == 1)

for row in range(ROWS + 1):
    y = row * UNIT_H
    tap(0, max(0, y - 0.41), ARRAY_W, min(ARRAY_H, y + 0.41))

# met3 trunks and the bus crossings; the replica's drain buses pass under its column's trunks
for column in range(COLUMNS):
    centre = column * PITCH_X + UNIT_W / 2
    for net, offset in TRUNKS.items():
        x = centre + offset
        rect("met3", x - TRUNK / 2, TRUNK_BOTTOM, x + TRUNK / 2, TRUNK_TOP)
        if net in TOP_JOINS:
            via2(x, TOP_JOINS[net])
        else:
            via2(x, DRAIN_JOINS[net])
    for row in range(ROWS):
        for bus_name, net in TRUNK_BUSES.items():
            if (column, row) == REPLICA and net in ("DP", "DN"):
                continue
            via2(centre + TRUNKS[net], row * UNIT_H + UNIT_BUSES[bus_name])

for net, y in TOP_JOINS.items():
    bus(y, 0.6, ARRAY_W - 0.6)
    label(net, "met2", 1.0, y)
label("VSS", "met1", 1.0, ARRAY_H - 0.2)

# Replica switches in the gap right of the replica, mirrored about the gap centre:
# RDP | VDD | YP and YN | VDD | RDN
replica_x, replica_y = PITCH_X, UNIT_H
gap_centre = replica_x + UNIT_W + GAP / 2
switch_bottom, switch_w = replica_y + 24.5, 7.5
switch_left = gap_centre - 0.15 - 2 * SD - 0.15
strips, gates, _ = finger_row(switch_left, switch_bottom, switch_w,
                              [["RDP", ("VDD", 0.15), "YP"], ["YN", ("VDD", 0.15), "RDN"]], 0.3)
strip_x = {net: x for x, net in strips}
vdd_y = switch_bottom - 0.5
gate_strap(gates, {"VDD"}, vdd_y, switch_bottom, [gap_centre])
gate_ends(gates, {"VDD"}, switch_bottom + switch_w, switch_bottom + switch_w + 0.2)

for net, drain in (("RDP", "DP"), ("RDN", "DN")):
    y = replica_y + UNIT_BUSES[drain]
    bus(y, replica_x + UNIT_W - 0.6, strip_x[net] + 0.16)
    met1_line(strip_x[net], switch_bottom + switch_w - 0.1, y)
    via1(strip_x[net], y)

# YP, VDD and YN leave upwards on met3 in the gap
port_y = TRUNK_TOP + 1.0
for net, x in (("YP", gap_centre - 1.0), ("VDD", gap_centre), ("YN", gap_centre + 1.0)):
    if net == "VDD":
        start = vdd_y
        via1(x, start)
    else:
        start = switch_bottom + switch_w + 0.6
        met1_line(strip_x[net], switch_bottom + switch_w - 0.1, start)
        via1(strip_x[net], start)
        rect("met2", min(x, strip_x[net]) - 0.16, start - 0.16, max(x, strip_x[net]) + 0.16,
             start + 0.16)
    rect("met2", x - 0.3, start - 0.25, x + 0.3, start + 0.25)
    rect("met3", x - 0.3, start - 0.3, x + 0.3, port_y + 0.3)
    rect("via2", x - 0.1, start - 0.1, x + 0.1, start + 0.1)
    rect("via2", x - 0.1, port_y - 0.1, x + 0.1, port_y + 0.1)
    rect("met2", x - 0.3, port_y - 0.3, x + 0.3, port_y + 0.3)
    label(net, "met2", x, port_y)

# Quad below the array, islands a b c d with each switch's two fingers mirrored about
# the centre: every switch's centroid is the quad's centre.
QUAD_L, QUAD_W, QUAD_GAP = 0.15, 30.0, 0.6
quad_islands = [
    ["RFP", ("LOP", QUAD_L), "DP", ("LON", QUAD_L), "RFN"],
    ["RFP", ("LON", QUAD_L), "DN", ("LOP", QUAD_L), "RFN"],
    ["RFN", ("LOP", QUAD_L), "DN", ("LON", QUAD_L), "RFP"],
    ["RFN", ("LON", QUAD_L), "DP", ("LOP", QUAD_L), "RFP"],
]
quad_span = 4 * (3 * SD + 2 * QUAD_L) + 3 * QUAD_GAP
quad_centre = ARRAY_W / 2
quad_top = -4.2
quad_bottom = quad_top - QUAD_W
strips, gates, quad_right = finger_row(quad_centre - quad_span / 2, quad_bottom, QUAD_W,
                                       quad_islands, QUAD_GAP)
quad_left = quad_centre - quad_span / 2
for x, tap_x in ((quad_left - 0.36, quad_left - 1.395), (quad_right + 0.36, quad_right + 1.395)):
    dummy_gate(x, quad_bottom, quad_top + 0.2, QUAD_L, tap_x)

QUAD_BUSES = {"LOP": quad_top + 1.3, "DN": DRAIN_JOINS["DN"], "DP": DRAIN_JOINS["DP"],
              "LON": quad_bottom - 1.3, "RFP": quad_bottom - 2.3, "RFN": quad_bottom - 3.3}
lo_top, lo_bottom = quad_top + 0.5, quad_bottom - 0.5
gate_strap(gates, {"LOP"}, lo_top, quad_top, [quad_centre])
gate_strap(gates, {"LON"}, lo_bottom, quad_bottom, [quad_centre])
gate_ends(gates, {"LOP"}, quad_bottom - 0.2, quad_bottom)
gate_ends(gates, {"LON"}, quad_top, quad_top + 0.2)
met1_line(quad_centre, lo_top, QUAD_BUSES["LOP"])
via1(quad_centre, QUAD_BUSES["LOP"])
met1_line(quad_centre, lo_bottom, QUAD_BUSES["LON"])
via1(quad_centre, QUAD_BUSES["LON"])
for x, net in strips:
    if net in ("DP", "DN"):
        met1_line(x, quad_top - 0.1, QUAD_BUSES[net])
    else:
        met1_line(x, quad_bottom + 0.1, QUAD_BUSES[net])
    via1(x, QUAD_BUSES[net])

for net in ("DP", "DN"):
    bus(DRAIN_JOINS[net], UNIT_W / 2 - 1.5, (COLUMNS - 1) * PITCH_X + UNIT_W / 2 + 1.5)
for net in ("LOP", "LON", "RFP", "RFN"):
    bus(QUAD_BUSES[net], quad_left - 0.3, quad_right + 0.3)
    label(net, "met2", quad_left, QUAD_BUSES[net])

# quad taps on both sides, tied up into the array's bottom tap strip
for x in (quad_left - 1.6, quad_right + 1.19):
    tap(x, quad_bottom - 1.0, x + 0.41, quad_top)
    rect("met1", x, quad_top, x + 0.41, 0.41)

library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/layout/okavi_core.gds",
                  timestamp=datetime.datetime(2026, 1, 1))
