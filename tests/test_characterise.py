# Tests of the block characterisation

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import characterise
from model.characterise import CharacteriseError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"characterise_{name}").read_text()


def model_case(name):
    return (CASES / f"model_{name}").read_text()


# figures printed by ngspice

def test_offsets_log_known_answer():
    figures = characterise.parse_comparator_search(case("offsets.log"), "offsets")
    assert figures["divider_trip_ratio"] == pytest.approx(0.54315271718, rel=1e-9)
    assert figures["opamp_offset_v"] == pytest.approx(-1.477940736e-3, rel=1e-9)
    assert figures["capacitor_unit_f"] == pytest.approx(1.9998285827e-13, rel=1e-9)
    assert figures["comparator_offset_v"] == pytest.approx(-3.4765625e-3, rel=1e-9)
    assert figures["comparator_resolution_v"] == pytest.approx(7.8125e-5, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("offsets_garbled.log", "not a number"),
    ("offsets_missing.log", "no value printed for opamp_offset_v"),
    ("offsets_nan.log", "not a number"),
])
def test_offsets_log_bad_input_fails(name, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse_comparator_search(case(name), "offsets")


def test_overvoltage_offsets_log_known_answer():
    figures = characterise.parse_overvoltage_search(model_case("offsets_ov.log"), "offsets_ov")
    assert figures["divider_ov_trip_ratio"] == pytest.approx(0.45435423506, rel=1e-9)
    assert figures["opamp_ov_offset_v"] == pytest.approx(-7.97246138e-4, rel=1e-9)
    assert figures["comparator_ov_offset_v"] == pytest.approx(2.5390625e-3, rel=1e-9)
    assert figures["comparator_ov_resolution_v"] == pytest.approx(7.8125e-5, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("offsets_ov_garbled.log", "opamp_ov_offset_v = 3.2O4e-04 is not a number"),
    ("offsets_ov_missing.log", "no value printed for opamp_ov_offset_v"),
])
def test_overvoltage_offsets_log_bad_input_fails(name, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse_overvoltage_search(model_case(name), "offsets_ov")


@pytest.mark.parametrize("old, new, message", [
    # the sense of the undervoltage search, above set over vref and not under it
    ("comparator_above_at_low = 1.0000000000e+00", "comparator_above_at_low = 0.0000000000e+00",
     "outside the search range"),
    ("comparator_above_at_high = 0.0000000000e+00", "comparator_above_at_high = 1.0000000000e+00",
     "outside the search range"),
    ("comparator_ov_undecided = 0.0000000000e+00", "comparator_ov_undecided = 2.0000000000e+00",
     "unresolved"),
    ("comparator_ov_resolution_v = 7.8125000000e-05", "comparator_ov_resolution_v = 1.5625000000e-04",
     "resolution"),
])
def test_overvoltage_search_checks(old, new, message):
    text = model_case("offsets_ov.log")
    assert old in text
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse_overvoltage_search(text.replace(old, new), "offsets_ov")


def test_overvoltage_search_is_not_the_undervoltage_one():
    with pytest.raises(CharacteriseError, match="no value printed for divider_trip_ratio"):
        characterise.parse_comparator_search(model_case("offsets_ov.log"), "offsets_ov")
    with pytest.raises(CharacteriseError, match="no value printed for divider_ov_trip_ratio"):
        characterise.parse_overvoltage_search(case("offsets.log"), "offsets")


def test_overvoltage_divider_log_known_answer():
    # The release tap sits two units above the trip tap of 198, at 92/198 against 90/198.
    figures = characterise.parse_figures(model_case("divider_ov.log"), characterise.DIVIDER_FIGURES, "divider_ov")
    assert figures["divider_trip_ratio"] == pytest.approx(90 / 198, rel=1e-6)
    assert figures["divider_release_ratio"] == pytest.approx(92 / 198, rel=1e-6)
    assert 11e3 < figures["divider_r_thevenin_ohm"] < 14e3
    assert figures["divider_c_aa_f"] == pytest.approx(8.2304e-12, rel=1e-4)


def test_figure_printed_twice_fails():
    text = "opamp_dc_gain_db = 60\nopamp_dc_gain_db = 61\n"
    with pytest.raises(CharacteriseError, match="printed 2 times"):
        characterise.parse_figures(text, ["opamp_dc_gain_db"], "opamp")


@pytest.mark.parametrize("line", [
    "Error: RHS \"0.6 + high\" invalid",
    " meas ac unity_hz when gain_db=0 fall=1 failed!",
    "Warning from checkvalid: vector low is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 2.5e-09, timestep = 1e-21: trouble with node \"tail\"",
])
def test_ngspice_failure_lines_fail(line):
    text = case("offsets.log") + line + "\n"
    with pytest.raises(CharacteriseError, match="ngspice reports"):
        characterise.parse_comparator_search(text, "offsets")


def test_deck_title_is_not_taken_for_an_error():
    text = "Circuit: * block offsets for the error model\nopamp_offset_v = 1e-3\n"
    assert characterise.parse_figures(text, ["opamp_offset_v"], "offsets") == {"opamp_offset_v": 1e-3}


@pytest.mark.parametrize("old, new, message", [
    ("comparator_below_at_low = 0.0000000000e+00", "comparator_below_at_low = 1.0000000000e+00",
     "outside the search range"),
    ("comparator_below_at_high = 1.0000000000e+00", "comparator_below_at_high = 0.0000000000e+00",
     "outside the search range"),
    ("comparator_undecided = 0.0000000000e+00", "comparator_undecided = 1.0000000000e+00",
     "unresolved"),
    ("comparator_resolution_v = 7.8125000000e-05", "comparator_resolution_v = 1.5625000000e-04",
     "resolution"),
])
def test_comparator_search_checks(old, new, message):
    text = case("offsets.log")
    assert old in text
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse_comparator_search(text.replace(old, new), "offsets")


# noise spectra

def test_opamp_spectrum_known_answer():
    frequency, density = characterise.parse_spectrum(case("opamp_noise.txt"), 1, "opamp")
    assert frequency[0] == pytest.approx(1e3)
    assert characterise.density_at(frequency, density[:, 0], 10e6) == pytest.approx(9.5639468929e-9,
                                                                                    rel=1e-9)


def test_density_interpolates_on_log_axes():
    frequency = np.array([1e6, 1e8])
    density = np.array([1e-8, 1e-6])
    assert characterise.density_at(frequency, density, 1e7) == pytest.approx(1e-7, rel=1e-9)
    with pytest.raises(CharacteriseError, match="outside the spectrum"):
        characterise.density_at(frequency, density, 1e9)


def test_spectrum_garbled_fails():
    with pytest.raises(CharacteriseError, match="line 12 is not a spectrum row"):
        characterise.parse_spectrum(case("opamp_noise_garbled.txt"), 1, "opamp")


def test_spectrum_missing_or_wrong_width_fails():
    with pytest.raises(CharacteriseError, match="spectrum rows"):
        characterise.parse_spectrum("", 1, "opamp")
    with pytest.raises(CharacteriseError, match="not a spectrum row"):
        characterise.parse_spectrum(case("comparator_noise.txt"), 1, "comparator")


def test_spectrum_zero_or_nan_noise_fails():
    rows = [f"{10.0 ** (3 + k)} 1e-9" for k in range(12)]
    rows[5] = "1e8 0"
    with pytest.raises(CharacteriseError, match="zero or negative"):
        characterise.parse_spectrum("\n".join(rows), 1, "opamp")
    rows[5] = "1e8 nan"
    with pytest.raises(CharacteriseError, match="not a spectrum row"):
        characterise.parse_spectrum("\n".join(rows), 1, "opamp")


def test_windowed_noise_of_white_current():
    # A boxcar of length T passes white noise in a bandwidth of 1/(2T)
    frequency = np.logspace(3, 14, 4401)
    current = np.full_like(frequency, 1e-11)
    rms = characterise.windowed_noise_rms(frequency, current, 1e-3, 1e-10)
    assert rms == pytest.approx(math.sqrt(1e-22 / 2e-10) / 1e-3, rel=0.01)
    shorter = characterise.windowed_noise_rms(frequency, current, 1e-3, 0.5e-10)
    assert shorter / rms == pytest.approx(math.sqrt(2), rel=0.01)
    with pytest.raises(CharacteriseError, match="positive"):
        characterise.windowed_noise_rms(frequency, current, 1e-3, -1e-10)


def test_comparator_spectrum_noise():
    frequency, density = characterise.parse_spectrum(case("comparator_noise.txt"), 2, "comparator")
    transconductance = density[0, 0] / density[0, 1]
    assert transconductance == pytest.approx(4.904e-3, rel=1e-3)
    rms = characterise.windowed_noise_rms(frequency, density[:, 0], transconductance, 1.45152e-10)
    assert 1.5e-4 < rms < 2.1e-4


# op-amp gain-bandwidth and clock edges

def test_opamp_log_known_answer():
    figures = characterise.parse_figures(case("opamp.log"), characterise.OPAMP_FIGURES, "opamp")
    assert figures["opamp_gain_bandwidth_hz"] == pytest.approx(258.46539504e6, rel=1e-9)
    assert figures["opamp2_gain_bandwidth_hz"] == pytest.approx(193.34135168e6, rel=1e-9)
    assert figures["opamp_unity_gain_hz"] == pytest.approx(324.3342e6, rel=1e-9)


def test_clock_log_known_answer():
    figures = characterise.check_clock(
        characterise.parse_figures(case("clocks.log"), characterise.CLOCK_FIGURES, "clocks"), "clocks")
    assert figures["clock_open_1_s"] == pytest.approx(0.3861e-9, rel=1e-9)
    assert figures["clock_open_2_s"] == pytest.approx(0.3725e-9, rel=1e-9)
    assert figures["clock_fire_s"] == pytest.approx(0.7682e-9, rel=1e-9)
    assert figures["clock_segment_s"] == pytest.approx(0.1018e-9, rel=1e-9)


def test_clock_edges_swapped_or_garbled_fail():
    swapped = characterise.parse_figures(case("clocks_swapped.log"), characterise.CLOCK_FIGURES, "clocks")
    with pytest.raises(CharacteriseError, match="out of order"):
        characterise.check_clock(swapped, "clocks")
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.parse_figures(case("clocks_garbled.log"), characterise.CLOCK_FIGURES, "clocks")
    with pytest.raises(CharacteriseError, match="no value printed for clock_fire_s"):
        characterise.parse_figures(case("clocks.log").replace("clock_fire_s", "clock_fired"),
                                   characterise.CLOCK_FIGURES, "clocks")


def test_failed_operating_point_fails():
    text = case("clocks.log") + "Warning: source stepping failed\n"
    with pytest.raises(CharacteriseError, match="ngspice reports"):
        characterise.parse_figures(text, characterise.CLOCK_FIGURES, "clocks")


def test_switch_loads_known_answer():
    lines = characterise.switch_loads(CASES / "characterise_switches.json").splitlines()
    assert lines == [
        "xload_xsw_g_top_sum1 vref vref p1e p1eb vdd 0 tgate wn=1.50 wp=3.00",
        "xload_xsw_g_bot_vin vref vref p1 p1b vdd 0 clocks_tgate_lvt wn=1.50 wp=3.00",
        "xload_xsw_is1_bot_vin vref vref fastb fast vdd 0 clocks_tgate_lvt wn=4.00 wp=8.00",
    ]


def test_switch_loads_garbled_or_missing_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="known cell"):
        characterise.switch_loads(CASES / "characterise_switches_garbled.json")
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.switch_loads(tmp_path / "biquad.json")


