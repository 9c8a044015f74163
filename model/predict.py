"""Notch, latency, threshold and noise predictions"""

import math
from fractions import Fraction

import numpy as np
from scipy.linalg import solve_discrete_lyapunov

from .circuit import (ABOVE, BELOW, DECISION_DELAY, LOGIC_DELAY, OUT1, OUT2, PERIOD, PHASE1, PHASE2, TAP, VREF,
                      Circuit, ModelError, Rail, Timing, period_before, rise)

BOLTZMANN = 1.380649e-23
SAMPLE_HZ = 1.0 / PERIOD

# Droop of the specification, and the recovery from a rail held high
RAIL_HIGH, RAIL_LOW, EDGE, TRIP_LEVEL = 1.20, 1.05, 10e-9, 1.10
RECOVERY_HIGH = 1.40
DEFAULT_DROOPS = tuple(10e-6 + index * 25e-9 for index in range(4))
MAX_PERIODS = 300

# Overvoltage step of the window monitor, at the droops' edge phases unless given
OVER_HIGH, OVER_LEVEL = 1.37, 1.32
DEFAULT_STEPS = DEFAULT_DROOPS
OVER_SECTIONS = ("divider_ov", "opamp_ov", "comparator_ov")

# Notch bench
NOTCH_AMPLITUDE, NOTCH_LEVELS = 0.05, (1.25, 1.20)
SETTLE_PERIODS, MIN_WINDOW = 150, 100

MONTE_CARLO_SAMPLES, SEED = 2000, 1
SEARCH_LEVELS = (1.0, 1.2)


# Circuit instances

def overvoltage(params):
    """The parameters as the overvoltage channel sees them.

    The channel has its own string, and its own op-amps and comparator with their offsets; the
    op-amps' gain, bandwidths and noise, the capacitors, the clock and the switches are shared.
    """
    missing = [section for section in OVER_SECTIONS if section not in params]
    if missing:
        raise ModelError("the parameters hold no overvoltage channel (no " + ", ".join(missing) + ")")
    view = dict(params)
    view["divider"] = dict(params["divider_ov"])
    view["opamp"] = {**params["opamp"], **params["opamp_ov"]}
    view["comparator"] = {**params["comparator"], **params["comparator_ov"]}
    view["sense"] = ABOVE
    return view


def overvoltage_seed(seed):
    """A child of the seed, so the overvoltage channel's mismatch is drawn apart from the other channel's."""
    return np.random.SeedSequence(seed).spawn(1)[0]


def timing_of(params):
    clock = params["clock"]
    return Timing(open_1=clock["open_1_s"], open_2=clock["open_2_s"], fire=clock["fire_s"],
                  segment=clock["segment_s"])


def switch_resistance(params, gate, width, volts):
    """On-resistance of the network's gate of this kind and nmos width, passing `volts`."""
    table = params["switches"]
    found = [entry for entry in table["gates"] if entry["gate"] == gate and abs(entry["wn_um"] - width) < 1e-6]
    if not found:
        raise ModelError(f"no {gate} gate of {width} um in the switch table")
    if not table["volts"][0] <= volts <= table["volts"][-1]:
        raise ModelError(f"a {gate} switch passes {volts:.3f} V, outside its table of "
                         f"{table['volts'][0]} to {table['volts'][-1]} V")
    return float(np.interp(volts, table["volts"], found[0]["ohm"]))


def switch_lags(design, params, level=RAIL_HIGH):
    """Delay of each capacitor's charge through its phase-1 switches, at the node voltages of a steady rail.

    The static switch of an unswitched segment (Is1) is left out. Its capacitor never leaves
    sum2, so only the change of the tap slope over half a period would show, a few percent of
    the term of G.
    """
    plain = build_circuit(design, params, plate_lags={})
    state = plain.steady_state(level)
    volts = {"vin": state[TAP], "out1": state[OUT1], "out2": state[OUT2]}
    unit = params["capacitors"]["unit_f"]
    lags = {}
    for cap in design.capacitors:
        delay = 0.0
        for units, switches in design.switches.get(cap.name, []):
            resistance = sum(switch_resistance(params, gate, width, VREF + volts.get(node, 0.0))
                             for gate, width, node in switches)
            # Weigh each piece's own R x C by its share of the charge
            delay += units * unit * resistance * units / cap.units
        if delay:
            lags[cap.name] = delay
    return lags


def opamp_bandwidths(params):
    """Gain-bandwidth of OA1 and of OA2, each from its own block run."""
    return params["opamp"]["gain_bandwidth_hz"], params["opamp"]["gain_bandwidth_oa2_hz"]


