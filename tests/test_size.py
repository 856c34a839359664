import math
import re
from types import SimpleNamespace

import pytest

from conftest import CASES, ROOT, marked

SIZE = CASES / "size"

# The fake measure step is the thesis's model of Section 3.5: an ideal tail
# and the swing held. Currents are in uA, widths in um, capacitances in fF
# and delays in ps.
SWING = 0.3
REPLICA_UA = 30.0 * 6  # the replica's current times its segments
A_STAR = math.sqrt(2) / 0.6  # the gain at which nm_ratio = 0.4 (eq. 3.7)
C0 = 0.5  # fF per um of pair width
CL = 20.0  # fF

PRELUDE = """\
source [file join $mcml::root cells mcml_buf_1.tcl]
set library {
    swing 0.3
    replica {current 30e-6 upper 2.5 load {w 0.5 l 3.0 segments 6 kind rppd}}
    pair {length 0.26 density {0.5 1.0}}
    lower {density 2.5}
    tail {density 2.5 length 1.0}
}
set conditions {
    {name slow_1p08V_125C process ss locked 1}
    {name slow_1p08V_m40C process ss locked 1}
    {name typ_1p20V_25C process tt locked 1}
    {name fast_1p32V_125C process ff locked 0}
}
set limits {nm0 0.4 nm1 0.4 cmrr 20 headroom 50 swing 0.25}
# the delay at each locked condition over that at slow_1p08V_125C
set slowdown {slow_1p08V_125C 1.0 slow_1p08V_m40C 0.9 typ_1p20V_25C 0.7}

# The thesis's model in place of ngspice. model: kprime, c0 (fF/um), cl (fF).
proc thesis {model point} {
    global library conditions slowdown
    set swing [dict get $library swing]
    set replica [dict get $library replica]
    set current [expr {[dict get $replica current] * 1e6 * [dict get $replica load segments] \
        / double([dict get $point segments])}]
    set width [expr {$current / [dict get $point density]}]
    set gain [expr {$swing * sqrt([dict get $model kprime] * $width / ([dict get $point length] * $current))}]
    # six decimals, as ngspice prints, so that a gain of A* gives exactly 0.4
    set nm [expr {round((1.0 - sqrt(2.0) / $gain) * 1e6) / 1e6}]
    set delay [expr {690.0 * $swing / $current * ([dict get $model c0] * $width + [dict get $model cl])}]
    set figures [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        dict set figures $name {tail_mv 120 series_mv 110 follower_mv 130 sink_mv 140 vth_mv 420 swing_mv 300}
        if {[dict get $condition locked]} {
            dict set figures $name nm0_ratio $nm
            dict set figures $name nm1_ratio $nm
            dict set figures $name cmrr 35
            dict set figures $name delay_ps [expr {$delay * [dict get $slowdown $name]}]
        }
    }
    return $figures
}
"""

SEARCH = """\
set failed [catch {mcml::size::search [list $measure $model] $library $conditions $limits \\
    $required $lengths $segments $densities} result]
puts "RESULT $failed"
if {$failed} {
    puts "MESSAGE [string map {\\n { }} $result]"
    exit
}
puts "POINT [dict get $result point]"
foreach key {shortened shortfall required} {
    puts "VALUE $key [dict get $result $key]"
}
dict for {length floors} [dict get $result floors] {
    dict for {name value} $floors {
        puts "FLOOR $length $name $value"
    }
}
dict for {length chosen} [dict get $result lengths] {
    puts "DENSITY $length [dict get $chosen density]"
}
if {$write} {
    set point [dict get $result point]
    set sizes [mcml::size::candidate $library $mcml_buf_1::sizing [dict get $point length] \\
        [dict get $point density] [dict get $point segments]]
    set text [mcml::size::sizes_text mcml_buf_1 $sizes $result $conditions tests/test_size.py]
    foreach line [split $text \\n] {
        puts "TEXT $line"
    }
    set channel [open sized.tcl w]
    puts -nonewline $channel $text
    close $channel
    set back [mcml::sizes::read sized.tcl $mcml_buf_1::needs]
    puts "SIZES [list [dict get $sizes devices] [dict get $sizes load segments]]"
    puts "BACK [list [dict get $back devices] [dict get $back load segments]]"
    foreach key {required pair_length shortfall binding} {
        puts "SIZING $key [dict get $back sizing $key]"
    }
    puts "SIZING floor_lengths [dict keys [dict get $back sizing floor]]"
}
"""


