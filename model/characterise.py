# Block characterisation for the error model

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent / "decks"
CELLS = ("divider", "divider_ov", "bias", "opamp", "strongarm", "sr_latch", "tgate", "clock_phases", "phase_gate",
         "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_1")
ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
               "SIGNOFF_VDD", "SIGNOFF_TEMP")
SEARCH_STEPS = 9
SEARCH_RESOLUTION_V = 1e-4
NOISE_DENSITY_HZ = 10e6
RUN_TIMEOUT_S = 900

OFFSET_FIGURES = ("divider_trip_ratio", "opamp_offset_v", "capacitor_unit_f",
                  "comparator_below_at_low", "comparator_below_at_high",
                  "comparator_offset_v", "comparator_resolution_v", "comparator_undecided")
OVER_OFFSET_FIGURES = ("divider_ov_trip_ratio", "opamp_ov_offset_v",
                       "comparator_above_at_low", "comparator_above_at_high",
                       "comparator_ov_offset_v", "comparator_ov_resolution_v", "comparator_ov_undecided")
# Each string at its own trip and release levels: (trip, release) in volts at the rail
STRING_LEVELS = {"divider": (1.1, 1.131), "divider_ov": (1.32, 1.2913)}
DIVIDER_FIGURES = ("divider_trip_ratio", "divider_release_ratio", "divider_r_thevenin_ohm",
                   "divider_c_aa_f", "divider_noise_density_v_rthz")
OPAMP_FIGURES = ("opamp_dc_gain_db", "opamp_unity_gain_hz", "opamp_gain_bandwidth_hz", "opamp2_gain_bandwidth_hz",
                 "opamp_noise_rms_v")
CLOCK_FIGURES = ("clock_open_1_s", "clock_open_2_s", "clock_fire_s", "clock_segment_s")
SWITCH_CELLS = {"tgate": "tgate", "tgate_lvt": "clocks_tgate_lvt"}
SWITCH_SIZE_CELLS = {"tgate": "tgate", "tgate_lvt": "switches_tgate_lvt"}
GATE_OF_CELL = {"tgate": "standard", "tgate_lvt": "lvt"}
COMPARATOR_NOISE_FIGURES = ("comparator_window_s", "comparator_transconductance_s")

