#!/usr/bin/env python3
"""Offset trim search for one mismatch sample, run by signoff as the trim bench.

The clocked integrator gives the switch term (the modulator's offset less the OTA's own) at the
trim temperature, and a DC run the OTA's offset at every code, so the code with the least total is
kept. The kept code is then run on the clocked integrator at -40, 27 and 125 C, each run stepping
through the supplies, with a swapped stretch at the trim supply for the chopped offset, and its DC
offset is swept over temperature at each supply. The DC runs hold the same netlist and seed, so
they draw the same mismatch sample, and we check that by repeating the kept code's operating
point. The integrator runs hold more devices and so draw another sample for the OTA, which the
switch term, their offset less the OTA's own, leaves out.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveError, crossings, fail, mean_between, print_figures, read_columns, value_at

CODES = range(-15, 16)
LSB = 4e-3 / 15
SWEEP = (-40, 125, 5)
SWITCH_TEMPS = (-40, 27, 125)
SUPPLY_ENDS = (1.62, 1.98)
SAME_SAMPLE = 2e-6

PERIOD = 1 / 2.048e6
EDGE = 2e-9
CLOCK_START = 3e-6
MIN_WARMUP_CYCLES = 2
COUNTED_CYCLES = 6
END_COUNTED_CYCLES = 4
RECOVERY_CYCLES = 2
HOLD_WINDOW = 40e-9
SUPPLY_EDGE = 20e-9
SUPPLY_TOLERANCE = 10e-3
SOURCE_IMPEDANCE = "1k"

VOUT_CENTRE = 0.9
CENTRE_BAND = (0.6, 1.2)
VOUT_RANGE = (0.5, 1.3)
VIN = 0.9
DAC_LEVELS = (0.5, 1.3)
DAC_HALF_SPAN = 0.4
CENTRING_RUNS = 3
FIRST_SHIFT = 5
MAX_SHIFT = 12

# clock generator and integrator as the clocked benches instantiate them
CLKGEN = ("Vswap swaps 0 0\nRswap swaps swap 1k\n"
          "xclk vdd 0 clk swap p1 p1b p2 p2b pvin pvinb pdac pdacb s sb leotrim_clkgen")
INTEGRATOR = ("xint vdd 0 ibias vin ref05 ref06 ref09 ref13 p1 p1b p2 p2b pvin pvinb pdac pdacb s sb d db vout "
              "trim4 trim3 trim2 trim1 trim0 leotrim_integrator")

LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                        r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|transient op",
                        re.I | re.M)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    """Cycles of one integrator run at one supply and chop state, of which the last counted are fitted."""
    vdd: float
    counted: int = COUNTED_CYCLES
    swapped: bool = False


# Search and figures

def code_bits(code):
    """Pin levels (trim4 to trim0) of a signed code, sign-magnitude with a positive zero."""
    magnitude = abs(code)
    return (int(code < 0), *((magnitude >> bit) & 1 for bit in (3, 2, 1, 0)))


def code_name(code):
    return f"{'m' if code < 0 else 'p'}{abs(code):02d}"


def supply_name(vdd):
    return f"{vdd:.2f}".replace(".", "v")


def capacitor_ratio(netlist):
    """Cs/Ci from the MIM instances named xcs... and xci... in the switched-capacitor network's netlist."""
    text = re.sub(r"\n\+", " ", netlist)
    areas = {"xcs": 0.0, "xci": 0.0}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][:3].lower() not in areas or not any("cap_mim_m3_1" in word.lower() for word in words):
            continue
        values = dict(re.findall(r"(\w+)\s*=\s*\{?([-+0-9.eE]+)\}?", line))
        values = {name.lower(): float(value) for name, value in values.items()}
        count = values.get("m", values.get("mult", 1))
        areas[words[0][:3].lower()] += count * (values["w"] + 0.15) * (values["l"] + 0.15)
    if not areas["xcs"] or not areas["xci"]:
        raise ValueError("no xcs or no xci instance of cap_mim_m3_1 in the network")
    return areas["xcs"] / areas["xci"]


def switch_at(temps, terms, temp):
    """Switch term at any temperature, linear between the measured ones."""
    return float(np.interp(temp, temps, terms))


