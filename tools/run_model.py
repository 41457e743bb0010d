#!/usr/bin/env python3
"""Runs the real-number model of the modulator in Icarus and reads back its D and state records."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sndr import RecordError, sndr_db

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "leotrim_model.sv", ROOT / "model" / "leotrim_model_tb.sv"]
TOP = "leotrim_model_tb"
CHOP_SOURCES = [ROOT / "model" / "leotrim_model.sv", ROOT / "rtl" / "sinc2_dec.sv", ROOT / "model" / "leotrim_chop_tb.sv"]
CHOP_TOP = "leotrim_chop_tb"

RATE = 2.048e6
BAND = 4e3
TONE = (0.2, 1e3)
TONE_CYCLES = 2 ** 16
# a sinc2 word of all ones
FULL_WORD = 65536


class ModelError(Exception):
    pass


def compile_model(folder, sources=None, top=None, name="leotrim_model.vvp"):
    """Compiles the model's bench into folder unless an image newer than its sources is already there."""
    sources = SOURCES if sources is None else sources
    top = TOP if top is None else top
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / name
    if image.exists() and all(image.stat().st_mtime >= source.stat().st_mtime for source in sources):
        return image
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        image.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    return image


def read_params_file(path):
    """The names and values of a parameter file, for changing a few before a run (the model checks it)."""
    params = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            name, value = fields
            params[name] = int(value) if name == "seed" else float(value)
    return params


def write_params(params, path):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value if name == 'seed' else format(float(value), '.17g')}\n")


def read_record(path, count, parse):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if len(lines) != count:
        raise ModelError(f"{path}: {len(lines)} lines, {count} expected")
    try:
        return np.array([parse(line) for line in lines])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None


def bit(line):
    if line not in ("0", "1"):
        raise ValueError(f"{line!r} is not a bit")
    return int(line)


def level(line):
    value = float(line)
    if not np.isfinite(value):
        raise ValueError(f"{line!r} is not finite")
    return value


def run(params, folder, cycles, vin=None, tone=None, vcm=0.9, dseq=None, swap=False, trim=0):
    """dout and state of every cycle, for a constant vin (V) or a tone (amplitude V, frequency Hz) about vcm.

    params is a parameter file or a dict of its names and values, and dseq a file or a sequence of
    bits that takes the comparator's place; the run then ends with the sequence. swap holds one
    chop state for the whole run, and trim is the signed trim code.
    """
    if (vin is None) == (tone is None):
        raise ModelError("give either vin or tone")
    if cycles < 1:
        raise ModelError("cycles must be at least 1")
    folder = Path(folder)
    image = compile_model(folder)

    if isinstance(params, dict):
        path = folder / "params.txt"
        write_params(params, path)
        params = path
    arguments = [f"+params={params}", f"+cycles={int(cycles)}", f"+swap={int(bool(swap))}", f"+trim={int(trim)}",
                 f"+state_out={folder / 'state.txt'}", f"+dout_out={folder / 'dout.txt'}"]
    if tone is None:
        arguments.append(f"+vin={float(vin):.17g}")
    else:
        amplitude, frequency = tone
        arguments += [f"+tone_amplitude={float(amplitude):.17g}",
                      f"+tone_frequency={float(frequency):.17g}", f"+vcm={float(vcm):.17g}"]

    expected = int(cycles)
    if dseq is not None:
        if not isinstance(dseq, (str, Path)):
            path = folder / "dseq.txt"
            path.write_text("".join(f"{int(value)}\n" for value in dseq))
            dseq = path
        lines = Path(dseq).read_text().splitlines() if Path(dseq).exists() else []
        expected = min(expected, len(lines))
        arguments.append(f"+dseq={dseq}")

    for name in ("state.txt", "dout.txt"):
        (folder / name).unlink(missing_ok=True)
    run_vvp(image, arguments)
    if expected < 1:
        raise ModelError(f"{dseq}: no D values")

    dout = read_record(folder / "dout.txt", expected, bit)
    state = read_record(folder / "state.txt", expected, level)
    return dout, state


