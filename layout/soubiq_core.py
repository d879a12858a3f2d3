#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# soubiq_core.py   biquad core layout with replica, capacitors and trim banks
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

from parts import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL5, METALS, MIM, NWELL, PIN, POLY,
                   PSD, SUBSTRATE, THICKOX, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIAS, VMIM)

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "soubiq_core.gds"

# ------------------------------------------------------------------------------
# Netlist values
# ------------------------------------------------------------------------------
C1_FIXED  = 37.02     # xc1a to xc1d, w = l in um
C2_FIXED  = 34.54     # xc2a to xc2d
C1_UNIT   = 8.655     # xb1_*, trim bank on u1
C2_UNIT   = 8.44      # xb2_*, trim bank on v2
NMOS_W    = 0.5
PMOS_W    = 1.0
FINGER_L  = 10.0      # every stacked device
NMOS_FINGERS = 4
PMOS_FINGERS = 2
STACK_GAP = 0.4       # shared diffusion between stacked gates
SWITCH_W  = 0.3       # xs1_*, xs2_*, sg13_hv_nmos
SWITCH_L  = 0.6

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# One row of columns, NMOS below and PMOS above, replica in the middle. Every
# pair of equal units and every ratio pair sits at mirror positions about the
# replica, so a linear gradient along the row cancels in each pair's sum or
# product. The inverting-stage pair is nearest the replica because its ratio
# is the one that a gradient still moves, by the pair's distance.
ROW = ["dummy",
       "xloadoa", "xsum3a", "xsum2a", "xin2a", "xint1", "xdamp", "xinv2b",
       "xrep",
       "xload2b", "xin1", "xint2", "xin2b", "xsum2b", "xsum3b", "xloadob",
       "dummy"]

# unit: (gate, output, rail)
UNITS = {
    "xinv2b":  ("v2",    "v2b", "vreg"),
    "xin1":    ("vin1",  "v2b", "vreg"),
    "xload2b": ("v2b",   "v2b", "vreg"),
    "xint1":   ("v2b",   "u1",  "vreg"),
    "xint2":   ("u1",    "v2",  "vreg"),
    "xdamp":   ("v2",    "v2",  "vreg"),
    "xin2a":   ("vin2a", "v2",  "vreg"),
    "xin2b":   ("vin2b", "v2",  "vreg"),
    "xsum2a":  ("v2",    "vo",  "vreg"),
    "xsum2b":  ("v2",    "vo",  "vreg"),
    "xsum3a":  ("vin3",  "vo",  "vreg"),
    "xsum3b":  ("vin3",  "vo",  "vreg"),
    "xloadoa": ("vo",    "vo",  "vreg"),
    "xloadob": ("vo",    "vo",  "vreg"),
    "xrep":    ("vcm",   "vcm", "vrep"),
}

# Metal3 tracks between the NMOS and PMOS halves, bottom up, and the row end
# where each port or capacitor is reached
TRACKS = [("vin1", "left"), ("vin2a", "left"), ("vin2b", "right"), ("vin3", "left"),
          ("vcm", "left"), ("vo", "right"), ("v2b", None), ("v2", "right"), ("u1", "left")]

# Trim bank, rows bottom up and columns from the fixed capacitor outwards. The
# bits are placed about a common centroid at row 3.5, column 1.5, except bit 0.
BANK = ["4444",
        "4444",
        "3333",
        "2210",
        "-122",
        "3333",
        "4444",
        "4444"]

# Lane under each Metal5 island of the bank: (bit, row, column, x offset
# from the column's MIM edge). The first lane of a bit runs on to its switch.
LANES = [(4, 0, 0, 4.0),  (4, 6, 0, 5.0),
         (3, 2, 1, 2.42), (3, 5, 1, 3.42),
         (2, 4, 2, 0.84), (2, 3, 0, 9.7),
         (1, 3, 2, 7.34), (1, 4, 1, 6.42),
         (0, 3, 3, 4.26)]

