import os
import re

import pytest

import benchdeck
from conftest import CASES, ROOT, marked, run

CHARACTERISE = CASES / "characterise"

CATCH = """
} message]
puts "RESULT $failed"
puts "MESSAGE [string map {\\n { }} $message]"
"""


def outcome(tcl, body, *arguments, timeout=30):
    script = "cd $mcml::root\nset failed [catch {" + body + CATCH
    code, stdout, stderr = tcl(script, *arguments, timeout=timeout)
    assert code == 0, stderr
    return marked(stdout) == ["1"], " ".join(marked(stdout, "MESSAGE"))


# corners

def test_locked_corners_are_all_read(tcl):
    failed, message = outcome(tcl, """
        set config [mcml::characterise::configuration signoff/sg13g2_mcml.toml]
        set names {}
        foreach corner [mcml::characterise::corners $config] {
            lappend names [dict get $corner name]/[dict get $corner process]/[dict get $corner vdd]/[dict get $corner temp]/[dict get $corner res]
        }
        error $names
    """)
    assert failed
    assert message.split() == [
        "typ_1p20V_25C/tt/1.2/25/typ",
        "slow_1p08V_125C/ss/1.08/125/wcs",
        "slow_1p08V_m40C/ss/1.08/-40/wcs",
        "fast_1p32V_m40C/ff/1.32/-40/bcs",
    ]


def test_included_corners_merge_by_name(tcl):
    failed, message = outcome(tcl, """
        set config [mcml::characterise::configuration tests/cases/characterise/include.toml]
        set corners [mcml::characterise::corners $config]
        error "[llength $corners] [dict get [lindex $corners 0] lib] [dict get [lindex $corners 1] cap] [string trim [mcml::characterise::fixture $config]]"
    """)
    assert failed
    assert message == "2 lib/typ.lib typ vfixture fixture_vdd 0 1.2"


@pytest.mark.parametrize("case, words", [
    ("no_temp", "has no 'temp'"),
    ("bad_process", "unknown process 'sss'"),
    ("vdd_not_number", "vdd that is not a number"),
    ("no_corner", "has no corner"),
    ("garbled", "not valid TOML"),
    ("missing", "cannot read"),
])
def test_bad_corners_fail(tcl, case, words):
    failed, message = outcome(tcl, f"""
        mcml::characterise::corners [mcml::characterise::configuration tests/cases/characterise/{case}.toml]
    """)
    assert failed and words in message, message


# measurement lines

def test_figures_are_read(tcl):
    failed, message = outcome(tcl, r"""
        set text "in_1                =  8.333333e-11\nnoise\nout_1 = 1.6785E-10\n"
        error [mcml::characterise::figures $text {in_1 out_1} run]
    """)
    assert failed and message == "in_1 8.333333e-11 out_1 1.6785E-10"


@pytest.mark.parametrize("text, words", [
    (r"in_1 = 8.3e-11\n", "printed no 'out_1'"),
    (r"in_1 = 8.3e-11\nout_1 = 1.6e-1O\n", "'out_1 = 1.6e-1O', not a number"),
    (r"in_1 = 8.3e-11\nout_1 = failed\n", "not a number"),
    ("", "printed no 'in_1'"),
])
def test_missing_or_garbled_figures_fail(tcl, text, words):
    failed, message = outcome(tcl, f"""
        mcml::characterise::figures "{text}" {{in_1 out_1}} run
    """)
    assert failed and words in message, message


# logic

@pytest.mark.parametrize("function, state, value", [
    ("A", "A 1", 1),
    ("!A", "A 1", 0),
    ("A&B", "A 1 B 0", 0),
    ("A&B", "A 1 B 1", 1),
    ("A|B", "A 0 B 1", 1),
    ("!(A^B)", "A 1 B 0", 0),
])
def test_functions_evaluate(tcl, function, state, value):
    failed, message = outcome(tcl, f"error [mcml::characterise::evaluate {{{function}}} {{{state}}}]")
    assert failed and message == str(value)


def test_function_with_other_operators_fails(tcl):
    failed, message = outcome(tcl, "mcml::characterise::evaluate {A + B} {A 1 B 1}")
    assert failed and "uses more than" in message


def test_buffer_arc_follows_its_input(tcl):
    failed, message = outcome(tcl, """
        set arc [lindex [mcml::characterise::arcs {{A A_N}} {{Y Y_N A}}] 0]
        error "[dict get $arc pair] [dict get $arc output_pair] [dict get $arc follows] [llength [dict get $arc sides]]"
    """)
    assert failed and message == "A A_N Y Y_N 1 0"


