# Agreement bench helpers

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_droops(path, times, latencies, vdd=1.8):
    """A rail with droops at the given times and reset_n falling after each by the given latency."""
    time = np.arange(0, times[-1] + 2e-6, 1e-9)
    rail = np.full_like(time, 1.2)
    reset = np.full_like(time, vdd)
    for start, latency in zip(times, latencies):
        edge = (time >= start) & (time < start + agreement.LOW_TIME)
        rail[edge] = np.clip(1.2 - 0.15 * (time[edge] - start) / agreement.EDGE, 1.05, 1.2)
        crossing = start + agreement.EDGE * 2 / 3
        reset[(time >= crossing + latency) & (time < start + agreement.LOW_TIME + 0.5e-6)] = 0.0
    lines = ["time v(vrail) v(reset_n)"] + [f"{t:.12e} {r:.6f} {s:.6f}" for t, r, s in zip(time, rail, reset)]
    path.write_text("\n".join(lines) + "\n")


def write_window(path, times, latencies, steps, ov_latencies, vdd=1.8, ov_low_from=None):
    """The droops of write_droops with overvoltage steps, and ov_n falling after each step's 1.32 V crossing."""
    time = np.arange(0, times[-1] + 2e-6, 1e-9)
    rail = np.full_like(time, 1.2)
    reset = np.full_like(time, vdd)
    ov_n = np.full_like(time, vdd)
    for start, latency in zip(times, latencies):
        edge = (time >= start) & (time < start + agreement.LOW_TIME)
        rail[edge] = np.clip(1.2 - 0.15 * (time[edge] - start) / agreement.EDGE, 1.05, 1.2)
        reset[(time >= start + agreement.EDGE * 2 / 3 + latency) & (time < start + agreement.LOW_TIME + 0.5e-6)] = 0.0
    for start, latency in zip(steps, ov_latencies):
        edge = (time >= start) & (time < start + agreement.STEP_TIME)
        rail[edge] = np.clip(1.2 + 0.17 * (time[edge] - start) / agreement.EDGE, 1.2, 1.37)
        crossing = start + agreement.EDGE * 0.12 / 0.17
        ov_n[(time >= crossing + latency) & (time < start + agreement.STEP_TIME + 6.9e-6)] = 0.0
    if ov_low_from is not None:
        ov_n[time >= ov_low_from] = 0.0
    lines = ["time v(vrail) v(reset_n) v(ov_n)"] + [f"{t:.12e} {r:.6f} {s:.6f} {o:.6f}"
                                                   for t, r, s, o in zip(time, rail, reset, ov_n)]
    path.write_text("\n".join(lines) + "\n")


def test_droop_times_step_25_ns_in_phase():
    times = agreement.droop_times()
    assert len(times) == 4
    phases = [round((time % 100e-9) * 1e9, 3) for time in times]
    assert phases == [0.0, 25.0, 50.0, 75.0]


def test_rail_source_reaches_both_levels():
    text = agreement.rail_source([10e-6])
    assert text.startswith("pwl(0 1.2 1e-05 1.2 1.001e-05 1.05")
    assert text.endswith("1.101e-05 1.2)")


def test_step_times_fill_the_waits_for_release(capsys):
    times = agreement.droop_times()
    steps = agreement.step_times(times)
    with capsys.disabled():
        print("\n  overvoltage steps at " + ", ".join(f"{step * 1e6:.3f}" for step in steps) + " us", end="")
    assert len(steps) == 3
    assert [round((step % 100e-9) * 1e9, 3) for step in steps] == [10.0, 35.0, 60.0]
    for droop, step, following in zip(times, steps, times[1:]):
        assert step - (droop + agreement.LOW_TIME + agreement.EDGE) == pytest.approx(2e-6, abs=1e-12)
        assert following - (step + agreement.STEP_TIME + agreement.EDGE) > 4e-6


def test_rail_source_with_steps_known_answer():
    text = agreement.rail_source([10e-6, 18.325e-6], [13.01e-6])
    assert text == ("pwl(0 1.2 1e-05 1.2 1.001e-05 1.05 1.1e-05 1.05 1.101e-05 1.2 "
                    "1.301e-05 1.2 1.302e-05 1.37 1.401e-05 1.37 1.402e-05 1.2 "
                    "1.8325e-05 1.2 1.8335e-05 1.05 1.9325e-05 1.05 1.9335e-05 1.2)")
    assert agreement.rail_source([10e-6, 18.325e-6], []) == agreement.rail_source([10e-6, 18.325e-6])


def test_rail_source_refuses_a_step_inside_a_droop():
    with pytest.raises(agreement.BenchError, match="overlap"):
        agreement.rail_source([10e-6], [10.5e-6])
    with pytest.raises(agreement.BenchError, match="after the last droop"):
        agreement.droop_deck("header.spice", "cells.spice", "./reset_hold.vvp", [10e-6, 18e-6], [18.5e-6])


def test_transistor_latencies_known_answer(tmp_path):
    times = agreement.droop_times()
    wanted = [0.60e-6, 0.70e-6, 0.65e-6, 0.75e-6]
    write_droops(tmp_path / "a.dat", times, wanted)
    found = agreement.transistor_latencies(tmp_path / "a.dat", 1.8, times)
    assert found == pytest.approx([value * 1e6 for value in wanted], abs=2e-3)


