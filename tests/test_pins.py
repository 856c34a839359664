import math
import re

import pytest

import lef
from conftest import ROOT

SITE = 0.48
TRACK = 0.42
VIA_HALF = 0.095
PAIRS = [("A", "A_N"), ("Y", "Y_N")]


def lef_pins(text):
    return lef.read(text)[0]


# a via1 fits with V1.c (0.01) on two sides and V1.c1 (0.05) on the other two
def via_fits(rect, x, y):
    x0, y0, x1, y1 = rect
    for side, end in ((0.01, 0.05), (0.05, 0.01)):
        if (x0 <= x - VIA_HALF - side + 1e-9 and x + VIA_HALF + side <= x1 + 1e-9
                and y0 <= y - VIA_HALF - end + 1e-9 and y + VIA_HALF + end <= y1 + 1e-9):
            return True
    return False


def crossings(rects):
    found = set()
    for layer, x0, y0, x1, y1 in rects:
        if layer != "Metal1":
            continue
        for j in range(math.floor(x0 / SITE), math.ceil(x1 / SITE) + 1):
            for k in range(math.floor(y0 / TRACK), math.ceil(y1 / TRACK) + 1):
                if via_fits((x0, y0, x1, y1), j * SITE, k * TRACK):
                    found.add((j, k))
    return found


def neighbouring(wire, complement):
    ours = {j for j, _ in crossings(wire)}
    theirs = {j for j, _ in crossings(complement)}
    return any(abs(a - b) == 1 for a in ours for b in theirs)


@pytest.fixture(scope="module")
def vn_band():
    text = (ROOT / "tcl" / "mcml" / "rules.tcl").read_text()
    y = float(re.search(r"vn_y\s+(\S+)", text)[1])
    width = float(re.search(r"vn_width\s+(\S+)", text)[1])
    return y - width / 2, y + width / 2


@pytest.mark.parametrize("cell", lef.ROW_CELLS)
def test_pair_pins_sit_on_neighbouring_metal2_tracks(cell):
    pins = lef_pins((ROOT / "lef" / f"{cell}.lef").read_text())
    for wire, complement in PAIRS:
        ours = {j for j, _ in crossings(pins[wire])}
        theirs = {j for j, _ in crossings(pins[complement])}
        assert ours and theirs, f"{cell}: {wire} or {complement} has no track crossing"
        assert neighbouring(pins[wire], pins[complement]), \
            f"{cell}: {wire} on tracks {sorted(ours)}, {complement} on {sorted(theirs)}"


@pytest.mark.parametrize("cell", lef.ROW_CELLS)
def test_no_signal_pin_under_the_vn_track(cell, vn_band):
    pins = lef_pins((ROOT / "lef" / f"{cell}.lef").read_text())
    low, high = vn_band
    for wire in [name for pair in PAIRS for name in pair]:
        for layer, x0, y0, x1, y1 in pins[wire]:
            assert y1 <= low or y0 >= high, f"{cell}: {wire} lies under the VN track"


def test_via_fit_at_the_limit():
    side = VIA_HALF + 0.01
    end = VIA_HALF + 0.05
    assert via_fits((-side, -end, side, end), 0, 0)
    assert via_fits((-end, -side, end, side), 0, 0)
    assert not via_fits((-side + 0.005, -end, side, end), 0, 0)
    assert not via_fits((-side, -end + 0.005, side, end), 0, 0)
    assert not via_fits((-side, -side, side, side), 0, 0)


def test_neighbours_in_both_orders():
    left = [("Metal1", 0.3, 0.2, 0.6, 0.65)]
    right = [("Metal1", 0.78, 0.2, 1.08, 0.65)]
    far = [("Metal1", 1.26, 0.2, 1.56, 0.65)]
    assert {j for j, _ in crossings(left)} == {1}
    assert neighbouring(left, right)
    assert neighbouring(right, left)
    assert not neighbouring(left, far)
    assert not neighbouring(far, left)


@pytest.mark.parametrize("text, words", [
    ("MACRO x\nEND x\n", "no PIN"),
    ("  PIN A\n    PORT\n      LAYER Metal1 ;\n    END\n  END A\n", "has no RECT"),
    ("  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0 0 1 ;\n    END\n  END A\n", "garbled RECT"),
])
def test_garbled_lef_fails(text, words):
    with pytest.raises(ValueError, match=words):
        lef_pins(text)
