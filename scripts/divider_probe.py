#!/usr/bin/env python3
"""Divide-by-two probe of the operating-point study: a schematic divider of two MCML latches
at a design point, and its toggle rate from a fixed list of clock frequencies."""

import argparse
import bisect
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stack_study  # noqa: E402

StudyError = stack_study.StudyError

ROOT = stack_study.ROOT
DECK = ROOT / "benches" / "study" / "divider.sp"
RUNS = ROOT / "build" / "study" / "divider"

FREQUENCIES_GHZ = (0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0)
START_CYCLES = 4
CHECKED_CYCLES = 64
SWING_FRACTION = 0.9
HEADROOM_MV = stack_study.HEADROOM_MV
IDEAL_SHIFT = 0.28
DEFAULT_CONDITIONS = ("slow_1p08V_125C", "slow_1p08V_m40C")

# A hundredth of a period was checked once against a two-hundredth at
# DesignPoint(0.35, 0.13, 3, 2.5) under the ideal 0.28 V shift at
# slow_1p08V_125C: at 0.5 GHz both divide, the least half-cycle at 0.9594 and
# 0.9596 of the swing, and at 0.75 GHz both fail at 0.8415 and 0.8414.
STEPS_PER_PERIOD = 100
SPACING_ALLOWANCE = 1.01

OUTPUTS = ("v(Q)", "v(Q_N)", "v(MASTER_Q)", "v(MASTER_Q_N)")
WAVE_COLUMNS = ("time",) + OUTPUTS
FIGURES = ("vn_v", "shift_v", "master_tail_mv", "slave_tail_mv", "master_clock_mv", "slave_clock_mv",
           "start_q_v")


@dataclass(frozen=True)
class ClockShifter:
    subckt: str
    text: str
    source: str
    label: str
    rule_sized: bool = True


