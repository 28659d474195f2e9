#!/usr/bin/env python3
"""Largest distance from N+ active outside the n-well to the nearest substrate tie (LU.b)."""
import math
import sys

import klayout.db as db

from gds import RuleError, drawn, open_cell, parse_arguments

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# the disc lies at most 1.5 nm inside its circle at 20 um
SIDES = 256


def diffusions(layout, cell):
    """N+ active in the p-well and the p-well ties, derived as in the kit's DRC deck."""
    activ = drawn(layout, cell, ACTIV)
    psd = drawn(layout, cell, PSD)
    nwell = drawn(layout, cell, NWELL)
    digisub = drawn(layout, cell, DIGISUB)

    # pwell = extent - PWell.block - NWell - the 1 nm rim of DigiSub
    chip = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = chip - drawn(layout, cell, PWELL_BLOCK) - nwell - digisub_gap

    # nactiv = Activ - (pSD + nSD.block), pactiv = Activ & pSD
    nactiv = activ - (psd + drawn(layout, cell, NSD_BLOCK))
    pactiv = activ & psd

    # nact_fet = nactiv & pwell, ptap = pactiv & pwell
    return nactiv & pwell, pactiv & pwell


def disc(radius):
    """Polygon inside the circle of this radius (dbu), to keep the distance on the safe side."""
    inner = radius - 1
    points = [db.Point(round(inner * math.cos(2 * math.pi * step / SIDES)),
                       round(inner * math.sin(2 * math.pi * step / SIDES)))
              for step in range(SIDES)]
    return db.Polygon(points)


def largest_distance(nplus, ties):
    """Smallest radius (dbu) at which the grown ties cover every point of N+."""
    def covered(radius):
        return (nplus - ties.minkowski_sum(disc(radius))).is_empty()

    box = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(1.001 * math.hypot(box.width(), box.height())) + 2
    if not covered(high):
        raise RuleError("N+ not covered by ties grown across the whole layout")

    # the kit's deck grows the ties in octagon steps and flags only N+ shapes that miss them
    # entirely, so the radius is bisected here until a disc grow covers every part of N+
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def main():
    arguments = parse_arguments(__doc__)
    try:
        layout, cell = open_cell(arguments)
        nplus, ties = diffusions(layout, cell)
        if nplus.is_empty():
            raise RuleError(f"{arguments.gds}: cell {arguments.top} has no N+ active outside NWell")
        if ties.is_empty():
            raise RuleError(f"{arguments.gds}: cell {arguments.top} has no substrate tie")
        distance = largest_distance(nplus, ties) * layout.dbu
    except RuleError as error:
        print(f"rule_lub: {error}", file=sys.stderr)
        return 1

    print(f"lub_max_um = {distance:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
