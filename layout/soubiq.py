#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# soubiq.py   SOUBIQ macro: placed leaves, wiring, pins and LEF
# ------------------------------------------------------------------------------
import math
import sys

import gdstk

from parts import (METAL1, METAL2, METAL3, METAL4, METAL5, METALS, ROOT, TOPMETAL1, VIAS, Drawing,
                   snap)

GDS_DIR = ROOT / "build" / "gds"
LEF     = ROOT / "build" / "lef" / "soubiq.lef"

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
RING       = 6.0      # width of a supply ring side
RING_GAP   = 2.0      # vss ring to vdd ring
CLEAR      = 4.0      # inner ring to the leaves
WIRE       = 0.3      # signal wires on Metal3 and Metal4
PITCH      = 1.0      # channel track pitch
SPACE      = 0.28     # least space between two nets, drawn or in a leaf
ROOM       = 0.5      # space that the search for a free vertical keeps
STEP       = 0.05     # search step for a free vertical
TIE        = 1.0      # substrate tie under the vss ring
TIE_EVERY  = 40.0     # tie to ring via stacks

X_LEFT = 2 * RING + RING_GAP + CLEAR
Y_DEC  = RING + CLEAR
LOWER  = 8.0          # dec top to the middle row, with the vo and vss tracks
BAND   = 3.0          # leaf to channel
GAP    = 8.0          # core to buffer, where vo drops to the buffer's track

# Mid channel tracks, bottom up; those marked left end in a pin on the left edge
CHANNEL = [("vin3", True), ("vin2b", True), ("vin2a", True), ("vin1", True),
           ("vcm", True), ("ictl", True), ("en", True), ("enb", False)]

# Left-edge pins below the mid channel, bottom up
TRIMS = ["trim0", "trim1", "trim2", "trim3", "trim4"]

# Port name in a leaf for a top-level net
LEAF_NET = {"vrep": "ictl", "sense": "vreg"}

# LEF pin use and direction
PINS = {
    "vdd":   ("INOUT",  "POWER"),
    "vss":   ("INOUT",  "GROUND"),
    "ictl":  ("INPUT",  "ANALOG"),
    "en":    ("INPUT",  "SIGNAL"),
    "trim4": ("INPUT",  "SIGNAL"),
    "trim3": ("INPUT",  "SIGNAL"),
    "trim2": ("INPUT",  "SIGNAL"),
    "trim1": ("INPUT",  "SIGNAL"),
    "trim0": ("INPUT",  "SIGNAL"),
    "vin1":  ("INPUT",  "ANALOG"),
    "vin2a": ("INPUT",  "ANALOG"),
    "vin2b": ("INPUT",  "ANALOG"),
    "vin3":  ("INPUT",  "ANALOG"),
    "vcm":   ("OUTPUT", "ANALOG"),
    "vout":  ("OUTPUT", "ANALOG"),
}
# TopMetal2 holds no shape but is obstructed too, so that no chip route crosses
# the filter's high-impedance nodes.
LEF_LAYERS = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4",
              METAL5: "Metal5", TOPMETAL1: "TopMetal1", (134, 0): "TopMetal2"}


class LayoutError(Exception):
    pass


