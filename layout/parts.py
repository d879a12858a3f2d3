# ------------------------------------------------------------------------------
# parts.py   layers and drawing helpers shared by the drawn leaves
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Layers (sg13g2.map, sg13g2.lyp)
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
POLY      = (5, 0)
CONT      = (6, 0)
NSD       = (7, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
SALBLOCK  = (28, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
MIM       = (36, 0)
SUBSTRATE = (40, 0)
THICKOX   = (44, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
EXTBLOCK  = (111, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES   = (128, 0)
VMIM      = (129, 0)
PIN  = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

METALS = [None, METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [None, VIA1, VIA2, VIA3, VIA4]

# ------------------------------------------------------------------------------
# Column geometry
# ------------------------------------------------------------------------------
END        = 0.34     # diffusion beyond the outer gates
NARROW_END = 0.37     # the same under 0.3 um, where the contact end is widened
STACK_GAP  = 0.4      # contacted diffusion between stacked gates
LANE       = 0.6      # Metal2 lane pitch right of a column
LANE_WIDTH = 0.3
PAD_LEFT   = 0.85     # gate contact pad left of the Activ
TRACK      = 0.6      # Metal3 track pitch
TRACK_WIDTH = 0.3

# Floorplan spacing shared by the leaves
COLUMN_GAP = 2.3      # lane edge to the next column, with a substrate tie between
WELL_GAP   = 1.5      # lane edge to the next column in an n-well
MIM_SPACE  = 1.2      # MIM to MIM on one plate
GROUP_GAP  = 3.0      # MIM to MIM between plates or top sheets


def snap(value):
    return round(value / 0.005) * 0.005


def stack_height(w, l, nodes):
    """Activ height of a column with len(nodes) - 1 stacked gates."""
    end = NARROW_END if w < 0.3 else END
    return 2 * end + (len(nodes) - 1) * (l + STACK_GAP) - STACK_GAP


class Drawing:
    """One flat cell with Metal3 tracks that every lane ends on."""

    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.track_y = {}
        self.reach = {}

    # --------------------------------------------------------------------------
    # Shapes
    # --------------------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, name, x0, y0, x1, y1, port=True):
        """A port on the pin layer, or an inner net's name as text only."""
        if port:
            self.box(PIN[layer], x0, y0, x1, y1)
        text = PIN[layer] if port else TEXT[layer]
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=text[0], texttype=text[1]))

    def via_stack(self, x, y, bottom, top):
        """2 x 2 vias from metal `bottom` to metal `top` (1 to 5), 0.8 um pads."""
        for level in range(bottom, top + 1):
            self.square(METALS[level], x, y, 0.8)
        for level in range(bottom, top):
            for dx in (-0.245, 0.245):
                for dy in (-0.245, 0.245):
                    self.square(VIAS[level], x + dx, y + dy, 0.19)

    # --------------------------------------------------------------------------
    # Tracks and lanes
    # --------------------------------------------------------------------------
    def tracks(self, nets, y0):
        for k, net in enumerate(nets):
            self.track_y[net] = y0 + k * TRACK
            self.reach[net] = []
        return y0 + len(nets) * TRACK

    def lane(self, net, x, y):
        """Metal2 lane from a Via1 pad at (x, y) to its own track."""
        track = self.track_y[net] + TRACK_WIDTH / 2
        self.box(METAL2, x - LANE_WIDTH / 2, min(y, track) - 0.15,
                 x + LANE_WIDTH / 2, max(y, track) + 0.15)
        self.square(VIA2, x, track, 0.19)
        self.reach[net].append(x)

    def pad(self, net, x, y):
        """Metal1 pad with a Via1 and its lane."""
        self.box(METAL1, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        self.square(VIA1, x, y, 0.19)
        self.lane(net, x, y)

    def draw_tracks(self, left, ports, names, right=None, right_ports=()):
        """Port tracks run to the left edge, where they are labelled, or those
        in right_ports to the right edge; other tracks span their lanes, named
        ones with their name at the left end."""
        for net, y in self.track_y.items():
            if not self.reach[net] and net not in ports:
                raise ValueError(f"{self.name}: track {net} has no lane")
            if net in right_ports:
                x0 = min(self.reach[net]) - 0.3
                self.box(METAL3, x0, y, right, y + TRACK_WIDTH)
                self.label(METAL3, net, right - 1.0, y, right, y + TRACK_WIDTH)
                continue
            # a port that no device uses is a stub at the edge
            x0 = left if net in ports else min(self.reach[net]) - 0.3
            x1 = max(self.reach[net], default=left + 2.0) + 0.3
            self.box(METAL3, x0, y, x1, y + TRACK_WIDTH)
            if net in ports or net in names:
                self.label(METAL3, net, x0, y, x0 + 1.0, y + TRACK_WIDTH, port=net in ports)

    # --------------------------------------------------------------------------
    # MOS column: channel vertical, gates stacked bottom up
    # --------------------------------------------------------------------------
    def column(self, x, w, l, nodes, gate, kind, y=0.0):
        """Series stack of len(nodes) - 1 gates with its Activ's lower-left at (x, y).

        nodes run from the bottom contact to the top one. kind is "n", "p",
        "nhv" or "phv". Every node gets a contact row and a lane on the right,
        the gate a contact on the left. An inner node given as None is bare
        diffusion between its two gates. Returns the column's right edge and
        height.
        """
        gates = len(nodes) - 1
        narrow = w < 0.3
        end = NARROW_END if narrow else END
        height = 2 * end + gates * l + (gates - 1) * STACK_GAP
        bottoms = [y + end + k * (l + STACK_GAP) for k in range(gates)]
        node_y = [y + 0.15] + [b + l + STACK_GAP / 2 for b in bottoms[:-1]] + [y + height - 0.15]
        top = y + height

        # diffusion, widened at the contacts when narrow
        if narrow:
            inset = (0.3 - w) / 2
            self.box(ACTIV, x, y, x + 0.3, y + 0.3)
            self.box(ACTIV, x, top - 0.3, x + 0.3, top)
            self.box(ACTIV, x + inset, y, x + inset + w, top)
            left, right = x + inset, x + inset + w
        else:
            self.box(ACTIV, x, y, x + w, top)
            left, right = x, x + w

        # gates on one spine, contact pad at the middle of the top gate; narrow
        # stacked gates reach left past their widened contact ends to the spine
        reach = x if gates > 1 else left
        for bottom in bottoms:
            self.box(POLY, reach - 0.18, bottom, right + 0.18, bottom + l)
        if gates > 1:
            self.box(POLY, x - 0.38, bottoms[0], x - 0.18, bottoms[-1] + l)
        gate_y = bottoms[-1] + l / 2
        self.box(POLY, x - PAD_LEFT, gate_y - 0.15, x - 0.08, gate_y + 0.15)
        self.square(CONT, x - 0.55, gate_y, 0.16)
        self.box(METAL1, x - 0.7, gate_y - 0.2, x - 0.4, gate_y + 0.2)
        self.square(VIA1, x - 0.55, gate_y, 0.19)
        self.lane(gate, x - 0.55, gate_y)

        # contact rows, each strapped to its own lane
        span = 0.3 if narrow else w
        count = max(1, int((span - 0.14 - 0.16) / 0.36 + 1e-6) + 1)
        first = x + (span - (count - 1) * 0.36) / 2
        lane_x = x + span + 0.6
        contacted = [(net, yc) for net, yc in zip(nodes, node_y) if net is not None]
        for k, (net, yc) in enumerate(contacted):
            for i in range(count):
                self.square(CONT, first + i * 0.36, yc, 0.16)
            xl = lane_x + k * LANE
            self.box(METAL1, first - 0.13, yc - 0.08, xl, yc + 0.08)
            self.pad(net, xl, yc)

        # pSD reaches 0.3 um past a thin gate's ends and 0.4 um past a thick one's
        pad_left = x - PAD_LEFT
        if kind in ("p", "phv"):
            side = 0.4 if kind == "phv" else 0.3
            self.box(PSD, pad_left - 0.18, y - 0.18, x + span + side, top + 0.18)
        if kind in ("nhv", "phv"):
            self.box(THICKOX, pad_left - 0.34, y - 0.34, x + span + 0.52, top + 0.34)
        return lane_x + (len(contacted) - 1) * LANE + LANE_WIDTH / 2, height

    # --------------------------------------------------------------------------
    # Ties
    # --------------------------------------------------------------------------
    def nmos_row(self, columns, tie_y, gap, spare, spare_after=(), top=None, tie_left=1.75):
        """Columns from x = 0 with a substrate tie between every two and a tie
        ring round them, spare room after the gates named in spare_after and at
        the right end. The columns stand on y = 0, or hang from y = top when it
        is given. Returns the ring's right edge."""
        x = 0.0
        tie_x = [x - tie_left]
        for (w, l), nodes, gate, kind in columns:
            y = 0.0 if top is None else top - stack_height(w, l, nodes)
            right, _ = self.column(x, w, l, nodes, gate, kind, y=y)
            tie_x.append(right + 0.45)
            x = right + gap + (spare if gate in spare_after else 0.0)
        tie_x[-1] += spare
        edge = tie_x[-1] + 0.3

        for xt in tie_x:
            self.tie(xt, -1.2, xt + 0.3, tie_y + 0.5, substrate=True)
        self.tie(tie_x[0], -1.2, edge, -0.7, substrate=True)
        self.tie(tie_x[0], tie_y, edge, tie_y + 0.5, substrate=True)
        self.pad("vss", tie_x[0] + 0.15, tie_y + 0.25)
        return edge

    def well_row(self, columns, left, net, gap, spare=0.0, top=None):
        """Columns from x = left in an n-well of their own, n+ ties round its
        edge strapped to net at the top right. The columns stand on y = 0, or
        hang from y = top when it is given. Returns the well's right edge."""
        heights = [stack_height(w, l, nodes) for (w, l), nodes, _, _ in columns]
        base = 0.0 if top is None else top - max(heights)
        x = left + 2.6
        for ((w, l), nodes, gate, kind), height in zip(columns, heights):
            x += 0.5 if kind == "phv" else 0.0
            right, _ = self.column(x, w, l, nodes, gate, kind,
                                   y=base if top is None else top - height)
            x = right + gap + (0.5 if kind == "phv" else 0.0)
        right = x + spare

        tie_y = base + max(heights) + 0.7
        self.tie(left + 0.6, base - 1.2, right - 0.6, base - 0.7, substrate=False)
        self.tie(left + 0.6, tie_y, right - 0.6, tie_y + 0.5, substrate=False)
        for xt in (left + 0.6, right - 0.9):
            self.tie(xt, base - 1.2, xt + 0.3, tie_y + 0.5, substrate=False)
        self.box(NWELL, left, base - 1.9, right, tie_y + 1.2)
        self.pad(net, right - 0.75, tie_y + 0.25)
        return right

    def tie(self, x0, y0, x1, y1, substrate, contacts=True):
        """p+ substrate tie or n+ well tie, contacts along its long side."""
        self.box(ACTIV, x0, y0, x1, y1)
        if substrate:
            self.box(SUBSTRATE, x0, y0, x1, y1)
            self.box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        if not contacts:
            return
        # A standing strip keeps its contacts clear of the rows it crosses
        horizontal = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        clear = 0.5 if horizontal else 1.7
        count = max(1, int((length - clear) // 1.0) + 1)
        start = length / 2 - (count - 1) * 0.5
        for k in range(count):
            along = start + k * 1.0
            cx = x0 + along if horizontal else (x0 + x1) / 2
            cy = (y0 + y1) / 2 if horizontal else y0 + along
            self.square(CONT, cx, cy, 0.16)
        self.box(METAL1, x0, y0, x1, y1)

    def free_x(self, x, space=0.9):
        """First x from x rightwards that is space or more from every lane."""
        taken = sorted(xl for lanes in self.reach.values() for xl in lanes)
        while any(abs(x - xl) < space for xl in taken):
            x += 0.05
        return snap(x)

    # --------------------------------------------------------------------------
    # rhigh as the kit's PCell draws it, legs along x from (x, y)
    # --------------------------------------------------------------------------
    def rhigh(self, x, y, w, l, bends, space=0.18):
        """Serpentine rhigh lying on its side; returns its two Metal1 heads.

        The PCell draws the legs upright. Here its (u, v) is placed at
        (x + v + 0.61, y + u + 0.2), so the body fills a band 7.7 um tall for
        w = 0.5 um and ten bends.
        """
        stripes = bends + 1
        if stripes % 2 == 0:
            raise ValueError("rhigh: an even number of legs ends on the wrong side")
        push = w + 0.2
        short = math.floor(2 * push / stripes / 0.005 + 1e-9) * 0.005 + 0.005
        leg = l - short
        extra = l * stripes - (leg * stripes + 2 * push)
        pitch = w + space
        far = stripes * pitch - space
        top = push + leg + push + extra

        def put(layer, u0, v0, u1, v1):
            self.box(layer, x + v0 + 0.61, y + u0 + 0.2, x + v1 + 0.61, y + u1 + 0.2)

        # body: legs, bends and the contacted heads
        put(POLYRES, 0, 0, w, push + leg)
        for i in range(1, stripes - 1):
            put(POLYRES, i * pitch, push, i * pitch + w, push + leg)
        put(POLYRES, far - w, push, far, top)
        for i in range(stripes - 1):
            if i % 2 == 0:
                put(POLYRES, i * pitch, push + leg, i * pitch + pitch + w, push + leg + w)
            else:
                put(POLYRES, i * pitch, push - w, i * pitch + pitch + w, push)
        put(POLY, 0, -0.43, w, 0)
        put(POLY, far - w, top, far, top + 0.43)
        put(CONT, 0.07, -0.36, w - 0.07, -0.2)
        put(CONT, far - w + 0.07, top + 0.2, far - 0.07, top + 0.36)
        put(METAL1, 0.02, -0.41, w - 0.02, -0.15)
        put(METAL1, far - w + 0.02, top + 0.15, far - 0.02, top + 0.41)

        # implants, silicide and extraction blocks
        body_top = push + leg + w
        for layer in (PSD, NSD):
            put(layer, -0.18, -0.61, w + 0.18, 0.18)
            put(layer, -0.18, 0, far + 0.18, body_top + 0.18)
            put(layer, far - w - 0.18, body_top + 0.2, far + 0.18, top)
            put(layer, far - w - 0.18, top - 0.18, far + 0.18, top + 0.61)
        put(EXTBLOCK, -0.18, -0.61, w + 0.18, 0.18)
        put(EXTBLOCK, far - w - 0.18, top - 0.18, far + 0.18, top + 0.61)
        for layer in (EXTBLOCK, SALBLOCK):
            put(layer, -0.2, 0, far + 0.2, body_top + 0.2)
            put(layer, far - w - 0.2, body_top + 0.2, far + 0.2, top)

        first = (x + 0.61 - 0.28, y + 0.2 + w / 2)
        last = (x + 0.61 + top + 0.28, y + 0.2 + far - w / 2)
        return first, last, (x, y, x + top + 1.22, y + far + 0.4)

    # --------------------------------------------------------------------------
    # MIM unit, as in the core
    # --------------------------------------------------------------------------
    def mim_unit(self, x, y, unit):
        """One cap_cmim with its lower-left corner at (x, y); returns its TopMetal1 inset."""
        count = int((unit - 1.2 + 0.84) // 1.26)
        margin = (unit - (count - 1) * 1.26 - 0.42) / 2
        self.box(MIM, x, y, x + unit, y + unit)
        for i in range(count):
            for j in range(count):
                self.square(VMIM, x + margin + 0.21 + i * 1.26, y + margin + 0.21 + j * 1.26, 0.42)
        return margin - 0.42

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------
    def write(self):
        path = ROOT / "build" / "gds" / f"{self.name}.gds"
        library = gdstk.Library(self.name, unit=1e-6, precision=1e-9)
        library.add(self.cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)
        (left, bottom), (right, top) = self.cell.bounding_box()
        print(f"{path.relative_to(ROOT)}: {right - left:.1f} um x {top - bottom:.1f} um, "
              f"{(right - left) * (top - bottom):.0f} um2", file=sys.stderr)
