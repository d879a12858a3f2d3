#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# soubiq_reg.py   replica-bias regulator layout
# ------------------------------------------------------------------------------
from parts import (COLUMN_GAP, GROUP_GAP, METAL1, METAL5, MIM_SPACE, NWELL, TOPMETAL1, TOPVIA1, WELL_GAP,
                   Drawing)

# ------------------------------------------------------------------------------
# Netlist values, (w, l) in um
# ------------------------------------------------------------------------------
PAIR       = (6.0, 10.0)    # xin1, xin2
LOAD       = (1.8, 10.0)    # xld1, xld2
TAIL       = (0.5, 10.0)    # xt1 to xt4, one of five fingers
TAIL_OFF   = (1.0, 0.45)    # xtsw, sg13_hv_nmos
PASS       = (6.0, 10.0)    # xpass
GATE_OFF   = (0.3, 1.0)     # xgoff, sg13_hv_pmos
RAIL_OFF   = (0.3, 0.45)    # xroff, sg13_hv_nmos
ENABLE     = (0.15, 0.13)   # xenp, xenn
RZ         = (0.5, 527.0, 10)   # xrz: w, l, bends
CC_UNIT    = 66.4       # xcc1 to xcc3, w = l
CREF_UNIT  = 74.13      # xcref1 to xcref3
CCM_UNIT   = 66.33      # xccm1 to xccm3
RZ_WELL    = "vdd"      # net of the n-well under Rz

# ------------------------------------------------------------------------------
# Columns, left to right: (w, l), nodes bottom up, gate, kind
# ------------------------------------------------------------------------------
# The input pair and the mirror are each two adjacent columns between dummies,
# and the five tail fingers stand together between their own dummies. Drawn as
# common-centroid halves (ABBA), the extracted regulator left the loop deck's
# operating point dead at slow_cold, so each device is one column. Every column
# ends in the same Metal2 lanes, so a size is changed here alone.
PAIR_1 = (PAIR, ["tail", "in1c", "in1b", "diode"], "sense", "n")
PAIR_2 = (PAIR, ["tail", "in2c", "in2b", "gate"], "vrep", "n")
LOAD_1 = (LOAD, ["vdd", "ld1b", "ld1c", "diode"], "diode", "p")
LOAD_2 = (LOAD, ["vdd", "ld2b", "ld2c", "gate"], "diode", "p")
FINGER = (TAIL, ["tsw", "t4", "t3", "t2", "tail"], "vcm", "n")

NMOS = [(PAIR, ["vss"] * 4, "vss", "n"), PAIR_1, PAIR_2, (PAIR, ["vss"] * 4, "vss", "n"),
        (TAIL, ["vss"] * 5, "vss", "n"), FINGER, FINGER, FINGER, FINGER, FINGER,
        (TAIL, ["vss"] * 5, "vss", "n"),
        (TAIL_OFF, ["vss", "tsw"], "en", "nhv"),
        (RAIL_OFF, ["vss", "vreg"], "enb", "nhv"),
        (ENABLE, ["vss", "enb"], "en", "n")]

PMOS = [(LOAD, ["vdd"] * 4, "vdd", "p"), LOAD_1, LOAD_2, (LOAD, ["vdd"] * 4, "vdd", "p"),
        (PASS, ["vdd", "vreg"], "gate", "p"),
        (GATE_OFF, ["vdd", "gate"], "en", "phv"),
        (ENABLE, ["vdd", "enb"], "en", "p")]

PORTS = ["vdd", "vss", "vrep", "vreg", "sense", "vcm", "gate", "en", "enb"]
NAMED = ["comp", "diode", "tail", "in1b", "in1c", "in2b", "in2c",
         "ld1b", "ld1c", "ld2b", "ld2c", "t2", "t3", "t4", "tsw"]

# The pass gate's track lies between vdd and the mirror gate, which both follow
# vdd. Beside vreg it cost 1.9 dB of supply rejection at typ.
TRACKS = ["vss", "en", "enb", "sense", "vrep", "vcm", "tail", "in1b", "in1c", "in2b", "in2c",
          "t2", "t3", "t4", "tsw", "vreg", "ld1b", "ld1c", "ld2b", "ld2c", "vdd", "gate", "diode", "comp"]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
SPARE      = 6.0        # room beside the enable devices and power-down switches
ROW_TOP    = 4 * TAIL[1] + 3 * 0.4 + 0.68
TIE_Y      = ROW_TOP + 0.7
CHANNEL_Y  = ROW_TOP + 2.5

reg = Drawing("soubiq_reg")
reg.tracks(TRACKS, CHANNEL_Y)
STACK_Y = CHANNEL_Y + len(TRACKS) * 0.6 + 1.5

# ------------------------------------------------------------------------------
# NMOS row with a substrate tie between every two columns
# ------------------------------------------------------------------------------
nmos_right = reg.nmos_row(NMOS, TIE_Y, COLUMN_GAP, SPARE, spare_after=("enb",))

