import sys
from pathlib import Path

import numpy as np
import pytest

import scripts
from scripts import assert_fails

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import chop_model  # noqa: E402
import run_model  # noqa: E402
from chop_model import ChopError  # noqa: E402
from run_model import ModelError, read_params_file  # noqa: E402

IDEAL = CASES / "model_params_ideal.txt"
TT = CASES / "model_params_tt.txt"
LSB = 0.8 / 131072


def ideal(**changes):
    params = read_params_file(IDEAL)
    params.update(changes)
    return params


# known answers through the RTL decimator

@pytest.mark.parametrize("vin, total", [(1.1, 98304), (1.0, 81920), (0.7, 32768)])
def test_ideal_loop_reads_its_input(tmp_path, vin, total):
    sums, differences, codes, excursion = run_model.run_chopped(IDEAL, tmp_path, 3, vin, dither=False)
    assert np.array_equal(sums, [total] * 3)
    assert np.array_equal(differences, [0] * 3)
    assert np.array_equal(codes, [0] * 3)
    assert chop_model.estimates(sums, ideal()) == pytest.approx([vin] * 3, abs=1e-12)
    # the state swings by g x 0.8 V about the threshold, at most 0.4 V from 0.9 V
    assert 0.1 < excursion <= 0.4 + 1e-9


@pytest.mark.parametrize("vos", [2e-3, -2e-3])
def test_difference_is_twice_the_offset(tmp_path, vos):
    sums, differences, _, _ = run_model.run_chopped(ideal(vos=vos), tmp_path, 8, 0.95, dither=False)
    assert np.mean(chop_model.offsets(differences, ideal())) == pytest.approx(vos, abs=0.1e-3)
    assert np.mean(chop_model.estimates(sums, ideal())) == pytest.approx(0.95, abs=20e-6)


def test_frozen_pattern_without_the_dither(tmp_path):
    # Near mid-scale every word repeats and the output reads 0.9 V exactly, 0.3 mV low.
    figures = chop_model.chopped_figures(IDEAL, tmp_path, 0.9003, 8, dither=False)
    assert figures["mean"] == pytest.approx(-0.3e-3, abs=1e-9)
    assert figures["error"] == 0
    assert chop_model.ratio(figures["mean"], figures["error"]) == float("inf")


def test_dither_steps_the_trim_pins(tmp_path):
    params = ideal(trim_step=0.5e-3)
    _, plain, plain_codes, _ = run_model.run_chopped(params, tmp_path / "plain", 16, 0.95, trim=4, dither=False)
    assert np.array_equal(plain_codes, [4] * 16)
    assert np.mean(chop_model.offsets(plain, params)) == pytest.approx(2e-3, abs=0.1e-3)

    _, dithered, codes, _ = run_model.run_chopped(params, tmp_path / "dither", 16, 0.95, trim=4, dither=True)
    assert set(codes) == {2, 3, 5, 6}
    assert np.mean(chop_model.offsets(dithered, params)) == pytest.approx(0.5e-3 * np.mean(codes), abs=0.15e-3)


def test_dither_breaks_the_pattern(tmp_path):
    # tt parameters, 0.3 mV above mid-scale: one output spreads by about 300 uV
    figures = chop_model.chopped_figures(TT, tmp_path, 0.9003, 40)
    assert 25e-6 < figures["error"] < 80e-6
    assert abs(figures["mean"]) < 3 * figures["error"]
    assert figures["excursion"] < 0.45


# the bench's strobe checks, on a stand-in decimator that strobes every given number of clocks

STAND_IN = """
module sinc2_dec (input wire clk, input wire reset, input wire dout, input wire chop,
                  input wire [4:0] trim_code, output wire [4:0] trim, output reg swap,
                  output reg [16:0] word, output reg valid, output reg [17:0] chop_sum,
                  output reg signed [17:0] chop_difference, output reg chop_valid);
  integer count;
  assign trim = trim_code;
  always @(negedge clk) begin
    swap <= 1'b0;
    valid <= 1'b0;
    word <= 17'd0;
    chop_sum <= 18'd65536;
    chop_difference <= 18'sd0;
    count <= reset ? 0 : count + 1;
    chop_valid <= !reset && GAP > 0 && count % GAP == GAP - 1;
  end
endmodule
"""