def kprime(density, length=0.26):
    """The k' at which 'density' gives a gain of A* at 'length'."""
    return density * length * A_STAR ** 2 / SWING ** 2


def delay_ps(density, segments, c0=C0, cl=CL):
    """The model's delay at slow_1p08V_125C."""
    current = REPLICA_UA / segments
    width = current / density
    return 690.0 * SWING / current * (c0 * width + cl)


def nm_ratio(length, density, k):
    gain = SWING * math.sqrt(k / (length * density))
    return round(1.0 - math.sqrt(2.0) / gain, 6)


def search(tcl, k=kprime(0.8), c0=C0, cl=CL, required="", lengths="", segments="", densities="",
           measure="thesis", write=False, before=""):
    script = PRELUDE + before + f"""
set model {{kprime {k!r} c0 {c0!r} cl {cl!r}}}
set measure {measure}
set required {{{required}}}
set lengths {{{lengths}}}
set segments {{{segments}}}
set densities {{{densities}}}
set write {int(write)}
""" + SEARCH
    code, stdout, stderr = tcl(script)
    assert code == 0, stderr
    floors = {}
    for line in marked(stdout, "FLOOR"):
        length, name, value = line.split()
        floors.setdefault(length, {})[name] = float(value)
    point = marked(stdout, "POINT")
    return SimpleNamespace(
        failed=marked(stdout) == ["1"],
        message=" ".join(marked(stdout, "MESSAGE")),
        point=dict(zip(point[0].split()[::2], point[0].split()[1::2])) if point else {},
        values={line.split()[0]: float(line.split()[1]) for line in marked(stdout, "VALUE")},
        floors=floors,
        densities=dict((line.split() + [""])[:2] for line in marked(stdout, "DENSITY")),
        text=marked(stdout, "TEXT"),
        sizes=marked(stdout, "SIZES"),
        back=marked(stdout, "BACK"),
        sizing=dict(line.split(" ", 1) for line in marked(stdout, "SIZING")),
    )


# d*(L) = 0.8 * 0.26 / L: each length's own density is on this grid
LENGTHS = "0.26 0.20 0.13"
DENSITIES = "1.6 1.04 0.8"


# Required delay and pair length

def test_delay_met_at_2lmin_keeps_2lmin(tcl):
    sized = search(tcl, required="160", lengths=LENGTHS, densities=DENSITIES, write=True)
    assert not sized.failed, sized.message
    assert sized.point["length"] == "0.26"
    assert sized.values["shortened"] == 0
    assert "pair_length 0.26 shortened no" in sized.text


def test_delay_below_the_floor_at_2lmin_takes_a_shorter_length(tcl):
    # the most current reaches 152 ps at 0.26 um and 122 ps at 0.20 um
    sized = search(tcl, required="140", lengths=LENGTHS, densities=DENSITIES, write=True)
    assert not sized.failed, sized.message
    assert sized.point["length"] == "0.20"
    assert sized.point["density"] == "1.04"
    assert sized.values["shortened"] == 1
    assert sized.values["shortfall"] == 0
    assert "pair_length 0.20 shortened yes" in sized.text
    assert "shortfall 0.0" in sized.text


def test_delay_below_the_floor_at_lmin_sizes_the_fastest_point_with_its_shortfall(tcl):
    sized = search(tcl, required="80", lengths=LENGTHS, densities=DENSITIES, write=True)
    assert not sized.failed, sized.message
    assert sized.point == {"length": "0.13", "density": "1.6", "segments": "1"}
    shortfall = delay_ps(1.6, 1) - 80
    assert shortfall > 0
    assert sized.values["shortfall"] == pytest.approx(shortfall, rel=1e-6)
    assert f"shortfall {shortfall:.1f}" in sized.text
    assert "pair_length 0.13 shortened yes" in sized.text


