#!/usr/bin/env python3
"""Biquad capacitor synthesis"""

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import charge  # noqa: E402
import netlist  # noqa: E402
from charge import (EVEN, ODD, INPUT, OUT1, OUT2, SUM1, SUM2,  # noqa: E402
                    Capacitor, NetworkError)

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_TARGET = ROOT / "design" / "target.toml"
DEFAULT_SPICE = ROOT / "netlist" / "biquad_network.spice"

# Implementation defaults, used where the target file has no such section
DEFAULTS = {
    "network": {"unit_ff": 200.0, "swing_tolerance": 0.15},
    "parasitics": {"opamp_input_ff": 100.0, "wire_ff": 15.0, "top_plate_fraction": 0.01,
                   "clear_wn": 2.0, "clear_wp": 4.0, "plate_edge_ff_per_um": 0.0, "plate_edge_corner_um": 0.0,
                   "feedback_wire1_ff": 0.0, "feedback_wire2_ff": 0.0},
}
# Keys that a target must give once it has the section, because they move the capacitor ratios
REQUIRED = {"parasitics": ("plate_edge_ff_per_um", "feedback_wire1_ff", "feedback_wire2_ff", "plate_edge_corner_um")}
SWITCH_KEYS = ("tau_ns", "grid_um", "cap_ff_per_um2", "cap_dw_um", "volts", "gate", "node")
GATE_KEYS = ("cell", "wn_ref", "wp_ref", "length_n", "length_p", "wn_max", "r_on_ohm")
NODE_KEYS = ("low", "high", "gates")
BUDGET_KEYS = ("total_units", "spread", "switched_input_pf", "beta_transfer")
FILTER_KEYS = {
    "lowpass_notch": ("notch_hz", "pole_hz", "pole_q", "dc_gain", "sample_hz"),
    "z": ("numerator", "denominator", "sample_hz"),
}
MODE_KEYS = ("name", "select", "control", "notch_hz", "pole_hz", "pole_q")
CODES = ("00", "01", "10", "11")
STABILITY_MARGIN = 1e-6
# Mode values this close to another level share it, so no sliver segment is drawn.
LEVEL_TOLERANCE = 2e-4
ROOT_TOLERANCE = 1e-3


class TargetError(ValueError):
    pass


@dataclass
class Mode:
    name: str
    select: list
    control: str
    numerator: np.ndarray
    denominator: np.ndarray
    notch_hz: float
    pole_hz: float
    pole_q: float


@dataclass
class Target:
    numerator: np.ndarray
    denominator: np.ndarray
    sample_hz: float
    notch_hz: float = None
    settings: dict = field(default_factory=dict)
    budget: dict = field(default_factory=dict)
    source: str = ""
    mode: str = "default"
    select: list = field(default_factory=list)
    modes: list = field(default_factory=list)

    @property
    def source_name(self):
        path = Path(self.source)
        try:
            return str(path.resolve().relative_to(ROOT))
        except ValueError:
            return path.name


# Target file

def _number(table, key, where):
    if key not in table:
        raise TargetError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TargetError(f"{where}: '{key}' must be a number, got {value!r}")
    if not math.isfinite(value):
        raise TargetError(f"{where}: '{key}' must be finite, got {value!r}")
    return float(value)


def _numbers(table, key, where, length):
    if key not in table:
        raise TargetError(f"{where}: missing key '{key}'")
    values = table[key]
    if not isinstance(values, list) or len(values) != length:
        raise TargetError(f"{where}: '{key}' must be a list of {length} numbers")
    return np.array([_number({key: value}, key, where) for value in values])


def lowpass_notch(notch_hz, pole_hz, pole_q, dc_gain, sample_hz):
    """Prewarped bilinear transform of k (s^2 + wz^2) / (s^2 + s wp/Q + wp^2)."""
    c = 2.0 * sample_hz
    wz = c * math.tan(math.pi * notch_hz / sample_hz)
    wp = c * math.tan(math.pi * pole_hz / sample_hz)
    gain = dc_gain * wp ** 2 / wz ** 2
    numerator = gain * np.array([c * c + wz ** 2, 2 * wz ** 2 - 2 * c * c, c * c + wz ** 2])
    denominator = np.array([c * c + c * wp / pole_q + wp ** 2, 2 * wp ** 2 - 2 * c * c,
                            c * c - c * wp / pole_q + wp ** 2])
    return numerator / denominator[0], denominator / denominator[0]


def _positive(table, key, where):
    value = _number(table, key, where)
    if value <= 0:
        raise TargetError(f"{where}: '{key}' must be positive")
    return value


def _table(data, key, where):
    if key not in data:
        raise TargetError(f"{where}: missing table '{key}'")
    if not isinstance(data[key], dict) or not data[key]:
        raise TargetError(f"{where}: '{key}' must be a table with entries")
    return data[key]


def _known(table, keys, where):
    unknown = set(table) - set(keys)
    if unknown:
        raise TargetError(f"{where}: unknown key(s) {', '.join(sorted(unknown))}")


def _codes(table, key, where):
    codes = table.get(key)
    if not isinstance(codes, list) or not codes or any(code not in CODES for code in codes):
        raise TargetError(f"{where}: '{key}' must list notch_sel codes of {', '.join(CODES)}")
    return list(codes)


