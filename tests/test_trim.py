import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "trim.py"
sys.path.insert(0, str(ROOT / "tools"))
import trim  # noqa: E402
from waveform import WaveError  # noqa: E402

TEMPS = np.arange(-40, 126, 5.0)
SWITCH_TEMPS = (-40, 27, 125)


def offsets(base, drift, step, dnl=None):
    """Made-up OTA offsets in volts: base at 27 C, drift per kelvin, step per code, and extra per code."""
    dnl = dnl or {}
    trim_point = {code: base - step * code + dnl.get(code, 0.0) for code in trim.CODES}
    sweeps = {code: (TEMPS, trim_point[code] + drift * (TEMPS - 27)) for code in trim.CODES}
    return trim_point, sweeps


def figures(dc_trim, sweeps, terms):
    switch = trim.switch_at(SWITCH_TEMPS, terms, 27)
    code = trim.kept_code(dc_trim, switch)
    return trim.trim_figures(dc_trim, switch, code, {1.8: sweeps[code]}, {1.8: terms}, 1.8, 27)


# codes and search

def test_code_bits():
    assert trim.code_bits(0) == (0, 0, 0, 0, 0)
    assert trim.code_bits(5) == (0, 0, 1, 0, 1)
    assert trim.code_bits(-5) == (1, 0, 1, 0, 1)
    assert trim.code_bits(15) == (0, 1, 1, 1, 1)
    assert trim.code_bits(-15) == (1, 1, 1, 1, 1)
    assert len({trim.code_bits(code) for code in trim.CODES}) == 31


def test_pick_code_by_magnitude_in_both_orders():
    assert trim.pick_code({3: 0.05e-3, 4: -0.04e-3, 5: -0.3e-3}) == 4
    assert trim.pick_code({5: -0.3e-3, 4: -0.04e-3, 3: 0.05e-3}) == 4
    assert trim.pick_code({3: -0.04e-3, 4: 0.05e-3}) == 3
    assert trim.pick_code({4: 0.05e-3, 3: -0.04e-3}) == 3


def test_figures_positive_offset_worst_hot():
    result = figures(*offsets(2.1e-3, 2e-6, 0.267e-3), (0.2e-3, 0.3e-3, 0.5e-3))
    # without the switch term the search would stop at code 8
    assert result["code"] == 9
    assert result["offset_untrimmed_mv"] == pytest.approx(2.4)
    assert result["switch_offset_mv"] == pytest.approx(0.3)
    assert result["offset_trimmed_mv"] == pytest.approx(0.393)
    assert result["offset_at_trim_mv"] == pytest.approx(-0.003)
    assert result["drift_mv"] == pytest.approx(0.396)
    assert result["span_mv"] == pytest.approx(-4.005)
    assert result["step_max_lsb"] == pytest.approx(0.267 / (4 / 15))


def test_figures_negative_offset_worst_cold():
    result = figures(*offsets(-1.5e-3, 3e-6, -0.267e-3), (-0.1e-3, -0.2e-3, -0.25e-3))
    assert result["code"] == 6
    assert result["offset_untrimmed_mv"] == pytest.approx(-1.7)
    assert result["switch_offset_mv"] == pytest.approx(-0.2)
    assert result["offset_trimmed_mv"] == pytest.approx(0.199)
    assert result["offset_at_trim_mv"] == pytest.approx(-0.098)
    assert result["drift_mv"] == pytest.approx(0.244)
    assert result["span_mv"] == pytest.approx(4.005)


def test_figures_ignore_insertion_order():
    dc_trim, sweeps = offsets(2.1e-3, 2e-6, 0.267e-3)
    backwards = {code: dc_trim[code] for code in reversed(trim.CODES)}
    assert figures(dc_trim, sweeps, (0.2e-3, 0.3e-3, 0.5e-3)) == figures(backwards, sweeps, (0.2e-3, 0.3e-3, 0.5e-3))


def test_largest_step():
    # codes 4 and up sit 0.1 mV high, so the step from 3 to 4 is 0.367 mV
    result = figures(*offsets(1e-3, 0, -0.267e-3, {code: 0.1e-3 for code in range(4, 16)}), (0, 0, 0))
    assert result["step_max_lsb"] == pytest.approx(0.367 / (4 / 15))
    result = figures(*offsets(1e-3, 0, -0.267e-3, {code: -0.1e-3 for code in range(-15, -3)}), (0, 0, 0))
    assert result["step_max_lsb"] == pytest.approx(0.367 / (4 / 15))


def test_switch_term_is_linear_between_temperatures():
    assert trim.switch_at(SWITCH_TEMPS, (0.2e-3, 0.3e-3, 0.5e-3), 76) == pytest.approx(0.4e-3)
    assert trim.switch_at(SWITCH_TEMPS, (0.2e-3, 0.3e-3, 0.5e-3), -6.5) == pytest.approx(0.25e-3)