PITCH        = 4.2      # column pitch, sets 1.93 um of PWell between wells
TRACK_PITCH  = 0.6
TRACK_WIDTH  = 0.3
STACK_GAP_X  = 2.0      # row edge to the via stacks
PLATE_GAP    = 1.5      # via stack pad to Metal5 plate
CAP_Y        = -3.0     # bottom of every Metal5 plate
MIM_SPACE    = 1.2      # MIM to MIM on one plate
BANK_SPACE   = 1.9      # MIM to MIM in the bank, 0.7 um of Metal5 space
BANK_GAP     = 2.0      # fixed plate to bank plate
JOIN_Y0      = -4.2     # Metal3 joins of a bit's lanes, top one
SWITCH_Y     = -10.0    # bottom of the switch active
BUS_Y0       = -12.6    # trim bus, top line
STACK_Y      = SWITCH_Y + 2.2   # switch drain to its lane

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
cell = gdstk.Cell("soubiq_core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(layer, name, x0, y0, x1, y1):
    pin = PIN[layer]
    box(pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=pin[0], texttype=pin[1]))


def via_stack(x, y, bottom, top):
    """2 x 2 vias from metal `bottom` to metal `top` (1 to 5), 0.8 um pads."""
    for level in range(bottom, top + 1):
        square(METALS[level], x, y, 0.8)
    for level in range(bottom, top):
        for dx in (-0.245, 0.245):
            for dy in (-0.245, 0.245):
                square(VIAS[level], x + dx, y + dy, 0.19)


def fingers(count, start):
    """Bottom and top of each stacked gate from start."""
    return [(start + k * (FINGER_L + STACK_GAP), start + k * (FINGER_L + STACK_GAP) + FINGER_L)
            for k in range(count)]


# ------------------------------------------------------------------------------
# NMOS stack, source at the bottom, gate contact at the top right
# ------------------------------------------------------------------------------
N_GATES = fingers(NMOS_FINGERS, 0.34)
N_GATE_TOP = N_GATES[-1][1]
N_TOP = N_GATE_TOP + 0.34
N_CONTACT_Y = N_GATE_TOP - 0.27
SUB_TOP = N_TOP - 2.2


def nmos(x, dummy):
    half = NMOS_W / 2
    box(ACTIV, x - half, 0, x + half, N_TOP)

    # four gates on one poly spine, contact at the top
    for bottom, top in N_GATES:
        box(POLY, x - half - 0.18, bottom, x + half + 0.18, top)
    box(POLY, x + half + 0.18, N_GATES[0][0], x + half + 0.38, N_GATE_TOP)
    box(POLY, x + half + 0.18, N_GATE_TOP - 0.54, x + 1.05, N_GATE_TOP)
    square(CONT, x + 0.9, N_CONTACT_Y, 0.16)
    box(METAL1, x + 0.75, N_CONTACT_Y - 0.21, x + 1.05, N_CONTACT_Y + 0.21)

    # source to the vss rail, drain
    square(CONT, x, 0.15, 0.16)
    box(METAL1, x - half, -0.6, x + half, 0.28)
    square(CONT, x, N_TOP - 0.15, 0.16)
    box(METAL1, x - half, N_TOP - 0.28, x + half, N_TOP - 0.02)

    # Dummy tied to vss. Its stack nodes are contacted as well, so that every
    # device in it has all terminals on vss and LVS drops it.
    if dummy:
        box(METAL1, x - half, SUB_TOP - 0.2, x + PITCH / 2 + 0.15, N_TOP - 0.02)
        for (_, below), (above, _) in zip(N_GATES, N_GATES[1:]):
            middle = (below + above) / 2
            square(CONT, x, middle, 0.16)
            box(METAL1, x - 0.13, middle - 0.13, x + PITCH / 2 + 0.15, middle + 0.13)
        return
    box(METAL1, x - 0.15, N_TOP - 0.28, x + 0.15, N_TOP + 0.42)
    square(VIA1, x, N_TOP + 0.265, 0.19)
    square(VIA1, x + 0.9, N_CONTACT_Y, 0.19)


# ------------------------------------------------------------------------------
# Tracks and PMOS placement follow the NMOS height
# ------------------------------------------------------------------------------
TRACK_Y0 = N_TOP + 0.92
PMOS_Y   = TRACK_Y0 + len(TRACKS) * TRACK_PITCH + 0.6

