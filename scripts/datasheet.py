#!/usr/bin/env python3
"""Datasheet tables and curves from a sign-off run"""

import argparse
import csv
import json
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "netlist"))

import measure  # noqa: E402
from model.inputs import load_modes, load_parameters  # noqa: E402
from model.predict import build_circuit, latency as model_latency  # noqa: E402
from model.circuit import VREF, Rail, period_before, rise  # noqa: E402
from make_divider import STRINGS  # noqa: E402

CORNERS = ("tt_027C_1v80", "ss_n40C_1v62", "ff_125C_1v98")
CORNER_LABELS = {"tt_027C_1v80": "tt 1.8 V 27 C", "ss_n40C_1v62": "ss 1.62 V -40 C", "ff_125C_1v98": "ff 1.98 V 125 C"}
TYPICAL = CORNERS[0]
COMPARED = CORNERS[:2]
FIGURE_LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")
MISSING = "not run"

# Trip and release points at the rail, vref over each string's tap fraction
CHANNELS = {"undervoltage": ("reset_n", "divider", "falling", "rising"),
            "overvoltage": ("ov_n", "divider_ov", "rising", "falling")}
DIVIDERS = {string.cell: string for string in STRINGS}
WINDOW = {channel: {"trip": VREF * DIVIDERS[cell].units / DIVIDERS[cell].trip,
                    "release": VREF * DIVIDERS[cell].units / DIVIDERS[cell].release}
          for channel, (_, cell, _, _) in CHANNELS.items()}

# Part of the overvoltage bench with the overshoot and the droop, in seconds
WINDOW_SPAN = (20.5e-6, 33.6e-6)

# Rows of the overvoltage channel: label, limit, values row, digits, unit, corners that the configuration runs
OVERVOLTAGE_ROWS = (
    ("Overvoltage latency, one edge", "1.5 us max", "ov_latency", 3, "us", COMPARED),
    ("False overvoltage trips with ripple", "0", "ov_no_false_trip", 0, "", COMPARED),
    ("Undervoltage latency after 1.40 V", "1.5 us max", "ov_recovery_droop", 3, "us", COMPARED),
    ("Overvoltage latency after 0.7 V", "1.5 us max", "ov_recovery_overshoot", 3, "us", COMPARED),
    ("ov_n hold after the rail leaves 1.40 V", "64", "ov_hold", 0, "clocks", COMPARED),
    ("OA1 settling to 0.1 %, overvoltage channel", "40 ns max", "settling_opamp1_ov", 1, "ns", CORNERS),
    ("OA2 settling to 0.1 %, overvoltage channel", "40 ns max", "settling_opamp2_ov", 1, "ns", CORNERS),
)

# Rows of the sign-off configuration and figures of the model, for each notch mode
MODES = {
    "1m": {"rate": "1 MHz", "select": "00 or 11", "notch_row": "notch", "notch": "notch_db",
           "latency_row": "latency", "latency": "latency_us", "recovery_row": "recovery",
           "recovery": "recovery_us", "trips_row": "no_false_trip", "corners": CORNERS},
    "500k": {"rate": "500 kHz", "select": "01", "notch_row": "mode_500k_notch", "notch": "notch_500k_db",
             "latency_row": "mode_500k_latency", "latency": "latency_500k_us",
             "recovery_row": "mode_500k_recovery", "recovery": "recovery_500k_us",
             "trips_row": "mode_500k_trips", "corners": COMPARED},
    "2m": {"rate": "2 MHz", "select": "10", "notch_row": "mode_2m_notch", "notch": "notch_2m_db",
           "latency_row": "mode_2m_latency", "latency": "latency_2m_us", "recovery_row": "mode_2m_recovery",
           "recovery": "recovery_2m_us", "trips_row": "mode_2m_trips", "corners": COMPARED},
}


class DatasheetError(Exception):
    pass


# Run records

