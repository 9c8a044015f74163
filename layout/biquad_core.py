# Biquad core layout

import argparse
import json
import math
import pathlib
import random
import sys

import klayout.db as db

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from devices import LAYERS, cuts, grow, label, snap, tgate, um  # noqa: E402
from devices import rect as box  # noqa: E402
from opamp import opamp  # noqa: E402


# array pitch parts
PLATE = 0.2             # met3 bottom plate beyond capm, as devices.mim draws it
TOP_TRACK = 1.3         # met4, wide enough to land a via4
TOP_PITCH = 2.5         # a wide gap keeps the summing-node load down
BOTTOM_TRACK = 0.5      # met2
BOTTOM_PITCH = 0.9
STUB_CLEAR = 1.5        # bottom-plate stub end to the next row's plate
BAND = 1.0              # met3 ring that ties the dummies to vref
BUS = 0.8               # met3 buses outside the array
BUS_PITCH = 1.3
SUM_GAP = 2.0           # extra room either side of a summing-node bus
RAIL = 0.6              # phase rails on met3
RAIL_PITCH = 1.2
SUPPLY = 0.8            # met1 supply rails
PHASE_ORDER = [("p1e", "p1eb"), ("p2e", "p2eb"), ("p1eg", "p1egb"), ("p2ev", "p2evb")]
BOTTOM_PHASE_ORDER = [("p1", "p1b"), ("p2", "p2b"), ("p1g", "p1gb"), ("p2g", "p2gb"), ("p2v", "p2vb"),
                      ("slow", "slowb"), ("fast", "fastb")]
PORTS = ("vin out2 vref ib1 ib2 p1 p1b p2 p2b p1e p1eb p2e p2eb p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb "
         "fast fastb slow slowb clr clrb vdd vss").split()


