"""Clock generator cost figure tests"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import clock_cost  # noqa: E402


def known_text():
    return (CASES / "clock_cost_known.log").read_text()


def test_known_log_per_period():
    figures = clock_cost.cost_per_period(known_text())
    assert figures["accepted_per_period"] == pytest.approx(300)
    assert figures["rejected_per_period"] == pytest.approx(100)
    assert figures["timepoints_per_period"] == pytest.approx(400)
    assert figures["cpu_ms_per_period"] == pytest.approx(400)


def test_periods_divide():
    text = known_text().replace("periods = 2.1000000000e+01", "periods = 42")
    figures = clock_cost.cost_per_period(text)
    assert figures["accepted_per_period"] == pytest.approx(150)
    assert figures["cpu_ms_per_period"] == pytest.approx(200)


def test_accepted_and_rejected_kept_apart():
    text = known_text().replace("= 6300", "= 2000").replace("= 2100", "= 6100")
    figures = clock_cost.cost_per_period(text)
    assert figures["accepted_per_period"] == pytest.approx(2000 / 21)
    assert figures["rejected_per_period"] == pytest.approx(6100 / 21)


@pytest.mark.parametrize("case", ["clock_cost_garbled.log", "clock_cost_missing.log"])
def test_bad_logs_fail(case):
    with pytest.raises(clock_cost.CostError):
        clock_cost.cost_per_period((CASES / case).read_text())


def test_two_runs_fail():
    with pytest.raises(clock_cost.CostError):
        clock_cost.cost_per_period(known_text() + "Accepted timepoints = 10\n")


def test_no_periods_fail():
    with pytest.raises(clock_cost.CostError):
        clock_cost.cost_per_period(known_text().replace("periods = 2.1000000000e+01", "periods = 0"))


def test_command_prints_figures_and_fails_on_missing_log(tmp_path):
    script = ROOT / "benches" / "clock_cost.py"
    good = subprocess.run([sys.executable, script, "--log", CASES / "clock_cost_known.log"],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "timepoints_per_period = 400" in good.stdout
    bad = subprocess.run([sys.executable, script, "--log", tmp_path / "absent.log"], capture_output=True, text=True)
    assert bad.returncode != 0
