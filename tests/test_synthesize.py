"""Biquad synthesis tests"""

import copy
import dataclasses
import json
import re
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "design"))

import charge  # noqa: E402
import synthesize  # noqa: E402
from charge import EVEN, ODD, GROUND, INPUT, OUT1, OUT2, SUM1, SUM2, Capacitor  # noqa: E402

TOLERANCE = 1e-3

# Lowpass notch of the thesis section 3.8 and its Table 3.8 figures
THESIS_PUBLISHED = {"PFF": (33.9, 11.5), "ACF": (34.9, 11.5)}


def report(capsys, text):
    with capsys.disabled():
        print(f"\n  {text}", end="")


@pytest.fixture(scope="module")
def design():
    target = synthesize.load_target(synthesize.DEFAULT_TARGET)
    lines = []
    result = synthesize.run(target, out=lines.append)
    caps, _, summary = synthesize.synthesise(target.numerator, target.denominator,
                                             target.settings["network"]["swing_tolerance"])
    return {"target": target, "result": result, "caps": caps, "summary": summary, "lines": lines}


def smooth_input(periods, seed):
    rng = np.random.default_rng(seed)
    tones = rng.uniform(0.01, 0.49, 10)
    phases = rng.uniform(0, 2 * np.pi, 10)

    def tap(t):
        return np.sum(np.sin(2 * np.pi * tones[:, None] * t + phases[:, None]), axis=0)
    return tap


def fitted_errors(numerator, denominator, x, y):
    found_num, found_den, residual = charge.fit_rational(x, y)
    return (synthesize.root_error(np.roots(found_den), np.roots(denominator)),
            synthesize.root_error(np.roots(found_num), np.roots(numerator)),
            abs(found_num[0] / numerator[0] - 1), residual)


# Target

def test_notch_target_matches_architecture(capsys):
    target = synthesize.load_target(synthesize.DEFAULT_TARGET)
    report(capsys, f"numerator {np.round(target.numerator, 4)}, denominator {np.round(target.denominator, 4)}")
    assert np.allclose(target.numerator, [-1.396, 2.259, -1.396], atol=1e-3)
    assert np.allclose(target.denominator, [1.0, -1.488, 0.621], atol=1e-3)
    dc_gain = np.sum(target.numerator) / np.sum(target.denominator)
    assert dc_gain == pytest.approx(-4.0, rel=1e-9)

    # Check the floor above the notch at z = -1
    floor = np.polyval(target.numerator, -1) / np.polyval(target.denominator, -1) / dc_gain
    assert 20 * np.log10(abs(floor)) == pytest.approx(-7.8, abs=0.1)


# Charge equations

def test_held_input_rebuilds_target(design, capsys):
    target, caps = design["target"], design["caps"]
    rng = np.random.default_rng(11)
    even = rng.standard_normal(300)
    odd = np.concatenate(([0.0], even[:-1]))
    outputs = charge.step(caps, even, odd)
    pole, zero, gain, residual = fitted_errors(target.numerator, target.denominator, even, outputs[(OUT2, EVEN)])
    report(capsys, f"held input: pole error {pole:.1e}, zero error {zero:.1e}, gain error {gain:.1e}")
    assert max(pole, zero, gain) < TOLERANCE
    assert residual < 1e-9


def test_continuous_input_rebuilds_target(design, capsys):
    target, caps = design["target"], design["caps"]
    tap = smooth_input(300, 5)
    times = np.arange(300.0)
    outputs = charge.step(caps, tap(times), tap(times - 0.5))
    pole, zero, gain, _ = fitted_errors(target.numerator, target.denominator, tap(times), outputs[(OUT2, EVEN)])
    report(capsys, f"continuous input: pole error {pole:.1e}, zero error {zero:.1e}, gain error {gain:.1e}")
    assert max(pole, zero, gain) < TOLERANCE

    # Perturb only the phase-2 samples; V3 at the end of phase 1 must not move
    other = charge.step(caps, tap(times), tap(times - 0.5) + np.random.default_rng(3).standard_normal(300))
    assert np.max(np.abs(other[(OUT2, EVEN)] - outputs[(OUT2, EVEN)])) < 1e-9
    assert np.max(np.abs(other[(OUT2, ODD)] - outputs[(OUT2, ODD)])) > 0.1


@pytest.mark.parametrize("name, factor", [("G", 2.0), ("C", 0.5), ("I", -1.0), ("FA", 2.0)])
def test_wrong_capacitor_is_caught(design, name, factor, capsys):
    target = design["target"]
    caps = synthesize.copy_caps(design["caps"])
    changed = [cap for cap in caps if cap.name == name]
    assert changed, f"no capacitor {name}"
    changed[0].value *= factor
    check = synthesize.verify(caps, target.numerator, target.denominator)
    worst = max(check["pole_error"], check["zero_error"], check["gain_error"])
    report(capsys, f"{name} x {factor}: worst root or gain error {worst:.3f}")
    assert worst > 10 * TOLERANCE


