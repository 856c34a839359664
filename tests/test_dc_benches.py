import re

import pytest

import benchdeck
from conftest import CASES, ROOT

BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "cdl" / "mcml_buf_1.cdl"
SIZES = ROOT / "sizes" / "mcml_buf_1.tcl"
LIBRARY = ROOT / "sizes" / "library.tcl"
STANDIN = CASES / "benches" / "mcml_buf_1_behavioural.sp"

HEADROOM = ("tail_mv", "series_mv", "follower_mv", "sink_mv", "pair_mv")
DRIVE = ("high_unloaded_v", "low_unloaded_v", "high_one_v", "low_one_v", "high_four_v", "low_four_v",
         "level_drop_mv", "tail_mv", "lower_mv", "shifter_mv")

# figures of each deck, and how many times each is printed (once per input
# state, or once for a figure taken over both)
FIGURES = {
    "swing_buf": (("dv", "vth_margin", "high_v", "low_v"), 2),
    "gain": (("av",), 1),
    "cmrr": (("ratio", "adm", "acm"), 1),
    "headroom_buf": (HEADROOM + ("tail_ua", "shift_v"), 2),
    "drive_shifted": (DRIVE, 1),
}

# probe copies in each deck, by the device name of the cell's sizes or of
# the library's tied copy of the shifter
PROBES = {
    "swing_buf": {"pair"},
    "headroom_buf": {"tail", "series", "pair", "follower", "sink"},
    "drive_shifted": {"pair", "series", "tail"},
}

DEVICE = re.compile(r"^device\s+(\w+)\s+nf\s+(\S+)\s+w\s+(\S+)\s+l\s+(\S+)\s*$", re.M)
TIED_PART = re.compile(r"^tied\s+(\w+)\s+nf\s+(\S+)\s+w\s+(\S+)\s+l\s+(\S+)\s*$", re.M)
PROBE = re.compile(r"^x([a-z]+)\w*\s+(?:\S+\s+){4}sg13_lv_[np]mos\s+(.*)$", re.M)
SHIFTER_BLOCK = re.compile(r"^\.subckt\s+shifter\s+(.*?)\n(.*?)^\.ends\b", re.M | re.S | re.I)

# A deck's shifter is the text that mcml::schematic writes for mcml::shifter_devices.
SHIFTER_SCHEMATIC = """\
set mcml::library_values [mcml::sizes::library [lindex $argv 0]]
puts -nonewline [mcml::schematic shifter {IN OUT VDD VSS VN} [mcml::shifter_devices S IN OUT]]
"""


def microns(text):
    found = re.fullmatch(r"([0-9.]+)u", text)
    assert found, f"'{text}' is not a length in microns"
    return float(found[1])


def standin(**values):
    return benchdeck.with_parameters(STANDIN, **values)


def run(deck, cells, folder, corner="typ_1p20V_25C"):
    return benchdeck.run(BENCHES / f"{deck}.sp", cells, folder, corner)


def close(values, expected, tolerance):
    return all(abs(value - expected) <= tolerance for value in values)


# every deck on the committed schematic at the typical corner
@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    cells = SCHEMATIC.read_text()
    folder = tmp_path_factory.mktemp("schematic")
    return {deck: run(deck, cells, folder / deck) for deck in FIGURES}


@pytest.mark.parametrize("deck", FIGURES)
def test_deck_prints_every_figure(schematic, deck):
    names, count = FIGURES[deck]
    values = schematic[deck]
    assert set(values) == set(names)
    for name in names:
        assert len(values[name]) == count, f"{deck}.{name} printed {len(values[name])} times"


def test_swing_on_schematic(schematic):
    values = schematic["swing_buf"]
    assert all(0.2 < dv < 0.45 for dv in values["dv"])
    assert close(values["high_v"], 1.2, 0.02)
    for high, low, dv in zip(values["high_v"], values["low_v"], values["dv"]):
        assert abs(high - low - dv) < 1e-6
    assert all(-0.2 < margin < 0.3 for margin in values["vth_margin"])

    # the schematic is symmetric, so both states agree
    assert abs(values["dv"][0] - values["dv"][1]) < 1e-3