def pick_code(totals):
    """The code with the least |total offset|; a tie goes to the smaller code magnitude."""
    return min(totals, key=lambda code: (abs(totals[code]), abs(code), code))


def kept_code(dc_trim, switch):
    missing = [code for code in CODES if code not in dc_trim]
    if missing:
        raise ValueError(f"no DC offset for codes {missing}")
    return pick_code({code: dc_trim[code] + switch for code in CODES})


def supplies(trim_vdd):
    """The trim supply first, then the ends of the supply range."""
    return (trim_vdd,) + tuple(vdd for vdd in SUPPLY_ENDS if abs(vdd - trim_vdd) > 1e-6)


def trim_figures(dc_trim, switch, code, sweeps, terms, trim_vdd, trim_temp):
    """Figures in mV (and LSB) from offsets in volts.

    dc_trim holds the OTA's DC offset per code at the trim point and switch the switch term that
    chose the code. sweeps maps each supply to the pair (temperatures, OTA offsets) of the kept
    code, and terms maps each supply to the kept code's switch terms at SWITCH_TEMPS.
    """
    if set(sweeps) != set(terms) or trim_vdd not in sweeps:
        raise ValueError(f"DC sweeps at {sorted(sweeps)} V and switch terms at {sorted(terms)} V do not match")
    at_trim = dc_trim[code] + switch_at(SWITCH_TEMPS, terms[trim_vdd], trim_temp)
    totals = {vdd: np.array([offset + switch_at(SWITCH_TEMPS, terms[vdd], temp) for temp, offset in zip(*sweep)])
              for vdd, sweep in sweeps.items()}
    worst = {vdd: float(np.max(np.abs(total))) for vdd, total in totals.items()}
    worst[trim_vdd] = max(worst[trim_vdd], abs(at_trim))
    steps = [abs(dc_trim[c + 1] - dc_trim[c]) for c in CODES[:-1]]
    figures = {
        "offset_untrimmed_mv": (dc_trim[0] + switch) * 1e3,
        "offset_trimmed_mv": max(worst.values()) * 1e3,
        "offset_at_trim_mv": at_trim * 1e3,
        "drift_mv": float(np.max(np.abs(totals[trim_vdd] - at_trim))) * 1e3,
        "code": code,
        "switch_offset_mv": switch * 1e3,
        "step_max_lsb": max(steps) / LSB,
        "span_mv": (dc_trim[15] - dc_trim[-15]) / 2 * 1e3,
    }
    for vdd in sorted(sweeps):
        figures[f"offset_trimmed_{supply_name(vdd)}_mv"] = worst[vdd] * 1e3
    for vdd in sorted(sweeps):
        figures[f"switch_offset_{supply_name(vdd)}_mv"] = switch_at(SWITCH_TEMPS, terms[vdd], trim_temp) * 1e3
    return figures


def chopped_offset(normal, swapped):
    """Input offset of the chopped modulator from each state's offset (its drift per cycle over g).

    The normal state's mean DAC level settles at vin + normal and the swapped state's at
    vin - swapped, since the swapped state integrates vin with the sign reversed and the offset
    without. A positive figure therefore means that the chopped output reads above the input.
    """
    return (normal - swapped) / 2


def chop_figures(normal, swapped, temps):
    """offset_chop_uv, the worst magnitude, and the signed figure at each temperature, from offsets in volts."""
    if not len(temps) == len(normal) == len(swapped):
        raise ValueError(f"{len(normal)} normal and {len(swapped)} swapped offsets for {len(temps)} temperatures")
    chopped = [chopped_offset(n, s) for n, s in zip(normal, swapped)]
    figures = {"offset_chop_uv": max(abs(value) for value in chopped) * 1e6}
    for temp, value in zip(temps, chopped):
        figures[f"offset_chop_{code_name(int(round(temp)))}_uv"] = value * 1e6
    return figures


# Integrator runs

