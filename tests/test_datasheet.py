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
