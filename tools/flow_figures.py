#!/usr/bin/env python3
"""Violations, worst slack at each Liberty corner and area of the routed decimator."""

import argparse
import json
import math
import re
import sys

NAMES = ["setup_ns", "hold_ns", "antenna_nets", "signal_nets", "unrouted_nets", "die_area_um2", "cell_area_um2"]
COUNTS = ["antenna_nets", "signal_nets", "unrouted_nets"]
DRC_KEY = "detailedroute__route__drc_errors"


class FiguresError(Exception):
    pass


def read_corner(path):
    """The figures that figures.tcl printed in one corner's OpenROAD log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FiguresError(f"{path}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match.group(1) not in NAMES:
            continue
        name, value = match.groups()
        if name in found:
            raise FiguresError(f"{path}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FiguresError(f"{path}: unreadable {name}: {value}")
        if not math.isfinite(number):
            raise FiguresError(f"{path}: {name} is {value}")
        # OpenSTA gives 1e30 where no path is constrained
        if name in ("setup_ns", "hold_ns") and abs(number) > 1e6:
            raise FiguresError(f"{path}: {name} is {value}, so no path was timed")
        if name in COUNTS and (number < 0 or number != int(number)):
            raise FiguresError(f"{path}: {name} is not a count: {value}")
        found[name] = number
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise FiguresError(f"{path}: no {', '.join(missing)}")
    if found["signal_nets"] == 0:
        raise FiguresError(f"{path}: no signal nets in the routed design")
    return found


def read_drc(path):
    """The detailed router's final violation count from the flow's metrics of the route step."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FiguresError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise FiguresError(f"{path}: not JSON ({error.msg})")
    value = metrics.get(DRC_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FiguresError(f"{path}: no count under {DRC_KEY}")
    return value


def figures(slow, fast, drc):
    for name in ("antenna_nets", "unrouted_nets", "die_area_um2", "cell_area_um2"):
        if slow[name] != fast[name]:
            raise FiguresError(f"{name} differs between the corners' sessions")
    antenna = int(slow["antenna_nets"])
    unrouted = int(slow["unrouted_nets"])
    return {
        "drc_violations": drc,
        "antenna_violations": antenna,
        "unrouted_nets": unrouted,
        "violations": drc + antenna + unrouted,
        "setup_slow_ns": slow["setup_ns"],
        "hold_slow_ns": slow["hold_ns"],
        "setup_fast_ns": fast["setup_ns"],
        "hold_fast_ns": fast["hold_ns"],
        "slack_slow_ns": min(slow["setup_ns"], slow["hold_ns"]),
        "slack_fast_ns": min(fast["setup_ns"], fast["hold_ns"]),
        "area_um2": slow["die_area_um2"],
        "cell_area_um2": slow["cell_area_um2"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--route", required=True, help="the flow's metrics JSON of the route step")
    args = parser.parse_args()
    try:
        result = figures(read_corner(args.slow), read_corner(args.fast), read_drc(args.route))
    except FiguresError as error:
        print(f"flow_figures.py: error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
