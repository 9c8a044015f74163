#!/usr/bin/env python3
"""Model agreement bench"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Four droops after one power-up, each 25 ns later in the clock period than the
# one before. Each recovers to 1.20 V 1 us after its edge, and reset_n is released
# 64 clocks after the filter sees the rail again, 6.95 us after the rail at ss, so
# the next droop follows 0.3 us after that release.
FIRST_DROOP = 10e-6
DROOP_SPACING = 8.3e-6 + 25e-9
DROOPS = 4
EDGE = 10e-9
LOW_TIME = 1e-6
RAIL_HIGH, RAIL_LOW = 1.20, 1.05

# One overvoltage step in each wait for a release, 2 us after the droop's recovery, so the
# steps move 25 ns through the clock period with the droops. ov_n is released about 6.8 us
# after a step ends, 0.5 us before the next step, and the undervoltage channel has over 4 us
# at 1.20 V before its next droop. The last droop has no step, because the run ends 0.2 us
# after its recovery.
STEP_DELAY = 2e-6
STEP_TIME = 1e-6
RAIL_OVER, OVER_LEVEL = 1.37, 1.32


class BenchError(Exception):
    pass


def droop_times(count=DROOPS, first=FIRST_DROOP, spacing=DROOP_SPACING):
    return [first + index * spacing for index in range(count)]


def step_times(times):
    """Start of the overvoltage step between each droop and the next."""
    return [start + LOW_TIME + EDGE + STEP_DELAY for start in times[:-1]]


def rail_source(times, steps=()):
    excursions = sorted([(start, RAIL_LOW, LOW_TIME) for start in times]
                        + [(start, RAIL_OVER, STEP_TIME) for start in steps])
    points = [(0.0, RAIL_HIGH)]
    for start, volts, length in excursions:
        points += [(start, RAIL_HIGH), (start + EDGE, volts),
                   (start + length, volts), (start + length + EDGE, RAIL_HIGH)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise BenchError("the droops and the overvoltage steps overlap")
    return "pwl(" + " ".join(f"{time:.9g} {volts:g}" for time, volts in points) + ")"


def subcircuit(path, name):
    """The text of one .subckt of a netlist file, with $ROOT resolved."""
    text = pathlib.Path(path).read_text()
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{path}: no subcircuit {name}")
    return match.group(0)


def fixture_lines(path):
    """The whole-monitor fixture without its netlist include."""
    lines = pathlib.Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def droop_deck(header, netlist, logic, times, steps=()):
    stop = times[-1] + LOW_TIME + 0.2e-6
    if steps and max(steps) + STEP_TIME + EDGE > times[-1]:
        raise BenchError("an overvoltage step ends after the last droop")
    reset_hold = subcircuit(ROOT / "netlist/reset_hold.spice", "reset_hold").replace("$ROOT/build/rtl/reset_hold.vvp", logic)
    return "\n".join([
        "nag-droop agreement droops",
        f".include {header}",
        f".include {netlist}",
        reset_hold,
        subcircuit(ROOT / "netlist/nag_droop.spice", "nag_droop"),
        fixture_lines(ROOT / "benches/dut.inc"),
        "",
        "* default mode, the 1 MHz notch",
        ".param select1=0 select0=0",
        "",
        "* supplies and power-on reset",
        "vdd vdd 0 pwl(0 0 0.1u {vdd})",
        "vpor por_in 0 pwl(0 0 1.5u 0 1.51u {vdd})",
        "rpor por_in por_n 1k",
        "",
        "* rail",
        f"vrail vrail_in 0 {rail_source(times, steps)}",
        "",
        ".options reltol=1e-3 method=gear",
        ".save v(vrail) v(reset_n) v(ov_n) v(xdut.v3) v(xdut.v3_ov) v(xdut.fire)",
        # the default trtol of 7, which ngspice cuts to 1 for the d_cosim logic otherwise
        ".control",
        "set xtrtol=7",
        f"tran 1n {stop:.9g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata agreement.dat v(vrail) v(reset_n) v(ov_n) v(xdut.v3) v(xdut.v3_ov) v(xdut.fire)",
        ".endc",
        ".end",
        "",
    ])


def transistor_latencies(data, vdd, times):
    columns = measure.read_wrdata(data, ["v(vrail)", "v(reset_n)"])
    values = []
    for start in times:
        values.append(measure.latency_us(columns["time"], columns["v(vrail)"], columns["v(reset_n)"], vdd, after=start - 1e-7))
    return values


def overvoltage_latencies(data, vdd, steps):
    """From the rail rising through 1.32 V to ov_n falling, for each step, in us."""
    columns = measure.read_wrdata(data, ["v(vrail)", "v(ov_n)"])
    time, rail, ov_n = columns["time"], columns["v(vrail)"], columns["v(ov_n)"]
    rising = measure.crossings(time, rail, OVER_LEVEL, +1)
    falling = measure.crossings(time, ov_n, vdd / 2, -1)
    values = []
    for start in steps:
        crossing = measure.first_after(rising, start - 1e-7)
        if crossing > start + EDGE:
            raise measure.MeasureError(f"the rail does not cross {OVER_LEVEL} V on the step at {start * 1e6:.3f} us")
        if measure.sample(time, ov_n, crossing) < vdd / 2:
            raise measure.MeasureError(f"ov_n was already low when the rail crossed {OVER_LEVEL} V "
                                       f"at {crossing * 1e6:.3f} us")
        values.append((measure.first_after(falling, crossing) - crossing) * 1e6)
    return values


def error_pct(model, transistors):
    if len(model) != len(transistors) or not model:
        raise BenchError("the model and the transistor runs differ in their number of edges")
    reference = float(np.mean(transistors))
    if not reference > 0:
        raise BenchError(f"transistor latency {reference} us is not positive")
    return 100.0 * abs(float(np.mean(model)) - reference) / reference


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z0-9_]+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"not a number: {line!r}") from None
    return figures


def run(command, cwd, log):
    print("agreement: " + " ".join(command), flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        raise BenchError(f"{command[0]} failed with status {result.returncode}; see {log}")
    return pathlib.Path(log).read_text()


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def figure_lines(text):
    return [line for line in text.splitlines() if re.fullmatch(r"\s*[a-z0-9_]+\s*=\s*\S+\s*", line)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", default=str(ROOT / "build/design/biquad.json"))
    parser.add_argument("--model-only", action="store_true", help="block simulations and the model, no transistor droops")
    parser.add_argument("--skip-model", action="store_true", help="transistor droops only, while designing")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd = measure.supply_volts()
        times = droop_times()
        steps = step_times(times)

        # block simulations
        # The latency rests on nominal blocks alone, so the droops take two mismatch
        # samples, the fewest the characterisation accepts, and the model bench all 16.
        params = folder / "params.json"
        samples = ["--samples", "16"] if args.model_only else ["--samples", "2"]
        if not args.skip_model:
            blocks = run([sys.executable, "-m", "model.characterise", "--out", str(params), "--design", args.design,
                          "--print", *samples], ROOT, folder / "characterise.log")

        # model alone
        if args.model_only:
            output = run([sys.executable, "-m", "model", "--design", args.design, "--params", str(params),
                          "--json", str(folder / "model.json"), "--partial"], ROOT, folder / "model.log")
            lines = figure_lines(blocks) + figure_lines(output)
            if not any(line.startswith("notch_db") for line in lines):
                raise BenchError("the model printed no notch_db")
            print("\n".join(lines))
            for line in output.splitlines():
                if " left out: " in line:
                    print(line)
            return

        # transistor droops and overvoltage steps
        # ngspice lowers the case of the path in sim_args, so the logic is given by a
        # lower-case name relative to the run folder.
        shutil.copyfile(ROOT / "build/rtl/reset_hold.vvp", folder / "reset_hold.vvp")
        (folder / "agreement.sp").write_text(droop_deck(header, netlist, "./reset_hold.vvp", times, steps))
        log = run(["ngspice", "-b", "agreement.sp"], folder, folder / "agreement.log")
        for pattern in (r"^\s*error", r"unable to open", r"mismatched xspice/co-simulator"):
            if re.search(pattern, log, re.M | re.I):
                raise BenchError(f"ngspice reported {pattern!r}; see {folder / 'agreement.log'}")
        transistors = transistor_latencies(folder / "agreement.dat", vdd, times)
        for index, value in enumerate(transistors, start=1):
            print(f"transistor_edge{index}_us = {value:.4f}")
        print(f"transistor_latency_us = {np.mean(transistors):.4f}")
        transistors_ov = overvoltage_latencies(folder / "agreement.dat", vdd, steps)
        for index, value in enumerate(transistors_ov, start=1):
            print(f"transistor_ov_edge{index}_us = {value:.4f}")
        print(f"transistor_ov_latency_us = {np.mean(transistors_ov):.4f}")
        if args.skip_model:
            return

        # model at the same edges
        output = run([sys.executable, "-m", "model", "--design", args.design, "--params", str(params),
                      "--droops", ",".join(f"{time:.9g}" for time in times),
                      "--ov-steps", ",".join(f"{time:.9g}" for time in steps), "--json", str(folder / "model.json")],
                     ROOT, folder / "model.log")
        figures = parse_figures(output)
        try:
            model = [figures[f"latency_edge{index}_us"] for index in range(1, len(times) + 1)]
            model_ov = [figures[f"ov_latency_edge{index}_us"] for index in range(1, len(steps) + 1)]
        except KeyError as missing:
            raise BenchError(f"the model printed no {missing}") from None
        for index, value in enumerate(model, start=1):
            print(f"model_edge{index}_us = {value:.4f}")
        print(f"model_latency_us = {np.mean(model):.4f}")
        print(f"latency_error_pct = {error_pct(model, transistors):.2f}")
        for index, value in enumerate(model_ov, start=1):
            print(f"model_ov_edge{index}_us = {value:.4f}")
        print(f"model_ov_latency_us = {np.mean(model_ov):.4f}")
        print(f"ov_latency_error_pct = {error_pct(model_ov, transistors_ov):.2f}")
    except (BenchError, measure.MeasureError) as error:
        raise SystemExit(f"agreement: {error}")


if __name__ == "__main__":
    main()
