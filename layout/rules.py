#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py    latch-up tie distance and wide-line spacing
# ------------------------------------------------------------------------------
# Run by $PYTHON_EXE, which has the klayout module:
#
#     $PYTHON_EXE layout/rules.py build/gds/core.gds [--cell core]
#     $PYTHON_EXE layout/rules.py --report build/antenna/REPORT.lyrdb
#
# Rule names and layer algebra follow the SG13G2 layout rules (sections 5.16,
# 5.17, 5.25 and 7.2) as the kit's KLayout DRC deck derives them.

import argparse
import math
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

from gdsfile import read_cell
from layers import ACTIV, DIGISUB, IND, METAL1, METAL2, METAL3, METAL4, METAL5, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK, TOP_METAL2

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

METAL = {
    "M1":  METAL1,
    "M2":  METAL2,
    "M3":  METAL3,
    "M4":  METAL4,
    "M5":  METAL5,
    "TM2": TOP_METAL2,
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
# Wide-line spacing: (rule, metal, wider than um, run above um, space um).

LU_B_UM      = 20.0
CIRCLE_SIDES = 256

WIDE_LINES = [
    ("M1.e",   "M1",   0.30,  1.0, 0.22),
    ("M1.f",   "M1",  10.0,  10.0, 0.60),
    *[rule for n in range(2, 6) for rule in (
        (f"M{n}.e", f"M{n}",  0.39,  1.0, 0.24),
        (f"M{n}.f", f"M{n}", 10.0,  10.0, 0.60))],
    ("TM2.bR", "TM2",  5.0,  50.0, 5.00),
]


class RulesError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(gds, cell_name=None):
    layout, top = read_cell(gds, cell_name, RulesError)
    if top.bbox().empty():
        raise RulesError(f"{gds}: the cell {top.name} holds no shapes")

    def region(layer):
        index = layout.find_layer(*layer)
        found = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        return found.merged()

    return layout.dbu, region


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
# N+ Activ is Activ outside pSD and nSD:block. It is judged where it lies in
# PWell, which the deck takes as everything outside NWell, PWell:block and the
# edge of DigiSub. A substrate tie is P+ Activ (Activ in pSD) in that PWell.
# Every part of the N+ area must lie within 20 um, so the ties grow by a circle
# of that radius whose corners lie on it, which errs on the strict side.

def latch_up(dbu, region):
    activ, psd = region(ACTIV), region(PSD)
    digisub = region(DIGISUB)
    extent = db.Region(activ.bbox().enlarged(1, 1))
    p_well = extent - region(PWELL_BLOCK) - region(NWELL) - (digisub - digisub.sized(-1))
    n_plus = (activ - psd - region(NSD_BLOCK)) & p_well
    ties = (activ & psd) & p_well

    radius = LU_B_UM / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    return n_plus.interacting(n_plus - reach).count()


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------
# As in the deck: the wide part of a metal is what survives an opening by half
# the width, and every metal edge that faces it closer than the space over a
# projection longer than the run is a violation. The deck's separation sees
# only spaces between separate lines, so a notch inside one line is counted
# too where one of its sides runs along the wide part for longer than the run.

def wide_line(dbu, region, metal, wider, run, space):
    lines = region(METAL[metal])
    if metal == "TM2":
        lines = lines - region(IND)
    half = round(wider / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    distance, projection = round(space / dbu), round(run / dbu) + 1
    found = lines.separation_check(wide, distance, False, db.Region.Euclidian, None, projection, None).count()

    sides = wide.edges()
    for pair in lines.notch_check(distance, False, db.Region.Euclidian, None, projection, None).each():
        if any((db.Edges([edge]) & sides).length() >= projection for edge in (pair.first, pair.second)):
            found += 1
    return found


# ------------------------------------------------------------------------------
# Reports of the kit's KLayout decks
# ------------------------------------------------------------------------------
# A report lists its rules as categories and each violation as an item that
# names its category. The count is read from the items, so a report that the
# deck's own summary might misread is still judged.

def report_counts(path):
    """{rule: violations} of every category in a KLayout report database."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RulesError(f"{path} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as failure:
        raise RulesError(f"{path} cannot be read: {failure}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise RulesError(f"{path} is no KLayout report database")

    def names(node, prefix=""):
        for category in node.findall("category"):
            name = prefix + (category.findtext("name") or "").strip("'")
            yield name
            yield from names(category.find("categories") or ElementTree.Element("none"), name + ".")

    counts = dict.fromkeys(names(root.find("categories")), 0)
    for item in root.find("items").findall("item"):
        name = (item.findtext("category") or "").strip("'")
        counts[name] = counts.get(name, 0) + 1
    return counts


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def measure(gds, cell_name=None):
    dbu, region = read(gds, cell_name)
    counts = {"LU.b": latch_up(dbu, region)}
    for rule, metal, wider, run, space in WIDE_LINES:
        counts[rule] = wide_line(dbu, region, metal, wider, run, space)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a GDS, or a deck's report")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--cell")
    parser.add_argument("--report", help="count the violations in a KLayout report database instead")
    args = parser.parse_args(argv)
    try:
        if args.report:
            counts = report_counts(args.report)
            if not counts:
                raise RulesError(f"{args.report} lists no rule")
        elif args.gds:
            counts = measure(args.gds, args.cell)
        else:
            raise RulesError("give a GDS or --report")
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for rule, count in counts.items():
        print(f"{rule:<8} {count}")
    total = sum(counts.values())
    print(f"rules: {total} violations in {args.report or args.gds}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