# cut size, spacing, enclosure by the metal below and above
CUT = {
    ("met1", "met2"): ("via1", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.065),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09, 0.065),
    ("met4", "met5"): ("via4", 0.80, 0.80, 0.19, 0.31),
}
METALS = ["met1", "met2", "met3", "met4", "met5"]
MIN_PAD = {"met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5, "met5": 1.6}


def stack(cell, low, high, x, y, width=0.0, height=0.0):
    """Vias from one metal up to another, centred on (x, y), with a pad on every level."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for lower, upper in zip(levels, levels[1:]):
        name, size, space, below, above = CUT[(lower, upper)]
        margin = max(below, above)
        w = max(width, size + 2 * margin)
        h = max(height, size + 2 * margin)
        cuts(cell, name, (x - w / 2 + margin, y - h / 2 + margin, x + w / 2 - margin, y + h / 2 - margin), size, space)
        for metal in (lower, upper):
            pad = max(MIN_PAD[metal], w), max(MIN_PAD[metal], h)
            box(cell, metal, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)


def hline(cell, layer, x1, x2, y, width):
    return box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vline(cell, layer, x, y1, y2, width):
    return box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def centre(shape):
    return (shape[0] + shape[2]) / 2, (shape[1] + shape[3]) / 2


def mim(cell, x0, y0, w, l, hole=None):
    """cap_mim_m3_1 as devices.mim draws it, with no via3 under an optional hole.

    Magic cannot hold a via4 on top of the capm contact, so the jumper's via4 gets a
    hole in the via3 array.
    """
    capm = box(cell, "capm", x0, y0, x0 + w, y0 + l)
    bottom = box(cell, "met3", *grow(capm, PLATE))
    x1, y1, x2, y2 = grow(capm, -0.4)
    nx, ny = int((x2 - x1 - 0.2) / 0.4 + 1e-6) + 1, int((y2 - y1 - 0.2) / 0.4 + 1e-6) + 1
    left = snap((x1 + x2 - (nx - 1) * 0.4 - 0.2) / 2)
    low = snap((y1 + y2 - (ny - 1) * 0.4 - 0.2) / 2)
    for i in range(nx):
        for j in range(ny):
            cut = (left + i * 0.4, low + j * 0.4, left + i * 0.4 + 0.2, low + j * 0.4 + 0.2)
            if hole and cut[2] > hole[0] and cut[0] < hole[2] and cut[3] > hole[1] and cut[1] < hole[3]:
                continue
            box(cell, "via3", *cut)
    top = box(cell, "met4", *grow(capm, -0.195))
    return top, bottom


# common-centroid arrangement

def pieces_of(capacitors):
    fractions, whole, unit = [], {}, None
    for cap in capacitors:
        count = cap["instances"]["units"]
        shapes = [tuple(shape) for shape in cap["instances"]["shapes"]]
        whole[cap["name"]] = count
        if count:
            unit = shapes[0]
        fractions += [(cap["name"], shape) for shape in shapes[count:]]
    if unit is None:
        raise SystemExit("biquad_core: no capacitor has a whole unit to size the array")
    return fractions, whole, unit


def pair_pieces(capacitors):
    """Pieces in groups of two for mirrored slots, the fractional groups first.

    A capacitor's whole units go in pairs; a fractional piece left over takes an odd
    whole unit, odd units left over are paired with each other, and a lone piece
    faces a dummy.
    """
    fractions, whole, unit = pieces_of(capacitors)
    values = {cap["name"]: cap["units"] for cap in capacitors}
    fractions.sort(key=lambda item: (-item[1][0] * item[1][1], item[0]))
    left = dict(whole)
    inner = []
    while len(fractions) >= 2:
        inner.append((fractions.pop(0), fractions.pop(0)))
    if fractions:
        name, shape = fractions.pop()
        odd = [other for other in sorted(left, key=lambda k: (k != name, values[k])) if left[other] % 2]
        if odd:
            left[odd[0]] -= 1
            inner.append(((name, shape), (odd[0], unit)))
        else:
            inner.append(((name, shape), None))
    outer = []
    singles = [(name, unit) for name in sorted(left, key=lambda k: (values[k], k)) if left[name] % 2]
    while len(singles) >= 2:
        outer.append((singles.pop(0), singles.pop(0)))
    if singles:
        outer.append((singles.pop(), None))
    for name in sorted(left, key=lambda k: (values[k], k)):
        outer += [((name, unit), (name, unit))] * (left[name] // 2)
    return inner, outer, unit


def grid_shapes(slots):
    """Grids of the smallest even slot count that holds every piece, near square."""
    shapes = [(columns * rows, columns, rows) for columns in range(1, 64) for rows in (columns - 1, columns, columns + 1)
              if rows > 0 and columns * rows >= slots and columns * rows % 2 == 0]
    fewest = min(shape[0] for shape in shapes)
    return [(columns, rows) for count, columns, rows in shapes if count == fewest]


def mirrored_pairs(columns, rows):
    """Pairs of slots mirrored through the centre, innermost first."""
    half_c, half_r = (columns - 1) / 2, (rows - 1) / 2
    slots = [(c, r) for c in range(columns) for r in range(rows)]
    pairs, seen = [], set()
    for c, r in sorted(slots, key=lambda s: (round(math.hypot(s[0] - half_c, s[1] - half_r), 6),
                                             math.atan2(s[1] - half_r, s[0] - half_c))):
        if (c, r) in seen:
            continue
        mirror = (columns - 1 - c, rows - 1 - r)
        seen.update({(c, r), mirror})
        pairs.append(((c, r), mirror))
    return pairs


def layout_cost(placed, nodes, columns, rows):
    """Array area from its busiest column and row, then all tracks, then the centroid spread."""
    column_nets = [set() for _ in range(columns)]
    row_nets = [set() for _ in range(rows)]
    moments = {}
    for (c, r), item in placed.items():
        bottom, top = nodes[item[0]] if item else ("vref", "vref")
        column_nets[c].add(top)
        row_nets[r].add(bottom)
        if item:
            area = item[1][0] * item[1][1]
            total = moments.setdefault(item[0], [0.0, 0.0, 0.0])
            total[0] += area
            total[1] += area * (c - (columns - 1) / 2)
            total[2] += area * (r - (rows - 1) / 2)
    spread = sum(math.hypot(x / area, y / area) for area, x, y in moments.values())
    tracks = max(len(nets) for nets in column_nets)
    rails = max(len(nets) for nets in row_nets)
    width = columns * (tracks * TOP_PITCH + 10.65)
    height = rows * (rails * BOTTOM_PITCH + 12.15)
    return (round(width * height, 3), sum(map(len, column_nets)) + sum(map(len, row_nets)), round(spread, 6))


def arrange(capacitors, starts=40):
    """Grid slot of every piece, each capacitor about the common centroid.

    The fractional groups take the slots next to the centre and the whole-unit
    groups the rest. From a fixed set of shuffled starts, groups are swapped within
    their class and turned end for end while that shrinks the array, shortens its
    wiring or brings the centroids closer.
    """
    inner, outer, unit = pair_pieces(capacitors)
    nodes = {cap["name"]: cap["netlist_nodes"] for cap in capacitors}
    rng = random.Random(1)
    best = None
    for columns, rows in grid_shapes(2 * (len(inner) + len(outer))):
        pairs = mirrored_pairs(columns, rows)
        filler = [(None, None)] * (len(pairs) - len(inner) - len(outer))
        classes = [range(len(inner)), range(len(inner), len(pairs))]

        def place(order):
            placed = {}
            for (first, second), group in zip(pairs, order):
                placed[first], placed[second] = group
            return placed

        for start in range(starts):
            first, second = list(inner), outer + filler
            if start:
                rng.shuffle(first)
                rng.shuffle(second)
            order = first + second
            cost = layout_cost(place(order), nodes, columns, rows)
            improved = True
            while improved:
                improved = False
                for members in classes:
                    for i in members:
                        for j in members:
                            if j < i:
                                continue
                            trial = list(order)
                            if i == j:
                                trial[i] = (trial[i][1], trial[i][0])
                            else:
                                trial[i], trial[j] = trial[j], trial[i]
                            trial_cost = layout_cost(place(trial), nodes, columns, rows)
                            if trial_cost < cost:
                                order, cost, improved = trial, trial_cost, True
            if best is None or cost < best[0]:
                best = (cost, columns, rows, place(order))
    _, columns, rows, placed = best
    return columns, rows, placed, unit


# array

class Array:
    def __init__(self, cell, capacitors):
        self.cell = cell
        self.columns, self.rows, placed, unit = arrange(capacitors)
        self.unit = max(unit)
        nodes = {cap["name"]: cap["netlist_nodes"] for cap in capacitors}

        # give every piece its nets
        self.pieces = []
        for (c, r), item in placed.items():
            if item is None:
                self.pieces.append({"slot": (c + 1, r + 1), "shape": unit, "cap": None, "bottom": "vref", "top": "vref"})
                continue
            name, shape = item
            bottom, top = nodes[name]
            self.pieces.append({"slot": (c + 1, r + 1), "shape": shape, "cap": name, "bottom": bottom, "top": top})

        # order the buses from the ring outwards
        tops = {p["top"] for p in self.pieces}
        bottoms = {p["bottom"] for p in self.pieces}
        self.top_nets = ["vref", "sum2", "sum1"]
        self.top_nets += sorted(tops - set(self.top_nets) - {"out1", "out2"}) + ["out1", "out2"]
        self.bottom_nets = ["vref"] + sorted(bottoms - {"vref", "vin", "out1", "out2"}) + ["vin", "out1", "out2"]

        # size the channels for the busiest column and row
        self.column_nets = {c: sorted({p["top"] for p in self.pieces if p["slot"][0] == c}, key=self.top_order)
                            for c in range(1, self.columns + 1)}
        self.row_nets = {r: sorted({p["bottom"] for p in self.pieces if p["slot"][1] == r}, key=self.bottom_order)
                         for r in range(1, self.rows + 1)}
        tracks = max(len(nets) for nets in self.column_nets.values())
        rails = max(len(nets) for nets in self.row_nets.values())
        plate = self.unit + 2 * PLATE
        self.pitch_x = snap(plate + tracks * TOP_PITCH + 0.4)
        self.pitch_y = snap(plate + 0.4 + rails * BOTTOM_PITCH + STUB_CLEAR)

    def top_order(self, net):
        return self.top_nets.index(net)

    def bottom_order(self, net):
        return self.bottom_nets.index(net)

    def centre(self, c, r):
        return c * self.pitch_x, r * self.pitch_y

    def draw(self):
        cell, columns, rows, half = self.cell, self.columns, self.rows, self.unit / 2
        self.top_tracks, self.bottom_tracks = {}, {}

        # draw the dummy ring
        for c in range(columns + 2):
            for r in range(rows + 2):
                if 1 <= c <= columns and 1 <= r <= rows:
                    continue
                x, y = self.centre(c, r)
                mim(cell, x - half, y - half, self.unit, self.unit)
                if r in (0, rows + 1):
                    outward = 1 if r else -1
                    edge = y + outward * (half + PLATE)
                    box(cell, "met4", x - 0.5, y + outward * (half - 0.5), x + 0.5, edge + outward * (BAND - 0.2))
                    cuts(cell, "via3", (x - 0.1, edge + outward * 0.4, x + 0.1, edge + outward * 0.6), 0.2, 0.2)
                else:
                    outward = 1 if c else -1
                    edge = x + outward * (half + PLATE)
                    box(cell, "met4", x + outward * (half - 0.5), y - 0.5, edge + outward * (BAND - 0.2), y + 0.5)
                    cuts(cell, "via3", (edge + outward * 0.4, y - 0.1, edge + outward * 0.6, y + 0.1), 0.2, 0.2)
        x1, y1 = self.centre(0, 0)
        x2, y2 = self.centre(columns + 1, rows + 1)
        inner = (x1 - half - PLATE, y1 - half - PLATE, x2 + half + PLATE, y2 + half + PLATE)
        outer = grow(inner, BAND)
        self.band = outer
        box(cell, "met3", outer[0], outer[1], outer[2], inner[1])
        box(cell, "met3", outer[0], inner[3], outer[2], outer[3])
        box(cell, "met3", outer[0], inner[1], inner[0], inner[3])
        box(cell, "met3", inner[2], inner[1], outer[2], inner[3])

        # draw the pieces
        for piece in self.pieces:
            c, r = piece["slot"]
            x, y = self.centre(c, r)
            w, l = piece["shape"]
            x0, y0 = snap(x - w / 2), snap(y - l / 2)
            piece["capm"] = (x0, y0, x0 + w, y0 + l)
            piece["jumper"] = (x0 + w - 1.0, y)
            hole = grow((x0 + w - 1.4, y - 0.4, x0 + w - 0.6, y + 0.4), 0.6)
            piece["patch"], piece["plate"] = mim(cell, x0, y0, w, l, hole)

        # jump each top plate on met5 to its met4 track on the right
        for c in range(1, columns + 1):
            x, _ = self.centre(c, 0)
            for index, net in enumerate(self.column_nets[c]):
                track_x = x + half + 0.205 + TOP_TRACK / 2 + index * TOP_PITCH
                members = [p for p in self.pieces if p["slot"][0] == c and p["top"] == net]
                low = min(self.centre(c, p["slot"][1])[1] for p in members) - 0.8
                self.top_tracks.setdefault(net, []).append((track_x, low))
                for piece in members:
                    via_x, y = piece["jumper"]
                    cuts(cell, "via4", (via_x - 0.4, y - 0.4, via_x + 0.4, y + 0.4), 0.8, 0.8)
                    cuts(cell, "via4", (track_x - 0.4, y - 0.4, track_x + 0.4, y + 0.4), 0.8, 0.8)
                    box(cell, "met5", via_x - 0.8, y - 0.8, track_x + 0.8, y + 0.8)

        # drop each bottom plate on met3 to its met2 track below
        for r in range(1, rows + 1):
            _, y = self.centre(0, r)
            for index, net in enumerate(self.row_nets[r]):
                track_y = y - half - PLATE - 0.4 - BOTTOM_TRACK / 2 - index * BOTTOM_PITCH
                members = [p for p in self.pieces if p["slot"][1] == r and p["bottom"] == net]
                right = max(self.centre(p["slot"][0], r)[0] for p in members) + 0.5
                self.bottom_tracks.setdefault(net, []).append((track_y, right))
                for piece in members:
                    x, _ = self.centre(piece["slot"][0], r)
                    box(cell, "met3", x - 0.5, track_y - BOTTOM_TRACK / 2, x + 0.5, piece["plate"][1])
                    cuts(cell, "via2", (x - 0.3, track_y - 0.1, x + 0.3, track_y + 0.1), 0.2, 0.2)


# instances

def place(top, cell, x, y, rotation=0):
    trans = db.DCplxTrans(1.0, rotation, False, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def moved(trans, shape):
    result = trans * db.DBox(*shape)
    return (result.left, result.bottom, result.right, result.top)


def switch_cell(layout, item):
    """Drawn gate of a switch record, standard or low-threshold as the synthesis chose."""
    if item["cell"] not in ("tgate", "tgate_lvt"):
        raise SystemExit(f"biquad_core: {item['name']} uses {item['cell']}, which has no layout")
    return tgate(layout, item["wn"], item["wp"], item["length_n"], item["length_p"], item["cell"] == "tgate_lvt")


def row_lines(switches, order, where):
    """Phase or mode lines that a group of switches uses, each beside its complement."""
    used = {net for item in switches for net in (item["enable"], item["enable_bar"])}
    lines = [net for pair in order for net in pair if used & set(pair)]
    unknown = used - set(lines)
    if unknown:
        raise SystemExit(f"biquad_core: no place for {', '.join(sorted(unknown))} on the {where} rails")
    return lines


def clear_of(blocked, x, half):
    """True where a met4 riser of the given half width keeps its spacing to every blocked span."""
    return all(x + half + 0.3 <= low or x - half - 0.3 >= high for low, high in blocked)


def build(layout, design):
    top = layout.create_cell("biquad_core")
    array = Array(top, design["capacitors"])
    array.draw()
    band = array.band
    switches = {item["name"]: item for item in design["switches"]}
    clear = {"xclr1": {"a": "sum1", "b": "out1"}, "xclr2": {"a": "sum2", "b": "out2"}}
    for name, item in clear.items():
        item.update(name=name, enable="clr", enable_bar="clrb", wn=2.0, wp=4.0, plate=None,
                    cell="tgate", length_n=0.15, length_p=0.15)

    # place the op-amps with their pins facing the array
    amp, amp_ports = opamp(layout)
    amp_box = amp.dbbox()
    # Each summing-node lane runs beside its own capacitor's output lane.
    lane_x = {net: band[2] + 1.5 + index * 2.5 for index, net in enumerate(["out1", "sum1", "sum2", "out2"])}
    amp_left = max(lane_x.values()) + 2.0
    amps = {}
    y = band[3] - 1.0
    for name in ("xoa2", "xoa1"):
        trans = db.DCplxTrans(1.0, 270, False, amp_left - amp_box.bottom, y + amp_box.left)
        top.insert(db.DCellInstArray(amp.cell_index(), trans))
        amps[name] = {key: moved(trans, value[1]) for key, value in amp_ports.items()}
        y -= amp_box.width() + 3.0
    amp_right = amp_left + amp_box.height()
    riser_x = amp_right + 2.0

    # stack the buses of the top plates above the ring
    # The vref bus lies on the ring, so the two are one piece of met3.
    bus_y = {"vref": band[3] + BUS / 2}
    previous = "vref"
    for net in array.top_nets[1:]:
        gap = SUM_GAP if "sum" in (net[:3], previous[:3]) else 0.0
        bus_y[net] = bus_y[previous] + BUS_PITCH + gap
        previous = net
    bus_top = max(bus_y.values()) + BUS / 2
    top_bus_span = {net: [math.inf, -math.inf] for net in array.top_nets}

    def reach(net, x1, x2):
        span = top_bus_span[net]
        span[0], span[1] = min(span[0], x1), max(span[1], x2)

    # run the top-plate tracks up to their buses
    for net, tracks in array.top_tracks.items():
        for x, low in tracks:
            vline(top, "met4", x, low, bus_y[net] + BUS / 2, TOP_TRACK)
            cuts(top, "via3", (x - 0.45, bus_y[net] - 0.2, x + 0.45, bus_y[net] + 0.2), 0.2, 0.2)
            reach(net, x - TOP_TRACK / 2, x + TOP_TRACK / 2)

    # run the bottom-plate tracks out to buses left of the ring
    bus_x = {"vref": band[0] - BUS / 2}
    for index, net in enumerate(array.bottom_nets[1:]):
        bus_x[net] = band[0] - BUS - 0.4 - BUS / 2 - index * BUS_PITCH
    bus_left = min(bus_x.values()) - BUS / 2
    left_bus_span = {net: [math.inf, -math.inf] for net in array.bottom_nets}

    def reach_left(net, y1, y2):
        if net not in left_bus_span:
            raise SystemExit(f"biquad_core: {net} has no bus left of the array")
        span = left_bus_span[net]
        span[0], span[1] = min(span[0], y1), max(span[1], y2)

    for net, tracks in array.bottom_tracks.items():
        for y, right in tracks:
            hline(top, "met2", bus_x[net] - 0.4, right, y, BOTTOM_TRACK)
            cuts(top, "via2", (bus_x[net] - 0.3, y - 0.1, bus_x[net] + 0.3, y + 0.1), 0.2, 0.2)
            reach_left(net, y - 0.4, y + 0.4)

    # bring the summing nodes and outputs to the op-amp pins
    pin_end = {name: {net: pins[net][0] for net in ("inp", "inn", "out")} for name, pins in amps.items()}
    lowest = band[1] - 1.5
    bottom_run = {"out1": lowest, "out2": lowest - 1.5}
    for name, net, pin in (("xoa1", "sum1", "inn"), ("xoa2", "sum2", "inn"), ("xoa1", "out1", "out"), ("xoa2", "out2", "out")):
        x = lane_x[net]
        y = centre(amps[name][pin])[1]
        low = bottom_run[net] - 0.3 if net in bottom_run else y - 0.3
        vline(top, "met4", x, low, bus_y[net] + 0.3, 0.6)
        cuts(top, "via3", (x - 0.1, bus_y[net] - 0.1, x + 0.1, bus_y[net] + 0.1), 0.2, 0.2)
        reach(net, x - 0.4, x + 0.4)
        hline(top, "met3", x - 0.3, pin_end[name][pin] + 0.4, y, 0.6)
        cuts(top, "via3", (x - 0.1, y - 0.1, x + 0.1, y + 0.1), 0.2, 0.2)
    # vref reaches each inp pin through met2 from the ring, since a met3 branch
    # off the ring beside a dummy plate breaks the wide-metal halo rule
    for name in amps:
        y = centre(amps[name]["inp"])[1]
        hline(top, "met3", band[2] + 0.6, pin_end[name]["inp"] + 0.4, y, 0.6)
        hline(top, "met2", band[2] - 0.7, band[2] + 1.1, y, 0.6)
        cuts(top, "via2", (band[2] - 0.7, y - 0.1, band[2] - 0.3, y + 0.1), 0.2, 0.2)
        cuts(top, "via2", (band[2] + 0.7, y - 0.1, band[2] + 1.1, y + 0.1), 0.2, 0.2)

    # return the outputs under the array to the left buses
    for net, y in bottom_run.items():
        hline(top, "met4", bus_x[net] - 0.3, lane_x[net] + 0.3, y, 0.6)
        cuts(top, "via3", (bus_x[net] - 0.1, y - 0.1, bus_x[net] + 0.1, y + 0.1), 0.2, 0.2)
        reach_left(net, y - 0.4, y + 0.4)

    # place the top-plate switches in a row over the array and the op-amps
    # Their met4 drops to the buses must keep clear of the top-plate tracks, the
    # lanes and the vdd riser, so each switch slides right until both drops fit.
    blocked = [(x - TOP_TRACK / 2, x + TOP_TRACK / 2) for tracks in array.top_tracks.values() for x, _ in tracks]
    blocked += [(x - 0.3, x + 0.3) for x in lane_x.values()]
    blocked.append((riser_x - 0.3, riser_x + 0.3))
    row_y = bus_top + 3.0
    top_switches = [name for name, item in switches.items() if item["plate"] == 1]
    top_switches.sort(key=lambda name: (switches[name]["cap"], switches[name]["phase"], name))
    row = dict(switches)
    row.update(clear)
    slots = []
    cursor = band[0] + 1.0
    for name in top_switches + list(clear):
        if name == "xclr1":
            # leave room for the ends of the phase rails, which the clear rails continue
            cursor += 1.6
        cell, ports = switch_cell(layout, row[name])
        left = cell.dbbox().left
        drops = (ports["a"][1][0] + 0.3 - left, ports["b"][1][2] - 0.3 - left)
        x = cursor
        while not all(clear_of(blocked, x + drop, 0.3) for drop in drops):
            x = snap(x + 0.05)
            if x > riser_x:
                raise SystemExit(f"biquad_core: no room for {name} in the switch row")
        slots.append(x)
        cursor = x + cell.dbbox().width() + 1.4
    row_ports = {}
    gate_pins = []
    for name, x in zip(top_switches + list(clear), slots):
        item = row[name]
        cell, ports = switch_cell(layout, item)
        trans = place(top, cell, x - cell.dbbox().left, row_y)
        pins = {key: moved(trans, value[1]) for key, value in ports.items()}
        row_ports[name] = pins
        for terminal, net, end in (("a", item["a"], 0), ("b", item["b"], 1)):
            strap = pins[terminal]
            px = strap[0] + 0.3 if end == 0 else strap[2] - 0.3
            py = centre(strap)[1]
            stack(top, "met2", "met4", px, py)
            target = bus_y[net]
            vline(top, "met4", px, target - 0.3, py + 0.25, 0.6)
            cuts(top, "via3", (px - 0.1, target - 0.1, px + 0.1, target + 0.1), 0.2, 0.2)
            reach(net, px - 0.4, px + 0.4)
        gate_pins.append((name, pins["en"], item["enable"]))
        gate_pins.append((name, pins["enb"], item["enable_bar"]))

    # tie the row to its supply rails
    row_bottom = min(p["a"][1] for p in row_ports.values()) - 0.2
    row_top = max(max(p["vdd"][3], p["enb"][3], p["en"][3]) for p in row_ports.values())
    vss_y = row_bottom - 0.3 - SUPPLY / 2
    vdd_y = row_top + 0.4 + SUPPLY / 2
    for pins in row_ports.values():
        strip = pins["vss"]
        box(top, "met1", strip[0], vss_y, strip[2], strip[1])
        strip = pins["vdd"]
        box(top, "met1", strip[0], strip[3], strip[2], vdd_y)

    # run the phase and clear rails above the row, each beside its complement
    network = [row_ports[name] for name in top_switches]
    rail_names = row_lines([switches[name] for name in top_switches], PHASE_ORDER, "top")
    rail_y = {}
    for index, net in enumerate(rail_names):
        rail_y[net] = vdd_y + SUPPLY / 2 + 1.0 + RAIL / 2 + index * RAIL_PITCH
    rail_y["clr"], rail_y["clrb"] = rail_y[rail_names[0]], rail_y[rail_names[1]]
    rail_x1 = min(p["vss"][0] for p in network) - 1.0
    rail_x2 = max(p["vdd"][2] for p in network) + 1.0
    clear_x1 = min(row_ports[name]["vss"][0] for name in clear) - 1.0
    clear_x2 = max(row_ports[name]["vdd"][2] for name in clear) + 1.0
    for net, y in rail_y.items():
        if net.startswith("clr"):
            hline(top, "met3", clear_x1, clear_x2, y, RAIL)
        else:
            hline(top, "met3", rail_x1, rail_x2, y, RAIL)
    for name, pin, net in gate_pins:
        x, y = centre(pin)
        stack(top, "met1", "met2", x, y)
        vline(top, "met2", x, y, rail_y[net] + 0.25, 0.3)
        stack(top, "met2", "met3", x, rail_y[net])

    # stack the bottom-plate switches left of the buses, gates facing the phase rails
    left_switches = [name for name, item in switches.items() if item["plate"] == 0]
    left_switches.sort(key=lambda name: (switches[name]["cap"], name))
    lvss_x = bus_left - 0.6 - SUPPLY / 2
    column_right = lvss_x - SUPPLY / 2 - 0.6
    y = band[1] + 2.0
    column_ports = {}
    for name in left_switches:
        item = switches[name]
        cell, ports = switch_cell(layout, item)
        bbox = cell.dbbox()
        trans = db.DCplxTrans(1.0, 90, False, column_right + bbox.bottom, y - bbox.left)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        pins = {key: moved(trans, value[1]) for key, value in ports.items()}
        column_ports[name] = pins
        y += bbox.width() + 2.5
    column_top = y
    if column_top > vss_y - SUPPLY:
        raise SystemExit(f"biquad_core: the bottom-plate switches reach {column_top:.1f} um, past the row's rail")
    column_left = min(min(p[key][0] for key in ("vss", "vdd", "en", "enb")) for p in column_ports.values())
    lvdd_x = column_left - 0.6 - SUPPLY / 2
    left_names = row_lines([switches[name] for name in left_switches], BOTTOM_PHASE_ORDER, "left")
    left_rail_x = {}
    for index, net in enumerate(left_names):
        left_rail_x[net] = lvdd_x - SUPPLY / 2 - 1.0 - RAIL / 2 - index * RAIL_PITCH
    for name, pins in column_ports.items():
        item = switches[name]
        box(top, "met1", lvdd_x, pins["vdd"][1], pins["vdd"][0], pins["vdd"][3])
        box(top, "met1", pins["vss"][2], pins["vss"][1], lvss_x, pins["vss"][3])
        for terminal, net, end in (("a", item["a"], 0), ("b", item["b"], 1)):
            strap = pins[terminal]
            px = centre(strap)[0]
            py = strap[1] + 0.3 if end == 0 else strap[3] - 0.3
            stack(top, "met2", "met4", px, py)
            target = bus_x[net]
            hline(top, "met4", px - 0.25, target + 0.3, py, 0.6)
            cuts(top, "via3", (target - 0.1, py - 0.1, target + 0.1, py + 0.1), 0.2, 0.2)
            reach_left(net, py - 0.4, py + 0.4)
        for terminal, net in (("en", item["enable"]), ("enb", item["enable_bar"])):
            x, y = centre(pins[terminal])
            stack(top, "met1", "met2", x, y)
            hline(top, "met2", left_rail_x[net] - 0.25, x, y, 0.3)
            stack(top, "met2", "met3", left_rail_x[net], y)
    rail_low = band[1]
    for net, x in left_rail_x.items():
        vline(top, "met3", x, rail_low, column_top, RAIL)

    # join the supplies
    vss_x = min(pins["vss"][0] for pins in amps.values()) + 0.2
    vline(top, "met1", lvss_x, band[1] + 1.0, vss_y + SUPPLY / 2, SUPPLY)
    vline(top, "met1", lvdd_x, band[1] + 1.0, vdd_y + SUPPLY / 2, SUPPLY)
    hline(top, "met1", lvss_x - SUPPLY / 2, max(clear_x2, vss_x + SUPPLY / 2), vss_y, SUPPLY)
    hline(top, "met1", lvdd_x - SUPPLY / 2, max(clear_x2, riser_x + 0.5), vdd_y, SUPPLY)
    vline(top, "met1", vss_x, amps["xoa1"]["vss"][1], vss_y, 0.4)

    # take vdd from the end of each op-amp's trunk up a met4 riser
    for pins in amps.values():
        trunk = pins["vdd"]
        x, y = trunk[2] - 0.35, centre(trunk)[1]
        stack(top, "met3", "met4", x, y)
        hline(top, "met4", x - 0.25, riser_x + 0.3, y, 0.5)
    low = min(centre(pins["vdd"])[1] for pins in amps.values()) - 0.25
    vline(top, "met4", riser_x, low, vdd_y + 0.3, 0.6)
    stack(top, "met1", "met4", riser_x, vdd_y, 0.6, SUPPLY)

    # draw the buses
    for net, (x1, x2) in top_bus_span.items():
        if x1 < x2:
            hline(top, "met3", x1, x2, bus_y[net], BUS)
    for net, (y1, y2) in left_bus_span.items():
        if y1 < y2:
            vline(top, "met3", bus_x[net], y1, y2, BUS)

    # label the ports
    for net, y in rail_y.items():
        x = clear_x1 if net.startswith("clr") else rail_x1
        label(top, net, "met3", (x, y - RAIL / 2, x + RAIL, y + RAIL / 2))
    for net, x in left_rail_x.items():
        label(top, net, "met3", (x - RAIL / 2, rail_low, x + RAIL / 2, rail_low + RAIL))
    label(top, "vss", "met1", (lvss_x - SUPPLY / 2, band[1] + 1.0, lvss_x + SUPPLY / 2, band[1] + 1.0 + SUPPLY))
    label(top, "vdd", "met1", (lvdd_x - SUPPLY / 2, band[1] + 1.0, lvdd_x + SUPPLY / 2, band[1] + 1.0 + SUPPLY))
    label(top, "vref", "met3", (band[2] - BAND, band[1], band[2], band[1] + BAND))
    for net in ("vin", "out2"):
        y1, y2 = left_bus_span[net]
        label(top, net, "met3", (bus_x[net] - BUS / 2, y1, bus_x[net] + BUS / 2, y1 + BUS))
    for name, port in (("xoa1", "ib1"), ("xoa2", "ib2")):
        pin = amps[name]["ib"]
        box(top, "met3", *pin)
        label(top, port, "met3", pin)

    # check the port labels
    texts = set()
    for layer in ("met1", "met2", "met3", "met4"):
        index = layout.find_layer(LAYERS[layer][0], 5)
        if index is not None:
            texts |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    if texts != set(PORTS):
        raise SystemExit(f"biquad_core: labels {sorted(texts)} differ from the ports {PORTS}")
    return top


def picture(gds, png, width=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    properties = pathlib.Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, width)
    print(f"biquad_core: wrote {png}, {png.stat().st_size // 1024} kB")


def main():
    parser = argparse.ArgumentParser(description="Draw the biquad core")
    parser.add_argument("--design", default=ROOT / "build/design/biquad.json", type=pathlib.Path)
    parser.add_argument("--gds", default=ROOT / "build/layout/biquad_core.gds", type=pathlib.Path)
    parser.add_argument("--png", type=pathlib.Path, help="also write a picture of the layout")
    args = parser.parse_args()

    design = json.loads(args.design.read_text())
    layout = db.Layout()
    layout.dbu = 0.001
    print(f"biquad_core: {len(design['capacitors'])} capacitors, {len(design['switches'])} switches from {args.design}")
    top = build(layout, design)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))
    bbox = top.dbbox()
    print(f"biquad_core: wrote {args.gds}, {bbox.width():.1f} x {bbox.height():.1f} um")
    if args.png:
        picture(args.gds, args.png)


if __name__ == "__main__":
    main()