def test_swapped_phase_is_caught(design):
    target = design["target"]
    caps = [Capacitor(c.name, c.value, 3, c.voltage, c.summing) if c.name == "C" else c
            for c in synthesize.copy_caps(design["caps"])]
    with pytest.raises(charge.NetworkError, match="samples V3 at the end of phase 2"):
        synthesize.verify(caps, target.numerator, target.denominator)


def test_charge_equations_match_thesis_form(design):
    equations = charge.charge_equations(design["caps"])
    values = {cap.name: cap.value for cap in design["caps"]}
    even2 = equations[(SUM2, EVEN)]
    assert even2[(OUT2, EVEN, False)] == pytest.approx(values["B"] + values["FA"])
    assert even2[(OUT2, ODD, True)] == pytest.approx(-values["B"])
    assert even2[(OUT1, ODD, True)] == pytest.approx(-values["FA"])
    assert even2[(INPUT, EVEN, False)] == pytest.approx(values["I"])
    assert even2[(INPUT, ODD, True)] == pytest.approx(-values["I"])
    odd1 = equations[(SUM1, ODD)]
    assert set(odd1) == {(OUT1, ODD, False), (OUT1, EVEN, True)}


def test_bilinear_integrator(capsys):
    # Crossed input capacitor (Laker, section IV, Fig. 17): output changes in phase 2 only
    c1, c2 = 0.7, 2.0
    crossed = Capacitor("C1", c1, 0, None, None, plates=((INPUT, SUM1), (GROUND, INPUT)))
    caps = [crossed, Capacitor("C2", c2, 5, OUT1, SUM1), Capacitor("B", 1.0, 5, OUT2, SUM2)]
    with pytest.raises(charge.NetworkError):
        charge.check_stray_insensitive(caps)

    # Hold the input from phase 2 through the next phase 1 (eq. 35)
    rng = np.random.default_rng(23)
    odd = rng.standard_normal(200)
    outputs = charge.step(caps, odd, odd)
    numerator, denominator, residual = charge.fit_rational(odd, outputs[(OUT1, ODD)], order=1)
    report(capsys, f"held: numerator {np.round(numerator, 6)}, denominator {np.round(denominator, 6)}")
    assert residual < 1e-9
    assert numerator == pytest.approx([-c1 / c2, -c1 / c2], abs=1e-9)
    assert denominator == pytest.approx([1.0, -1.0], abs=1e-9)

    # Without the hold it is no longer a first-order bilinear integrator
    even = rng.standard_normal(200)
    outputs = charge.step(caps, even, odd)
    _, _, residual = charge.fit_rational(odd, outputs[(OUT1, ODD)], order=1)
    assert residual > 1e-2

    # The phasor solution agrees with eq. 36a
    ratio = np.array([0.03, 0.11, 0.27])
    z = np.exp(2j * np.pi * ratio)
    response = charge.phasor_response(caps, ratio, np.exp(1j * np.pi * ratio))[(OUT1, ODD)]
    expected = -(c1 / c2) * (1 + 1 / z) / (1 - 1 / z)
    assert np.allclose(response / np.exp(1j * np.pi * ratio), expected, rtol=1e-9)


@pytest.mark.parametrize("numerator, names", [
    ([-1.0, 0.3, -0.5], {"I", "I2", "G"}),
    ([-0.5, 1.5, -0.2], {"I", "X", "XI2"}),
])
def test_general_numerators(numerator, names, capsys):
    numerator = np.array(numerator)
    denominator = np.array([1.0, -1.488, 0.621])
    caps, _, _ = synthesize.synthesise(numerator, denominator, 0.0)
    check = synthesize.verify(caps, numerator, denominator)
    found = {cap.name for cap in caps}
    report(capsys, f"{numerator}: {sorted(found)}, zero error {check['zero_error']:.1e}")
    assert names <= found
    assert max(check["pole_error"], check["zero_error"], check["gain_error"]) < TOLERANCE


def test_unrealisable_numerator():
    with pytest.raises(charge.NetworkError, match="phase 2"):
        synthesize.acf_network(np.array([-0.5, 0.3, -1.0]), np.array([1.0, -1.488, 0.621]))


# Thesis example

