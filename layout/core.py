#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py  Sahrix core layout, written with gdstk
# ------------------------------------------------------------------------------
import pathlib

import gdstk

OUT = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / "core.gds"

# ------------------------------------------------------------------------------
# Device sizes (cells/*.sp): W and L in um
# ------------------------------------------------------------------------------
SIZES = {
    # precharge.sp
    "XPBL":  (1.0, 0.13), "XPBLB": (1.0, 0.13), "XEQ":   (0.5, 0.13),
    # colmux.sp, address complements, select decode and transmission gates
    "XPA":   (0.6, 0.13), "XNA":   (0.4, 0.13),
    "XPS":   (0.6, 0.13), "XNS":   (0.8, 0.13),
    "XPI":   (0.8, 0.13), "XNI":   (0.4, 0.13),
    "XTP":   (1.0, 0.13), "XTN":   (0.6, 0.13),
    # sa.sp
    "XMPL":  (1.0, 0.2),  "XMCL":  (4.0, 0.13),
    "XMN1":  (2.4, 0.35), "XMP1":  (1.2, 0.3),
    "XMPRL": (0.5, 0.13), "XMNF":  (2.0, 0.13),
    "XMNBL": (1.2, 0.13), "XMPBL": (1.8, 0.13),
    "XMNS":  (3.2, 0.13), "XMNSM": (1.6, 0.13), "XMPS":  (0.6, 0.13), "XMPSX": (6.4, 0.13),
    "XMNSI": (0.6, 0.13), "XMPSI": (1.2, 0.13), "XMNRI": (1.2, 0.13), "XMPRI": (2.4, 0.13),
    "XMNQ":  (1.6, 0.13), "XMPQ1": (1.2, 0.13), "XMPQ2": (0.6, 0.13),
    "XMPOS": (2.0, 0.13), "XMNOR": (1.0, 0.13), "XMNO":  (0.3, 0.13), "XMPO":  (0.6, 0.13),
    # ladder.sp
    "XNL":   (0.15, 0.13), "XPL":  (0.3, 0.13), "XSL":   (0.3, 0.13),
}

# ------------------------------------------------------------------------------
# Devices: drain, gate, source, size key, PMOS
# ------------------------------------------------------------------------------
DEVICES = {}


def device(name, drain, gate, source, size, pmos):
    DEVICES[name] = (drain, gate, source, size, pmos)


# bitline and data-line precharge
for suffix in ["0", "1", "2", "3", "D"]:
    bl, blb = ("DL", "DLB") if suffix == "D" else ("BL" + suffix, "BLB" + suffix)
    device("XPBL" + suffix, bl, "PRE_N", "VDD", "XPBL", True)
    device("XPBLB" + suffix, blb, "PRE_N", "VDD", "XPBLB", True)
    device("XEQ" + suffix, bl, "PRE_N", blb, "XEQ", True)

# column mux
device("XPA0", "A0_N", "A0", "VDD", "XPA", True)
device("XNA0", "A0_N", "A0", "VSS", "XNA", False)
device("XPA1", "A1_N", "A1", "VDD", "XPA", True)
device("XNA1", "A1_N", "A1", "VSS", "XNA", False)
for column in range(4):
    n = str(column)
    a1 = "A1" if column & 2 else "A1_N"
    a0 = "A0" if column & 1 else "A0_N"
    device(f"XPS{n}A", "SEL_N" + n, "CSEL_EN", "VDD", "XPS", True)
    device(f"XPS{n}B", "SEL_N" + n, a1, "VDD", "XPS", True)
    device(f"XPS{n}C", "SEL_N" + n, a0, "VDD", "XPS", True)
    device(f"XNS{n}A", "SEL_N" + n, "CSEL_EN", f"S{n}M1", "XNS", False)
    device(f"XNS{n}B", f"S{n}M1", a1, f"S{n}M2", "XNS", False)
    device(f"XNS{n}C", f"S{n}M2", a0, "VSS", "XNS", False)
    device("XPI" + n, "SEL" + n, "SEL_N" + n, "VDD", "XPI", True)
    device("XNI" + n, "SEL" + n, "SEL_N" + n, "VSS", "XNI", False)
    device("XTP" + n, "BL" + n, "SEL_N" + n, "DL", "XTP", True)
    device("XTN" + n, "BL" + n, "SEL" + n, "DL", "XTN", False)
    device("XTPB" + n, "BLB" + n, "SEL_N" + n, "DLB", "XTP", True)
    device("XTNB" + n, "BLB" + n, "SEL" + n, "DLB", "XTN", False)

# sense amplifier
device("XMPL", "OUTL", "VGL", "PL", "XMPL", True)
device("XMPR", "OUTR", "VGR", "PR", "XMPL", True)
device("XMCL", "PL", "RST", "DL", "XMCL", True)
device("XMCR", "PR", "SET", "DLB", "XMCL", True)
device("XMN1", "OUTL", "OUTR", "TAIL", "XMN1", False)
device("XMN2", "OUTR", "OUTL", "TAIL", "XMN1", False)
device("XMP1", "OUTL", "OUTR", "VDD", "XMP1", True)
device("XMP2", "OUTR", "OUTL", "VDD", "XMP1", True)
device("XMPRL", "OUTL", "PRE_N", "VDD", "XMPRL", True)
device("XMPRR", "OUTR", "PRE_N", "VDD", "XMPRL", True)
device("XMNF", "TAIL", "SAE", "VSS", "XMNF", False)
device("XMNBL", "NL", "OUTL", "VSS", "XMNBL", False)
device("XMPBL", "NL", "OUTL", "VDD", "XMPBL", True)
device("XMNBR", "NR", "OUTR", "VSS", "XMNBL", False)
device("XMPBR", "NR", "OUTR", "VDD", "XMPBL", True)
device("XMNS1", "SETN", "NR", "SETM", "XMNS", False)
device("XMNS2", "SETM", "RSTN", "SETK", "XMNSM", False)
device("XMNS3", "SETK", "SAE", "VSS", "XMNS", False)
device("XMPS1", "SETN", "NR", "VDD", "XMPS", True)
device("XMPS2", "SETN", "SAE", "VDD", "XMPS", True)
device("XMPS3", "SETN", "RSTN", "VDD", "XMPSX", True)
device("XMNT1", "RSTN", "NL", "RSTM", "XMNS", False)
device("XMNT2", "RSTM", "SETN", "RSTK", "XMNSM", False)
device("XMNT3", "RSTK", "SAE", "VSS", "XMNS", False)
device("XMPT1", "RSTN", "NL", "VDD", "XMPS", True)
device("XMPT2", "RSTN", "SAE", "VDD", "XMPS", True)
device("XMPT3", "RSTN", "SETN", "VDD", "XMPSX", True)
device("XMNSI", "SET", "SETN", "VSS", "XMNSI", False)
device("XMPSI", "SET", "SETN", "VDD", "XMPSI", True)
device("XMNRI", "RST", "RSTN", "VSS", "XMNRI", False)
device("XMPRI", "RST", "RSTN", "VDD", "XMPRI", True)
device("XMNQ1", "Q", "SETN", "QM", "XMNQ", False)
device("XMNQ2", "QM", "QB", "VSS", "XMNQ", False)
device("XMPQ1", "Q", "SETN", "VDD", "XMPQ1", True)
device("XMPQ2", "Q", "QB", "VDD", "XMPQ2", True)
device("XMNB1", "QB", "RSTN", "QBM", "XMNQ", False)
device("XMNB2", "QBM", "Q", "VSS", "XMNQ", False)
device("XMPB1", "QB", "RSTN", "VDD", "XMPQ1", True)
device("XMPB2", "QB", "Q", "VDD", "XMPQ2", True)
device("XMPOS", "DOUT", "SETN", "VDD", "XMPOS", True)
device("XMNOR", "DOUT", "RST", "VSS", "XMNOR", False)
device("XMNO", "DOUT", "QB", "VSS", "XMNO", False)
device("XMPO", "DOUT", "QB", "VDD", "XMPO", True)

# ladder selectors
for side, sel in (("L", "SELL"), ("R", "SELR")):
    s, i, g = ("GLS", "GLI", "VGL") if side == "L" else ("GRS", "GRI", "VGR")
    device(f"XN{side}1", s, sel + "1", "VSS", "XNL", False)
    device(f"XN{side}0", s, sel + "0", "VSS", "XNL", False)
    device(f"XP{side}1", i, sel + "1", "VDD", "XPL", True)
    device(f"XP{side}0", s, sel + "0", i, "XPL", True)
    device(f"XS{side}S", g, s, "VSS", "XSL", False)
    device(f"XS{side}F", g, sel + "0", "VF", "XSL", False)
    device(f"XS{side}C", g, sel + "1", "VC", "XSL", False)

# DOUT drivers: the reset side pulls DOUT down from RST and the set side up from SETN while SAE
# is high; the small inverter from QB holds DOUT once SAE falls.
RESET_SIDE_DRIVERS = ["XMNOR"]
SET_SIDE_DRIVERS = ["XMPOS"]
HOLD_DRIVERS = ["XMNO", "XMPO"]