def test_missing_code_fails():
    dc_trim, sweeps = offsets(1e-3, 0, 0.267e-3)
    del dc_trim[7]
    with pytest.raises(ValueError):
        trim.kept_code(dc_trim, 0)


# supply range

def supply_case(order):
    """Code 9 kept at 1.8 V; worst at 125 C and 1.98 V, with the supply ends listed in the given order."""
    dc_trim, sweeps = offsets(2.1e-3, 2e-6, 0.267e-3)
    temps, at_trim = sweeps[9]
    sweep = {1.8: (temps, at_trim), 1.62: (temps, at_trim - 0.05e-3), 1.98: (temps, at_trim + 0.02e-3)}
    terms = {1.8: (0.2e-3, 0.3e-3, 0.5e-3), 1.62: (0.35e-3, 0.45e-3, 0.6e-3), 1.98: (0.05e-3, 0.15e-3, 0.5e-3)}
    return (dc_trim, 0.3e-3, 9, {vdd: sweep[vdd] for vdd in order}, {vdd: terms[vdd] for vdd in reversed(order)},
            1.8, 27)


@pytest.mark.parametrize("order", [(1.8, 1.62, 1.98), (1.98, 1.62, 1.8)])
def test_worst_over_supplies_and_temperatures(order):
    result = trim.trim_figures(*supply_case(order))
    # each worst at 125 C: 0.393 mV at 1.8 V, less 0.05 plus 0.1 at 1.62 V, plus 0.02 at 1.98 V
    assert result["offset_trimmed_1v80_mv"] == pytest.approx(0.393)
    assert result["offset_trimmed_1v62_mv"] == pytest.approx(0.443)
    assert result["offset_trimmed_1v98_mv"] == pytest.approx(0.413)
    assert result["offset_trimmed_mv"] == pytest.approx(0.443)
    assert result["offset_at_trim_mv"] == pytest.approx(-0.003)
    assert result["drift_mv"] == pytest.approx(0.396)
    assert result["switch_offset_1v62_mv"] == pytest.approx(0.45)
    assert result["switch_offset_1v98_mv"] == pytest.approx(0.15)
    assert result["code"] == 9


def test_worst_supply_end_at_low_and_cold():
    dc_trim, switch, code, sweeps, terms, vdd, temp = supply_case((1.8, 1.62, 1.98))
    temps, offsets_low = sweeps[1.62]
    # 1.62 V now 0.6 mV low at -40 C only
    sweeps[1.62] = (temps, offsets_low - 0.6e-3 * (temps == -40))
    result = trim.trim_figures(dc_trim, switch, code, sweeps, terms, vdd, temp)
    total = offsets_low[0] - 0.6e-3 + 0.35e-3
    assert result["offset_trimmed_1v62_mv"] == pytest.approx(abs(total) * 1e3)
    assert result["offset_trimmed_mv"] == pytest.approx(abs(total) * 1e3)


def test_supplies_must_match():
    dc_trim, switch, code, sweeps, terms, vdd, temp = supply_case((1.8, 1.62, 1.98))
    del terms[1.98]
    with pytest.raises(ValueError):
        trim.trim_figures(dc_trim, switch, code, sweeps, terms, vdd, temp)


def test_supplies_start_at_the_trim_supply():
    assert trim.supplies(1.8) == (1.8, 1.62, 1.98)
    assert trim.supplies(1.62) == (1.62, 1.98)
    assert trim.supply_name(1.62) == "1v62"
    assert trim.supply_name(1.8) == "1v80"


# capacitor ratio

INTEGRATOR = """* integrator
.subckt leotrim_integrator vdd vss vg vout left right
XCs1 left right sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs2 left right sky130_fd_pr__cap_mim_m3_1
+ w=15.66 l=15.66
XCi1 vg vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci2 vg vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi3 vg vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi4 vg vout sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Cwvg vg 0 15f
XM1 vg p2 right vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
"""


def test_capacitor_ratio():
    assert trim.capacitor_ratio(INTEGRATOR) == pytest.approx(0.5)
    other = "XCs1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nXCs2 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n" \
            "XCi1 c d sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"
    assert trim.capacitor_ratio(other) == pytest.approx(2 * 10.15 ** 2 / 20.15 ** 2)
    with pytest.raises(ValueError):
        trim.capacitor_ratio("XCs1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n")


# integrator record

PERIOD = trim.PERIOD
VDD = 1.8


WARMUP = 6