def compile_chopped(folder):
    """The chopped bench (model and RTL decimator), compiled into folder."""
    return compile_model(folder, CHOP_SOURCES, CHOP_TOP, "leotrim_chop.vvp")


def run_vvp(image, arguments):
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    output = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or "FATAL" in output or "ERROR" in output:
        message = [line for line in output.splitlines() if "FATAL" in line or "ERROR" in line]
        raise ModelError(f"vvp failed: {(message or [output or f'exit {done.returncode}'])[0]}")


def read_chopped(path, outputs):
    """(sums, differences, trim codes, excursion) of a chopped record of the given number of outputs."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if len(lines) != outputs + 1:
        raise ModelError(f"{path}: {len(lines)} lines, {outputs} outputs and the excursion expected")
    rows = []
    for number, line in enumerate(lines[:-1], 1):
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            total, difference, code = (int(field) for field in fields)
        except ValueError:
            raise ModelError(f"{path} line {number}: {line!r} is not a sum, a difference and a trim code") from None
        if not (0 <= total <= 2 * FULL_WORD and abs(difference) <= FULL_WORD and abs(code) <= 15
                and abs(difference) <= total and abs(difference) <= 2 * FULL_WORD - total
                and (total - difference) % 2 == 0):
            raise ModelError(f"{path} line {number}: {line!r} is out of range")
        rows.append((total, difference, code))
    fields = lines[-1].split()
    try:
        if len(fields) != 2 or fields[0] != "excursion":
            raise ValueError
        excursion = level(fields[1])
    except ValueError:
        raise ModelError(f"{path}: last line {lines[-1]!r} is not the excursion") from None
    sums, differences, codes = (np.array(column) for column in zip(*rows))
    return sums, differences, codes, excursion


def run_chopped(params, folder, outputs, vin, trim=0, dither=True, image=None):
    """Sums, differences and trim codes of the given number of chopped outputs at a constant vin (V),
    with the largest |state - 0.9 V| of the run.

    The decimator runs its chop sequence in every run. Without the dither the model's trim pins
    carry the code as given.
    """
    if outputs < 1:
        raise ModelError("outputs must be at least 1")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_chopped(folder) if image is None else image
    if isinstance(params, dict):
        path = folder / "params.txt"
        write_params(params, path)
        params = path
    record = folder / "chop.txt"
    record.unlink(missing_ok=True)
    run_vvp(image, [f"+params={params}", f"+outputs={int(outputs)}", f"+vin={float(vin):.17g}",
                    f"+trim={int(trim)}", f"+dither={int(bool(dither))}", f"+out={record}"])
    return read_chopped(record, int(outputs))


def sndr(params, folder):
    """SNDR in 4 kHz of the -6 dBFS 1 kHz tone over 2^16 cycles (32 whole periods)."""
    dout, _ = run(params, folder, TONE_CYCLES, tone=TONE, vcm=0.9)
    try:
        return sndr_db(dout.astype(float), RATE, BAND, TONE[1])
    except RecordError as error:
        raise ModelError(str(error)) from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--cycles", type=int, required=True)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--vin", type=float, help="constant input (V, not about vcm)")
    source.add_argument("--tone", type=float, nargs=2, metavar=("AMPLITUDE", "FREQUENCY"))
    parser.add_argument("--vcm", type=float, default=0.9)
    parser.add_argument("--dseq")
    args = parser.parse_args()

    try:
        dout, _ = run(args.params, args.out, args.cycles, vin=args.vin,
                      tone=None if args.tone is None else tuple(args.tone), vcm=args.vcm, dseq=args.dseq)
    except ModelError as error:
        print(f"{os.path.basename(sys.argv[0])}: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"density = {np.mean(dout):.6g}")


if __name__ == "__main__":
    main()