# Nets drawn as mirror images about the axis of the sense amplifier
PAIRS = [("OUTL", "OUTR"), ("DL", "DLB"), ("VGL", "VGR"), ("PL", "PR"), ("NL", "NR"), ("RSTN", "SETN"),
         ("RSTM", "SETM"), ("RSTK", "SETK"), ("RST", "SET"), ("QB", "Q"), ("QBM", "QM"), ("GLS", "GRS"),
         ("GLI", "GRI"), ("SELL0", "SELR0"), ("SELL1", "SELR1")]
MIRROR = {left: right for left, right in PAIRS}
MIRROR.update({right: left for left, right in PAIRS})
RAILS = ("VDD", "VSS")

# ------------------------------------------------------------------------------
# SG13G2 layers (sg13g2.lyp)
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
SALBLOCK  = (28, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
MIM       = (36, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
EXTBLOCK  = (111, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES   = (128, 0)
VMIM      = (129, 0)
PIN       = {METAL1: 2, METAL2: 2, METAL3: 2, METAL4: 2}
TEXT      = 25

# ------------------------------------------------------------------------------
# Pitches (um)
# ------------------------------------------------------------------------------
TERMINAL = 0.48   # source or drain to gate
GAP      = 0.54   # between two diffusions of a row
TRACK    = 0.52   # Metal3 tracks of a channel
SPINE    = 0.48   # Metal4 spines
COLUMN   = 2.60   # bitcell column
AXIS     = 2 * COLUMN   # axis of the column block and the sense amplifier
STRIP    = 0.80   # ladder resistor strips

cell = gdstk.Cell("core")


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, x, y, name):
    square((layer[0], PIN[layer]), x, y, 0.2)
    cell.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=TEXT))


# ------------------------------------------------------------------------------
# Vias, one cut each
# ------------------------------------------------------------------------------
def via12(x, y):
    square(VIA1, x, y, 0.19)
    box(METAL2, x - 0.1, y - 0.15, x + 0.1, y + 0.15)


def via23(x, y):
    square(VIA2, x, y, 0.19)
    box(METAL2, x - 0.1, y - 0.15, x + 0.1, y + 0.15)
    box(METAL3, x - 0.15, y - 0.1, x + 0.15, y + 0.1)


def via34(x, y):
    square(VIA3, x, y, 0.19)
    box(METAL3, x - 0.15, y - 0.1, x + 0.15, y + 0.1)
    box(METAL4, x - 0.1, y - 0.15, x + 0.1, y + 0.15)


