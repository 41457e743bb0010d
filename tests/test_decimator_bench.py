import os
import stat
import subprocess
import sys
from pathlib import Path

from scripts import assert_fails, figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "decimator_bench.py"

# Stand-ins for Icarus: the compiler writes the name of the bench it was given, and the
# simulator prints what the test put in BENCH_OUTPUT or RESET_OUTPUT for that bench.
IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
    case $1 in -o) out=$2; shift ;; *reset_tb.sv) bench=reset ;; *_tb.sv) bench=${bench:-main} ;; esac
    shift
done
echo "$bench" > "$out"
"""
VVP = """#!/bin/sh
case $(cat "$2") in
    reset) printf "$RESET_OUTPUT" ;;
    *) printf "$BENCH_OUTPUT" ;;
esac
exit ${VVP_STATUS:-0}
"""


def tools(folder, vvp=VVP):
    for name, text in (("iverilog", IVERILOG), ("vvp", vvp)):
        path = folder / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def run(tmp_path, path, **environment):
    env = dict(os.environ, PATH=f"{path}:{os.environ['PATH']}")
    env.update(environment)
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "out")],
                          capture_output=True, text=True, env=env)


def bench_output(words, failures, chopped=5):
    return (f"sinc2_dec_tb: word 1 at falling edge 511, reference 2\\nwords = {words}\\n"
            f"chopped = {chopped}\\nmean_sum = 65536.0\\nfailures = {failures}\\n")


def test_counts_add_over_the_runs(tmp_path):
    # seventeen bench runs of 3 failures each and 1 from the reset test
    done = run(tmp_path, tools(tmp_path), BENCH_OUTPUT=bench_output(24, 3, 5),
               RESET_OUTPUT="unknowns = 2\\nfailures = 1\\n")
    result = figures(done)
    assert result["failures"] == 52
    assert result["unknowns"] == 2
    assert result["words"] == 408
    assert result["chopped"] == 85


def test_missing_chopped_count_fails(tmp_path):
    assert_fails(run(tmp_path, tools(tmp_path), BENCH_OUTPUT="words = 24\\nfailures = 0\\n",
                     RESET_OUTPUT="unknowns = 0\\nfailures = 0\\n"))


def test_negative_chopped_count_fails(tmp_path):
    assert_fails(run(tmp_path, tools(tmp_path), BENCH_OUTPUT=bench_output(24, 0, -1),
                     RESET_OUTPUT="unknowns = 0\\nfailures = 0\\n"))


def test_missing_unknowns_fail(tmp_path):
    assert_fails(run(tmp_path, tools(tmp_path), BENCH_OUTPUT=bench_output(24, 0),
                     RESET_OUTPUT="failures = 0\\n"))


def test_garbled_count_fails(tmp_path):
    assert_fails(run(tmp_path, tools(tmp_path), BENCH_OUTPUT="words = 24\\nchopped = 0\\nfailures = x\\n",
                     RESET_OUTPUT="unknowns = 0\\nfailures = 0\\n"))


def test_truncated_output_fails(tmp_path):
    assert_fails(run(tmp_path, tools(tmp_path), BENCH_OUTPUT="words = 24\\nchopped = 0\\n",
                     RESET_OUTPUT="unknowns = 0\\nfailures = 0\\n"))


def test_failed_simulation_fails(tmp_path):
    assert_fails(run(tmp_path, tools(tmp_path), BENCH_OUTPUT=bench_output(24, 0),
                     RESET_OUTPUT="unknowns = 0\\nfailures = 0\\n", VVP_STATUS="1"))


def test_missing_simulator_fails(tmp_path):
    folder = tools(tmp_path)
    (folder / "vvp").unlink()
    done = run(tmp_path, folder, PATH=str(folder))
    assert_fails(done)


def test_decimator_passes_its_bench(tmp_path):
    result = figures(run(tmp_path, tmp_path))
    assert result == {"failures": 0, "unknowns": 0, "words": 184, "chopped": 104}
