"""Physical biquad network and its SPICE include"""

import math
from dataclasses import dataclass

from charge import EVEN, ODD, GROUND, SUMMING, OUTPUT_OF

# MIM capacitance of cap_mim_m3_1, sw_cap_mim_ca and sw_cap_mim_dw at nominal
MIM_FF_PER_UM2 = 2.0
MIM_DW_UM = 0.15
MIM_MIN_SIDE_UM = 2.0
LAYOUT_GRID_UM = 0.005
RATIO_TOLERANCE = 1e-3

# Switch parasitics per um of width, from the tt models of nfet_01v8 and pfet_01v8.
# Junctions are taken at zero bias (cj x 0.29 um + cjsw + cjswg) and reduced by the
# reverse bias at 0.6 V (0.77 for the nfet to vss, 0.70 for the pfet to vdd);
# gate overlap (cgdo) is added in full and the channel (Cox W L) only when on.
NFET_SIDE_FF_PER_UM = (1.34 * 0.29 + 0.0367 + 0.238) * 0.77 + 0.245
PFET_SIDE_FF_PER_UM = (0.738 * 0.29 + 0.0989 + 0.239) * 0.70 + 0.0525
SIDE_FIXED_FF = 0.0367 * 0.58 * 0.77 + 0.0989 * 0.58 * 0.70
COX_FF_PER_UM2 = 8.3
SWITCH_LENGTH_UM = 0.15

PHASE_ENABLE = {(0, EVEN): ("p1", "p1b"), (0, ODD): ("p2", "p2b"),
                (1, EVEN): ("p1e", "p1eb"), (1, ODD): ("p2e", "p2eb")}
PORTS = "vin out1 sum1 out2 sum2 vref p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss"
GATED_ORDER = [f"{phase}{suffix}{bar}" for suffix in ("g", "v") for phase in ("p1", "p2", "p1e", "p2e")
               for bar in ("", "b")]


@dataclass
class Physical:
    unit_w: float
    unit_l: float
    unit_ff: float
    instances: dict
    plate_nodes: dict
    switches: list
    betas: dict
    text: str


def snap(value, grid=LAYOUT_GRID_UM):
    return round(value / grid) * grid


def mim_ff(w, l):
    return MIM_FF_PER_UM2 * (w + MIM_DW_UM) * (l + MIM_DW_UM)


def side_ff(wn, wp):
    return NFET_SIDE_FF_PER_UM * wn + PFET_SIDE_FF_PER_UM * wp + SIDE_FIXED_FF


def channel_ff(wn, wp, length_n=SWITCH_LENGTH_UM, length_p=SWITCH_LENGTH_UM):
    return COX_FF_PER_UM2 * (wn * length_n + wp * length_p)


def crossing_ff(record, cap_ff_per_um2, cap_dw_um):
    """Capacitor at the switch corner: its pieces at that MIM density and edge shrink,
    with the plate fringe and parallel routing as built."""
    device = sum(cap_ff_per_um2 * (w + cap_dw_um) * (l + cap_dw_um) for w, l in record["shapes"])
    return device + record["edge_ff"] + record["parallel_ff"]


def worst_r_on(volts, r_on_ohm, low, high):
    """Highest R_on of a table over low to high V, its ends interpolated in log R."""
    points = [(v, r) for v, r in zip(volts, r_on_ohm) if low - 1e-9 <= v <= high + 1e-9]
    for end in (low, high):
        for (v1, r1), (v2, r2) in zip(zip(volts, r_on_ohm), zip(volts[1:], r_on_ohm[1:])):
            if v1 < end < v2:
                weight = (end - v1) / (v2 - v1)
                points.append((end, math.exp(math.log(r1) + weight * (math.log(r2) - math.log(r1)))))
    if not points:
        raise ValueError(f"no R_on figure between {low} and {high} V")
    volt, r_on = max(points, key=lambda point: point[1])
    return r_on, volt


