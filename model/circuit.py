"""Sampled-data equations of the divider, filter and comparator"""

import math
from dataclasses import dataclass

import numpy as np

VREF = 0.6
PERIOD = 100e-9
# clk source pulse(0 vdd 50n 1n 1n 49n 100n): rising edges cross half vdd at 50.5 ns + k x 100 ns
FIRST_RISE = 50.5e-9
# Delays of the comparator with its SR latch, and from the sampling clk edge to reset_n
# falling (flip-flop and output buffer). Only the second adds to the latency, because the
# decision waits half a clock for the register.
DECISION_DELAY = 5e-9
LOGIC_DELAY = 3e-9

PHASE1, PHASE2 = 0, 1
BELOW, ABOVE = "below", "above"
TAP, OUT1, SUM1, OUT2, SUM2 = range(5)
NODE_INDEX = {"vin": TAP, "out1": OUT1, "sum1": SUM1, "out2": OUT2, "sum2": SUM2, "vref": None}
CHARGE_ROWS = (TAP, SUM1, SUM2)
AMPLIFIER_ROWS = ((OUT1, SUM1, 0), (OUT2, SUM2, 1))


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    """Clock edges of one corner in seconds, each from the clk edge that starts it.

    open_1: p1e falls after clk falls, which freezes the charge of every capacitor whose
    top plate leaves a summing node (negative when it leads clk).
    open_2: p2e falls after clk rises.
    fire: fire rises after clk falls, where the comparator reads V3.
    segment: a gated early phase (p1eg) falls after p1e, so a segment's charge freezes later.
    """

    open_1: float = 0.0
    open_2: float = 0.0
    fire: float = 0.0
    segment: float = 0.0

    def __post_init__(self):
        for name in ("open_1", "open_2", "fire", "segment"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) >= PERIOD / 4:
                raise ModelError(f"clock timing '{name}' must be finite and well inside a quarter period, got {value}")
        if self.fire < self.open_1:
            raise ModelError("fire must not rise before p1e falls")


def rise(k):
    return FIRST_RISE + k * PERIOD


def fall(k):
    """Falling clk edge of period k, which ends phase 1."""
    return rise(k) + PERIOD / 2


def period_before(time):
    """Last period whose falling clk edge lies at or before `time`."""
    return math.floor((time - fall(0)) / PERIOD + 1e-9)


class Rail:
    """Rail voltage as a piecewise-linear source plus an optional delayed sine."""

    def __init__(self, points, sine=None):
        points = sorted((float(t), float(v)) for t, v in points)
        if not points:
            raise ModelError("a rail needs at least one point")
        self.times = np.array([t for t, _ in points])
        self.values = np.array([v for _, v in points])
        if np.any(np.diff(self.times) <= 0):
            raise ModelError("rail points must have increasing times")
        self.sine = sine

    def __call__(self, time):
        value = float(np.interp(time, self.times, self.values))
        if self.sine and time > self.sine[2]:
            amplitude, frequency, start = self.sine
            value += amplitude * math.sin(2 * math.pi * frequency * (time - start))
        return value

    def _breaks(self, start, stop):
        inner = [t for t in self.times if start < t < stop]
        if self.sine and start < self.sine[2] < stop:
            inner.append(self.sine[2])
        return [start] + sorted(inner) + [stop]

    def _particular(self, time, segment_start, tau):
        """Forced solution of v' = (w - v)/tau on the segment that begins at segment_start."""
        index = int(np.searchsorted(self.times, segment_start, side="right")) - 1
        if 0 <= index < len(self.times) - 1:
            slope = (self.values[index + 1] - self.values[index]) / (self.times[index + 1] - self.times[index])
            value = self.values[index] + slope * (time - self.times[index]) - slope * tau
        else:
            value = self.values[0] if index < 0 else self.values[-1]
        if self.sine and segment_start >= self.sine[2]:
            amplitude, frequency, start = self.sine
            omega = 2 * math.pi * frequency
            value += amplitude * (np.exp(1j * omega * (time - start)) / (1 + 1j * omega * tau)).imag
        return float(value)

    def response(self, start, stop, tau):
        """v(stop) of v' = (w - v)/tau from v(start) = 0."""
        value = 0.0
        points = self._breaks(start, stop)
        for left, right in zip(points[:-1], points[1:]):
            decay = math.exp(-(right - left) / tau)
            value = (self._particular(right, left, tau)
                     + (value - self._particular(left, left, tau)) * decay)
        return value


