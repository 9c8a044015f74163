"""Notch, latency, threshold and noise predictions"""

import math
from fractions import Fraction

import numpy as np
from scipy.linalg import solve_discrete_lyapunov

from .circuit import (DECISION_DELAY, LOGIC_DELAY, OUT1, OUT2, PERIOD, PHASE1, PHASE2, Circuit,
                      ModelError, Rail, fall, period_before, rise)

BOLTZMANN = 1.380649e-23
SAMPLE_HZ = 1.0 / PERIOD

# Droop of the specification
RAIL_HIGH, RAIL_LOW, EDGE, TRIP_LEVEL = 1.20, 1.05, 10e-9, 1.10
DEFAULT_DROOPS = tuple(10e-6 + index * 25e-9 for index in range(4))
MAX_PERIODS = 300

# Notch bench
NOTCH_HZ, NOTCH_AMPLITUDE, NOTCH_LEVELS = 1e6, 0.05, (1.25, 1.20)
SETTLE_PERIODS, MIN_WINDOW = 150, 100

MONTE_CARLO_SAMPLES, SEED = 2000, 1
SEARCH_LEVELS = (1.0, 1.2)


# Circuit instances

def build_circuit(design, params, hold=False, offsets=None, comparator_offset=None,
                  ratio=None, capacitor_errors=None, gain_db=None):
    """Circuit at the parameters' corner; offsets default to the systematic ones, no mismatch."""
    unit = params["capacitors"]["unit_f"]
    errors = capacitor_errors or {}
    capacitors = [(cap.name, cap.units * unit * (1.0 + errors.get(cap.name, 0.0)), cap.plates)
                  for cap in design.capacitors]
    divider, opamp = params["divider"], params["opamp"]
    if ratio is None:
        ratio = divider["release_ratio"] if hold else divider["trip_ratio"]
    gain = 10 ** ((opamp["dc_gain_db"] if gain_db is None else gain_db) / 20)
    if offsets is None:
        offsets = (opamp["offset_v"], opamp["offset_v"])
    if comparator_offset is None:
        comparator_offset = params["comparator"]["offset_v"]
    return Circuit(capacitors, divider["c_aa_f"], divider["r_thevenin_ohm"], ratio, (gain, gain),
                   offsets, comparator_offset)


def dc_gain(circuit, levels=SEARCH_LEVELS):
    """V3 at the end of phase 1 per volt of rail."""
    low, high = levels
    return (circuit.v3(high) - circuit.v3(low)) / (high - low)


# Threshold

def threshold(circuit):
    """Static rail voltage at which V3 at the end of phase 1 reaches the comparator offset."""
    low, high = SEARCH_LEVELS
    at_low, at_high = circuit.v3(low), circuit.v3(high)
    if not at_high < at_low:
        raise ModelError("V3 does not fall as the rail rises, so the network does not invert")
    return low + (circuit.comparator_offset - at_low) * (high - low) / (at_high - at_low)


def draw_mismatch(design, params, rng):
    """One mismatch sample: op-amp, comparator and capacitor errors and the divider ratio."""
    opamp, comparator = params["opamp"], params["comparator"]
    offsets = tuple(opamp["offset_v"] + opamp["offset_sigma_v"] * rng.standard_normal() for _ in range(2))
    comparator_offset = comparator["offset_v"] + comparator["offset_sigma_v"] * rng.standard_normal()
    errors = {cap.name: params["capacitors"]["unit_sigma_rel"] / math.sqrt(cap.units) * rng.standard_normal()
              for cap in design.capacitors}
    ratio = params["divider"]["trip_ratio"] * (1.0 + params["divider"]["ratio_sigma"] * rng.standard_normal())
    return {"offsets": offsets, "comparator_offset": comparator_offset, "capacitor_errors": errors, "ratio": ratio}


def monte_carlo(design, params, samples=MONTE_CARLO_SAMPLES, seed=SEED):
    if samples < 2:
        raise ModelError("the Monte Carlo needs at least two samples")
    rng = np.random.default_rng(seed)
    values = np.array([threshold(build_circuit(design, params, **draw_mismatch(design, params, rng)))
                       for _ in range(samples)])
    return values


# Latency

def droop_rail(start):
    return Rail([(start, RAIL_HIGH), (start + EDGE, RAIL_LOW)])


