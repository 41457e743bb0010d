import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "model_step.py"
sys.path.insert(0, str(ROOT / "tools"))
import model_step as bench  # noqa: E402
from model_bench import CLOCK_START, PARAMETERS, PERIOD  # noqa: E402
from trim import CLKGEN, INTEGRATOR  # noqa: E402
from waveform import WaveError  # noqa: E402

VDD = 1.8
HALF = PERIOD / 2
CYCLES = len(bench.WARMUP_D) + len(bench.PATTERN)
# the block parameters of an integrator with no leak and no settling error
IDEAL = {"g": 0.5, "gain_db": 200.0, "vos": -0.4e-3, "trim_step": 0.27e-3, "tau": 1e-12, "slew": 1e12, "ramp_level": 0.1}


def ideal_levels(vos=IDEAL["vos"], low=0.5, high=1.3, start=0.1, ratio=0.5):
    """vout before the clock, then after each phase 2 of the deck's cycles, for an ideal integrator."""
    levels = [start]
    for vin, bit in zip(bench.WARMUP_VIN + (bench.VIN,) * len(bench.PATTERN), bench.WARMUP_D + bench.PATTERN):
        levels.append(levels[-1] + ratio * (vin - (high if bit else low) + vos))
    return np.array(levels)


def clocked_wave(levels, grid=1e-9):
    """clk from CLOCK_START, and vout holding levels[k] through the phase 2 that ends at rise k."""
    time = np.arange(0, CLOCK_START + (len(levels) - 0.75) * PERIOD, grid)
    since = time - CLOCK_START
    clk = np.where((since >= 0) & (since % PERIOD < HALF), VDD, 0.0)
    index = np.clip(np.floor((since + HALF) / PERIOD), 0, len(levels) - 1).astype(int)
    return {"time": time, "v(clk)": clk, "v(vout)": np.asarray(levels)[index]}


def pwl(line):
    values = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


# the set pattern

def test_pattern_takes_both_levels_and_both_signs():
    assert set(bench.PATTERN) == {0, 1}
    steps = np.diff(ideal_levels()[len(bench.WARMUP_D):])
    assert steps.max() == pytest.approx(0.3, abs=1e-3)
    assert steps.min() == pytest.approx(-0.1, abs=1e-3)
    assert len(bench.PATTERN) == 8


@pytest.mark.parametrize("start", [0.05, 0.1, 0.52, 0.65, 0.67, 0.8, 0.95, 1.2])
def test_warmup_takes_any_ramp_level_into_the_state_range(start):
    levels, bits = bench.warmup(start, 0.5)
    level = start
    for vin, bit in zip(levels, bits):
        level += 0.5 * (vin - (1.3 if bit else 0.5))
    assert bench.PATTERN_FROM - 1e-9 <= level < bench.PATTERN_FROM + 0.4
    assert bench.STATE_RANGE[0] < level and level + 0.3 < bench.STATE_RANGE[1]
    assert (levels[-1], bits[-1]) == (1.3, 1)


def test_warmup_for_the_usual_ramp_level_is_the_default():
    assert bench.warmup(0.1, 0.5) == (bench.WARMUP_VIN, bench.WARMUP_D)


def test_ideal_states_stay_in_range():
    # from where the supply ramp leaves vout, 0.02 V in the model bench's transistor run, to 0.2 V
    for start in (0.02, 0.1, 0.2):
        compared = ideal_levels(start=start)[len(bench.WARMUP_D):]
        assert compared.min() > bench.STATE_RANGE[0] and compared.max() < bench.STATE_RANGE[1]


# deck

def test_d_and_vin_held_through_each_phase_2():
    deck = bench.compare_deck("h", "n", "i", "e", VDD).splitlines()
    d = pwl(next(line for line in deck if line.startswith("Vd ")))
    db = pwl(next(line for line in deck if line.startswith("Vdb ")))
    vin = pwl(next(line for line in deck if line.startswith("Vin ")))
    assert np.interp(CLOCK_START - 10e-9, *d) == 0
    levels = bench.WARMUP_VIN + (bench.VIN,) * len(bench.PATTERN)
    for k, (bit, level) in enumerate(zip(bench.WARMUP_D + bench.PATTERN, levels)):
        held = CLOCK_START + k * PERIOD + np.linspace(PERIOD / 4 + 5e-9, PERIOD + 10e-9, 50)
        assert np.all(np.interp(held, *d) == VDD * bit)
        assert np.all(np.interp(held, *db) == VDD * (1 - bit))
        assert np.all(np.interp(held, *vin) == level)


def test_deck_lines():
    text = bench.compare_deck("header.spice", "cells.spice", "integrator.spice", "env.inc", VDD)
    lines = text.splitlines()
    last_include = max(n for n, line in enumerate(lines) if line.startswith(".include"))
    assert lines.index(".option reltol=1e-4") > last_include
    assert CLKGEN in text and INTEGRATOR in text
    assert "wrdata compare.txt v(clk) v(vout)" in lines
    assert not any(line.startswith("Vfine") for line in lines)
    stop = float(next(line for line in lines if line.startswith("tran ")).split()[2])
    last_end = CLOCK_START + CYCLES * PERIOD
    assert last_end < stop < last_end + HALF


