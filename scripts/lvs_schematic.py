#!/usr/bin/env python3
"""LVS schematic of the biquad core"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["biquad_core.spice", "biquad_network.spice", "opamp.spice", "tgate.spice"]


def strip_capacitors(text):
    """Drop C elements, continuation lines included, and every .include."""
    kept, dropped = [], []
    skipping = False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith("+"):
            if skipping:
                dropped[-1] += " " + line.strip()
            else:
                kept.append(line)
            continue
        skipping = word.startswith("c")
        if skipping:
            dropped.append(line.strip())
        elif not word.startswith(".include"):
            kept.append(line)
    return "\n".join(kept) + "\n", dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=ROOT / "netlist", type=pathlib.Path)
    parser.add_argument("--output", default=ROOT / "build/lvs/biquad_core.spice", type=pathlib.Path)
    args = parser.parse_args()

    # Concatenate the core and the subcircuits it uses
    parts = ["* Biquad core for LVS, written by scripts/lvs_schematic.py without the estimated wire loads\n"]
    for name in SOURCES:
        path = args.netlist / name
        if not path.is_file():
            sys.exit(f"lvs_schematic: {path} is missing")
        text, dropped = strip_capacitors(path.read_text())
        for line in dropped:
            print(f"lvs_schematic: {name}: dropped {line}")
        parts.append(f"\n* from netlist/{name}\n" + text)

    # Write the copy
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("".join(parts))
    print(f"lvs_schematic: wrote {args.output.relative_to(ROOT) if args.output.is_relative_to(ROOT) else args.output}")


if __name__ == "__main__":
    main()
