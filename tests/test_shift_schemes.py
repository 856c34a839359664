import importlib.util
import math
import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("shift_schemes", ROOT / "scripts" / "shift_schemes.py")
schemes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schemes)
study = schemes.stack_study

HOT = study.CONDITION["slow_1p08V_125C"]
COLD = study.CONDITION["slow_1p08V_m40C"]
FAST = study.CONDITION["fast_1p32V_125C"]
POINT = study.DesignPoint(0.35, 0.13, 2, 2.5)


# judging

FIGURES = {"shift_v": 0.28, "lower_swing_v": 0.30, "supply_ua": 80.0, "line_ua": 0.0, "line_v": 0.5, "pin_na": 0.0,
           "tail_ua": 30.0, "vn_v": 0.45, "tail_mv": 90.0, "lower_on_mv": 90.0, "steering": 0.995,
           "clock_fast_mv": 250.0, "clock_slow_mv": 260.0, "pin_ff": 30.0, "plain_ff": 20.0,
           "clock_shift_v": 0.28, "clock_tail_mv": 90.0, "clock_lower_mv": 90.0}

ROWS = {"sink_on_xsink_mv": 80.0, "sink_off_xsink_mv": 80.0,
        "source_on_xsource_mv": 80.0, "source_off_xsource_mv": 80.0}


def scheme_run(settle=100e-12, rows=None, **changes):
    figures = dict(FIGURES, **changes)
    assert set(figures) == set(schemes.SCHEME_FIGURES)
    settles = {(direction, count): study.Settle(settle, study.BIT - study.EDGE / 2)
               for direction in ("rise", "fall") for count in study.RUNS_MEASURED}
    return schemes.SchemeRun(figures, dict(ROWS, **(rows or {})), settles, None)


def judged(hot_run, key="NIP90"):
    runs = {condition.name: scheme_run() for condition in study.CONDITIONS}
    runs[HOT.name] = hot_run
    return schemes.judge(key, runs, {condition.name: 150e-12 for condition in study.CONDITIONS})


@pytest.mark.parametrize("row", ["sink_off_xsink_mv", "source_on_xsource_mv"])
def test_a_scheme_row_at_49_9_mv_is_not_held(row):
    assert not judged(scheme_run(rows={row: 49.9})).rows_held
    assert judged(scheme_run(rows={row: 50.0})).rows_held


@pytest.mark.parametrize("row", ["tail_mv", "lower_on_mv"])
def test_a_stack_row_at_49_9_mv_is_not_held(row):
    assert not judged(scheme_run(**{row: 49.9})).rows_held
    assert judged(scheme_run(**{row: 50.0})).rows_held


def test_the_line_current_counts_with_the_supply():
    verdict = judged(scheme_run(supply_ua=80.0, line_ua=40.0))
    assert verdict.current_ua == pytest.approx(120.0)


def test_settling_just_past_the_stage_does_not_settle():
    assert judged(scheme_run(settle=150e-12)).settles
    assert not judged(scheme_run(settle=150.1e-12)).settles


def test_pin_current_just_past_a_nanoamp_is_not_free():
    assert judged(scheme_run(pin_na=1.0)).pin_free
    assert not judged(scheme_run(pin_na=-1.01)).pin_free


def verdict(key, **changes):
    fields = dict(rule_sized=True, rows_held=True, pin_free=True, settles=True, ratio=0.8, current_ua=100.0)
    fields.update(changes)
    return study.Verdict(key, **fields)


@pytest.mark.parametrize("less_first", [True, False])
def test_the_least_current_is_picked_in_either_order(less_first):
    candidates = [verdict("LINEC", current_ua=96.6), verdict("LINE", current_ua=96.7)]
    if not less_first:
        candidates.reverse()
    assert schemes.choose(candidates).key == "LINEC"