def test_transistor_latencies_refuse_a_reset_still_low(tmp_path):
    times = agreement.droop_times()
    write_droops(tmp_path / "a.dat", times, [0.6e-6] * 4)
    text = (tmp_path / "a.dat").read_text().splitlines()
    # hold reset_n low for the whole run
    rows = [text[0]] + [" ".join(line.split()[:2] + ["0.0"]) for line in text[1:]]
    (tmp_path / "a.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError):
        agreement.transistor_latencies(tmp_path / "a.dat", 1.8, times)


def test_overvoltage_latencies_known_answer(tmp_path):
    times = agreement.droop_times()
    steps = agreement.step_times(times)
    wanted = [0.30e-6, 0.60e-6, 0.45e-6]
    write_window(tmp_path / "a.dat", times, [0.65e-6] * 4, steps, wanted)
    found = agreement.overvoltage_latencies(tmp_path / "a.dat", 1.8, steps)
    assert found == pytest.approx([value * 1e6 for value in wanted], abs=2e-3)
    assert agreement.transistor_latencies(tmp_path / "a.dat", 1.8, times) == pytest.approx([0.65] * 4, abs=2e-3)


def test_overvoltage_latencies_refuse_an_ov_n_still_low(tmp_path):
    times = agreement.droop_times()
    steps = agreement.step_times(times)
    write_window(tmp_path / "a.dat", times, [0.65e-6] * 4, steps, [0.5e-6] * 3, ov_low_from=steps[1] - 1e-6)
    with pytest.raises(measure.MeasureError, match="ov_n was already low"):
        agreement.overvoltage_latencies(tmp_path / "a.dat", 1.8, steps)


def test_overvoltage_latencies_refuse_a_rail_without_steps(tmp_path):
    times = agreement.droop_times()
    write_droops(tmp_path / "a.dat", times, [0.6e-6] * 4)
    with pytest.raises(measure.MeasureError, match="no column v\\(ov_n\\)"):
        agreement.overvoltage_latencies(tmp_path / "a.dat", 1.8, agreement.step_times(times))
    write_window(tmp_path / "b.dat", times, [0.65e-6] * 4, [], [])
    with pytest.raises(measure.MeasureError):
        agreement.overvoltage_latencies(tmp_path / "b.dat", 1.8, agreement.step_times(times))


@pytest.mark.parametrize("name, message", [
    ("agreement_window_garbled.dat", "not a row of numbers"),
    ("agreement_window_short.dat", "3 columns, the header has 4"),
])
def test_overvoltage_latencies_refuse_a_garbled_file(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        agreement.overvoltage_latencies(CASES / name, 1.8, [13.01e-6])


def test_error_pct_known_answer_both_orders():
    assert agreement.error_pct([0.66] * 4, [0.60] * 4) == pytest.approx(10.0)
    assert agreement.error_pct([0.54] * 4, [0.60] * 4) == pytest.approx(10.0)
    assert agreement.error_pct([0.60] * 4, [0.66] * 4) == pytest.approx(100 * 0.06 / 0.66)


def test_error_pct_averages_the_edges():
    assert agreement.error_pct([0.6, 0.7, 0.8, 0.9], [0.9, 0.8, 0.7, 0.6]) == pytest.approx(0.0)


def test_error_pct_refuses_unequal_counts():
    with pytest.raises(agreement.BenchError):
        agreement.error_pct([0.6, 0.7], [0.6, 0.7, 0.8])


def test_parse_figures_and_garbled_value():
    assert agreement.parse_figures("progress\nnotch_db = 61.5\nlatency_us = 0.68\n") == {"notch_db": 61.5, "latency_us": 0.68}
    with pytest.raises(agreement.BenchError):
        agreement.parse_figures("notch_db = sixty\n")


def test_subcircuit_found_and_missing(tmp_path):
    text = agreement.subcircuit(ROOT / "netlist/nag_droop.spice", "nag_droop")
    assert text.startswith(".subckt nag_droop") and text.rstrip().endswith(".ends nag_droop")
    with pytest.raises(agreement.BenchError):
        agreement.subcircuit(ROOT / "netlist/nag_droop.spice", "no_such_cell")


def test_deck_holds_the_fixture_without_includes():
    deck = agreement.droop_deck("header.spice", "cells.spice", "./reset_hold.vvp", agreement.droop_times())
    assert deck.count(".include") == 2
    assert "./reset_hold.vvp" in deck and "$ROOT" not in deck
    assert "xdut vrail vref clk por_n notch_sel1 notch_sel0 reset_n ov_n vdd 0 nag_droop" in deck
    assert ".subckt nag_droop vrail vref clk por_n notch_sel1 notch_sel0 reset_n ov_n vdd vss" in deck


def test_deck_steps_the_rail_and_writes_ov_n():
    times = agreement.droop_times()
    deck = agreement.droop_deck("header.spice", "cells.spice", "./reset_hold.vvp", times, agreement.step_times(times))
    source = next(line for line in deck.splitlines() if line.startswith("vrail vrail_in 0 "))
    assert source.count(" 1.37") == 6 and source.count(" 1.05") == 8
    assert "wrdata agreement.dat v(vrail) v(reset_n) v(ov_n)" in deck
    assert "tran 1n 3.6175e-05" in deck


def test_deck_runs_the_default_mode():
    # notch_sel 00 selects the 1 MHz notch that the model's latency_edge figures describe.
    deck = agreement.droop_deck("header.spice", "cells.spice", "./reset_hold.vvp", agreement.droop_times())
    selects = [line for line in deck.splitlines() if line.startswith(".param select1=")]
    assert selects[-1] == ".param select1=0 select0=0"
    assert deck.rindex(selects[-1]) > deck.index("xdut vrail")
    assert "bselect1 notch_sel1 0 v={select1*v(vdd)}" in deck
    assert "bselect0 notch_sel0 0 v={select0*v(vdd)}" in deck
