#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# rules.py  Latch-up tie distance and wide-metal spacing
#-------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

#-------------------------------------------------------------------------------
# SG13G2 layers
#-------------------------------------------------------------------------------

# Numbers as in the kit's layer properties and DRC layer definitions. Activ is
# the only required layer, because without it there is no device to judge. A
# design may leave out any other layer, and the report lists what was found.
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "nSD":         (7, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}
REQUIRED = ("Activ",)
GDS_HEADER = b"\x00\x06\x00\x02"

#-------------------------------------------------------------------------------
# Rule values
#-------------------------------------------------------------------------------

# Values in um from the rule table of the kit's KLayout DRC deck.
LU_B_UM = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    space: float
    width: float
    run: float


SPACING_RULES = (
    SpacingRule("M1.e",   "Metal1",    0.22,  0.30,  1.0),
    SpacingRule("M1.f",   "Metal1",    0.60, 10.0,  10.0),
    SpacingRule("M2.e",   "Metal2",    0.24,  0.39,  1.0),
    SpacingRule("M2.f",   "Metal2",    0.60, 10.0,  10.0),
    SpacingRule("M3.e",   "Metal3",    0.24,  0.39,  1.0),
    SpacingRule("M3.f",   "Metal3",    0.60, 10.0,  10.0),
    SpacingRule("M4.e",   "Metal4",    0.24,  0.39,  1.0),
    SpacingRule("M4.f",   "Metal4",    0.60, 10.0,  10.0),
    SpacingRule("M5.e",   "Metal5",    0.24,  0.39,  1.0),
    SpacingRule("M5.f",   "Metal5",    0.60, 10.0,  10.0),
    SpacingRule("TM2.bR", "TopMetal2", 5.00,  5.0,  50.0),
)

DISC_SIDES = 128
LU_RESOLUTION_UM = 0.005
MAX_STEPS = 40


class LayoutError(Exception):
    pass


#-------------------------------------------------------------------------------
# Reading
#-------------------------------------------------------------------------------

