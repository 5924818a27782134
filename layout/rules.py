#!/usr/bin/env python3
"""ketref's own LU.b and wide-metal check of a GDS: python3 layout/rules.py GDS [CELL] [--rules lu_b,wide_metal]"""
import argparse
import os
import sys

import klayout.db as db

# Layers (the kit's layer table): (layer, datatype), drawing purpose.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}

LU_B_UM = 20.0           # LU.b
LU_B_STEP_UM = 0.5       # the deck's growth step
OCTAGON = 1              # Region.sized mode: octagonal corners (the deck's octagon_limit)

# (figure name, metal, min space, width above which a line is wide, parallel run above which it counts)
WIDE_RULES = [("m1_e", "m1", 0.22, 0.3, 1.0), ("m1_f", "m1", 0.60, 10.0, 10.0)]
for _n in (2, 3, 4, 5):
    WIDE_RULES += [(f"m{_n}_e", f"m{_n}", 0.24, 0.39, 1.0), (f"m{_n}_f", f"m{_n}", 0.60, 10.0, 10.0)]
WIDE_RULES += [("tm2_br", "tm2", 5.0, 5.0, 50.0)]

RULES = ("lu_b", "wide_metal")


class CannotJudge(Exception):
    pass


def dbu_of(ly, um):
    return int(round(um / ly.dbu))


def flat(ly, cell, layer):
    """Every shape of (layer, datatype) under cell, flattened and merged."""
    index = ly.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def lu_b(ly, cell):
    activ = flat(ly, cell, ACTIV)
    if activ.is_empty():
        raise CannotJudge("LU.b: the layout has no Activ")
    psd = flat(ly, cell, PSD)
    nwell = flat(ly, cell, NWELL)
    digisub = flat(ly, cell, DIGISUB)
    digisub_rim = digisub - digisub.sized(-dbu_of(ly, 0.001))
    pwell = db.Region(cell.bbox()) - flat(ly, cell, PWELL_BLOCK) - nwell - digisub_rim
    nactiv = activ - (psd + flat(ly, cell, NSD_BLOCK))
    nact_fet = nactiv & pwell
    ptap = (activ & psd) & pwell
    grown = ptap.dup()
    for _ in range(int(round(LU_B_UM / LU_B_STEP_UM))):
        grown = grown.sized(dbu_of(ly, LU_B_STEP_UM), OCTAGON)
    far = nact_fet.not_interacting(grown)
    return {
        "lu_b_nplus_areas": nact_fet.merged().count(),
        "lu_b_substrate_ties": ptap.merged().count(),
        "lu_b_violations": far.merged().count(),
    }


def wide_metal(ly, cell):
    metal = {name: flat(ly, cell, layer) for name, layer in METALS.items()}
    if all(r.is_empty() for r in metal.values()):
        raise CannotJudge("wide-metal rules: the layout has no Metal1 to Metal5 nor TopMetal2")
    ind = flat(ly, cell, IND)
    figures = {}
    total = 0
    for name, layer, space, width, run in WIDE_RULES:
        lines = metal[layer]
        if lines.is_empty():
            figures[f"{name}_violations"] = 0
            continue
        base = lines - ind if layer == "tm2" else lines
        half = dbu_of(ly, width / 2)
        wide_edges = base.sized(-half).sized(half).edges()
        least_run = dbu_of(ly, run) + dbu_of(ly, 0.001)
        # The deck writes this as lines.sep(wide, ...), which finds nothing: each wide line's own copy
        # in `lines` lies on it and shields it (KLayout 0.30). The same measure without that: the
        # layer's space check over the run, keeping the pairs where one edge runs along a wide line
        # for at least the run.
        pairs = lines.space_check(dbu_of(ly, space), False, db.Region.Euclidian, None, least_run, None)
        count = 0
        for pair in pairs.each():
            if any((db.Edges([e]) & wide_edges).length() >= least_run for e in (pair.first, pair.second)):
                count += 1
        figures[f"{name}_violations"] = count
        total += count
    figures["wide_metal_violations"] = total
    return figures


def judge(path, cell_name=None, rules=RULES):
    if not os.path.isfile(path):
        raise CannotJudge(f"no such file: {path}")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as err:
        raise CannotJudge(f"can't read {path}: {err}")
    if cell_name:
        cell = ly.cell(cell_name)
        if cell is None:
            raise CannotJudge(f"no cell {cell_name} in {path}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            names = " ".join(c.name for c in tops) or "none"
            raise CannotJudge(f"{path} has {len(tops)} top cells ({names}): name one")
        cell = tops[0]
    figures = {}
    if "lu_b" in rules:
        figures.update(lu_b(ly, cell))
    if "wide_metal" in rules:
        figures.update(wide_metal(ly, cell))
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("gds")
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--rules", default=",".join(RULES), help="lu_b, wide_metal or both (default)")
    args = ap.parse_args(argv)
    rules = [r for r in args.rules.split(",") if r]
    unknown = [r for r in rules if r not in RULES]
    if unknown or not rules:
        print(f"rules.py: unknown rules {unknown}; known: {', '.join(RULES)}", file=sys.stderr)
        return 2
    try:
        figures = judge(args.gds, args.cell, rules)
    except CannotJudge as why:
        print(f"rules.py: can't judge: {why}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
