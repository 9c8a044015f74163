"""Phase coupling onto the summing nodes and switched top plates"""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import coupling  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "biquad_core.spice"
DESIGN = ROOT / "build" / "design" / "biquad.json"
BUDGET_FF = 1.0


def case(name):
    return coupling.read(CASES / name)


# reader on known netlists

def test_known_coupling():
    netlist = case("coupling_known.spice")
    assert netlist.between("sum1", "p1e") == pytest.approx(0.80e-15)
    assert netlist.between("sum1", "p1eb") == pytest.approx(0.30e-15)
    assert netlist.net_phase_coupling("sum1", "p1e", "p1eb") == pytest.approx(0.50e-15)


def test_flattened_net_and_reverse_order():
    netlist = case("coupling_known.spice")
    assert netlist.resolve("g_top") == "xnet_g_top"
    assert netlist.net_phase_coupling("g_top", "p2", "p2b") == pytest.approx(-0.8e-15)


def test_self_and_ground_capacitance_ignored():
    netlist = case("coupling_known.spice")
    assert netlist.between("sum1", "p2") == 0.0
    rows = coupling.table(netlist, nets=["sum1"], pairs=[("p1e", "p1eb")])
    assert rows[("sum1", "p1e")] == pytest.approx(0.5)


def test_swapped_phase_and_complement():
    netlist = case("coupling_swapped.spice")
    assert netlist.net_phase_coupling("sum1", "p1e", "p1eb") == pytest.approx(-0.50e-15)
    assert netlist.net_phase_coupling("sum1", "p1eb", "p1e") == pytest.approx(0.50e-15)


def test_missing_net_fails():
    netlist = case("coupling_missing_net.spice")
    with pytest.raises(coupling.NetlistError, match="sum2"):
        netlist.net_phase_coupling("sum2", "p1e", "p1eb")


def test_capacitor_without_value_fails():
    with pytest.raises(coupling.NetlistError, match="line 4"):
        case("coupling_garbled.spice")


def test_capacitor_with_bad_value_fails():
    with pytest.raises(coupling.NetlistError, match="not a number"):
        case("coupling_bad_value.spice")


def test_ambiguous_flattened_net_fails():
    netlist = case("coupling_ambiguous.spice")
    with pytest.raises(coupling.NetlistError, match="ambiguous"):
        netlist.resolve("g_top")


def test_gated_phases_onto_segment_top_plate():
    netlist = case("coupling_gated.spice")
    assert netlist.net_phase_coupling("gs1_top", "p1eg", "p1egb") == pytest.approx(0.40e-15)
    assert netlist.net_phase_coupling("gs1_top", "p2ev", "p2evb") == pytest.approx(-0.25e-15)
    assert netlist.net_phase_coupling("sum1", "p1eg", "p1egb") == pytest.approx(-0.25e-15)
    rows = coupling.table(netlist, nets=["sum1", "gs1_top"], pairs=[("p1eg", "p1egb"), ("p2ev", "p2evb")])
    assert rows[("gs1_top", "p1eg")] == pytest.approx(0.40)
    assert rows[("gs1_top", "p2ev")] == pytest.approx(-0.25)


def test_every_pair_needs_its_lines():
    with pytest.raises(coupling.NetlistError, match="p1eg"):
        coupling.table(case("coupling_known.spice"), nets=["sum1"], pairs=[("p1e", "p1eb"), ("p1eg", "p1egb")])


def test_design_lines_from_the_record():
    design = json.loads((CASES / "coupling_design.json").read_text())
    nets, pairs = coupling.design_lines(design)
    assert nets == ["sum1", "sum2", "gs1_top"]
    assert pairs == [("p1g", "p1gb"), ("p1eg", "p1egb"), ("p1e", "p1eb")]


def test_design_record_with_unknown_kind_fails():
    design = json.loads((CASES / "coupling_design_garbled.json").read_text())
    with pytest.raises(coupling.NetlistError, match="sometimes"):
        coupling.design_lines(design)


def test_design_record_without_complement_fails():
    design = json.loads((CASES / "coupling_design_missing.json").read_text())
    with pytest.raises(coupling.NetlistError, match="enable_bar"):
        coupling.design_lines(design)


# extracted core

def test_table_covers_the_design():
    assert DESIGN.is_file(), f"{DESIGN.relative_to(ROOT)} is missing; run make design"
    nets, pairs = coupling.design_lines(json.loads(DESIGN.read_text()))
    print(f"coupling: {len(pairs)} phase pairs onto {len(nets)} nets in the design")
    assert not set(nets) - set(coupling.SENSITIVE), "nets left out of the table"
    assert not set(pairs) - set(coupling.PHASE_PAIRS), "phase pairs left out of the table"


def test_extracted_core_within_budget():
    assert EXTRACTED.is_file(), f"{EXTRACTED.relative_to(ROOT)} is missing; run make pex"
    rows = coupling.table(coupling.read(EXTRACTED))
    over = []
    for (net, phase), value in rows.items():
        print(f"coupling: {net} to {phase} minus complement: {value:+.3f} fF")
        if abs(value) > BUDGET_FF:
            over.append(f"{net}/{phase} {value:+.3f} fF")
    assert not over, "over the 1 fF budget: " + ", ".join(over)
