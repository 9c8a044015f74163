"""Two-phase charge equations of a stray-insensitive biquad."""

from dataclasses import dataclass

import numpy as np

EVEN, ODD = 0, 1
PHASE_LABEL = {EVEN: "phase 1 (even)", ODD: "phase 2 (odd)"}

# Thesis node names: V1 input, V2 and V3 the op-amp outputs, 4 and 5 their virtual grounds.
INPUT, OUT1, SUM1, OUT2, SUM2, GROUND = "vin", "out1", "sum1", "out2", "sum2", "vref"
SUMMING = (SUM1, SUM2)
OUTPUT_OF = {SUM1: OUT1, SUM2: OUT2}
VOLTAGE_LABEL = {INPUT: "V1", OUT1: "V2", OUT2: "V3"}


class NetworkError(ValueError):
    pass


def csn_plates(kind, voltage, summing):
    """Return ((bottom even, bottom odd), (top even, top odd)) for a switching network type.

    `voltage` is one V-node, or a pair (even, odd) for types 10 to 12 and 16.
    `summing` is one I-node, or a pair (even, odd) for types 13 to 16.
    """
    volt_a, volt_b = voltage if isinstance(voltage, tuple) else (voltage, voltage)
    sum_a, sum_b = summing if isinstance(summing, tuple) else (summing, summing)
    g = GROUND
    table = {
        1: ((volt_a, g), (sum_a, g)),
        2: ((volt_a, g), (g, sum_a)),
        3: ((g, volt_a), (sum_a, g)),
        4: ((g, volt_a), (g, sum_a)),
        5: ((volt_a, volt_a), (sum_a, sum_a)),
        6: ((volt_a, volt_a), (sum_a, g)),
        7: ((volt_a, volt_a), (g, sum_a)),
        8: ((volt_a, g), (sum_a, sum_a)),
        9: ((g, volt_a), (sum_a, sum_a)),
        10: ((volt_a, volt_b), (sum_a, sum_a)),
        11: ((volt_a, volt_b), (sum_a, g)),
        12: ((volt_a, volt_b), (g, sum_a)),
        13: ((volt_a, volt_a), (sum_a, sum_b)),
        14: ((volt_a, g), (sum_a, sum_b)),
        15: ((g, volt_a), (sum_a, sum_b)),
        16: ((volt_a, volt_b), (sum_a, sum_b)),
    }
    if kind not in table:
        raise NetworkError(f"unknown switching network type {kind}")
    return table[kind]


@dataclass
class Capacitor:
    name: str
    value: float
    csn: int
    voltage: object
    summing: object
    role: str = ""
    plates: tuple = None
    # A segment names the capacitor it belongs to and the modes that enable it.
    base: str = ""
    modes: tuple = None

    def __post_init__(self):
        if self.plates is None:
            self.plates = csn_plates(self.csn, self.voltage, self.summing)

    def node(self, plate, phase):
        return self.plates[plate][phase]

    def is_switched(self, plate):
        return self.plates[plate][EVEN] != self.plates[plate][ODD]


def check_stray_insensitive(caps):
    """Check the conditions of the thesis section 1.2 on every plate."""
    for cap in caps:
        for plate in (0, 1):
            kinds = []
            for phase in (EVEN, ODD):
                node = cap.node(plate, phase)
                kinds.append("I" if node in SUMMING else "V" if node in VOLTAGE_LABEL else "G")
            if set(kinds) == {"I", "V"}:
                raise NetworkError(f"capacitor {cap.name} switches a plate between a V-node and a virtual ground")


def check_sampling(caps):
    """Refuse a plate that samples the tap or V3 at the end of phase 2.

    The tap is continuous and V3 follows it through the unswitched input
    capacitor during phase 2, so both are valid only at the end of phase 1.
    """
    for cap in caps:
        for plate in (0, 1):
            even, odd = cap.node(plate, EVEN), cap.node(plate, ODD)
            if odd in (INPUT, OUT2) and even != odd:
                raise NetworkError(
                    f"capacitor {cap.name} samples {VOLTAGE_LABEL[odd]} at the end of phase 2")


def charge_equations(caps):
    """Coefficients of the charge conservation equation at each virtual ground in each phase.

    Returns {(summing node, phase): {(node, phase of the sample, delayed): coefficient}}
    where `delayed` marks a z^-1/2 term. A term C (v_other - v_plate) is taken
    at the end of the phase, less the same voltage at the end of the previous one.
    """
    equations = {}
    for summing in SUMMING:
        for phase in (EVEN, ODD):
            terms = {}
            previous = 1 - phase
            for cap in caps:
                for plate in (0, 1):
                    if cap.node(plate, phase) != summing:
                        continue
                    other = 1 - plate
                    for node, sign in ((cap.node(other, phase), 1.0), (cap.node(plate, phase), -1.0)):
                        if node in VOLTAGE_LABEL:
                            key = (node, phase, False)
                            terms[key] = terms.get(key, 0.0) + sign * cap.value
                    for node, sign in ((cap.node(other, previous), 1.0), (cap.node(plate, previous), -1.0)):
                        if node in VOLTAGE_LABEL:
                            key = (node, previous, True)
                            terms[key] = terms.get(key, 0.0) - sign * cap.value
            equations[(summing, phase)] = {k: v for k, v in terms.items() if abs(v) > 1e-15}
    return equations


