#!/usr/bin/env python3
"""Op-amp settling and loop gain"""

import argparse
import pathlib
import sys

import numpy as np

from measure import MeasureError, crossings, read_wrdata, run_folder, supply_volts

TOLERANCE = 1e-3
FLOOR = 0.1
EDGE_LEVEL = 0.5
END_LEVEL = 0.9
END_GUARD = 0.5e-9
CLOCK_MATCH = 0.1e-9

# Settling bench outputs of both channels
OUTPUTS = {"opamp1": "v(xcore.out1)", "opamp2": "v(out2)", "opamp1_ov": "v(xcore_ov.out1)", "opamp2_ov": "v(out2_ov)"}
CLOCKS = ["v(p1)", "v(p2)", "v(p1e)", "v(p2e)"]

# Phases as (late line, early line)
PHASES = {"phase1": ("v(p1)", "v(p1e)"), "phase2": ("v(p2)", "v(p2e)")}

# Loop bench configurations of each op-amp (OA1 and OA2, each in phase 1 and phase 2)
CONFIGURATIONS = {"opamp1": ("a", "b"), "opamp2": ("c", "d")}


# Settling

def phase_windows(time, late, early, vdd, start, stop):
    """(edge, end) of every phase that starts after start and ends by stop.

    The edge is the rise of the phase's late line through half the supply, and the phase
    ends END_GUARD ahead of the fall of its early line through END_LEVEL of the supply.
    """
    rises = crossings(time, late, EDGE_LEVEL * vdd, 1)
    falls = crossings(time, early, END_LEVEL * vdd, -1)
    windows = []
    for edge in rises[rises > start]:
        later = falls[falls > edge]
        if not len(later) or later[0] - END_GUARD > stop:
            break
        windows.append((edge, later[0] - END_GUARD))
    return windows


def step_response(step_run, flat_run, node):
    """Output against vref of the run with the steps less that of the run without them."""
    time = step_run["time"]
    stepped = step_run[node] - step_run["v(vref)"]
    flat = np.interp(time, flat_run["time"], flat_run[node] - flat_run["v(vref)"])
    return stepped - flat


def check_clocks(step_run, flat_run, vdd):
    """Both runs must cover the same time and switch their phases at the same instants."""
    first, last = step_run["time"][[0, -1]]
    if abs(flat_run["time"][0] - first) > CLOCK_MATCH or abs(flat_run["time"][-1] - last) > CLOCK_MATCH:
        raise MeasureError("the runs with and without the steps cover different times")
    for name in CLOCKS:
        first = crossings(step_run["time"], step_run[name], vdd / 2, 1)
        second = crossings(flat_run["time"], flat_run[name], vdd / 2, 1)
        if len(first) != len(second) or not np.allclose(first, second, rtol=0, atol=CLOCK_MATCH):
            raise MeasureError(f"{name} switches at other instants in the runs with and without the steps")


def settle_ns(time, out, edge, end, final, band):
    """Time from the edge to the last exit of the output from band around final."""
    inside = (time >= edge) & (time <= end)
    times = time[inside]
    if len(times) < 2:
        raise MeasureError(f"fewer than two samples in the phase from {edge * 1e9:.2f} ns")
    excess = np.abs(out[inside] - final) - band
    outside = np.nonzero(excess > 0)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 == len(times):
        return (times[last] - edge) * 1e9

    # interpolate the last entry into the band
    fraction = excess[last] / (excess[last] - excess[last + 1])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return (entry - edge) * 1e9


def settling_ns(time, out, phases, vdd, steps, label="opamp"):
    """Worst settling over every phase after each tap step, each to TOLERANCE of its own step.

    phases maps a phase name to (late line, early line). The final value is the output at the
    end of the phase. A phase whose step is under FLOOR of the largest after the same tap step
    is one in which the op-amp holds, and it is read against the largest step instead.
    """
    worst = 0.0
    for number, start in enumerate(steps):
        stop = steps[number + 1] if number + 1 < len(steps) else time[-1]
        readings = []
        for name, (late, early) in phases.items():
            for edge, end in phase_windows(time, late, early, vdd, start, stop):
                at_edge, final = np.interp([edge, end], time, out)
                readings.append((name, edge, end, final, final - at_edge))
        if not readings:
            raise MeasureError(f"{label}: no whole phase after the step at {start * 1e9:.2f} ns")
        largest = max(abs(reading[4]) for reading in readings)
        if largest == 0:
            raise MeasureError(f"{label}: no output step after the step at {start * 1e9:.2f} ns")
        for name, edge, end, final, step in sorted(readings, key=lambda reading: reading[1]):
            band = TOLERANCE * (abs(step) if abs(step) >= FLOOR * largest else largest)
            value = settle_ns(time, out, edge, end, final, band)
            print(f"{label} {name} edge at {edge * 1e9:8.2f} ns: step {step * 1e3:+9.4f} mV, "
                  f"band {band * 1e6:8.3f} uV, settles in {value:6.3f} ns", file=sys.stderr)
            worst = max(worst, value)
    return worst


def settling_figures(step_run, flat_run, vdd, steps):
    check_clocks(step_run, flat_run, vdd)
    time = step_run["time"]
    phases = {name: (step_run[late], step_run[early]) for name, (late, early) in PHASES.items()}
    figures = {}
    for amplifier, node in OUTPUTS.items():
        out = step_response(step_run, flat_run, node)
        figures[f"{amplifier}_ns"] = settling_ns(time, out, phases, vdd, steps, amplifier)
    return figures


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
    parser.add_argument("--data", default=None, help="settling: folder of settling_step.dat and settling_flat.dat; "
                        "loop: folder of the loop_*.dat files (default SIGNOFF_DIR for both)")
    parser.add_argument("--steps", help="settling: seconds of each tap step in the deck, with commas between them")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(args.data) if args.data else run_folder()
        if args.bench == "settling":
            if args.steps is None:
                raise MeasureError("settling needs --steps, the instants of the deck's tap steps")
            try:
                steps = sorted(float(step) for step in args.steps.split(","))
            except ValueError:
                raise MeasureError(f"steps not of the form seconds,...: {args.steps!r}") from None
            vdd = supply_volts()
            names = list(OUTPUTS.values()) + ["v(vref)"] + CLOCKS
            step_run = read_wrdata(folder / "settling_step.dat", names)
            flat_run = read_wrdata(folder / "settling_flat.dat", names)
            figures = settling_figures(step_run, flat_run, vdd, steps)
        else:
            figures = loop_figures(folder)
    except MeasureError as error:
        raise SystemExit(f"opamp_measure: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
