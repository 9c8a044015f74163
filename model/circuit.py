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
TAP, OUT1, SUM1, OUT2, SUM2 = range(5)
NODE_INDEX = {"vin": TAP, "out1": OUT1, "sum1": SUM1, "out2": OUT2, "sum2": SUM2, "vref": None}
CHARGE_ROWS = (TAP, SUM1, SUM2)
AMPLIFIER_ROWS = ((OUT1, SUM1, 0), (OUT2, SUM2, 1))


class ModelError(ValueError):
    pass


def rise(k):
    return FIRST_RISE + k * PERIOD


def fall(k):
    """End of phase 1 of period k, where the comparator fires."""
    return rise(k) + PERIOD / 2


def period_before(time):
    """Last period whose end of phase 1 lies at or before `time`."""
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
    map: np.ndarray
    constant: np.ndarray
    noise_charge: np.ndarray


class Circuit:
    """One instance of the monitor: capacitor values, divider, op-amps and comparator.

    Node voltages are taken relative to vref. The op-amps settle within each
    half period, and op-amp j holds its summing node at offset_j - out_j / gain_j.
    """

    def __init__(self, capacitors, c_aa, r_thevenin, ratio, gains=(math.inf, math.inf),
                 offsets=(0.0, 0.0), comparator_offset=0.0):
        self.capacitors = [(name, float(value), plates) for name, value, plates in capacitors]
        for name, value, _ in self.capacitors:
            if not value > 0:
                raise ModelError(f"capacitor {name} must be positive, got {value}")
        for label, value in (("C_aa", c_aa), ("R_thevenin", r_thevenin), ("divider ratio", ratio),
                             ("gain of OA1", gains[0]), ("gain of OA2", gains[1])):
            if not value > 0:
                raise ModelError(f"{label} must be positive, got {value}")
        self.c_aa, self.r_thevenin, self.ratio = float(c_aa), float(r_thevenin), float(ratio)
        self.gains = tuple(float(gain) for gain in gains)
        self.offsets = tuple(float(value) for value in offsets)
        self.comparator_offset = float(comparator_offset)
        self.phases = {phase: self._phase(phase) for phase in (PHASE1, PHASE2)}

        # Refuse a network that never settles, because its steady state is undefined
        radius = float(np.max(np.abs(np.linalg.eigvals(self.period_map()[0]))))
        if not radius < 1 - 1e-9:
            raise ModelError(f"the network does not settle (largest pole magnitude {radius:.6f} per period)")

    # Half-period equations

    def _node(self, plates, plate, phase):
        return NODE_INDEX[plates[plate][phase]]

    def _phase(self, phase):
        previous = 1 - phase
        matrix = np.zeros((5, 5))
        transfer = np.zeros((5, 5))
        noise_charge = np.zeros((5, len(self.capacitors)))

        # Sum the plate charges on the tap, sum1 and sum2
        matrix[TAP, TAP] += self.c_aa
        transfer[TAP, TAP] += self.c_aa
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
        scale = max(value for _, value, _ in self.capacitors)
        for row in CHARGE_ROWS:
            matrix[row] /= scale
            transfer[row] /= scale
            noise_charge[row] /= scale
        if not np.linalg.cond(matrix) < 1e12:
            raise ModelError(f"the network is singular in phase {phase + 1} (an op-amp without feedback)")
        inverse = np.linalg.inv(matrix)

        # Relax the tap through the divider
        per_charge = inverse[:, TAP] / scale
        if not per_charge[TAP] > 0:
            raise ModelError("the tap has no capacitance")
        direction = per_charge / per_charge[TAP]
        tau = self.r_thevenin / per_charge[TAP]
        decay = math.exp(-(PERIOD / 2) / tau)
        relax = np.eye(5) + (decay - 1.0) * np.outer(direction, np.eye(5)[TAP])
        offset = inverse @ rhs_offset
        return Phase(inverse, per_charge, offset, transfer, relax, direction, tau, decay,
                     relax @ inverse @ transfer, relax @ offset, noise_charge)

    # Time stepping

    def forced(self, phase, start, stop, rail):
        """Tap at the end of a phase that starts from vref, driven by the divider."""
        record = self.phases[phase]
        return self.ratio * rail.response(start, stop, record.tau) - VREF * (1.0 - record.decay)

    def step(self, state, k, rail):
        """Phase 2 then phase 1 of period k; returns the node voltages at the end of phase 1."""
        for phase, start, stop in ((PHASE2, fall(k - 1), rise(k)), (PHASE1, rise(k), fall(k))):
            record = self.phases[phase]
            state = record.map @ state + record.constant + record.direction * self.forced(phase, start, stop, rail)
        return state

    def period_map(self):
        """End of phase 1 to the next, without input: (matrix, constant from the offsets)."""
        first, second = self.phases[PHASE2], self.phases[PHASE1]
        return second.map @ first.map, second.map @ first.constant + second.constant

    def steady_state(self, volts):
        """Node voltages at the end of phase 1 for a constant rail."""
        matrix, constant = self.period_map()
        first, second = self.phases[PHASE2], self.phases[PHASE1]
        tap = self.ratio * volts - VREF
        drive = (second.map @ first.direction * tap * (1 - first.decay)
                 + second.direction * tap * (1 - second.decay))
        return np.linalg.solve(np.eye(5) - matrix, constant + drive)

    def v3(self, volts):
        return float(self.steady_state(volts)[OUT2])

    def below(self, state):
        return state[OUT2] > self.comparator_offset

    # Frequency response

    def response(self, frequencies):
        """Complex gain from the rail to V3 at the end of phase 1, referred to the rail at that instant."""
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        omega = 2 * np.pi * frequencies
        matrix, _ = self.period_map()
        first, second = self.phases[PHASE2], self.phases[PHASE1]

        # Drive each half period with a rail of exp(j w t), the period running from 0 to T
        def forced(record, start, stop):
            particular = 1.0 / (1.0 + 1j * omega * record.tau)
            return self.ratio * particular * (np.exp(1j * omega * stop) - np.exp(1j * omega * start) * record.decay)

        half = PERIOD / 2
        drive = (np.outer(forced(first, 0.0, half), second.map @ first.direction)
                 + np.outer(forced(second, half, PERIOD), second.direction))
        delay = np.exp(-1j * omega * PERIOD)
        systems = np.eye(5)[None, :, :] - delay[:, None, None] * matrix[None, :, :]
        states = np.linalg.solve(systems, drive[:, :, None])[:, :, 0]
        return states[:, OUT2] * np.exp(-1j * omega * PERIOD)
