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
EDGE = 1e-9
LENGTH = 1.13e-6
TAP_STEPS = (327.5e-9, 727.5e-9)
NAMES = ["v(xcore.out1)", "v(out2)", "v(xcore_ov.out1)", "v(out2_ov)", "v(vref)", "v(p1)", "v(p2)", "v(p1e)", "v(p2e)"]

# Each phase as (late line's 50% rise, early line's 90% fall) within the period; a
# window runs from the first to 0.5 ns before the second.
PHASE_TIMES = {"phase1": (55e-9, 100.5e-9), "phase2": (105e-9, 150.5e-9)}


def ramp_clock(time, rise_mid, fall_start, shift=0.0):
    """A clock of EDGE-long edges, whose rise is half done at rise_mid and fall starts at fall_start."""
    offset = (time - shift) % PERIOD
    rising = np.clip((offset - rise_mid) / EDGE + 0.5, 0, 1)
    falling = np.clip((fall_start + EDGE - offset) / EDGE, 0, 1)
    return VDD * np.minimum(rising, falling)


def clocks(time, shift=0.0):
    # the early line falls 0.1 ns after its fall starts through 90%, 0.6 ns ahead of the late line
    return {
        "v(p1)": ramp_clock(time, 5e-9, 51.0e-9, shift + PERIOD / 2),
        "v(p1e)": ramp_clock(time, 4.9e-9, 50.4e-9, shift + PERIOD / 2),
        "v(p2)": ramp_clock(time, 5e-9, 51.0e-9, shift),
        "v(p2e)": ramp_clock(time, 4.9e-9, 50.4e-9, shift),
    }


def windows():
    """(phase, edge, end) of every whole phase after the first tap step, in time order."""
    found = []
    for phase, (rise, fall) in PHASE_TIMES.items():
        for count in range(12):
            edge, end = rise + PERIOD * count, fall - 0.5e-9 + PERIOD * count
            if edge > TAP_STEPS[0] and end <= LENGTH:
                found.append((phase, edge, end))
    return sorted(found, key=lambda window: window[1])


def response(time, steps, taus):
    """Exponential approach to each window's step, from its edge, on a continuous output.

    steps and taus map (phase, edge) to a value; a window that is not named holds.
    """
    out = np.zeros_like(time)
    level = 0.0
    listed = windows()
    for number, (phase, edge, _) in enumerate(listed):
        stop = listed[number + 1][1] if number + 1 < len(listed) else time[-1] + 1
        step, tau = steps.get((phase, edge), 0.0), taus.get((phase, edge), 1e-9)
        inside = (time >= edge) & (time < stop)
        out[inside] = level + step * (1 - np.exp(-(time[inside] - edge) / tau))
        level += step * (1 - math.exp(-(stop - edge) / tau))
    return out


def expected_ns(step, tau, band):
    """Time from the edge to the band around the value at the end of the phase."""
    length = PHASE_TIMES["phase1"][1] - 0.5e-9 - PHASE_TIMES["phase1"][0]
    tail = math.exp(-length / tau)
    return -tau * math.log(band / abs(step * (1 - tail)) * (1 - tail) + tail) * 1e9


def own_band(step, tau):
    length = PHASE_TIMES["phase1"][1] - 0.5e-9 - PHASE_TIMES["phase1"][0]
    return 1e-3 * abs(step) * (1 - math.exp(-length / tau))


