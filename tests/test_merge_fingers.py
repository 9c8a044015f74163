"""Finger merging tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_join_with_their_areas():
    text, read, written, dropped = merge_fingers.merge((CASES / "fingers_pair.spice").read_text())
    print(f"{read} fingers into {written} devices, {dropped} dropped")
    assert (read, written, dropped) == (5, 3, 1)
    found = devices(text)
    nets, values = found["X0"]
    assert nets == ["a", "g", "s", "vdd"]
    assert float(values["w"]) == 20 and values["nf"] == "2" and float(values["l"]) == 1

    # X1 is turned round, so its source area belongs to the drain a
    assert float(values["ad"]) == pytest.approx(1.5 + 1.25)
    assert float(values["pd"]) == pytest.approx(10.3 + 10.1)
    assert float(values["as"]) == pytest.approx(0.75 + 0.5)
    assert float(values["ps"]) == pytest.approx(5.2 + 5.1)


def test_other_nets_or_lengths_stay_apart():
    text, *_ = merge_fingers.merge((CASES / "fingers_pair.spice").read_text())
    found = devices(text)
    assert "nf" not in found["X3"][1] and found["X3"][0][0] == "b"
    assert float(found["X4"][1]["l"]) == 2 and "nf" not in found["X4"][1]
    assert "X2" not in found
    assert "C0 a b 1.5e-15" in text


@pytest.mark.parametrize("case, message", [
    ("fingers_garbled.spice", "not a number"),
    ("fingers_no_area.spice", "has no as, ps"),
    ("does_not_exist.spice", "no netlist"),
])
def test_bad_netlist_fails(case, message, tmp_path):
    completed = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(CASES / case),
                                str(tmp_path / "out.spice")], capture_output=True, text=True, check=False)
    print(f"{case}: exit {completed.returncode}, {completed.stderr.strip()}")
    assert completed.returncode != 0
    assert message in completed.stderr
    assert not (tmp_path / "out.spice").exists()
