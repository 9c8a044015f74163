#!/usr/bin/env python3
"""Routed and timed reset state machine"""

import argparse
import math
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
STAGE = pathlib.Path("sky130hd") / "reset_hold" / "base"
TIMEOUT_S = 900
CORNERS = ("slow", "fast")

# OpenSTA reports an unconstrained worst slack as about 1e30.
LARGEST_SLACK_NS = 1e6

# A port without an input or output delay carries no timed path and leaves the
# worst slack looking clean, so only the ports that are false paths on purpose
# may go without one: the asynchronous clears, the static notch code and the
# mode outputs.
UNTIMED_PORTS = {"por_n", "bias_ok", "notch_sel[0]", "notch_sel[1]", "slow", "fast"}
MISSING_DELAY = re.compile(r"^Warning: There (?:is|are) (\d+) (?:input|output) ports? "
                           r"missing set_(?:input|output)_delay\.$")


class FlowError(Exception):
    pass


def drc_violations(text):
    """Violations listed in the detailed router's DRC report."""
    types = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    boxes = len(re.findall(r"^\s*bbox\s*=", text, re.MULTILINE))
    if types != boxes:
        raise FlowError(f"DRC report has {types} violation types against {boxes} boxes")
    if text.strip() and types == 0:
        raise FlowError("DRC report holds no violation it can read")
    return types


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the route log")
    return int(found[-1])


def route_counts(text):
    """Final DRC count of the detailed router and antenna nets of its last check."""
    drc = last_count(text, r"Number of violations = (\d+)\.", "violation count")
    antenna = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")
    return drc, antenna


def sta_figure(text, name, convert):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of {name} in the timing log, expected one")
    try:
        return convert(found[0])
    except ValueError as error:
        raise FlowError(f"{name} = {found[0]} is not a number") from error


def undelayed_ports(text):
    """Ports that check_setup lists without an input or output delay."""
    lines = text.splitlines()
    ports = set()
    for index, line in enumerate(lines):
        match = MISSING_DELAY.match(line)
        if not match:
            continue
        count = int(match.group(1))
        names = [name.strip() for name in lines[index + 1:index + 1 + count]
                 if name.startswith("  ") and name.strip()]
        if len(names) != count:
            raise FlowError(f"check_setup announces {count} ports without a delay "
                            f"and lists {len(names)}")
        ports.update(names)
    return ports


def corner_slack(text):
    """Worse of the setup and hold slack printed by flow/sta.tcl, in ns."""
    untimed = sorted(undelayed_ports(text) - UNTIMED_PORTS)
    if untimed:
        raise FlowError(f"no input or output delay on {', '.join(untimed)}")
    endpoints = sta_figure(text, "endpoints", int)
    if endpoints == 0:
        raise FlowError("no timing endpoint")
    slacks = [sta_figure(text, name, float) for name in ("setup_slack_ns", "hold_slack_ns")]
    for slack in slacks:
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise FlowError(f"slack {slack} ns means an unconstrained path")
    return min(slacks)


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(work):
    """violations, slack_slow_ns and slack_fast_ns of a finished flow run."""
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    report_count = drc_violations(read(reports / "5_route_drc.rpt"))
    log_count, antenna = route_counts(read(logs / "5_2_route.log"))
    if report_count != log_count:
        raise FlowError(f"DRC report lists {report_count} violations, the route log {log_count}")
    read(logs / "6_report.log")
    result = {"violations": report_count + antenna}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = corner_slack(read(work / f"sta_{corner}.log"))
    return result


def run_flow():
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        subprocess.run([str(ROOT / "flow" / "run.sh")], check=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"the flow ran past {TIMEOUT_S} s") from error
    except subprocess.CalledProcessError as error:
        raise FlowError(f"the flow exited with {error.returncode}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    args = parser.parse_args(argv)

    try:
        if not args.reports_only:
            run_flow()
        result = figures(WORK)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {result['violations']}")
    print(f"slack_slow_ns = {result['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {result['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
