#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# soubiq_dec.py   MOS decoupling bank on the filter rail
# ------------------------------------------------------------------------------
from parts import ACTIV, CONT, METAL1, METAL2, NWELL, POLY, PSD, SUBSTRATE, VIA1, Drawing

# ------------------------------------------------------------------------------
# Netlist values
# ------------------------------------------------------------------------------
FINGER_W = 10.0       # xdec1 to xdec24, w/ng
FINGER_L = 10.0
FINGERS  = 2400       # 24 copies of ng = 100
ROW_FINGERS = 50
ROWS = FINGERS // ROW_FINGERS

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows of 50 shared-diffusion fingers in one NWell on vss. Rows come in
# mirrored pairs about a poly strap that joins both rows' gates, and an n-well
# tie strip with the vss bus runs between pairs, so every diffusion is within
# 11 um of a well tie. Gate straps reach the vreg spine on the right, vss buses
# the vss spine on the left, and a substrate tie ring on vss closes the bank.
DIFFUSION  = 0.38     # source/drain between gates, Cnt.f both sides
PITCH_X    = FINGER_L + DIFFUSION
STRAP_GAP  = 0.3      # row active to the poly strap
STRAP_H    = 0.6
TIE_GAP    = 0.5      # row active to the n-well tie
TIE_H      = 0.5
PAIR_PITCH = 2 * FINGER_W + 2 * STRAP_GAP + STRAP_H + 2 * TIE_GAP + TIE_H
CONTACT_PITCH = 0.5
SPINE_W    = 2.0
SPINE_GAP  = 0.7      # bus end to the other net's spine
RING_W     = 0.5

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
drawing = Drawing("soubiq_dec")
cell, box, square, label = drawing.cell, drawing.box, drawing.square, drawing.label


