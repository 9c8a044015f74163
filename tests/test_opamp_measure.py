"""Op-amp measurement tests"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import opamp_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 50e-12
PERIOD = 100e-9
EDGE = 0.5e-9
DRIFT = 10e-6 / 1e-9
RELEASE = 0.27e-6
SETTLING_COLUMNS = ["time", "v(xcore.out1)", "v(out2)", "v(vref)", "v(p1)", "v(p2)", "v(p1e)", "v(p2e)"]


def phase_clock(time, rise, fall):
    """A clock high from rise to fall in every period, crossing VDD/2 exactly at both."""
    offset = time % PERIOD
    rising = np.clip((offset - rise) / EDGE + 0.5, 0, 1)
    falling = np.clip((fall - offset) / EDGE + 0.5, 0, 1)
    return VDD * rising * falling


def clocks(time):
    # phase 1 from 48 ns to 96 ns of each period, phase 2 from 98 ns to 146 ns
    return {
        "p1": phase_clock(time, 51e-9, 98e-9),
        "p1e": phase_clock(time, 51e-9, 97e-9),
        "p2": phase_clock(time, 1e-9, 48e-9),
        "p2e": phase_clock(time, 1e-9, 47e-9),
    }


def phase_starts(phase):
    first = {"phase1": 48e-9, "phase2": 98e-9}[phase]
    return [first + PERIOD * count for count in range(14)]


def settling_output(time, amplitudes, taus, drift=DRIFT):
    """Output against vref: from each phase edge, an exponential of the given amplitude on a drift line.

    amplitudes and taus map a phase to one value per counted edge after RELEASE. The output is
    continuous, and each phase's line is pinned so that its exponential amplitude is exact.
    """
    edges = []
    for phase in ("phase1", "phase2"):
        counted = [start for start in phase_starts(phase) if start > RELEASE]
        for index, start in enumerate(counted[:8]):
            edges.append((start, amplitudes[phase][index], taus[phase][index]))
    edges.sort()
    out = np.zeros_like(time)
    level = 0.0
    for number, (start, amplitude, tau) in enumerate(edges):
        stop = edges[number + 1][0] if number + 1 < len(edges) else time[-1] + 1
        end = start + 48e-9 - 1e-9
        final = level - amplitude + drift * (end - start)
        inside = (time >= start) & (time < stop)
        span = time[inside]
        out[inside] = final + drift * (span - end) + amplitude * np.exp(-(span - start) / tau)
        level = final + drift * (stop - end) + amplitude * math.exp(-(stop - start) / tau)
    return out


def expected_ns(amplitudes, taus, drift=DRIFT):
    """Settling of each phase's largest step to 0.1% of the larger one, the worse phase."""
    steps = {phase: [-amplitude + drift * 47e-9 for amplitude in values] for phase, values in amplitudes.items()}
    largest = {phase: int(np.argmax(np.abs(values))) for phase, values in steps.items()}
    band = 1e-3 * max(abs(steps[phase][index]) for phase, index in largest.items())
    times = [taus[phase][index] * math.log(abs(amplitudes[phase][index]) / band) * 1e9 for phase, index in largest.items()]
    return max(times)


