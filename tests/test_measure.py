"""Bench measurement tests"""

import math
import pathlib
import sys

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

VDD = 1.8
STEP = 0.1e-9


def clock(time, period=100e-9, delay=50e-9):
    return np.where(((time - delay) % period) < period / 2, VDD, 0.0) * (time >= delay)


def test_crossings_direction_and_place():
    time = np.arange(0.05e-6, 2e-6, STEP)
    wave = np.sin(2 * np.pi * 1e6 * time)
    rising = measure.crossings(time, wave, 0.0, +1)
    falling = measure.crossings(time, wave, 0.0, -1)
    assert rising == pytest.approx([1e-6], abs=1e-10)
    assert falling == pytest.approx([0.5e-6, 1.5e-6], abs=1e-10)


def test_latency_known_answer():
    time = np.arange(0, 3e-6, STEP)
    rail = np.where(time < 1e-6, 1.2, 1.05)
    rail[(time >= 1e-6) & (time < 1.01e-6)] = 1.2 - 15 * (time[(time >= 1e-6) & (time < 1.01e-6)] - 1e-6) * 1e6
    reset_n = np.where(time < 1.7e-6, VDD, 0.0)
    value = measure.latency_us(time, rail, reset_n, VDD)
    assert value == pytest.approx(0.7 - 0.00667, abs=0.002)


