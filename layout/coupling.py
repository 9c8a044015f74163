"""Coupling capacitances of an extracted netlist"""

import re
import sys

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*$", re.IGNORECASE)

PHASE_PAIRS = [("p1", "p1b"), ("p2", "p2b"), ("p1e", "p1eb"), ("p2e", "p2eb"),
               ("p1g", "p1gb"), ("p2g", "p2gb"), ("p1eg", "p1egb"), ("p2v", "p2vb"), ("p2ev", "p2evb")]
SENSITIVE = ["sum1", "sum2", "g_top", "c_top", "fa_top", "gs1_top", "cs1_top", "fas1_top"]


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIX.get(suffix, 1.0)


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


class Netlist:
    def __init__(self, text):
        self.nets = set()
        self.coupling = {}
        for number, line in logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                self.nets.update(words[2:])
            elif head.startswith("."):
                continue
            elif head[0] == "c":
                self._capacitor(number, words)
            elif head[0] in "rdl":
                if len(words) < 4:
                    raise NetlistError(f"line {number}: too few fields: {line}")
                self.nets.update(words[1:3])
            elif head[0] in "xm":
                nodes = [word for word in words[1:] if "=" not in word][:-1]
                if not nodes:
                    raise NetlistError(f"line {number}: no nodes: {line}")
                self.nets.update(nodes)
            else:
                raise NetlistError(f"line {number}: unknown element: {line}")

    def _capacitor(self, number, words):
        if len(words) < 4:
            raise NetlistError(f"line {number}: too few fields: {' '.join(words)}")
        first, second = words[1], words[2]
        value = words[3].split("=")[-1]
        try:
            farads = spice_number(value)
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from None
        self.nets.update((first, second))
        if first == second:
            return
        key = frozenset((first, second))
        self.coupling[key] = self.coupling.get(key, 0.0) + farads

    def resolve(self, name):
        """A net by its name, or by the name it takes once flattened (x1/n as x1_n)."""
        if name in self.nets:
            return name
        flattened = [net for net in self.nets if net.endswith("_" + name) and net.startswith("x")]
        if len(flattened) == 1:
            return flattened[0]
        if not flattened:
            raise NetlistError(f"net {name} is not in the netlist")
        raise NetlistError(f"net {name} is ambiguous: {', '.join(sorted(flattened))}")

    def between(self, first, second):
        return self.coupling.get(frozenset((self.resolve(first), self.resolve(second))), 0.0)

    def net_phase_coupling(self, net, phase, complement):
        """C(net, phase) - C(net, complement) in farads."""
        return self.between(net, phase) - self.between(net, complement)


def design_lines(design):
    """Phase pairs that switch the network, and the nets they must leave alone, from the synthesis record.

    Static mode lines (kind "static") hold still while the monitor runs, so they are left out.
    """
    pairs, nets = [], ["sum1", "sum2"]
    try:
        for item in design["switches"]:
            if item["kind"] not in ("phase", "gated", "static"):
                raise NetlistError(f"switch {item['name']}: unknown kind {item['kind']!r}")
            pair = (item["enable"], item["enable_bar"])
            if item["kind"] != "static" and pair not in pairs:
                pairs.append(pair)
        for cap in design["capacitors"]:
            top = cap["netlist_nodes"][1]
            if top not in nets:
                nets.append(top)
    except (KeyError, IndexError, TypeError) as error:
        raise NetlistError(f"design record without {error}") from None
    if not pairs:
        raise NetlistError("design record has no phase switch")
    return nets, pairs


def read(path):
    with open(path) as handle:
        return Netlist(handle.read())


def table(netlist, nets=SENSITIVE, pairs=PHASE_PAIRS):
    """Net coupling in fF of each sensitive net to each phase pair."""
    return {(net, phase): netlist.net_phase_coupling(net, phase, complement) * 1e15
            for net in nets for phase, complement in pairs}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: coupling.py EXTRACTED.spice")
    rows = table(read(argv[1]))
    print("net      " + "".join(f"{phase + '-' + complement:>12}" for phase, complement in PHASE_PAIRS))
    for net in SENSITIVE:
        print(f"{net:8} " + "".join(f"{rows[(net, phase)]:12.3f}" for phase, _ in PHASE_PAIRS))


if __name__ == "__main__":
    main(sys.argv)