def gap(a, b):
    """Distance between two rectangles (x0, y0, x1, y1), 0 where they touch."""
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------
class Leaf:
    """A leaf's GDS, turned by quarter turns or mirrored left to right, and placed
    by its outline's lower-left corner."""

    def __init__(self, name, turns=0, mirror=False):
        path = GDS_DIR / f"{name}.gds"
        if not path.is_file():
            raise LayoutError(f"{path.relative_to(ROOT)} is missing; draw the leaves first")
        cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
        if name not in cells:
            raise LayoutError(f"{path.relative_to(ROOT)} holds no cell {name}")
        self.name = name
        self.cell = cells[name]
        self.rotation = turns * math.pi / 2 + (math.pi if mirror else 0.0)
        self.mirror = mirror
        probe = gdstk.Reference(self.cell, rotation=self.rotation, x_reflection=mirror)
        (x0, y0), (x1, y1) = probe.bounding_box()
        self.offset = (-x0, -y0)
        self.width, self.height = x1 - x0, y1 - y0

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        self.right, self.top = self.x + self.width, self.y + self.height
        self.ref = gdstk.Reference(self.cell, (snap(self.x + self.offset[0]),
                                               snap(self.y + self.offset[1])),
                                   rotation=self.rotation, x_reflection=self.mirror)
        self.cache = {}
        self.ports = {}
        for label in self.ref.get_labels():
            if label.texttype != 2 or label.text in self.ports:
                continue
            layer = (label.layer, 0)
            x, y = label.origin
            under = [r for r in self.shapes(layer) if r[0] <= x <= r[2] and r[1] <= y <= r[3]]
            if not under:
                raise LayoutError(f"{self.name}: port {label.text} has no metal under its label")
            self.ports[label.text] = (layer, max(under, key=lambda r: (r[2] - r[0]) * (r[3] - r[1])))

    def shapes(self, layer):
        if layer not in self.cache:
            self.cache[layer] = [tuple(v for corner in p.bounding_box() for v in corner)
                                 for p in self.ref.get_polygons(layer=layer[0], datatype=layer[1])]
        return self.cache[layer]

    def port(self, name):
        if name not in self.ports:
            raise LayoutError(f"{self.name} has no port {name}")
        return self.ports[name]


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
class Wiring(Drawing):
    """Top cell whose shapes keep their net, checked against each other and the leaves."""

    def __init__(self, name, leaves):
        super().__init__(name)
        self.leaves = leaves
        self.drawn = {}
        self.pins = {}

    def rect(self, layer, net, x0, y0, x1, y1):
        shape = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.box(layer, *shape)
        self.drawn.setdefault(layer, []).append((net, shape))

    def hwire(self, net, y, x0, x1, layer=METAL3, width=WIRE, edge=None):
        """Horizontal wire whose ends reach past x0 and x1 by half its width, except
        an end on the macro's edge."""
        left, right = min(x0, x1) - width / 2, max(x0, x1) + width / 2
        if edge is not None:
            left, right = max(left, 0.0), min(right, edge)
        self.rect(layer, net, left, y - width / 2, right, y + width / 2)

    def vwire(self, net, x, y0, y1, layer=METAL4, width=WIRE):
        self.rect(layer, net, x - width / 2, min(y0, y1) - width / 2,
                  x + width / 2, max(y0, y1) + width / 2)

    def via(self, net, level, x, y, count=1):
        """count x count cuts from Metal level to level + 1, each metal padded round them."""
        span = 0.19 + (count - 1) * 0.5
        for metal in (METALS[level], METALS[level + 1]):
            pad = span + 0.1
            self.rect(metal, net, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for i in range(count):
            for j in range(count):
                cx = x - (count - 1) * 0.25 + i * 0.5
                cy = y - (count - 1) * 0.25 + j * 0.5
                self.rect(VIAS[level], net, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

    def stack(self, net, x, y, bottom, top):
        """2 x 2 cuts a level with 0.8 um pads, which meet each metal's least area."""
        for level in range(bottom, top + 1):
            self.rect(METALS[level], net, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        for level in range(bottom, top):
            for dx in (-0.245, 0.245):
                for dy in (-0.245, 0.245):
                    self.rect(VIAS[level], net, x + dx - 0.095, y + dy - 0.095,
                              x + dx + 0.095, y + dy + 0.095)

    def via_array(self, net, level, x0, y0, x1, y1, pitch=1.0):
        """Cuts over the overlap of two wide shapes, 0.3 um inside its edge."""
        nx = max(1, int((x1 - x0 - 0.79) // pitch) + 1)
        ny = max(1, int((y1 - y0 - 0.79) // pitch) + 1)
        for i in range(nx):
            for j in range(ny):
                cx = (x0 + x1) / 2 + (i - (nx - 1) / 2) * pitch
                cy = (y0 + y1) / 2 + (j - (ny - 1) / 2) * pitch
                self.rect(VIAS[level], net, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

    def pin(self, net, layer, x0, y0, x1, y1):
        self.label(layer, net, x0, y0, x1, y1)
        self.pins[net] = (layer, (snap(x0), snap(y0), snap(x1), snap(y1)))

    # --------------------------------------------------------------------------
    # Free room
    # --------------------------------------------------------------------------
    def clear(self, layer, net, shape, space=SPACE, leaf_space=SPACE):
        """True when shape keeps its space to every drawn net and leaf shape but its own."""
        for other, drawn in self.drawn.get(layer, []):
            if other != net and gap(shape, drawn) < space - 1e-6:
                return False
        for leaf in self.leaves:
            ports = {r for name, (l, r) in leaf.ports.items() if l == layer
                     and LEAF_NET.get(name, name) == net}
            for r in leaf.shapes(layer):
                if r not in ports and gap(shape, r) < leaf_space - 1e-6:
                    return False
        return True

    def tap_clear(self, net, x, y, bottom, top=None, half=0.145):
        """Room for cuts from Metal bottom to top at (x, y), their pads clear of
        other nets and the cuts clear of other cuts and of a leaf's cuts below."""
        top = top or bottom + 1
        cut = (x - 0.35, y - 0.35, x + 0.35, y + 0.35) if half > 0.2 else (x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        pad = (x - half, y - half, x + half, y + half)
        for level in range(bottom, top):
            if not self.clear(VIAS[level], net, cut, ROOM, ROOM):
                return False
            if level > 1 and any(gap(cut, r) < ROOM for leaf in self.leaves
                                 for r in leaf.shapes(VIAS[level - 1])):
                return False
        return all(self.clear(METALS[level], net, pad, ROOM) for level in range(bottom, top + 1))

    def free_x(self, net, x0, x1, y0, y1, taps=()):
        """First x from x0 towards x1 for a Metal4 vertical from y0 to y1 whose
        taps (y, bottom, top, half) are clear as well."""
        step = STEP if x1 >= x0 else -STEP
        for k in range(int(abs(x1 - x0) / STEP) + 1):
            x = snap(x0 + k * step)
            half = WIRE / 2
            line = (x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)
            if not self.clear(METAL4, net, line, ROOM):
                continue
            if all(self.tap_clear(net, x, *tap) for tap in taps):
                return x
        raise LayoutError(f"no free vertical for {net} between x = {x0:.2f} and {x1:.2f}")

    # --------------------------------------------------------------------------
    # Final check
    # --------------------------------------------------------------------------
    def check(self):
        for layer, shapes in self.drawn.items():
            for i, (net, shape) in enumerate(shapes):
                for other, drawn in shapes[i + 1:]:
                    if other != net and gap(shape, drawn) < SPACE - 1e-6:
                        raise LayoutError(f"{net} and {other} too close on {layer} at {shape}")
                if not self.clear(layer, net, shape):
                    raise LayoutError(f"{net} meets a leaf shape of another net on {layer} at {shape}")


# ------------------------------------------------------------------------------
# Leaves and their outlines
# ------------------------------------------------------------------------------
core  = Leaf("soubiq_core")
reg   = Leaf("soubiq_reg")
start = Leaf("soubiq_start", turns=-1)     # ports on its top edge
dec   = Leaf("soubiq_dec", turns=1)        # vreg spine on top, vss spine at the bottom
buf   = Leaf("soubiq_buf", mirror=True)     # vo on its left edge, facing the core
leaves = [core, reg, start, dec, buf]

# ------------------------------------------------------------------------------
# Placement, bottom up
# ------------------------------------------------------------------------------
# The core sits right under the regulator, so vreg, vcm and vrep each run up
# one straight Metal4 line from the core's track into the regulator's. The
# bank lies under both with its vreg spine facing the core. The buffer stands
# right of the core, so vo runs out of the core eastwards under the vss plate
# of C2, away from the rings and from the channel tracks.
dec.place(X_LEFT, Y_DEC)
row_top = dec.top + LOWER + max(core.height, buf.height)
core.place(X_LEFT, row_top - core.height)
buf.place(core.right + GAP, row_top - buf.height)

channel_y = row_top + BAND + 1.0
channel = {net: channel_y + k * PITCH for k, (net, _) in enumerate(CHANNEL)}
start_y = channel_y + len(CHANNEL) * PITCH + BAND
reg.place(X_LEFT, start_y + start.height + BAND)

inner_right = max(leaf.right for leaf in (core, reg, dec, buf))
WIDTH = snap(inner_right + X_LEFT)
HEIGHT = snap(reg.top + X_LEFT)

top = Wiring("soubiq", leaves)

# ------------------------------------------------------------------------------
# Start-up under the regulator's left end, each port one Metal4 line up
# ------------------------------------------------------------------------------
# The search runs over the start-up's place, so that every line lands on its
# own regulator track clear of the regulator's vias.
def start_lines(x):
    start.place(x, start_y)
    lines = []
    for name, (_, (x0, y0, x1, y1)) in start.ports.items():
        target = reg.port(name)[1]
        lines.append((LEAF_NET.get(name, name), (x0 + x1) / 2, y1 - 0.25,
                      (target[1] + target[3]) / 2))
    return lines


for shift in range(1600):
    start_taps = start_lines(reg.x + 12.0 + shift * STEP)
    if all(top.tap_clear(net, x, y0, 3) and top.tap_clear(net, x, y1, 3)
           for net, x, y0, y1 in start_taps):
        break
else:
    raise LayoutError("no place for the start-up under the regulator")
for net, x, y0, y1 in start_taps:
    top.via(net, 3, x, y0)
    top.vwire(net, x, y0, y1)
    top.via(net, 3, x, y1)

# ------------------------------------------------------------------------------
# Core taps
# ------------------------------------------------------------------------------
def track(leaf, name):
    layer, (x0, y0, x1, y1) = leaf.port(name)
    return x0, x1, (y0 + y1) / 2


row_left = track(core, "vin1")[0]
cursor = row_left + 0.4

# inputs and vcm, each from its track up to its channel track
up = {}
for name in ("vin2a", "vin1", "vin3", "vcm"):
    x0, x1, y = track(core, name)
    x = top.free_x(name, cursor, x1 - 0.3, y, channel[name], [(y, 3), (channel[name], 3)])
    up[name] = (x, y)
    cursor = x + WIRE + ROOM
x0, x1, y = track(core, "vin2b")
up["vin2b"] = (top.free_x("vin2b", x0 + 0.3, x1 - 0.3, y, channel["vin2b"],
                          [(y, 3), (channel["vin2b"], 3)]), y)

# vreg: one line from the bank's spine through the core's rail to the regulator's track
_, (rail_x0, rail_y0, rail_x1, rail_y1) = core.port("vreg")
_, (spine_x0, spine_y0, spine_x1, spine_y1) = dec.port("vreg")
reg_vreg = track(reg, "vreg")
rail_y = (rail_y0 + rail_y1) / 2
spine_y = (spine_y0 + spine_y1) / 2
vreg_x = top.free_x("vreg", cursor, min(rail_x1, reg_vreg[1]) - 0.5, spine_y, reg_vreg[2],
                    [(spine_y, 2, 4, 0.4), (rail_y, 2, 4, 0.4), (reg_vreg[2], 3)])
cursor = vreg_x + WIRE + ROOM
top.stack("vreg", vreg_x, spine_y, 2, 4)
top.vwire("vreg", vreg_x, spine_y, reg_vreg[2])
top.stack("vreg", vreg_x, rail_y, 2, 4)
top.via("vreg", 3, vreg_x, reg_vreg[2])

# vrep: a stack on the core's Metal1 pad, up to the regulator's vrep track
_, (x0, y0, x1, y1) = core.port("vrep")
vrep_x, vrep_y = (x0 + x1) / 2, y1 - 0.5
reg_vrep = track(reg, "vrep")
top.stack("ictl", vrep_x, vrep_y, 1, 4)
top.vwire("ictl", vrep_x, vrep_y, reg_vrep[2])
top.via("ictl", 3, vrep_x, reg_vrep[2])
top.via("ictl", 3, vrep_x, channel["ictl"])

reach = {net: [] for net, _ in CHANNEL}
reach["ictl"].append(vrep_x)
for name, (x, y) in up.items():
    top.via(name, 3, x, y)
    top.via(name, 3, x, channel[name])
    end = track(reg, "vcm")[2] if name == "vcm" else channel[name]
    top.vwire(name, x, y, end)
    reach[name].append(x)
top.via("vcm", 3, up["vcm"][0], track(reg, "vcm")[2])

# vss: a stack on the core's rail, down to the lower channel and left to the ring
lower_vss = core.y - 3.0
_, (x0, y0, x1, y1) = core.port("vss")
vss_x = top.free_x("vss", x0 + 0.5, x1 - 0.5, (y0 + y1) / 2, lower_vss,
                   [((y0 + y1) / 2, 1, 4, 0.4), (lower_vss, 3)])
top.stack("vss", vss_x, (y0 + y1) / 2, 1, 4)
top.vwire("vss", vss_x, (y0 + y1) / 2, lower_vss)
top.via("vss", 3, vss_x, lower_vss)
top.hwire("vss", lower_vss, RING / 2, vss_x)
top.via("vss", 3, RING / 2, lower_vss)

# trim bus out to the left edge
for name in TRIMS:
    x0, _, y = track(core, name)
    top.hwire(name, y, 0.0, x0 + 0.2, edge=WIDTH)
    top.pin(name, METAL3, 0.0, y - WIRE / 2, 1.0, y + WIRE / 2)

# ------------------------------------------------------------------------------
# Regulator taps
# ------------------------------------------------------------------------------
# vdd and vss leave the left end of their tracks for the rings. sense joins
# vreg inside the regulator, as in the top-level netlist.
for name, ring_x in (("vss", RING / 2), ("vdd", RING + RING_GAP + RING / 2)):
    x0, _, y = track(reg, name)
    top.hwire(name, y, ring_x, x0 + 0.2)
    top.via(name, 3, ring_x, y)

x0, x1, y_sense = track(reg, "sense")
y_vreg = reg_vreg[2]
x = top.free_x("vreg", x0 + 0.4, x1 - 0.4, y_sense, y_vreg, [(y_sense, 3), (y_vreg, 3)])
top.via("vreg", 3, x, y_sense)
top.vwire("vreg", x, y_sense, y_vreg)
top.via("vreg", 3, x, y_vreg)

for name in ("en", "enb"):
    x0, x1, y = track(reg, name)
    x = top.free_x(name, cursor, x1 - 0.4, channel[name], y, [(y, 3), (channel[name], 3)])
    cursor = x + WIRE + ROOM
    top.via(name, 3, x, y)
    top.vwire(name, x, channel[name], y)
    top.via(name, 3, x, channel[name])
    reach[name].append(x)

# ------------------------------------------------------------------------------
# Buffer taps
# ------------------------------------------------------------------------------
# vo leaves the right end of the core's track on Metal3, under C2 and its bank,
# and drops in the gap to the buffer's own vo track, with no other line beside
# it. The supplies and vout leave the buffer's far edge straight for the rings
# and the right edge, and vcm, en and enb come down from the channel.
_, vo_end, vo_y = track(core, "vo")
x0, _, y = track(buf, "vo")
x = top.free_x("vo", buf.x - 1.5, core.right + 1.0, y, vo_y, [(y, 3), (vo_y, 3)])
top.hwire("vo", y, x, x0 + 0.2)
top.via("vo", 3, x, y)
top.vwire("vo", x, y, vo_y)
top.via("vo", 3, x, vo_y)
top.hwire("vo", vo_y, vo_end - 0.2, x)

inner = RING + RING_GAP
for name, ring_x in (("vss", WIDTH - RING / 2), ("vdd", WIDTH - inner - RING / 2)):
    _, x1, y = track(buf, name)
    top.hwire(name, y, x1 - 0.2, ring_x)
    top.via(name, 3, ring_x, y)
_, x1, y = track(buf, "vout")
top.hwire("vout", y, x1 - 0.2, WIDTH, edge=WIDTH)
top.pin("vout", METAL3, WIDTH - 1.0, y - WIRE / 2, WIDTH, y + WIRE / 2)

for name in ("vcm", "en", "enb"):
    x0, x1, y = track(buf, name)
    x = top.free_x(name, x1 - 1.0, x0 + 0.5, y, channel[name], [(y, 3), (channel[name], 3)])
    top.via(name, 3, x, y)
    top.vwire(name, x, y, channel[name])
    top.via(name, 3, x, channel[name])
    reach[name].append(x)

# ------------------------------------------------------------------------------
# Channel tracks and left-edge pins
# ------------------------------------------------------------------------------
for net, pinned in CHANNEL:
    y = channel[net]
    left = 0.0 if pinned else min(reach[net])
    top.hwire(net, y, left, max(reach[net]), edge=WIDTH)
    if pinned:
        top.pin(net, METAL3, 0.0, y - WIRE / 2, 1.0, y + WIRE / 2)

# ------------------------------------------------------------------------------
# Supply rings
# ------------------------------------------------------------------------------
# vss runs round the whole macro over a substrate tie, vdd inside it on the
# left, top and right. Sides are Metal4 and the top and bottom Metal3, so the
# pins cross the sides on Metal3.
top.rect(METAL4, "vss", 0, 0, RING, HEIGHT)
top.rect(METAL4, "vss", WIDTH - RING, 0, WIDTH, HEIGHT)
top.rect(METAL3, "vss", 0, 0, WIDTH, RING)
top.rect(METAL3, "vss", 0, HEIGHT - RING, WIDTH, HEIGHT)
for x0 in (0, WIDTH - RING):
    for y0 in (0, HEIGHT - RING):
        top.via_array("vss", 3, x0, y0, x0 + RING, y0 + RING)

top.rect(METAL4, "vdd", inner, inner, inner + RING, HEIGHT - inner)
top.rect(METAL4, "vdd", WIDTH - inner - RING, inner, WIDTH - inner, HEIGHT - inner)
top.rect(METAL3, "vdd", inner, HEIGHT - inner - RING, WIDTH - inner, HEIGHT - inner)
for x0 in (inner, WIDTH - inner - RING):
    top.via_array("vdd", 3, x0, HEIGHT - inner - RING, x0 + RING, HEIGHT - inner)

# supply pins on the left edge, Metal3 under the rings
pin_y = channel_y + len(CHANNEL) * PITCH + 3.0
top.rect(METAL3, "vss", 0, pin_y, RING, pin_y + 2.0)
top.via_array("vss", 3, 0, pin_y, RING, pin_y + 2.0)
top.pin("vss", METAL3, 0, pin_y, 1.0, pin_y + 2.0)
pin_y += 5.0
top.rect(METAL3, "vdd", 0, pin_y, inner + RING, pin_y + 2.0)
top.via_array("vdd", 3, inner, pin_y, inner + RING, pin_y + 2.0)
top.pin("vdd", METAL3, 0, pin_y, 1.0, pin_y + 2.0)

# bank's vss spine under a Metal3 sheet from the bottom ring
_, (x0, y0, x1, y1) = dec.port("vss")
top.rect(METAL3, "vss", x0, 0, x1, y1)
for k in range(int((x1 - x0 - 1.0) // 5.0) + 1):
    for dy in (-0.5, 0.5):
        top.via("vss", 2, x0 + 0.5 + k * 5.0, (y0 + y1) / 2 + dy)

# ------------------------------------------------------------------------------
# Substrate tie under the vss ring, tied up where no other net passes
# ------------------------------------------------------------------------------
# The sides stand between the top and bottom strips, so no contacts meet at a corner.
low, high = RING / 2 - TIE / 2, RING / 2 + TIE / 2
sides = [(low, low, WIDTH - low, high, 3),
         (low, HEIGHT - high, WIDTH - low, HEIGHT - low, 3),
         (low, high, high, HEIGHT - high, 4),
         (WIDTH - high, high, WIDTH - low, HEIGHT - high, 4)]
for x0, y0, x1, y1, level in sides:
    top.tie(x0, y0, x1, y1, substrate=True)
    along = x1 - x0 > y1 - y0
    length = (x1 - x0) if along else (y1 - y0)
    for k in range(1, int(length // TIE_EVERY) + 1):
        x = x0 + k * TIE_EVERY if along else (x0 + x1) / 2
        y = (y0 + y1) / 2 if along else y0 + k * TIE_EVERY
        for shift in range(0, 200):
            yy = y + (shift * 0.5 if not along else 0)
            xx = x + (shift * 0.5 if along else 0)
            pad = (xx - 0.5, yy - 0.5, xx + 0.5, yy + 0.5)
            cuts = [shape for v in range(1, level) for _, shape in top.drawn.get(VIAS[v], [])]
            if (all(top.clear(METALS[m], "vss", pad) for m in range(2, level))
                    and all(gap(pad, cut) >= ROOM for cut in cuts)):
                top.stack("vss", xx, yy, 1, level)
                break

top.check()

# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------
for leaf in leaves:
    top.cell.add(leaf.ref)
library = gdstk.Library("soubiq", unit=1e-6, precision=1e-9)
library.add(top.cell, *[leaf.cell for leaf in leaves])
path = GDS_DIR / "soubiq.gds"
library.write_gds(str(path))
print(f"{path.relative_to(ROOT)}: {WIDTH:.1f} um x {HEIGHT:.1f} um, {WIDTH * HEIGHT:.0f} um2",
      file=sys.stderr)

# ------------------------------------------------------------------------------
# LEF abstract: pins on their own metal, every other place on every metal an obstruction
# ------------------------------------------------------------------------------
def obstruction(layer):
    outline = [gdstk.rectangle((0, 0), (WIDTH, HEIGHT))]
    holes = [gdstk.rectangle(r[:2], r[2:]) for l, r in top.pins.values() if l == layer]
    rest = gdstk.boolean(outline, holes, "not") if holes else outline
    xs = sorted({round(x, 3) for p in rest for x, _ in p.points})
    ys = sorted({round(y, 3) for p in rest for _, y in p.points})
    rects = []
    for y0, y1 in zip(ys, ys[1:]):
        row = [x0 for x0, x1 in zip(xs, xs[1:])
               if any(p.contain(((x0 + x1) / 2, (y0 + y1) / 2)) for p in rest)]
        run = None
        for x0, x1 in zip(xs, xs[1:]):
            if x0 in row:
                if run is None:
                    run = x0
                if x1 not in row:
                    rects.append((run, y0, x1, y1))
                    run = None
    return rects


lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         "MACRO soubiq", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN soubiq 0 0 ;",
         f"  SIZE {WIDTH:.3f} BY {HEIGHT:.3f} ;", "  SYMMETRY X Y ;"]
for net, (direction, use) in PINS.items():
    layer, (x0, y0, x1, y1) = top.pins[net]
    lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
              f"      LAYER {LEF_LAYERS[layer]} ;",
              f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;", "    END", f"  END {net}"]
lines.append("  OBS")
for layer, name in LEF_LAYERS.items():
    lines.append(f"    LAYER {name} ;")
    lines += [f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in obstruction(layer)]
lines += ["  END", "END soubiq", "", "END LIBRARY", ""]
LEF.parent.mkdir(parents=True, exist_ok=True)
LEF.write_text("\n".join(lines))
