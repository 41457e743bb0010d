#!/usr/bin/env python3
"""Offset trim search for one mismatch sample, run by signoff as the trim bench.

The clocked integrator gives the switch term (the modulator's offset less the OTA's own) at -40,
27 and 125 C. A DC run then takes the OTA's offset at every code at the corner's temperature, the
code with the least total offset is kept, and a second DC run sweeps that code over temperature.
Both DC runs hold the same netlist and seed, so they draw the same mismatch sample, and we check
that by repeating the kept code's operating point.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveError, crossings, fail, mean_between, print_figures, read_columns, value_at

CODES = range(-15, 16)
LSB = 4e-3 / 15
SWEEP = (-40, 125, 5)
SWITCH_TEMPS = (-40, 27, 125)
SAME_SAMPLE = 2e-6

PERIOD = 1 / 2.048e6
EDGE = 2e-9
CLOCK_START = 3e-6
MIN_WARMUP_CYCLES = 2
COUNTED_CYCLES = 6
HOLD_WINDOW = 40e-9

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


# Search and figures

def code_bits(code):
    """Pin levels (trim4 to trim0) of a signed code, sign-magnitude with a positive zero."""
    magnitude = abs(code)
    return (int(code < 0), *((magnitude >> bit) & 1 for bit in (3, 2, 1, 0)))


def code_name(code):
    return f"{'m' if code < 0 else 'p'}{abs(code):02d}"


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


def kept_code(dc_trim, switch_temps, switch_terms, trim_temp):
    missing = [code for code in CODES if code not in dc_trim]
    if missing:
        raise ValueError(f"no DC offset for codes {missing}")
    switch = switch_at(switch_temps, switch_terms, trim_temp)
    return pick_code({code: dc_trim[code] + switch for code in CODES})


def trim_figures(dc_trim, sweep, switch_temps, switch_terms, trim_temp):
    """Figures in mV (and LSB) from offsets in volts.

    dc_trim holds the OTA's DC offset per code at the trim temperature, and sweep the pair
    (temperatures, offsets) of the kept code. The switch term is given at switch_temps.
    """
    code = kept_code(dc_trim, switch_temps, switch_terms, trim_temp)
    switch = switch_at(switch_temps, switch_terms, trim_temp)
    at_trim = dc_trim[code] + switch
    totals = [offset + switch_at(switch_temps, switch_terms, temp) for temp, offset in zip(*sweep)]
    steps = [abs(dc_trim[c + 1] - dc_trim[c]) for c in CODES[:-1]]
    return {
        "offset_untrimmed_mv": (dc_trim[0] + switch) * 1e3,
        "offset_trimmed_mv": max([abs(total) for total in totals] + [abs(at_trim)]) * 1e3,
        "offset_at_trim_mv": at_trim * 1e3,
        "drift_mv": max(abs(total - at_trim) for total in totals) * 1e3,
        "code": code,
        "switch_offset_mv": switch * 1e3,
        "step_max_lsb": max(steps) / LSB,
        "span_mv": (dc_trim[15] - dc_trim[-15]) / 2 * 1e3,
    }


def preamble_cycles(shift):
    return abs(shift // 2)


def d_sequence(shift, cycles):
    """D for each cycle: a preamble that moves the mean of vout by shift steps, then D alternating.

    Each step is g * 0.4 V. A preamble cycle moves vout by two steps, up with D = 0 and down with
    D = 1, and an odd step is taken by starting the alternation with D = 0 in place of 1. D is low
    before the clock starts, so the state that the supply ramp leaves does not depend on shift.
    """
    first = 1 - shift % 2
    bits = [int(shift < 0)] * preamble_cycles(shift) + [(first + k) % 2 for k in range(cycles)]
    return bits[:cycles]


def vin_sequence(shift, cycles):
    """vin for each cycle: the far DAC level in the preamble, which doubles its step, then VIN."""
    far = DAC_LEVELS[1] if shift > 0 else DAC_LEVELS[0]
    return [far if k < preamble_cycles(shift) else VIN for k in range(cycles)]


def warmup_cycles(shift):
    """Warm-up that holds the preamble and one alternating cycle after it, and at least two cycles."""
    return max(MIN_WARMUP_CYCLES, preamble_cycles(shift) + 1)


def next_shift(shift, held, ratio):
    """The same preamble while vout stays in the band, or else the preamble that centres its mean."""
    if held.min() >= CENTRE_BAND[0] and held.max() <= CENTRE_BAND[1]:
        return shift
    step = ratio * DAC_HALF_SPAN
    return max(-MAX_SHIFT, min(MAX_SHIFT, shift + int(round((VOUT_CENTRE - float(np.mean(held))) / step))))


def integrator_offsets(wave, vdd, ratio, warmup, count=COUNTED_CYCLES):
    """(modulator offset, OTA share, vout samples) in volts from the integrator run with D alternating.

    vout is fitted as a + b*k + c*(-1)^k over the counted cycles. Two cycles add 2*g*offset,
    so the offset is b/g. The OTA's share is v(vg) - v(ref06) at the end of each phase 1.
    """
    time, phase, vout, summing = wave["time"], wave["v(p1)"], wave["v(vout)"], wave["vg_offset"]
    falls = crossings(time, phase, vdd / 2, -1)
    falls = falls[falls > CLOCK_START]
    if len(falls) < warmup + count:
        raise WaveError(f"{len(falls)} phase 1 ends, {warmup + count} needed")
    falls = falls[warmup:warmup + count]
    if falls[0] - HOLD_WINDOW < time[0]:
        raise WaveError("the first counted phase 1 starts before the record")

    held = value_at(time, vout, falls - 1e-9)
    cycle = np.arange(count)
    basis = np.column_stack((np.ones(count), cycle, (-1.0) ** cycle))
    slope = np.linalg.lstsq(basis, held, rcond=None)[0][1]
    ota = np.mean([mean_between(time, summing, fall - HOLD_WINDOW, fall) for fall in falls])
    return slope / ratio, ota, held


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
        "save vg ref06",
    ]


def dc_codes_deck(header, netlist, environment, vdd):
    lines = dc_head("OTA DC offset at every code", header, netlist, environment)
    for code in CODES:
        lines += alter_lines(code, vdd)
        lines += ["op", "let offset = v(vg) - v(ref06)", f"wrdata dc_op_{code_name(code)}.txt offset"]
    return "\n".join(lines + [".endc", ".end", ""])


def dc_sweep_deck(header, netlist, environment, vdd, code):
    lines = dc_head(f"OTA DC offset of code {code} over temperature", header, netlist, environment)
    lines += alter_lines(code, vdd)
    lines += ["op", "let offset = v(vg) - v(ref06)", "wrdata dc_check.txt offset"]
    lines += ["dc temp {} {} {}".format(*SWEEP), "let offset = v(vg) - v(ref06)", "wrdata dc_sweep.txt offset"]
    return "\n".join(lines + [".endc", ".end", ""])


def stepped_source(name, node, levels, before):
    """PWL source at before until the clock starts, then at each cycle's level from a quarter period into its phase 1."""
    level = before
    points = [(0, level)]
    for k, new in enumerate(levels):
        if new != level:
            toggle = CLOCK_START + k * PERIOD + PERIOD / 4
            points += [(toggle, level), (toggle + EDGE, new)]
            level = new
    return f"{name} {node} 0 PWL(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"


