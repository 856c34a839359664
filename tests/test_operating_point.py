import importlib.util
import re
import statistics
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("operating_point", ROOT / "scripts" / "operating_point.py")
op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(op)
stack = op.stack

CASE = CASES / "operating_point"
HOT = op.HOT
POINT = stack.DesignPoint(0.30, 0.26, 0.6, 2.5)


def nm(nm0, nm1):
    return {"nm0_ratio": nm0, "nm1_ratio": nm1}


# the densest pair that meets NM

def test_nm_just_under_the_bound_is_refused():
    assert op.densest_meeting({1.0: nm(0.3999, 0.45), 0.8: nm(0.4, 0.41)}, 0.4) == 0.8
    assert op.densest_meeting({1.0: nm(0.45, 0.3999), 0.8: nm(0.4, 0.4)}, 0.4) == 0.8


@pytest.mark.parametrize("order", [1, -1])
def test_densest_passing_pair_in_either_order(order):
    results = dict(list({0.5: nm(0.43, 0.44), 2.0: nm(0.41, 0.42), 3.0: nm(0.38, 0.39)}.items())[::order])
    assert op.densest_meeting(results, 0.4) == 2.0


def test_no_density_meeting_nm_is_none():
    assert op.densest_meeting({0.5: nm(0.39, 0.5)}, 0.4) is None


def test_no_density_at_all_fails():
    with pytest.raises(stack.StudyError, match="no density"):
        op.densest_meeting({}, 0.4)


def test_the_worse_state_sets_each_margin():
    text = "\n".join(f"{name} = {value}" for name, value in {
        "vth_on_mv": 400, "vth_off_mv": 401, "vth_series_mv": 370, "vth_lower_off_mv": 371, "series_mv": 80,
        "tail_mv": 90, "held_swing_v": 0.3, "nm1_high": 0.45, "nm0_high": 0.41, "nm1_low": 0.44,
        "nm0_low": 0.42}.items())
    figures = op.buffer_figures(text, "case")
    assert (figures["nm0_ratio"], figures["nm1_ratio"]) == (0.41, 0.44)


@pytest.mark.parametrize("text, message", [
    ("nm0_high = 0.41\n", "no figure"),
    ("\n".join(f"{name} = 0.4" for name in op.BUFFER_FIGURES).replace("nm0_low = 0.4", "nm0_low = abc"),
     "not a number"),
    ("", "no figure"),
])
def test_a_run_without_its_figures_fails(text, message):
    with pytest.raises(stack.StudyError, match=message):
        op.buffer_figures(text, "case")


# the threshold rule

def test_threshold_margin_by_hand():
    # 420 mV less 0.30 V times 1.05 and three sigma of 2 mV
    assert op.threshold_margin(420.0, 0.30, 2.0, 5) == pytest.approx(420 - 315 - 6)


def test_a_pair_just_past_its_margin_fails():
    margin = op.threshold_margin(320.9, 0.30, 2.0, 5)
    assert margin == pytest.approx(-0.1)
    assert op.least_margin({"upper a": 10.0, "lower b": margin}) == (pytest.approx(-0.1), "lower b")


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    margins = dict(list({"upper typ": 30.0, "lower ff": 4.0, "upper ss": 12.0}.items())[::order])
    assert op.least_margin(margins) == (4.0, "lower ff")


def test_no_margin_fails():
    with pytest.raises(stack.StudyError, match="no threshold margin"):
        op.least_margin({})


def test_sigma_needs_two_samples():
    with pytest.raises(stack.StudyError, match="fewer than two"):
        op.pair_sigma([{"a": 1.0, "b": 0.0}], "a", "b")


def test_sigma_of_the_difference():
    samples = [{"a": a, "b": b} for a, b in ((1.0, 0.0), (3.0, 0.0), (2.0, 1.0))]
    assert op.pair_sigma(samples, "a", "b") == pytest.approx(statistics.stdev([1.0, 3.0, 1.0]))


def test_judged_shift_takes_the_common_window_first():
    common = stack.common_window({"a": stack.Window(0.2, 0.4, "", ""), "b": stack.Window(0.25, 0.5, "", "")})
    assert op.judged_shift(common, stack.Window(0.0, 0.6, "", "")) == pytest.approx(0.325)
    closed = stack.common_window({"a": None})
    assert op.judged_shift(closed, stack.Window(0.1, 0.3, "", "")) == pytest.approx(0.2)
    assert op.judged_shift(closed, None) is None


def test_kit_mismatch_parameter_is_read():
    assert op.delvto_mismatch() == pytest.approx(0.0039)


