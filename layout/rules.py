#!/usr/bin/env python3
# LU.b and the wide-metal spacing rules of SG13G2, measured on a GDS with KLayout's database.

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# Layers as the kit's KLayout deck reads them (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)

LU_DISTANCE = 20.0
CIRCLE_POINTS = 256

# Margins are reported for pairs up to this far beyond the rule's space
WINDOW = 1.0
LISTED_AT_MOST = 20


@dataclass(frozen=True)
class Spacing:
    rule: str
    width: float
    run: float
    space: float


def thin_metal(index):
    return [Spacing(f"M{index}.e", 0.39, 1.0, 0.24), Spacing(f"M{index}.f", 10.0, 10.0, 0.6)]


METALS = [
    ("metal1", (8, 0), [Spacing("M1.e", 0.3, 1.0, 0.22), Spacing("M1.f", 10.0, 10.0, 0.6)]),
    ("metal2", (10, 0), thin_metal(2)),
    ("metal3", (30, 0), thin_metal(3)),
    ("metal4", (50, 0), thin_metal(4)),
    ("metal5", (67, 0), thin_metal(5)),
    ("topmetal2", (134, 0), [Spacing("TM2.bR", 5.0, 50.0, 5.0)]),
]


class LayoutError(Exception):
    pass


# Reading

def load(path, top_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        raise LayoutError(f"cannot read {path}: {error}")

    tops = list(layout.each_top_cell())
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top_name}")
        return layout, cell
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops) or "none"
        raise LayoutError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
    return layout, layout.cell(tops[0])


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def microns(layout, value):
    return round(value / layout.dbu)


def where(layout, box):
    center = box.center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f})"


# LU.b

def disk(layout, radius_um):
    radius = radius_um / layout.dbu
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                       for step in range(CIRCLE_POINTS)])


def beyond(layout, areas, ties, radius_um):
    """Parts of areas farther than radius_um from every tie."""
    if ties.is_empty():
        return areas.dup()
    if radius_um <= 0:
        return areas - ties
    return areas - ties.minkowski_sum(disk(layout, radius_um))


def farthest(layout, areas, ties, outside):
    """Largest distance from a point of areas to the nearest tie, by bisection to one grid step."""
    if outside.is_empty():
        low, high = 0.0, LU_DISTANCE
    else:
        low, areas = LU_DISTANCE, outside
        box = (areas + ties).bbox()
        high = (box.width() + box.height()) * layout.dbu

    # Only what is still beyond low matters, and only ties that can reach it within high
    while high - low > layout.dbu:
        middle = (low + high) / 2
        near = ties.interacting(areas.extents(microns(layout, high)))
        remainder = beyond(layout, areas, near, middle)
        if remainder.is_empty():
            high = middle
        else:
            low, areas = middle, remainder
    return high


def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    digisub = region(layout, cell, DIGISUB)

    # Derivations of the kit's deck
    pwell = (db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
             - (digisub - digisub.sized(-microns(layout, 0.001))))
    nactiv = activ - (psd + region(layout, cell, NSD_BLOCK))
    ties = (activ & psd & pwell).merged()
    areas = (nactiv & pwell).merged()

    # The deck flags only areas with no part within 20 um; we flag any part beyond it.
    outside = beyond(layout, areas, ties, LU_DISTANCE).merged()
    if areas.is_empty():
        worst = 0.0
    elif ties.is_empty():
        worst = math.inf
    else:
        worst = farthest(layout, areas, ties, outside)
    return worst, [polygon.bbox() for polygon in outside.each()], areas.count(), ties.count()


# Wide-metal spacing

def wide(layout, metal, width):
    half = microns(layout, width / 2)
    return metal.sized(-half).sized(half)


def pairs(layout, metal, wide_part, spacing, distance):
    return metal.separation_check(wide_part, microns(layout, distance),
                                  min_projection=microns(layout, spacing.run + 0.001))


def spacing_check(layout, cell, layer, rules, exclude=None):
    metal = region(layout, cell, layer)
    worst = None
    violations = []
    for spacing in rules:
        wide_part = wide(layout, metal - exclude if exclude is not None else metal, spacing.width)
        if wide_part.is_empty():
            continue
        violations += [(spacing, pair) for pair in pairs(layout, metal, wide_part, spacing, spacing.space).each()]
        for pair in pairs(layout, metal, wide_part, spacing, spacing.space + WINDOW).each():
            margin = pair.distance() * layout.dbu - spacing.space
            if worst is None or margin < worst[0]:
                worst = (margin, spacing, pair)
    return worst, violations


# Report

def measure(path, top_name=None):
    layout, cell = load(path, top_name)
    lines = []
    failures = 0
    measured = 0

    worst, outside, areas, ties = latchup(layout, cell)
    measured += areas + ties
    lines.append(f"LU.b: {areas} N+ areas outside the n-well, {ties} substrate ties")
    lines.append(f"lu_worst_um = {worst:.3f}" if math.isfinite(worst) else "lu_worst_um = inf")
    lines.append(f"lu_violations = {len(outside)}")
    lines += [f"  LU.b: N+ beyond {LU_DISTANCE:g} um of a tie at {where(layout, box)}" for box in outside[:LISTED_AT_MOST]]
    failures += len(outside)

    ind = region(layout, cell, IND)
    for name, layer, rules in METALS:
        measured += region(layout, cell, layer).count()
        worst, violations = spacing_check(layout, cell, layer, rules, exclude=ind if name == "topmetal2" else None)
        if worst is None:
            lines.append(f"{name}: no wide line within {WINDOW:g} um of another shape")
            lines.append(f"{name}_margin_um = none")
        else:
            margin, spacing, pair = worst
            lines.append(f"{name}: worst space {margin + spacing.space:.3f} um under {spacing.rule} "
                         f"({spacing.space:g} um) at {where(layout, pair.bbox())}")
            lines.append(f"{name}_margin_um = {margin:.3f}")
        lines.append(f"{name}_violations = {len(violations)}")
        lines += [f"  {spacing.rule}: space {pair.distance() * layout.dbu:.3f} um against {spacing.space:g} um "
                  f"at {where(layout, pair.bbox())}" for spacing, pair in violations[:LISTED_AT_MOST]]
        failures += len(violations)

    if not measured:
        raise LayoutError(f"{path}: cell {cell.name} has no shapes on the measured layers")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        lines, failures = measure(args.gds, args.top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    print(f"rules: {failures} violation{'s' if failures != 1 else ''}" if failures else "rules: no violations")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