def size_switch(cap_ff, node, switch, widest=False):
    """Smallest allowed gate, on the width grid, whose worst R_on x C over the node's
    range meets the budget; the widest one allowed if none does. With `widest`, each
    gate is taken at its widest and the one with the shortest time constant wins.

    A gate is never drawn narrower than its reference, because a narrow channel loses
    more than its width and the table would flatter it.
    """
    if node not in switch["node"]:
        raise ValueError(f"no voltage range for node {node}")
    limits = switch["node"][node]
    options = []
    for name in limits["gates"]:
        gate = switch["gate"][name]
        r_ref, volt = worst_r_on(switch["volts"], gate["r_on_ohm"], limits["low"], limits["high"])
        needed = r_ref * gate["wn_ref"] * cap_ff * 1e-6 / switch["tau_ns"]
        wn = max(gate["wn_ref"], math.ceil(needed / switch["grid_um"] - 1e-9) * switch["grid_um"])
        wn = round(gate["wn_max"] if widest else min(wn, gate["wn_max"]), 3)
        wp = round(wn * gate["wp_ref"] / gate["wn_ref"], 3)
        r_on = r_ref * gate["wn_ref"] / wn
        tau = r_on * cap_ff * 1e-6
        area = wn * gate["length_n"] + wp * gate["length_p"]
        options.append((tau > switch["tau_ns"] * (1 + 1e-9), area, {
            "gate": name, "cell": gate["cell"], "wn": wn, "wp": wp,
            "length_n": gate["length_n"], "length_p": gate["length_p"],
            "node": node, "low_v": limits["low"], "high_v": limits["high"],
            "worst_v": volt, "r_on_ohm": r_on, "cap_ff": cap_ff, "tau_ns": tau,
            "budget_ns": switch["tau_ns"]}))
    if widest:
        return min(options, key=lambda option: option[2]["tau_ns"])[2]
    return min(options, key=lambda option: option[:2])[2]


def edge_ff(w, l, edge_ff_per_um, corner_um=0.0):
    """Plate-to-plate fringe along the capm edges, less corner_um at each end of every edge."""
    return edge_ff_per_um * 2 * (max(w - 2 * corner_um, 0.0) + max(l - 2 * corner_um, 0.0))


def fraction_shape(target_ff, unit_side, edge_ff_per_um=0.0, corner_um=0.0):
    """Pick w and l on the layout grid for target_ff, device and plate edge together,
    inside the unit cell where it fits.

    Among shapes within 0.01% of the target the squarest is taken.
    """
    limit = max(unit_side, math.sqrt(target_ff / MIM_FF_PER_UM2) - MIM_DW_UM)
    candidates = []
    steps = int(round((limit - MIM_MIN_SIDE_UM) / LAYOUT_GRID_UM))
    for step in range(steps + 1):
        l = MIM_MIN_SIDE_UM + step * LAYOUT_GRID_UM
        w = snap((target_ff - MIM_FF_PER_UM2 * MIM_DW_UM * (l + MIM_DW_UM)
                  - 2 * edge_ff_per_um * (l - 4 * corner_um))
                 / (MIM_FF_PER_UM2 * (l + MIM_DW_UM) + 2 * edge_ff_per_um))
        if w < MIM_MIN_SIDE_UM or w > limit + 1e-9:
            continue
        built = mim_ff(w, l) + edge_ff(w, l, edge_ff_per_um, corner_um)
        candidates.append((abs(built / target_ff - 1), abs(w - l), w, l))
    if not candidates:
        raise ValueError(f"no capacitor shape for {target_ff:.2f} fF")
    close = [item for item in candidates if item[0] < 1e-4]
    error, _, w, l = min(close, key=lambda item: item[1]) if close else min(candidates)
    return w, l


