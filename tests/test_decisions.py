import numpy as np
import pytest

import scripts
from scripts import assert_fails, figures
from test_density import EDGE, PERIOD, VDD, clock, falling, rising, write_wave

HEADER = "time v(clk) v(dout) v(xmod.p1) v(xmod.vout) v(ref09)"
P1_DELAY = 20e-9
P1_WIDTH = PERIOD / 2 - 10e-9


def run(*arguments):
    return scripts.run("density.py", *arguments, "--decisions")


def comparator_clock(cycles):
    points = [(0, 0)]
    for k in range(cycles):
        start = rising(k) + P1_DELAY - EDGE / 2
        points += [(start, 0), (start + EDGE, VDD), (start + P1_WIDTH, VDD), (start + P1_WIDTH + EDGE, 0)]
    return points


def integrator(levels):
    """vout at levels[k] from the end of phase 2 before cycle k's evaluation, moving 60 ns after clk falls."""
    points, level = [(0, 0.9)], 0.9
    for k, new in enumerate(levels):
        change = falling(k - 1) + 60e-9 if k else rising(0) - 100e-9
        points += [(change, level), (change + 50e-9, new)]
        level = new
    return points


def output(bits):
    """dout that follows each evaluation after 5 ns and holds until the next one."""
    points, level = [(0, 0)], 0
    for k, bit in enumerate(bits):
        change = rising(k) + P1_DELAY + 5e-9
        points += [(change, level), (change + EDGE, VDD * bit)]
        level = VDD * bit
    return points


def record(path, overdrive, bits):
    cycles = len(bits)
    end = clock(cycles)[-1][0]
    return write_wave(path, [clock(cycles), output(bits), comparator_clock(cycles),
                             integrator(0.9 + np.array(overdrive)), [(0, 0.9), (end, 0.9)]], header=HEADER)


def pattern(cycles):
    """The 1110 pattern of +0.2 V in, with vout at +225, +125, +25 and -75 mV about ref09."""
    overdrive = [(0.225, 0.125, 0.025, -0.075)[k % 4] for k in range(cycles)]
    return overdrive, [int(value > 0) for value in overdrive]


def test_known_answer(tmp_path):
    overdrive, bits = pattern(276)
    result = figures(run(record(tmp_path / "wave.txt", overdrive, bits), "--vdd", VDD))
    assert result["density"] == pytest.approx(0.75)
    assert result["decisions"] == 276
    assert result["decision_errors"] == 0
    assert result["decision_worst_mv"] == 0


@pytest.mark.parametrize("cycle, value, bit", [(101, -0.120, 1), (102, 0.120, 0)])
def test_contradiction_of_each_sign(tmp_path, cycle, value, bit):
    overdrive, bits = pattern(276)
    overdrive[cycle], bits[cycle] = value, bit
    result = figures(run(record(tmp_path / "wave.txt", overdrive, bits), "--vdd", VDD))
    assert result["decision_errors"] == 1
    assert result["decision_worst_mv"] == pytest.approx(120, abs=0.01)


def test_vout_read_before_the_evaluation(tmp_path):
    # vout crosses ref09 during phase 1 after the decision, which must not count
    overdrive, bits = pattern(276)
    path = record(tmp_path / "wave.txt", overdrive, bits)
    wave = np.loadtxt(path, skiprows=1)
    later = wave[:, 0] > rising(50) + P1_DELAY + 10e-9
    inside = later & (wave[:, 0] < falling(50))
    wave[inside, 4] = 0.9 - wave[inside, 4] + 0.9
    with open(path, "w") as handle:
        handle.write(f" {HEADER}\n")
        np.savetxt(handle, wave, fmt="% .10e")
    assert figures(run(path, "--vdd", VDD))["decision_errors"] == 0


def test_below_threshold_is_reported_not_counted(tmp_path):
    overdrive, bits = pattern(276)
    overdrive[60], bits[60] = 0.004, 0
    result = figures(run(record(tmp_path / "wave.txt", overdrive, bits), "--vdd", VDD))
    assert result["decision_errors"] == 0
    assert result["decision_worst_mv"] == pytest.approx(4, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.030, -0.070), (-0.070, 0.030)])
def test_worst_in_either_order(tmp_path, first, second):
    overdrive, bits = pattern(276)
    overdrive[40], bits[40] = first, int(first < 0)
    overdrive[80], bits[80] = second, int(second < 0)
    result = figures(run(record(tmp_path / "wave.txt", overdrive, bits), "--vdd", VDD))
    assert result["decision_errors"] == 2
    assert result["decision_worst_mv"] == pytest.approx(70, abs=0.01)


def test_errors_add_over_files(tmp_path):
    overdrive, bits = pattern(276)
    clean = record(tmp_path / "clean.txt", overdrive, bits)
    overdrive[30], bits[30] = -0.050, 1
    wrong = record(tmp_path / "wrong.txt", overdrive, bits)
    result = figures(run(clean, wrong, "--vdd", VDD, "--level", 0.2, 0.2))
    assert result["decisions"] == 552
    assert result["decision_errors"] == 1
    result = figures(run(wrong, wrong, "--vdd", VDD, "--level", 0.2, 0.2))
    assert result["decision_errors"] == 2


def test_too_few_decisions(tmp_path):
    overdrive, bits = pattern(276)
    path = record(tmp_path / "wave.txt", overdrive, bits)
    assert figures(run(path, "--vdd", VDD, "--count", 260))["decisions"] == 276
    assert_fails(run(path, "--vdd", VDD, "--count", 261))


def test_truncated_record_fails(tmp_path):
    overdrive, bits = pattern(276)
    text = record(tmp_path / "wave.txt", overdrive, bits).read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[: len(text) * 2 // 3])
    assert_fails(run(cut, "--vdd", VDD))


def test_garbled_record_fails(tmp_path):
    overdrive, bits = pattern(276)
    lines = record(tmp_path / "wave.txt", overdrive, bits).read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-", "x-", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    assert_fails(run(garbled, "--vdd", VDD))


def test_record_without_comparator_clock_fails(tmp_path):
    overdrive, bits = pattern(276)
    path = record(tmp_path / "wave.txt", overdrive, bits)
    assert_fails(run(path, "--vdd", VDD, "--comparator-clock", "v(xmod.p2)"))
