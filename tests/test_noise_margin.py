import importlib.util
import math
import re

import numpy as np
import pytest

import benchdeck
from conftest import CASES, ROOT

DECK = ROOT / "benches" / "noise_margin.sp"
GAIN_DECK = ROOT / "benches" / "gain.sp"
SCHEMATIC = ROOT / "cdl" / "mcml_buf_1.cdl"
STANDIN = CASES / "noise_margin" / "square_law_buf.sp"
NO_Y_N = CASES / "noise_margin" / "square_law_no_y_n.sp"
FIGURES = ("swing", "nm0", "nm1", "nm0_ratio", "nm1_ratio")

spec = importlib.util.spec_from_file_location("noise_margin_closed_form",
                                              ROOT / "benches" / "noise_margin_closed_form.py")
closed_form = importlib.util.module_from_spec(spec)
spec.loader.exec_module(closed_form)


# largest f(x) - x on a fine grid, up to full steering where f reaches 1
def largest_excess_square_law(gain, points=2_000_001):
    x = np.linspace(0, math.sqrt(2) / gain, points)
    u = gain * x / 2
    return float(np.max(2 * u * np.sqrt(1 - u * u) - x))


def largest_excess_tanh(gain, points=2_000_001):
    x = np.linspace(0, 1, points)
    return float(np.max(np.tanh(gain * x) - x))


def standin(**values):
    return benchdeck.with_parameters(STANDIN, **values)


def deck_with(tmp_path, old, new):
    text, count = re.subn(re.escape(old), new, DECK.read_text())
    assert count == 1, f"'{old}' is not in the deck"
    path = tmp_path / "noise_margin.sp"
    path.write_text(text)
    return path


def run(cells, folder, deck=DECK, corner="typ_1p20V_25C"):
    return benchdeck.run(deck, cells, folder, corner, timeout=120)


# closed form

@pytest.mark.parametrize("gain", [2.4, closed_form.gain_for(0.4)])
def test_square_law_against_grid(gain):
    assert abs(closed_form.square_law(gain) - largest_excess_square_law(gain)) < 1e-3


@pytest.mark.parametrize("gain", [2.4, closed_form.gain_for(0.4, closed_form.weak_inversion)])
def test_weak_inversion_against_grid(gain):
    assert abs(closed_form.weak_inversion(gain) - largest_excess_tanh(gain)) < 1e-3


def test_threshold_gains():
    gain = closed_form.gain_for(0.4)
    assert abs(closed_form.square_law(gain) - 0.4) < 1e-9
    assert 2.12 < gain < 2.122
    assert closed_form.square_law(2.4) > 0.4
    assert abs(closed_form.gain_for(0.4, closed_form.large_gain) - math.sqrt(2) / 0.6) < 1e-9


def test_thesis_approximation_is_the_large_gain_limit():
    gaps = [closed_form.square_law(gain) - closed_form.large_gain(gain) for gain in (2.4, 10, 100)]
    assert all(gap > 0 for gap in gaps)
    assert gaps[0] > gaps[1] > gaps[2]
    assert gaps[2] < 1e-3


def test_extracted_text_reads_near_one_and_a_half():
    values = [closed_form.as_extracted(gain) for gain in np.linspace(2.4, 10, 20)]
    assert all(1.45 < value < 1.55 for value in values)


@pytest.mark.parametrize("gain", [1.0, 0.5, -3, float("nan"), float("inf"), "garbled"])
def test_gain_without_a_stored_state_fails(gain):
    with pytest.raises(ValueError):
        closed_form.square_law(gain)
    with pytest.raises(ValueError):
        closed_form.weak_inversion(gain)


@pytest.mark.parametrize("ratio", [0, 1, -0.2, "garbled"])
def test_ratio_out_of_range_fails(ratio):
    with pytest.raises(ValueError):
        closed_form.gain_for(ratio)


# bench on the square-law stand-in