def stand_in(tmp_path, monkeypatch, gap):
    path = tmp_path / "stand_in.sv"
    path.write_text(STAND_IN.replace("GAP", str(gap)))
    monkeypatch.setattr(run_model, "CHOP_SOURCES", [run_model.CHOP_SOURCES[0], path, run_model.CHOP_SOURCES[2]])


def test_stand_in_on_time(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, 1040)
    sums, differences, _, _ = run_model.run_chopped(IDEAL, tmp_path / "run", 3, 0.9, dither=False)
    assert np.array_equal(sums, [65536] * 3)


@pytest.mark.parametrize("gap, message", [(0, "no chopped output"), (1039, "came 1039 clocks"),
                                          (1041, "came 1041 clocks")])
def test_missing_or_early_strobe(tmp_path, monkeypatch, gap, message):
    stand_in(tmp_path, monkeypatch, gap)
    with pytest.raises(ModelError, match=message):
        run_model.run_chopped(IDEAL, tmp_path / "run", 3, 0.9, dither=False)


# records

GOOD = "98304 0 0\n98306 -2 1\nexcursion 3.0e-01\n"


def test_record_reads(tmp_path):
    path = tmp_path / "chop.txt"
    path.write_text(GOOD)
    sums, differences, codes, excursion = run_model.read_chopped(path, 2)
    assert np.array_equal(sums, [98304, 98306])
    assert np.array_equal(differences, [0, -2])
    assert np.array_equal(codes, [0, 1])
    assert excursion == pytest.approx(0.3)


@pytest.mark.parametrize("text", [
    "98304 0 0\nexcursion 0.3\n",                         # an output missing
    "98304 0 0\n98306 -2 1\n98306 -2 1\nexcursion 0.3\n",  # one too many
    "98304 0 0\n98306 -2 1\n",                            # no excursion
    "98304 0 0\n98306 -2 1\nexcursion nan\n",
    "98304 0 0\n98306 -2\nexcursion 0.3\n",
    "98304 0 0\n98306 -2 x\nexcursion 0.3\n",
    "98304 0 0\n98306 -2.5 1\nexcursion 0.3\n",
    "0 98304 0\n98306 -2 1\nexcursion 0.3\n",             # sum and difference in swapped order
    "98304 1 0\n98306 -2 1\nexcursion 0.3\n",             # words that are not whole
    "131074 0 0\n98306 -2 1\nexcursion 0.3\n",
    "98304 0 16\n98306 -2 1\nexcursion 0.3\n",
    "98304 0 0\nexcursion 0.3\n98306 -2 1\n",
    "",
])
def test_garbled_record(tmp_path, text):
    path = tmp_path / "chop.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        run_model.read_chopped(path, 2)


def test_absent_record(tmp_path):
    with pytest.raises(ModelError):
        run_model.read_chopped(tmp_path / "absent.txt", 2)


def test_bad_plusargs(tmp_path):
    with pytest.raises(ModelError):
        run_model.run_chopped(IDEAL, tmp_path, 2, 0.9, trim=16)
    with pytest.raises(ModelError):
        run_model.run_chopped(CASES / "model_params_garbled.txt", tmp_path, 2, 0.9)


# figures

def test_mean_and_standard_error():
    mean, error = chop_model.mean_error([1.0, 3.0, 5.0, 7.0])
    assert mean == pytest.approx(4.0)
    assert error == pytest.approx(np.std([1, 3, 5, 7], ddof=1) / 2)
    assert chop_model.ratio(-4.0, 2.0) == pytest.approx(2.0)
    assert chop_model.ratio(0.0, 0.0) == 0


@pytest.mark.parametrize("errors", [[1.0], [], [1.0, float("nan")]])
def test_too_few_outputs(errors):
    with pytest.raises(ChopError):
        chop_model.mean_error(errors)


def test_estimates_and_offsets():
    params = ideal()
    assert chop_model.estimates([0, 65536, 131072], params) == pytest.approx([0.5, 0.9, 1.3])
    assert chop_model.offsets([164, -164], params) == pytest.approx([164 * LSB, -164 * LSB])


