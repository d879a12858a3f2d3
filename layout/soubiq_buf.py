#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# soubiq_buf.py   output source follower layout
# ------------------------------------------------------------------------------
from parts import (COLUMN_GAP, GROUP_GAP, METAL1, METAL5, MIM_SPACE, NWELL, TOPMETAL1, TOPVIA1, VIA1,
                   WELL_GAP, Drawing)

# ------------------------------------------------------------------------------
# Netlist values, (w, l) in um
# ------------------------------------------------------------------------------
FOLLOWER   = (5.0, 1.0)     # xmf, one of eight fingers
COPY       = (0.6, 10.0)    # xms1 to xms4, xmda, xmdb
CASCODE    = (2.0, 5.0)     # xmc
FILTER     = (0.15, 4.0)    # xmr
GATE_SHIFT = (0.5, 4.0)     # xmb
SHIFT_SINK = (0.15, 10.0)   # xmb2a to xmb2j
RELEASE    = (0.15, 2.0)    # xbrel1
DRAIN      = (0.15, 10.0)   # xbrl2a to xbrl2j
LATCH_P    = (0.15, 10.0)   # xbip
LATCH_N    = (0.3, 1.0)     # xbin, sg13_hv_nmos
HOLD       = (0.3, 10.0)    # xhold, sg13_hv_nmos
BYPASS     = (1.0, 1.0)     # xbyp
ARM        = (0.3, 1.0)     # xarm, sg13_hv_pmos
CASCODE_N  = (2.0, 2.0)     # xmnc
REPLICA    = (0.5, 10.0)    # xmn1a to xmn3d
KICK       = (0.6, 10.0)    # xmst
SUPPLY_OFF = (1.0, 0.4)     # xens1 to xens4, xend, sg13_hv_pmos
FOOT_OFF   = (1.0, 0.45)    # xenr, sg13_hv_nmos
PULL_UP    = (0.3, 2.0)     # xpu, sg13_hv_pmos
OUT_OFF    = (0.3, 10.0)    # xoff, sg13_hv_nmos
CF_UNIT    = 56.57          # xcf1, xcf2, w = l
CB_UNIT    = 45.0           # xcb
CMIL_UNIT  = 37.0           # xcmil
CBN_UNIT   = 26.0           # xcbn
FOLLOWER_WELL = "vout"      # net of the follower's n-well

# ------------------------------------------------------------------------------
# Columns, left to right: (w, l), nodes bottom up, gate, kind
# ------------------------------------------------------------------------------
# A ten-device stack stands as two columns of five that meet on a track, so
# the row is no taller than 52 um. Inner stack nodes are bare diffusion.
INNER4 = [None] * 4
INNER3 = [None] * 3

NMOS = [(SHIFT_SINK, ["mb5"] + INNER4 + ["vgr"], "vcm", "n"),
        (SHIFT_SINK, ["nbot"] + INNER4 + ["mb5"], "vcm", "n"),
        (REPLICA, ["nbot"] + INNER3 + ["nd"], "vcm", "n"),
        (REPLICA, ["nbot"] + INNER3 + ["nd"], "vcm", "n"),
        (REPLICA, ["nbot"] + INNER3 + ["nd"], "vcm", "n"),
        (KICK, ["nd", "vbpd"], "vcm", "n"),
        (CASCODE_N, ["nd", "vbpd"], "vout", "n"),
        (FOOT_OFF, ["vss", "nbot"], "en", "nhv"),
        (DRAIN, ["br5"] + INNER4 + ["rel"], "vcm", "n"),
        (DRAIN, ["vss"] + INNER4 + ["br5"], "vcm", "n"),
        (RELEASE, ["rel", "boost"], "vout", "n"),
        (HOLD, ["vss", "boost"], "boostn", "nhv"),
        (LATCH_N, ["vss", "boostn"], "boost", "nhv"),
        (OUT_OFF, ["vss", "vout"], "enb", "nhv")]