def test_inverting_arc_does_not_follow(tcl):
    failed, message = outcome(tcl, """
        set arc [lindex [mcml::characterise::arcs {{A A_N}} {{Y Y_N !A}}] 0]
        error [dict get $arc follows]
    """)
    assert failed and message == "0"


def test_and_arcs_hold_the_other_input_high(tcl):
    failed, message = outcome(tcl, """
        set result {}
        foreach arc [mcml::characterise::arcs {{A A_N} {B B_N}} {{Y Y_N A&B}}] {
            lappend result "[lindex [dict get $arc pair] 0]:[dict get $arc sides]"
        }
        error [join $result ,]
    """)
    assert failed and message == "A:{{B B_N} 1},B:{{A A_N} 1}"


def test_arc_under_two_side_states_is_refused(tcl):
    failed, message = outcome(tcl, "mcml::characterise::arcs {{A A_N} {B B_N}} {{Y Y_N A^B}}")
    assert failed and "2 side states" in message


# settling and grid points

GRID_TEXT = {
    "in_1": 1.0e-10, "in_2": 2.1e-09, "out_1": 2.0e-10, "out_2": 2.25e-09,
    "supply_1": -1.2e-13, "supply_2": -1.2e-13,
    "charge_true_1": -5.6e-15, "charge_true_2": 5.6e-15,
    "charge_complement_1": 5.4e-15, "charge_complement_2": -5.4e-15,
    "window_1": 2.0e-09, "window_2": 2.0e-09,
    "y_start": 0.85, "y_middle": 1.2, "y_end": 0.85,
    "y_n_start": 1.2, "y_n_middle": 0.85, "y_n_end": 1.2,
    "y_t20_1": 1.5e-10, "y_t80_1": 3.5e-10, "y_t20_2": 2.15e-09, "y_t80_2": 2.4e-09,
    "y_n_t20_1": 1.4e-10, "y_n_t80_1": 3.2e-10, "y_n_t20_2": 2.2e-09, "y_n_t80_2": 2.45e-09,
}

GRID_POINT = """
set arc [dict create pair {A A_N} output_pair {Y Y_N} sides {} follows 1]
set static {power_0 6.0e-5 power_1 6.2e-5 level_0_y 0.85 level_0_y_n 1.2 level_1_y 1.2 level_1_y_n 0.85}
set states [mcml::characterise::states {{A A_N}}]
set point [mcml::characterise::grid_point [lindex $argv 0] run $arc $static $states {Y Y_N} 0.35 1.2 0.005]
error [dict map {name value} $point {format %.6g $value}]
"""