def test_thesis_lowpass_notch(capsys):
    target = synthesize.load_target(CASES / "thesis_lowpass_notch.toml")
    caps, log, summary = synthesize.synthesise(target.numerator, target.denominator, 0.0)
    check = synthesize.verify(caps, target.numerator, target.denominator)
    assert max(check["pole_error"], check["zero_error"], check["gain_error"]) < TOLERANCE

    rows = [("ACF scaled", summary["scaled_total"], summary["scaled_spread"], THESIS_PUBLISHED["ACF"]),
            ("ACF with equivalences", summary["total"], summary["spread"], THESIS_PUBLISHED["ACF"]),
            ("ACF with equivalences", summary["total"], summary["spread"], THESIS_PUBLISHED["PFF"])]
    misses = []
    for label, c_total, c_spread, (published_total, published_spread) in rows:
        report(capsys, f"{label}: C_T {c_total:.2f} (published {published_total}), "
                       f"spread {c_spread:.2f} (published {published_spread})")
        if c_total > published_total + 0.05:
            misses.append(f"{label} C_T {c_total:.2f} over {published_total}")
    for miss in misses:
        warnings.warn(f"listed miss: {miss}")
    assert summary["total"] + summary["spread"] <= summary["scaled_total"] + summary["scaled_spread"] + 1e-9


# Budgets

def test_budget_and_capacitor_values(design, capsys):
    result = design["result"]
    report(capsys, f"C_T {result['total_units']:.2f} units, spread {result['spread']:.2f}, "
                   f"switched input {result['switched_input_pf']:.3f} pF")
    assert result["budget_misses"] == []
    assert 1.0 <= result["spread"] <= 10.0
    assert result["total_units"] <= 40.0
    assert result["switched_input_pf"] <= 1.2
    default = [mode for mode in result["modes"] if mode["default"]]
    assert len(default) == 1
    assert min(cap["units"] for cap in default[0]["capacitors"]) == pytest.approx(1.0)
    assert {cap["name"] for cap in result["capacitors"]} >= {"B", "D", "C", "G", "I"}


def test_beta_bounded(design, capsys):
    result = design["result"]
    default = next(mode for mode in result["modes"] if mode["default"])
    values = {cap["name"]: cap["ff"] for cap in default["capacitors"]}
    for record in result["beta"]:
        report(capsys, f"{record['opamp']} phase {record['phase']}: beta {record['beta']:.3f} "
                       f"(ideal {record['ideal']:.3f}, parasitic {record['parasitic_ff']:.0f} fF)")
        assert 0 < record["beta"] < record["ideal"] <= 1.0
        assert record["parasitic_ff"] > 100.0
        if record["transfer"]:
            assert record["beta"] >= 0.25
    transfer = {record["opamp"]: record for record in result["beta"] if record["transfer"]}
    assert set(transfer) == {"OA1", "OA2"}

    # Read the same figures from the printed report
    printed = [line for line in design["lines"] if "beta =" in line]
    assert len(printed) == 4 * (1 + len(design["target"].modes)) + 4
    for line in printed:
        value = float(re.search(r"beta = ([\d.]+)", line).group(1))
        assert 0 < value < 1
        if line.rstrip().endswith("transfer"):
            assert value >= 0.25

    # Known answers for the ideal feedback factors in phase 1
    oa2 = (values["B"] + values["FA"]) / (values["B"] + values["FA"] + values["I"])
    oa1 = values["D"] / (values["D"] + values["C"] + values["G"])
    assert transfer["OA2"]["ideal"] == pytest.approx(oa2, rel=1e-9)
    assert transfer["OA1"]["ideal"] == pytest.approx(oa1, rel=1e-9)


def test_notch_depth(design, capsys):
    target = design["target"]
    one = synthesize.notch_depth(target.numerator, target.denominator, 0.01)
    two = synthesize.notch_depth(target.numerator, target.denominator, 0.02)
    report(capsys, f"notch depth {one:.1f} dB at 1%, {two:.1f} dB at 2%")
    assert one == pytest.approx(40.0, abs=1.5)
    assert two == pytest.approx(35.0, abs=1.5)
    assert 5.0 < one - two < 7.0
    printed = [float(value) for value in re.findall(r"^notch depth with the zero misplaced by \d% = ([\d.]+) dB",
                                                    "\n".join(design["lines"]), re.M)]
    assert printed == pytest.approx([one, two], abs=0.05)


# Modes

def mode_capacitors(design, mode):
    """A mode's network from the written pieces: each base plus the segments enabled in it."""
    units = {}
    for piece in design["result"]["capacitors"]:
        if piece["modes"] is None or mode in piece["modes"]:
            units[piece["base"]] = units.get(piece["base"], 0.0) + piece["units"]
    return [dataclasses.replace(cap, value=units[cap.name]) for cap in design["caps"] if cap.name in units]


def all_modes(target):
    return [(target.mode, target.numerator, target.denominator, target.notch_hz)] + [
        (mode.name, mode.numerator, mode.denominator, mode.notch_hz) for mode in target.modes]


