#!/usr/bin/env python3
"""Bias start-up after fast and slow ramps and a supply dip"""

import argparse
import pathlib
import sys

import numpy as np

from measure import MeasureError, read_wrdata, run_folder

BAND = 0.05
LOW_SUPPLY = 1.62
SUPPLY_MARGIN = 0.01
FINAL_SPAN = 10e-6
HOLD = 1e-6
CASES = ("fast", "slow", "dip")


def columns_of(case):
    return [f"v(vdd_{case})", f"v(ok_{case})", f"i(v.x{case}.vprobe)"]


def supply_threshold(supply):
    """The supply level that counts as in range.

    At a corner whose supply is 1.62 V the supply sits a few mV under it behind its
    source resistance, so the level is taken SUPPLY_MARGIN below the final supply there.
    """
    return min(LOW_SUPPLY, supply[-1] - SUPPLY_MARGIN)


def final_current(time, current, span=FINAL_SPAN):
    kept = time >= time[-1] - span
    if np.count_nonzero(kept) < 2:
        raise MeasureError(f"fewer than two samples in the last {span * 1e6:g} us")
    final = np.mean(current[kept])
    if not final > 0:
        raise MeasureError(f"the final bias current is {final * 1e6:.3g} uA, not positive")
    return final


def rising_passes(time, supply, level):
    """Times at which the supply rises through level, and the falls that end each window."""
    above = supply >= level
    rises = np.nonzero(~above[:-1] & above[1:])[0] + 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        windows.append((rise, later[0] if len(later) else len(time) - 1))
    return windows


def ready_times(time, supply, current, final, hold=HOLD):
    """Time from each rise of the supply into its range until the bias is within BAND.

    The bias counts as within the band from the first sample after which it stays there
    for hold, or up to the end of the run. A bias that never gets there counts the whole
    window up to the supply's next fall out of range.
    """
    level = supply_threshold(supply)
    windows = rising_passes(time, supply, level)
    if not windows:
        raise MeasureError(f"the supply never rises through {level:.3f} V")
    outside = np.nonzero(np.abs(current / final - 1) > BAND)[0]
    times = []
    for rise, end in windows:
        ready = time[end] - time[rise]
        for index in range(rise, end + 1):
            later = outside[outside >= index]
            if not len(later):
                ready = time[index] - time[rise]
                break
            if later[0] > index and time[later[0]] - time[index] >= hold:
                ready = time[index] - time[rise]
                break
        times.append(ready)
    return times


def flag_outside(time, supply, flag, current, final):
    """Time that the flag is high while the bias is outside BAND, from the first rise into range."""
    level = supply_threshold(supply)
    windows = rising_passes(time, supply, level)
    if not windows:
        raise MeasureError(f"the supply never rises through {level:.3f} V")
    start = windows[0][0]
    high = flag > supply / 2
    outside = np.abs(current / final - 1) > BAND
    both = (high & outside)[start:-1]
    return float(np.sum(np.diff(time[start:])[both]))


def stress_figures(path):
    names = [name for case in CASES for name in columns_of(case)]
    columns = read_wrdata(path, names)
    time = columns["time"]
    figures = {}
    worst_ready = 0.0
    worst_outside = 0.0
    for case in CASES:
        supply_name, flag_name, current_name = columns_of(case)
        supply = columns[supply_name]
        current = -columns[current_name]
        final = final_current(time, current)
        ready = ready_times(time, supply, current, final)
        outside = flag_outside(time, supply, columns[flag_name], current, final)
        print(f"startup_measure {case}: final bias {final * 1e6:.3f} uA, ready "
              + ", ".join(f"{value * 1e6:.3f}" for value in ready)
              + f" us after each rise into range, bias_ok high outside the band {outside * 1e6:.3f} us",
              file=sys.stderr)
        figures[f"{case}_ready_us"] = max(ready) * 1e6
        figures[f"{case}_ok_outside_us"] = outside * 1e6
        worst_ready = max(worst_ready, max(ready))
        worst_outside = max(worst_outside, outside)
    figures["ready_us"] = worst_ready * 1e6
    figures["ok_outside_us"] = worst_outside * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=None, help="wrdata file (default startup_stress.dat in SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.data) if args.data else run_folder() / "startup_stress.dat"
    try:
        figures = stress_figures(path)
    except MeasureError as error:
        raise SystemExit(f"startup_measure: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