def test_gain_and_cmrr_on_schematic(schematic):
    av = schematic["gain"]["av"][0]
    adm, acm, ratio = (schematic["cmrr"][name][0] for name in ("adm", "acm", "ratio"))
    assert 1 < av < 10
    assert 0 < acm < adm
    assert abs(ratio - adm / acm) < 1e-4 * ratio

    # the DC slope and the small-signal gain are taken at the same point
    assert abs(adm - av) < 0.01 * av


def test_headroom_on_schematic(schematic):
    values = schematic["headroom_buf"]
    nominal = 1e6 * float(re.search(r"^current\s+(\S+)$", SIZES.read_text(), re.M)[1])
    assert all(0.8 * nominal < current < 1.2 * nominal for current in values["tail_ua"])
    for name in HEADROOM:
        assert all(-300 < value < 1200 for value in values[name]), name
    assert all(0.2 < shift < 0.6 for shift in values["shift_v"])
    assert abs(values["pair_mv"][0] - values["pair_mv"][1]) < 1


def test_drive_on_schematic(schematic):
    values = {name: value for name, (value,) in schematic["drive_shifted"].items()}
    assert values["high_unloaded_v"] == pytest.approx(1.2, abs=0.02)
    assert 0.2 < values["high_unloaded_v"] - values["low_unloaded_v"] < 0.45
    for load in ("one", "four"):
        assert values[f"high_{load}_v"] == pytest.approx(values["high_unloaded_v"], abs=1e-3)
        assert values[f"low_{load}_v"] == pytest.approx(values["low_unloaded_v"], abs=1e-3)
    assert 0 <= values["level_drop_mv"] < 1
    for name in ("tail_mv", "lower_mv", "shifter_mv"):
        assert -300 < values[name] < 1200, name


# Only the schematic keeps the device names, so the probe copies are checked
# there, on cold slow silicon where every V_GS is largest.
def test_probe_copies_match_own_devices(tmp_path):
    cells = SCHEMATIC.read_text()
    corner = "slow_1p08V_m40C"
    own = benchdeck.run(CASES / "benches" / "mcml_buf_1_own_devices.sp", cells, tmp_path / "own", corner)
    probed = run("headroom_buf", cells, tmp_path / "headroom", corner)
    probed["vth_margin"] = run("swing_buf", cells, tmp_path / "swing", corner)["vth_margin"]
    assert set(own) == set(probed)
    for name, values in own.items():
        assert probed[name] == pytest.approx(values, rel=1e-4, abs=1e-6), name


# The shifters present only gates to the driver, so four of them leave its
# levels where they were; the fault takes DC current from the pin instead.
FOLLOWER = "XMSF VDD IN OUT VSS sg13_lv_nmos w=192u l=1u ng=32 m=1\n"


def drive_deck(tmp_path, line):
    text = (BENCHES / "drive_shifted.sp").read_text()
    assert text.count(FOLLOWER) == 1
    deck = tmp_path / "drive_shifted.sp"
    deck.write_text(text.replace(FOLLOWER, line))
    return deck


def drive_at_cold_slow(deck, folder):
    values = benchdeck.run(deck, SCHEMATIC.read_text(), folder, "slow_1p08V_m40C")
    assert set(values) == set(DRIVE)
    for name in DRIVE:
        assert len(values[name]) == 1, f"drive_shifted.{name} printed {len(values[name])} times"
    return {name: value for name, (value,) in values.items()}


def test_drive_at_cold_slow(tmp_path):
    values = drive_at_cold_slow(BENCHES / "drive_shifted.sp", tmp_path)
    assert 0 <= values["level_drop_mv"] < 1


def test_drive_of_planted_follower_fault(tmp_path):
    deck = drive_deck(tmp_path, "RMSF IN OUT 7.5k\n")
    values = drive_at_cold_slow(deck, tmp_path / "run")
    assert values["level_drop_mv"] > 10


# a leak from each shifter's input to VSS, either side of the 1 mV row
@pytest.mark.parametrize("leak, over", [("36meg", True), ("60meg", False)])
def test_drive_either_side_of_row(tmp_path, leak, over):
    deck = drive_deck(tmp_path, f"rleak IN VSS {leak}\n{FOLLOWER}")
    values = drive_at_cold_slow(deck, tmp_path / "run")
    assert 0.5 < values["level_drop_mv"] < 2
    assert (values["level_drop_mv"] > 1) == over