def test_latency_fails_when_already_asserted():
    time = np.arange(0, 3e-6, STEP)
    rail = np.where(time < 1e-6, 1.2, 1.05)
    reset_n = np.where(time < 0.5e-6, VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.latency_us(time, rail, reset_n, VDD)


def test_trips_counts_falls_in_window():
    time = np.arange(0, 10e-6, STEP)
    reset_n = np.full_like(time, VDD)
    for start in (3e-6, 5e-6, 7e-6):
        reset_n[(time >= start) & (time < start + 0.5e-6)] = 0.0
    assert measure.trips(time, reset_n, VDD, 2e-6, 9e-6) == 3
    assert measure.trips(time, reset_n, VDD, 4e-6, 9e-6) == 2


def test_trips_fails_when_low_at_start():
    time = np.arange(0, 10e-6, STEP)
    reset_n = np.where(time < 5e-6, 0.0, VDD)
    with pytest.raises(measure.MeasureError):
        measure.trips(time, reset_n, VDD, 2e-6, 9e-6)


def release_wave(time, clk, low_edges):
    """below falls before an edge, reset_n rises after the last of 'low_edges' edges sampling it low."""
    edges = measure.crossings(time, clk, VDD / 2, +1)
    below = np.full_like(time, VDD)
    reset_n = np.zeros_like(time)
    start = 3
    for count in low_edges:
        below_low = edges[start] - 30e-9
        release = edges[start + count - 1] + 5e-9
        below[time >= below_low] = 0.0
        reset_n[time >= release] = VDD
        back = edges[start + count + 5] - 30e-9
        below[time >= back] = VDD
        reset_n[time >= back + 60e-9] = 0.0
        start += count + 10
    # leave the last release standing
    below[time >= back] = 0.0
    reset_n[time >= back + 60e-9] = VDD
    return below, reset_n


def test_hold_clocks_counts_the_last_release():
    time = np.arange(0, 20e-6, STEP)
    clk = clock(time)
    edges = measure.crossings(time, clk, VDD / 2, +1)
    below = np.where(time < edges[5] - 30e-9, VDD, 0.0)
    for count in (63, 64, 65):
        reset_n = np.where(time < edges[5 + count - 1] + 5e-9, 0.0, VDD)
        assert measure.hold_clocks(time, clk, below, reset_n, VDD) == count


def test_hold_clocks_takes_the_last_in_either_order():
    time = np.arange(0, 40e-6, STEP)
    clk = clock(time)
    edges = measure.crossings(time, clk, VDD / 2, +1)

    def two_releases(first, second):
        below = np.full_like(time, VDD)
        reset_n = np.zeros_like(time)
        below[(time > edges[2] - 30e-9) & (time < edges[2 + first + 3] - 30e-9)] = 0.0
        reset_n[(time > edges[2 + first - 1] + 5e-9) & (time < edges[2 + first + 3])] = VDD
        begin = 2 + first + 10
        below[time > edges[begin] - 30e-9] = 0.0
        reset_n[time > edges[begin + second - 1] + 5e-9] = VDD
        return below, reset_n

    below, reset_n = two_releases(10, 64)
    assert measure.hold_clocks(time, clk, below, reset_n, VDD) == 64
    below, reset_n = two_releases(64, 10)
    assert measure.hold_clocks(time, clk, below, reset_n, VDD) == 10


def test_trip_voltage_on_a_ramp():
    time = np.arange(0, 20e-6, STEP)
    rail = 1.14 - 2e3 * time
    reset_n = np.where(time < 12e-6, VDD, 0.0)
    assert measure.trip_voltage(time, rail, reset_n, VDD, 1e-6) == pytest.approx(1.116, abs=1e-4)


def monitor_case(release_early=False):
    time = np.arange(0, 50e-6, 1e-9)
    reset_n = np.zeros_like(time)
    reset_n[(time > 20e-6) & (time < 24.7e-6)] = VDD
    if release_early:
        reset_n[(time > 34e-6) & (time < 35e-6)] = VDD
    reset_n[time > 43e-6] = VDD
    events = {"rail_up": 12e-6, "droop": 24e-6, "recover_high": 36e-6, "end": 50e-6}
    return time, reset_n, events


def test_monitor_works_in_order():
    time, reset_n, events = monitor_case()
    assert measure.monitor_works(time, reset_n, VDD, events) == 1


def test_monitor_fails_on_release_between_thresholds():
    time, reset_n, events = monitor_case(release_early=True)
    assert measure.monitor_works(time, reset_n, VDD, events) == 0


def notch_filter(zero_shift):
    """The target's poles with the notch moved by zero_shift, DC gain 4, inverting."""
    theta = 2 * np.pi * 0.1 * (1 + zero_shift)
    numerator = np.array([1.0, -2 * math.cos(theta), 1.0])
    denominator = np.array([1.0, -1.488, 0.621])
    numerator *= 4 * denominator.sum() / numerator.sum()
    return -numerator, denominator


def sampled_response(zero_shift):
    rate = measure.CLOCK_HZ
    instants = np.arange(0, 30e-6, 1 / rate)
    rail = np.where(instants < 4e-6, 0.0, 0.03)
    amplitude = 0.05
    sine = instants >= 8e-6
    rail[sine] = amplitude * np.sin(2 * np.pi * measure.NOTCH_HZ * instants[sine])
    numerator, denominator = notch_filter(zero_shift)
    values = 0.6 + signal.lfilter(numerator, denominator, rail)
    windows = [(2e-6, 4e-6, 0.0), (6e-6, 8e-6, 0.03)]
    return measure.attenuation_db(instants, values, windows, (12e-6, 30e-6), rail_amplitude=amplitude)


def analytic_attenuation(zero_shift):
    numerator, denominator = notch_filter(zero_shift)
    _, at_notch = signal.freqz(numerator, denominator, worN=[2 * np.pi * 0.1])
    return 20 * math.log10(4 / abs(at_notch[0]))


def test_attenuation_known_answer_for_two_percent_zero_error():
    value = sampled_response(0.02)
    print(f"zero shifted 2%: {value:.2f} dB")
    assert value == pytest.approx(analytic_attenuation(0.02), abs=0.3)
    assert 33 < value < 37


def test_attenuation_tracks_zero_error_both_ways():
    one = sampled_response(0.01)
    two = sampled_response(-0.02)
    print(f"zero shifted 1%: {one:.2f} dB, -2%: {two:.2f} dB")
    assert one > two + 4


def test_attenuation_rejects_partial_periods():
    instants = np.arange(0, 10e-6, 1e-7)
    values = np.zeros_like(instants)
    with pytest.raises(measure.MeasureError):
        measure.attenuation_db(instants, values, [(0, 1e-6, 0.0), (1e-6, 2e-6, 0.1)], (2e-6, 7.5e-6), rail_amplitude=0.05)


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "bench.dat"
    path.write_text(" time v(reset_n)\n 0 0\n 1e-9 1.8\n 2e-9 1.8\n")
    columns = measure.read_wrdata(path, ["v(reset_n)"])
    assert columns["v(reset_n)"].tolist() == [0, 1.8, 1.8]


@pytest.mark.parametrize("text", ["", " time v(reset_n)\n 0 0\n 1e-9 x\n", " time v(reset_n)\n 0 0 0\n 1 1 1\n", " time other\n 0 0\n 1 1\n"])
def test_read_wrdata_rejects_garbled_input(tmp_path, text):
    path = tmp_path / "bench.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(reset_n)"])


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", ["v(reset_n)"])


