import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import model_bench as bench  # noqa: E402
from trim import SimulationError  # noqa: E402
from waveform import WaveError  # noqa: E402

VDD = 1.8
HALF = bench.PERIOD / 2


# printed figures

def test_printed_value_takes_the_last_line():
    log = (CASES / "model_bench_ota_ac.log").read_text()
    assert bench.printed_value(log, "gain_db") == pytest.approx(79.681827692)
    assert bench.printed_value(log, "gain_db_05") == pytest.approx(80.12)


@pytest.mark.parametrize("name", ["gain_db", "gain_db_09"])
def test_printed_value_garbled_or_missing(name):
    log = (CASES / "model_bench_garbled.log").read_text()
    with pytest.raises(bench.ParseError):
        bench.printed_value(log, name)


def test_printed_value_not_finite():
    with pytest.raises(bench.ParseError):
        bench.printed_value("gain_db = nan\n", "gain_db")


# step fits

def response(tau, step, slew=None, overshoot=0.0, start=1e-6, length=230e-9, first=0.9, grid=0.25e-9):
    """Output of a phase-2 window: slewing at slew (V/s) while the error exceeds slew * tau, then
    exponential, plus a slower overshoot term of the given fraction of the step."""
    time = np.arange(0, start + length + 50e-9, grid)
    since = np.clip(time - start, 0, None)
    size = abs(step)
    if slew is not None and size > slew * tau:
        slewing = (size - slew * tau) / slew
        error = np.where(since < slewing, size - slew * since, slew * tau * np.exp(-(since - slewing) / tau))
    else:
        error = size * np.exp(-since / tau)
    if overshoot:
        # a fast main term and a slow overshoot that changes the sign of the error
        error = size * ((1 + overshoot) * np.exp(-since / (tau / 5)) - overshoot * np.exp(-since / tau))
    values = first + step - np.sign(step) * error
    return time, values, start, start + length


@pytest.mark.parametrize("step", [0.4, -0.4])
def test_fit_step_linear(step):
    time, values, start, stop = response(15e-9, step)
    tau, slew, moved, first, final = bench.fit_step(time, values, start, stop)
    assert tau == pytest.approx(15e-9, rel=0.02)
    assert moved == pytest.approx(step, rel=1e-3)
    assert first == pytest.approx(0.9)
    assert final == pytest.approx(0.9 + step, abs=1e-6)
    # the steepest 5 ns of an exponential from its start
    assert slew == pytest.approx(abs(step) * (1 - math.exp(-5 / 15)) / 5e-9, rel=0.02)


@pytest.mark.parametrize("step", [0.4, -0.4])
def test_fit_step_slewing(step):
    time, values, start, stop = response(12e-9, step, slew=20e6)
    tau, slew, *_ = bench.fit_step(time, values, start, stop)
    assert tau == pytest.approx(12e-9, rel=0.02)
    assert slew == pytest.approx(20e6, rel=0.02)


def test_fit_step_after_overshoot():
    time, values, start, stop = response(15e-9, 0.4, overshoot=0.03)
    tau, *_ = bench.fit_step(time, values, start, stop)
    assert tau == pytest.approx(15e-9, rel=0.03)


def test_fit_step_before_a_small_overshoot():
    # a slow term of 1 % that crosses the final level at 104 ns and peaks near 0.1 % after it
    tau, size, start = 15e-9, 0.4, 1e-6
    time = np.arange(0, start + 280e-9, 0.25e-9)
    since = np.clip(time - start, 0, None)
    values = 0.9 + size - size * (1.01 * np.exp(-since / tau) - 0.01 * np.exp(-since / (3 * tau)))
    fitted, *_ = bench.fit_step(time, values, start, start + 230e-9)
    assert fitted == pytest.approx(tau, rel=0.2)


def test_envelope_tau_of_an_exponential():
    time = np.arange(0, 300e-9, 0.1e-9)
    assert bench.envelope_tau(time, np.exp(-time / 12e-9)) == pytest.approx(12e-9, rel=0.02)
    assert bench.envelope_tau(time, -np.exp(-time / 12e-9)) == pytest.approx(12e-9, rel=0.02)


def test_envelope_tau_unsettled():
    time = np.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(WaveError):
        bench.envelope_tau(time, np.exp(-time / 60e-9))


def test_fit_step_ringing_then_a_slow_tail():
    # rings about the final level, then a slow 0.09 % tail, as the step at ss_cold does
    tau, size, start = 8e-9, 0.4, 1e-6
    time = np.arange(0, start + 280e-9, 0.1e-9)
    since = np.clip(time - start, 0, None)
    error = np.exp(-since / tau) * np.cos(2 * np.pi * since / 16e-9) - 0.0009 * np.exp(-since / 40e-9) * (since > 0)
    values = 0.9 + size - size * error
    fitted, *_ = bench.fit_step(time, values, start, start + 230e-9)
    assert 6e-9 < fitted < 40e-9