def format_equations(equations, digits=4):
    lines = []
    for (summing, phase), terms in equations.items():
        parts = []
        for (node, sample, delayed), coefficient in sorted(terms.items(), key=lambda item: (item[0][0], item[0][2])):
            symbol = VOLTAGE_LABEL[node] + ("e" if sample == EVEN else "o")
            delay = " z^-1/2" if delayed else ""
            parts.append(f"{coefficient:+.{digits}f}{delay} {symbol}")
        lines.append(f"{summing}, {PHASE_LABEL[phase]}: " + " ".join(parts) + " = 0")
    return lines


def phasor_response(caps, frequency_ratio, input_odd):
    """Solve the charge equations on the unit circle.

    `frequency_ratio` is f/f_s (array). `input_odd` is the phasor of the tap at
    the end of phase 2 relative to phase 1: "continuous", "held" (held over
    the period from phase 1), or any complex phasor. Returns a dict of output phasors
    (V2 and V3 at each phase end) for a unit phasor at the end of phase 1.
    """
    equations = charge_equations(caps)
    unknowns = [(OUT1, EVEN), (OUT1, ODD), (OUT2, EVEN), (OUT2, ODD)]
    index = {key: position for position, key in enumerate(unknowns)}
    rows = list(equations)
    ratio = np.atleast_1d(np.asarray(frequency_ratio, dtype=float))
    result = {key: np.zeros(ratio.shape, dtype=complex) for key in unknowns}
    for position, value in enumerate(ratio):
        half_delay = np.exp(-1j * np.pi * value)
        if isinstance(input_odd, str):
            vin_odd = {"held": half_delay, "continuous": 1.0}[input_odd]
        else:
            vin_odd = np.broadcast_to(input_odd, ratio.shape)[position]
        matrix = np.zeros((4, 4), dtype=complex)
        rhs = np.zeros(4, dtype=complex)
        for row, key in enumerate(rows):
            for (node, sample, delayed), coefficient in equations[key].items():
                factor = coefficient * (half_delay if delayed else 1.0)
                if node == INPUT:
                    rhs[row] -= factor * (1.0 if sample == EVEN else vin_odd)
                else:
                    matrix[row, index[(node, sample)]] += factor
        try:
            solution = np.linalg.solve(matrix, rhs)
        except np.linalg.LinAlgError as error:
            raise NetworkError("charge equations are singular (an op-amp has no feedback in a phase)") from error
        for key, column in index.items():
            result[key][position] = solution[column]
    return result


def step(caps, input_even, input_odd):
    """Step the charge equations in time with ideal op-amps.

    Each period is phase 2 followed by phase 1. `input_odd[n]` is the tap at
    the end of the phase 2 that precedes `input_even[n]`. Returns the op-amp
    outputs at both phase ends as arrays keyed (node, phase).
    """
    count = len(input_even)
    outputs = {(node, phase): np.zeros(count) for node in (OUT1, OUT2) for phase in (EVEN, ODD)}
    across = np.zeros(len(caps))
    unknown = {OUT1: 0, OUT2: 1}
    row_of = {SUM1: 0, SUM2: 1}
    for n in range(count):
        for phase, vin in ((ODD, input_odd[n]), (EVEN, input_even[n])):
            # Assemble the two charge equations
            matrix = np.zeros((2, 2))
            rhs = np.zeros(2)
            known = {INPUT: vin, GROUND: 0.0, SUM1: 0.0, SUM2: 0.0}
            for position, cap in enumerate(caps):
                for plate in (0, 1):
                    summing = cap.node(plate, phase)
                    if summing not in row_of:
                        continue
                    row = row_of[summing]
                    sign = 1.0 if plate == 1 else -1.0
                    rhs[row] += sign * cap.value * across[position]
                    for terminal, polarity in ((cap.node(0, phase), 1.0), (cap.node(1, phase), -1.0)):
                        if terminal in unknown:
                            matrix[row, unknown[terminal]] += sign * polarity * cap.value
                        else:
                            rhs[row] -= sign * polarity * cap.value * known[terminal]
            if abs(np.linalg.det(matrix)) < 1e-300:
                raise NetworkError("charge equations are singular (an op-amp has no feedback in a phase)")
            out1, out2 = np.linalg.solve(matrix, rhs)

            # Update the voltage across every capacitor
            known.update({OUT1: out1, OUT2: out2})
            for position, cap in enumerate(caps):
                across[position] = known[cap.node(0, phase)] - known[cap.node(1, phase)]
            outputs[(OUT1, phase)][n] = out1
            outputs[(OUT2, phase)][n] = out2
    return outputs


def fit_rational(x, y, order=2):
    """Least-squares fit of y[n] + a1 y[n-1] + ... = b0 x[n] + b1 x[n-1] + ... in z^-1.

    Returns (numerator, denominator, largest equation residual).
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    rows = range(order, len(x))
    matrix = np.array([[-y[n - k] for k in range(1, order + 1)] + [x[n - k] for k in range(order + 1)]
                       for n in rows])
    target = np.array([y[n] for n in rows])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.max(np.abs(matrix @ solution - target)))
    denominator = np.concatenate(([1.0], solution[:order]))
    return solution[order:], denominator, residual