def record(drifts, otas, ratio, supplies, states=None, cycles=None, settle=()):
    """Made-up integrator record: per cycle drift (offset in volts), OTA share, supply and chop state.

    Phase 1 is in the first half of each period from the clock start, and vout moves in phase 2 by
    ratio*(0.9 - vdac + drift), with D alternating from 1. Cycles listed in settle carry a drift of
    20 mV, which no fit may see. A glitch on p1 during the supply ramp must not count as a cycle.
    """
    cycles = cycles or len(drifts)
    states = states or [False] * cycles
    p1 = [(0, 0), (1.0e-6, 0), (1.01e-6, supplies[0]), (1.1e-6, supplies[0]), (1.11e-6, 0)]
    vout, summing, supply, state, level = [(0, 0.9)], [(0, 0)], [(0, supplies[0])], [(0, 0)], 0.9
    for k in range(cycles):
        start = trim.CLOCK_START + k * PERIOD
        fall = start + PERIOD / 2 - 5e-9
        vdd = supplies[k]
        p1 += [(start + 5e-9, 0), (start + 6e-9, vdd), (fall - 0.5e-9, vdd), (fall + 0.5e-9, 0)]
        supply += [(start + 1e-9, vdd), (start + PERIOD - 1e-9, vdd)]
        state += [(start + 1e-9, vdd * states[k]), (start + PERIOD - 1e-9, vdd * states[k])]
        # a growing kick just after phase 1 ends must not reach the sample
        kick = (k + 1) * 1e-3
        vout += [(start + 10e-9, level), (fall, level), (fall + 1e-9, level + kick), (fall + 6e-9, level + kick),
                 (fall + 7e-9, level)]
        summing += [(start + 10e-9, 20e-3), (fall - 45e-9, 5e-3), (fall - 44e-9, otas[k]), (fall, otas[k]),
                    (fall + 2e-9, -30e-3)]
        drift = 20e-3 if k in settle else drifts[k]
        level += ratio * (0.9 - (1.3 if k % 2 == 0 else 0.5) + drift)
        vout.append((start + PERIOD - 20e-9, level))
    corners = [np.array(points) for points in (p1, vout, summing, supply, state)]
    time = np.unique(np.concatenate([points[:, 0] for points in corners]))
    columns = [np.interp(time, points[:, 0], points[:, 1]) for points in corners]
    return {"time": time, "v(p1)": columns[0], "v(vout)": columns[1], "vg_offset": columns[2], "v(vdd)": columns[3],
            "v(s)": columns[4]}


def integrator_wave(offset, ota, ratio, cycles=26):
    wave = record([offset] * cycles, [ota] * cycles, ratio, [VDD] * cycles, settle=range(WARMUP))
    return {name: wave[name] for name in ("time", "v(p1)", "v(vout)", "vg_offset")}


def segment_wave(segments, drifts, otas, ratio, shift=5, supplies=None, states=None):
    """Record of a run through segments, each with its own drift and OTA share."""
    levels, planned, counted = trim.cycle_plan(shift, segments)
    owner = [0] * len(levels)
    for n, (first, stop) in enumerate(counted):
        for k in range(first, stop):
            owner[k] = n
    settle = [k for k in range(len(levels)) if not any(first <= k < stop for first, stop in counted)]
    return record([drifts[owner[k]] for k in range(len(levels))], [otas[owner[k]] for k in range(len(levels))],
                  ratio, supplies or levels, states or planned, settle=settle), counted


@pytest.mark.parametrize("ratio", [0.5, 0.25])
def test_integrator_offsets(ratio):
    total, ota, held = trim.integrator_offsets(integrator_wave(1.0e-3, 0.6e-3, ratio), VDD, ratio, WARMUP)
    assert total == pytest.approx(1.0e-3, abs=1e-9)
    assert ota == pytest.approx(0.6e-3, abs=1e-9)
    assert len(held) == trim.COUNTED_CYCLES
    total, ota, _ = trim.integrator_offsets(integrator_wave(-0.4e-3, 0.3e-3, ratio), VDD, ratio, WARMUP)
    assert total == pytest.approx(-0.4e-3, abs=1e-9)
    assert ota == pytest.approx(0.3e-3, abs=1e-9)


def test_integrator_too_few_cycles():
    short = integrator_wave(1.0e-3, 0.6e-3, 0.5, cycles=WARMUP + trim.COUNTED_CYCLES - 1)
    with pytest.raises(WaveError):
        trim.integrator_offsets(short, VDD, 0.5, WARMUP)


# decks

