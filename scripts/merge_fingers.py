#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist"""

import argparse
import pathlib
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


def parse_mos(line, number):
    words = line.split()
    if len(words) < 6 or not MOS.match(words[5]):
        return None
    name, drain, gate, source, bulk, model = words[:6]
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"line {number}: {word!r} is not a parameter")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: {word!r} is not a number") from None
    missing = [key for key in ("w", "l", *AREAS) if key not in values]
    if missing:
        raise NetlistError(f"line {number}: {name} has no {', '.join(missing)}")
    if "nf" in values or "m" in values:
        raise NetlistError(f"line {number}: {name} is already a multi-finger device")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, **values}


def merge(text):
    """Join parallel fingers into one nf device and drop dummies shorted on one net.

    Returns the new text and the counts of devices read, written and dropped.
    """
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not supported")
    groups, order, kept = {}, [], []
    read = dropped = 0
    for number, line in enumerate(lines, start=1):
        device = parse_mos(line, number) if line[:1] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        read += 1
        nets = {device["drain"], device["gate"], device["source"], device["bulk"]}
        if len(nets) == 1:
            dropped += 1
            continue

        # Fingers share gate, bulk, model and length; drain and source may be either way round.
        key = (device["gate"], device["bulk"], device["model"], device["l"],
               frozenset((device["drain"], device["source"])))
        if key not in groups:
            groups[key] = {**device, "nf": 1}
            order.append(key)
            kept.append(key)
            continue
        group = groups[key]
        swapped = device["drain"] != group["drain"]
        group["nf"] += 1
        group["w"] += device["w"]
        group["ad"] += device["as"] if swapped else device["ad"]
        group["pd"] += device["ps"] if swapped else device["pd"]
        group["as"] += device["ad"] if swapped else device["as"]
        group["ps"] += device["pd"] if swapped else device["ps"]

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        device = groups[item]
        widths = f"w={device['w']:.6g} l={device['l']:.6g}" + (f" nf={device['nf']}" if device["nf"] > 1 else "")
        areas = " ".join(f"{key}={device[key]:.6g}" for key in AREAS)
        out.append(f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
                   f"{device['model']} {areas} {widths}")
    return "\n".join(out) + "\n", read, len(order), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        sys.exit(f"merge_fingers: no netlist {args.netlist}")
    try:
        text, read, written, dropped = merge(args.netlist.read_text())
    except NetlistError as error:
        sys.exit(f"merge_fingers: {args.netlist}: {error}")
    if not read:
        sys.exit(f"merge_fingers: {args.netlist} holds no MOS device")
    header = f"* Written by scripts/merge_fingers.py from {args.netlist.name}\n"
    args.output.write_text(header + text)
    print(f"merge_fingers: {read} MOS fingers into {written} devices, {dropped} shorted dummies dropped, "
          f"wrote {args.output}")


if __name__ == "__main__":
    main()
