#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# soubiq_core.py   biquad core layout with replica and capacitors
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "soubiq_core.gds"

# ------------------------------------------------------------------------------
# Netlist values
# ------------------------------------------------------------------------------
C1_UNIT = 40.55     # xc1a to xc1d, w = l in um
C2_UNIT = 38.75     # xc2a to xc2d, w = l in um
NMOS_L  = 40.0
NMOS_W  = 0.5
PMOS_L  = 20.0
PMOS_W  = 1.0

# ------------------------------------------------------------------------------
# Layers (sg13g2.map)
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
POLY      = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
MIM       = (36, 0)
SUBSTRATE = (40, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
VMIM      = (129, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# One row of columns, NMOS below and PMOS above, replica in the middle. Each
# pair of filter units sits at mirror positions about the replica.
ROW = ["dummy",
       "xloadoa", "xsum3a", "xsum2a", "xin2a", "xin1", "xinv2b", "xint1",
       "xrep",
       "xint2", "xdamp", "xload2b", "xin2b", "xsum2b", "xsum3b", "xloadob",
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

PITCH        = 4.2      # column pitch, sets 1.93 um of PWell between wells
TRACK_Y0     = 41.6
TRACK_PITCH  = 0.6
TRACK_WIDTH  = 0.3
PMOS_Y       = 47.6
STACK_GAP    = 2.0      # row edge to the via stacks
PLATE_GAP    = 1.5      # via stack pad to Metal5 plate
CAP_Y        = -3.0     # bottom of both Metal5 plates
MIM_SPACE    = 1.2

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
    metals = [None, METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [None, VIA1, VIA2, VIA3, VIA4]
    for level in range(bottom, top + 1):
        square(metals[level], x, y, 0.8)
    for level in range(bottom, top):
        for dx in (-0.245, 0.245):
            for dy in (-0.245, 0.245):
                square(vias[level], x + dx, y + dy, 0.19)


# ------------------------------------------------------------------------------
# NMOS, source at the bottom, gate contact at the top right
# ------------------------------------------------------------------------------
N_TOP = NMOS_L + 0.68


def nmos(x, dummy):
    half = NMOS_W / 2
    box(ACTIV, x - half, 0, x + half, N_TOP)
    box(POLY, x - half - 0.18, 0.34, x + half + 0.18, NMOS_L + 0.34)

    # gate contact
    box(POLY, x + half + 0.18, NMOS_L - 0.2, x + 1.05, NMOS_L + 0.34)
    square(CONT, x + 0.9, NMOS_L + 0.07, 0.16)
    box(METAL1, x + 0.75, NMOS_L - 0.14, x + 1.05, NMOS_L + 0.28)

    # source to the vss rail, drain
    square(CONT, x, 0.15, 0.16)
    box(METAL1, x - half, -0.6, x + half, 0.28)
    square(CONT, x, N_TOP - 0.15, 0.16)
    box(METAL1, x - half, N_TOP - 0.28, x + half, N_TOP - 0.02)

    # dummy tied to vss
    if dummy:
        box(METAL1, x - half, NMOS_L - 1.7, x + PITCH / 2 + 0.15, N_TOP - 0.02)
        return
    box(METAL1, x - 0.15, N_TOP - 0.28, x + 0.15, N_TOP + 0.42)
    square(VIA1, x, N_TOP + 0.265, 0.19)
    square(VIA1, x + 0.9, NMOS_L + 0.07, 0.19)


# ------------------------------------------------------------------------------
# PMOS in its own well, drain at the bottom, source and well tie at the top
# ------------------------------------------------------------------------------
P_TOP = PMOS_Y + PMOS_L + 0.68


def pmos(x, dummy, rail):
    half = PMOS_W / 2
    y = PMOS_Y
    box(ACTIV, x - half, y, x + half, P_TOP)
    box(POLY, x - half - 0.18, y + 0.34, x + half + 0.18, y + PMOS_L + 0.34)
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
    # drain end of the 20 um channel within 20 um of a tie (LU.a).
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

    # dummy tied to vreg
    if dummy:
        box(METAL2, x - 0.15, y - 0.5, x + 1.05, tie)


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
    for k in range(len(ROW) + 1):
        xs = (k - 0.5) * PITCH
        ptap(xs - 0.15, -0.6, xs + 0.15, NMOS_L - 1.5,
             [(xs, 0.5 + j * 1.5) for j in range(25)])
        box(METAL1, xs - 0.15, -0.6, xs + 0.15, NMOS_L - 1.5)


# ------------------------------------------------------------------------------
# MIM capacitor, 2 x 2 units on one Metal5 bottom plate and one TopMetal1 plate
# ------------------------------------------------------------------------------
def mim_array(x, y, unit):
    """Lower-left corner of the lower-left MIM at (x, y)."""
    count = int((unit - 1.2 + 0.84) // 1.26)
    margin = (unit - (count - 1) * 1.26 - 0.42) / 2
    span = 2 * unit + MIM_SPACE
    for ox in (0, unit + MIM_SPACE):
        for oy in (0, unit + MIM_SPACE):
            box(MIM, x + ox, y + oy, x + ox + unit, y + oy + unit)
            for i in range(count):
                for j in range(count):
                    square(VMIM, x + ox + margin + 0.21 + i * 1.26,
                           y + oy + margin + 0.21 + j * 1.26, 0.42)
    box(METAL5, x - 0.6, y - 0.6, x + span + 0.6, y + span + 0.6)
    inset = margin - 0.42
    box(TOPMETAL1, x + inset, y + inset, x + span - inset, y + span - inset)
    return span, inset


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
    box(METAL2, x + 0.75, NMOS_L - 0.08, x + 1.05, PMOS_Y + 0.76)
    for net, xv in ((out, x), (gate, x + 0.9)):
        square(VIA2, xv, track_y[net] + TRACK_WIDTH / 2, 0.19)
        reach[net].append(xv)

stack_left = row_left - STACK_GAP
stack_right = row_right + STACK_GAP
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
# Capacitors and their connections
# ------------------------------------------------------------------------------
# C1 (u1) sits left of the row and C2 (v2) right of it. Each top plate leaves
# on TopMetal1 to a via stack down to its track, and each bottom plate has a
# Metal5 tab down to the vss rail.
c1_span = 2 * C1_UNIT + MIM_SPACE
c1_x = stack_left - 0.4 - PLATE_GAP - 0.6 - c1_span
c2_x = stack_right + 0.4 + PLATE_GAP + 0.6
c1_span, inset1 = mim_array(c1_x, CAP_Y + 0.6, C1_UNIT)
c2_span, inset2 = mim_array(c2_x, CAP_Y + 0.6, C2_UNIT)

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
