"""Design and parameter files"""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import charge  # noqa: E402
from charge import GROUND, INPUT, OUT1, OUT2, SUM1, SUM2  # noqa: E402

from .circuit import ModelError  # noqa: E402

NODES = (INPUT, OUT1, SUM1, OUT2, SUM2, GROUND)


class ParameterError(ModelError):
    pass


class DesignError(ModelError):
    pass


@dataclass
class DesignCapacitor:
    name: str
    units: float
    csn: int
    plates: tuple


@dataclass
class Design:
    capacitors: list
    numerator: list
    denominator: list
    unit_ff: float
    source: str
    mode: str
    default: bool
    notch_hz: float
    parasitic_ff: dict
    beta: dict
    segments: dict
    switches: dict


# Value checks

def _read_json(path, error):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except OSError as problem:
        raise error(f"{path}: cannot be read ({problem})") from None
    try:
        data = json.loads(text, parse_constant=lambda name: float(name))
    except json.JSONDecodeError as problem:
        raise error(f"{path}: not valid JSON ({problem})") from None
    if not isinstance(data, dict):
        raise error(f"{path}: the top level must be an object")
    return data


def _number(table, key, where, error, kind="any"):
    if not isinstance(table, dict):
        raise error(f"{where}: must be an object")
    if key not in table:
        raise error(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"{where}: '{key}' must be a number, got {value!r}")
    if not math.isfinite(value):
        raise error(f"{where}: '{key}' must be finite, got {value!r}")
    if kind == "positive" and value <= 0:
        raise error(f"{where}: '{key}' must be positive, got {value!r}")
    if kind == "non-negative" and value < 0:
        raise error(f"{where}: '{key}' must not be negative, got {value!r}")
    if kind == "fraction" and not 0 < value < 1:
        raise error(f"{where}: '{key}' must lie between 0 and 1, got {value!r}")
    return float(value)


# Parameter file

PARAMETER_SCHEMA = {
    "divider": {"trip_ratio": "fraction", "release_ratio": "fraction", "r_thevenin_ohm": "positive",
                "c_aa_f": "positive", "ratio_sigma": "non-negative", "noise_density_v_rthz": "positive",
                "resistor_noise_ratio": "non-negative"},
    "opamp": {"dc_gain_db": "positive", "unity_gain_hz": "positive", "gain_bandwidth_hz": "positive",
              "gain_bandwidth_oa2_hz": "positive",
              "offset_v": "any", "offset_sigma_v": "non-negative", "noise_density_v_rthz": "non-negative",
              "noise_rms_v": "non-negative"},
    "comparator": {"offset_v": "any", "offset_sigma_v": "non-negative", "noise_rms_v": "non-negative"},
    "capacitors": {"unit_f": "positive", "unit_sigma_rel": "non-negative"},
    "clock": {"open_1_s": "any", "open_2_s": "any", "fire_s": "any", "segment_s": "any"},
}

# The overvoltage channel's own string, op-amps and comparator. Its comparator offset is the
# V3 less vref at which `above` sets, with the inputs the other way round.
OVER_SCHEMA = {
    "divider_ov": PARAMETER_SCHEMA["divider"],
    "opamp_ov": {"offset_v": "any", "offset_sigma_v": "non-negative"},
    "comparator_ov": {"offset_v": "any", "offset_sigma_v": "non-negative"},
}