def test_modes_of_the_target(design, capsys):
    target = design["target"]
    assert [mode[0] for mode in all_modes(target)] == ["1m", "500k", "2m"]
    codes = {"1m": ["00", "11"], "500k": ["01"], "2m": ["10"]}
    for name, numerator, denominator, notch_hz in all_modes(target):
        zero = abs(np.angle(np.roots(numerator)[0])) / (2 * np.pi) * target.sample_hz
        gain = np.sum(numerator) / np.sum(denominator)
        report(capsys, f"{name}: zero at {zero / 1e3:.1f} kHz, DC gain {gain:+.4f}")
        assert zero == pytest.approx(notch_hz, rel=1e-9)
        assert np.abs(np.roots(numerator)) == pytest.approx(1.0, abs=1e-9)
        assert gain == pytest.approx(-4.0, rel=1e-9)
    assert target.select == codes["1m"]
    assert {mode.name: mode.select for mode in target.modes} == {"500k": codes["500k"], "2m": codes["2m"]}


def test_each_mode_rebuilds_its_target(design, capsys):
    rng = np.random.default_rng(17)
    even = rng.standard_normal(300)
    odd = np.concatenate(([0.0], even[:-1]))
    for name, numerator, denominator, _ in all_modes(design["target"]):
        caps = mode_capacitors(design, name)
        outputs = charge.step(caps, even, odd)
        pole, zero, gain, _ = fitted_errors(numerator, denominator, even, outputs[(OUT2, EVEN)])
        report(capsys, f"{name}: {len(caps)} capacitors, pole error {pole:.1e}, zero error {zero:.1e}, "
                       f"gain error {gain:.1e}")
        assert max(pole, zero, gain) < TOLERANCE


@pytest.mark.parametrize("mode, segment", [("2m", "Is1"), ("500k", "FAs1"), ("1m", "Gs1")])
def test_wrong_segment_is_caught(design, mode, segment, capsys):
    record = copy.deepcopy(design)
    pieces = {piece["name"]: piece for piece in record["result"]["capacitors"]}
    assert pieces[segment]["modes"], f"{segment} is not a segment"
    enabled = set(pieces[segment]["modes"]) ^ {mode}
    pieces[segment]["modes"] = sorted(enabled)
    numerator, denominator = next((num, den) for name, num, den, _ in all_modes(record["target"]) if name == mode)
    check = synthesize.verify(mode_capacitors(record, mode), numerator, denominator)
    worst = max(check["pole_error"], check["zero_error"], check["gain_error"])
    report(capsys, f"{segment} flipped in {mode}: worst root or gain error {worst:.3f}")
    assert worst > 10 * TOLERANCE


def test_modes_in_report(design, capsys):
    result, lines = design["result"], design["lines"]
    assert [mode["name"] for mode in result["modes"]] == ["1m", "500k", "2m"]
    printed = [float(value) for value in re.findall(r"^  C_T = ([\d.]+) units", "\n".join(lines), re.M)]
    assert printed == pytest.approx([mode["total_units"] for mode in result["modes"]], abs=0.005)
    whole = sum(piece["units"] for piece in result["capacitors"])
    assert result["total_units"] == pytest.approx(whole, rel=1e-9)
    for mode in result["modes"]:
        caps = mode_capacitors(design, mode["name"])
        assert mode["total_units"] == pytest.approx(sum(cap.value for cap in caps), rel=1e-9)
        assert mode["total_units"] <= result["total_units"] + 1e-9
        assert mode["spread"] <= 10.0
        transfer = [record for record in mode["beta"] if record["transfer"]]
        assert len(transfer) == 2 and all(record["beta"] >= 0.25 for record in transfer)
        report(capsys, f"{mode['name']}: C_T {mode['total_units']:.2f} units, spread {mode['spread']:.2f}, "
                       f"phase-1 beta {', '.join(format(record['beta'], '.3f') for record in transfer)}")

    # Every segment sits on lines of the modes it serves
    for piece in result["capacitors"]:
        if piece["modes"]:
            assert piece["enable"], piece["name"]


