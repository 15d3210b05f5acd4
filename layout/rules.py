#!/usr/bin/env python3
"""Two of the kit's rules measured on a GDS with klayout.db: LU.b and the space beside wide metal.

python3 layout/rules.py GDS [--cell TOP]: one line a rule, the violations below it; exit 0 only if all pass.
"""
import argparse
import math
import sys

import klayout.db as db

# From the kit's layer file
LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

LU_B = 20.0     # LU.b: max. space from any portion of N+Activ in PWell to a pSD-PWell tie, um
STEP = 0.005    # resolution of a reported LU.b distance, um

# Space beside a wide line: (rule, layer, line wider than, parallel run above, min. space), um.
# TM2.bR is a recommended rule: the kit deck checks it only when asked for recommended rules.
WIDE = ([("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
        + [r for n in range(2, 6) for r in ((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
                                            (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6))]
        + [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)])


class RuleError(Exception):
    pass


def load(path, cell=None):
    """Read a GDS; return (dbu, {layer name: merged Region of the flattened top cell})."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise RuleError(f"cannot read {path}: {err}") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise RuleError(f"no cell {cell} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        top = tops[0]
    layers = {}
    for name, (num, dt) in LAYERS.items():
        index = layout.find_layer(num, dt)
        layers[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return layout.dbu, layers


def circle(r):
    # Inscribed 128-gon: a grown tie falls short of the true circle by up to 0.03 %, so a distance
    # reads up to 0.03 % long.
    return db.Polygon([db.Point(round(r * math.cos(math.pi * k / 64)),
                                round(r * math.sin(math.pi * k / 64))) for k in range(128)])


def farthest(nplus, ties, lo, hi, step):
    """Smallest d (dbu, to within step) with every point of nplus within d of a tie; so at hi, not at lo."""
    while hi - lo > step:
        mid = (lo + hi) // 2
        if (nplus - ties.minkowski_sum(circle(mid))).is_empty():
            hi = mid
        else:
            lo = mid
    return hi


def lu_b(layers, dbu):
    """LU.b. Return (ok, summary, violations)."""
    activ = layers["Activ"]
    if activ.is_empty():
        return False, "no Activ (1/0) in the layout", []
    # The kit deck's derivations: N+ = Activ not pSD, not nSD.block; tie = Activ and pSD; both in
    # PWell = not NWell, not PWell.block. The deck asks no Cont on a tie, and neither does this.
    # The deck also cuts PWell at DigiSub borders (a 1 nm gap); that only splits N+ regions, and
    # here they stay whole.
    pwell_not = layers["NWell"] + layers["PWell.block"]
    nplus = activ - layers["pSD"] - layers["nSD.block"] - pwell_not
    ties = (activ & layers["pSD"]) - pwell_not
    n = nplus.count()
    if n == 0:
        return True, "0 N+ regions", []
    if ties.is_empty():
        return False, f"{n} N+ regions and no substrate tie", []
    limit, step = round(LU_B / dbu), max(1, round(STEP / dbu))
    box = nplus.bbox() + ties.bbox()
    # Any N+ point lies within the diagonal of a tie; 1 % more covers the 128-gon's shortfall.
    reach = math.ceil(1.01 * math.hypot(box.width(), box.height())) + 1
    # Differs from the kit deck: the deck flags an N+ region only when no part of it comes within
    # 20 um of a tie (nact_fet.not_interacting(ptap sized 20 um)). The rule asks it of any portion,
    # and so does this: a region fails when its farthest point is more than 20 um from every tie.
    beyond = nplus - ties.minkowski_sum(circle(limit))
    bad = sorted(nplus.overlapping(beyond).each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    violations, worst = [], 0
    for poly in bad:
        d = farthest(db.Region(poly), ties, limit, reach, step)
        worst = max(worst, d)
        violations.append(f"N+ {poly.bbox().to_dtype(dbu)}: farthest point {d * dbu:.3f} um from a tie")
    if not bad:
        worst = farthest(nplus, ties, 0, limit, step)
    summary = f"{n} N+ regions, worst distance {worst * dbu:.3f} um"
    return not bad, summary + (f", {len(bad)} beyond {LU_B:g} um" if bad else ""), violations


def wide_space(layers, dbu, rule, layer, width, run, space):
    """Space beside lines wider than width over a parallel run above run. Return (ok, summary, violations)."""
    metal = layers[layer]
    if all(layers[m].is_empty() for m in METALS):
        return False, "no metal on any layer", []
    if metal.is_empty():
        return True, f"no {layer}", []
    # TM2.bR does not apply to wide lines in an inductor (IND), as in the kit deck.
    lines = metal - layers["IND"] if rule == "TM2.bR" else metal
    # Wide part: what survives shrinking by half the width and growing back (the kit deck's way);
    # a line exactly `width` wide vanishes, so wider means strictly wider.
    half = round(width / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return True, f"no {layer} line wider than {width:g} um", []

    def pairs(d):
        # Euclidian space between any line and a wide part, counted where one edge projects more
        # than `run` onto the other, as the kit deck does. Differs from the kit deck: shielding is
        # off. With it on, a wide line's own edge shields its wide part, and two wide lines side by
        # side are never measured; the deck flags only a wide line against a narrow one.
        found = metal.separation_check(wide, round(d / dbu), False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        # The check reports each pair of wide lines twice, once from either side.
        boxes = {(ep.bbox().left, ep.bbox().bottom, ep.bbox().right, ep.bbox().top, ep.distance())
                 for ep in found.each()}
        return [(db.Box(*b[:4]).to_dtype(dbu), b[4] * dbu) for b in sorted(boxes)]

    bad = pairs(space)
    if bad:
        return False, f"spaces below {space:g} um: {len(bad)}", [
            f"space {d:.3f} um at {box}" for box, d in bad]
    near = pairs(2 * space)
    closest = f"closest {min(d for _, d in near):.3f} um" if near else f"none below {2 * space:g} um"
    return True, f"{wide.count()} wide parts, {closest}", []


def run(path, cell=None):
    """Every rule on one GDS: [(rule, ok, summary, violations)]. Raises RuleError on unreadable input."""
    dbu, layers = load(path, cell)
    results = [("LU.b", *lu_b(layers, dbu))]
    results += [(rule[0], *wide_space(layers, dbu, *rule)) for rule in WIDE]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of SG13G2 on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the single top cell)")
    args = parser.parse_args(argv)
    try:
        results = run(args.gds, args.cell)
    except RuleError as err:
        print(f"FAIL: {err}")
        return 2
    for rule, ok, summary, violations in results:
        print(f"rule {rule}: {'pass' if ok else 'FAIL'} ({summary})")
        for v in violations:
            print(f"  {v}")
    return 0 if all(r[1] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