def load_modes(data, filter_table, where, sample_hz, dc_gain):
    """Name and codes of the [filter] mode, and the other [[mode]] tables."""
    name = filter_table.get("mode", "default")
    if not isinstance(name, str) or not name.isalnum():
        raise TargetError(f"{where}: 'mode' must be a name of letters and digits")
    if "mode" not in data:
        select = _codes(filter_table, "select", where) if "select" in filter_table else []
        return name, select, []
    select = _codes(filter_table, "select", where)
    tables = data["mode"]
    if not isinstance(tables, list) or not tables:
        raise TargetError(f"{where}: [[mode]] must be an array of tables")
    modes, names, controls, taken = [], {name}, set(), list(select)
    for number, table in enumerate(tables, start=1):
        inner = f"[[mode]] {number}"
        if not isinstance(table, dict):
            raise TargetError(f"{inner}: must be a table")
        _known(table, MODE_KEYS, inner)
        mode_name, control = table.get("name"), table.get("control")
        if not isinstance(mode_name, str) or not mode_name.isalnum():
            raise TargetError(f"{inner}: 'name' must be a name of letters and digits")
        if not isinstance(control, str) or not control.isidentifier():
            raise TargetError(f"{inner}: 'control' must be a net name")
        if mode_name in names or control in controls:
            raise TargetError(f"{inner}: name '{mode_name}' or control '{control}' is used twice")
        names.add(mode_name)
        controls.add(control)
        codes = _codes(table, "select", inner)
        taken += codes
        values = {key: _positive(table, key, inner) for key in ("notch_hz", "pole_hz", "pole_q")}
        for key in ("notch_hz", "pole_hz"):
            if values[key] >= sample_hz / 2:
                raise TargetError(f"{inner}: '{key}' must be below half of sample_hz")
        numerator, denominator = lowpass_notch(values["notch_hz"], values["pole_hz"], values["pole_q"],
                                               dc_gain, sample_hz)
        modes.append(Mode(mode_name, codes, control, numerator, denominator, **values))
    if sorted(taken) != list(CODES):
        raise TargetError(f"{where}: the modes must take every notch_sel code once, got {', '.join(sorted(taken))}")
    return name, select, modes


def load_switch(table, where):
    """Switch budget, reference gates and node ranges of a [switch] section."""
    if not isinstance(table, dict):
        raise TargetError(f"{where}: must be a table")
    _known(table, SWITCH_KEYS, where)
    switch = {key: _positive(table, key, where) for key in ("tau_ns", "grid_um", "cap_ff_per_um2")}
    switch["cap_dw_um"] = _number(table, "cap_dw_um", where)

    # Read the voltage grid
    volts = table.get("volts")
    if not isinstance(volts, list) or len(volts) < 2:
        raise TargetError(f"{where}: 'volts' must be a list of at least 2 numbers")
    volts = [_number({"volts": value}, "volts", where) for value in volts]
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise TargetError(f"{where}: 'volts' must rise")
    switch["volts"] = volts

    # Read the reference gates
    switch["gate"] = {}
    for name, gate in _table(table, "gate", where).items():
        inner = f"{where} gate '{name}'"
        if not isinstance(gate, dict):
            raise TargetError(f"{inner}: must be a table")
        _known(gate, GATE_KEYS, inner)
        if not isinstance(gate.get("cell"), str) or not gate["cell"]:
            raise TargetError(f"{inner}: 'cell' must name a subcircuit")
        record = {"cell": gate["cell"]}
        record.update({key: _positive(gate, key, inner) for key in GATE_KEYS[1:-1]})
        if record["wn_max"] < record["wn_ref"]:
            raise TargetError(f"{inner}: 'wn_max' is below 'wn_ref'")
        values = gate.get("r_on_ohm")
        if not isinstance(values, list) or len(values) != len(volts):
            raise TargetError(f"{inner}: 'r_on_ohm' must be a list of {len(volts)} numbers, one per volt")
        record["r_on_ohm"] = [_positive({"r_on_ohm": value}, "r_on_ohm", inner) for value in values]
        switch["gate"][name] = record

    # Read the node ranges
    switch["node"] = {}
    for name, node in _table(table, "node", where).items():
        inner = f"{where} node '{name}'"
        if not isinstance(node, dict):
            raise TargetError(f"{inner}: must be a table")
        _known(node, NODE_KEYS, inner)
        low, high = _number(node, "low", inner), _number(node, "high", inner)
        if not volts[0] <= low <= high <= volts[-1]:
            raise TargetError(f"{inner}: range {low} to {high} V must rise and lie within "
                              f"{volts[0]} to {volts[-1]} V of the table")
        gates = node.get("gates")
        if not isinstance(gates, list) or not gates or any(gate not in switch["gate"] for gate in gates):
            raise TargetError(f"{inner}: 'gates' must list gates of {', '.join(switch['gate'])}")
        switch["node"][name] = {"low": low, "high": high, "gates": list(gates)}
    return switch