@pytest.mark.parametrize("old, new, message", [
    ('select = ["10"]', 'select = ["01"]', "must take every notch_sel code once"),
    ('notch_hz = 2.0e6', 'notch_hz = 6.0e6', "'notch_hz' must be below half of sample_hz"),
    ('control = "fast"', 'control = "slow"', "is used twice"),
    ('name = "2m"', 'name = "2m"\nclock_hz = 5.0e6', "unknown key(s) clock_hz"),
    ('select = ["10"]', 'select = ["2"]', "'select' must list notch_sel codes"),
])
def test_bad_mode(old, new, message, tmp_path, capsys):
    text = synthesize.DEFAULT_TARGET.read_text()
    assert text.count(old) == 1
    target = tmp_path / "target.toml"
    target.write_text(text.replace(old, new))
    spice_path = tmp_path / "network.spice"
    completed = subprocess.run(
        [sys.executable, str(ROOT / "design" / "synthesize.py"), "--target", str(target),
         "--spice", str(spice_path)], capture_output=True, text=True, check=False)
    report(capsys, f"{new.splitlines()[-1]}: exit {completed.returncode}, {completed.stderr.strip()}")
    assert completed.returncode != 0
    assert message in completed.stderr
    assert not spice_path.exists()


# Outputs

def test_generated_netlist(design, tmp_path, capsys):
    result = design["result"]
    text = (tmp_path / "network.spice")
    target = synthesize.load_target(synthesize.DEFAULT_TARGET)
    synthesize.run(target, spice_path=text, out=lambda line: None)
    lines = text.read_text().splitlines()
    assert lines[0].startswith("* Generated by design/synthesize.py")
    assert "Do not edit" in lines[0]
    assert (".subckt biquad_network vin out1 sum1 out2 sum2 vref p1 p1b p2 p2b p1e p1eb p2e p2eb "
            "p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb fast fastb slow slowb vdd vss" in lines)
    assert not any(re.search(r"\bm\s*=", line) for line in lines if not line.startswith("*"))

    # Count instances per capacitor and their total size, plate edge fringe included
    edge = target.settings["parasitics"]["plate_edge_ff_per_um"]
    corner = target.settings["parasitics"]["plate_edge_corner_um"]
    assert edge > 0 and corner > 0
    unit = 2.0 * (9.85 + 0.15) ** 2 + edge * 4 * (9.85 - 2 * corner)
    wires = {("sum1", "out1"): target.settings["parasitics"]["feedback_wire1_ff"],
             ("sum2", "out2"): target.settings["parasitics"]["feedback_wire2_ff"]}
    assert all(value > 0 for value in wires.values())
    for (summing, output), value in wires.items():
        assert f"cwire_{summing}_{output} {summing} {output} {value:.2f}f" in lines
    for cap in result["capacitors"]:
        instances = [line for line in lines if line.startswith(f"xc{cap['name'].lower()}_")]
        # A fraction above one unit is shared between two pieces
        fraction = cap["instances"]["fraction"]
        expected = cap["instances"]["units"] + (2 if fraction > 1 else 1 if fraction else 0)
        assert len(instances) == expected, cap["name"]
        size = fringe = 0.0
        for line in instances:
            w = float(re.search(r"w=([\d.]+)", line).group(1))
            l = float(re.search(r"l=([\d.]+)", line).group(1))
            size += 2.0 * (w + 0.15) * (l + 0.15)
            fringe += edge * 2 * (w + l - 4 * corner)
        bottom, top = cap["netlist_nodes"]
        load = [line for line in lines if line.startswith(f"cedge_{cap['name'].lower()} ")]
        assert load == [f"cedge_{cap['name'].lower()} {top} {bottom} {fringe:.2f}f"], cap["name"]
        parallel = wires.get((top, bottom), 0.0)
        assert cap["instances"]["parallel_ff"] == parallel, cap["name"]
        assert (size + fringe + parallel) / unit == pytest.approx(cap["units"], rel=1e-3), cap["name"]
        report(capsys, f"{cap['name']}: {len(instances)} instances, {size:.1f} fF and {fringe:.1f} fF of plate edge")

    # Every switch is a gate of tgate.spice within its time constant
    switches = [line for line in lines if line.startswith("xsw_")]
    assert ".include tgate.spice" in lines
    assert switches and all(re.search(r" tgate(_lvt)? wn=", line) for line in switches)
    assert all(item["tau_ns"] <= 2.0 for item in result["switches"])
    early = [item for item in result["switches"] if item["plate"] == 1]
    assert early and all(item["enable"] in ("p1e", "p2e", "p1eg", "p2ev") for item in early)
    late = [item for item in result["switches"] if item["plate"] == 0]
    assert all(item["enable"] in ("p1", "p2", "p1g", "p2g", "p2v", "slow", "fast", "fastb") for item in late)