def test_fit_step_without_step_or_settling():
    time, values, start, stop = response(15e-9, 0.05)
    with pytest.raises(WaveError):
        bench.fit_step(time, values, start, stop)
    time, values, start, stop = response(400e-9, 0.4)
    with pytest.raises(WaveError):
        bench.fit_step(time, values, start, stop)


def step_wave(taus, slews, steps=(0.4, -0.4), grid=0.25e-9):
    """p2 and vout over four cycles from the clock's start, with the given steps in cycles 2 and 3."""
    time = np.arange(0, bench.CLOCK_START + 4.3 * bench.PERIOD, grid)
    cycle = np.floor((time - bench.CLOCK_START) / bench.PERIOD)
    inside = (time - bench.CLOCK_START) % bench.PERIOD
    p2 = np.where((time >= bench.CLOCK_START) & ((inside < HALF + 5e-9) | (inside > bench.PERIOD - 5e-9)), 0, VDD)
    vout = np.full_like(time, 0.9)
    level = 0.9
    for k, tau, slew, step in zip((2, 3), taus, slews, steps):
        start = bench.CLOCK_START + k * bench.PERIOD + HALF + 5e-9
        piece_time, piece, _, _ = response(tau, step, slew=slew, start=start, length=bench.PERIOD, first=level)
        later = time >= start
        vout[later] = np.interp(time[later], piece_time, piece)
        level += step
    return {"time": time, "v(p2)": p2, "v(vout)": vout, "cycle": cycle}


@pytest.mark.parametrize("start", [0.05, 0.1, 0.52, 0.65, 0.67, 0.8, 0.95, 1.5])
def test_step_sequence_measures_inside_the_range(start):
    levels, bits, cycles = bench.step_sequence(start, 0.5)
    states = [start]
    for vin, bit in zip(levels, bits):
        states.append(states[-1] + 0.5 * (vin - (1.3 if bit else 0.5)))
    first, top, last = states[cycles[0]], states[cycles[0] + 1], states[cycles[1] + 1]
    assert bench.STEP_FROM - 1e-9 <= first < bench.STEP_FROM + 0.4
    assert bench.STEP_RANGE[0] < first and top < bench.STEP_RANGE[1]
    assert top == pytest.approx(first + 0.4) and last == pytest.approx(first)
    assert cycles == (len(levels) - 2, len(levels) - 1)


def test_step_sequence_for_the_usual_ramp_level_is_the_default():
    assert bench.step_sequence(0.1, 0.5) == (bench.STEP_VIN, bench.STEP_D, bench.STEP_CYCLES)


@pytest.mark.parametrize("order", [1, -1])
def test_step_figures_take_the_slower_step(order):
    taus, slews = (12e-9, 18e-9)[::order], (30e6, 10e6)[::order]
    tau, slew = bench.step_figures(step_wave(taus, slews), VDD)
    assert tau == pytest.approx(18e-9, rel=0.03)
    assert slew == pytest.approx(10e6, rel=0.03)


def test_step_figures_out_of_range():
    with pytest.raises(WaveError):
        bench.step_figures(step_wave((15e-9, 15e-9), (40e6, 40e6), steps=(0.6, -0.4)), VDD)


# comparator ramp

def test_ramp_offset_midpoint():
    levels = bench.ramp_levels()
    decided = [level > 0.27e-3 for level in levels]
    assert bench.ramp_offset(levels, decided) == pytest.approx(0.25e-3)
    decided = [level > -0.63e-3 for level in levels]
    assert bench.ramp_offset(levels, decided) == pytest.approx(-0.65e-3)


@pytest.mark.parametrize("decided", ["0" * 31, "1" * 31, "0" * 10 + "1" * 5 + "0" + "1" * 15, "1" + "0" * 30])
def test_ramp_offset_rejects(decided):
    with pytest.raises(WaveError):
        bench.ramp_offset(bench.ramp_levels(), [bit == "1" for bit in decided])


def test_ramp_offset_length():
    with pytest.raises(WaveError):
        bench.ramp_offset(bench.ramp_levels(), [False] * 10 + [True] * 10)


def ramp_wave(flip):
    time = np.arange(0, bench.COMPARATOR_FIRST + bench.RAMP_LEVELS * bench.COMPARATOR_PERIOD, 0.1e-9)
    since = time - bench.COMPARATOR_FIRST
    clk = np.where((since >= 0) & (since % bench.COMPARATOR_PERIOD < bench.COMPARATOR_PERIOD / 2), VDD, 0.0)
    # q moves 1 ns after each rising edge, high from the cycle given
    decided = np.floor((since - 1e-9) / bench.COMPARATOR_PERIOD)
    q = np.where(decided >= flip, VDD, 0.0)
    return {"time": time, "v(clk)": clk, "v(q)": q}