def write_columns(path, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def disturbance(time):
    """The clock's own kick, 5 mV decaying with 8 ns after every phase edge, the same in both runs."""
    offset = time % (PERIOD / 2) - 5e-9
    return np.where(offset > 0, 5e-3 * np.exp(-offset / 8e-9), 0.0)


def settling_files(folder, outputs, shift=0.0, flat_length=LENGTH):
    """Runs with and without the steps; outputs maps each node to its step response."""
    for name, length, with_steps in (("settling_step.dat", LENGTH, True), ("settling_flat.dat", flat_length, False)):
        time = np.arange(0, length + STEP / 2, STEP)
        vref = 0.6 + 1e-3 * np.sin(2 * np.pi * 7e6 * time)
        columns = {"time": time}
        for node in NAMES[:4]:
            added = np.interp(time, *outputs[node]) if with_steps else 0.0
            columns[node] = vref + disturbance(time) + added
        columns["v(vref)"] = vref
        columns.update(clocks(time, shift if not with_steps else 0.0))
        write_columns(folder / name, columns)


def uniform(time, step1, tau1, step2=None, tau2=None, hold=0.0):
    """Phase-1 steps of step1 with tau1 in every window, phase 2 holding with a step of hold."""
    steps, taus = {}, {}
    for phase, edge, _ in windows():
        if phase == "phase1":
            steps[(phase, edge)], taus[(phase, edge)] = step1, tau1
        else:
            steps[(phase, edge)] = hold if step2 is None else step2
            taus[(phase, edge)] = tau1 if tau2 is None else tau2
    return steps, taus


def run(argv, monkeypatch, capsys, folder):
    """Figures printed by the measurement; a settling run gets the deck's steps unless argv names others."""
    if argv[0] == "settling" and "--steps" not in argv:
        argv = [*argv, "--steps", ",".join(f"{step:g}" for step in TAP_STEPS)]
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    opamp_measure.main(argv)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def same_everywhere(time, out):
    return {node: (time, out) for node in NAMES[:4]}


# Settling

def test_settling_single_pole_known_answer(tmp_path, monkeypatch, capsys):
    # a 45 mV step in every phase 1 with tau 3 ns settles to 0.1% in 6.91 tau
    time = np.arange(0, LENGTH, STEP / 4)
    out = response(time, *uniform(time, -0.045, 3e-9))
    settling_files(tmp_path, same_everywhere(time, out))
    figures = run(["settling"], monkeypatch, capsys, tmp_path)
    expected = expected_ns(-0.045, 3e-9, own_band(-0.045, 3e-9))
    print(f"opamp1 {figures['opamp1_ns']:.3f} ns, expected {expected:.3f} ns")
    assert expected == pytest.approx(6.908 * 3, abs=0.01)
    for name in ("opamp1", "opamp2", "opamp1_ov", "opamp2_ov"):
        assert figures[f"{name}_ns"] == pytest.approx(expected, abs=0.05)


def test_settling_reads_each_channel_from_its_own_outputs(tmp_path, monkeypatch, capsys):
    time = np.arange(0, LENGTH, STEP / 4)
    taus = {"v(xcore.out1)": 3e-9, "v(out2)": 6e-9, "v(xcore_ov.out1)": 1.5e-9, "v(out2_ov)": 2.5e-9}
    outputs = {node: (time, response(time, *uniform(time, 0.05, tau))) for node, tau in taus.items()}
    settling_files(tmp_path, outputs)
    figures = run(["settling"], monkeypatch, capsys, tmp_path)
    for (name, node) in opamp_measure.OUTPUTS.items():
        expected = expected_ns(0.05, taus[node], own_band(0.05, taus[node]))
        print(f"{name}: {figures[name + '_ns']:.3f} ns, expected {expected:.3f} ns")
        assert figures[f"{name}_ns"] == pytest.approx(expected, abs=0.05)


def test_settling_times_each_phase_from_its_late_line(tmp_path, monkeypatch, capsys):
    # The output starts at the late line's rise; timed from the previous phase's fall it
    # would read about 3.5 ns longer, from the early line's rise 0.1 ns longer.
    time = np.arange(0, LENGTH, STEP / 4)
    out = response(time, *uniform(time, 0.08, 4e-9))
    settling_files(tmp_path, same_everywhere(time, out))
    figures = run(["settling"], monkeypatch, capsys, tmp_path)
    data = opamp_measure.read_wrdata(tmp_path / "settling_step.dat", NAMES)
    found = opamp_measure.phase_windows(data["time"], data["v(p1)"], data["v(p1e)"], VDD, TAP_STEPS[0], LENGTH)
    print(f"first phase-1 window {found[0][0] * 1e9:.3f} to {found[0][1] * 1e9:.3f} ns")
    assert found[0][0] == pytest.approx(355e-9, abs=0.01e-9)
    assert found[0][1] == pytest.approx(400e-9, abs=0.01e-9)
    assert figures["opamp1_ns"] == pytest.approx(expected_ns(0.08, 4e-9, own_band(0.08, 4e-9)), abs=0.05)


@pytest.mark.parametrize("order", ["early", "late"])
def test_settling_takes_the_slowest_phase_in_either_order(tmp_path, monkeypatch, capsys, order):
    # One smaller step settles slowly, early or late in the run, and sets the figure.
    time = np.arange(0, LENGTH, STEP / 4)
    steps, taus = uniform(time, 0.1, 2e-9)
    phase_one = [key for key in steps if key[0] == "phase1"]
    slow = phase_one[1] if order == "early" else phase_one[-2]
    steps[slow], taus[slow] = 0.03, 5e-9
    settling_files(tmp_path, same_everywhere(time, response(time, steps, taus)))
    figures = run(["settling"], monkeypatch, capsys, tmp_path)
    expected = expected_ns(0.03, 5e-9, own_band(0.03, 5e-9))
    print(f"slow phase {order}: {figures['opamp1_ns']:.3f} ns, expected {expected:.3f} ns")
    assert figures["opamp1_ns"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("held", [0.05, 0.2])
def test_settling_reads_a_holding_phase_against_the_largest_step(tmp_path, monkeypatch, capsys, held):
    # Phase 2 moves by a share of phase 1's step with an 8 ns tail. Under a tenth it is
    # read against 0.1% of the largest step, from a tenth on against 0.1% of its own.
    time = np.arange(0, LENGTH, STEP / 4)
    steps, taus = uniform(time, 0.1, 2e-9, step2=0.1 * held, tau2=8e-9)
    settling_files(tmp_path, same_everywhere(time, response(time, steps, taus)))
    figures = run(["settling"], monkeypatch, capsys, tmp_path)
    band = own_band(0.1 * held, 8e-9) if held >= 0.1 else own_band(0.1, 2e-9)
    expected = expected_ns(0.1 * held, 8e-9, band)
    print(f"phase 2 at {held} of phase 1: {figures['opamp1_ns']:.3f} ns, expected {expected:.3f} ns")
    assert figures["opamp1_ns"] == pytest.approx(expected, abs=0.05)
    assert (expected > 40) == (held >= 0.1)


def test_settling_takes_the_band_from_each_tap_step_alone(tmp_path, monkeypatch, capsys):
    # After the large second step a phase-2 hold of 2 mV is read against that step, while the
    # same hold after the small first step is read against its own.
    time = np.arange(0, LENGTH, STEP / 4)
    steps, taus = {}, {}
    for phase, edge, _ in windows():
        large = edge > TAP_STEPS[1]
        if phase == "phase1":
            steps[(phase, edge)], taus[(phase, edge)] = (0.2 if large else 0.01), 2e-9
        else:
            steps[(phase, edge)], taus[(phase, edge)] = 0.002, 6e-9
    settling_files(tmp_path, same_everywhere(time, response(time, steps, taus)))
    figures = run(["settling"], monkeypatch, capsys, tmp_path)
    expected = expected_ns(0.002, 6e-9, own_band(0.002, 6e-9))
    print(f"hold after the small step: {figures['opamp1_ns']:.3f} ns, expected {expected:.3f} ns")
    assert figures["opamp1_ns"] == pytest.approx(expected, abs=0.05)


def test_settling_subtracts_the_clock_disturbance(tmp_path, monkeypatch, capsys):
    time = np.arange(0, LENGTH, STEP / 4)
    out = response(time, *uniform(time, 0.045, 3e-9))
    settling_files(tmp_path, same_everywhere(time, out))
    subtracted = run(["settling"], monkeypatch, capsys, tmp_path)["opamp1_ns"]
    step_run = opamp_measure.read_wrdata(tmp_path / "settling_step.dat", NAMES)
    phases = {name: (step_run[late], step_run[early]) for name, (late, early) in opamp_measure.PHASES.items()}
    raw = opamp_measure.settling_ns(step_run["time"], step_run["v(xcore.out1)"] - step_run["v(vref)"], phases, VDD,
                                    TAP_STEPS, "raw")
    print(f"with the run without steps subtracted {subtracted:.3f} ns, without {raw:.3f} ns")
    assert subtracted == pytest.approx(expected_ns(0.045, 3e-9, own_band(0.045, 3e-9)), abs=0.05)
    assert raw > subtracted + 10


def test_settling_counts_a_drift_as_unsettled(tmp_path, monkeypatch, capsys):
    # A final value on a drift line would hide a tail that never ends; a flat one does not.
    time = np.arange(0, LENGTH, STEP / 4)
    out = response(time, *uniform(time, 0.045, 3e-9)) + np.where(time > TAP_STEPS[0], 2e-6 * (time - TAP_STEPS[0]) / 1e-9, 0)
    settling_files(tmp_path, same_everywhere(time, out))
    figures = run(["settling"], monkeypatch, capsys, tmp_path)
    print(f"with a drift of 2 uV/ns: {figures['opamp1_ns']:.3f} ns against {expected_ns(0.045, 3e-9, own_band(0.045, 3e-9)):.3f} ns")
    assert figures["opamp1_ns"] > expected_ns(0.045, 3e-9, own_band(0.045, 3e-9)) + 5


def test_settling_steps_in_either_order(tmp_path, monkeypatch, capsys):
    time = np.arange(0, LENGTH, STEP / 4)
    steps, taus = uniform(time, 0.05, 3e-9)
    settling_files(tmp_path, same_everywhere(time, response(time, steps, taus)))
    forward = run(["settling", "--steps", "327.5e-9,727.5e-9"], monkeypatch, capsys, tmp_path)
    backward = run(["settling", "--steps", "727.5e-9,327.5e-9"], monkeypatch, capsys, tmp_path)
    assert forward == backward


def settling_failure(folder, monkeypatch, capsys, argv=("settling",), still=False, change=None, **files):
    """The message with which the measurement stops on runs written with files' options."""
    time = np.arange(0, LENGTH, STEP / 4)
    out = np.zeros_like(time) if still else response(time, *uniform(time, 0.05, 3e-9))
    settling_files(folder, same_everywhere(time, out), **files)
    if change:
        change(folder)
    with pytest.raises(SystemExit) as stop:
        run(list(argv), monkeypatch, capsys, folder)
    return str(stop.value)


def garble(folder):
    path = folder / "settling_flat.dat"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("case, options, message", [
    ("no step", {"still": True}, "no output step"),
    ("a step with no whole phase after it", {"argv": ("settling", "--steps", "327.5e-9,1.1e-6")}, "no whole phase"),
    ("the run without steps clocked 0.3 ns late", {"shift": 0.3e-9}, "other instants"),
    ("the run without steps cut short", {"flat_length": 0.9e-6}, "different times"),
    ("no run with steps", {"change": lambda folder: (folder / "settling_step.dat").unlink()}, "no such file"),
    ("no run without steps", {"change": lambda folder: (folder / "settling_flat.dat").unlink()}, "no such file"),
    ("a garbled run", {"change": garble}, "not a row of numbers"),
])
def test_settling_fails_on_bad_runs(tmp_path, monkeypatch, capsys, case, options, message):
    found = settling_failure(tmp_path, monkeypatch, capsys, **options)
    print(f"{case}: {found}")
    assert message in found


def test_settling_fails_without_steps_given(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        opamp_measure.main(["settling", "--data", str(tmp_path)])
    assert "needs --steps" in str(stop.value)


def test_settling_fails_on_garbled_steps(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        run(["settling", "--steps", "327.5n"], monkeypatch, capsys, tmp_path)
    assert "steps not of the form" in str(stop.value)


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


def test_settling_fails_without_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit) as stop:
        opamp_measure.main(["settling", "--data", str(tmp_path), "--steps", "327.5e-9,727.5e-9"])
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