# nm0_ratio is 0.3 at Lmin, as a short channel loses gain
SHORT_CHANNEL = """
proc short_channel {model point} {
    set figures [thesis $model $point]
    if {[dict get $point length] < 0.2} {
        foreach name {slow_1p08V_125C slow_1p08V_m40C typ_1p20V_25C} {
            dict set figures $name nm0_ratio 0.3
        }
    }
    return $figures
}
"""


def test_lmin_without_a_density_falls_back_to_the_fastest_longer_point(tcl):
    sized = search(tcl, required="80", lengths="0.26 0.13", densities=DENSITIES,
                   measure="short_channel", before=SHORT_CHANNEL)
    assert not sized.failed, sized.message
    assert sized.point == {"length": "0.26", "density": "0.8", "segments": "1"}
    assert sized.values["shortfall"] > 0


# series_mv is 40 at the most current of the grid
STARVED_SERIES = """
proc starved_series {model point} {
    set figures [thesis $model $point]
    if {[dict get $point segments] == 1} {
        foreach name [dict keys $figures] {
            dict set figures $name series_mv 40
        }
    }
    return $figures
}
"""


def test_fastest_point_below_the_floor_skips_a_current_that_breaks_headroom(tcl):
    sized = search(tcl, required="80", lengths="0.26 0.13", densities=DENSITIES,
                   measure="starved_series", before=STARVED_SERIES)
    assert not sized.failed, sized.message
    assert sized.point == {"length": "0.13", "density": "1.6", "segments": "2"}
    assert sized.values["shortfall"] > 0


@pytest.mark.parametrize("required", ["", "80"])
def test_no_point_meeting_nm_fails_naming_nm0_ratio_and_its_shortfall(tcl, required):
    # d* is 0.1 uA/um at 0.26 um and 0.2 at 0.13 um, under the library's 0.5 to 1.0
    sized = search(tcl, k=kprime(0.1), required=required, lengths="0.26 0.13")
    assert sized.failed
    assert sized.message.startswith("size: no point meets the constraints other than delay")
    # the last density tried at the last length: 0.5 uA/um at 0.13 um
    nm = nm_ratio(0.13, 0.5, kprime(0.1))
    assert f"nm0_ratio {nm:.4g} at slow_1p08V_125C against 0.4, short by {0.4 - nm:.3g}" in sized.message


def test_least_current_and_floor_match_the_closed_form(tcl):
    k = kprime(0.8)
    required = 520.0
    kk = A_STAR ** 2 * 0.26 / (SWING ** 2 * k)  # the least W/I, um/uA
    floor = 690.0 * SWING * C0 * kk
    least = 690.0 * SWING * CL / (required - floor)
    sized = search(tcl, k=k, required=required, lengths="0.26", densities=f"1.0 {1 / kk!r} 0.6",
                   segments=" ".join(str(n) for n in range(1, 61)))
    assert not sized.failed, sized.message
    assert float(sized.densities["0.26"]) == pytest.approx(1 / kk)
    current = REPLICA_UA / int(sized.point["segments"])
    assert current == pytest.approx(least, rel=0.15)
    assert sized.floors["0.26"]["slow_1p08V_125C"] == pytest.approx(floor, rel=0.10)


def test_loop_stops_after_the_set_number_of_steps(tcl):
    sized = search(tcl, required="80", lengths=LENGTHS, densities=DENSITIES,
                   before="set mcml::size::steps 3\n")
    assert sized.failed
    assert "stopped after 3 points" in sized.message


def test_sizes_file_written_from_a_result_reads_back(tcl):
    sized = search(tcl, cl=3.75, lengths="0.26 0.13", write=True)
    assert not sized.failed, sized.message
    assert sized.back == sized.sizes
    required = sized.values["required"]
    floor = sized.floors["0.26"]["slow_1p08V_125C"]
    assert sized.sizing["required"] == f"{required:.1f} floor {floor:.1f} at slow_1p08V_125C margin 0.25"
    assert sized.sizing["pair_length"] == "length 0.26 shortened no"
    assert sized.sizing["shortfall"] == "0.0"
    assert sized.sizing["binding"].split()[0] == "nm0_ratio"
    assert sized.sizing["floor_lengths"] == "0.26 0.13"


# Judging one point

