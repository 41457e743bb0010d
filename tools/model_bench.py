#!/usr/bin/env python3
"""Model bench at one corner: block parameters of the real-number model, and the model against the transistors."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from decisions import decision_figures, decisions
from density import sample_bits
from chop_model import ChopError, chopped_figures, ratio
from run_model import ModelError, run, sndr, write_params
from trim import (CLKGEN, CLOCK_START, EDGE, INTEGRATOR, FIRST_SHIFT, PERIOD, SimulationError, alter_lines, capacitor_ratio,
                  check_temperature, code_name, d_source, dc_head, includes, load, run_ngspice, stepped_source,
                  switch_term)
from waveform import WaveError, crossings, fail, mean_between, print_figures, value_at

ROOT = Path(__file__).resolve().parents[1]
BENCHES, IP = ROOT / "benches", ROOT / "ip"

BOLTZMANN = 1.380649e-23
SAMPLING_CAP = 1e-12
RATE = 1 / PERIOD
BAND = 4e3
# The SNDR record starts one bin above DC, 2^16 cycles being the shortest coherent record.
NOISE_FROM = RATE / 2 ** 16

VTH = 0.9
VMID = 0.9
DAC_LOW, DAC_HIGH = 0.5, 1.3
SEED = 1

# transistor run, as the ones bench
VIN = 1.1
WARMUP = 16
COUNTED = 256
LEAD = 1e-9
# The default reltol is kept. At tt, 3e-3 took a fifth fewer Newton iterations with the same D
# and every phase-2 end within 1.3 mV, but gave 5 wrong decisions at ff_cold (up to 16 mV).
TRANSISTOR_OPTIONS = ""

# step run: steps of 0.4 V from the supply ramp's level to 0.52 to 0.92 V, then one up and one down
# The ramp leaves vout anywhere from 0.05 to 0.8 V over the corners, so a short run reads the
# level first. These are the cycles for a level of about 0.1 V.
STEP_VIN = (1.3, 1.3, 1.3, 0.5)
STEP_D = (0, 0, 0, 1)
STEP_CYCLES = (2, 3)
# lowest start of the measured up step, which keeps both steps inside STEP_RANGE
STEP_FROM = 0.52
# vin before the clock, which the ramp's level depends on
STEP_BEFORE = 0.9
# Under the planted DAC slip each up step is 0.35 V, so a lifted start can sit 0.05 V a lift lower
# than the 0.52 V above, and the range reaches down to 0.4 V to keep that run measurable.
STEP_RANGE = (0.4, 1.35)
FINE_PERIODS = 60
TAIL = (0.1, 0.0005)
SLEW_WINDOW = 5e-9
EDGE_GUARD = 2e-9
FINAL_WINDOW = 20e-9
MIN_TAIL_POINTS = 5

# comparator ramp, one level a cycle while clk is low
# A 40 ns clock, in place of the modulator's, keeps the 0.1 ns step limit cheap. The latch
# resets within a few ns, and the level moves 10 ns before the edge that decides on it.
RAMP_FROM, RAMP_STEP, RAMP_LEVELS = -1.5e-3, 0.1e-3, 31
COMPARATOR_PERIOD, COMPARATOR_FIRST, RAMP_LEAD = 40e-9, 20e-9, 10e-9

CYCLES = WARMUP + COUNTED

PARAMETERS = ("g", "gain_db", "vos", "trim_step", "tau", "slew", "vth", "vos_cmp", "vn", "vdac_low", "vdac_high",
              "vmid", "state0", "seed")

# the trim step from the ends of the code range, as the model takes the code's offset as linear
TRIM_ENDS = (-15, 15)

# short chopped run through the RTL decimator, with the dither, a fraction of a mV from mid-scale
CHOP_VIN = 0.9003
CHOP_OUTPUTS = 40


class ParseError(Exception):
    pass


# Figures

def printed_value(log, name):
    """The last number that ngspice printed as 'name = number'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise ParseError(f"no line '{name} = number' in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise ParseError(f"{name} = {found[-1]} is not a number") from None
    if not np.isfinite(value):
        raise ParseError(f"{name} is not finite")
    return value


def phase_windows(time, phase, vdd, after):
    """(start, stop) of every phase-2 window that opens after the given time, stop 2 ns before it leaves 0.9 vdd."""
    rises = crossings(time, phase, vdd / 2, 1)
    leaves = crossings(time, phase, 0.9 * vdd, -1) - EDGE_GUARD
    windows = []
    for rise in rises[rises > after]:
        stop = leaves[leaves > rise]
        if len(stop):
            windows.append((rise, stop[0]))
    return windows


def fit_step(time, values, start, stop):
    """(tau, slew, step, first level, final level) of the response in [start, stop].

    tau comes from a straight line through log|v - final| on the tail, from 10 % of the step or
    half the overshoot down to 0.05 %, and slew is the largest mean slope over 5 ns before the tail.
    """
    final = mean_between(time, values, stop - FINAL_WINDOW, stop)
    first = value_at(time, values, start)
    step = final - first
    if abs(step) < 0.1:
        raise WaveError(f"the window at {start:.9g} s moves the output by {step * 1e3:.1f} mV only")
    inside = (time >= start) & (time <= stop)
    t, error = time[inside], (values[inside] - final) / step

    # The tail ends where the error stays below 0.05 % of the step. The loop overshoots by up to
    # 3 % at tt, so the tail is taken after the last crossing of the final level, from where the
    # error has fallen to half its peak or to 10 % of the step. Where the overshoot peaks below
    # 0.2 % (ss_hot), it is taken before that crossing instead, down to four times the overshoot,
    # above which the crossing does not bend it.
    large = np.nonzero(np.abs(error) >= TAIL[1])[0]
    if not len(large) or large[-1] + 1 >= len(t):
        raise WaveError(f"the window at {start:.9g} s does not settle within {TAIL[1]:.2%} of its final level")
    end = large[-1] + 1
    bounds = [0, *(np.nonzero(np.sign(error[1:end]) != np.sign(error[:end - 1]))[0] + 1), end]
    first_index, floor = bounds[-2], TAIL[1]
    overshoot = float(np.max(np.abs(error[first_index:end])))
    if len(bounds) > 2 and overshoot < 4 * TAIL[1]:
        first_index, end, floor = bounds[-3], bounds[-2], 4 * overshoot
    peak = first_index + int(np.argmax(np.abs(error[first_index:end])))
    level = min(TAIL[0], abs(error[peak]) / 2)
    begin = peak + int(np.argmax(np.abs(error[peak:end]) <= level))
    if abs(error[begin]) > level:
        raise WaveError(f"the window at {start:.9g} s never comes within {TAIL[0]:.0%} of its final level")
    end = begin + int(np.argmax(np.abs(error[begin:end]) < floor)) if np.any(np.abs(error[begin:end]) < floor) else end
    tail_time, tail = t[begin:end], error[begin:end]
    if len(tail) >= MIN_TAIL_POINTS:
        slope = np.polyfit(tail_time, np.log(np.abs(tail)), 1)[0]
        if slope >= 0:
            raise WaveError(f"the tail of the window at {start:.9g} s does not decay")
        tau = -1 / slope
    else:
        # At ss_cold the output rings about its final level five times before a slow tail of
        # 0.09 %, which leaves no clean segment to fit, so the envelope's decay is taken instead.
        tau = envelope_tau(t, error)
        begin = int(np.nonzero(np.abs(error) >= TAIL[0])[0][-1]) + 1

    # slew, from the start of the window to the tail
    grid = np.arange(start, t[begin] - SLEW_WINDOW, 0.25e-9)
    if not len(grid):
        raise WaveError(f"the window at {start:.9g} s reaches its tail within {SLEW_WINDOW * 1e9:g} ns")
    moved = value_at(time, values, grid + SLEW_WINDOW) - value_at(time, values, grid)
    slew = float(np.max(moved * np.sign(step))) / SLEW_WINDOW
    return tau, slew, step, first, final


def envelope_tau(time, error, levels=TAIL):
    """Time constant of the envelope from the last times that |error| reaches each of two levels."""
    times = []
    for level in levels:
        above = np.nonzero(np.abs(error) >= level)[0]
        if not len(above) or above[-1] + 1 >= len(time):
            raise WaveError(f"the error does not stay below {level:.2%} before the window ends")
        times.append(time[above[-1] + 1])
    if times[1] <= times[0]:
        raise WaveError("the error reaches its lower level before its upper one")
    return (times[1] - times[0]) / np.log(levels[0] / levels[1])


def step_figures(wave, vdd, cycles=STEP_CYCLES):
    """tau and slew of the slowest of the given phase-2 windows, which must lie within STEP_RANGE."""
    windows = phase_windows(wave["time"], wave["v(p2)"], vdd, CLOCK_START)
    if len(windows) <= max(cycles):
        raise WaveError(f"{len(windows)} phase-2 windows, {max(cycles) + 1} needed")
    fits = []
    for cycle in cycles:
        tau, slew, step, first, final = fit_step(wave["time"], wave["v(vout)"], *windows[cycle])
        if min(first, final) < STEP_RANGE[0] or max(first, final) > STEP_RANGE[1]:
            raise WaveError(f"the step of cycle {cycle} runs from {first:.3f} to {final:.3f} V, outside "
                            f"{STEP_RANGE[0]} to {STEP_RANGE[1]} V")
        fits.append((tau, slew))
    return max(tau for tau, _ in fits), min(slew for _, slew in fits)


def ramp_offset(levels, decided):
    """Comparator offset from a rising staircase: the midpoint of the last level decided low and the next one."""
    decided = np.asarray(decided, dtype=bool)
    if len(levels) != len(decided) or len(levels) < 2:
        raise WaveError(f"{len(decided)} decisions for {len(levels)} levels")
    flips = np.nonzero(decided[1:] != decided[:-1])[0]
    if decided[0] or not decided[-1] or len(flips) != 1:
        raise WaveError("the decisions do not go once from low to high along the ramp: "
                        + "".join("1" if bit else "0" for bit in decided))
    return (levels[flips[0]] + levels[flips[0] + 1]) / 2


def band_noise(frequency, density, low, high):
    """rms over [low, high] of a noise density in V/rtHz, log-interpolated between the points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    rising = len(frequency) >= 2 and np.all(np.diff(frequency) > 0)
    if not rising or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise WaveError("the noise spectrum is not a rising sweep of positive densities")
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise WaveError(f"the noise sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 400)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))


def cycle_noise(temp, ota_band_rms, rate=RATE, band=BAND, cap=SAMPLING_CAP):
    """rms noise a cycle, input-referred: 2kT/Cs, and a white share with the OTA's in-band power."""
    sampled = 2 * BOLTZMANN * (temp + 273.15) / cap
    ota = ota_band_rms ** 2 * (rate / 2) / band
    return float(np.sqrt(sampled + ota))


def phase2_ends(wave, vdd, count, signal="v(xmod.vout)"):
    """The integrator output just before each clk rise, the first being the state before the clock starts."""
    rises = crossings(wave["time"], wave["v(clk)"], vdd / 2, 1)
    if len(rises) < count:
        raise WaveError(f"{len(rises)} clk rising edges, {count} needed")
    rises = rises[:count]
    if rises[0] - LEAD < wave["time"][0]:
        raise WaveError("the first clk rise comes before the record")
    return value_at(wave["time"], wave[signal], rises - LEAD)


# We compare the state accumulated over the whole replay, started once from the transistor
# state, and not a model restarted from it each cycle. A model offset error of x adds g*x a
# cycle, so 0.5 mV wrong is 64 mV after 256 cycles, while the true model drifts a few mV. A
# restarted model would show 0.25 mV a cycle, below the cycle-to-cycle spread of the true model's
# difference (up to 0.43 mV at ss_hot, from the sampled noise and the circuit's own departures).
def state_error(model, transistor):
    """Largest |model - transistor| in volts, cycle by cycle over the whole record."""
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    if len(model) != len(transistor) or not len(model):
        raise WaveError(f"{len(model)} model states against {len(transistor)} transistor states")
    return float(np.max(np.abs(model - transistor)))


# Decks

def bench_deck(name, header, netlist, replacements=()):
    """A bench's own deck text on this run's models and cells, its relative includes made absolute."""
    text = (BENCHES / name).read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f'.include "{(BENCHES / match[1]).resolve()}"', body)
    for old, new in replacements:
        if old not in body:
            raise SimulationError(f"benches/{name} no longer holds '{old}'")
        body = body.replace(old, new)
    return "\n".join([title, includes(header, netlist), body])


