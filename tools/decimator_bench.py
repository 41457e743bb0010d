#!/usr/bin/env python3
"""Self-checking bench and reset test of the sinc2 decimator, in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sinc2_dec.sv"
MODEL = ROOT / "model" / "leotrim_model.sv"
BENCH = ROOT / "benches" / "decimator" / "sinc2_dec_tb.sv"
RESET_BENCH = ROOT / "benches" / "decimator" / "sinc2_dec_reset_tb.sv"
CHECKER = ROOT / "benches" / "decimator" / "sinc2_dec_checker.sv"
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"

# Normal mode: DC levels about 0.9 V, then a -6 dBFS tone at 1 kHz over five of its periods.
# Chop mode: DC levels with trim codes that include both ends, where the dither saturates, the
# tone, and chop changed in mid-run both ways and for a pulse that spans no boundary. A change
# comes half a clock after the given number of falls. The bench counts a missing or extra word
# as a failure.
RUNS = [
    ("dc_m03", ["+level=-0.3", "+words=24"]),
    ("dc_m01", ["+level=-0.1", "+words=24"]),
    ("dc_0", ["+level=0", "+words=24"]),
    ("dc_p02", ["+level=0.2", "+words=24"]),
    ("dc_p03", ["+level=0.3", "+words=24"]),
    ("tone", ["+amplitude=0.2", "+frequency=1000", "+words=40"]),
    ("chop_dc_0", ["+chop=1", "+level=0", "+periods=12"]),
    ("chop_dc_m02", ["+chop=1", "+level=-0.2", "+trim_code=5", "+periods=12"]),
    ("chop_dc_p02", ["+chop=1", "+level=0.2", "+trim_code=-6", "+periods=12"]),
    ("chop_code_p15", ["+chop=1", "+level=0.1", "+trim_code=15", "+periods=12"]),
    ("chop_code_p14", ["+chop=1", "+level=0.1", "+trim_code=14", "+periods=12"]),
    ("chop_code_m15", ["+chop=1", "+level=-0.1", "+trim_code=-15", "+periods=12"]),
    ("chop_code_m14", ["+chop=1", "+level=-0.1", "+trim_code=-14", "+periods=12"]),
    ("chop_tone", ["+chop=1", "+amplitude=0.2", "+frequency=1000", "+periods=8"]),
    # on at the word boundary after 1,792 falls, then eight periods
    ("chop_on", ["+trim_code=-3", "+change=1700", "+words=6", "+periods=8", "+falls=10120"]),
    # off at the end of the fourth period, after 4,160 falls, then eight words
    ("chop_off", ["+chop=1", "+trim_code=2", "+change=3420", "+periods=4", "+words=8", "+falls=6471"]),
    ("chop_pulse", ["+change=1030", "+change_back=1200", "+words=10"]),
]


class BenchError(Exception):
    pass


def counts(text, names):
    """The last 'name = integer' line of each name in a simulation's output."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            if not re.fullmatch(r"\d+", match.group(2)):
                raise BenchError(f"unreadable count: {line.strip()}")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return found


def run(command, log):
    done = subprocess.run(command, capture_output=True, text=True, cwd=log.parent)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    return done.stdout


def compile_bench(out, name, sources):
    for path in sources:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    binary = out / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *map(str, sources)], out / f"{name}_compile.log")
    return binary


def decimator_bench(out, params):
    binary = compile_bench(out, "sinc2_dec_tb", [BENCH, CHECKER, RTL, MODEL])
    total = {"failures": 0, "words": 0, "chopped": 0}
    for name, plusargs in RUNS:
        text = run(["vvp", "-n", str(binary), f"+params={params}", *plusargs], out / f"{name}.log")
        for key, value in counts(text, list(total)).items():
            total[key] += value
    return total


def reset_test(out):
    binary = compile_bench(out, "sinc2_dec_reset_tb", [RESET_BENCH, CHECKER, RTL])
    text = run(["vvp", "-n", str(binary)], out / "reset.log")
    return counts(text, ["unknowns", "failures"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/decimator"))
    parser.add_argument("--params", default=str(PARAMS))
    args = parser.parse_args()

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        params = Path(args.params).resolve()
        if not params.is_file():
            raise BenchError(f"{params} is missing")
        bench = decimator_bench(out, params)
        reset = reset_test(out)
    except BenchError as error:
        print(f"decimator_bench: error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"failures = {bench['failures'] + reset['failures']}")
    print(f"unknowns = {reset['unknowns']}")
    print(f"words = {bench['words']}")
    print(f"chopped = {bench['chopped']}")


if __name__ == "__main__":
    main()
