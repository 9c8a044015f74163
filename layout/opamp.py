# Two-stage Miller op-amp layout

import klayout.db as db

from devices import grow, label, mim, rect, res_high_po, ring, row, tap, via

# device sizes, as in the op-amp netlist
SIZES = {
    "xmb": {"w": 5, "l": 0.7, "nf": 1},
    "xmt": {"w": 50, "l": 0.7, "nf": 10},
    "xm1": {"w": 200, "l": 1, "nf": 20},
    "xm2": {"w": 200, "l": 1, "nf": 20},
    "xm3": {"w": 32, "l": 2, "nf": 4},
    "xm4": {"w": 32, "l": 2, "nf": 4},
    "xm6": {"w": 84, "l": 0.5, "nf": 12},
    "xm7": {"w": 140, "l": 0.7, "nf": 28},
    "xrz": {"w": 1.41, "l": 6},
    "xcc": {"w": 17, "l": 17},
}

TRUNK = 0.8
X0 = 2.0
_CELLS = {}


def finger(name):
    size = SIZES[name]
    return size["w"] / size["nf"], size["l"], size["nf"]


def centroid(first, second, source, drains, groups, flip=False):
    """Pairs of fingers sharing a drain, in ABBA order, with the source between pairs."""
    order = ["ABBA"[index % 4] for index in range(groups)]
    if flip:
        order = ["B" if item == "A" else "A" for item in order]
    gates, columns = [], [source]
    for item in order:
        gates += [first if item == "A" else second] * 2
        columns += [drains[item], source]
    return gates, columns


def band(cell, box, x1, x2, layer="met2"):
    """Stretch a strap along its own band so that it spans x1 to x2."""
    return rect(cell, layer, min(box[0], x1), box[1], max(box[2], x2), box[3])


def drop(cell, trunk, box, bottom="met2"):
    """Via stack from a strap or gate bar up to a vertical met3 trunk where they cross."""
    band(cell, box, trunk[0], trunk[2], bottom)
    via(cell, bottom, "met3", (trunk[0], box[1], trunk[2], box[3]))