def dc_offset_deck(header, netlist, environment, vdd):
    lines = dc_head("OTA DC offset at code 0 and at the ends of the trim range", header, netlist, environment)
    for code in (0, *TRIM_ENDS):
        lines += alter_lines(code, vdd) + ["op", "let offset = v(vg) - v(ref06)",
                                           f"wrdata dc_offset_{code_name(code)}.txt offset"]
    return "\n".join(lines + [".endc", ".end", ""])


def trim_step(offsets):
    """Offset a code step, from the offsets at the two ends of the range."""
    low, high = TRIM_ENDS
    return (offsets[high] - offsets[low]) / (high - low)


def lift(start, ratio, low):
    """vin levels and D of the whole steps of g x 0.8 V that take vout from start into [low, low + g x 0.8 V)."""
    count = int(np.ceil((low - start) / (ratio * (DAC_HIGH - DAC_LOW))))
    level, bit = (DAC_HIGH, 0) if count > 0 else (DAC_LOW, 1)
    return (level,) * abs(count), (bit,) * abs(count)


def step_sequence(start, ratio):
    """(vin levels, D, measured cycles) of the step run for a ramp level of start."""
    levels, bits = lift(start, ratio, STEP_FROM)
    return levels + (DAC_HIGH, DAC_LOW), bits + (0, 1), (len(levels), len(levels) + 1)


