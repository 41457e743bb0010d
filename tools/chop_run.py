#!/usr/bin/env python3
"""Chopped modulator run: ones density in each state, recovery after the swap, and wrong decisions."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from decisions import decision_figures, decisions
from waveform import WaveError, crossings, fail, print_figures, read_columns, value_at

CENTRE = 0.9
BAND = 0.45
# vout is read this long before clk rises, at the end of phase 2
LEAD = 1e-9

NAMES = ["v(clk)", "v(dout)", "v(xmod.p1)", "v(xmod.vout)", "v(ref09)", "v(xmod.d)", "v(xmod.s)"]


def first_swapped_cycle(time, clk, state, vdd, warmup):
    """Index of the first cycle (counted from the first clk rise) that runs in the swapped state.

    s must be low from the end of the warm-up and rise exactly once after it, where phase 2 ends
    just after a clk rise, so that the cycle begun by that rise is the first swapped one.
    """
    rises = crossings(time, clk, vdd / 2, 1)
    if len(rises) <= warmup + 1:
        raise WaveError(f"{len(rises)} clk rising edges, more than {warmup + 1} needed")
    settled = rises[warmup]
    if value_at(time, state, settled) > vdd / 2:
        raise WaveError("s is high at the end of the warm-up")
    edges = crossings(time, state, vdd / 2, 1)
    edges = edges[edges > settled]
    if len(edges) != 1:
        raise WaveError(f"s rises {len(edges)} times after the warm-up, once expected")
    if np.any(crossings(time, state, vdd / 2, -1) > edges[0]):
        raise WaveError("s falls again after the swap")
    cycle = int(np.nonzero(rises < edges[0])[0][-1])
    period = float(np.median(np.diff(rises)))
    if edges[0] - rises[cycle] > period / 4:
        raise WaveError(f"s rises {(edges[0] - rises[cycle]) * 1e9:.1f} ns after clk, not where phase 2 ends")
    return cycle, rises


def densities(time, clk, dout, vdd, swapped, warmup, count):
    """dout's ones density over the counted cycles of each state, sampled where clk falls."""
    falls = crossings(time, clk, vdd / 2, -1)
    normal = range(warmup, warmup + count)
    chopped = range(swapped + warmup, swapped + warmup + count)
    if normal.stop > swapped:
        raise WaveError(f"the swap comes in cycle {swapped}, inside the normal state's {normal.stop} counted cycles")
    if chopped.stop > len(falls):
        raise WaveError(f"{len(falls)} falling clk edges, {chopped.stop} needed")
    bits = value_at(time, dout, falls) > vdd / 2
    return float(np.mean(bits[normal.start:normal.stop])), float(np.mean(bits[chopped.start:chopped.stop]))


def recovery(time, vout, rises, swapped, centre=CENTRE, band=BAND):
    """Cycles after the swap until vout at the end of phase 2 is back within centre +- band for good.

    The state after cycle k is read just before clk rises in cycle k + 1. Zero means vout never
    left the band; a vout still outside it at the last cycle gives every cycle after the swap.
    """
    ends = value_at(time, vout, rises[swapped + 1:] - LEAD)
    if not len(ends):
        raise WaveError("no phase 2 ends after the swap")
    outside = np.nonzero(np.abs(ends - centre) > band)[0]
    return int(outside[-1] + 1) if len(outside) else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--level", type=float, required=True, help="DC input about 0.9 V")
    parser.add_argument("--warmup", type=int, default=16)
    parser.add_argument("--count", type=int, default=64)
    args = parser.parse_args()
    script = os.path.basename(sys.argv[0])
    if args.warmup < 1 or args.count < 1:
        fail(script, "warm-up and count must be 1 or more")

    try:
        wave = read_columns(args.file, NAMES)
        time = wave["time"]
        swapped, rises = first_swapped_cycle(time, wave["v(clk)"], wave["v(xmod.s)"], args.vdd, args.warmup)
        normal, chopped = densities(time, wave["v(clk)"], wave["v(dout)"], args.vdd, swapped, args.warmup,
                                    args.count)
        cycles = recovery(time, wave["v(xmod.vout)"], rises, swapped)
        overdrive, made = decisions(wave, args.vdd, "v(xmod.p1)", "v(xmod.vout)", "v(ref09)", bit="v(xmod.d)")
        if len(made) < swapped + args.warmup + args.count:
            raise WaveError(f"{len(made)} decisions, {swapped + args.warmup + args.count} needed")
    except WaveError as error:
        fail(script, f"{args.file}: {error}")

    ideal = (1 + args.level / 0.4) / 2
    print_figures({
        "swap_cycle": swapped,
        "density_normal": normal,
        "density_swapped": chopped,
        "density_error": max(abs(normal - ideal), abs(chopped - ideal)),
        "recovery_cycles": cycles,
        **decision_figures(overdrive, made),
    })


if __name__ == "__main__":
    main()