def opamp(layout, name="opamp"):
    if name in _CELLS.get(id(layout), {}):
        return _CELLS[id(layout)][name]
    cell = layout.create_cell(name)
    trunks = {}

    def trunk(net, x):
        trunks[net] = [x, x + TRUNK, []]

    # mirror load and output stage
    w, l, nf = finger("xm3")
    assert finger("xm4") == (w, l, nf) and nf % 2 == 0
    gates, columns = centroid("d1", "d1", "vss", {"A": "d1", "B": "x"}, nf)
    mirror = row(cell, "n", w, l, gates, columns, x0=X0, y0=0, lvt=True, top=("d1",),
                 buses=[("vss", 1.2, 1.2), ("d1", w / 2, 1.2), ("x", w - 1.2, 1.2)])
    w6, l6, nf6 = finger("xm6")
    assert nf6 % 2 == 0
    output = row(cell, "n", w6, l6, ["x"] * nf6, ["vss", "out"] * (nf6 // 2) + ["vss"],
                 x0=mirror["diff"][2] + 1.0, y0=0, lvt=True, top=("x",),
                 buses=[("vss", 1.2, 1.2), ("out", w6 / 2 + 0.6, 1.2)])
    band(cell, mirror["buses"]["vss"], mirror["buses"]["vss"][0], output["buses"]["vss"][2])
    nmos_top = max(mirror["box"][3], output["box"][3])

    # input pair in its own n-well, body tied to the tail
    w1, l1, nf1 = finger("xm1")
    assert finger("xm2") == (w1, l1, nf1) and nf1 % 2 == 0
    pair_well = nmos_top + 1.4
    pair = []
    y = pair_well + 1.5
    for flip in (False, True):
        gates, columns = centroid("inn", "inp", "tail", {"A": "d1", "B": "x"}, nf1 // 2, flip)
        gates, columns = [None] + gates + [None], ["tail"] + columns + ["tail"]
        pair.append(row(cell, "p", w1, l1, gates, columns, x0=X0, y0=y, lvt=True, top=("inn",),
                        buses=[("tail", y + 2, 1.2), ("d1", y + w1 / 2, 1.2), ("x", y + w1 - 2, 1.2)]))
        y += w1 + 2.5
    left = X0 - 0.5 - 0.29
    right = pair[0]["diff"][2] + 0.5
    span = (pair[0]["box"][1], pair[1]["box"][3])
    for x in (left, right):
        metal = tap(cell, "n", (x, span[0], x + 0.29, span[1]))
        for half in pair:
            strap = band(cell, half["buses"]["tail"], x, x + 0.29)
            via(cell, "met1", "met2", (x, strap[1], x + 0.29, strap[3]))
    pair_top = pair[1]["box"][3] + 0.3
    rect(cell, "nwell", left - 0.2, pair_well, right + 0.29 + 0.2, pair_top)

    # bias mirror, tail source and output source in the vdd n-well
    assert SIZES["xmb"]["nf"] == 1 and SIZES["xmt"]["nf"] % 2 == 0 and SIZES["xm7"]["nf"] % 2 == 0
    sections = [("xmb", ["ib", "vdd"]),
                ("xmt", ["vdd"] + ["tail", "vdd"] * (SIZES["xmt"]["nf"] // 2)),
                ("xm7", ["vdd"] + ["out", "vdd"] * (SIZES["xm7"]["nf"] // 2))]
    groups = []
    for device, columns in sections:
        w, l, _ = finger(device)
        if groups and groups[-1][:2] == [w, l]:
            groups[-1][2] += columns[1:]
        else:
            groups.append([w, l, columns])
    vdd_well = pair_top + 1.5
    y = vdd_well + 1.0
    lowest = min(w for w, _, _ in groups)
    height = min(0.8, (lowest - 0.2 - 3 * 0.45) / 4)
    assert height >= 0.32, "bias fingers too narrow for four straps"
    buses = [(net, y + 0.1 + height / 2 + index * (height + 0.45), height)
             for index, net in enumerate(("vdd", "tail", "out", "ib"))]
    bias_rows, x = [], X0
    for w, l, columns in groups:
        bias_rows.append(row(cell, "p", w, l, ["ib"] * (len(columns) - 1), columns, x0=x, y0=y, lvt=True,
                             buses=[bus for bus in buses if bus[0] in columns]))
        x = bias_rows[-1]["diff"][2] + 1.0
    bias = {"buses": {}, "gates": {}}
    for net in ("vdd", "tail", "out", "ib"):
        pieces = [part["buses"][net] for part in bias_rows if net in part["buses"]]
        bias["buses"][net] = rect(cell, "met2", pieces[0][0], pieces[0][1], pieces[-1][2], pieces[0][3])
    bars = [part["gates"]["ib"] for part in bias_rows]
    bias["gates"]["ib"] = rect(cell, "met1", bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    first, last = bias_rows[0]["diff"], bias_rows[-1]["diff"]
    rail = max(part["diff"][3] for part in bias_rows) + 0.5
    vdd = tap(cell, "n", (first[0], rail, last[2], rail + 0.29))
    for part in bias_rows:
        for net, strip in part["columns"]:
            if net == "vdd":
                rect(cell, "met1", strip[0], strip[3] - 0.1, strip[2], rail + 0.1)
    rect(cell, "nwell", first[0] - 0.2, vdd_well, last[2] + 0.2, rail + 0.29 + 0.2)

    # compensation
    cap_x = right + 4.5
    top_plate, bottom_plate = mim(cell, cap_x, 0.5, SIZES["xcc"]["w"], SIZES["xcc"]["l"])
    res_y = bottom_plate[3] + 4.0
    low, high = res_high_po(cell, cap_x, res_y, SIZES["xrz"]["w"], SIZES["xrz"]["l"])

    # trunks
    trunk("ib", X0 + 0.4)
    trunk("inp", X0 + 2.5)
    trunk("inn", X0 + 4.0)
    trunk("d1", X0 + 6.5)
    trunk("tail", X0 + 8.5)
    trunk("x", X0 + 11.0)
    trunk("out", right + 0.29 + 0.6)
    links = {
        "ib": [bias["buses"]["ib"], ("met1", bias["gates"]["ib"])],
        "inp": [("met1", half["gates"]["inp"]) for half in pair],
        "inn": [("met1", half["gates"]["inn"]) for half in pair],
        "d1": [mirror["buses"]["d1"], ("met1", mirror["gates"]["d1"])] + [half["buses"]["d1"] for half in pair],
        "tail": [bias["buses"]["tail"]] + [half["buses"]["tail"] for half in pair],
        "x": [mirror["buses"]["x"]] + [half["buses"]["x"] for half in pair],
        "out": [output["buses"]["out"], bias["buses"]["out"]],
    }
    for net, items in links.items():
        x1, x2, extent = trunks[net]
        for item in items:
            layer, box = item if isinstance(item[0], str) else ("met2", item)
            drop(cell, (x1, 0, x2, 0), box, layer)
            extent += [box[1], box[3]]

    # second-stage gate and Miller capacitor on one met2 line
    line_y = nmos_top + 0.5
    line = rect(cell, "met2", trunks["x"][0], line_y, bottom_plate[0] + 0.1, line_y + 0.5)
    via(cell, "met2", "met3", (trunks["x"][0], line[1], trunks["x"][1], line[3]))
    trunks["x"][2] += [line[1], line[3]]
    gate6 = output["gates"]["x"]
    via(cell, "met1", "met2", (gate6[0], gate6[1], gate6[0] + 1.0, gate6[3]))
    rect(cell, "met2", gate6[0], gate6[1], gate6[0] + 1.0, line[3])
    # Land the line on a tab of the bottom plate, since via2 may not sit under capm.
    via(cell, "met2", "met3", (bottom_plate[0] - 0.8, line[1], bottom_plate[0] + 0.1, line[3]))

    # nulling resistor between out and the top plate
    out_top = trunks["out"]
    via(cell, "met1", "met3", high)
    rect(cell, "met3", out_top[0], high[1], high[2], high[1] + 1.0)
    out_top[2] += [high[1], high[1] + 1.0]
    via(cell, "met1", "met4", low)
    rect(cell, "met4", low[0], top_plate[3] - 1.0, low[2], low[3])

    # guard ring
    shapes = cell.bbox()
    inner = (shapes.left / 1000 - 1.0, shapes.bottom / 1000 - 1.0, shapes.right / 1000 + 1.0, shapes.top / 1000 + 1.0)
    edge = grow(inner, 0.41)
    sides = ring(cell, "p", edge)
    vss_bus = mirror["buses"]["vss"]
    band(cell, vss_bus, edge[0], vss_bus[2])
    via(cell, "met1", "met2", (edge[0], vss_bus[1], edge[0] + 0.41, vss_bus[3]))

    # trunk metal, with the ports run to the ring's outer edge
    for net, (x1, x2, extent) in trunks.items():
        low_y, high_y = min(extent), max(extent)
        if net in ("inp", "inn", "out"):
            low_y = edge[1]
        if net == "ib":
            high_y = edge[3]
        trunks[net] = rect(cell, "met3", x1, low_y, x2, high_y)

    # vdd stub up to the top edge
    via(cell, "met1", "met3", (vdd[2] - 1.5, vdd[1], vdd[2] - 0.5, vdd[3]))
    trunks["vdd"] = rect(cell, "met3", vdd[2] - 1.5, vdd[1], vdd[2] - 0.5, edge[3])

    ports = {net: ("met3", trunks[net]) for net in ("inp", "inn", "out", "ib", "vdd")}
    ports["vss"] = ("met1", sides[0])
    for net, (layer, box) in ports.items():
        label(cell, net, layer, box)
    _CELLS.setdefault(id(layout), {})[name] = (cell, ports)
    return cell, ports


if __name__ == "__main__":
    import sys
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = opamp(layout)
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "opamp.gds")
    print("opamp %.1f x %.1f um" % (cell.bbox().width() / 1000, cell.bbox().height() / 1000))
