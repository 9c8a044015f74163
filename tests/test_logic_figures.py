"""Logic and flow figure tests"""

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
import logic  # noqa: E402

STAGE = pathlib.Path("sky130hd") / "reset_hold" / "base"


def case(name):
    return (CASES / name).read_text()


# self-checking testbench log

def test_bench_pass():
    assert logic.parse_bench(case("logic_bench_pass.log")) == {"checks": 101765, "failures": 0}


def test_bench_failures_counted():
    assert logic.parse_bench(case("logic_bench_fail.log")) == {"checks": 101765, "failures": 3}


@pytest.mark.parametrize("name", [
    "logic_bench_early.log",
    "logic_bench_no_checks.log",
    "logic_bench_garbled.log",
    "logic_bench_stray_line.log",
    "logic_bench_count_mismatch.log",
])
def test_bench_refused(name):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(case(name))


def test_bench_empty_log_refused():
    with pytest.raises(logic.LogicError):
        logic.parse_bench("")


# reset test log

def test_reset_pass():
    assert logic.parse_reset(case("logic_reset_pass.log")) == {
        "samples": 28858, "unknown": 0, "failures": 0}


def test_reset_unknown_counted():
    assert logic.parse_reset(case("logic_reset_unknown.log")) == {
        "samples": 28856, "unknown": 983, "failures": 1}


@pytest.mark.parametrize("name", ["logic_reset_garbled.log", "logic_reset_count_mismatch.log",
                                  "logic_bench_pass.log"])
def test_reset_refused(name):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(case(name))


# whole logic bench

def run_logic(capsys, tmp_path, rtl):
    status = logic.main(["--rtl", str(rtl), "--work", str(tmp_path / "work")])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return status, figures


def test_logic_bench_clean(capsys, tmp_path):
    status, figures = run_logic(capsys, tmp_path, ROOT / "rtl" / "reset_hold.sv")
    assert status == 0
    assert figures == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("patch", [
    "fault_logic_release_late.patch",
    "logic_fault_over_release_late.patch",
    "logic_fault_over_on_below.patch",
    "logic_fault_over_unsynchronised.patch",
    "logic_fault_ov_n_from_hold.patch",
])
def test_logic_bench_catches_planted_fault(capsys, tmp_path, patch):
    copy = tmp_path / "rtl" / "reset_hold.sv"
    copy.parent.mkdir()
    shutil.copy(ROOT / "rtl" / "reset_hold.sv", copy)
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=tmp_path, check=True)
    status, figures = run_logic(capsys, tmp_path, copy)
    assert status == 0
    assert figures["failures"] > 0


def test_logic_bench_missing_rtl(capsys, tmp_path):
    status, figures = run_logic(capsys, tmp_path, tmp_path / "absent.sv")
    assert status == 1
    assert figures == {}


# flow reports

def test_drc_known_counts():
    assert flow.drc_violations(case("logic_flow_drc_one.rpt")) == 1
    assert flow.drc_violations(case("logic_flow_drc_three.rpt")) == 3
    assert flow.drc_violations("") == 0


@pytest.mark.parametrize("name", ["logic_flow_drc_garbled.rpt", "logic_flow_drc_truncated.rpt"])
def test_drc_refused(name):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(case(name))


def test_route_counts_take_the_last_iteration():
    assert flow.route_counts(case("logic_flow_route_clean.log")) == (0, 0)
    assert flow.route_counts(case("logic_flow_route_antenna.log")) == (3, 1)


def test_route_counts_refused():
    with pytest.raises(flow.FlowError):
        flow.route_counts(case("logic_flow_route_no_count.log"))


def test_undelayed_ports_known():
    assert flow.undelayed_ports(case("logic_sta_hold_worse.log")) == {"bias_ok", "por_n"}
    assert flow.undelayed_ports(case("logic_sta_above_undelayed.log")) == {
        "above", "bias_ok", "notch_sel[0]", "notch_sel[1]", "por_n", "fast", "ov_n", "slow"}
    assert flow.undelayed_ports("") == set()


def test_undelayed_ports_short_list_refused():
    with pytest.raises(flow.FlowError):
        flow.undelayed_ports(case("logic_sta_port_list_short.log"))


def test_corner_slack_hold_worse():
    assert flow.corner_slack(case("logic_sta_hold_worse.log")) == pytest.approx(1.0769, abs=1e-6)


def test_corner_slack_setup_worse_and_negative():
    assert flow.corner_slack(case("logic_sta_setup_worse.log")) == pytest.approx(-0.25, abs=1e-6)


@pytest.mark.parametrize("name", ["logic_sta_unconstrained.log", "logic_sta_missing_hold.log",
                                  "logic_sta_garbled.log", "logic_sta_above_undelayed.log",
                                  "logic_sta_ov_n_undelayed.log", "logic_sta_port_list_short.log"])
def test_corner_slack_refused(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case(name))


def test_flow_figures_of_a_run():
    assert flow.figures(CASES / "logic_flow_run") == pytest.approx(
        {"violations": 4, "slack_slow_ns": 1.0769, "slack_fast_ns": -0.25}, abs=1e-6)


@pytest.mark.parametrize("missing", [
    pathlib.Path("sta_fast.log"),
    pathlib.Path("reports") / STAGE / "5_route_drc.rpt",
    pathlib.Path("logs") / STAGE / "6_report.log",
])
def test_flow_figures_missing_file(tmp_path, missing):
    shutil.copytree(CASES / "logic_flow_run", tmp_path / "run")
    (tmp_path / "run" / missing).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path / "run")


def test_flow_figures_report_and_log_disagree(tmp_path):
    shutil.copytree(CASES / "logic_flow_run", tmp_path / "run")
    shutil.copy(CASES / "logic_flow_drc_one.rpt", tmp_path / "run" / "reports" / STAGE / "5_route_drc.rpt")
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path / "run")