def build_circuit(design, params, hold=False, offsets=None, comparator_offset=None,
                  ratio=None, capacitor_errors=None, gain_db=None, timing=None, bandwidth=None, plate_lags=None):
    """Circuit of one mode at the parameters' corner; offsets default to the systematic ones, no mismatch."""
    unit = params["capacitors"]["unit_f"]
    errors = capacitor_errors or {}
    capacitors = [(cap.name, cap.units * unit * (1.0 + errors.get(cap.name, 0.0)), cap.plates)
                  for cap in design.capacitors]
    segments = {name: units * unit for name, units in design.segments.items()}
    parasitics = {key: value * 1e-15 for key, value in design.parasitic_ff.items()}
    divider, opamp = params["divider"], params["opamp"]
    if ratio is None:
        ratio = divider["release_ratio"] if hold else divider["trip_ratio"]
    gain = 10 ** ((opamp["dc_gain_db"] if gain_db is None else gain_db) / 20)
    if offsets is None:
        offsets = (opamp["offset_v"], opamp["offset_v"])
    if comparator_offset is None:
        comparator_offset = params["comparator"]["offset_v"]
    if plate_lags is None:
        plate_lags = switch_lags(design, params)
    return Circuit(capacitors, divider["c_aa_f"], divider["r_thevenin_ohm"], ratio, (gain, gain),
                   offsets, comparator_offset, parasitics=parasitics,
                   bandwidth=opamp_bandwidths(params) if bandwidth is None else bandwidth,
                   timing=timing_of(params) if timing is None else timing, segments=segments,
                   plate_lags=plate_lags, sense=params.get("sense", BELOW))


def dc_gain(circuit, levels=SEARCH_LEVELS):
    """V3 at the comparator instant per volt of rail."""
    low, high = levels
    return (circuit.v3(high) - circuit.v3(low)) / (high - low)


# Threshold

def threshold(circuit):
    """Static rail voltage at which V3 at the comparator instant reaches the comparator offset."""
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
    """Thresholds of mismatch samples; seed is a number or a numpy SeedSequence."""
    if samples < 2:
        raise ModelError("the Monte Carlo needs at least two samples")
    rng = np.random.default_rng(seed)
    lags = switch_lags(design, params)
    values = np.array([threshold(build_circuit(design, params, plate_lags=lags, **draw_mismatch(design, params, rng)))
                       for _ in range(samples)])
    return values


# Latency

def step_rail(start, before=RAIL_HIGH, after=RAIL_LOW):
    return Rail([(start, before), (start + EDGE, after)])


def latency(circuit, start, before=RAIL_HIGH, after=RAIL_LOW, level=TRIP_LEVEL):
    """From the rail passing `level` to the channel's output falling, for an edge from `before` to `after`
    at `start`: a droop through 1.10 V by default, or the overvoltage step through 1.32 V."""
    crossing = start + EDGE * (before - level) / (before - after)
    rail = step_rail(start, before, after)
    first = period_before(start) - 1
    state = circuit.steady_state(before)
    if circuit.trips(circuit.v3(before)):
        side = "low" if circuit.sense == BELOW else "high"
        raise ModelError(f"the comparator reads the rail {side} already at {before} V")
    for k in range(first + 1, first + 1 + MAX_PERIODS):
        state = circuit.step(state, k, rail)
        if circuit.trips(circuit.reading(state, k, rail)):
            # The register samples the latch at the next rising clk edge.
            sampled = rise(k + 1)
            if circuit.fire_time(k) + DECISION_DELAY >= sampled:
                raise ModelError("the decision arrives after the sampling clk edge")
            return sampled + LOGIC_DELAY - crossing
    raise ModelError(f"no decision within {MAX_PERIODS} periods of the edge at {start * 1e6:.4f} us")


# Notch, bench method

def window_periods(frequency):
    """Shortest run of clock periods that holds a whole number of sine periods, at least MIN_WINDOW long."""
    ratio = Fraction(frequency / SAMPLE_HZ).limit_denominator(100000)
    if abs(float(ratio) - frequency / SAMPLE_HZ) > 1e-12 * frequency / SAMPLE_HZ:
        raise ModelError(f"{frequency} Hz has no whole number of periods in a short window")
    periods = ratio.denominator
    return periods * math.ceil(MIN_WINDOW / periods)


def notch(circuit, frequency, amplitude=NOTCH_AMPLITUDE, levels=NOTCH_LEVELS):
    """DC gain over the gain at `frequency`, from V3 at the comparator instants of a stepped run."""
    gain_dc = abs((circuit.v3(levels[0]) - circuit.v3(levels[1])) / (levels[0] - levels[1]))

    # Step the sine from the steady state at the second level
    first = 0
    rail = Rail([(0.0, levels[1])], sine=(amplitude, frequency, circuit.end_of_phase1(first)))
    state = circuit.steady_state(levels[1])
    count = window_periods(frequency)
    instants, values = [], []
    for k in range(first + 1, first + 1 + SETTLE_PERIODS + count):
        state = circuit.step(state, k, rail)
        if k > first + SETTLE_PERIODS:
            instants.append(circuit.fire_time(k))
            values.append(circuit.reading(state, k, rail))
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