# switch on-resistance

SIZES = [("tgate", 0.6, 1.2), ("tgate", 1.0, 2.0), ("tgate", 1.5, 3.0), ("tgate", 1.65, 3.3),
         ("tgate_lvt", 1.5, 3.0), ("tgate_lvt", 4.0, 8.0)]


def test_switch_sizes_known_answer():
    assert characterise.switch_sizes(CASES / "characterise_switches.json") == [
        ("tgate", 1.5, 3.0), ("tgate_lvt", 1.5, 3.0), ("tgate_lvt", 4.0, 8.0)]
    with pytest.raises(CharacteriseError, match="lacks its cell or widths"):
        characterise.switch_sizes(CASES / "characterise_switches_garbled.json")


def test_switch_sweep_top_covers_the_supply():
    assert characterise.switch_sweep_top(1.62) == 1.65
    assert characterise.switch_sweep_top(1.8) == 1.8
    assert characterise.switch_sweep_top(1.98) == 2.0
    with pytest.raises(characterise.CharacteriseError, match="not positive"):
        characterise.switch_sweep_top(0.0)


def test_switch_deck_values_name_each_size():
    values = characterise.switch_deck_values(SIZES[:2] + SIZES[4:5])
    assert values["gates"].splitlines() == [
        "vgate0 b0 a 1m", "xgate0 a b0 en enb vdd 0 tgate wn=0.60 wp=1.20",
        "vgate1 b1 a 1m", "xgate1 a b1 en enb vdd 0 tgate wn=1.00 wp=2.00",
        "vgate2 b2 a 1m", "xgate2 a b2 en enb vdd 0 switches_tgate_lvt wn=1.50 wp=3.00"]
    assert values["names"] == "gate0_ohm gate1_ohm gate2_ohm"
    assert values["columns"].splitlines()[2] == "let gate2_ohm = 1m/abs(i(vgate2))"