def read_values(path):
    """Rows of a run's spec/values.csv as {(row, where): value}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with path.open() as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table (row, where, value)")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{reader.line_num}: not a number in row {line['row']!r}: "
                                     f"{line['value']!r}")
            values.setdefault((line["row"], line["where"]), []).append(value)
    if not values:
        raise DatasheetError(f"{path}: no rows")
    return values


def corner_value(values, row, corner):
    for (name, where), numbers in values.items():
        if name == row and where == corner:
            return numbers[0]
    return None


def three_sigma(values, row, corner):
    for (name, where), numbers in values.items():
        if name == row and where.startswith(corner) and "3sigma" in where and len(numbers) == 2:
            return min(numbers), max(numbers)
    return None


def read_figures(path):
    """The name = number lines of a bench's log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def threshold_samples(spec, corner=TYPICAL):
    folders = sorted(spec.glob(f"threshold/{corner}_sample_*"))
    samples = []
    for folder in folders:
        figures = read_figures(folder / "post.log")
        if "trip_v" not in figures:
            raise DatasheetError(f"{folder}: no trip_v")
        samples.append(figures["trip_v"])
    if len(samples) < 2:
        raise DatasheetError(f"{spec}/threshold: fewer than two mismatch samples at {corner}")
    return np.array(samples)


def ov_thresholds(spec):
    """Nominal overvoltage trip at each corner from the ov_threshold bench, None where the run lacks the bench.

    The sign-off configuration has no row on this bench, so the values table never holds it and its log is read.
    """
    found = {}
    for corner in CORNERS:
        folder = spec / f"ov_threshold/{corner}"
        if not folder.is_dir():
            found[corner] = None
            continue
        value = read_figures(folder / "post.log").get("trip_v")
        if value is None or not math.isfinite(value):
            raise DatasheetError(f"{folder / 'post.log'}: no trip_v")
        found[corner] = value
    return found


def window_run(spec, corner=TYPICAL):
    """Rail, reset_n and ov_n of the overvoltage bench over WINDOW_SPAN."""
    path = spec / f"overvoltage/{corner}/overvoltage.dat"
    try:
        columns = measure.read_wrdata(path, ["v(vrail)", "v(reset_n)", "v(ov_n)"])
    except measure.MeasureError as error:
        raise DatasheetError(f"overvoltage bench at {corner}: {error}") from None
    time = columns["time"]
    start, stop = WINDOW_SPAN
    if time[0] > start or time[-1] < stop - 1e-9:
        raise DatasheetError(f"{path}: runs from {time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us, "
                             f"short of {start * 1e6:.1f} to {stop * 1e6:.1f} us")
    inside = (time >= start) & (time <= stop)
    return {name: column[inside] for name, column in columns.items()}


# Model curves

def model_step(design, params, start, periods_before=5, periods_after=40, ideal=False, low_time=1e-6):
    """V3 at the comparator instants around a 1.20 to 1.05 V droop starting at `start`, as in the agreement bench.

    The rail recovers after `low_time`, and the divider moves to its release tap from the model's own
    reset instant on, as the transistors' divider does when reset is asserted.
    """
    if ideal:
        circuit = build_circuit(design, params, offsets=(0.0, 0.0), comparator_offset=0.0, gain_db=300.0,
                                bandwidth=math.inf)
    else:
        circuit = build_circuit(design, params)
    crossing = start + 10e-9 * (1.20 - 1.10) / (1.20 - 1.05)
    reset_time = crossing + model_latency(circuit, start)
    rail = Rail([(start, 1.20), (start + 10e-9, 1.05), (start + low_time, 1.05), (start + low_time + 10e-9, 1.20)])
    state = circuit.steady_state(1.20)
    first = period_before(start) - periods_before
    times, values = [], []
    for k in range(first + 1, first + 1 + periods_before + periods_after):
        if rise(k) >= reset_time:
            circuit.ratio = params["divider"]["release_ratio"]
        state = circuit.step(state, k, rail)
        times.append(circuit.fire_time(k))
        values.append(circuit.reading(state, k, rail))
    return np.array(times), np.array(values)


# Tables

def fmt(value, digits, unit=""):
    if value is None:
        return ""
    return f"{value:.{digits}f}" + (f" {unit}" if unit else "")