def library_shifter(subckt, path=stack_study.SHIFTER_CELLS):
    """A shifter subcircuit of an include file, with the whole file as its definitions."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+IN\s+OUT\s+VDD\s+VSS\s+VN\b", text, re.I | re.M):
        raise StudyError(f"{path}: no subcircuit {subckt} with ports IN OUT VDD VSS VN")
    source = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
    return ClockShifter(subckt, text, str(source), subckt)


def ideal_shifter(shift=IDEAL_SHIFT):
    text = "\n".join([
        "* ideal shift for comparison runs, not rule-sized: OUT follows IN a fixed",
        "* shift lower, with no load on IN and no current from VDD or VN. Its edges",
        "* reach the clock pairs unslowed, so their kick on the latch outputs is at",
        "* its largest.",
        f".subckt shifter_ideal IN OUT VDD VSS VN params: shift={shift:g}",
        "eshift follow VSS IN VSS 1",
        "vshift follow OUT {shift}",
        ".ends",
    ])
    return ClockShifter("shifter_ideal", text, f"ideal {shift * 1000:g} mV", f"ideal_{shift * 1000:g}mV",
                        rule_sized=False)


# timing

def period_of(frequency):
    return 1.0 / frequency


def stop_time(frequency):
    return (START_CYCLES + CHECKED_CYCLES + 0.5) * period_of(frequency)


def max_step(frequency, steps_per_period=STEPS_PER_PERIOD):
    return period_of(frequency) / steps_per_period


def checked_span(frequency):
    """Start and end of the checked cycles, each cycle from a falling edge of CLK, which
    launches the slave."""
    period = period_of(frequency)
    first = (START_CYCLES + 0.5) * period
    return first, first + CHECKED_CYCLES * period


# one run

@dataclass(frozen=True)
class DividerRun:
    wave: dict
    figures: dict


def read_wave(path):
    wave = stack_study.read_table(path, WAVE_COLUMNS)
    times = wave["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StudyError(f"{path}: time does not rise through the file")
    return wave


def run_divider(point, shifter, condition, frequency, folder, steps_per_period=STEPS_PER_PERIOD):
    """The divider at one design point, shifter, condition and clock frequency (Hz)."""
    if steps_per_period < STEPS_PER_PERIOD:
        raise StudyError(f"{steps_per_period} steps a period is under {STEPS_PER_PERIOD}")
    parameters = dict(point.parameters(), freq=f"{frequency:.9g}")
    text = stack_study.deck_text(DECK, condition, parameters, {
        "SHIFTER": shifter.subckt, "SHIFTERS": shifter.text,
        "STEP": f"{max_step(frequency, steps_per_period):.9g}", "STOP": f"{stop_time(frequency):.9g}"})
    folder = Path(folder)
    output = stack_study.run_ngspice(folder, text)
    figures = stack_study.read_figures(output, FIGURES, folder / "run.log")
    if abs(figures["start_q_v"] - point.swing) > 1e-3:
        raise StudyError(f"{folder}: the slave starts at {figures['start_q_v']:.4f} V, not the .ic's "
                         f"{point.swing:g} V")
    wave = read_wave(folder / "divider.txt")
    if abs(wave["time"][-1] - stop_time(frequency)) > 1e-3 * period_of(frequency):
        raise StudyError(f"{folder}: the transient stopped at {wave['time'][-1] * 1e9:.4f} ns, "
                         f"not {stop_time(frequency) * 1e9:.4f} ns")
    return DividerRun(wave, figures)


# the judge

@dataclass(frozen=True)
class Verdict:
    divides: bool
    reason: str
    least: float | None = None


def judge(wave, frequency, swing):
    """Whether the slave's pair toggles exactly once in each checked clock cycle and every
    half-cycle of its difference, between consecutive sign changes, reaches SWING_FRACTION
    of the swing. Malformed waveforms raise StudyError.

    The peak of a half-cycle is its largest sample, so the kick that each clock edge
    couples onto the outputs counts toward it.
    """
    times = wave["time"]
    difference = [high - low for high, low in zip(wave["v(Q)"], wave["v(Q_N)"])]
    if len(times) < 2 or len(difference) != len(times):
        raise StudyError("the waveform has fewer than two samples or columns of unequal length")
    period = period_of(frequency)
    first, last = checked_span(frequency)
    if times[0] > 0:
        raise StudyError(f"the waveform starts at {times[0] * 1e9:.4f} ns, not at 0")
    if times[-1] < last - 1e-6 * period:
        covered = max(0.0, (times[-1] - first) / period)
        raise StudyError(f"the waveform covers {covered:.2f} of the {CHECKED_CYCLES} checked clock "
                         f"cycles after {START_CYCLES} start cycles")
    spacing = max(later - earlier for earlier, later in zip(times, times[1:]))
    if spacing > SPACING_ALLOWANCE * period / STEPS_PER_PERIOD:
        raise StudyError(f"samples up to {spacing * 1e12:.3g} ps apart, over a {STEPS_PER_PERIOD}th "
                         f"of the {period * 1e12:.4g} ps clock period")

    changes = [moment for moment, _ in stack_study.crossings(times, difference, 0.0)]
    problems = []

    counts = [bisect.bisect_left(changes, first + (cycle + 1) * period)
              - bisect.bisect_left(changes, first + cycle * period) for cycle in range(CHECKED_CYCLES)]
    missed = [cycle for cycle, count in enumerate(counts) if count == 0]
    extra = [cycle for cycle, count in enumerate(counts) if count > 1]
    if missed:
        start = first + missed[0] * period
        problems.append(f"missed toggle in {len(missed)} of {CHECKED_CYCLES} cycles, the first in cycle "
                        f"{missed[0] + 1} from {start * 1e9:.4f} ns")
    if extra:
        start = first + extra[0] * period
        problems.append(f"extra toggle in {len(extra)} of {CHECKED_CYCLES} cycles, the first in cycle "
                        f"{extra[0] + 1} from {start * 1e9:.4f} ns with {counts[extra[0]]} sign changes")

    before = [moment for moment in changes if moment < first]
    inside = [moment for moment in changes if first <= moment < last]
    if not before:
        problems.append("no toggle in the start cycles, so the first half-cycle has no start")
        return Verdict(False, "; ".join(problems))
    if not inside:
        return Verdict(False, "; ".join(problems))

    bounds = [before[-1]] + inside
    peaks = []
    for start, end in zip(bounds, bounds[1:]):
        low = bisect.bisect_left(times, start)
        high = bisect.bisect_right(times, end)
        peak = max((abs(value) for value in difference[low:high]), default=0.0)
        peaks.append((peak / swing, start, end))
    least = min(peaks)
    short = [peak for peak in peaks if peak[0] < SWING_FRACTION]
    if short:
        fraction, start, end = least
        index = peaks.index(least) + 1
        problems.append(f"{len(short)} of {len(peaks)} half-cycles under {SWING_FRACTION:g} of the swing, "
                        f"the least half-cycle {index} ({start * 1e9:.4f} to {end * 1e9:.4f} ns) at "
                        f"{fraction:.4f}, {(SWING_FRACTION - fraction) * swing * 1000:.1f} mV short")
    return Verdict(not problems, "; ".join(problems) or "divides", least[0])


# the toggle rate

@dataclass(frozen=True)
class Rate:
    frequency: float | None
    failed_below: tuple


def toggle_rate(verdicts):
    """The highest frequency (Hz) whose verdict divides, and the failing ones below it,
    from {frequency: Verdict} in any order."""
    if not verdicts:
        raise StudyError("no verdict to rank")
    passing = [frequency for frequency, verdict in verdicts.items() if verdict.divides]
    if not passing:
        return Rate(None, tuple(sorted(verdicts)))
    best = max(passing)
    return Rate(best, tuple(sorted(frequency for frequency, verdict in verdicts.items()
                                   if frequency < best and not verdict.divides)))


@dataclass(frozen=True)
class Probe:
    verdict: Verdict
    figures: dict | None
    error: str | None = None


def probe(point, shifter, condition, frequency, folder):
    """One run judged. A run that fails is a failed verdict carrying the error, so that the
    other runs are still reported; the command then exits non-zero."""
    try:
        run = run_divider(point, shifter, condition, frequency, folder)
        return Probe(judge(run.wave, frequency, point.swing), run.figures)
    except StudyError as error:
        return Probe(Verdict(False, f"run failed: {error}"), None, str(error))


def study(point, shifter, conditions, frequencies_ghz=FREQUENCIES_GHZ):
    """{(condition name, frequency in Hz): Probe}, every frequency at every condition."""
    keys = [(condition, ghz * 1e9) for condition in conditions for ghz in frequencies_ghz]
    base = RUNS / point.label / shifter.label
    tasks = [(probe, (point, shifter, condition, frequency, base / condition.name / f"{frequency / 1e9:g}GHz"))
             for condition, frequency in keys]
    return {(condition.name, frequency): result
            for (condition, frequency), result in zip(keys, stack_study.run_all(tasks))}


# report

def ghz(frequency):
    return "none" if frequency is None else f"{frequency / 1e9:g}"


def headroom_text(value):
    return f"{value:.0f}" + (f" (under {HEADROOM_MV:g})" if value < HEADROOM_MV else "")


def report(point, shifter, conditions, results, command):
    label = (f"dV = {point.swing:.2f} V, L = {point.pair_length:g} um, upper pair {point.density:g} uA/um, "
             f"lower pair {point.lower:g} uA/um, clock through {shifter.subckt} ({shifter.source}"
             f"{'' if shifter.rule_sized else ', not rule-sized'})")
    frequencies = sorted({frequency for _, frequency in results})

    summary = []
    for condition in conditions:
        runs = {frequency: results[(condition.name, frequency)] for frequency in frequencies}
        rate = toggle_rate({frequency: run.verdict for frequency, run in runs.items()})
        figures = next((run.figures for run in runs.values() if run.figures), None)
        least = "-" if rate.frequency is None else f"{runs[rate.frequency].verdict.least:.3f}"
        if rate.frequency is None:
            below = "all"
        else:
            below = ", ".join(ghz(frequency) for frequency in rate.failed_below) or "-"
        row = [condition.name, ghz(rate.frequency), below, least]
        if figures:
            row += [f"{figures['shift_v'] * 1000:.0f}", f"{figures['vn_v'] * 1000:.0f}",
                    headroom_text(min(figures["master_tail_mv"], figures["slave_tail_mv"])),
                    headroom_text(min(figures["master_clock_mv"], figures["slave_clock_mv"]))]
        else:
            row += ["-"] * 4
        summary.append(row)

    grid = []
    for frequency in frequencies:
        cells = []
        for condition in conditions:
            verdict = results[(condition.name, frequency)].verdict
            if verdict.divides:
                cells.append(f"divides, {verdict.least:.3f}")
            elif verdict.least is not None:
                cells.append(f"fails, {verdict.least:.3f}")
            else:
                cells.append("fails")
        grid.append([ghz(frequency)] + cells)

    reasons = [[condition.name, ghz(frequency), results[(condition.name, frequency)].verdict.reason]
               for condition in conditions for frequency in frequencies
               if not results[(condition.name, frequency)].verdict.divides]

    return "\n".join([
        f"Toggle rate of the schematic divider: {label}.",
        f"A frequency passes if, after {START_CYCLES} start cycles, the slave's pair changes sign exactly once "
        f"in each of {CHECKED_CYCLES} clock cycles and every half-cycle of v(Q) - v(Q_N) reaches "
        f"{SWING_FRACTION:g} of the swing. Least is the least half-cycle over the swing; the headroom columns "
        "are V_DS - V_DSAT in mV at the start state, the least of the two latches' tails and ON clock devices.",
        "",
        f"``{command}``",
        "",
        stack_study.rst_table(["condition", "toggle rate (GHz)", "failed below (GHz)", "least at rate",
                               "shift (mV)", "VN (mV)", "tail (mV)", "clock ON (mV)"], summary),
        "",
        stack_study.rst_table(["GHz"] + [condition.name for condition in conditions], grid),
        "",
        stack_study.rst_table(["condition", "GHz", "why it fails"], reasons) if reasons else "every run divides",
    ])


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Toggle rate of a schematic MCML divider at one design point. Runs at most 8 ngspice "
                    "processes at once (fewer with MCML_JOBS), each in its own folder under "
                    "build/study/divider.")
    parser.add_argument("--swing", type=float, required=True, help="swing in V")
    parser.add_argument("--length", type=float, required=True, help="pair length in um")
    parser.add_argument("--density", type=float, required=True, help="upper pair density in uA/um")
    parser.add_argument("--lower", type=float, help="lower pair density in uA/um (default: the upper's)")
    clock = parser.add_mutually_exclusive_group(required=True)
    clock.add_argument("--shifter", help="shifter subcircuit of the include, such as shifter_sw48")
    clock.add_argument("--ideal-shift", type=float, metavar="VOLTS",
                       help="an ideal shift of this many volts instead, not rule-sized")
    parser.add_argument("--shifters", type=Path, default=stack_study.SHIFTER_CELLS,
                        help="include holding the shifter subcircuits (default: benches/study/shifters.inc)")
    parser.add_argument("--conditions", nargs="+", default=list(DEFAULT_CONDITIONS),
                        choices=[condition.name for condition in stack_study.CONDITIONS], metavar="CONDITION")
    chosen = parser.parse_args(arguments)

    start = time.monotonic()
    try:
        point = stack_study.DesignPoint(chosen.swing, chosen.length, chosen.density, chosen.lower)
        if chosen.shifter:
            shifter = library_shifter(chosen.shifter, chosen.shifters)
        else:
            shifter = ideal_shifter(chosen.ideal_shift)
        conditions = [stack_study.CONDITION[name] for name in chosen.conditions]
        results = study(point, shifter, conditions)
        threads = stack_study.jobs()
    except StudyError as error:
        print(f"divider_probe: {error}", file=sys.stderr)
        return 1

    command = "python3 scripts/divider_probe.py " + " ".join(sys.argv[1:] if arguments is None else arguments)
    print(report(point, shifter, conditions, results, command))
    print()
    print(f"{len(results)} ngspice runs on {threads} threads in {time.monotonic() - start:.0f} s")
    errors = [key for key, result in results.items() if result.error]
    if errors:
        print(f"divider_probe: {len(errors)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
