"""Sequencer flow bench"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "seq" / "synth" / "seq.v"
RUN_SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
STAGE = Path("orfs")
LOGS = STAGE / "logs" / "sky130hd" / "seq" / "base"
RESULTS = STAGE / "results" / "sky130hd" / "seq" / "base"
ROUTE_KEY = "detailedroute__route__drc_errors"
COUNT_KEY = "finish__design__instance__count__stdcell"
AREA_KEY = "finish__design__instance__area__stdcell"


class BenchError(Exception):
    """A report or a figure that is missing or cannot be read."""


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: '{text}' is not a finite number")
    return value


def read_timing(text, name="timing report"):
    """Return the worst setup and hold slack in ns of one corner's report."""

    # Check that every path is constrained
    section = re.search(r"^== check_setup\n(.*?)^== setup paths$", text, re.M | re.S)
    if not section:
        raise BenchError(f"{name}: no check_setup section")
    complaints = [line for line in section.group(1).splitlines() if line.strip()]
    if complaints:
        raise BenchError(f"{name}: check_setup reports {'; '.join(complaints)}")

    # Read the worst slacks
    if not re.search(r"^== worst slack$", text, re.M):
        raise BenchError(f"{name}: no worst slack section")
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{name}: expected one 'worst slack {side}' line, found {len(found)}")
        slacks[side] = parse_number(found[0], f"{name}, worst slack {side}")
    return slacks["max"], slacks["min"]


def read_metric(path, key, kind):
    """Return one figure from a metrics file of the flow."""
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise BenchError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{path}: {key} is {value!r}, not a number")
    if kind is int:
        if value != int(value) or value < 0:
            raise BenchError(f"{path}: {key} is {value!r}, not a count")
        return int(value)
    if not math.isfinite(value):
        raise BenchError(f"{path}: {key} is {value!r}")
    return float(value)


def worst(corners):
    """Return the least setup and hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise BenchError("no corner was timed")
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return setup, hold


def read_run(folder):
    """Read the slacks of each corner, the route violations and the cell count."""
    corners = {}
    for corner in CORNERS:
        path = folder / f"timing_{corner}.rpt"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        corners[corner] = read_timing(path.read_text(), path.name)
    violations = read_metric(folder / LOGS / "5_2_route.json", ROUTE_KEY, int)
    cells = read_metric(folder / LOGS / "6_report.json", COUNT_KEY, int)
    area = read_metric(folder / LOGS / "6_report.json", AREA_KEY, float)
    return corners, violations, cells, area


def check_netlist(folder):
    """Check that the flow placed the very netlist that cells/seq.spice comes from."""
    taken = folder / RESULTS / "1_2_yosys.v"
    if not taken.is_file():
        raise BenchError(f"{taken} is missing")
    if taken.read_bytes() != NETLIST.read_bytes():
        raise BenchError(f"{taken} differs from {NETLIST}")


def main():
    parser = argparse.ArgumentParser(description="Run the stock flow on the sequencer and time the routed layout")
    parser.add_argument("folder", nargs="?", default="build/flow", help="run folder when SIGNOFF_DIR is unset")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder).resolve()

    # Check the synthesised netlist
    if not NETLIST.is_file():
        print(f"flow: {NETLIST.relative_to(ROOT)} is missing, run make seq first", file=sys.stderr)
        return 1

    # Run the flow and the timing
    print(f"flow: running the stock flow into {folder}", flush=True)
    start = time.monotonic()
    status = subprocess.run(["bash", str(RUN_SCRIPT), str(folder)], cwd=ROOT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: wall {wall:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)
    if status != 0:
        print(f"flow: the flow script failed with status {status}", file=sys.stderr)
        return 1

    # Read the reports
    try:
        check_netlist(folder)
        corners, violations, cells, area = read_run(folder)
        setup, hold = worst(corners)
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"flow: {corner} corner setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns")
    print(f"flow: {cells} cells with taps, {area:.1f} um2")
    print(f"setup_slack_ns = {setup:.3f} ns")
    print(f"hold_slack_ns = {hold:.3f} ns")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
