# SKY130 device primitives

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut, size, spacing, enclosure below, enclosure above
CUTS = {
    "met1": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met2": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met3": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met4": ("via3", 0.20, 0.20, 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]

SD = 0.29          # source and drain width, one contact
GATE_GAP = 0.35    # diffusion to gate bar
ENDCAP = 0.13


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def um(value):
    return int(round(snap(value) * 1000))


def rect(cell, name, x1, y1, x2, y2):
    layer = cell.layout().layer(*LAYERS[name])
    box = (snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer).insert(db.Box(*[um(v) for v in box]))
    return box


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def cuts(cell, name, box, size, space):
    """Fill a box with a centred array of square cuts, at least one."""
    x1, y1, x2, y2 = box
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def implant(cell, kind, box):
    """Source and drain implant around a diffusion or tap, at least 0.38 um wide."""
    box = grow(box, 0.125)
    box = grow(box, max(0, (0.38 - box[2] + box[0]) / 2), max(0, (0.38 - box[3] + box[1]) / 2))
    return rect(cell, "nsdm" if kind == "n" else "psdm", *box)


def label(cell, name, layer, box):
    """Pin shape and text on a metal."""
    # Magic reads ports from the pin purpose and KLayout from the label purpose, so the text goes on both.
    layout = cell.layout()
    x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    cell.shapes(layout.layer(*PINS[layer])).insert(db.Box(*[um(v) for v in box]))
    for purpose in (LABELS, PINS):
        cell.shapes(layout.layer(*purpose[layer])).insert(db.Text(name, db.Trans(um(x), um(y))))


def via(cell, bottom, top, box):
    """Via stack from one conductor to another over a box, metals drawn on every level."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut, size, space, below, above = CUTS[upper]
        margin = max(below, above)
        inner = grow(box, -margin)
        if inner[2] - inner[0] < size or inner[3] - inner[1] < size:
            cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
            inner = (cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
            box = (min(box[0], inner[0] - margin), min(box[1], inner[1] - margin),
                   max(box[2], inner[2] + margin), max(box[3], inner[3] + margin))
        cuts(cell, cut, inner, size, space)
    for level in levels:
        rect(cell, level, *box)
    return box


def row(cell, kind, w, l, gates, columns, x0=0.0, y0=0.0, lvt=False, top=(), buses=()):
    """One diffusion strip of fingers.

    gates holds a net per finger (None for a dummy, whose gate is tied to the
    column on its outer side), columns a net per source or drain column.  Gate
    nets in top are contacted above the strip, the others below.  buses lists
    (net, y, height) met2 straps that every column of that net joins through via1.
    """
    assert len(columns) == len(gates) + 1
    pitch = l + SD
    width = len(gates) * pitch + SD
    diff = rect(cell, "diff", x0, y0, x0 + width, y0 + w)
    implant(cell, kind, diff)
    if lvt:
        rect(cell, "lvtn", *grow(diff, 0.18, 0.18 + GATE_GAP + 0.33))
    result = {"diff": diff, "columns": [], "gates": {}, "buses": {}, "box": diff}

    # source and drain columns
    for index, net in enumerate(columns):
        x = x0 + index * pitch
        contact = (x + 0.06, y0 + 0.06, x + SD - 0.06, y0 + w - 0.06)
        cuts(cell, "licon", contact, 0.17, 0.17)
        rect(cell, "li", *grow(contact, 0, 0.08))
        cuts(cell, "mcon", contact, 0.17, 0.19)
        strip = grow(contact, 0.06, 0.03)
        for bus, y, height in buses:
            if bus == net:
                strip = (strip[0], min(strip[1], y - height / 2), strip[2], max(strip[3], y + height / 2))
                cuts(cell, "via1", (strip[0], y - height / 2 + 0.085, strip[2], y + height / 2 - 0.085), 0.15, 0.17)
        rect(cell, "met1", *strip)
        result["columns"].append((net, strip))

    # gates
    bars = {}
    for index, net in enumerate(gates):
        x = x0 + SD + index * pitch
        if net is None:
            outer = x - SD if index == 0 else x + l
            pad = (x, y0 + w + 0.16, x + l, y0 + w + 0.49)
            if l < 0.27:
                pad = (x + l - 0.27, pad[1], x + l, pad[3]) if index == 0 else (x, pad[1], x + 0.27, pad[3])
            rect(cell, "poly", x, y0 - ENDCAP, x + l, pad[1])
            rect(cell, "poly", *pad)
            centre = (pad[0] + pad[2]) / 2
            contact = rect(cell, "licon", centre - 0.085, y0 + w + 0.24, centre + 0.085, y0 + w + 0.41)
            rect(cell, "npc", *grow(contact, 0.1))
            strip = (outer + 0.06, outer + SD - 0.06)
            rect(cell, "li", min(strip[0], contact[0] - 0.08), contact[1], max(strip[1], contact[2] + 0.08), contact[3])
            rect(cell, "li", strip[0], y0 + w - 0.1, strip[1], contact[3])
            continue
        up = net in top
        if up:
            rect(cell, "poly", x, y0 - ENDCAP, x + l, y0 + w + GATE_GAP)
        else:
            rect(cell, "poly", x, y0 - GATE_GAP, x + l, y0 + w + ENDCAP)
        bars.setdefault(net, []).append((x, up))
    for net, fingers in bars.items():
        up = fingers[0][1]
        y = y0 + w + GATE_GAP if up else y0 - GATE_GAP - 0.33
        left = fingers[0][0] + min(0, (l - 0.27) / 2)
        right = fingers[-1][0] + l - min(0, (l - 0.27) / 2)
        rect(cell, "poly", left, y, right, y + 0.33)
        for x, _ in fingers:
            centre = x + l / 2
            rect(cell, "licon", centre - 0.085, y + 0.08, centre + 0.085, y + 0.25)
            rect(cell, "mcon", centre - 0.085, y + 0.08, centre + 0.085, y + 0.25)
        first, last = fingers[0][0] + l / 2 - 0.085, fingers[-1][0] + l / 2 + 0.085
        extra = max(0, 0.5 - (last - first + 0.16)) / 2
        rect(cell, "li", first - 0.08 - extra, y + 0.08, last + 0.08 + extra, y + 0.25)
        rect(cell, "npc", min(left, first - 0.1), y - 0.02, max(right, last + 0.1), y + 0.35)
        metal = rect(cell, "met1", first - 0.06, y + 0.05, last + 0.06, y + 0.28)
        if metal[2] - metal[0] < 0.6:
            centre = (metal[0] + metal[2]) / 2
            metal = rect(cell, "met1", centre - 0.3, metal[1], centre + 0.3, metal[3])
        result["gates"][net] = metal

    # straps
    for net, y, height in buses:
        strips = [strip for column, strip in result["columns"] if column == net]
        result["buses"][net] = rect(cell, "met2", strips[0][0], y - height / 2, strips[-1][2], y + height / 2)
    boxes = [diff] + list(result["gates"].values()) + [s for _, s in result["columns"]]
    result["box"] = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    return result


def tap(cell, kind, box):
    """Tap strip with contacts up to met1; an n-tap needs its n-well drawn around it."""
    x1, y1, x2, y2 = box
    rect(cell, "tap", *box)
    implant(cell, kind, box)
    vertical = (y2 - y1) >= (x2 - x1)
    inner = grow(box, -0.06)
    if vertical:
        inner = (inner[0], y1 + 0.12, inner[2], y2 - 0.12)
    else:
        inner = (x1 + 0.12, inner[1], x2 - 0.12, inner[3])
    cuts(cell, "licon", inner, 0.17, 0.17)
    rect(cell, "li", *box)
    cuts(cell, "mcon", grow(box, -0.06), 0.17, 0.19)
    return rect(cell, "met1", *box)


def ring(cell, kind, box, width=0.41):
    """Tap ring whose outer edge is box; returns its four met1 sides."""
    x1, y1, x2, y2 = box
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    return [tap(cell, kind, side) for side in sides]


def res_high_po(cell, x0, y0, w=1.41, l=6.0):
    """Vertical res_high_po body of length l from y0; returns the met1 of the lower and upper heads."""
    head = 2.08
    centre = x0 + w / 2
    poly = rect(cell, "poly", x0, y0 - head, x0 + w, y0 + l + head)
    rect(cell, "polyres", x0, y0, x0 + w, y0 + l)
    rect(cell, "rpm", *grow(poly, 0.2))
    rect(cell, "psdm", *grow(poly, 0.2))
    rect(cell, "npc", *grow(poly, 0.095))
    heads = []
    for start, sign in ((y0, -1), (y0 + l, 1)):
        # The kit's head contacts are 0.19 x 2.0 slots, the only licon shape allowed on this poly.
        for offset in (-0.45, 0.26):
            rect(cell, "licon", centre + offset, start, centre + offset + 0.19, start + sign * 2.0)
        rect(cell, "li", x0, start - sign * 0.08, x0 + w, start + sign * head)
        metal = rect(cell, "met1", centre - 0.655, start - sign * 0.055, centre + 0.655, start + sign * 2.05)
        cuts(cell, "mcon", grow(metal, -0.06), 0.17, 0.19)
        heads.append(metal)
    return heads


def mim(cell, x0, y0, w, l):
    """cap_mim_m3_1 with capm from (x0, y0); returns the met4 top plate and the met3 bottom plate."""
    capm = rect(cell, "capm", x0, y0, x0 + w, y0 + l)
    bottom = rect(cell, "met3", *grow(capm, 0.2))
    cuts(cell, "via3", grow(capm, -0.4), 0.2, 0.2)
    top = rect(cell, "met4", *grow(capm, -0.195))
    return top, bottom


_PORTS = {}


def tgate(layout, wn, wp, length_n=0.15, length_p=0.15, lvt=False):
    """Transmission gate: nfet and pfet side by side, a and b on met2 below, en and enb on top."""
    name = "tgate%s_%s_%s" % ("_lvt" if lvt else "", ("%.2f" % wn).replace(".", "p"), ("%.2f" % wp).replace(".", "p"))
    key = (id(layout), name)
    if layout.has_cell(name) and key in _PORTS:
        return layout.cell(name), _PORTS[key]
    cell = layout.create_cell(name)

    # fingers and straps
    fingers_n = 1 if wn <= 2.4 else 2
    fingers_p = 1 if wp <= 2.4 else 2
    height = 0.32
    strap_b = -0.2 - height / 2
    strap_a = strap_b - height - 0.18
    buses = [("b", strap_b, height), ("a", strap_a, height)]
    tap_width = 0.29
    gap = 0.4

    # nfet
    x = tap_width + gap
    nfet = row(cell, "n", wn / fingers_n, length_n, ["en"] * fingers_n, ["a", "b", "a"][:fingers_n + 1],
               x0=x, top=("en",), buses=buses)

    # pfet in its n-well
    well_left = nfet["diff"][2] + 0.4
    x = well_left + 0.2
    pfet = row(cell, "p", wp / fingers_p, length_p, ["enb"] * fingers_p, ["a", "b", "a"][:fingers_p + 1],
               x0=x, top=("enb",), buses=buses)

    # one low-threshold implant over both devices
    # Two separate lvtn boxes would sit closer than lvtn.2 allows across the well edge.
    if lvt:
        reach = 0.18 + GATE_GAP + 0.33
        rect(cell, "lvtn", nfet["diff"][0] - 0.18, min(nfet["diff"][1], pfet["diff"][1]) - reach,
             pfet["diff"][2] + 0.18, max(nfet["diff"][3], pfet["diff"][3]) + reach)

    # body taps
    bottom = strap_a - height / 2
    top = max(nfet["box"][3], pfet["box"][3])
    vss = tap(cell, "p", (0, bottom, tap_width, top))
    x = pfet["diff"][2] + gap
    vdd = tap(cell, "n", (x, bottom, x + tap_width, top))
    rect(cell, "nwell", well_left, bottom - 0.2, vdd[2] + 0.2, max(top, pfet["diff"][3] + 0.2) + 0.2)

    # straps across both devices
    ports = {"vss": ("met1", vss), "vdd": ("met1", vdd),
             "en": ("met1", nfet["gates"]["en"]), "enb": ("met1", pfet["gates"]["enb"])}
    for net in ("a", "b"):
        ports[net] = ("met2", rect(cell, "met2", nfet["buses"][net][0], nfet["buses"][net][1],
                                   pfet["buses"][net][2], pfet["buses"][net][3]))
    for net, (layer, box) in ports.items():
        label(cell, net, layer, box)
    _PORTS[key] = ports
    return cell, ports
