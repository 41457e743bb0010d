#!/usr/bin/env python3
"""The model in chop mode through the RTL decimator: mean error of the chopped outputs at each corner's parameters."""

import argparse
import csv
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from run_model import FULL_WORD, ModelError, compile_chopped, read_params_file, run_chopped

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
VCM = 0.9

# A trimmed part sits a fraction of a mV from a simple density, where the undithered pattern
# freezes, so every input is that far from 0.9 V and +-0.2 V.
FRACTION = 0.3e-3
INPUTS = (-0.2 + FRACTION, FRACTION, 0.2 + FRACTION)
# 385 uV drifts the pattern by 1040 x g x vos = 0.2 V a period, a whole turn at density 1/2
VOS_CASES = (None, 0.0, 385e-6)
OUTPUTS = 1024
LIMIT = 3.0
JOBS = 4
PARAMS_NAME = "model_params.txt"


class ChopError(Exception):
    pass


# Figures

def estimates(sums, params):
    """Input in volts from each chopped sum: the mean DAC level over both states."""
    span = params["vdac_high"] - params["vdac_low"]
    return params["vdac_low"] + span * np.asarray(sums, float) / (2 * FULL_WORD)


def offsets(differences, params):
    """The modulator's offset in volts from each difference, half the gap between the states."""
    span = params["vdac_high"] - params["vdac_low"]
    return span * np.asarray(differences, float) / (2 * FULL_WORD)


def mean_error(errors):
    """(mean, standard error) of the outputs' errors, the spread over the square root of their number."""
    errors = np.asarray(errors, float)
    if len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise ChopError(f"{len(errors)} chopped outputs: at least two finite ones are needed")
    return float(np.mean(errors)), float(np.std(errors, ddof=1) / np.sqrt(len(errors)))


def ratio(mean, error):
    """|mean| in standard errors; a frozen output with an error reads infinite."""
    if error > 0:
        return abs(mean) / error
    return 0.0 if mean == 0 else float("inf")


def chopped_figures(params, folder, vin, outputs, dither=True, trim=0, image=None):
    """Mean error, its standard error, the mean offset, each in volts, and the largest |state - 0.9 V|."""
    sums, differences, _, excursion = run_chopped(params, folder, outputs, vin, trim=trim, dither=dither, image=image)
    values = params if isinstance(params, dict) else read_params_file(params)
    mean, error = mean_error(estimates(sums, values) - vin)
    return {"mean": mean, "error": error, "offset": float(np.mean(offsets(differences, values))),
            "excursion": excursion}


# The sweep