def capacitor_instances(units, unit_w, unit_l, unit_actual, edge_ff_per_um=0.0, parallel_ff=0.0, corner_um=0.0):
    """Whole unit instances plus one or two equal fractional instances, ratio exact to 0.1%.

    Every piece carries a plate-to-plate fringe in proportion to its capm perimeter on top
    of the device, and parallel_ff of routing may lie across the whole capacitor. The
    fractional pieces are sized so that devices, fringe and routing together keep the
    capacitor in proportion to a unit with its own fringe.
    """
    if edge_ff_per_um < 0 or parallel_ff < 0:
        raise ValueError(f"plate edge ({edge_ff_per_um} fF/um) and parallel routing ({parallel_ff} fF) "
                         "must not be negative")
    unit_total = unit_actual + edge_ff(unit_w, unit_l, edge_ff_per_um, corner_um)
    smallest = (mim_ff(MIM_MIN_SIDE_UM, MIM_MIN_SIDE_UM)
                + edge_ff(MIM_MIN_SIDE_UM, MIM_MIN_SIDE_UM, edge_ff_per_um, corner_um))
    if units * unit_total - parallel_ff < smallest:
        raise ValueError(f"capacitor of {units:.4f} units is below the smallest plate "
                         f"({smallest / unit_total:.4f} units of {unit_total:.1f} fF with "
                         f"{parallel_ff:.1f} fF of routing)")
    whole = int(math.floor(units + 1e-6))
    fraction = units - whole
    pieces = 1
    if fraction < 1e-6:
        fraction = 0.0
    # Routing across a whole number of units is taken out of a unit made fractional.
    if parallel_ff > 0 and not fraction:
        whole -= 1
        fraction += 1.0
    if fraction and fraction * unit_total - parallel_ff < smallest and whole:
        # Share a sliver and one whole unit between two pieces, so that each stays
        # above the smallest plate and still fits a unit cell.
        whole -= 1
        fraction += 1.0
        pieces = 2
    shapes = [(unit_w, unit_l)] * whole
    if fraction:
        piece_ff = (fraction * unit_total - parallel_ff) / pieces
        shapes += [fraction_shape(piece_ff, unit_l, edge_ff_per_um, corner_um)] * pieces
    device = sum(mim_ff(w, l) for w, l in shapes)
    edge = sum(edge_ff(w, l, edge_ff_per_um, corner_um) for w, l in shapes)
    built = (device + edge + parallel_ff) / unit_total
    if abs(built / units - 1) > RATIO_TOLERANCE:
        raise ValueError(f"capacitor of {units:.4f} units built as {built:.4f}")
    return {"units": whole, "fraction": fraction, "shapes": shapes, "built_units": built,
            "device_ff": device, "edge_ff": edge, "parallel_ff": parallel_ff}


def feedback_wire(cap, parasitics):
    """Estimated routing from a summing node to its own op-amp output, across cap."""
    for number, summing in enumerate(SUMMING, start=1):
        if cap.plates == ((OUTPUT_OF[summing],) * 2, (summing,) * 2):
            return parasitics[f"feedback_wire{number}_ff"]
    return 0.0


def gated(plate, phase, target):
    """Phase lines of a segment's switch. A switch to vref runs on the phase line that
    also stays on while the segment is disabled (suffix v); any other switch on the one
    that runs only while it is enabled (suffix g)."""
    enable = PHASE_ENABLE[(plate, phase)][0]
    suffix = "v" if target == GROUND else "g"
    return enable + suffix, enable + suffix + "b"