def latency(circuit, start):
    """From the rail falling through 1.10 V to reset_n falling, for a droop edge starting at `start`."""
    crossing = start + EDGE * (RAIL_HIGH - TRIP_LEVEL) / (RAIL_HIGH - RAIL_LOW)
    rail = droop_rail(start)
    first = period_before(start) - 1
    state = circuit.steady_state(RAIL_HIGH)
    if circuit.below(state):
        raise ModelError(f"the comparator reads the rail low already at {RAIL_HIGH} V")
    for k in range(first + 1, first + 1 + MAX_PERIODS):
        state = circuit.step(state, k, rail)
        if circuit.below(state):
            # The register samples below at the next rising clk edge.
            sampled = rise(k + 1)
            if fall(k) + DECISION_DELAY >= sampled:
                raise ModelError("the decision arrives after the sampling clk edge")
            return sampled + LOGIC_DELAY - crossing
    raise ModelError(f"no reset within {MAX_PERIODS} periods of the droop at {start * 1e6:.4f} us")


# Notch, bench method

def window_periods(frequency):
    """Shortest run of clock periods that holds a whole number of sine periods, at least MIN_WINDOW long."""
    ratio = Fraction(frequency / SAMPLE_HZ).limit_denominator(100000)
    if abs(float(ratio) - frequency / SAMPLE_HZ) > 1e-12 * frequency / SAMPLE_HZ:
        raise ModelError(f"{frequency} Hz has no whole number of periods in a short window")
    periods = ratio.denominator
    return periods * math.ceil(MIN_WINDOW / periods)


def notch(circuit, frequency=NOTCH_HZ, amplitude=NOTCH_AMPLITUDE, levels=NOTCH_LEVELS):
    """DC gain over the gain at `frequency`, from V3 at the comparator instants of a stepped run."""
    gain_dc = abs((circuit.v3(levels[0]) - circuit.v3(levels[1])) / (levels[0] - levels[1]))

    # Step the sine from the steady state at the second level
    first = 0
    rail = Rail([(0.0, levels[1])], sine=(amplitude, frequency, fall(first)))
    state = circuit.steady_state(levels[1])
    count = window_periods(frequency)
    instants, values = [], []
    for k in range(first + 1, first + 1 + SETTLE_PERIODS + count):
        state = circuit.step(state, k, rail)
        if k > first + SETTLE_PERIODS:
            instants.append(fall(k))
            values.append(state[OUT2])
    instants, values = np.array(instants), np.array(values)
    phasor = 2 * np.mean((values - values.mean()) * np.exp(-2j * np.pi * frequency * instants))
    gain = abs(phasor) / amplitude
    if gain == 0 or gain_dc == 0:
        raise ModelError("zero gain in the notch run")
    return {"dc_gain": gain_dc, "gain": gain, "attenuation_db": 20 * math.log10(gain_dc / gain)}


def ideal_response(design, frequencies):
    """The target H(z) on the unit circle."""
    inverse = np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float) / SAMPLE_HZ)
    numerator = np.polyval(design.numerator[::-1], inverse)
    denominator = np.polyval(design.denominator[::-1], inverse)
    return numerator / denominator


# Noise estimate

def noise(circuit, params):
    """Rms noise of each source in one comparator decision, at V3 and referred to the rail, in volts."""
    kelvin = params["temp"] + 273.15
    matrix, _ = circuit.period_map()
    carry = circuit.phases[PHASE1].map

    def v3_variance(injections):
        # Carry the noise added in each phase to the end of phase 1
        covariance = np.zeros((5, 5))
        for phase, vectors, variances in injections:
            added = vectors @ np.diag(variances) @ vectors.T
            covariance += carry @ added @ carry.T if phase == PHASE2 else added
        return float(solve_discrete_lyapunov(matrix, covariance)[OUT2, OUT2])

    # Add kT/C on every capacitor with a switched plate, at each switch event
    switched = [index for index, (_, _, plates) in enumerate(circuit.capacitors)
                if plates[0][0] != plates[0][1] or plates[1][0] != plates[1][1]]
    variances = np.array([BOLTZMANN * kelvin * circuit.capacitors[index][1] for index in switched])
    sampling = []
    for phase in (PHASE1, PHASE2):
        record = circuit.phases[phase]
        sampling.append((phase, (record.relax @ record.inverse @ record.noise_charge)[:, switched], variances))

    # Draw the op-amp input noise as an offset afresh in every half period
    amplifier = []
    opamp_rms = params["opamp"]["noise_rms_v"]
    for phase in (PHASE1, PHASE2):
        record = circuit.phases[phase]
        for row in (OUT1, OUT2):
            amplifier.append((phase, (record.relax @ record.inverse[:, row])[:, None], np.array([opamp_rms ** 2])))

    # Integrate the divider noise, filtered by the tap and the network and aliased by the sampling
    frequencies = np.linspace(0.0, 1e9, 40001)
    spectrum = 4 * BOLTZMANN * kelvin * circuit.r_thevenin * np.abs(circuit.response(frequencies) / circuit.ratio) ** 2
    divider = float(np.trapezoid(spectrum, frequencies) + spectrum[-1] * frequencies[-1])

    at_v3 = {
        "sampling_ktc": math.sqrt(v3_variance(sampling)),
        "opamps": math.sqrt(v3_variance(amplifier)),
        "comparator": params["comparator"]["noise_rms_v"],
        "divider": math.sqrt(divider),
    }
    at_v3["total"] = math.sqrt(sum(value ** 2 for value in at_v3.values()))
    gain = abs(dc_gain(circuit))
    return {"v3": at_v3, "rail": {name: value / gain for name, value in at_v3.items()}}


