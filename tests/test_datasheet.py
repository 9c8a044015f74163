# Datasheet readers

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402


def test_values_per_corner():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert datasheet.corner_value(values, "notch", "tt_027C_1v80") == pytest.approx(44.7)
    assert datasheet.corner_value(values, "notch", "ss_n40C_1v62") == pytest.approx(36.1)
    assert datasheet.corner_value(values, "notch", "ff_125C_1v98") is None


def test_three_sigma_band_in_order_whatever_the_file_order():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert datasheet.three_sigma(values, "trip_threshold", "tt_027C_1v80") == (pytest.approx(1.0871), pytest.approx(1.1101))


def test_garbled_and_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_threshold_samples_read_and_refused(tmp_path):
    for index, value in enumerate((1.0950, 1.1010, 1.0990), start=1):
        folder = tmp_path / f"threshold/tt_027C_1v80_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"trip_v = {value}\n")
    assert sorted(datasheet.threshold_samples(tmp_path)) == pytest.approx([1.0950, 1.0990, 1.1010])
    (tmp_path / "threshold/tt_027C_1v80_sample_2/post.log").write_text("measure: no crossing\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.threshold_samples(tmp_path)


def test_model_step_settles_at_the_static_levels():
    from model.inputs import load_design, load_parameters
    params = load_parameters(CASES / "model_typical.json")
    design = load_design(ROOT / "build/design/biquad.json")
    times, values = datasheet.model_step(design, params, 10e-6, periods_after=120, ideal=True, low_time=1.0)
    ideal = dict(offsets=(0.0, 0.0), comparator_offset=0.0, gain_db=300.0, bandwidth=math.inf)
    before = datasheet.build_circuit(design, params, **ideal).v3(1.20)
    # reset moves the divider to its release tap, so V3 settles at the release ratio's level
    after = datasheet.build_circuit(design, params, hold=True, **ideal).v3(1.05)
    assert values[0] == pytest.approx(before, abs=1e-6)
    assert values[-1] == pytest.approx(after, abs=1e-4)
    # the inverting notch moves V3 up when the rail droops
    assert values[-1] > values[0]
    assert np.all(np.diff(times) > 0)


def test_model_step_returns_after_the_recovery():
    from model.inputs import load_design, load_parameters
    params = load_parameters(CASES / "model_typical.json")
    design = load_design(ROOT / "build/design/biquad.json")
    _, values = datasheet.model_step(design, params, 10e-6, periods_after=120)
    release = datasheet.build_circuit(design, params, hold=True).v3(1.20)
    assert values[-1] == pytest.approx(release, abs=1e-4)


# Notch modes

MODEL = {"tt_027C_1v80": {"notch_db": 57.3, "notch_500k_db": 49.6, "notch_2m_db": 72.3, "latency_us": 0.684,
                          "latency_500k_us": 1.059, "latency_2m_us": 0.634, "recovery_us": 0.832,
                          "recovery_500k_us": 1.332, "recovery_2m_us": 0.757},
         "ss_n40C_1v62": {"notch_db": 44.0, "notch_500k_db": 47.5}}


def test_mode_rows_known_answer():
    values = datasheet.read_values(CASES / "datasheet_values_modes.csv")
    rows, missing = datasheet.mode_rows("500k", values, MODEL)
    table = {(row[0], row[2]): row[3:] for row in rows}
    assert table[("Notch at 500 kHz", "model")] == ["49.6 dB", "47.5 dB", ""]
    assert table[("Notch at 500 kHz", "extracted")] == ["41.0 dB", "44.5 dB", ""]
    assert table[("Recovery, 1.40 to 1.05 V", "model")][0] == "1.332 us"
    assert table[("Recovery, 1.40 to 1.05 V", "extracted")] == ["1.344 us", "not run", ""]


def test_missing_transistor_points_are_named():
    values = datasheet.read_values(CASES / "datasheet_values_modes.csv")
    _, missing = datasheet.mode_rows("2m", values, MODEL)
    assert "mode 2m at ss_n40C_1v62: no mode_2m_notch" in missing
    assert "mode 2m at tt_027C_1v80: no mode_2m_latency" in missing
    assert not any("mode_2m_notch" in line and "tt_027C_1v80" in line for line in missing)
    # The default mode's rows run at every corner, those of the other modes at tt and ss.
    _, missing = datasheet.mode_rows("1m", values, MODEL)
    assert "mode 1m at ss_n40C_1v62: no recovery" in missing
    assert "mode 1m at ff_125C_1v98: no notch" in missing
    assert not any("ff_125C_1v98" in line for line in datasheet.mode_rows("500k", values, MODEL)[1])


def test_notch_comparison_in_both_orders():
    values = datasheet.read_values(CASES / "datasheet_values_modes.csv")
    rows = {row[0]: row[1:] for row in datasheet.notch_comparison(values, MODEL)}
    # model above the transistors at tt, below at ss
    assert rows["1 MHz"] == ["57.3 dB", "55.3 dB", "+2.0 dB", "44.0 dB", "46.2 dB", "-2.2 dB"]
    assert rows["500 kHz"][2] == "+8.6 dB" and rows["500 kHz"][5] == "+3.0 dB"
    assert rows["2 MHz"] == ["72.3 dB", "60.2 dB", "+12.1 dB", "not run", "not run", ""]


# Window monitor

def test_window_points_from_the_divider_taps():
    assert datasheet.WINDOW["undervoltage"]["trip"] == pytest.approx(1.100, abs=1e-4)
    assert datasheet.WINDOW["undervoltage"]["release"] == pytest.approx(1.1314, abs=1e-4)
    assert datasheet.WINDOW["overvoltage"]["trip"] == pytest.approx(1.320, abs=1e-4)
    assert datasheet.WINDOW["overvoltage"]["release"] == pytest.approx(1.2913, abs=1e-4)
    rows = {row[0]: row[1:] for row in datasheet.window_rows()}
    assert rows["reset_n"] == ["undervoltage", "36/66", "1.10 V, rail falling", "35/66", "1.13 V, rail rising"]
    assert rows["ov_n"] == ["overvoltage", "90/198", "1.32 V, rail rising", "92/198", "1.29 V, rail falling"]


def window_results(ov_trips=None):
    values = datasheet.read_values(CASES / "datasheet_values_window.csv")
    if ov_trips is None:
        ov_trips = {"tt_027C_1v80": 1.32104, "ss_n40C_1v62": None, "ff_125C_1v98": None}
    rows, missing = datasheet.results_rows(values, {}, {}, {}, ov_trips)
    return {row[0]: row[3:] for row in rows if row[2] == "extracted"}, missing


def test_overvoltage_rows_known_answer():
    table, _ = window_results()
    assert table["Overvoltage latency, one edge"] == ["0.744 us", "0.844 us", ""]
    assert table["False overvoltage trips with ripple"] == ["0", "not run", ""]
    assert table["Undervoltage latency after 1.40 V"] == ["0.842 us", "not run", ""]
    assert table["Overvoltage latency after 0.7 V"] == ["not run", "1.042 us", ""]
    assert table["ov_n hold after the rail leaves 1.40 V"] == ["64 clocks", "64 clocks", ""]
    assert table["OA1 settling to 0.1 %, overvoltage channel"] == ["28.1 ns", "not run", "22.0 ns"]
    assert table["OA2 settling to 0.1 %, overvoltage channel"] == ["33.5 ns", "not run", "not run"]
    assert table["Overvoltage threshold, nominal"] == ["1.3210 V", "not run", "not run"]
    assert table["Supply current, both channels, dividers excluded"] == ["2.21 mA", "", ""]


def test_missing_overvoltage_points_are_named():
    _, missing = window_results()
    assert "overvoltage channel at ss_n40C_1v62: no ov_no_false_trip" in missing
    assert "overvoltage channel at tt_027C_1v80: no ov_recovery_overshoot" in missing
    assert "overvoltage channel at ff_125C_1v98: no settling_opamp2_ov" in missing
    assert "overvoltage channel at ss_n40C_1v62: no ov_threshold run" in missing
    # The bench rows run at tt and ss, so ff is blank and never missing for them.
    assert not any("ff_125C_1v98: no ov_" in line and "ov_threshold" not in line for line in missing)
    assert not any("no ov_latency" in line or "no ov_hold" in line for line in missing)
    assert len(missing) == 8


def test_an_undervoltage_run_marks_every_overvoltage_point():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    rows, missing = datasheet.results_rows(values, {}, {}, {}, {})
    marked = sum(row[3:].count("not run") for row in rows)
    assert marked == len(missing) == 5 * 2 + 2 * 3 + 3


def test_garbled_overvoltage_row_fails():
    with pytest.raises(datasheet.DatasheetError, match=r"garbled\.csv:3: not a number in row 'ov_hold': 'nan'"):
        datasheet.read_values(CASES / "datasheet_values_window_garbled.csv")


def test_ov_thresholds_read_and_refused(tmp_path):
    folder = tmp_path / "ov_threshold/tt_027C_1v80"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("trip_v = 1.32104\n")
    found = datasheet.ov_thresholds(tmp_path)
    assert found == {"tt_027C_1v80": pytest.approx(1.32104), "ss_n40C_1v62": None, "ff_125C_1v98": None}
    (folder / "post.log").write_text("measure: ov_n never falls\n")
    with pytest.raises(datasheet.DatasheetError, match="no trip_v"):
        datasheet.ov_thresholds(tmp_path)
    (folder / "post.log").write_text("trip_v = nan\n")
    with pytest.raises(datasheet.DatasheetError, match="no trip_v"):
        datasheet.ov_thresholds(tmp_path)
    (folder / "post.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.ov_thresholds(tmp_path)


def overvoltage_spec(tmp_path, case="datasheet_overvoltage.dat"):
    folder = tmp_path / "overvoltage/tt_027C_1v80"
    folder.mkdir(parents=True)
    (folder / "overvoltage.dat").write_text((CASES / case).read_text())
    return tmp_path


def test_window_run_keeps_the_plotted_span(tmp_path):
    columns = datasheet.window_run(overvoltage_spec(tmp_path))
    assert columns["time"][0] == pytest.approx(21.0e-6) and columns["time"][-1] == pytest.approx(33.6e-6)
    assert len(columns["time"]) == 10
    assert columns["v(vrail)"][1] == pytest.approx(1.37)
    assert columns["v(ov_n)"][2] == pytest.approx(0.0) and columns["v(reset_n)"][2] == pytest.approx(1.8)


def test_window_run_refuses_missing_garbled_and_short_data(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="overvoltage.dat: no such file"):
        datasheet.window_run(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="not a row of numbers"):
        datasheet.window_run(overvoltage_spec(tmp_path / "garbled", "datasheet_overvoltage_garbled.dat"))
    short = overvoltage_spec(tmp_path / "short")
    path = short / "overvoltage/tt_027C_1v80/overvoltage.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="short of 20.5 to 33.6 us"):
        datasheet.window_run(short)


def test_window_plot_is_a_small_png(tmp_path):
    path = tmp_path / "datasheet_window.png"
    datasheet.plot_window(path, datasheet.window_run(overvoltage_spec(tmp_path)))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000


def test_template_fields_are_those_that_the_script_fills():
    import string
    template = (ROOT / "doc/datasheet.rst.in").read_text()
    fields = {name for _, name, _, _ in string.Formatter().parse(template) if name is not None}
    assert fields == {"run", "window", "results", "results_missing", "samples", "modes", "comparison", "missing",
                      "sample_mean", "sample_sigma", "uv_trip", "uv_release", "ov_trip", "ov_release"}
