#!/usr/bin/env python3
"""Chopped offset of the clocked integrator at one corner without mismatch, run by signoff as the chop_offset bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from trim import FIRST_SHIFT, Segment, SimulationError, capacitor_ratio, chopped_offset, has_swap, integrator_run
from waveform import WaveError, fail, print_figures

# vin through a reference's impedance and through a bridge arm
SOURCES = ("50", "1k")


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


def main():
    script = os.path.basename(sys.argv[0])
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
        segments = [Segment(vdd), Segment(vdd, swapped=True)]
        results, shift = {}, FIRST_SHIFT
        for source in SOURCES:
            states, shift = integrator_run(folder, files, ratio, temp, shift, segments, stem=f"chop_{source}",
                                           source=source)
            results[source] = (states[0][0], states[1][0])
        figures = chop_figures(results)
    except (OSError, ValueError, WaveError, SimulationError) as error:
        fail(script, str(error))
    print_figures(figures)


if __name__ == "__main__":
    main()
