"""Phase coupling onto the summing nodes and switched top plates"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import coupling  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "biquad_core.spice"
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


# extracted core

def test_extracted_core_within_budget():
    assert EXTRACTED.is_file(), f"{EXTRACTED.relative_to(ROOT)} is missing; run make pex"
    rows = coupling.table(coupling.read(EXTRACTED))
    over = []
    for (net, phase), value in rows.items():
        print(f"coupling: {net} to {phase} minus complement: {value:+.3f} fF")
        if abs(value) > BUDGET_FF:
            over.append(f"{net}/{phase} {value:+.3f} fF")
    assert not over, "over the 1 fF budget: " + ", ".join(over)
