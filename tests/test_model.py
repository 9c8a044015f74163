"""Error and noise model tests"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

import synthesize  # noqa: E402
from model import ModelError, Rail, load_design, load_modes, load_parameters  # noqa: E402
from model.circuit import NODE_INDEX, OUT1, OUT2, PERIOD, SUM1, SUM2, TAP, Circuit, Timing  # noqa: E402
from model.inputs import check_parameters  # noqa: E402
from model.predict import (BOLTZMANN, build_circuit, dc_gain, ideal_response, latency, monte_carlo,  # noqa: E402
                           noise, notch, opamp_noise_variance, overvoltage, overvoltage_seed, predict, switch_lags,
                           switch_resistance, threshold)

VREF = 0.6
CHARGE = (TAP, SUM1, SUM2)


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
def designs(design_path):
    return load_modes(design_path)


@pytest.fixture(scope="module")
def design(designs):
    return designs[0]


@pytest.fixture(scope="module")
def typical():
    return load_parameters(CASES / "model_typical.json")


@pytest.fixture(scope="module")
def ideal():
    return load_parameters(CASES / "model_ideal.json")


@pytest.fixture(scope="module")
def window():
    return load_parameters(CASES / "model_window_typical.json")


OV_TRIP, OV_RELEASE = 90 / 198, 92 / 198


def ideal_window(ideal, opamp=(0.0, 0.0), comparator=(0.0, 0.0), ratio_sigma=0.0):
    """The ideal parameters with an overvoltage channel of the drawn taps and the given offsets and sigmas."""
    return check_parameters({**ideal,
                             "divider_ov": {**ideal["divider"], "trip_ratio": OV_TRIP, "release_ratio": OV_RELEASE,
                                            "ratio_sigma": ratio_sigma},
                             "opamp_ov": {"offset_v": opamp[0], "offset_sigma_v": opamp[1]},
                             "comparator_ov": {"offset_v": comparator[0], "offset_sigma_v": comparator[1]}})


def ratio_of(design, name):
    units = {cap.name: cap.units for cap in design.capacitors}
    return units[name]


def with_changes(params, section, **values):
    changed = json.loads(json.dumps(params))
    changed[section].update(values)
    return changed


def plain(design, params, **changes):
    """Circuit without clock timing, tracking error or switch delay."""
    return build_circuit(design, params, timing=Timing(), bandwidth=math.inf, plate_lags={}, **changes)


# Continuous-time reference

def reference_v3(circuit, level, amplitude, frequency, periods, gap=2e-9):
    """V3 at fire in every period of a continuous-time run: single-pole op-amps and switches whose
    resistance gives each capacitor its plate lag in phase 1."""
    timing = circuit.timing
    omega_u = [2 * math.pi * value for value in circuit.bandwidths]
    omega = 2 * math.pi * frequency

    # Split every switched capacitor into its base and its later segment
    pieces = []
    for name, value, plates in circuit.capacitors:
        switched = plates[1][0] != plates[1][1]
        share = circuit.segments.get(name, 0.0) if switched else 0.0
        nodes = [[NODE_INDEX[plates[plate][phase]] for plate in (0, 1)] for phase in (0, 1)]
        lag = circuit.plate_lags.get(name, 0.0)
        for part, late in ((value - share, False), (share, True)):
            if part > 0:
                pieces.append({"value": part, "switched": switched, "late": late, "nodes": nodes,
                               "resistance": lag / part if lag > 0 else 0.0})
    resistive = [number for number, piece in enumerate(pieces) if piece["resistance"] > 0]
    size = 5 + len(resistive) + 3

    def place(piece, kind):
        if kind == "p1" or not piece["switched"] or (kind == "late" and piece["late"]):
            return piece["nodes"][0]
        return piece["nodes"][1] if kind == "p2" else None

    phase_of = {"p1": 0, "late": 1, "gap1": 1, "p2": 1, "gap2": 1}

    def rigid_matrix(kind):
        matrix = np.zeros((5, 5))
        matrix[TAP, TAP] += circuit.c_aa
        for index, summing in ((0, SUM1), (1, SUM2)):
            matrix[summing, summing] += circuit.parasitics[(index, phase_of[kind])]
        for number, piece in enumerate(pieces):
            where = place(piece, kind)
            if where is None or number in resistive:
                continue
            for here, other in ((where[0], where[1]), (where[1], where[0])):
                if here in CHARGE:
                    matrix[here, here] += piece["value"]
                    if other is not None:
                        matrix[here, other] -= piece["value"]
        for output in (OUT1, OUT2):
            matrix[output, :] = 0
            matrix[output, output] = 1
        return matrix

    def generator(kind):
        force = np.zeros((5, size))
        force[TAP, TAP] = -1 / circuit.r_thevenin
        force[TAP, size - 3] = circuit.ratio * amplitude / circuit.r_thevenin
        force[TAP, size - 1] = (circuit.ratio * level - VREF) / circuit.r_thevenin
        for index, (output, summing) in enumerate(((OUT1, SUM1), (OUT2, SUM2))):
            force[output, summing] = -omega_u[index]
            force[output, output] = -omega_u[index] / circuit.gains[index]
            force[output, size - 1] = omega_u[index] * circuit.offsets[index]
        full = np.zeros((size, size))
        for slot, number in enumerate(resistive, start=5):
            piece, where = pieces[number], place(pieces[number], kind)
            if where is None:
                continue
            row = np.zeros(size)
            for node, sign in ((where[0], 1.0), (where[1], -1.0)):
                if node is not None:
                    row[node] += sign / piece["resistance"]
            row[slot] -= 1 / (piece["value"] * piece["resistance"])
            full[slot] = row
            if where[1] in CHARGE:
                force[where[1]] += row
            if where[0] in CHARGE:
                force[where[0]] -= row
        full[:5] = np.linalg.solve(rigid_matrix(kind), force)
        full[size - 3, size - 2], full[size - 2, size - 3] = omega, -omega
        return full

    def switch(state, stored, old, new):
        total = np.zeros(5)
        total[TAP] = circuit.c_aa * state[TAP]
        for index, summing in ((0, SUM1), (1, SUM2)):
            total[summing] = circuit.parasitics[(index, phase_of[old])] * state[summing]
        for number, piece in enumerate(pieces):
            where = place(piece, new)
            if where is None or number in resistive:
                continue
            for node, sign in ((where[0], 1.0), (where[1], -1.0)):
                if node in CHARGE:
                    total[node] += sign * stored[number]
        for output in (OUT1, OUT2):
            total[output] = state[output]
        return np.linalg.solve(rigid_matrix(new), total)

    def remember(state, stored, kind):
        for number, piece in enumerate(pieces):
            where = place(piece, kind)
            if where is not None and number not in resistive:
                bottom, top = where
                stored[number] = piece["value"] * ((0 if bottom is None else state[bottom])
                                                   - (0 if top is None else state[top]))

    half = PERIOD / 2
    events = sorted([(timing.open_2, "gap2"), (timing.open_2 + gap, "p1"), (half + timing.open_1, "late"),
                     (half + timing.open_1 + timing.segment, "gap1"), (half + timing.fire, "fire"),
                     (half + max(timing.fire, timing.open_1 + timing.segment) + gap, "p2")])
    generators = {kind: generator(kind) for kind in ("p1", "late", "gap1", "p2", "gap2")}
    state = np.zeros(size - 3)
    stored = [0.0] * len(pieces)
    kind, now = "p2", events[0][0] - 1e-9
    cache, samples = {}, []
    for period in range(periods):
        for when, new in events:
            when += period * PERIOD
            key = (kind, round((when - now) * 1e16))
            if key not in cache:
                cache[key] = expm(generators[kind] * (when - now))
            full = cache[key] @ np.concatenate((state, [math.sin(omega * now), math.cos(omega * now), 1.0]))
            state, now = full[:size - 3], when
            remember(state, stored, kind)
            if new == "fire":
                samples.append((now, state[OUT2]))
                continue
            state[:5] = switch(state, stored, kind, new)
            kind = new
    return np.array(samples)


def reference_notch(circuit, frequency, levels=(1.25, 1.20), amplitude=0.05, settle=200, count=100):
    flat = [reference_v3(circuit, level, 0.0, frequency, settle)[-1, 1] for level in levels]
    gain_dc = abs(flat[0] - flat[1]) / abs(levels[0] - levels[1])
    run = reference_v3(circuit, levels[1], amplitude, frequency, settle + count)[settle:]
    instants, values = run[:, 0], run[:, 1]
    phasor = 2 * np.mean((values - values.mean()) * np.exp(-2j * np.pi * frequency * instants))
    return 20 * math.log10(gain_dc / (abs(phasor) / amplitude))


# Modes of the synthesis file

def test_every_mode_takes_its_own_capacitors(design_path, designs, capsys):
    data = json.loads(Path(design_path).read_text())
    assert [design.mode for design in designs] == ["1m", "500k", "2m"]
    assert designs[0].default and not any(design.default for design in designs[1:])
    union = sum(piece["units"] for piece in data["capacitors"])
    for design, record in zip(designs, data["modes"]):
        total = sum(cap.units for cap in design.capacitors)
        report(capsys, f"{design.mode}: {total:.4f} units of {union:.4f}, notch {design.notch_hz / 1e6:g} MHz")
        assert total == pytest.approx(record["total_units"], rel=1e-9)
        assert design.notch_hz == record["notch_hz"]
        if not design.default:
            assert total < union - 1
    units = {design.mode: {cap.name: cap.units for cap in design.capacitors} for design in designs}
    pieces = {piece["name"]: piece["units"] for piece in data["capacitors"]}
    assert units["2m"]["I"] == pytest.approx(pieces["I"], rel=1e-12)
    assert units["1m"]["I"] == pytest.approx(pieces["I"] + pieces["Is1"], rel=1e-12)
    assert units["500k"]["G"] == pytest.approx(pieces["G"], rel=1e-12)


def test_segments_follow_the_enabled_pieces(design_path, designs):
    pieces = {piece["name"]: piece["units"] for piece in json.loads(Path(design_path).read_text())["capacitors"]}
    segments = {design.mode: design.segments for design in designs}
    assert segments["1m"] == pytest.approx({"FA": pieces["FAs1"], "I": pieces["Is1"], "C": pieces["Cs1"],
                                            "G": pieces["Gs1"]})
    assert segments["500k"] == pytest.approx({"I": pieces["Is1"]})
    assert segments["2m"] == pytest.approx({"FA": pieces["FAs1"], "C": pieces["Cs1"], "G": pieces["Gs1"]})


def test_summing_loads_give_the_synthesis_beta(designs, typical):
    # The 2 MHz mode keeps the disabled Is1 on sum2, which only the load accounts for.
    for design in designs:
        circuit = build_circuit(design, typical)
        for (amplifier, phase), beta in design.beta.items():
            assert circuit.feedback_factor(amplifier, phase) == pytest.approx(beta, rel=1e-9)
    assert designs[2].parasitic_ff[(1, 0)] > designs[0].parasitic_ff[(1, 0)] + 400


def test_one_mode_by_name(design_path):
    assert load_design(design_path, "2m").mode == "2m"
    assert load_design(design_path).mode == "1m"
    with pytest.raises(ModelError, match="no mode '4m'"):
        load_design(design_path, "4m")


# Ideal network against the target

def test_ideal_network_gives_target(designs, ideal, capsys):
    for design in designs:
        circuit = build_circuit(design, ideal)
        frequencies = np.array([1e4, 2e5, 0.4e6, 0.98 * design.notch_hz, 1.02 * design.notch_hz, 4.9e6])
        model = np.abs(circuit.response(frequencies)) / circuit.ratio
        target = np.abs(ideal_response(design, frequencies))
        report(capsys, f"{design.mode}: ideal |H| model " + ", ".join(f"{value:.4f}" for value in model))
        # The synthesis rebuilds each mode's H(z) within 0.1%, and the 500 kHz mode lies 2e-5 off.
        assert np.allclose(model, target, rtol=1e-4)
        assert dc_gain(circuit) == pytest.approx(-4.0 * ideal["divider"]["trip_ratio"], rel=1e-4)

        # Compare the bench method near and at the notch
        dc = abs(ideal_response(design, [0.0])[0])
        for frequency in (0.98 * design.notch_hz, 1.02 * design.notch_hz):
            expected = 20 * math.log10(dc / abs(ideal_response(design, [frequency])[0]))
            found = notch(circuit, frequency)["attenuation_db"]
            assert found == pytest.approx(expected, abs=0.5)
            assert 20 < found < 50
        deep = notch(circuit, design.notch_hz)["attenuation_db"]
        report(capsys, f"{design.mode}: {design.notch_hz / 1e6:g} MHz notch {deep:.1f} dB")
        assert deep > 100


def test_finite_gain_and_divider_keep_the_notch(designs, typical, capsys):
    for design in designs:
        circuit = build_circuit(design, typical)
        bench = notch(circuit, design.notch_hz)
        response = circuit.response([0.0, design.notch_hz])
        analytic = 20 * math.log10(abs(response[0]) / abs(response[1]))
        report(capsys, f"typical {design.mode}: bench {bench['attenuation_db']:.2f} dB, "
                       f"response {analytic:.2f} dB, DC gain {bench['dc_gain']:.4f}")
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


# Timing terms

def inverter(params, **changes):
    design = load_design(CASES / "model_inverter_design.json")
    return design, build_circuit(design, params, offsets=(0.0, 0.0), comparator_offset=0.0, gain_db=300.0,
                                 plate_lags={}, **changes)


def test_tracking_error_of_oa2_known_answer(typical):
    # I into B with OA2 at beta 1/2 (L is 1e-6 of a unit), so its summing node sits V3'/(2 pi GBW)
    # off and V3 runs 1/(2 pi beta GBW) late, less the little that the summing node pulls the tap
    # through I (I / (C_aa + I) of it).
    _, circuit = inverter(typical, timing=Timing(), bandwidth=100e6)
    omega = 2 * math.pi * 100e6
    unit, c_aa = typical["capacitors"]["unit_f"], typical["divider"]["c_aa_f"]
    assert circuit.phases[0].beta[1] == pytest.approx(0.5, rel=1e-5)
    assert circuit.phases[0].direction[OUT2] == pytest.approx(-1.0, rel=1e-5)
    assert circuit.lag[SUM2] == pytest.approx(1 / omega, rel=1e-5)
    assert circuit.lag[OUT2] == pytest.approx((2 - unit / (c_aa + unit)) / omega, rel=1e-5)
    _, faster = inverter(typical, timing=Timing(), bandwidth=200e6)
    assert faster.lag[OUT2] == pytest.approx(circuit.lag[OUT2] / 2, rel=1e-9)


def test_read_gain_known_answer(typical):
    # Between p1e and fire, V3 keeps following the tap at -I/B, with the tap slope scaled by the
    # time constants of the two phases.
    delay = 2e-9
    _, ideal = inverter(typical, timing=Timing(open_1=0.3e-9, fire=0.3e-9 + delay), bandwidth=math.inf)
    first, second = ideal.phases[0], ideal.phases[1]
    assert ideal.read_gain == pytest.approx(-delay * first.tau / second.tau, rel=1e-6)

    # With OA2 at beta 1/2 in both, its tracking error is the same on both sides of p1e.
    _, slow = inverter(typical, timing=Timing(open_1=0.3e-9, fire=0.3e-9 + delay), bandwidth=100e6)
    tau = 1 / (2 * math.pi * 100e6 * 0.5)
    gap = -first.tau / second.tau
    expected = gap * delay + tau * (-1.0 - gap) * (1 - math.exp(-delay / tau))
    assert slow.read_gain == pytest.approx(expected, rel=1e-4)


def integrator_circuit(params, **options):
    design = load_design(CASES / "model_integrator_design.json")
    unit = params["capacitors"]["unit_f"]
    capacitors = [(cap.name, cap.units * unit, cap.plates) for cap in design.capacitors]
    return Circuit(capacitors, params["divider"]["c_aa_f"], params["divider"]["r_thevenin_ohm"],
                   params["divider"]["trip_ratio"], **options), unit


def test_plate_lag_known_answer(typical):
    # S samples the tap into sum2, B (4 units) and F (1 unit) feed back. A charge that lags by tau
    # leaves S tau tap' on sum2 and takes it from the tap, so V3 moves by
    # S tau tap' (1 - S / (C_aa + S)) / (B + F) where p1e falls.
    tau = 1e-9
    lagging, unit = integrator_circuit(typical, plate_lags={"S": tau})
    c_aa = typical["divider"]["c_aa_f"]
    assert lagging.lag[OUT2] == pytest.approx(tau / 5 * (1 - unit / (c_aa + unit)), rel=1e-9)
    assert lagging.lag[OUT1] == pytest.approx(0.0, abs=1e-18)
    doubled, _ = integrator_circuit(typical, plate_lags={"S": 2 * tau})
    assert doubled.lag[OUT2] == pytest.approx(2 * lagging.lag[OUT2], rel=1e-9)


def test_segment_kick_known_answer(typical):
    # Half of S switches on the gated phase, delta later. Its extra charge S/2 delta tap' enters
    # phase 2 on sum2, where B alone holds it: V3 moves by -S/2 delta tap' / B.
    delta = 0.2e-9
    late, unit = integrator_circuit(typical, timing=Timing(segment=delta), segments={"S": 0.5 * 200e-15})
    first, second = late.phases[0], late.phases[1]
    expected = -0.5 * 200e-15 * delta * (first.tau / second.tau) / (4 * unit)
    assert late.kick[OUT2] == pytest.approx(expected, rel=1e-9)
    assert late.kick[OUT1] == pytest.approx(0.0, abs=1e-18)


def test_switch_resistance_of_each_size(typical):
    volts = typical["switches"]["volts"]
    assert switch_resistance(typical, "standard", 0.6, 0.6) == pytest.approx(3522.0)
    assert switch_resistance(typical, "standard", 1.5, 0.6) == pytest.approx(1156.2)
    assert switch_resistance(typical, "lvt", 1.5, 0.65) == pytest.approx((871.5 + 1021.3) / 2)
    assert switch_resistance(typical, "lvt", 4.0, 0.65) == pytest.approx((307.6 + 357.6) / 2)
    with pytest.raises(ModelError, match="outside its table"):
        switch_resistance(typical, "lvt", 1.5, volts[-1] + 0.1)
    with pytest.raises(ModelError, match="no lvt gate of 3.0 um"):
        switch_resistance(typical, "lvt", 3.0, 0.6)


def test_switch_lags_by_hand(design, typical):
    # G of the default mode: the base and the segment each through an lvt bottom switch at the tap
    # and a standard top switch at vref, weighted by their share of the charge.
    lags = switch_lags(design, typical)
    tap = VREF + plain(design, typical).steady_state(1.20)[TAP]
    unit = typical["capacitors"]["unit_f"]
    pieces = {"G": (2.3955876335609987, 1.5, 1.5), "Gs1": (1.604412366439003, 1.5, 1.0)}
    total = sum(units for units, _, _ in pieces.values())
    expected = sum(units * unit * (switch_resistance(typical, "lvt", bottom, tap)
                                   + switch_resistance(typical, "standard", top, VREF)) * units / total
                   for units, bottom, top in pieces.values())
    assert ratio_of(design, "G") == pytest.approx(total, rel=1e-9)
    assert lags["G"] == pytest.approx(expected, rel=1e-9)
    assert 0.5e-9 < lags["G"] < 2e-9
    assert set(lags) == {"G", "C", "FA"}


@pytest.mark.parametrize("bandwidths", [(1.8e8, 1.2e8), (1.2e8, 1.8e8)])
def test_model_takes_each_op_amps_own_bandwidth(design, typical, bandwidths, capsys):
    circuit = build_circuit(design, typical, bandwidth=bandwidths)
    swapped = build_circuit(design, typical, bandwidth=bandwidths[::-1])
    model, other = (notch(item, design.notch_hz)["attenuation_db"] for item in (circuit, swapped))
    reference = reference_notch(circuit, design.notch_hz)
    report(capsys, f"OA1 {bandwidths[0] / 1e6:.0f} MHz, OA2 {bandwidths[1] / 1e6:.0f} MHz: model {model:.2f} dB, "
                   f"continuous-time reference {reference:.2f} dB, bandwidths swapped {other:.2f} dB")
    # The deeper notch of the slower OA1 leaves a residual of about 0.05%, where the two differ by 1.5 dB.
    assert model == pytest.approx(reference, abs=2.0)
    assert abs(model - other) > 10.0


@pytest.mark.parametrize("mode", ["1m", "500k", "2m"])
def test_model_agrees_with_a_continuous_time_reference(designs, typical, mode, capsys):
    design = next(item for item in designs if item.mode == mode)
    circuit = build_circuit(design, typical)
    assert circuit.plate_lags and circuit.timing.fire > circuit.timing.open_1
    model = notch(circuit, design.notch_hz)["attenuation_db"]
    reference = reference_notch(circuit, design.notch_hz)
    loose = reference_notch(build_circuit(design, typical, bandwidth=2 * typical["opamp"]["gain_bandwidth_hz"]),
                            design.notch_hz)
    report(capsys, f"{mode}: model {model:.2f} dB, continuous-time reference {reference:.2f} dB, "
                   f"reference at twice the GBW {loose:.2f} dB")
    assert model == pytest.approx(reference, abs=0.5)
    assert abs(loose - model) > 1.0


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

def hand_latency(start, ratio, tau, before=1.20, fire=0.0, after=1.05, level=1.10):
    """Tap through the RC to the trip level, then the next comparator instant and the next rising clk edge."""
    period, first_rise, logic_delay = 100e-9, 50.5e-9, 3e-9
    edge = 10e-9
    slope = ratio * (after - before) / edge
    final, trip = ratio * after - VREF, ratio * level - VREF
    at_edge_end = final - slope * tau * (1 - math.exp(-edge / tau))
    assert (trip - at_edge_end) * (after - before) > 0
    crossing_tap = start + edge + tau * math.log((at_edge_end - final) / (trip - final))
    k = math.ceil((crossing_tap - first_rise - period / 2 - fire) / period)
    decision = first_rise + period / 2 + fire + k * period
    margin = decision - crossing_tap
    crossing_rail = start + edge * (before - level) / (before - after)
    return decision - fire + period / 2 + logic_delay - crossing_rail, margin


@pytest.mark.parametrize("high", [1.20, 1.40])
def test_latency_by_hand(typical, high, capsys):
    # I into B makes V3 = -(tap - tap at the start level), because the tiny switched L clears the DC
    # charge on sum2, so a comparator offset of ratio x (high - 1.10) trips at a tap of ratio x 1.10 V.
    design = load_design(CASES / "model_inverter_design.json")
    ratio = typical["divider"]["trip_ratio"]
    circuit = plain(design, typical, offsets=(0.0, 0.0), comparator_offset=ratio * (high - 1.10), gain_db=300.0)
    assert circuit.v3(high) == pytest.approx(0.0, abs=1e-9)
    tau = typical["divider"]["r_thevenin_ohm"] * (typical["divider"]["c_aa_f"] + typical["capacitors"]["unit_f"])
    assert circuit.phases[0].tau == pytest.approx(tau, rel=1e-5)
    for start in (10e-6, 10.025e-6, 10.05e-6, 10.075e-6):
        expected, margin = hand_latency(start, ratio, tau, high)
        found = latency(circuit, start, high)
        report(capsys, f"from {high} V at {start * 1e6:.3f} us: model {found * 1e6:.4f} us, hand "
                       f"{expected * 1e6:.4f} us (tap crossed {margin * 1e9:.1f} ns ahead of the decision)")
        assert margin > 1e-9
        assert found == pytest.approx(expected, abs=1e-12)


def test_comparator_reads_at_fire(typical, capsys):
    # A tap that crosses the trip level between p1e and fire is seen in the same period, because
    # V3 follows it through I up to fire; with fire at p1e it waits a whole period more.
    design = load_design(CASES / "model_inverter_design.json")
    ratio = typical["divider"]["trip_ratio"]
    tau = typical["divider"]["r_thevenin_ohm"] * (typical["divider"]["c_aa_f"] + typical["capacitors"]["unit_f"])
    options = dict(offsets=(0.0, 0.0), comparator_offset=ratio * 0.1, gain_db=300.0, bandwidth=math.inf,
                   plate_lags={})
    _, margin = hand_latency(10e-6, ratio, tau)
    start = 10e-6 + margin + 10e-9
    at_p1e = build_circuit(design, typical, timing=Timing(), **options)
    at_fire = build_circuit(design, typical, timing=Timing(fire=20e-9), **options)
    early, late = latency(at_fire, start), latency(at_p1e, start)
    expected, _ = hand_latency(start, ratio, tau, fire=20e-9)
    report(capsys, f"crossing 10 ns after p1e: {early * 1e6:.4f} us with fire 20 ns later, "
                   f"{late * 1e6:.4f} us at p1e")
    assert early == pytest.approx(expected, abs=1e-12)
    assert late - early == pytest.approx(PERIOD, abs=1e-12)


def test_latency_follows_the_clock_phase(design, typical, capsys):
    circuit = build_circuit(design, typical)
    base = latency(circuit, 10e-6)
    assert latency(circuit, 10e-6 + 100e-9) == pytest.approx(base, abs=1e-12)
    shifted = [latency(circuit, 10e-6 + step) for step in (25e-9, 50e-9, 75e-9)]
    report(capsys, "latency over the phase " + ", ".join(f"{value * 1e6:.4f}" for value in [base] + shifted) + " us")
    assert len({round(value * 1e12) for value in [base] + shifted}) == 4
    assert all(0.5e-6 < value < 0.8e-6 for value in [base] + shifted)


def test_recovery_outlasts_the_droop_in_every_mode(designs, typical, capsys):
    for design in designs:
        circuit = build_circuit(design, typical)
        droop, recovery = latency(circuit, 10e-6), latency(circuit, 10e-6, 1.40)
        report(capsys, f"{design.mode}: droop {droop * 1e6:.4f} us, recovery {recovery * 1e6:.4f} us")
        assert droop < recovery < 1.6e-6


# Overvoltage channel

def test_overvoltage_view_takes_its_own_blocks(window):
    over = overvoltage(window)
    assert over["divider"] == window["divider_ov"]
    assert over["opamp"]["offset_v"] == window["opamp_ov"]["offset_v"] != window["opamp"]["offset_v"]
    assert over["comparator"]["offset_v"] == window["comparator_ov"]["offset_v"]
    assert over["opamp"]["dc_gain_db"] == window["opamp"]["dc_gain_db"]
    assert over["sense"] == "above" and "sense" not in window
    with pytest.raises(ModelError, match="no overvoltage channel"):
        overvoltage(load_parameters(CASES / "model_typical.json"))


def test_overvoltage_comparator_trips_on_a_rising_rail(design, window, capsys):
    # V3 falls as the rail rises, so the swapped comparator trips above the threshold and the
    # undervoltage one below it.
    over = build_circuit(design, overvoltage(window))
    under = build_circuit(design, window)
    value = threshold(over)
    report(capsys, f"overvoltage threshold {value:.5f} V")
    assert 1.30 < value < 1.34
    assert not over.trips(over.v3(value - 0.005)) and over.trips(over.v3(value + 0.005))
    assert under.trips(under.v3(1.09)) and not under.trips(under.v3(1.12))
    with pytest.raises(ModelError, match="sense must be below or above"):
        Circuit([("B", 1e-12, (("out2", "out2"), ("sum2", "sum2")))], 8e-12, 1e4, 0.5, sense="rising")


def test_overvoltage_taps_trip_at_their_divider_points(design, ideal, capsys):
    over = overvoltage(ideal_window(ideal))
    trip, release = (threshold(build_circuit(design, over, hold=hold)) for hold in (False, True))
    report(capsys, f"overvoltage trip {trip:.6f} V, release {release:.6f} V")
    assert trip == pytest.approx(VREF / OV_TRIP, abs=1e-6)
    assert release == pytest.approx(VREF / OV_RELEASE, abs=1e-6)
    assert release < trip


@pytest.mark.parametrize("opamp1, comparator", [(1e-3, 3e-3), (-2e-3, 0.5e-3)])
def test_overvoltage_offsets_move_the_threshold_by_formula(design, ideal, opamp1, comparator, capsys):
    # The comparator offset is the V3 at which above sets, so the formula of the other channel holds.
    over = overvoltage(ideal_window(ideal, opamp=(opamp1, 0.0), comparator=(comparator, 0.0)))
    value = threshold(build_circuit(design, over))
    expected = offset_formula(design, OV_TRIP, opamp1, comparator)
    report(capsys, f"overvoltage Vos1 {opamp1 * 1e3:+.1f} mV, Vc {comparator * 1e3:+.1f} mV: "
                   f"{value:.6f} V, formula {expected:.6f} V")
    assert value == pytest.approx(expected, abs=1e-6)


def test_overvoltage_monte_carlo_takes_its_own_sigmas(design, ideal, capsys):
    gain = ratio_of(design, "G") / ratio_of(design, "C")
    quiet = with_changes(ideal, "opamp", offset_sigma_v=5e-3)
    quiet = with_changes(quiet, "comparator", offset_sigma_v=5e-3)
    cases = [({"opamp": (0.0, 1e-3)}, (1 + gain) / gain * 1e-3 / OV_TRIP),
             ({"comparator": (0.0, 2e-3)}, 2e-3 / gain / OV_TRIP),
             ({"ratio_sigma": 1e-3}, VREF / OV_TRIP * 1e-3)]
    for values, expected in cases:
        over = overvoltage(ideal_window(quiet, **values))
        sigma = float(np.std(monte_carlo(design, over, samples=2000, seed=overvoltage_seed(1)), ddof=1))
        report(capsys, f"overvoltage {values}: sigma {sigma * 1e3:.3f} mV, formula {expected * 1e3:.3f} mV")
        assert sigma == pytest.approx(expected, rel=0.06)


def test_overvoltage_draws_apart_from_the_undervoltage_channel(design, ideal):
    # The same sigmas on both channels: one seed would draw the same normals into both.
    params = with_changes(ideal, "comparator", offset_sigma_v=2e-3)
    over = overvoltage(ideal_window(ideal, comparator=(0.0, 2e-3)))
    under = monte_carlo(design, params, samples=1000, seed=1)
    apart = monte_carlo(design, over, samples=1000, seed=overvoltage_seed(1))
    same = monte_carlo(design, over, samples=1000, seed=1)
    assert abs(np.corrcoef(under, apart)[0, 1]) < 0.1
    assert np.corrcoef(under, same)[0, 1] > 0.99
    assert np.array_equal(apart, monte_carlo(design, over, samples=1000, seed=overvoltage_seed(1)))


@pytest.mark.parametrize("start", [10e-6, 10.025e-6, 10.05e-6, 10.075e-6])
def test_overvoltage_latency_by_hand(typical, start, capsys):
    # The inverter of the droop test on the upper string: V3 = -(tap - tap at 1.20 V), and the
    # swapped comparator trips where V3 falls under ratio x (1.20 - 1.32).
    design = load_design(CASES / "model_inverter_design.json")
    params = ideal_window(typical)
    over = overvoltage(params)
    circuit = plain(design, over, offsets=(0.0, 0.0), comparator_offset=OV_TRIP * (1.20 - 1.32), gain_db=300.0)
    tau = over["divider"]["r_thevenin_ohm"] * (over["divider"]["c_aa_f"] + typical["capacitors"]["unit_f"])
    assert circuit.phases[0].tau == pytest.approx(tau, rel=1e-5)
    expected, margin = hand_latency(start, OV_TRIP, tau, before=1.20, after=1.37, level=1.32)
    found = latency(circuit, start, 1.20, 1.37, 1.32)
    report(capsys, f"step at {start * 1e6:.3f} us: model {found * 1e6:.4f} us, hand {expected * 1e6:.4f} us "
                   f"(tap crossed {margin * 1e9:.1f} ns ahead of the decision)")
    assert margin > 1e-9
    assert found == pytest.approx(expected, abs=1e-12)


def test_overvoltage_latency_needs_the_swapped_comparator(design, window, capsys):
    over = overvoltage(window)
    circuit = build_circuit(design, over)
    edges = [latency(circuit, 10e-6 + step, 1.20, 1.37, 1.32) for step in (0.0, 25e-9, 50e-9, 75e-9)]
    report(capsys, "overvoltage latency over the phase " + ", ".join(f"{value * 1e6:.4f}" for value in edges) + " us")
    assert len({round(value * 1e12) for value in edges}) == 4
    assert all(0.3e-6 < value < 1.0e-6 for value in edges)

    # The same channel with the comparator of the other sense sees a fault at 1.20 V already.
    wrong = build_circuit(design, {**over, "sense": "below"})
    with pytest.raises(ModelError, match="reads the rail low already at 1.2 V"):
        latency(wrong, 10e-6, 1.20, 1.37, 1.32)
    high = build_circuit(design, over, comparator_offset=0.5)
    with pytest.raises(ModelError, match="reads the rail high already at 1.2 V"):
        latency(high, 10e-6, 1.20, 1.37, 1.32)


def test_predict_gives_both_channels(designs, window, capsys):
    figures, _ = predict(designs, window, samples=400, steps=(20e-6, 20.025e-6, 20.05e-6))
    report(capsys, "overvoltage " + ", ".join(f"{name} {value:.4f}" for name, value in figures.items()
                                              if name.startswith("ov_")))
    assert figures["ov_release_threshold_v"] < figures["ov_threshold_v"] < figures["ov_threshold_high_v"]
    assert figures["ov_threshold_v"] - figures["ov_threshold_low_v"] == pytest.approx(
        3e-3 * figures["ov_threshold_sigma_mv"], rel=1e-9)
    assert figures["ov_latency_us"] == pytest.approx(
        np.mean([figures[f"ov_latency_edge{index}_us"] for index in (1, 2, 3)]), rel=1e-12)
    assert "ov_latency_edge4_us" not in figures

    # Check the steps are timed from the rail crossing 1.32 V, on the channel's own comparator
    over = overvoltage(window)
    circuit = build_circuit(designs[0], over)
    for index, start in enumerate((20e-6, 20.025e-6, 20.05e-6), start=1):
        assert figures[f"ov_latency_edge{index}_us"] == pytest.approx(
            latency(circuit, start, 1.20, 1.37, 1.32) * 1e6, abs=1e-9)

    # Check the mismatch comes from the channel's own stream, not from the other channel's seed
    own = np.std(monte_carlo(designs[0], over, samples=400, seed=overvoltage_seed(1)), ddof=1) * 1e3
    shared = np.std(monte_carlo(designs[0], over, samples=400, seed=1), ddof=1) * 1e3
    assert figures["ov_threshold_sigma_mv"] == pytest.approx(own, rel=1e-12)
    assert abs(own - shared) > 1e-3

    # Check that the undervoltage figures do not depend on the overvoltage channel
    plain_figures = predict(designs, {key: value for key, value in window.items() if not key.endswith("_ov")},
                            samples=400, partial=True)[0]
    for name, value in plain_figures.items():
        assert figures[name] == value


def test_predict_refuses_a_file_without_the_overvoltage_channel(designs, typical):
    with pytest.raises(ModelError, match="no overvoltage channel"):
        predict(designs, typical, samples=50)
    figures, _, skipped = predict(designs, typical, samples=50, partial=True)
    assert "threshold_v" in figures and not any(name.startswith("ov_") for name in figures)
    assert set(skipped) == {"ov_threshold", "ov_latency"}


# Noise

def test_opamp_noise_over_the_closed_loop_bandwidth():
    # 10 nV per root Hz over pi/2 x 0.5 x 200 MHz is 125.3 uV rms.
    assert math.sqrt(opamp_noise_variance(10e-9, 0.5, 200e6)) == pytest.approx(125.33e-6, rel=1e-4)
    assert opamp_noise_variance(10e-9, 1.0, 200e6) == pytest.approx(2 * opamp_noise_variance(10e-9, 0.5, 200e6))
    for bad in ((10e-9, 0.0, 200e6), (10e-9, 1.5, 200e6), (-1e-9, 0.5, 200e6), (10e-9, 0.5, 0.0)):
        with pytest.raises(ModelError):
            opamp_noise_variance(*bad)


def test_divider_noise_is_kt_over_c(typical, capsys):
    design = load_design(CASES / "model_inverter_design.json")
    circuit = plain(design, typical, offsets=(0.0, 0.0), comparator_offset=0.0, gain_db=300.0)
    # V3 follows the tap, so its samples carry the kT/C of the tap node, here with a density of 4kTR.
    found = noise(circuit, typical)["v3"]["divider"]
    capacitance = typical["divider"]["c_aa_f"] + typical["capacitors"]["unit_f"]
    expected = math.sqrt(BOLTZMANN * (typical["temp"] + 273.15) / capacitance)
    report(capsys, f"divider noise at V3 {found * 1e6:.2f} uV, kT/C at the tap {expected * 1e6:.2f} uV")
    assert found == pytest.approx(expected, rel=0.01)
    doubled = noise(circuit, with_changes(typical, "divider", noise_density_v_rthz=2 * 1.41e-8))["v3"]["divider"]
    assert doubled == pytest.approx(2 * found, rel=1e-9)


def test_sampling_noise_of_a_lossy_integrator(ideal, capsys):
    # S samples the tap and F damps B. Each enters phase 1 with a reset charge of variance kT C, so
    # (B + F) V3[n] = B V3[n-1] + noise, and V3 has the variance of that first-order recursion.
    design = load_design(CASES / "model_integrator_design.json")
    circuit = build_circuit(design, ideal)
    unit, kelvin = ideal["capacitors"]["unit_f"], ideal["temp"] + 273.15
    b, s, f = 4 * unit, unit, unit
    pole = b / (b + f)
    expected = math.sqrt(BOLTZMANN * kelvin * (s + f) / (b + f) ** 2 / (1 - pole ** 2))
    params = with_changes(ideal, "opamp", gain_bandwidth_oa2_hz=100e6)
    found = noise(circuit, params)["v3"]["sampling_ktc"]
    report(capsys, f"lossy integrator: kT/C at V3 {found * 1e6:.2f} uV, recursion {expected * 1e6:.2f} uV")
    assert found == pytest.approx(expected, rel=1e-6)
    assert dc_gain(circuit) == pytest.approx(-ideal["divider"]["trip_ratio"] * s / f, rel=1e-6)

    # OA2 noise e[n], sampled at beta (B + F) / (B + F + S) = 5/6 in phase 1 over OA2's own
    # bandwidth, gives V3[n] = a V3[n-1] + c0 e[n] - a e[n-1]. Its phase-2 noise leaves no charge
    # and OA1, whose bandwidth stays ideal, never reaches V3.
    first = (b + f + s) / (b + f)
    rms = math.sqrt(opamp_noise_variance(ideal["opamp"]["noise_density_v_rthz"], 5 / 6, 100e6))
    expected = rms * math.sqrt(first ** 2 + (pole * first - pole) ** 2 / (1 - pole ** 2))
    found = noise(circuit, params)["v3"]["opamps"]
    report(capsys, f"lossy integrator: op-amp noise at V3 {found * 1e6:.2f} uV, recursion {expected * 1e6:.2f} uV")
    assert found == pytest.approx(expected, rel=1e-6)


def test_noise_scales_with_its_sources(design, typical, capsys):
    circuit = build_circuit(design, typical)
    base = noise(circuit, typical)["rail"]
    assert base["comparator"] == pytest.approx(typical["comparator"]["noise_rms_v"] / abs(dc_gain(circuit)), rel=1e-9)
    doubled = noise(circuit, with_changes(typical, "opamp", noise_density_v_rthz=2 * 2e-8))["rail"]
    assert doubled["opamps"] == pytest.approx(2 * base["opamps"], rel=1e-9)
    assert doubled["sampling_ktc"] == pytest.approx(base["sampling_ktc"], rel=1e-12)
    wider = noise(circuit, with_changes(typical, "opamp", gain_bandwidth_hz=4 * 1.2e8, gain_bandwidth_oa2_hz=4 * 1.2e8))["rail"]
    assert wider["opamps"] == pytest.approx(2 * base["opamps"], rel=1e-9)
    first = noise(circuit, with_changes(typical, "opamp", gain_bandwidth_hz=4 * 1.2e8))["rail"]["opamps"]
    second = noise(circuit, with_changes(typical, "opamp", gain_bandwidth_oa2_hz=4 * 1.2e8))["rail"]["opamps"]
    assert base["opamps"] < first < wider["opamps"] and base["opamps"] < second < wider["opamps"]
    assert first ** 2 + second ** 2 == pytest.approx(base["opamps"] ** 2 + wider["opamps"] ** 2, rel=1e-9)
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
    ("model_window_no_comparator.json", "the overvoltage channel needs divider_ov, opamp_ov, comparator_ov"),
    ("model_window_swapped_ratios.json", "'release_ratio' must be above"),
    ("model_window_garbled.json", r"\[opamp_ov\]: 'offset_v' must be a number"),
])
def test_bad_parameters_fail(name, message):
    with pytest.raises(ModelError, match=message):
        load_parameters(CASES / name)


@pytest.mark.parametrize("section, change, message", [
    ("clock", {"fire_s": "late"}, "'fire_s' must be a number"),
    ("switches", {"volts": [0.3, 0.4, 0.5, 0.6, 0.6, 0.8, 0.9, 1.0, 1.1]}, "'volts' must rise"),
    ("switches", {"gates": [{"gate": "lvt", "wn_um": 1.5, "ohm": [612, 675]}]}, "one resistance for each"),
    ("switches", {"gates": [{"gate": "hvt", "wn_um": 1.5, "ohm": [1] * 9}]}, "standard or lvt"),
    ("switches", {"gates": [{"gate": "lvt", "wn_um": 1.5, "ohm": [-1] + [1] * 8}]}, "must not be negative"),
])
def test_bad_timing_or_switch_table_fails(typical, section, change, message):
    changed = with_changes(typical, section, **change)
    from model.inputs import check_parameters
    with pytest.raises(ModelError, match=message):
        check_parameters(changed)


def test_clock_out_of_order_fails(design, typical):
    with pytest.raises(ModelError, match="fire must not rise before p1e falls"):
        build_circuit(design, with_changes(typical, "clock", fire_s=0.1e-9, open_1_s=0.4e-9))


@pytest.mark.parametrize("name, message", [
    ("model_no_plates_design.json", "'plates' must hold"),
    ("model_wrong_type_design.json", "do not match switching network type 1"),
    ("model_absent_design.json", "no such file"),
    ("model_no_modes_design.json", "'modes' must be a non-empty list"),
    ("model_two_defaults_design.json", "exactly one mode must be the default"),
    ("model_pieces_mismatch_design.json", "the pieces of B add up to"),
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
    steps = "23.01e-6,31.335e-6,39.66e-6"
    result = run_cli("--design", str(design_path), "--params", str(CASES / "model_window_typical.json"),
                     "--droops", droops, "--ov-steps", steps, "--samples", "200", "--json", str(output))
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
    for name in ("notch_db", "recovery_us", "notch_500k_db", "latency_500k_us", "recovery_500k_us",
                 "notch_2m_db", "latency_2m_us", "recovery_2m_us", "noise_rail_uv_estimate",
                 "noise_share_of_sigma_pct_estimate", "release_threshold_v"):
        assert name in figures
    assert all(name.endswith("_estimate") for name in figures if name.startswith("noise"))
    assert "estimate from .noise" in result.stderr

    # Check the overvoltage channel: three steps, and a band 3 sigma wide on each side
    ov_edges = [figures[f"ov_latency_edge{index}_us"] for index in range(1, 4)]
    report(capsys, f"overvoltage threshold {figures['ov_threshold_v']} V, sigma {figures['ov_threshold_sigma_mv']} mV, "
                   f"latency {figures['ov_latency_us']} us")
    assert "ov_latency_edge4_us" not in figures
    assert figures["ov_latency_us"] == pytest.approx(np.mean(ov_edges), abs=1e-4)
    assert figures["ov_release_threshold_v"] < figures["ov_threshold_v"]
    assert figures["ov_threshold_low_v"] < figures["ov_threshold_v"] < figures["ov_threshold_high_v"]
    assert figures["ov_threshold_high_v"] - figures["ov_threshold_v"] == pytest.approx(
        3e-3 * figures["ov_threshold_sigma_mv"], abs=2e-5)
    record = json.loads(output.read_text())
    assert record["ov_steps_s"] == pytest.approx([23.01e-6, 31.335e-6, 39.66e-6])
    assert sorted(record["response"]["modes"]) == ["1m", "2m", "500k"]
    for mode in record["response"]["modes"].values():
        assert len(record["response"]["frequency_hz"]) == len(mode["model_db"]) == len(mode["ideal_db"])
        assert mode["notch_hz"] in record["response"]["frequency_hz"]


@pytest.mark.parametrize("arguments", [
    ("--params", str(CASES / "model_absent.json")),
    ("--params", str(CASES / "model_missing_key.json")),
    ("--params", str(CASES / "model_typical.json"), "--droops", "10e-6,ten"),
    ("--params", str(CASES / "model_window_typical.json"), "--ov-steps", "13e-6,-1e-6"),
    ("--params", str(CASES / "model_window_no_comparator.json")),
    ("--params", str(CASES / "model_typical.json"), "--samples", "50"),
])
def test_cli_fails_on_bad_input(design_path, arguments):
    result = run_cli("--design", str(design_path), *arguments)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_cli_partial_names_a_missing_overvoltage_channel(design_path):
    result = run_cli("--design", str(design_path), "--params", str(CASES / "model_typical.json"), "--samples", "50",
                     "--partial")
    assert result.returncode == 0, result.stderr
    assert "model: ov_threshold left out: the parameters hold no overvoltage channel" in result.stdout
    assert "model: ov_latency left out:" in result.stdout
    assert "\nthreshold_v = " in result.stdout and "ov_threshold_v = " not in result.stdout


def test_partial_leaves_out_an_undefined_latency(designs, capsys):
    from model.predict import predict
    params = load_parameters(CASES / "model_typical.json")
    # A comparator offset of -0.5 V reads the rail low at 1.20 V, so no droop can be timed.
    params["comparator"]["offset_v"] = -0.5
    with pytest.raises(ModelError):
        predict(designs, params, samples=50)
    figures, _, skipped = predict(designs, params, samples=50, partial=True)
    assert "notch_db" in figures and "notch_2m_db" in figures and "latency_us" not in figures
    assert "latency" in skipped and "reads the rail low" in skipped["latency"]
    assert "latency_500k" in skipped and "recovery_2m" not in skipped
    report(capsys, f"partial: notch {figures['notch_db']:.1f} dB, left out {sorted(skipped)}")
