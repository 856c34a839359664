import importlib.util
import time

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("divider_probe", ROOT / "scripts" / "divider_probe.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)
study = probe.stack_study

HOT = study.CONDITION["slow_1p08V_125C"]
RULE_POINT = study.DesignPoint(0.30, 0.26, 0.6, 2.5)
FREQUENCY = 1e9
SWING = 0.30
VDD = 1.08


# synthetic divider outputs

def toggle_times(frequency=FREQUENCY):
    """One toggle 0.3 of a period after each falling clock edge, through the last checked cycle."""
    period = 1 / frequency
    return [(cycle + 0.8) * period for cycle in range(probe.START_CYCLES + probe.CHECKED_CYCLES)]


def checked_half_cycle(number):
    """Index, among the stretches between toggles, of checked half-cycle number (from 1)."""
    return probe.START_CYCLES + number - 1


# The difference is a trapezoid in each stretch between toggles, positive before
# the first, with flat tops at the given fraction of the swing (default 1).
def synthetic_wave(toggles=None, fractions=None, frequency=FREQUENCY, swing=SWING, cycles=None, steps=200):
    period = 1 / frequency
    toggles = toggle_times(frequency) if toggles is None else toggles
    fractions = fractions or {}
    cycles = probe.START_CYCLES + probe.CHECKED_CYCLES + 0.5 if cycles is None else cycles
    step = period / steps
    times = np.arange(round(cycles * period / step) + 1) * step
    ramp = 0.1 * period

    difference = np.zeros_like(times)
    bounds = [-np.inf] + list(toggles) + [np.inf]
    for index, (start, end) in enumerate(zip(bounds, bounds[1:])):
        inside = (times >= start) & (times < end)
        shape = np.minimum(1.0, np.minimum((times[inside] - start) / ramp, (end - times[inside]) / ramp))
        sign = 1 if index % 2 == 0 else -1
        difference[inside] = sign * fractions.get(index, 1.0) * swing * shape

    middle = VDD - swing / 2
    return {"time": list(times), "v(Q)": list(middle + difference / 2), "v(Q_N)": list(middle - difference / 2),
            "v(MASTER_Q)": list(middle - difference / 2), "v(MASTER_Q_N)": list(middle + difference / 2)}


def write_wave(path, wave):
    lines = [" ".join(probe.WAVE_COLUMNS)]
    lines += [" ".join(f"{wave[name][row]:.15e}" for name in probe.WAVE_COLUMNS) for row in range(len(wave["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


# the judge

def test_full_swing_divides():
    verdict = probe.judge(synthetic_wave(), FREQUENCY, SWING)
    assert verdict.divides, verdict.reason
    assert verdict.least == pytest.approx(1.0)


def test_half_cycle_at_0_899_of_the_swing_fails():
    fractions = {checked_half_cycle(21): 0.899}
    verdict = probe.judge(synthetic_wave(fractions=fractions), FREQUENCY, SWING)
    assert not verdict.divides
    assert verdict.least == pytest.approx(0.899)
    assert "1 of 64 half-cycles under 0.9 of the swing" in verdict.reason
    assert "half-cycle 21 " in verdict.reason and "0.3 mV short" in verdict.reason


def test_half_cycle_at_0_901_of_the_swing_passes():
    fractions = {checked_half_cycle(21): 0.901}
    verdict = probe.judge(synthetic_wave(fractions=fractions), FREQUENCY, SWING)
    assert verdict.divides, verdict.reason
    assert verdict.least == pytest.approx(0.901)


def test_first_and_last_checked_half_cycles_are_judged():
    for number in (1, 64):
        fractions = {checked_half_cycle(number): 0.899}
        verdict = probe.judge(synthetic_wave(fractions=fractions), FREQUENCY, SWING)
        assert not verdict.divides and f"half-cycle {number} " in verdict.reason


def test_one_missed_toggle_fails():
    toggles = toggle_times()
    del toggles[probe.START_CYCLES + 30]
    verdict = probe.judge(synthetic_wave(toggles), FREQUENCY, SWING)
    assert not verdict.divides
    assert "missed toggle in 1 of 64 cycles, the first in cycle 31 " in verdict.reason
    assert "extra" not in verdict.reason


def test_one_extra_toggle_fails():
    toggles = toggle_times()
    cycle = probe.START_CYCLES + 40
    toggles.insert(cycle + 1, toggles[cycle] + 0.5 / FREQUENCY)
    verdict = probe.judge(synthetic_wave(toggles), FREQUENCY, SWING)
    assert not verdict.divides
    assert "extra toggle in 1 of 64 cycles, the first in cycle 41 " in verdict.reason
    assert "with 2 sign changes" in verdict.reason
    assert "missed" not in verdict.reason


def test_stuck_output_fails():
    verdict = probe.judge(synthetic_wave(toggles=[]), FREQUENCY, SWING)
    assert not verdict.divides
    assert "missed toggle in 64 of 64 cycles" in verdict.reason


def test_waveform_under_64_checked_cycles_fails():
    wave = synthetic_wave(cycles=probe.START_CYCLES + 0.5 + 63.9)
    with pytest.raises(probe.StudyError, match="covers 63.90 of the 64 checked clock cycles"):
        probe.judge(wave, FREQUENCY, SWING)


def test_coarse_samples_fail():
    with pytest.raises(probe.StudyError, match="samples up to 20 ps apart"):
        probe.judge(synthetic_wave(steps=50), FREQUENCY, SWING)
    assert probe.judge(synthetic_wave(steps=100), FREQUENCY, SWING).divides


def test_waveform_must_start_at_zero():
    wave = {name: values[1:] for name, values in synthetic_wave().items()}
    with pytest.raises(probe.StudyError, match="starts at 0.0050 ns"):
        probe.judge(wave, FREQUENCY, SWING)


# the wrdata file

def test_wave_file_reads_back(tmp_path):
    wave = probe.read_wave(write_wave(tmp_path / "divider.txt", synthetic_wave()))
    assert probe.judge(wave, FREQUENCY, SWING).divides


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(probe.StudyError, match="no such file"):
        probe.read_wave(tmp_path / "divider.txt")


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:1], "no rows"),
    (lambda lines: [lines[0].replace("v(Q_N)", "v(QN)")] + lines[1:], "no column v\\(Q_N\\)"),
    (lambda lines: lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:], "not a number"),
    (lambda lines: lines[:50] + [lines[50].rsplit(" ", 1)[0]] + lines[51:], "4 fields where the header has 5"),
    (lambda lines: lines[:50] + [lines[49]] + lines[50:], "time does not rise"),
    (lambda lines: [], "empty"),
], ids=["header only", "column", "garbled", "short row", "repeated time", "empty"])
def test_broken_wave_file_fails(tmp_path, damage, message):
    path = write_wave(tmp_path / "divider.txt", synthetic_wave())
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(probe.StudyError, match=message):
        probe.read_wave(path)