def step_deck(header, netlist, integrator, environment, vdd, levels=STEP_VIN, bits=STEP_D, fine_cycles=STEP_CYCLES,
              title="model bench: integrator steps of 0.4 V", wave="step", nodes=("p2", "vout"), options=""):
    """The integrator from a supply ramp, vin and D set each cycle, with a breakpoint every ns in the given phase 2s."""
    cycles = len(levels)
    fine = [f"Vfine{n} fine{n} 0 PULSE(0 1 {CLOCK_START + cycle * PERIOD + PERIOD / 2:.9g} 1n 1n 1n 4n {FINE_PERIODS})\n"
            f"Rfine{n} fine{n} 0 1k" for n, cycle in enumerate(fine_cycles)]
    return "\n".join([
        f"* {title}",
        includes(header, netlist, integrator, environment),
        *([f".option {options}"] if options else []),
        "",
        "Vsup vsup 0 PWL(0 0 2u {vdd})",
        f"Vclk clks 0 PULSE(0 {{vdd}} {CLOCK_START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.9g} {PERIOD:.9g})",
        "Rclk clks clk 50",
        stepped_source("Vin", "vins", levels, STEP_BEFORE),
        "Rin vins vin 1k",
        d_source("Vd", "ds", bits, vdd),
        "Rd ds d 1k",
        d_source("Vdb", "dbs", bits, vdd, complement=True),
        "Rdb dbs db 1k",
        "",
        CLKGEN,
        INTEGRATOR,
        "Cload vout 0 20f",
        "",
        *(["* a breakpoint every nanosecond through both measured phases", *fine, ""] if fine else []),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(nodes)}",
        f"tran 5n {CLOCK_START + (cycles + 0.25) * PERIOD:.9g}",
        f"wrdata {wave}.txt {' '.join(f'v({node})' for node in nodes)}",
        ".endc",
        ".end",
        "",
    ])


