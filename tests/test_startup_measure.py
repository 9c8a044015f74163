"""Start-up stress measurement tests"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import startup_measure  # noqa: E402

VDD = 1.8
FINAL = 10e-6
STEP = 10e-9
END = 60e-6
RAMP = (1e-6, 2e-6)
DIP = (30e-6, 30.1e-6, 35e-6, 35.1e-6)


def crossing(start, stop, low, high, level=1.62):
    return start + (stop - start) * (level - low) / (high - low)


def ramp_supply(time):
    return np.interp(time, RAMP, [0.0, VDD])


def dip_supply(time):
    return np.interp(time, [RAMP[0], RAMP[1], *DIP], [0.0, VDD, VDD, 1.0, 1.0, VDD])


def case_columns(time, tau, flag_at, dip=False, flag_in_dip=False):
    """Supply, bias_ok and probe current of one copy, with a settling bias of time constant tau.

    The bias starts as the supply rises through 1.62 V. After a dip it sits at half its
    final value and recovers from the rise back through 1.62 V.
    """
    supply = dip_supply(time) if dip else ramp_supply(time)
    first = crossing(*RAMP, 0.0, VDD)
    bias = np.where(time > first, FINAL * (1 - np.exp(-(time - first) / tau)), 0.0)
    flag = np.where(time >= flag_at, supply, 0.0)
    if dip:
        second = crossing(DIP[2], DIP[3], 1.0, VDD)
        during = (time >= DIP[0]) & (time < second)
        bias = np.where(during, FINAL / 2, bias)
        after = time >= second
        bias = np.where(after, FINAL * (1 - 0.5 * np.exp(-(time - second) / tau)), bias)
        if not flag_in_dip:
            flag = np.where(during | (after & (time < second + 0.5e-6)), 0.0, flag)
    return supply, flag, -bias


def write_columns(path, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<20}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def stress_file(path, taus, flags, flag_in_dip=False):
    time = np.arange(0, END + STEP / 2, STEP)
    columns = {"time": time}
    for case in startup_measure.CASES:
        values = case_columns(time, taus[case], flags[case], dip=case == "dip", flag_in_dip=flag_in_dip)
        for name, value in zip(startup_measure.columns_of(case), values):
            columns[name] = value
    write_columns(path, columns)


def run(path, capsys):
    startup_measure.main(["--data", str(path)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_known_ready_time_and_flag(tmp_path, capsys):
    # within 5% after tau ln 20 from the rise through 1.62 V, and the flag 1 us early
    taus = {"fast": 1e-6, "slow": 1e-6, "dip": 1e-6}
    first = crossing(*RAMP, 0.0, VDD)
    flags = {case: first + 1e-6 for case in taus}
    stress_file(tmp_path / "stress.dat", taus, flags)
    figures = run(tmp_path / "stress.dat", capsys)
    ready = math.log(20)
    print(f"ready {figures['fast_ready_us']:.4f} us, expected {ready:.4f} us")
    assert figures["fast_ready_us"] == pytest.approx(ready, abs=0.02)
    assert figures["fast_ok_outside_us"] == pytest.approx(ready - 1, abs=0.02)

    # after the dip the bias recovers from half, so within 5% after tau ln 10
    recovered = math.log(10)
    assert figures["dip_ready_us"] == pytest.approx(ready, abs=0.02)
    assert figures["dip_ok_outside_us"] == pytest.approx(ready - 1 + recovered - 0.5, abs=0.03)


def test_flag_high_through_the_dip_counts(tmp_path, capsys):
    taus = {"fast": 1e-6, "slow": 1e-6, "dip": 1e-6}
    first = crossing(*RAMP, 0.0, VDD)
    flags = {case: first + 4e-6 for case in taus}
    stress_file(tmp_path / "stress.dat", taus, flags, flag_in_dip=True)
    figures = run(tmp_path / "stress.dat", capsys)
    second = crossing(DIP[2], DIP[3], 1.0, VDD)
    expected = (second - DIP[0]) * 1e6 + math.log(10)
    print(f"flag high outside the band in the dip {figures['dip_ok_outside_us']:.4f} us, expected {expected:.4f} us")
    assert figures["fast_ok_outside_us"] == pytest.approx(0, abs=0.02)
    assert figures["dip_ok_outside_us"] == pytest.approx(expected, abs=0.03)
    assert figures["ok_outside_us"] == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("order", ["fast_worse", "slow_worse"])
def test_worst_case_in_either_order(tmp_path, capsys, order):
    slow_tau, fast_tau = (0.5e-6, 2e-6) if order == "fast_worse" else (2e-6, 0.5e-6)
    taus = {"fast": fast_tau, "slow": slow_tau, "dip": 0.3e-6}
    first = crossing(*RAMP, 0.0, VDD)
    flags = {case: first for case in taus}
    stress_file(tmp_path / "stress.dat", taus, flags)
    figures = run(tmp_path / "stress.dat", capsys)
    print(f"{order}: ready {figures['ready_us']:.4f} us, flag {figures['ok_outside_us']:.4f} us")
    assert figures["ready_us"] == pytest.approx(2 * math.log(20), abs=0.02)
    assert figures["ok_outside_us"] == pytest.approx(2 * math.log(20), abs=0.02)


def test_bias_that_never_settles_counts_the_whole_window(tmp_path, capsys):
    # a bias swinging 10% either side of its final value is never within the band
    taus = {"fast": 1e-6, "slow": 1e-6, "dip": 1e-6}
    first = crossing(*RAMP, 0.0, VDD)
    stress_file(tmp_path / "stress.dat", taus, {case: first for case in taus})
    names = [name for case in startup_measure.CASES for name in startup_measure.columns_of(case)]
    columns = startup_measure.read_wrdata(tmp_path / "stress.dat", names)
    time = columns["time"]
    swing = np.where(np.floor((time - first) / 0.5e-6) % 2 == 0, 1.1, 0.9)
    columns["i(v.xslow.vprobe)"] = np.where(time > first, -FINAL * swing, 0.0)
    write_columns(tmp_path / "stress.dat", columns)
    figures = run(tmp_path / "stress.dat", capsys)
    print(f"slow ready {figures['slow_ready_us']:.3f} us")
    assert figures["slow_ready_us"] == pytest.approx((END - first) * 1e6, abs=0.02)
    assert figures["ready_us"] == pytest.approx((END - first) * 1e6, abs=0.02)


def test_supply_that_never_reaches_its_range_fails(tmp_path):
    taus = {"fast": 1e-6, "slow": 1e-6, "dip": 1e-6}
    stress_file(tmp_path / "stress.dat", taus, {case: 0 for case in taus})
    columns = startup_measure.read_wrdata(
        tmp_path / "stress.dat", [name for case in startup_measure.CASES for name in startup_measure.columns_of(case)])
    columns["v(vdd_fast)"] = np.zeros_like(columns["time"])
    write_columns(tmp_path / "stress.dat", columns)
    with pytest.raises(SystemExit) as stop:
        startup_measure.main(["--data", str(tmp_path / "stress.dat")])
    assert "never rises" in str(stop.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        startup_measure.main(["--data", str(tmp_path / "startup_stress.dat")])
    assert "no such file" in str(stop.value)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(vdd_fast)\n 0 0\n 1e-6 1.8\n", "no column"),
    (" time v(vdd_fast)\n 0 0\n 1e-6 x\n", "not a row of numbers"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "startup_stress.dat"
    path.write_text(text)
    with pytest.raises(SystemExit) as stop:
        startup_measure.main(["--data", str(path)])
    assert message in str(stop.value)


def test_command_runs_as_a_bench_script(tmp_path):
    taus = {"fast": 1e-6, "slow": 1e-6, "dip": 1e-6}
    first = crossing(*RAMP, 0.0, VDD)
    stress_file(tmp_path / "startup_stress.dat", taus, {case: first + 1e-6 for case in taus})
    result = subprocess.run([sys.executable, "benches/startup_measure.py"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    print(result.stderr)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ready_us"]) == pytest.approx(math.log(20), abs=0.02)