def test_missing_mismatch_parameter_fails(tmp_path):
    (tmp_path / "mismatch.lib").write_text(".param sg13g2_lv_pmos_delvto_mm = 0.0022\n")
    with pytest.raises(stack.StudyError, match="delvto"):
        op.delvto_mismatch(tmp_path / "mismatch.lib")


# Thirty samples of a pair whose area term dominates (1 by 1 um) must give the kit's
# 3.9 mV*um times sqrt(2): the samples' spread is near 13%, so a factor of two shows.
def test_sampled_sigma_agrees_with_the_area_term(tmp_path):
    deck = (CASE / "vth_pair.sp").read_text()
    samples = []
    for seed in range(op.FIRST_SEED, op.FIRST_SEED + op.SAMPLES):
        title, _, body = stack.deck_text(CASE / "vth_pair.sp", op.mismatch_condition(HOT), None).partition("\n")
        output = stack.run_ngspice(tmp_path / str(seed), f"{title}\n.options seed={seed}\n{body}", timeout=60)
        samples.append(stack.read_figures(output, ("vth_a_mv", "vth_b_mv"), seed))
    assert deck
    sampled = op.pair_sigma(samples, "vth_a_mv", "vth_b_mv")
    assert sampled == pytest.approx(op.area_sigma(1.0, 1.0), rel=0.3)


# The NM of the study's deck against the sign-off's own noise_margin bench on the same
# devices at the same fixture.
def test_nm_agrees_with_the_signoff_bench(tmp_path):
    parameters = dict(POINT.parameters(), shift=f"{op.NM_SHIFT:g}")
    ours = op.run_buffer(POINT, HOT, tmp_path / "study")

    study_deck = op.BUFFER_DECK.read_text()
    devices = [line for line in study_deck.splitlines()
               if re.match(r"^(rload_|xa |xan |xseries |xtail |vshift |efixture_sh )", line)]
    bench = (ROOT / "benches" / "noise_margin.sp").read_text().partition("\n")[2]
    bench = re.sub(r"^\.include \$ROOT/benches/vn_standin\.sp$", "", bench, flags=re.M)
    text = "\n".join([
        "* noise_margin bench on the study's buffer",
        ".include @ROOT@/benches/study/replica.inc",
        ".subckt mcml_buf_1 A A_N Y Y_N VDD VSS VN",
        *(line for line in devices if not line.startswith("efixture")),
        ".ends",
        *(line for line in devices if line.startswith(("vshift", "efixture"))),
        bench])
    template = tmp_path / "bench.sp"
    template.write_text(text)
    output = stack.run_ngspice(tmp_path / "bench", stack.deck_text(template, HOT, parameters), timeout=120)
    ratios = [float(value) for value in re.findall(r"^nm0_ratio = (\S+)", output, re.M)]
    assert len(ratios) == 2
    assert min(ratios) == pytest.approx(ours["nm0_ratio"], abs=0.002)


# the floor by the sizing loop's measure

def test_library_at_another_point():
    text = op.library_text((ROOT / "sizes" / "library.tcl").read_text(), 0.35, 0.13)
    assert re.search(r"^swing 0\.35$", text, re.M)
    assert re.search(r"^pair length 0\.13 density ", text, re.M)
    assert re.search(r"^replica .* segments 7$", text, re.M)


def test_library_swing_off_the_segment_grid_fails():
    with pytest.raises(stack.StudyError, match="whole number"):
        op.library_text((ROOT / "sizes" / "library.tcl").read_text(), 0.33, 0.13)


def test_library_without_a_swing_line_fails():
    text = (ROOT / "sizes" / "library.tcl").read_text().replace("swing 0.30", "")
    with pytest.raises(stack.StudyError, match="found 0 times"):
        op.library_text(text, 0.35, 0.13)


def floor_output(**changes):
    values = {"typ_1p20V_25C": "148.7", "slow_1p08V_125C": "159.8", "slow_1p08V_m40C": "163.1",
              "fast_1p32V_m40C": "145.3"}
    values.update(changes)
    lines = [f"floor 0.13 um 3 uA/um {name} {value} ps" for name, value in values.items() if value is not None]
    return "\n".join(lines + ["breaks: nothing"])


def test_floor_reads_back_and_takes_the_slower_slow_corner():
    floors, breaks = op.read_floor(floor_output(), stack.DesignPoint(0.35, 0.13, 3))
    assert breaks == "nothing"
    assert op.slow_floor(floors) == 163.1
    floors, _ = op.read_floor(floor_output(slow_1p08V_125C="170.0"), stack.DesignPoint(0.35, 0.13, 3))
    assert op.slow_floor(floors) == 170.0