def test_a_clock_only_scheme_is_never_a_data_shifter():
    runs = {condition.name: scheme_run() for condition in study.CONDITIONS}
    stages = {condition.name: 150e-12 for condition in study.CONDITIONS}
    coupled = schemes.judge("COUPLE", runs, stages)
    assert not coupled.rule_sized
    follower = replace_current(schemes.judge("NIP90", runs, stages), 500.0)
    assert schemes.choose([coupled, follower]).key == "NIP90"


def replace_current(found, current):
    return study.Verdict(found.key, found.rule_sized, found.rows_held, found.pin_free, found.settles, found.ratio,
                         current)


# rows of a scheme

CELLS = """\
.subckt inner IN OUT VDD VSS VN
xfollower VDD IN OUT VSS sg13_lv_nmos w=24u l=1u ng=8 m=1
xsink OUT VN VSS VSS sg13_lv_nmos w={wsink} l=1u ng=2 m=1
.ends
.subckt outer IN OUT VDD VSS VN VL wsink=6u
xstage IN X VDD VSS VN inner
xsource X VL VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 m=1
+ m=1
xdrop X OUT VSS rppd w=0.5u l=3u b=0 m=1
.ends
"""


def test_rows_follow_nested_subcircuits():
    devices = schemes.flatten(schemes.subckt_table(CELLS), "outer")
    rows = schemes.headroom_rows(devices)
    assert [(row.kind, row.path) for row in rows] == [("sink", ("xstage", "xsink")), ("source", ("xsource",))]
    assert rows[0].device("on") == "@n.xdata.xshifter_on.xstage.xsink.nsg13_lv_nmos"
    assert rows[1].figure("off") == "source_off_xsource_mv"
    sink = next(device for device in devices if device.path == ("xstage", "xsink"))
    assert sink.nodes == ("x", "vn", "vss", "vss")
    assert sink.sizes() == {"w": pytest.approx(6.0), "l": pytest.approx(1.0), "ng": 2}


def test_a_device_at_vn_not_named_sink_fails():
    text = CELLS.replace("xsink OUT VN", "xpull OUT VN")
    with pytest.raises(study.StudyError, match="gate at VN but is not named xsink"):
        schemes.headroom_rows(schemes.flatten(schemes.subckt_table(text), "outer"))


def test_an_nmos_named_source_fails():
    text = CELLS.replace("sg13_lv_pmos", "sg13_lv_nmos")
    with pytest.raises(study.StudyError, match="not a PMOS"):
        schemes.headroom_rows(schemes.flatten(schemes.subckt_table(text), "outer"))


@pytest.mark.parametrize("broken, message", [
    (lambda text: text.replace("xdrop X OUT VSS rppd", "rdrop X OUT"), "not a kit device"),
    (lambda text: text.replace(" inner\n", " nowhere\n"), "neither a kit device nor a subcircuit"),
    (lambda text: text.replace("xstage IN X VDD VSS VN inner", "xstage IN X VDD VN inner"), "gives 4 nodes"),
    (lambda text: text.replace(".ends\n.subckt outer", ".subckt outer"), "starts inside"),
], ids=["element", "model", "ports", "ends"])
def test_a_broken_scheme_netlist_fails(broken, message):
    with pytest.raises(study.StudyError, match=message):
        schemes.flatten(schemes.subckt_table(broken(CELLS)), "outer")


def test_every_candidate_has_its_rows_and_area():
    assert [row.kind for row in schemes.scheme_rows("SW48")] == ["sink"]
    assert sorted(row.kind for row in schemes.scheme_rows("NIP90")) == ["sink", "sink", "source"]
    assert schemes.scheme_rows("COUPLE") == []
    library = study.area_estimate(study.subckt_devices(study.SHIFTER_CELLS.read_text(), "shifter_sw48"))
    assert schemes.scheme_area("SW48", POINT.parameters()) == pytest.approx(library)
    for key in schemes.CANDIDATES:
        assert schemes.scheme_area(key, POINT.parameters()) > 0