FAILURE = re.compile(r"\berror\b|^\s*meas\b.*\bfailed|not available|timestep too small"
                     r"|singular matrix|aborted|no such vector|stepping failed", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharacteriseError(Exception):
    pass


def check_log(text, deck):
    for line in text.splitlines():
        # The echoed deck title may hold the word error.
        if line.startswith("Circuit:"):
            continue
        if FAILURE.search(line):
            raise CharacteriseError(f"{deck}: ngspice reports: {line.strip()}")


def parse_figures(text, names, deck):
    check_log(text, deck)
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise CharacteriseError(f"{deck}: no value printed for {name}")
        if len(found) > 1:
            raise CharacteriseError(f"{deck}: {name} printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise CharacteriseError(f"{deck}: {name} = {found[0]} is not a number")
        value = float(found[0])
        if not math.isfinite(value):
            raise CharacteriseError(f"{deck}: {name} = {found[0]} is not finite")
        figures[name] = value
    return figures


def parse_spectrum(text, vectors, source):
    # wrdata writes a frequency and a value column for every vector
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * vectors or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise CharacteriseError(f"{source}: line {number} is not a spectrum row: {line.strip()}")
        rows.append([float(field) for field in fields])
    if len(rows) < 10:
        raise CharacteriseError(f"{source}: {len(rows)} spectrum rows, at least 10 expected")
    table = np.array(rows)
    frequency = table[:, 0]
    for column in range(1, vectors):
        if not np.array_equal(table[:, 2 * column], frequency):
            raise CharacteriseError(f"{source}: the frequency columns differ")
    densities = table[:, 1::2]
    if not np.all(np.isfinite(table)):
        raise CharacteriseError(f"{source}: the spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise CharacteriseError(f"{source}: the frequencies do not rise from above 0")
    if np.any(densities <= 0):
        raise CharacteriseError(f"{source}: the noise is zero or negative")
    return frequency, densities


def design_switches(design_path):
    """The switch list of the synthesis file."""
    try:
        data = json.loads(Path(design_path).read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise CharacteriseError(f"{design_path}: cannot read the design ({problem})") from None
    switches = data.get("switches") if isinstance(data, dict) else None
    if not isinstance(switches, list) or not switches:
        raise CharacteriseError(f"{design_path}: no switch list (rerun make design)")
    return switches


def switch_sizes(design_path):
    """Distinct (gate, nmos width, pmos width) of the synthesised network's switches."""
    sizes = set()
    for switch in design_switches(design_path):
        try:
            size = (switch["cell"], float(switch["wn"]), float(switch["wp"]))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{design_path}: switch {switch!r} lacks its cell or widths") from None
        if size[0] not in SWITCH_SIZE_CELLS or not (size[1] > 0 and size[2] > 0):
            raise CharacteriseError(f"{design_path}: switch {switch.get('name')!r} has an unknown cell or a bad width")
        sizes.add(size)
    return sorted(sizes)


SWITCH_STEP_V = 0.05


def switch_sweep_top(vdd):
    """Top of the switch table's sweep: the corner's supply, rounded up onto the 50 mV grid from 0 V."""
    if not vdd > 0:
        raise CharacteriseError(f"the supply {vdd} V is not positive")
    steps = math.ceil(round(vdd / SWITCH_STEP_V, 6))
    return round(steps * SWITCH_STEP_V, 6)


def switch_deck_values(sizes):
    """Placeholders of model/decks/switches.sp for these gate sizes."""
    gates, columns, names = [], [], []
    for number, (cell, wn, wp) in enumerate(sizes):
        gates += [f"vgate{number} b{number} a 1m",
                  f"xgate{number} a b{number} en enb vdd 0 {SWITCH_SIZE_CELLS[cell]} wn={wn:.2f} wp={wp:.2f}"]
        columns.append(f"let gate{number}_ohm = 1m/abs(i(vgate{number}))")
        names.append(f"gate{number}_ohm")
    return {"gates": "\n".join(gates), "columns": "\n".join(columns), "names": " ".join(names)}


def parse_switch_table(text, sizes, source):
    """Voltage and the on-resistance of each gate size, from wrdata with one scale and names."""
    expected = ["v-sweep"] + [f"gate{number}_ohm" for number in range(len(sizes))]
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != expected:
        raise CharacteriseError(f"{source}: the header is not {' '.join(expected)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(expected) or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise CharacteriseError(f"{source}: line {number} is not a row of {len(expected)} numbers: "
                                    f"{' '.join(fields)}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise CharacteriseError(f"{source}: {len(rows)} rows, at least 2 expected")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] <= 0):
        raise CharacteriseError(f"{source}: a resistance is not a positive number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CharacteriseError(f"{source}: the voltages do not rise")
    gates = [{"gate": GATE_OF_CELL[cell], "wn_um": wn, "ohm": table[:, column].tolist()}
             for column, (cell, wn, _) in enumerate(sizes, start=1)]
    return {"volts": table[:, 0].tolist(), "gates": gates}


def density_at(frequency, density, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise CharacteriseError(f"{target:g} Hz lies outside the spectrum")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(density))))


def windowed_noise_rms(frequency, current_density, transconductance, window):
    # A boxcar integration of length T weights the one-sided spectrum by sinc^2(pi f T)
    if window <= 0 or transconductance <= 0:
        raise CharacteriseError("the integration window and the transconductance must be positive")
    weight = np.sinc(frequency * window) ** 2
    integrate = getattr(np, "trapezoid", None) or np.trapz
    variance = integrate(current_density ** 2 * weight, frequency)
    return float(math.sqrt(variance) / transconductance)


def divider_noise(measured, r_thevenin, kelvin):
    """Density that the model takes for the divider, and its ratio to 4kTR.

    The string's res_high_po must make noise in .noise; if it is silent (under a tenth of
    4kTR) the model takes 4kTR and says so, and anything else off 4kTR by more than 2x fails.
    """
    if not (r_thevenin > 0 and kelvin > 0) or not math.isfinite(measured) or measured < 0:
        raise CharacteriseError(f"divider noise: {measured!r} V/rtHz against {r_thevenin!r} Ohm")
    thermal = math.sqrt(4 * BOLTZMANN * kelvin * r_thevenin)
    ratio = measured / thermal
    if ratio < 0.1:
        print(f"characterise: the divider's resistors are silent in .noise ({ratio:.3f} of 4kTR), "
              "so the model takes 4kTR", flush=True)
        return thermal, ratio
    if not 0.5 <= ratio <= 2.0:
        raise CharacteriseError(f"divider noise {measured:.3g} V/rtHz is {ratio:.2f} times 4kTR at the tap")
    return measured, ratio


def check_clock(figures, deck):
    """Refuse edges out of their order: p1e falls after clk and before fire, within a few ns."""
    open_1, fire = figures["clock_open_1_s"], figures["clock_fire_s"]
    if not 0 < open_1 < fire < 5e-9:
        raise CharacteriseError(f"{deck}: p1e falls {open_1 * 1e9:.3f} ns and fire rises {fire * 1e9:.3f} ns "
                                "after clk falls, out of order or too late")
    if not 0 < figures["clock_open_2_s"] < 5e-9:
        raise CharacteriseError(f"{deck}: p2e falls {figures['clock_open_2_s'] * 1e9:.3f} ns after clk rises")
    if not 0 <= figures["clock_segment_s"] < 2e-9:
        raise CharacteriseError(f"{deck}: p1eg falls {figures['clock_segment_s'] * 1e9:.3f} ns after p1e")
    return figures


def switch_loads(design_path):
    """One instance for each switch of the synthesised network, both sides at vref."""
    lines = []
    for switch in design_switches(design_path):
        try:
            name, cell = switch["name"], SWITCH_CELLS[switch["cell"]]
            enable, enable_bar = switch["enable"], switch["enable_bar"]
            wn, wp = float(switch["wn"]), float(switch["wp"])
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{design_path}: switch {switch!r} lacks a name, a known cell, "
                                    "its phases or its widths") from None
        if not all(re.fullmatch(r"\w+", word) for word in (name, enable, enable_bar)) or not (wn > 0 and wp > 0):
            raise CharacteriseError(f"{design_path}: switch {name!r} has a bad node name or width")
        lines.append(f"xload_{name} vref vref {enable} {enable_bar} vdd 0 {cell} wn={wn:.2f} wp={wp:.2f}")
    return "\n".join(lines)


def sigma(values, name, relative=False):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise CharacteriseError(f"{name}: {values.size} samples, at least 2 needed")
    if not np.all(np.isfinite(values)):
        raise CharacteriseError(f"{name}: a sample is not finite")
    if np.all(values == values[0]):
        raise CharacteriseError(f"{name}: every sample gives {values[0]:g}, so the kit does not vary")
    spread = float(np.std(values, ddof=1))
    if relative:
        mean = float(np.mean(values))
        if mean == 0:
            raise CharacteriseError(f"{name}: the mean is zero")
        return spread / abs(mean)
    return spread


def mismatch_header(text, seed):
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.MULTILINE | re.IGNORECASE)
    option = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(switch.findall(text)) != 1:
        raise CharacteriseError("the header needs exactly one line .param MC_MM_SWITCH=0")
    if len(option.findall(text)) != 1:
        raise CharacteriseError("the header needs exactly one line .option seed=N")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    return option.sub(f".option seed={seed}", text)


def subckt_body(netlist, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"the netlist holds no subcircuit {name}")
    return match.group(0)


def check_cells(netlist):
    missing = [cell for cell in CELLS
               if not re.search(rf"^\.subckt\s+{re.escape(cell)}\b", netlist,
                                re.MULTILINE | re.IGNORECASE)]
    if missing:
        raise CharacteriseError("the netlist lacks " + ", ".join(missing)
                                + "; list them in the bench's cell key")


def instance_size(netlist, subckt, instance):
    body = subckt_body(netlist, subckt)
    line = re.search(rf"^{re.escape(instance)}\s.*$", body, re.MULTILINE | re.IGNORECASE)
    if not line:
        raise CharacteriseError(f"{subckt} holds no instance {instance}")
    size = {}
    for key in ("w", "l"):
        value = re.search(rf"\b{key}\s*=\s*({NUMBER})(?=\s|$)", line.group(0))
        if not value:
            raise CharacteriseError(f"{subckt}.{instance}: no numeric {key}")
        size[key] = float(value.group(1))
    return size["w"], size["l"]


def render(template, values):
    text = template
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise CharacteriseError("deck placeholders left unset: " + ", ".join(sorted(set(left))))
    return text


def run_deck(name, text, directory):
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{name}: ngspice ran longer than {RUN_TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise CharacteriseError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    print(f"characterise: {name} done", flush=True)
    return output


def environment():
    missing = [key for key in ENVIRONMENT if not os.environ.get(key)]
    if missing:
        raise CharacteriseError("not in a signoff command bench, unset: " + ", ".join(missing))
    return {key: os.environ[key] for key in ENVIRONMENT}


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"{name} = {text} is not a number") from None
    return int(value) if value.is_integer() else value


def characterise(samples, jobs, design):
    settings = environment()
    header = Path(settings["SIGNOFF_HEADER"]).resolve()
    netlist_path = Path(settings["SIGNOFF_NETLIST"]).resolve()
    directory = Path(settings["SIGNOFF_DIR"]).resolve() / "characterise"
    directory.mkdir(parents=True, exist_ok=True)
    header_text = header.read_text()
    netlist = netlist_path.read_text()
    check_cells(netlist)
    anti_alias = {cell: instance_size(netlist, cell, "xcaa") for cell in STRING_LEVELS}
    sizes = switch_sizes(design)

    # keep the nominal runs free of mismatch
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", header_text,
                     re.MULTILINE | re.IGNORECASE):
        raise CharacteriseError("the header must have mismatch off (.param MC_MM_SWITCH=0)")

    # write the sample headers
    sample_headers = []
    for seed in range(1, samples + 1):
        path = directory / f"header_sample_{seed}.spice"
        path.write_text(mismatch_header(header_text, seed))
        sample_headers.append(path)

    # render the decks
    common = {"netlist": netlist_path, "steps": SEARCH_STEPS}
    templates = {name: (DECKS / f"{name}.sp").read_text()
                 for name in ("offsets", "offsets_ov", "divider", "opamp", "comparator_noise", "clocks",
                              "switches")}
    strings = {cell: render(templates["divider"], {**common, "header": header, "cell": cell,
                                                   "trip_v": trip, "release_v": release,
                                                   "caa_w": anti_alias[cell][0], "caa_l": anti_alias[cell][1]})
               for cell, (trip, release) in STRING_LEVELS.items()}
    runs = [
        ("divider", strings["divider"]),
        ("opamp", render(templates["opamp"], {**common, "header": header,
                                              "spectrum": "opamp_noise.txt"})),
        ("comparator_noise", render(templates["comparator_noise"],
                                    {**common, "header": header,
                                     "spectrum": "comparator_noise.txt"})),
        ("offsets", render(templates["offsets"], {**common, "header": header})),
        ("clocks", render(templates["clocks"], {**common, "header": header, "loads": switch_loads(design)})),
        ("switches", render(templates["switches"], {**common, "header": header, "table": "switch_ron.txt",
                                                    "top": switch_sweep_top(float(settings["SIGNOFF_VDD"])),
                                                    "step": SWITCH_STEP_V, **switch_deck_values(sizes)})),
    ]
    for seed, path in enumerate(sample_headers, 1):
        runs.append((f"offsets_sample_{seed}",
                     render(templates["offsets"], {**common, "header": path})))

    # add the overvoltage channel's string, op-amp and comparator, on the same seeds
    runs += [("divider_ov", strings["divider_ov"]),
             ("offsets_ov", render(templates["offsets_ov"], {**common, "header": header}))]
    for seed, path in enumerate(sample_headers, 1):
        runs.append((f"offsets_ov_sample_{seed}",
                     render(templates["offsets_ov"], {**common, "header": path})))

    # run ngspice, at most two at once
    for spectrum in ("opamp_noise.txt", "comparator_noise.txt", "switch_ron.txt"):
        (directory / spectrum).unlink(missing_ok=True)
    print(f"characterise: {len(runs)} ngspice runs at {settings['SIGNOFF_CORNER']}, "
          f"{jobs} at a time", flush=True)
    logs = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, name, text, directory) for name, text in runs}
        for name, future in futures.items():
            try:
                logs[name] = future.result()
            except CharacteriseError:
                pool.shutdown(cancel_futures=True)
                raise
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = usage.ru_utime + usage.ru_stime

    # parse the figures
    divider = parse_figures(logs["divider"], DIVIDER_FIGURES, "divider")
    opamp = parse_figures(logs["opamp"], OPAMP_FIGURES, "opamp")
    if opamp["opamp_noise_rms_v"] <= 0:
        raise CharacteriseError("opamp: the integrated noise is zero or negative")
    noise = parse_figures(logs["comparator_noise"], COMPARATOR_NOISE_FIGURES, "comparator_noise")
    clock = check_clock(parse_figures(logs["clocks"], CLOCK_FIGURES, "clocks"), "clocks")
    check_log(logs["switches"], "switches")
    switches = parse_switch_table((directory / "switch_ron.txt").read_text(), sizes, "switch_ron.txt")
    nominal = parse_comparator_search(logs["offsets"], "offsets")
    offsets = [parse_comparator_search(logs[f"offsets_sample_{seed}"], f"offsets_sample_{seed}")
               for seed in range(1, samples + 1)]
    string_ov = parse_figures(logs["divider_ov"], DIVIDER_FIGURES, "divider_ov")
    nominal_ov = parse_overvoltage_search(logs["offsets_ov"], "offsets_ov")
    offsets_ov = [parse_overvoltage_search(logs[f"offsets_ov_sample_{seed}"], f"offsets_ov_sample_{seed}")
                  for seed in range(1, samples + 1)]

    # derive the noise from the spectra
    frequency, density = parse_spectrum((directory / "opamp_noise.txt").read_text(), 1,
                                        "opamp_noise.txt")
    opamp_density = density_at(frequency, density[:, 0], NOISE_DENSITY_HZ)
    frequency, density = parse_spectrum((directory / "comparator_noise.txt").read_text(), 2,
                                        "comparator_noise.txt")
    comparator_noise = windowed_noise_rms(frequency, density[:, 0],
                                          noise["comparator_transconductance_s"],
                                          noise["comparator_window_s"])

    temp = number(settings["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    divider_density, resistor_ratio = divider_noise(divider["divider_noise_density_v_rthz"],
                                                    divider["divider_r_thevenin_ohm"], temp + 273.15)
    string_ov_density, string_ov_ratio = divider_noise(string_ov["divider_noise_density_v_rthz"],
                                                       string_ov["divider_r_thevenin_ohm"], temp + 273.15)

    parameters = {
        "corner": settings["SIGNOFF_CORNER"],
        "vdd": number(settings["SIGNOFF_VDD"], "SIGNOFF_VDD"),
        "temp": temp,
        "samples": samples,
        "divider": {
            "trip_ratio": divider["divider_trip_ratio"],
            "release_ratio": divider["divider_release_ratio"],
            "r_thevenin_ohm": divider["divider_r_thevenin_ohm"],
            "c_aa_f": divider["divider_c_aa_f"],
            "ratio_sigma": sigma([run["divider_trip_ratio"] for run in offsets],
                                 "divider trip ratio", relative=True),
            "noise_density_v_rthz": divider_density,
            "resistor_noise_ratio": resistor_ratio,
        },
        "opamp": {
            "dc_gain_db": opamp["opamp_dc_gain_db"],
            "unity_gain_hz": opamp["opamp_unity_gain_hz"],
            "gain_bandwidth_hz": opamp["opamp_gain_bandwidth_hz"],
            "gain_bandwidth_oa2_hz": opamp["opamp2_gain_bandwidth_hz"],
            "offset_v": nominal["opamp_offset_v"],
            "offset_sigma_v": sigma([run["opamp_offset_v"] for run in offsets], "op-amp offset"),
            "noise_density_v_rthz": opamp_density,
            "noise_rms_v": opamp["opamp_noise_rms_v"],
        },
        "comparator": {
            "offset_v": nominal["comparator_offset_v"],
            "offset_sigma_v": sigma([run["comparator_offset_v"] for run in offsets],
                                    "comparator offset"),
            "noise_rms_v": comparator_noise,
        },
        "capacitors": {
            "unit_f": nominal["capacitor_unit_f"],
            "unit_sigma_rel": sigma([run["capacitor_unit_f"] for run in offsets],
                                    "capacitor unit", relative=True),
        },
        "clock": {
            "open_1_s": clock["clock_open_1_s"],
            "open_2_s": clock["clock_open_2_s"],
            "fire_s": clock["clock_fire_s"],
            "segment_s": clock["clock_segment_s"],
        },
        "switches": switches,
        "divider_ov": {
            "trip_ratio": string_ov["divider_trip_ratio"],
            "release_ratio": string_ov["divider_release_ratio"],
            "r_thevenin_ohm": string_ov["divider_r_thevenin_ohm"],
            "c_aa_f": string_ov["divider_c_aa_f"],
            "ratio_sigma": sigma([run["divider_ov_trip_ratio"] for run in offsets_ov],
                                 "overvoltage divider trip ratio", relative=True),
            "noise_density_v_rthz": string_ov_density,
            "resistor_noise_ratio": string_ov_ratio,
        },
        "opamp_ov": {
            "offset_v": nominal_ov["opamp_ov_offset_v"],
            "offset_sigma_v": sigma([run["opamp_ov_offset_v"] for run in offsets_ov], "overvoltage op-amp offset"),
        },
        "comparator_ov": {
            "offset_v": nominal_ov["comparator_ov_offset_v"],
            "offset_sigma_v": sigma([run["comparator_ov_offset_v"] for run in offsets_ov],
                                    "overvoltage comparator offset"),
        },
    }
    extra = {"comparator_window_s": noise["comparator_window_s"],
             "comparator_transconductance_s": noise["comparator_transconductance_s"],
             "characterise_cpu_s": cpu_s}
    return parameters, extra


def parse_comparator_search(text, deck):
    figures = parse_figures(text, OFFSET_FIGURES, deck)
    if figures["comparator_below_at_low"] != 0 or figures["comparator_below_at_high"] != 1:
        raise CharacteriseError(f"{deck}: the comparator trip lies outside the search range")
    if figures["comparator_undecided"] != 0:
        raise CharacteriseError(f"{deck}: {figures['comparator_undecided']:g} decisions "
                                "were still unresolved at the end of the run")
    if not 0 < figures["comparator_resolution_v"] <= SEARCH_RESOLUTION_V:
        raise CharacteriseError(f"{deck}: search resolution {figures['comparator_resolution_v']:g} V")
    return figures


def parse_overvoltage_search(text, deck):
    """Figures of the overvoltage deck, whose comparator sets above under the level, not over it."""
    figures = parse_figures(text, OVER_OFFSET_FIGURES, deck)
    if figures["comparator_above_at_low"] != 1 or figures["comparator_above_at_high"] != 0:
        raise CharacteriseError(f"{deck}: the comparator trip lies outside the search range")
    if figures["comparator_ov_undecided"] != 0:
        raise CharacteriseError(f"{deck}: {figures['comparator_ov_undecided']:g} decisions "
                                "were still unresolved at the end of the run")
    if not 0 < figures["comparator_ov_resolution_v"] <= SEARCH_RESOLUTION_V:
        raise CharacteriseError(f"{deck}: search resolution {figures['comparator_ov_resolution_v']:g} V")
    return figures


def flatten(parameters):
    lines = []
    for block, values in parameters.items():
        if isinstance(values, dict):
            lines += [(f"{block}_{key}", value) for key, value in values.items() if not isinstance(value, list)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.characterise",
                                     description="Simulate the blocks and write the model parameters.")
    parser.add_argument("--out", required=True, type=Path, help="parameter file to write (JSON)")
    parser.add_argument("--design", type=Path, default=ROOT / "build/design/biquad.json",
                        help="synthesis JSON, whose switches load the clock phases")
    parser.add_argument("--samples", type=int, default=16, help="mismatch samples (seeds 1 to N)")
    parser.add_argument("-j", "--jobs", type=int, default=1, choices=(1, 2),
                        help="ngspice runs at once")
    parser.add_argument("--print", action="store_true", dest="print_figures",
                        help="print every figure as name = number")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples must be at least 2")

    try:
        parameters, extra = characterise(arguments.samples, arguments.jobs, arguments.design)
    except (CharacteriseError, OSError) as error:
        print(f"characterise: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(json.dumps(parameters, indent=2) + "\n")
    print(f"characterise: wrote {arguments.out}, {extra['characterise_cpu_s']:.1f} s of ngspice CPU",
          flush=True)
    if arguments.print_figures:
        for name, value in flatten(parameters) + list(extra.items()):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