def ramp_levels():
    return [RAMP_FROM + n * RAMP_STEP for n in range(RAMP_LEVELS)]


def comparator_deck(header, netlist, environment):
    points = [f"0 {VTH + ramp_levels()[0]:.6f}"]
    for n, level in enumerate(ramp_levels()[1:], 1):
        at = COMPARATOR_FIRST + n * COMPARATOR_PERIOD - RAMP_LEAD
        points += [f"{at:.9g} {VTH + ramp_levels()[n - 1]:.6f}", f"{at + 1e-9:.9g} {VTH + level:.6f}"]
    stop = COMPARATOR_FIRST + RAMP_LEVELS * COMPARATOR_PERIOD
    return "\n".join([
        "* model bench: comparator offset from a rising staircase about ref09",
        includes(header, netlist, environment),
        "",
        "Vsup vsup 0 {vdd}",
        f"Vclk clks 0 PULSE(0 {{vdd}} {COMPARATOR_FIRST:g} 2n 2n {COMPARATOR_PERIOD / 2 - 2e-9:g} {COMPARATOR_PERIOD:g})",
        "Rclk clks clk 50",
        "Vinp inps 0 PWL(" + " ".join(points) + ")",
        "Rinp inps inp 50",
        "Xdut vdd 0 inp ref09 clk q qb leotrim_comparator",
        "Cq q 0 20f",
        "Cqb qb 0 20f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save clk q",
        f"tran 0.05n {stop:.9g} 0 0.1n",
        "wrdata ramp.txt v(clk) v(q)",
        ".endc",
        ".end",
        "",
    ])