def target_name(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return Path(path).name


def load_target(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise TargetError(f"{path}: no such target file") from None
    except tomllib.TOMLDecodeError as error:
        raise TargetError(f"{path}: not valid TOML ({error})") from None

    # Read the filter
    where = f"{path.name} [filter]"
    if "filter" not in data:
        raise TargetError(f"{path.name}: missing section [filter]")
    table = data["filter"]
    response = table.get("response")
    if response not in FILTER_KEYS:
        raise TargetError(f"{where}: 'response' must be one of {', '.join(FILTER_KEYS)}, got {response!r}")
    sample_hz = _number(table, "sample_hz", where)
    if sample_hz <= 0:
        raise TargetError(f"{where}: 'sample_hz' must be positive")
    notch_hz = None
    if response == "lowpass_notch":
        values = {key: _number(table, key, where) for key in FILTER_KEYS[response]}
        for key in ("notch_hz", "pole_hz", "pole_q"):
            if values[key] <= 0:
                raise TargetError(f"{where}: '{key}' must be positive")
        for key in ("notch_hz", "pole_hz"):
            if values[key] >= sample_hz / 2:
                raise TargetError(f"{where}: '{key}' must be below half of sample_hz")
        if values["dc_gain"] == 0:
            raise TargetError(f"{where}: 'dc_gain' must not be zero")
        numerator, denominator = lowpass_notch(**values)
        notch_hz = values["notch_hz"]
        mode_name, select, modes = load_modes(data, table, where, sample_hz, values["dc_gain"])
    else:
        if "mode" in data:
            raise TargetError(f"{where}: [[mode]] needs the lowpass_notch response")
        mode_name, select, modes = "default", [], []
        numerator = _numbers(table, "numerator", where, 3)
        denominator = _numbers(table, "denominator", where, 3)
        if denominator[0] == 0:
            raise TargetError(f"{where}: the first denominator coefficient must not be zero")
        numerator, denominator = numerator / denominator[0], denominator / denominator[0]
        if "notch_hz" in table:
            notch_hz = _number(table, "notch_hz", where)

    # Refuse poles on or outside the unit circle
    poles = np.roots(denominator)
    if np.any(np.abs(poles) >= 1 - STABILITY_MARGIN):
        listing = ", ".join(f"{abs(p):.4f}" for p in poles)
        raise TargetError(f"{where}: unstable target, pole magnitudes {listing} (must be below 1)")
    if notch_hz is None:
        zeros = np.roots(numerator) if numerator[0] != 0 else np.array([])
        on_circle = [z for z in zeros if abs(abs(z) - 1) < 1e-6 and z.imag > 0]
        if on_circle:
            notch_hz = float(np.angle(on_circle[0]) / (2 * np.pi) * sample_hz)

    # Read the switches, from the product target if this one has none
    if "switch" in data:
        settings = {"switch": load_switch(data["switch"], f"{path.name} [switch]")}
        switch_source = target_name(path)
    else:
        try:
            with open(DEFAULT_TARGET, "rb") as handle:
                product = tomllib.load(handle)
        except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
            raise TargetError(f"{path.name}: no [switch] section, and the product target cannot be read ({error})") from None
        if "switch" not in product:
            raise TargetError(f"{path.name}: no [switch] section here or in the product target")
        settings = {"switch": load_switch(product["switch"], f"{DEFAULT_TARGET.name} [switch]")}
        switch_source = str(DEFAULT_TARGET.relative_to(ROOT))
    settings["switch"]["source"] = switch_source

    # Read the implementation settings
    for section, defaults in DEFAULTS.items():
        given = data.get(section, {})
        if not isinstance(given, dict):
            raise TargetError(f"{path.name}: [{section}] must be a table")
        unknown = set(given) - set(defaults)
        if unknown:
            raise TargetError(f"{path.name} [{section}]: unknown key(s) {', '.join(sorted(unknown))}")
        if section in data:
            for key in REQUIRED.get(section, ()):
                _number(given, key, f"{path.name} [{section}]")
        settings[section] = {key: _number(given, key, f"{path.name} [{section}]") if key in given else value
                             for key, value in defaults.items()}
    budget = {}
    if "budget" in data:
        given = data["budget"]
        unknown = set(given) - set(BUDGET_KEYS)
        if unknown:
            raise TargetError(f"{path.name} [budget]: unknown key(s) {', '.join(sorted(unknown))}")
        budget = {key: _number(given, key, f"{path.name} [budget]") for key in given}
    for key in REQUIRED["parasitics"]:
        if settings["parasitics"][key] < 0:
            raise TargetError(f"{path.name} [parasitics]: '{key}' must not be negative")
    return Target(numerator, denominator, sample_hz, notch_hz, settings, budget, str(path),
                  mode_name, select, modes)


# ACF network

def acf_network(numerator, denominator):
    """Initial ACF capacitor values with B = D = 1 (thesis Tables 3.4 to 3.6, network 7).

    The delay-free input term comes from the unswitched capacitor I (I = J,
    switching network type 5), so no input branch samples the tap in phase 2.
    """
    gamma, epsilon, delta = numerator
    _, alpha, beta = denominator
    if beta <= 0:
        raise NetworkError("ACF needs complex or same-sign real poles (z^-2 coefficient above 0)")
    damping = (1 - beta) / beta
    loop = (1 + alpha + beta) / beta
    if loop <= 0:
        raise NetworkError("ACF cannot realise a pole at or beyond z = 1")
    gamma, epsilon, delta = np.array([gamma, epsilon, delta]) / beta
    if gamma > 0:
        raise NetworkError("ACF gives an inverting delay-free term, so the z^0 coefficient must be negative")
    if delta > 1e-12 * abs(gamma):
        raise NetworkError("the z^-2 coefficient must be negative or zero, because no branch may sample the tap in phase 2")
    unswitched = -delta
    switched = -gamma - unswitched
    if switched < -1e-9 * abs(gamma):
        raise NetworkError("the z^-2 coefficient is larger than the z^0 coefficient, which needs an input sample in phase 2")

    # Split the loop product between A and C, A = 1 before swing scaling
    a_value, c_value = 1.0, loop
    through_a = unswitched + (-gamma) - epsilon
    g_value = max(through_a, 0.0) / a_value
    x_value = max(-through_a, 0.0) / a_value

    caps = [
        Capacitor("B", 1.0, 5, OUT2, SUM2, "OA2 integrating"),
        Capacitor("F", damping, 1, OUT2, SUM2, "OA2 damping"),
        Capacitor("A", a_value, 3, OUT1, SUM2, "V2 into OA2"),
        Capacitor("I", unswitched, 5, INPUT, SUM2, "input, delay-free and delayed (I = J)"),
        Capacitor("D", 1.0, 5, OUT1, SUM1, "OA1 integrating"),
        Capacitor("C", c_value, 1, OUT2, SUM1, "V3 into OA1"),
        Capacitor("G", g_value, 1, INPUT, SUM1, "input into OA1"),
        Capacitor("X", x_value, 2, INPUT, SUM1, "input into OA1, phase 2"),
        Capacitor("I2", switched, 1, INPUT, SUM2, "input, delay-free only"),
    ]
    return [cap for cap in caps if cap.value > 1e-12 * max(1.0, abs(gamma))]


def copy_caps(caps):
    return [Capacitor(c.name, c.value, c.csn, c.voltage, c.summing, c.role, c.plates, c.base, c.modes)
            for c in caps]


def driven_by(cap, node):
    return node in (cap.plates[0] + cap.plates[1])


def group_of(cap):
    nodes = set(cap.plates[1]) | set(cap.plates[0])
    touched = nodes & {SUM1, SUM2}
    return touched.pop() if len(touched) == 1 else "both"


# Scaling

def peak_gains(caps, points=4001):
    """Peak |V2| and |V3| over 0 to f_s/2 for a continuous input, at each phase end."""
    ratio = np.linspace(0.0, 0.5, points)
    response = charge.phasor_response(caps, ratio, "continuous")
    return {key: float(np.max(np.abs(value))) for key, value in response.items()}


def scale_v2(caps, factor):
    """Scale V2 by `factor` (thesis Table 3.7, method 1): every capacitor driven by V2 is divided."""
    scaled = copy_caps(caps)
    for cap in scaled:
        if driven_by(cap, OUT1):
            cap.value /= factor
    return scaled


def normalise_groups(caps):
    """Scale each virtual-ground group so that its smallest capacitor is 1 (thesis section 3.6.2)."""
    scaled = copy_caps(caps)
    groups = {}
    for cap in scaled:
        groups.setdefault(group_of(cap), []).append(cap)
    if "both" in groups:
        smallest = min(cap.value for cap in scaled)
        for cap in scaled:
            cap.value /= smallest
        return scaled
    for members in groups.values():
        smallest = min(cap.value for cap in members)
        for cap in members:
            cap.value /= smallest
    return scaled


def total(caps):
    return sum(cap.value for cap in caps)


def spread(caps):
    values = [cap.value for cap in caps]
    return max(values) / min(values)


def merit(caps):
    """Figure of merit of the thesis section 3.7: normalised total capacitance plus spread."""
    return total(caps) + spread(caps)


# Switching-network equivalences

def merged_type(first, second):
    """Switching network that replaces a pair of basic ones (thesis Table 4.1), or None."""
    if first.csn > second.csn:
        first, second = second, first
    same_sum = first.summing == second.summing
    same_volt = first.voltage == second.voltage
    kinds = (first.csn, second.csn)
    if same_sum and kinds == (1, 3):
        if same_volt:
            return 6, first.voltage, first.summing
        return 11, (first.voltage, second.voltage), first.summing
    if same_sum and kinds == (2, 4):
        if same_volt:
            return None
        return 12, (first.voltage, second.voltage), first.summing
    if same_sum and same_volt and kinds == (1, 2):
        return 8, first.voltage, first.summing
    if same_sum and same_volt and kinds == (3, 4):
        return 9, first.voltage, first.summing
    if same_volt and not same_sum and kinds == (1, 2):
        return 14, first.voltage, (first.summing, second.summing)
    if same_volt and not same_sum and kinds == (3, 4):
        return 15, first.voltage, (first.summing, second.summing)
    return None


def candidate_pairs(caps):
    pairs = []
    for i, first in enumerate(caps):
        for second in caps[i + 1:]:
            if first.csn in (1, 2, 3, 4) and second.csn in (1, 2, 3, 4):
                result = merged_type(first, second)
                if result is None:
                    continue
                merged = Capacitor(first.name + second.name, 1.0, result[0], result[1], result[2],
                                   f"{first.name} and {second.name} merged")
                try:
                    charge.check_sampling([merged])
                    charge.check_stray_insensitive([merged])
                except NetworkError:
                    continue
                pairs.append((first, second, merged))
    return pairs


def apply_merge(caps, first, second, merged):
    """Replace a pair by the merged network plus the remainder (thesis section 4.4.1, case 1)."""
    small, large = sorted((first, second), key=lambda cap: cap.value)
    result = []
    for cap in caps:
        if cap is first:
            merged = Capacitor(merged.name, small.value, merged.csn, merged.voltage, merged.summing, merged.role)
            result.append(merged)
        elif cap is second:
            continue
        else:
            result.append(cap)
    remainder = large.value - small.value
    if remainder > 1e-9 * large.value:
        result.append(Capacitor(large.name, remainder, large.csn, large.voltage, large.summing, large.role))
    return result


def transformation_type(first, second):
    difference = abs(first.value - second.value)
    if difference <= 1e-9 * max(first.value, second.value):
        return 1
    return 2 if difference >= 1.0 - 1e-9 else 3


def apply_equivalences(caps, log):
    """Apply transformations of types 1 and 2 first, then profitable ones of type 3."""
    caps = normalise_groups(caps)
    scaled = {"total": total(caps), "spread": spread(caps), "count": len(caps)}
    log.append(f"scaled network: C_T = {scaled['total']:.2f}, spread = {scaled['spread']:.2f}, "
               f"{scaled['count']} capacitors")
    for wanted in ((1,), (2,), (3,)):
        changed = True
        while changed:
            changed = False
            for first, second, merged in candidate_pairs(caps):
                kind = transformation_type(first, second)
                if kind not in wanted:
                    continue
                trial = normalise_groups(apply_merge(caps, first, second, merged))
                if kind == 3 and merit(trial) >= merit(caps):
                    log.append(f"type 3 transformation of ({first.name}, {second.name}) rejected: "
                               f"C_T + spread would rise from {merit(caps):.2f} to {merit(trial):.2f}")
                    continue
                log.append(f"type {kind} transformation: ({first.name}, {second.name}) -> "
                           f"switching network type {merged.csn}")
                caps = trial
                changed = True
                break
    log.append(f"after equivalences: C_T = {total(caps):.2f}, spread = {spread(caps):.2f}, "
               f"{len(caps)} capacitors")
    return caps, scaled


def synthesise(numerator, denominator, swing_tolerance=0.0):
    """Return (capacitors in units, log, summary) for the ACF network."""
    log = []
    initial = acf_network(numerator, denominator)
    log.append("initial ACF values (B = D = 1): " +
               ", ".join(f"{c.name} = {c.value:.4f}" for c in initial))

    # Equalise the peak swing of both op-amps
    peaks = peak_gains(initial)
    v3_peak = peaks[(OUT2, EVEN)]
    v2_peak = max(peaks[(OUT1, EVEN)], peaks[(OUT1, ODD)])
    equal = v3_peak / v2_peak
    factors = [equal]

    # Offer scalings within the swing tolerance that make a mergeable pair equal
    base = normalise_groups(scale_v2(initial, equal))
    for first, second, _ in candidate_pairs(base):
        exponents = [1 if driven_by(cap, OUT1) else 0 for cap in (first, second)]
        if group_of(first) != group_of(second) or exponents[0] == exponents[1]:
            continue
        ratio = first.value / second.value
        factor = equal * ratio ** (1.0 / (exponents[0] - exponents[1]))
        if abs(factor / equal - 1) <= swing_tolerance + 1e-12:
            factors.append(factor)

    trials = []
    for factor in factors:
        trial_log = [f"V2 scaled by {factor:.4f} ({100 * (factor / equal - 1):+.1f}% from equal swing)"]
        caps, scaled = apply_equivalences(scale_v2(initial, factor), trial_log)
        trials.append((merit(caps), factor, caps, scaled, trial_log))
        log.extend(trial_log)
    _, factor, caps, scaled, _ = min(trials, key=lambda trial: trial[0])
    log.append(f"kept V2 scale {factor:.4f}, lowest C_T + spread")
    summary = {"v3_peak": v3_peak, "v2_peak": v2_peak * factor, "swing_ratio": factor / equal,
               "scaled_total": scaled["total"], "scaled_spread": scaled["spread"],
               "total": total(caps), "spread": spread(caps)}
    return caps, log, summary


# Modes

def fit_mode(reference, numerator, denominator):
    """Values that the default network's capacitors take to realise another target.

    F and A stay merged (A = F), which leaves one scale for each summing node. Each
    scale is the largest that keeps every capacitor of its group within the default
    network's value, so the default mode keeps the whole array and its loading.
    """
    names = {cap.name for cap in reference}
    if "FA" not in names or names & {"F", "A"}:
        raise NetworkError("the modes need the default network's F and A merged into FA")
    initial = {cap.name: cap.value for cap in acf_network(numerator, denominator)}
    damping = initial.get("F", 0.0)
    if damping <= 0:
        raise NetworkError("a mode without damping cannot share the FA capacitor")
    ratios = {"B": 1.0, "FA": damping, "D": damping}
    ratios.update({name: value for name, value in initial.items() if name not in ("B", "F", "A", "D")})
    extra = set(ratios) - names
    if extra:
        raise NetworkError(f"a mode needs capacitor(s) {', '.join(sorted(extra))} that the default network lacks")

    # Scale each group up to the first capacitor that reaches its default value
    values = {}
    for summing in (SUM1, SUM2):
        members = [cap for cap in reference if group_of(cap) == summing]
        scale = min(cap.value / ratios[cap.name] for cap in members if ratios.get(cap.name, 0.0) > 0)
        for cap in members:
            values[cap.name] = scale * ratios.get(cap.name, 0.0)
    return values


def split_segments(reference, values, order):
    """Base pieces and segments: a capacitor that differs between modes is its smallest
    value plus one segment for each step up, enabled in the modes that reach it."""
    pieces = []
    for cap in reference:
        levels = []
        for mode in order:
            value = values[mode][cap.name]
            if not any(abs(value - level) <= LEVEL_TOLERANCE * cap.value for level in levels):
                levels.append(value)
        levels.sort()
        if levels[0] > 1e-6 * cap.value:
            pieces.append(Capacitor(cap.name, levels[0], cap.csn, cap.voltage, cap.summing, cap.role,
                                    cap.plates, cap.name, None))
        for step, (low, high) in enumerate(zip(levels, levels[1:]), start=1):
            enabled = tuple(mode for mode in order
                            if values[mode][cap.name] >= high - LEVEL_TOLERANCE * cap.value)
            pieces.append(Capacitor(f"{cap.name}s{step}", high - low, cap.csn, cap.voltage, cap.summing,
                                    f"{cap.role}, segment {step}", cap.plates, cap.name, enabled))
    return pieces


def enabled_in(pieces, mode):
    return [cap for cap in pieces if cap.modes is None or mode in cap.modes]


def merged_by_base(pieces, mode):
    """The capacitors that a mode realises, each base with its enabled segments."""
    merged = {}
    for cap in enabled_in(pieces, mode):
        if cap.base in merged:
            merged[cap.base].value += cap.value
        else:
            merged[cap.base] = Capacitor(cap.base, cap.value, cap.csn, cap.voltage, cap.summing,
                                         cap.role.split(", segment")[0], cap.plates)
    return list(merged.values())


def control_lines(modes, enabled):
    """Static enable and its complement for a segment enabled in `enabled`."""
    order = [mode.name for mode in modes]
    control = {mode.name: mode.control for mode in modes}
    disabled = [name for name in order if name not in enabled]
    if len(disabled) == 1 and control[disabled[0]]:
        return control[disabled[0]] + "b", control[disabled[0]]
    if len(enabled) == 1 and control[enabled[0]]:
        return control[enabled[0]], control[enabled[0]] + "b"
    raise NetworkError(f"no mode line enables a segment in modes {', '.join(enabled)} alone")


# Checks

def verify(caps, numerator, denominator, periods=400, seed=7):
    """Step the charge equations with a continuous input and fit H(z) from V3 at the end of phase 1."""
    charge.check_stray_insensitive(caps)
    charge.check_sampling(caps)
    rng = np.random.default_rng(seed)

    # Build a smooth continuous input and take it at both half-period instants
    times = np.arange(periods) * 1.0
    tones = rng.uniform(0.01, 0.49, 12)
    phases = rng.uniform(0, 2 * np.pi, 12)
    weights = rng.uniform(0.2, 1.0, 12)

    def tap(t):
        return np.sum(weights[:, None] * np.sin(2 * np.pi * tones[:, None] * t + phases[:, None]), axis=0)

    outputs = charge.step(caps, tap(times), tap(times - 0.5))
    fitted_num, fitted_den, residual = charge.fit_rational(tap(times), outputs[(OUT2, EVEN)])
    # Check that V3 at the end of phase 1 ignores the tap at the end of phase 2
    ratio = np.linspace(0.01, 0.49, 25)
    odd_only = charge.phasor_response(caps, ratio, 0.0 * ratio)[(OUT2, EVEN)]
    odd_gain = float(np.max(np.abs(charge.phasor_response(caps, ratio, 1.0)[(OUT2, EVEN)] - odd_only)))
    return {
        "numerator": fitted_num, "denominator": fitted_den, "residual": residual,
        "pole_error": root_error(np.roots(fitted_den), np.roots(denominator)),
        "zero_error": root_error(np.roots(fitted_num), np.roots(numerator)),
        "gain_error": abs(fitted_num[0] / numerator[0] - 1),
        "odd_input_gain": odd_gain,
    }


def root_error(found, wanted):
    """Largest relative distance between matched roots."""
    found, wanted = list(found), list(wanted)
    if len(found) != len(wanted):
        return float("inf")
    worst = 0.0
    for root in wanted:
        distances = [abs(candidate - root) for candidate in found]
        position = int(np.argmin(distances))
        worst = max(worst, distances[position] / max(abs(root), 1e-12))
        found.pop(position)
    return worst


def notch_depth(numerator, denominator, error):
    """Depth in dB at the nominal notch when the notch zero angle is off by `error` (relative), worse sign."""
    zeros = np.roots(numerator)
    upper = [z for z in zeros if z.imag > 0]
    if not upper:
        raise NetworkError("the target has no complex zero pair to misplace")
    angle = float(np.angle(upper[0]))
    radius = float(abs(upper[0]))
    depths = []
    for sign in (1, -1):
        moved = radius * np.exp(1j * angle * (1 + sign * error))
        shifted = numerator[0] * np.real(np.poly([moved, np.conj(moved)]))
        at_notch = np.polyval(shifted[::-1], np.exp(-1j * angle)) / np.polyval(denominator[::-1], np.exp(-1j * angle))
        at_dc = np.sum(shifted) / np.sum(denominator)
        depths.append(-20 * math.log10(abs(at_notch) / abs(at_dc)))
    return min(depths)


# Report

def describe_nodes(cap):
    def plate(nodes):
        even, odd = nodes
        return even if even == odd else f"{even} in phase 1, {odd} in phase 2"
    return {"bottom": plate(cap.plates[0]), "top": plate(cap.plates[1])}


def format_polynomial(coefficients):
    terms = [f"{coefficients[0]:.4f}"]
    for power, value in enumerate(coefficients[1:], start=1):
        terms.append(f"{'+' if value >= 0 else '-'} {abs(value):.4f} z^-{power}")
    return " ".join(terms)


def run(target, spice_path=None, json_path=None, out=print):
    out(f"Target {target.source_name}")
    numerator, denominator = target.numerator, target.denominator
    out(f"  H(z) = ({format_polynomial(numerator)}) / ({format_polynomial(denominator)})")
    poles = np.roots(denominator)
    out(f"  poles |z| = {abs(poles[0]):.5f} at {abs(np.angle(poles[0])) / (2 * np.pi) * target.sample_hz / 1e3:.1f} kHz, "
        f"DC gain {np.sum(numerator) / np.sum(denominator):+.4f}")

    settings = target.settings
    caps, log, summary = synthesise(numerator, denominator, settings["network"]["swing_tolerance"])

    # Print the charge equations of the final network
    out("Charge equations (units of the smallest capacitor, thesis contributions):")
    for line in charge.format_equations(charge.charge_equations(caps)):
        out("  " + line)
    out("Synthesis steps:")
    for line in log:
        out("  " + line)
    out(f"  peak |V3| = {summary['v3_peak']:.3f}, peak |V2| = {summary['v2_peak']:.3f} "
        f"(V2 swing {100 * (summary['swing_ratio'] - 1):+.1f}% from equal)")

    check = verify(caps, numerator, denominator)
    out(f"Time-domain check (continuous input, both half periods): pole error {check['pole_error']:.2e}, "
        f"zero error {check['zero_error']:.2e}, gain error {check['gain_error']:.2e}, "
        f"phase-2 input gain {check['odd_input_gain']:.1e}")
    if max(check["pole_error"], check["zero_error"], check["gain_error"]) > ROOT_TOLERANCE or check["odd_input_gain"] > 1e-9:
        raise NetworkError("the synthesised network does not realise the target")

    # Fit the other modes to the same array
    pieces, enables, modes = caps, {}, []
    if target.modes:
        default = Mode(target.mode, target.select, None, numerator, denominator, target.notch_hz, None, None)
        modes = [default] + target.modes
        values = {default.name: {cap.name: cap.value for cap in caps}}
        for mode in target.modes:
            values[mode.name] = fit_mode(caps, mode.numerator, mode.denominator)
        pieces = split_segments(caps, values, [mode.name for mode in modes])
        enables = {cap.name: control_lines(modes, cap.modes) for cap in pieces if cap.modes}
        gating = {enables[cap.name] for cap in pieces if cap.modes and cap.is_switched(0) | cap.is_switched(1)}
        if len(gating) > 1:
            raise NetworkError("switched segments enabled in different modes need more than one set of gated phases")

    # Size the physical network
    physical = netlist.build(pieces, settings, target.source_name, enables)
    unit_ff = settings["network"]["unit_ff"]
    out(f"Capacitors (unit {unit_ff:.1f} fF, {physical.unit_w:.3f} x {physical.unit_l:.3f} um):")
    out(f"  {'name':5s} {'units':>8s} {'fF':>8s} {'type':>5s}  instances  nodes")
    for cap in pieces:
        nodes = describe_nodes(cap)
        instances = physical.instances[cap.name]
        shape = f"{instances['units']} + {instances['fraction']:.4f}" if instances["fraction"] else f"{instances['units']}"
        enabled = f"; enabled in {', '.join(cap.modes)} ({enables[cap.name][0]})" if cap.modes else ""
        out(f"  {cap.name:5s} {cap.value:8.4f} {cap.value * unit_ff:8.1f} {cap.csn:5d}  {shape:9s}  "
            f"bottom {nodes['bottom']}; top {nodes['top']}{enabled}")
    c_total, c_spread = total(pieces), spread(pieces)
    switched_input = sum(cap.value for cap in caps if INPUT in cap.plates[0] and cap.plates[0][0] != cap.plates[0][1])
    fixed_input = sum(cap.value for cap in caps if cap.plates[0] == (INPUT, INPUT))
    out(f"C_T = {c_total:.2f} units ({c_total * unit_ff / 1000:.2f} pF)")
    out(f"spread = {c_spread:.2f}")
    out(f"switched input capacitance = {switched_input * unit_ff / 1000:.3f} pF, "
        f"unswitched input capacitance = {fixed_input * unit_ff / 1000:.3f} pF")

    # Check each mode on its own segments
    mode_records = []
    for mode in modes:
        realised = merged_by_base(pieces, mode.name)
        mode_check = verify(enabled_in(pieces, mode.name), mode.numerator, mode.denominator)
        peaks = peak_gains(realised)
        mode_betas = netlist.feedback_factors(pieces, unit_ff, physical.switches, settings["parasitics"], mode.name)
        mode_input = sum(cap.value for cap in realised
                         if INPUT in cap.plates[0] and cap.plates[0][0] != cap.plates[0][1])
        poles = np.roots(mode.denominator)
        record = {
            "name": mode.name, "select": mode.select, "control": mode.control, "default": mode.control is None,
            "notch_hz": mode.notch_hz, "pole_hz": mode.pole_hz, "pole_q": mode.pole_q,
            "numerator": list(map(float, mode.numerator)), "denominator": list(map(float, mode.denominator)),
            "total_units": total(realised), "spread": spread(realised), "switched_input_pf": mode_input * unit_ff / 1000,
            "v3_peak": peaks[(OUT2, EVEN)], "v2_peak": max(peaks[(OUT1, EVEN)], peaks[(OUT1, ODD)]),
            "capacitors": [{"name": cap.name, "units": cap.value, "ff": cap.value * unit_ff, "csn_type": cap.csn,
                            "role": cap.role, "nodes": describe_nodes(cap),
                            "plates": {"bottom": list(cap.plates[0]), "top": list(cap.plates[1])}}
                           for cap in realised],
            "beta": [{"opamp": amplifier, "phase": 1 if phase == EVEN else 2, **item}
                     for (amplifier, phase), item in mode_betas.items()],
            "check": {key: (list(map(float, value)) if isinstance(value, np.ndarray) else value)
                      for key, value in mode_check.items()},
            "notch_depth_db": {f"{100 * error:.0f}%": notch_depth(mode.numerator, mode.denominator, error)
                               for error in (0.01, 0.02)},
        }
        mode_records.append(record)
        out(f"Mode {mode.name} (notch_sel {', '.join(mode.select)}{', ' + mode.control + ' high' if mode.control else ''}):")
        out(f"  H(z) = ({format_polynomial(mode.numerator)}) / ({format_polynomial(mode.denominator)})")
        out(f"  poles |z| = {abs(poles[0]):.5f} at {abs(np.angle(poles[0])) / (2 * np.pi) * target.sample_hz / 1e3:.1f} kHz, "
            f"notch {mode.notch_hz / 1e3:.1f} kHz, DC gain {np.sum(mode.numerator) / np.sum(mode.denominator):+.4f}")
        out("  " + ", ".join(f"{cap.name} = {cap.value:.4f}" for cap in realised))
        out(f"  C_T = {record['total_units']:.2f} units, spread = {record['spread']:.2f}, "
            f"switched input {record['switched_input_pf']:.3f} pF, peak |V3| = {record['v3_peak']:.3f}, "
            f"peak |V2| = {record['v2_peak']:.3f}")
        out(f"  time-domain check with its segments: pole error {mode_check['pole_error']:.2e}, "
            f"zero error {mode_check['zero_error']:.2e}, gain error {mode_check['gain_error']:.2e}")
        for (amplifier, phase), item in mode_betas.items():
            out(f"  {amplifier} {charge.PHASE_LABEL[phase]:16s} beta = {item['beta']:.3f} "
                f"(ideal {item['ideal']:.3f}, total {item['total_ff']:.0f} fF){'  transfer' if item['transfer'] else ''}")
        out(f"  notch depth with the zero misplaced by 1% = {record['notch_depth_db']['1%']:.1f} dB")
        if (max(mode_check["pole_error"], mode_check["zero_error"], mode_check["gain_error"]) > ROOT_TOLERANCE
                or mode_check["odd_input_gain"] > 1e-9):
            raise NetworkError(f"the segments of mode {mode.name} do not realise its target")

    # Check every switch against its budget
    switch = settings["switch"]
    out(f"Switches (worst R_on x C over each node's range at ss, -40 C, 1.62 V, res and cap low; "
        f"R_on from {switch['source']}):")
    out(f"  {'switch':22s} {'node':5s} {'gate':9s} {'wn':>5s} {'wp':>5s} {'range V':>9s} {'worst V':>7s} "
        f"{'R_on':>8s} {'C fF':>6s} {'tau ns':>6s}  budget")
    switch_misses = []
    for item in physical.switches:
        meets = item["tau_ns"] <= item["budget_ns"] * (1 + 1e-9)
        span = f"{item['low_v']:.2f}-{item['high_v']:.2f}"
        out(f"  {item['name']:22s} {item['node']:5s} {item['cell']:9s} {item['wn']:5.2f} {item['wp']:5.2f} "
            f"{span:>9s} {item['worst_v']:7.3f} {item['r_on_ohm']:8.0f} {item['cap_ff']:6.1f} "
            f"{item['tau_ns']:6.2f}  {'met' if meets else 'MISSED'} ({item['budget_ns']:.1f} ns)")
        if not meets:
            switch_misses.append(f"{item['name']} R_on x C {item['tau_ns']:.2f} ns at {item['worst_v']:.3f} V "
                                 f"over {item['budget_ns']:.1f} ns")
    worst = max(physical.switches, key=lambda item: item["tau_ns"] / item["budget_ns"]) if physical.switches else None
    if worst is None:
        out("switches: none")
    else:
        out(f"switches: {'met' if not switch_misses else 'MISSED'}, worst {worst['name']} "
            f"{worst['tau_ns']:.2f} ns at {worst['worst_v']:.3f} V")

    out("Feedback factor with estimated summing-node parasitics:")
    betas = physical.betas
    if modes:
        betas = netlist.feedback_factors(pieces, unit_ff, physical.switches, settings["parasitics"], modes[0].name)
    for (amplifier, phase), record in betas.items():
        out(f"  {amplifier} {charge.PHASE_LABEL[phase]:16s} beta = {record['beta']:.3f} "
            f"(ideal {record['ideal']:.3f}; feedback {record['feedback_ff']:.0f} fF, total {record['total_ff']:.0f} fF, "
            f"parasitic {record['parasitic_ff']:.0f} fF){'  transfer' if record['transfer'] else ''}")

    depths = {}
    if target.notch_hz:
        for error in (0.01, 0.02):
            depths[error] = notch_depth(numerator, denominator, error)
            out(f"notch depth with the zero misplaced by {100 * error:.0f}% = {depths[error]:.1f} dB")

    # Hold the result to the budget of the target file
    misses = list(switch_misses)
    limits = target.budget
    if "total_units" in limits and c_total > limits["total_units"]:
        misses.append(f"C_T {c_total:.2f} over {limits['total_units']}")
    if "spread" in limits and c_spread > limits["spread"]:
        misses.append(f"spread {c_spread:.2f} over {limits['spread']}")
    if "switched_input_pf" in limits and switched_input * unit_ff / 1000 > limits["switched_input_pf"]:
        misses.append(f"switched input {switched_input * unit_ff / 1000:.3f} pF over {limits['switched_input_pf']}")
    if "beta_transfer" in limits:
        for (amplifier, phase), record in betas.items():
            if record["transfer"] and record["beta"] < limits["beta_transfer"]:
                misses.append(f"{amplifier} beta {record['beta']:.3f} under {limits['beta_transfer']}")
    for record in mode_records[1:]:
        name = record["name"]
        if "spread" in limits and record["spread"] > limits["spread"]:
            misses.append(f"mode {name} spread {record['spread']:.2f} over {limits['spread']}")
        if "switched_input_pf" in limits and record["switched_input_pf"] > limits["switched_input_pf"]:
            misses.append(f"mode {name} switched input {record['switched_input_pf']:.3f} pF over {limits['switched_input_pf']}")
        if "beta_transfer" in limits:
            for item in record["beta"]:
                if item["transfer"] and item["beta"] < limits["beta_transfer"]:
                    misses.append(f"mode {name} {item['opamp']} beta {item['beta']:.3f} under {limits['beta_transfer']}")
    out("budget: " + ("met" if not misses else "MISSED: " + "; ".join(misses)))

    result = {
        "target": target.source_name,
        "numerator": list(map(float, numerator)), "denominator": list(map(float, denominator)),
        "unit_ff": unit_ff, "total_units": c_total, "spread": c_spread,
        "scaled_total_units": summary["scaled_total"], "scaled_spread": summary["scaled_spread"],
        "v2_swing_ratio": summary["swing_ratio"],
        "switched_input_pf": switched_input * unit_ff / 1000,
        "capacitors": [
            {"name": cap.name, "units": cap.value, "ff": cap.value * unit_ff, "csn_type": cap.csn,
             "role": cap.role, "nodes": describe_nodes(cap),
             "plates": {"bottom": list(cap.plates[0]), "top": list(cap.plates[1])},
             "netlist_nodes": list(physical.plate_nodes[cap.name]),
             "instances": physical.instances[cap.name],
             "base": cap.base or cap.name, "modes": list(cap.modes) if cap.modes else None,
             "enable": list(enables[cap.name]) if cap.name in enables else None}
            for cap in pieces],
        "switches": physical.switches,
        "beta": [{"opamp": amplifier, "phase": 1 if phase == EVEN else 2, **record}
                 for (amplifier, phase), record in betas.items()],
        "notch_depth_db": {f"{100 * error:.0f}%": value for error, value in depths.items()},
        "check": {key: (list(map(float, value)) if isinstance(value, np.ndarray) else value)
                  for key, value in check.items()},
        "budget_misses": misses,
        "modes": mode_records,
        "ports": netlist.ports(physical.switches),
    }
    if json_path:
        Path(json_path).write_text(json.dumps(result, indent=2) + "\n")
        out(f"wrote {json_path}")
    if spice_path:
        Path(spice_path).write_text(physical.text)
        out(f"wrote {spice_path}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesise the ACF biquad capacitors from a target.")
    parser.add_argument("--target", default=str(DEFAULT_TARGET))
    parser.add_argument("--json", default=None)
    parser.add_argument("--spice", default=None,
                        help="SPICE include to write; the product netlist is written by default only for the default target")
    args = parser.parse_args(argv)
    spice = args.spice
    if spice is None and Path(args.target).resolve() == Path(DEFAULT_TARGET).resolve():
        spice = str(DEFAULT_SPICE)
    try:
        target = load_target(args.target)
        result = run(target, spice, args.json)
    except (TargetError, NetworkError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 3 if result["budget_misses"] else 0


if __name__ == "__main__":
    sys.exit(main())
