import math
import re

import pytest

from conftest import ROOT, marked

SITE = 0.48
TRACK = 0.42
NW_PTAP_SPACE = 0.24
NW_NTAP_ENCLOSURE = 0.24
EPSILON = 1e-9

NAMES = (
    "site_width track_pitch height_tracks rail_width ring_diff ring_metal ptap_top "
    "ntap_bottom nwell_bottom nwell_overhang vn_y vn_width height"
)


def is_multiple(value, step):
    return math.isclose(value / step, round(value / step), abs_tol=1e-6)


def lef_size(path, kind, name):
    text = path.read_text()
    block = re.search(rf"^\s*{kind} {name}\b(.*?)^\s*END {name}\b", text, re.M | re.S)
    assert block, f"no {kind} {name} in {path}"
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1))
    assert size, f"no SIZE in {kind} {name}"
    return float(size.group(1)), float(size.group(2))


@pytest.fixture
def frame(tcl):
    code, stdout, stderr = tcl(f"foreach name {{{NAMES}}} {{puts \"RESULT $name [mcml::frame $name]\"}}\n")
    assert code == 0, stderr
    return {name: float(value) for name, value in (line.split() for line in marked(stdout))}


def test_height_is_whole_tracks(frame):
    assert is_multiple(frame["height"], TRACK)
    assert math.isclose(frame["height"], frame["height_tracks"] * TRACK)
    assert frame["height"] > 3.78


@pytest.mark.parametrize("width, sites", [(0.01, 1), (0.48, 1), (0.49, 2), (9.12, 19), (9.13, 20)])
def test_sites_cover_width(tcl, width, sites):
    code, stdout, stderr = tcl('puts "RESULT [mcml::sites [lindex $argv 0]]"\n', str(width))
    assert code == 0, stderr
    assert marked(stdout) == [str(sites)]
    assert is_multiple(sites * SITE, SITE)


def test_rails_and_vn_inside_cell(frame):
    half_rail = frame["rail_width"] / 2
    bottom, top = -half_rail, frame["height"] + half_rail
    vn_half = frame["vn_width"] / 2
    edges = [
        -half_rail, half_rail,
        frame["height"] - half_rail, frame["height"] + half_rail,
        frame["vn_y"] - vn_half, frame["vn_y"] + vn_half,
    ]
    assert all(bottom - EPSILON <= edge <= top + EPSILON for edge in edges)


def test_vn_clears_vss_rail(frame):
    assert frame["vn_y"] - frame["vn_width"] / 2 > frame["rail_width"] / 2


def test_vn_below_ptap_top(frame):
    assert frame["vn_y"] + frame["vn_width"] / 2 < frame["ptap_top"]


def test_rings_and_nwell_in_order(frame):
    assert frame["ptap_top"] < frame["nwell_bottom"] < frame["ntap_bottom"] < frame["height"]


def test_nwell_clears_ptap_ring(frame):
    ptap_edge = frame["ptap_top"] + frame["ring_diff"] / 2
    assert frame["nwell_bottom"] - ptap_edge >= NW_PTAP_SPACE - EPSILON


def test_nwell_encloses_ntap_ring(frame):
    ntap_edge = frame["ntap_bottom"] - frame["ring_diff"] / 2
    assert ntap_edge - frame["nwell_bottom"] >= NW_NTAP_ENCLOSURE - EPSILON


def test_nwell_overhang_encloses_ntap_ring(frame):
    assert frame["nwell_overhang"] >= frame["ring_diff"] / 2 + NW_NTAP_ENCLOSURE - EPSILON


def test_macro_width_is_whole_sites():
    width, _ = lef_size(ROOT / "lef" / "mcml_buf_1.lef", "MACRO", "mcml_buf_1")
    assert is_multiple(width, SITE)


def test_macro_height_matches_site_and_frame(frame):
    _, macro_height = lef_size(ROOT / "lef" / "mcml_buf_1.lef", "MACRO", "mcml_buf_1")
    _, site_height = lef_size(ROOT / "lef" / "mcml_site.lef", "SITE", "mcml_site")
    assert math.isclose(macro_height, site_height)
    assert math.isclose(macro_height, frame["height"])
