#!/usr/bin/env python3
"""Short model bench at one corner: the model's integrator state against a transistor integrator's over set steps."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model_bench import (DAC_HIGH, DAC_LOW, lift, PARAMETERS, SEED, VMID, VTH, ParseError, Timer, integrator_parameters,
                         phase2_ends, state_error, step_deck)
from run_model import ModelError, run, write_params
from trim import SimulationError, check_temperature, load, run_ngspice
from waveform import WaveError, fail, print_figures

ROOT = Path(__file__).resolve().parents[1]

VIN = 1.1
# Steps of 0.4 V take vout from where the supply ramp leaves it to 0.52 to 0.92 V, and a cycle with vin
# on the high DAC level, which steps by nothing, lets the OTA leave any clipping of the first
# cycles before the compared steps. These are the cycles for a ramp level of 0.03 to 0.14 V.
WARMUP_VIN = (1.3, 1.3, 1.3)
WARMUP_D = (0, 0, 1)
PATTERN_FROM = 0.52
# the modulator's own pattern at +0.2 V, which steps by +0.3 and -0.1 V
PATTERN = (0, 1, 1, 1, 0, 1, 1, 1)
# The pattern keeps the true states within 0.52 to 1.25 V. Under the planted DAC slip they drift
# down by 0.05 V every four steps and start up to 0.05 V a lift lower, so the range reaches down to
# 0.35 V to keep that run measurable.
STATE_RANGE = (0.35, 1.3)
# At ngspice's default reltol the eight steps drifted 0.16 mV from a run at 1e-5 (tt), three times
# the model's own difference, against 0.01 mV at 1e-4, which the trim bench's integrator uses too.
OPTIONS = "reltol=1e-4"
VOS_SHIFT = 0.2e-3


def warmup(start, ratio):
    """vin levels and D that take vout from the ramp's level to PATTERN_FROM or up to 0.4 V above, then the hold cycle."""
    levels, bits = lift(start, ratio, PATTERN_FROM)
    return levels + (DAC_HIGH,), bits + (1,)


def compare_deck(header, netlist, integrator, environment, vdd, lead=(WARMUP_VIN, WARMUP_D)):
    return step_deck(header, netlist, integrator, environment, vdd, levels=lead[0] + (VIN,) * len(PATTERN),
                     bits=lead[1] + PATTERN, fine_cycles=(), title="model step: set D pattern at +0.2 V",
                     wave="compare", nodes=("clk", "vout"), options=OPTIONS)


def transistor_states(wave, vdd, lead=len(WARMUP_D)):
    """(state before the first compared phase 2, state after each compared phase 2) of the integrator run."""
    ends = phase2_ends(wave, vdd, lead + len(PATTERN) + 1, signal="v(vout)")
    start, states = ends[lead], ends[lead + 1:]
    if min(start, *states) < STATE_RANGE[0] or max(start, *states) > STATE_RANGE[1]:
        raise WaveError(f"the compared states run from {min(start, *states):.3f} to {max(start, *states):.3f} V, "
                        f"outside {STATE_RANGE[0]} to {STATE_RANGE[1]} V")
    return start, states


def model_parameters(block, state0):
    """The model's parameters for a replay of the set pattern.

    vn is zero, because a transient has no noise. vth and vos_cmp take no part, since D is set.
    """
    params = dict(block, vth=VTH, vos_cmp=0.0, vn=0.0, vdac_low=DAC_LOW, vdac_high=DAC_HIGH, vmid=VMID,
                  state0=state0, seed=SEED)
    return {name: params[name] for name in PARAMETERS}


def replay(params, folder):
    _, states = run(params, folder, len(PATTERN), vin=VIN, dseq=PATTERN)
    return states


def main():
    script = os.path.basename(sys.argv[0])
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        fail(script, f"environment: {error}")
    files = (header, netlist, ROOT / "ip" / "integrator.spice", ROOT / "benches" / "env.inc")
    timer = Timer()

    try:
        block = integrator_parameters(folder, files, vdd, temp, timer)

        lead = warmup(block["ramp_level"], block["g"])
        output = run_ngspice(folder, "compare", compare_deck(*files, vdd, lead))
        check_temperature(output, "compare", temp)
        start, transistor = transistor_states(load(folder / "compare.txt", ["v(clk)", "v(vout)"]), vdd,
                                              len(lead[1]))
        timer.mark("compared run")

        params = model_parameters(block, start)
        write_params(params, folder / "model_params.txt")
        model = replay(params, folder / "model")
        difference = state_error(model, transistor)

        # the same replay with vos 0.2 mV off either way, which the row must catch
        shifted = min(state_error(replay(dict(params, vos=params["vos"] + sign * VOS_SHIFT), folder / "model"),
                                  transistor) for sign in (1, -1))
        timer.mark("model runs")
    except (OSError, ValueError, WaveError, ParseError, SimulationError, ModelError) as error:
        fail(script, str(error))

    print_figures({
        "step_error_mv": difference * 1e3,
        "step_error_shifted_mv": shifted * 1e3,
        "step_drift_mv": (model[-1] - transistor[-1]) * 1e3,
        "state_min": float(np.min(transistor)),
        "state_max": float(np.max(transistor)),
        "g": params["g"],
        "gain_db": params["gain_db"],
        "vos_mv": params["vos"] * 1e3,
        "tau_ns": params["tau"] * 1e9,
        "slew_v_us": params["slew"] * 1e-6,
    })


if __name__ == "__main__":
    main()