# The four copies stand two on each side of their reference, every stack with
# its source at the bottom, between dummies with every terminal on vdd. The
# other two devices on vbp stand at the left end, next to the filter's well,
# to keep the vbp track short.
DUMMY = (COPY, ["vdd"] * 3, "vdd", "p")
BIAS_COPY = (COPY, ["vsf", None, "vx"], "vbp", "p")
REFERENCE = (COPY, ["vsd", None, "vbpd"], "vbpd", "p")

SUPPLY_PMOS = [(BYPASS, ["vbp", "vbpd"], "boostn", "p"),
               (PULL_UP, ["vdd", "vbp"], "en", "phv"),
               DUMMY, BIAS_COPY, BIAS_COPY, REFERENCE, BIAS_COPY, BIAS_COPY, DUMMY,
               (CASCODE, ["vx", "vout"], "vgr", "p"),
               (LATCH_P, ["vdd", "boostn"], "boost", "p"),
               (ARM, ["vdd", "boost"], "en", "phv"),
               (SUPPLY_OFF, ["vdd", "vsd"], "enb", "phv")] + \
              [(SUPPLY_OFF, ["vdd", "vsf"], "enb", "phv")] * 4

FILTER_PMOS = [(FILTER, ["vbpd", "vbp"], "vgr", "p"),
               (GATE_SHIFT, ["vbpd", "vgr"], "vgr", "p")]

FOLLOWER_PMOS = [(FOLLOWER, ["vout", "vss"], "vo", "p")] * 8

PORTS  = ["vdd", "vss", "vcm", "vo", "vout", "en", "enb"]
NAMED  = ["boost", "boostn", "nd", "rel", "vbp", "vbpd", "vgr", "vx", "vsf", "vsd", "nbot"]

# Every fF from a net that follows vdd to vo or vout costs supply rejection at
# 100 kHz. vout therefore runs lowest, where only the lanes inside its span
# cross it, and vo above it spans the follower alone, to its port at the right
# edge. The cascode node vx lies between quiet tracks. The mirror gate vbp,
# which must follow vdd, lies between vsf and vdd.
TRACKS = ["vout", "vo", "vss", "nd", "nbot", "rel", "vx", "br5", "mb5", "vcm", "enb",
          "boost", "en", "boostn", "vgr", "vbpd", "vsd", "vsf", "vbp", "vdd"]
RIGHT_PORTS = ["vo"]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
WELL_SPACE = 3.0        # n-well to n-well, or to the substrate ring
ROW_TOP    = 5 * SHIFT_SINK[1] + 4 * 0.4 + 0.74
TIE_Y      = ROW_TOP + 0.7
CHANNEL_Y  = ROW_TOP + 2.5

buf = Drawing("soubiq_buf")
buf.tracks(TRACKS, CHANNEL_Y)
STACK_Y = CHANNEL_Y + len(TRACKS) * 0.6 + 1.5

# ------------------------------------------------------------------------------
# Device row, hung from its top: NMOS in a substrate tie ring, then the filter's,
# the supply's and the follower's n-wells
# ------------------------------------------------------------------------------
nmos_right = buf.nmos_row(NMOS, TIE_Y, COLUMN_GAP, 3.0, top=ROW_TOP)
filter_right = buf.well_row(FILTER_PMOS, nmos_right + WELL_SPACE, "vbpd", WELL_GAP, top=ROW_TOP)
supply_right = buf.well_row(SUPPLY_PMOS, filter_right + WELL_SPACE, "vdd", WELL_GAP, top=ROW_TOP)
buf.well_row(FOLLOWER_PMOS, supply_right + WELL_SPACE, FOLLOWER_WELL, WELL_GAP, top=ROW_TOP)

# ------------------------------------------------------------------------------
# MIM row: C_f on a vdd plate, C_b and C_mil on a boost plate, C_bn on vss
# ------------------------------------------------------------------------------
mim_y = STACK_Y + 2.5