# All predictions

def predict(design, params, droops=DEFAULT_DROOPS, samples=MONTE_CARLO_SAMPLES, seed=SEED, progress=None,
            partial=False):
    """Figures and the frequency response; with partial, a group that fails is named in `skipped` and left out."""
    say = progress or (lambda text: None)
    nominal = build_circuit(design, params)
    figures = {}
    skipped = {}

    def group(name, work):
        try:
            work()
        except ModelError as error:
            if not partial:
                raise
            skipped[name] = str(error)
            say(f"{name}: not predicted: {error}")

    def notch_group():
        say("notch: DC levels and the 1 MHz sine")
        bench = notch(nominal)
        figures["notch_db"] = bench["attenuation_db"]
        figures["dc_gain_v_per_v"] = -dc_gain(nominal)

    def latency_group():
        say(f"latency: {len(droops)} droop edges")
        edges = [latency(nominal, start) for start in droops]
        for index, value in enumerate(edges, start=1):
            figures[f"latency_edge{index}_us"] = value * 1e6
        figures["latency_us"] = float(np.mean(edges)) * 1e6

    sigma = None

    def threshold_group():
        nonlocal sigma
        say(f"threshold: nominal and {samples} mismatch samples, seed {seed}")
        figures["threshold_v"] = threshold(nominal)
        figures["release_threshold_v"] = threshold(build_circuit(design, params, hold=True))
        spread = monte_carlo(design, params, samples, seed)
        sigma = float(np.std(spread, ddof=1))
        figures["threshold_mc_mean_v"] = float(np.mean(spread))
        figures["threshold_sigma_mv"] = sigma * 1e3
        figures["threshold_low_v"] = figures["threshold_v"] - 3 * sigma
        figures["threshold_high_v"] = figures["threshold_v"] + 3 * sigma

    def noise_group():
        say("noise: kT/C, op-amps, comparator and divider, from the .noise figures")
        sources = noise(nominal, params)["rail"]
        for name, value in sources.items():
            if name != "total":
                figures[f"noise_{name}_uv_estimate"] = value * 1e6
        figures["noise_rail_uv_estimate"] = sources["total"] * 1e6
        if sigma:
            figures["noise_share_of_sigma_pct_estimate"] = 100 * sources["total"] / sigma

    for name, work in (("notch", notch_group), ("latency", latency_group), ("threshold", threshold_group),
                       ("noise", noise_group)):
        group(name, work)
    if "notch" in skipped:
        raise ModelError(f"no notch: {skipped['notch']}")

    # Tabulate the frequency response for the datasheet
    frequencies = np.logspace(4, math.log10(SAMPLE_HZ / 2), 241)
    model = nominal.response(np.concatenate(([0.0], frequencies)))
    ideal = ideal_response(design, np.concatenate(([0.0], frequencies)))
    # Floor the notch at -300 dB to avoid an infinity in the JSON
    def decibels(values):
        return (20 * np.log10(np.maximum(np.abs(values[1:]) / abs(values[0]), 1e-15))).tolist()

    response = {"frequency_hz": frequencies.tolist(), "ideal_db": decibels(ideal), "model_db": decibels(model)}
    if partial:
        return figures, response, skipped
    return figures, response


__all__ = ["build_circuit", "threshold", "monte_carlo", "latency", "notch", "noise", "predict",
           "dc_gain", "ideal_response", "window_periods", "DEFAULT_DROOPS"]