def d_source(name, node, bits, vdd, complement=False):
    """PWL source for D (or its complement), low before the clock."""
    return stepped_source(name, node, [vdd * (bit != complement) for bit in bits], vdd * complement)


def integrator_deck(header, netlist, integrator, environment, vdd, temp, shift, wave):
    cycles = warmup_cycles(shift) + COUNTED_CYCLES
    bits = d_sequence(shift, cycles)
    return "\n".join([
        f"* trim: switch term of the integrator at {temp:g} C",
        includes(header, netlist, integrator, environment),
        f".temp {temp:g}",
        "* The switch term is a difference of two offsets of a few mV, and at the default reltol it",
        "* came out 35 to 80 uV off. 1e-4 holds it within a few microvolts.",
        ".option reltol=1e-4",
        "",
        "* supply ramp, then the clock",
        "Vsup vsup 0 PWL(0 0 2u {vdd})",
        f"Vclk clks 0 PULSE(0 {{vdd}} {CLOCK_START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.9g} {PERIOD:.9g})",
        "Rclk clks clk 50",
        "",
        "* input on the reference level after the preamble, D alternating",
        stepped_source("Vin", "vins", vin_sequence(shift, cycles), VIN),
        "Rin vins vin 1k",
        d_source("Vd", "ds", bits, vdd),
        "Rd ds d 1k",
        d_source("Vdb", "dbs", bits, vdd, complement=True),
        "Rdb dbs db 1k",
        "",
        CLKGEN,
        INTEGRATOR,
        "* comparator input",
        "Cload vout 0 20f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save p1 vout xint.vg ref06",
        f"tran 5n {CLOCK_START + cycles * PERIOD:.9g}",
        "let vg_offset = v(xint.vg) - v(ref06)",
        f"wrdata {wave} v(p1) v(vout) vg_offset",
        ".endc",
        ".end",
        "",
    ])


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


