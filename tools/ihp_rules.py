#!/usr/bin/env python3
"""ihp_rules: the project's own measurement of two IHP SG13G2 layout rules on a GDS.

    python3 tools/ihp_rules.py GDS [--top CELL]

Reads GDS with the klayout module, takes the top cell with all its children flattened, prints
`name = value` lines and exits 0 when both rules are met, 1 when one is violated, 2 when it cannot
measure: a missing or unreadable file, no such top cell (or, without --top, not exactly one), no
shape on Activ, or no shape on any metal. Rule names, values and layers are those of the kit's
layout rules (SG13G2 Layout Rules, 7.2 Latch-up, 5.16 Metal1, 5.17 Metaln, 5.25 TopMetal2) and
of its KLayout DRC deck's derived layers.

LU.b, "max. space from any portion of N+Activ inside PWell to a pSD-PWell tie is 20 um".
  PWell is everywhere in the cell's box outside NWell, PWell:block and the 1 nm edge of DigiSub;
  N+ is Activ outside pSD and nSD:block, inside PWell; a tie is Activ inside pSD, inside PWell
  (the deck's nact_fet and ptap; like the deck, a tie needs no contact here). A tie reaches
  distance d when it is grown by a 128-sided polygon with its corners on a circle of radius d
  (Minkowski sum), so d is Euclidean and never over-stated by more than 0.03 %. Unlike the deck,
  which flags only an N+ shape that no grown tie touches, every part of the N+ must be inside the
  20 um reach, as the rule says.
    lub_max_um      the largest distance from any point of N+ to its nearest tie: the least d
                    whose reach covers all N+, by bisection to 1 nm (none: no N+, or no tie)
    lub_violations  N+ shapes (merged) with any part beyond 20 um
Wide-metal spacing: the space beside a line wider than w is at least s over a parallel run above r.
  A line's wide part is what survives an opening by w (shrunk by w/2, grown back by w/2): a line
  of width w or less vanishes, a wider one comes back whole. A separation check of all the metal
  against that wide part with Euclidean distance finds the gaps, and a projection filter keeps
  those whose facing edges overlap by more than r: the gap beside a wide line over a run above r,
  as the rule reads and as the deck draws it, but without shielding: shielded, the metal's own
  copy of a wide line hides it, and a gap between two wide lines is never seen (the deck's
  check misses it so). Unshielded, a gap measured through a third line is longer than the gap to
  that line, which is flagged too: the least space and the verdict stay, though the two markers
  may merge into one violation.
  The rules (kit name, w, r, s in um):
    mN_wide        Metal1 M1.e 0.3/1/0.22; Metal2-5 Mn.e 0.39/1/0.24
    mN_10um_wide   Metal1-5 M1.f, Mn.f 10/10/0.6
    tm2_wide       TopMetal2 TM2.bR 5/50/5, its wide part outside IND, as in the deck (a
                   recommended rule in the kit; required here by the specification)
  For each: _wide_lines, the wide parts (merged); _violations, the gaps under s (the markers of
  both directions merged, so a gap between two wide lines counts once); _min_space_um, the
  smallest such gap beside a wide line found within 4 s. It is `none` when there is no wide line,
  or no neighbour within 4 s over such a run, with the reason after a `#`: never a made-up 0.
"""
import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:  # a check that can't run fails
    print("ihp_rules: cannot measure: the klayout Python module is not installed", file=sys.stderr)
    sys.exit(2)

# (layer, datatype), as the kit's DRC deck reads them
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB, IND = (1, 0), (14, 0), (7, 21), (31, 0), \
    (46, 21), (60, 0), (27, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
          "tm1": (126, 0), "tm2": (134, 0)}  # TopMetal1: no wide-line rule, read only
LU_B = 20.0
# name, kit rule, metal, width above, run above, least space (um)
WIDE_RULES = [("m1", "M1.e", "m1", 0.30, 1.0, 0.22)] + \
    [(f"m{n}", f"M{n}.e", f"m{n}", 0.39, 1.0, 0.24) for n in range(2, 6)] + \
    [(f"m{n}_10um", f"M{n}.f", f"m{n}", 10.0, 10.0, 0.60) for n in range(1, 6)] + \
    [("tm2", "TM2.bR", "tm2", 5.0, 50.0, 5.0)]
DISK_SIDES = 128


class RulesError(Exception):
    """The file cannot be measured."""


