import sys
from pathlib import Path

import numpy as np
import pytest

import scripts
from scripts import assert_fails

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
from sndr import sndr_db  # noqa: E402

RATE = 2.048e6
PERIOD = 1 / RATE
VDD = 1.8
SKIP, COUNT = 32, 8192
HEADER = "time v(clk) v(dout) v(xmod.p1) v(xmod.vout) v(ref09)"


def loop_bits(count, amplitude=0.2):
    """Ideal first-order loop on the tone, D high feeding back 1.3 V."""
    vin = 0.9 + amplitude * np.sin(2 * np.pi * 1e3 * np.arange(count) / RATE)
    state, bits = 0.9, np.empty(count, dtype=bool)
    for k in range(count):
        bits[k] = state > 0.9
        state += 0.5 * (vin[k] - (1.3 if bits[k] else 0.5))
    return bits


def record(bits, wrong=()):
    """A wrdata record in which p1 rises 19 ns after clk and dout changes 23 ns after clk.

    vout stands 50 mV on the side of each decision, or on the other side in the cycles listed in
    wrong.
    """
    offsets = np.array([0, 2, 18, 20, 22, 24, 244.14, 246.14, 254.14, 256.14]) * 1e-9
    clk = np.array([0, 1, 1, 1, 1, 1, 1, 0, 0, 0]) * VDD
    p1 = np.array([0, 0, 0, 1, 1, 1, 1, 1, 1, 0]) * VDD
    rows, previous = [], False
    for k, bit in enumerate(bits):
        start = 3e-6 + k * PERIOD
        side = (1 if bit else -1) * (-1 if k in wrong else 1)
        dout = np.where(np.arange(10) < 5, previous, bit) * VDD
        for n in range(10):
            rows.append(f"{start + offsets[n]:.12e} {clk[n]:.4f} {dout[n]:.4f} {p1[n]:.4f} "
                        f"{0.9 + 0.05 * side:.4f} 0.9000")
        previous = bit
    return HEADER + "\n" + "\n".join(rows) + "\n"


@pytest.fixture(scope="module")
def bits():
    return loop_bits(SKIP + COUNT + 1)


def run(*arguments):
    return scripts.run("tone.py", *arguments)


def test_transistor_record(tmp_path, bits):
    path = tmp_path / "tone.txt"
    path.write_text(record(bits))
    figures = scripts.figures(run(path, "--vdd", VDD))
    counted = bits[SKIP:SKIP + COUNT]
    assert figures["sndr_db"] == pytest.approx(sndr_db(counted.astype(float), RATE, 4e3, 1e3, "hann"), abs=1e-4)
    assert 55 < figures["sndr_db"] < 75
    assert figures["density"] == pytest.approx(np.mean(counted), abs=1e-9)
    assert figures["decisions"] == SKIP + COUNT + 1
    assert figures["decision_errors"] == 0


def test_sampling_edge(tmp_path):
    # Random bits, so that the same bits one cycle early or late give another figure: dout read
    # where clk rises holds the previous cycle's D.
    bits = np.random.default_rng(3).integers(0, 2, SKIP + COUNT + 1).astype(bool)
    path = tmp_path / "tone.txt"
    path.write_text(record(bits))
    figures = scripts.figures(run(path, "--vdd", VDD))
    expected = sndr_db(bits[SKIP:SKIP + COUNT].astype(float), RATE, 4e3, 1e3, "hann")
    early = sndr_db(bits[SKIP - 1:SKIP + COUNT - 1].astype(float), RATE, 4e3, 1e3, "hann")
    assert abs(expected - early) > 1e-3
    assert figures["sndr_db"] == pytest.approx(expected, abs=1e-4)
    assert figures["density"] == pytest.approx(np.mean(bits[SKIP:SKIP + COUNT]), abs=1e-6)


def test_wrong_decisions_are_counted(tmp_path, bits):
    path = tmp_path / "tone.txt"
    path.write_text(record(bits, wrong={40, 5000}))
    figures = scripts.figures(run(path, "--vdd", VDD))
    assert figures["decision_errors"] == 2
    assert figures["decision_worst_mv"] == pytest.approx(50, abs=0.1)


def test_short_record(tmp_path, bits):
    path = tmp_path / "tone.txt"
    path.write_text(record(bits[:SKIP + COUNT - 1]))
    assert_fails(run(path, "--vdd", VDD))


def test_model_seeds(tmp_path, bits):
    figures = scripts.figures(run("--params", CASES / "model_params_ideal.txt", "--seeds", 1, 2,
                                  "--work", tmp_path))
    # the ideal model has no noise, so both seeds agree, and it lands near the Python loop
    assert figures["model_sndr_db_seed1"] == figures["model_sndr_db_seed2"]
    assert figures["model_sndr_db_min"] == figures["model_sndr_db_max"] == figures["model_sndr_db_seed1"]
    loop = sndr_db(loop_bits(SKIP + COUNT)[SKIP:].astype(float), RATE, 4e3, 1e3, "hann")
    assert figures["model_sndr_db_seed1"] == pytest.approx(loop, abs=3.0)


def test_model_noise_seeds_differ(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text((CASES / "model_params_ideal.txt").read_text().replace("vn 0", "vn 1e-3"))
    figures = scripts.figures(run("--params", params, "--seeds", 1, 2, "--work", tmp_path / "runs"))
    assert figures["model_sndr_db_seed1"] != figures["model_sndr_db_seed2"]
    assert figures["model_sndr_db_min"] < figures["model_sndr_db_max"]


@pytest.mark.parametrize("case", ["garbled.txt", "empty.txt", "no_dout.txt", "short_row.txt"])
def test_bad_records(case):
    assert_fails(run(CASES / case, "--vdd", VDD))


def test_missing_inputs(tmp_path):
    assert_fails(run(tmp_path / "absent.txt", "--vdd", VDD))
    assert_fails(run("--params", tmp_path / "absent.txt", "--work", tmp_path))
    assert_fails(run("--params", CASES / "model_params_garbled.txt", "--work", tmp_path))
    assert_fails(run(CASES / "good.txt"))
    assert_fails(run())