def unit(x0, size):
    """One unit and its TopMetal1 sheet; returns (sheet left, sheet right, MIM right)."""
    inset = buf.mim_unit(x0, mim_y, size)
    buf.box(TOPMETAL1, x0 + inset, mim_y + inset, x0 + size - inset, mim_y + size - inset)
    return x0 + inset, x0 + size - inset, x0 + size


cf1 = unit(0.0, CF_UNIT)
cf2 = unit(cf1[2] + MIM_SPACE, CF_UNIT)
cb = unit(cf2[2] + GROUP_GAP, CB_UNIT)
cmil = unit(cb[2] + GROUP_GAP, CMIL_UNIT)
cbn = unit(cmil[2] + GROUP_GAP, CBN_UNIT)

# sheets of one net joined along their lower edge, plates 0.6 um round their units
buf.box(TOPMETAL1, cf1[0], mim_y + 2.0, cf2[1], mim_y + 8.0)
buf.box(TOPMETAL1, cmil[0], mim_y + 2.0, cbn[1], mim_y + 8.0)
buf.box(METAL5, -0.6, mim_y - 0.6, cf2[2] + 0.6, mim_y + CF_UNIT + 0.6)
buf.box(METAL5, cb[2] - CB_UNIT - 0.6, mim_y - 0.6, cmil[2] + 0.6, mim_y + CB_UNIT + 0.6)
buf.box(METAL5, cbn[2] - CBN_UNIT - 0.6, mim_y - 0.6, cbn[2] + 0.6, mim_y + CBN_UNIT + 0.6)


def top_plate(net, sheet, near):
    """Via stack in the stack band, TopMetal1 up to the sheet, lane down to the track."""
    xs = buf.free_x(max(near, sheet[0] + 2.0))
    buf.via_stack(xs, STACK_Y, 2, 5)
    buf.square(TOPVIA1, xs, STACK_Y, 0.42)
    buf.box(TOPMETAL1, xs - 1.0, STACK_Y - 1.0, xs + 1.0, mim_y + 2.0)
    buf.lane(net, xs, STACK_Y)
    return xs


def bottom_plate(net, near):
    xs = buf.free_x(near)
    buf.via_stack(xs, STACK_Y, 2, 5)
    buf.box(METAL5, xs - 0.4, STACK_Y, xs + 0.4, mim_y)
    buf.lane(net, xs, STACK_Y)


top_plate("vbp", cf2, cf2[0] + 40.0)
bottom_plate("vdd", cf1[0] + 20.0)
cb_vdd = top_plate("vdd", cb, cb[0] + 10.0)
bottom_plate("boost", cb[0] + 30.0)
top_plate("boostn", cmil, cmil[0] + 20.0)
bottom_plate("vss", cbn[0] + 15.0)

# The boost plate lies over an n-well on vdd. Over the substrate its 52 fF to
# vss slowed the release of the start-up bypass, and vout settled 105 us later
# at slow_cold and 1.08 V.
boost_left, boost_right = cb[2] - CB_UNIT - 2.6, cmil[2] + 2.6
well_tie_y = mim_y - 1.8
buf.box(NWELL, boost_left, well_tie_y - 0.6, boost_right, mim_y + CB_UNIT + 2.6)
buf.tie(boost_left + 0.6, well_tie_y, boost_right - 0.6, well_tie_y + 0.5, substrate=False)
buf.box(METAL1, cb_vdd - 0.4, STACK_Y - 0.4, cb_vdd + 0.4, well_tie_y + 0.5)
buf.square(VIA1, cb_vdd, STACK_Y, 0.19)

# ------------------------------------------------------------------------------
# Tracks, ports and inner names
# ------------------------------------------------------------------------------
buf.draw_tracks(-3.0, PORTS, NAMED, right=cbn[2] + 0.6, right_ports=RIGHT_PORTS)
buf.write()