def group(gain, offsets, errors, corner="tt", dither=True):
    return [{"corner": corner, "vos": 0.0, "own_vos": False, "dither": dither, "vin": 0.9 + x,
             "mean": offset + gain * x, "error": error}
            for x, offset, error in zip((-0.2, 3e-4, 0.2), offsets, errors)]


@pytest.mark.parametrize("order", [1, -1])
def test_gain_taken_out(order):
    points = group(-80e-6, (10e-6, 10e-6, 10e-6), (10e-6, 10e-6, 10e-6))
    judged = {round(point["vin"] - 0.9, 4): point for point in chop_model.judge(points[::order])}
    assert [judged[x]["gain"] for x in (-0.2, 0.2)] == pytest.approx([-80e-6] * 2)
    assert [judged[x]["corrected"] for x in (-0.2, 0.0003, 0.2)] == pytest.approx([10e-6] * 3)
    # the ends share the mean of both points, the middle nearly its own error
    assert judged[0.2]["corrected_error"] == pytest.approx(10e-6 / np.sqrt(2))
    assert judged[0.0003]["corrected_error"] == pytest.approx(10e-6, rel=1e-3)
    assert all(point["verdict"] == "pass" for point in judged.values())


@pytest.mark.parametrize("order", [1, -1])
def test_offset_beyond_three_errors_fails(order):
    points = group(0.0, (0.0, 50e-6, 0.0), (10e-6, 10e-6, 10e-6))
    judged = {round(point["vin"] - 0.9, 4): point for point in chop_model.judge(points[::order])}
    assert judged[0.0003]["ratio"] == pytest.approx(5.0, rel=1e-3)
    assert judged[0.0003]["verdict"] == "fail"
    assert judged[0.2]["verdict"] == judged[-0.2]["verdict"] == "pass"


def test_group_short_of_an_input():
    with pytest.raises(ChopError):
        chop_model.judge(group(0.0, (0, 0, 0), (1e-6, 1e-6, 1e-6))[:2])


def test_sweep_covers_every_case():
    params = {corner: TT for corner in chop_model.CORNERS}
    tasks = chop_model.sweep_tasks(params, 16)
    assert len(tasks) == 5 * 3 * 2 * 3
    assert {task["params"]["vos"] for task in tasks} == {0.0, 385e-6}
    assert sum(task["own_vos"] for task in tasks) == 30


# parameter folders

def corner_folder(root, corners, nested=True):
    for corner in corners:
        path = root / corner / "spec" / "model" / corner if nested else root
        path.mkdir(parents=True, exist_ok=True)
        (path / ("model_params.txt" if nested else f"model_params_{corner}.txt")).write_text(TT.read_text())


@pytest.mark.parametrize("nested", [True, False])
def test_params_found(tmp_path, nested):
    corner_folder(tmp_path, chop_model.CORNERS, nested)
    found = chop_model.find_params(tmp_path)
    assert list(found) == list(chop_model.CORNERS)
    assert all(corner in str(path) for corner, path in found.items())


def test_params_missing_or_twice(tmp_path):
    corner_folder(tmp_path / "short", chop_model.CORNERS[:-1])
    with pytest.raises(ChopError, match="ff_hot"):
        chop_model.find_params(tmp_path / "short")
    corner_folder(tmp_path / "twice", chop_model.CORNERS)
    corner_folder(tmp_path / "twice", ["tt"], nested=False)
    with pytest.raises(ChopError, match="2 parameter files for tt"):
        chop_model.find_params(tmp_path / "twice")
    with pytest.raises(ChopError):
        chop_model.find_params(tmp_path / "absent")


def test_short_sweep(tmp_path):
    corner_folder(tmp_path / "params", chop_model.CORNERS)
    judged = chop_model.sweep(tmp_path / "params", tmp_path / "work", 2, outputs=3)
    assert len(judged) == 90
    assert {point["verdict"] for point in judged} <= {"pass", "fail"}
    assert len(chop_model.table(judged).splitlines()) == 2 + 90 + 3 + 30


def test_cli_fails_on_missing_params(tmp_path):
    assert_fails(scripts.run("chop_model.py", "--params", tmp_path / "absent", "--work", tmp_path / "work"))