def test_dc_decks():
    lines = trim.dc_codes_deck("header.spice", "cells.spice", "env.inc", 1.8).splitlines()
    assert lines[0].startswith("*")
    assert sum(line == "op" for line in lines) == 31
    assert not any(line.startswith("dc temp") for line in lines)
    assert "Xota vdd 0 ibias ref06 ref09 vg out trim4 trim3 trim2 trim1 trim0 leotrim_ota" in lines
    assert "Vfb out vg 0.3" in lines
    block = "\n".join(lines).split("wrdata dc_op_m05.txt")[0].split("wrdata")[-1]
    assert [line for line in block.splitlines() if line.startswith("alter")] == [
        "alter vt4 dc = 1.8", "alter vt3 dc = 0", "alter vt2 dc = 1.8", "alter vt1 dc = 0", "alter vt0 dc = 1.8"]

    lines = trim.dc_sweep_deck("header.spice", "cells.spice", "env.inc", (1.62,), 6).splitlines()
    alters = [line for line in lines if line.startswith("alter")]
    assert alters[:5] == [
        "alter vt4 dc = 0", "alter vt3 dc = 0", "alter vt2 dc = 1.62", "alter vt1 dc = 1.62", "alter vt0 dc = 0"]
    assert lines.index("op") < lines.index("dc temp -40 125 5")


def test_dc_sweep_steps_through_the_supplies_and_returns():
    text = trim.dc_sweep_deck("header.spice", "cells.spice", "env.inc", (1.8, 1.62, 1.98), -3)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("alterparam")] == [
        "alterparam vdd = 1.62", "alterparam vdd = 1.98", "alterparam vdd = 1.8"]
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == [
        "dc_check.txt", "dc_sweep_1v80.txt", "dc_sweep_1v62.txt", "dc_sweep_1v98.txt", "dc_return.txt"]
    # the trim pins follow each supply, since reset restores them
    for part, vdd in zip(text.split("reset")[1:], (1.62, 1.98, 1.8)):
        assert [line for line in part.splitlines() if line.startswith("alter ")][:5] == [
            f"alter vt4 dc = {vdd:g}", "alter vt3 dc = 0", "alter vt2 dc = 0", f"alter vt1 dc = {vdd:g}",
            f"alter vt0 dc = {vdd:g}"]
    assert all("v(vdd)" in line for line in lines if line.startswith("wrdata"))


def pwl(line):
    values = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("shift", [-9, -4, -1, 0, 1, 2, 5, 11])
def test_d_changes_in_phase_1_only(shift):
    deck = trim.integrator_deck("h", "n", "i", "e", VDD, 27, shift, "w.txt")
    d = pwl(next(line for line in deck.splitlines() if line.startswith("Vd ")))
    db = pwl(next(line for line in deck.splitlines() if line.startswith("Vdb ")))
    warmup = trim.warmup_cycles(shift)
    bits = trim.d_sequence(shift, warmup + trim.COUNTED_CYCLES)
    assert len(bits) == warmup + trim.COUNTED_CYCLES
    assert bits[:2] == ([0, 0] if shift >= 4 else [1, 1] if shift <= -2 else bits[:2])
    assert np.interp(trim.CLOCK_START - 10e-9, *d) == 0
    assert np.interp(trim.CLOCK_START - 10e-9, *db) == VDD
    for k, bit in enumerate(bits):
        phase_2 = trim.CLOCK_START + k * PERIOD + np.linspace(PERIOD / 2 - 10e-9, PERIOD + 10e-9, 50)
        assert np.all(np.interp(phase_2, *d) == VDD * bit)
        assert np.all(np.interp(phase_2, *db) == VDD * (1 - bit))
    counted = bits[warmup - 1:]
    assert all(a != b for a, b in zip(counted, counted[1:]))


@pytest.mark.parametrize("shift", [-5, -4, -1, 0, 1, 3, 5])
def test_vin_at_the_far_dac_level_in_the_preamble(shift):
    deck = trim.integrator_deck("h", "n", "i", "e", VDD, 27, shift, "w.txt")
    vin = pwl(next(line for line in deck.splitlines() if line.startswith("Vin ")))
    bits = trim.d_sequence(shift, trim.warmup_cycles(shift) + trim.COUNTED_CYCLES)
    assert np.interp(trim.CLOCK_START - 10e-9, *vin) == 0.9
    for k, bit in enumerate(bits):
        # held from a quarter period into phase 1 until phase 2 ends
        held = trim.CLOCK_START + k * PERIOD + np.linspace(PERIOD / 4 + 5e-9, PERIOD + 10e-9, 50)
        if k < trim.preamble_cycles(shift):
            assert np.all(np.interp(held, *vin) == (0.5 if bit else 1.3))
        else:
            assert np.all(np.interp(held, *vin) == 0.9)


def test_preamble_takes_two_steps_a_cycle():
    assert [trim.preamble_cycles(shift) for shift in (-5, -4, -3, -1, 0, 1, 2, 5, 12)] == [3, 2, 2, 1, 0, 0, 1, 2, 6]