def check_parameters(data, where="parameters"):
    """Validate a parameter dictionary and return a clean copy with every value a float."""
    if not isinstance(data, dict):
        raise ParameterError(f"{where}: the top level must be an object")
    if "corner" not in data:
        raise ParameterError(f"{where}: missing key 'corner'")
    if not isinstance(data["corner"], str) or not data["corner"].strip():
        raise ParameterError(f"{where}: 'corner' must be a non-empty string")
    clean = {"corner": data["corner"],
             "vdd": _number(data, "vdd", where, ParameterError, "positive"),
             "temp": _number(data, "temp", where, ParameterError)}
    samples = _number(data, "samples", where, ParameterError, "positive")
    if samples != int(samples):
        raise ParameterError(f"{where}: 'samples' must be a whole number, got {samples!r}")
    clean["samples"] = int(samples)
    if clean["temp"] <= -273.15:
        raise ParameterError(f"{where}: 'temp' lies below absolute zero")
    for section, keys in PARAMETER_SCHEMA.items():
        if section not in data:
            raise ParameterError(f"{where}: missing section '{section}'")
        clean[section] = {key: _number(data[section], key, f"{where} [{section}]", ParameterError, kind)
                          for key, kind in keys.items()}
    divider = clean["divider"]
    if divider["release_ratio"] >= divider["trip_ratio"]:
        raise ParameterError(f"{where} [divider]: 'release_ratio' must be below 'trip_ratio'")
    clean["switches"] = _switch_table(data.get("switches"), f"{where} [switches]")

    # Take the overvoltage channel whole or not at all; the model refuses its figures without it
    present = [section for section in OVER_SCHEMA if section in data]
    if present:
        if len(present) != len(OVER_SCHEMA):
            raise ParameterError(f"{where}: the overvoltage channel needs {', '.join(OVER_SCHEMA)}, "
                                 f"found only {', '.join(present)}")
        for section, keys in OVER_SCHEMA.items():
            clean[section] = {key: _number(data[section], key, f"{where} [{section}]", ParameterError, kind)
                              for key, kind in keys.items()}
        string = clean["divider_ov"]
        if string["release_ratio"] <= string["trip_ratio"]:
            raise ParameterError(f"{where} [divider_ov]: 'release_ratio' must be above 'trip_ratio', "
                                 "because the channel trips on a rising rail")
    return clean


def _switch_table(table, where):
    """On-resistance of every gate size of the network against the voltage that it passes."""
    if not isinstance(table, dict):
        raise ParameterError(f"{where}: missing section or not an object")
    volts = table.get("volts")
    if not isinstance(volts, list) or len(volts) < 2:
        raise ParameterError(f"{where}: 'volts' must be a list of at least two numbers")
    clean = {"volts": [_number({"volts": value}, "volts", where, ParameterError) for value in volts], "gates": []}
    if any(b <= a for a, b in zip(clean["volts"], clean["volts"][1:])):
        raise ParameterError(f"{where}: 'volts' must rise")
    gates = table.get("gates")
    if not isinstance(gates, list) or not gates:
        raise ParameterError(f"{where}: 'gates' must be a non-empty list")
    for position, gate in enumerate(gates, start=1):
        label = f"{where} gate {position}"
        if not isinstance(gate, dict) or gate.get("gate") not in ("standard", "lvt"):
            raise ParameterError(f"{label}: 'gate' must be standard or lvt")
        ohm = gate.get("ohm")
        if not isinstance(ohm, list) or len(ohm) != len(volts):
            raise ParameterError(f"{label}: 'ohm' must list one resistance for each of 'volts'")
        clean["gates"].append({"gate": gate["gate"],
                               "wn_um": _number(gate, "wn_um", label, ParameterError, "positive"),
                               "ohm": [_number({"ohm": value}, "ohm", label, ParameterError, "non-negative")
                                       for value in ohm]})
    return clean


def load_parameters(path):
    return check_parameters(_read_json(path, ParameterError), Path(path).name)


# Design file

OPAMPS = {"OA1": 0, "OA2": 1}


def _plates(record, where):
    plates = record.get("plates")
    if not isinstance(plates, dict) or set(plates) != {"bottom", "top"}:
        raise DesignError(f"{where}: 'plates' must hold 'bottom' and 'top' (rerun make design)")
    result = []
    for plate in ("bottom", "top"):
        nodes = plates[plate]
        if not isinstance(nodes, list) or len(nodes) != 2 or any(node not in NODES for node in nodes):
            raise DesignError(f"{where}: plate '{plate}' must list two of {', '.join(NODES)}, got {nodes!r}")
        result.append(tuple(nodes))
    return tuple(result)


def _check_type(name, csn, plates):
    """Refuse plates that do not match the switching network type."""
    bottom, top = plates
    voltage = tuple(node for node in bottom if node != GROUND)
    summing = tuple(node for node in top if node != GROUND)
    if not voltage or not summing:
        raise DesignError(f"capacitor {name}: a plate never leaves vref")
    voltage = voltage[0] if len(set(voltage)) == 1 else voltage
    summing = summing[0] if len(set(summing)) == 1 else summing
    try:
        expected = charge.csn_plates(csn, voltage, summing)
    except charge.NetworkError as error:
        raise DesignError(f"capacitor {name}: {error}") from None
    if expected != plates:
        raise DesignError(f"capacitor {name}: plates {plates} do not match switching network type {csn}")


