#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# soubiq_start.py   start-up pull-down layout
# ------------------------------------------------------------------------------
from parts import COLUMN_GAP, Drawing

# ------------------------------------------------------------------------------
# Netlist values, (w, l) in um
# ------------------------------------------------------------------------------
KICK     = (0.6, 1.0)     # xkick, sg13_hv_nmos
KICK_OFF = (0.6, 0.45)    # xkoff, sg13_hv_nmos

# Columns, left to right: (w, l), nodes bottom up, gate, kind
COLUMNS = [(KICK, ["kick", "gate"], "vrep", "nhv"),
           (KICK_OFF, ["vreg", "kick"], "en", "nhv")]

# vdd and vcm reach no device and are kept as ports
PORTS  = ["vdd", "vss", "vrep", "vreg", "gate", "vcm", "en"]
NAMED  = ["kick"]
TRACKS = ["vss", "vdd", "vrep", "en", "vreg", "vcm", "kick", "gate"]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The outline and the port tracks stay where the earlier 10 um kick put them,
# so the top level places the cell unchanged.
SPARE      = 7.4        # room for a larger kick or switch
ROW_TOP    = 10.68
TIE_Y      = ROW_TOP + 0.7
CHANNEL_Y  = ROW_TOP + 2.5

start = Drawing("soubiq_start")
start.tracks(TRACKS, CHANNEL_Y)

# ------------------------------------------------------------------------------
# Devices in a ring of substrate ties
# ------------------------------------------------------------------------------
# The left tie stands further out, because a thick-gate column comes first (TGO.b)
start.nmos_row(COLUMNS, TIE_Y, COLUMN_GAP, SPARE, tie_left=1.85)

# ------------------------------------------------------------------------------
# Tracks, ports and inner names
# ------------------------------------------------------------------------------
start.draw_tracks(-3.0, PORTS, NAMED)
start.write()