def load(path, top=None):
    if not os.path.isfile(path):
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise RulesError(f"{path}: unreadable: {e}")
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RulesError(f"{path}: {len(tops)} top cells; name one with --top")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise RulesError(f"{path}: no cell {top}")
    return layout, cell


def region(layout, cell, ld):
    index = layout.find_layer(*ld)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(r):
    """A polygon with its corners on a circle of radius r (dbu)."""
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / DISK_SIDES)),
                                round(r * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])


def lu_b(layout, cell):
    dbu = layout.dbu
    get = lambda ld: region(layout, cell, ld)  # noqa: E731
    activ, psd, digisub = get(ACTIV), get(PSD), get(DIGISUB)
    digisub_edge = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = db.Region(cell.bbox()) - get(PWELL_BLOCK) - get(NWELL) - digisub_edge
    nplus = ((activ - (psd + get(NSD_BLOCK))) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()
    out = {"lub_nplus_parts": nplus.count(), "lub_ties": ties.count()}
    if nplus.is_empty():
        return out | {"lub_max_um": "none  # no N+ outside an n-well", "lub_violations": 0}, True
    if ties.is_empty():
        return out | {"lub_max_um": "none  # no substrate tie",
                      "lub_violations": nplus.count()}, False
    uncovered = lambda d: nplus - ties.minkowski_sum(disk(d))  # noqa: E731
    lo, hi = 0, 2 * math.ceil(math.hypot(cell.bbox().width(), cell.bbox().height())) + 2
    if not uncovered(hi).is_empty():
        raise RulesError("LU.b: ties grown by twice the cell's diagonal do not cover the N+")
    while hi - lo > 1:  # bisection: covered at hi, not at lo
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if uncovered(mid).is_empty() else (mid, hi)
    bad = nplus.overlapping(uncovered(round(LU_B / dbu))).count()
    return out | {"lub_max_um": f"{hi * dbu:.3f}", "lub_violations": bad}, bad == 0


def wide_space(layout, cell, name, metal, width, run, space):
    dbu = layout.dbu
    lines = region(layout, cell, METALS[metal])
    wide_of = lines - region(layout, cell, IND) if metal == "tm2" else lines
    h = round(width / 2 / dbu)
    wide = wide_of.sized(-h).sized(h).merged()
    name += "_wide"
    out = {f"{name}_lines": wide.count()}
    if wide.is_empty():
        return out | {f"{name}_violations": 0, f"{name}_min_space_um": "none  # no wide line"}, True

    def gaps(d):
        return lines.separation_check(wide, round(d / dbu), metrics=db.Metrics.Euclidian,
                                      min_projection=round(run / dbu) + 1, shielded=False)
    bad = gaps(space).polygons().merged().count()
    found = [ep.distance() for ep in gaps(4 * space).each()]
    least = f"{min(found) * dbu:.3f}" if found else \
        f"none  # no neighbour within {4 * space:g} um over a run above {run:g} um"
    return out | {f"{name}_violations": bad, f"{name}_min_space_um": least}, bad == 0


def measure(path, top=None):
    """All figures as (name, value) pairs, and whether every rule is met."""
    layout, cell = load(path, top)
    if region(layout, cell, ACTIV).is_empty():
        raise RulesError(f"{path}: no shape on Activ {ACTIV} in {cell.name}: "
                         "LU.b cannot be measured")
    if all(region(layout, cell, ld).is_empty() for ld in METALS.values()):
        raise RulesError(f"{path}: no shape on any metal in {cell.name}: "
                         "spacing cannot be measured")
    figures, met = lu_b(layout, cell)
    for name, _, metal, width, run, space in WIDE_RULES:
        f, ok = wide_space(layout, cell, name, metal, width, run, space)
        figures |= f
        met = met and ok
    return {"top": cell.name} | figures, met


def main(argv=None):
    ap = argparse.ArgumentParser(description="IHP SG13G2 rules LU.b and wide-metal spacing")
    ap.add_argument("gds")
    ap.add_argument("--top")
    args = ap.parse_args(argv)
    try:
        figures, met = measure(args.gds, args.top)
    except RulesError as e:
        print(f"ihp_rules: cannot measure: {e}", file=sys.stderr)
        return 2
    for k, v in figures.items():
        print(f"{k} = {v}")
    print(f"ihp_rules = {'met' if met else 'VIOLATED'}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
