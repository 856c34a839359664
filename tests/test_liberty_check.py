import shutil
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, run

sys.path.insert(0, str(ROOT / "scripts"))
import liberty_check as check  # noqa: E402

CHECK = CASES / "liberty_check"
LIB = ROOT / "lib" / "sg13g2_mcml_typ_1p20V_25C.lib"


@pytest.fixture(scope="session")
def extracted():
    code, stdout, stderr = run(["make", "build/extracted/mcml_buf_1.spice"], timeout=600, cwd=ROOT)
    assert code == 0, stdout[-2000:] + stderr[-2000:]
    return ROOT / "build" / "extracted"


# Liberty reader

def test_committed_liberty_is_read():
    inputs, outputs, arcs = check.cell_arcs(check.parse_liberty(LIB.read_text()), "mcml_buf_1")
    assert set(inputs) == {"A", "A_N"}
    assert outputs == {"Y": "A", "Y_N": "!(A)"}
    assert {(arc["related"], arc["pin"], arc["sense"]) for arc in arcs} == {
        ("A", "Y", "positive_unate"), ("A_N", "Y", "negative_unate"),
        ("A", "Y_N", "negative_unate"), ("A_N", "Y_N", "positive_unate")}
    assert len(arcs[0]["cell_rise"]) == 35


def test_small_liberty_is_read():
    inputs, outputs, arcs = check.cell_arcs(check.parse_liberty((CHECK / "good.lib").read_text()), "mcml_buf_1")
    assert inputs == {"A": (0.02, 0.021), "A_N": (0.021, 0.02)}
    assert arcs[0]["cell_rise"][(0.1, 0.025)] == 0.31
    assert arcs[0]["fall_transition"][(0.02, 0.005)] == 0.32


@pytest.mark.parametrize("case, words", [
    ("unclosed.lib", "is not closed"),
    ("stray_brace.lib", "no open group"),
    ("no_cell_fall.lib", "has no cell_fall"),
    ("short_row.lib", "is not 2 x 2"),
    ("letters_in_table.lib", "not a list of numbers"),
    ("no_partner.lib", "has no partner"),
    ("empty.lib", "no library group"),
])
def test_garbled_liberty_fails(case, words):
    with pytest.raises(check.CheckError, match=words):
        check.cell_arcs(check.parse_liberty((CHECK / case).read_text()), "mcml_buf_1")


# which edge drives which table

def arc(related, pin, sense):
    return {"related": related, "pin": pin, "sense": sense}


OUTPUTS = {"Y": "A", "Y_N": "!(A)"}
INPUTS = {"A": (0, 0), "A_N": (0, 0)}


@pytest.mark.parametrize("related, pin, sense, edge, up", [
    ("A", "Y", "positive_unate", "rise", True),
    ("A", "Y", "positive_unate", "fall", False),
    ("A_N", "Y", "negative_unate", "rise", True),
    ("A", "Y_N", "negative_unate", "rise", False),
    ("A_N", "Y_N", "positive_unate", "rise", False),
])
def test_stimulus_follows_the_liberty_sense(related, pin, sense, edge, up):
    true, rises, side = check.stimulus(arc(related, pin, sense), OUTPUTS, INPUTS, edge)
    assert (true, rises, side) == ("A", up, {})


def test_and_arc_holds_the_other_pair_high():
    outputs = {"Y": "A&B", "Y_N": "!(A&B)"}
    inputs = {"A": 0, "A_N": 0, "B": 0, "B_N": 0}
    assert check.stimulus(arc("B", "Y", "positive_unate"), outputs, inputs, "rise") == ("B", True, {"A": 1})


def test_arc_that_the_function_ignores_fails():
    with pytest.raises(check.CheckError, match="does not depend"):
        check.stimulus(arc("B", "Y", "positive_unate"), {"Y": "A"}, {"A": 0, "B": 0}, "rise")


# measurements on waveforms