# the toggle rate

def verdicts(passing, failing):
    found = {frequency * 1e9: probe.Verdict(True, "divides", 0.95) for frequency in passing}
    found.update({frequency * 1e9: probe.Verdict(False, "short", 0.5) for frequency in failing})
    return found


@pytest.mark.parametrize("ascending", [True, False])
def test_highest_passing_frequency_in_either_order(ascending):
    results = verdicts([0.25, 0.5, 1.0, 1.25], [0.75, 1.5, 2.0])
    ordered = dict(sorted(results.items(), reverse=not ascending))
    rate = probe.toggle_rate(ordered)
    assert rate.frequency == pytest.approx(1.25e9)
    assert rate.failed_below == pytest.approx((0.75e9,))


def test_no_passing_frequency_is_no_rate():
    rate = probe.toggle_rate(verdicts([], [0.5, 0.25]))
    assert rate.frequency is None
    assert rate.failed_below == pytest.approx((0.25e9, 0.5e9))


def test_no_verdict_fails():
    with pytest.raises(probe.StudyError, match="no verdict"):
        probe.toggle_rate({})


# shifters and the deck

def test_ideal_shifter_is_marked():
    shifter = probe.ideal_shifter(0.28)
    assert not shifter.rule_sized
    assert "not rule-sized" in shifter.text and "shift=0.28" in shifter.text


def test_unknown_shifter_fails():
    with pytest.raises(probe.StudyError, match="no subcircuit shifter_none2"):
        probe.library_shifter("shifter_none2")


def test_missing_shifter_file_fails(tmp_path):
    with pytest.raises(probe.StudyError, match="no such file"):
        probe.library_shifter("shifter_sw48", tmp_path / "shifters.inc")


def test_unfilled_placeholder_fails():
    with pytest.raises(probe.StudyError, match="@SHIFTERS@"):
        study.deck_text(probe.DECK, HOT, RULE_POINT.parameters(),
                        {"SHIFTER": "shifter_sw48", "STEP": "1p", "STOP": "1n"})


# ngspice

# The rule-sized point is too slow for the list's lowest frequency: at ss, 125 C
# it divides at 0.125 GHz (least half-cycle 0.918 of the swing), and at 0.25 GHz
# it still toggles every cycle but its half-cycles reach only 0.64 of the swing.
@pytest.mark.parametrize("gigahertz, divides", [(0.125, True), (0.25, False)])
def test_rule_sized_divider_with_the_library_shifter(tmp_path, gigahertz, divides):
    start = time.monotonic()
    run = probe.run_divider(RULE_POINT, probe.library_shifter("shifter_sw48"), HOT, gigahertz * 1e9, tmp_path)
    verdict = probe.judge(run.wave, gigahertz * 1e9, RULE_POINT.swing)
    assert time.monotonic() - start < 60
    assert verdict.divides is divides, verdict.reason
    if divides:
        assert verdict.least > 0.9
    else:
        assert "toggle" not in verdict.reason
        assert 0.5 < verdict.least < 0.8, verdict.reason
    assert run.figures["master_tail_mv"] >= study.HEADROOM_MV
    assert run.figures["master_clock_mv"] >= study.HEADROOM_MV