def preamble_cycles(shift):
    return abs(shift // 2)


def d_sequence(shift, cycles):
    """D for each cycle: a preamble that moves the mean of vout by shift steps, then D alternating.

    Each step is g * 0.4 V. A preamble cycle moves vout by two steps, up with D = 0 and down with
    D = 1, and an odd step is taken by starting the alternation with D = 0 in place of 1. D is low
    before the clock starts, so the state that the supply ramp leaves does not depend on shift.
    The swapped state inverts the DAC select and the sign of vin, so a given D steps vout the same
    way in both states.
    """
    first = 1 - shift % 2
    bits = [int(shift < 0)] * preamble_cycles(shift) + [(first + k) % 2 for k in range(cycles)]
    return bits[:cycles]


def vin_sequence(shift, cycles, swapped=False):
    """vin for each cycle: a DAC level in the preamble that doubles its step, then VIN.

    In the normal state that is the far level from the one D selects. In the swapped state vin is
    integrated with the sign reversed against the inverted select, so the far level gives no step
    and the near one doubles it.
    """
    up = shift > 0
    level = DAC_LEVELS[0 if up == swapped else 1]
    return [level if k < preamble_cycles(shift) else VIN for k in range(cycles)]


def warmup_cycles(shift):
    """Warm-up that holds the preamble and one alternating cycle after it, and at least two cycles."""
    return max(MIN_WARMUP_CYCLES, preamble_cycles(shift) + 1)


def cycle_plan(shift, segments):
    """Per cycle supply and chop state, and the (first, stop) cycles counted in each segment.

    The first segment starts with the preamble's warm-up and each later one with RECOVERY_CYCLES.
    """
    levels, states, counted = [], [], []
    for n, segment in enumerate(segments):
        settle = warmup_cycles(shift) if n == 0 else RECOVERY_CYCLES
        first = len(levels) + settle
        levels += [segment.vdd] * (settle + segment.counted)
        states += [segment.swapped] * (settle + segment.counted)
        counted.append((first, len(levels)))
    return levels, states, counted


def centring_shift(start, ratio):
    """The preamble that centres vout's mean from its level at the end of the first phase 1."""
    steps = (VOUT_CENTRE - start) / (ratio * DAC_HALF_SPAN) + 0.5
    return max(-MAX_SHIFT, min(MAX_SHIFT, int(np.floor(steps + 0.5))))


def next_shift(shift, held, ratio):
    """The same preamble while vout stays in the band, or else the preamble that centres its mean."""
    if held.min() >= CENTRE_BAND[0] and held.max() <= CENTRE_BAND[1]:
        return shift
    step = ratio * DAC_HALF_SPAN
    return max(-MAX_SHIFT, min(MAX_SHIFT, shift + int(round((VOUT_CENTRE - float(np.mean(held))) / step))))


def phase_1_ends(wave, needed):
    time = wave["time"]
    falls = crossings(time, wave["v(p1)"] - wave["v(vdd)"] / 2, 0, -1)
    falls = falls[falls > CLOCK_START]
    if len(falls) < needed:
        raise WaveError(f"{len(falls)} phase 1 ends, {needed} needed")
    return falls


def fitted_offsets(wave, ratio, falls):
    """(modulator offset, OTA share, vout samples) in volts over the phase 1 ends falls.

    With D alternating, vout is fitted as a + b*k + c*(-1)^k. Each cycle adds g*offset, so the
    offset is b/g. The OTA's share is v(vg) - v(ref06) at the end of each phase 1.
    """
    time, vout, summing = wave["time"], wave["v(vout)"], wave["vg_offset"]
    if falls[0] - HOLD_WINDOW < time[0]:
        raise WaveError("the first counted phase 1 starts before the record")
    count = len(falls)
    held = value_at(time, vout, falls - 1e-9)
    cycle = np.arange(count)
    basis = np.column_stack((np.ones(count), cycle, (-1.0) ** cycle))
    slope = np.linalg.lstsq(basis, held, rcond=None)[0][1]
    ota = np.mean([mean_between(time, summing, fall - HOLD_WINDOW, fall) for fall in falls])
    return slope / ratio, ota, held


def integrator_offsets(wave, vdd, ratio, warmup, count=COUNTED_CYCLES):
    """(modulator offset, OTA share, vout samples) of a run at one supply, after warmup cycles."""
    if "v(vdd)" not in wave:
        wave = dict(wave, **{"v(vdd)": np.full_like(wave["time"], vdd)})
    falls = phase_1_ends(wave, warmup + count)
    return fitted_offsets(wave, ratio, falls[warmup:warmup + count])


def segment_offsets(wave, ratio, segments, counted):
    """Per segment (modulator offset, OTA share, vout samples), after checking its supply and chop state."""
    falls = phase_1_ends(wave, counted[-1][1])
    time, supply = wave["time"], wave["v(vdd)"]
    results = []
    for segment, (first, stop) in zip(segments, counted):
        window = falls[first:stop]
        mean_supply = mean_between(time, supply, window[0] - PERIOD / 2, window[-1])
        if abs(mean_supply - segment.vdd) > SUPPLY_TOLERANCE:
            raise SimulationError(f"cycles {first} to {stop - 1} ran at {mean_supply:.4g} V, not {segment.vdd:g} V")
        if "v(s)" in wave:
            state = value_at(time, wave["v(s)"] - supply / 2, window - HOLD_WINDOW) > 0
            if not np.all(state == segment.swapped):
                raise SimulationError(f"cycles {first} to {stop - 1} are not all in the "
                                      f"{'swapped' if segment.swapped else 'normal'} state")
        elif segment.swapped:
            raise SimulationError("a swapped segment in a run without the retimed state s")
        results.append(fitted_offsets(wave, ratio, window))
    return results


# Decks

def includes(*paths):
    return "\n".join(f'.include "{os.path.abspath(path)}"' for path in paths)


def alter_lines(code, vdd):
    return [f"alter vt{4 - n} dc = {vdd * bit:g}" for n, bit in enumerate(code_bits(code))]


def dc_head(title, header, netlist, environment):
    return [
        f"* trim: {title}",
        includes(header, netlist, environment),
        "",
        "Vsup vsup 0 {vdd}",
        "Xota vdd 0 ibias ref06 ref09 vg out trim4 trim3 trim2 trim1 trim0 leotrim_ota",
        "Vfb out vg 0.3",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vg ref06 vdd",
    ]


def dc_codes_deck(header, netlist, environment, vdd):
    lines = dc_head("OTA DC offset at every code", header, netlist, environment)
    for code in CODES:
        lines += alter_lines(code, vdd)
        lines += ["op", "let offset = v(vg) - v(ref06)", f"wrdata dc_op_{code_name(code)}.txt offset v(vdd)"]
    return "\n".join(lines + [".endc", ".end", ""])


def dc_sweep_deck(header, netlist, environment, levels, code):
    """The kept code over temperature at each supply in levels, the trim supply first.

    alterparam and reset keep the mismatch sample, and the deck checks that by returning to the
    trim supply at the end. reset restores the trim pins, so they are set again at every supply.
    """
    trim_vdd = levels[0]
    lines = dc_head(f"OTA DC offset of code {code} over temperature and supply", header, netlist, environment)
    lines += alter_lines(code, trim_vdd)
    lines += ["op", "let offset = v(vg) - v(ref06)", "wrdata dc_check.txt offset v(vdd)"]
    for n, vdd in enumerate(levels):
        if n:
            lines += [f"alterparam vdd = {vdd:g}", "reset"] + alter_lines(code, vdd)
        lines += ["dc temp {} {} {}".format(*SWEEP), "let offset = v(vg) - v(ref06)",
                  f"wrdata dc_sweep_{supply_name(vdd)}.txt offset v(vdd)"]
    lines += [f"alterparam vdd = {trim_vdd:g}", "reset"] + alter_lines(code, trim_vdd)
    lines += ["op", "let offset = v(vg) - v(ref06)", "wrdata dc_return.txt offset v(vdd)"]
    return "\n".join(lines + [".endc", ".end", ""])


def pwl_source(name, node, before, changes, edge=EDGE):
    """PWL source at before, then ramping to each (time, level) of changes in edge; repeated levels are dropped."""
    level = before
    points = [(0, level)]
    for time, new in sorted(changes):
        if new != level:
            points += [(time, level), (time + edge, new)]
            level = new
    return f"{name} {node} 0 PWL(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"


def cycle_toggle(k):
    """A quarter period into cycle k's phase 1, where the bench's inputs change."""
    return CLOCK_START + k * PERIOD + PERIOD / 4


def stepped_source(name, node, levels, before):
    """PWL source at before until the clock starts, then at each cycle's level from a quarter period into its phase 1."""
    return pwl_source(name, node, before, [(cycle_toggle(k), level) for k, level in enumerate(levels)])


def d_source(name, node, bits, vdd, complement=False):
    """PWL source for D (or its complement), low before the clock."""
    return stepped_source(name, node, [vdd * (bit != complement) for bit in bits], vdd * complement)


def supply_change(k):
    """An eighth of a period into the phase 2 before cycle k, whose vout sample no counted fit holds."""
    return CLOCK_START + k * PERIOD - 3 * PERIOD / 8


def logic_source(name, node, bits, levels, before=0):
    """PWL source for a logic input at the supply of each cycle, changing with the bits and with the supply."""
    changes = [(cycle_toggle(k), levels[k] * bit) for k, bit in enumerate(bits)]
    changes += [(supply_change(k), levels[k] * bits[k - 1]) for k in range(1, len(bits)) if levels[k] != levels[k - 1]]
    return pwl_source(name, node, levels[0] * before, changes)


def supply_source(levels):
    """Ramp to the first supply in 2 us, then step between the segments' supplies."""
    points = [(0, 0), (2e-6, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(supply_change(k), levels[k - 1]), (supply_change(k) + SUPPLY_EDGE, levels[k])]
    return "Vsup vsup 0 PWL(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"


def clock_source(levels):
    points = [(0, 0)]
    for k, level in enumerate(levels):
        start = CLOCK_START + k * PERIOD
        points += [(start, 0), (start + EDGE, level), (start + PERIOD / 2, level), (start + PERIOD / 2 + EDGE, 0)]
    return "Vclk clks 0 PWL(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"


def has_swap():
    return "swap" in CLKGEN.split()


def clock_generator(swap_source):
    """CLKGEN with its swap source, if any, replaced by swap_source."""
    lines = [line for line in CLKGEN.splitlines() if not line.lower().startswith("vswap ")]
    if not any(line.lower().startswith("rswap ") for line in lines):
        lines.insert(0, "Rswap swaps swap 1k")
    return "\n".join([swap_source] + lines)


def integrator_deck(header, netlist, integrator, environment, vdd, temp, shift, wave, segments=None, code=0,
                    source=SOURCE_IMPEDANCE, stop=None):
    """Clocked integrator with D alternating, through segments (one normal segment at vdd by default).

    The trim pins stay at vdd's levels when the supply steps, since they only drive logic.
    """
    segments = segments or [Segment(vdd)]
    levels, states, counted = cycle_plan(shift, segments)
    cycles = len(levels)
    bits = d_sequence(shift, cycles)
    swap = has_swap()
    if any(states) and not swap:
        raise ValueError("the clock generator has no swap pin")
    lines = [
        f"* trim: clocked integrator at {temp:g} C, " + ", ".join(
            f"{'swapped' if segment.swapped else 'normal'} at {segment.vdd:g} V" for segment in segments),
        includes(header, netlist, integrator, environment),
        f".temp {temp:g}",
        "* The switch term is a difference of two offsets of a few mV, and at the default reltol it",
        "* came out 35 to 80 uV off. 1e-4 holds it within a few microvolts. The chopped offset is a",
        "* difference of two such drifts, and it also needs abstol below the default 1 pA: 2.6 uV off",
        "* the value at reltol 1e-6 at the default, 0.7 uV at 1e-14, for no more CPU.",
        ".option reltol=1e-4 abstol=1e-14 klu",
        "",
        "* supply ramp, then the clock",
        supply_source(levels),
        clock_source(levels),
        "Rclk clks clk 50",
        "",
        "* input on the reference level after the preamble, D alternating",
        stepped_source("Vin", "vins", vin_sequence(shift, cycles, segments[0].swapped), VIN),
        f"Rin vins vin {source}",
        logic_source("Vd", "ds", bits, levels),
        "Rd ds d 1k",
        logic_source("Vdb", "dbs", [1 - bit for bit in bits], levels, before=1),
        "Rdb dbs db 1k",
    ]
    if swap:
        # The clock generator takes swap on the falling edge of p2d, so it is asserted in the
        # cycle before the first swapped one.
        swap_source = logic_source("Vswap", "swaps", [int(state) for state in states[1:] + states[-1:]], levels)
        lines += ["", "* chop state and clocks", clock_generator(swap_source)]
    else:
        lines += ["", CLKGEN]
    lines += [
        INTEGRATOR,
        "* comparator input",
        "Cload vout 0 20f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save p1 vout xint.vg ref06 vdd" + (" s" if swap else ""),
        *alter_lines(code, vdd),
        f"tran 5n {stop or CLOCK_START + cycles * PERIOD:.9g}",
        "let vg_offset = v(xint.vg) - v(ref06)",
        f"wrdata {wave} v(p1) v(vout) vg_offset v(vdd)" + (" v(s)" if swap else ""),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Runs

def run_ngspice(folder, name, text):
    """Write and run one deck in folder; return the log's text, or raise on any sign of failure."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    problem = LOG_ERRORS.search(output)
    if done.returncode or problem:
        reason = problem[0].strip() if problem else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {deck} ({reason}); see {log}")
    return output


def load(path, names, scale="time"):
    try:
        return read_columns(path, names, scale)
    except WaveError as error:
        raise WaveError(f"{path}: {error}") from None


def check_temperature(output, name, temp):
    used = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", output)}
    if used != {float(temp)}:
        raise SimulationError(f"{name} ran at {sorted(used)} C, not {temp:g} C")


def check_supply(values, vdd, name):
    values = np.atleast_1d(values)
    if np.max(np.abs(values - vdd)) > SUPPLY_TOLERANCE:
        raise SimulationError(f"{name} ran at {np.min(values):.4g} to {np.max(values):.4g} V, not {vdd:g} V")


def integrator_run(folder, files, ratio, temp, shift, segments, code=0, stem="integrator", source=SOURCE_IMPEDANCE):
    """Run the integrator until vout sits about its centre; return each segment's (offset, OTA share) and the preamble."""
    trim_vdd = segments[0].vdd
    columns = ["v(p1)", "v(vout)", "vg_offset", "v(vdd)"] + (["v(s)"] if has_swap() else [])
    for attempt in range(CENTRING_RUNS):
        name = f"{stem}_{code_name(temp)}_{attempt + 1}"
        output = run_ngspice(folder, name, integrator_deck(*files, trim_vdd, temp, shift, f"{name}.txt", segments,
                                                           code, source))
        check_temperature(output, name, temp)
        try:
            wave = load(folder / f"{name}.txt", columns)
            results = segment_offsets(wave, ratio, segments, cycle_plan(shift, segments)[2])
        except WaveError as error:
            raise WaveError(f"{name}: {error}") from None
        wanted = next_shift(shift, results[0][2], ratio)
        if wanted == shift:
            break
        shift = wanted
    for _, _, held in results:
        if held.min() < VOUT_RANGE[0] or held.max() > VOUT_RANGE[1]:
            raise SimulationError(f"{name}: vout spans {held.min():.3f} to {held.max():.3f} V, outside "
                                  f"{VOUT_RANGE[0]} to {VOUT_RANGE[1]} V")
    return [(total, ota) for total, ota, _ in results], shift


def first_shift(folder, files, vdd, ratio, temp, source=SOURCE_IMPEDANCE):
    """Preamble for the first integrator run, from a run that stops after the first phase 1.

    The level that the supply ramp leaves differs by corner (0.05 V at tt, 0.67 V at ff_hot), and a
    wrong preamble costs a whole rerun.
    """
    name = f"start_{code_name(temp)}"
    stop = CLOCK_START + PERIOD / 2 + 20e-9
    output = run_ngspice(folder, name, integrator_deck(*files, vdd, temp, 0, f"{name}.txt", source=source,
                                                       stop=stop))
    check_temperature(output, name, temp)
    try:
        wave = load(folder / f"{name}.txt", ["v(p1)", "v(vout)", "v(vdd)"])
        fall = phase_1_ends(wave, 1)[0]
    except WaveError as error:
        raise WaveError(f"{name}: {error}") from None
    check_supply(value_at(wave["time"], wave["v(vdd)"], fall), vdd, name)
    return centring_shift(float(value_at(wave["time"], wave["v(vout)"], fall - 1e-9)), ratio)


def dc_codes(folder, header, netlist, environment, vdd, temp):
    """The OTA's DC offset at every code, from one DC run at vdd and temp."""
    output = run_ngspice(folder, "dc_codes", dc_codes_deck(header, netlist, environment, vdd))
    check_temperature(output, "dc_codes", temp)
    offsets = {}
    for code in CODES:
        point = load(folder / f"dc_op_{code_name(code)}.txt", ["offset", "v(vdd)"], scale=None)
        check_supply(point["v(vdd)"], vdd, "dc_codes")
        offsets[code] = float(point["offset"][0])
    return offsets


def switch_term(folder, files, vdd, ratio, temp, shift):
    """Switch term of one normal run at vdd, and the preamble to go on from."""
    [(total, ota)], shift = integrator_run(folder, files, ratio, temp, shift, [Segment(vdd)])
    return total - ota, shift


def supply_segments(trim_vdd, chop):
    """Normal at the trim supply, swapped there too if chop, then normal at each end of the supply range."""
    swapped = [Segment(trim_vdd, swapped=True)] if chop else []
    return [Segment(trim_vdd)] + swapped + [Segment(vdd, END_COUNTED_CYCLES) for vdd in supplies(trim_vdd)[1:]]


def main():
    script = os.path.basename(sys.argv[0])
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, trim_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        fail(script, f"environment: {error}")
    integrator, environment = Path("ip/integrator.spice"), Path("benches/env.inc")
    network = Path("ip/network.spice")
    files = (header, netlist, integrator, environment)

    try:
        ratio = capacitor_ratio(network.read_text())

        # switch term at the trim point, code 0
        shift = first_shift(folder, files, vdd, ratio, int(round(trim_temp)))
        switch, shift = switch_term(folder, files, vdd, ratio, int(round(trim_temp)), shift)

        # every code at the trim point
        dc_trim = dc_codes(folder, header, netlist, environment, vdd, trim_temp)
        code = kept_code(dc_trim, switch)

        # kept code on the integrator at each temperature, stepping through the supplies
        # Each temperature starts from the preamble that centred vout at the one before, because the
        # state that the supply ramp leaves barely moves with temperature.
        chop = has_swap()
        segments = supply_segments(vdd, chop)
        terms = {segment.vdd: [] for segment in segments}
        normal, swapped = [], []
        for temp in SWITCH_TEMPS:
            results, shift = integrator_run(folder, files, ratio, temp, shift, segments, code, "supplies")
            for segment, (total, ota) in zip(segments, results):
                if segment.swapped:
                    swapped.append(total)
                else:
                    terms[segment.vdd].append(total - ota)
                if segment.vdd == vdd and not segment.swapped:
                    normal.append(total)

        # kept code over temperature at each supply
        levels = supplies(vdd)
        output = run_ngspice(folder, "dc_sweep", dc_sweep_deck(header, netlist, environment, levels, code))
        check_temperature(output, "dc_sweep", trim_temp)
        for check in ("dc_check", "dc_return"):
            point = load(folder / f"{check}.txt", ["offset", "v(vdd)"], scale=None)
            check_supply(point["v(vdd)"], vdd, check)
            again = float(point["offset"][0])
            if abs(again - dc_trim[code]) > SAME_SAMPLE:
                raise SimulationError(f"code {code} reads {again:.6g} V in {check} against {dc_trim[code]:.6g} V in "
                                      "dc_codes, so the runs did not draw the same mismatch sample")
        sweeps = {}
        for level in levels:
            sweep = load(folder / f"dc_sweep_{supply_name(level)}.txt", ["offset", "v(vdd)"], scale="temp-sweep")
            if not np.allclose(sweep["temp-sweep"], np.arange(SWEEP[0], SWEEP[1] + 1, SWEEP[2])):
                raise SimulationError(f"the sweep at {level:g} V does not run from {SWEEP[0]} to {SWEEP[1]} C")
            check_supply(sweep["v(vdd)"], level, f"dc_sweep at {level:g} V")
            sweeps[level] = (sweep["temp-sweep"], sweep["offset"])

        figures = trim_figures(dc_trim, switch, code, sweeps, terms, vdd, trim_temp)
        if chop:
            figures.update(chop_figures(normal, swapped, SWITCH_TEMPS))
    except (OSError, ValueError, WaveError, SimulationError) as error:
        fail(script, str(error))
    print_figures(figures)


if __name__ == "__main__":
    main()
