#!/usr/bin/env python3
"""Two of the kit's rules, measured on a GDS by our own code: LU.b and the wide-metal spacings."""

import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# WIDE-METAL SPACING
# (rule, metals, line wider than, parallel run above, least space), all in um
SPACING = [
    ("M1.wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("Mx.wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mx.huge", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]
LATCHUP_UM = 20.0


class RuleError(Exception):
    pass


def read(path):
    """The top cell of a GDS, and its layout."""
    if not pathlib.Path(path).is_file():
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return round(value / layout.dbu)


# LU.b
def latchup(layout, top):
    """Worst distance in um from any N+ active outside an NWell to the nearest substrate tie.

    N+ is active without pSD; a tie is pSD active outside every NWell. The distance is found by
    growing the ties until they cover all N+, to 10 nm.
    """
    active = region(layout, top, ACTIV)
    if active.is_empty():
        raise RuleError("the layout has no active area")
    well = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    nplus = active - psd - well
    ties = (active & psd) - well
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return float("inf")

    def covered(distance):
        return (nplus - ties.sized(um(layout, distance))).is_empty()

    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, 2 * high
        if high > 1e4:
            return float("inf")
    while high - low > 0.01:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


# WIDE-METAL SPACING
def wide_spacing(layout, top, rule):
    """Places where a line wider than the rule's width lies closer than its space to other metal
    of the same layer, over a parallel run above the rule's length. Returns (um, x, y) each."""
    name, metals, width, run, space = rule
    found = []
    for metal in metals:
        shapes = region(layout, top, METALS[metal])
        if shapes.is_empty():
            continue
        half = um(layout, width) // 2 + 1
        wide = shapes.sized(-half).sized(half) & shapes
        if wide.is_empty():
            continue
        pairs = shapes.space_check(um(layout, space), False, db.Metrics.Projection, None, um(layout, run))
        near_wide = wide.sized(1)
        for pair in pairs.each():
            if db.Edges([pair.first]).inside_part(near_wide).is_empty() and \
                    db.Edges([pair.second]).inside_part(near_wide).is_empty():
                continue
            centre = pair.bbox().center()
            found.append((pair.distance() * layout.dbu, centre.x * layout.dbu, centre.y * layout.dbu))
    return found


def main(arguments):
    if len(arguments) != 1:
        raise RuleError("usage: rules.py LAYOUT.gds")
    layout, top = read(arguments[0])
    failed = False
    worst = latchup(layout, top)
    verdict = "met" if worst <= LATCHUP_UM else "VIOLATED"
    failed |= worst > LATCHUP_UM
    print(f"LU.b  N+ outside NWell to nearest substrate tie: worst {worst:.2f} um, at most {LATCHUP_UM:g} um: {verdict}")
    for rule in SPACING:
        found = wide_spacing(layout, top, rule)
        failed |= bool(found)
        name, metals, width, run, space = rule
        print(f"{name}  lines wider than {width:g} um, run above {run:g} um, space at least {space:g} um "
              f"({', '.join(metals)}): {len(found)} violations")
        for distance, x, y in found[:10]:
            print(f"    {distance:.3f} um at ({x:.3f}, {y:.3f})")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuleError as error:
        sys.exit(f"rules: {error}")
