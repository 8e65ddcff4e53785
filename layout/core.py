#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py  Sahrix core layout, written with gdstk
# ------------------------------------------------------------------------------
import pathlib

import gdstk

OUT = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / "core.gds"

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
TERMINAL     = 0.48   # source, gate and drain stubs of one device
DEVICE       = 1.50   # device to device in a row
TRACK        = 0.48   # Metal3 tracks in a channel, Metal4 spines
COLUMN       = 2.60   # bitcell column
STRIP        = 1.50   # ladder resistor strips
WIDTH        = 37.0
LONG_ROW     = 22.0   # rows past this split about the axis

cell = gdstk.Cell("core")


def box(layer, x0, y0, x1, y1):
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


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
class Row:
    """Devices along one line, their own channel of Metal3 tracks above."""

    def __init__(self, name, y, pmos):
        self.name = name
        self.y = y
        self.pmos = pmos
        self.terminals = []   # (net, x, y)
        self.top = y
        self.left = None
        self.right = None
        self.well_top = y + 0.4

    def extent(self, x0, x1, top):
        self.left = x0 if self.left is None else min(self.left, x0)
        self.right = x1 if self.right is None else max(self.right, x1)
        self.top = max(self.top, top)


def transistor(row, x, left, gate, right, w, l):
    """Contacts at x and x + 2 TERMINAL, gate between, its contact head above the diffusion."""
    y = row.y
    gate_x = x + TERMINAL
    right_x = x + 2 * TERMINAL
    tall = max(w, 0.3)

    # diffusion, dog-bone under the contacts of narrow devices
    if w < 0.3:
        box(ACTIV, x - 0.15, y, x + 0.15, y + 0.3)
        box(ACTIV, right_x - 0.15, y, right_x + 0.15, y + 0.3)
        box(ACTIV, x - 0.15, y + 0.15 - w / 2, right_x + 0.15, y + 0.15 + w / 2)
        channel = (y + 0.15 - w / 2, y + 0.15 + w / 2)
    else:
        box(ACTIV, x - 0.15, y, right_x + 0.15, y + w)
        channel = (y, y + w)

    # source and drain contacts
    count = max(1, int((tall - 0.14 + 0.18) // 0.34))
    span = count * 0.34 - 0.18
    for side in (x, right_x):
        for index in range(count):
            bottom = y + (tall - span) / 2 + index * 0.34
            box(CONT, side - 0.08, bottom, side + 0.08, bottom + 0.16)
        box(METAL1, side - 0.13, y, side + 0.13, y + max(tall, 0.36))

    # gate and its contact head
    contact_y = y + tall + 0.16
    half = max(l, 0.3) / 2
    box(GATPOLY, gate_x - l / 2, channel[0] - 0.18, gate_x + l / 2, contact_y)
    box(GATPOLY, gate_x - half, contact_y - 0.07, gate_x + half, contact_y + 0.23)
    box(CONT, gate_x - 0.08, contact_y, gate_x + 0.08, contact_y + 0.16)
    box(METAL1, gate_x - 0.15, contact_y - 0.07, gate_x + 0.15, contact_y + 0.23)

    # implant and well
    if row.pmos:
        box(PSD, x - 0.33, y - 0.3, right_x + 0.33, y + tall + 0.3)

    for net, tx, ty in ((left, x, y + tall / 2), (gate, gate_x, contact_y + 0.08), (right, right_x, y + tall / 2)):
        via12(tx, ty)
        row.terminals.append((net, tx, ty))
    row.extent(x - 0.46, right_x + 0.46, contact_y + 0.23)
    row.well_top = max(row.well_top, y + tall)


def tap(row, x, net):
    """ptap in the substrate or ntap in the row's well."""
    y = row.y
    box(ACTIV, x - 0.2, y, x + 0.2, y + 0.4)
    box(CONT, x - 0.08, y + 0.12, x + 0.08, y + 0.28)
    box(METAL1, x - 0.15, y + 0.02, x + 0.15, y + 0.38)
    if not row.pmos:
        box(PSD, x - 0.26, y - 0.06, x + 0.26, y + 0.46)
    via12(x, y + 0.2)
    row.terminals.append((net, x, y + 0.2))
    row.extent(x - 0.5, x + 0.5, y + 0.71)


def place(row, x, device, flip=False):
    name, drain, gate, source, w, l = device
    left, right = (source, drain) if not flip else (drain, source)
    transistor(row, x, left, gate, right, w, l)


def finger(device, suffix, w):
    name, drain, gate, source, _, l = device
    return (name + suffix, drain, gate, source, w, l)


def dummy(device, rail):
    return ("dummy", rail, rail, rail, device[4], device[5])


# ------------------------------------------------------------------------------
# Schematic devices (cells/*.sp): name, drain, gate, source, w, l
# ------------------------------------------------------------------------------
def precharge(bl, blb):
    return [("XPBL", bl, "PRE_N", "VDD", 1.0, 0.13),
            ("XPBLB", blb, "PRE_N", "VDD", 1.0, 0.13),
            ("XEQ", bl, "PRE_N", blb, 0.5, 0.13)]


def column_select(column):
    a1 = "A1" if column & 2 else "A1_N"
    a0 = "A0" if column & 1 else "A0_N"
    n = str(column)
    pmos = [("XPS%sA" % n, "SEL_N" + n, "CSEL_EN", "VDD", 0.8, 0.13),
            ("XPS%sB" % n, "SEL_N" + n, a1, "VDD", 0.8, 0.13),
            ("XPS%sC" % n, "SEL_N" + n, a0, "VDD", 0.8, 0.13),
            ("XPI" + n, "SEL" + n, "SEL_N" + n, "VDD", 1.2, 0.13)]
    nmos = [("XNS%sA" % n, "SEL_N" + n, "CSEL_EN", "S%sM1" % n, 1.2, 0.13),
            ("XNS%sB" % n, "S%sM1" % n, a1, "S%sM2" % n, 1.2, 0.13),
            ("XNS%sC" % n, "S%sM2" % n, a0, "VSS", 1.2, 0.13),
            ("XNI" + n, "SEL" + n, "SEL_N" + n, "VSS", 0.6, 0.13)]
    return pmos, nmos


LATCH_N = [("XMN1", "OUTL", "OUTR", "TAIL", 2.4, 0.35),
           ("XMN2", "OUTR", "OUTL", "TAIL", 2.4, 0.35)]
LATCH_P = [("XMP1", "OUTL", "OUTR", "VDD", 1.2, 0.3),
           ("XMP2", "OUTR", "OUTL", "VDD", 1.2, 0.3)]
PASS = [("XMPL", "OUTL", "VGL", "DL", 1.0, 0.2),
        ("XMPR", "OUTR", "VGR", "DLB", 1.0, 0.2)]
FOOTER = ("XMNF", "TAIL", "SAE", "VSS", 2.0, 0.13)
BUFFER_N = [("XMNBL", "NL", "OUTL", "VSS", 1.2, 0.13), ("XMNBR", "NR", "OUTR", "VSS", 1.2, 0.13)]
BUFFER_P = [("XMPBL", "NL", "OUTL", "VDD", 1.8, 0.13), ("XMPBR", "NR", "OUTR", "VDD", 1.8, 0.13)]
RESET_P = [("XMPRL", "OUTL", "PRE_N", "VDD", 0.5, 0.13), ("XMPRR", "OUTR", "PRE_N", "VDD", 0.5, 0.13)]
OUTPUT_N = [("XMNS1", "SETN", "NR", "SETM", 1.6, 0.13), ("XMNS2", "SETM", "SAE", "VSS", 1.6, 0.13),
            ("XMNT1", "RSTN", "NL", "RSTM", 1.6, 0.13), ("XMNT2", "RSTM", "SAE", "VSS", 1.6, 0.13),
            ("XMNQ1", "Q", "SETN", "QM", 1.6, 0.13), ("XMNQ2", "QM", "QB", "VSS", 1.6, 0.13),
            ("XMNB1", "QB", "RSTN", "QBM", 1.6, 0.13), ("XMNB2", "QBM", "Q", "VSS", 1.6, 0.13),
            ("XMNO", "DOUT", "QB", "VSS", 0.3, 0.13),
            ("XMNRI", "RST", "RSTN", "VSS", 0.6, 0.13), ("XMNOR", "DOUT", "RST", "VSS", 1.0, 0.13)]
OUTPUT_P = [("XMPS1", "SETN", "NR", "VDD", 0.6, 0.13), ("XMPS2", "SETN", "SAE", "VDD", 0.6, 0.13),
            ("XMPT1", "RSTN", "NL", "VDD", 0.6, 0.13), ("XMPT2", "RSTN", "SAE", "VDD", 0.6, 0.13),
            ("XMPQ1", "Q", "SETN", "VDD", 1.2, 0.13), ("XMPQ2", "Q", "QB", "VDD", 0.6, 0.13),
            ("XMPB1", "QB", "RSTN", "VDD", 1.2, 0.13), ("XMPB2", "QB", "Q", "VDD", 0.6, 0.13),
            ("XMPO", "DOUT", "QB", "VDD", 0.6, 0.13),
            ("XMPRI", "RST", "RSTN", "VDD", 1.2, 0.13), ("XMPOS", "DOUT", "SETN", "VDD", 2.0, 0.13)]
SELECT_N = [("XNL1", "GLS", "SELL1", "VSS", 0.15, 0.13), ("XNL0", "GLS", "SELL0", "VSS", 0.15, 0.13),
            ("XSLS", "VGL", "GLS", "VSS", 0.3, 0.13), ("XSLF", "VGL", "SELL0", "VF", 0.3, 0.13),
            ("XSLC", "VGL", "SELL1", "VC", 0.3, 0.13),
            ("XSRC", "VGR", "SELR1", "VC", 0.3, 0.13), ("XSRF", "VGR", "SELR0", "VF", 0.3, 0.13),
            ("XSRS", "VGR", "GRS", "VSS", 0.3, 0.13),
            ("XNR0", "GRS", "SELR0", "VSS", 0.15, 0.13), ("XNR1", "GRS", "SELR1", "VSS", 0.15, 0.13)]
SELECT_P = [("XPL1", "GLI", "SELL1", "VDD", 0.3, 0.13), ("XPL0", "GLS", "SELL0", "GLI", 0.3, 0.13),
            ("XPR0", "GRS", "SELR0", "GRI", 0.3, 0.13), ("XPR1", "GRI", "SELR1", "VDD", 0.3, 0.13)]
ADDRESS_P = [("XPA0", "A0_N", "A0", "VDD", 0.6, 0.13), ("XPA1", "A1_N", "A1", "VDD", 0.6, 0.13)]
ADDRESS_N = [("XNA0", "A0_N", "A0", "VSS", 0.4, 0.13), ("XNA1", "A1_N", "A1", "VSS", 0.4, 0.13)]

# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------
rows = []
AXIS = WIDTH / 2


def centred(devices):
    return AXIS - (len(devices) * DEVICE - DEVICE + 2 * TERMINAL) / 2


def mirrored(stage):
    """Reset NAND and QB side left of the axis, set NAND and Q side mirrored right, inverter between.

    The output drivers sit next to the inverter, the reset ones left and the set ones right.
    """
    set_nand, reset_nand, q_side, qb_side, inverter = stage[0:2], stage[2:4], stage[4:6], stage[6:8], stage[8]
    drivers = stage[9:]
    left = reset_nand + qb_side + [d for d in drivers if "RST" in d[1:4]]
    right = list(reversed(set_nand + q_side + [d for d in drivers if "RST" not in d[1:4]]))
    return [(d, False) for d in left] + [(inverter, False)] + [(d, True) for d in right]


def common_centroid(pair, rail):
    """Dummy, A, B, dummy, B, A, dummy, in halves mirrored about the axis, the drains of A and B side by side.

    The dummy on the axis gives every finger of A and of B one dummy neighbour.
    """
    a, b = pair
    half = [(finger(a, "A", a[4] / 2), False), (finger(b, "A", b[4] / 2), True)]
    other = [(finger(b, "B", b[4] / 2), False), (finger(a, "B", a[4] / 2), True)]
    return [(dummy(a, rail), False)] + half + [(dummy(a, rail), False)] + other + [(dummy(a, rail), True)]


# ------------------------------------------------------------------------------
# Mirror pairs: left net, right net
# ------------------------------------------------------------------------------
PAIRS = [("OUTL", "OUTR"), ("DL", "DLB"), ("VGL", "VGR"), ("NL", "NR"), ("RSTN", "SETN"), ("RSTM", "SETM"),
         ("QB", "Q"), ("QBM", "QM"), ("GLS", "GRS"), ("GLI", "GRI"), ("SELL0", "SELR0"), ("SELL1", "SELR1")]
MIRROR = {left: right for left, right in PAIRS}
MIRROR.update({right: left for left, right in PAIRS})
LEFT_SIDE = {left for left, _ in PAIRS}


def apart(row, net, partner):
    """True when the pair's terminals lie on opposite sides of the axis, so one track carries both."""
    xs = [x for n, x, _ in row.terminals if n == net]
    others = [x for n, x, _ in row.terminals if n == partner]
    if net in LEFT_SIDE:
        return max(xs) < AXIS - 0.5 and min(others) > AXIS + 0.5
    return min(xs) > AXIS + 0.5 and max(others) < AXIS - 0.5


# ------------------------------------------------------------------------------
# Ladder: rppd strips in series, matched 6 um and 33.5 um units
# ------------------------------------------------------------------------------
LADDER_X = 2.2
heads = []   # (net, x, y)


def resistor(x, y, length, left, right):
    """Horizontal rppd of w 0.5 um, body from x to x + length, as the kit's PCell draws it."""
    box(GATPOLY, x - 0.43, y, x + length + 0.43, y + 0.5)
    box(POLYRES, x, y, x + length, y + 0.5)
    box(SALBLOCK, x, y - 0.2, x + length, y + 0.7)
    box(PSD, x - 0.61, y - 0.18, x + length + 0.61, y + 0.68)
    box(EXTBLOCK, x - 0.61, y - 0.2, x + length + 0.61, y + 0.7)
    for end, net in ((x - 0.28, left), (x + length + 0.28, right)):
        box(CONT, end - 0.08, y + 0.07, end + 0.08, y + 0.43)
        box(METAL1, end - 0.15, y + 0.02, end + 0.15, y + 0.48)
        heads.append((net, end, y + 0.25))


# Serpentine from VSS to VDD: two 6 um units below VF, two between VF and VC, sixteen 33.5 um
# units above, each strip's heads joined to the next one's on the side they share.
TOP_NODES = ["VC"] + [f"N{index}" for index in range(1, 16)] + ["VDD"]
STRIPS = [(6.0, "VSS", "NF"), (6.0, "VF", "NF"), (6.0, "VF", "NC"), (6.0, "VC", "NC")]
for index in range(1, 17):
    lower, upper = TOP_NODES[index - 1], TOP_NODES[index]
    STRIPS.append((33.5, lower, upper) if index % 2 else (33.5, upper, lower))

for index, (length, left, right) in enumerate(STRIPS):
    resistor(LADDER_X, 1.0 + index * STRIP, length, left, right)
LADDER_TOP = 1.0 + len(STRIPS) * STRIP

# heads of one net joined on Metal1
joins = {}
for net, x, y in heads:
    joins.setdefault((net, round(x, 3)), []).append(y)
for (net, x), ys in joins.items():
    if len(ys) > 1:
        box(METAL1, x - 0.15, min(ys), x + 0.15, max(ys))

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------


def build_rows():
    specs = []

    # ladder selectors
    specs.append(("select_n", False, [(d, i >= 5) for i, d in enumerate(SELECT_N)], None))
    specs.append(("select_p", True, [(d, i >= 2) for i, d in enumerate(SELECT_P)], None))

    # output stage, reset half left of the axis and set half right
    specs.append(("output_n", False, mirrored(OUTPUT_N), None))
    specs.append(("output_p", True, mirrored(OUTPUT_P), None))

    # sense amplifier latch, buffers and footer
    latch_n = ([(BUFFER_N[0], False), (None, False)] + common_centroid(LATCH_N, "VSS")
               + [(None, False), (BUFFER_N[1], True)])
    specs.append(("latch_n", False, latch_n, None))
    specs.append(("footer", False, [(finger(FOOTER, "A", FOOTER[4] / 2), False),
                                    (finger(FOOTER, "B", FOOTER[4] / 2), True)], None))
    latch_p = ([(BUFFER_P[0], False), (RESET_P[0], False)] + common_centroid(LATCH_P, "VDD")
               + [(RESET_P[1], True), (BUFFER_P[1], True)])
    specs.append(("latch_p", True, latch_p, None))
    specs.append(("pass", True, common_centroid(PASS, "VDD"), None))

    # data-line precharge, equaliser between the two loads
    load_dl, load_dlb, equaliser = precharge("DL", "DLB")
    specs.append(("data_precharge", True, [(load_dl, False), (equaliser, True), (load_dlb, True)], None))

    # column rows, one device a column, the DL devices flipped so that every bitline contact sits under
    # its own spine and the DL and DLB rows mirror each other within a column. The PMOS rows come
    # first so that one DL channel and one DLB channel each lie under an N-well.
    for name, pmos_row, build in (
            ("gate_p", True, lambda c: ("XTP%d" % c, "BL%d" % c, "SEL_N%d" % c, "DL", 1.0, 0.13)),
            ("gate_pb", True, lambda c: ("XTPB%d" % c, "BLB%d" % c, "SEL_N%d" % c, "DLB", 1.0, 0.13)),
            ("gate_n", False, lambda c: ("XTN%d" % c, "BL%d" % c, "SEL%d" % c, "DL", 0.6, 0.13)),
            ("gate_nb", False, lambda c: ("XTNB%d" % c, "BLB%d" % c, "SEL%d" % c, "DLB", 0.6, 0.13)),
            ("precharge_bl", True, lambda c: precharge("BL%d" % c, "BLB%d" % c)[0]),
            ("precharge_blb", True, lambda c: precharge("BL%d" % c, "BLB%d" % c)[1]),
            ("equalise", True, lambda c: precharge("BL%d" % c, "BLB%d" % c)[2])):
        flip = name in ("gate_n", "gate_p")
        specs.append((name, pmos_row, [(build(c), flip) for c in range(4)], "columns"))

    # column decode above the bitline precharge, away from the data lines
    pmos, nmos = [], []
    for column in range(4):
        p, n = column_select(column)
        pmos += p
        nmos += n
    specs.append(("decode_n", False, [(d, False) for d in ADDRESS_N + nmos], None))
    specs.append(("decode_p", True, [(d, False) for d in ADDRESS_P + pmos], None))
    return specs


COLUMN_X = AXIS - 2 * COLUMN + (COLUMN - 2 * TERMINAL) / 2
y = LADDER_TOP + 1.2
for name, pmos_row, devices, kind in build_rows():
    row = Row(name, y, pmos_row)
    rail = "VDD" if pmos_row else "VSS"
    tap(row, 0.8, rail)
    tap(row, WIDTH - 0.8, rail)
    if kind == "columns":
        for column, (device, flip) in enumerate(devices):
            place(row, COLUMN_X + column * COLUMN, device, flip)
    elif len(devices) * DEVICE > LONG_ROW:
        # A third tap on the axis keeps every N+ area within LU.b of a substrate tie.
        tap(row, AXIS, rail)
        half = len(devices) // 2
        for start, part in ((2.2, devices[:half]), (AXIS + 1.4, devices[half:])):
            for index, (device, flip) in enumerate(part):
                place(row, start + index * DEVICE, device, flip)
    else:
        x = centred(devices)
        for device, flip in devices:
            if device is not None:
                place(row, x, device, flip)
            x += DEVICE

    if pmos_row:
        box(NWELL, row.left, row.y - 0.31, row.right, row.well_top + 0.31)

    # one track a net above the row
    nets = []
    for net, _, _ in row.terminals:
        if net not in nets:
            nets.append(net)
    if kind == "columns":
        # The data line takes the top track, so that every bitline and select spine crosses it in
        # the DL rows and the DLB rows alike.
        nets.sort(key=lambda n: (n != rail, n in ("DL", "DLB"), n.startswith("SEL")))
    levels, outer, inner = [], [], []
    for net in nets:
        partner = MIRROR.get(net)
        if net in [n for level in levels + outer + inner for n in level]:
            continue
        if partner in nets and apart(row, net, partner):
            levels.append((net, partner))
        elif partner in nets and net not in ("OUTL", "OUTR"):
            outer.append((net,))
            inner.insert(0, (partner,))
        else:
            levels.append((net,))

    # The latch nodes sit between the rail and a second rail track, so that both see the same
    # neighbours. Any other order left OUTL with more coupling to the rails than OUTR. Pairs that
    # cannot share a track are nested between two more rail tracks for the same reason.
    if ("OUTL",) in levels and ("OUTR",) in levels:
        rest = [level for level in levels if level not in ((rail,), ("OUTL",), ("OUTR",))]
        levels = [(rail,), ("OUTL",), ("OUTR",), ()] + rest
        if outer:
            levels += outer + inner + [()]
    elif outer:
        levels += [()] + outer + inner + [()]
    row.shields = []
    row.track = {}
    base = row.top + 0.5
    for index, level in enumerate(levels):
        if not level:
            row.shields.append(base + index * TRACK)
        for net in level:
            row.track[net] = base + index * TRACK
    row.channel_top = base + (len(levels) - 1) * TRACK + 0.1
    rows.append(row)
    y = row.channel_top + 0.9

# ------------------------------------------------------------------------------
# Spines: one Metal4 line a net that leaves its row
# ------------------------------------------------------------------------------
rows_of = {}
for row in rows:
    for net in row.track:
        rows_of.setdefault(net, set()).add(row.name)
for net, _, _ in heads:
    rows_of.setdefault(net, set()).add("ladder")

PORTS = ["BL3", "BL2", "BL1", "BL0", "BLB3", "BLB2", "BLB1", "BLB0", "DL", "DLB", "A0", "A1", "CSEL_EN",
         "PRE_N", "SAE", "SELL1", "SELL0", "SELR1", "SELR0", "DOUT", "VDD", "VSS"]
CAPS = [("XCF", "VF", 6.0, 1.6), ("XCC", "VC", 6.0, 10.4), ("XCGL", "VGL", 4.0, 19.2), ("XCGR", "VGR", 4.0, 27.6)]
CAP_Y = 2.0

spines = {}   # net: [x]
taken = []
local = set()   # spines that only join a capacitor to the first row


def claim(net, x):
    spines.setdefault(net, []).append(x)
    taken.append(x)


def free(x):
    return all(abs(x - other) >= TRACK for other in taken)


# columns first, bitlines straight up to the array edge
for column in range(4):
    claim("BL%d" % column, COLUMN_X + column * COLUMN)
    claim("BLB%d" % column, COLUMN_X + column * COLUMN + 2 * TERMINAL)

# data lines and latch nodes about the axis, the data lines outside the bitlines so that no bitline
# spine runs beside one of them and not the other
for offset, (left, right) in ((0.7, ("OUTL", "OUTR")), (5.82, ("DL", "DLB")), (1.7, ("VGL", "VGR")),
                              (3.5, ("NL", "NR"))):
    claim(left, AXIS - offset)
    claim(right, AXIS + offset)
claim("TAIL", AXIS)
claim("SAE", AXIS - 1.2)
claim("SAE", AXIS + 1.2)

# Column selects between the columns' own bitlines, so that each sees one select at one pitch.
for column in range(4):
    claim("SEL%d" % column, COLUMN_X + column * COLUMN + TERMINAL)

# Every bitline spine has a VDD shield one pitch outside it, so that a bitline and its complement
# each see their select on one side and a quiet rail on the other. The outermost two shields also
# fence the data lines towards the bitlines. A switching line in a gap between columns couples into
# one bitline of a pair only (10.9 fF of SEL_N against 0.3 fF on the first drawing), which a read
# takes as an offset.
SHIELD = 4.86
BITLINE_SHIELDS = []
for column in range(4):
    BITLINE_SHIELDS.append(COLUMN_X + column * COLUMN - TRACK)
    BITLINE_SHIELDS.append(COLUMN_X + column * COLUMN + 2 * TERMINAL + TRACK)
assert abs(BITLINE_SHIELDS[0] - (AXIS - SHIELD)) < 1e-9 and abs(BITLINE_SHIELDS[-1] - (AXIS + SHIELD)) < 1e-9
taken.extend(BITLINE_SHIELDS)

# Outside the fences: a slot kept empty beside each data line, then PRE_N as a mirrored pair and
# the select complements, SEL_N0 and SEL_N1 left and SEL_N2 and SEL_N3 right. PRE_N is still
# during a read and so screens each data line from the selects beyond it.
for side in (-1, 1):
    taken.append(AXIS + side * 6.3)
    claim("PRE_N", AXIS + side * 6.78)
for column, x in enumerate((-7.74, -7.26, 7.26, 7.74)):
    claim("SEL_N%d" % column, AXIS + x)

# capacitor plates
for name, net, size, x in CAPS:
    claim(net, x + size - 1.0)
    local.add((net, x + size - 1.0))
    taken.append(x + size / 2)
# ladder ends: the left heads run left, and the VF heads of the short strips run right
claim("VDD", 0.4)
claim("VSS", 0.88)
claim("VC", 1.36)
claim("VF", LADDER_X + 6.0 + 1.0)
claim("VSS", WIDTH - 0.4)

for net in sorted(rows_of, key=lambda n: (-len(rows_of[n]), n)):
    own = [x for x in spines.get(net, []) if (net, x) not in local]
    if own or (len(rows_of[net]) < 2 and net not in PORTS):
        continue
    xs = [x for row in rows for n, x, _ in row.terminals if n == net]
    want = sum(xs) / len(xs) if xs else AXIS
    partner = [x for x in spines.get(MIRROR.get(net), []) if (MIRROR[net], x) not in local]
    if partner and free(2 * AXIS - partner[0]):
        claim(net, 2 * AXIS - partner[0])
        continue
    side = -1 if net in LEFT_SIDE else 1 if net in MIRROR else 0
    x = min((round(0.6 + k * TRACK, 3) for k in range(int((WIDTH - 1.2) / TRACK))),
            key=lambda x: (not free(x), side * (x - AXIS) < 0, abs(x - want)))
    claim(net, x)

# ------------------------------------------------------------------------------
# Wiring: stubs on Metal2, tracks on Metal3, spines on Metal4
# ------------------------------------------------------------------------------
reach = {}   # net: [ymin, ymax] of its spine
CROSSING = ("SEL_N", "PRE_N", "CSEL_EN", "A0", "A1", "S0M", "S1M", "S2M", "S3M")


def touch(net, y):
    low, high = reach.get(net, (y, y))
    reach[net] = (min(low, y), max(high, y))


for row in rows:
    for net, track_y in row.track.items():
        xs = [x for n, x, _ in row.terminals if n == net]
        joined = [x for x in spines.get(net, []) if row is rows[0] or (net, x) not in local]

        # Stubs of a pair on two tracks all rise to the upper one, so that both nets' stubs have
        # the same length and the same neighbours.
        stub_top = max(track_y, row.track.get(MIRROR.get(net), track_y))
        for n, x, y in row.terminals:
            if n == net:
                box(METAL2, x - 0.1, y - 0.15, x + 0.1, stub_top + 0.15)
                via23(x, track_y)

        # A blind data-line stub one column past the last, so that the outer bitline has a data-line
        # stub on both sides like every other bitline.
        if net in ("DL", "DLB") and row.name.startswith("gate"):
            x = min(xs) - COLUMN if net == "DL" else max(xs) + COLUMN
            y = [ty for n, _, ty in row.terminals if n == net][0]
            box(METAL2, x - 0.1, y - 0.15, x + 0.1, track_y + 0.15)
            via23(x, track_y)
            xs = xs + [x]
        ends = xs + joined

        # A switching track that crosses the column block crosses all of it, so that it crosses
        # every bitline and its complement alike.
        if net.startswith(CROSSING) and min(ends) < BITLINE_SHIELDS[-1] and max(ends) > BITLINE_SHIELDS[0]:
            ends += [BITLINE_SHIELDS[0], BITLINE_SHIELDS[-1]]

        # a pair's tracks are mirror images, each as long as the longer of the two
        partner = MIRROR.get(net)
        if partner is not None and row is not rows[0]:
            if partner in row.track:
                ends += [2 * AXIS - x for n, x, _ in row.terminals if n == partner]
                ends += [2 * AXIS - x for x in spines.get(partner, []) if (partner, x) not in local]
            else:
                ends += [2 * AXIS - x for x in ends]
        left, right = min(ends) - 0.15, max(ends) + 0.15
        if right - left < 0.8:
            left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
        box(METAL3, left, track_y - 0.1, right, track_y + 0.1)
        for x in joined:
            via34(x, track_y)
            touch(net, track_y)

# second rail tracks, joined to the rail's spines
for row in rows:
    for shield in row.shields:
        rail = "VDD" if row.pmos else "VSS"
        xs = spines[rail]
        box(METAL3, min(xs + [row.left]) - 0.15, shield - 0.1, max(xs + [row.right]) + 0.15, shield + 0.1)
        for x in xs:
            via34(x, shield)
            touch(rail, shield)

# ladder heads to their spines
for net, x, y in heads:
    if net not in spines:
        continue
    via12(x, y)
    via23(x, y)
    square(METAL2, x, y, 0.4)
    target = min((s for s in spines[net] if (net, s) not in local), key=lambda s: abs(s - x))
    box(METAL3, min(x, target) - 0.15, y - 0.1, max(x, target) + 0.15, y + 0.1)
    via34(target, y)
    touch(net, y)

# ------------------------------------------------------------------------------
# MIM capacitors over the ladder: Metal5 bottom plate at VSS, TopMetal1 top plate
# ------------------------------------------------------------------------------


def mim(x, y, size, net, pad_x):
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

    # bottom plate up to the VSS track of the first row
    track_y = rows[0].track["VSS"]
    link = x + size / 2
    via45(link, y + size / 2)
    via34(link, track_y)
    box(METAL4, link - 0.1, y + size / 2 - 0.15, link + 0.1, track_y + 0.15)
    links.append(("VSS", link, y + size / 2 - 0.15, track_y + 0.15))


links = []
for name, net, size, x in CAPS:
    pad_x = min(spines[net], key=lambda s: abs(s - (x + size - 1.0)))
    mim(x, CAP_Y, size, net, pad_x)

lines = list(links)
for net, xs in spines.items():
    if net not in reach:
        continue
    low, high = reach[net]
    if net in MIRROR and MIRROR[net] in reach:
        low, high = min(low, reach[MIRROR[net]][0]), max(high, reach[MIRROR[net]][1])
    if net.startswith("BL"):
        low = min(reach[n][0] for n in reach if n.startswith("BL"))
    for x in xs:
        bottom, top = low, rows[-1].channel_top + 0.8 if net.startswith("BL") else high
        if (net, x) in local:
            bottom, top = CAP_Y + 4.0, rows[0].track[net]
        box(METAL4, x - 0.1, bottom - 0.15, x + 0.1, top + 0.15)
        lines.append((net, x, bottom - 0.15, top + 0.15))

# bitline and data-line shields from the data-line precharge to the top of the bitlines, tied to the
# VDD tracks they cross
first = [row for row in rows if row.name == "data_precharge"][0]
shield_top = rows[-1].channel_top + 0.8 + 0.15
for x in BITLINE_SHIELDS:
    box(METAL4, x - 0.1, first.track["VDD"] - 0.15, x + 0.1, shield_top)
    lines.append(("VDD", x, first.track["VDD"] - 0.15, shield_top))
    for row in rows:
        if "VDD" in row.track and first.track["VDD"] <= row.track["VDD"] <= shield_top:
            via34(x, row.track["VDD"])

# spines of two nets must keep their pitch wherever they run side by side
for index, (net, x, low, high) in enumerate(lines):
    for other, x2, low2, high2 in lines[index + 1:]:
        if other != net and abs(x - x2) < TRACK - 0.01 and low < high2 + 0.3 and low2 < high + 0.3:
            raise SystemExit(f"spines of {net} and {other} overlap at x {x:.2f}")

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
for net in PORTS:
    if net in spines and net in reach:
        x = spines[net][0]
        y = rows[-1].channel_top + 0.8 if net.startswith("BL") else reach[net][1]
        label(METAL4, x, y, net)
    else:
        row = [r for r in rows if net in r.track][0]
        x = [x for n, x, _ in row.terminals if n == net][0]
        label(METAL3, x, row.track[net], net)

library = gdstk.Library("sahrix", unit=1e-6, precision=1e-9)
library.add(cell)
OUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(OUT)
