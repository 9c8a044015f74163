#!/usr/bin/env python3
"""Notch residual by node"""

import argparse
import pathlib
import sys

import numpy as np

from measure import NOTCH_HZ, MeasureError, crossings, read_wrdata, run_folder, supply_volts

SINE_START = 13.5e-6
WINDOW = (15.5e-6, 23.5e-6)
BEFORE_EDGE = 1e-9
COLUMNS = ["v(xdut.v3)", "v(xdut.fire)", "v(xdut.p1)", "v(xdut.p1e)", "v(xdut.p2)", "v(xdut.tap)",
           "v(xdut.xcore.sum1)", "v(xdut.xcore.sum2)", "v(xdut.xcore.out1)",
           "v(xdut.xcore.xnet.fa_bot)", "v(xdut.xcore.xnet.c_bot)", "v(xdut.xcore.xnet.g_bot)"]


def phasor(instants, values, start=SINE_START, frequency=NOTCH_HZ):
    """Complex amplitude of the component at frequency, against sin(2 pi f (t - start)), fitted with an offset."""
    if len(instants) < 4:
        raise MeasureError(f"{len(instants)} samples are too few for a fit")
    angle = 2 * np.pi * frequency * (np.asarray(instants) - start)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(sine, cosine)


def relative_degrees(value, reference):
    return float(np.degrees(np.angle(value / reference)))


def in_window(times, window=WINDOW):
    kept = times[(times > window[0]) & (times < window[1])]
    if not len(kept):
        raise MeasureError(f"no edge between {window[0] * 1e6:g} and {window[1] * 1e6:g} us")
    return kept


def residual_figures(columns, half, window=WINDOW):
    time = columns["time"]

    def at(name, instants):
        return np.interp(instants, time, columns[name])

    fires = in_window(crossings(time, columns["v(xdut.fire)"], half, 1), window)
    p1_falls = in_window(crossings(time, columns["v(xdut.p1)"], half, -1), window)
    p1e_falls = in_window(crossings(time, columns["v(xdut.p1e)"], half, -1), window)
    p2_falls = in_window(crossings(time, columns["v(xdut.p2)"], half, -1), window)
    end1 = p1_falls - BEFORE_EDGE
    end2 = p2_falls - BEFORE_EDGE

    # phasors against the tap at the end of phase 1
    tap = phasor(end1, at("v(xdut.tap)", end1))
    if abs(tap) == 0:
        raise MeasureError("the tap carries no sine")
    v3 = phasor(fires, at("v(xdut.v3)", fires))
    sum1 = phasor(end1, at("v(xdut.xcore.sum1)", end1))
    sum2 = phasor(end1, at("v(xdut.xcore.sum2)", end1))

    # clock instants of each phase 1
    fire_after = [fire - p1_falls[p1_falls < fire][-1] for fire in fires if np.any(p1_falls < fire)]
    leads = [fall - p1e_falls[p1e_falls < fall][-1] for fall in p1_falls if np.any(p1e_falls < fall)]
    if not fire_after or not leads:
        raise MeasureError("no fire or p1e edge follows a p1 edge in the window")

    # bottom plates against the nodes they follow at the end of each phase
    plates = np.concatenate([
        at("v(xdut.xcore.xnet.fa_bot)", end1) - at("v(xdut.v3)", end1),
        at("v(xdut.xcore.xnet.c_bot)", end1) - at("v(xdut.v3)", end1),
        at("v(xdut.xcore.xnet.g_bot)", end1) - at("v(xdut.tap)", end1),
        at("v(xdut.xcore.xnet.fa_bot)", end2) - at("v(xdut.xcore.out1)", end2),
    ])
    omega = 2 * np.pi * NOTCH_HZ
    return {
        "tap_mv": abs(tap) * 1e3,
        "v3_residual_mv": abs(v3) * 1e3,
        "v3_residual_deg": relative_degrees(v3, tap),
        "sum2_residual_mv": abs(sum2) * 1e3,
        "sum2_residual_deg": relative_degrees(sum2, tap),
        "sum2_lag_ns": abs(sum2) / (abs(tap) * omega) * 1e9,
        "sum1_residual_mv": abs(sum1) * 1e3,
        "fire_after_p1_ns": float(np.mean(fire_after)) * 1e9,
        "early_lead_ns": float(np.mean(leads)) * 1e9,
        "plate_error_uv": float(np.max(np.abs(plates))) * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=None, help="wrdata file (default notch_nodes.dat in SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.data) if args.data else run_folder() / "notch_nodes.dat"
    try:
        half = supply_volts() / 2
        figures = residual_figures(read_wrdata(path, COLUMNS), half)
    except MeasureError as error:
        raise SystemExit(f"notch_residual: {error}")
    print(f"notch_residual: fitted {len(COLUMNS)} nodes from {path}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
