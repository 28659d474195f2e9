#!/usr/bin/env python3
"""Supply that each core's bank sees through the drawn vdd strap and bank rail (outside CI).

A one-dimensional resistor model of the Metal5 strap, its Metal2-to-Metal5 tap stacks and the
Metal2 bank rail, with the geometry of layout/qvco_core.py, each unit drawing its current
through its source strips. Prints the current-weighted supply of the I and Q banks below vdd for
the drawn bank pattern and for the earlier one (I units left of the mirror, Q units right).
"""

import argparse
import sys

import numpy as np

# SG13G2 process specification, sections 2.13 and 2.14, typical values
SHEET_METAL = 0.088
VIA_OHM = 9.0

STRAP_WIDTH = 12.0
STRAP_ENDS = (-81.0, 81.0)
PINS = (-78.0, 78.0)
RAIL_WIDTH = 1.2
TAPS = [5.0, 10.0, 19.5, 31.5, 43.5, 55.5, 66.0, 76.0]
TAP_OHM = 3 * VIA_OHM / 4

BANK_IN = 13.6
BANK_PITCH = 5.2
MIRROR_PITCH = 6.6
STRIP_PITCH = 0.68
DRAWN = [("g0", "i"), ("vbp", "q"), ("vbp", "i"), ("vbp", "q"), ("g2", "i"), ("vbp", "q"),
         ("g2", "q"), ("vbp", "i"), ("g1", "q"), ("g2", "q"), ("g1", "i"), ("g2", "i")]
EARLIER = [(gate, "q") for gate in
           ["vbp", "g2", "g1", "vbp", "g2", "g0", "vbp", "g2", "g1", "vbp", "g2", "vbp"]]
OTHER = {"i": "q", "q": "i"}
GATE_UNITS = {"vbp": 5, "g0": 1, "g1": 2, "g2": 4}


class ModelError(Exception):
    pass


def units(pattern, swap_left):
    """(bank, gate, source strip x positions) of every unit; the right side holds pattern."""
    gates = [gate for gate, _ in pattern]
    if {gate: gates.count(gate) for gate in set(gates)} != GATE_UNITS:
        raise ModelError(f"pattern does not hold the units {GATE_UNITS} of one side")
    unknown = {bank for _, bank in pattern} - set(OTHER)
    if unknown:
        raise ModelError(f"unknown bank {sorted(unknown)} in pattern")

    placed = []
    for sign in (-1, 1):
        for k, (gate, bank) in enumerate(pattern):
            left = BANK_IN + k * BANK_PITCH
            strips = [left + 0.15 + index * STRIP_PITCH for index in (0, 2, 4, 6)]
            if sign < 0:
                strips = [-x for x in strips]
                bank = OTHER[bank] if swap_left else "i"
            placed.append((bank, gate, strips))
    return placed


def mirror_strips():
    strips = []
    for k in range(4):
        left = (k - 2) * MIRROR_PITCH + (MIRROR_PITCH - 5.74) / 2
        strips += [left + 0.15 + index * STRIP_PITCH for index in (0, 2, 4, 6, 8)]
    return strips


def solve(sinks, pins):
    """Rail voltage below vdd at every sink position, for currents in A drawn at x."""
    if not pins or any(not STRAP_ENDS[0] <= x <= STRAP_ENDS[1] for x in pins):
        raise ModelError(f"vdd pins {list(pins)} not on the strap")
    taps = sorted([-x for x in TAPS] + TAPS)
    strap_x = sorted(set(taps) | set(pins) | set(STRAP_ENDS))
    rail_x = sorted(set(taps) | {x for x, _ in sinks})
    nodes = [("strap", x) for x in strap_x] + [("rail", x) for x in rail_x]
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))

    def resistor(a, b, ohm):
        if ohm <= 0:
            raise ModelError(f"non-positive resistance between {a} and {b}")
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm

    for line, xs, width in (("strap", strap_x, STRAP_WIDTH), ("rail", rail_x, RAIL_WIDTH)):
        for a, b in zip(xs, xs[1:]):
            if b - a > 1e-9:
                resistor((line, a), (line, b), SHEET_METAL * (b - a) / width)
    for x in taps:
        resistor(("strap", x), ("rail", x), TAP_OHM)

    current = np.zeros(len(nodes))
    for x, amps in sinks:
        current[index[("rail", x)]] -= amps
    fixed = [index[("strap", x)] for x in pins]
    free = [k for k in range(len(nodes)) if k not in fixed]
    drop = np.zeros(len(nodes))
    drop[free] = np.linalg.solve(conductance[np.ix_(free, free)], current[free])
    return {x: -drop[index[("rail", x)]] for x, _ in sinks}


def bank_drops(pattern, swap_left, code, unit_amps, mirror_amps, pins):
    if not 0 <= code <= 7:
        raise ModelError(f"code {code} outside 0 to 7")
    if unit_amps < 0 or mirror_amps < 0:
        raise ModelError("negative unit or mirror current")
    on = {"vbp"} | {f"g{bit}" for bit in range(3) if code >> bit & 1}
    placed = [item for item in units(pattern, swap_left) if item[1] in on]
    sinks = [(x, unit_amps / len(strips)) for _, _, strips in placed for x in strips]
    mirror = mirror_strips()
    sinks += [(x, mirror_amps / len(mirror)) for x in mirror]
    merged = {}
    for x, amps in sinks:
        merged[round(x, 6)] = merged.get(round(x, 6), 0.0) + amps
    drop = solve(sorted(merged.items()), pins)
    result = {}
    for bank in ("i", "q"):
        strips = [round(x, 6) for name, _, xs in placed if name == bank for x in xs]
        if not strips:
            raise ModelError(f"no unit of bank {bank} is on at code {code}")
        result[bank] = sum(drop[x] for x in strips) / len(strips)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=1, help="ICUR code (0 to 7)")
    parser.add_argument("--unit-ma", type=float, default=0.15)
    parser.add_argument("--mirror-ma", type=float, default=0.9)
    arguments = parser.parse_args(argv)
    if not 0 <= arguments.code <= 7:
        print("bank_supply_drop: error: code must be 0 to 7", file=sys.stderr)
        return 1

    cases = [("drawn, both pins", DRAWN, True, PINS),
             ("drawn, right pin only", DRAWN, True, PINS[1:]),
             ("earlier, right pin only", EARLIER, False, PINS[1:])]
    try:
        for title, pattern, swap, pins in cases:
            drops = bank_drops(pattern, swap, arguments.code, arguments.unit_ma * 1e-3,
                               arguments.mirror_ma * 1e-3, pins)
            # round first so that an exact balance prints without a sign of its own
            difference = round((drops["q"] - drops["i"]) * 1e6, 2) + 0.0
            print(f"{title}: i {drops['i'] * 1e3:.4f} mV, q {drops['q'] * 1e3:.4f} mV below vdd, "
                  f"i - q supply {difference:+.2f} uV")
    except (ModelError, np.linalg.LinAlgError) as error:
        print(f"bank_supply_drop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