def test_ramp_decisions():
    bits = bench.ramp_decisions(ramp_wave(18), VDD)
    assert list(bits) == [False] * 18 + [True] * 13


def test_ramp_decisions_short_record():
    wave = ramp_wave(18)
    cut = wave["time"] < bench.COMPARATOR_FIRST + 20 * bench.COMPARATOR_PERIOD
    with pytest.raises(WaveError):
        bench.ramp_decisions({name: values[cut] for name, values in wave.items()}, VDD)


# noise

def test_band_noise_white_and_flicker():
    frequency = np.geomspace(bench.NOISE_FROM, 8e3, 60)
    white = np.full_like(frequency, 50e-9)
    assert bench.band_noise(frequency, white, bench.NOISE_FROM, 4e3) == pytest.approx(
        50e-9 * math.sqrt(4e3 - bench.NOISE_FROM), rel=1e-3)
    flicker = 1e-6 / np.sqrt(frequency)
    assert bench.band_noise(frequency, flicker, 100, 4e3) == pytest.approx(1e-6 * math.sqrt(math.log(40)), rel=1e-3)


@pytest.mark.parametrize("case", ["short", "falling", "negative", "nan"])
def test_band_noise_rejects(case):
    frequency = np.geomspace(bench.NOISE_FROM, 8e3, 60)
    density = np.full_like(frequency, 50e-9)
    if case == "short":
        frequency = np.geomspace(100, 8e3, 60)
    elif case == "falling":
        frequency = frequency[::-1]
    elif case == "negative":
        density[5] = -1e-9
    else:
        density[5] = np.nan
    with pytest.raises(WaveError):
        bench.band_noise(frequency, density, bench.NOISE_FROM, 4e3)


def test_cycle_noise():
    sampled = math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12)
    assert bench.cycle_noise(27, 0) == pytest.approx(sampled)
    assert sampled == pytest.approx(91.0e-6, rel=1e-3)
    # 10 uV in 4 kHz, spread white to 1.024 MHz, is 160 uV a cycle
    assert bench.cycle_noise(27, 10e-6) == pytest.approx(math.sqrt(sampled ** 2 + 160e-6 ** 2))
    assert bench.cycle_noise(125, 0) > bench.cycle_noise(-40, 0)


# transistor states and the comparison

def clocked_wave(levels, grid=1e-9):
    """clk from CLOCK_START, and vout holding levels[k] through the phase 2 that ends at rise k."""
    time = np.arange(0, bench.CLOCK_START + (len(levels) - 0.5) * bench.PERIOD, grid)
    since = time - bench.CLOCK_START
    clk = np.where((since >= 0) & (since % bench.PERIOD < HALF), VDD, 0.0)
    index = np.clip(np.floor((since + HALF) / bench.PERIOD), 0, len(levels) - 1).astype(int)
    return {"time": time, "v(clk)": clk, "v(xmod.vout)": np.asarray(levels)[index]}


def test_phase2_ends():
    levels = [0.02, 0.42, 0.82, 1.02, 0.92, 1.12]
    assert bench.phase2_ends(clocked_wave(levels), VDD, 5) == pytest.approx(levels[:5])


def test_phase2_ends_short():
    with pytest.raises(WaveError):
        bench.phase2_ends(clocked_wave([0.9, 1.0, 1.1]), VDD, 5)


@pytest.mark.parametrize("order", [1, -1])
def test_state_error_largest_in_both_orders(order):
    transistor = np.array([0.9, 1.0, 1.1, 0.8])[::order]
    model = transistor + np.array([0.001, -0.004, 0.002, 0.0])[::order]
    assert bench.state_error(model, transistor) == pytest.approx(0.004)


def test_state_error_rejects_unequal_records():
    with pytest.raises(WaveError):
        bench.state_error([0.9, 1.0], [0.9, 1.0, 1.1])
    with pytest.raises(WaveError):
        bench.state_error([], [])


# decks and the command

def test_bench_deck_changes_what_it_names():
    deck = bench.noise_deck("/tmp/header.spice", "/tmp/cells.spice")
    assert "dec 20 31.25 8000" in deck
    assert f'.include "{ROOT / "benches" / "env.inc"}"' in deck
    with pytest.raises(SimulationError):
        bench.bench_deck("ota_noise.sp", "h", "n", [("no such line", "")])


def test_command_fails_without_its_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")], capture_output=True,
                          text=True, env=environment)
    assert done.returncode != 0
    assert done.stdout == ""
