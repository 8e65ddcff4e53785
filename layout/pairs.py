#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# pairs.py  Capacitance balance of the core's differential pairs
#-------------------------------------------------------------------------------
"""Usage: pairs.py EXTRACTED.spice [CORE.gds]

Sums the extracted capacitors of each net of a differential pair and prints the
pair's totals, their mismatch and every neighbour that couples into the two
nets unequally, then the wiring figures of the core against their targets and,
with the GDS, its area. Exits 1 on an unreadable netlist or GDS.
"""

import collections
import sys
from pathlib import Path

# The extraction keeps port names and prefixes internal nets with their instance.
PAIRS = ([("DL", "DLB"), ("xsa_outl", "xsa_outr"), ("xsa_nl", "xsa_nr"), ("xsa_rstn", "xsa_setn"),
          ("xsa_qb", "xsa_q")]
         + [(f"BL{column}", f"BLB{column}") for column in range(4)])
SHOWN_FF = 0.05

# nets drawn as mirror images, so that left's coupling to one is compared with right's to the other
MIRRORED = PAIRS + [("vgl", "vgr"), ("xsa_pl", "xsa_pr"), ("xsa_rst", "xsa_set"),
                    ("xsa_rstm", "xsa_setm"), ("xsa_rstk", "xsa_setk"), ("xsa_qbm", "xsa_qm"), ("xlad_gls", "xlad_grs"),
                    ("xlad_gli", "xlad_gri"), ("SELL0", "SELR0"), ("SELL1", "SELR1")]
MIRROR = {left: right for left, right in MIRRORED}
MIRROR.update({right: left for left, right in MIRRORED})

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# wiring targets of the drawn core, fF and um2
WIRING_FF       = 350.0
LATCH_NODE_FF   = 8.0
SELECT_FF       = 10.0
PRE_N_FF        = 20.0
BITLINE_FF      = 6.0
BITLINE_TO_SWITCHING_FF = 0.5
DATA_LINE_DIFFERENCE_FF = 0.04
TAP_SWITCHING_FF = 1.0
TAP_PAIR_FF     = 1.0
AREA_UM2        = 3000.0

LATCH_NODES = ["xsa_outl", "xsa_outr"]
SELECTS = [f"xmux_sel{column}" for column in range(4)] + [f"xmux_sel_n{column}" for column in range(4)]
BITLINES = [f"BL{column}" for column in range(4)] + [f"BLB{column}" for column in range(4)]
TAPS = ("vgl", "vgr")

# Nets that hold still while a read develops: rails, bitlines and data lines, the ladder and its
# codes. Every other net counts as switching.
QUIET = {"VDD", "VSS", "DL", "DLB", "vgl", "vgr", "SELL0", "SELL1", "SELR0", "SELR1"} | set(BITLINES)
QUIET_PREFIXES = ("xlad_", "net_")

# The pass-gate taps are high-impedance, so every net but the rails, the two ladder taps and the
# other pass-gate tap counts against them, the selector codes and ladder nodes included.
TAP_QUIET = {"VDD", "VSS", "xlad_vf", "xlad_vc"}


class NetlistError(ValueError):
    pass


#-------------------------------------------------------------------------------
# Netlist
#-------------------------------------------------------------------------------

def farads(text):
    text = text.lower()
    if text.endswith("ff"):
        text = text[:-1]
    scale = 1.0
    if text and text[-1] in UNITS:
        scale = UNITS[text[-1]]
        text = text[:-1]
    return float(text) * scale


