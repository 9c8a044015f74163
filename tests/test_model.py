"""Error and noise model tests"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

import synthesize  # noqa: E402
from model import ModelError, Rail, load_design, load_parameters  # noqa: E402
from model.predict import (BOLTZMANN, build_circuit, dc_gain, ideal_response, latency, monte_carlo,  # noqa: E402
                           noise, notch, threshold)

VREF = 0.6


def report(capsys, text):
    with capsys.disabled():
        print(f"\n  {text}", end="")


@pytest.fixture(scope="module")
def design_path(tmp_path_factory):
    path = tmp_path_factory.mktemp("design") / "biquad.json"
    target = synthesize.load_target(synthesize.DEFAULT_TARGET)
    synthesize.run(target, spice_path=None, json_path=str(path), out=lambda text: None)
    return path


@pytest.fixture(scope="module")
def design(design_path):
    return load_design(design_path)


@pytest.fixture(scope="module")
def typical():
    return load_parameters(CASES / "model_typical.json")


@pytest.fixture(scope="module")
def ideal():
    return load_parameters(CASES / "model_ideal.json")


def ratio_of(design, name):
    units = {cap.name: cap.units for cap in design.capacitors}
    return units[name]


def with_changes(params, section, **values):
    changed = json.loads(json.dumps(params))
    changed[section].update(values)
    return changed


# Ideal network against the target

def test_ideal_network_gives_target(design, ideal, capsys):
    circuit = build_circuit(design, ideal)
    frequencies = np.array([1e4, 2e5, 6.5e5, 0.98e6, 1.02e6, 2e6, 4.9e6])
    model = np.abs(circuit.response(frequencies)) / circuit.ratio
    target = np.abs(ideal_response(design, frequencies))
    report(capsys, "ideal |H| model " + ", ".join(f"{value:.4f}" for value in model))
    assert np.allclose(model, target, rtol=1e-6)
    assert dc_gain(circuit) == pytest.approx(-4.0 * ideal["divider"]["trip_ratio"], rel=1e-9)

    # Compare the bench method near and at the notch
    dc = abs(ideal_response(design, [0.0])[0])
    for frequency in (0.98e6, 1.02e6):
        expected = 20 * math.log10(dc / abs(ideal_response(design, [frequency])[0]))
        found = notch(circuit, frequency)["attenuation_db"]
        report(capsys, f"{frequency / 1e6:.2f} MHz: model {found:.2f} dB, H(z) {expected:.2f} dB")
        assert found == pytest.approx(expected, abs=0.5)
        assert 25 < found < 45
    deep = notch(circuit)["attenuation_db"]
    report(capsys, f"1 MHz: model {deep:.1f} dB")
    assert deep > 100


def test_finite_gain_and_divider_keep_the_notch(design, typical, capsys):
    circuit = build_circuit(design, typical)
    bench = notch(circuit)
    response = circuit.response([0.0, 1e6])
    analytic = 20 * math.log10(abs(response[0]) / abs(response[1]))
    report(capsys, f"typical: bench {bench['attenuation_db']:.2f} dB, response {analytic:.2f} dB, "
                   f"DC gain {bench['dc_gain']:.4f}")
    assert bench["attenuation_db"] == pytest.approx(analytic, abs=0.05)
    assert bench["attenuation_db"] > 26

    # The switched input loads the tap, so the DC gain lies a little under 4 x ratio.
    assert 0.85 < bench["dc_gain"] / (4 * typical["divider"]["trip_ratio"]) < 0.95


# Tap integration

def test_tap_follows_the_divider_exactly(capsys):
    rail = Rail([(20e-9, 1.2), (30e-9, 1.05), (80e-9, 1.15)], sine=(0.05, 1.3e6, 25e-9))
    tau = 37e-9
    start, stop = 0.0, 140e-9
    found = rail.response(start, stop, tau)
    solution = solve_ivp(lambda t, v: (rail(t) - v) / tau, (start, stop), [0.0], rtol=1e-10, atol=1e-13,
                         max_step=0.2e-9)
    report(capsys, f"tap at 140 ns: closed form {found:.9f} V, numerical {solution.y[0, -1]:.9f} V")
    assert found == pytest.approx(solution.y[0, -1], abs=1e-7)


# Threshold

def test_zero_offsets_trip_at_the_divider_point(design, typical, capsys):
    for hold, key in ((False, "trip_ratio"), (True, "release_ratio")):
        circuit = build_circuit(design, typical, hold=hold, offsets=(0.0, 0.0), comparator_offset=0.0)
        value = threshold(circuit)
        expected = VREF / typical["divider"][key]
        report(capsys, f"{key}: threshold {value:.6f} V, vref / ratio {expected:.6f} V")
        assert value == pytest.approx(expected, abs=1e-4)


def offset_formula(design, ratio, opamp1, comparator):
    """Rail at the trip point with no divider loading: G (tap - Vos1) + C (V3 - Vos1) = 0 at V3 = Vc."""
    gain = ratio_of(design, "G") / ratio_of(design, "C")
    tap = ((1 + gain) * opamp1 - comparator) / gain
    return (VREF + tap) / ratio


@pytest.mark.parametrize("opamp1, comparator", [(1e-3, 3e-3), (3e-3, 1e-3), (-2e-3, 0.5e-3), (0.5e-3, -2e-3)])
def test_offsets_move_the_threshold_by_formula(design, ideal, opamp1, comparator, capsys):
    ratio = ideal["divider"]["trip_ratio"]
    circuit = build_circuit(design, ideal, offsets=(opamp1, 0.0), comparator_offset=comparator)
    value = threshold(circuit)
    expected = offset_formula(design, ratio, opamp1, comparator)
    report(capsys, f"Vos1 {opamp1 * 1e3:+.1f} mV, Vc {comparator * 1e3:+.1f} mV: "
                   f"{value:.6f} V, formula {expected:.6f} V")
    assert value == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("opamp1, opamp2", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_oa2_offset_drops_out_at_dc(design, ideal, opamp1, opamp2):
    ratio = ideal["divider"]["trip_ratio"]
    value = threshold(build_circuit(design, ideal, offsets=(opamp1, opamp2)))
    assert value == pytest.approx(offset_formula(design, ratio, opamp1, 0.0), abs=1e-6)


def test_doubled_comparator_offset(design, ideal, typical, capsys):
    offset = 4e-3
    gain = ratio_of(design, "G") / ratio_of(design, "C")
    for params, low, high in ((ideal, 1.0, 1.0 + 1e-6), (typical, 1.0, 1.2)):
        ratio = params["divider"]["trip_ratio"]
        single = threshold(build_circuit(design, params, offsets=(0.0, 0.0), comparator_offset=offset))
        double = threshold(build_circuit(design, params, offsets=(0.0, 0.0), comparator_offset=2 * offset))
        shift = double - single
        expected = -offset / (gain * ratio)
        report(capsys, f"{params['corner']}: doubling Vc moves the trip by {shift * 1e3:.4f} mV "
                       f"(unloaded divider {expected * 1e3:.4f} mV)")
        # Loading of the tap by the switched input can only enlarge the shift.
        assert low <= shift / expected <= high


def test_monte_carlo_spread(design, ideal, capsys):
    ratio = ideal["divider"]["trip_ratio"]
    gain = ratio_of(design, "G") / ratio_of(design, "C")
    cases = [("opamp", {"offset_sigma_v": 1e-3}, (1 + gain) / gain * 1e-3 / ratio),
             ("opamp", {"offset_sigma_v": 2e-3}, (1 + gain) / gain * 2e-3 / ratio),
             ("comparator", {"offset_sigma_v": 2e-3}, 2e-3 / gain / ratio),
             ("divider", {"ratio_sigma": 1e-3}, VREF / ratio * 1e-3)]
    for section, values, expected in cases:
        sigma = float(np.std(monte_carlo(design, with_changes(ideal, section, **values), samples=2000), ddof=1))
        report(capsys, f"{section} {values}: sigma {sigma * 1e3:.3f} mV, formula {expected * 1e3:.3f} mV")
        assert sigma == pytest.approx(expected, rel=0.06)


# Latency

def hand_latency(start, ratio, tau):
    """Tap through the RC to the trip level, then the next end of phase 1 and the next rising clk edge."""
    period, first_rise, logic_delay = 100e-9, 50.5e-9, 3e-9
    edge = 10e-9
    slope = -ratio * 0.15 / edge
    after, trip = ratio * 1.05 - VREF, ratio * 1.10 - VREF
    at_edge_end = after - slope * tau * (1 - math.exp(-edge / tau))
    assert at_edge_end > trip
    crossing_tap = start + edge + tau * math.log((at_edge_end - after) / (trip - after))
    k = math.ceil((crossing_tap - first_rise - period / 2) / period)
    decision = first_rise + period / 2 + k * period
    margin = decision - crossing_tap
    crossing_rail = start + edge * (1.20 - 1.10) / 0.15
    return decision + period / 2 + logic_delay - crossing_rail, margin


def test_latency_by_hand(typical, capsys):
    # I into B makes V3 = -(tap - tap at 1.20 V), because the tiny switched L clears the DC
    # charge on sum2, so a comparator offset of ratio x 0.1 V trips at a tap of ratio x 1.10 V.
    design = load_design(CASES / "model_inverter_design.json")
    ratio = typical["divider"]["trip_ratio"]
    circuit = build_circuit(design, typical, offsets=(0.0, 0.0), comparator_offset=ratio * 0.1, gain_db=300.0)
    assert circuit.v3(1.2) == pytest.approx(0.0, abs=1e-9)
    tau = typical["divider"]["r_thevenin_ohm"] * (typical["divider"]["c_aa_f"] + typical["capacitors"]["unit_f"])
    assert circuit.phases[0].tau == pytest.approx(tau, rel=1e-5)
    for start in (10e-6, 10.025e-6, 10.05e-6, 10.075e-6):
        expected, margin = hand_latency(start, ratio, tau)
        found = latency(circuit, start)
        report(capsys, f"droop at {start * 1e6:.3f} us: model {found * 1e6:.4f} us, hand {expected * 1e6:.4f} us "
                       f"(tap crossed {margin * 1e9:.1f} ns ahead of the decision)")
        assert margin > 1e-9
        assert found == pytest.approx(expected, abs=1e-12)


def test_latency_follows_the_clock_phase(design, typical, capsys):
    circuit = build_circuit(design, typical)
    base = latency(circuit, 10e-6)
    assert latency(circuit, 10e-6 + 100e-9) == pytest.approx(base, abs=1e-12)
    shifted = [latency(circuit, 10e-6 + step) for step in (25e-9, 50e-9, 75e-9)]
    report(capsys, "latency over the phase " + ", ".join(f"{value * 1e6:.4f}" for value in [base] + shifted) + " us")
    assert len({round(value * 1e12) for value in [base] + shifted}) == 4
    assert all(0.5e-6 < value < 0.8e-6 for value in [base] + shifted)


# Noise

def test_divider_noise_is_kt_over_c(typical, capsys):
    design = load_design(CASES / "model_inverter_design.json")
    circuit = build_circuit(design, typical, offsets=(0.0, 0.0), comparator_offset=0.0, gain_db=300.0)
    # V3 follows the tap, so its samples carry the kT/C of the tap node.
    found = noise(circuit, typical)["v3"]["divider"]
    capacitance = typical["divider"]["c_aa_f"] + typical["capacitors"]["unit_f"]
    expected = math.sqrt(BOLTZMANN * (typical["temp"] + 273.15) / capacitance)
    report(capsys, f"divider noise at V3 {found * 1e6:.2f} uV, kT/C at the tap {expected * 1e6:.2f} uV")
    assert found == pytest.approx(expected, rel=0.01)


def test_sampling_noise_of_a_lossy_integrator(ideal, capsys):
    # S samples the tap and F damps B. Each enters phase 1 with a reset charge of variance kT C, so
    # (B + F) V3[n] = B V3[n-1] + noise, and V3 has the variance of that first-order recursion.
    design = load_design(CASES / "model_integrator_design.json")
    circuit = build_circuit(design, ideal)
    unit, kelvin = ideal["capacitors"]["unit_f"], ideal["temp"] + 273.15
    b, s, f = 4 * unit, unit, unit
    pole = b / (b + f)
    expected = math.sqrt(BOLTZMANN * kelvin * (s + f) / (b + f) ** 2 / (1 - pole ** 2))
    found = noise(circuit, ideal)["v3"]["sampling_ktc"]
    report(capsys, f"lossy integrator: kT/C at V3 {found * 1e6:.2f} uV, recursion {expected * 1e6:.2f} uV")
    assert found == pytest.approx(expected, rel=1e-6)
    assert dc_gain(circuit) == pytest.approx(-ideal["divider"]["trip_ratio"] * s / f, rel=1e-6)

    # OA2 noise e[n] in phase 1 gives V3[n] = a V3[n-1] + c0 e[n] - a e[n-1]; OA1 never reaches V3.
    first = (b + f + s) / (b + f)
    expected = ideal["opamp"]["noise_rms_v"] * math.sqrt(first ** 2 + (pole * first - pole) ** 2 / (1 - pole ** 2))
    found = noise(circuit, ideal)["v3"]["opamps"]
    report(capsys, f"lossy integrator: op-amp noise at V3 {found * 1e6:.2f} uV, recursion {expected * 1e6:.2f} uV")
    assert found == pytest.approx(expected, rel=1e-6)


def test_noise_scales_with_its_sources(design, typical, capsys):
    circuit = build_circuit(design, typical)
    base = noise(circuit, typical)["rail"]
    assert base["comparator"] == pytest.approx(typical["comparator"]["noise_rms_v"] / abs(dc_gain(circuit)), rel=1e-9)
    doubled = noise(circuit, with_changes(typical, "opamp", noise_rms_v=2 * typical["opamp"]["noise_rms_v"]))["rail"]
    assert doubled["opamps"] == pytest.approx(2 * base["opamps"], rel=1e-9)
    assert doubled["sampling_ktc"] == pytest.approx(base["sampling_ktc"], rel=1e-12)
    hot = noise(circuit, {**typical, "temp": 4 * (typical["temp"] + 273.15) - 273.15})["rail"]
    assert hot["sampling_ktc"] == pytest.approx(2 * base["sampling_ktc"], rel=1e-9)
    report(capsys, "rail noise " + ", ".join(f"{name} {value * 1e6:.1f} uV" for name, value in base.items()))


# Bad input

@pytest.mark.parametrize("name, message", [
    ("model_missing_key.json", "missing key 'c_aa_f'"),
    ("model_non_number.json", "'dc_gain_db' must be a number"),
    ("model_nan.json", "'offset_sigma_v' must be finite"),
    ("model_negative.json", "'r_thevenin_ohm' must be positive"),
    ("model_swapped_ratios.json", "'release_ratio' must be below"),
    ("model_garbled.json", "not valid JSON"),
    ("model_absent.json", "no such file"),
])
def test_bad_parameters_fail(name, message):
    with pytest.raises(ModelError, match=message):
        load_parameters(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("model_no_plates_design.json", "'plates' must hold"),
    ("model_wrong_type_design.json", "do not match switching network type 1"),
    ("model_absent_design.json", "no such file"),
])
def test_bad_design_fails(name, message):
    with pytest.raises(ModelError, match=message):
        load_design(CASES / name)


# Command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "model", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_every_figure(design_path, tmp_path, capsys):
    output = tmp_path / "model.json"
    droops = "20e-6,20.025e-6,20.05e-6,20.075e-6"
    result = run_cli("--design", str(design_path), "--params", str(CASES / "model_typical.json"),
                     "--droops", droops, "--samples", "200", "--json", str(output))
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    edges = [figures[f"latency_edge{index}_us"] for index in range(1, 5)]
    report(capsys, f"notch {figures['notch_db']} dB, latency {figures['latency_us']} us, "
                   f"threshold {figures['threshold_v']} V, sigma {figures['threshold_sigma_mv']} mV")
    assert figures["latency_us"] == pytest.approx(np.mean(edges), abs=1e-4)
    assert figures["threshold_low_v"] < figures["threshold_v"] < figures["threshold_high_v"]
    assert figures["threshold_high_v"] - figures["threshold_v"] == pytest.approx(
        3e-3 * figures["threshold_sigma_mv"], abs=2e-5)
    for name in ("notch_db", "noise_rail_uv_estimate", "noise_share_of_sigma_pct_estimate", "release_threshold_v"):
        assert name in figures
    record = json.loads(output.read_text())
    assert len(record["response"]["frequency_hz"]) == len(record["response"]["model_db"])


@pytest.mark.parametrize("arguments", [
    ("--params", str(CASES / "model_absent.json")),
    ("--params", str(CASES / "model_missing_key.json")),
    ("--params", str(CASES / "model_typical.json"), "--droops", "10e-6,ten"),
])
def test_cli_fails_on_bad_input(design_path, arguments):
    result = run_cli("--design", str(design_path), *arguments)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_partial_leaves_out_an_undefined_latency(design, capsys):
    from model.predict import predict
    params = load_parameters(CASES / "model_typical.json")
    # A comparator offset of -0.5 V reads the rail low at 1.20 V, so no droop can be timed.
    params["comparator"]["offset_v"] = -0.5
    with pytest.raises(ModelError):
        predict(design, params, samples=50)
    figures, _, skipped = predict(design, params, samples=50, partial=True)
    assert "notch_db" in figures and "latency_us" not in figures
    assert "latency" in skipped and "reads the rail low" in skipped["latency"]
    report(capsys, f"partial: notch {figures['notch_db']:.1f} dB, left out {sorted(skipped)}")