def test_command_line_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(["droop", "--events", "droop=1e-6"])
    assert "no such file" in str(stop.value)


def write_core_run(path, sine_gain):
    time = np.arange(0, 20e-6, 2e-9)
    fire = np.where((time % 100e-9) >= 50e-9, 1.8, 0.0)
    level = np.where(time < 5e-6, 0.0, 0.03)
    v3 = 0.6 - 4 * level
    sine = time >= 8e-6
    v3[sine] = 0.6 - 4 * 0.03 + sine_gain * 0.02 * np.sin(2 * np.pi * 1e6 * time[sine])
    rows = "\n".join(f" {t:.9e} {v:.9e} {f:.3e}" for t, v, f in zip(time, v3, fire))
    path.write_text(" time v(v3) v(fire)\n" + rows + "\n")


@pytest.mark.parametrize("sine_gain, expected", [(0.04, 40.0), (0.4, 20.0)])
def test_core_command_known_answer(tmp_path, monkeypatch, capsys, sine_gain, expected):
    write_core_run(tmp_path / "core.dat", sine_gain)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["core", "--events", "dc1_start=3e-6,dc1_stop=5e-6,dc1_v=0,dc2_start=6e-6,dc2_stop=8e-6,dc2_v=0.03,"
                  "sine_start=10e-6,sine_stop=18e-6,sine_amplitude=0.02"])
    printed = capsys.readouterr().out
    value = float(printed.split("attenuation_db =")[1])
    assert value == pytest.approx(expected, abs=0.05)


