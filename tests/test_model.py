import sys
from pathlib import Path

import numpy as np
import pytest

import scripts
from scripts import assert_fails

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import run_model  # noqa: E402
from run_model import ModelError, read_params_file  # noqa: E402
from sndr import sndr_db  # noqa: E402

IDEAL = CASES / "model_params_ideal.txt"
TT = CASES / "model_params_tt.txt"
PHASE2 = 0.5 / 2.048e6


def ideal(**changes):
    params = read_params_file(IDEAL)
    params.update(changes)
    return params


def replayed(params, vin, bits):
    """The state after every phase 2 from the model's equation, noise aside."""
    leak = params["g"] / 10 ** (params["gain_db"] / 20)
    limit = params["slew"] * params["tau"]
    state, states = params["state0"], []
    for bit in bits:
        vdac = params["vdac_high"] if bit else params["vdac_low"]
        step = params["g"] * (vin - vdac + params["vos"]) - leak * (state - params["vmid"])
        size = abs(step)
        if size > limit:
            slewing = (size - limit) / params["slew"]
            left = size - params["slew"] * PHASE2 if PHASE2 <= slewing else \
                limit * np.exp(-(PHASE2 - slewing) / params["tau"])
        else:
            left = size * np.exp(-PHASE2 / params["tau"])
        state += step - np.sign(step) * left
        states.append(state)
    return np.array(states)


# densities

@pytest.mark.parametrize("vin, density", [(1.1, 0.75), (0.7, 0.25)])
def test_density_at_quarter_scale(tmp_path, vin, density):
    dout, state = run_model.run(IDEAL, tmp_path, 256, vin=vin)
    assert len(dout) == len(state) == 256
    assert abs(np.mean(dout) - density) <= 1 / 256


@pytest.mark.parametrize("vos", [1e-3, -1e-3])
def test_offset_moves_density(tmp_path, vos):
    # one count in 2^15 is 24 uV of input, so the 1.25e-3 shift is resolved to about 2 %
    dout, _ = run_model.run(ideal(vos=vos), tmp_path, 2 ** 15, vin=1.0)
    assert np.mean(dout) == pytest.approx((1.0 + vos - 0.5) / 0.8, abs=5e-5)


@pytest.mark.parametrize("vin, density", [(1.1, 0.75), (0.7, 0.25)])
def test_swapped_density(tmp_path, vin, density):
    # dout is D xor s, so it still reads 1 for ref13 fed back
    dout, state = run_model.run(IDEAL, tmp_path, 256, vin=vin, swap=True)
    assert abs(np.mean(dout) - density) <= 1 / 256
    assert np.all(abs(state - 0.9) < 0.45)


@pytest.mark.parametrize("vos", [1e-3, -1e-3])
def test_swapped_offset_changes_sign(tmp_path, vos):
    normal, _ = run_model.run(ideal(vos=vos), tmp_path / "normal", 2 ** 15, vin=1.0)
    swapped, _ = run_model.run(ideal(vos=vos), tmp_path / "swapped", 2 ** 15, vin=1.0, swap=True)
    assert np.mean(normal) == pytest.approx((1.0 + vos - 0.5) / 0.8, abs=5e-5)
    assert np.mean(swapped) == pytest.approx((1.0 - vos - 0.5) / 0.8, abs=5e-5)


def test_swapped_state_inverts_select(tmp_path):
    # In the swapped state D = 1 feeds 0.5 V back, so the step is g (0.5 V - vin).
    dout, state = run_model.run(IDEAL, tmp_path, 2, vin=1.0, dseq=[1, 0], swap=True)
    assert np.array_equal(dout, [0, 1])
    assert state == pytest.approx([0.9 + 0.5 * (0.5 - 1.0), 0.65 + 0.5 * (1.3 - 1.0)], abs=1e-9)


@pytest.mark.parametrize("code", [-7, 3])
def test_trim_code_adds_to_offset(tmp_path, code):
    dout, _ = run_model.run(ideal(trim_step=0.27e-3), tmp_path, 2 ** 15, vin=1.0, trim=code)
    assert np.mean(dout) == pytest.approx((1.0 + code * 0.27e-3 - 0.5) / 0.8, abs=5e-5)


def test_comparator_decides_on_state(tmp_path):
    dout, state = run_model.run(ideal(vos_cmp=0.05), tmp_path, 512, vin=1.05)
    assert np.array_equal(dout[1:], state[:-1] > 0.95)


# replay of a D sequence

@pytest.mark.parametrize("tau, slew", [(1e-12, 1e12), (60e-9, 1e12), (20e-9, 2e6)])
def test_replay_follows_equation(tmp_path, tau, slew):
    bits = np.random.default_rng(3).integers(0, 2, 300)
    params = ideal(gain_db=60, vos=0.5e-3, tau=tau, slew=slew, state0=1.0)
    dout, state = run_model.run(params, tmp_path, 400, vin=1.05, dseq=bits)
    assert np.array_equal(dout, bits)
    assert np.max(abs(state - replayed(params, 1.05, bits))) <= 1e-6