def test_cli_json(tmp_path, capsys):
    json_path = tmp_path / "design.json"
    spice_path = tmp_path / "network.spice"
    completed = subprocess.run(
        [sys.executable, str(ROOT / "design" / "synthesize.py"), "--json", str(json_path),
         "--spice", str(spice_path)], capture_output=True, text=True, check=False)
    assert completed.returncode == 0, completed.stderr
    assert re.search(r"^C_T = \d+\.\d+ units", completed.stdout, re.M)
    assert re.search(r"^spread = \d+\.\d+", completed.stdout, re.M)
    data = json.loads(json_path.read_text())
    for cap in data["capacitors"]:
        assert {"name", "units", "ff", "csn_type", "nodes", "netlist_nodes"} <= set(cap)
        assert cap["ff"] == pytest.approx(cap["units"] * data["unit_ff"])
        assert len(cap["netlist_nodes"]) == 2
    report(capsys, f"{len(data['capacitors'])} capacitors in the JSON")


def test_rounded_coefficients(capsys):
    target = synthesize.load_target(CASES / "rounded_hz.toml")
    result = synthesize.run(target, out=lambda line: None)
    report(capsys, f"rounded H(z): C_T {result['total_units']:.2f}, spread {result['spread']:.2f}")
    assert result["check"]["pole_error"] < TOLERANCE
    assert result["total_units"] == pytest.approx(14.17, abs=0.1)


@pytest.mark.parametrize("case, message", [
    ("unstable_poles.toml", "unstable target"),
    ("missing_key.toml", "missing key 'pole_q'"),
    ("non_numeric.toml", "'pole_hz' must be a number"),
    ("non_numeric_list.toml", "'numerator' must be a number"),
    ("garbled.toml", "not valid TOML"),
    ("missing_plate_edge.toml", "missing key 'plate_edge_ff_per_um'"),
    ("non_numeric_plate_edge.toml", "'plate_edge_ff_per_um' must be a number"),
    ("negative_plate_edge.toml", "'plate_edge_ff_per_um' must not be negative"),
    ("missing_feedback_wire.toml", "missing key 'feedback_wire2_ff'"),
    ("does_not_exist.toml", "no such target file"),
])
def test_bad_target(case, message, tmp_path, capsys):
    spice_path = tmp_path / "network.spice"
    completed = subprocess.run(
        [sys.executable, str(ROOT / "design" / "synthesize.py"), "--target", str(CASES / case),
         "--spice", str(spice_path)], capture_output=True, text=True, check=False)
    report(capsys, f"{case}: exit {completed.returncode}, {completed.stderr.strip()}")
    assert completed.returncode != 0
    assert message in completed.stderr
    assert not spice_path.exists()


# Capacitor shapes and the product netlist

def test_high_q_target_shapes_every_capacitor(tmp_path, capsys):
    json_path = tmp_path / "high_q.json"
    spice_path = tmp_path / "high_q.spice"
    completed = subprocess.run(
        [sys.executable, str(ROOT / "design" / "synthesize.py"), "--target", str(CASES / "high_q_notch.toml"),
         "--json", str(json_path), "--spice", str(spice_path)], capture_output=True, text=True, check=False)
    # Its 26-unit A is beyond any switch of at most 4 um, so only the switch check may miss.
    assert completed.returncode == 3, completed.stderr
    data = json.loads(json_path.read_text())
    assert data["budget_misses"] and all(miss.startswith("xsw_a_") for miss in data["budget_misses"])
    unit_side = data["capacitors"][0]["instances"]["shapes"][0][0]
    for cap in data["capacitors"]:
        instances = cap["instances"]
        assert instances["built_units"] == pytest.approx(cap["units"], rel=1e-3)
        assert all(w <= unit_side + 1e-9 and l <= unit_side + 1e-9 for w, l in instances["shapes"])
    split = [cap for cap in data["capacitors"] if 1 < cap["instances"]["fraction"] < 2]
    report(capsys, f"high-Q notch: {len(split)} capacitors with a sliver shared between two pieces")
    assert split
    lines = spice_path.read_text().splitlines()
    assert sum(" sky130_fd_pr__cap_mim_m3_1 " in line for line in lines if line.startswith("xc")) == sum(
        len(cap["instances"]["shapes"]) for cap in data["capacitors"])


def test_trial_target_leaves_product_netlist(tmp_path, capsys):
    product = ROOT / "netlist" / "biquad_network.spice"
    before = product.read_text()
    completed = subprocess.run(
        [sys.executable, str(ROOT / "design" / "synthesize.py"), "--target", str(CASES / "high_q_notch.toml"),
         "--json", str(tmp_path / "trial.json")], capture_output=True, text=True, check=False)
    report(capsys, f"trial target: exit {completed.returncode}")
    assert completed.returncode == 3, completed.stderr
    assert "biquad_network.spice" not in completed.stdout
    assert product.read_text() == before


def test_capacitor_below_smallest_plate():
    sys.path.insert(0, str(ROOT / "design"))
    import netlist
    with pytest.raises(ValueError, match="below the smallest plate"):
        netlist.capacitor_instances(0.02, 9.85, 9.85, 200.0)