@pytest.mark.parametrize("ratio", [0.5, 0.25])
@pytest.mark.parametrize("shift", range(-12, 13))
def test_preamble_moves_the_mean_by_shift_steps(shift, ratio):
    assert np.mean(ideal_held(0.9, shift, ratio)) == pytest.approx(0.9 + ratio * 0.4 * (shift - 0.5))


def test_warmup_holds_the_preamble_and_one_alternating_cycle():
    assert trim.warmup_cycles(5) == 3
    assert trim.warmup_cycles(12) == 7
    assert trim.warmup_cycles(-3) == 3
    assert trim.warmup_cycles(1) == 2
    assert trim.warmup_cycles(0) == 2


@pytest.mark.parametrize("shift", [-4, 0, 5, 11])
def test_integrator_run_ends_after_the_last_counted_phase_1(shift):
    deck = trim.integrator_deck("h", "n", "i", "e", VDD, 27, shift, "w.txt")
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
    cycles = trim.warmup_cycles(shift) + trim.COUNTED_CYCLES
    assert stop == pytest.approx(trim.CLOCK_START + cycles * PERIOD)
    last_phase_1_end = trim.CLOCK_START + (cycles - 1) * PERIOD + PERIOD / 2
    assert last_phase_1_end + 100e-9 < stop < last_phase_1_end + PERIOD


def ideal_held(start, shift, ratio):
    """vout at the end of each counted phase 1 for an ideal integrator that starts at start."""
    level, held, warmup = start, [], trim.warmup_cycles(shift)
    cycles = warmup + trim.COUNTED_CYCLES
    for k, (bit, vin) in enumerate(zip(trim.d_sequence(shift, cycles), trim.vin_sequence(shift, cycles))):
        if k >= warmup:
            held.append(level)
        level += ratio * (vin - (1.3 if bit else 0.5))
    return np.array(held)


@pytest.mark.parametrize("start", [0.05, 0.25, 0.65, 1.0, 1.6])
@pytest.mark.parametrize("ratio", [0.5, 0.25])
def test_centring(start, ratio):
    shift = trim.next_shift(trim.FIRST_SHIFT, ideal_held(start, trim.FIRST_SHIFT, ratio), ratio)
    held = ideal_held(start, shift, ratio)
    assert abs(np.mean(held) - 0.9) <= ratio * 0.4 / 2 + 1e-9 or (held.min() >= 0.6 and held.max() <= 1.2)
    assert trim.next_shift(shift, held, ratio) == shift


def test_no_rerun_inside_the_band():
    assert trim.next_shift(4, np.array([0.62, 0.82] * 8), 0.5) == 4
    assert trim.next_shift(4, np.array([0.58, 0.78] * 8), 0.5) == 5
    assert trim.next_shift(4, np.array([1.05, 1.25] * 8), 0.5) == 3


def test_integrator_deck_sets_its_temperature():
    lines = trim.integrator_deck("header.spice", "cells.spice", "integrator.spice", "env.inc", 1.8, -40, 2,
                                 "w.txt").splitlines()
    last_include = max(n for n, line in enumerate(lines) if line.startswith(".include"))
    assert lines.index(".temp -40") > last_include
    assert any(line.startswith("tran ") for line in lines)
    assert "Vsup vsup 0 PWL(0 0 2e-06 1.8)" in lines


SUPPLY_RUN = [trim.Segment(1.8), trim.Segment(1.62, 4), trim.Segment(1.98, 4)]


def test_cycle_plan():
    levels, states, counted = trim.cycle_plan(5, SUPPLY_RUN)
    assert counted == [(3, 9), (11, 15), (17, 21)]
    assert levels == [1.8] * 9 + [1.62] * 6 + [1.98] * 6
    assert not any(states)
    levels, states, counted = trim.cycle_plan(0, [trim.Segment(1.8, 6), trim.Segment(1.8, 6, swapped=True)])
    assert counted == [(2, 8), (10, 16)]
    assert states == [False] * 8 + [True] * 8


def deck_sources(deck):
    return {line.split()[0]: pwl(line) for line in deck.splitlines() if "PWL(" in line}