def ramp_decisions(wave, vdd):
    """q of each level, sampled 2 ns before the next rising edge of clk."""
    rises = crossings(wave["time"], wave["v(clk)"], vdd / 2, 1)
    if len(rises) < RAMP_LEVELS:
        raise WaveError(f"{len(rises)} clk rising edges, {RAMP_LEVELS} needed")
    at = rises[:RAMP_LEVELS] + COMPARATOR_PERIOD - 2e-9
    if at[-1] > wave["time"][-1]:
        raise WaveError("the record ends before the last decision is read")
    return value_at(wave["time"], wave["v(q)"], at) > vdd / 2


def noise_deck(header, netlist):
    sweep = f"noise v(out) vr06 dec 20 {NOISE_FROM:.6g} {2 * BAND:g}"
    return bench_deck("ota_noise.sp", header, netlist, [
        ("noise v(out) vr06 lin 1 10k 10k", sweep),
        ("let vn_nv = inoise_spectrum*1e9\nprint vn_nv", "set wr_singlescale\nset wr_vecnames\n"
                                                          "wrdata noise.txt inoise_spectrum"),
    ])


def transistor_deck(header, netlist, options):
    cycles = WARMUP + COUNTED
    return "\n".join([
        f"* model bench: the modulator on transistors at +0.2 V, {cycles} cycles",
        includes(header, netlist, BENCHES / "env.inc", IP / "leotrim.spice", BENCHES / "pace.inc"),
        *([f".option {options}"] if options else []),
        "",
        f".param tper={PERIOD:.12g} tclk0={CLOCK_START:g} vinput={VIN:g}",
        "Vsup vsup 0 PWL(0 0 2u {vdd})",
        "Vin vins 0 {vinput}",
        "Rin vins vin 1k",
        "Vclk clks 0 PULSE(0 {vdd} {tclk0} 2n 2n {tper/2-2n} {tper})",
        "Rclk clks clk 50",
        "Vswap swaps 0 0\nRswap swaps swap 1k\nxmod vdd 0 vin ref05 ref06 ref09 ref13 ibias clk swap trim4 trim3 trim2 trim1 trim0 dout leotrim",
        "Cdout dout 0 20f",
        ".save v(clk) v(dout) v(vsup) v(xmod.p1) v(xmod.vout) v(ref09)",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* pacing window at this corner, from the third cycle of a short run",
        "tran 5n 4.5u",
        "let half = 0.5 * vecmax(v(vsup))",
        "meas tran p1_rise trig v(clk) val=$&half rise=3 targ v(xmod.p1) val=$&half rise=3",
        "meas tran p1_fall trig v(clk) val=$&half fall=3 targ v(xmod.p1) val=$&half fall=3",
        "alterparam tdecide = $&p1_rise",
        "alterparam treset = $&p1_fall",
        "reset",
        f"tran 5n {CLOCK_START + (cycles + 0.25) * PERIOD:.12g}",
        "wrdata tran.txt v(clk) v(dout) v(xmod.p1) v(xmod.vout) v(ref09)",
        ".endc",
        ".end",
        "",
    ])


