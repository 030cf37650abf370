#!/usr/bin/env python3
"""KOTAR layout rules."""

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, as in the kit's KLayout deck
LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "ind": (27, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "metal4": (50, 0),
    "digisub": (60, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2")

# LU.b reach from a substrate tie, in um
TIE_REACH = 20.0
DISK_VERTICES = 360

# wide-metal rules: layer, rule, line wider than, parallel run more than, least space (um)
WIDE_RULES = (
    ("metal1", "M1.e", 0.30, 1.0, 0.22),
    ("metal1", "M1.f", 10.0, 10.0, 0.60),
    *((f"metal{n}", f"M{n}.e", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *((f"metal{n}", f"M{n}.f", 10.0, 10.0, 0.60) for n in range(2, 6)),
    ("topmetal2", "TM2.bR", 5.0, 50.0, 5.00),
)


class RuleError(Exception):
    pass


def progress(text):
    print(f"rules: {text}", file=sys.stderr, flush=True)


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no such file: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if cell_name is None:
        tops = list(layout.top_cells())
        if not tops:
            raise RuleError(f"{path} has no top cell")
        if len(tops) > 1:
            names = " ".join(sorted(cell.name for cell in tops))
            raise RuleError(f"{path} has several top cells ({names}), choose one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell_name)
        if top is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    return layout, top


def flatten(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(top.begin_shapes_rec(index))
        regions[name].merge()

    # Refuse a cell without Activ or Metal1, because a layer that was never
    # drawn (or drawn under another number) would pass every rule with zero.
    for name in ("activ", "metal1"):
        if regions[name].is_empty():
            layer, datatype = LAYERS[name]
            raise RuleError(f"cell {top.name} has no shapes on {name} ({layer}/{datatype})")
    return regions


def disk(radius):
    # Put the vertices on the circle, one on every axis, so the reach is exact
    # along x and y and short by under 2 nm elsewhere, well inside the 5 nm grid.
    points = []
    for k in range(DISK_VERTICES):
        angle = 2 * math.pi * k / DISK_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b_violations(regions, extent, dbu):
    chip = db.Region(extent)

    # derive PWell as the kit's deck does
    digisub = regions["digisub"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - regions["pwell_block"] - regions["nwell"] - digisub_gap

    # split active area into N+ and P+
    activ = regions["activ"]
    nactiv = activ - (regions["psd"] + regions["nsd_block"])
    pactiv = activ & regions["psd"]
    ptap = pactiv & pwell
    nact_fet = (nactiv & pwell).merged()

    # find N+ area out of reach of every tie
    if ptap.is_empty():
        return nact_fet.count()
    reach = ptap.minkowski_sum(disk(round(TIE_REACH / dbu))).merged()
    beyond = nact_fet - reach
    return nact_fet.overlapping(beyond).count()


def wide_metal_violations(regions, dbu):
    counts = {}
    for metal in METALS:
        lines = regions[metal]
        markers = db.Region()
        for layer, rule, width, run, space in WIDE_RULES:
            if layer != metal:
                continue

            # open the layer by half the width to keep only the wide lines
            source = lines - regions["ind"] if rule == "TM2.bR" else lines
            half = round(width / 2 / dbu)
            wide = source.sized(-half).sized(half) & lines

            # measure space beside wide lines over a run above the limit
            limit = round(space / dbu)
            least_run = round(run / dbu) + 1
            beside = lines.separation_check(wide, limit, False, db.Region.Projection, None, least_run, None)
            markers += beside.polygons()

            # The separation check is shielded by a wide line's own edges, so it
            # misses two wide lines side by side. Check the wide lines alone too.
            facing = wide.space_check(limit, False, db.Region.Projection, None, least_run, None)
            markers += facing.polygons()

        # Count merged markers, because a gap between two wide lines is found
        # from both sides and a gap under both rules is found twice.
        counts[metal] = markers.merged().count()
    return counts


def parse(argv):
    parser = argparse.ArgumentParser(description="Count LU.b and wide-metal spacing violations in a GDS cell.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="extracted netlist that must hold the cell as a subcircuit")
    return parser.parse_args(argv)


def check_netlist(path, cell):
    """Fail unless the netlist defines the cell, so the figures belong to the layout that was extracted."""
    if not path.strip():
        raise RuleError("the netlist path is empty (is SIGNOFF_NETLIST set?)")
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RuleError(f"cannot read the netlist {path}: {error.strerror}") from None
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE | re.MULTILINE)
    if not pattern.search(text):
        raise RuleError(f"the netlist {path} has no subcircuit {cell}")


def main(argv=None):
    args = parse(argv)
    try:
        progress(f"reading {args.gds}")
        layout, top = load(args.gds, args.cell)
        if args.netlist is not None:
            progress(f"checking that {args.netlist} holds {top.name}")
            check_netlist(args.netlist, top.name)

        progress(f"flattening {top.name}")
        regions = flatten(layout, top)

        progress("checking LU.b")
        lu_b = lu_b_violations(regions, top.bbox(), layout.dbu)

        progress("checking wide-metal spacing")
        wide = wide_metal_violations(regions, layout.dbu)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_violations = {lu_b}")
    for metal in METALS:
        print(f"wide_metal_{metal}_violations = {wide[metal]}")
    print(f"wide_metal_violations = {sum(wide.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