def switch_term(folder, files, vdd, ratio, temp, shift):
    """Run the integrator until vout sits about its centre; return the switch term and the preamble to go on from."""
    for attempt in range(CENTRING_RUNS):
        name = f"integrator_{code_name(temp)}_{attempt + 1}"
        output = run_ngspice(folder, name, integrator_deck(*files, vdd, temp, shift, f"{name}.txt"))
        check_temperature(output, name, temp)
        try:
            wave = load(folder / f"{name}.txt", ["v(p1)", "v(vout)", "vg_offset"])
            total, ota, held = integrator_offsets(wave, vdd, ratio, warmup_cycles(shift))
        except WaveError as error:
            raise WaveError(f"{name}: {error}") from None
        wanted = next_shift(shift, held, ratio)
        if wanted == shift:
            break
        shift = wanted
    if held.min() < VOUT_RANGE[0] or held.max() > VOUT_RANGE[1]:
        raise SimulationError(f"{name}: vout spans {held.min():.3f} to {held.max():.3f} V, outside "
                              f"{VOUT_RANGE[0]} to {VOUT_RANGE[1]} V")
    return total - ota, shift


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

    try:
        ratio = capacitor_ratio(network.read_text())

        # switch term
        # Each temperature starts from the preamble that centred vout at the one before, because the
        # state that the supply ramp leaves barely moves with temperature.
        terms, shift = [], FIRST_SHIFT
        for temp in SWITCH_TEMPS:
            term, shift = switch_term(folder, (header, netlist, integrator, environment), vdd, ratio, temp, shift)
            terms.append(term)

        # every code at the trim temperature
        output = run_ngspice(folder, "dc_codes", dc_codes_deck(header, netlist, environment, vdd))
        check_temperature(output, "dc_codes", trim_temp)
        dc_trim = {code: float(load(folder / f"dc_op_{code_name(code)}.txt", ["offset"], scale=None)["offset"][0])
                   for code in CODES}
        code = kept_code(dc_trim, SWITCH_TEMPS, terms, trim_temp)

        # kept code over temperature
        output = run_ngspice(folder, "dc_sweep", dc_sweep_deck(header, netlist, environment, vdd, code))
        check_temperature(output, "dc_sweep", trim_temp)
        again = float(load(folder / "dc_check.txt", ["offset"], scale=None)["offset"][0])
        if abs(again - dc_trim[code]) > SAME_SAMPLE:
            raise SimulationError(f"code {code} reads {again:.6g} V in dc_sweep against {dc_trim[code]:.6g} V in "
                                  "dc_codes, so the two runs did not draw the same mismatch sample")
        sweep = load(folder / "dc_sweep.txt", ["offset"], scale="temp-sweep")
        if not np.allclose(sweep["temp-sweep"], np.arange(SWEEP[0], SWEEP[1] + 1, SWEEP[2])):
            raise SimulationError(f"the sweep does not run from {SWEEP[0]} to {SWEEP[1]} C")

        figures = trim_figures(dc_trim, (sweep["temp-sweep"], sweep["offset"]), SWITCH_TEMPS, terms, trim_temp)
    except (OSError, ValueError, WaveError, SimulationError) as error:
        fail(script, str(error))
    print_figures(figures)


if __name__ == "__main__":
    main()
