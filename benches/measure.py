#!/usr/bin/env python3
"""Bench measurements"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

CLOCK_HZ = 10e6
NOTCH_HZ = 1e6
OV_TRIP_V = 1.32


class MeasureError(Exception):
    pass


def read_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names; write complex vectors as real() and imag()")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, the header has {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    columns = {}
    for name in [scale, *names]:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name} in {' '.join(header)}")
        columns[name] = data[:, header.index(name.lower())]
    if np.any(np.diff(columns[scale]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return columns


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), interpolated."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError("direction must be +1 or -1")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    return np.interp(instants, time, value)


def first_after(times, start):
    later = times[times > start]
    if not len(later):
        raise MeasureError(f"no edge after {start * 1e6:.3f} us")
    return later[0]


# Figures

def latency_us(time, rail, output, vdd, trip_level=1.10, after=0.0, direction=-1):
    """From the rail crossing trip_level to the output falling, for the first crossing after 'after'.

    direction -1 is a droop through the undervoltage trip, +1 a rise through the
    overvoltage trip; the output is reset_n or ov_n.
    """
    crossing = first_after(crossings(time, rail, trip_level, direction), after)
    if output[np.searchsorted(time, crossing)] < vdd / 2:
        raise MeasureError("the output was already low when the rail crossed the trip level")
    fall = first_after(crossings(time, output, vdd / 2, -1), crossing)
    return (fall - crossing) * 1e6


def trips(time, output, vdd, start, stop):
    """Falling edges of the output (reset_n or ov_n) between start and stop; it must be high at start."""
    if stop <= start or stop > time[-1]:
        raise MeasureError("the counting window lies outside the run")
    if sample(time, output, start) < vdd / 2:
        raise MeasureError(f"the output is low at {start * 1e6:.3f} us, when counting starts")
    falls = crossings(time, output, vdd / 2, -1)
    return int(np.count_nonzero((falls > start) & (falls <= stop)))


def hold_clocks(time, clk, below, reset_n, vdd):
    """Rising clk edges that sampled the decision low, up to and including the one that raised the output last.

    The decision and output are below and reset_n, or above and ov_n.
    """
    rises = crossings(time, reset_n, vdd / 2, +1)
    if not len(rises):
        raise MeasureError("the output never rises")
    edges = crossings(time, clk, vdd / 2, +1)
    edges = edges[edges < rises[-1]]
    if not len(edges):
        raise MeasureError("no clock edge before reset_n rises")
    # Sample just ahead of each edge, as the register does.
    levels = sample(time, below, edges - 0.2e-9) > vdd / 2
    count = 0
    for level in levels[::-1]:
        if level:
            break
        count += 1
    return count


def trip_voltage(time, rail, reset_n, vdd, after):
    """Rail voltage when reset_n falls after 'after'."""
    fall = first_after(crossings(time, reset_n, vdd / 2, -1), after)
    return float(sample(time, rail, fall))


def monitor_works(time, reset_n, vdd, events):
    """Power-up, release, droop, assertion, hold between the thresholds and release, in order.

    events holds the bench's times in seconds: rail_up, droop, recover_high and end.
    Prints each step and returns 1 when every step holds.
    """
    half = vdd / 2
    rises = crossings(time, reset_n, half, +1)
    falls = crossings(time, reset_n, half, -1)
    steps = []
    steps.append(("held low until the rail is up", not np.any(rises < events["rail_up"])))
    released = rises[(rises > events["rail_up"]) & (rises < events["droop"])]
    steps.append(("released after the rail rises", len(released) == 1))
    asserted = falls[(falls > events["droop"]) & (falls < events["droop"] + 1.5e-6)]
    steps.append(("asserted within 1.5 us of the droop", len(asserted) == 1))
    between = (time > events["droop"] + 1.5e-6) & (time < events["recover_high"])
    steps.append(("held low between trip and release thresholds", bool(np.all(reset_n[between] < half))))
    final = rises[(rises > events["recover_high"]) & (rises < events["end"])]
    steps.append(("released above the release threshold", len(final) == 1))
    extra = falls[falls > events["droop"] + 1.5e-6]
    steps.append(("no further assertion", len(extra) == 0))
    for text, held in steps:
        print(f"  {'ok  ' if held else 'FAIL'} {text}", file=sys.stderr)
    return int(all(held for _, held in steps))


def unsafe_us(time, supply, rail, reset_n, start, supply_level=1.45, trip_level=1.10, allowed=1.5e-6):
    """Time from start in which reset_n is high while the supply is below supply_level
    or the rail has stayed below trip_level for longer than allowed.

    reset_n is high above half of the supply of the moment. reset_n must be high at start.
    """
    if not time[0] <= start < time[-1]:
        raise MeasureError("the counting window lies outside the run")
    high = reset_n > supply / 2
    if not high[np.searchsorted(time, start)]:
        raise MeasureError(f"reset_n is low at {start * 1e6:.3f} us, when counting starts")
    low_since = np.full(len(time), np.inf)
    falls = crossings(time, rail, trip_level, -1)
    below = rail < trip_level
    for index in np.nonzero(below)[0]:
        earlier = falls[falls <= time[index]]
        low_since[index] = earlier[-1] if len(earlier) else time[0]
    blind = (supply < supply_level) | (below & (time - low_since > allowed))
    unsafe = high & blind & (time >= start)
    # Count an interval when both of its ends are unsafe, half of it when one is.
    weight = (unsafe[:-1].astype(float) + unsafe[1:].astype(float)) / 2
    return float(np.sum(weight * np.diff(time)) * 1e6)


def release_after_supply_us(time, supply, reset_n, after, supply_level):
    """From the supply rising through supply_level after 'after' to reset_n rising next."""
    back = first_after(crossings(time, supply, supply_level, +1), after)
    rise = first_after(crossings(time, reset_n - supply / 2, 0.0, +1), back)
    return (rise - back) * 1e6


def check_mode(time, slow, fast, vdd, expected, after):
    """Refuse a run whose mode lines differ from the expected (slow, fast) levels at any time after 'after'."""
    window = time >= after
    if not np.any(window):
        raise MeasureError("the mode check lies outside the run")
    for name, line, level in (("slow", slow, expected[0]), ("fast", fast, expected[1])):
        high = line[window] > vdd / 2
        if not np.all(high == bool(level)):
            raise MeasureError(f"mode line {name} is not {'high' if level else 'low'} throughout the run")


def attenuation_db(instants, values, dc_windows, sine_window, rail_amplitude, frequency=NOTCH_HZ):
    """Gain at 'frequency' against the gain at DC, from V3 samples of one run.

    dc_windows: two (start, stop, rail volts) segments at different DC rail levels.
    sine_window: (start, stop) holding a whole number of periods of a sine of rail_amplitude.
    """
    means = []
    for start, stop, _ in dc_windows:
        chosen = values[(instants >= start) & (instants < stop)]
        if len(chosen) < 4:
            raise MeasureError("a DC window holds fewer than four samples")
        means.append(chosen.mean())
    rail_step = dc_windows[1][2] - dc_windows[0][2]
    if rail_step == 0:
        raise MeasureError("the two DC windows have the same rail level")
    dc_gain = abs((means[1] - means[0]) / rail_step)
    start, stop = sine_window
    mask = (instants >= start) & (instants < stop)
    chosen, at = values[mask], instants[mask]
    periods = (stop - start) * frequency
    if len(chosen) < 8 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError("the sine window must hold a whole number of periods")
    phasor = 2 * np.mean((chosen - chosen.mean()) * np.exp(-2j * np.pi * frequency * at))
    gain = abs(phasor) / rail_amplitude
    if gain == 0 or dc_gain == 0:
        raise MeasureError("zero gain")
    return 20 * math.log10(dc_gain / gain)


# Bench entries

def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def run_folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def _events(text):
    try:
        pairs = [item.split("=") for item in text.split(",")]
        return {name.strip(): float(value) for name, value in pairs}
    except ValueError:
        raise MeasureError(f"events not of the form name=seconds,...: {text!r}") from None


def overvoltage_figures(columns, vdd, events, trip_level=OV_TRIP_V):
    """Overvoltage latency, false overvoltage trips, both recoveries and the hold of ov_n."""
    time, rail, reset_n, ov_n = columns["time"], columns["v(vrail)"], columns["v(reset_n)"], columns["v(ov_n)"]
    return {
        "trips": trips(time, ov_n, vdd, events["count_start"], events["count_stop"]),
        "latency_us": latency_us(time, rail, ov_n, vdd, trip_level, events["step"] - 1e-7, +1),
        "recovery_droop_us": latency_us(time, rail, reset_n, vdd, after=events["droop"] - 1e-7),
        "recovery_overshoot_us": latency_us(time, rail, ov_n, vdd, trip_level, events["overshoot"] - 1e-7, +1),
        "hold_clocks": hold_clocks(time, columns["v(clk)"], columns["v(xdut.above)"], ov_n, vdd),
    }


def mode_figures(columns, vdd, events):
    """Trips, latency, notch at the mode's rate, recovery latency and the V3 mean under ripple."""
    time, rail, reset_n = columns["time"], columns["v(vrail)"], columns["v(reset_n)"]
    check_mode(time, columns["v(xdut.slow)"], columns["v(xdut.fast)"], vdd,
               (events["slow"], events["fast"]), after=1e-6)
    figures = {"trips": trips(time, reset_n, vdd, events["count_start"], events["count_stop"])}
    figures["latency_us"] = latency_us(time, rail, reset_n, vdd, after=events["droop"] - 1e-7)
    instants = crossings(time, columns["v(xdut.fire)"], vdd / 2, +1)
    values = sample(time, columns["v(xdut.v3)"], instants)
    figures["notch_db"] = attenuation_db(
        instants, values,
        [(events["dc1_start"], events["dc1_stop"], events["dc1_v"]),
         (events["sine_start"], events["sine_stop"], events["sine_v"])],
        (events["sine_start"], events["sine_stop"]), events["sine_amplitude"], frequency=events["rate"])
    figures["recovery_us"] = latency_us(time, rail, reset_n, vdd, after=events["recovery"] - 1e-7)
    counted = (instants > events["count_start"]) & (instants <= events["count_stop"])
    if np.count_nonzero(counted) < 4:
        raise MeasureError("fewer than four comparator instants in the counting window")
    figures["ripple_v3_mean_v"] = float(np.mean(values[counted]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["monitor", "droop", "ripple", "threshold", "notch", "core", "dip", "mode",
                                          "overvoltage", "ov_threshold"])
    parser.add_argument("--data", default=None, help="wrdata file (default BENCH.dat in SIGNOFF_DIR)")
    parser.add_argument("--events", default="", help="name=seconds,... of the bench's stimulus")
    args = parser.parse_args(argv)
    vdd = supply_volts()
    data = args.data or run_folder() / f"{args.bench}.dat"
    events = _events(args.events) if args.events else {}
    try:
        if args.bench == "monitor":
            columns = read_wrdata(data, ["v(reset_n)", "v(clk)", "v(xdut.below)"])
            works = monitor_works(columns["time"], columns["v(reset_n)"], vdd, events)
            clocks = hold_clocks(columns["time"], columns["v(clk)"], columns["v(xdut.below)"], columns["v(reset_n)"], vdd)
            print(f"works = {works}")
            print(f"hold_clocks = {clocks}")
        elif args.bench == "droop":
            columns = read_wrdata(data, ["v(vrail)", "v(reset_n)"])
            value = latency_us(columns["time"], columns["v(vrail)"], columns["v(reset_n)"], vdd, after=events["droop"] - 1e-7)
            print(f"latency_us = {value:.4f}", flush=True)
            if "recovery" in events:
                value = latency_us(columns["time"], columns["v(vrail)"], columns["v(reset_n)"], vdd,
                                   after=events["recovery"] - 1e-7)
                print(f"recovery_us = {value:.4f}")
        elif args.bench == "mode":
            columns = read_wrdata(data, ["v(vrail)", "v(reset_n)", "v(xdut.v3)", "v(xdut.fire)",
                                         "v(xdut.slow)", "v(xdut.fast)"])
            figures = mode_figures(columns, vdd, events)
            print(f"trips = {figures['trips']}")
            print(f"latency_us = {figures['latency_us']:.4f}")
            print(f"notch_db = {figures['notch_db']:.3f}")
            print(f"recovery_us = {figures['recovery_us']:.4f}")
            print(f"ripple_v3_mean_v = {figures['ripple_v3_mean_v']:.5f}")
        elif args.bench == "overvoltage":
            columns = read_wrdata(data, ["v(vrail)", "v(reset_n)", "v(ov_n)", "v(clk)", "v(xdut.above)"])

            # An ov_n held low at the healthy 1.25 V rail is a false overvoltage
            # output, and the deck stops there, so the other figures are left out.
            if sample(columns["time"], columns["v(ov_n)"], events["count_start"]) < vdd / 2:
                print(f"measure: ov_n is low at {events['count_start'] * 1e6:.3f} us, when counting starts; "
                      "counted as one trip, and the other figures are not measured", file=sys.stderr)
                print("trips = 1")
                return
            figures = overvoltage_figures(columns, vdd, events)
            print(f"trips = {figures['trips']}")
            print(f"latency_us = {figures['latency_us']:.4f}")
            print(f"recovery_droop_us = {figures['recovery_droop_us']:.4f}")
            print(f"recovery_overshoot_us = {figures['recovery_overshoot_us']:.4f}")
            print(f"hold_clocks = {figures['hold_clocks']}")
        elif args.bench == "ov_threshold":
            columns = read_wrdata(data, ["v(vrail)", "v(ov_n)"])
            value = trip_voltage(columns["time"], columns["v(vrail)"], columns["v(ov_n)"], vdd, events["ramp"])
            print(f"trip_v = {value:.5f}")
        elif args.bench == "ripple":
            columns = read_wrdata(data, ["v(reset_n)"])
            print(f"trips = {trips(columns['time'], columns['v(reset_n)'], vdd, events['count_start'], events['count_stop'])}")
        elif args.bench == "threshold":
            columns = read_wrdata(data, ["v(vrail)", "v(reset_n)"])
            value = trip_voltage(columns["time"], columns["v(vrail)"], columns["v(reset_n)"], vdd, events["ramp"])
            print(f"trip_v = {value:.5f}")
        elif args.bench == "dip":
            columns = read_wrdata(data, ["v(vdd)", "v(vrail)", "v(reset_n)"])
            time, supply, reset_n = columns["time"], columns["v(vdd)"], columns["v(reset_n)"]
            unsafe = unsafe_us(time, supply, columns["v(vrail)"], reset_n, events["count_start"])
            print(f"unsafe_us = {unsafe:.4f}", flush=True)
            # At 1.62 V the supply never rises through its own nominal, so the
            # level sits 10 mV under it there.
            level = min(1.62, vdd - 0.01)
            release = release_after_supply_us(time, supply, reset_n, events["dip"], level)
            print(f"release_us = {release:.4f}")
        elif args.bench in ("notch", "core"):
            output, fire = ("v(xdut.v3)", "v(xdut.fire)") if args.bench == "notch" else ("v(v3)", "v(fire)")
            columns = read_wrdata(data, [output, fire])
            instants = crossings(columns["time"], columns[fire], vdd / 2, +1)
            values = sample(columns["time"], columns[output], instants)
            value = attenuation_db(
                instants, values,
                [(events["dc1_start"], events["dc1_stop"], events["dc1_v"]), (events["dc2_start"], events["dc2_stop"], events["dc2_v"])],
                (events["sine_start"], events["sine_stop"]), rail_amplitude=events["sine_amplitude"])
            print(f"attenuation_db = {value:.3f}")
    except KeyError as missing:
        raise SystemExit(f"measure: the bench gave no event {missing}")
    except MeasureError as error:
        raise SystemExit(f"measure: {error}")


if __name__ == "__main__":
    main()
