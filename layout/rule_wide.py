#!/usr/bin/env python3
"""Count the spaces beside wide metal lines that are below the specification's minimum."""
import sys

import klayout.db as db

from gds import RuleError, drawn, open_cell, parse_arguments

# layer, GDS layer/datatype, rules as (space, wider than, parallel run above) in um
LAYERS = [
    ("m1", (8, 0), [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]),
    ("m2", (10, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("m3", (30, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("m4", (50, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("m5", (67, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("tm2", (134, 0), [(5.0, 5.0, 50.0)]),
]


def markers(metal, space, width, run, dbu):
    """Areas between a wide line and the metal facing it, closer than space over more than run."""
    half = round(width / 2 / dbu)
    limit = round(space / dbu)
    least_run = round(run / dbu) + 1

    # wider than width: what survives an opening by half the width, as in the kit's deck
    wide = metal.sized(-half).sized(half)
    rest = metal - wide

    # wide against wide, then wide against the rest: a check of all metal against the wide part
    # lets each wide edge shield itself and misses the space between two wide lines
    options = dict(metrics=db.Region.Projection, min_projection=least_run,
                   zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    pairs = wide.space_check(limit, **options)
    pairs += wide.separation_check(rest, limit, **options)
    return pairs.polygons()


def main():
    arguments = parse_arguments(__doc__)
    try:
        layout, cell = open_cell(arguments)
        metals = [(name, drawn(layout, cell, number), rules) for name, number, rules in LAYERS]
        if all(metal.is_empty() for _, metal, _ in metals):
            raise RuleError(f"{arguments.gds}: cell {arguments.top} has no metal from Metal1 to TopMetal2")
    except RuleError as error:
        print(f"rule_wide: {error}", file=sys.stderr)
        return 1

    for name, metal, rules in metals:
        found = db.Region()
        for space, width, run in rules:
            found += markers(metal, space, width, run, layout.dbu)
        print(f"wide_{name}_violations = {found.merged().count()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