def _capacitor(record, position, where):
    if not isinstance(record, dict) or not isinstance(record.get("name"), str):
        raise DesignError(f"{where}: capacitor {position + 1} has no name")
    label = f"{where} capacitor {record['name']}"
    units = _number(record, "units", label, DesignError, "positive")
    csn = _number(record, "csn_type", label, DesignError, "positive")
    if csn != int(csn):
        raise DesignError(f"{label}: 'csn_type' must be a whole number")
    plates = _plates(record, label)
    _check_type(record["name"], int(csn), plates)
    return DesignCapacitor(record["name"], units, int(csn), plates)


def _polynomial(table, key, where):
    values = table.get(key)
    if not isinstance(values, list) or len(values) != 3:
        raise DesignError(f"{where}: '{key}' must be a list of three numbers")
    return [_number({key: value}, key, where, DesignError) for value in values]


def _summing_loads(mode, capacitors, unit_ff, where):
    """Capacitance from each summing node to vref in each phase, and the synthesis' beta.

    The load is the synthesis' total on the node less the mode's own capacitors there, so it
    holds the estimated parasitics and any disabled unswitched segment, whose top plate stays
    on the summing node.
    """
    records = mode.get("beta")
    if not isinstance(records, list):
        raise DesignError(f"{where}: 'beta' must list each op-amp in each phase (rerun make design)")
    load, beta = {}, {}
    for record in records:
        if not isinstance(record, dict) or record.get("opamp") not in OPAMPS or record.get("phase") not in (1, 2):
            raise DesignError(f"{where}: a 'beta' entry needs opamp OA1 or OA2 and phase 1 or 2, got {record!r}")
        amplifier, phase = OPAMPS[record["opamp"]], record["phase"] - 1
        if (amplifier, phase) in load:
            raise DesignError(f"{where}: {record['opamp']} in phase {record['phase']} is listed twice")
        label = f"{where} beta of {record['opamp']} in phase {record['phase']}"
        total = _number(record, "total_ff", label, DesignError, "positive")
        beta[(amplifier, phase)] = _number(record, "beta", label, DesignError, "positive")
        if beta[(amplifier, phase)] > 1:
            raise DesignError(f"{label}: 'beta' must not exceed 1, got {beta[(amplifier, phase)]!r}")
        summing = (SUM1, SUM2)[amplifier]
        own = sum(cap.units * unit_ff for cap in capacitors for plate in cap.plates if plate[phase] == summing)
        if total < own * (1 - 1e-9):
            raise DesignError(f"{label}: 'total_ff' {total:.3f} is less than the mode's own {own:.3f} fF")
        load[(amplifier, phase)] = max(total - own, 0.0)
    if len(load) != 4:
        raise DesignError(f"{where}: 'beta' must list OA1 and OA2 in phases 1 and 2")
    return load, beta


def _segments(pieces, mode, capacitors, where):
    """Units of each merged capacitor that a gated segment brings in this mode."""
    if not isinstance(pieces, list) or not pieces:
        raise DesignError(f"{where}: the top-level 'capacitors' must list the pieces (rerun make design)")
    base, extra = {}, {}
    for position, record in enumerate(pieces):
        if not isinstance(record, dict) or not isinstance(record.get("name"), str):
            raise DesignError(f"{where}: piece {position + 1} has no name")
        owner = record.get("base")
        modes = record.get("modes")
        if not isinstance(owner, str) or not (modes is None or isinstance(modes, list)):
            raise DesignError(f"{where}: piece {record['name']} needs 'base' and 'modes' (rerun make design)")
        units = _number(record, "units", f"{where} piece {record['name']}", DesignError, "positive")
        if modes is None:
            base[owner] = base.get(owner, 0.0) + units
        elif mode in modes:
            extra[owner] = extra.get(owner, 0.0) + units
    for cap in capacitors:
        pieces_units = base.get(cap.name, 0.0) + extra.get(cap.name, 0.0)
        if abs(pieces_units - cap.units) > 1e-6 * cap.units:
            raise DesignError(f"{where}: the pieces of {cap.name} add up to {pieces_units:.6f} units "
                              f"in mode {mode}, not {cap.units:.6f}")
    return {name: units for name, units in extra.items() if units > 0}