def test_sources_follow_the_supply():
    deck = trim.integrator_deck("h", "n", "i", "e", 1.8, 27, 5, "w.txt", SUPPLY_RUN, code=-9)
    sources = deck_sources(deck)
    levels, _, counted = trim.cycle_plan(5, SUPPLY_RUN)
    bits = trim.d_sequence(5, len(levels))
    for k, vdd in enumerate(levels):
        start = trim.CLOCK_START + k * PERIOD
        phase_1 = start + np.linspace(5e-9, PERIOD / 2 - 5e-9, 20)
        phase_2 = start + np.linspace(PERIOD / 2 + 5e-9, PERIOD - 5e-9, 20)
        assert np.all(np.interp(phase_1, *sources["Vclk"]) == pytest.approx(vdd))
        assert np.all(np.interp(phase_2, *sources["Vclk"]) == 0)
        # the supply steps in the phase 2 before a segment, and is steady through every other cycle
        after = levels[k + 1] if k + 1 < len(levels) else vdd
        assert np.all(np.interp(phase_1, *sources["Vsup"]) == pytest.approx(vdd))
        if after == vdd:
            assert np.all(np.interp(phase_2, *sources["Vsup"]) == pytest.approx(vdd))
        hold = start + np.linspace(PERIOD / 2 - 10e-9, PERIOD + 10e-9, 50)
        expected = np.where(hold < trim.supply_change(k + 1), vdd, after) if after != vdd else np.full(50, vdd)
        inside = np.abs(hold - trim.supply_change(k + 1)) > 2 * trim.SUPPLY_EDGE
        assert np.allclose(np.interp(hold, *sources["Vd"])[inside], (expected * bits[k])[inside])
        assert np.allclose(np.interp(hold, *sources["Vdb"])[inside], (expected * (1 - bits[k]))[inside])
    assert np.interp(1e-6, *sources["Vsup"]) == pytest.approx(0.9)
    assert np.interp(trim.CLOCK_START - 10e-9, *sources["Vdb"]) == 1.8
    # the kept code goes on the trim pins
    assert [line for line in deck.splitlines() if line.startswith("alter")] == [
        "alter vt4 dc = 1.8", "alter vt3 dc = 1.8", "alter vt2 dc = 0", "alter vt1 dc = 0", "alter vt0 dc = 1.8"]
    assert "v(vdd)" in next(line for line in deck.splitlines() if line.startswith("wrdata"))


# records of runs through several supplies

@pytest.mark.parametrize("ratio", [0.5, 0.25])
def test_segment_offsets(ratio):
    wave, counted = segment_wave(SUPPLY_RUN, (-0.3e-3, -0.1e-3, -0.5e-3), (0.2e-3, 0.25e-3, 0.15e-3), ratio)
    results = trim.segment_offsets(wave, ratio, SUPPLY_RUN, counted)
    assert [total for total, _, _ in results] == pytest.approx([-0.3e-3, -0.1e-3, -0.5e-3], abs=1e-9)
    assert [ota for _, ota, _ in results] == pytest.approx([0.2e-3, 0.25e-3, 0.15e-3], abs=1e-9)
    assert [len(held) for _, _, held in results] == [6, 4, 4]


def test_run_at_the_wrong_supply_fails():
    levels, _, counted = trim.cycle_plan(5, SUPPLY_RUN)
    # the 1.98 V segment left at 1.8 V
    wrong = [1.8 if vdd == 1.98 else vdd for vdd in levels]
    wave, counted = segment_wave(SUPPLY_RUN, (0, 0, 0), (0, 0, 0), 0.5, supplies=wrong)
    with pytest.raises(trim.SimulationError, match="1.98"):
        trim.segment_offsets(wave, 0.5, SUPPLY_RUN, counted)
    # and a run stuck at 1.62 V throughout
    wave, counted = segment_wave(SUPPLY_RUN, (0, 0, 0), (0, 0, 0), 0.5, supplies=[1.62] * len(levels))
    with pytest.raises(trim.SimulationError):
        trim.segment_offsets(wave, 0.5, SUPPLY_RUN, counted)


def test_short_record_fails():
    wave, counted = segment_wave(SUPPLY_RUN, (0, 0, 0), (0, 0, 0), 0.5)
    cut = wave["time"] < trim.CLOCK_START + (counted[-1][1] - 1) * PERIOD
    with pytest.raises(WaveError):
        trim.segment_offsets({name: values[cut] for name, values in wave.items()}, 0.5, SUPPLY_RUN, counted)


def write_record(path, wave, columns):
    lines = [" ".join(columns)] + [" ".join(f"{wave[name][n]:.12e}" for name in columns) for n in range(len(wave["time"]))]
    path.write_text("\n".join(lines) + "\n")


