#!/usr/bin/env python3
"""Op-amp settling and loop gain"""

import argparse
import os
import pathlib
import sys

import numpy as np

from measure import MeasureError, crossings, first_after, read_wrdata, run_folder, supply_volts

TOLERANCE = 1e-3
EDGES_PER_PHASE = 8
END_GUARD = 1e-9
DRIFT_SPAN = 8e-9
RELEASE = 0.27e-6

# Settling bench outputs of both channels
OUTPUTS = {"opamp1": "v(xcore.out1)", "opamp2": "v(out2)", "opamp1_ov": "v(xcore_ov.out1)", "opamp2_ov": "v(out2_ov)"}

# Loop bench configurations of each op-amp (OA1 and OA2, each in phase 1 and phase 2)
CONFIGURATIONS = {"opamp1": ("a", "b"), "opamp2": ("c", "d")}


# Settling

def phase_windows(time, before, early, half, start, count=EDGES_PER_PHASE):
    """(edge, end) of the next count phases after start.

    The edge is the fall of the previous phase's clock (before), and the phase ends
    END_GUARD ahead of the fall of its own early clock.
    """
    before_falls = crossings(time, before, half, -1)
    early_falls = crossings(time, early, half, -1)
    windows = []
    search = start
    for _ in range(count):
        edge = first_after(before_falls, search)
        fall = first_after(early_falls, edge)
        windows.append((edge, fall - END_GUARD))
        search = fall
    return windows


def largest_step(time, out, windows, label=""):
    """The window with the largest output step, its final value and its end slope."""
    kept = None
    for edge, end in windows:
        at_edge, at_end, at_back = np.interp([edge, end, end - DRIFT_SPAN], time, out)
        step = at_end - at_edge
        print(f"{label} edge at {edge * 1e9:8.2f} ns: step {step * 1e3:+9.4f} mV", file=sys.stderr)
        if kept is None or abs(step) > abs(kept["step"]):
            kept = {"edge": edge, "end": end, "step": step, "final": at_end, "slope": (at_end - at_back) / DRIFT_SPAN}
    if kept is None or kept["step"] == 0:
        raise MeasureError(f"{label}: no output step in any phase")
    return kept


def settle_ns(time, out, kept, band):
    """Time from the edge until the output stays within band of its final trajectory."""
    inside = (time >= kept["edge"]) & (time <= kept["end"])
    times = time[inside]
    if len(times) < 2:
        raise MeasureError(f"fewer than two samples in the phase from {kept['edge'] * 1e9:.2f} ns")
    trajectory = kept["final"] + kept["slope"] * (times - kept["end"])
    excess = np.abs(out[inside] - trajectory) - band
    outside = np.nonzero(excess > 0)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 == len(times):
        return (times[last] - kept["edge"]) * 1e9

    # interpolate the last entry into the band
    fraction = excess[last] / (excess[last] - excess[last + 1])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return (entry - kept["edge"]) * 1e9


def settling_ns(time, out, phases, half, start=RELEASE, label="opamp"):
    """Worse settling time of two phases, each at its largest step, to TOLERANCE of the larger step.

    phases maps a phase name to (previous phase's clock, own early clock). The switched input
    capacitor keeps the tap, and so the output, drifting through every phase, so the final
    trajectory is the line through the end of the phase and DRIFT_SPAN before it.
    """
    kept = {}
    for name, (before, early) in phases.items():
        windows = phase_windows(time, before, early, half, start)
        kept[name] = largest_step(time, out, windows, f"{label} {name}")
    band = TOLERANCE * max(abs(step["step"]) for step in kept.values())
    worst = 0.0
    for name, step in kept.items():
        value = settle_ns(time, out, step, band)
        print(f"{label} {name}: largest step {step['step'] * 1e3:+.3f} mV at {step['edge'] * 1e9:.2f} ns, "
              f"settles in {value:.3f} ns", file=sys.stderr)
        worst = max(worst, value)
    return worst


# Loop gain