def opamp_noise_variance(density, beta, bandwidth):
    """Sampled input noise of an op-amp in a loop of feedback factor beta: white density over pi/2 x beta x f_u."""
    if not (density >= 0 and 0 < beta <= 1 and bandwidth > 0):
        raise ModelError(f"op-amp noise needs a density, a beta in (0, 1] and a bandwidth, got "
                         f"{density}, {beta}, {bandwidth}")
    return density ** 2 * math.pi / 2 * beta * bandwidth


def noise(circuit, params):
    """Rms noise of each source in one comparator decision, at V3 and referred to the rail, in volts."""
    kelvin = params["temp"] + 273.15
    matrix, _ = circuit.period_map()
    first = circuit.phases[PHASE1]
    carry = {PHASE1: circuit.correction, PHASE2: circuit.correction @ first.map}
    read = np.zeros(5)
    read[OUT2] = 1.0
    read[TAP] -= circuit.read_gain / first.tau

    def v3_variance(injections):
        # Carry the noise added at the end of each phase to the end of phase 1
        covariance = np.zeros((5, 5))
        for phase, vectors, variances in injections:
            moved = carry[phase] @ vectors
            covariance += moved @ np.diag(variances) @ moved.T
        return float(read @ solve_discrete_lyapunov(matrix, covariance) @ read)

    # Add kT/C on every capacitor with a switched plate, at each switch event
    switched = [index for index, (_, _, plates) in enumerate(circuit.capacitors)
                if plates[0][0] != plates[0][1] or plates[1][0] != plates[1][1]]
    variances = np.array([BOLTZMANN * kelvin * circuit.capacitors[index][1] for index in switched])
    sampling = []
    for phase in (PHASE1, PHASE2):
        record = circuit.phases[phase]
        sampling.append((phase, (record.relax @ record.inverse @ record.noise_charge)[:, switched], variances))

    # Sample each op-amp's input noise over its closed-loop bandwidth in every phase
    amplifier = []
    density, bandwidths = params["opamp"]["noise_density_v_rthz"], opamp_bandwidths(params)
    for phase in (PHASE1, PHASE2):
        record = circuit.phases[phase]
        for index, row in enumerate((OUT1, OUT2)):
            variance = opamp_noise_variance(density, record.beta[index], bandwidths[index])
            amplifier.append((phase, (record.relax @ record.inverse[:, row])[:, None], np.array([variance])))

    # Integrate the divider noise, filtered by the tap and the network and aliased by the sampling
    frequencies = np.linspace(0.0, 1e9, 40001)
    source = params["divider"]["noise_density_v_rthz"] ** 2
    spectrum = source * np.abs(circuit.response(frequencies) / circuit.ratio) ** 2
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

def suffix(design):
    return "" if design.default else f"_{design.mode}"


def frequency_grid(designs):
    """Log grid from 10 kHz to half the clock, with every mode's notch on it."""
    grid = np.logspace(4, math.log10(SAMPLE_HZ / 2), 241)
    return np.unique(np.concatenate((grid, [design.notch_hz for design in designs])))