def test_core_command_fails_on_notch_columns(tmp_path, monkeypatch):
    (tmp_path / "core.dat").write_text(" time v(xdut.v3) v(xdut.fire)\n 0 0.6 0\n 1e-9 0.6 1.8\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(["core", "--events", "dc1_start=0"])
    assert "no column v(v3)" in str(stop.value)


def dip_waves(reset_high_from=None):
    """A 1.8 V supply dipping to 1.0 V from 2 to 4 us, the rail at 1.2 V, reset_n high."""
    time = np.arange(0, 10e-6, 1e-9)
    supply = np.interp(time, [0, 2e-6, 2.1e-6, 4e-6, 4.1e-6, 10e-6], [1.8, 1.8, 1.0, 1.0, 1.8, 1.8])
    rail = np.full_like(time, 1.2)
    reset_n = supply.copy()
    return time, supply, rail, reset_n


def test_unsafe_counts_reset_high_in_a_dip():
    time, supply, rail, reset_n = dip_waves()
    # supply under 1.45 V from 2.044 to 4.056 us
    assert measure.unsafe_us(time, supply, rail, reset_n, 1e-6) == pytest.approx(2.0125, abs=0.005)
    reset_n[(time > 2.5e-6) & (time < 9e-6)] = 0.0
    assert measure.unsafe_us(time, supply, rail, reset_n, 1e-6) == pytest.approx(0.456, abs=0.005)


def test_unsafe_counts_a_low_rail_only_after_the_allowed_time():
    time, supply, rail, reset_n = dip_waves()
    supply[:] = 1.8
    reset_n[:] = 1.8
    rail[time >= 5e-6] = 1.05
    assert measure.unsafe_us(time, supply, rail, reset_n, 1e-6) == pytest.approx(3.5, abs=0.005)
    reset_n[time >= 6.4e-6] = 0.0
    assert measure.unsafe_us(time, supply, rail, reset_n, 1e-6) == pytest.approx(0.0, abs=1e-9)
    reset_n[time >= 6.6e-6] = 0.0
    reset_n[(time >= 6.4e-6) & (time < 6.6e-6)] = 1.8
    assert measure.unsafe_us(time, supply, rail, reset_n, 1e-6) == pytest.approx(0.1, abs=0.005)


def test_unsafe_reads_high_against_the_supply_of_the_moment():
    time, supply, rail, reset_n = dip_waves()
    # 0.6 V is high below a 1.2 V supply (2.075 to 4.025 us) and low above it
    reset_n[:] = 0.6
    reset_n[time < 1.5e-6] = 1.8
    assert measure.unsafe_us(time, supply, rail, reset_n, 1e-6) == pytest.approx(1.95, abs=0.005)


def test_unsafe_fails_when_low_at_start_or_outside():
    time, supply, rail, reset_n = dip_waves()
    reset_n[:] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.unsafe_us(time, supply, rail, reset_n, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.unsafe_us(time, supply, rail, supply, 11e-6)


def test_release_after_supply_known_answer():
    time, supply, rail, reset_n = dip_waves()
    reset_n[(time > 2.5e-6) & (time < 9e-6)] = 0.0
    # supply back through 1.62 V at 4.0775 us
    assert measure.release_after_supply_us(time, supply, reset_n, 3e-6, 1.62) == pytest.approx(4.9225, abs=0.002)
    reset_n[(time > 2.5e-6) & (time < 9.5e-6)] = 0.0
    assert measure.release_after_supply_us(time, supply, reset_n, 3e-6, 1.62) == pytest.approx(5.4225, abs=0.002)
    reset_n[time > 2.5e-6] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.release_after_supply_us(time, supply, reset_n, 3e-6, 1.62)


def test_dip_command_known_answer_and_missing_column(tmp_path, monkeypatch, capsys):
    time, supply, rail, reset_n = dip_waves()
    reset_n[(time > 2.5e-6) & (time < 9e-6)] = 0.0
    rows = "\n".join(f" {t:.9e} {s:.6e} {r:.6e} {n:.6e}" for t, s, r, n in zip(time, supply, rail, reset_n))
    (tmp_path / "dip.dat").write_text(" time v(vdd) v(vrail) v(reset_n)\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["dip", "--events", "count_start=1e-6,dip=2e-6"])
    printed = capsys.readouterr().out
    assert float(printed.split("unsafe_us =")[1].split()[0]) == pytest.approx(0.456, abs=0.005)
    assert float(printed.split("release_us =")[1].split()[0]) == pytest.approx(4.9225, abs=0.002)
    (tmp_path / "dip.dat").write_text(" time v(vdd) v(reset_n)\n 0 1.8 1.8\n 1e-9 1.8 1.8\n")
    with pytest.raises(SystemExit) as stop:
        measure.main(["dip", "--events", "count_start=1e-6,dip=2e-6"])
    assert "no column v(vrail)" in str(stop.value)


# Notch mode bench

MODE_EVENTS = ("slow=1,fast=0,rate=500e3,count_start=10.5e-6,count_stop=20.5e-6,droop=21e-6,dc1_start=25e-6,"
               "dc1_stop=26e-6,dc1_v=1.05,sine_start=31.5e-6,sine_stop=35.5e-6,sine_v=1.09,sine_amplitude=0.05,"
               "recovery=43.5e-6")


def write_mode_run(path, latency=0.8e-6, recovery=1.2e-6, sine_gain=0.04, trips=(), slow=VDD, fast=0.0):
    """A 500 kHz mode run with known answers: DC gain 2 V/V from the rail to V3, and
    the sine at the rate seen at sine_gain of that."""
    time = np.arange(0, 45.1e-6, 2e-9)
    rail = np.interp(time, [0, 21e-6, 21.01e-6, 26e-6, 26.01e-6, 35.5e-6, 35.51e-6, 43.5e-6, 43.51e-6, 45.1e-6],
                     [1.2, 1.2, 1.05, 1.05, 1.09, 1.09, 1.4, 1.4, 1.05, 1.05])
    crossing = 21e-6 + 10e-9 * (0.1 / 0.15)
    back = 43.5e-6 + 10e-9 * (0.3 / 0.35)
    reset_n = np.where((time < 8e-6) | ((time > crossing + latency) & (time < 42e-6)) | (time > back + recovery),
                       0.0, VDD)
    for start in trips:
        reset_n[(time >= start) & (time < start + 0.3e-6)] = 0.0
    v3 = 0.6 - 2 * (rail - 1.2)
    sine = (time > 26e-6) & (time < 35.5e-6)
    v3[sine] = 0.6 - 2 * (1.09 - 1.2) + 2 * sine_gain * 0.05 * np.sin(2 * np.pi * 500e3 * (time[sine] - 26e-6))
    fire = np.where((time % 100e-9) >= 50e-9, VDD, 0.0)
    rows = "\n".join(f" {t:.9e} {r:.6e} {n:.3e} {v:.9e} {f:.3e} {slow:.3e} {fast:.3e}"
                     for t, r, n, v, f in zip(time, rail, reset_n, v3, fire))
    path.write_text(" time v(vrail) v(reset_n) v(xdut.v3) v(xdut.fire) v(xdut.slow) v(xdut.fast)\n" + rows + "\n")


def mode_command(tmp_path, monkeypatch, capsys, **run):
    write_mode_run(tmp_path / "mode.dat", **run)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["mode", "--events", MODE_EVENTS])
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


@pytest.mark.parametrize("latency, recovery", [(0.8e-6, 1.2e-6), (1.3e-6, 0.6e-6)])
def test_mode_command_known_answers(tmp_path, monkeypatch, capsys, latency, recovery):
    figures = mode_command(tmp_path, monkeypatch, capsys, latency=latency, recovery=recovery)
    print(figures)
    assert figures["trips"] == 0
    assert figures["latency_us"] == pytest.approx(latency * 1e6, abs=0.005)
    assert figures["recovery_us"] == pytest.approx(recovery * 1e6, abs=0.005)
    assert figures["notch_db"] == pytest.approx(20 * math.log10(1 / 0.04), abs=0.1)
    assert figures["ripple_v3_mean_v"] == pytest.approx(0.6, abs=1e-6)


def test_mode_command_counts_trips(tmp_path, monkeypatch, capsys):
    figures = mode_command(tmp_path, monkeypatch, capsys, trips=(12e-6, 15e-6))
    assert figures["trips"] == 2


def test_mode_command_refuses_the_wrong_mode(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        mode_command(tmp_path, monkeypatch, capsys, slow=0.0, fast=VDD)
    assert "mode line slow is not high" in str(stop.value)


def test_mode_command_fails_without_mode_lines(tmp_path, monkeypatch):
    (tmp_path / "mode.dat").write_text(" time v(vrail) v(reset_n) v(xdut.v3) v(xdut.fire)\n 0 1.2 0 0.6 0\n 1e-9 1.2 0 0.6 1.8\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(["mode", "--events", MODE_EVENTS])
    assert "no column v(xdut.slow)" in str(stop.value)


# Overvoltage bench

OV_EVENTS = "count_start=10.5e-6,count_stop=20.5e-6,step=21e-6,droop=24e-6,overshoot=32e-6"


def write_overvoltage_run(path, latency=0.7e-6, recovery_droop=0.8e-6, recovery_overshoot=0.9e-6, trips=(),
                          ov_low_at_start=False, hold_edges=64, end=33.6e-6):
    """An overvoltage run with known answers on the schedule of benches/overvoltage.sp."""
    time = np.arange(0, end, 2e-9)
    rail = np.interp(time, [0, 21e-6, 21.01e-6, 22.5e-6, 22.51e-6, 24e-6, 24.01e-6, 25e-6, 25.01e-6, 32e-6, 32.01e-6, 40e-6],
                     [1.2, 1.2, 1.37, 1.37, 1.4, 1.4, 1.05, 1.05, 0.7, 0.7, 1.37, 1.37])
    up = 21e-6 + 10e-9 * (0.12 / 0.17)
    down = 24e-6 + 10e-9 * (0.30 / 0.35)
    again = 32e-6 + 10e-9 * (0.62 / 0.67)
    clk = clock(time)
    edges = measure.crossings(time, clk, VDD / 2, +1)

    # above high from the latency until 0.7 us after the fall, then ov_n released at the hold_edges-th clean edge
    above = np.where((time > up + latency - 60e-9) & (time < 24.7e-6), VDD, 0.0)
    clean = edges[edges > 24.7e-6]
    release = clean[hold_edges - 1] + 5e-9 if len(clean) >= hold_edges else end + 1
    ov_n = np.where((time < 8e-6) | ((time > up + latency) & (time < release)) | (time > again + recovery_overshoot),
                    0.0, VDD)
    if ov_low_at_start:
        ov_n[time < 12e-6] = 0.0
    for start in trips:
        ov_n[(time >= start) & (time < start + 0.3e-6)] = 0.0
    reset_n = np.where((time < 8e-6) | (time > down + recovery_droop), 0.0, VDD)
    rows = "\n".join(f" {t:.9e} {r:.6e} {n:.3e} {o:.3e} {c:.3e} {a:.3e}"
                     for t, r, n, o, c, a in zip(time, rail, reset_n, ov_n, clk, above))
    path.write_text(" time v(vrail) v(reset_n) v(ov_n) v(clk) v(xdut.above)\n" + rows + "\n")


def overvoltage_command(tmp_path, monkeypatch, capsys, **run):
    write_overvoltage_run(tmp_path / "overvoltage.dat", **run)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["overvoltage", "--events", OV_EVENTS])
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


@pytest.mark.parametrize("latency, droop, overshoot", [(0.7e-6, 0.8e-6, 1.1e-6), (1.2e-6, 0.5e-6, 0.6e-6)])
def test_overvoltage_command_known_answers(tmp_path, monkeypatch, capsys, latency, droop, overshoot):
    figures = overvoltage_command(tmp_path, monkeypatch, capsys, latency=latency, recovery_droop=droop,
                                  recovery_overshoot=overshoot)
    print(figures)
    assert figures["trips"] == 0
    assert figures["latency_us"] == pytest.approx(latency * 1e6, abs=0.005)
    assert figures["recovery_droop_us"] == pytest.approx(droop * 1e6, abs=0.005)
    assert figures["recovery_overshoot_us"] == pytest.approx(overshoot * 1e6, abs=0.005)
    assert figures["hold_clocks"] == 64


def test_overvoltage_command_counts_trips_and_hold(tmp_path, monkeypatch, capsys):
    figures = overvoltage_command(tmp_path, monkeypatch, capsys, trips=(12e-6, 15e-6, 18e-6), hold_edges=65)
    assert figures["trips"] == 3
    assert figures["hold_clocks"] == 65


def test_overvoltage_command_counts_an_output_low_at_the_start(tmp_path, monkeypatch, capsys):
    # the deck stops early in this case, so the run ends just after the count starts
    figures = overvoltage_command(tmp_path, monkeypatch, capsys, ov_low_at_start=True, end=10.6e-6)
    assert figures == {"trips": 1}


def test_overvoltage_command_fails_without_its_columns(tmp_path, monkeypatch):
    (tmp_path / "overvoltage.dat").write_text(" time v(vrail) v(reset_n) v(clk)\n 0 1.2 0 0\n 1e-9 1.2 0 1.8\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(["overvoltage", "--events", OV_EVENTS])
    assert "no column v(ov_n)" in str(stop.value)


def test_overvoltage_command_fails_on_a_run_cut_short(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        overvoltage_command(tmp_path, monkeypatch, capsys, end=30e-6)
    assert "no edge after" in str(stop.value) or "never rises" in str(stop.value)