@pytest.mark.parametrize("output, message", [
    (floor_output(fast_1p32V_m40C=None), "no floor at fast_1p32V_m40C"),
    (floor_output(typ_1p20V_25C="abc"), "not a number"),
    (floor_output().replace("breaks: nothing", ""), "no breaks line"),
    (floor_output() + "\nfloor 0.13 um 3 uA/um typ_1p20V_25C 150.0 ps", "twice"),
])
def test_broken_floor_output_fails(output, message):
    with pytest.raises(stack.StudyError, match=message):
        op.read_floor(output, stack.DesignPoint(0.35, 0.13, 3))


def test_floor_of_another_point_fails():
    with pytest.raises(stack.StudyError, match="another point"):
        op.read_floor(floor_output(), stack.DesignPoint(0.35, 0.18, 3))


def test_garbled_limits_fail(tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\nname = ")
    with pytest.raises(stack.StudyError, match="cannot read"):
        op.read_limits(tmp_path / "limits.toml")


def test_limits_come_from_the_specification():
    limits = op.read_limits()
    assert op.limit(limits, "nm0", "min") == 0.4
    assert op.limit(limits, "bias_swing_error", "max") == 5
    with pytest.raises(stack.StudyError, match="no max for nm0"):
        op.limit(limits, "nm0", "max")


# the decision

def candidate(swing, length, floor, window=(0.27, 0.31), margin=20.0, lower=2.5, nm=True):
    return op.Candidate(swing, length, 3.0, lower, floor, window, margin, nm)


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_point_in_either_order(order):
    found = [candidate(0.35, 0.13, 163.1), candidate(0.30, 0.13, 586.9), candidate(0.30, 0.18, 1057.7)][::order]
    assert [(item.swing, item.length) for item in op.best_points(found)] == [(0.35, 0.13), (0.30, 0.13)]


@pytest.mark.parametrize("broken", [
    {"margin": -0.1}, {"margin": None}, {"window": None}, {"nm": False}])
def test_a_point_breaking_a_rule_is_not_ranked(broken):
    fast = candidate(0.40, 0.13, 77.3, **broken)
    assert not fast.holds
    assert op.ranked([fast, candidate(0.35, 0.13, 163.1)]) == [candidate(0.35, 0.13, 163.1)]


def test_a_margin_of_zero_holds():
    assert candidate(0.35, 0.13, 163.1, margin=0.0).holds


def test_a_tie_goes_to_the_wider_window_and_points_stay_distinct():
    narrow = candidate(0.35, 0.13, 163.1, window=(0.315, 0.35), lower=1.0)
    wide = candidate(0.35, 0.13, 163.1, window=(0.27, 0.31), lower=2.5)
    slower = candidate(0.30, 0.13, 586.9)
    assert op.best_points([narrow, slower, wide]) == [wide, slower]


def test_no_point_holding_every_rule():
    assert op.best_points([candidate(0.40, 0.13, 77.3, margin=-15.0)]) == []


def test_stage_estimate_by_hand():
    today = {condition.name: 1e-9 for condition in stack.CONDITIONS}
    today["slow_1p08V_25C"] = 0.9e-9
    floors = {"typ_1p20V_25C": 100.0, "slow_1p08V_125C": 200.0, "slow_1p08V_m40C": 180.0,
              "fast_1p32V_m40C": 80.0}
    stages = op.stage_estimate(floors, today, 0.25)
    assert stages["typ_1p20V_125C"] == pytest.approx(125e-12)
    assert stages["slow_1p08V_m40C"] == pytest.approx(225e-12)
    assert stages["slow_1p08V_25C"] == pytest.approx(250e-12 * 0.9)
    assert stages["fast_1p32V_125C"] == pytest.approx(100e-12)


def test_margin_of_the_sizes_file():
    assert op.required_margin() == 0.25


def test_sizes_file_without_a_margin_fails(tmp_path):
    (tmp_path / "sizes.tcl").write_text("required 952.9 floor 762.3 at slow_1p08V_125C\n")
    with pytest.raises(stack.StudyError, match="margin"):
        op.required_margin(tmp_path / "sizes.tcl")


def test_decision_without_a_map_fails(tmp_path):
    with pytest.raises(stack.StudyError, match="no map"):
        op.map_result(tmp_path / "map.json")
    (tmp_path / "garbled.json").write_text("{\"points\": [")
    with pytest.raises(stack.StudyError):
        op.map_result(tmp_path / "garbled.json")
