import importlib.util
import math
import re

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("stack_study", ROOT / "scripts" / "stack_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

CHOSEN = "SW48"

STACK = CASES / "stack"
OP_DECK = STACK / "lower_on_op.sp"
HOT = study.CONDITION["slow_1p08V_125C"]
COLD = study.CONDITION["slow_1p08V_m40C"]
TYPICAL = study.CONDITION["typ_1p20V_25C"]
FAST = study.CONDITION["fast_1p32V_m40C"]
POINT = study.DesignPoint(0.30, 0.26, 2)

# the columns find_window reads
SWEEP_COLUMNS = ("shift_v", "tail_mv", "lower_on_mv")


def sweep(name):
    return study.read_table(STACK / name, SWEEP_COLUMNS)


# windows

def test_window_takes_50_mv_and_refuses_49_9():
    table = sweep("threshold_sweep.txt")
    window = study.find_window(table["shift_v"], table["tail_mv"], table["lower_on_mv"])
    assert window == study.Window(0.015, 0.025, "lower ON", "tail")


def test_no_passing_shift_is_no_window():
    assert study.find_window([0.0, 0.005], [49.9, 80.0], [80.0, 49.9]) is None


def test_window_is_the_longest_run():
    shifts = [0.005 * index for index in range(8)]
    tail = [100.0] * 8
    lower = [60.0, 10.0, 60.0, 60.0, 60.0, 10.0, 60.0, 60.0]
    window = study.find_window(shifts, tail, lower)
    assert (window.low, window.high) == (0.010, 0.020)
    assert window.low_limit == window.high_limit == "lower ON"


def test_window_at_the_ends_of_the_sweep():
    window = study.find_window([0.0, 0.005, 0.010], [60.0] * 3, [60.0] * 3)
    assert window == study.Window(0.0, 0.010, "sweep end", "sweep end")


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_condition_of_each_edge(worst_first):
    windows = [
        (HOT.name, study.Window(0.240, 0.495, "lower ON", "tail")),
        (TYPICAL.name, study.Window(0.215, 0.470, "lower ON", "tail")),
        (COLD.name, study.Window(0.200, 0.420, "lower ON", "tail")),
    ]
    others = [windows[1]]
    ordered = [windows[0], windows[2]] + others if worst_first else others + [windows[2], windows[0]]
    common = study.common_window(dict(ordered))
    assert (common.low, common.high) == (0.240, 0.420)
    assert common.low_worst == (HOT.name,)
    assert common.high_worst == (COLD.name,)
    assert common.open


def test_tied_edges_name_every_condition():
    common = study.common_window({
        HOT.name: study.Window(0.240, 0.495, "lower ON", "tail"),
        COLD.name: study.Window(0.240, 0.420, "lower ON", "tail"),
    })
    assert common.low_worst == (HOT.name, COLD.name)


def test_closed_condition_closes_the_common_window():
    common = study.common_window({
        HOT.name: study.Window(0.240, 0.495, "lower ON", "tail"),
        FAST.name: None,
    })
    assert common.closed == (FAST.name,)
    assert not common.open


def test_disjoint_windows_do_not_intersect():
    common = study.common_window({
        HOT.name: study.Window(0.300, 0.495, "lower ON", "tail"),
        COLD.name: study.Window(0.200, 0.280, "lower ON", "tail"),
    })
    assert not common.open
    assert common.low_worst == (HOT.name,) and common.high_worst == (COLD.name,)


def test_short_sweep_fails():
    shifts = [0.005 * index for index in range(study.SWEEP_POINTS - 1)]
    with pytest.raises(study.StudyError, match="sweep"):
        study.check_sweep(shifts, "short")
    study.check_sweep([0.005 * index for index in range(study.SWEEP_POINTS)], "full")


# settling

def reentering_wave():
    wave = study.read_table(STACK / "settle_reenter.txt", ("time", "v(OUT)"))
    return wave["time"], wave["v(OUT)"]


def test_settling_counts_the_last_entry_into_the_band():
    times, values = reentering_wave()
    settle = study.settling_time(times, values, 100e-12, 300e-12, 0.3, 0.015)
    assert settle == pytest.approx(200e-12 / 3, abs=1e-15)


def test_settling_outside_the_band_at_the_next_edge_is_none():
    times, values = reentering_wave()
    assert study.settling_time(times, values, 100e-12, 155e-12, 0.3, 0.015) is None


def with_sample_at_190_ps(value):
    times, values = reentering_wave()
    return times, [value if round(moment * 1e12) == 190 else old for moment, old in zip(times, values)]


def test_a_hair_outside_the_band_settles_later():
    times, values = with_sample_at_190_ps(0.3151)
    settle = study.settling_time(times, values, 100e-12, 300e-12, 0.3, 0.015)
    assert settle > 200e-12 / 3
    assert settle == pytest.approx(90e-12 + 10e-12 * 0.0001 / 0.0141, abs=1e-15)


@pytest.mark.parametrize("value", [0.3149, 0.2851])
def test_a_hair_inside_the_band_is_inside(value):
    times, values = with_sample_at_190_ps(value)
    settle = study.settling_time(times, values, 100e-12, 300e-12, 0.3, 0.015)
    assert settle == pytest.approx(200e-12 / 3, abs=1e-15)


# A first-order response with time constant tau settles to 5% in tau * ln 20 after
# every edge of the deck's pattern, so each of the four figures must read the same.
def synthetic_pattern(tau, swing=0.30, high=1.08, shift=0.25):
    bits = [1] * 4 + [0, 1] * 4 + [0] + [1] * 64 + [0] * 64 + [1] * 8
    step = 1e-12
    times = [index * step for index in range(round(study.PATTERN_STOP / step) + 1)]
    low = high - swing

    def driven(moment):
        index = min(int(moment / study.BIT), len(bits) - 1)
        level = high if bits[index] else low
        if index and bits[index] != bits[index - 1]:
            into = moment - index * study.BIT
            if into < study.EDGE:
                before = high if bits[index - 1] else low
                level = before + (level - before) * into / study.EDGE
        return level

    inputs = [driven(moment) for moment in times]
    on, off = [], []
    value_on, value_off = high - shift, low - shift
    for index, moment in enumerate(times):
        bit = min(int((moment - study.EDGE / 2) / study.BIT), len(bits) - 1) if moment >= study.EDGE / 2 else 0
        target_on = (high if bits[bit] else low) - shift
        target_off = (low if bits[bit] else high) - shift
        decay = math.exp(-step / tau) if index else 0.0
        value_on = target_on + (value_on - target_on) * decay
        value_off = target_off + (value_off - target_off) * decay
        on.append(value_on)
        off.append(value_off)
    return {"time": times, "v(A)": inputs, "v(lower_on)": on, "v(lower_off)": off}


def test_settling_of_the_pattern():
    tau = 40e-12
    settles = study.settling(synthetic_pattern(tau), 0.30)
    assert set(settles) == {("rise", 1), ("fall", 1), ("rise", 64), ("fall", 64)}
    for key, settle in settles.items():
        assert settle.time == pytest.approx(tau * math.log(20), abs=2e-12), key


def test_slow_output_is_not_settled_after_one_bit():
    settles = study.settling(synthetic_pattern(250e-12), 0.30)
    for direction in ("rise", "fall"):
        assert settles[(direction, 1)].time is None
        assert settles[(direction, 1)].watched == pytest.approx(study.BIT - study.EDGE / 2)
        assert settles[(direction, 64)].time == pytest.approx(250e-12 * math.log(20), abs=2e-12)


# The last edge of the pattern, after 64 zeros, is watched to the end of the run,
# eight bits; a 2 ns time constant leaves 13% of the swing there.
def test_run_of_64_that_never_settles():
    settles = study.settling(synthetic_pattern(2e-9), 0.30)
    watch = study.PATTERN_STOP - 141 * study.BIT - study.EDGE / 2
    for direction in ("rise", "fall"):
        assert settles[(direction, 64)].time is None
        assert settles[(direction, 64)].watched == pytest.approx(watch, abs=1e-12)

    stage = 250e-12
    assert study.settles_within(settles, stage) is False
    assert study.settling_ratio(settles, stage) == pytest.approx(watch / stage, rel=1e-3)


def test_no_settling_figure_fails():
    with pytest.raises(study.StudyError, match="no settling figure"):
        study.settles_within({}, 1e-9)


def test_log_without_a_clock_figure_fails():
    log = "".join(f"{name} = 1.0\n" for name in study.SHIFTER_FIGURES if name != "clock_fast_mv")
    with pytest.raises(study.StudyError, match="no figure clock_fast_mv$"):
        study.read_figures(log, study.SHIFTER_FIGURES, "log")


# the choice

def verdict(key, **changes):
    fields = dict(rule_sized=True, rows_held=True, pin_free=True, settles=True, ratio=0.8, current_ua=20.0)
    fields.update(changes)
    return study.Verdict(key, **fields)


@pytest.mark.parametrize("better, worse", [
    ({}, {"rows_held": False}),
    ({}, {"pin_free": False}),
    ({}, {"settles": False, "ratio": 1.2}),
    ({"settles": False, "ratio": 1.2}, {"settles": False, "ratio": 1.5}),
    ({}, {"current_ua": 30.0}),
    ({"ratio": 0.9}, {"ratio": 0.5, "current_ua": 30.0}),
], ids=["rows", "pin", "settles", "ratio", "current", "ratio within a stage"])
@pytest.mark.parametrize("better_first", [True, False])
def test_choice_by_one_criterion(better, worse, better_first):
    candidates = [verdict("better", **better), verdict("worse", **worse)]
    if not better_first:
        candidates.reverse()
    assert study.choose(candidates).key == "better"


def test_a_candidate_not_rule_sized_is_never_chosen():
    unsized = verdict("U0", rule_sized=False, ratio=0.1, current_ua=1.0)
    sized = verdict("S4", settles=False, ratio=3.0, current_ua=50.0)
    assert study.choose([unsized, sized]).key == "S4"
    assert study.choose([sized, unsized]).key == "S4"


def test_no_eligible_candidate_is_none():
    candidates = [verdict("U0", rule_sized=False), verdict("F12", rows_held=False),
                  verdict("F24", pin_free=False)]
    assert study.choose(candidates) is None
    assert study.choose([]) is None


# judging a candidate

FIGURES = {"shift_v": 0.25, "lower_swing_v": 0.29, "supply_ua": 12.0, "pin_na": 0.0, "tail_ua": 30.0,
           "vn_v": 0.52, "tail_mv": 120.0, "lower_on_mv": 90.0, "steering": 0.995,
           "clock_fast_mv": 140.0, "clock_slow_mv": 145.0, "pin_ff": 40.0, "plain_ff": 80.0}


def shifter_run(sink_mv=80.0, settle=150e-12, **changes):
    figures = dict(FIGURES, **changes)
    assert set(figures) == set(study.SHIFTER_FIGURES)
    sinks = {"sink_on_xsink_mv": sink_mv, "sink_off_xsink_mv": 80.0}
    settles = {(direction, count): study.Settle(settle, study.BIT - study.EDGE / 2)
               for direction in ("rise", "fall") for count in study.RUNS_MEASURED}
    return study.ShifterRun(figures, sinks, settles)


def judged(hot_run, stages=None):
    runs = {condition.name: shifter_run() for condition in study.CONDITIONS}
    runs[HOT.name] = hot_run
    stages = stages or {condition.name: 250e-12 for condition in study.CONDITIONS}
    return study.judge(CHOSEN, runs, stages)


@pytest.mark.parametrize("row", ["sink_mv", "tail_mv", "lower_on_mv"])
def test_a_row_at_49_9_mv_is_not_held(row):
    assert not judged(shifter_run(**{row: 49.9})).rows_held
    assert judged(shifter_run(**{row: 50.0})).rows_held


@pytest.mark.parametrize("sign", [1, -1])
def test_pin_current_over_a_nanoamp_is_not_free(sign):
    assert not judged(shifter_run(pin_na=sign * 1.01)).pin_free
    assert judged(shifter_run(pin_na=sign * 1.0)).pin_free


def test_judging_without_a_condition_fails():
    runs = {condition.name: shifter_run() for condition in study.CONDITIONS if condition != HOT}
    stages = {condition.name: 250e-12 for condition in study.CONDITIONS}
    with pytest.raises(study.StudyError, match=HOT.name):
        study.judge(CHOSEN, runs, stages)


# stage delay

def stage_file(tmp_path, periods, name="stage_delay.tcl"):
    path = tmp_path / name
    path.write_text(study.stage_text(periods))
    return path


def ring_periods(**changes):
    periods = {condition.name: 1730.0 for condition in study.CONDITIONS}
    periods.update(changes)
    return periods


def test_stage_file_reads_back(tmp_path):
    stages = study.read_stage(stage_file(tmp_path, ring_periods(**{HOT.name: 3037.0})))
    assert set(stages) == set(study.CONDITION)
    assert stages[HOT.name] == pytest.approx(303.7e-12)
    assert stages[FAST.name] == pytest.approx(173e-12)


# 250 ps is within the stage at ss 125 C only, so each condition must use its own ring
def test_each_condition_judges_settling_by_its_own_ring(tmp_path):
    settles = shifter_run(settle=250e-12).settles
    slow = study.read_stage(stage_file(tmp_path, ring_periods(**{HOT.name: 3037.0}), "slow.tcl"))
    assert study.settles_within(settles, slow[HOT.name])
    assert not study.settles_within(settles, slow[FAST.name])
    assert judged(shifter_run(settle=250e-12), slow).settles

    fast = study.read_stage(stage_file(tmp_path, ring_periods(**{HOT.name: 2000.0}), "fast.tcl"))
    assert fast[HOT.name] == pytest.approx(200e-12)
    assert not study.settles_within(settles, fast[HOT.name])
    assert not judged(shifter_run(settle=250e-12), fast).settles

    swapped = study.read_stage(stage_file(tmp_path, ring_periods(**{HOT.name: 1730.0, FAST.name: 3037.0}),
                                          "swapped.tcl"))
    assert not judged(shifter_run(settle=250e-12), swapped).settles


def stage_lines(tmp_path):
    return stage_file(tmp_path, ring_periods()).read_text().splitlines()


@pytest.mark.parametrize("broken, message", [
    (lambda lines: [line for line in lines if FAST.name not in line], f"no stage delay at {FAST.name}"),
    (lambda lines: lines + [f"stage {HOT.name} ring_ps 3037.0"], f"{HOT.name} given twice"),
    (lambda lines: [line.replace("1730.0", "17x0.0") for line in lines], "not a number"),
    (lambda lines: lines + ["stage slow_1p08V_150C ring_ps 3037.0"], "unknown condition slow_1p08V_150C"),
], ids=["missing", "twice", "garbled", "unknown"])
def test_broken_stage_file_fails(tmp_path, broken, message):
    path = tmp_path / "broken.tcl"
    path.write_text("\n".join(broken(stage_lines(tmp_path))) + "\n")
    with pytest.raises(study.StudyError, match=message):
        study.read_stage(path)


def test_no_stage_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no such file"):
        study.read_stage(tmp_path / "stage_delay.tcl")


# stand-in operating points

def test_one_falling_crossing_is_one_operating_point():
    assert study.one_operating_point([0.0, 1.0, 2.0, 3.0], [0.4, 0.1, -0.2, -0.5])


@pytest.mark.parametrize("error", [
    [0.4, -0.1, 0.2, -0.5],
    [0.4, 0.3, 0.2, 0.1],
    [-0.1, -0.2, -0.3, -0.4],
], ids=["falls, rises, falls", "all positive", "all negative"])
def test_not_one_operating_point(error):
    assert not study.one_operating_point([0.0, 1.0, 2.0, 3.0], error)


@pytest.mark.parametrize("drive, error, message", [
    ([0.0, 1.0, 2.0], [0.4, -0.5], "differ in length"),
    ([0.0, 2.0, 1.0], [0.4, 0.1, -0.5], "does not rise"),
    ([0.0, 1.0, 1.0], [0.4, 0.1, -0.5], "does not rise"),
])
def test_broken_open_loop_sweep_fails(drive, error, message):
    with pytest.raises(study.StudyError, match=message):
        study.one_operating_point(drive, error)


def test_a_sample_at_zero_is_one_crossing():
    assert len(study.crossings_of([0.4, 0.0, -0.5])) == 1
    assert study.one_operating_point([0.0, 1.0, 2.0], [0.4, 0.0, -0.5])


# the tied shifter

def test_scaled_takes_fingers_first():
    assert study.scaled((4, 1.5, 1.0), 2) == (2, 1.5, 1.0)
    assert study.scaled((1, 2.4, 1.0), 4) == (1, 0.6, 1.0)


def test_scaled_under_the_least_width_fails():
    with pytest.raises(study.StudyError, match="least width"):
        study.scaled((1, 0.5, 1.0), 4)


def test_scaled_rounds_up_to_an_even_count():
    assert study.scaled((16, 6.0, 1.0), 32, 1.5, even=True) == (2, 1.5, 1.0)
    assert study.scaled((32, 6.0, 1.0), 32 / 1.7, 1.5, even=True) == pytest.approx((8, 1.27, 1.0))


def test_scaled_keeps_fingers_under_the_widest():
    assert study.scaled((16, 6.0, 1.0), 32, 1.5) == (2, 1.5, 1.0)
    assert study.scaled((16, 6.0, 1.0), 16, 1.5) == (4, 1.5, 1.0)


def tied_figures(shift_v=0.25, sink_mv=80.0, supply_ua=3.0):
    return {"shift_v": shift_v, "library_shift_v": 0.25, "supply_ua": supply_ua, "sink_mv": sink_mv,
            "series_mv": 40.0, "tail_mv": 45.0}


def tied_results(copies):
    return {copy: {condition.name: tied_figures(supply_ua=12.0 / copy.scale) for condition in study.CONDITIONS}
            for copy in copies}


HALF = study.Tied(2, 1)
QUARTER = study.Tied(4, 1)


# the less current of two copies, unless its shift or its sink misses
def test_tied_shift_5_1_mv_off_is_refused():
    results = tied_results((HALF, QUARTER))
    results[QUARTER][HOT.name] = tied_figures(shift_v=0.2551, supply_ua=3.0)
    assert study.choose_tied(results) == HALF


def test_tied_shift_5_0_mv_off_is_kept():
    results = tied_results((HALF, QUARTER))
    results[QUARTER][HOT.name] = tied_figures(shift_v=0.245, supply_ua=3.0)
    assert study.choose_tied(results) == QUARTER


def test_tied_sink_at_49_9_mv_is_refused():
    results = tied_results((HALF, QUARTER))
    results[QUARTER][COLD.name] = tied_figures(sink_mv=49.9, supply_ua=3.0)
    assert study.choose_tied(results) == HALF
    results[QUARTER][COLD.name] = tied_figures(sink_mv=50.0, supply_ua=3.0)
    assert study.choose_tied(results) == QUARTER


# The series device and tail follow the library's shift, so the buffer's own
# rows below 50 mV do not refuse a copy.
def test_tied_buffer_rows_are_not_chosen_on():
    results = tied_results((QUARTER,))
    assert study.choose_tied(results) == QUARTER


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_least_current_copy_is_chosen(order):
    copies = [study.Tied(2, 1), study.Tied(8, 1), study.Tied(4, 1)]
    results = tied_results([copies[index] for index in order])
    assert study.choose_tied(results) == study.Tied(8, 1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_current_goes_to_the_narrower_follower(order):
    copies = [study.Tied(4, 1.5), study.Tied(4, 1)]
    results = tied_results([copies[index] for index in order])
    assert study.choose_tied(results) == study.Tied(4, 1)


def test_no_copy_kept_is_none():
    results = tied_results((QUARTER,))
    results[QUARTER][HOT.name] = tied_figures(shift_v=0.30)
    assert study.choose_tied(results) is None


# parsing

@pytest.mark.parametrize("name, message", [
    ("window_missing_column.txt", "no column lower_on_mv"),
    ("window_garbled.txt", "not a number"),
    ("empty.txt", "empty"),
    ("no_such_file.txt", "no such file"),
])
def test_broken_table_fails(name, message):
    with pytest.raises(study.StudyError, match=message):
        sweep(name)


@pytest.mark.parametrize("name, message", [
    ("figures_missing.txt", "no figure .*steering"),
    ("figures_garbled.txt", "not a number"),
    ("empty.txt", "no figure"),
])
def test_broken_figures_fail(name, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_figures((STACK / name).read_text(), study.SHIFTER_FIGURES, name)


def test_figure_printed_twice_fails():
    with pytest.raises(study.StudyError, match="twice"):
        study.read_figures("tail_mv = 1\ntail_mv = 2\n", ("tail_mv",), "log")


def test_nan_is_garbled():
    with pytest.raises(study.StudyError, match="finite"):
        study.read_figures("tail_mv = nan\n", ("tail_mv",), "log")


def test_unfilled_placeholder_fails():
    with pytest.raises(study.StudyError, match="@SHIFTER@, @SINKS@"):
        study.deck_text(study.SHIFTER_DECK, TYPICAL, study.RULE_STACK.parameters())


# area

def shifter_devices(key):
    return study.subckt_devices(study.SHIFTER_CELLS.read_text(), study.SHIFTERS[key].subckt)


def test_area_of_the_wide_follower():
    follower = (8 * 1 + 7 * 0.38 + 0.68) * (24 / 8 + 0.36)
    sink = (1 + 0.68) * (2.4 + 0.36)
    assert study.area_estimate(shifter_devices("F24")) == pytest.approx(follower + sink)


def test_area_counts_rppd_rows():
    devices = shifter_devices("IR")
    without = study.area_estimate([device for device in devices if device[0] != "rppd"])
    assert study.area_estimate(devices) - without == pytest.approx((5 * 0.72 + 0.5) * (3 + 0.86))
    assert sum(1 for model, _ in devices if model == "rppd") == 6


# ngspice

def operating_point(shift, folder):
    parameters = dict(POINT.parameters(), shift=f"{shift:.6f}")
    output = study.run_ngspice(folder, study.deck_text(OP_DECK, HOT, parameters), timeout=60)
    return study.read_figures(output, ("tail_ua", "lower_on_mv"), folder)


def lower_on_headroom(shift, folder):
    return operating_point(shift, folder)["lower_on_mv"]


# The sweep's lower edge is the first 5 mV step at which the lower ON device keeps 50 mV;
# a bisection on operating points of a separately written netlist must find it within 10 mV.
def test_window_edge_agrees_with_bisection(tmp_path):
    window = study.run_window(POINT, HOT, tmp_path / "sweep")
    assert window is not None and window.low_limit == "lower ON"

    low, high = 0.0, window.high
    assert lower_on_headroom(low, tmp_path / "op") < study.HEADROOM_MV
    assert lower_on_headroom(high, tmp_path / "op") >= study.HEADROOM_MV
    while high - low > 0.5e-3:
        middle = (low + high) / 2
        if lower_on_headroom(middle, tmp_path / "op") >= study.HEADROOM_MV:
            high = middle
        else:
            low = middle
    assert abs(window.low - high) <= 0.010
    assert high - 0.5e-3 <= window.low < high + 0.005
    assert operating_point(high, tmp_path / "op")["tail_ua"] == pytest.approx(study.I_S * 1e6, abs=1e-3)


def test_ngspice_error_fails(tmp_path):
    parameters = POINT.parameters()
    del parameters["tail_w"]
    with pytest.raises(study.StudyError, match="ngspice failed"):
        study.run_ngspice(tmp_path, study.deck_text(study.WINDOW_DECK, HOT, parameters), timeout=60)


def test_hang_guard_fails(tmp_path):
    text = study.deck_text(study.WINDOW_DECK, HOT, POINT.parameters())
    with pytest.raises(study.StudyError, match="hung"):
        study.run_ngspice(tmp_path, text, timeout=0.01)


# the candidate the study chose is the library's shifter, device for device

def candidate_devices(key):
    text = study.SHIFTER_CELLS.read_text()
    body = re.search(rf"^\.subckt {study.SHIFTERS[key].subckt} .*?$(.*?)^\.ends", text, re.M | re.S)[1]
    found = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        values = dict(field.split("=") for field in fields[6:])
        count = int(values["ng"])
        width = float(values["w"].rstrip("u"))
        found[fields[0][1:]] = (count, round(width / count, 6), float(values["l"].rstrip("u")))
    return found


def test_chosen_shifter_is_the_library_shifter():
    assert study.SHIFTERS[CHOSEN].rule_sized
    assert candidate_devices(CHOSEN) == study.library_shifter()


# second runs of the study's figures

# The sweep's gain is a 20 mV difference across balance; g_m (R || r_o) of one
# upper device at balance, from a separate netlist, must agree within 5%.
def test_gain_agrees_with_gm_r(tmp_path):
    run = study.run_window_with_gain(study.RULE_STACK, HOT, tmp_path / "sweep")
    shift = 0.30
    index = min(range(len(run.shifts)), key=lambda i: abs(run.shifts[i] - shift))
    parameters = dict(study.RULE_STACK.parameters(), shift=f"{run.shifts[index]:.6f}")
    output = study.run_ngspice(tmp_path / "op", study.deck_text(STACK / "gain_op.sp", HOT, parameters), timeout=60)
    hand = study.read_figures(output, ("gm_r",), tmp_path)["gm_r"]
    assert 2.0 < hand < 3.5, hand
    assert run.gains[index] == pytest.approx(hand, rel=0.05)


# With no shifter the lower gate is the pin, so the clock passes the whole
# swing (300 mV each way) and the pin charge is one lower-pair gate.
def test_unshifted_clock_and_pin_load(tmp_path):
    run = study.run_shifter("U0", study.RULE_STACK, TYPICAL, tmp_path / "u0")
    assert run.figures["clock_fast_mv"] == pytest.approx(300, abs=3)
    assert run.figures["clock_slow_mv"] == pytest.approx(300, abs=3)
    assert 8 < run.figures["pin_ff"] < 40, run.figures["pin_ff"]
    assert run.figures["plain_ff"] > 2 * run.figures["pin_ff"]