def write_columns(path, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def settling_file(path, opamp1, opamp2, opamp1_ov=None, opamp2_ov=None):
    time = np.arange(0, 1.2e-6, STEP)
    vref = np.full_like(time, 0.6)
    phases = clocks(time)
    columns = {
        "time": time,
        "v(xcore.out1)": vref + settling_output(time, *opamp1),
        "v(out2)": vref + settling_output(time, *opamp2),
        "v(xcore_ov.out1)": vref + settling_output(time, *(opamp1_ov or opamp1)),
        "v(out2_ov)": vref + settling_output(time, *(opamp2_ov or opamp2)),
        "v(vref)": vref,
        "v(p1)": phases["p1"], "v(p2)": phases["p2"], "v(p1e)": phases["p1e"], "v(p2e)": phases["p2e"],
    }
    write_columns(path, columns)


def run(argv, monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    opamp_measure.main(argv)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def flat(value):
    return [value] * 8


def with_peak(base, index, peak):
    values = [base] * 8
    values[index] = peak
    return values


# Settling

def test_settling_single_pole_known_answer(tmp_path, monkeypatch, capsys):
    # a 0.2 V step in phase 1 with tau 3 ns settles to 0.1% in 6.91 tau
    amplitudes = {"phase1": with_peak(-0.02, 2, -0.2), "phase2": flat(-0.005)}
    taus = {"phase1": flat(3e-9), "phase2": flat(3e-9)}
    settling_file(tmp_path / "settling.dat", (amplitudes, taus), (amplitudes, taus))
    figures = run(["settling"], monkeypatch, capsys, tmp_path)
    print(f"opamp1 {figures['opamp1_ns']:.3f} ns, expected {expected_ns(amplitudes, taus):.3f} ns")
    assert figures["opamp1_ns"] == pytest.approx(6.91 * 3, abs=0.1)
    assert figures["opamp1_ns"] == pytest.approx(expected_ns(amplitudes, taus), abs=0.1)
    assert figures["opamp2_ns"] == pytest.approx(figures["opamp1_ns"], abs=1e-3)


def test_settling_reads_each_channel_from_its_own_outputs(tmp_path, monkeypatch, capsys):
    # tau 3 ns on the undervoltage op-amps, 1.5 and 2.5 ns on the overvoltage ones
    amplitudes = {"phase1": with_peak(-0.02, 2, -0.2), "phase2": flat(-0.005)}
    taus = {tau: {"phase1": flat(tau * 1e-9), "phase2": flat(tau * 1e-9)} for tau in (1.5, 2.5, 3)}
    settling_file(tmp_path / "settling.dat", (amplitudes, taus[3]), (amplitudes, taus[3]),
                  (amplitudes, taus[1.5]), (amplitudes, taus[2.5]))
    figures = run(["settling"], monkeypatch, capsys, tmp_path)
    for name, tau in (("opamp1", 3), ("opamp2", 3), ("opamp1_ov", 1.5), ("opamp2_ov", 2.5)):
        print(f"{name}: {figures[name + '_ns']:.3f} ns, expected {expected_ns(amplitudes, taus[tau]):.3f} ns")
        assert figures[f"{name}_ns"] == pytest.approx(expected_ns(amplitudes, taus[tau]), abs=0.1)


@pytest.mark.parametrize("larger", ["phase1", "phase2"])
def test_settling_band_from_the_larger_step_in_either_phase(tmp_path, monkeypatch, capsys, larger):
    # The smaller step settles last, because its band is set by the other phase's step.
    smaller = "phase2" if larger == "phase1" else "phase1"
    amplitudes = {larger: with_peak(-0.05, 3, -0.2), smaller: with_peak(0.03, 5, 0.1)}
    taus = {larger: flat(2.5e-9), smaller: flat(3.2e-9)}
    other = ({larger: with_peak(-0.05, 3, -0.2), smaller: flat(0.001)}, {larger: flat(2.5e-9), smaller: flat(2.5e-9)})
    settling_file(tmp_path / "settling.dat", (amplitudes, taus), other)
    figures = run(["settling"], monkeypatch, capsys, tmp_path)
    expected = 3.2 * math.log(0.1 / (1e-3 * (0.2 + DRIFT * 47e-9)))
    print(f"larger step in {larger}: opamp1 {figures['opamp1_ns']:.3f} ns, expected {expected:.3f} ns")
    assert expected_ns(amplitudes, taus) == pytest.approx(expected, abs=1e-9)
    assert figures["opamp1_ns"] == pytest.approx(expected, abs=0.1)
    assert figures["opamp2_ns"] == pytest.approx(2.5 * math.log(0.2 / (1e-3 * (0.2 + DRIFT * 47e-9))), abs=0.1)


@pytest.mark.parametrize("order", ["early", "late"])
def test_settling_keeps_the_largest_step_in_either_edge_order(tmp_path, monkeypatch, capsys, order):
    # The largest step settles fast and a smaller one slowly, early or late in the run, and
    # the figure follows the largest step alone.
    fast, slow = (1, 6) if order == "early" else (6, 1)
    amplitudes = {"phase1": with_peak(-0.01, fast, 0.2), "phase2": flat(0.002)}
    amplitudes["phase1"][slow] = -0.15
    taus = {"phase1": flat(1.5e-9), "phase2": flat(1.5e-9)}
    taus["phase1"][slow] = 5e-9
    settling_file(tmp_path / "settling.dat", (amplitudes, taus), (amplitudes, taus))
    figures = run(["settling"], monkeypatch, capsys, tmp_path)
    expected = 1.5 * math.log(0.2 / (1e-3 * abs(-0.2 + DRIFT * 47e-9)))
    print(f"largest step {order}: {figures['opamp1_ns']:.3f} ns, expected {expected:.3f} ns")
    assert figures["opamp1_ns"] == pytest.approx(expected, abs=0.1)


def test_settling_takes_out_the_drift(tmp_path, monkeypatch, capsys):
    # The drift over a phase is larger than the band, so a flat final value would read late.
    amplitudes = {"phase1": with_peak(-0.02, 2, -0.2), "phase2": flat(-0.005)}
    taus = {"phase1": flat(3e-9), "phase2": flat(3e-9)}
    settling_file(tmp_path / "settling.dat", (amplitudes, taus), (amplitudes, taus))
    drifting = run(["settling"], monkeypatch, capsys, tmp_path)["opamp1_ns"]
    columns = opamp_measure.read_wrdata(tmp_path / "settling.dat", SETTLING_COLUMNS[1:])
    time, out = columns["time"], columns["v(xcore.out1)"] - columns["v(vref)"]
    windows = opamp_measure.phase_windows(time, columns["v(p2)"], columns["v(p1e)"], VDD / 2, RELEASE)
    kept = opamp_measure.largest_step(time, out, windows)
    flat_final = opamp_measure.settle_ns(time, out, dict(kept, slope=0.0), 1e-3 * abs(kept["step"]))
    print(f"with the drift line {drifting:.3f} ns, with a flat final value {flat_final:.3f} ns")
    assert kept["slope"] == pytest.approx(DRIFT, rel=0.01)
    assert drifting == pytest.approx(expected_ns(amplitudes, taus), abs=0.1)
    assert flat_final > drifting + 3


def test_settling_fails_without_steps(tmp_path, monkeypatch):
    time = np.arange(0, 1.2e-6, STEP)
    phases = clocks(time)
    vref = np.full_like(time, 0.6)
    columns = {"time": time, "v(xcore.out1)": vref, "v(out2)": vref, "v(xcore_ov.out1)": vref, "v(out2_ov)": vref,
               "v(vref)": vref,
               "v(p1)": phases["p1"], "v(p2)": phases["p2"], "v(p1e)": phases["p1e"], "v(p2e)": phases["p2e"]}
    write_columns(tmp_path / "settling.dat", columns)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        opamp_measure.main(["settling", "--data", str(tmp_path / "settling.dat")])
    assert "no output step" in str(stop.value)


def test_settling_fails_when_the_clock_stops(tmp_path, monkeypatch):
    time = np.arange(0, 1.2e-6, STEP)
    phases = clocks(time)
    stopped = np.where(time < 0.6e-6, phases["p2"], 0.0)
    vref = np.full_like(time, 0.6)
    out = vref + 0.1 * np.sin(2 * np.pi * 3e6 * time)
    columns = {"time": time, "v(xcore.out1)": out, "v(out2)": out, "v(xcore_ov.out1)": out, "v(out2_ov)": out, "v(vref)": vref,
               "v(p1)": phases["p1"], "v(p2)": stopped, "v(p1e)": phases["p1e"], "v(p2e)": phases["p2e"]}
    write_columns(tmp_path / "settling.dat", columns)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        opamp_measure.main(["settling", "--data", str(tmp_path / "settling.dat")])
    assert "no edge after" in str(stop.value)


# Loop gain

def two_pole_ratio(frequency, margin_deg, crossover=50e6, dominant=50e3):
    """A0 / ((1 + s/p1)(1 + s/p2)) with unity gain at crossover and the given phase margin."""
    second_deg = 180 - margin_deg - math.degrees(math.atan(crossover / dominant))
    second = crossover / math.tan(math.radians(second_deg))
    gain = abs((1 + 1j * crossover / dominant) * (1 + 1j * crossover / second))
    s = 1j * frequency
    return gain / ((1 + s / dominant) * (1 + s / second))


def injection_runs(frequency, ratio):
    """Both injection runs of a loop broken between an amplifier input and its summing node.

    The input side is 1 pF to ground and the summing node is driven through 5 kOhm by
    -H v(in), with H chosen so that the return ratio is 'ratio'. The loaded ratio
    -v(sum)/v(in) of the voltage run alone differs from it.
    """
    omega = 2 * np.pi * frequency
    z_a = 5e3
    z_b = 1 / (1j * omega * 1e-12)
    h = ratio * (z_a + z_b) / z_b
    runs = {}
    for name, (voltage, current) in {"voltage": (1, 0), "current": (0, 1)}.items():
        values = np.zeros((3, len(frequency)), dtype=complex)
        for index in range(len(frequency)):
            matrix = np.array([[1 / z_b[index], 0, 1], [h[index] / z_a, 1 / z_a, -1], [1, -1, 0]])
            values[:, index] = np.linalg.solve(matrix, np.array([0, current, voltage], dtype=complex))
        runs[name] = {"v(in)": values[0], "v(sum)": values[1], "i(vinj)": values[2]}
    return runs


def loop_files(folder, margins):
    frequency = np.logspace(4, math.log10(3e9), 220)
    for case, margin in margins.items():
        runs = injection_runs(frequency, two_pole_ratio(frequency, margin))
        for name, vectors in (("voltage", ["i(vinj)", "v(in)", "v(sum)"]), ("current", ["i(vinj)", "v(in)"])):
            columns = {"frequency": frequency}
            for vector in vectors:
                named = vector.replace(")", f"_{case})")
                columns[f"real({named})"] = runs[name][vector].real
                columns[f"imag({named})"] = runs[name][vector].imag
            write_columns(folder / f"loop_{name}_{case}.dat", columns)


def test_tian_formula_recovers_the_return_ratio():
    frequency = np.logspace(4, 9, 60)
    ratio = two_pole_ratio(frequency, 60)
    runs = injection_runs(frequency, ratio)
    voltage, current = runs["voltage"], runs["current"]
    found = opamp_measure.return_ratio(-voltage["i(vinj)"], voltage["v(in)"], voltage["v(sum)"],
                                       -current["i(vinj)"], current["v(in)"])
    loaded = -voltage["v(sum)"] / voltage["v(in)"]
    assert np.allclose(found, ratio, rtol=1e-9)
    assert not np.allclose(loaded, ratio, rtol=0.1)


@pytest.mark.parametrize("margin", [45.0, 70.0])
def test_phase_margin_known_answer(margin):
    frequency = np.logspace(4, math.log10(3e9), 220)
    crossover, found = opamp_measure.phase_margin(frequency, two_pole_ratio(frequency, margin))
    print(f"{margin} deg: found {found:.3f} deg at {crossover / 1e6:.2f} MHz")
    assert found == pytest.approx(margin, abs=0.2)
    assert crossover == pytest.approx(50e6, rel=0.01)


@pytest.mark.parametrize("first, second", [(45.0, 70.0), (70.0, 45.0)])
def test_loop_takes_the_smaller_margin_in_either_order(tmp_path, monkeypatch, capsys, first, second):
    loop_files(tmp_path, {"a": first, "b": second, "c": 80.0, "d": 60.0})
    figures = run(["loop"], monkeypatch, capsys, tmp_path)
    print(f"a {first}, b {second}: opamp1 {figures['opamp1_pm_deg']:.2f}, opamp2 {figures['opamp2_pm_deg']:.2f}")
    assert figures["opamp1_pm_deg"] == pytest.approx(45.0, abs=0.2)
    assert figures["opamp2_pm_deg"] == pytest.approx(60.0, abs=0.2)
    assert figures["pm_a"] == pytest.approx(first, abs=0.2)
    assert figures["pm_b"] == pytest.approx(second, abs=0.2)


def test_loop_fails_without_a_crossover():
    frequency = np.logspace(4, 9, 60)
    with pytest.raises(MeasureError):
        opamp_measure.phase_margin(frequency, np.full(len(frequency), 0.5 + 0j))


def test_loop_fails_on_mismatched_runs(tmp_path, monkeypatch, capsys):
    loop_files(tmp_path, {"a": 60.0, "b": 60.0, "c": 60.0, "d": 60.0})
    path = tmp_path / "loop_current_b.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SystemExit) as stop:
        run(["loop"], monkeypatch, capsys, tmp_path)
    assert "different frequencies" in str(stop.value)


def test_loop_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    loop_files(tmp_path, {"a": 60.0, "b": 60.0, "c": 60.0, "d": 60.0})
    (tmp_path / "loop_current_c.dat").unlink()
    with pytest.raises(SystemExit) as stop:
        run(["loop"], monkeypatch, capsys, tmp_path)
    assert "no such file" in str(stop.value)


# Input files

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency v(in_a) v(in_a)\n 1 0 0\n 2 0 0\n", "repeated column"),
    (" frequency real(v(in_a))\n 1 0\n 2 x\n", "not a row of numbers"),
    (" frequency real(v(in_a))\n 1 0 0\n 2 0 0\n", "columns"),
    (" frequency real(v(in_a))\n 1 nan\n 2 0\n", "not finite"),
    (" frequency real(v(in_a))\n 1 0\n", "fewer than two rows"),
    (" frequency real(v(in_b))\n 1 0\n 2 0\n", "no column"),
    (" frequency real(v(in_a))\n 2 0\n 1 0\n", "runs backwards"),
])
def test_read_wrdata_rejects_garbled_frequency_data(tmp_path, text, message):
    path = tmp_path / "loop.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        opamp_measure.read_wrdata(path, ["real(v(in_a))"], scale="frequency")


def test_settling_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        run(["settling"], monkeypatch, capsys, tmp_path)
    assert "no such file" in str(stop.value)


def test_settling_fails_without_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit) as stop:
        opamp_measure.main(["settling", "--data", str(tmp_path / "settling.dat")])
    assert "SIGNOFF_VDD" in str(stop.value)


def test_command_runs_as_a_bench_script(tmp_path):
    loop_files(tmp_path, {"a": 70.0, "b": 50.0, "c": 65.0, "d": 75.0})
    result = subprocess.run([sys.executable, "benches/opamp_measure.py", "loop"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    print(result.stderr)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["opamp1_pm_deg"]) == pytest.approx(50.0, abs=0.2)
    assert float(figures["opamp2_pm_deg"]) == pytest.approx(65.0, abs=0.2)