# ------------------------------------------------------------------------------
# PMOS stack in its own well, drain at the bottom, source and well tie at the top
# ------------------------------------------------------------------------------
P_GATES = fingers(PMOS_FINGERS, PMOS_Y + 0.34)
P_GATE_TOP = P_GATES[-1][1]
P_TOP = P_GATE_TOP + 0.34


def pmos(x, dummy, rail):
    half = PMOS_W / 2
    y = PMOS_Y
    box(ACTIV, x - half, y, x + half, P_TOP)
    for bottom, top in P_GATES:
        box(POLY, x - half - 0.18, bottom, x + half + 0.18, top)
    box(POLY, x + half + 0.18, P_GATES[0][0], x + half + 0.38, P_GATE_TOP)
    box(PSD, x - half - 0.3, y - 0.18, x + 1.12, P_TOP + 0.18)

    # gate contact
    box(POLY, x + half + 0.18, y + 0.34, x + 1.05, y + 0.88)
    square(CONT, x + 0.9, y + 0.61, 0.16)
    box(METAL1, x + 0.75, y + 0.40, x + 1.05, y + 0.82)
    square(VIA1, x + 0.9, y + 0.61, 0.19)

    # drain and source
    for dx in (-0.35, 0.0, 0.35):
        square(CONT, x + dx, y + 0.15, 0.16)
        square(CONT, x + dx, P_TOP - 0.15, 0.16)
    box(METAL1, x - half, y + 0.02, x + half, y + 0.28)
    box(METAL1, x - 0.15, y - 0.5, x + 0.15, y + 0.28)
    square(VIA1, x, y - 0.345, 0.19)

    # Well tie along the top and down the left side. The side strip keeps the
    # drain end of the 20 um stack within 20 um of a tie (LU.a).
    tie = P_TOP + 0.52
    side = x - half - 0.65
    box(ACTIV, side, tie, x + half, tie + 0.5)
    box(ACTIV, side, y, side + 0.3, tie)
    for dx in (-0.25, 0.25):
        square(CONT, x + dx, tie + 0.25, 0.16)
    for j in range(14):
        square(CONT, side + 0.15, y + 0.3 + j * 1.5, 0.16)
    box(METAL1, side, y, side + 0.3, tie)
    box(NWELL, side - 0.31, y - 0.31, x + half + 0.31, tie + 0.81)

    top = tie + 2.4 if rail == "vrep" else tie + 0.55
    box(METAL1, x - half, P_TOP - 0.28, x + half, top)
    box(METAL1, side, tie, x + half, tie + 0.55)
    if rail == "vreg":
        for dx in (-0.205, 0.205):
            square(VIA1, x + dx, tie + 0.25, 0.19)
    else:
        label(METAL1, "vrep", x - half, tie + 1.4, x + half, tie + 2.4)

    # dummy tied to vreg, its stack node too
    if dummy:
        box(METAL2, x - 0.15, y - 0.5, x + 1.05, tie)
        middle = (P_GATES[0][1] + P_GATES[1][0]) / 2
        square(CONT, x, middle, 0.16)
        box(METAL1, x - 0.4, middle - 0.13, x + 0.4, middle + 0.13)
        square(VIA1, x, middle, 0.19)


# ------------------------------------------------------------------------------
# Substrate ties: one strip under the row and one between every two columns
# ------------------------------------------------------------------------------
def ptap(x0, y0, x1, y1, contacts):
    box(ACTIV, x0, y0, x1, y1)
    box(SUBSTRATE, x0, y0, x1, y1)
    box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    for cx, cy in contacts:
        square(CONT, cx, cy, 0.16)