# transistor states

def test_transistor_states():
    levels = ideal_levels()
    start, states = bench.transistor_states(clocked_wave(levels), VDD)
    assert start == pytest.approx(levels[len(bench.WARMUP_D)])
    assert states == pytest.approx(levels[len(bench.WARMUP_D) + 1:])


def test_transistor_states_short_record():
    with pytest.raises(WaveError):
        bench.transistor_states(clocked_wave(ideal_levels()[:-1]), VDD)


@pytest.mark.parametrize("shift", [-0.6, 0.3])
def test_transistor_states_out_of_range(shift):
    with pytest.raises(WaveError):
        bench.transistor_states(clocked_wave(ideal_levels() + shift), VDD)


# model side

def test_model_parameters():
    params = bench.model_parameters(IDEAL, 0.82)
    assert list(params) == list(PARAMETERS)
    assert params["vn"] == 0
    assert params["state0"] == 0.82
    assert params["vos"] == IDEAL["vos"]
    assert (params["vdac_low"], params["vdac_high"], params["vmid"]) == (0.5, 1.3, 0.9)


def test_replay_follows_the_ideal_integrator(tmp_path):
    levels = ideal_levels()
    warmup = len(bench.WARMUP_D)
    states = bench.replay(bench.model_parameters(IDEAL, levels[warmup]), tmp_path)
    assert states == pytest.approx(levels[warmup + 1:], abs=1e-9)


# the whole command, with made-up block parameters and transistor runs

def run_main(tmp_path, monkeypatch, levels, block=IDEAL):
    def simulate(folder, name, text):
        assert name == "compare"
        wave = clocked_wave(levels)
        with open(folder / "compare.txt", "w") as handle:
            handle.write("time v(clk) v(vout)\n")
            for row in zip(wave["time"], wave["v(clk)"], wave["v(vout)"]):
                handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
        return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"

    monkeypatch.setattr(bench, "integrator_parameters", lambda *arguments: dict(block))
    monkeypatch.setattr(bench, "run_ngspice", simulate)
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_VDD": VDD, "SIGNOFF_TEMP": 27}.items():
        monkeypatch.setenv(name, str(value))
    bench.main()


def printed(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_command_on_the_ideal_integrator(tmp_path, monkeypatch, capsys):
    run_main(tmp_path, monkeypatch, ideal_levels())
    figures = printed(capsys.readouterr().out)
    assert figures["step_error_mv"] == pytest.approx(0, abs=1e-6)
    # vos 0.2 mV off drifts g x 0.2 mV a step, 0.8 mV after eight
    assert figures["step_error_shifted_mv"] == pytest.approx(0.8, rel=1e-6)
    assert figures["vos_mv"] == pytest.approx(-0.4)


@pytest.mark.parametrize("offset", [0.2e-3, -0.2e-3])
def test_command_on_an_offset_model(tmp_path, monkeypatch, capsys, offset):
    # the transistors carry vos + offset: the model lags by 0.1 mV a step, the drift has the other sign
    run_main(tmp_path, monkeypatch, ideal_levels(vos=IDEAL["vos"] + offset))
    figures = printed(capsys.readouterr().out)
    assert figures["step_error_mv"] == pytest.approx(0.8, rel=1e-6)
    assert figures["step_drift_mv"] == pytest.approx(-np.sign(offset) * 0.8, rel=1e-6)
    assert figures["step_error_shifted_mv"] == pytest.approx(0, abs=1e-6)


def test_command_on_a_dac_slip(tmp_path, monkeypatch, capsys):
    # the low level at 0.6 V: every step with D = 0 is g x 0.1 V short, 100 mV after two
    run_main(tmp_path, monkeypatch, ideal_levels(low=0.6))
    figures = printed(capsys.readouterr().out)
    assert figures["step_error_mv"] == pytest.approx(100, rel=1e-3)


def test_command_on_a_garbled_record(tmp_path, monkeypatch, capsys):
    def garbled(folder, name, text):
        (folder / "compare.txt").write_text("time v(clk) v(vout)\n0 0 0.1\n1e-9 0 nan\n")
        return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"

    monkeypatch.setattr(bench, "integrator_parameters", lambda *arguments: dict(IDEAL))
    monkeypatch.setattr(bench, "run_ngspice", garbled)
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_VDD": VDD, "SIGNOFF_TEMP": 27}.items():
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""


# runs that must fail

def fake_ngspice(tmp_path, text):
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\n" + text)
    (tmp_path / "bin" / "ngspice").chmod(0o755)
    (tmp_path / "work").mkdir()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return dict(os.environ, PATH=f"{tmp_path / 'bin'}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "work"),
                SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_SEED="1")


@pytest.mark.parametrize("ngspice", [
    "echo 'Error: unknown subckt: xcmp'\nexit 1\n",
    "echo 'Doing analysis at TEMP = 125.000000 and TNOM = 27.000000'\nexit 0\n",
    "echo 'Doing analysis at TEMP = 27.000000 and TNOM = 27.000000'\nexit 0\n",
])
def test_failed_simulation_fails(tmp_path, ngspice):
    environment = fake_ngspice(tmp_path, ngspice)
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_missing_environment_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
