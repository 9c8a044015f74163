"""Notch residual measurement tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import notch_residual  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 0.25e-9
PERIOD = 100e-9
OMEGA = 2 * math.pi * 1e6
TAP = 0.02
SUM2_LAG = 2e-9
V3_RESIDUAL = 1e-3
FIRE_DELAY = 0.5e-9
LEAD = 2e-9


def clock(time, rise, fall):
    offset = time % PERIOD
    return np.where((offset >= rise) & (offset < fall), VDD, 0.0)


def sine(time, amplitude, degrees=0.0):
    return amplitude * np.sin(OMEGA * (time - notch_residual.SINE_START) + math.radians(degrees))


def node_columns(time):
    """Phase 1 from 50 to 96 ns of each period, p1e falling LEAD earlier, fire FIRE_DELAY after p1.

    The tap carries TAP, sum2 lags it by SUM2_LAG as a quadrature error, and V3 carries
    V3_RESIDUAL at -100 degrees. Every bottom plate follows its node within 5 uV.
    """
    tap = 0.6 + sine(time, TAP)
    v3 = 0.42 + sine(time, V3_RESIDUAL, -100)
    out1 = 0.4 + sine(time, 0.01, 30)
    phase2 = clock(time, 0, 47e-9) > 0
    return {
        "time": time,
        "v(xdut.v3)": v3,
        "v(xdut.fire)": clock(time, 96e-9 + FIRE_DELAY, 100e-9) + clock(time, 0, 50e-9 - 1e-9),
        "v(xdut.p1)": clock(time, 50e-9, 96e-9),
        "v(xdut.p1e)": clock(time, 50e-9, 96e-9 - LEAD),
        "v(xdut.p2)": clock(time, 0, 47e-9),
        "v(xdut.tap)": tap,
        "v(xdut.xcore.sum1)": np.full_like(time, 0.6),
        "v(xdut.xcore.sum2)": 0.6 + sine(time, TAP * OMEGA * SUM2_LAG, 90),
        "v(xdut.xcore.out1)": out1,
        "v(xdut.xcore.xnet.fa_bot)": np.where(phase2, out1 - 5e-6, v3 + 4e-6),
        "v(xdut.xcore.xnet.c_bot)": v3 - 3e-6,
        "v(xdut.xcore.xnet.g_bot)": tap + 2e-6,
    }


def write_columns(path, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<26}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def run(path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    notch_residual.main(["--data", str(path)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture
def node_file(tmp_path):
    time = np.arange(0, 24e-6, STEP)
    path = tmp_path / "notch_nodes.dat"
    write_columns(path, node_columns(time))
    return path


def test_phasor_known_answer():
    instants = np.arange(15.5e-6, 23.5e-6, 100e-9) + 96e-9
    values = 0.4 + sine(instants, 2e-3, 35)
    found = notch_residual.phasor(instants, values)
    assert abs(found) == pytest.approx(2e-3, rel=1e-6)
    assert math.degrees(np.angle(found)) == pytest.approx(35, abs=1e-4)


def test_node_figures_known_answer(node_file, monkeypatch, capsys):
    figures = run(node_file, monkeypatch, capsys)
    print(figures)
    assert figures["tap_mv"] == pytest.approx(TAP * 1e3, rel=1e-3)
    assert figures["v3_residual_mv"] == pytest.approx(V3_RESIDUAL * 1e3, rel=1e-3)
    assert figures["v3_residual_deg"] == pytest.approx(-100, abs=0.1)
    assert figures["sum2_residual_deg"] == pytest.approx(90, abs=0.1)
    assert figures["sum2_lag_ns"] == pytest.approx(SUM2_LAG * 1e9, rel=1e-3)
    assert figures["fire_after_p1_ns"] == pytest.approx(FIRE_DELAY * 1e9, abs=STEP * 1e9)
    assert figures["early_lead_ns"] == pytest.approx(LEAD * 1e9, abs=STEP * 1e9)
    assert figures["plate_error_uv"] == pytest.approx(5, abs=0.01)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        notch_residual.main(["--data", str(tmp_path / "notch_nodes.dat")])
    assert "no such file" in str(stop.value)


def test_garbled_file_fails(tmp_path, monkeypatch):
    path = tmp_path / "notch_nodes.dat"
    path.write_text(" time v(xdut.v3)\n 0 0.4\n 1e-9 nan\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        notch_residual.main(["--data", str(path)])
    assert "not finite" in str(stop.value)


def test_stopped_clock_fails(tmp_path, monkeypatch):
    time = np.arange(0, 24e-6, STEP)
    columns = node_columns(time)
    columns["v(xdut.fire)"] = np.zeros_like(time)
    write_columns(tmp_path / "notch_nodes.dat", columns)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        notch_residual.main(["--data", str(tmp_path / "notch_nodes.dat")])
    assert "no edge" in str(stop.value)


def test_too_few_samples_fail():
    with pytest.raises(MeasureError, match="too few"):
        notch_residual.phasor(np.array([1e-6, 2e-6]), np.array([0.0, 1.0]))