JUDGE = """\
set figures [dict create]
foreach condition $conditions {
    set name [dict get $condition name]
    dict set figures $name {tail_mv 100 series_mv 100 follower_mv 100 sink_mv 100 vth_mv 400 swing_mv 300}
    if {[dict get $condition locked]} {
        dict set figures $name nm0_ratio 0.5
        dict set figures $name nm1_ratio 0.5
        dict set figures $name cmrr 30
        dict set figures $name delay_ps 90
    }
}
"""

JUDGE_CALL = """
set failed [catch {mcml::size::judge $figures $conditions $limits 0.3 100} broken]
puts "RESULT $failed"
puts "MESSAGE $broken"
"""


# (failed, message) of judge on the good figures after 'edit'
def judge(tcl, edit):
    code, stdout, stderr = tcl(PRELUDE + JUDGE + edit + JUDGE_CALL)
    assert code == 0, stderr
    return marked(stdout) == ["1"], " ".join(marked(stdout, "MESSAGE"))


@pytest.mark.parametrize("condition, figure, value", [
    ("slow_1p08V_125C", "nm0_ratio", "0.399"),
    ("slow_1p08V_m40C", "nm1_ratio", "0.399"),
    ("slow_1p08V_125C", "tail_mv", "49"),
    ("typ_1p20V_25C", "cmrr", "19.9"),
    ("slow_1p08V_125C", "delay_ps", "100.1"),
    ("slow_1p08V_125C", "swing_mv", "249"),
    ("slow_1p08V_125C", "vth_mv", "300"),  # the threshold must lie above the swing
    ("fast_1p32V_125C", "sink_mv", "49"),
])
def test_a_point_just_past_a_limit_is_refused(tcl, condition, figure, value):
    failed, message = judge(tcl, f"dict set figures {condition} {figure} {value}\n")
    assert not failed, message
    assert message.startswith(f"{{{figure} {condition} {value} ")
    assert message.count("{") == 1


@pytest.mark.parametrize("figure, value", [
    ("nm0_ratio", "0.4"),
    ("nm1_ratio", "0.4"),
    ("tail_mv", "50"),
    ("cmrr", "20"),
    ("delay_ps", "100"),
    ("swing_mv", "250"),
    ("vth_mv", "301"),
])
def test_a_point_at_a_limit_is_accepted(tcl, figure, value):
    failed, message = judge(tcl, f"dict set figures slow_1p08V_125C {figure} {value}\n")
    assert not failed, message
    assert message == ""


@pytest.mark.parametrize("edit, words", [
    ("dict unset figures slow_1p08V_m40C cmrr", "size: no 'cmrr' at slow_1p08V_m40C"),
    ("dict unset figures fast_1p32V_125C tail_mv", "size: no 'tail_mv' at fast_1p32V_125C"),
    ("dict set figures slow_1p08V_m40C cmrr high", "'cmrr' at slow_1p08V_m40C is 'high', not a number"),
    ("dict unset figures typ_1p20V_25C", "size: no figures at typ_1p20V_25C"),
])
def test_judge_fails_on_a_missing_or_garbled_figure(tcl, edit, words):
    failed, message = judge(tcl, edit + "\n")
    assert failed
    assert words in message


NAN = "dict set figures slow_1p08V_125C nm0_ratio nan\n"


def test_a_nan_figure_is_not_accepted(tcl):
    failed, message = judge(tcl, NAN)
    assert failed or message != ""


def test_a_nan_figure_fails_naming_the_figure(tcl):
    failed, message = judge(tcl, NAN)
    assert failed
    assert "'nm0_ratio' at slow_1p08V_125C is 'nan', not a number" in message


# The worst corner

ORDERS = {"forward": "", "reverse": "set conditions [lreverse $conditions]\n"}


@pytest.mark.parametrize("order", ORDERS)
def test_worst_of_takes_the_greatest_delay_of_the_locked_conditions(tcl, order):
    script = PRELUDE + ORDERS[order] + """
set figures {slow_1p08V_125C {delay_ps 100} slow_1p08V_m40C {delay_ps 120}
    typ_1p20V_25C {delay_ps 80} fast_1p32V_125C {delay_ps 500}}
puts "RESULT [mcml::size::worst_of $figures $conditions delay_ps max]"
"""
    code, stdout, stderr = tcl(script)
    assert code == 0, stderr
    assert marked(stdout) == ["120 slow_1p08V_m40C"]


