#!/usr/bin/env python3
"""Settling tail plot: vout and pbias after phase 2 rises, from settling_probe runs of two circuits."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveError, crossings, fail, read_columns

NAMES = ["v(xmod.p2)", "v(xmod.vout)", "v(xmod.xint.xota.pbias)"]
SHOWN_NS = 300


def falling_step(path, vdd):
    """Time after phase 2 rises, and vout and pbias less their final values, for the first -0.4 V step."""
    wave = read_columns(path, NAMES)
    time, phase, vout, pbias = (wave[name] for name in ["time"] + NAMES)
    rises = crossings(time, phase, vdd / 2, 1)
    falls = crossings(time, phase, vdd / 2, -1)
    rises = rises[rises > falls[0]] if len(falls) else rises[:0]
    for rise in rises:
        later = falls[falls > rise]
        if not len(later) or later[0] - rise < 900e-9:
            continue
        fall = later[0]
        inside = (time >= rise) & (time < fall - 5e-9)
        settled = (time > fall - 25e-9) & (time < fall - 5e-9)
        final_vout, final_pbias = np.mean(vout[settled]), np.mean(pbias[settled])
        if final_vout - vout[inside][0] < -0.3:
            return (time[inside] - rise) * 1e9, (vout[inside] - final_vout) * 1e3, (pbias[inside] - final_pbias) * 1e3
    raise WaveError(f"{path}: no -0.4 V step in a 1 us phase 2")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", required=True, help="settling_probe.txt of the circuit before the change")
    parser.add_argument("--after", required=True, help="settling_probe.txt of the circuit after it")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="tt, 1.8 V, 27 C (schematic)")
    parser.add_argument("--out", default="doc/settling_tail.png")
    args = parser.parse_args()
    try:
        runs = [("before", falling_step(args.before, args.vdd)), ("after", falling_step(args.after, args.vdd))]
    except (WaveError, OSError, ValueError) as error:
        fail(os.path.basename(sys.argv[0]), str(error))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), dpi=100, sharex=True)
    for label, (time, vout, pbias) in runs:
        top.plot(time, vout, label=label)
        bottom.plot(time, pbias, label=label)
    top.axhspan(-0.4, 0.4, color="grey", alpha=0.2, label="0.1 % band")
    top.axhspan(-0.1, 0.1, color="grey", alpha=0.3)
    top.set_ylim(-1.5, 1.5)
    top.set_ylabel("vout less final, mV")
    bottom.set_ylim(-3, 3)
    bottom.set_ylabel("pbias less final, mV")
    bottom.set_xlabel("time after phase 2 rises, ns")
    bottom.set_xlim(0, SHOWN_NS)
    for axes in (top, bottom):
        axes.axvline(100, color="black", linewidth=0.6)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    top.set_title(f"-0.4 V integrator step, {args.title}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
