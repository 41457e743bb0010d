import sys
from pathlib import Path

import numpy as np
import pytest

import scripts
from scripts import assert_fails

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from sndr import RecordError, sndr_db  # noqa: E402

RATE = 2.048e6
BAND = 4e3
TONE = 1e3


def run(path):
    return scripts.run("sndr.py", path, "--fs", RATE, "--band", BAND, "--tone", TONE)


def sine(count, frequency, amplitude):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / RATE)


def modulator_bits(count, amplitude):
    """Ideal first-order loop, bits 0 and 1."""
    signal, state, bits = sine(count, TONE, amplitude), 0.0, np.empty(count)
    for k in range(count):
        bits[k] = state >= 0
        state += signal[k] - (2 * bits[k] - 1)
    return bits


def test_in_band_tone_sets_the_ratio():
    # 3 kHz at -60 dBc is in band; 9 kHz and the offset are not
    count = 2 ** 16
    record = 0.7 + sine(count, TONE, 1.0) + sine(count, 3e3, 1e-3) + sine(count, 9e3, 0.3)
    assert sndr_db(record, RATE, BAND, TONE) == pytest.approx(60.0, abs=0.01)


def test_band_edge():
    count = 2 ** 16
    record = sine(count, TONE, 1.0) + sine(count, 3.5e3, 1e-3) + sine(count, 4.6875e3, 1e-2)
    assert sndr_db(record, RATE, BAND, TONE) == pytest.approx(60.0, abs=0.01)
    assert sndr_db(record, RATE, 5e3, TONE) == pytest.approx(10 * np.log10(1 / (1e-6 + 1e-4)), abs=0.01)


def test_white_noise():
    count = 2 ** 18
    amplitude, sigma = 0.5, 5.7e-3
    record = sine(count, TONE, amplitude) + np.random.default_rng(7).normal(0, sigma, count)
    # noise bins 4 to 512 of 7.8125 Hz, less the tone's 9
    expected = 10 * np.log10(count * amplitude ** 2 / (4 * 500 * sigma ** 2))
    assert sndr_db(record, RATE, BAND, TONE) == pytest.approx(expected, abs=0.3)


def test_first_order_bitstream(tmp_path):
    # The linear model gives 62.8 dB at -6 dBFS and OSR 256; a real first-order loop lands within a
    # dB or two of it.
    bits = modulator_bits(2 ** 16, 0.5)
    path = tmp_path / "bits.txt"
    path.write_text("\n".join(str(int(bit)) for bit in bits) + "\n")
    done = run(path)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.split("=")
    assert name.strip() == "sndr_db"
    assert float(value) == pytest.approx(62.8, abs=2.0)
    assert float(value) == pytest.approx(sndr_db(2 * bits - 1, RATE, BAND, TONE), abs=1e-3)


def test_too_short():
    with pytest.raises(RecordError):
        sndr_db(sine(1000, TONE, 1.0), RATE, BAND, TONE)


@pytest.mark.parametrize("text", ["", "0\n1\n", "0\n1\nx\n" * 30000, "0\n1\n0.5 0.5\n" * 30000,
                                  "0\n1\nnan\n" * 30000])
def test_bad_records(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    assert_fails(run(path))


def test_cut_last_line(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("\n".join(f"{value:.6f}" for value in sine(2 ** 16, TONE, 0.5)) + "\n0.12.")
    assert_fails(run(path))


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "absent.txt"))


# Hann window, for records of 8192 cycles

def test_hann_short_record():
    # 8192 samples: 250 Hz bins, the tone in bin 4 and the band edge in bin 16
    count = 8192
    record = sine(count, TONE, 1.0) + sine(count, 3e3, 1e-3) + sine(count, 5e3, 0.1)
    assert sndr_db(record, RATE, BAND, TONE, "hann") == pytest.approx(60.0, abs=0.01)
    with pytest.raises(RecordError):
        sndr_db(record, RATE, BAND, TONE)


def test_hann_lobe():
    # At 8192 samples the tone takes bins 2 to 6. A second tone at 1.25 kHz (bin 5) leaks into
    # bins 4 to 6 and counts as tone, one at 2.75 kHz (bin 11) counts as noise.
    count = 8192
    near = sine(count, TONE, 1.0) + sine(count, 1.25e3, 1e-2)
    apart = sine(count, TONE, 1.0) + sine(count, 2.75e3, 1e-2)
    assert sndr_db(near, RATE, BAND, TONE, "hann") > 200
    assert sndr_db(apart, RATE, BAND, TONE, "hann") == pytest.approx(40.0, abs=0.01)


def test_hann_white_noise():
    count = 2 ** 18
    amplitude, sigma = 0.5, 5.7e-3
    record = sine(count, TONE, amplitude) + np.random.default_rng(7).normal(0, sigma, count)
    # noise bins 2 to 512 of 7.8125 Hz, less the tone's 5
    expected = 10 * np.log10(count * amplitude ** 2 / (4 * 506 * sigma ** 2))
    assert sndr_db(record, RATE, BAND, TONE, "hann") == pytest.approx(expected, abs=0.3)


def test_hann_from_the_command_line(tmp_path):
    bits = modulator_bits(8192, 0.5)
    path = tmp_path / "bits.txt"
    path.write_text("\n".join(str(int(bit)) for bit in bits) + "\n")
    done = scripts.run("sndr.py", path, "--fs", RATE, "--band", BAND, "--tone", TONE, "--window", "hann")
    value = scripts.figures(done)["sndr_db"]
    assert value == pytest.approx(sndr_db(2 * bits - 1, RATE, BAND, TONE, "hann"), abs=1e-3)
    done = scripts.run("sndr.py", path, "--fs", RATE, "--band", BAND, "--tone", TONE, "--window", "kaiser")
    assert done.returncode != 0 and done.stdout == ""


def test_unknown_window():
    with pytest.raises(RecordError):
        sndr_db(sine(8192, TONE, 1.0), RATE, BAND, TONE, "kaiser")