@pytest.mark.parametrize("order", ORDERS)
def test_slow_floor_takes_the_greatest_floor_of_the_ss_corners(tcl, order):
    script = PRELUDE + ORDERS[order] + """
set floors {slow_1p08V_125C 80 slow_1p08V_m40C 95 typ_1p20V_25C 200}
puts "RESULT [mcml::size::slow_floor $conditions $floors]"
"""
    code, stdout, stderr = tcl(script)
    assert code == 0, stderr
    assert marked(stdout) == ["95 slow_1p08V_m40C"]


BROKEN = {"forward": "", "reverse": "set broken [lreverse $broken]\n"}


@pytest.mark.parametrize("order", BROKEN)
def test_worst_takes_the_largest_shortfall_of_each_constraint(tcl, order):
    script = PRELUDE + """
set broken {{nm0_ratio slow_1p08V_125C 0.3 0.4 0.1} {nm0_ratio slow_1p08V_m40C 0.1 0.4 0.3}
    {tail_mv typ_1p20V_25C 45 50 5}}
""" + BROKEN[order] + """
foreach item [lsort -index 0 [mcml::size::worst $broken]] {
    puts "RESULT $item"
}
"""
    code, stdout, stderr = tcl(script)
    assert code == 0, stderr
    assert marked(stdout) == ["nm0_ratio slow_1p08V_m40C 0.1 0.4 0.3", "tail_mv typ_1p20V_25C 45 50 5"]


# Wiring

WIRING = """\
set failed [catch {mcml::size::wiring [lindex $argv 0]} result]
puts "RESULT $failed"
puts "MESSAGE $result"
"""


def wiring(tcl, path):
    code, stdout, stderr = tcl(WIRING, str(path))
    assert code == 0, stderr
    return marked(stdout) == ["1"], " ".join(marked(stdout, "MESSAGE"))


def test_wiring_sums_the_capacitors_of_each_net(tcl):
    failed, message = wiring(tcl, SIZE / "wiring.spice")
    assert not failed, message
    words = message.split()
    caps = dict(zip(words[::2], map(float, words[1::2])))
    assert caps == pytest.approx({"y": 3.5e-15, "vss": 1.75e-15, "a": 2.25e-15})


def test_wiring_of_a_missing_file_fails(tcl, tmp_path):
    failed, message = wiring(tcl, tmp_path / "absent.spice")
    assert failed
    assert message.startswith("size: cannot read the extracted netlist")


@pytest.mark.parametrize("case, words", [
    ("wiring_value_not_number", "capacitor C0 has the value '1.5x', not a number"),
    ("wiring_no_value", "a capacitor line without a value"),
    ("wiring_no_capacitor", "has no wiring capacitance"),
])
def test_garbled_wiring_fails(tcl, case, words):
    failed, message = wiring(tcl, SIZE / f"{case}.spice")
    assert failed
    assert words in message


# Reading a generated sizes file

READ = """\
source [file join $mcml::root cells mcml_buf_1.tcl]
set failed [catch {mcml::sizes::read [lindex $argv 0] $mcml_buf_1::needs} result]
puts "RESULT $failed"
puts "MESSAGE [string map {\\n { }} $result]"
"""


FLOOR = "floor 0.26 density 0.8 slow_1p08V_125C 129.4 slow_1p08V_m40C 116.4 typ_1p20V_25C 90.6"
REQUIRED = "required 161.7 floor 129.4 at slow_1p08V_125C margin 0.25"