def test_switch_table_known_answer():
    table = characterise.parse_switch_table(case("switch_ron.txt"), SIZES, "switch_ron.txt")
    assert len(table["volts"]) == 17
    assert table["volts"][6] == pytest.approx(0.6)
    gates = {(gate["gate"], gate["wn_um"]): gate["ohm"] for gate in table["gates"]}
    assert gates[("standard", 0.6)][6] == pytest.approx(3521.9977251, rel=1e-9)
    assert gates[("lvt", 1.5)][7] == pytest.approx(939.91435544, rel=1e-9)
    # The 1.5 um gate is well under 0.6 / 1.5 of the 0.6 um one, so sizes are simulated, not scaled.
    assert gates[("standard", 1.5)][6] < 0.4 * gates[("standard", 0.6)][6]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("gate5_ohm", "gate6_ohm"), "header"),
    (lambda text: text.replace("8.7154374901e+02", "nan"), "not a row of 7 numbers"),
    (lambda text: text.replace("8.7154374901e+02", "-8.7e+02"), "not a positive number"),
    (lambda text: text.replace(" 6.0000000000e-01", " 5.0000000000e-01"), "do not rise"),
    (lambda text: text.splitlines()[0], "rows"),
])
def test_switch_table_garbled_fails(change, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse_switch_table(change(case("switch_ron.txt")), SIZES, "switch_ron.txt")


def test_switch_table_of_other_sizes_fails():
    with pytest.raises(CharacteriseError, match="header"):
        characterise.parse_switch_table(case("switch_ron.txt"), SIZES[:5], "switch_ron.txt")


# divider noise

def test_divider_noise_known_answer():
    # 4kTR of 12.77 kOhm at 27 C is 14.55 nV per root Hz.
    thermal = math.sqrt(4 * characterise.BOLTZMANN * 300.15 * 12766.29)
    assert thermal == pytest.approx(14.547e-9, rel=1e-3)
    density, ratio = characterise.divider_noise(14.4649e-9, 12766.29, 300.15)
    assert density == pytest.approx(14.4649e-9, rel=1e-9)
    assert ratio == pytest.approx(0.9944, abs=1e-3)


def test_silent_resistors_take_4ktr(capsys):
    density, ratio = characterise.divider_noise(0.3e-9, 12766.29, 300.15)
    assert density == pytest.approx(14.547e-9, rel=1e-3)
    assert ratio < 0.1
    assert "silent" in capsys.readouterr().out


@pytest.mark.parametrize("measured", [29.1e-9 * 1.05, 14.5e-9 / 2.1, -1e-9, float("nan")])
def test_divider_noise_far_from_4ktr_fails(measured):
    with pytest.raises(CharacteriseError, match="divider noise"):
        characterise.divider_noise(measured, 12766.29, 300.15)


# mismatch spread

def test_sigma_known_set():
    assert characterise.sigma([1.0, 2.0, 3.0, 4.0], "x") == pytest.approx(1.2909944, rel=1e-6)
    assert characterise.sigma([-4.0, -3.0, -2.0, -1.0], "x") == pytest.approx(1.2909944, rel=1e-6)
    assert characterise.sigma([1.0, 2.0, 3.0, 4.0], "x", relative=True) == pytest.approx(
        1.2909944 / 2.5, rel=1e-6)


@pytest.mark.parametrize("values, message", [
    ([0.5, 0.5, 0.5], "does not vary"),
    ([0.5], "at least 2"),
    ([0.5, float("nan")], "not finite"),
])
def test_sigma_bad_samples_fail(values, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.sigma(values, "x")


# header, netlist and decks

def test_mismatch_header():
    text = characterise.mismatch_header(case("header.spice"), 7)
    assert re.search(r"^\.param MC_MM_SWITCH=1$", text, re.MULTILINE)
    assert re.search(r"^\.option seed=7$", text, re.MULTILINE)
    assert "MC_MM_SWITCH=0" not in text
    assert len(text.splitlines()) == len(case("header.spice").splitlines())


def test_mismatch_header_without_seed_fails():
    with pytest.raises(CharacteriseError, match="seed"):
        characterise.mismatch_header(case("header_no_seed.spice"), 1)
    with pytest.raises(CharacteriseError, match="MC_MM_SWITCH"):
        characterise.mismatch_header(characterise.mismatch_header(case("header.spice"), 1), 2)


NETLIST = """* cells
.subckt divider vrail tap hold vdd vss
xr1 n1 vss vss sky130_fd_pr__res_high_po w=1.41 l=1.95
xcaa tap vss sky130_fd_pr__cap_mim_m3_1 w=64 l=32.5
.ends divider
.subckt opamp inp inn out ib vdd vss
.ends opamp
"""


def test_instance_size_known_answer():
    assert characterise.instance_size(NETLIST, "divider", "xcaa") == (64.0, 32.5)
    with pytest.raises(CharacteriseError, match="no instance xcab"):
        characterise.instance_size(NETLIST, "divider", "xcab")
    with pytest.raises(CharacteriseError, match="no subcircuit bias"):
        characterise.instance_size(NETLIST, "bias", "xcaa")


def test_missing_cells_are_named():
    with pytest.raises(CharacteriseError, match="lacks divider_ov, bias, strongarm, sr_latch, tgate, clock_phases, "
                                                "phase_gate, sky130_fd_sc_hd__clkbuf_4"):
        characterise.check_cells(NETLIST)


def test_render_leaves_no_placeholder():
    assert characterise.render("{{a}} {{b}}", {"a": 1, "b": "x"}) == "1 x"
    with pytest.raises(CharacteriseError, match="b"):
        characterise.render("{{a}} {{b}}", {"a": 1})


@pytest.mark.parametrize("deck", ["offsets", "offsets_ov", "divider", "opamp", "comparator_noise", "clocks",
                                  "switches"])
def test_decks_include_the_kit_and_cells_and_run_on_one_thread(deck):
    template = (characterise.DECKS / f"{deck}.sp").read_text()
    values = {"header": "/h.spice", "netlist": "/n.spice", "steps": 9, "caa_w": 64, "caa_l": 64,
              "spectrum": "s.txt", "loads": "* loads", "table": "t.txt", "gates": "* gates",
              "columns": "* columns", "names": "gate0_ohm", "top": 1.8, "step": 0.05,
              "cell": "divider", "trip_v": 1.1, "release_v": 1.131}
    used = {key: value for key, value in values.items() if "{{" + key + "}}" in template}
    lines = characterise.render(template, used).splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [".include /h.spice", ".include /n.spice"]
    assert "set num_threads=1" in lines
    assert not any("klu" in line.lower() and not line.startswith("*") for line in lines)


def test_string_levels_put_each_tap_at_vref(capsys):
    # Trip and release taps of each string in units from vss, and the string's length
    taps = {"divider": (36, 35, 66), "divider_ov": (90, 92, 198)}
    assert set(characterise.STRING_LEVELS) == set(taps)
    for cell, (trip, release) in characterise.STRING_LEVELS.items():
        trip_units, release_units, units = taps[cell]
        with capsys.disabled():
            print(f"\n  {cell}: trip tap {trip * trip_units / units:.4f} V, "
                  f"release tap {release * release_units / units:.4f} V", end="")
        assert trip * trip_units / units == pytest.approx(0.6, abs=5e-4)
        assert release * release_units / units == pytest.approx(0.6, abs=5e-4)


def test_divider_deck_of_each_string():
    template = (characterise.DECKS / "divider.sp").read_text()
    common = {"header": "/h.spice", "netlist": "/n.spice", "caa_w": 64.0, "caa_l": 64.0}
    lines = characterise.render(template, {**common, "cell": "divider_ov", "trip_v": 1.32,
                                           "release_v": 1.2913}).splitlines()
    assert "vrail_trip rail_trip 0 dc 1.32 ac 1" in lines
    assert "vrail_release rail_release 0 1.2913" in lines
    assert "xtrip rail_trip tap_trip hold_trip vdd 0 divider_ov" in lines
    assert "xrelease rail_release tap_release hold_release vdd 0 divider_ov" in lines
    under = characterise.render(template, {**common, "cell": "divider", "trip_v": 1.1, "release_v": 1.131})
    assert "vrail_trip rail_trip 0 dc 1.1 ac 1" in under and "vdd 0 divider_ov" not in under


def test_outside_a_command_bench_fails(monkeypatch, tmp_path, capsys):
    for key in characterise.ENVIRONMENT:
        monkeypatch.delenv(key, raising=False)
    assert characterise.main(["--out", str(tmp_path / "params.json")]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert not (tmp_path / "params.json").exists()