def test_decks_leave_temperature_to_signoff():
    for deck in FIGURES:
        text = (BENCHES / f"{deck}.sp").read_text().lower()
        assert not re.search(r"^\s*\.temp|option\w*\s+temp", text, re.M), deck


# every deck that drives the cell, including the speed benches
def test_decks_drive_the_library_swing():
    swing = re.findall(r"^swing\s+(\S+)\s*$", LIBRARY.read_text(), re.M)
    assert len(swing) == 1
    decks = sorted(BENCHES.glob("*.sp"))
    assert {deck.stem for deck in decks} >= set(FIGURES) | {"ring", "crossover", "crossing_skew"}
    for deck in decks:
        given = re.findall(r"^\.param\b.*?\bswing\s*=\s*(\S+)", deck.read_text(), re.M | re.I)
        if deck.stem in FIGURES or given:
            assert given == swing, deck.name


def probe_mismatches(deck_text, sizes_text, library_text):
    sizes = {name: (int(nf), float(w), float(l))
             for name, nf, w, l in DEVICE.findall(sizes_text) + TIED_PART.findall(library_text)}
    mismatches = []
    for device, parameters in PROBE.findall(SHIFTER_BLOCK.sub("", deck_text)):
        given = dict(re.findall(r"(\w+)=(\S+)", parameters))
        nf, width, length = sizes[device]
        if (int(given["ng"]) != nf or abs(microns(given["w"]) - nf * width) > 1e-9
                or abs(microns(given["l"]) - length) > 1e-9):
            mismatches.append(device)
    return mismatches


@pytest.mark.parametrize("deck", PROBES)
def test_probe_sizes_follow_sizes_file(deck):
    text = (BENCHES / f"{deck}.sp").read_text()
    assert {device for device, _ in PROBE.findall(SHIFTER_BLOCK.sub("", text))} == PROBES[deck]
    assert probe_mismatches(text, SIZES.read_text(), LIBRARY.read_text()) == []


# same total tail width on fewer fingers, a wider pair, the shifter's sink
# on more fingers of the same total width and a shorter follower
@pytest.mark.parametrize("path, old, new, device", [
    (SIZES, "device tail nf 3 w 3.0 l 1.0", "device tail nf 1 w 9.0 l 1.0", "tail"),
    (SIZES, "device pair nf 20 w 1.88 l 0.26", "device pair nf 20 w 2.0 l 0.26", "pair"),
    (LIBRARY, "tied sink     nf 1 w 0.6 l 1.0", "tied sink     nf 2 w 0.3 l 1.0", "sink"),
    (LIBRARY, "tied follower nf 8 w 1.27 l 1.0", "tied follower nf 8 w 1.27 l 0.5", "follower"),
])
def test_resize_without_bench_update_fails(path, old, new, device):
    files = {SIZES: SIZES.read_text(), LIBRARY: LIBRARY.read_text()}
    assert old in files[path]
    files[path] = files[path].replace(old, new)
    text = (BENCHES / "headroom_buf.sp").read_text()
    assert probe_mismatches(text, files[SIZES], files[LIBRARY]) == [device] * (2 if device == "pair" else 1)