GATES = ("standard", "lvt")


def _switches(data, mode, capacitors, where):
    """Phase-1 switches of each piece that a mode uses, by the capacitor they belong to.

    Each capacitor maps to a list of (piece units, [(gate, nmos width, node), ...]).
    """
    records = data.get("switches")
    if not isinstance(records, list):
        raise DesignError(f"{where}: the top-level 'switches' must be a list (rerun make design)")
    owners = {}
    for record in data.get("capacitors") or []:
        if isinstance(record, dict) and isinstance(record.get("name"), str):
            modes = record.get("modes")
            if modes is None or mode in modes:
                owners[record["name"]] = (record.get("base"), record.get("units"))
    names = {cap.name for cap in capacitors}
    pieces = {}
    for record in records:
        if not isinstance(record, dict) or record.get("phase") != 0:
            continue
        piece = record.get("cap")
        if piece not in owners:
            continue
        base, units = owners[piece]
        label = f"{where} switch {record.get('name')!r}"
        if base not in names:
            raise DesignError(f"{label}: piece {piece} belongs to no capacitor of the mode")
        if record.get("gate") not in GATES or record.get("node") not in NODES:
            raise DesignError(f"{label}: needs a gate of {GATES} and a node of {NODES}")
        width = _number(record, "wn", label, DesignError, "positive")
        pieces.setdefault((base, piece, units), []).append((record["gate"], width, record["node"]))
    result = {}
    for (base, piece, units), switches in pieces.items():
        result.setdefault(base, []).append((float(units), switches))
    return result


def _mode(data, mode, where):
    name = mode.get("name")
    if not isinstance(name, str) or not name:
        raise DesignError(f"{where}: a mode has no name")
    where = f"{where} mode {name}"
    records = mode.get("capacitors")
    if not isinstance(records, list) or not records:
        raise DesignError(f"{where}: 'capacitors' must be a non-empty list")
    capacitors = [_capacitor(record, position, where) for position, record in enumerate(records)]

    # Check the network as the synthesis does
    checked = [charge.Capacitor(cap.name, cap.units, cap.csn, None, None, plates=cap.plates) for cap in capacitors]
    try:
        charge.check_stray_insensitive(checked)
        charge.check_sampling(checked)
    except charge.NetworkError as error:
        raise DesignError(f"{where}: {error}") from None

    unit_ff = _number(data, "unit_ff", where, DesignError, "positive")
    parasitic, beta = _summing_loads(mode, capacitors, unit_ff, where)
    return Design(capacitors=capacitors,
                  numerator=_polynomial(mode, "numerator", where),
                  denominator=_polynomial(mode, "denominator", where),
                  unit_ff=unit_ff,
                  source="",
                  mode=name,
                  default=mode.get("default") is True,
                  notch_hz=_number(mode, "notch_hz", where, DesignError, "positive"),
                  parasitic_ff=parasitic,
                  beta=beta,
                  segments=_segments(data.get("capacitors"), name, capacitors, where),
                  switches=_switches(data, name, capacitors, where))


def load_modes(path):
    """Every mode of a synthesis file, the default first, each with its own capacitor list."""
    data = _read_json(path, DesignError)
    where = Path(path).name
    modes = data.get("modes")
    if not isinstance(modes, list) or not modes:
        raise DesignError(f"{where}: 'modes' must be a non-empty list (rerun make design)")
    designs = [_mode(data, mode if isinstance(mode, dict) else {}, where) for mode in modes]
    for design in designs:
        design.source = str(path)
    names = [design.mode for design in designs]
    if len(set(names)) != len(names):
        raise DesignError(f"{where}: mode names repeat: {names}")
    defaults = [design for design in designs if design.default]
    if len(defaults) != 1:
        raise DesignError(f"{where}: exactly one mode must be the default, found {len(defaults)}")
    return defaults + [design for design in designs if not design.default]


def load_design(path, mode=None):
    """One mode of a synthesis file, the default unless named."""
    designs = load_modes(path)
    if mode is None:
        return designs[0]
    for design in designs:
        if design.mode == mode:
            return design
    raise DesignError(f"{Path(path).name}: no mode {mode!r} (modes: {', '.join(d.mode for d in designs)})")