# ------------------------------------------------------------------------------
# PMOS row in one n-well on vdd, ties along its edges
# ------------------------------------------------------------------------------
gap_x = nmos_right + 1.5
well_left = nmos_right + 3.0
x = well_left + 2.6
pmos_top = 0.0
for (w, l), nodes, gate, kind in PMOS:
    x += 0.5 if kind == "phv" else 0.0
    right, height = reg.column(x, w, l, nodes, gate, kind)
    pmos_top = max(pmos_top, height)
    x = right + WELL_GAP + (0.5 if kind == "phv" else 0.0)
well_right = x + SPARE

# The top tie sits just over the mirror, so every P+ part is within 20 um of a tie (LU.a)
well_tie_y = pmos_top + 0.7
reg.tie(well_left + 0.6, -1.2, well_right - 0.6, -0.7, substrate=False)
reg.tie(well_left + 0.6, well_tie_y, well_right - 0.6, well_tie_y + 0.5, substrate=False)
for xt in (well_left + 0.6, well_right - 0.9):
    reg.tie(xt, -1.2, xt + 0.3, well_tie_y + 0.5, substrate=False)
reg.box(NWELL, well_left, -1.9, well_right, well_tie_y + 1.2)
reg.pad("vdd", well_right - 0.75, well_tie_y + 0.25)

# ------------------------------------------------------------------------------
# Rz on its side over an n-well, its well tie below it
# ------------------------------------------------------------------------------
rz_well_y = STACK_Y + 1.5
rz_y = rz_well_y + 2.0
first, last, (_, _, rz_right, rz_top) = reg.rhigh(gap_x + 1.0, rz_y, *RZ)
reg.box(NWELL, gap_x + 0.5, rz_well_y, rz_right + 0.5, rz_top + 1.0)
reg.tie(gap_x + 1.0, rz_well_y + 0.5, rz_right, rz_well_y + 1.0, substrate=False)
for along in (0.25, 0.5, 0.75):
    xt = reg.free_x(gap_x + 1.0 + along * (rz_right - gap_x - 1.0))
    reg.pad(RZ_WELL, xt, rz_well_y + 0.75)

reg.box(METAL1, gap_x - 0.15, first[1] - 0.13, first[0] + 0.13, first[1] + 0.13)
reg.pad("gate", gap_x, first[1])
reg.box(METAL1, last[0] - 0.13, last[1] - 0.13, rz_right + 0.65, last[1] + 0.13)
reg.pad("comp", rz_right + 0.5, last[1])

# ------------------------------------------------------------------------------
# MIM row: C_cm and C_ref on one vss plate, Cc on a vdd plate
# ------------------------------------------------------------------------------
mim_y = rz_top + 3.0


def group(x0, unit):
    """Three units in a row; returns the TopMetal1 sheet's extent."""
    for k in range(3):
        inset = reg.mim_unit(x0 + k * (unit + MIM_SPACE), mim_y, unit)
    x1 = x0 + 3 * unit + 2 * MIM_SPACE
    reg.box(TOPMETAL1, x0 + inset, mim_y + inset, x1 - inset, mim_y + unit - inset)
    return x0 + inset, x1 - inset, x0, x1


ccm = group(0.0, CCM_UNIT)
cref = group(ccm[3] + GROUP_GAP, CREF_UNIT)
cc = group(cref[3] + GROUP_GAP, CC_UNIT)
reg.box(METAL5, ccm[2] - 0.6, mim_y - 0.6, cref[3] + 0.6, mim_y + CREF_UNIT + 0.6)
reg.box(METAL5, cc[2] - 0.6, mim_y - 0.6, cc[3] + 0.6, mim_y + CC_UNIT + 0.6)


def top_plate(net, sheet, near):
    """Via stack in the stack band, TopMetal1 up to the sheet, lane down to the track."""
    xs = reg.free_x(max(near, sheet[0] + 2.0))
    reg.via_stack(xs, STACK_Y, 2, 5)
    reg.square(TOPVIA1, xs, STACK_Y, 0.42)
    reg.box(TOPMETAL1, xs - 1.0, STACK_Y - 1.0, xs + 1.0, mim_y + 2.0)
    reg.lane(net, xs, STACK_Y)


def bottom_plate(net, near):
    xs = reg.free_x(near)
    reg.via_stack(xs, STACK_Y, 2, 5)
    reg.box(METAL5, xs - 0.4, STACK_Y, xs + 0.4, mim_y)
    reg.lane(net, xs, STACK_Y)


top_plate("vcm", ccm, ccm[1] - 20.0)
top_plate("vrep", cref, cref[1] - 20.0)
top_plate("comp", cc, cc[1] - 20.0)
bottom_plate("vss", gap_x - 10.0)
bottom_plate("vdd", cc[3] - 5.0)

# ------------------------------------------------------------------------------
# Tracks, ports and inner names
# ------------------------------------------------------------------------------
reg.draw_tracks(-3.0, PORTS, NAMED)
reg.write()