def substrate_ties(left, right):
    count = int((right - left - 0.5) // 1.0)
    ptap(left, -1.1, right, -0.6,
         [(left + 0.5 + k * 1.0, -0.85) for k in range(count)])
    rows = int((SUB_TOP - 0.8) // 1.5) + 1
    for k in range(len(ROW) + 1):
        xs = (k - 0.5) * PITCH
        ptap(xs - 0.15, -0.6, xs + 0.15, SUB_TOP,
             [(xs, 0.5 + j * 1.5) for j in range(rows)])
        box(METAL1, xs - 0.15, -0.6, xs + 0.15, SUB_TOP)


# ------------------------------------------------------------------------------
# MIM units: one Metal5 bottom plate under several units, Vmim on each unit
# ------------------------------------------------------------------------------
def mim_unit(x, y, unit):
    """One cap_cmim with its lower-left corner at (x, y); returns its TopMetal1 inset."""
    count = int((unit - 1.2 + 0.84) // 1.26)
    margin = (unit - (count - 1) * 1.26 - 0.42) / 2
    box(MIM, x, y, x + unit, y + unit)
    for i in range(count):
        for j in range(count):
            square(VMIM, x + margin + 0.21 + i * 1.26, y + margin + 0.21 + j * 1.26, 0.42)
    return margin - 0.42


def mim_array(x, y, unit):
    """Fixed part, 2 x 2 units on one plate, lower-left MIM at (x, y)."""
    span = 2 * unit + MIM_SPACE
    for ox in (0, unit + MIM_SPACE):
        for oy in (0, unit + MIM_SPACE):
            inset = mim_unit(x + ox, y + oy, unit)
    box(METAL5, x - 0.6, y - 0.6, x + span + 0.6, y + span + 0.6)
    box(TOPMETAL1, x + inset, y + inset, x + span - inset, y + span - inset)
    return span, inset


# ------------------------------------------------------------------------------
# hv NMOS switch, channel vertical, drain at the top, gate contact on the right
# ------------------------------------------------------------------------------
# Geometry as the kit's nmosHV cell draws it (0.34 um of diffusion each side,
# ThickGateOx 0.27 um round the Activ and 0.34 um round the GatPoly).
def switch(x, y):
    half = SWITCH_W / 2
    top = y + 0.68 + SWITCH_L
    gate_y = y + 0.34 + SWITCH_L / 2
    box(ACTIV, x - half, y, x + half, top)
    box(POLY, x - half - 0.18, y + 0.34, x + 0.7, y + 0.34 + SWITCH_L)
    box(THICKOX, x - 0.7, y - 0.27, x + 1.04, top + 0.27)

    # source and drain
    square(CONT, x, y + 0.15, 0.16)
    square(CONT, x, top - 0.15, 0.16)
    box(METAL1, x - 0.13, y - 0.9, x + 0.13, y + 0.28)
    box(METAL1, x - 0.13, top - 0.28, x + 0.13, top + 0.6)

    # gate contact and its Metal2 drop
    square(CONT, x + 0.55, gate_y, 0.16)
    box(METAL1, x + 0.42, gate_y - 0.3, x + 0.72, gate_y + 0.3)
    square(VIA1, x + 0.57, gate_y, 0.19)
    return top, gate_y


# ------------------------------------------------------------------------------
# Trim bank: units, bottom plates, lanes, joins and switches
# ------------------------------------------------------------------------------
def trim_bank(x0, unit, outward, bus_y):
    """Bank whose column 0 starts at x0 and grows in direction outward (+1 or -1)."""
    pitch = unit + BANK_SPACE
    y0 = CAP_Y + 0.6

    def column_x(column):
        return x0 + column * pitch if outward > 0 else x0 - column * pitch - unit

    # units and the TopMetal1 sheet over them
    cells = {}
    for row, text in enumerate(BANK):
        for column, bit in enumerate(text):
            if bit == "-":
                continue
            x, y = column_x(column), y0 + row * pitch
            inset = mim_unit(x, y, unit)
            cells[(row, column)] = (int(bit), x, y)
    xs = [column_x(c) for c in range(4)]
    left, right = min(xs), max(xs) + unit
    box(TOPMETAL1, left + inset, y0 + inset, right - inset, y0 + 7 * pitch + unit - inset)

    # Metal5 islands: neighbouring units of one bit share a plate
    for (row, column), (bit, x, y) in cells.items():
        box(METAL5, x - 0.6, y - 0.6, x + unit + 0.6, y + unit + 0.6)
        for drow, dcol in ((1, 0), (0, 1)):
            other = cells.get((row + drow, column + dcol))
            if other and other[0] == bit:
                ox, oy = other[1], other[2]
                box(METAL5, min(x, ox) - 0.6, min(y, oy) - 0.6,
                    max(x, ox) + unit + 0.6, max(y, oy) + unit + 0.6)

    # Metal2 lanes from each island down to the joins and switches. Metal2
    # rather than Metal4 keeps the lanes that pass under other islands from
    # coupling one bit's plate to another, which made the steps uneven.
    lane_x = {}
    for bit, row, column, offset in LANES:
        _, x, y = cells[(row, column)]
        xl = x + offset if outward > 0 else x + unit - offset
        lane_x.setdefault(bit, []).append(xl)
        via_y = y - 0.3
        for level in (2, 3, 4):
            box(METALS[level], xl - 0.4, via_y - 0.2, xl + 0.4, via_y + 0.2)
            for dx in (-0.21, 0.21):
                square(VIAS[level], xl + dx, via_y, 0.19)
        bottom = STACK_Y if len(lane_x[bit]) == 1 else JOIN_Y0 - (4 - bit) * 0.8 - 0.2
        box(METAL2, xl - 0.1, bottom, xl + 0.1, via_y)

    # joins on Metal3 where a bit has two islands
    for bit, lanes in lane_x.items():
        if len(lanes) < 2:
            continue
        y = JOIN_Y0 - (4 - bit) * 0.8
        box(METAL3, min(lanes) - 0.15, y - 0.15, max(lanes) + 0.15, y + 0.15)
        for xl in lanes:
            square(VIA2, xl, y, 0.19)
            box(METAL2, xl - 0.15, y - 0.2, xl + 0.15, y + 0.2)

    # one switch under the first lane of each bit, gate dropped to its bus line
    switch_x = []
    for bit, lanes in lane_x.items():
        xl = lanes[0]
        top, gate_y = switch(xl, SWITCH_Y)
        via_stack(xl, STACK_Y, 1, 2)
        box(METAL1, xl - 0.13, top, xl + 0.13, STACK_Y)
        line = bus_y[bit]
        box(METAL2, xl + 0.42, line - 0.15, xl + 0.72, gate_y + 0.15)
        square(VIA2, xl + 0.57, line, 0.19)
        switch_x.append(xl)

    # vss rail with its substrate tie under the switches
    rail_left, rail_right = min(switch_x) - 2.0, max(switch_x) + 2.0
    box(METAL1, rail_left, SWITCH_Y - 1.9, rail_right, SWITCH_Y - 0.8)
    count = int((rail_right - rail_left - 1.0) // 1.0)
    ptap(rail_left + 0.3, SWITCH_Y - 1.6, rail_right - 0.3, SWITCH_Y - 1.1,
         [(rail_left + 0.8 + k * 1.0, SWITCH_Y - 1.35) for k in range(count)])
    return left, right, rail_left, rail_right


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
columns = [k * PITCH for k in range(len(ROW))]
for name, x in zip(ROW, columns):
    dummy = name == "dummy"
    rail = "vreg" if dummy else UNITS[name][2]
    nmos(x, dummy)
    pmos(x, dummy, rail)

row_left = columns[0] - PITCH / 2 - 0.25
row_right = columns[-1] + PITCH / 2 + 0.25
substrate_ties(row_left + 0.1, row_right - 0.1)

# ------------------------------------------------------------------------------
# Straps and tracks
# ------------------------------------------------------------------------------
# Drain and gate straps run up on Metal2 and drop a Via2 on their own track.
track_y = {net: TRACK_Y0 + k * TRACK_PITCH for k, (net, _) in enumerate(TRACKS)}
reach = {net: [] for net in track_y}
for name, x in zip(ROW, columns):
    if name == "dummy":
        continue
    gate, out, _ = UNITS[name]
    box(METAL2, x - 0.15, N_TOP + 0.12, x + 0.15, PMOS_Y - 0.19)
    box(METAL2, x + 0.75, N_CONTACT_Y - 0.15, x + 1.05, PMOS_Y + 0.76)
    for net, xv in ((out, x), (gate, x + 0.9)):
        square(VIA2, xv, track_y[net] + TRACK_WIDTH / 2, 0.19)
        reach[net].append(xv)

stack_left = row_left - STACK_GAP_X
stack_right = row_right + STACK_GAP_X
for net, side in TRACKS:
    x0, x1 = min(reach[net]) - 0.3, max(reach[net]) + 0.3
    if side == "left":
        x0 = stack_left if net == "u1" else row_left
    elif side == "right":
        x1 = stack_right if net == "v2" else row_right
    y = track_y[net]
    box(METAL3, x0, y, x1, y + TRACK_WIDTH)
    if net not in ("u1", "v2", "v2b"):
        end = x0 if side == "left" else x1 - 1.0
        label(METAL3, net, end, y, end + 1.0, y + TRACK_WIDTH)

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------
tie_y = P_TOP + 0.52
box(METAL2, row_left, tie_y - 0.35, row_right, tie_y + 0.85)
label(METAL2, "vreg", row_right - 1.0, tie_y - 0.35, row_right, tie_y + 0.85)

rail_y = -0.75
box(METAL1, stack_left - 0.4, rail_y - 0.45, stack_right + 0.4, rail_y + 0.45)
label(METAL1, "vss", row_left, rail_y - 0.45, row_left + 1.0, rail_y + 0.45)

# ------------------------------------------------------------------------------
# Fixed capacitors and their connections
# ------------------------------------------------------------------------------
# C1 (u1) sits left of the row and C2 (v2) right of it. Each top plate leaves
# on TopMetal1 to a via stack down to its track, and each bottom plate has a
# Metal5 tab down to the vss rail.
c1_span = 2 * C1_FIXED + MIM_SPACE
c1_x = stack_left - 0.4 - PLATE_GAP - 0.6 - c1_span
c2_x = stack_right + 0.4 + PLATE_GAP + 0.6
c1_span, inset1 = mim_array(c1_x, CAP_Y + 0.6, C1_FIXED)
c2_span, inset2 = mim_array(c2_x, CAP_Y + 0.6, C2_FIXED)

for x, net, plate_edge in ((stack_left, "u1", c1_x + c1_span - inset1 - 1.0),
                           (stack_right, "v2", c2_x + inset2 + 1.0)):
    y = track_y[net] + TRACK_WIDTH / 2
    via_stack(x, y, 3, 5)
    square(TOPVIA1, x, y, 0.42)
    box(TOPMETAL1, min(x - 1.0, plate_edge), y - 1.0, max(x + 1.0, plate_edge), y + 1.0)

for x, plate in ((stack_left, c1_x + c1_span), (stack_right, c2_x)):
    via_stack(x, rail_y, 1, 5)
    box(METAL5, min(x, plate), rail_y - 0.4, max(x, plate), rail_y + 0.4)

# ------------------------------------------------------------------------------
# Trim banks, trim bus and the lower vss rail
# ------------------------------------------------------------------------------
# The bus runs the width of the block on Metal3 below everything else, one
# line a bit, trim4 on top. The switch rails join the row's vss rail through
# Metal1 straps beside the row.
bus_y = {bit: BUS_Y0 - (4 - bit) * 0.6 for bit in range(5)}
bank1 = trim_bank(snap(c1_x - 0.6 - BANK_GAP - 0.6), C1_UNIT, -1, bus_y)
bank2 = trim_bank(snap(c2_x + c2_span + 0.6 + BANK_GAP + 0.6), C2_UNIT, +1, bus_y)

# TopMetal1 bridges from each bank sheet to its fixed plate
box(TOPMETAL1, bank1[1] - 2.0, 20.0, c1_x + inset1 + 2.0, 40.0)
box(TOPMETAL1, c2_x + c2_span - inset2 - 2.0, 20.0, bank2[0] + 2.0, 40.0)

bus_left = bank1[2] - 1.0
bus_right = bank2[3] + 1.0
for bit, y in bus_y.items():
    box(METAL3, bus_left, y - 0.15, bus_right, y + 0.15)
    label(METAL3, f"trim{bit}", bus_left, y - 0.15, bus_left + 1.0, y + 0.15)

low_y = SWITCH_Y - 1.35
box(METAL1, bank1[2], low_y - 0.55, bank2[3], low_y + 0.55)
for x in (stack_left, stack_right):
    box(METAL1, x - 0.4, low_y, x + 0.4, rail_y)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
library = gdstk.Library("soubiq_core", unit=1e-6, precision=1e-9)
library.add(cell)
GDS.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(GDS)
left, bottom = cell.bounding_box()[0]
right, top = cell.bounding_box()[1]
print(f"{GDS.relative_to(ROOT)}: {right - left:.1f} um x {top - bottom:.1f} um, "
      f"{(right - left) * (top - bottom):.0f} um2", file=sys.stderr)