def edge_waves(y_rises=True, settled=True):
    """A 0.3 V pair switching at 1 ns in and about 1.2 ns out, sampled at 1 ps."""
    time = np.arange(0, 4e-9, 1e-12)
    ramp = np.clip((time - 0.95e-9) / 0.1e-9, 0, 1)
    a = 0.9 + 0.3 * ramp
    tau = 1e-10 if settled else 2e-9
    move = np.where(time > 1.05e-9, 1 - np.exp(-(time - 1.05e-9) / tau), 0)
    y = 0.9 + 0.3 * move if y_rises else 1.2 - 0.3 * move
    return {"time": time, "v(a)": a, "v(a_n)": 2.1 - a, "v(y)": y, "v(y_n)": 2.1 - y,
            "i(va)": np.where((time > 0.95e-9) & (time < 1.05e-9), -3e-5, 0.0),
            "i(va_n)": np.where((time > 0.95e-9) & (time < 1.05e-9), 3e-5, 0.0)}


RUN = {"start": 0.95, "true": "A", "cell": {"outputs": ["Y", "Y_N"]}, "low": 0.9, "high": 1.2}


def test_measure_reads_a_known_edge():
    figures = check.measure(edge_waves(), RUN)
    # the pair crosses where the exponential reaches half: 1.05 ns + tau ln 2
    assert figures["Y"]["delay"] == pytest.approx(1.05e-9 + 1e-10 * np.log(2) - 1.0e-9, abs=2e-13)
    assert figures["Y"]["edge"] == "rise" and figures["Y_N"]["edge"] == "fall"
    assert figures["Y"]["transition"] == pytest.approx(1e-10 * np.log(4), abs=2e-13)
    assert figures["charge"]["A"] == pytest.approx(3e-5 * 0.1e-9 / 0.3, rel=0.02)


def test_measure_refuses_an_unsettled_window():
    with pytest.raises(check.CheckError, match="not settled"):
        check.measure(edge_waves(settled=False), RUN)


def test_measure_refuses_a_missing_crossing():
    waves = edge_waves()
    waves["v(y_n)"] = waves["v(y)"] + 0.5
    with pytest.raises(check.CheckError, match="ends low"):
        check.measure(waves, RUN)


def test_crossing_in_both_directions_and_none():
    time = np.linspace(0, 1, 101)
    assert check.crossing(time, time - 0.305, 0.0) == pytest.approx(0.305)
    assert check.crossing(time, 0.305 - time, 0.0) == pytest.approx(0.305)
    with pytest.raises(check.CheckError, match="never passes"):
        check.crossing(time, time + 1, 0.0)


def test_waves_that_are_missing_or_garbled_fail(tmp_path):
    with pytest.raises(check.CheckError, match="was not written"):
        check.read_waves(tmp_path / "none.txt")
    garbled = tmp_path / "waves.txt"
    garbled.write_text("time v(y)\n0 1.2\n1e-12 nan?\n")
    with pytest.raises(check.CheckError, match="not a number"):
        check.read_waves(garbled)


# the swapped-output case: a table that says Y rises where the pair falls

def test_a_table_on_the_wrong_edge_fails():
    figures = {"Y": {"edge": "fall", "delay": 1.5e-10, "transition": 2e-10}}
    table = {(0.1, 0.005): 0.15}
    entry = dict(arc("A", "Y", "positive_unate"), cell_rise=table, rise_transition=table)
    with pytest.raises(check.CheckError, match="swapped"):
        check.compare(entry, figures, (0.1, 0.005), "rise")


# limits and the largest difference

def row(error, kind="cell_rise", corner="typ", limit=check.DELAY_LIMIT):
    return {"error": error, "kind": kind, "corner": corner, "limit": limit}


@pytest.mark.parametrize("error, kind, limit, bad", [
    (0.0100, "cell_rise", check.DELAY_LIMIT, False),
    (0.0101, "cell_rise", check.DELAY_LIMIT, True),
    (-0.0101, "cell_fall", check.DELAY_LIMIT, True),
    (0.0101, "rise_transition", check.TRANSITION_LIMIT, True),
    (0.0200, "rise_capacitance", check.CAPACITANCE_LIMIT, False),
    (-0.0201, "fall_capacitance", check.CAPACITANCE_LIMIT, True),
])
def test_limits(error, kind, limit, bad):
    assert bool(check.outside([row(error, kind, limit=limit)])) == bad


