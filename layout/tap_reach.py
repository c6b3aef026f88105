#!/usr/bin/env python3
"""Prints how far each drawn cell's diffusion lies from a contacted tap, for the IP's placement rule.

Usage: tap_reach.py GDS [GDS ...]. n diffusion is measured to the nearest contacted p tap and p
diffusion to the nearest contacted n tap in its own nwell, to within 0.05 um. The reach is grown
straight, not in Magic's steps that stop at a well edge, so a figure can read a little short."""

import sys

import klayout.db as db


def layer(layout, cell, number, datatype):
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))


def worst(diffusion, taps, wells=None):
    """The smallest growth of the taps that covers every diffusion shape, in um."""
    if diffusion.is_empty():
        return 0.0
    if taps.is_empty():
        return float("inf")
    low, high = 0.0, 1.0
    while not (diffusion - reach(taps, high, wells)).is_empty():
        low, high = high, 2 * high
        if high > 1000:
            return float("inf")
    while high - low > 0.05:
        middle = (low + high) / 2
        if (diffusion - reach(taps, middle, wells)).is_empty():
            high = middle
        else:
            low = middle
    return high


def reach(taps, distance, wells):
    grown = taps.sized(int(round(distance * 1000)))
    return grown & wells if wells is not None else grown


def measure(path):
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    nwell = layer(layout, cell, 64, 20)
    diff = layer(layout, cell, 65, 20)
    tap = layer(layout, cell, 65, 44)
    licon = layer(layout, cell, 66, 44)
    nsdm = layer(layout, cell, 93, 44)
    psdm = layer(layout, cell, 94, 20)
    contacted = tap.interacting(licon)
    p_taps = (contacted & psdm) - nwell
    n_taps = (contacted & nsdm) & nwell
    n_diff = (diff & nsdm) - nwell
    p_diff = (diff & psdm) & nwell
    return cell.name, worst(n_diff, p_taps), worst(p_diff, n_taps, nwell)


def main(paths):
    if not paths:
        print(__doc__, file=sys.stderr)
        return 1
    for path in paths:
        name, n_reach, p_reach = measure(path)
        print(f"{name}: n diffusion to p tap {n_reach:.2f} um, p diffusion to n tap {p_reach:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
