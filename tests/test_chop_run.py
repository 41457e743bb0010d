import numpy as np
import pytest

import scripts
from scripts import assert_fails, figures
from test_density import EDGE, PERIOD, VDD, clock, falling, rising, write_wave

HEADER = "time v(clk) v(dout) v(xmod.p1) v(xmod.vout) v(ref09) v(xmod.d) v(xmod.s)"
CYCLES = 162
SWAP = 80


def run(*arguments):
    return scripts.run("chop_run.py", *arguments)


def pattern(ones_in_four, cycles):
    return [int(k % 4 < ones_in_four) for k in range(cycles)]


def stepped(values, at):
    """A level that takes values[k] at the time at(k) and holds it."""
    points = [(0, values[0])]
    for k, value in enumerate(values):
        points += [(at(k) - EDGE / 2, points[-1][1]), (at(k) + EDGE / 2, value)]
    return points


def chopped_wave(path, normal=3, swapped=3, swap_at=None, vout=None, d=None, s_edges=None):
    """A chopped run: dout as patterns of ones in four, s rising once, vout at the end of each phase 2.

    D is dout in the normal state and dout inverted once s is high, unless d is given. vout[k] is
    the state that cycle k leaves, on the side that D of cycle k + 1 decides.
    """
    swap_at = SWAP if swap_at is None else swap_at
    dout = pattern(normal, swap_at) + pattern(swapped, CYCLES - swap_at)
    high = [int(k >= swap_at) for k in range(CYCLES)]
    decided = d if d is not None else [bit ^ state for bit, state in zip(dout, high)]
    dout = [bit ^ state for bit, state in zip(decided, high)]
    if vout is None:
        vout = [0.9 + (0.05 if bit else -0.05) for bit in decided[1:]] + [0.9]
    edges = s_edges if s_edges is not None else [rising(swap_at) + 15e-9]
    state = [(0, 0)]
    for n, edge in enumerate(edges):
        level = VDD * ((n + 1) % 2)
        state += [(edge - EDGE / 2, VDD * (n % 2)), (edge + EDGE / 2, level)]
    delay = 25e-9
    return write_wave(path, [
        clock(CYCLES),
        stepped([VDD * bit for bit in dout], lambda k: rising(k) + delay),
        clock(CYCLES),
        stepped(list(vout), lambda k: rising(k) + PERIOD / 2 + 100e-9),
        [(0, 0.9), (1, 0.9)],
        stepped([VDD * bit for bit in decided], lambda k: rising(k) + delay),
        state,
    ], HEADER)


def test_known_densities_and_swap_cycle(tmp_path):
    found = figures(run(chopped_wave(tmp_path / "a.txt", normal=3, swapped=2), "--vdd", VDD, "--level", 0.2))
    assert found["swap_cycle"] == SWAP
    assert found["density_normal"] == pytest.approx(0.75)
    assert found["density_swapped"] == pytest.approx(0.5)
    assert found["density_error"] == pytest.approx(0.25)
    assert found["recovery_cycles"] == 0
    assert found["decision_errors"] == 0


@pytest.mark.parametrize("normal, swapped", [(3, 2), (2, 3)])
def test_density_error_is_the_worse_state(tmp_path, normal, swapped):
    found = figures(run(chopped_wave(tmp_path / "a.txt", normal=normal, swapped=swapped), "--vdd", VDD,
                        "--level", 0.2))
    assert found["density_error"] == pytest.approx(0.25)


def test_dout_inverted_in_swapped_state(tmp_path):
    # dout = D xor s: D at a density of 1/4 in the swapped state reads 3/4 at dout
    d = pattern(3, SWAP) + pattern(1, CYCLES - SWAP)
    found = figures(run(chopped_wave(tmp_path / "a.txt", d=d), "--vdd", VDD, "--level", 0.2))
    assert found["density_normal"] == pytest.approx(0.75)
    assert found["density_swapped"] == pytest.approx(0.75)


def test_swap_cycle_follows_s(tmp_path):
    found = figures(run(chopped_wave(tmp_path / "a.txt", swap_at=81), "--vdd", VDD, "--level", 0.2))
    assert found["swap_cycle"] == 81


@pytest.mark.parametrize("outside", [1, 3])
def test_recovery_counts_cycles_outside_the_band(tmp_path, outside):
    vout = [0.9] * (CYCLES - 1)
    for k in range(outside):
        vout[SWAP + k] = 1.4 if k % 2 else 0.4
    found = figures(run(chopped_wave(tmp_path / "a.txt", vout=vout), "--vdd", VDD, "--level", 0.2))
    assert found["recovery_cycles"] == outside


def test_runaway_never_recovers(tmp_path):
    vout = [0.9] * SWAP + [0.9 + 0.05 * k for k in range(CYCLES - 1 - SWAP)]
    found = figures(run(chopped_wave(tmp_path / "a.txt", vout=vout), "--vdd", VDD, "--level", 0.2))
    assert found["recovery_cycles"] == CYCLES - 1 - SWAP


def test_wrong_decision_counted_on_d(tmp_path):
    bits = pattern(3, SWAP) + pattern(1, CYCLES - SWAP)
    vout = [0.9 + (0.05 if bit else -0.05) for bit in bits[1:]] + [0.9]
    d = list(bits)
    d[100] = 1 - d[100]
    found = figures(run(chopped_wave(tmp_path / "a.txt", vout=vout, d=d), "--vdd", VDD, "--level", 0.2))
    assert found["decision_errors"] == 1
    assert found["decision_worst_mv"] == pytest.approx(50, abs=0.5)


def test_s_rising_twice_fails(tmp_path):
    edges = [rising(SWAP) + 15e-9, falling(SWAP + 5), rising(SWAP + 10) + 15e-9]
    assert_fails(run(chopped_wave(tmp_path / "a.txt", s_edges=edges), "--vdd", VDD, "--level", 0.2))


def test_s_rising_mid_cycle_fails(tmp_path):
    path = chopped_wave(tmp_path / "a.txt", s_edges=[rising(SWAP) + PERIOD / 2])
    assert_fails(run(path, "--vdd", VDD, "--level", 0.2))


def test_no_swap_fails(tmp_path):
    assert_fails(run(chopped_wave(tmp_path / "a.txt", s_edges=[]), "--vdd", VDD, "--level", 0.2))


def test_swap_inside_the_normal_count_fails(tmp_path):
    assert_fails(run(chopped_wave(tmp_path / "a.txt", swap_at=60), "--vdd", VDD, "--level", 0.2))


def test_short_record_fails(tmp_path):
    path = chopped_wave(tmp_path / "a.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    assert_fails(run(path, "--vdd", VDD, "--level", 0.2))


def test_garbled_and_missing_fail(tmp_path):
    path = chopped_wave(tmp_path / "a.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(path, "--vdd", VDD, "--level", 0.2))
    assert_fails(run(tmp_path / "missing.txt", "--vdd", VDD, "--level", 0.2))
