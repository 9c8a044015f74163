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


class BenchError(Exception):
    pass


def droop_times(count=DROOPS, first=FIRST_DROOP, spacing=DROOP_SPACING):
    return [first + index * spacing for index in range(count)]


def rail_source(times):
    points = [(0.0, RAIL_HIGH)]
    for start in times:
        points += [(start, RAIL_HIGH), (start + EDGE, RAIL_LOW),
                   (start + LOW_TIME, RAIL_LOW), (start + LOW_TIME + EDGE, RAIL_HIGH)]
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


def droop_deck(header, netlist, logic, times):
    stop = times[-1] + LOW_TIME + 0.2e-6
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
        f"vrail vrail_in 0 {rail_source(times)}",
        "",
        ".options reltol=1e-3 method=gear",
        ".save v(vrail) v(reset_n) v(xdut.v3) v(xdut.fire)",
        # the default trtol of 7, which ngspice cuts to 1 for the d_cosim logic otherwise
        ".control",
        "set xtrtol=7",
        f"tran 1n {stop:.9g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata agreement.dat v(vrail) v(reset_n) v(xdut.v3) v(xdut.fire)",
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


def error_pct(model, transistors):
    if len(model) != len(transistors) or not model:
        raise BenchError("the model and the transistor runs differ in their number of droops")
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

        # transistor droops
        # ngspice lowers the case of the path in sim_args, so the logic is given by a
        # lower-case name relative to the run folder.
        shutil.copyfile(ROOT / "build/rtl/reset_hold.vvp", folder / "reset_hold.vvp")
        (folder / "agreement.sp").write_text(droop_deck(header, netlist, "./reset_hold.vvp", times))
        log = run(["ngspice", "-b", "agreement.sp"], folder, folder / "agreement.log")
        for pattern in (r"^\s*error", r"unable to open", r"mismatched xspice/co-simulator"):
            if re.search(pattern, log, re.M | re.I):
                raise BenchError(f"ngspice reported {pattern!r}; see {folder / 'agreement.log'}")
        transistors = transistor_latencies(folder / "agreement.dat", vdd, times)
        for index, value in enumerate(transistors, start=1):
            print(f"transistor_edge{index}_us = {value:.4f}")
        print(f"transistor_latency_us = {np.mean(transistors):.4f}")
        if args.skip_model:
            return

        # model at the same edges
        output = run([sys.executable, "-m", "model", "--design", args.design, "--params", str(params),
                      "--droops", ",".join(f"{time:.9g}" for time in times), "--json", str(folder / "model.json")],
                     ROOT, folder / "model.log")
        figures = parse_figures(output)
        try:
            model = [figures[f"latency_edge{index}_us"] for index in range(1, DROOPS + 1)]
        except KeyError as missing:
            raise BenchError(f"the model printed no {missing}") from None
        for index, value in enumerate(model, start=1):
            print(f"model_edge{index}_us = {value:.4f}")
        print(f"model_latency_us = {np.mean(model):.4f}")
        print(f"latency_error_pct = {error_pct(model, transistors):.2f}")
    except (BenchError, measure.MeasureError) as error:
        raise SystemExit(f"agreement: {error}")


if __name__ == "__main__":
    main()
