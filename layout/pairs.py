#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# pairs.py  Capacitance balance of the core's differential pairs
#-------------------------------------------------------------------------------
"""Usage: pairs.py EXTRACTED.spice

Sums the extracted capacitors of each net of a differential pair and prints the
pair's totals, their mismatch and every neighbour that couples into the two
nets unequally. Exits 1 on an unreadable netlist.
"""

import collections
import sys
from pathlib import Path

# The extraction keeps port names and prefixes internal nets with their instance.
PAIRS = ([("DL", "DLB"), ("xsa_outl", "xsa_outr"), ("xsa_nl", "xsa_nr")]
         + [(f"BL{column}", f"BLB{column}") for column in range(4)])
SHOWN_FF = 0.05

# nets drawn as mirror images, so that left's coupling to one is compared with right's to the other
MIRRORED = PAIRS + [("vgl", "vgr"), ("xsa_rstn", "xsa_setn"), ("xsa_rstm", "xsa_setm"),
                    ("xsa_qb", "xsa_q"), ("xsa_qbm", "xsa_qm"), ("xlad_gls", "xlad_grs"),
                    ("xlad_gli", "xlad_gri"), ("SELL0", "SELR0"), ("SELL1", "SELR1")]
MIRROR = {left: right for left, right in MIRRORED}
MIRROR.update({right: left for left, right in MIRRORED})

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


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


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        print(report(coupling(Path(arguments[0]).read_text().splitlines())))
    except (OSError, NetlistError) as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
