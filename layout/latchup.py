"""Latch-up reach of drawn cells: how far any part of a MOS active lies from its tie.

The kit's rules LU.a and LU.b: every part of P+Activ in NWell lies within 20 um of an
nSD-NWell tie, and every part of N+Activ in PWell within 20 um of a pSD-PWell tie. The
kit's KLayout deck flags an active only when no part of it comes within 20 um of a tie,
so a long active with ties at its ends can pass there and still break the rule in its
middle. This check measures each part. Layers and derivations are the deck's:

    nactiv = Activ - (pSD + nSD:block)       pactiv = Activ & pSD
    pwell  = extent - PWell:block - NWell
    LU.a:  pactiv & NWell  to  nactiv & NWell  (ntap)
    LU.b:  nactiv & pwell  to  pactiv & pwell  (ptap)

The reach is the smallest r for which the ties grown by a disc of radius r cover the
actives. The disc is a 256-gon inside the circle, so a reach is never understated; it
is found to 5 nm by bisection.

    python3 layout/latchup.py GDS ...    one line per cell and rule; exit 1 on a miss
"""
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LIMIT_UM = {"LU.a": 20.0, "LU.b": 20.0}
DISC_SIDES = 256
RESOLUTION_UM = 0.005


class LayoutError(Exception):
    pass


def disc(radius):
    """Polygon inside the circle of this radius (database units), corners on it."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISC_SIDES))) for k in range(DISC_SIDES)]
    return db.Polygon(points)


def uncovered(actives, ties, radius):
    """Parts of actives farther than radius (database units) from every tie."""
    if radius <= 0:
        return actives - ties
    return actives - ties.minkowski_sum(disc(radius))


def reach(actives, ties, dbu):
    """Largest distance in um from a part of actives to the nearest tie; inf with no tie."""
    if actives.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    # no active lies farther from a tie than the diagonal of their common box, and the
    # disc holds the circle of radius * cos(pi / sides)
    box = (actives + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISC_SIDES)) + 2
    step = max(1, round(RESOLUTION_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(actives, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def regions(path):
    """The top cell's name, database unit and the rule's actives and ties, by rule."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]

    def layer(pair):
        index = layout.find_layer(*pair)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    activ = layer(ACTIV)
    if activ.is_empty():
        raise LayoutError(f"{path}: no Activ in {top.name}")
    if not layer(DIGISUB).is_empty():
        raise LayoutError(f"{path}: DigiSub is drawn, and this check does not derive its gap")
    psd, nwell = layer(PSD), layer(NWELL)
    nactiv = activ - (psd + layer(NSD_BLOCK))
    pactiv = activ & psd
    pwell = db.Region(top.bbox()) - layer(PWELL_BLOCK) - nwell
    rules = {
        "LU.a": (pactiv & nwell, nactiv & nwell),
        "LU.b": (nactiv & pwell, pactiv & pwell),
    }
    return top.name, layout.dbu, rules


def check(path):
    """Rows (cell, rule, reach in um, limit, actives, ties, places out of reach)."""
    cell, dbu, rules = regions(path)
    rows = []
    for rule, (actives, ties) in rules.items():
        limit = LIMIT_UM[rule]
        found = reach(actives, ties, dbu)
        far = uncovered(actives, ties, limit / dbu).merged() if not ties.is_empty() else actives.merged()
        places = [((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)
                  for box in (polygon.bbox() for polygon in far.each())]
        rows.append((cell, rule, found, limit, actives.count(), ties.count(), places))
    return rows


def main(paths):
    if not paths:
        print("usage: latchup.py GDS ...", file=sys.stderr)
        return 2
    missed = 0
    for path in paths:
        try:
            rows = check(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        for cell, rule, found, limit, actives, ties, places in rows:
            verdict = "pass" if found <= limit else "MISS"
            print(f"{cell} {rule} reach {found:.3f} um of {limit:g} ({actives} actives, {ties} ties) {verdict}")
            for x, y in places:
                print(f"  out of reach near ({x:.3f}, {y:.3f})")
            missed += found > limit
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
