#!/usr/bin/env python3
"""SNDR of a tone run on transistors, and of the model on a record of the same length and window."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from decisions import decision_figures, decisions
from density import sample_bits
from run_model import ModelError, read_params_file, run
from sndr import RecordError, sndr_db
from waveform import WaveError, fail, print_figures, read_columns

RATE = 2.048e6
BAND = 4e3
TONE = (0.2, 1e3)
WINDOW = "hann"


def transistor_figures(path, vdd, skip, count):
    names = ["v(clk)", "v(dout)", "v(xmod.p1)", "v(xmod.vout)", "v(ref09)"]
    # Contiguous columns: np.interp copies a strided column on every call, which took minutes over
    # the 8224 decisions of a record of 3 million points.
    wave = {name: np.ascontiguousarray(values) for name, values in read_columns(path, names).items()}
    bits, _ = sample_bits(wave, vdd, skip, count)
    overdrive, made = decisions(wave, vdd, "v(xmod.p1)", "v(xmod.vout)", "v(ref09)")
    if len(made) < skip + count:
        raise WaveError(f"{len(made)} decisions, {skip + count} needed")
    figures = {"sndr_db": sndr_db(bits.astype(float), RATE, BAND, TONE[1], WINDOW),
               "density": float(np.mean(bits))}
    figures.update(decision_figures(overdrive, made))
    return figures


def model_figures(params_path, seeds, folder, skip, count):
    params = read_params_file(params_path)
    values = []
    for seed in seeds:
        params["seed"] = seed
        dout, _ = run(params, Path(folder) / f"seed{seed}", skip + count, tone=TONE, vcm=0.9)
        values.append(sndr_db(dout[skip:].astype(float), RATE, BAND, TONE[1], WINDOW))
    figures = {f"model_sndr_db_seed{seed}": value for seed, value in zip(seeds, values)}
    figures.update(model_sndr_db_min=min(values), model_sndr_db_max=max(values))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata record of the tone bench")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--skip", type=int, default=32)
    parser.add_argument("--count", type=int, default=8192)
    parser.add_argument("--params", help="model parameter file (the model bench's model_params.txt)")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--work", help="folder for the model runs")
    args = parser.parse_args()
    script = os.path.basename(sys.argv[0])

    if args.file is None and args.params is None:
        fail(script, "give a record, a parameter file or both")
    if args.file is not None and args.vdd is None:
        fail(script, "a record needs --vdd")
    if args.params is not None and args.work is None:
        fail(script, "a parameter file needs --work")
    if args.skip < 0 or args.count < 1:
        fail(script, "skip must be 0 or more and count 1 or more")

    figures = {}
    if args.file is not None:
        try:
            figures.update(transistor_figures(args.file, args.vdd, args.skip, args.count))
        except (WaveError, RecordError) as error:
            fail(script, f"{args.file}: {error}")
    if args.params is not None:
        try:
            figures.update(model_figures(args.params, args.seeds, args.work, args.skip, args.count))
        except (ModelError, RecordError, OSError, ValueError) as error:
            fail(script, f"{args.params}: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
