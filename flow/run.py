#!/usr/bin/env python3
"""kt_controller through the stock OpenROAD flow on sky130hd, with its figures on stdout."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kuntap.spice import simulator_slot  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "sky130hd/kt_controller"
VARIANT = "base"
CORNERS = ("slow", "fast")
POWER_CORNER = "fast"

# instance classes of the flow's cell report that hold no logic
PHYSICAL = ("fill_cell", "tap_cell", "endcap_cell")


class FlowError(RuntimeError):
    pass


def number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{name} is not a number: {text!r}") from None
    # OpenSTA gives 1e30 where no path is timed
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise FlowError(f"{name} has no finite value: {text!r}")
    return value


def read_corners(text):
    """Figures by corner from the report that corners.tcl writes."""
    corners = {}
    figures = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) == 2 and words[0] == "corner":
            figures = corners.setdefault(words[1], {})
        elif len(words) == 2 and figures is not None:
            figures[words[0]] = number(words[1], words[0])
        else:
            raise FlowError(f"corner report has an unreadable line: {line.strip()!r}")
    return corners


def figure(corners, corner, name):
    if name not in corners.get(corner, {}):
        raise FlowError(f"corner report has no {name} at the {corner} corner")
    return corners[corner][name]


def worst(corners, name):
    return min(figure(corners, corner, name) for corner in CORNERS)


def metric(metrics, name):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"flow metric {name} is missing or not a number")
    return number(value, name)


def logic_cells(metrics):
    """Instance count and area of the cells that hold logic, from the final report's classes."""
    prefix = "finish__design__instance__count__class:"
    classes = [key[len(prefix):] for key in metrics if key.startswith(prefix)]
    logic = [name for name in classes if name not in PHYSICAL]
    if not logic:
        raise FlowError("final report lists no instance classes")
    count = sum(metric(metrics, prefix + name) for name in logic)
    area = sum(metric(metrics, f"finish__design__instance__area__class:{name}") for name in logic)
    return int(count), area


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def run_flow(work, target):
    """Run the stock flow up to target in work, holding one simulator slot."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow's folder")
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # A stale result would let make skip a step, so every run starts from an empty tree.
    work.mkdir(parents=True, exist_ok=True)
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage / DESIGN, ignore_errors=True)

    # Yosys's abc hangs under a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1")
    command = [
        "make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1", target,
    ]
    log = work / "flow.log"
    with simulator_slot(), open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = read_text(log).splitlines()
        errors = [line for line in lines if re.search(r"\[ERROR |^Error|ERROR:", line)]
        errors += [line for line in lines if "***" in line]
        reason = errors[0].strip() if errors else "no error line"
        raise FlowError(f"make {target} exited with {result.returncode}: {reason} (log {log})")


def stage_path(work, stage, name):
    return work / stage / DESIGN / VARIANT / name


def synthesise(work):
    run_flow(work, "synth")
    netlist = stage_path(work, "results", "1_2_yosys.v")
    if "module kt_controller" not in (read_text(netlist) if netlist.exists() else ""):
        raise FlowError(f"synthesis wrote no kt_controller netlist at {netlist}")
    return netlist


def full_flow(work):
    started = time.monotonic()
    before = os.times()
    run_flow(work, "finish")
    after = os.times()
    wall = time.monotonic() - started
    processor = (after.children_user + after.children_system
                 - before.children_user - before.children_system)

    corners = read_corners(read_text(stage_path(work, "reports", "6_corners.rpt")))
    route = read_json(stage_path(work, "logs", "5_2_route.json"))
    final = read_json(stage_path(work, "logs", "6_report.json"))
    setup = worst(corners, "setup_slack_ns")
    hold = worst(corners, "hold_slack_ns")
    violations = metric(route, "detailedroute__route__drc_errors")
    cells, area = logic_cells(final)
    core = metric(final, "finish__design__core__area")
    power = figure(corners, POWER_CORNER, "power_w")

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figure(corners, corner, 'setup_slack_ns'):.4f}")
        print(f"hold_slack_{corner}_ns = {figure(corners, corner, 'hold_slack_ns'):.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {int(violations)}")
    print(f"area_um2 = {area:.1f}")
    print(f"core_area_um2 = {core:.1f}")
    print(f"cells = {cells}")
    print(f"Total power at the {POWER_CORNER} corner, default switching activity:")
    print(f"power_uw = {power * 1e6:.1f}")
    print(f"The flow took {wall:.0f} s of wall time and {processor:.0f} s of processor time.")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--synth-only", metavar="DIR", type=Path,
                        help="run the flow's synthesis alone in DIR and print the netlist's path")
    arguments = parser.parse_args()
    try:
        if arguments.synth_only:
            print(synthesise(arguments.synth_only.resolve()))
        else:
            work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
            full_flow(work.resolve())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