def test_garbled_record_fails(tmp_path):
    wave, counted = segment_wave(SUPPLY_RUN, (0, 0, 0), (0, 0, 0), 0.5)
    columns = ["time", "v(p1)", "v(vout)", "vg_offset", "v(vdd)"]
    write_record(tmp_path / "good.txt", wave, columns)
    good = trim.load(tmp_path / "good.txt", columns[1:])
    assert len(trim.segment_offsets(good, 0.5, SUPPLY_RUN, counted)) == 3
    lines = (tmp_path / "good.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        trim.load(tmp_path / "garbled.txt", columns[1:])
    with pytest.raises(WaveError):
        trim.load(tmp_path / "good.txt", columns[1:] + ["v(s)"])


def test_check_supply():
    trim.check_supply(np.array([1.6199, 1.6201]), 1.62, "dc")
    with pytest.raises(trim.SimulationError):
        trim.check_supply(np.array([1.62, 1.8]), 1.62, "dc")
    with pytest.raises(trim.SimulationError):
        trim.check_supply(1.8, 1.98, "dc")


# runs that must fail

def fake_project(tmp_path, ngspice):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "integrator.spice").write_text(INTEGRATOR)
    (tmp_path / "ip" / "network.spice").write_text(INTEGRATOR)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "env.inc").write_text("* env\n")
    (tmp_path / "work").mkdir()
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\n" + ngspice)
    (tmp_path / "bin" / "ngspice").chmod(0o755)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return dict(os.environ, PATH=f"{tmp_path / 'bin'}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "work"),
                SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_SEED="1")


@pytest.mark.parametrize("ngspice", [
    "echo 'Error: unknown subckt: xota'\nexit 1\n",
    "echo 'Doing analysis at TEMP = -40.000000 and TNOM = 27.000000'\nexit 0\n",
    "echo 'Doing analysis at TEMP = 27.000000 and TNOM = 27.000000'\nexit 0\n",
    "echo 'Note: Transient op started'\nexit 0\n",
])
def test_failed_simulation_fails(tmp_path, ngspice):
    environment = fake_project(tmp_path, ngspice)
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_integrator_run_at_the_wrong_supply_fails(tmp_path):
    # a well-formed record of the first run, but at 1.62 V where 1.8 V was meant
    cycles = trim.warmup_cycles(trim.FIRST_SHIFT) + trim.COUNTED_CYCLES
    wave = record([0.0] * cycles, [0.0] * cycles, 0.5, [1.62] * cycles)
    write_record(tmp_path / "record.txt", wave, ["time", "v(p1)", "v(vout)", "vg_offset", "v(vdd)", "v(s)"])
    ngspice = (f"cp {tmp_path / 'record.txt'} \"${{2%.sp}}.txt\"\n"
               "echo 'Doing analysis at TEMP = 27.000000 and TNOM = 27.000000'\nexit 0\n")
    environment = fake_project(tmp_path, ngspice)
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "1.62" in done.stderr and "not 1.8 V" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1


def test_missing_environment_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


# chop

CHOP_RUN = [trim.Segment(1.8), trim.Segment(1.8, swapped=True), trim.Segment(1.62, 4), trim.Segment(1.98, 4)]


@pytest.mark.parametrize("ratio", [0.5, 0.25])
def test_chopped_offset_from_both_states(ratio):
    # normal -300 uV, swapped -340 uV: the chopped output reads 20 uV high
    wave, counted = segment_wave(CHOP_RUN, (-300e-6, -340e-6, -250e-6, -550e-6), (0.6e-3, 0.6e-3, 0.6e-3, 0.6e-3),
                                 ratio)
    results = trim.segment_offsets(wave, ratio, CHOP_RUN, counted)
    normal, swapped = results[0][0], results[1][0]
    assert trim.chopped_offset(normal, swapped) == pytest.approx(20e-6, abs=1e-9)
    figures = trim.chop_figures([normal], [swapped], [27])
    assert figures["offset_chop_uv"] == pytest.approx(20, abs=1e-3)
    assert figures["offset_chop_p27_uv"] == pytest.approx(20, abs=1e-3)
    # and the other way round
    assert trim.chopped_offset(-340e-6, -300e-6) == pytest.approx(-20e-6)


def test_chop_worst_over_temperatures_in_both_orders():
    normal, swapped = [-300e-6, -400e-6, -100e-6], [-320e-6, -370e-6, -90e-6]
    figures = trim.chop_figures(normal, swapped, (-40, 27, 125))
    assert figures["offset_chop_uv"] == pytest.approx(15)
    assert [figures[f"offset_chop_{name}_uv"] for name in ("m40", "p27", "p125")] == pytest.approx([10, -15, -5])
    figures = trim.chop_figures(normal[::-1], swapped[::-1], (125, 27, -40))
    assert figures["offset_chop_uv"] == pytest.approx(15)
    with pytest.raises(ValueError):
        trim.chop_figures(normal, swapped[:2], (-40, 27, 125))


