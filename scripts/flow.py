#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from scripts import decks

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
DESIGN = "yermod_digital"
PLATFORM = "sky130hd"
VARIANT = "base"
THREADS = 2
LIBERTY_DIR = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_TIMEOUT = 3600  # s
TIMING_TIMEOUT = 600  # s
STAGE_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(RuntimeError):
    pass


# REPORT PARSERS

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(log_text, tag, pattern, what):
    """The count on the last line with the message tag, which must read exactly as expected."""
    lines = [line for line in log_text.splitlines() if tag in line]
    if not lines:
        raise FlowError(f"the route log has no {what} ({tag})")
    match = re.fullmatch(pattern, lines[-1].strip())
    if not match:
        raise FlowError(f"unreadable {what} line: {lines[-1].strip()!r}")
    return int(match.group(1))


def route_drc_count(log_text, report_text):
    """Violations left by the last detailed-route pass, as logged and as listed in its report."""
    logged = last_count(log_text, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        "DRC count")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if listed != logged:
        raise FlowError(f"the route log counts {logged} DRC violations, its report lists {listed}")
    return logged


def antenna_counts(log_text):
    """Nets and pins over the antenna ratio at the last check_antennas of the route step."""
    nets = last_count(log_text, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net count")
    pins = last_count(log_text, "ANT-0001", r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin count")
    return nets, pins


def worst_slacks(log_text):
    """Worst setup and hold slack in ns from one corner's report_worst_slack lines."""
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", log_text, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst slack {side} is not a number: {found[0]!r}") from None
        # an unconstrained design reports INF or 1e30
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"worst slack {side} is {found[0]}, so no path was timed")
        slacks[side] = value
    return slacks["max"], slacks["min"]


def die_size(log_text):
    match = re.search(r"Die BBox:\s*\(\s*(\S+)\s+(\S+)\s*\)\s*\(\s*(\S+)\s+(\S+)\s*\)\s*um", log_text)
    if not match:
        raise FlowError("the floorplan log has no die box")
    x0, y0, x1, y1 = (float(value) for value in match.groups())
    return x1 - x0, y1 - y0


def cell_count(log_text):
    """Standard cells of the final design, without fill and tap cells."""
    table = re.search(r"^Cell type report:.*?\n((?:  .*\n)+)", log_text, re.M)
    if not table:
        raise FlowError("the final report has no cell type table")
    rows = {}
    for line in table.group(1).splitlines():
        match = re.match(r"^\s+(.+?)\s+(\d+)\s+[\d.]+\s*$", line)
        if not match:
            raise FlowError(f"unreadable cell type row: {line.strip()!r}")
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise FlowError("the cell type table has no total")
    return rows["Total"] - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)


# TOOLS

def need_environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    path = Path(value)
    if not path.is_dir():
        raise FlowError(f"{name} = {value} is not a folder")
    return path


def need_tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on the PATH")
    return path


def run_logged(command, log_path, timeout, cwd, environment=None):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=cwd, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log_path}") from None
    if result.returncode != 0:
        tail = "".join(read_text(log_path).splitlines(keepends=True)[-20:])
        raise FlowError(f"{' '.join(command[:2])} ... exited with {result.returncode}, see {log_path}\n{tail}")


# FLOW

def stage_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / VARIANT


def run_flow(work, flow_home):
    make = need_tool("make")
    for kind in STAGE_FOLDERS:
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)
    command = [make, "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]
    start = time.monotonic()
    run_logged(command, work / "flow.log", FLOW_TIMEOUT, cwd=work)
    return time.monotonic() - start


def time_corner(work, corner, pdk_root):
    openroad = need_tool("openroad")
    results = stage_folder(work, "results")
    inputs = {
        "DIGITAL_LIBERTY": pdk_root / LIBERTY_DIR / CORNERS[corner],
        "DIGITAL_ODB": results / "6_final.odb",
        "DIGITAL_SPEF": results / "6_final.spef",
        "DIGITAL_SDC": SDC,
    }
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    environment = dict(os.environ) | {name: str(path) for name, path in inputs.items()}
    log_path = work / f"timing_{corner}.log"
    command = [openroad, "-no_init", "-exit", "-threads", str(THREADS), str(TIMING_SCRIPT)]
    run_logged(command, log_path, TIMING_TIMEOUT, cwd=work, environment=environment)
    return worst_slacks(read_text(log_path))


def route_violations(work):
    reports = stage_folder(work, "reports")
    route_log = read_text(stage_folder(work, "logs") / "5_2_route.log")
    drc = route_drc_count(route_log, read_text(reports / "5_route_drc.rpt"))

    # The antenna report stays empty on a clean design, so the counts come from the log.
    if not (reports / "drt_antennas.log").is_file():
        raise FlowError(f"{reports / 'drt_antennas.log'} is missing")
    nets, pins = antenna_counts(route_log)
    return drc, nets, pins


def inside(path, folder):
    return path == folder or folder in path.parents


def work_folder(argument, flow_home):
    given = os.environ.get("SIGNOFF_DIR")
    if not given and not argument:
        raise FlowError("set SIGNOFF_DIR or give --dir")
    path = Path(given or argument).resolve()
    if inside(path, flow_home.resolve()):
        raise FlowError(f"{path} is inside FLOW_HOME")
    if not given and inside(path, ROOT) and not inside(path, ROOT / "build"):
        raise FlowError(f"{path} is inside the repository but outside build/")
    path.mkdir(parents=True, exist_ok=True)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow of the decimator and the RC trim search on sky130hd.")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set, e.g. build/flow")
    parser.add_argument("--reuse", action="store_true", help="read an earlier run in the folder instead of running the flow")
    arguments = parser.parse_args(argv)

    try:
        flow_home = need_environment("FLOW_HOME")
        pdk_root = need_environment("PDK_ROOT")
        work = work_folder(arguments.dir, flow_home)
        if not arguments.reuse:
            seconds = run_flow(work, flow_home)
            print(f"flow wall time {seconds:.0f} s, log in {work / 'flow.log'}", file=sys.stderr)

        drc, nets, pins = route_violations(work)
        slacks = {corner: time_corner(work, corner, pdk_root) for corner in CORNERS}
        width, height = die_size(read_text(stage_folder(work, "logs") / "2_1_floorplan.log"))
        cells = cell_count(read_text(stage_folder(work, "logs") / "6_report.log"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"{cells} standard cells, die {width:.2f} um x {height:.2f} um, "
          f"{drc} DRC violations, {nets} antenna nets ({pins} pins)", file=sys.stderr)
    print(f"route_violations = {drc + nets}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"cpu_s = {decks.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
