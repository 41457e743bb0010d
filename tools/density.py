#!/usr/bin/env python3
"""Ones density of the modulator's dout, sampled where clk falls, and the count of wrong decisions."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from decisions import decision_figures, decisions
from waveform import WaveError, crossings, fail, print_figures, read_columns, value_at

FULL_SCALE = 0.4


def ideal_density(level):
    return (1 + level / FULL_SCALE) / 2


def sample_bits(wave, vdd, skip, count):
    """dout at each counted falling edge of clk, as booleans, with the edge times."""
    time, clk, dout = wave["time"], wave["v(clk)"], wave["v(dout)"]
    falls = crossings(time, clk, vdd / 2, -1)
    if len(falls) < skip + count:
        raise WaveError(f"{len(falls)} falling clk edges, {skip + count} needed")
    counted = falls[skip:skip + count]
    return value_at(time, dout, counted) > vdd / 2, counted


def dout_delays(wave, vdd, counted):
    """For each counted cycle, the last dout crossing after the clk rise that precedes the sampling edge."""
    time, clk, dout = wave["time"], wave["v(clk)"], wave["v(dout)"]
    rises = crossings(time, clk, vdd / 2, 1)
    changes = np.sort(np.concatenate((crossings(time, dout, vdd / 2, 1), crossings(time, dout, vdd / 2, -1))))
    delays = []
    for fall in counted:
        earlier = rises[rises < fall]
        if not len(earlier):
            continue
        inside = changes[(changes > earlier[-1]) & (changes < fall)]
        if len(inside):
            delays.append(inside[-1] - earlier[-1])
    return delays


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--level", type=float, nargs="+")
    parser.add_argument("--skip", type=int, default=16)
    parser.add_argument("--count", type=int, default=256)
    parser.add_argument("--tdout", action="store_true")
    parser.add_argument("--decisions", action="store_true")
    parser.add_argument("--comparator-clock", default="v(xmod.p1)")
    parser.add_argument("--vout", default="v(xmod.vout)")
    parser.add_argument("--reference", default="v(ref09)")
    args = parser.parse_args()
    script = os.path.basename(sys.argv[0])

    if args.level is not None and len(args.level) != len(args.files):
        fail(script, f"{len(args.level)} levels for {len(args.files)} files")
    if args.skip < 0 or args.count < 1:
        fail(script, "skip must be 0 or more and count 1 or more")

    names = ["v(clk)", "v(dout)"]
    if args.decisions:
        names += [args.comparator_clock, args.vout, args.reference]

    densities, delays, overdrives, decided = [], [], [], []
    for path in args.files:
        try:
            wave = read_columns(path, names)
            bits, counted = sample_bits(wave, args.vdd, args.skip, args.count)
            if args.tdout:
                found = dout_delays(wave, args.vdd, counted)
                if not found:
                    raise WaveError("dout never changes in the counted cycles")
                delays += found
            if args.decisions:
                overdrive, made = decisions(wave, args.vdd, args.comparator_clock, args.vout, args.reference)
                if len(made) < args.skip + args.count:
                    raise WaveError(f"{len(made)} decisions, {args.skip + args.count} needed")
                overdrives.append(overdrive)
                decided.append(made)
        except WaveError as error:
            fail(script, f"{path}: {error}")
        densities.append(float(np.mean(bits)))

    figures = {}
    if len(densities) == 1:
        figures["density"] = densities[0]
    else:
        figures.update({f"density_{n}": value for n, value in enumerate(densities, 1)})
    if args.level is not None:
        figures["error_max"] = max(abs(value - ideal_density(level)) for value, level in zip(densities, args.level))
    if args.tdout:
        figures["tdout_ns"] = max(delays) * 1e9
    if args.decisions:
        figures.update(decision_figures(np.concatenate(overdrives), np.concatenate(decided)))
    print_figures(figures)


if __name__ == "__main__":
    main()