def contact_row(x0, x1, y, pitch=1.0):
    """Contacts along x0 to x1, at least 0.2 um in from both ends."""
    span = x1 - x0 - 0.4
    count = int(span // pitch) + 1
    start = x0 + 0.2 + (span - (count - 1) * pitch) / 2
    for k in range(count):
        square(CONT, start + k * pitch, y, 0.16)


# ------------------------------------------------------------------------------
# Row of fingers
# ------------------------------------------------------------------------------
ROW_LENGTH = ROW_FINGERS * PITCH_X + DIFFUSION
GATE_X = [DIFFUSION + k * PITCH_X for k in range(ROW_FINGERS)]
DIFFUSION_X = [DIFFUSION / 2 + k * PITCH_X for k in range(ROW_FINGERS + 1)]


def row(y, strap_above):
    """Fingers over active y to y + FINGER_W; the poly strap lies above or below."""
    box(ACTIV, 0, y, ROW_LENGTH, y + FINGER_W)
    box(PSD, -0.3, y - 0.3, ROW_LENGTH + 0.3, y + FINGER_W + 0.3)

    # gates run from their end cap into the strap
    if strap_above:
        low, high = y - 0.18, y + FINGER_W + STRAP_GAP
    else:
        low, high = y - STRAP_GAP, y + FINGER_W + 0.18
    for x in GATE_X:
        box(POLY, x, low, x + FINGER_L, high)

    # source and drain columns, out to the vss bus on the tie side
    count = int(round((FINGER_W - 2 * 0.25) / CONTACT_PITCH)) + 1
    if strap_above:
        low, high = y - TIE_GAP + 0.1, y + FINGER_W - 0.12
    else:
        low, high = y + 0.12, y + FINGER_W + TIE_GAP - 0.1
    for x in DIFFUSION_X:
        for j in range(count):
            square(CONT, x, y + 0.25 + j * CONTACT_PITCH, 0.16)
        box(METAL1, x - 0.13, low, x + 0.13, high)


def gate_strap(y):
    box(POLY, GATE_X[0], y, GATE_X[-1] + FINGER_L, y + STRAP_H)
    contact_row(GATE_X[0], GATE_X[-1] + FINGER_L, y + STRAP_H / 2)
    box(METAL1, GATE_X[0], y + 0.1, VREG_SPINE + SPINE_W, y + STRAP_H - 0.1)


def well_tie(y):
    box(ACTIV, -0.3, y, ROW_LENGTH + 0.3, y + TIE_H)
    contact_row(-0.3, ROW_LENGTH + 0.3, y + TIE_H / 2)
    box(METAL1, VSS_SPINE, y - 0.1, ROW_LENGTH + 0.3, y + TIE_H + 0.1)


# ------------------------------------------------------------------------------
# Bank: row pairs, strap between the rows of a pair, tie between pairs
# ------------------------------------------------------------------------------
VSS_SPINE = -SPINE_GAP - SPINE_W - 0.3
VREG_SPINE = ROW_LENGTH + 0.3 + SPINE_GAP

pairs = ROWS // 2
for pair in range(pairs):
    base = pair * PAIR_PITCH
    well_tie(base - TIE_GAP - TIE_H)
    row(base, strap_above=True)
    gate_strap(base + FINGER_W + STRAP_GAP)
    row(base + FINGER_W + 2 * STRAP_GAP + STRAP_H, strap_above=False)
well_tie(pairs * PAIR_PITCH - TIE_GAP - TIE_H)

well_bottom = -TIE_GAP - TIE_H - 0.24
well_top = pairs * PAIR_PITCH - TIE_GAP + 0.24
box(NWELL, -0.54, well_bottom, ROW_LENGTH + 0.54, well_top)

# ------------------------------------------------------------------------------
# Spines, substrate tie ring and ports
# ------------------------------------------------------------------------------
# The ring's Metal1 is vss and meets the vss spine at the bottom and top. The
# vreg spine stops short of it.
ring_left = VSS_SPINE - 0.5 - RING_W
ring_right = VREG_SPINE + SPINE_W + SPINE_GAP
ring_bottom = well_bottom - 1.0 - RING_W
ring_top = well_top + 1.0

for x0, y0, x1, y1 in ((ring_left, ring_bottom, ring_right + RING_W, ring_bottom + RING_W),
                       (ring_left, ring_top, ring_right + RING_W, ring_top + RING_W),
                       (ring_left, ring_bottom, ring_left + RING_W, ring_top + RING_W),
                       (ring_right, ring_bottom, ring_right + RING_W, ring_top + RING_W)):
    box(ACTIV, x0, y0, x1, y1)
    box(SUBSTRATE, x0, y0, x1, y1)
    box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    box(METAL1, x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        contact_row(x0, x1, (y0 + y1) / 2)
    else:
        for k in range(int((y1 - y0 - 3.0) // 1.0) + 1):
            square(CONT, (x0 + x1) / 2, y0 + 1.5 + k * 1.0, 0.16)

box(METAL1, ring_left, ring_bottom, VSS_SPINE + SPINE_W, ring_top + RING_W)
vreg_bottom = ring_bottom + RING_W + SPINE_GAP
vreg_top = ring_top - SPINE_GAP
box(METAL1, VREG_SPINE, vreg_bottom, VREG_SPINE + SPINE_W, vreg_top)

# Metal2 over each spine, the ports for the level above
for x0, y0, y1, net in ((VSS_SPINE, ring_bottom, ring_top + RING_W, "vss"),
                        (VREG_SPINE, vreg_bottom, vreg_top, "vreg")):
    x1 = x0 + SPINE_W
    box(METAL2, x0, y0, x1, y1)
    count = int((y1 - y0 - 1.0) // 5.0) + 1
    for k in range(count):
        for dx in (0.5, 1.5):
            square(VIA1, x0 + dx, y0 + 0.5 + k * 5.0, 0.19)
    label(METAL2, net, x0, y0, x1, y0 + 2.0)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
drawing.write()
