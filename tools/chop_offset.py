#!/usr/bin/env python3
"""Chopped offset of the clocked integrator, run by signoff as the chop_offset bench (one corner, no mismatch).

With --sweep it is the chop_sweep bench for one mismatch seed: the trim search's kept code and
code 0, both source impedances, -40, 27 and 125 C, each run stepping through the three supplies.
With --list FOLDER it lists every case of a chop_sweep run from its logs.
"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from trim import (SUPPLY_ENDS, SWITCH_TEMPS, Segment, SimulationError, capacitor_ratio, chopped_offset, code_name,
                  dc_codes, first_shift, has_swap, integrator_run, kept_code, supply_name, switch_term)
from waveform import WaveError, fail, print_figures

# vin through a reference's impedance and through a bridge arm
SOURCES = ("50", "1k")
SWEEP_SUPPLIES = (1.8,) + SUPPLY_ENDS


def chop_figures(results):
    """Figures in uV from {source: (normal offset, swapped offset)} in volts."""
    figures = {}
    for source, (normal, swapped) in results.items():
        figures[f"offset_chop_{source}_uv"] = chopped_offset(normal, swapped) * 1e6
    for source, (normal, swapped) in results.items():
        figures[f"offset_normal_{source}_uv"] = normal * 1e6
        figures[f"offset_swapped_{source}_uv"] = swapped * 1e6
    figures["offset_chop_uv"] = max(abs(chopped_offset(*pair)) for pair in results.values()) * 1e6
    return figures


def corner_figures(folder, files, ratio, vdd, temp):
    segments = [Segment(vdd), Segment(vdd, swapped=True)]
    results, shift = {}, first_shift(folder, files, vdd, ratio, temp, SOURCES[0])
    for source in SOURCES:
        states, shift = integrator_run(folder, files, ratio, temp, shift, segments, stem=f"chop_{source}",
                                       source=source)
        results[source] = (states[0][0], states[1][0])
    return chop_figures(results)


def sweep_name(vdd, kept, source, temp):
    return f"offset_chop_{supply_name(vdd)}_{'kept' if kept else 'zero'}_{source}_{code_name(temp)}_uv"


def sweep_figures(folder, files, ratio, trim_vdd, trim_temp):
    """Every case of the wide sweep for one mismatch seed, with the code that the trim search keeps."""
    header, netlist, _, environment = files
    shift = first_shift(folder, files, trim_vdd, ratio, trim_temp)
    switch, shift = switch_term(folder, files, trim_vdd, ratio, trim_temp, shift)
    kept = kept_code(dc_codes(folder, header, netlist, environment, trim_vdd, trim_temp), switch)

    segments = [Segment(vdd, swapped=state) for vdd in SWEEP_SUPPLIES for state in (False, True)]
    figures = {"code": kept}
    for code in sorted({0, kept}, key=abs):
        for source in SOURCES:
            for temp in SWITCH_TEMPS:
                results, shift = integrator_run(folder, files, ratio, temp, shift, segments, code,
                                                f"sweep_{code_name(code)}_{source}", source)
                for n, vdd in enumerate(SWEEP_SUPPLIES):
                    value = chopped_offset(results[2 * n][0], results[2 * n + 1][0]) * 1e6
                    figures[sweep_name(vdd, code != 0, source, temp)] = value
                    if kept == 0:
                        figures[sweep_name(vdd, True, source, temp)] = value
    figures["offset_chop_uv"] = max(abs(value) for name, value in figures.items() if name.endswith("_uv"))
    return figures


def list_cases(folder):
    """Lines 'seed case value' from the command logs of a chop_sweep run, in seed order."""
    logs = sorted(Path(folder).glob("**/chop_sweep/*sample_*/command.log"),
                  key=lambda path: int(re.search(r"sample_(\d+)", str(path))[1]))
    if not logs:
        raise ValueError(f"no chop_sweep command logs under {folder}")
    lines = []
    for log in logs:
        seed = re.search(r"sample_(\d+)", str(log))[1]
        found = re.findall(r"^(offset_chop_\w+|code) = (\S+)$", log.read_text(), re.M)
        if len(found) < 2:
            raise ValueError(f"{log} holds no chop_sweep figures")
        lines += [f"{seed} {name} {value}" for name, value in found]
    return lines


def main():
    script = os.path.basename(sys.argv[0])
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true")
    parser.add_argument("--list", metavar="FOLDER")
    arguments = parser.parse_args()
    if arguments.list:
        try:
            print("\n".join(list_cases(arguments.list)))
        except (OSError, ValueError) as error:
            fail(script, str(error))
        return

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), int(round(float(os.environ["SIGNOFF_TEMP"])))
    except (KeyError, ValueError) as error:
        fail(script, f"environment: {error}")
    files = (header, netlist, Path("ip/integrator.spice"), Path("benches/env.inc"))

    try:
        if not has_swap():
            raise SimulationError("the clock generator has no swap pin")
        ratio = capacitor_ratio(Path("ip/network.spice").read_text())
        if arguments.sweep:
            figures = sweep_figures(folder, files, ratio, vdd, temp)
        else:
            figures = corner_figures(folder, files, ratio, vdd, temp)
    except (OSError, ValueError, WaveError, SimulationError) as error:
        fail(script, str(error))
    print_figures(figures)


if __name__ == "__main__":
    main()
