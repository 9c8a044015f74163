"""Transmission gate cells of the drawn core"""

import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db", reason="KLayout's Python module is needed to draw the cells")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import devices  # noqa: E402
import biquad_core  # noqa: E402


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*devices.LAYERS[name])))


def gates(cell):
    """Channel boxes (poly over diffusion), in um, left to right."""
    channels = region(cell, "poly") & region(cell, "diff")
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in (polygon.bbox() for polygon in channels.each()))


def draw(wn, wp, length_n, length_p, lvt):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, devices.tgate(layout, wn, wp, length_n, length_p, lvt)[0]


def test_low_threshold_gate_is_covered():
    layout, cell = draw(1.5, 3.0, 0.15, 0.35, True)
    channels = gates(cell)
    lengths = sorted(round(x2 - x1, 3) for x1, _, x2, _ in channels)
    widths = {round(x2 - x1, 3): 0.0 for x1, _, x2, _ in channels}
    for x1, y1, x2, y2 in channels:
        widths[round(x2 - x1, 3)] += y2 - y1
    print(f"\n  lvt gate: channels {lengths}, widths {widths}")
    assert lengths == [0.15, 0.35, 0.35]
    assert widths == pytest.approx({0.15: 1.5, 0.35: 3.0})

    # one lvtn box, at least 0.18 um around every channel
    implant = region(cell, "lvtn")
    assert implant.count() == 1
    for x1, y1, x2, y2 in channels:
        grown = db.Region(db.Box(*[int(round(v * 1000)) for v in (x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)]))
        assert (grown - implant).is_empty(), (x1, y1)


def test_standard_gate_has_no_implant():
    layout, cell = draw(0.65, 1.3, 0.15, 0.15, False)
    lengths = sorted(round(x2 - x1, 3) for x1, _, x2, _ in gates(cell))
    assert lengths == [0.15, 0.15]
    assert region(cell, "lvtn").is_empty()
    assert cell.name == "tgate_0p65_1p30"


def test_switch_record_picks_its_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    record = {"name": "xsw_c_bot_out2", "cell": "tgate_lvt", "wn": 1.5, "wp": 3.0, "length_n": 0.15, "length_p": 0.35}
    assert biquad_core.switch_cell(layout, record)[0].name == "tgate_lvt_1p50_3p00"
    with pytest.raises(SystemExit, match="has no layout"):
        biquad_core.switch_cell(layout, dict(record, cell="nokit_gate"))