def test_swap_that_never_came_fails():
    levels, _, _ = trim.cycle_plan(5, CHOP_RUN)
    wave, counted = segment_wave(CHOP_RUN, (0, 0, 0, 0), (0, 0, 0, 0), 0.5, states=[False] * len(levels))
    with pytest.raises(trim.SimulationError, match="swapped"):
        trim.segment_offsets(wave, 0.5, CHOP_RUN, counted)
    # and a swap that stayed on
    wave, counted = segment_wave(CHOP_RUN, (0, 0, 0, 0), (0, 0, 0, 0), 0.5, states=[True] * len(levels))
    with pytest.raises(trim.SimulationError, match="normal"):
        trim.segment_offsets(wave, 0.5, CHOP_RUN, counted)


def test_swap_is_asserted_before_the_falling_edge_of_p2d():
    deck = trim.integrator_deck("h", "n", "i", "e", 1.8, 27, 5, "w.txt", CHOP_RUN)
    assert sum(line.startswith("Vswap ") for line in deck.splitlines()) == 1
    assert sum(line.startswith("Rswap ") for line in deck.splitlines()) == 1
    swap = deck_sources(deck)["Vswap"]
    levels, states, _ = trim.cycle_plan(5, CHOP_RUN)
    for k in range(len(levels) - 1):
        # held from before phase 2 of cycle k until after the falling edge of its delayed phase 2
        start = trim.CLOCK_START + k * PERIOD
        window = np.linspace(start + PERIOD / 2 - 20e-9, start + PERIOD + 40e-9, 30)
        assert np.all(np.interp(window, *swap) == pytest.approx(levels[k] * states[k + 1]))
    assert np.interp(trim.CLOCK_START - 10e-9, *swap) == 0


def test_d_toggles_in_phase_1_through_the_swap():
    deck = trim.integrator_deck("h", "n", "i", "e", 1.8, 27, 5, "w.txt", CHOP_RUN)
    d = deck_sources(deck)["Vd"]
    levels, _, counted = trim.cycle_plan(5, CHOP_RUN)
    bits = trim.d_sequence(5, len(levels))
    for k in range(counted[0][0], counted[1][1]):
        # steady from a quarter period into phase 1 (swapped: the DAC side) until the next one
        start = trim.CLOCK_START + k * PERIOD
        window = np.linspace(start + PERIOD / 4 + 5e-9, start + PERIOD + PERIOD / 4 - 5e-9, 40)
        assert np.all(np.interp(window, *d) == pytest.approx(1.8 * bits[k]))


def ideal_swapped_held(start, shift, ratio):
    """vout at the end of each counted phase 1 of an ideal swapped integrator: the DAC level in phase 1
    with the select inverted, vin in phase 2."""
    level, held, warmup = start, [], trim.warmup_cycles(shift)
    cycles = warmup + trim.COUNTED_CYCLES
    for k, (bit, vin) in enumerate(zip(trim.d_sequence(shift, cycles), trim.vin_sequence(shift, cycles, True))):
        if k >= warmup:
            held.append(level)
        level -= ratio * (vin - (0.5 if bit else 1.3))
    return np.array(held)


@pytest.mark.parametrize("ratio", [0.5, 0.25])
@pytest.mark.parametrize("shift", [-7, -2, 1, 4, 9])
def test_swapped_preamble_moves_the_mean_by_shift_steps(shift, ratio):
    assert np.mean(ideal_swapped_held(0.9, shift, ratio)) == pytest.approx(0.9 + ratio * 0.4 * (shift - 0.5))


def test_swapped_preamble_takes_the_near_level():
    assert trim.vin_sequence(4, 4, swapped=True) == [0.5, 0.5, 0.9, 0.9]
    assert trim.vin_sequence(-3, 4, swapped=True) == [1.3, 1.3, 0.9, 0.9]
    assert trim.vin_sequence(4, 4) == [1.3, 1.3, 0.9, 0.9]


def test_chop_segments():
    assert trim.supply_segments(1.8, True) == CHOP_RUN
    assert trim.supply_segments(1.8, False) == SUPPLY_RUN


@pytest.mark.parametrize("start", [0.03, 0.09, 0.45, 0.67, 0.9, 1.2, 1.5])
@pytest.mark.parametrize("ratio", [0.5, 0.25])
def test_first_shift_centres_from_the_starting_level(start, ratio):
    shift = trim.centring_shift(start, ratio)
    held = ideal_held(start, shift, ratio)
    assert abs(np.mean(held) - 0.9) <= ratio * 0.4 / 2 + 1e-9
    assert trim.next_shift(shift, held, ratio) == shift


def test_start_deck_stops_after_the_first_phase_1():
    deck = trim.integrator_deck("h", "n", "i", "e", 1.8, 27, 0, "w.txt", stop=trim.CLOCK_START + PERIOD / 2 + 20e-9)
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
    assert trim.CLOCK_START + PERIOD / 2 < stop < trim.CLOCK_START + PERIOD