def results_rows(values, core_values, model_figures, agreement_figures, ov_trips):
    """Rows of the results table, and the overvoltage points that the run lacks."""
    missing = []

    def row(name):
        return lambda corner: corner_value(values, name, corner)

    def printed(table, name):
        return lambda corner: table.get(corner, {}).get(name)

    def channel(name, corners, found=None):
        def value(corner):
            number = corner_value(values, name, corner) if found is None else found.get(corner)
            if number is None and corner in corners:
                missing.append(f"overvoltage channel at {corner}: no {name}")
                return MISSING
            return number
        return value

    ov = {name: (label, limit, "extracted", channel(name, corners), digits, unit)
          for label, limit, name, digits, unit, corners in OVERVOLTAGE_ROWS}

    # label, limit, source, figure at a corner, digits, unit
    table = [
        ("Notch at 1 MHz", "26 dB min", "model", printed(model_figures, "notch_db"), 1, ""),
        ("Notch at 1 MHz", "26 dB min", "extracted", row("notch"), 1, ""),
        ("Notch of the core alone", "26 dB min", "core extracted", lambda corner: corner_value(core_values, "core_notch", corner), 1, ""),
        ("Latency, mean of four edges", "", "model", printed(agreement_figures, "model_latency_us"), 3, "us"),
        ("Latency, mean of four edges", "", "extracted", printed(agreement_figures, "transistor_latency_us"), 3, "us"),
        ("Model agreement", "15 % max", "model, extracted", row("model_agreement"), 1, "%"),
        ("Undervoltage latency, one edge", "1.5 us max", "extracted", row("latency"), 3, "us"),
        ov["ov_latency"],
        ("Undervoltage threshold, nominal", "", "model", printed(model_figures, "threshold_v"), 4, "V"),
        ("Undervoltage threshold sigma", "", "model", printed(model_figures, "threshold_sigma_mv"), 2, "mV"),
        None,
        ("Undervoltage threshold, nominal", "1.082 to 1.118 V", "extracted", row("trip_threshold_nominal_corners"), 4, "V"),
        ("Overvoltage threshold, nominal", "", "extracted", channel("ov_threshold run", CORNERS, ov_trips), 4, "V"),
        ("Rail noise, estimate from .noise", "", "model", printed(model_figures, "noise_rail_uv_estimate"), 0, "uV rms"),
        ("False undervoltage trips with ripple", "0", "extracted", row("no_false_trip"), 0, ""),
        ov["ov_no_false_trip"],
        ov["ov_recovery_droop"],
        ov["ov_recovery_overshoot"],
        ov["ov_hold"],
        ("OA1 settling to 0.1 %", "40 ns max", "extracted", row("settling_opamp1"), 1, "ns"),
        ("OA2 settling to 0.1 %", "40 ns max", "extracted", row("settling_opamp2"), 1, "ns"),
        ov["settling_opamp1_ov"],
        ov["settling_opamp2_ov"],
        ("OA1 phase margin", "55 deg min", "schematic", row("phase_margin_opamp1"), 1, "deg"),
        ("OA2 phase margin", "55 deg min", "schematic", row("phase_margin_opamp2"), 1, "deg"),
        ("Supply current, both channels, dividers excluded", "3.0 mA max", "extracted", row("supply_current"), 2, "mA"),
        ("Bias start-up after a 10 us ramp", "5 us max", "schematic", row("bias_startup"), 2, "us"),
    ]
    rows = []
    for entry in table:
        if entry is None:
            # the mismatch band stands at typical alone
            band = three_sigma(values, "trip_threshold", TYPICAL)
            rows.append(["Undervoltage threshold, 3 sigma of 20 samples", "1.07 to 1.13 V", "extracted",
                         f"{band[0]:.4f} to {band[1]:.4f} V" if band else "", "", ""])
            continue
        label, limit, source, figure, digits, unit = entry
        cells = []
        for corner in CORNERS:
            value = figure(corner)
            cells.append(value if isinstance(value, str) else fmt(value, digits, unit))
        rows.append([label, limit, source] + cells)
    return rows, missing


def window_rows():
    """Trip and release point of each output, with the taps that set them."""
    rows = []
    for channel, (output, cell, trip_edge, release_edge) in CHANNELS.items():
        string, points = DIVIDERS[cell], WINDOW[channel]
        rows.append([output, channel, f"{string.trip}/{string.units}", f"{points['trip']:.2f} V, rail {trip_edge}",
                     f"{string.release}/{string.units}", f"{points['release']:.2f} V, rail {release_edge}"])
    return rows


