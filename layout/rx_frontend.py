#!/usr/bin/env python3
# ==============================================================================
# rx_frontend.py           layout of the RGC front end
# ==============================================================================
import sys
from pathlib import Path

import gdstk

GRID = 0.005

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
M1      = (68, 20)
VIA1    = (68, 44)
M2      = (69, 20)
VIA2    = (69, 44)
M3      = (70, 20)
VIA3    = (70, 44)
M4      = (71, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
RPM     = (86, 20)
LVTN    = (125, 44)
LABEL   = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN     = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}
METAL   = {"li": LI, "m1": M1, "m2": M2, "m3": M3, "m4": M4}

# cut size, pitch and the enclosure below and above (short side, long side)
CUTS = {
    "licon": (LICON, 0.17, 0.34),
    "mcon":  (MCON,  0.17, 0.36),
    "via1":  (VIA1,  0.15, 0.32),
    "via2":  (VIA2,  0.20, 0.40),
    "via3":  (VIA3,  0.20, 0.40),
}
VIA_STACK = {
    ("li", "m1"): ("mcon", 0.00, 0.00, 0.03, 0.06),
    ("m1", "m2"): ("via1", 0.055, 0.085, 0.055, 0.085),
    ("m2", "m3"): ("via2", 0.04, 0.085, 0.065, 0.065),
    ("m3", "m4"): ("via3", 0.06, 0.09, 0.065, 0.065),
}
ORDER = ["li", "m1", "m2", "m3", "m4"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Cell:
    """One gdstk cell with the drawing helpers of this block."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            return
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, metal, text, x, y, pin_box=None):
        layer = LABEL[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))
        if pin_box:
            self.rect(PIN[metal], *pin_box)

    # cuts
    def cut_array(self, kind, x0, y0, x1, y1):
        """Cuts of one kind filling the box, centred, at their pitch."""
        layer, size, pitch = CUTS[kind]
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"{kind} box {x0:.3f},{y0:.3f},{x1:.3f},{y1:.3f} too small")
        sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = sx + i * pitch
                y = sy + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via(self, lower, upper, x0, y0, x1, y1):
        """Stacked cuts from metal lower to metal upper over the box, each
        metal drawn over the box plus its enclosure."""
        i0, i1 = ORDER.index(lower), ORDER.index(upper)
        for i in range(i0, i1):
            below, above = ORDER[i], ORDER[i + 1]
            kind, eb_short, eb_long, ea_short, ea_long = VIA_STACK[(below, above)]
            layer, size, pitch = CUTS[kind]
            wide = (x1 - x0) >= (y1 - y0)
            ex_b, ey_b = (eb_long, eb_short) if wide else (eb_short, eb_long)
            ex_a, ey_a = (ea_long, ea_short) if wide else (ea_short, ea_long)
            bx0, by0, bx1, by1 = x0 + ex_b, y0 + ey_b, x1 - ex_b, y1 - ey_b
            ax0, ay0, ax1, ay1 = x0 + ex_a, y0 + ey_a, x1 - ex_a, y1 - ey_a
            cx0, cy0 = max(bx0, ax0), max(by0, ay0)
            cx1, cy1 = min(bx1, ax1), min(by1, ay1)
            self.cut_array(kind, cx0, cy0, cx1, cy1)
            self.rect(METAL[below], x0, y0, x1, y1)
            self.rect(METAL[above], x0, y0, x1, y1)

    def wire(self, metal, x0, y0, x1, y1):
        self.rect(METAL[metal], x0, y0, x1, y1)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

SD     = 0.29   # source or drain strip between gates, one licon column
BUS    = 0.34   # met2 bus height
BUS_GAP = 0.70  # bus pitch below a device


def mos(c, x0, y0, w, l, regions, gate, pmos=False, lvt=False, bus_nets=None, extend=None,
        bar_extend=0.0):
    """Horizontal multi-finger MOS. regions gives the net of every source and
    drain strip from left to right; gates are tied by a poly bar on top, and
    the strips drop on met1 to one met2 bus a net below the device. Returns
    the bus boxes by net and the gate strap box (li and met1)."""
    nf = len(regions) - 1
    pitch = l + SD
    x1 = x0 + nf * pitch + SD
    y1 = y0 + w
    c.rect(DIFF, x0, y0, x1, y1)
    c.rect(PSDM if pmos else NSDM, x0 - 0.16, y0 - 0.16, x1 + 0.16, y1 + 0.16)
    if lvt:
        c.rect(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    # gates and bar
    for i in range(nf):
        gx = x0 + SD + i * pitch
        c.rect(POLY, gx, y0 - 0.13, gx + l, y1 + 0.75)
    bx0 = min(x0 + SD, (x0 + x1) / 2 - 0.25) - bar_extend
    bx1 = max(x1 - SD, (x0 + x1) / 2 + 0.25)
    c.rect(POLY, bx0, y1 + 0.17, bx1, y1 + 0.75)
    c.cut_array("licon", bx0 + 0.08, y1 + 0.28, bx1 - 0.08, y1 + 0.65)
    c.rect(NPC, bx0 - 0.02, y1 + 0.18, bx1 + 0.02, y1 + 0.75)
    c.via("li", "m1", bx0, y1 + 0.23, bx1, y1 + 0.70)
    strap = (bx0, y1 + 0.23, bx1, y1 + 0.70)

    # strips and buses
    nets = bus_nets or list(dict.fromkeys(regions))
    buses = {}
    for k, net in enumerate(nets):
        top = y0 - 0.40 - k * BUS_GAP
        xs = [x0 + i * pitch + SD / 2 for i, n in enumerate(regions) if n == net]
        left, right = xs[0] - 0.13, xs[-1] + 0.13
        if right - left < 0.8:
            middle = (left + right) / 2
            left, right = middle - 0.4, middle + 0.4
        right += (extend or {}).get(net, 0.0)
        buses[net] = (left, top - BUS, right, top)
        c.wire("m2", *buses[net])
    for i, net in enumerate(regions):
        rx = x0 + i * pitch
        xc = rx + SD / 2
        c.cut_array("licon", rx + 0.06, y0 + 0.06, rx + SD - 0.06, y1 - 0.06)
        c.rect(LI, rx + 0.06, y0 - 0.02, rx + SD - 0.06, y1 + 0.02)
        c.cut_array("mcon", rx + 0.06, y0 + 0.06, rx + SD - 0.06, y1 - 0.06)
        bus = buses[net]
        c.wire("m1", xc - 0.115, bus[1], xc + 0.115, y1)
        c.via("m1", "m2", xc - 0.13, bus[1], xc + 0.13, bus[3])
    return buses, strap, (x0, y0, x1, y1)


def tap(c, x0, y0, x1, y1, ntap=False, inset=0.0):
    """Substrate or well tap strip with contacts up to met1; inset keeps the
    cuts of a ring's side clear of its corners."""
    c.rect(TAP, x0, y0, x1, y1)
    c.rect(NSDM if ntap else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    c.cut_array("licon", x0 + 0.06, y0 + 0.06 + inset, x1 - 0.06, y1 - 0.06 - inset)
    c.rect(LI, x0, y0, x1, y1)
    c.rect(M1, x0, y0, x1, y1)
    c.cut_array("mcon", x0 + 0.06, y0 + 0.06 + inset, x1 - 0.06, y1 - 0.06 - inset)


def ring(c, x0, y0, x1, y1, width=0.41, ntap=False):
    """Tap ring whose inner edge is the box given."""
    tap(c, x0 - width, y0 - width, x1 + width, y0, ntap)
    tap(c, x0 - width, y1, x1 + width, y1 + width, ntap)
    tap(c, x0 - width, y0, x0, y1, ntap, inset=0.3)
    tap(c, x1, y0, x1 + width, y1, ntap, inset=0.3)


HEAD = 2.08     # high-resistance poly beyond its body at each end


def res_high_po(c, x0, y0, w, l):
    """Vertical high-resistance poly resistor, body from y0 to y0 + l. Returns
    the met1 boxes of its bottom and top heads."""
    x1 = x0 + w
    y1 = y0 + l
    c.rect(POLY, x0, y0 - HEAD, x1, y1 + HEAD)
    c.rect(POLYRES, x0, y0, x1, y1)
    c.rect(PSDM, x0 - 0.11, y0 - HEAD - 0.11, x1 + 0.11, y1 + HEAD + 0.11)
    c.rect(NPC, x0 - 0.095, y0 - HEAD - 0.095, x1 + 0.095, y1 + HEAD + 0.095)
    grow = max(0.35, (1.27 - w) / 2)
    c.rect(RPM, x0 - grow, y0 - HEAD - 0.2, x1 + grow, y1 + HEAD + 0.2)
    heads = []
    count = max(1, int((w - 0.285 + 0.52) / 0.71))
    span = (count - 1) * 0.71
    for sign in (-1, 1):
        edge = y1 if sign > 0 else y0
        for i in range(count):
            cx = (x0 + x1) / 2 - span / 2 + i * 0.71
            c.rect(LICON, cx - 0.095, edge, cx + 0.095, edge + sign * 2.0)
        c.rect(LI, x0, edge - sign * 0.08, x1, edge + sign * HEAD)
        low, high = sorted((edge - sign * 0.025, edge + sign * 2.02))
        box = (x0 + 0.02, low, x1 - 0.02, high)
        c.via("li", "m1", *box)
        heads.append(box)
    return heads


def mim(c, x0, y0, w, l):
    """MIM capacitor on met3. Returns the met3 bottom plate and the met4 top
    plate boxes."""
    c.rect(CAPM, x0, y0, x0 + w, y0 + l)
    bottom = (x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    c.rect(M3, *bottom)
    c.cut_array("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3)
    top = (x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    c.rect(M4, *top)
    return bottom, top


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

TRACK   = 0.40   # met2 trunk height
PITCH   = 0.80   # trunk and drop pitch
DROP    = 0.40   # met3 drop width


class Block(Cell):
    """The front end: devices placed by hand, each net tied by met3 drops
    from its terminals to one met2 trunk on a track of its own."""

    def __init__(self, name):
        super().__init__(name)
        self.met3 = []      # (net, box) of every met3 shape, to keep drops apart
        self.track_y = {}
        self.capacitor_area = 0.0

    def keep(self, net, box):
        self.met3.append((net, tuple(box)))

    def clash(self, net, box, space=0.3):
        x0, y0, x1, y1 = box
        for other, (a0, b0, a1, b1) in self.met3:
            if other == net:
                continue
            if x0 < a1 + space and a0 < x1 + space and y0 < b1 + space and b0 < y1 + space:
                return other
        return None

    def plate_mim(self, x, size, top_net, bottom_net):
        """Square MIM capacitor in the upper row, its top plate brought down
        on met4 to a met3 landing 1.4 um below the bottom plate. Returns
        the bottom plate and the landing."""
        bottom, top = mim(self, x, 1.0, size, size)
        self.keep(bottom_net, bottom)
        landing = (x + size / 2 - 0.5, -1.3, x + size / 2 + 0.5, -0.6)
        self.rect(M4, landing[0], landing[1], landing[2], top[1] + 1.0)
        self.via("m3", "m4", *landing)
        self.keep(top_net, landing)
        return bottom, landing

    def land(self, net, metal, box, x):
        """Via stack from a terminal up to met3 at x; returns its met3 box."""
        x0, y0, x1, y1 = box
        half = 0.2 if metal in ("m2", "m3") else 0.25
        if metal in ("m1", "m2"):
            landing = (x - half, y0, x + half, y1)
            self.via(metal, "m3", *landing)
        elif metal == "m3":
            landing = (x - half, y0, x + half, y1)
            self.rect(M3, *landing)
        else:
            raise ValueError(metal)
        return landing

    def route(self, net, terminals, track=None):
        """terminals: (metal, box) or (metal, box, x). A trunk on the net's
        track joins the drops; a net with one terminal and no track gets a
        landing only."""
        ty = self.track_y[net] if track is None else track
        xs = []
        for terminal in terminals:
            metal, box = terminal[0], terminal[1]
            x0, y0, x1, y1 = box
            wanted = terminal[2] if len(terminal) > 2 else (x0 + x1) / 2
            low = min(y0, ty)
            high = max(y1, ty + TRACK)
            half = 0.2 if metal in ("m2", "m3") else 0.25
            drop = None
            candidates = [wanted + sign * step * 0.4
                          for step in range(0, 400) for sign in ((1,) if step == 0 else (1, -1))]
            for x in candidates:
                if x - half < x0 - 1e-6 or x + half > x1 + 1e-6:
                    continue
                drop = (x - half, low, x + half, high)
                if self.clash(net, drop) is None:
                    break
            else:
                other = self.clash(net, drop) if drop else "a box too narrow"
                raise RuntimeError(f"no free drop for {net} at {box}: {other}")
            x = snap(x)
            landing = self.land(net, metal, box, x)
            drop = (x - DROP / 2, low, x + DROP / 2, high)
            self.rect(M3, *drop)
            self.keep(net, drop)
            self.keep(net, landing)
            self.via("m2", "m3", x - 0.2, ty, x + 0.2, ty + TRACK)
            xs.append(x)
        if xs:
            self.wire("m2", min(xs) - 0.2, ty, max(xs) + 0.2, ty + TRACK)
        return (min(xs) - 0.2, ty, max(xs) + 0.2, ty + TRACK)


# ------------------------------------------------------------------------------
# Kit cells of the DC-offset DAC's gates
# ------------------------------------------------------------------------------

STD_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
STD     = "sky130_fd_sc_hd__"
STD_PINS = {
    # li1 access points of the kit's layouts (cell's own um)
    "inv_1":  {"A": (0.485, 1.195), "Y": (0.885, 2.000)},
    "nor2_1": {"A": (1.120, 1.200), "B": (0.260, 1.200), "Y": (0.260, 2.000)},
}


def kit_cells(pdk_root, names):
    kit = gdstk.read_gds(str(Path(pdk_root) / STD_GDS))
    cells = {cell.name: cell for cell in kit.cells}
    return {name: cells[STD + name] for name in names}


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

TRACKS = (["in", "g2", "sum", "ref", "pg", "pb", "fb", "inr", "rr1", "ib", "vdd", "vss", "vql", "vqa"]
          + [f"dc{i}" for i in range(8)] + [f"dcb{i}" for i in range(8)]
          + [f"dsn{i}" for i in range(7)] + [f"dsp{i}" for i in range(7)]
          + [f"dt{i}" for i in range(7)] + ["dta"])
CHANNEL_TOP = -3.0
CAP_ROWS    = 8
CAP_PITCH   = 27.65
RES_PITCH   = 6.33


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def pin(b, metal, net, box):
    x, y = centre(box)
    b.label(metal, net, x, y, box)


def draw(pdk_root):
    b = Block("rx_frontend")
    terminals = {}

    def add(net, metal, box, x=None):
        terminals.setdefault(net, []).append((metal, box) if x is None else (metal, box, x))

    for index, net in enumerate(TRACKS):
        b.track_y[net] = CHANNEL_TOP - TRACK - PITCH * index
    channel_bottom = CHANNEL_TOP - PITCH * len(TRACKS)

    # ==========================================================================
    # Upper row
    # ==========================================================================

    # zobel capacitor, bottom plate on vss
    bottom, top = mim(b, 0.5, 1.0, 20, 20)
    b.keep("vss", bottom)
    add("vss", "m3", bottom, 10.5)

    # termination and zobel resistor
    xrz = 22.0
    zobel = res_high_po(b, xrz, 2.5, 5.73, 1.5)
    link = (23.0, 4.5, 24.0, 5.5)
    b.via("m1", "m4", *link)
    b.keep("zb", link)
    b.rect(M4, top[2] - 1.0, 4.5, 24.0, 5.5)
    terms = []
    for i in range(4):
        terms.append(res_high_po(b, xrz + RES_PITCH * (i + 1), 2.5, 5.73, 1.9))
    pad_bar = (zobel[0][0], zobel[0][1], terms[-1][0][2], zobel[0][3])
    b.wire("m1", *pad_bar)
    pin(b, "m1", "pad", (pad_bar[0], pad_bar[1], pad_bar[0] + 2.0, pad_bar[3]))
    in_bar = (terms[0][1][0], terms[0][1][1], terms[-1][1][2], terms[0][1][3])
    b.wire("m1", *in_bar)
    b.via("m1", "m2", in_bar[2] - 3.0, in_bar[1], in_bar[2], in_bar[3])

    # input stage in its guard ring
    ring_x0 = 55.0
    x = 55.6
    xm1_buses, in_gate, xm1 = mos(b, x, 0, 10, 0.15, ["vss", "g2"] * 7 + ["vss"], "in", lvt=True)
    x = 63.0
    a1_buses, a1_gate, a1 = mos(b, x, 0, 7.5, 0.15, ["in", "sum"] * 5 + ["in"], "g2", lvt=True)
    br_buses, br_gate, br = mos(b, a1[2] + 0.3, 0, 7.5, 0.15, ["inr", "ref", "inr"], "g2", lvt=True,
                                extend={"inr": 0.9})
    a2_buses, a2_gate, a2 = mos(b, br[2] + 1.2, 0, 7.5, 0.15, ["in", "sum"] * 5 + ["in"], "g2", lvt=True)
    m3_buses, m3_gate, xm3 = mos(b, a2[2] + 0.3, 0, 7.5, 0.15, ["fb", "vdd", "fb"], "g2", lvt=True,
                                 extend={"fb": 0.9})
    g2_bar = (a1_gate[0], a1_gate[1], m3_gate[2], a1_gate[3])
    b.wire("m1", *g2_bar)

    # termination strap into the common-gate sources and the aux amplifier's gate
    strap = (in_bar[2] - 3.0, 4.6, a2[2] - 0.1, 5.6)
    b.wire("m2", *strap)
    for island in (a1, a2):
        bus = (a1_buses if island is a1 else a2_buses)["in"]
        b.wire("m2", bus[0], bus[1], bus[0] + 0.6, strap[3])
    gx = xm1[0] + 3.0
    b.wire("m2", gx, strap[1], gx + 0.5, in_gate[3])
    b.via("m1", "m2", gx, in_gate[1], gx + 0.5, in_gate[3])

    # input sinks and bias mirrors
    x = xm3[2] + 2.0
    sk1_buses, sk1_gate, sk1 = mos(b, x, 0, 4, 1, ["vss", "in"] * 8 + ["vss"], "ib")
    skr_buses, skr_gate, skr = mos(b, sk1[2] + 0.3, 0, 4, 1, ["vss", "inr"] * 2 + ["vss"], "ib")
    sk2_buses, sk2_gate, sk2 = mos(b, skr[2] + 0.3, 0, 4, 1, ["vss", "in"] * 8 + ["vss"], "ib")
    mb_buses, mb_gate, mb = mos(b, sk2[2] + 0.3, 0, 4, 1, ["vss", "ib"], "ib")
    mbp_buses, mbp_gate, mbp = mos(b, mb[2] + 0.3, 0, 4, 1, ["vss", "pb", "vss"], "ib")
    msf_buses, msf_gate, msf = mos(b, mbp[2] + 0.3, 0, 4, 1, ["vss", "fb", "vss", "fb"], "ib")
    ib_bar = (sk1_gate[0], sk1_gate[1], msf_gate[2], sk1_gate[3])
    b.wire("m1", *ib_bar)
    ring_x1 = msf[2] + 0.6
    vss_bus = xm1_buses["vss"]
    b.wire("m2", ring_x0 - 0.41, vss_bus[1], vss_bus[2], vss_bus[3])
    b.via("m1", "m2", ring_x0 - 0.41, vss_bus[1], ring_x0, vss_bus[3])
    sink_vss = sk1_buses["vss"]
    b.wire("m2", sink_vss[0], sink_vss[1], ring_x1 + 0.41, sink_vss[3])
    b.via("m1", "m2", ring_x1, sink_vss[1], ring_x1 + 0.41, sink_vss[3])
    ring(b, ring_x0, -1.9, ring_x1, 11.3)
    input_ring = (ring_x0 - 0.41, 11.3, ring_x1 + 0.41, 11.71)
    add("vss", "m1", input_ring, ring_x0 + 20.0)

    add("in", "m2", (strap[0], strap[1], strap[0] + 2.0, strap[3]))
    add("in", "m2", sk1_buses["in"])
    add("in", "m2", sk2_buses["in"])
    add("sum", "m2", a1_buses["sum"])
    add("sum", "m2", a2_buses["sum"])
    add("ref", "m2", br_buses["ref"])
    add("inr", "m2", br_buses["inr"], br_buses["inr"][2] - 0.2)
    add("inr", "m2", skr_buses["inr"])
    add("g2", "m2", xm1_buses["g2"])
    add("g2", "m1", g2_bar, a2_gate[2] - 0.5)
    add("fb", "m2", m3_buses["fb"], m3_buses["fb"][2] - 0.2)
    add("fb", "m2", msf_buses["fb"])
    add("vdd", "m2", m3_buses["vdd"])
    add("ib", "m2", mb_buses["ib"])
    add("ib", "m1", ib_bar)
    add("pb", "m2", mbp_buses["pb"])

    # aux amplifier loads in their own well on vqa
    well_x0 = ring_x1 + 3.0
    x = well_x0 + 0.6
    p1_buses, p1_gate, p1 = mos(b, x, 0, 10, 0.35, ["vqa", "g2"] * 3 + ["vqa"], "pg", pmos=True)
    pd_buses, pd_gate, pd = mos(b, p1[2] + 0.3, 0, 10, 0.35, ["vqa", "pb", "vqa"], "pb", pmos=True)
    p2_buses, p2_gate, p2 = mos(b, pd[2] + 0.3, 0, 10, 0.35, ["vqa", "g2"] * 3 + ["vqa"], "pg", pmos=True)
    well_x1 = p2[2] + 0.6
    vqa_bus = p1_buses["vqa"]
    b.wire("m2", well_x0 - 0.41, vqa_bus[1], well_x1 + 0.41, vqa_bus[3])
    b.via("m1", "m2", well_x0 - 0.41, vqa_bus[1], well_x0, vqa_bus[3])
    ring(b, well_x0, -1.9, well_x1, 11.3, ntap=True)
    b.rect(NWELL, well_x0 - 0.41 - 0.18, -1.9 - 0.41 - 0.18, well_x1 + 0.41 + 0.18, 11.71 + 0.18)
    add("vqa", "m2", (well_x0 - 0.41, vqa_bus[1], well_x1 + 0.41, vqa_bus[3]))
    add("g2", "m2", p1_buses["g2"])
    add("g2", "m2", p2_buses["g2"])
    add("pg", "m1", p1_gate)
    add("pg", "m1", p2_gate)
    add("pb", "m1", pd_gate)
    add("pb", "m2", pd_buses["pb"])

    # coupling capacitor, top plate pg, bottom plate in
    xcc = well_x1 + 4.0
    bottom, landing = b.plate_mim(xcc, 20, "pg", "in")
    add("in", "m3", bottom, xcc + 1.0)
    add("pg", "m3", landing)

    # pg bias resistor and local feedback resistor
    x = xcc + 23.0
    rbias = res_high_po(b, x, 2.5, 0.69, 1.99)
    for net, head, grow in zip(("pb", "pg"), rbias, (-1.2, 1.2)):
        wide = (min(head[0], head[0] + grow), head[1], max(head[2], head[2] + grow), head[3])
        b.wire("m1", *wide)
        add(net, "m1", wide, wide[0] + 0.25 if grow < 0 else wide[2] - 0.25)
    x += 2.6
    rf = res_high_po(b, x, 2.5, 1.41, 4)
    fb_pad = (rf[0][0], rf[0][1], rf[0][2] + 1.2, rf[0][3])
    b.wire("m1", *fb_pad)
    add("fb", "m1", fb_pad, fb_pad[2] - 0.25)
    add("in", "m1", rf[1], rf[1][0] + 0.25)

    # summing-node load and reference string
    x += 4.0
    string = [res_high_po(b, x + RES_PITCH * i, 2.5, 5.73, 4.86) for i in range(9)]
    for i in (0, 2, 4, 6):
        left, right = string[i][0], string[i + 1][0]
        b.wire("m1", left[2], left[1], right[0], left[3])
    for i in (1, 3, 5, 7):
        left, right = string[i][1], string[i + 1][1]
        b.wire("m1", left[2], left[1], right[0], left[3])
    add("sum", "m1", string[0][1])
    add("vql", "m1", string[0][0])
    add("rr1", "m1", string[1][1])
    add("ref", "m1", string[8][0])

    # reference capacitor, top plate ref, bottom plate vdd
    xcref = string[8][0][2] + 3.5
    bottom, landing = b.plate_mim(xcref, 8, "ref", "vdd")
    add("vdd", "m3", bottom, xcref + 1.0)
    add("ref", "m3", landing)

    # quiet load rail resistors
    x = xcref + 12.0
    rail = [res_high_po(b, x + RES_PITCH * i, 2.5, 5.73, 1.9) for i in range(10)]
    vql_bar = (rail[0][0][0], rail[0][0][1], rail[-1][0][2], rail[0][0][3])
    vdd_bar = (rail[0][1][0], rail[0][1][1], rail[-1][1][2], rail[0][1][3])
    b.wire("m1", *vql_bar)
    b.wire("m1", *vdd_bar)
    add("vql", "m1", vql_bar)
    add("vdd", "m1", vdd_bar)
    upper_x1 = vdd_bar[2]

    # ==========================================================================
    # Lower row
    # ==========================================================================

    ring_top = channel_bottom - 1.0
    low_top = ring_top - 0.5

    # quiet amplifier rail resistors
    x = 2.0
    amp = [res_high_po(b, x + RES_PITCH * i, low_top - 2.08 - 1.9, 5.73, 1.9) for i in range(2)]
    vqa_bar = (amp[0][0][0], amp[0][0][1], amp[1][0][2], amp[0][0][3])
    vdd_low = (amp[0][1][0], amp[0][1][1], amp[1][1][2], amp[0][1][3])
    b.wire("m1", *vqa_bar)
    b.wire("m1", *vdd_low)
    add("vqa", "m1", vqa_bar)
    add("vdd", "m1", vdd_low)

    # DAC sinks
    y0 = low_top - 0.70 - 4.0
    x = 16.0
    sink_ring_x0 = x - 0.6
    islands = [
        ("dt0", ["dt0", "dk0", "vss"], ["vss", "dt0", "dk0"]),
        ("dt1", ["vss", "dt1"], None),
        ("dt2", ["vss", "dt2", "vss"], None),
        ("dt3", ["vss", "dt3"] * 2 + ["vss"], None),
        ("dt4", ["vss", "dt4"] * 4 + ["vss"], None),
        ("dt5", ["vss", "dt5"] * 8 + ["vss"], None),
        ("dt6", ["vss", "dt6"] * 16 + ["vss"], None),
        ("dta", ["dta", "dka", "vss"], ["vss", "dta", "dka"]),
    ]
    sink_gates = []
    sink_vss = []
    for net, regions, order in islands:
        buses, gate, box = mos(b, x, y0, 4, 1, regions, "ib", bus_nets=order)
        add(net, "m2", buses[net])
        sink_gates.append(gate)
        sink_vss.append(buses["vss"])
        x = box[2] + 0.3
    b.wire("m1", sink_gates[0][0], sink_gates[0][1], sink_gates[-1][2], sink_gates[0][3])
    add("ib", "m1", (sink_gates[0][0], sink_gates[0][1], sink_gates[-1][2], sink_gates[0][3]))
    vss_low = sink_vss[0]
    b.wire("m2", sink_ring_x0 - 0.41, vss_low[1], sink_vss[-1][2], vss_low[3])
    b.via("m1", "m2", sink_ring_x0 - 0.41, vss_low[1], sink_ring_x0, vss_low[3])

    # DAC switches, diffusions aligned so that the sum and rr1 buses join
    y0 = low_top - 0.70 - 2.24
    x += 0.7
    switches = {"sum": [], "rr1": []}
    for top_net, gate_prefix, bits in (("sum", "dsn", list(range(7)) + ["a"]), ("rr1", "dsp", range(7))):
        for bit in bits:
            width = {0: 0.42, 1: 0.42, 2: 0.56, 3: 1.12, "a": 0.42}.get(bit, 2.24)
            fingers = {5: 2, 6: 4}.get(bit, 1)
            low_net = "dta" if bit == "a" else f"dt{bit}"
            regions = [top_net if i % 2 == 0 else low_net for i in range(fingers + 1)]
            gate_net = "dc7" if bit == "a" else f"{gate_prefix}{bit}"
            buses, gate, box = mos(b, x, y0, width, 0.15, regions, gate_net, lvt=True,
                                   bus_nets=[top_net, low_net], extend={low_net: 0.6},
                                   bar_extend=0.6)
            switches[top_net].append(buses[top_net])
            add(low_net, "m2", buses[low_net], buses[low_net][2] - 0.2)
            add(gate_net, "m1", gate, gate[0] + 0.25)
            x = box[2] + 1.8
    for net, buses in switches.items():
        joined = (buses[0][0] - (1.4 if net == "sum" else 0.0), buses[0][1],
                  buses[-1][2] + (1.4 if net == "rr1" else 0.0), buses[0][3])
        b.wire("m2", *joined)
        add(net, "m2", joined, joined[0] + 0.2 if net == "sum" else joined[2] - 0.2)
    sink_ring_x1 = x + 1.0
    ring(b, sink_ring_x0, low_top - 7.0, sink_ring_x1, ring_top)
    add("vss", "m1", (sink_ring_x0 - 0.41, ring_top, sink_ring_x1 + 0.41, ring_top + 0.41), sink_ring_x0 + 10.0)

    # DAC gates, kit cells in one row with their pins brought out on met2 jogs
    kit = kit_cells(pdk_root, ["inv_1", "nor2_1", "tapvpwrvgnd_1"])
    row_y = low_top - 2.96
    gates = [("inv_1", {"A": "dc7", "Y": "dcb7"})]
    for bit in range(7):
        gates.append(("inv_1", {"A": f"dc{bit}", "Y": f"dcb{bit}"}))
        gates.append(("nor2_1", {"A": "dcb7", "B": f"dc{bit}", "Y": f"dsn{bit}"}))
        gates.append(("nor2_1", {"A": "dc7", "B": f"dcb{bit}", "Y": f"dsp{bit}"}))
    row_x0 = sink_ring_x1 + 3.0
    x = row_x0
    for index, (kind, nets) in enumerate(gates):
        if index % 4 == 0:
            b.cell.add(gdstk.Reference(kit["tapvpwrvgnd_1"], (x - 0.46, row_y)))
        b.cell.add(gdstk.Reference(kit[kind], (x, row_y)))
        slots = {"B": x - 0.6, "A": x + 1.9, "Y": x + 2.7}
        if kind == "inv_1":
            slots = {"A": x - 0.6, "Y": x + 1.9}
        for pin_name, net in nets.items():
            px, py = STD_PINS[kind][pin_name]
            px += x
            py += row_y
            b.rect(MCON, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
            b.via("m1", "m2", px - 0.16, py - 0.17, px + 0.16, py + 0.17)
            sx = slots[pin_name]
            b.wire("m2", min(px, sx) - 0.2, py - 0.17, max(px, sx) + 0.2, py + 0.17)
            landing = (sx - 0.2, py - 0.17, sx + 0.2, py + 0.17)
            b.via("m2", "m3", *landing)
            b.keep(net, landing)
            add(net, "m3", landing)
        x += 4.2
    b.cell.add(gdstk.Reference(kit["tapvpwrvgnd_1"], (x - 4.2 + 1.38, row_y)))
    row_x1 = x - 4.2 + 1.38 + 0.46
    vgnd = (row_x0 - 0.46, row_y - 0.24, row_x1, row_y + 0.24)
    vpwr = (row_x0 - 0.46, row_y + 2.48, row_x1, row_y + 2.96)
    b.wire("m1", *vgnd)
    b.wire("m1", *vpwr)
    b.rect(NWELL, row_x0 - 0.65, row_y + 1.305, row_x1 + 0.19, row_y + 2.91)
    add("vss", "m1", vgnd, row_x0 + 1.0)
    add("vdd", "m1", vpwr, row_x0 + 1.0)

    # ==========================================================================
    # Quiet rail capacitors
    # ==========================================================================

    # Rows of 25 um devices with a substrate tap between rows, since a
    # taller diffusion would sit more than 15 um from its nearest tap.
    cap_top = low_top - 9.0
    for net, x0, count in (("vqa", 2.0, 15), ("vql", 162.0, 20)):
        rows = []
        for row in range(CAP_ROWS):
            y0 = cap_top - 25.75 - row * CAP_PITCH
            buses, gate, box = mos(b, x0, y0, 25, 10, ["vss"] * (count + 1), net)
            rows.append((buses["vss"], gate, box))
        x1 = rows[0][2][2]
        for index, (bus, gate, box) in enumerate(rows):
            b.wire("m2", x0 - 1.01, bus[1], x1 + 1.01, bus[3])
            b.via("m1", "m2", x0 - 1.01, bus[1], x0 - 0.6, bus[3])
            b.via("m1", "m2", x1 + 0.6, bus[1], x1 + 1.01, bus[3])
            b.via("m1", "m3", gate[0], gate[1], gate[0] + 0.5, gate[3])
            if index < CAP_ROWS - 1:
                strip = (x0 - 0.3, bus[1] - 0.71, x1 + 0.3, bus[1] - 0.3)
                tap(b, *strip)
                b.rect(TAP, x0 - 0.6, strip[1], x1 + 0.6, strip[3])
                b.rect(PSDM, x0 - 0.6, strip[1] - 0.125, x1 + 0.6, strip[3] + 0.125)
                b.wire("m1", x0 - 0.6, strip[1], x1 + 0.6, strip[3])
        tie = (rows[-1][1][0], rows[-1][1][1], rows[-1][1][0] + 0.5, rows[0][1][3])
        b.rect(M3, *tie)
        b.keep(net, tie)

        # drops clear of the lower row: over the amplifier rail resistors, or
        # past the end of the gate row
        gate_x, ring_x = (5.0, x0 - 0.7) if net == "vqa" else (x1 - 8.0, x1 - 4.0)
        add(net, "m1", rows[0][1], gate_x)
        bottom_y = rows[-1][0][1] - 0.4
        ring(b, x0 - 0.6, bottom_y, x1 + 0.6, cap_top + 0.5)
        b.capacitor_area += (x1 - x0 + 2.02) * (cap_top + 0.91 - bottom_y + 0.41)
        add("vss", "m1", (x0 - 1.01, cap_top + 0.5, x1 + 1.01, cap_top + 0.91), ring_x)

    # ==========================================================================
    # Wiring and pins
    # ==========================================================================

    trunks = {}
    for net in TRACKS:
        if net in terminals:
            trunks[net] = b.route(net, terminals[net])
    for net in ["vdd", "vss", "ib", "sum", "ref"] + [f"dc{i}" for i in range(8)]:
        x0, y0, x1, y1 = trunks[net]
        pin(b, "m2", net, (x0, y0, x0 + 0.4, y1))
    x0, y0, x1, y1 = trunks["sum"]
    for fraction in (0.5, 1.0):
        px = x0 + (x1 - x0) * fraction
        pin(b, "m2", "sum", (px - 0.4, y0, px, y1))
    return b


def main():
    import os
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rx_frontend.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    block = draw(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(block.cell, *block.cell.dependencies(True))
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    area = (x1 - x0) * (y1 - y0)
    print(f"rx_frontend: {x1 - x0:.1f} x {y1 - y0:.1f} um, {area:.0f} um2, quiet rail capacitors "
          f"{block.capacitor_area:.0f} um2 ({100 * block.capacitor_area / area:.1f}%), {out}")


if __name__ == "__main__":
    main()
