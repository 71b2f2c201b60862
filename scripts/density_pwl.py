#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# density_pwl.py  Wandering mark-density pattern for the data benches
# ------------------------------------------------------------------------------
"""Writes the ngspice source vpat: PRBS7 lead-in, then stretches of fixed mark density.

Each stretch holds exactly its share of ones, one run of 15 ones and one of 15 zeros,
and otherwise random bits from a fixed seed, so the file is the same on every build.
"""

import argparse
import random
import sys

from prbs7_pwl import deck_text, points, prbs7

LEAD_PERIODS  = 5
STRETCH_BITS  = 256
DENSITIES     = (0.4, 0.6, 0.4, 0.6)
RUN_BITS      = 15
ONES_RUN_AT   = 40
ZEROS_RUN_AT  = 160
STRETCH_SEED  = 1250


def stretch(density, rng, length=STRETCH_BITS):
    """length bits with round(density * length) ones and a run of each value."""
    ones = round(density * length)
    fixed = {ONES_RUN_AT + index: 1 for index in range(RUN_BITS)}
    fixed.update({ZEROS_RUN_AT + index: 0 for index in range(RUN_BITS)})
    if ZEROS_RUN_AT + RUN_BITS > length or not RUN_BITS <= ones <= length - RUN_BITS:
        raise ValueError(f"a {length}-bit stretch cannot hold {ones} ones and both runs")
    free = [index for index in range(length) if index not in fixed]
    chosen = set(rng.sample(free, ones - RUN_BITS))
    return [fixed.get(index, 1 if index in chosen else 0) for index in range(length)]


def pattern(densities=DENSITIES, seed=STRETCH_SEED):
    rng = random.Random(seed)
    bits = prbs7() * LEAD_PERIODS
    for density in densities:
        bits += stretch(density, rng)
    return bits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    args = parser.parse_args(argv)
    text = deck_text(points(pattern(), 1), "scripts/density_pwl.py")
    with open(args.output, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