def mode_rows(mode, values, model_figures):
    """Figures of one notch mode, model against transistors, and the transistor points that the run lacks."""
    names = MODES[mode]
    missing = []

    def transistors(row):
        def value(corner):
            found = corner_value(values, row, corner)
            if found is None:
                missing.append(f"mode {mode} at {corner}: no {row}")
            return found
        return value

    def model(name):
        return lambda corner: model_figures.get(corner, {}).get(name)

    # label, limit, source, figure at a corner, digits, unit, corners where the run holds it
    run = names["corners"]
    table = [
        (f"Notch at {names['rate']}", "26 dB min", "model", model(names["notch"]), 1, "dB", CORNERS),
        (f"Notch at {names['rate']}", "26 dB min", "extracted", transistors(names["notch_row"]), 1, "dB", run),
        ("Latency, 1.20 to 1.05 V", "1.5 us max", "model", model(names["latency"]), 3, "us", CORNERS),
        ("Latency, 1.20 to 1.05 V", "1.5 us max", "extracted", transistors(names["latency_row"]), 3, "us", run),
        ("Recovery, 1.40 to 1.05 V", "1.5 us max", "model", model(names["recovery"]), 3, "us", CORNERS),
        ("Recovery, 1.40 to 1.05 V", "1.5 us max", "extracted", transistors(names["recovery_row"]), 3, "us", run),
        ("False trips with ripple", "0", "extracted", transistors(names["trips_row"]), 0, "", run),
    ]
    rows = []
    for label, limit, source, figure, digits, unit, corners in table:
        cells = []
        for corner in CORNERS:
            value = figure(corner) if corner in corners else None
            if value is None and source == "extracted" and corner in corners:
                cells.append(MISSING)
            else:
                cells.append(fmt(value, digits, unit))
        rows.append([label, limit, source] + cells)
    return rows, missing


def notch_comparison(values, model_figures):
    """Model against transistor notch of every mode at tt and ss, with the difference in dB."""
    rows = []
    for mode, names in MODES.items():
        row = [names["rate"]]
        for corner in COMPARED:
            model = model_figures.get(corner, {}).get(names["notch"])
            transistors = corner_value(values, names["notch_row"], corner)
            row += [fmt(model, 1, "dB") or MISSING, fmt(transistors, 1, "dB") or MISSING,
                    f"{model - transistors:+.1f} dB" if model is not None and transistors is not None else ""]
        rows.append(row)
    return rows


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


# Plots