def predict(designs, params, droops=DEFAULT_DROOPS, samples=MONTE_CARLO_SAMPLES, seed=SEED, progress=None,
            partial=False, steps=DEFAULT_STEPS):
    """Figures of every mode and their responses; with partial, a group that fails is named in `skipped`.

    The overvoltage channel is predicted in the default mode, with overvoltage steps at `steps`.
    """
    say = progress or (lambda text: None)
    if not isinstance(designs, (list, tuple)):
        designs = [designs]
    default = designs[0]
    if not default.default and len(designs) > 1:
        raise ModelError("the first design must be the default mode")
    circuits = {design.mode: build_circuit(design, params) for design in designs}
    nominal = circuits[default.mode]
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

    def notch_group(design):
        def work():
            say(f"notch{suffix(design)}: DC levels and the {design.notch_hz / 1e6:g} MHz sine, mode {design.mode}")
            bench = notch(circuits[design.mode], design.notch_hz)
            figures[f"notch{suffix(design)}_db"] = bench["attenuation_db"]
            if design.default:
                figures["dc_gain_v_per_v"] = -dc_gain(nominal)
        return work

    def latency_group(design):
        def work():
            say(f"latency{suffix(design)}: {len(droops)} droop edges from {RAIL_HIGH} V, mode {design.mode}")
            edges = [latency(circuits[design.mode], start) for start in droops]
            if design.default:
                for index, value in enumerate(edges, start=1):
                    figures[f"latency_edge{index}_us"] = value * 1e6
            figures[f"latency{suffix(design)}_us"] = float(np.mean(edges)) * 1e6
        return work

    def recovery_group(design):
        def work():
            say(f"recovery{suffix(design)}: {len(droops)} edges from {RECOVERY_HIGH} V, mode {design.mode}")
            edges = [latency(circuits[design.mode], start, RECOVERY_HIGH) for start in droops]
            figures[f"recovery{suffix(design)}_us"] = float(np.mean(edges)) * 1e6
        return work

    sigma = None

    def threshold_group():
        nonlocal sigma
        say(f"threshold: nominal and {samples} mismatch samples, seed {seed}, mode {default.mode}")
        figures["threshold_v"] = threshold(nominal)
        figures["release_threshold_v"] = threshold(build_circuit(default, params, hold=True))
        spread = monte_carlo(default, params, samples, seed)
        sigma = float(np.std(spread, ddof=1))
        figures["threshold_mc_mean_v"] = float(np.mean(spread))
        figures["threshold_sigma_mv"] = sigma * 1e3
        figures["threshold_low_v"] = figures["threshold_v"] - 3 * sigma
        figures["threshold_high_v"] = figures["threshold_v"] + 3 * sigma

    def noise_group():
        say("noise: kT/C, op-amps over their closed-loop bandwidth, comparator and divider, "
            "an estimate from .noise")
        sources = noise(nominal, params)["rail"]
        for name, value in sources.items():
            if name != "total":
                figures[f"noise_{name}_uv_estimate"] = value * 1e6
        figures["noise_rail_uv_estimate"] = sources["total"] * 1e6
        if sigma:
            figures["noise_share_of_sigma_pct_estimate"] = 100 * sources["total"] / sigma

    def over_threshold_group():
        say(f"ov_threshold: nominal and {samples} mismatch samples of the overvoltage channel, "
            f"a stream of its own from seed {seed}, mode {default.mode}")
        over = overvoltage(params)
        figures["ov_threshold_v"] = threshold(build_circuit(default, over))
        figures["ov_release_threshold_v"] = threshold(build_circuit(default, over, hold=True))

        # Draw the channel's mismatch from a stream of its own
        spread = monte_carlo(default, over, samples, overvoltage_seed(seed))
        spread_sigma = float(np.std(spread, ddof=1))
        figures["ov_threshold_mc_mean_v"] = float(np.mean(spread))
        figures["ov_threshold_sigma_mv"] = spread_sigma * 1e3
        figures["ov_threshold_low_v"] = figures["ov_threshold_v"] - 3 * spread_sigma
        figures["ov_threshold_high_v"] = figures["ov_threshold_v"] + 3 * spread_sigma

    def over_latency_group():
        say(f"ov_latency: {len(steps)} steps from {RAIL_HIGH} to {OVER_HIGH} V, from the rail crossing "
            f"{OVER_LEVEL} V, mode {default.mode}")
        circuit = build_circuit(default, overvoltage(params))
        edges = [latency(circuit, start, RAIL_HIGH, OVER_HIGH, OVER_LEVEL) for start in steps]
        for index, value in enumerate(edges, start=1):
            figures[f"ov_latency_edge{index}_us"] = value * 1e6
        figures["ov_latency_us"] = float(np.mean(edges)) * 1e6

    work = []
    for design in designs:
        work += [(f"notch{suffix(design)}", notch_group(design)), (f"latency{suffix(design)}", latency_group(design)),
                 (f"recovery{suffix(design)}", recovery_group(design))]
    work += [("threshold", threshold_group), ("noise", noise_group),
             ("ov_threshold", over_threshold_group), ("ov_latency", over_latency_group)]
    for name, job in work:
        group(name, job)
    if "notch" in skipped:
        raise ModelError(f"no notch: {skipped['notch']}")

    # Tabulate each mode's frequency response for the datasheet
    frequencies = frequency_grid(designs)
    points = np.concatenate(([0.0], frequencies))

    # Floor the notch at -300 dB to avoid an infinity in the JSON
    def decibels(values):
        return (20 * np.log10(np.maximum(np.abs(values[1:]) / abs(values[0]), 1e-15))).tolist()

    response = {"frequency_hz": frequencies.tolist(), "modes": {}}
    for design in designs:
        response["modes"][design.mode] = {
            "notch_hz": design.notch_hz, "default": design.default,
            "ideal_db": decibels(ideal_response(design, points)),
            "model_db": decibels(circuits[design.mode].response(points))}
    if partial:
        return figures, response, skipped
    return figures, response


__all__ = ["build_circuit", "threshold", "monte_carlo", "latency", "notch", "noise", "predict", "overvoltage",
           "overvoltage_seed", "dc_gain", "ideal_response", "window_periods", "opamp_noise_variance",
           "DEFAULT_DROOPS", "DEFAULT_STEPS"]