def test_settling_loses_part_of_step(tmp_path):
    # With tau at 60 ns, exp(-244 ns / 60 ns) = 1.7 % of a 0.2 V step stays behind.
    dout, state = run_model.run(ideal(tau=60e-9), tmp_path, 1, vin=0.9, dseq=[0])
    assert state[0] - 0.9 == pytest.approx(0.2 * (1 - np.exp(-PHASE2 / 60e-9)), abs=1e-6)


def test_leak_at_40_db(tmp_path):
    # Alternate D about vmid from 1.3 V. Each pair of steps (+s, -s) maps the deviation y to
    # (1 - l)^2 y - l s, so y decays towards -s / (2 - l).
    leak, step, pairs = 0.5 / 100, 0.2, 256
    dout, state = run_model.run(ideal(gain_db=40, state0=1.3), tmp_path, 2 * pairs, vin=0.9,
                                dseq=[0, 1] * pairs)
    final = -step / (2 - leak)
    expected = 0.9 + final + (0.4 - final) * (1 - leak) ** (2 * pairs)
    assert state[-1] == pytest.approx(expected, abs=1e-6)
    assert state[-1] < 0.85


# noise

def test_noise_size_and_seed(tmp_path):
    bits = np.random.default_rng(5).integers(0, 2, 4096)
    params = ideal(vn=1e-3)
    _, first = run_model.run(params, tmp_path, 4096, vin=0.9, dseq=bits)
    _, again = run_model.run(params, tmp_path, 4096, vin=0.9, dseq=bits)
    _, other = run_model.run(ideal(vn=1e-3, seed=2), tmp_path, 4096, vin=0.9, dseq=bits)
    residual = np.diff(np.concatenate([[0.0], first - replayed(params, 0.9, bits)]))
    assert np.std(residual) == pytest.approx(0.5e-3, rel=0.05)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# the tone

def test_tone_sndr_ideal(tmp_path):
    # An ideal first-order loop at -6 dBFS and OSR 256: 62.8 dB from the linear model; a loop in
    # Python on the same tone gives 64.3 dB and the model 63.8 dB, as its ties fall differently.
    value = run_model.sndr(IDEAL, tmp_path)
    count = 2 ** 16
    vin = 0.9 + 0.2 * np.sin(2 * np.pi * 1e3 * np.arange(count) / 2.048e6)
    state, bits = 0.9, np.empty(count)
    for k in range(count):
        bits[k] = state > 0.9
        state += 0.5 * (vin[k] - (1.3 if bits[k] else 0.5))
    assert value == pytest.approx(62.8, abs=2.0)
    assert value == pytest.approx(sndr_db(bits, 2.048e6, 4e3, 1e3), abs=1.0)


# bad inputs

def cli(tmp_path, params, *extra):
    return scripts.run("run_model.py", "--params", params, "--out", tmp_path / "out", "--cycles", 64,
                       "--vin", 1.1, *extra)


def test_cli_writes_records(tmp_path):
    figures = scripts.figures(cli(tmp_path, TT))
    assert figures["density"] == pytest.approx(0.75, abs=1 / 64)
    assert len((tmp_path / "out" / "dout.txt").read_text().splitlines()) == 64
    assert len((tmp_path / "out" / "state.txt").read_text().splitlines()) == 64


@pytest.mark.parametrize("name", ["unknown", "missing", "garbled"])
def test_bad_params(tmp_path, name):
    with pytest.raises(ModelError):
        run_model.run(CASES / f"model_params_{name}.txt", tmp_path, 16, vin=1.1)
    assert_fails(cli(tmp_path, CASES / f"model_params_{name}.txt"))


def test_absent_params(tmp_path):
    assert_fails(cli(tmp_path, tmp_path / "absent.txt"))


def test_dseq_with_a_two(tmp_path):
    with pytest.raises(ModelError):
        run_model.run(IDEAL, tmp_path, 16, vin=1.1, dseq=CASES / "model_dseq_two.txt")
    assert_fails(cli(tmp_path, IDEAL, "--dseq", CASES / "model_dseq_two.txt"))


def test_failed_compile(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module leotrim_model_tb; initial x = ; endmodule\n")
    monkeypatch.setattr(run_model, "SOURCES", [broken])
    with pytest.raises(ModelError):
        run_model.run(IDEAL, tmp_path / "run", 16, vin=1.1)


@pytest.mark.parametrize("text, parse", [("0\n1\n1\n", run_model.bit), ("0\n1\n2\n0\n", run_model.bit),
                                         ("0.9\n1.0\nnan\n0.9\n", run_model.level),
                                         ("0.9\n1.0\n0.9.\n0.9\n", run_model.level)])
def test_short_or_garbled_record(tmp_path, text, parse):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        run_model.read_record(path, 4, parse)
