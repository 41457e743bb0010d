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
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"

# DC levels about 0.9 V, then a -6 dBFS tone at 1 kHz over five of its periods. The bench
# counts a missing or extra word as a failure.
RUNS = [
    ("dc_m03", ["+level=-0.3", "+words=24"]),
    ("dc_m01", ["+level=-0.1", "+words=24"]),
    ("dc_0", ["+level=0", "+words=24"]),
    ("dc_p02", ["+level=0.2", "+words=24"]),
    ("dc_p03", ["+level=0.3", "+words=24"]),
    ("tone", ["+amplitude=0.2", "+frequency=1000", "+words=40"]),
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
    binary = compile_bench(out, "sinc2_dec_tb", [BENCH, RTL, MODEL])
    failures = 0
    words = 0
    for name, plusargs in RUNS:
        text = run(["vvp", "-n", str(binary), f"+params={params}", *plusargs], out / f"{name}.log")
        found = counts(text, ["failures", "words"])
        failures += found["failures"]
        words += found["words"]
    return failures, words


def reset_test(out):
    binary = compile_bench(out, "sinc2_dec_reset_tb", [RESET_BENCH, RTL])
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
        failures, words = decimator_bench(out, params)
        reset = reset_test(out)
    except BenchError as error:
        print(f"decimator_bench: error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"failures = {failures + reset['failures']}")
    print(f"unknowns = {reset['unknowns']}")
    print(f"words = {words}")


if __name__ == "__main__":
    main()