def grid_text(**changes):
    values = dict(GRID_TEXT, **changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def test_grid_point_figures(tcl):
    failed, message = outcome(tcl, GRID_POINT, grid_text())
    assert failed
    point = dict(zip(message.split()[::2], map(float, message.split()[1::2])))

    assert point["delay_1"] == pytest.approx(1.0e-10)
    assert point["delay_2"] == pytest.approx(1.5e-10)
    assert point["true_transition_1"] == pytest.approx(2.0e-10)
    assert point["true_transition_2"] == pytest.approx(2.5e-10)
    assert point["complement_transition_1"] == pytest.approx(1.8e-10)
    assert point["true_capacitance_1"] == pytest.approx(5.6e-15 / 0.35)
    # supplies less the state after the edge less C·VDD² of both wires' half
    assert point["energy_1"] == pytest.approx(1.2 * 1.2e-13 - 6.2e-5 * 2e-9 - 0.005e-12 * 1.44)
    assert point["energy_2"] == pytest.approx(1.2 * 1.2e-13 - 6.0e-5 * 2e-9 - 0.005e-12 * 1.44)


# 0.5% of a 0.35 V swing is 1.75 mV
@pytest.mark.parametrize("name, level, settled", [
    ("y_middle", 1.2 - 0.0017, True),
    ("y_middle", 1.2 - 0.0018, False),
    ("y_n_end", 1.2 + 0.0018, False),
    ("y_start", 0.85 + 0.0018, False),
])
def test_unsettled_output_fails(tcl, name, level, settled):
    failed, message = outcome(tcl, GRID_POINT, grid_text(**{name: level}))
    assert failed
    assert ("not settled" in message) != settled, message


def test_negative_delay_fails(tcl):
    failed, message = outcome(tcl, GRID_POINT, grid_text(out_1=0.9e-10))
    assert failed and "delay_1" in message and "not positive" in message


def test_missing_grid_figure_fails(tcl):
    text = grid_text().replace("y_n_t80_2", "y_n_t80_x")
    failed, message = outcome(tcl, GRID_POINT, text)
    assert failed and "printed no 'y_n_t80_2'" in message


# the slew index must reach the cell's own output transitions

UNCOVERED = """
set point {true_transition_1 1e-9 true_transition_2 1e-9 complement_transition_1 1e-9 complement_transition_2 1e-9}
set points [dict create 0.100 [dict create 0.005 $point 0.100 $point] 3.500 [dict create 0.005 $point 0.100 $point]]
dict set points [lindex $argv 0] 0.100 [lindex $argv 1] [lindex $argv 2]
error [mcml::characterise::uncovered $points]
"""


@pytest.mark.parametrize("slew, figure, value, past", [
    ("3.500", "complement_transition_2", "3.5001e-9", True),
    ("3.500", "complement_transition_2", "3.4999e-9", False),
    ("0.100", "true_transition_1", "3.5001e-9", True),
    ("0.100", "true_transition_1", "3.5e-9", False),
])
def test_transition_past_the_largest_slew_is_found(tcl, slew, figure, value, past):
    failed, message = outcome(tcl, UNCOVERED, slew, figure, value)
    assert failed
    assert (f"{figure} is 3.5001 ns at {slew} ns and 0.100 pF" in message) == past
    assert ("is" in message) == past


def test_grid_point_without_a_transition_fails(tcl):
    failed, message = outcome(tcl, UNCOVERED.replace("complement_transition_2 1e-9}", "}"), "0.100", "x", "1")
    assert failed and "complement_transition_2" in message


# Liberty writer: which edge lands in which table

LIBERTY = """
set corner {name typ_1p20V_25C process tt vdd 1.2 temp 25 res typ cap typ}
set point {delay_1 1e-9 delay_2 2e-9 true_transition_1 3e-9 true_transition_2 4e-9
    complement_transition_1 5e-9 complement_transition_2 6e-9 energy_1 -7e-12 energy_2 -8e-12
    true_capacitance_1 1e-14 true_capacitance_2 2e-14 complement_capacitance_1 3e-14 complement_capacitance_2 4e-14}
set points [dict create 0.1 [dict create 0.01 $point]]
set arc [dict create pair {A A_N} output_pair {Y Y_N} sides {} follows [lindex $argv 0] function A]
set cell {name cell pairs {{A A_N}} outputs {{Y Y_N A}} area 1.0}
set static {power_0 6.0e-5 power_1 6.2e-5}
set results [dict create cell [dict create typ_1p20V_25C [dict create static $static arcs [dict create A_Y [dict create arc $arc points $points]]]]]
puts [mcml::liberty::write $corner [list $cell] $results test]
"""


def liberty_arcs(text):
    arcs = {}
    for pin, body in re.findall(r"pin \((\w+)\) \{(.*?)\n    \}", text, re.S):
        for related, sense, tables in re.findall(
                r'related_pin : "(\w+)";\s*timing_sense : (\w+);.*?\n(.*?)\n      \}', body, re.S):
            values = {kind: float(value) for kind, value in
                      re.findall(r"(\w+) \(delay_template\) \{.*?\"(\S+)\" \\", tables, re.S)}
            arcs[(related, pin)] = (sense, values)
    return arcs


@pytest.mark.parametrize("follows", [1, 0])
def test_liberty_puts_each_edge_in_its_table(tcl, follows):
    code, stdout, stderr = tcl(LIBERTY, str(follows))
    assert code == 0, stderr
    arcs = liberty_arcs(stdout)
    assert len(arcs) == 4

    # edge 1: A rises, A_N falls; Y rises there when the arc follows
    rise, fall = (1.0, 2.0) if follows else (2.0, 1.0)
    assert arcs[("A", "Y")] == ("positive_unate" if follows else "negative_unate",
                               {"cell_rise": rise, "rise_transition": 3.0 if follows else 4.0,
                                "cell_fall": fall, "fall_transition": 4.0 if follows else 3.0})
    assert arcs[("A_N", "Y")][0] == ("negative_unate" if follows else "positive_unate")
    assert arcs[("A_N", "Y")][1] == arcs[("A", "Y")][1]
    assert arcs[("A", "Y_N")] == ("negative_unate" if follows else "positive_unate",
                                 {"cell_rise": fall, "rise_transition": 6.0 if follows else 5.0,
                                  "cell_fall": rise, "fall_transition": 5.0 if follows else 6.0})

    # pin capacitance in pF: A rises on edge 1, A_N on edge 2
    assert re.search(r"pin \(A\) \{.*?rise_capacitance : 0\.01000;\s*fall_capacitance : 0\.02000;", stdout, re.S)
    assert re.search(r"pin \(A_N\) \{.*?rise_capacitance : 0\.04000;\s*fall_capacitance : 0\.03000;", stdout, re.S)
    assert "cell_leakage_power : 61000.00000;" in stdout


# running ngspice

def test_failed_run_is_named(tcl, tmp_path):
    failed, message = outcome(tcl, f"""
        set runs [dict create good "* good\\nv1 1 0 1\\nr1 1 0 1\\n.control\\nop\\necho \\"x = 1\\"\\nquit\\n.endc\\n.end\\n" \\
            bad "* bad\\nv1 1 0 1\\nr1 1 0 nothing\\n.control\\nop\\nquit\\n.endc\\n.end\\n"]
        mcml::characterise::run_all $runs {tmp_path / "runs"} 2
    """, timeout=60)
    assert failed and "1 runs failed" in message and "bad:" in message and "good:" not in message


@pytest.mark.parametrize("jobs", ["0", "two", "-1"])
def test_bad_job_count_fails(tcl, jobs):
    os.environ["MCML_JOBS"] = jobs
    try:
        failed, message = outcome(tcl, "mcml::characterise::jobs")
    finally:
        del os.environ["MCML_JOBS"]
    assert failed and "MCML_JOBS" in message


def test_missing_netlist_fails(tcl, tmp_path):
    failed, message = outcome(tcl, f"""
        set config [mcml::characterise::configuration signoff/sg13g2_mcml.toml]
        set corners [lrange [mcml::characterise::corners $config] 0 0]
        set cell {{name mcml_buf_1 ports {{A A_N Y Y_N VDD VSS VN}} pairs {{{{A A_N}}}} outputs {{{{Y Y_N A}}}} netlist {tmp_path}/none.spice}}
        mcml::characterise::cell $cell $corners 0.30 {{}} {tmp_path} 1
    """)
    assert failed and "no netlist" in message


def test_bias_port_that_the_cell_lacks_fails(tcl, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    failed, message = outcome(tcl, f"""
        set config [mcml::characterise::configuration signoff/sg13g2_mcml.toml]
        set corners [lrange [mcml::characterise::corners $config] 0 0]
        set cell {{name mcml_buf_1 ports {{A A_N Y Y_N VDD VSS VN}} pairs {{{{A A_N}}}} outputs {{{{Y Y_N A}}}} bias {{VB}} netlist {netlist}}}
        mcml::characterise::cell $cell $corners 0.30 {{}} {tmp_path} 1
    """)
    assert failed and "bias port VB is not a port of mcml_buf_1" in message


def test_bias_ports_come_from_the_library_or_the_cell(tcl):
    failed, message = outcome(tcl, """
        set config {library {bias {VN open}} cell {{name other bias {VN open VB open}}}}
        error "[mcml::characterise::bias_pins $config mcml_buf_1] / [mcml::characterise::bias_pins $config other]"
    """)
    assert failed and message == "VN / VN VB"


def test_bias_port_is_probed_through_a_source(tcl):
    failed, message = outcome(tcl, """
        error [join [mcml::characterise::probed_instance mcml_buf_1 {A A_N Y Y_N VDD VSS VN} {VN}] |]
    """)
    assert failed and message == "xdut A A_N Y Y_N VDD VSS VN_pin mcml_buf_1|vprobe_VN VN VN_pin dc 0 ac 1"


# VN's capacitance against the charge of a small step

def test_vn_capacitance_against_a_charge_step(tmp_path):
    code, stdout, stderr = run(["make", "build/extracted/mcml_buf_1.spice"], timeout=600, cwd=ROOT)
    assert code == 0, stdout[-2000:] + stderr[-2000:]
    cells = (ROOT / "build" / "extracted" / "mcml_buf_1.spice").read_text()
    measured = benchdeck.run(CHARACTERISE / "vn_charge.sp", cells, tmp_path)["capacitance"][0]

    text = (ROOT / "lib" / "sg13g2_mcml_typ_1p20V_25C.lib").read_text()
    found = re.search(r"pin \(VN\) \{\s*direction : input;.*?capacitance : (\S+);", text, re.S)
    assert found, "the Liberty has no VN pin with a capacitance"
    table = float(found[1]) * 1e-12

    assert 50e-15 < measured < 500e-15, measured
    assert table == pytest.approx(measured, rel=0.02), (table, measured)


def test_benches_bias_like_the_configuration():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "sg13g2_mcml.toml").read_text())
    fixture = config["library"]["fixture"].strip().splitlines()
    assert (ROOT / "benches" / "vn_standin.sp").read_text().strip().splitlines() == fixture