# Runs

class Timer:
    """CPU time of the child processes, by stage, for the log."""

    def __init__(self):
        self.last = self.now()

    @staticmethod
    def now():
        times = os.times()
        return times.children_user + times.children_system

    def mark(self, stage):
        now = self.now()
        print(f"{stage}: {now - self.last:.1f} s CPU", file=sys.stderr)
        self.last = now


def integrator_parameters(folder, files, vdd, temp, timer):
    """g, gain_db, vos, tau and slew of the model from the network, the OTA and the integrator."""
    header, netlist, integrator, environment = files
    params = {"g": capacitor_ratio((IP / "network.spice").read_text())}

    output = run_ngspice(folder, "ota_ac", bench_deck("ota_ac.sp", header, netlist))
    check_temperature(output, "ota_ac", temp)
    params["gain_db"] = printed_value(output, "gain_db")
    timer.mark("ota_ac")

    output = run_ngspice(folder, "dc_offset", dc_offset_deck(header, netlist, environment, vdd))
    check_temperature(output, "dc_offset", temp)
    offsets = {code: float(load(folder / f"dc_offset_{code_name(code)}.txt", ["offset"], scale=None)["offset"][0])
               for code in (0, *TRIM_ENDS)}
    ota = offsets[0]
    params["trim_step"] = trim_step(offsets)
    timer.mark("dc_offset")
    # trim names its runs by a whole temperature
    switch, _ = switch_term(folder, files, vdd, params["g"], int(round(temp)), FIRST_SHIFT)
    params["vos"] = ota + switch
    timer.mark("switch term")

    params["ramp_level"] = ramp_level(folder, files, vdd, temp)
    levels, bits, cycles = step_sequence(params["ramp_level"], params["g"])
    output = run_ngspice(folder, "step", step_deck(header, netlist, integrator, environment, vdd, levels=levels,
                                                   bits=bits, fine_cycles=cycles))
    check_temperature(output, "step", temp)
    params["tau"], params["slew"] = step_figures(load(folder / "step.txt", ["v(p2)", "v(vout)"]), vdd, cycles)
    timer.mark("step")
    return params


def ramp_level(folder, files, vdd, temp, name="ramp_level"):
    """vout just before the clock starts, where the supply ramp leaves it."""
    header, netlist, integrator, environment = files
    output = run_ngspice(folder, name, step_deck(header, netlist, integrator, environment, vdd, levels=(STEP_BEFORE,),
                                                 bits=(1,), fine_cycles=(), title="model bench: the supply ramp's level",
                                                 wave=name, nodes=("clk", "vout")))
    check_temperature(output, name, temp)
    wave = load(folder / f"{name}.txt", ["v(clk)", "v(vout)"])
    rises = crossings(wave["time"], wave["v(clk)"], vdd / 2, 1)
    if not len(rises) or rises[0] - LEAD < wave["time"][0]:
        raise WaveError(f"{name}.txt: no clk rise after the start of the record")
    return float(value_at(wave["time"], wave["v(vout)"], rises[0] - LEAD))


def block_parameters(folder, files, vdd, temp, timer):
    header, netlist, integrator, environment = files
    params = integrator_parameters(folder, files, vdd, temp, timer)

    output = run_ngspice(folder, "ramp", comparator_deck(header, netlist, environment))
    check_temperature(output, "ramp", temp)
    params["vos_cmp"] = ramp_offset(ramp_levels(), ramp_decisions(load(folder / "ramp.txt", ["v(clk)", "v(q)"]), vdd))
    timer.mark("ramp")

    # An estimate from .noise: the OTA's input noise over the band, spread as white noise a cycle.
    output = run_ngspice(folder, "noise", noise_deck(header, netlist))
    spectrum = load(folder / "noise.txt", ["inoise_spectrum"], scale="frequency")
    ota_rms = band_noise(spectrum["frequency"], spectrum["inoise_spectrum"], NOISE_FROM, BAND)
    params["vn"] = cycle_noise(temp, ota_rms)
    timer.mark("noise")

    params.update(vth=VTH, vdac_low=DAC_LOW, vdac_high=DAC_HIGH, seed=SEED)
    return params


