#!/usr/bin/env python3
"""Logic bench of the reset state machine"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH_DIR = ROOT / "rtl" / "tb"
TIMEOUT_S = 300

# The reset test names its first unknown samples only.
REPORTED_UNKNOWN = 20

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$")
BENCH_SUMMARY = re.compile(r"^SUMMARY checks=(\d+) failures=(\d+)$")
RESET_SUMMARY = re.compile(r"^SUMMARY samples=(\d+) unknown=(\d+) failures=(\d+)$")


class LogicError(Exception):
    pass


def split_log(text, summary, prefixes):
    """Summary values of one testbench log, and its lines by prefix.

    Every line must be known, the summary must appear exactly once and be
    followed by the simulator's own $finish line, so a run that stopped early
    or printed something unexpected is refused.
    """
    found = []
    counts = {prefix: 0 for prefix in prefixes}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        match = summary.match(line)
        if match:
            found.append([int(value) for value in match.groups()])
            continue
        if FINISH.match(line):
            if not found:
                raise LogicError(f"line {number}: $finish before the summary")
            finished = True
            continue
        prefix = line.split(" ", 1)[0]
        if prefix not in counts:
            raise LogicError(f"line {number}: unexpected line {line!r}")
        counts[prefix] += 1
    if len(found) != 1:
        raise LogicError(f"{len(found)} summary lines, expected one")
    if not finished:
        raise LogicError("the run ended without $finish")
    return found[0], counts


def parse_bench(text):
    """Checks and failures of the self-checking testbench."""
    (checks, failures), counts = split_log(text, BENCH_SUMMARY, ("FAIL", "INFO"))
    if checks == 0:
        raise LogicError("the testbench ran no check")
    if counts["FAIL"] != failures:
        raise LogicError(f"{counts['FAIL']} FAIL lines against {failures} failures in the summary")
    return {"checks": checks, "failures": failures}


def parse_reset(text):
    """Samples, unknown samples and failures of the reset test."""
    (samples, unknown, failures), counts = split_log(text, RESET_SUMMARY, ("FAIL", "UNKNOWN"))
    if samples == 0:
        raise LogicError("the reset test took no sample")
    if unknown > samples:
        raise LogicError(f"{unknown} unknown samples out of {samples}")
    if counts["FAIL"] != failures:
        raise LogicError(f"{counts['FAIL']} FAIL lines against {failures} failures in the summary")
    if counts["UNKNOWN"] != min(unknown, REPORTED_UNKNOWN):
        raise LogicError(f"{counts['UNKNOWN']} UNKNOWN lines against {unknown} in the summary")
    return {"samples": samples, "unknown": unknown, "failures": failures}


def simulate(name, sources, work):
    """Compile and run one testbench, returning its log."""
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    print(f"logic: compiling {name}", file=sys.stderr)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {name}:\n{compiled.stderr}")
    print(f"logic: running {name}", file=sys.stderr)
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{name} ran past {TIMEOUT_S} s") from error
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode} on {name}, see {log}")
    if run.stderr.strip():
        raise LogicError(f"vvp wrote to stderr on {name}, see {log}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "reset_hold.sv"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR")
                        or str(ROOT / "build" / "logic_scratch" / "work"))
    args = parser.parse_args(argv)

    work = pathlib.Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    rtl = pathlib.Path(args.rtl)
    try:
        bench = parse_bench(simulate(
            "reset_hold_tb",
            [rtl, TESTBENCH_DIR / "reset_hold_model.sv", TESTBENCH_DIR / "reset_hold_tb.sv"], work))
        print(f"logic: {bench['checks']} checks, {bench['failures']} failures", file=sys.stderr)
        reset = parse_reset(simulate(
            "reset_hold_reset_tb", [rtl, TESTBENCH_DIR / "reset_hold_reset_tb.sv"], work))
        print(f"logic: reset test {reset['samples']} samples, {reset['unknown']} unknown, "
              f"{reset['failures']} failures", file=sys.stderr)
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {bench['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