def test_fraction_sized_for_plate_edge_and_routing(capsys):
    sys.path.insert(0, str(ROOT / "design"))
    import netlist

    # Known answer: half of a 208.67 fF unit, about 6.0 fF of it the piece's own edge
    record = netlist.capacitor_instances(1.5, 9.85, 9.85, 200.0, 0.22)
    w, l = record["shapes"][-1]
    device = netlist.mim_ff(w, l)
    report(capsys, f"1.5 units at 0.22 fF/um: fraction {w:.3f} x {l:.3f} um, device {device:.2f} fF")
    assert len(record["shapes"]) == 2
    assert device == pytest.approx(98.30, rel=2e-3)
    assert record["edge_ff"] == pytest.approx(0.22 * 2 * (9.85 + 9.85 + w + l))
    assert record["built_units"] == pytest.approx(1.5, rel=1e-3)

    # Known answer with 4.7 fF of routing across the capacitor, and across whole units
    routed = netlist.capacitor_instances(1.5, 9.85, 9.85, 200.0, 0.22, 4.7)
    assert netlist.mim_ff(*routed["shapes"][-1]) == pytest.approx(93.75, rel=2e-3)
    assert routed["built_units"] == pytest.approx(1.5, rel=1e-3)
    whole = netlist.capacitor_instances(2.0, 9.85, 9.85, 200.0, 0.22, 4.7)
    assert len(whole["shapes"]) == 2 and whole["units"] == 1
    assert netlist.mim_ff(*whole["shapes"][-1]) == pytest.approx(195.4, rel=2e-3)

    # Known answers with no fringe within 1.85 um of each corner
    assert netlist.edge_ff(9.85, 9.85, 0.346, 1.85) == pytest.approx(0.346 * 4 * 6.15)
    assert netlist.edge_ff(6.32, 6.32, 0.346, 1.85) == pytest.approx(3.626, abs=1e-3)
    assert netlist.edge_ff(3.0, 6.0, 0.346, 1.85) == pytest.approx(0.346 * 2 * 2.3)
    cornered = netlist.capacitor_instances(1.5, 9.85, 9.85, 200.0, 0.346, 0.0, 1.85)
    w, l = cornered["shapes"][-1]
    report(capsys, f"1.5 units at 0.346 fF/um less 1.85 um corners: fraction {w:.3f} x {l:.3f} um")
    assert netlist.mim_ff(w, l) == pytest.approx(99.82, rel=2e-3)
    assert cornered["edge_ff"] == pytest.approx(8.5116 + 0.346 * 2 * (w + l - 7.4))
    assert cornered["built_units"] == pytest.approx(1.5, rel=1e-3)

    # Check the plain ratio without the fringe and refuse a negative one
    plain = netlist.capacitor_instances(1.5, 9.85, 9.85, 200.0)
    assert netlist.mim_ff(*plain["shapes"][-1]) == pytest.approx(100.0, rel=2e-3)
    assert plain["edge_ff"] == 0.0
    with pytest.raises(ValueError, match="must not be negative"):
        netlist.capacitor_instances(1.5, 9.85, 9.85, 200.0, -0.22)
    with pytest.raises(ValueError, match="must not be negative"):
        netlist.capacitor_instances(1.5, 9.85, 9.85, 200.0, 0.22, -4.7)


# Switch sizing

import netlist  # noqa: E402


@pytest.fixture(scope="module")
def switch_table():
    return synthesize.load_target(CASES / "switch_table.toml").settings["switch"]


def test_worst_r_on_interpolates_and_picks_peak(switch_table, capsys):
    volts, table = switch_table["volts"], switch_table["gate"]["standard"]["r_on_ohm"]
    middle, _ = netlist.worst_r_on(volts, table, 0.45, 0.45)
    peak, where = netlist.worst_r_on(volts, table, 0.3, 1.1)
    edge, edge_where = netlist.worst_r_on(volts, table, 0.3, 0.6)
    report(capsys, f"0.45 V {middle:.0f} Ohm, worst {peak:.0f} Ohm at {where} V, to 0.6 V {edge:.0f} Ohm at {edge_where} V")
    assert middle == pytest.approx((1000 * 2000) ** 0.5, rel=1e-6)
    assert (peak, where) == (1e6, 0.9)
    assert (edge, edge_where) == (2000, 0.6)


