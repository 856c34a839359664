import importlib.util
import math

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("stack_study", ROOT / "scripts" / "stack_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

STACK = CASES / "stack"
OP_DECK = STACK / "lower_on_op.sp"
HOT = study.CONDITION["slow_1p08V_125C"]
COLD = study.CONDITION["slow_1p08V_m40C"]
TYPICAL = study.CONDITION["typ_1p20V_25C"]
FAST = study.CONDITION["fast_1p32V_m40C"]
POINT = study.DesignPoint(0.30, 0.26, 2)


def sweep(name):
    return study.read_table(STACK / name, study.WINDOW_COLUMNS)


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

def test_settling_counts_the_last_entry_into_the_band():
    wave = study.read_table(STACK / "settle_reenter.txt", ("time", "v(OUT)"))
    settle = study.settling_time(wave["time"], wave["v(OUT)"], 100e-12, 300e-12, 0.3, 0.015)
    assert settle == pytest.approx(200e-12 / 3, abs=1e-15)


def test_settling_outside_the_band_at_the_next_edge_is_none():
    wave = study.read_table(STACK / "settle_reenter.txt", ("time", "v(OUT)"))
    assert study.settling_time(wave["time"], wave["v(OUT)"], 100e-12, 155e-12, 0.3, 0.015) is None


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
    ("figures_missing.txt", "no figure steering"),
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
    with pytest.raises(study.StudyError, match="@SHIFTER@"):
        study.deck_text(study.SHIFTER_DECK, TYPICAL, study.shifter_parameters())


# area and the MIM capacitor

def test_area_of_the_wide_follower():
    devices = study.subckt_devices(study.SHIFTER_DECK.read_text(), "shifter_s1")
    follower = (4 * 1 + 3 * 0.38 + 0.68) * (16 / 4 + 0.36)
    sink = (1 + 0.68) * (2.4 + 0.36)
    assert study.area_estimate(devices) == pytest.approx(follower + sink)


def test_area_counts_rppd_rows_and_the_plate():
    devices = study.subckt_devices(study.SHIFTER_DECK.read_text(), "shifter_s3", study.shifter_parameters())
    side = study.mim_side(study.SPEEDUP_CAPACITANCE)
    without = study.area_estimate([device for device in devices if device[0] != "cap_cmim"])
    assert study.area_estimate(devices) - without == pytest.approx(side * side)
    assert sum(1 for model, _ in devices if model == "rppd") == 5


def test_mim_is_sized_from_the_kit():
    side = study.mim_side(60e-15)
    assert abs(side / 0.005 - round(side / 0.005)) < 1e-6
    assert study.mim_capacitance(side) == pytest.approx(60e-15, rel=0.005)


# ngspice

def lower_on_headroom(shift, folder):
    parameters = dict(POINT.parameters(), shift=f"{shift:.6f}")
    output = study.run_ngspice(folder, study.deck_text(OP_DECK, HOT, parameters), timeout=60)
    return study.read_figures(output, ("lower_on_mv",), folder)["lower_on_mv"]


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

def library_shifter():
    found = {}
    for line in (ROOT / "sizes" / "library.tcl").read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["shifter"]:
            values = dict(zip(fields[2::2], fields[3::2]))
            found[fields[1]] = (int(values["nf"]), float(values["w"]), float(values["l"]))
    return found


def s4_devices():
    text = study.SHIFTER_DECK.read_text()
    body = text[text.index(".subckt shifter_s4"):]
    body = body[:body.index(".ends")]
    found = {}
    for line in body.splitlines()[1:]:
        fields = line.split()
        values = dict(field.split("=") for field in fields[6:])
        width = float(values["w"].rstrip("u"))
        count = int(values["ng"])
        found[fields[0][1:]] = (count, width / count, float(values["l"].rstrip("u")))
    return found


def test_chosen_shifter_is_the_library_shifter():
    assert study.SHIFTERS["S4"].subckt == "shifter_s4"
    assert s4_devices() == library_shifter()
