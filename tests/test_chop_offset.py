import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "chop_offset.py"
sys.path.insert(0, str(ROOT / "tools"))
import chop_offset  # noqa: E402


def test_figures_from_both_states():
    # 50 Ohm: the states agree within 6 uV; 1 kOhm: the swapped state 50 uV lower
    figures = chop_offset.chop_figures({"50": (-300e-6, -306e-6), "1k": (-280e-6, -330e-6)})
    assert figures["offset_chop_50_uv"] == pytest.approx(3)
    assert figures["offset_chop_1k_uv"] == pytest.approx(25)
    assert figures["offset_chop_uv"] == pytest.approx(25)
    assert figures["offset_swapped_1k_uv"] == pytest.approx(-330)


def test_worst_source_in_both_orders():
    figures = chop_offset.chop_figures({"1k": (-300e-6, -306e-6), "50": (-280e-6, -230e-6)})
    assert figures["offset_chop_50_uv"] == pytest.approx(-25)
    assert figures["offset_chop_uv"] == pytest.approx(25)
    figures = chop_offset.chop_figures({"50": (-280e-6, -230e-6), "1k": (-300e-6, -306e-6)})
    assert figures["offset_chop_uv"] == pytest.approx(25)


def fake_project(tmp_path, ngspice):
    network = "xcs1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nxci1 c d sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "network.spice").write_text(network)
    (tmp_path / "work").mkdir()
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\n" + ngspice)
    (tmp_path / "bin" / "ngspice").chmod(0o755)
    return dict(os.environ, PATH=f"{tmp_path / 'bin'}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "work"),
                SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="c.spice", SIGNOFF_VDD="1.98", SIGNOFF_TEMP="125")


@pytest.mark.parametrize("ngspice", [
    "echo 'Error: unknown subckt: xint'\nexit 1\n",
    "echo 'Doing analysis at TEMP = 27.000000 and TNOM = 27.000000'\nexit 0\n",
    "echo 'Doing analysis at TEMP = 125.000000 and TNOM = 27.000000'\nexit 0\n",
])
def test_failed_simulation_fails(tmp_path, ngspice):
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=fake_project(tmp_path, ngspice),
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_missing_environment_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_list_cases_in_seed_order(tmp_path):
    for seed, value in ((10, "-3.5"), (2, "12.25")):
        folder = tmp_path / "spec" / "chop_sweep" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = -{seed}\noffset_chop_1v62_kept_1k_p125_uv = {value}\n"
                                            "offset_chop_uv = 12.25\n")
    lines = chop_offset.list_cases(tmp_path)
    assert lines == ["2 code -2", "2 offset_chop_1v62_kept_1k_p125_uv 12.25", "2 offset_chop_uv 12.25",
                     "10 code -10", "10 offset_chop_1v62_kept_1k_p125_uv -3.5", "10 offset_chop_uv 12.25"]


def test_list_without_figures_fails(tmp_path):
    with pytest.raises(ValueError):
        chop_offset.list_cases(tmp_path)
    folder = tmp_path / "spec" / "chop_sweep" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("chop_offset.py: error: ngspice failed\n")
    with pytest.raises(ValueError):
        chop_offset.list_cases(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT), "--list", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""


def test_sweep_names():
    assert chop_offset.sweep_name(1.98, True, "1k", -40) == "offset_chop_1v98_kept_1k_m40_uv"
    assert chop_offset.sweep_name(1.8, False, "50", 125) == "offset_chop_1v80_zero_50_p125_uv"