@dataclass
class Phase:
    inverse: np.ndarray
    sensitivity: np.ndarray
    offset: np.ndarray
    transfer: np.ndarray
    relax: np.ndarray
    direction: np.ndarray
    tau: float
    decay: float
    length: float
    map: np.ndarray
    constant: np.ndarray
    noise_charge: np.ndarray
    beta: tuple


class Circuit:
    """One instance of the monitor: capacitors, divider, op-amps, comparator and clock edges.

    Node voltages are taken relative to vref. The op-amps settle within each phase, and
    op-amp j holds its summing node at offset_j - out_j / gain_j - out_j' / (2 pi bandwidth_j),
    the last term being its tracking error while the tap moves. bandwidth is one gain-bandwidth
    for both op-amps or a pair (OA1, OA2). A capacitor charged through
    its phase-1 switches holds the voltage across it plate_lags[name] late. The state is taken
    where p1e falls, and V3 is read where fire rises.
    """

    def __init__(self, capacitors, c_aa, r_thevenin, ratio, gains=(math.inf, math.inf),
                 offsets=(0.0, 0.0), comparator_offset=0.0, parasitics=None, bandwidth=math.inf,
                 timing=None, segments=None, plate_lags=None, sense=BELOW):
        if sense not in (BELOW, ABOVE):
            raise ModelError(f"the comparator's sense must be {BELOW} or {ABOVE}, got {sense!r}")
        self.sense = sense
        self.capacitors = [(name, float(value), plates) for name, value, plates in capacitors]
        for name, value, _ in self.capacitors:
            if not value > 0:
                raise ModelError(f"capacitor {name} must be positive, got {value}")
        bandwidths = tuple(bandwidth) if isinstance(bandwidth, (tuple, list)) else (bandwidth, bandwidth)
        if len(bandwidths) != 2:
            raise ModelError(f"give one gain-bandwidth or one for each op-amp, got {bandwidth!r}")
        for label, value in (("C_aa", c_aa), ("R_thevenin", r_thevenin), ("divider ratio", ratio),
                             ("gain of OA1", gains[0]), ("gain of OA2", gains[1]),
                             ("gain-bandwidth of OA1", bandwidths[0]), ("gain-bandwidth of OA2", bandwidths[1])):
            if not value > 0:
                raise ModelError(f"{label} must be positive, got {value}")
        self.parasitics = {(amplifier, phase): 0.0 for amplifier in (0, 1) for phase in (PHASE1, PHASE2)}
        for key, value in (parasitics or {}).items():
            if key not in self.parasitics or not value >= 0:
                raise ModelError(f"summing-node capacitance {key} must be a known op-amp and phase and not negative")
            self.parasitics[key] = float(value)
        names = {name for name, _, _ in self.capacitors}
        self.segments = {name: float(value) for name, value in (segments or {}).items()}
        for name, value in self.segments.items():
            if name not in names or not value >= 0:
                raise ModelError(f"segment of {name} must belong to a capacitor and not be negative")
        self.plate_lags = {name: float(value) for name, value in (plate_lags or {}).items()}
        for name, value in self.plate_lags.items():
            if name not in names or not 0 <= value < PERIOD / 4:
                raise ModelError(f"plate lag of {name} must belong to a capacitor and lie in [0, {PERIOD / 4}) s, "
                                 f"got {value}")
        self.c_aa, self.r_thevenin, self.ratio = float(c_aa), float(r_thevenin), float(ratio)
        self.gains = tuple(float(gain) for gain in gains)
        self.offsets = tuple(float(value) for value in offsets)
        self.comparator_offset = float(comparator_offset)
        self.bandwidths = tuple(float(value) for value in bandwidths)
        self.timing = timing or Timing()
        self.scale = max(value for _, value, _ in self.capacitors)
        lengths = {PHASE1: PERIOD / 2 + self.timing.open_1 - self.timing.open_2,
                   PHASE2: PERIOD / 2 + self.timing.open_2 - self.timing.open_1}
        self.phases = {phase: self._phase(phase, lengths[phase]) for phase in (PHASE1, PHASE2)}
        first, second = self.phases[PHASE1], self.phases[PHASE2]

        # Add each op-amp's tracking error where p1e falls, per volt a second of tap
        omegas = [2 * math.pi * value for value in self.bandwidths]
        error = np.zeros(5)
        for output, _, index in AMPLIFIER_ROWS:
            error[output] = -first.direction[output] / omegas[index]

        # Add the charge that each capacitor lags through its switches
        for name, value, plates in self.capacitors:
            lag = self.plate_lags.get(name, 0.0)
            bottom, top = self._node(plates, 0, PHASE1), self._node(plates, 1, PHASE1)
            slope = ((0.0 if bottom is None else first.direction[bottom])
                     - (0.0 if top is None else first.direction[top]))
            for node, sign in ((top, -1.0), (bottom, 1.0)):
                if node in CHARGE_ROWS:
                    error[node] += sign * value * lag * slope / self.scale
        self.lag = first.inverse @ error
        self.slope_tau = first.tau + self.lag[TAP]
        self.correction = np.eye(5) - np.outer(self.lag, np.eye(5)[TAP]) / self.slope_tau

        # Carry V3 on to fire
        # Between p1e and fire, OA2 sees only B and I, as in phase 2, and moves from its
        # phase-1 tracking error towards the one of that network. The tap slope scales by
        # the tap's time constants, because the tap current is continuous.
        delay = self.timing.fire - self.timing.open_1
        gap_slope = second.direction[OUT2] * first.tau / second.tau
        self.read_gain = gap_slope * delay
        if math.isfinite(omegas[1]):
            gap_tau = 1.0 / (omegas[1] * second.beta[1])
            self.read_gain += gap_tau * (first.direction[OUT2] - gap_slope) * (1.0 - math.exp(-delay / gap_tau))

        # Add the charge that a segment's later top-plate switch lets through
        late = np.zeros(5)
        for name, value, plates in self.capacitors:
            share = self.segments.get(name, 0.0)
            for plate in (0, 1):
                node = self._node(plates, plate, PHASE1)
                if node not in (SUM1, SUM2) or self._node(plates, plate, PHASE2) == node:
                    continue
                other = self._node(plates, 1 - plate, PHASE1)
                driven = 0.0 if other is None else second.direction[other]
                late[node] += share * self.timing.segment * (driven - second.direction[node]) * first.tau / second.tau
        self.kick = second.relax @ second.inverse @ (late / self.scale)

        # Refuse a network that never settles, because its steady state is undefined
        radius = float(np.max(np.abs(np.linalg.eigvals(self.period_map()[0]))))
        if not radius < 1 - 1e-9:
            raise ModelError(f"the network does not settle (largest pole magnitude {radius:.6f} per period)")

    # Half-period equations

    def _node(self, plates, plate, phase):
        return NODE_INDEX[plates[plate][phase]]

    def feedback_factor(self, amplifier, phase):
        """Feedback capacitance over all capacitance on the summing node of op-amp 0 or 1."""
        output, summing, _ = AMPLIFIER_ROWS[amplifier]
        feedback, total = 0.0, self.parasitics[(amplifier, phase)]
        for _, value, plates in self.capacitors:
            for plate in (0, 1):
                if self._node(plates, plate, phase) == summing:
                    total += value
                    if self._node(plates, 1 - plate, phase) == output:
                        feedback += value
        if not total > 0:
            raise ModelError(f"OA{amplifier + 1} has nothing on its summing node in phase {phase + 1}")
        return feedback / total

    def _phase(self, phase, length):
        previous = 1 - phase
        matrix = np.zeros((5, 5))
        transfer = np.zeros((5, 5))
        noise_charge = np.zeros((5, len(self.capacitors)))

        # Sum the plate charges on the tap, sum1 and sum2
        matrix[TAP, TAP] += self.c_aa
        transfer[TAP, TAP] += self.c_aa
        for output, summing, index in AMPLIFIER_ROWS:
            matrix[summing, summing] += self.parasitics[(index, phase)]
            transfer[summing, summing] += self.parasitics[(index, previous)]
        for position, (name, value, plates) in enumerate(self.capacitors):
            for plate in (0, 1):
                node = self._node(plates, plate, phase)
                if node not in CHARGE_ROWS:
                    continue
                other = self._node(plates, 1 - plate, phase)
                matrix[node, node] += value
                if other is not None:
                    matrix[node, other] -= value
                # The plate brings the charge it held at the end of the previous phase.
                then_here = self._node(plates, plate, previous)
                then_other = self._node(plates, 1 - plate, previous)
                if then_here is not None:
                    transfer[node, then_here] += value
                if then_other is not None:
                    transfer[node, then_other] -= value
                noise_charge[node, position] += 1.0 if plate == 0 else -1.0

        # Hold each summing node at its op-amp offset less out / gain
        rhs_offset = np.zeros(5)
        for output, summing, index in AMPLIFIER_ROWS:
            matrix[output, :] = 0.0
            matrix[output, summing] = 1.0
            matrix[output, output] = 0.0 if math.isinf(self.gains[index]) else 1.0 / self.gains[index]
            rhs_offset[output] = self.offsets[index]
            transfer[output, :] = 0.0
            noise_charge[output, :] = 0.0

        # Scale the charge rows to order one, so that the singularity test means something
        for row in CHARGE_ROWS:
            matrix[row] /= self.scale
            transfer[row] /= self.scale
            noise_charge[row] /= self.scale
        if not np.linalg.cond(matrix) < 1e12:
            raise ModelError(f"the network is singular in phase {phase + 1} (an op-amp without feedback)")
        inverse = np.linalg.inv(matrix)

        # Relax the tap through the divider
        per_charge = inverse[:, TAP] / self.scale
        if not per_charge[TAP] > 0:
            raise ModelError("the tap has no capacitance")
        direction = per_charge / per_charge[TAP]
        tau = self.r_thevenin / per_charge[TAP]
        decay = math.exp(-length / tau)
        relax = np.eye(5) + (decay - 1.0) * np.outer(direction, np.eye(5)[TAP])
        offset = inverse @ rhs_offset
        beta = tuple(self.feedback_factor(amplifier, phase) for amplifier in (0, 1))
        return Phase(inverse, per_charge, offset, transfer, relax, direction, tau, decay, length,
                     relax @ inverse @ transfer, relax @ offset, noise_charge, beta)

    # Time stepping

    def end_of_phase1(self, k):
        return fall(k) + self.timing.open_1

    def end_of_phase2(self, k):
        return rise(k) + self.timing.open_2

    def fire_time(self, k):
        return fall(k) + self.timing.fire

    def forced(self, phase, start, stop, rail):
        """Tap at the end of a phase that starts from vref, driven by the divider."""
        record = self.phases[phase]
        return self.ratio * rail.response(start, stop, record.tau) - VREF * (1.0 - record.decay)

    def tap_slope(self, state, k, rail):
        """Slope of the tap where phase 1 of period k ends."""
        target = self.ratio * rail(self.end_of_phase1(k)) - VREF
        return (target - state[TAP]) / self.phases[PHASE1].tau

    def step(self, state, k, rail):
        """Phase 2 then phase 1 of period k, from the state where phase 1 of period k - 1 ended."""
        second = self.phases[PHASE2]
        state = (second.map @ state + second.constant + self.kick * self.tap_slope(state, k - 1, rail)
                 + second.direction * self.forced(PHASE2, self.end_of_phase1(k - 1), self.end_of_phase2(k), rail))
        first = self.phases[PHASE1]
        state = (first.map @ state + first.constant
                 + first.direction * self.forced(PHASE1, self.end_of_phase2(k), self.end_of_phase1(k), rail))
        target = self.ratio * rail(self.end_of_phase1(k)) - VREF
        return state + self.lag * (target - state[TAP]) / self.slope_tau

    def reading(self, state, k, rail):
        """V3 where the comparator fires in period k, from the state where phase 1 ended."""
        return float(state[OUT2] + self.read_gain * self.tap_slope(state, k, rail))

    def period_map(self):
        """End of phase 1 to the next, without input: (matrix, constant from the offsets)."""
        first, second = self.phases[PHASE1], self.phases[PHASE2]
        entry = second.map - np.outer(self.kick, np.eye(5)[TAP]) / first.tau
        return (self.correction @ first.map @ entry,
                self.correction @ (first.map @ second.constant + first.constant))

    def steady_state(self, volts):
        """Node voltages at the end of phase 1 for a constant rail."""
        matrix, constant = self.period_map()
        first, second = self.phases[PHASE1], self.phases[PHASE2]
        tap = self.ratio * volts - VREF
        drive = (self.correction @ (first.map @ (second.direction * tap * (1 - second.decay) + self.kick * tap / first.tau)
                                    + first.direction * tap * (1 - first.decay))
                 + self.lag * tap / self.slope_tau)
        return np.linalg.solve(np.eye(5) - matrix, constant + drive)

    def v3(self, volts):
        """V3 at the comparator instant for a constant rail."""
        state = self.steady_state(volts)
        slope = (self.ratio * volts - VREF - state[TAP]) / self.phases[PHASE1].tau
        return float(state[OUT2] + self.read_gain * slope)

    def trips(self, v3):
        """The latch output that the state machine reads: below, or above for the overvoltage channel."""
        if self.sense == BELOW:
            return v3 > self.comparator_offset
        return v3 < self.comparator_offset

    # Frequency response

    def response(self, frequencies):
        """Complex gain from the rail to V3 at the comparator instant, referred to the rail at that instant."""
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        omega = 2 * np.pi * frequencies
        matrix, _ = self.period_map()
        first, second = self.phases[PHASE1], self.phases[PHASE2]

        # Drive each phase with a rail of exp(j w t), time running from the end of phase 1
        def forced(record, start, stop):
            particular = 1.0 / (1.0 + 1j * omega * record.tau)
            return self.ratio * particular * (np.exp(1j * omega * stop) - np.exp(1j * omega * start) * record.decay)

        middle = second.length
        advance = np.exp(1j * omega * PERIOD)
        within = (np.outer(forced(second, 0.0, middle), first.map @ second.direction)
                  + np.outer(np.full_like(omega, self.ratio / first.tau, dtype=complex), first.map @ self.kick)
                  + np.outer(forced(first, middle, PERIOD), first.direction))
        drive = within @ self.correction.T + np.outer(advance * self.ratio / self.slope_tau, self.lag)
        systems = advance[:, None, None] * np.eye(5)[None, :, :] - matrix[None, :, :]
        states = np.linalg.solve(systems, drive[:, :, None])[:, :, 0]
        values = states[:, OUT2] + self.read_gain * (self.ratio - states[:, TAP]) / first.tau
        return values * np.exp(-1j * omega * (self.timing.fire - self.timing.open_1))