@pytest.mark.parametrize("first, second", [(0.004, -0.007), (-0.007, 0.004)])
def test_largest_difference_in_either_order(first, second):
    found = check.largest([row(first), row(second)])
    assert found[("typ", "delay")]["error"] == -0.007


@pytest.mark.parametrize("coarse, fine, moved", [
    ((1.000e-10, 2.0e-10), (1.001e-10, 2.0e-10), 0.000999),
    ((1.0e-10, 2.000e-10), (1.0e-10, 2.003e-10), 0.001498),
])
def test_convergence_takes_the_largest_move(coarse, fine, moved):
    def figures(delays):
        return {"Y": {"delay": delays[0]}, "Y_N": {"delay": delays[1]}, "charge": {"A": 1.0}}
    assert check.converged(figures(coarse), figures(fine), False) == pytest.approx(moved, rel=1e-3)
    assert check.converged(figures(fine), figures(coarse), False) == pytest.approx(moved, rel=2e-3)


def steps_until_converged(monkeypatch, tmp_path, delays):
    """run_converged on a run whose delay takes the given values as the step halves."""
    values = iter(delays)
    steps = []
    monkeypatch.setattr(check, "simulate", lambda run, step, folder: steps.append(step))
    monkeypatch.setattr(check, "measure", lambda waves, run: {"Y": {"delay": next(values)}, "charge": {}})
    figures, step = check.run_converged({"edge": 0.4, "slew": 0.1, "charge": False}, tmp_path)
    return figures["Y"]["delay"], step, steps


def test_step_halves_until_a_move_under_a_thousandth(monkeypatch, tmp_path):
    delay, step, steps = steps_until_converged(monkeypatch, tmp_path, [100.0, 100.2, 100.0995, 100.0])
    assert delay == 100.0
    assert steps == [0.004, 0.002, 0.001, 0.0005]
    assert step == 0.0005


def test_step_that_never_settles_fails(monkeypatch, tmp_path):
    with pytest.raises(check.CheckError, match="still moves"):
        steps_until_converged(monkeypatch, tmp_path, [100.0, 101.0, 102.0, 103.0, 104.0, 105.0])


def test_charge_counts_toward_convergence_at_the_capacitance_point():
    coarse = {"Y": {"delay": 1e-10}, "charge": {"A": 1.00e-14}}
    fine = {"Y": {"delay": 1e-10}, "charge": {"A": 1.01e-14}}
    assert check.converged(coarse, fine, False) == 0
    assert check.converged(coarse, fine, True) == pytest.approx(0.0099, rel=1e-2)


# configuration and inputs

@pytest.mark.parametrize("text, value", [("vdd", 1.2), ("vdd - 0.30", 0.9), ("0.95", 0.95)])
def test_levels(text, value):
    assert check.level(text, 1.2) == pytest.approx(value)


def test_garbled_level_fails():
    with pytest.raises(check.CheckError, match="not a number"):
        check.level("vdd minus 0.3", 1.2)


def test_input_levels_alike_on_every_pin():
    cell = {"name": "cell", "levels": {"A": ["vdd - 0.30", "vdd"], "A_N": ["vdd - 0.30", "vdd"]}}
    assert check.input_levels(cell, ["A", "A_N"], 1.2) == (0.9, 1.2)


@pytest.mark.parametrize("levels, words", [
    ({"A": ["vdd - 0.30", "vdd"]}, "no levels for A_N"),
    ({"A": ["vdd - 0.30", "vdd"], "A_N": ["vdd - 0.35", "vdd"]}, "differ between pins"),
])
def test_missing_or_unequal_input_levels_fail(levels, words):
    with pytest.raises(check.CheckError, match=words):
        check.input_levels({"name": "cell", "levels": levels}, ["A", "A_N"], 1.2)