@pytest.mark.parametrize("key", list(schemes.CANDIDATES))
def test_every_deck_is_filled(key):
    text, rows = schemes.scheme_deck(key, POINT, HOT, 0.28)
    assert not re.search(r"@[A-Z_]+@", text)
    candidate = schemes.CANDIDATES[key]
    assert len(re.findall(r"^xcore\d+ ", text, re.M)) == candidate.fanout
    assert ("cwire_on lower_on VSS 5f" in text) == (candidate.wire_ff > 0)
    for row in rows:
        assert f"print {row.figure('on')}" in text


def test_an_unknown_line_fails():
    with pytest.raises(study.StudyError, match="unknown level line"):
        schemes.line_text(schemes.Candidate("scheme_sw48", "", line="sideways"))


# figures

def log_text(**changes):
    values = dict(FIGURES, **ROWS)
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def rows_of(key="NIP90"):
    return [row for row in schemes.scheme_rows(key) if not row.path[-1].endswith("mirror")]


def wave_folder(tmp_path):
    times = [index * 1e-9 for index in range(75)] + [study.PATTERN_STOP]
    lines = ["time v(A) v(lower_on) v(lower_off)"] + [f"{moment:.6e} 1.08 0.8 0.45" for moment in times]
    (tmp_path / "settle.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


@pytest.mark.parametrize("changes, message", [
    ({"line_ua": None}, "no figure line_ua$"),
    ({"source_off_xsource_mv": None}, "no figure source_off_xsource_mv"),
    ({"clock_tail_mv": "1.2.3"}, "not a number"),
    ({"pin_na": "nan"}, "finite"),
], ids=["missing", "missing row", "garbled", "nan"])
def test_a_broken_figure_fails(tmp_path, changes, message):
    with pytest.raises(study.StudyError, match=message):
        schemes.read_run(log_text(**changes), rows_of(), wave_folder(tmp_path), 0.35)


def test_no_log_at_all_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no figure"):
        schemes.read_run("", rows_of(), wave_folder(tmp_path), 0.35)


def test_a_missing_wave_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no such file"):
        schemes.read_run(log_text(), rows_of(), tmp_path, 0.35)


def test_a_short_wave_fails(tmp_path):
    folder = wave_folder(tmp_path)
    lines = (folder / "settle.txt").read_text().splitlines()
    (folder / "settle.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(study.StudyError, match="stopped at"):
        schemes.read_run(log_text(), rows_of(), folder, 0.35)


# the coupled clock's droop

BITS = [1] * 4 + [0, 1] * 4 + [0] + [1] * 64 + [0] * 64 + [1] * 8
STEP = 10e-12


def pattern_input(high=1.08, swing=0.35):
    times = [index * STEP for index in range(round(study.PATTERN_STOP / STEP) + 1)]
    values = []
    for moment in times:
        index = min(int(moment / study.BIT), len(BITS) - 1)
        level = high if BITS[index] else high - swing
        into = moment - index * study.BIT
        if index and BITS[index] != BITS[index - 1] and into < study.EDGE:
            before = high if BITS[index - 1] else high - swing
            level = before + (level - before) * into / study.EDGE
        values.append(level)
    return times, values


def drooping_wave(droop, swing=0.35, rest=0.80):
    """The ON output high 150 mV over rest through the run of 64 ones, falling by droop of the swing
    over its watch; every other stretch flat."""
    times, driven = pattern_input(swing=swing)
    begin = 13 * study.BIT + study.EDGE / 2 + study.BIT / 2
    stop = 77 * study.BIT + study.EDGE / 2 - study.EDGE / 2
    on = []
    for moment in times:
        if begin <= moment <= stop:
            on.append(rest + 0.15 - droop * swing * (moment - begin) / (stop - begin))
        else:
            on.append(rest + 0.15)
    return {"time": times, "v(A)": driven, "v(lower_on)": on, "v(lower_off)": [rest - 0.2] * len(times)}


def test_droop_just_inside_the_limit_over_the_whole_run_is_none():
    found = schemes.droop_time(drooping_wave(0.0499), 0.35, 1.08 - 0.80)
    assert found.time is None and found.tau is None
    assert found.lowest_clock(0.35, 0.15) is None
    assert found.watched == pytest.approx(64 * study.BIT - study.BIT / 2 - study.EDGE / 2, abs=STEP)


def test_droop_just_past_the_limit_is_timed():
    found = schemes.droop_time(drooping_wave(0.0501), 0.35, 1.08 - 0.80)
    watch = 64 * study.BIT - study.BIT / 2 - study.EDGE / 2
    assert found.time == pytest.approx(watch * 0.05 / 0.0501, abs=2 * STEP)


def test_the_lowest_clock_from_tau_and_amplitude():
    droop = schemes.Droop(1e-9, 30e-9, 9e-9)
    half_period = -9e-9 * math.log(1 - 0.05 * 0.35 / 0.15)
    assert droop.lowest_clock(0.35, 0.15) == pytest.approx(1 / (2 * half_period))
    assert droop.lowest_clock(0.35, 0.0176) > 0
    assert droop.lowest_clock(0.35, 0.0174) == 0.0


def test_droop_of_a_high_pass_gives_its_tau():
    tau = 5e-9
    times, driven = pattern_input()
    rest = 0.80
    on, off = [], []
    level_on, level_off = rest, rest
    for index in range(len(times)):
        step = driven[index] - driven[index - 1] if index else 0.0
        decay = math.exp(-STEP / tau)
        level_on = rest + (level_on - rest + step) * decay
        level_off = rest + (level_off - rest - step) * decay
        on.append(level_on)
        off.append(level_off)
    found = schemes.droop_time({"time": times, "v(A)": driven, "v(lower_on)": on, "v(lower_off)": off},
                               0.35, 1.08 - rest)
    assert found.tau == pytest.approx(tau, rel=0.02)
    assert found.corner == pytest.approx(1 / (2 * math.pi * tau), rel=0.02)


def test_a_pattern_without_two_long_runs_fails():
    wave = drooping_wave(0.1)
    wave["v(A)"] = [1.08] * len(wave["time"])
    with pytest.raises(study.StudyError):
        schemes.droop_time(wave, 0.35, 0.28)


# the level line

def sweep(shifts):
    drive = [0.01 * index for index in range(len(shifts))]
    line = [1.0 - 0.05 * index for index in range(len(shifts))]
    return schemes.OpenSweep(tuple(drive), tuple(shifts), tuple(line))


def test_one_crossing_from_above_is_one_operating_point():
    check = schemes.line_check(sweep([0.40, 0.32, 0.26, 0.20]), 0.28)
    assert check.unique and check.crossings == 1
    assert check.slope == pytest.approx((0.26 - 0.32) / -0.05)


@pytest.mark.parametrize("shifts", [
    [0.40, 0.26, 0.32, 0.20],
    [0.20, 0.26, 0.32, 0.40],
    [0.40, 0.35, 0.30, 0.29],
], ids=["two crossings", "from below", "none"])
def test_a_line_without_one_falling_crossing_is_refused(shifts):
    check = schemes.line_check(sweep(shifts), 0.28)
    assert not check.unique
    assert check.slope is None or check.crossings == 1


def test_the_target_is_the_middle_of_the_reached_window():
    window = study.Window(0.160, 0.310, "lower ON", "tail")
    assert schemes.line_target(window, sweep([0.50, 0.30, 0.20])) == (pytest.approx(0.255), True)
    assert schemes.line_target(window, sweep([0.30, 0.25, 0.03])) == (pytest.approx(0.230), True)


def test_a_window_out_of_reach_takes_its_nearest_edge():
    window = study.Window(0.250, 0.700, "lower ON", "sweep end")
    assert schemes.line_target(window, sweep([0.240, 0.100])) == (0.250, False)
    assert schemes.line_target(window, sweep([0.250, 0.100])) == (pytest.approx(0.250), True)


def start_figures(line_after=0.4710):
    return {"line_op_v": 0.4700, "line_start_v": line_after, "vn_op_v": 0.4300, "vn_start_v": 0.4300,
            "shift_op_v": 0.2350, "shift_start_v": 0.2350}


def test_a_power_up_ending_just_past_a_millivolt_does_not_agree():
    assert schemes.line_check(sweep([0.40, 0.20]), 0.28, start_figures(0.4710)).agrees
    assert not schemes.line_check(sweep([0.40, 0.20]), 0.28, start_figures(0.47101)).agrees
    assert schemes.line_check(sweep([0.40, 0.20]), 0.28).agrees is None


def test_line_drop_of_sixteen_evenly_spaced_shifters():
    resistance, drop = schemes.line_drop(30.0)
    assert resistance == pytest.approx(0.11 * 100 / 0.3)
    assert drop == pytest.approx(30e-6 * resistance * 8.5)


def test_window_margin_is_negative_outside():
    window = study.Window(0.250, 0.310, "lower ON", "tail")
    assert schemes.window_margin(0.280, window) == pytest.approx(0.030)
    assert schemes.window_margin(0.315, window) == pytest.approx(-0.005)
    assert schemes.window_margin(0.280, None) is None


# options

def test_one_stage_delay_for_every_condition():
    stages = schemes.stage_delays(stage_ps="150")
    assert set(stages) == set(study.CONDITION)
    assert all(value == pytest.approx(150e-12) for value in stages.values())


@pytest.mark.parametrize("stage_ps, stage_file, message", [
    ("0", None, "not positive"),
    ("-110", None, "not positive"),
    ("15o", None, "not a number"),
    (None, None, "either"),
    ("150", "sizes/stage_delay.tcl", "either"),
])
def test_a_bad_stage_delay_fails(stage_ps, stage_file, message):
    with pytest.raises(study.StudyError, match=message):
        schemes.stage_delays(stage_ps, stage_file)


def test_a_stage_file_reads_as_the_stack_study_reads_it(tmp_path):
    path = tmp_path / "stage.tcl"
    path.write_text(study.stage_text({condition.name: 1100.0 for condition in study.CONDITIONS}))
    assert schemes.stage_delays(stage_file=path)[FAST.name] == pytest.approx(110e-12)


def test_design_points_parse():
    assert schemes.design_point("0.35,0.13,2,2.5") == POINT
    assert schemes.design_point("0.40,0.13,5").lower == 5
    for text in ("0.35,0.13", "0.35,0.13,two", "0.35,0,2"):
        with pytest.raises(study.StudyError):
            schemes.design_point(text)


def test_an_unknown_scheme_exits_non_zero(capsys):
    assert schemes.main(["schemes", "--point", "0.35,0.13,2,2.5", "--stage-ps", "150", "--only", "SW49"]) == 1
    captured = capsys.readouterr()
    assert "unknown scheme SW49" in captured.err
    assert captured.out == ""


# ngspice

def test_the_line_sweep_crosses_its_target_once(tmp_path):
    found = schemes.run_open("LINEC", POINT, COLD, tmp_path / "open")
    assert len(found.drive) == schemes.LINE_SWEEP_POINTS
    window = study.Window(0.160, 0.310, "lower ON", "tail")
    target, reached = schemes.line_target(window, found)
    assert reached and target == pytest.approx(0.235)
    check = schemes.line_check(found, target)
    assert check.unique and check.slope > 0


def test_a_line_deck_that_ngspice_refuses_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(schemes.CANDIDATES, "LINEC",
                        schemes.Candidate("scheme_missing", "", line="loop", line_sign=-1))
    with pytest.raises(study.StudyError, match="ngspice failed"):
        schemes.run_open("LINEC", POINT, COLD, tmp_path / "open")