def build(caps, settings, source="design/target.toml", enables=None):
    """Size the pieces and their switches. `enables` gives each segment its static
    enable and complement; a segment's switched plates run on gated phases."""
    network, switch, parasitics = settings["network"], settings["switch"], settings["parasitics"]
    enables = enables or {}
    unit_ff = network["unit_ff"]
    side = snap(math.sqrt(unit_ff / MIM_FF_PER_UM2) - MIM_DW_UM)
    unit_actual = mim_ff(side, side)

    # Lay out the capacitors and their switches
    instances, plate_nodes, switches = {}, {}, []
    wired = set()
    for cap in caps:
        # Take the feedback routing out of one capacitor only, if several are in parallel.
        parallel = feedback_wire(cap, parasitics)
        if cap.plates in wired:
            parallel = 0.0
        wired.add(cap.plates)
        instances[cap.name] = capacitor_instances(cap.value, side, side, unit_actual,
                                                  parasitics["plate_edge_ff_per_um"], parallel,
                                                  parasitics["plate_edge_corner_um"])
        value_ff = crossing_ff(instances[cap.name], switch["cap_ff_per_um2"], switch["cap_dw_um"])
        segment = enables.get(cap.name)
        nodes = []

        def add(internal, target, enable, enable_bar, phase, plate, kind, widest=False):
            sized = size_switch(value_ff, target, switch, widest)
            switches.append({
                "name": f"xsw_{internal}_{target}", "a": internal, "b": target,
                "enable": enable, "enable_bar": enable_bar, "phase": phase, "plate": plate,
                "cap": cap.name, "kind": kind, "modes": list(cap.modes) if cap.modes else None, **sized,
            })

        for plate, suffix in ((0, "bot"), (1, "top")):
            even, odd = cap.plates[plate]
            internal = f"{cap.name.lower()}_{suffix}"
            if even == odd:
                if segment is None or even in SUMMING:
                    nodes.append(even)
                    continue
                # A segment's fixed driven plate reaches its node through a static switch,
                # drawn at the widest gate because it sits in the signal path.
                nodes.append(internal)
                add(internal, even, segment[0], segment[1], None, plate, "static", widest=True)
                add(internal, GROUND, segment[1], segment[0], None, plate, "static")
                continue
            nodes.append(internal)
            for phase, target in ((EVEN, even), (ODD, odd)):
                if segment is None:
                    enable, enable_bar = PHASE_ENABLE[(plate, phase)]
                    add(internal, target, enable, enable_bar, phase, plate, "phase")
                else:
                    enable, enable_bar = gated(plate, phase, target)
                    add(internal, target, enable, enable_bar, phase, plate, "gated")
            if segment is not None and GROUND not in (even, odd):
                add(internal, GROUND, segment[1], segment[0], None, plate, "static")
        plate_nodes[cap.name] = tuple(nodes)

    betas = feedback_factors(caps, unit_ff, switches, parasitics)
    text = spice_text(caps, instances, plate_nodes, switches, parasitics, unit_ff, side, source)
    return Physical(side, side, unit_actual, instances, plate_nodes, switches, betas, text)


def feedback_factors(caps, unit_ff, switches, parasitics, mode=None):
    """Feedback factor of each op-amp in each phase, with estimated summing-node parasitics.

    In a mode, a disabled segment with a fixed summing-node plate still loads its
    summing node, and a disabled switched segment sits at vref behind open switches.
    """
    def active(modes):
        return modes is None or mode is None or mode in modes

    result = {}
    by_cap = {cap.name: cap for cap in caps}
    for number, summing in enumerate(SUMMING, start=1):
        output = OUTPUT_OF[summing]
        for phase in (EVEN, ODD):
            feedback = load = 0.0
            transfer = False
            parasitic = (parasitics["opamp_input_ff"] + parasitics["wire_ff"]
                         + side_ff(parasitics["clear_wn"], parasitics["clear_wp"]))
            for cap in caps:
                value = cap.value * unit_ff
                for plate in (0, 1):
                    if cap.plates[plate][phase] != summing:
                        continue
                    switched = cap.plates[plate][EVEN] != cap.plates[plate][ODD]
                    if not active(cap.modes):
                        if not switched:
                            load += value
                            parasitic += parasitics["top_plate_fraction"] * value
                        continue
                    load += value
                    if cap.plates[1 - plate][phase] == output:
                        feedback += value
                    if switched:
                        transfer = True
                    else:
                        parasitic += parasitics["top_plate_fraction"] * value
            for item in switches:
                if item["b"] != summing:
                    continue
                parasitic += side_ff(item["wn"], item["wp"])
                if item["phase"] != phase or not active(item.get("modes")):
                    continue
                # An on switch joins its plate node to the summing node
                parasitic += (channel_ff(item["wn"], item["wp"], item["length_n"], item["length_p"])
                              + side_ff(item["wn"], item["wp"]))
                parasitic += parasitics["top_plate_fraction"] * by_cap[item["cap"]].value * unit_ff
                for other in switches:
                    if other["a"] == item["a"] and other is not item:
                        parasitic += side_ff(other["wn"], other["wp"])
            result[(f"OA{number}", phase)] = {
                "beta": feedback / (load + parasitic), "ideal": feedback / load if load else 0.0,
                "feedback_ff": feedback, "total_ff": load + parasitic, "parasitic_ff": parasitic,
                "transfer": transfer,
            }
    return result