def transistor_run(folder, header, netlist, vdd, temp, options):
    output = run_ngspice(folder, "tran", transistor_deck(header, netlist, options))
    check_temperature(output, "tran", temp)
    wave = load(folder / "tran.txt", ["v(clk)", "v(dout)", "v(xmod.p1)", "v(xmod.vout)", "v(ref09)"])
    bits, _ = sample_bits(wave, vdd, WARMUP, COUNTED)
    overdrive, made = decisions(wave, vdd, "v(xmod.p1)", "v(xmod.vout)", "v(ref09)")
    if len(made) < CYCLES:
        raise WaveError(f"tran.txt: {len(made)} decisions, {CYCLES} needed")
    ends = phase2_ends(wave, vdd, CYCLES + 1)
    return {"density_tran": float(np.mean(bits)), **decision_figures(overdrive, made)}, made[:CYCLES], ends


def main():
    script = os.path.basename(sys.argv[0])
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        fail(script, f"environment: {error}")
    files = (header, netlist, IP / "integrator.spice", BENCHES / "env.inc")
    timer = Timer()

    try:
        params = block_parameters(folder, files, vdd, temp, timer)
        tran, bits, ends = transistor_run(folder, header, netlist, vdd, temp, TRANSISTOR_OPTIONS)
        timer.mark("transistor run")

        # The model starts where the warm-up left the transistors, because the first cycles after
        # the supply ramp clip the OTA near ground, which the model does not hold.
        # The leak pulls toward 0.9 V, where the OTA's offset was measured, and not toward the
        # transistor run's own mean state, which the replay is judged against.
        params["state0"] = ends[WARMUP]
        params["vmid"] = VMID
        params = {name: params[name] for name in PARAMETERS}
        path = folder / "model_params.txt"
        write_params(params, path)

        # free-running model over the counted cycles, then the replay of the transistor run's decisions
        model = folder / "model"
        dout, _ = run(path, model, COUNTED, vin=VIN)
        density_model = float(np.mean(dout))
        _, states = run(path, model, COUNTED, vin=VIN, dseq=bits[WARMUP:].astype(int))
        state_mv = state_error(states, ends[WARMUP + 1:]) * 1e3
        sndr_value = sndr(path, model)
        timer.mark("model runs")

        chop = chopped_figures(path, folder / "chop", CHOP_VIN, CHOP_OUTPUTS)
        if chop["error"] == 0:
            raise ChopError(f"all {CHOP_OUTPUTS} chopped outputs are equal: the pattern is frozen")
        timer.mark("chopped run")
    except (OSError, ValueError, WaveError, ParseError, SimulationError, ModelError, ChopError) as error:
        fail(script, str(error))

    print_figures({
        "sndr_db": sndr_value,
        "density_model": density_model,
        "density_tran": tran["density_tran"],
        "density_error": abs(density_model - tran["density_tran"]),
        "state_error_mv": state_mv,
        "decision_errors": tran["decision_errors"],
        "decision_worst_mv": tran["decision_worst_mv"],
        "g": params["g"],
        "gain_db": params["gain_db"],
        "vos_mv": params["vos"] * 1e3,
        "trim_step_mv": params["trim_step"] * 1e3,
        "tau_ns": params["tau"] * 1e9,
        "slew_v_us": params["slew"] * 1e-6,
        "vos_cmp_mv": params["vos_cmp"] * 1e3,
        "vn_uv": params["vn"] * 1e6,
        "chop_error_uv": chop["mean"] * 1e6,
        "chop_stderr_uv": chop["error"] * 1e6,
        "chop_ratio": ratio(chop["mean"], chop["error"]),
        "chop_offset_uv": chop["offset"] * 1e6,
        "chop_excursion_v": chop["excursion"],
    })


if __name__ == "__main__":
    main()
