import pytest

from conftest import CASES, ROOT, marked

SIZES = CASES / "sizes"

READ = """\
source [file join $mcml::root cells mcml_buf_1.tcl]
set failed [catch {mcml::sizes::read [lindex $argv 0] $mcml_buf_1::needs} result]
puts "RESULT $failed"
puts "MESSAGE [string map {\\n { }} $result]"
"""


# (failed, message) of a reader script run on one file
def reader(tcl, script):
    def read(path):
        code, stdout, stderr = tcl(script, str(path))
        assert code == 0, stderr
        return marked(stdout) == ["1"], " ".join(marked(stdout, "MESSAGE"))

    return read


@pytest.fixture
def read_sizes(tcl):
    return reader(tcl, READ)


def test_committed_sizes_read(read_sizes):
    failed, message = read_sizes(ROOT / "sizes" / "mcml_buf_1.tcl")
    assert not failed, message
    assert "pair" in message and "tail" in message


def test_missing_file_fails(read_sizes, tmp_path):
    failed, message = read_sizes(tmp_path / "absent.tcl")
    assert failed
    assert message.startswith("sizes: cannot read")


@pytest.mark.parametrize("case, words", [
    ("unbalanced_brace", "missing close-brace"),
    ("unknown_command", 'invalid command name "exec"'),
    ("unknown_key", "unknown key 'm'"),
    ("missing_tail", "no device 'tail'"),
    ("width_under_rule", "under the contacted minimum"),
    ("length_under_rule", "under the kit's minimum"),
    ("rppd_width_under_rule", "under Rppd.a"),
    ("current_negative", "current must be a positive number"),
    ("current_not_number", "current must be a positive number"),
    ("device_twice", "device pair is given twice"),
    ("swing_in_cell", "set once for the library"),
])
def test_bad_sizes_fail(read_sizes, case, words):
    failed, message = read_sizes(SIZES / f"{case}.tcl")
    assert failed, f"{case} was read"
    assert message.startswith("sizes:")
    assert words in message


@pytest.mark.parametrize("case", ["width_at_rule", "length_at_rule", "rppd_width_at_rule"])
def test_sizes_at_rule_read(read_sizes, case):
    failed, message = read_sizes(SIZES / f"{case}.tcl")
    assert not failed, message


LIBRARY = """\
set failed [catch {mcml::sizes::library [lindex $argv 0]} result]
puts "RESULT $failed"
puts "MESSAGE [string map {\\n { }} $result]"
"""


@pytest.fixture
def read_library(tcl):
    return reader(tcl, LIBRARY)


def test_library_values_read(read_library):
    failed, message = read_library(ROOT / "sizes" / "library.tcl")
    assert not failed, message
    assert message.startswith("shifter ")
    for words in ["swing 0.30", "tail {density 2.5 length 1.0}", "lower {density 2.5}",
                  "replica {current 30e-6 upper 2.5 load {w 0.5 l 3.0 segments 6 kind rppd}}"]:
        assert words in message


def test_tail_at_rule_reads(read_library):
    failed, message = read_library(CASES / "library" / "tail_at_rule.tcl")
    assert not failed, message


@pytest.mark.parametrize("case, words", [
    ("swing_twice", "swing is given twice"),
    ("no_swing", "has no 'swing'"),
    ("swing_not_number", "swing must be a positive number"),
    ("unknown_command", 'invalid command name "vdd"'),
    ("tail_short", "under 1 um"),
    ("tail_density_not_number", "tail density must be a positive number"),
    ("pair_backwards", "runs backwards"),
    ("no_shifter_sink", "has no 'shifter sink'"),
    ("shifter_unknown_part", "shifter has no part 'capacitor'"),
    ("no_lower", "has no 'lower'"),
    ("lower_twice", "lower is given twice"),
    ("replica_no_load", "replica has no load"),
    ("replica_load_not_rppd", "the replica's load must be rppd, not 'rhigh'"),
    ("no_tied_sink", "has no 'tied sink'"),
    ("tied_sink_narrow", "tied sink"),
])
def test_bad_library_fails(read_library, case, words):
    failed, message = read_library(CASES / "library" / f"{case}.tcl")
    assert failed, f"{case} was read"
    assert message.startswith("sizes:")
    assert words in message


CHECK_TAIL = """\
set sizes [dict create file cell.tcl current 30e-6 devices [dict create tail [dict create nf 4 w [lindex $argv 0] l [lindex $argv 1]]]]
set library [dict create tail [dict create density 2.5 length 1.0]]
set failed [catch {mcml::sizes::check_tail $sizes $library} result]
puts "RESULT $failed"
puts "MESSAGE $result"
"""


# 30 uA at 2.5 uA/um wants 12 um of tail; 1% either way is allowed
@pytest.mark.parametrize("finger, length, fails", [
    ("3.0", "1.0", False),
    ("3.03", "1.0", False),
    ("2.97", "1.0", False),
    ("3.035", "1.0", True),
    ("2.965", "1.0", True),
    ("3.0", "1.2", True),
])
def test_tail_width_follows_the_library_density(tcl, finger, length, fails):
    code, stdout, stderr = tcl(CHECK_TAIL, finger, length)
    assert code == 0, stderr
    assert (marked(stdout) == ["1"]) == fails, " ".join(marked(stdout, "MESSAGE"))


CHECK_LOWER = """\
set sizes [dict create file cell.tcl current 30e-6 devices [dict create series [dict create nf 8 w [lindex $argv 0] l 0.26]]]
set library [dict create lower [dict create density 2.5]]
set failed [catch {mcml::sizes::check_lower $sizes series $library} result]
puts "RESULT $failed"
puts "MESSAGE $result"
"""


# 30 uA at 2.5 uA/um wants 12 um of series device; 1% either way is allowed
@pytest.mark.parametrize("finger, fails", [
    ("1.5", False),
    ("1.515", False),
    ("1.485", False),
    ("1.52", True),
    ("1.48", True),
])
def test_series_width_follows_the_lower_density(tcl, finger, fails):
    code, stdout, stderr = tcl(CHECK_LOWER, finger)
    assert code == 0, stderr
    assert (marked(stdout) == ["1"]) == fails, " ".join(marked(stdout, "MESSAGE"))


def test_missing_library_fails(read_library, tmp_path):
    failed, message = read_library(tmp_path / "absent.tcl")
    assert failed
    assert message.startswith("sizes: cannot read")