def ports(switches):
    """The network's ports: today's, then the gated phases and the mode lines in use."""
    base = PORTS.split()
    used = {name for item in switches for name in (item["enable"], item["enable_bar"])} - set(base)
    gated = [name for name in GATED_ORDER if name in used]
    controls = sorted(used - set(gated))
    return base[:-2] + gated + controls + base[-2:]


def spice_text(caps, instances, plate_nodes, switches, parasitics, unit_ff, side, source):
    lines = [
        f"* Generated by design/synthesize.py from {source}. Do not edit; rerun the generator.",
        "",
        "* ACF biquad capacitors and switches",
        f"* unit capacitor {unit_ff:.1f} fF, cap_mim_m3_1 w = l = {side:.3f} um",
        "* c0 (the capm top plate) faces the summing node, c1 (metal3) the driven side.",
        "",
        "* Include the switch gates here, because a cell library brings in only tgate itself.",
        ".include tgate.spice",
        "",
        f".subckt biquad_network {' '.join(ports(switches))}",
    ]
    for cap in caps:
        bottom, top = plate_nodes[cap.name]
        record = instances[cap.name]
        modes = f", enabled in {', '.join(cap.modes)}" if cap.modes else ""
        lines += ["", f"* {cap.name}: {cap.value:.4f} units, switching network type {cap.csn}, {cap.role}{modes}"]
        for index, (w, l) in enumerate(record["shapes"], start=1):
            lines.append(f"xc{cap.name.lower()}_{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={w:.3f} l={l:.3f}")
        for item in (s for s in switches if s["cap"] == cap.name):
            lines.append(f"{item['name']} {item['a']} {item['b']} {item['enable']} {item['enable_bar']} "
                         f"vdd vss {item['cell']} wn={item['wn']:.2f} wp={item['wp']:.2f}")
    lines += [
        "",
        "* estimated wire load",
        "* Routing over the capacitor array to each op-amp input and to its output, and the",
        "* plate edge fringe of each capacitor's pieces, as the extracted core has them.",
        f"cwire_sum1 sum1 vss {parasitics['wire_ff']:.1f}f",
        f"cwire_sum2 sum2 vss {parasitics['wire_ff']:.1f}f",
    ]
    for number, summing in enumerate(SUMMING, start=1):
        value = parasitics[f"feedback_wire{number}_ff"]
        if value > 0:
            lines.append(f"cwire_{summing}_{OUTPUT_OF[summing]} {summing} {OUTPUT_OF[summing]} {value:.2f}f")
    for cap in caps:
        bottom, top = plate_nodes[cap.name]
        if instances[cap.name]["edge_ff"] > 0:
            lines.append(f"cedge_{cap.name.lower()} {top} {bottom} {instances[cap.name]['edge_ff']:.2f}f")
    lines += [
        ".ends biquad_network",
        "",
    ]
    return "\n".join(lines)