@pytest.mark.parametrize("node", ["out1", "out2"])
def test_output_switch_takes_low_threshold_gate(switch_table, node, capsys):
    # out1 lists the standard gate first and out2 last; both must end on the same gate
    small = netlist.size_switch(250.0, node, switch_table)
    large = netlist.size_switch(500.0, node, switch_table)
    report(capsys, f"{node}: 250 fF {small['cell']} wn={small['wn']} {small['tau_ns']:.2f} ns at {small['worst_v']} V; "
                   f"500 fF wn={large['wn']} {large['tau_ns']:.2f} ns")
    assert (small["cell"], small["wn"], small["wp"], small["worst_v"]) == ("tgate_lvt", 1.0, 2.0, 0.9)
    assert small["tau_ns"] == pytest.approx(2.0)
    assert (large["cell"], large["wn"], large["wp"]) == ("tgate_lvt", 2.0, 4.0)
    assert large["tau_ns"] == pytest.approx(2.0)


def test_smaller_gate_wins_in_either_order(switch_table):
    table = dict(switch_table, node=dict(switch_table["node"]))
    picks = []
    for gates in (["standard", "lvt"], ["lvt", "standard"]):
        table["node"]["vin"] = {"low": 0.6, "high": 0.6, "gates": gates}
        picks.append(netlist.size_switch(2000.0, "vin", table))
    # standard needs 2.0/4.0 (0.90 um2), lvt stays at its 1.0/2.0 reference (0.85 um2)
    assert [(item["cell"], item["wn"]) for item in picks] == [("tgate_lvt", 1.0)] * 2
    assert picks[0]["tau_ns"] == pytest.approx(1.6)


def test_summing_node_switch_never_below_reference(switch_table):
    item = netlist.size_switch(200.0, "sum1", switch_table)
    assert (item["cell"], item["wn"], item["wp"]) == ("tgate", 1.0, 2.0)
    assert item["tau_ns"] == pytest.approx(0.4)


def test_crossing_capacitance():
    record = {"shapes": [(9.85, 9.85), (4.0, 2.0)], "edge_ff": 10.0, "parallel_ff": 2.0}
    value = netlist.crossing_ff(record, 1.78, 0.055)
    assert value == pytest.approx(1.78 * (9.905 ** 2 + 4.055 * 2.055) + 12.0)


def test_product_output_switches(design, capsys):
    switches = {item["name"]: item for item in design["result"]["switches"]}
    for name in ("xsw_fa_bot_out2", "xsw_fa_bot_out1", "xsw_c_bot_out2"):
        item = switches[name]
        report(capsys, f"{name}: {item['cell']} {item['wn']}/{item['wp']}, {item['r_on_ohm']:.0f} Ohm at "
                       f"{item['worst_v']} V, {item['cap_ff']:.1f} fF, {item['tau_ns']:.2f} ns")
        assert (item["low_v"], item["high_v"]) == (0.3, 1.1)
        assert item["cell"] == "tgate_lvt"
        assert 0.8 <= item["worst_v"] <= 0.9
        assert item["tau_ns"] == pytest.approx(item["r_on_ohm"] * item["cap_ff"] * 1e-6, rel=1e-9)
        assert 0.5 < item["tau_ns"] <= 2.0
    for item in switches.values():
        if item["b"] in ("sum1", "sum2", "vref"):
            assert item["cell"] == "tgate"
    assert any("switches: met" in line for line in design["lines"])


def test_switch_miss_fails(tmp_path, capsys):
    spice_path = tmp_path / "network.spice"
    completed = subprocess.run(
        [sys.executable, str(ROOT / "design" / "synthesize.py"), "--target", str(CASES / "switch_miss.toml"),
         "--spice", str(spice_path)], capture_output=True, text=True, check=False)
    missed = [line for line in completed.stdout.splitlines() if "MISSED" in line]
    report(capsys, f"exit {completed.returncode}, {len(missed)} lines with MISSED")
    assert completed.returncode == 3
    assert any(line.strip().startswith("xsw_fa_bot_out2") for line in missed)
    assert any(line.strip().startswith("xsw_c_bot_out2") for line in missed)
    assert not any(line.strip().startswith("xsw_fa_bot_out1") for line in missed)
    assert any(line.startswith("switches: MISSED") for line in missed)


@pytest.mark.parametrize("case, message", [
    ("switch_short_table.toml", "'r_on_ohm' must be a list of 4 numbers"),
    ("switch_word.toml", "'r_on_ohm' must be a number"),
    ("switch_range.toml", "node 'vin': range 0.2 to 0.6 V"),
    ("switch_no_input.toml", "no voltage range for node vin"),
])
def test_bad_switch_table(case, message, tmp_path, capsys):
    spice_path = tmp_path / "network.spice"
    completed = subprocess.run(
        [sys.executable, str(ROOT / "design" / "synthesize.py"), "--target", str(CASES / case),
         "--spice", str(spice_path)], capture_output=True, text=True, check=False)
    report(capsys, f"{case}: exit {completed.returncode}, {completed.stderr.strip()}")
    assert completed.returncode == 2
    assert message in completed.stderr
    assert not spice_path.exists()
