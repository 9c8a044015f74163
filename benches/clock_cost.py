#!/usr/bin/env python3
"""Transient cost per clock period from an ngspice log"""

import argparse
import math
import os
import pathlib
import re
import sys

STATISTICS = {
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "seconds": "Transient analysis time",
}
NUMBER = r"([-+0-9.eE]+)"


class CostError(Exception):
    pass


def value_of(text, label):
    """The one number printed as 'label = number', which must be finite."""
    found = re.findall(rf"^{re.escape(label)}\s*=\s*{NUMBER}\s*$", text, re.MULTILINE)
    if not found:
        raise CostError(f"the log has no '{label}' line")
    if len(found) > 1:
        raise CostError(f"the log has {len(found)} '{label}' lines, so the run is ambiguous")
    try:
        value = float(found[0])
    except ValueError:
        raise CostError(f"'{label}' is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or value < 0:
        raise CostError(f"'{label}' is {value}")
    return value


def cost_per_period(text):
    """Accepted and rejected timepoints and transient CPU per clock period."""
    periods = value_of(text, "periods")
    if periods < 1:
        raise CostError(f"the run covers {periods} periods, fewer than one")
    statistics = {name: value_of(text, label) for name, label in STATISTICS.items()}
    if statistics["accepted"] < 1:
        raise CostError("the transient accepted no timepoint")
    accepted = statistics["accepted"] / periods
    rejected = statistics["rejected"] / periods
    return {
        "accepted_per_period": accepted,
        "rejected_per_period": rejected,
        "timepoints_per_period": accepted + rejected,
        "cpu_ms_per_period": statistics["seconds"] / periods * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", default=None, help="ngspice log (default run.log in SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    log = pathlib.Path(args.log) if args.log else pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    print(f"clock_cost: reading {log}", file=sys.stderr)
    try:
        figures = cost_per_period(log.read_text(errors="replace"))
    except (OSError, CostError) as error:
        raise SystemExit(f"clock_cost: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