def coupling(lines):
    """net: {neighbour: fF} from the C lines of a netlist."""
    table = collections.defaultdict(lambda: collections.defaultdict(float))
    count = 0
    for number, line in enumerate(lines, 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise NetlistError(f"line {number}: not 'Cname a b value': {line.strip()}")
        _, first, second, value = fields
        try:
            femto = farads(value) * 1e15
        except ValueError:
            raise NetlistError(f"line {number}: value {value} unreadable") from None
        table[first][second] += femto
        table[second][first] += femto
        count += 1
    if not count:
        raise NetlistError("no capacitors in the netlist")
    return table


#-------------------------------------------------------------------------------
# Balance
#-------------------------------------------------------------------------------

def balance(table, left, right):
    """(left total, right total, mismatch in %, [(neighbour, left fF, right fF)]).

    A neighbour drawn as a mirror image is compared with its image on the right side.
    """
    for net in (left, right):
        if net not in table:
            raise NetlistError(f"net {net} has no capacitance in the netlist")
    total_left = sum(table[left].values())
    total_right = sum(table[right].values())
    mismatch = 200.0 * (total_left - total_right) / (total_left + total_right)
    unequal = []
    for net in sorted(set(table[left]) - {left, right}):
        image = MIRROR.get(net, net)
        a, b = table[left][net], table[right].get(image, 0.0)
        if abs(a - b) > SHOWN_FF:
            unequal.append((net if image == net else f"{net}/{image}", a, b))
    for net in sorted(set(table[right]) - {left, right}):
        image = MIRROR.get(net, net)
        if image not in table[left] and table[right][net] > SHOWN_FF:
            unequal.append((net if image == net else f"{image}/{net}", 0.0, table[right][net]))
    return total_left, total_right, mismatch, unequal


def report(table):
    lines = []
    for left, right in PAIRS:
        total_left, total_right, mismatch, unequal = balance(table, left, right)
        lines.append(f"{left:9s} {total_left:7.2f} fF  {right:9s} {total_right:7.2f} fF  "
                     f"mismatch {mismatch:+5.2f} %  coupled {table[left].get(right, 0.0):.2f} fF")
        for net, a, b in unequal:
            lines.append(f"    {net:16s} {a:6.2f} {b:6.2f} {a - b:+6.2f}")
    total = sum(sum(row.values()) for row in table.values()) / 2
    lines.append(f"wiring   {total:.1f} fF in all")
    return "\n".join(lines)


#-------------------------------------------------------------------------------
# Wiring figures
#-------------------------------------------------------------------------------

def switching(net):
    return net not in QUIET and not net.startswith(QUIET_PREFIXES)


def total(table, net):
    if net not in table:
        raise NetlistError(f"net {net} has no capacitance in the netlist")
    return sum(table[net].values())


def worst_bitline_coupling(table):
    """(fF, bitline, net): the largest coupling from a bitline to a switching net."""
    worst = (0.0, None, None)
    for bitline in BITLINES:
        for net, femto in table.get(bitline, {}).items():
            if switching(net) and femto > worst[0]:
                worst = (femto, bitline, net)
    return worst


def worst_data_line_difference(table):
    """(fF, net): DL's coupling to a switching net less DLB's to its image, largest in size."""
    for net in ("DL", "DLB"):
        total(table, net)
    worst = (0.0, None)
    nets = set(table["DL"]) | {MIRROR.get(net, net) for net in table["DLB"]}
    for net in sorted(nets):
        if not switching(net):
            continue
        difference = table["DL"].get(net, 0.0) - table["DLB"].get(MIRROR.get(net, net), 0.0)
        if abs(difference) > abs(worst[0]):
            worst = (difference, net)
    return worst


def tap_coupling(table, tap):
    """(fF, net, fF): the tap's coupling to all switching nets, and its largest such neighbour."""
    total(table, tap)
    other = TAPS[1 - TAPS.index(tap)]
    nets = {net: femto for net, femto in table[tap].items() if net not in TAP_QUIET | {tap, other}}
    if not nets:
        return 0.0, None, 0.0
    worst = max(sorted(nets), key=lambda net: nets[net])
    return sum(nets.values()), worst, nets[worst]


def area(path):
    """Bounding box of the GDS's top cell in um2."""
    import gdstk
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise NetlistError(f"{path}: not a readable GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1 or tops[0].bounding_box() is None:
        raise NetlistError(f"{path}: needs one top cell with shapes")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def figures(table, area_um2=None):
    """[(name, value, limit)] for every wiring target, each a maximum."""
    rows = [("wiring in all, fF", sum(sum(row.values()) for row in table.values()) / 2, WIRING_FF)]
    rows += [(f"{net}, fF", total(table, net), LATCH_NODE_FF) for net in LATCH_NODES]
    rows += [(f"{net}, fF", total(table, net), SELECT_FF) for net in SELECTS]
    rows.append(("PRE_N, fF", total(table, "PRE_N"), PRE_N_FF))
    rows += [(f"{net}, fF", total(table, net), BITLINE_FF) for net in BITLINES]
    femto, bitline, net = worst_bitline_coupling(table)
    rows.append((f"bitline to switching ({bitline}/{net}), fF", femto, BITLINE_TO_SWITCHING_FF))
    difference, net = worst_data_line_difference(table)
    rows.append((f"DL less DLB to one switching net ({net}), fF", abs(difference), DATA_LINE_DIFFERENCE_FF))
    for tap in TAPS:
        femto, net, largest = tap_coupling(table, tap)
        rows.append((f"{tap} to switching nets (most {net} {largest:.2f}), fF", femto, TAP_SWITCHING_FF))
    total(table, TAPS[1])
    rows.append(("vgl to vgr, fF", table["vgl"].get("vgr", 0.0), TAP_PAIR_FF))
    if area_um2 is not None:
        rows.append(("area, um2", area_um2, AREA_UM2))
    return rows


def targets(rows):
    return "\n".join(f"{name:50s} {value:9.3f}  max {limit:g}  {'met' if value <= limit else 'missed'}"
                     for name, value, limit in rows)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (1, 2):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        table = coupling(Path(arguments[0]).read_text().splitlines())
        size = area(arguments[1]) if len(arguments) == 2 else None
        print(report(table))
        print(targets(figures(table, size)))
    except (OSError, NetlistError) as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