@pytest.mark.parametrize("gain", [1.8, 3.0])
def test_standin_matches_closed_form(tmp_path, gain):
    values = run(standin(gain=gain), tmp_path)
    expected = closed_form.square_law(gain)
    for name in FIGURES:
        assert len(values[name]) == 2, f"{name} printed {len(values[name])} times"
    assert all(abs(swing - 0.35) < 1e-6 for swing in values["swing"])
    for ratio in values["nm0_ratio"] + values["nm1_ratio"]:
        assert abs(ratio / expected - 1) < 0.02, f"NM/ΔV {ratio} against {expected} at A_v = {gain}"


# An input offset moves state 1 against state 0, and a common-mode term moves NM1
# against NM0, so a case printed under the wrong name shows; the sign of each is run both ways.
@pytest.mark.parametrize("offset, cm_gain", [(0.01, 0.2), (-0.01, -0.2)])
def test_standin_cases_are_named_right(tmp_path, offset, cm_gain):
    values = run(standin(offset=offset, cm_gain=cm_gain), tmp_path)
    margin = closed_form.square_law(3.0) * 0.35
    expected = {
        "nm1": [(margin - offset) / (1 + cm_gain / 2), (margin + offset) / (1 - cm_gain / 2)],
        "nm0": [(margin - offset) / (1 - cm_gain / 2), (margin + offset) / (1 + cm_gain / 2)],
    }
    for name, pair in expected.items():
        assert len(values[name]) == 2
        for measured, wanted in zip(values[name], pair):
            assert abs(measured - wanted) < 0.5e-3, f"{name}: {values[name]} against {pair}"
    assert len(set(values["nm0"] + values["nm1"])) == 4


def test_sweep_just_past_the_flip(tmp_path):
    margin = closed_form.square_law(3.0) * 0.35
    values = run(standin(gain=3.0), tmp_path, deck_with(tmp_path, "let stop = 0.5", f"let stop = {margin + 1.5e-3:.4f}"))
    assert len(values["nm1"]) == 2


def test_sweep_that_ends_before_the_flip_fails(tmp_path):
    margin = closed_form.square_law(3.0) * 0.35
    deck = deck_with(tmp_path, "let stop = 0.5", f"let stop = {margin - 1e-3:.4f}")
    with pytest.raises(benchdeck.BenchError, match="no flip within the sweep"):
        run(standin(gain=3.0), tmp_path, deck)


def test_small_margin_prints(tmp_path):
    margin = closed_form.square_law(3.0) * 0.35
    values = run(standin(offset=margin - 2e-3), tmp_path)
    assert 1.5e-3 < values["nm1"][0] < 2.5e-3


def test_state_that_flips_at_zero_fails(tmp_path):
    margin = closed_form.square_law(3.0) * 0.35
    with pytest.raises(benchdeck.BenchError, match="does not hold at zero noise"):
        run(standin(offset=margin - 0.3e-3), tmp_path)


def test_gain_below_one_fails(tmp_path):
    with pytest.raises(benchdeck.BenchError, match="does not hold at zero noise"):
        run(standin(gain=0.9), tmp_path)


def test_swing_just_inside_the_sweep(tmp_path):
    values = run(standin(swing=0.49), tmp_path)
    assert all(abs(swing - 0.49) < 1e-6 for swing in values["swing"])


def test_swing_at_the_start_of_the_sweep_fails(tmp_path):
    with pytest.raises(benchdeck.BenchError, match="swing reaches the start"):
        run(standin(swing=0.5), tmp_path)


def test_missing_y_n_port_fails(tmp_path):
    with pytest.raises(benchdeck.BenchError):
        run(NO_Y_N.read_text(), tmp_path)


# bench on the committed schematic

def test_schematic_against_closed_form(tmp_path):
    cells = SCHEMATIC.read_text()
    values = run(cells, tmp_path / "noise_margin")
    gain = benchdeck.run(GAIN_DECK, cells, tmp_path / "gain", timeout=120)["av"]
    assert len(gain) == 1
    expected = closed_form.square_law(gain[0])

    for name in FIGURES:
        assert len(values[name]) == 2, f"{name} printed {len(values[name])} times"
    for name in FIGURES:
        assert abs(values[name][0] - values[name][1]) < 1e-6, f"{name} differs between the states"
    for ratio in values["nm0_ratio"] + values["nm1_ratio"]:
        assert abs(ratio / expected - 1) < 0.25, f"NM/ΔV {ratio} against {expected} at A_v = {gain[0]}"