# the shifter of drive_shifted against the library's
def deck_shifter(text):
    found = SHIFTER_BLOCK.findall(text)
    assert len(found) == 1, "the deck needs exactly one .subckt shifter"
    ports, body = found[0]
    devices = [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")]
    return ports.split(), sorted(devices)


def library_shifter(tcl, library):
    code, stdout, stderr = tcl(SHIFTER_SCHEMATIC, str(library))
    assert code == 0, stderr
    return deck_shifter(stdout)


def test_drive_shifter_is_the_library_shifter(tcl):
    deck = deck_shifter((BENCHES / "drive_shifted.sp").read_text())
    assert deck == library_shifter(tcl, LIBRARY)


@pytest.mark.parametrize("old, new", [
    ("shifter follower nf 32 w 6.0 l 1.0", "shifter follower nf 16 w 12.0 l 1.0"),
    ("shifter follower nf 32 w 6.0 l 1.0", "shifter follower nf 32 w 6.0 l 0.5"),
    ("shifter sink     nf 8 w 2.4 l 1.0", "shifter sink     nf 8 w 3.0 l 1.0"),
])
def test_library_shifter_change_without_bench_update_fails(tcl, tmp_path, old, new):
    text = LIBRARY.read_text()
    assert old in text
    changed = tmp_path / "library.tcl"
    changed.write_text(text.replace(old, new))
    assert deck_shifter((BENCHES / "drive_shifted.sp").read_text()) != library_shifter(tcl, changed)


# behavioural stand-in: levels, gain and common-mode gain known exactly
def test_swing_of_standin(tmp_path):
    values = run("swing_buf", standin(), tmp_path)
    assert len(values["dv"]) == 2
    assert close(values["dv"], 0.30, 1e-3)
    assert close(values["high_v"], 1.2, 1e-3)
    assert close(values["low_v"], 0.9, 1e-3)


# Y_N falls less than Y, so each state has its own swing
def test_swing_of_unequal_standin(tmp_path):
    cells = standin(low_yn=0.28)
    values = run("swing_buf", cells, tmp_path / "swing")
    assert values["dv"] == pytest.approx([0.28, 0.30], abs=1e-3)
    assert values["low_v"] == pytest.approx([0.92, 0.90], abs=1e-3)
    assert values["high_v"] == pytest.approx([1.2, 1.2], abs=1e-3)

    # the ON device's drain is 20 mV higher in the first state
    headroom = run("headroom_buf", cells, tmp_path / "headroom")
    first, second = headroom["pair_mv"]
    assert abs(first - second - 20) < 1


@pytest.mark.parametrize("low", [0.245, 0.255])
def test_swing_either_side_of_row(tmp_path, low):
    values = run("swing_buf", standin(low_y=low, low_yn=low), tmp_path)
    assert close(values["dv"], low, 1e-3)


@pytest.mark.parametrize("gain", [3.0, 2.38, 2.42])
def test_gain_of_standin(tmp_path, gain):
    values = run("gain", standin(gain=gain), tmp_path)
    assert values["av"] == pytest.approx([gain], rel=0.01)
    assert (values["av"][0] > 2.4) == (gain > 2.4)


@pytest.mark.parametrize("ratio", [25.0, 19.8, 20.2])
def test_cmrr_of_standin(tmp_path, ratio):
    values = run("cmrr", standin(gain=3.0, cm_gain=3.0 / ratio), tmp_path)
    assert values["adm"] == pytest.approx([3.0], rel=0.01)
    assert values["acm"] == pytest.approx([3.0 / ratio], rel=0.01)
    assert values["ratio"] == pytest.approx([ratio], rel=0.005)
    assert (values["ratio"][0] > 20) == (ratio > 20)


# garbled and missing input
@pytest.mark.parametrize("deck", FIGURES)
def test_cell_without_output_port_fails(tmp_path, deck):
    cells = SCHEMATIC.read_text().replace("A A_N Y Y_N VDD VSS VN", "A A_N Y VDD VSS VN")
    assert ".SUBCKT mcml_buf_1 A A_N Y VDD VSS VN" in cells
    with pytest.raises(benchdeck.BenchError):
        run(deck, cells, tmp_path)


@pytest.mark.parametrize("deck", FIGURES)
def test_missing_cell_fails(tmp_path, deck):
    with pytest.raises(benchdeck.BenchError):
        run(deck, "* no cells\n", tmp_path)


@pytest.mark.parametrize("deck", FIGURES)
def test_unreadable_deck_line_fails(tmp_path, deck):
    text = (BENCHES / f"{deck}.sp").read_text()
    assert "vss VSS 0 0\n" in text
    garbled = tmp_path / f"{deck}.sp"
    garbled.write_text(text.replace("vss VSS 0 0\n", "vss VSS 0 0\nvbad VSS\n"))
    with pytest.raises(benchdeck.BenchError):
        benchdeck.run(garbled, SCHEMATIC.read_text(), tmp_path / "run")
