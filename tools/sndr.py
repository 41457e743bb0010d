#!/usr/bin/env python3
"""In-band SNDR of a bitstream or sampled record with one test tone."""

import argparse
import os
import sys

import numpy as np

# Cosine-sum windows: coefficients and the main lobe's half-width in bins. The tone takes that
# many bins each way, and the noise starts past the lobe of what is left at DC. The 4-term
# Blackman-Harris suits the model's long records. Hann's narrower lobe leaves noise bins in the
# band of a record of 8192 cycles (250 Hz bins, the tone in bin 4 and the band edge in bin 16).
WINDOWS = {
    "blackman-harris": ((0.35875, 0.48829, 0.14128, 0.01168), 4),
    "hann": ((0.5, 0.5), 2),
}


class RecordError(Exception):
    pass


def read_samples(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(error.strerror) from None
    samples = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            samples.append(float(line))
        except ValueError:
            raise RecordError(f"line {number} is not a number") from None
    samples = np.array(samples)
    if not len(samples):
        raise RecordError("no samples")
    if not np.all(np.isfinite(samples)):
        raise RecordError("a sample is not finite")
    return samples


def cosine_window(count, window):
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** k * weight * np.cos(k * phase) for k, weight in enumerate(WINDOWS[window][0]))


def blackman_harris(count):
    return cosine_window(count, "blackman-harris")


def sndr_db(samples, rate, band, tone, window="blackman-harris"):
    if window not in WINDOWS:
        raise RecordError(f"no window {window!r}")
    lobe = WINDOWS[window][1]
    count = len(samples)
    resolution = rate / count
    tone_bin = int(round(tone / resolution))
    band_bin = int(np.floor(band / resolution + 1e-9))
    if tone_bin < 2 * lobe or tone_bin + lobe > band_bin or band_bin > count // 2:
        raise RecordError(f"{count} samples leave too few bins around the tone and in the band")

    spectrum = np.fft.rfft((samples - np.mean(samples)) * cosine_window(count, window))
    power = np.abs(spectrum) ** 2
    tone_bins = np.arange(tone_bin - lobe, tone_bin + lobe + 1)
    noise_bins = np.setdiff1d(np.arange(lobe, band_bin + 1), tone_bins)
    noise = np.sum(power[noise_bins])
    if noise <= 0:
        raise RecordError("no noise in the band")
    return 10 * np.log10(np.sum(power[tone_bins]) / noise)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--fs", type=float, required=True)
    parser.add_argument("--band", type=float, required=True)
    parser.add_argument("--tone", type=float, required=True)
    parser.add_argument("--window", choices=sorted(WINDOWS), default="blackman-harris")
    args = parser.parse_args()

    try:
        value = sndr_db(read_samples(args.file), args.fs, args.band, args.tone, args.window)
    except RecordError as error:
        print(f"{os.path.basename(sys.argv[0])}: error: {args.file}: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"sndr_db = {value:.6g}")


if __name__ == "__main__":
    main()