def plot_response(path, model_record, values, agreement_data, design, params, droop_start):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    response = model_record["response"]
    frequency = np.array(response["frequency_hz"]) / 1e6
    default = next(mode for mode, record in response["modes"].items() if record["default"])
    record = response["modes"][default]
    left.semilogx(frequency, record["ideal_db"], label="ideal H(z)", color="0.6")
    left.semilogx(frequency, record["model_db"], label="model, tt", color="C0")
    for corner, marker in zip(CORNERS, "os^"):
        attenuation = corner_value(values, "notch", corner)
        if attenuation is not None:
            left.plot([1.0], [-attenuation], marker, label=f"transistors, {corner[:2]}", color="C3")
    left.set_xlabel("frequency (MHz)")
    left.set_ylabel("gain against DC (dB)")
    left.set_ylim(-80, 10)
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7)

    columns = agreement_data
    instants = measure.crossings(columns["time"], columns["v(xdut.fire)"], 0.9, +1)
    window = (instants > droop_start - 0.5e-6) & (instants < droop_start + 3.5e-6)
    transistor = measure.sample(columns["time"], columns["v(xdut.v3)"], instants[window]) - 0.6
    times, modelled = model_step(design, params, droop_start)
    _, ideal = model_step(design, params, droop_start, ideal=True)
    right.plot((instants[window] - droop_start) * 1e6, transistor * 1e3, "o", markersize=3, color="C3", label="transistors, extracted core")
    right.plot((times - droop_start) * 1e6, modelled * 1e3, "-", color="C0", label="model")
    right.plot((times - droop_start) * 1e6, ideal * 1e3, "--", color="0.6", label="ideal op-amps")
    right.axhline(0, color="k", linewidth=0.5)
    right.set_xlabel("time from the droop edge (us)")
    right.set_ylabel("V3 - vref at the comparator instant (mV)")
    right.set_xlim(-0.5, 3.5)
    right.grid(True, alpha=0.3)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_modes(path, model_records, values, rates):
    """Each mode's model response at tt and ss, with the transistor notch at its rate where the run holds it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(MODES), figsize=(10, 3.2), sharey=True)
    for axis, (mode, names) in zip(axes, MODES.items()):
        for corner, colour in zip(COMPARED, ("C0", "C1")):
            record = model_records.get(corner)
            if record is None or mode not in record["response"]["modes"]:
                continue
            curve = record["response"]["modes"][mode]
            axis.semilogx(np.array(record["response"]["frequency_hz"]) / 1e6, curve["model_db"],
                          color=colour, label=f"model, {corner[:2]}")
        notch_hz = rates[mode]
        for corner, marker in zip(COMPARED, "os"):
            attenuation = corner_value(values, names["notch_row"], corner)
            if attenuation is not None:
                axis.plot([notch_hz / 1e6], [-attenuation], marker, color="C3", label=f"transistors, {corner[:2]}")
        axis.set_title(f"notch_sel {names['select']}, {names['rate']}", fontsize=9)
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylim(-90, 10)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("gain against DC (dB)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)



def plot_droop(path, droop_runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    for corner, columns in droop_runs.items():
        time = (columns["time"] - 10e-6) * 1e6
        top.plot(time, columns["v(vrail)"], label=corner[:2])
        bottom.plot(time, columns["v(reset_n)"], label=corner[:2])
    top.axhline(1.10, color="k", linewidth=0.5)
    top.set_ylabel("vrail (V)")
    bottom.set_ylabel("reset_n (V)")
    bottom.set_xlabel("time from the droop edge (us)")
    bottom.set_xlim(-0.3, 1.5)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="right")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_threshold(path, samples, model_figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3))
    axis.hist(samples, bins=10, color="C3", alpha=0.8, label=f"transistors, {len(samples)} samples")
    mean, sigma = float(np.mean(samples)), float(np.std(samples, ddof=1))
    for value in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(value, color="C3", linestyle="--", linewidth=1)
    if model_figures:
        for value in (model_figures["threshold_low_v"], model_figures["threshold_high_v"]):
            axis.axvline(value, color="C0", linestyle=":", linewidth=1.5)
        axis.plot([], [], color="C0", linestyle=":", label="model, 3 sigma")
    for value in (1.07, 1.13):
        axis.axvline(value, color="k", linewidth=1.5)
    axis.plot([], [], color="C3", linestyle="--", label="transistors, 3 sigma")
    axis.set_xlabel("trip threshold (V)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_window(path, columns):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 4.4), sharex=True,
                                                 gridspec_kw={"height_ratios": (2, 1, 1)})
    time = columns["time"] * 1e6
    top.plot(time, columns["v(vrail)"], color="C0", label="vrail")
    for (channel, points), colour in zip(WINDOW.items(), ("C3", "C1")):
        for point, style in (("trip", "-"), ("release", "--")):
            top.axhline(points[point], color=colour, linestyle=style, linewidth=0.8,
                        label=f"{channel} {point}, {points[point]:.2f} V")
    middle.plot(time, columns["v(reset_n)"], color="C3")
    bottom.plot(time, columns["v(ov_n)"], color="C1")
    top.set_ylabel("vrail (V)")
    middle.set_ylabel("reset_n (V)")
    bottom.set_ylabel("ov_n (V)")
    bottom.set_xlabel("time in the overvoltage bench (us)")
    bottom.set_xlim(WINDOW_SPAN[0] * 1e6, WINDOW_SPAN[1] * 1e6)
    top.legend(fontsize=6, loc="lower left")
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build/signoff/nag_droop"), help="whole-monitor sign-off run folder")
    parser.add_argument("--core-run", default=str(ROOT / "build/signoff/biquad_core"), help="core sign-off run folder")
    parser.add_argument("--label", required=True, help="the run's name in the datasheet, e.g. its commit")
    parser.add_argument("--design", default=str(ROOT / "build/design/biquad.json"))
    parser.add_argument("--template", default=str(ROOT / "doc/datasheet.rst.in"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        run, core_run, out = pathlib.Path(args.run), pathlib.Path(args.core_run), pathlib.Path(args.out)
        spec = run / "spec"

        # read the runs
        print(f"datasheet: reading {spec}", flush=True)
        values = read_values(spec / "values.csv")
        core_values = read_values(core_run / "spec/values.csv")
        model_figures = {corner: read_figures(spec / f"model/{corner}/command.log") for corner in CORNERS}
        agreement_figures = {corner: read_figures(spec / f"agreement/{corner}/command.log") for corner in CORNERS}
        model_records = {corner: json.loads((spec / f"model/{corner}/model.json").read_text()) for corner in COMPARED}
        model_record = model_records[TYPICAL]
        params = load_parameters(spec / f"model/{TYPICAL}/params.json")
        designs = load_modes(args.design)
        design = designs[0]
        rates = {item.mode: item.notch_hz for item in designs}
        if sorted(rates) != sorted(MODES):
            raise DatasheetError(f"{args.design}: modes {sorted(rates)}, the datasheet knows {sorted(MODES)}")
        samples = threshold_samples(spec)
        droop_runs = {corner: measure.read_wrdata(spec / f"droop/{corner}/droop.dat", ["v(vrail)", "v(reset_n)"]) for corner in CORNERS}
        window = window_run(spec)
        ov_trips = ov_thresholds(spec)
        agreement_data = measure.read_wrdata(spec / f"agreement/{TYPICAL}/agreement.dat",
                                             ["v(vrail)", "v(reset_n)", "v(xdut.v3)", "v(xdut.fire)"])

        # draw the curves
        print("datasheet: drawing the curves", flush=True)
        import agreement
        plot_response(out / "datasheet_response.png", model_record, values, agreement_data, design, params,
                      agreement.droop_times()[0])
        plot_modes(out / "datasheet_modes.png", model_records, values, rates)
        plot_droop(out / "datasheet_droop.png", droop_runs)
        plot_threshold(out / "datasheet_threshold.png", samples, model_figures[TYPICAL])
        plot_window(out / "datasheet_window.png", window)

        # tabulate the results, and say which overvoltage points the run lacks
        header = ["Figure", "Limit", "Source"] + [CORNER_LABELS[corner] for corner in CORNERS]
        results, results_lacking = results_rows(values, core_values, model_figures, agreement_figures, ov_trips)
        table = rst_table(header, results)
        for line in results_lacking:
            print(f"datasheet: missing transistor point, {line}", flush=True)
        results_gaps = ("Every point of the overvoltage channel is in this run." if not results_lacking else
                        "This run lacks these points of the overvoltage channel, which the table marks "
                        + f'"{MISSING}":\n\n' + "\n".join(f"- {line}" for line in results_lacking))

        # tabulate each mode, and say which transistor points the run lacks
        mode_tables, missing = [], []
        for mode, names in MODES.items():
            rows, lacking = mode_rows(mode, values, model_figures)
            missing += lacking
            mode_tables.append(f"notch_sel {names['select']}, {names['rate']}:\n\n" + rst_table(header, rows))
        for line in missing:
            print(f"datasheet: missing transistor point, {line}", flush=True)
        comparison = rst_table(["Mode"] + [f"{CORNER_LABELS[corner]}, {source}" for corner in COMPARED
                                           for source in ("model", "extracted", "difference")],
                               notch_comparison(values, model_figures))
        gaps = ("Every transistor point of the modes is in this run." if not missing else
                "This run lacks these transistor points, which the tables mark " + f'"{MISSING}":\n\n'
                + "\n".join(f"- {line}" for line in missing))

        # fill the template
        template = pathlib.Path(args.template).read_text()
        points = {f"{prefix}_{point}": f"{WINDOW[channel][point]:.2f}"
                  for prefix, channel in (("uv", "undervoltage"), ("ov", "overvoltage")) for point in ("trip", "release")}
        window_table = rst_table(["Output", "Channel", "Trip tap", "Trip", "Release tap", "Release"], window_rows())
        text = template.format(run=args.label, window=window_table, results=table, results_missing=results_gaps,
                               samples=len(samples), modes="\n\n".join(mode_tables), comparison=comparison,
                               missing=gaps, sample_mean=f"{np.mean(samples):.4f}",
                               sample_sigma=f"{np.std(samples, ddof=1) * 1e3:.2f}", **points)
        (out / "datasheet.rst").write_text(
            f".. Generated by scripts/datasheet.py from doc/datasheet.rst.in and the sign-off run of {args.label}.\n\n" + text)
        print(f"datasheet: wrote {out / 'datasheet.rst'} and five plots", flush=True)
    except (DatasheetError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        raise SystemExit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