def find_params(folder):
    """{corner: parameter file} from a folder of model bench runs, one file for each corner.

    A corner's file is model_params_CORNER.txt, or model_params.txt in a folder named after the
    corner, anywhere below (signoff sim leaves it in spec/model/CORNER).
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise ChopError(f"{folder}: no such folder")
    found = {}
    for corner in CORNERS:
        paths = [*folder.glob(f"model_params_{corner}.txt"),
                 *(path for path in folder.rglob(PARAMS_NAME) if path.parent.name == corner)]
        if len(paths) != 1:
            raise ChopError(f"{folder}: {len(paths)} parameter files for {corner}, one expected")
        found[corner] = paths[0]
    return found


def sweep_tasks(params_files, outputs):
    tasks = []
    for corner, path in params_files.items():
        params = read_params_file(path)
        for vos in VOS_CASES:
            for dither in (False, True):
                for offset in INPUTS:
                    tasks.append({"corner": corner, "params": dict(params, vos=params["vos"] if vos is None else vos),
                                  "own_vos": vos is None, "vin": VCM + offset, "dither": dither, "outputs": outputs})
    return tasks


def sweep_point(task, work, image):
    name = (f"{task['corner']}_{'own' if task['own_vos'] else round(task['params']['vos'] * 1e6)}_"
            f"{task['vin'] - VCM:+.4f}_{'dither' if task['dither'] else 'plain'}")
    figures = chopped_figures(task["params"], Path(work) / name, task["vin"], task["outputs"], task["dither"],
                              image=image)
    return {"corner": task["corner"], "vos": task["params"]["vos"], "own_vos": task["own_vos"], "vin": task["vin"],
            "dither": task["dither"], "expected_gain": expected_gain(task["params"]), **figures}


def expected_gain(params):
    """Gain error of a finite OTA gain, -(g/A), which chop leaves."""
    return -params["g"] / 10 ** (params["gain_db"] / 20)


def judge(points):
    """Each point with its group's gain error taken out, in standard errors, and its verdict.

    The gain error of a group (corner, vos, dither) is the slope between its lowest and highest
    input, and each point's error less that slope times (vin - 0.9 V) carries the standard errors
    of the points that made it.
    """
    groups = {}
    for point in points:
        groups.setdefault((point["corner"], point["own_vos"], point["vos"], point["dither"]), []).append(point)
    judged = []
    for key, members in groups.items():
        members = sorted(members, key=lambda point: point["vin"])
        if len(members) < 3:
            raise ChopError(f"{key}: {len(members)} inputs, three needed")
        low, high = members[0], members[-1]
        span = high["vin"] - low["vin"]
        slope = (high["mean"] - low["mean"]) / span
        slope_variance = (high["error"] ** 2 + low["error"] ** 2) / span ** 2
        for index, point in enumerate(members):
            weight = (point["vin"] - VCM) / span
            coefficients = np.zeros(len(members))
            coefficients[index] += 1
            coefficients[-1] -= weight
            coefficients[0] += weight
            error = float(np.sqrt(np.sum((coefficients * [member["error"] for member in members]) ** 2)))
            corrected = point["mean"] - slope * (point["vin"] - VCM)
            within = ratio(corrected, error)
            judged.append(dict(point, gain=slope, gain_error=float(np.sqrt(slope_variance)), corrected=corrected,
                               corrected_error=error, ratio=within, verdict="pass" if within <= LIMIT else "fail"))
    return judged


def shown(value):
    return f"{value:5.2f}" if value < 1000 else " >999"


def table(judged):
    lines = ["corner   vos uV      input mV  dither  mean error uV  std error uV  less gain uV  ratio  verdict",
             "(ratio: the error less the gain error, in standard errors)"]
    for point in judged:
        vos = f"{point['vos'] * 1e6:7.1f}" + (" own" if point["own_vos"] else "    ")
        lines.append(f"{point['corner']:8} {vos}  {(point['vin'] - VCM) * 1e3:+8.1f}  {'on' if point['dither'] else 'off':6}"
                     f"  {point['mean'] * 1e6:13.1f}  {point['error'] * 1e6:12.1f}  {point['corrected'] * 1e6:12.1f}"
                     f"  {shown(point['ratio'])}  {point['verdict']}")
    lines += ["", "gain error at +0.2 V (uV)", "corner   vos uV      dither  measured       from -(g/A)"]
    seen = set()
    for point in judged:
        key = (point["corner"], point["own_vos"], point["vos"], point["dither"])
        if key in seen:
            continue
        seen.add(key)
        vos = f"{point['vos'] * 1e6:7.1f}" + (" own" if point["own_vos"] else "    ")
        lines.append(f"{point['corner']:8} {vos}  {'on' if point['dither'] else 'off':6}  "
                     f"{point['gain'] * 0.2e6:6.1f} +- {point['gain_error'] * 0.2e6:4.1f}  {point['expected_gain'] * 0.2e6:8.1f}")
    return "\n".join(lines)


def write_points(judged, path):
    names = ["corner", "vos", "own_vos", "vin", "dither", "mean", "error", "offset", "excursion", "gain",
             "gain_error", "expected_gain", "corrected", "corrected_error", "ratio", "verdict"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for point in judged:
            writer.writerow({name: point[name] for name in names})


def plot(judged, path, outputs):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(8, 4), dpi=100, sharex=True)
    colours = dict(zip(CORNERS, ("k", "tab:blue", "tab:red", "tab:green", "tab:orange")))
    cases = (("vos of the corner", "o"), ("vos 0", "s"), ("vos 385 uV", "^"))
    for panel, dither in zip(panels, (False, True)):
        for point in judged:
            if point["dither"] != dither:
                continue
            case = 0 if point["own_vos"] else (1 if point["vos"] == 0 else 2)
            shift = (CORNERS.index(point["corner"]) * 3 + case - 7) * 2.5
            panel.errorbar((point["vin"] - VCM) * 1e3 + shift, point["mean"] * 1e6,
                           yerr=LIMIT * point["error"] * 1e6, fmt=cases[case][1], ms=3, lw=0.8,
                           color=colours[point["corner"]])
        panel.axhline(0, color="0.6", lw=0.6)
        panel.set_title(f"{'with' if dither else 'without'} the dither", fontsize=9)
        panel.set_xlabel("input less 0.9 V, mV")
        panel.grid(alpha=0.3)
    panels[0].set_ylabel(f"mean error of {outputs} outputs, uV")
    handles = [plt.Line2D([], [], color=colours[corner], marker="o", ls="", ms=4, label=corner) for corner in CORNERS]
    handles += [plt.Line2D([], [], color="0.3", marker=marker, ls="", ms=4, label=label) for label, marker in cases]
    figure.legend(handles=handles, fontsize=7, ncol=8, loc="lower center")
    figure.suptitle("Chopped model through the RTL decimator at each corner's parameters (bars: 3 standard errors)",
                    fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, metadata={"Description": "Generated by tools/chop_model.py (make chop-model)"})
    plt.close(figure)


def sweep(params_folder, work, jobs, outputs=OUTPUTS):
    work = Path(work)
    image = compile_chopped(work)
    tasks = sweep_tasks(find_params(params_folder), outputs)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(sweep_point, tasks, [work] * len(tasks), [image] * len(tasks)))
    return judge(points)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="folder of model bench runs at the five corners")
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--outputs", type=int, default=OUTPUTS)
    parser.add_argument("--plot", help="PNG of the mean errors")
    args = parser.parse_args()
    script = os.path.basename(sys.argv[0])

    start = time.monotonic()
    try:
        if args.jobs < 1:
            raise ChopError("--jobs must be at least 1")
        judged = sweep(args.params, args.work, args.jobs, args.outputs)
        write_points(judged, Path(args.work) / "points.csv")
        print(table(judged))
        if args.plot:
            plot(judged, args.plot, args.outputs)
    except (OSError, ValueError, ChopError, ModelError) as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        sys.exit(1)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    dithered = [point for point in judged if point["dither"]]
    failed = [point for point in dithered if point["verdict"] != "pass"]
    print(f"\n{len(dithered) - len(failed)} of {len(dithered)} dithered points within {LIMIT:g} standard errors; "
          f"the undithered points are for comparison and do not set the exit status")
    print(f"largest |state - 0.9 V| of any run: {max(point['excursion'] for point in judged):.3f} V")
    print(f"{len(judged)} runs of {args.outputs} outputs: {time.monotonic() - start:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU on {args.jobs} jobs")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
