"""Latch-up tie distance of a drawn block: LU.b of the kit's layout rules, section 7.2.

The rule asks that every portion of N+Activ inside the p-well lie within 20 um of a pSD-PWell
tie. The layers are derived as the kit's KLayout deck derives them:

    pwell    = extent - PWell:block - NWell - the edge of DigiSub
    nactiv   = Activ - (pSD + nSD:block)
    ptap     = Activ & pSD & pwell         (the ties)
    nact_fet = nactiv & pwell              (the N+Activ that the rule covers)

The deck flags an N+Activ shape only when no part of it comes within 20 um of a tie. Here each
point counts: a tie grown by d covers every point within d of it, so the farthest point of
nact_fet from a tie is the smallest d whose grown ties cover all of nact_fet. The ties are grown
by a Minkowski sum with a regular polygon inscribed in the circle of radius d, which never covers
a point farther than d, and d is found by bisection to within RESOLUTION_UM. The figure is therefore
never below the true distance, and above it by at most RESOLUTION_UM plus the polygon's shortfall
(d times 1 - cos(pi/SIDES), 24 nm at 20 um).

Run it as python -m mullion_bench.latchup [--report FILE] a.gds b.gds ... It prints one line
a block and exits 1 if any block misses the limit or cannot be checked: a missing or unreadable
file, no N+Activ in the p-well or no tie at all.
"""

import argparse
import math
import os
import sys

import klayout.db as db

LIMIT_UM = 20.0          # LU.b, the kit's layout rules, section 7.2
RESOLUTION_UM = 0.005    # bisection stops within 5 nm
SIDES = 64               # sides of the polygon that stands for the circle

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


class LatchupError(ValueError):
    pass


def layer_region(layout, cell, layer):
    """All shapes of one GDS layer under the cell, flattened and merged."""
    index = layout.find_layer(*layer)
    region = db.Region()
    if index is not None:
        region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def derive(layout, cell):
    """N+Activ in the p-well and the substrate ties, as the kit's deck derives them."""
    if layout.find_layer(*ACTIV) is None:
        raise LatchupError("no Activ layer (1/0)")
    if layout.find_layer(*PSD) is None:
        raise LatchupError("no pSD layer (14/0), so no substrate tie")
    extent = db.Region(cell.bbox())
    digisub = layer_region(layout, cell, DIGISUB)
    digisub_edge = digisub - digisub.sized(-1)
    pwell = extent - layer_region(layout, cell, PWELL_BLOCK) - layer_region(layout, cell, NWELL)
    pwell -= digisub_edge
    activ = layer_region(layout, cell, ACTIV)
    psd = layer_region(layout, cell, PSD)
    nactiv = activ - (psd + layer_region(layout, cell, NSD_BLOCK))
    ptap = activ & psd & pwell
    nact_fet = nactiv & pwell
    return nact_fet, ptap


def disc(radius_dbu):
    """A regular polygon inside the circle of the radius, in database units."""
    inner = radius_dbu - 1
    points = [db.Point(round(inner * math.cos(2 * math.pi * k / SIDES)),
                       round(inner * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def uncovered(nact_fet, ptap, radius_dbu):
    """The part of nact_fet farther than the radius from every tie."""
    grown = ptap.minkowski_sum(disc(radius_dbu)) if radius_dbu > 1 else ptap.dup()
    grown.merge()
    return nact_fet - grown


def farthest_um(nact_fet, ptap, dbu):
    """Distance of the farthest point of nact_fet from the nearest tie, in um."""
    if nact_fet.is_empty():
        raise LatchupError("no N+Activ in the p-well")
    if ptap.is_empty():
        raise LatchupError("no pSD-PWell tie")
    box = (nact_fet + ptap).bbox()
    high = math.hypot(box.width(), box.height()) + 2
    low = 0.0
    step = RESOLUTION_UM / dbu
    if not uncovered(nact_fet, ptap, high).is_empty():
        raise LatchupError("the grown ties do not cover the block's own extent")
    while high - low > step:
        middle = (low + high) / 2
        if uncovered(nact_fet, ptap, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def check(path, limit_um=LIMIT_UM):
    """(cell name, farthest distance in um, portions beyond the limit) of one GDS file."""
    if not os.path.isfile(path):
        raise LatchupError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LatchupError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupError(f"{path}: {len(tops)} top cells, expected one")
    cell = tops[0]
    nact_fet, ptap = derive(layout, cell)
    distance = farthest_um(nact_fet, ptap, layout.dbu)
    beyond = uncovered(nact_fet, ptap, limit_um / layout.dbu)
    return cell.name, distance, beyond.count()


def run(paths, report=None, limit_um=LIMIT_UM):
    """Check each file, print and write one line each; 1 if any misses or cannot be checked."""
    if not paths:
        print("latchup: no GDS file given", file=sys.stderr)
        return 1
    lines = []
    failed = False
    for path in paths:
        try:
            name, distance, beyond = check(path, limit_um)
        except LatchupError as error:
            lines.append(f"{os.path.basename(path)} error {error}")
            failed = True
            continue
        verdict = "pass" if beyond == 0 else "fail"
        failed |= verdict == "fail"
        lines.append(f"{name} farthest {distance:.3f} um limit {limit_um:.1f} um "
                     f"beyond {beyond} {verdict}")
    text = "".join(f"LU.b {line}\n" for line in lines)
    print(text, end="")
    if report:
        with open(report, "w", encoding="utf-8") as handle:
            handle.write(text)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="*", help="drawn blocks' GDS files")
    parser.add_argument("--report", help="file for the lines printed")
    args = parser.parse_args(argv)
    return run(args.gds, args.report)


if __name__ == "__main__":
    sys.exit(main())
