#!/usr/bin/env python3
# Stock OpenROAD flow of the PUF controller

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast", "cold")
CHECKS = {"max": "setup", "min": "hold"}
TARGET = "finish"


class FlowError(Exception):
    pass


def parse_corner_slack(text):
    """Worst setup and hold slack of each corner from report_checks -format end."""
    slacks = {}
    corner = None
    check = None
    in_rows = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()

        # Follow the corner and path group headings
        heading = re.fullmatch(r"Corner: (\S+)", stripped)
        if heading:
            corner, check, in_rows = heading.group(1), None, False
            continue
        group = re.fullmatch(r"(max|min)_delay/(setup|hold) group \S+", stripped)
        if group:
            if corner is None:
                raise FlowError(f"line {number}: path group before any corner")
            check, in_rows = CHECKS[group.group(1)], False
            continue

        # Read endpoint rows from the rule to the next blank line
        if re.fullmatch(r"-{20,}", stripped):
            if check is None:
                raise FlowError(f"line {number}: table outside a path group")
            in_rows = True
            continue
        if not stripped:
            in_rows = False
            continue
        if not in_rows:
            continue
        row = re.fullmatch(
            r"\S+.*?\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)",
            stripped)
        if not row:
            raise FlowError(f"line {number}: unreadable endpoint row: {stripped}")
        required, arrival, slack = (float(value) for value in row.group(1, 2, 3))

        # Check the slack against its own columns to catch a garbled row
        expected = required - arrival if check == "setup" else arrival - required
        if abs(expected - slack) > 0.002:
            raise FlowError(f"line {number}: slack {slack} does not follow from "
                            f"required {required} and arrival {arrival}")
        if (slack < 0) != (row.group(4) == "VIOLATED"):
            raise FlowError(f"line {number}: slack {slack} marked {row.group(4)}")
        key = (corner, check)
        slacks[key] = min(slacks.get(key, math.inf), slack)

    # Require both checks at every corner
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS.values()
               if (corner, check) not in slacks]
    if missing:
        raise FlowError("no paths for " + ", ".join(missing))
    return slacks


def parse_route_log(text):
    """Detailed routing violations after the last iteration plus antenna nets."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("detailed routing did not complete")

    # Take the count after the last iteration
    drc = []
    for line in text.splitlines():
        if "Number of violations" in line:
            match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                                 line.strip())
            if not match:
                raise FlowError(f"unreadable violation count: {line.strip()}")
            drc.append(int(match.group(1)))
    if not drc:
        raise FlowError("no detailed routing iteration in the route log")

    # Take the last antenna check
    antenna = []
    for line in text.splitlines():
        if "[INFO ANT-0002]" in line:
            match = re.fullmatch(r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                                 line.strip())
            if not match:
                raise FlowError(f"unreadable antenna count: {line.strip()}")
            antenna.append(int(match.group(1)))
    if not antenna:
        raise FlowError("no antenna check in the route log")
    return drc[-1], antenna[-1]


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def flow_paths(command, cwd):
    """Ask the flow's own makefile where it puts logs and reports."""
    names = ("LOG_DIR", "REPORTS_DIR")
    result = subprocess.run(command + [f"print-{name}" for name in names], cwd=cwd,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError("the flow's makefile failed: " + result.stderr.strip()[-2000:])
    paths = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names and value.strip():
            paths[name] = Path(value.strip())
    if len(paths) != len(names):
        raise FlowError("the flow's makefile did not print " + ", ".join(names))
    return paths


def run_flow(command, cwd, log_path):
    """Run the flow, keep its output in the log and print each stage."""
    start = time.monotonic()
    print("flow: synthesis", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command + [TARGET], cwd=cwd, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+)\.tcl, stage (\S+)", line)
            if stage:
                elapsed = time.monotonic() - start
                print(f"flow: {stage.group(2)} at {elapsed:.0f} s", flush=True)
        status = process.wait()
    print(f"flow: make {TARGET} ended with status {status} after "
          f"{time.monotonic() - start:.0f} s", flush=True)
    return status


def main(arguments):
    # Pass NAME=VALUE arguments on to the flow
    overrides = [argument for argument in arguments if "=" in argument]
    unknown = [argument for argument in arguments if "=" not in argument]
    if unknown:
        print("usage: run_flow.py [NAME=VALUE ...]", file=sys.stderr)
        return 2

    # Find the flow
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home) / "Makefile"
    if not flow_home or not makefile.is_file():
        print(f"flow: no OpenROAD flow under FLOW_HOME ({flow_home or 'unset'})",
              file=sys.stderr)
        return 1

    # Work in a fresh folder of the run, never in the flow's own tree
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = run_dir / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log_path = run_dir / "flow.log"
    command = ["make", "--no-print-directory", "-f", str(makefile),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *overrides]
    print(f"flow: working in {work}", flush=True)

    try:
        paths = flow_paths(command, work)

        # Run the flow
        if run_flow(command, work, log_path) != 0:
            with open(log_path, errors="replace") as log:
                tail = log.readlines()[-25:]
            sys.stderr.write("".join(tail))
            raise FlowError(f"the flow failed, see {log_path}")

        # Read the figures
        slacks = parse_corner_slack(read_report(paths["REPORTS_DIR"] / "6_corner_slack.rpt"))
        drc, antenna = parse_route_log(read_report(paths["LOG_DIR"] / "5_2_route.log"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print each corner, then the figures
    for corner in CORNERS:
        print(f"flow: {corner} corner, setup slack {slacks[corner, 'setup']:.4f} ns, "
              f"hold slack {slacks[corner, 'hold']:.4f} ns")
    print(f"flow: {drc} routing violations, {antenna} antenna nets")
    print(f"setup_slack_ns = {min(slacks[corner, 'setup'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner, 'hold'] for corner in CORNERS):.4f}")
    print(f"route_violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
