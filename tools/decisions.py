"""Comparator decisions of a modulator run, checked against the integrator output they were made on."""

import numpy as np

from waveform import WaveError, crossings, value_at

# About three sigma of the comparator pair's offset (3.6 mV), which the loop must tolerate in
# silicon anyway. It also covers the contradictions of up to 6.5 mV seen in the mismatch-free
# runs, which carry no noise. Above it the latch has failed.
THRESHOLD = 10e-3

# vout is read this long before p1 crosses half supply, while Ci still holds it
LEAD = 1e-9


def decisions(wave, vdd, comparator_clock, vout, reference, bit="v(dout)", clock="v(clk)"):
    """(overdrive, bit) of every decision: v(vout) - v(ref) just before p1 rises, and D where clk next falls.

    Decisions count from the first clk rising edge. The last one is dropped when the record ends
    before clk falls again.
    """
    time = wave["time"]
    starts = crossings(time, wave[clock], vdd / 2, 1)
    if not len(starts):
        raise WaveError("clk never rises")
    evaluations = crossings(time, wave[comparator_clock], vdd / 2, 1)
    evaluations = evaluations[evaluations > starts[0]]
    samples = crossings(time, wave[clock], vdd / 2, -1)

    overdrive, bits = [], []
    for k, evaluation in enumerate(evaluations):
        following = samples[samples > evaluation]
        if not len(following):
            break
        if k + 1 < len(evaluations) and following[0] > evaluations[k + 1]:
            raise WaveError(f"no clk falling edge between the evaluations at {evaluation:.9g} and "
                            f"{evaluations[k + 1]:.9g} s")
        if evaluation - LEAD < time[0]:
            raise WaveError(f"the evaluation at {evaluation:.9g} s starts before the record")
        read = evaluation - LEAD
        overdrive.append(value_at(time, wave[vout], read) - value_at(time, wave[reference], read))
        bits.append(value_at(time, wave[bit], following[0]) > vdd / 2)
    return np.array(overdrive), np.array(bits, dtype=bool)


def contradictions(overdrive, bits):
    """|overdrive| of each decision whose D has the other sign, D high being vout above ref."""
    wrong = np.where(bits, overdrive < 0, overdrive > 0)
    return np.abs(overdrive[wrong])


def decision_figures(overdrive, bits, threshold=THRESHOLD):
    against = contradictions(overdrive, bits)
    return {
        "decisions": len(bits),
        "decision_errors": int(np.sum(against > threshold)),
        "decision_worst_mv": float(against.max()) * 1e3 if len(against) else 0.0,
    }