# each garbled case: a line of the generated file and the line put in its place
GARBLED = {
    "required_not_number": (REQUIRED, "required fast given"),
    "required_floor_not_number": (REQUIRED, "required 161.7 floor slow at slow_1p08V_125C margin 0.25"),
    "required_margin_negative": (REQUIRED, "required 161.7 floor 129.4 at slow_1p08V_125C margin -0.25"),
    "required_no_margin": (REQUIRED, "required 161.7 floor 129.4 at slow_1p08V_125C"),
    "required_nan": (REQUIRED, "required nan given"),
    "floor_not_number": (FLOOR, FLOOR.replace("129.4", "fast")),
    "floor_odd": (FLOOR, FLOOR.replace(" 116.4 typ_1p20V_25C 90.6", "")),
    "floor_density_not_number": (FLOOR, FLOOR.replace("density 0.8", "density high")),
    "floor_nan": (FLOOR, FLOOR.replace("129.4", "nan")),
    "floor_none_not_number": ("floor 0.13 density 1.0 slow_1p08V_125C 103.5 slow_1p08V_m40C 93.1 typ_1p20V_25C 72.4",
                              "floor 0.13 none nm0_ratio slow_1p08V_125C low 0.4"),
}


def read_sizes(tcl, case, folder=None):
    path = SIZE / "generated.tcl"
    if case != "generated":
        old, new = GARBLED[case]
        text = path.read_text()
        assert old + "\n" in text, case
        path = folder / f"{case}.tcl"
        path.write_text(text.replace(old + "\n", new + "\n"))
    code, stdout, stderr = tcl(READ, str(path))
    assert code == 0, stderr
    return marked(stdout) == ["1"], " ".join(marked(stdout, "MESSAGE"))


def test_generated_sizes_file_reads(tcl):
    failed, message = read_sizes(tcl, "generated")
    assert not failed, message


@pytest.mark.parametrize("case, words", [
    ("required_not_number", "required delay must be a positive number, not 'fast'"),
    ("required_floor_not_number", "floor must be a positive number, not 'slow'"),
    ("required_margin_negative", "the margin must be a number of at least 0, not '-0.25'"),
    ("required_no_margin", "required has no 'margin'"),
    ("floor_not_number", "floor at slow_1p08V_125C must be a positive number, not 'fast'"),
    ("floor_odd", "floor 0.26 takes condition value pairs"),
    ("floor_density_not_number", "floor density must be a positive number, not 'high'"),
    ("floor_none_not_number", "floor 0.13 none: 'low' is not a number"),
])
def test_garbled_sizing_record_fails(tcl, tmp_path, case, words):
    failed, message = read_sizes(tcl, case, tmp_path)
    assert failed, f"{case} was read"
    assert message.startswith("sizes:")
    assert words in message


@pytest.mark.parametrize("case", ["required_nan", "floor_nan"])
def test_nan_in_the_sizing_record_fails(tcl, tmp_path, case):
    failed, message = read_sizes(tcl, case, tmp_path)
    assert failed, f"{case} was read"


# the committed sizing against the ring

def stage_delays():
    text = (ROOT / "sizes" / "stage_delay.tcl").read_text()
    return {name: float(period) / 10 for name, period in
            re.findall(r"^stage (\S+) ring_ps (\S+)$", text, re.M)}


def loop_delays():
    text = (ROOT / "sizes" / "mcml_buf_1.tcl").read_text()
    delays = {}
    for name, rest in re.findall(r"^measured (\S+) (.*)$", text, re.M):
        figures = dict(zip(rest.split()[::2], rest.split()[1::2]))
        if "delay_ps" in figures:
            delays[name] = float(figures["delay_ps"])
    return delays


# The second simulation of the loop's delay: the ring of the extracted buffer,
# whose period over ten is the library's stage delay.
def test_loop_delay_agrees_with_the_ring_of_the_extracted_buffer():
    loop, ring = loop_delays(), stage_delays()
    assert len(loop) == 4
    for name, delay in loop.items():
        assert delay == pytest.approx(ring[name], rel=0.15), name


def test_committed_sizes_meet_their_required_delay():
    text = (ROOT / "sizes" / "mcml_buf_1.tcl").read_text()
    required = float(re.search(r"^required (\S+)", text, re.M)[1])
    assert max(loop_delays().values()) <= required
    assert re.search(r"^shortfall 0\.0$", text, re.M)


def test_tail_of_part_fingers_is_refused(tcl):
    code, stdout, stderr = tcl("""
set failed [catch {mcml::size::whole 7.5 3.0 1.0 "the tail"} message]
puts "RESULT $failed"
puts "MESSAGE $message"
""")
    assert code == 0, stderr
    assert marked(stdout) == ["1"]
    assert "not a whole number" in " ".join(marked(stdout, "MESSAGE"))