def test_garbled_job_count_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("MCML_JOBS", "two")
    assert check.main(["signoff/sg13g2_mcml.toml", str(tmp_path)]) == 1
    assert "MCML_JOBS" in capsys.readouterr().err


def test_point_off_the_grid_is_refused(tmp_path, monkeypatch, extracted):
    monkeypatch.chdir(ROOT)
    code = check.main(["signoff/sg13g2_mcml.toml", str(tmp_path), "--corner", "typ_1p20V_25C",
                       "--points", "0.1:0.007"])
    assert code == 1


@pytest.mark.parametrize("arguments, words", [
    (["tests/cases/liberty_check/missing.toml"], "cannot read"),
    (["tests/cases/liberty_check/garbled.toml"], "cannot read"),
    (["signoff/sg13g2_mcml.toml", "--netlists", "tests/cases/liberty_check"], "no netlist"),
    (["signoff/sg13g2_mcml.toml", "--lib-dir", "tests/cases/liberty_check"], "no Liberty file"),
    (["signoff/sg13g2_mcml.toml", "--points", "0.1,0.005"], "is not SLEW:LOAD"),
    (["signoff/sg13g2_mcml.toml", "--corner", "nokit_corner"], "unknown corner"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, monkeypatch, arguments, words, extracted):
    monkeypatch.chdir(ROOT)
    config, *rest = arguments
    assert check.main([config, str(tmp_path), *rest]) == 1
    assert words in capsys.readouterr().err


# the committed tables against single edges at a fine step, every corner

def test_tables_agree_with_single_edges(tmp_path, monkeypatch, capsys, extracted):
    monkeypatch.chdir(ROOT)
    code = check.main(["signoff/sg13g2_mcml.toml", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 0, out
    # three points, both edges, four corners, and the four pin capacitances at each corner
    assert "208 figures from 24 runs, 0 outside" in out


# the characteriser with its outputs swapped, in a copy of the project

DRIVER = """\
lappend auto_path [file join [pwd] tcl]
package require mcml
set mcml::characterise::slews {0.100 3.500}
set mcml::characterise::loads {0.005 0.025}
set mcml::liberty::specify_point {0 0}
set argv [list . signoff/sg13g2_mcml.toml out]
source scripts/characterise.tcl
"""


def characterise_copy(tmp_path, extracted, patch=None, fails=False):
    copy = tmp_path / "copy"
    for folder in ("tcl", "scripts", "cells", "sizes", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "build" / "lef").mkdir(parents=True)
    shutil.copy(ROOT / "lef" / "mcml_buf_1.lef", copy / "build" / "lef")
    shutil.copytree(extracted, copy / "build" / "extracted")
    if patch:
        code, stdout, stderr = run(["patch", "-p1", "-i", ROOT / patch], cwd=copy)
        assert code == 0, stdout + stderr
    (copy / "driver.tcl").write_text(DRIVER)
    code, stdout, stderr = run(["tclsh", "driver.tcl"], timeout=300, cwd=copy)
    if fails:
        assert code != 0, stdout
        return stderr
    assert code == 0, stdout + stderr
    return copy / "out" / "lib"


@pytest.mark.parametrize("patch, passes", [
    (None, True),
    ("tests/faults/liberty_output_swap.patch", False),
])
def test_swapped_outputs_fail_the_check(tmp_path, monkeypatch, capsys, extracted, patch, passes):
    libs = characterise_copy(tmp_path, extracted, patch)
    monkeypatch.chdir(ROOT)
    code = check.main(["signoff/sg13g2_mcml.toml", str(tmp_path / "check"), "--corner", "typ_1p20V_25C",
                       "--points", "0.1:0.005", "--lib-dir", str(libs)])
    err = capsys.readouterr().err
    assert (code == 0) == passes, err
    if not passes:
        assert "its sense or its output is swapped" in err


def test_swapped_probes_stop_the_characteriser(tmp_path, extracted):
    stderr = characterise_copy(tmp_path, extracted, "tests/faults/characterise_probe_swap.patch", fails=True)
    assert "not positive" in stderr
