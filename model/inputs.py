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
                "c_aa_f": "positive", "ratio_sigma": "non-negative"},
    "opamp": {"dc_gain_db": "positive", "unity_gain_hz": "positive", "offset_v": "any",
              "offset_sigma_v": "non-negative", "noise_density_v_rthz": "non-negative",
              "noise_rms_v": "non-negative"},
    "comparator": {"offset_v": "any", "offset_sigma_v": "non-negative", "noise_rms_v": "non-negative"},
    "capacitors": {"unit_f": "positive", "unit_sigma_rel": "non-negative"},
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
    return clean


def load_parameters(path):
    return check_parameters(_read_json(path, ParameterError), Path(path).name)


# Design file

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


def load_design(path):
    data = _read_json(path, DesignError)
    where = Path(path).name
    unit_ff = _number(data, "unit_ff", where, DesignError, "positive")
    polynomials = {}
    for key in ("numerator", "denominator"):
        values = data.get(key)
        if not isinstance(values, list) or len(values) != 3:
            raise DesignError(f"{where}: '{key}' must be a list of three numbers")
        polynomials[key] = [_number({key: value}, key, where, DesignError) for value in values]
    records = data.get("capacitors")
    if not isinstance(records, list) or not records:
        raise DesignError(f"{where}: 'capacitors' must be a non-empty list")

    capacitors = []
    for position, record in enumerate(records):
        if not isinstance(record, dict) or not isinstance(record.get("name"), str):
            raise DesignError(f"{where}: capacitor {position + 1} has no name")
        label = f"{where} capacitor {record['name']}"
        units = _number(record, "units", label, DesignError, "positive")
        csn = _number(record, "csn_type", label, DesignError, "positive")
        if csn != int(csn):
            raise DesignError(f"{label}: 'csn_type' must be a whole number")
        plates = _plates(record, label)
        _check_type(record["name"], int(csn), plates)
        capacitors.append(DesignCapacitor(record["name"], units, int(csn), plates))

    # Check the network as the synthesis does
    checked = [charge.Capacitor(cap.name, cap.units, cap.csn, None, None, plates=cap.plates) for cap in capacitors]
    try:
        charge.check_stray_insensitive(checked)
        charge.check_sampling(checked)
    except charge.NetworkError as error:
        raise DesignError(f"{where}: {error}") from None
    return Design(capacitors, polynomials["numerator"], polynomials["denominator"], unit_ff, str(path))