def return_ratio(i1, vb1, va1, i2, vb2):
    """Return ratio by Tian's double injection.

    The voltage run gives i1, vb1 and va1, the current run i2 and vb2. Each current is the
    one flowing out of the injection source into the summing node (minus ngspice's branch
    current), vb is the op-amp input side and va the summing-node side.
    """
    za = vb2 / (i1 * vb2 + vb1 * (1 - i2))
    return -(va1 + za * i1) / (za * i1 + vb1)


def phase_margin(frequency, ratio):
    """Crossover frequency and phase margin at the first fall of |ratio| through 1."""
    gain_db = 20 * np.log10(np.abs(ratio))
    phase_deg = np.degrees(np.unwrap(np.angle(ratio)))
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if not len(falls):
        raise MeasureError("the loop gain never falls through 0 dB")
    index = falls[0]

    # interpolate on a log frequency axis
    log_f = np.log10(frequency[index:index + 2])
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    crossover = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    return crossover, 180 + phase


def complex_column(columns, name):
    return columns[f"real({name})"] + 1j * columns[f"imag({name})"]


def loop_figures(folder, configurations=CONFIGURATIONS):
    """Smaller phase margin of each op-amp over its configurations, from the two injection runs."""
    figures = {}
    for amplifier, cases in configurations.items():
        margins = []
        for case in cases:
            names = [f"{part}({vector})" for vector in (f"i(vinj_{case})", f"v(in_{case})", f"v(sum_{case})")
                     for part in ("real", "imag")]
            voltage = read_wrdata(folder / f"loop_voltage_{case}.dat", names, scale="frequency")
            current = read_wrdata(folder / f"loop_current_{case}.dat", names[:4], scale="frequency")
            if len(voltage["frequency"]) != len(current["frequency"]) or \
                    not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-9):
                raise MeasureError(f"case {case}: the two injection runs have different frequencies")
            ratio = return_ratio(
                -complex_column(voltage, f"i(vinj_{case})"),
                complex_column(voltage, f"v(in_{case})"),
                complex_column(voltage, f"v(sum_{case})"),
                -complex_column(current, f"i(vinj_{case})"),
                complex_column(current, f"v(in_{case})"))
            crossover, margin = phase_margin(voltage["frequency"], ratio)
            low_db = 20 * np.log10(abs(ratio[0]))
            print(f"{amplifier} case {case}: crossover {crossover / 1e6:.2f} MHz, margin {margin:.2f} deg, "
                  f"low-frequency gain {low_db:.1f} dB", file=sys.stderr)
            figures[f"fc_{case}_hz"] = crossover
            figures[f"pm_{case}"] = margin
            figures[f"low_db_{case}"] = low_db
            margins.append(margin)
        figures[f"{amplifier}_pm_deg"] = min(margins)
    return figures


# Bench entries

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["settling", "loop"])
    parser.add_argument("--data", default=None, help="settling: wrdata file (default settling.dat in SIGNOFF_DIR); "
                        "loop: folder of the loop_*.dat files (default SIGNOFF_DIR)")
    parser.add_argument("--release", type=float, default=RELEASE, help="settling: seconds at which the clear is released")
    args = parser.parse_args(argv)
    try:
        if args.bench == "settling":
            half = supply_volts() / 2
            data = args.data or run_folder() / "settling.dat"
            columns = read_wrdata(data, [node for node in OUTPUTS.values()] + ["v(vref)", "v(p1)", "v(p2)", "v(p1e)", "v(p2e)"])
            time = columns["time"]
            phases = {"phase1": (columns["v(p2)"], columns["v(p1e)"]), "phase2": (columns["v(p1)"], columns["v(p2e)"])}
            figures = {}
            for amplifier, node in OUTPUTS.items():
                out = columns[node] - columns["v(vref)"]
                figures[f"{amplifier}_ns"] = settling_ns(time, out, phases, half, args.release, amplifier)
        else:
            figures = loop_figures(pathlib.Path(args.data) if args.data else run_folder())
    except MeasureError as error:
        raise SystemExit(f"opamp_measure: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