def via45(x, y):
    square(VIA4, x, y, 0.19)
    box(METAL4, x - 0.1, y - 0.15, x + 0.1, y + 0.15)
    box(METAL5, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via35(x, y):
    """Metal3 to Metal5, its Metal4 pad long enough for the minimum area."""
    via34(x, y)
    via45(x, y)
    box(METAL4, x - 0.1, y - 0.37, x + 0.1, y + 0.37)


# ------------------------------------------------------------------------------
# Placements: one diffusion, its gates side by side
# ------------------------------------------------------------------------------
class Placement:
    """Terminals at x, x + 2 pitch, ...; gates between; every gate of one W and L."""

    def __init__(self, terminals, gates, w, l, pmos, pitch=TERMINAL):
        self.terminals, self.gates, self.w, self.l, self.pmos, self.pitch = terminals, gates, w, l, pmos, pitch
        self.x = None
        self.far = False      # gate heads beyond the diffusions, away from the channel
        self.bridge = False   # terminals both joined beyond the row and stubbed to a track
        self.joins = False    # gate poly across the channel to the facing row's gate heads
        self.joined = None    # y at which that poly meets them

    @property
    def width(self):
        return 2 * self.pitch * len(self.gates)


def finger(name, fingers=1, flip=False):
    drain, gate, source, size, pmos = DEVICES[name]
    w, l = SIZES[size]
    terminals = [drain, source] if flip else [source, drain]
    return Placement(terminals, [gate], w / fingers, l, pmos)


def dummy(name, fingers, rail):
    _, _, _, size, pmos = DEVICES[name]
    w, l = SIZES[size]
    return Placement([rail, rail], [rail], w / fingers, l, pmos)


def outward(placement):
    placement.far = True
    return placement


def wide_dummy(name, fingers, rail):
    """A dummy with two gates, as wide as a two-finger device, that joins its row's sources below."""
    _, _, _, size, pmos = DEVICES[name]
    w, l = SIZES[size]
    placement = Placement([rail] * 3, [rail] * 2, w / fingers, l, pmos)
    placement.bridge = True
    return placement


def stack(names, terminals, fingers=1):
    """Devices of one size in series or in parallel on one diffusion, checked against their nets."""
    gates = []
    for index, name in enumerate(names):
        drain, gate, source, size, pmos = DEVICES[name]
        if {drain, source} != {terminals[index], terminals[index + 1]}:
            raise SystemExit(f"{name} does not sit between {terminals[index]} and {terminals[index + 1]}")
        gates.append(gate)
    w, l = SIZES[DEVICES[names[0]][3]]
    return Placement(terminals, gates, w / fingers, l, DEVICES[names[0]][4])


class Row:
    """Devices along one line, heads towards the channel that the row shares with its partner."""

    def __init__(self, pmos, placements, up, below=(), far=()):
        self.pmos, self.placements, self.up = pmos, placements, up
        self.terminals = []   # (net, x, y)
        self.y = None         # edge of the diffusions away from the channel
        self.right_tap = True
        self.below_nets = set(below)   # joined on Metal1 beyond the diffusions, with no track
        self.below = []                # x of those terminals
        self.far_nets = set(far)       # on Metal2 beyond the diffusions, to a line of their own
        self.far_heads = []            # (net, x, y) of gate heads beyond the diffusions
        self.far_terms = []            # (net, x, y) of terminals joined beyond the diffusions

    def v(self, offset):
        return self.y + offset if self.up else self.y - offset

    @property
    def reach(self):
        return max(p.w if p.w >= 0.3 else 0.3 for p in self.placements) + 0.39

    @property
    def left(self):
        return min(p.x for p in self.placements) - 0.15

    @property
    def right(self):
        return max(p.x + p.width for p in self.placements) + 0.15


def centred(placements, centre=AXIS):
    total = sum(p.width for p in placements) + GAP * (len(placements) - 1) + 0.3
    x = centre - total / 2 + 0.15
    for p in placements:
        p.x = round(x, 3)
        x += p.width + GAP
    return placements


def at(x, placement):
    placement.x = round(x, 3)
    return placement


def draw_placement(row, p):
    tall = max(p.w, 0.3)
    rect = lambda layer, x0, v0, x1, v1: box(layer, x0, row.v(v0), x1, row.v(v1))
    ends = [p.x + 2 * k * p.pitch for k in range(len(p.terminals))]
    gates = [p.x + (2 * k + 1) * p.pitch for k in range(len(p.gates))]

    # diffusion, dog-bone under the contacts of narrow devices
    if p.w < 0.3:
        for x in ends:
            rect(ACTIV, x - 0.15, 0, x + 0.15, 0.3)
        rect(ACTIV, ends[0] - 0.15, 0.15 - p.w / 2, ends[-1] + 0.15, 0.15 + p.w / 2)
        channel = (0.15 - p.w / 2, 0.15 + p.w / 2)
    else:
        rect(ACTIV, ends[0] - 0.15, 0, ends[-1] + 0.15, p.w)
        channel = (0, p.w)

    # source and drain contacts
    count = max(1, int((tall - 0.14 + 0.18) // 0.34))
    span = count * 0.34 - 0.18
    for x, net in zip(ends, p.terminals):
        for index in range(count):
            bottom = (tall - span) / 2 + index * 0.34
            rect(CONT, x - 0.08, bottom, x + 0.08, bottom + 0.16)
        if net in row.below_nets:
            rect(METAL1, x - 0.13, -BELOW, x + 0.13, max(tall, 0.36))
            row.below.append(x)
            if not p.bridge:
                continue
        rect(METAL1, x - 0.13, 0, x + 0.13, max(tall, 0.36))
        if net in row.far_nets:
            via12(x, row.v(tall / 2))
            row.far_terms.append((net, x, row.v(tall / 2)))
            continue
        if net not in INTERNAL:
            via12(x, row.v(tall / 2))
            row.terminals.append((net, x, row.v(tall / 2)))

    # gates and their contact heads
    head = tall + 0.16
    half = max(p.l, 0.3) / 2
    for x, net in zip(gates, p.gates):
        if p.joined is not None:
            box(GATPOLY, x - p.l / 2, row.v(channel[0] - 0.18), x + p.l / 2, p.joined)
            continue
        if p.far or net in row.far_nets:
            rect(GATPOLY, x - p.l / 2, -0.39, x + p.l / 2, channel[1] + 0.18)
            rect(GATPOLY, x - half, -0.39, x + half, -0.09)
            rect(CONT, x - 0.08, -0.32, x + 0.08, -0.16)
            rect(METAL1, x - 0.15, -0.39, x + 0.15, -0.09)
            via12(x, row.v(-0.24))
            row.far_heads.append((net, x, row.v(-0.24)))
            continue
        rect(GATPOLY, x - p.l / 2, channel[0] - 0.18, x + p.l / 2, head)
        rect(GATPOLY, x - half, head - 0.07, x + half, head + 0.23)
        rect(CONT, x - 0.08, head, x + 0.08, head + 0.16)
        rect(METAL1, x - 0.15, head - 0.07, x + 0.15, head + 0.23)
        via12(x, row.v(head + 0.08))
        row.terminals.append((net, x, row.v(head + 0.08)))



def draw_tap(row, x):
    """ptap in the substrate or ntap in the row's well, on the row's rail."""
    rail = "VDD" if row.pmos else "VSS"
    rect = lambda layer, x0, v0, x1, v1: box(layer, x0, row.v(v0), x1, row.v(v1))
    rect(ACTIV, x - 0.2, 0, x + 0.2, 0.4)
    rect(CONT, x - 0.08, 0.12, x + 0.08, 0.28)
    rect(METAL1, x - 0.15, 0.02, x + 0.15, 0.38)
    if not row.pmos:
        rect(PSD, x - 0.26, -0.06, x + 0.26, 0.46)
    via12(x, row.v(0.2))
    row.terminals.append((rail, x, row.v(0.2)))


# ------------------------------------------------------------------------------
# Column block: precharge, equaliser and mux on the bitcell pitch
# ------------------------------------------------------------------------------
# Within a column, BL at 0.34, the A-row gate at 0.82, DL or DLB at 1.30, the B-row gate at 1.78
# and BLB at 2.26, every Metal2 line on one pitch.
BL_X = 0.34
BLB_X = 2.26


def column_row(build):
    return [at(c * COLUMN + BL_X, build(c)) for c in range(4)]


def gate_a(prefix):
    return lambda c: finger(prefix + str(c), flip=True)


def precharge_strip(c):
    n = str(c)
    return stack(["XPBL" + n, "XPBLB" + n], ["BL" + n, "VDD", "BLB" + n])


def equaliser(c):
    p = finger("XEQ" + str(c), flip=True)
    p.pitch = (BLB_X - BL_X) / 2
    return p


# decode beside the columns, NMOS and PMOS rows facing each other with their gates aligned
def nand_n(c):
    n = str(c)
    return stack([f"XNS{n}C", f"XNS{n}B", f"XNS{n}A"], ["VSS", f"S{n}M2", f"S{n}M1", "SEL_N" + n])


def nand_p(c):
    n = str(c)
    return stack([f"XPS{n}C", f"XPS{n}B", f"XPS{n}A"], ["VDD", "SEL_N" + n, "VDD", "SEL_N" + n])


# select spines between the decode and the columns, outside the reach of any bitline, listed
# from the columns outward
# The SEL_N spines of the lower decode pair run up past the upper pair, so SEL0 and SEL1 stand
# between them rather than beside SEL_N0 and SEL_N1 over their whole length.
ZONE_NETS = ["SEL_N0", "SEL0", "SEL1", "SEL_N1", "SEL_N2", "SEL2", "SEL_N3", "SEL3"]
ZONE = [round(-3.7 - SPINE * k, 3) for k in range(len(ZONE_NETS))]
DECODE_RIGHT = ZONE[-1] - 0.9


def decode(items):
    """Placements right to left from the edge of the select spines."""
    x = DECODE_RIGHT
    out = []
    for p in items:
        x -= p.width
        out.append(at(x, p))
        x -= GAP
    return out


def crossing(placement):
    """NMOS gates whose poly runs across the channel to the heads of the PMOS gates facing them."""
    placement.joins = True
    return placement


def decode_pair(first, second, address):
    # Each inverter's source faces the NAND on its right, so that SEL never stands beside the
    # NAND's SEL_N output.
    nmos = [crossing(finger("XNI" + first)), crossing(nand_n(int(first))), crossing(finger("XNI" + second)),
            crossing(nand_n(int(second))), crossing(finger("XNA" + address, flip=True))]
    pmos = [finger("XPI" + first), nand_p(int(first)), finger("XPI" + second),
            nand_p(int(second)), finger("XPA" + address, flip=True)]
    # taps at the left end only, clear of the select spines
    rows = Row(False, decode(nmos), True), Row(True, decode(pmos), False)
    for row in rows:
        row.right_tap = False
    return rows


# The second column of a pair has its NAND and inverter farther from the spines. The lower pair,
# whose SEL_N spines climb past the upper one, gives that place to column 0, whose tracks across
# the column block are the shortest, and the upper pair to column 3, whose SEL_N spine is short.
DECODE = [decode_pair("1", "0", "1"), decode_pair("2", "3", "0")]


# ------------------------------------------------------------------------------
# Sense amplifier rows, bottom to top
# ------------------------------------------------------------------------------
def common_centroid(a, b, fingers, rail, centre=None):
    """Dummy, A, B, centre, B, A, dummy: each device's fingers mirrored about the axis.

    The drains face the dummies and the sources face each other, so that no drain of A stands
    beside a drain of B.
    """
    centre = [dummy(a, fingers, rail)] if centre is None else centre
    return ([dummy(a, fingers, rail), finger(a, fingers, True), finger(b, fingers)] + centre
            + [finger(b, fingers, True), finger(a, fingers), dummy(a, fingers, rail)])


SA = [
    # ladder tap selectors, with the PMOS of the reset and set inverters between the PMOS selectors
    # The selector outputs run down to the tap lines under the block rather than into the channel.
    # Three fingers each put VDD at the inner ends, so that RST and SET, and RSTN and SETN, keep
    # one track each.
    (Row(False, centred([stack(["XNL1", "XNL0"], ["VSS", "GLS", "VSS"]), finger("XSLS"),
                         stack(["XSLF", "XSLC"], ["VF", "VGL", "VC"]), stack(["XSRC", "XSRF"], ["VC", "VGR", "VF"]),
                         finger("XSRS", flip=True), stack(["XNR0", "XNR1"], ["VSS", "GRS", "VSS"])]), True,
         far=["VGL", "VGR"]),
     Row(True, centred([stack(["XPL1", "XPL0"], ["VDD", "GLI", "GLS"]),
                        stack(["XMPRI"] * 3, ["RST", "VDD", "RST", "VDD"], 3),
                        stack(["XMPSI"] * 3, ["VDD", "SET", "VDD", "SET"], 3),
                        stack(["XPR0", "XPR1"], ["GRS", "GRI", "VDD"])]), False)),
    # output latch and DOUT drivers, the reset side left and the set side right
    # The NMOS of the reset and set inverters are placed by hand at the ends, their gates below
    # VDD stubs of the spread PMOS row.
    (Row(False, centred([finger(name) for name in RESET_SIDE_DRIVERS]
                        + [stack(["XMNB2", "XMNB1"], ["VSS", "QBM", "QB"]), stack(["XMNQ1", "XMNQ2"], ["Q", "QM", "VSS"])]
                        + [finger(name, flip=True) for name in HOLD_DRIVERS if not DEVICES[name][4]])
         + [at(AXIS - 5.19, finger("XMNRI", flip=True)), at(AXIS + 4.65, finger("XMNSI"))], True),
     Row(True, centred([finger(name) for name in HOLD_DRIVERS if DEVICES[name][4]]
                       + [finger("XMPB2"), finger("XMPB1", flip=True), finger("XMPQ1"), finger("XMPQ2", flip=True)]
                       + [stack([name, name], ["DOUT", "VDD", "DOUT"], 2) for name in SET_SIDE_DRIVERS]), False)),
    # set and reset gates, the PMOS row on the output latch's well and the NMOS row facing down
    # Each NAND3 stack is one diffusion of 1.6 um fingers, so the outer devices take two. The
    # halves stand 0.72 um apart at the axis, which keeps RSTM and SETM on one track. RSTN and
    # SETN take the lowest signal tracks, so an NMOS stub of either may meet only a PMOS stub of
    # its own net or VDD, and the packer spreads the NMOS halves until that holds.
    (Row(True, centred([stack(["XMPT2", "XMPT1"], ["VDD", "RSTN", "VDD"]),
                        stack(["XMPT3"] * 4 + ["XMPS3"] * 4,
                              ["VDD", "RSTN", "VDD", "RSTN", "VDD", "SETN", "VDD", "SETN", "VDD"], 4),
                        stack(["XMPS1", "XMPS2"], ["VDD", "SETN", "VDD"])]), True),
     Row(False, [at(AXIS - 0.36 - 10 * TERMINAL,
                    stack(["XMNT3", "XMNT3", "XMNT2", "XMNT1", "XMNT1"],
                          ["RSTK", "VSS", "RSTK", "RSTM", "RSTN", "RSTM"], 2)),
                 at(AXIS + 0.36,
                    stack(["XMNS1", "XMNS1", "XMNS2", "XMNS3", "XMNS3"],
                          ["SETM", "SETN", "SETM", "SETK", "VSS", "SETK"], 2))], False)),
    # latch node buffers
    (Row(False, centred(common_centroid("XMNBL", "XMNBR", 2, "VSS")), True),
     Row(True, centred(common_centroid("XMPBL", "XMPBR", 2, "VDD")), False)),
    # latch and footer
    # The common source is joined below the NMOS row, and SAE reaches the footer's gates there too.
    # The PMOS sources are joined above their row in the same way, and reach VDD through the
    # centre dummy. Each row then has stubs in the channel only of the node whose track is nearer
    # to it, and those of the other node run outward to a line beyond the row.
    (Row(False, centred(common_centroid("XMN1", "XMN2", 2, "VSS", [outward(stack(["XMNF"] * 2, ["VSS", "TAIL", "VSS"], 2))])),
         True, below=["TAIL"], far=["OUTL"]),
     Row(True, centred(common_centroid("XMP1", "XMP2", 2, "VDD", [wide_dummy("XMP1", 2, "VDD")])), False, below=["VDD"], far=["OUTR"])),
    # losing side cut, latch node and data-line precharge, then the pass devices
    # The latch-node precharge stands beside the equaliser, across the channel from the centre
    # dummies of the pass row, so that both nodes' stubs face rail stubs.
    (Row(True, centred([finger("XPBLD", flip=True), finger("XMCL", 2, True), finger("XMCL", 2), finger("XMPRL"),
                        finger("XEQD", flip=True), finger("XMPRR", flip=True), finger("XMCR", 2, True),
                        finger("XMCR", 2), finger("XPBLBD")]), True),
     # The centre dummy is split, one for each half, so that the inner fingers keep a dummy beside
     # them when the halves are spread apart. The gates take the ladder taps above the row, clear of
     # every stub in the channel.
     Row(True, centred(common_centroid("XMPL", "XMPR", 2, "VDD", [dummy("XMPL", 2, "VDD"), dummy("XMPL", 2, "VDD")])),
         False, far=["VGL", "VGR"])),
]

# Latch channel: OUTR's track nearest the NMOS row and OUTL's nearest the PMOS row, both rails
# between them. Each row takes its other node out beyond the row, to a line on that node's
# riser, so that no stub of one node runs across the channel beside the other's. The nodes are
# this way round because they match so in the extraction, and did not with the two exchanged.
LATCH = 4

# Metal3 lines beyond the rows, from the edge of the diffusions (um). They may run over the
# Metal1 lines below a row, which stop 0.18 um short of the gate heads beyond it.
FAR_LINES = {"OUTL": 0.73, "OUTR": 0.73, "VGL": 0.75, "VGR": 1.59}
BELOW = 0.83
SA_LEVELS = {LATCH: [["OUTR"], ["VSS"], ["VDD"], ["OUTL"]]}

COLUMNS = [
    (Row(False, column_row(gate_a("XTN")), True),
     Row(False, [at(c * COLUMN + 1.30, finger("XTNB" + str(c))) for c in range(4)], False)),
    (Row(True, column_row(gate_a("XTP")), True),
     Row(True, [at(c * COLUMN + 1.30, finger("XTPB" + str(c))) for c in range(4)], False)),
    (Row(True, column_row(precharge_strip), True),
     Row(True, column_row(equaliser), False)),
]

# Column channels, bottom to top. DL and DLB sit at the same distance from their rows, each
# between two rail tracks, and the selects cross between them. The SEL_N tracks keep an empty
# track between each other.
COLUMN_LEVELS = [
    [["VSS"], ["DL"], ["VSS"], ["SEL0"], ["SEL1"], ["SEL2"], ["SEL3"], ["VSS"], ["DLB"], ["VSS"]],
    [["VDD"], ["DL"], ["VDD"], ["SEL_N2"], [], ["SEL_N0"], [], ["SEL_N3"], [], ["SEL_N1"], ["VDD"], ["DLB"], ["VDD"]],
    [["VDD"], ["PRE_N"]],   # PRE_N beside the equaliser row, which needs no VDD track
]

# ------------------------------------------------------------------------------
# Terminals and channel tracks
# ------------------------------------------------------------------------------
def on_bitline(net):
    return net.startswith("BL")


def count_terminals():
    counts = {}
    for a, b in SA + COLUMNS + DECODE:
        for row in (a, b):
            for p in row.placements:
                for net in p.terminals + p.gates:
                    counts[net] = counts.get(net, 0) + 1
    return counts


# nodes inside one diffusion, as the series nodes of a stack, need no track
INTERNAL = {net for net, count in count_terminals().items() if count == 1}


def collect(row):
    """Nets with the x of each terminal, before the row is drawn; taps at both ends."""
    found = []
    for p in row.placements:
        found += [(net, p.x + 2 * k * p.pitch) for k, net in enumerate(p.terminals)
                  if net not in row.below_nets or p.bridge]
        if not p.far and not p.joins:
            found += [(net, p.x + (2 * k + 1) * p.pitch) for k, net in enumerate(p.gates) if net not in row.far_nets]
    rail = "VDD" if row.pmos else "VSS"
    left, right = row.left - 0.7, row.right + 0.7
    if any(on_bitline(net) for net, _ in found):
        # clear of the outer bitlines and their shields
        left, right = min(left, -1.0), max(right, 4 * COLUMN + 1.0)
    row.taps = [round(left, 3)] + ([round(right, 3)] if row.right_tap else [])
    found = [(net, x) for net, x in found if net not in row.far_nets] + [(rail, x) for x in row.taps]
    return [(net, x) for net, x in found if not on_bitline(net) and net not in INTERNAL]


# Sandwiched pairs from the A row up. The cut devices' PL and PR sit below DL and DLB, so that no
# PL stub from the cut row runs up beside a DLB stub from the pass row, which the common centroid
# puts nearer the axis than DL.
# pairs with a rail between their tracks
SHIELDED = {"OUTL", "RSTN"}
shielded = SHIELDED | {MIRROR[net] for net in SHIELDED}
SANDWICH_ORDER = ["QB", "RSTN", "NL", "OUTL", "PL", "DL", "VGL"]


def select_rank(net):
    return 2 if net.startswith("SEL_N") else 0 if net.startswith("SEL") else 1


def decode_levels(channel):
    """SEL tracks lowest and SEL_N highest, towards their column channels, the address lines between."""
    levels = []
    for rank in range(3):
        mine = []
        nets = [net for net in channel.nets if net not in RAILS and select_rank(net) == rank]
        for net in sorted(nets, key=lambda n: (-(channel.extent(n)[1] - channel.extent(n)[0]), n)):
            for level in mine:
                if all(not overlaps(channel.extent(net), channel.extent(other)) for other in level):
                    level.append(net)
                    break
            else:
                mine.append([net])
        levels.append(mine)
    selects, address, inverted = levels
    # one address line between the two SEL_N tracks
    inverted = inverted[:1] + address[-1:] + inverted[1:]
    return [["VSS"]] + selects + address[:-1] + inverted + [["VDD"]]


class Clash(Exception):
    pass


def overlaps(a, b, space=0.4):
    return a[0] < b[1] + space and b[0] < a[1] + space


class Channel:
    def __init__(self, index, a, b, levels=None):
        self.index, self.a, self.b, self.fixed = index, a, b, levels
        self.nets_a = collect(a)
        self.nets_b = collect(b)
        self.nets = sorted({n for n, _ in self.nets_a + self.nets_b})
        self.extra = {}   # net: [x] that its track must reach

    def extent(self, net):
        xs = [x for n, x in self.nets_a + self.nets_b if n == net] + self.extra.get(net, [])
        left, right = min(xs) - 0.15, max(xs) + 0.15
        if self.fixed and self.index >= len(SA) and net not in RAILS:
            # a track that reaches into a column crosses both of its bitlines
            for column in range(4):
                start, end = column * COLUMN + BL_X - 0.3, column * COLUMN + BLB_X + 0.3
                if left < end and right > start:
                    left, right = min(left, start), max(right, end)
        return left, right

    def pack(self):
        if self.index >= FIRST_DECODE:
            self.levels = decode_levels(self)
            self.sandwiched = set()
            self.lift()
            return
        if self.fixed:
            listed = {net for level in self.fixed for net in level}
            if listed != set(self.nets):
                raise SystemExit(f"channel {self.index}: levels list {sorted(listed)}, rows need {self.nets}")
            self.levels = [list(level) for level in self.fixed]
            self.sandwiched = set()
            self.lift()
            return
        rail_a = "VDD" if self.a.pmos else "VSS"
        rail_b = "VDD" if self.b.pmos else "VSS"
        in_a = {n for n, _ in self.nets_a}
        in_b = {n for n, _ in self.nets_b}
        groups = {"A": [], "M": [], "B": []}
        sandwiches = {"A": [], "M": [], "B": []}
        done = set(RAILS)
        for net in self.nets:
            if net in done:
                continue
            partner = MIRROR.get(net)
            side = "M" if (net in in_a and net in in_b) else "A" if net in in_a else "B"
            if partner in self.nets:
                done |= {net, partner}
                left, right = (net, partner) if net in [l for l, _ in PAIRS] else (partner, net)
                el, er = self.extent(left), self.extent(right)
                side_of = lambda n: "M" if (n in in_a and n in in_b) else "A" if n in in_a else "B"
                if {side_of(left), side_of(right)} == {"A", "B"}:
                    # a pair split between the rows, as DL in the A row and DLB in the B row
                    groups[side_of(left)].append([(left, el)])
                    groups[side_of(right)].append([(right, er)])
                    continue
                if side_of(left) != side_of(right):
                    side = "M"
                if overlaps(el, er):
                    if left in SHIELDED and side == "M":
                        # a shielded pair goes to the side of the row that holds most of its stubs
                        count_a = sum(n == left for n, _ in self.nets_a)
                        count_b = sum(n == left for n, _ in self.nets_b)
                        side = "A" if count_a > count_b else "B" if count_b > count_a else "M"
                    sandwiches[side].append((left, right))
                else:
                    groups[side].append([(left, el), (right, er)])
            else:
                done.add(net)
                groups[side].append([(net, self.extent(net))])

        def fit(levels, group):
            for level in levels:
                if all(not overlaps(e, other) for _, e in group for _, other in level):
                    level.extend(group)
                    return
            levels.append(list(group))

        order = lambda g: (-(max(e[1] for _, e in g) - min(e[0] for _, e in g)), g[0][0])
        plan = [[(rail_a, None)]]
        for side, rail in (("A", rail_a), ("M", rail_a), ("B", rail_b)):
            for left, right in sorted(sandwiches[side], key=lambda pair: (SANDWICH_ORDER + [pair[0]]).index(pair[0])):
                # a rail on both sides of the pair, and one between the nets of a shielded pair
                if plan[-1] != [(rail, None)]:
                    plan.append([(rail, None)])
                if left in SHIELDED:
                    plan += [[(left, self.extent(left))], [(rail, None)], [(right, self.extent(right))], [(rail, None)]]
                else:
                    plan += [[(left, self.extent(left))], [(right, self.extent(right))], [(rail, None)]]
            levels = []
            for group in sorted(groups[side], key=order):
                fit(levels, group)
            plan += levels[::-1] if side == "B" else levels
        if plan[-1] != [(rail_b, None)]:
            if plan[-1][0][1] is None:
                plan.pop()   # the last pair's closing rail, where the row's own rail will do
            plan.append([(rail_b, None)])
        self.levels = [[net for net, _ in level] for level in plan]
        self.sandwiched = {net for pair in sum(sandwiches.values(), []) for net in pair}
        self.lift()

    def lift(self):
        """Moves a net up past every A-row stub that its B-row stubs would meet at the same x."""
        for _ in range(200):
            # a net with two tracks is met by each row at the track nearer to it
            level = {net: i for i, nets in enumerate(self.levels) for net in nets}
            first = {net: i for i, nets in reversed(list(enumerate(self.levels))) for net in nets}
            top = {n: max(level[n], level[MIRROR[n]]) if n in self.sandwiched else first[n] for n in level}
            bottom = {n: min(level[n], level[MIRROR[n]]) if n in self.sandwiched else level[n] for n in level}
            clash = None
            for a, xa in self.nets_a:
                for b, xb in self.nets_b:
                    if a != b and abs(xa - xb) < 0.41 and a not in RAILS and b not in RAILS:
                        if bottom[b] <= top[a]:
                            clash = (a, b)
                            where = (xa, xb)
                            break
                if clash:
                    break
            if clash is None:
                return
            a, b = clash
            if b in self.sandwiched or self.fixed:
                raise Clash(f"channel {self.index}: stubs of {a} and {b} meet at {where}")
            moved = [b] + ([MIRROR[b]] if MIRROR.get(b) in self.levels[level[b]] else [])
            for net in moved:
                self.levels[level[b]].remove(net)
            self.levels.insert(len(self.levels) - 1, moved)
            self.levels = [nets for nets in self.levels if nets]
        raise Clash(f"channel {self.index}: stubs cannot be ordered")


# ------------------------------------------------------------------------------
# Floorplan: pairs of rows, each pair facing one channel
# ------------------------------------------------------------------------------
channels = [Channel(index, a, b, SA_LEVELS.get(index)) for index, (a, b) in enumerate(SA)]
channels += [Channel(len(SA) + index, a, b, levels)
             for index, ((a, b), levels) in enumerate(zip(COLUMNS, COLUMN_LEVELS))]
FIRST_DECODE = len(channels)
channels += [Channel(FIRST_DECODE + index, a, b) for index, (a, b) in enumerate(DECODE)]
MAIN = channels[:FIRST_DECODE]

# spines: net -> [x], fixed where the floorplan asks for it
# PRE_N runs up beside the column block, outside the bitlines and away from the select spines.
FIXED = {"DL": [AXIS - 1.3], "DLB": [AXIS + 1.3], "PRE_N": [AXIS + 6.3],
         "OUTL": [AXIS - 4 * SPINE], "OUTR": [AXIS + 4 * SPINE], "VGL": [AXIS - 11 * SPINE], "VGR": [AXIS + 11 * SPINE]}

# The latch nodes and the taps rise on Metal5, above their own Metal4 column, and VDD on Metal4
# and Metal5 runs between the latch nodes.
RAISED = {"OUTL", "OUTR", "VGL", "VGR"}
for net, x in zip(ZONE_NETS, ZONE):
    FIXED[net] = [x]

block_right = max(row.right for c in MAIN for row in (c.a, c.b)) + 0.7
sa_left = min(row.left for c in channels[:len(SA)] for row in (c.a, c.b)) - 0.7
decode_left = min(row.left for c in channels[FIRST_DECODE:] for row in (c.a, c.b)) - 0.7

# Rails: spines at both sides of the main block and at the left of the decode, which joins the
# left spines of the sense amplifier on Metal3 lines over the ladder. Each VDD spine stands 0.86
# to 0.96 um off its VSS spine, to cut rail-to-rail coupling. At the right and at the decode
# that took 8.1 fF off the wiring in all (make pairs, extracted, commit 967f129 against d03089f).
DECODE_CHANNELS = list(range(FIRST_DECODE, len(channels)))
RAIL_SPINES = [("VSS", round(block_right + 0.6, 3), list(range(FIRST_DECODE))),
               ("VDD", round(block_right + 1.46, 3), list(range(FIRST_DECODE))),
               ("VSS", round(sa_left - 0.6, 3), list(range(len(SA)))),
               ("VDD", round(sa_left - 1.56, 3), list(range(len(SA)))),
               ("VSS", round(decode_left - 0.6, 3), DECODE_CHANNELS),
               ("VDD", round(decode_left - 1.56, 3), DECODE_CHANNELS)]

# VDD at the axis over the pass channel, under the Metal5 VDD line between the latch nodes
LATCH_CHANNELS = [index for index, c in enumerate(channels[:len(SA)]) if "OUTL" in c.nets]
SHIELDS = [(AXIS, LATCH_CHANNELS[-1:])]
# VDD beside the data-line spines from the pass channel up to the column block, where no other
# spine stands between DLB and PRE_N on Metal4
DATA_SHIELDS = [round(AXIS - 7 * SPINE, 3), round(AXIS + 7 * SPINE, 3)]
RAIL_SPINES += [("VDD", round(x, 3), served) for x, served in SHIELDS]
RAIL_SPINES += [("VDD", x, LATCH_CHANNELS[-1:]) for x in DATA_SHIELDS]


def rail_spines(net, index):
    return [x for rail, x, served in RAIL_SPINES if rail == net and index in served]


spread = {}   # net: [channel index]
for c in channels:
    for net in c.nets:
        spread.setdefault(net, []).append(c.index)

spines = {}        # net: [x]
span = {}          # (net, x): (first channel, last channel)
taken = []         # (x, first, last, net)


def claim(net, x, first, last):
    for other_x, lo, hi, other in taken:
        if other != net and abs(other_x - x) < SPINE - 0.01 and lo <= last and first <= hi:
            return False
    taken.append((x, first, last, net))
    spines.setdefault(net, []).append(x)
    span[(net, x)] = (first, last)
    return True


for net, x, served in RAIL_SPINES:
    assert claim(net, x, min(served), max(served)), net
for net, xs in FIXED.items():
    for x in xs:
        # a net with a line beyond a row keeps its column up to that row's channel
        reach = spread.get(net, []) + [c.index for c in channels if net in c.a.far_nets | c.b.far_nets]
        assert claim(net, x, min(reach), max(reach)), net
assert claim("SAE", AXIS, min(spread["SAE"]), LATCH)

# VF and VC reach the selectors from the ladder on spines of their own
LADDER_RIGHT = round(sa_left - 2.68, 3)
for net, x in (("VF", sa_left - 2.04), ("VC", sa_left - 2.52)):
    assert claim(net, round(x, 3), 0, 0), net

grid = [round(AXIS + k * SPINE, 3) for k in range(-60, 40)]
grid = [x for x in grid if not ZONE[-1] - 0.4 < x < ZONE[0] + 0.4]
for net in sorted(spread, key=lambda n: (-len(spread[n]), n)):
    if net in spines or net in RAILS or len(spread[net]) < 2:
        continue
    if MIRROR.get(net) in spines:
        continue
    first, last = min(spread[net]), max(spread[net])
    xs = [x for c in channels if c.index in spread[net] for n, x in c.nets_a + c.nets_b if n == net]
    want = sum(xs) / len(xs)
    partner = MIRROR.get(net)
    decode_only = first >= FIRST_DECODE
    for x in sorted(grid, key=lambda g: abs(g - want)):
        if decode_only and x > DECODE_RIGHT:
            continue
        if partner is not None:
            image = round(2 * AXIS - x, 3)
            if abs(image - x) < SPINE:
                continue
            if (x < AXIS) != (net in MIRROR and net in [l for l, _ in PAIRS]):
                continue
            if claim(net, x, first, last):
                if claim(partner, image, min(spread[partner]), max(spread[partner])):
                    break
                taken.pop()
                spines[net].pop()
                continue
        elif claim(net, x, first, last):
            break
    else:
        raise SystemExit(f"no spine for {net}")

for c in channels:
    for net in c.nets:
        for x in spines.get(net, []):
            first, last = span[(net, x)]
            if first <= c.index <= last:
                c.extra.setdefault(net, []).append(x)
                if net == "PRE_N" and c.index < len(SA):
                    # as far to the left as to its spine on the right, for DL and DLB alike
                    c.extra[net].append(round(2 * AXIS - x, 3))
    for rail in RAILS:
        if rail in c.nets:
            c.extra.setdefault(rail, []).extend(rail_spines(rail, c.index))
    # Where the two rows' stubs cannot be ordered, the B row's halves move apart until they can.
    original = [(p, p.x) for p in c.b.placements]
    error = None
    # Spreading keeps the rows mirror images; a sideways offset, which does not, comes last.
    moves = [(0.06 * spread, 0.0) for spread in range(40)]
    moves += sorted(((0.06 * spread, 0.06 * offset) for spread in range(40) for offset in range(-12, 13) if offset),
                    key=lambda move: (2 * move[0] + abs(move[1]), move[1] < 0))
    if c.fixed:
        moves = [(0.0, 0.0)]
    elif c.index >= FIRST_DECODE:
        moves = [(0.0, -0.06 * offset) for offset in range(0, 40)]
    for step, (shift, offset) in enumerate(moves):
        for p, x in original:
            centre = x + p.width / 2
            side = shift if centre > AXIS + 0.01 else -shift if centre < AXIS - 0.01 else 0
            p.x = round(x + side + offset, 3)
        c.nets_b = collect(c.b)
        for rail in RAILS:
            if rail in c.nets:
                c.extra[rail] = rail_spines(rail, c.index)
        try:
            c.pack()
            break
        except Clash as clash:
            error = clash
            continue
    else:
        raise SystemExit(f"channel {c.index}: stubs cannot be ordered")

# ------------------------------------------------------------------------------
# Rows, stubs and tracks, bottom to top
# ------------------------------------------------------------------------------
LADDER_Y = 0.5
LADDER_TOP = LADDER_Y + 33.5 + 0.61
DECODE_Y = LADDER_TOP + 0.9
def top_of_columns():
    return channels[FIRST_DECODE - 1].b.y


def beyond(row):
    """How far the lines beyond a row reach from its diffusions."""
    return max([FAR_LINES[net] + 0.1 for net in row.far_nets] + [BELOW for _ in row.below_nets] + [0.0])


def stack_up(group, y):
    previous = None
    previous_far = 0.0
    for c in group:
        if previous is not None:
            gap = 1.1 if previous != c.a.pmos else 0.6
            room = max(beyond(c.a), previous_far)
            if room:
                # The column block's bitline pads and shields reach below its first row.
                gap = max(gap, room + (0.45 if c.index >= len(SA) else 0.3))
            y += gap
        c.a.y = y
        base = y + c.a.reach + 0.45
        c.tracks = [round(base + i * TRACK, 3) for i in range(len(c.levels))]
        c.b.y = y = round(c.tracks[-1] + 0.45 + c.b.reach, 3)
        previous = c.b.pmos
        previous_far = beyond(c.b)


def zone_clashes():
    """Decode tracks that would meet column or sense amplifier tracks at the select spines."""
    count = 0
    for d in channels[FIRST_DECODE:]:
        for level, ty in zip(d.levels, d.tracks):
            for net in level:
                if net not in FIXED or net in ("DL", "DLB", "PRE_N"):
                    continue
                reach = FIXED[net][0]
                for c in channels[len(SA):FIRST_DECODE]:
                    for other_level, other_y in zip(c.levels, c.tracks):
                        for other in other_level:
                            if other not in FIXED or abs(other_y - ty) >= 0.5:
                                continue
                            if other == net and abs(other_y - ty) > 0.001:
                                count += 1   # one spine, two vias too close
                            elif other != net and FIXED[other][0] < reach + 0.55:
                                count += 1
                # sense amplifier tracks, as the rails of a spread row, that reach into the zone
                for c in channels[:len(SA)]:
                    for other_level, other_y in zip(c.levels, c.tracks):
                        for other in other_level:
                            if abs(other_y - ty) < 0.5 and c.extent(other)[0] < reach + 0.55:
                                count += 1
    return count


stack_up(MAIN, 0.0)

# The decode sits above the ladder beside the column block, at the height that keeps its select
# tracks apart from those of the columns where both run into the select spines, with the longest
# select run as short as that allows.
column_y = {net: ty for c in channels[len(SA):FIRST_DECODE] for level, ty in zip(c.levels, c.tracks)
            for net in level if net in FIXED}
# the horizontal run of each select, from its leftmost decode stub to its last column
across = {net: max(c.extent(net)[1] for c in channels[len(SA):FIRST_DECODE] if net in c.nets)
          - min(d.extent(net)[0] for d in channels[FIRST_DECODE:] if net in d.nets)
          for net in ZONE_NETS}
best = None
for step in range(2500):
    decode_y = round(DECODE_Y + 0.02 * step, 3)
    stack_up(channels[FIRST_DECODE:], decode_y)
    if channels[-1].b.y > top_of_columns() or zone_clashes():
        continue
    runs = [abs(ty - column_y[net]) + across[net] for d in channels[FIRST_DECODE:]
            for level, ty in zip(d.levels, d.tracks) for net in level if net in across]
    length = (round(max(runs), 3), sum(runs))
    if best is None or length < best[0]:
        best = (length, decode_y)
if best is None:
    raise SystemExit("no height for the decode")
stack_up(channels[FIRST_DECODE:], best[1])

track_y = {}   # (channel, net): [y]
for c in channels:
    for level, ty in zip(c.levels, c.tracks):
        for net in level:
            track_y.setdefault((c.index, net), []).append(ty)

# The decode's NMOS gates meet their PMOS gates on poly across the channel, so that SEL_N at
# each inverter and every NAND input need a stub from the PMOS row only.
for c in channels:
    for p in c.a.placements:
        if p.joins:
            partner = [q for q in c.b.placements if abs(q.x - p.x) < 1e-6 and q.gates == p.gates]
            if len(partner) != 1:
                raise SystemExit(f"no PMOS gate across the channel from {p.gates[0]}")
            p.joined = c.b.v(max(partner[0].w, 0.3) + 0.24)

for c in channels:
    for row in (c.a, c.b):
        for p in row.placements:
            draw_placement(row, p)
        for x in row.taps:
            draw_tap(row, x)
        if row.below:
            box(METAL1, min(row.below) - 0.13, row.v(-BELOW), max(row.below) + 0.13, row.v(-BELOW + 0.26))
        # one implant over the row, because the gaps between diffusions are below the pSD space
        if row.pmos:
            tall = max(max(p.w, 0.3) for p in row.placements)
            box(PSD, row.left - 0.18, row.v(-0.3), row.right + 0.18, row.v(tall + 0.3))

    # sandwiched pairs, a rail between those shielded: the stubs of both rise to the farther track
    sandwich = {}
    landings = {}
    for i, level in enumerate(c.levels[:-1]):
        for nxt in c.levels[i + 1:i + 3]:
            if len(level) == 1 and len(nxt) == 1 and MIRROR.get(level[0]) == nxt[0]:
                sandwich[level[0]] = nxt[0]
                sandwich[nxt[0]] = level[0]
    # A shielded pair with as many stubs of each net from either row takes its own nearer track,
    # since the two rows then give each net the same lengths. RSTN and SETN do so too: running
    # every stub of the set and reset gates to the farther track cost more than it matched.
    stubs = lambda row, net: sum(n == net for n, _, _ in row.terminals)
    balanced = {net for net in sandwich if net in shielded
                and stubs(c.a, net) == stubs(c.b, net) == stubs(c.a, sandwich[net]) == stubs(c.b, sandwich[net])}
    balanced |= {net for net in sandwich if net in ("RSTN", "SETN")}
    for row in (c.a, c.b):
        for net, x, ty in row.terminals:
            if on_bitline(net) or net in INTERNAL:
                continue
            ys = track_y[(c.index, net)] + track_y.get((c.index, sandwich.get(net)), [])
            target = min(ys, key=lambda t: abs(t - ty))
            if net in balanced:
                target = min(track_y[(c.index, net)], key=lambda t: abs(t - ty))
            elif net in sandwich:
                target = max(ys) if row.up else min(ys)
            own = min(track_y[(c.index, net)], key=lambda t: abs(t - target))
            box(METAL2, x - 0.1, min(ty, target) - 0.15, x + 0.1, max(ty, target) + 0.15)
            landings.setdefault((net, own), []).append(x)

    # stubs of one net that land on a track closer than a via pitch share one via
    for (net, own), xs in landings.items():
        xs = sorted(xs)
        cluster = [xs[0]]
        for x in xs[1:] + [None]:
            if x is not None and x - cluster[-1] < 0.41:
                cluster.append(x)
                continue
            via23(cluster[0], own)
            if len(cluster) > 1:
                box(METAL2, cluster[0] - 0.1, own - 0.15, cluster[-1] + 0.1, own + 0.15)
            cluster = [x]

    for level, ty in zip(c.levels, c.tracks):
        for net in level:
            left, right = c.extent(net)
            if net in sandwich and net not in shielded:
                # Every sandwiched track of the channel is as long as the longest of them, so that
                # the stubs of each pair cross the same tracks.
                ends = [c.extent(other) for other in sandwich if other not in shielded]
                left, right = min(e[0] for e in ends), max(e[1] for e in ends)
            elif net in shielded and MIRROR[net] in c.nets:
                # a shielded pair's tracks are mirror images of each other
                image = c.extent(MIRROR[net])
                left, right = min(left, 2 * AXIS - image[1]), max(right, 2 * AXIS - image[0])
            if right - left < 0.8:
                left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
            box(METAL3, left, ty - 0.1, right, ty + 0.1)

# ------------------------------------------------------------------------------
# Spines on Metal4
# ------------------------------------------------------------------------------
lines = []   # (net, x, bottom, top)
RAISED_RAILS = {("VDD", round(x, 3)) for x, _ in SHIELDS}
for net, xs in spines.items():
    for x in xs:
        first, last = span[(net, x)]
        served = [c.index for c in channels if first <= c.index <= last]
        if net in RAILS:
            served = [index for rail, spine, indices in RAIL_SPINES if rail == net and spine == x
                      for index in indices]
        ys = [ty for c in channels if c.index in served for ty in track_y.get((c.index, net), [])]
        if not ys and net in RAISED:
            lines.append([net, x, 1e9, -1e9])   # its ends come from the lines beyond the rows
            continue
        if not ys:
            raise SystemExit(f"spine of {net} at {x} meets no track")
        for ty in ys:
            if net in RAISED:
                via35(x, ty)
                continue
            via34(x, ty)
            if (net, x) in RAISED_RAILS:
                via45(x, ty)
        lines.append([net, x, min(ys) - 0.15, max(ys) + 0.15])

# SAE up to the footer's gate heads below the latch's NMOS row
heads = [head for head in channels[LATCH].a.far_heads if head[0] == "SAE"]
sae_y = heads[0][2]
for line in lines:
    if line[0] == "SAE" and line[1] == AXIS:
        line[3] = sae_y + 0.15
box(METAL2, min(x for _, x, _ in heads) - 0.1, sae_y - 0.1, max(x for _, x, _ in heads) + 0.1, sae_y + 0.1)
via23(AXIS, sae_y)
via34(AXIS, sae_y)
box(METAL3, AXIS - 0.37, sae_y - 0.1, AXIS + 0.37, sae_y + 0.1)

# Each latch row's stubs of the node whose track lies across the channel run outward instead, to
# a line beyond the row and up or down that node's riser.
for row in [row for c in channels[1:len(SA)] for row in (c.a, c.b)] + [channels[0].b]:
    for net in sorted(row.far_nets):
        points = [point for point in row.far_terms + row.far_heads if point[0] == net]
        riser = spines[net][0]
        line_y = row.v(-FAR_LINES[net])
        for _, x, y in points:
            box(METAL2, x - 0.1, min(y, line_y) - 0.15, x + 0.1, max(y, line_y) + 0.15)
            via23(x, line_y)
        xs = [x for _, x, _ in points] + [riser]
        box(METAL3, min(xs) - 0.15, line_y - 0.1, max(xs) + 0.15, line_y + 0.1)
        via35(riser, line_y)
        for line in lines:
            if line[0] == net and line[1] == riser:
                line[2], line[3] = min(line[2], line_y - 0.15), max(line[3], line_y + 0.15)

# VDD between the tap lines beyond the pass row, from the VDD spine at the axis
PASS = LATCH + 1
pass_row = channels[PASS].b
shield_y = pass_row.v(-(FAR_LINES["VGL"] + FAR_LINES["VGR"]) / 2)
tap_xs = [x for net, x, _ in pass_row.far_heads]
box(METAL3, min(tap_xs) - 0.1, shield_y - 0.1, max(tap_xs) + 0.1, shield_y + 0.1)
via34(AXIS, shield_y)
for line in lines:
    if line[0] == "VDD" and line[1] == AXIS:
        line[3] = max(line[3], shield_y + 0.15)

for line in lines:
    if line[0] == "VDD" and line[1] in DATA_SHIELDS:
        line[3] = channels[PASS + 1].a.y - 0.3

# The VDD line between the latch nodes on Metal5 runs as far down as they do.
raised_low = min(line[2] for line in lines if line[0] in ("OUTL", "OUTR"))

# spines of a mirrored pair span the same height, so that each runs as far beside its neighbours
for left, right in PAIRS:
    mine = [line for line in lines if line[0] in (left, right)]
    if len(mine) == 2:
        low, high = min(line[2] for line in mine), max(line[3] for line in mine)
        for line in mine:
            line[2], line[3] = low, high

# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------
for c in channels:
    rows = [row for row in (c.a, c.b) if row.pmos]
    for row in rows:
        left, right = row.taps[0] - 0.5, max(row.taps[-1] + 0.5, row.right + 0.31)
        if len(rows) == 2:
            box(NWELL, left, c.a.y - 0.31, right, c.b.y + 0.31)
        else:
            box(NWELL, left, row.v(-0.31), right, row.v(max(row.reach - 0.08, 0.65)))

# PMOS rows back to back closer than the well space share one well across the gap
well_span = lambda row: (row.taps[0] - 0.5, max(row.taps[-1] + 0.5, row.right + 0.31))
for lower, upper in zip(channels, channels[1:]):
    if lower.b.pmos and upper.a.pmos and upper.a.y - lower.b.y < 0.62 + 2 * 0.31:
        (left_a, right_a), (left_b, right_b) = well_span(lower.b), well_span(upper.a)
        box(NWELL, max(left_a, left_b), lower.b.y, min(right_a, right_b), upper.a.y)

# ------------------------------------------------------------------------------
# Bitlines on Metal4, straight up to the array edge
# ------------------------------------------------------------------------------
# Metal4 keeps the bitlines two layers above the gate stubs that run up beside them.
column_rows = [row for a, b in COLUMNS for row in (a, b)]
bitline_bottom = min(ty for row in column_rows for net, _, ty in row.terminals if on_bitline(net)) - 0.15
TOP = round(max(row.y for row in column_rows) + 0.3, 3)
for row in column_rows:
    for net, x, ty in row.terminals:
        if on_bitline(net):
            via23(x, ty)
            via34(x, ty)
            box(METAL2, x - 0.1, ty - 0.37, x + 0.1, ty + 0.37)
            box(METAL3, x - 0.1, ty - 0.37, x + 0.1, ty + 0.37)
for column in range(4):
    for net, x in (("BL%d" % column, column * COLUMN + BL_X), ("BLB%d" % column, column * COLUMN + BLB_X)):
        lines.append([net, x, bitline_bottom, TOP])
        label(METAL4, x, TOP - 0.2, net)

# The outer bitlines get a VDD line at the pitch of the next column's bitline, so that both
# bitlines of every column have one neighbour each. Each carries the pads of the bitline it stands
# in for.
for x, like in ((BL_X - (COLUMN - BLB_X + BL_X), "BLB0"), (4 * COLUMN - BL_X + (COLUMN - BLB_X + BL_X), "BL0")):
    lines.append(["VDD", x, bitline_bottom, TOP])
    via34(x, track_y[(len(SA) + len(COLUMNS) - 1, "VDD")][0])
    for row in column_rows:
        for net, _, ty in row.terminals:
            if net == like:
                box(METAL2, x - 0.1, ty - 0.37, x + 0.1, ty + 0.37)
                box(METAL3, x - 0.1, ty - 0.37, x + 0.1, ty + 0.37)
                square(VIA2, x, ty, 0.19)
                square(VIA3, x, ty, 0.19)

# ------------------------------------------------------------------------------
# Ladder: rppd strips in series beside the sense amplifier, matched 6 um and 33.5 um units
# ------------------------------------------------------------------------------
heads = []   # (net, x, y)


def resistor(x, length, bottom, top):
    """Vertical rppd of w 0.5 um, body from LADDER_Y up, as the kit's PCell draws it turned."""
    y = LADDER_Y
    box(GATPOLY, x, y - 0.43, x + 0.5, y + length + 0.43)
    box(POLYRES, x, y, x + 0.5, y + length)
    # blocks and implant run on to the next strip, since the gaps would be below their spaces
    box(SALBLOCK, x - 0.25, y, x + 0.75, y + length)
    box(PSD, x - 0.25, y - 0.61, x + 0.75, y + length + 0.61)
    box(EXTBLOCK, x - 0.25, y - 0.61, x + 0.75, y + length + 0.61)
    for end, net in ((y - 0.28, bottom), (y + length + 0.28, top)):
        box(CONT, x + 0.07, end - 0.08, x + 0.43, end + 0.08)
        box(METAL1, x + 0.02, end - 0.15, x + 0.48, end + 0.15)
        heads.append((net, x + 0.25, end))


# Serpentine from VSS to VDD: two 6 um units below VF, two between VF and VC, sixteen 33.5 um
# units above, each strip's heads joined to the next one's at the end they share.
TOP_NODES = ["VC"] + [f"N{index}" for index in range(1, 16)] + ["VDD"]
STRIPS = [(6.0, "VSS", "NF"), (6.0, "VF", "NF"), (6.0, "VF", "NC"), (6.0, "VC", "NC")]
for index in range(1, 17):
    lower, upper = TOP_NODES[index - 1], TOP_NODES[index]
    STRIPS.append((33.5, lower, upper) if index % 2 else (33.5, upper, lower))

LONG_OFFSET = 0.2


def strip_x(index):
    """Left edge of a strip. The long strips stand 0.2 um farther off, because the salicide block
    of a long strip runs on past the upper contacts of the short strip beside it."""
    return LADDER_RIGHT - 0.5 - index * STRIP - (LONG_OFFSET if STRIPS[index][0] > 6.0 else 0.0)


for index, (length, bottom, top) in enumerate(STRIPS):
    resistor(strip_x(index), length, bottom, top)
LADDER_LEFT = strip_x(len(STRIPS) - 1)

joins = {}
for net, x, hy in heads:
    joins.setdefault((net, round(hy, 3)), []).append(x)
for (net, hy), xs in joins.items():
    if len(xs) > 1:
        box(METAL1, min(xs) - 0.23, hy - 0.15, max(xs) + 0.23, hy + 0.15)

# ladder ends and taps to Metal3 lines under the block, each to its spine
# The lines stand on twice the Metal3 pitch, because at the pitch they coupled VF to VSS and VC
# to VF by 7.2 and 5.3 fF (make pairs, extracted, on the drawing of commit 967f129).
UNDER = {"VSS": -0.5, "VF": -1.32, "VGL": -2.14, "VC": -2.96, "VGR": -3.78, "VDD": -4.6}
under_ends = {net: [] for net in UNDER}
for net in ("VSS", "VF", "VC", "VDD"):
    x = max(hx for n, hx, hy in heads if n == net and hy < LADDER_Y)
    hy = LADDER_Y - 0.28
    via12(x, hy)
    box(METAL2, x - 0.1, UNDER[net] - 0.15, x + 0.1, hy + 0.15)
    via23(x, UNDER[net])
    under_ends[net].append(x)


def spine_down(net, x, to_y):
    for line in lines:
        if line[0] == net and abs(line[1] - x) < 1e-6:
            line[2] = min(line[2], to_y - 0.15)
            if net in RAISED:
                via35(x, to_y)
            else:
                via34(x, to_y)
            under_ends[net].append(x)
            return
    raise SystemExit(f"{net} has no spine at {x}")


# decode rails down to Metal3 lines over the ladder, joined to the left rails of the sense amplifier
# between the rail tracks that those spines already carry
busy = [ty for c in channels[:len(SA)] for rail in RAILS for ty in track_y.get((c.index, rail), [])]
# The lines may run anywhere below the first decode row, which holds no Metal3.
decode_bottom = channels[FIRST_DECODE].a.y
free = [round(LADDER_TOP + 0.3 + 0.02 * k, 3) for k in range(int((decode_bottom - LADDER_TOP) / 0.02))]
free = [y for y in free if y < decode_bottom + 0.3 and all(abs(y - t) >= 0.45 for t in busy)]
if not free or free[-1] - free[0] < TRACK:
    raise SystemExit("no room for the decode rails above the ladder")
DECODE_RAILS = {"VSS": free[0], "VDD": [y for y in free if y >= free[0] + TRACK][0]}
for index, net in ((4, "VSS"), (5, "VDD")):
    _, decode_spine, _ = RAIL_SPINES[index]
    _, sa_spine, _ = RAIL_SPINES[index - 2]
    rail_y = DECODE_RAILS[net]
    for line in lines:
        if line[0] == net and line[1] == decode_spine:
            line[2] = rail_y - 0.15
    via34(decode_spine, rail_y)
    via34(sa_spine, rail_y)
    box(METAL3, decode_spine - 0.15, rail_y - 0.1, sa_spine + 0.15, rail_y + 0.1)

spine_down("VSS", RAIL_SPINES[2][1], UNDER["VSS"])
spine_down("VDD", RAIL_SPINES[3][1], UNDER["VDD"])
for net in ("VF", "VC", "VGL", "VGR"):
    spine_down(net, min(spines[net], key=lambda s: abs(s - sa_left)), UNDER[net])

# VDD on Metal4 under each tap's riser, tied to every VDD track it crosses. It stops below the
# PRE_N track of the pass channel, because beside the PRE_N spine it lifted PRE_N to 20.1 fF
# (make pairs, extracted, on the drawing of commit eec82c1).
vdd_tracks = sorted({ty for c in channels[:len(SA)] for ty in track_y.get((c.index, "VDD"), [])})
for net in ("VGL", "VGR"):
    riser = spines[net][0]
    low = UNDER[net] + 0.37 + 0.25
    high = track_y[(PASS, "PRE_N")][0] - 0.4
    box(METAL4, riser - 0.1, low, riser + 0.1, high)
    for ty in vdd_tracks:
        if low + 0.15 < ty < high - 0.15:
            via34(riser, ty)

# ------------------------------------------------------------------------------
# MIM capacitors over the ladder: Metal5 bottom plate at VSS, TopMetal1 top plate
# ------------------------------------------------------------------------------
CAP_COLUMNS = [LADDER_LEFT + 4.5, LADDER_LEFT + 14.0]
CAPS = [("XCF", "VF", 6.0, 0, 1.0), ("XCC", "VC", 6.0, 0, 2.0),
        ("XCGL", "VGL", 4.0, 1, 1.0), ("XCGR", "VGR", 4.0, 1, -2.0)]


def mim(y, size, net, pad_x, centre):
    x = centre - size / 2
    box(MIM, x, y, x + size, y + size)
    box(METAL5, x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)
    count = int((size - 0.72 + 0.84) // 1.26)
    start = (size - (count * 1.26 - 0.84)) / 2
    for i in range(count):
        for j in range(count):
            box(VMIM, x + start + i * 1.26, y + start + j * 1.26, x + start + i * 1.26 + 0.42,
                y + start + j * 1.26 + 0.42)
    inset = start - 0.42
    pad_y = y + size + 2.0
    box(TOPMETAL1, x + inset, y + inset, x + size - inset, y + size - inset)
    box(TOPMETAL1, pad_x - 0.82, y + size - inset - 1.64, pad_x + 0.82, pad_y + 0.82)
    square(TOPVIA1, pad_x, pad_y, 0.42)
    square(METAL5, pad_x, pad_y, 0.7)
    via45(pad_x, pad_y)

    # top plate down to its line under the block, bottom plate to the VSS line
    box(METAL4, pad_x - 0.1, UNDER[net] - 0.15, pad_x + 0.1, pad_y + 0.15)
    via34(pad_x, UNDER[net])
    under_ends[net].append(pad_x)
    via45(centre, y + size / 2)
    return pad_y + 2.6


for column, centre in enumerate(CAP_COLUMNS):
    cap_y = LADDER_Y + 0.5
    cap_top = 0.0
    for name, net, size, where, offset in CAPS:
        if where == column:
            cap_top = cap_y + size / 2
            cap_y = mim(cap_y, size, net, centre + offset, centre)
    box(METAL4, centre - 0.1, UNDER["VSS"] - 0.15, centre + 0.1, cap_top + 0.15)
    via34(centre, UNDER["VSS"])
    under_ends["VSS"].append(centre)

# selector outputs straight down to their tap lines, VC's line running on between the two
for net, x, y in channels[0].a.far_terms:
    box(METAL2, x - 0.1, UNDER[net] - 0.15, x + 0.1, y + 0.15)
    via23(x, UNDER[net])
    under_ends[net].append(x)
under_ends["VC"].append(max(under_ends["VGL"]))

for net, xs in under_ends.items():
    box(METAL3, min(xs) - 0.15, UNDER[net] - 0.1, max(xs) + 0.15, UNDER[net] + 0.1)

for net, x, bottom, top in lines:
    if net in RAISED:
        box(METAL5, x - 0.1, bottom, x + 0.1, top)
        continue
    box(METAL4, x - 0.1, bottom, x + 0.1, top)
    if (net, x) in RAISED_RAILS:
        box(METAL5, x - 0.1, min(bottom, raised_low), x + 0.1, top)

# spines of two nets must keep their pitch wherever they run side by side
for index, (net, x, low, high) in enumerate(lines):
    for other, x2, low2, high2 in lines[index + 1:]:
        if other != net and abs(x - x2) < SPINE - 0.01 and low < high2 + 0.3 and low2 < high + 0.3:
            raise SystemExit(f"spines of {net} and {other} overlap at x {x:.2f}")

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
PORTS = ["DL", "DLB", "A0", "A1", "CSEL_EN", "PRE_N", "SAE", "SELL1", "SELL0", "SELR1", "SELR0", "DOUT",
         "VDD", "VSS"]
for net in PORTS:
    mine = [line for line in lines if line[0] == net]
    if mine:
        _, x, _, top = max(mine, key=lambda line: line[3])
        label(METAL4, x, top - 0.15, net)
        continue
    c = [c for c in channels if net in c.nets][0]
    x = [x for n, x in c.nets_a + c.nets_b if n == net][0]
    label(METAL3, x, track_y[(c.index, net)][0], net)

library = gdstk.Library("sahrix", unit=1e-6, precision=1e-9)
library.add(cell)
OUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(OUT)