def read_layout(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDSII stream (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {error}") from error

    tops = list(layout.top_cells())
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    elif len(tops) == 1:
        cell = tops[0]
    elif not tops:
        raise LayoutError(f"{path}: no top cell")
    else:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), choose one with --cell")
    return layout, cell


def layer_regions(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        regions[name] = region
    for name in REQUIRED:
        if regions[name].is_empty():
            number, datatype = LAYERS[name]
            raise LayoutError(f"no {name} ({number}/{datatype}) shapes under {cell.name}")
    return regions


#-------------------------------------------------------------------------------
# LU.b
#-------------------------------------------------------------------------------

def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
              for k in range(DISC_SIDES)]
    return db.Polygon(points)


def grown(region, radius):
    if radius <= 0:
        return region.dup()
    return region.minkowski_sum(disc(radius)).merged()


def latchup_layers(regions, extent, dbu):
    """N+ outside any well and the substrate ties, derived as the kit's deck does."""
    digisub = regions["DigiSub"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = db.Region(extent) - regions["PWell.block"] - regions["NWell"] - digisub_gap
    nactiv = regions["Activ"] - (regions["pSD"] + regions["nSD.block"])
    pactiv = regions["Activ"] & regions["pSD"]
    return (nactiv & pwell).merged(), (pactiv & pwell).merged()


def farthest_distance(nplus, ties, resolution):
    """Least radius, within resolution, at which the grown ties cover every N+ point."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    box = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISC_SIDES)) + 2
    if not (nplus - grown(ties, high)).is_empty():
        raise LayoutError("LU.b search does not converge")
    if (nplus - ties).is_empty():
        return 0.0

    for _ in range(MAX_STEPS):
        if high - low <= resolution:
            return high
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    raise LayoutError(f"LU.b search took more than {MAX_STEPS} steps")


# The kit's deck flags only N+ shapes that touch no tie grown by 20 um, so a long
# strip with one end near a tie passes there. Here the grown ties are subtracted,
# which judges every part of the strip. The disc has its corners on the circle,
# so the grown tie falls short of 20 um by at most 6 nm between the corners.
def check_latchup(regions, extent, dbu):
    nplus, ties = latchup_layers(regions, extent, dbu)
    limit = round(LU_B_UM / dbu)
    violations = (nplus - grown(ties, limit)).merged()
    farthest = farthest_distance(nplus, ties, max(1, round(LU_RESOLUTION_UM / dbu)))
    return {
        "nplus": nplus.count(),
        "ties": ties.count(),
        "farthest": farthest * dbu,
        "violations": violations.count(),
        "boxes": [box.to_dtype(dbu) for box in (polygon.bbox() for polygon in violations.each())],
    }


#-------------------------------------------------------------------------------
# Wide-metal spacing
#-------------------------------------------------------------------------------

def wide_part(metal, rule, dbu, exclude):
    half = round(rule.width / 2 / dbu)
    return (metal - exclude).sized(-half).sized(half)


def space_check(metal, wide, distance, min_run):
    return metal.separation_check(wide, distance, False, db.Region.Euclidian, None, min_run, None)


def least_space(metal, wide, limit, min_run):
    """Least space of a flagged pair when the search distance is raised up to limit."""
    if space_check(metal, wide, limit, min_run).is_empty():
        return None
    low, high = 0, limit
    for _ in range(MAX_STEPS):
        if high - low <= 1:
            pairs = space_check(metal, wide, high, min_run)
            return min(pair.distance() for pair in pairs.each())
        middle = (low + high) // 2
        if space_check(metal, wide, middle, min_run).is_empty():
            low = middle
        else:
            high = middle
    raise LayoutError(f"spacing search took more than {MAX_STEPS} steps")


# Wide and parallel run as in the kit's deck: a line is wide where it survives
# shrinking and regrowing by half the width, and the run is the projection of
# one edge on the other, at least the rule's run plus 1 nm. TM2.bR is one of the
# deck's recommended rules and leaves inductor (IND) shapes out of the wide set.
def check_spacing(regions, rule, dbu):
    metal = regions[rule.layer]
    exclude = regions["IND"] if rule.layer == "TopMetal2" else db.Region()
    wide = wide_part(metal, rule, dbu, exclude)
    space = round(rule.space / dbu)
    min_run = round(rule.run / dbu) + 1

    markers = space_check(metal, wide, space, min_run).polygons().merged()
    least = least_space(metal, wide, 2 * space, min_run)
    return {
        "wide": wide.count(),
        "least": None if least is None else least * dbu,
        "search": 2 * rule.space,
        "violations": markers.count(),
        "boxes": [polygon.bbox().to_dtype(dbu) for polygon in markers.each()],
    }


#-------------------------------------------------------------------------------
# Report
#-------------------------------------------------------------------------------

def format_boxes(boxes, most=5):
    text = " ".join(f"({box.left:.3f},{box.bottom:.3f};{box.right:.3f},{box.top:.3f})"
                    for box in boxes[:most])
    if len(boxes) > most:
        text += f" and {len(boxes) - most} more"
    return text


def run(path, cell_name=None, out=None):
    out = out or sys.stdout
    layout, cell = read_layout(path, cell_name)
    dbu = layout.dbu
    regions = layer_regions(layout, cell)

    print(f"file       {path}", file=out)
    print(f"cell       {cell.name} (dbu {dbu:g} um)", file=out)
    found = [f"{name} {LAYERS[name][0]}/{LAYERS[name][1]} ({regions[name].count()} shapes)"
             for name in LAYERS if not regions[name].is_empty()]
    missing = [f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}"
               for name in LAYERS if regions[name].is_empty()]
    print(f"found      {', '.join(found)}", file=out)
    print(f"not found  {', '.join(missing) if missing else 'none'}", file=out)
    total = 0

    # latch-up
    latchup = check_latchup(regions, cell.bbox(), dbu)
    if latchup["nplus"] == 0:
        print("LU.b       no N+ outside NWell, 0 violations", file=out)
    else:
        print(f"LU.b       farthest N+ from a tie {latchup['farthest']:.3f} um "
              f"(limit {LU_B_UM:.3f} um), {latchup['nplus']} N+ areas, "
              f"{latchup['ties']} ties, {latchup['violations']} violations", file=out)
    if latchup["violations"]:
        print(f"           at {format_boxes(latchup['boxes'])}", file=out)
    total += latchup["violations"]

    # wide metal
    for rule in SPACING_RULES:
        label = f"{rule.name:<10} "
        if regions[rule.layer].is_empty():
            print(f"{label}no {rule.layer} in the file, 0 violations", file=out)
            continue
        result = check_spacing(regions, rule, dbu)
        if result["wide"] == 0:
            print(f"{label}no {rule.layer} line wider than {rule.width:g} um, 0 violations",
                  file=out)
            continue
        if result["least"] is None:
            least = f"no neighbour within {result['search']:.3f} um"
        else:
            least = f"least space {result['least']:.3f} um"
        print(f"{label}{least} beside {rule.layer} wider than {rule.width:g} um over a run "
              f"above {rule.run:g} um (limit {rule.space:.3f} um), "
              f"{result['violations']} violations", file=out)
        if result["violations"]:
            print(f"           at {format_boxes(result['boxes'])}", file=out)
        total += result["violations"]

    print(f"rules      {'FAIL' if total else 'PASS'}, {total} violations", file=out)
    return total


#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b and wide-metal spacing on an SG13G2 GDSII file.",
        epilog="Exits 1 on a violation and 2 on a file that cannot be judged: unreadable, "
               "no single top cell, or no Activ shapes.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check when the file has several top cells")
    args = parser.parse_args(argv)

    try:
        total = run(args.gds, args.cell)
    except Exception as error:
        print(f"rules      ERROR {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
