#!/usr/bin/env python3
"""Slack, router violations and size of the routed sequencer, from flow/run.sh's reports."""

import argparse
import math
import re
import sys

TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "cells", "die_width_um", "die_height_um")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None


def parse_timing(text, source="timing log"):
    """Figures of one corner's session of flow/timing.tcl."""
    figures = {}
    corner = None
    for line in text.splitlines():
        if line.startswith(("Warning:", "[WARNING", "[ERROR", "Error:")):
            raise FigureError(f"{source}: {line.strip()}")
        words = line.split()
        if not words:
            continue
        if words[0] == "corner":
            if corner is not None or len(words) != 2:
                raise FigureError(f"{source}: unexpected corner line '{line.strip()}'")
            corner = words[1]
        elif words[0] in TIMING_KEYS:
            if len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
                raise FigureError(f"{source}: can't read '{line.strip()}'")
            if words[0] in figures:
                raise FigureError(f"{source}: {words[0]} is given twice")
            value = float(words[1])
            # OpenSTA gives a huge slack where no path is timed
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FigureError(f"{source}: {words[0]} is {words[1]}, so no path was timed")
            figures[words[0]] = value
    if corner is None:
        raise FigureError(f"{source}: no corner line")
    missing = [key for key in TIMING_KEYS if key not in figures]
    if missing:
        raise FigureError(f"{source}: no {', '.join(missing)}")
    return corner, figures


def worst(corners):
    """Least setup and hold slack over the corners; the layout must be the same in each."""
    if not corners:
        raise FigureError("no corner was timed")
    names = [name for name, _ in corners]
    if len(set(names)) != len(names):
        raise FigureError(f"a corner is timed twice: {' '.join(names)}")
    first = corners[0][1]
    for name, figures in corners[1:]:
        for key in ("cells", "die_width_um", "die_height_um"):
            if figures[key] != first[key]:
                raise FigureError(f"{key} differs between corners {names[0]} and {name}")
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for _, figures in corners),
        "hold_slack_ns": min(figures["hold_slack_ns"] for _, figures in corners),
        "cells": int(first["cells"]),
        "die_width_um": first["die_width_um"],
        "die_height_um": first["die_height_um"],
    }


def parse_drc(text, source="router report"):
    """Number of violations in the detailed router's report; an empty report has none."""
    count = 0
    expected = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            if expected is not None:
                raise FigureError(f"{source}: violation {count} has no {expected} line")
            count += 1
            expected = "srcs"
        elif expected == "srcs" and stripped.startswith("srcs:"):
            expected = "bbox"
        elif expected == "bbox" and re.fullmatch(
            rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+", stripped
        ):
            expected = None
        else:
            raise FigureError(f"{source}: can't read '{stripped}'")
    if expected is not None:
        raise FigureError(f"{source}: violation {count} has no {expected} line")
    return count


def last_router_count(text, source="router log"):
    """The violation count of the detailed router's last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text, re.MULTILINE)
    if not counts:
        raise FigureError(f"{source}: the detailed router gave no violation count")
    return int(counts[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="the detailed router's report (5_route_drc.rpt)")
    parser.add_argument("--route-log", required=True, help="the detailed router's log (5_2_route.log)")
    parser.add_argument("timing", nargs="+", help="one log of flow/timing.tcl for each corner")
    options = parser.parse_args(argv)
    try:
        corners = [parse_timing(read(path), path) for path in options.timing]
        figures = worst(corners)
        violations = parse_drc(read(options.drc), options.drc)
        logged = last_router_count(read(options.route_log), options.route_log)
        if logged != violations:
            raise FigureError(f"the router's log counts {logged} violations and its report {violations}")
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {figures['cells']}")
    print(f"die_width_um = {figures['die_width_um']:.2f}")
    print(f"die_height_um = {figures['die_height_um']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
