#!/usr/bin/env python3
"""Operating-point study: swing against pair length at held current, and the library's point."""

import argparse
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider_probe  # noqa: E402
import shift_schemes  # noqa: E402
import stack_study as stack  # noqa: E402
from stack_study import CONDITION, CONDITIONS, DesignPoint, StudyError  # noqa: E402

ROOT = stack.ROOT
RUNS = ROOT / "build" / "study" / "operating_point"
MAP_FILE = RUNS / "map.json"
BUFFER_DECK = ROOT / "benches" / "study" / "op_buffer.sp"
LIMITS = ROOT / "signoff" / "sg13g2_mcml.limits.toml"
MISMATCH_PARAMETERS = stack.MODELS / "sg13g2_moslv_mismatch.lib"

SWINGS = (0.30, 0.35, 0.40)
LENGTHS = (0.26, 0.18, 0.13)
NM_DENSITIES = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1, 1.25, 1.5, 2, 2.5, 3, 4, 5, 6, 7, 8, 10, 12)
LOWER_DENSITIES = (1, 2.5)
# the series device's shift in the NM runs: well inside every window at ss, 125 C
NM_SHIFT = 0.28
HOT = CONDITION["slow_1p08V_125C"]
COLD = CONDITION["slow_1p08V_m40C"]
SAMPLES = 30
FIRST_SEED = 20261221
LOCKED = ("typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C")
SLOW = ("slow_1p08V_125C", "slow_1p08V_m40C")
# replica load segments of 0.5 by 3 um (1.667 kOhm each) that hold 30 uA at each swing
REPLICA_SEGMENT_OHMS = 10e3 / 6
FLOOR_JOBS = 4
# the library today: mcml_buf_1 as sized, with the library follower
TODAY = DesignPoint(0.30, 0.26, 0.6, 2.5)
FLOOR_TIMEOUT_S = 1800

BUFFER_FIGURES = ("vth_on_mv", "vth_off_mv", "vth_series_mv", "vth_lower_off_mv", "series_mv", "tail_mv",
                  "held_swing_v", "nm1_high", "nm0_high", "nm1_low", "nm0_low")
MAP_COLUMNS = stack.WINDOW_COLUMNS + ("vth_upper_mv", "vth_lower_mv")
FLOOR_LINE = re.compile(r"^floor (\S+) um (\S+) uA/um (\S+) (\S+) ps$")


# limits

def read_limits(path=LIMITS):
    """{name: (min, max)} of the specification's rows."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise StudyError(f"{path}: cannot read the specification's rows ({error})") from None
    return {row["name"]: (row.get("min"), row.get("max")) for row in rows}


def limit(limits, name, side):
    value = limits.get(name, (None, None))[0 if side == "min" else 1]
    if value is None:
        raise StudyError(f"the specification has no {side} for {name}")
    return float(value)


def delvto_mismatch(path=MISMATCH_PARAMETERS):
    """The kit's threshold mismatch of sg13_lv_nmos in V*um (sigma of one device times sqrt(W*L))."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    found = re.search(r"^\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)", text, re.M)
    if not found:
        raise StudyError(f"{path}: no sg13g2_lv_nmos_delvto_mm")
    return stack.number(found[1], str(path))


# noise margin and thresholds of a buffer at held current

def mismatch_condition(condition):
    return stack.Condition(condition.name, f"{condition.process}_mismatch", condition.vdd, condition.temp,
                           condition.resistor, condition.capacitor)


def buffer_figures(output, where):
    figures = stack.read_figures(output, BUFFER_FIGURES, where)
    figures["nm0_ratio"] = min(figures["nm0_high"], figures["nm0_low"])
    figures["nm1_ratio"] = min(figures["nm1_high"], figures["nm1_low"])
    return figures


def run_buffer(point, condition, folder, seed=None):
    parameters = dict(point.parameters(), shift=f"{NM_SHIFT:g}")
    if seed is None:
        text = stack.deck_text(BUFFER_DECK, condition, parameters)
    else:
        title, _, body = stack.deck_text(BUFFER_DECK, mismatch_condition(condition), parameters).partition("\n")
        text = f"{title}\n.options seed={seed}\n{body}"
    output = stack.run_ngspice(folder, text)
    return buffer_figures(output, Path(folder) / "run.log")


def meets_nm(figures, bound):
    return figures["nm0_ratio"] >= bound and figures["nm1_ratio"] >= bound


def densest_meeting(results, bound):
    """The highest density of {density: figures} whose NM0 and NM1 both reach bound; None if none does."""
    if not results:
        raise StudyError("no density to judge")
    passing = [density for density, figures in results.items() if meets_nm(figures, bound)]
    return max(passing) if passing else None


def pair_sigma(samples, on, off):
    """Standard deviation in mV of the threshold difference of a pair over mismatch samples."""
    if len(samples) < 2:
        raise StudyError("fewer than two mismatch samples")
    return statistics.stdev(sample[on] - sample[off] for sample in samples)


def area_sigma(width, length, per_device=None):
    """The kit's area term alone: sigma of a pair's threshold difference in mV for devices of W by L um."""
    per_device = delvto_mismatch() if per_device is None else per_device
    return 1000 * math.sqrt(2) * per_device / math.sqrt(width * length)


def threshold_margin(vth_mv, swing, sigma_mv, bias_error_pct):
    """Threshold less the largest swing (the bias cell's allowed error on top) and three sigma of mismatch, in mV."""
    return vth_mv - (1000 * swing * (1 + bias_error_pct / 100) + 3 * sigma_mv)


def least_margin(margins):
    """(margin, key) of the least of {key: margin in mV}."""
    if not margins:
        raise StudyError("no threshold margin to judge")
    key = min(margins, key=lambda name: margins[name])
    return margins[key], key


# windows with thresholds

@dataclass(frozen=True)
class MapWindow:
    window: stack.Window | None
    shifts: tuple
    gains: tuple
    vth_upper: tuple
    vth_lower: tuple
    tail: tuple
    lower_on: tuple


def run_map_window(point, condition, folder):
    stack.run_ngspice(folder, stack.deck_text(stack.WINDOW_DECK, condition, point.parameters()))
    table = stack.read_table(Path(folder) / "window.txt", MAP_COLUMNS)
    stack.check_sweep(table["shift_v"], Path(folder) / "window.txt")
    window = stack.find_window(table["shift_v"], table["tail_mv"], table["lower_on_mv"])
    return MapWindow(window, *(tuple(table[name]) for name in
                               ("shift_v", "gain", "vth_upper_mv", "vth_lower_mv", "tail_mv", "lower_on_mv")))


def at_shift(shifts, values, shift):
    return stack.value_at(list(shifts), list(values), shift)


def judged_shift(common, window):
    """The shift at which a condition's thresholds are read: the middle of the common window if it is
    open, else the middle of the condition's own window; None if neither exists."""
    if common is not None and common.open:
        return (common.low + common.high) / 2
    if window is not None:
        return (window.low + window.high) / 2
    return None


# the buffer's floor by the sizing loop's own measure

def library_text(text, swing, length):
    """sizes/library.tcl at another swing and pair length; the replica's load keeps 30 uA."""
    segments = swing / stack.I_S / REPLICA_SEGMENT_OHMS
    if abs(segments - round(segments)) > 1e-6:
        raise StudyError(f"a swing of {swing} V is no whole number of replica segments at 30 uA")
    replaced = {}

    def swap(pattern, new):
        nonlocal text
        text, count = re.subn(pattern, new, text, flags=re.M)
        if count != 1:
            raise StudyError(f"sizes/library.tcl: '{pattern}' found {count} times")
        replaced[pattern] = new

    swap(r"^swing \S+$", f"swing {swing:.2f}")
    swap(r"^pair length \S+ ", f"pair length {length:g} ")
    swap(r"(^replica .* segments )\d+$", rf"\g<1>{round(segments)}")
    return text


def floor_root(point, folder):
    """A scratch copy of the project whose library is at the point's swing and pair length."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "benches").mkdir(parents=True)
    (folder / "build").mkdir()
    for name in ("tcl", "cells", "scripts", "signoff"):
        (folder / name).symlink_to(ROOT / name)
    extracted = ROOT / "build" / "extracted"
    if not (extracted / "mcml_buf_1.spice").is_file():
        raise StudyError(f"{extracted}/mcml_buf_1.spice: no extracted buffer for the wiring; run 'make views'")
    (folder / "build" / "extracted").symlink_to(extracted)
    for path in (ROOT / "benches").iterdir():
        if path.name != "vn_standin.sp":
            (folder / "benches" / path.name).symlink_to(path)
    shutil.copytree(ROOT / "sizes", folder / "sizes")
    library = folder / "sizes" / "library.tcl"
    library.write_text(library_text(library.read_text(), point.swing, point.pair_length))
    return folder


def read_floor(output, point):
    """{condition: ps} at the locked corners and the 'breaks' text of size_floor.tcl."""
    floors = {}
    breaks = None
    for line in output.splitlines():
        found = FLOOR_LINE.match(line.strip())
        if found:
            if abs(float(found[1]) - point.pair_length) > 1e-9 or abs(float(found[2]) - point.density) > 1e-9:
                raise StudyError(f"size_floor printed '{line.strip()}' for another point")
            if found[3] in floors:
                raise StudyError(f"size_floor printed {found[3]} twice")
            floors[found[3]] = stack.number(found[4], f"size_floor: {found[3]}")
        elif line.startswith("breaks: "):
            breaks = line[len("breaks: "):].strip()
    missing = [name for name in LOCKED if name not in floors]
    if missing or breaks is None:
        raise StudyError(f"size_floor printed no {'floor at ' + ', '.join(missing) if missing else 'breaks line'}")
    return floors, breaks


def run_floor(point, folder):
    root = floor_root(point, folder)
    for command in (["tclsh", "scripts/write_standin.tcl", str(root), str(root / "benches" / "vn_standin.sp")],
                    ["tclsh", "scripts/size_floor.tcl", str(root), "signoff/sg13g2_mcml.toml", "mcml_buf_1",
                     f"{point.pair_length:g}", f"{point.density:g}"]):
        try:
            done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                  timeout=FLOOR_TIMEOUT_S, env=dict(os.environ, MCML_JOBS=str(FLOOR_JOBS)))
        except subprocess.TimeoutExpired:
            raise StudyError(f"{' '.join(command)}: stopped after {FLOOR_TIMEOUT_S} s") from None
        if done.returncode != 0:
            raise StudyError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return read_floor(done.stdout, point)


def slow_floor(floors):
    """The floor at the slower of the two slow corners, in ps."""
    return max(floors[name] for name in SLOW)


# the map

def map_points():
    return [(swing, length) for swing in SWINGS for length in LENGTHS]


def label(swing, length):
    return f"dv{swing:.2f}_l{length:.2f}".replace(".", "p")


def study_map():
    limits = read_limits()
    nm_bound = limit(limits, "nm0", "min")
    headroom = limit(limits, "headroom_buf_tail", "min")
    bias_error = limit(limits, "bias_swing_error", "max")
    started = time.monotonic()
    count = 0

    # the densest pair that meets NM at ss, 125 C
    keys = [(swing, length, density) for swing, length in map_points() for density in NM_DENSITIES]
    tasks = [(run_buffer, (DesignPoint(swing, length, density, 2.5), HOT,
                           RUNS / "nm" / label(swing, length) / f"d{density:g}"))
             for swing, length, density in keys]
    nominal = dict(zip(keys, stack.run_all(tasks)))
    count += len(tasks)
    chosen = {}
    for swing, length in map_points():
        results = {density: nominal[(swing, length, density)] for density in NM_DENSITIES}
        chosen[(swing, length)] = densest_meeting(results, nm_bound)
    points = {key: DesignPoint(*key, density, 2.5) for key, density in chosen.items() if density is not None}

    # mismatch at ss, 125 C
    keys = [(key, seed) for key in points for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES)]
    tasks = [(run_buffer, (points[key], HOT, RUNS / "mismatch" / label(*key) / str(seed), seed))
             for key, seed in keys]
    mismatch = {}
    for (key, seed), figures in zip(keys, stack.run_all(tasks)):
        mismatch.setdefault(key, []).append(figures)
    count += len(tasks)

    # windows, gain and thresholds at nine conditions, two lower densities
    keys = [(key, lower, condition) for key in points for lower in LOWER_DENSITIES for condition in CONDITIONS]
    tasks = [(run_map_window, (DesignPoint(*key, points[key].density, lower), condition,
                               RUNS / "windows" / label(*key) / f"lower{lower:g}" / condition.name))
             for key, lower, condition in keys]
    windows = dict(zip(keys, stack.run_all(tasks)))
    count += len(tasks)

    # floors, one scratch project at a time, each on FLOOR_JOBS cores
    floors = {}
    for key, point in points.items():
        floors[key] = run_floor(point, RUNS / "floor" / label(*key))
        count += 1

    result = {"nm_bound": nm_bound, "headroom": headroom, "bias_error": bias_error, "points": []}
    for swing, length in map_points():
        entry = {"swing": swing, "length": length, "density": chosen[(swing, length)],
                 "nm_grid": {f"{density:g}": [nominal[(swing, length, density)]["nm0_ratio"],
                                               nominal[(swing, length, density)]["nm1_ratio"]]
                             for density in NM_DENSITIES}}
        if (swing, length) in points:
            entry.update(map_entry((swing, length), points[(swing, length)], nominal, mismatch, windows,
                                   floors, bias_error))
        result["points"].append(entry)
    RUNS.mkdir(parents=True, exist_ok=True)
    MAP_FILE.write_text(json.dumps(result, indent=1))
    return map_report(result), count, time.monotonic() - started


def map_entry(key, point, nominal, mismatch, windows, floors, bias_error):
    samples = mismatch[key]
    sigma_upper = pair_sigma(samples, "vth_on_mv", "vth_off_mv")
    sigma_lower = pair_sigma(samples, "vth_series_mv", "vth_lower_off_mv")
    entry = {
        "nm0": nominal[(*key, point.density)]["nm0_ratio"],
        "nm1": nominal[(*key, point.density)]["nm1_ratio"],
        "nm0_samples": min(sample["nm0_ratio"] for sample in samples),
        "nm0_samples_below": sum(sample["nm0_ratio"] < 0.4 for sample in samples),
        "sigma_upper_mv": sigma_upper, "sigma_lower_mv": sigma_lower,
        "area_sigma_upper_mv": area_sigma(point.pair_width, point.pair_length),
        "area_sigma_lower_mv": area_sigma(point.lower_width, point.pair_length),
        "floors": floors[key][0], "floor_breaks": floors[key][1], "lower": {},
    }
    for lower in LOWER_DENSITIES:
        runs = {condition.name: windows[(key, lower, condition)] for condition in CONDITIONS}
        common = stack.common_window({name: run.window for name, run in runs.items()})
        margins = {}
        per_condition = {}
        for name, run in runs.items():
            shift = judged_shift(common, run.window)
            per_condition[name] = None if run.window is None else [run.window.low, run.window.high]
            if shift is None:
                continue
            margins[f"upper {name}"] = threshold_margin(at_shift(run.shifts, run.vth_upper, shift), point.swing,
                                                        sigma_upper, bias_error)
            margins[f"lower {name}"] = threshold_margin(at_shift(run.shifts, run.vth_lower, shift), point.swing,
                                                        sigma_lower, bias_error)
        gain = None
        if common.open:
            gain = stack.gain_in_window(runs[HOT.name], common.low, common.high)
        least = least_margin(margins) if margins else (None, "no window")
        entry["lower"][f"{lower:g}"] = {
            "common": None if not common.open else [common.low, common.high],
            "closed_at": list(common.closed) or (list(common.low_worst) if not common.open else []),
            "low_set_by": list(common.low_worst), "high_set_by": list(common.high_worst),
            "per_condition": per_condition, "gain": gain,
            "least_upper": least_margin({k: v for k, v in margins.items() if k.startswith("upper")})
            if margins else None,
            "least_lower": least_margin({k: v for k, v in margins.items() if k.startswith("lower")})
            if margins else None,
            "least_margin": least,
        }
    return entry


# the decision

@dataclass(frozen=True)
class Candidate:
    swing: float
    length: float
    density: float
    lower: float
    slow_floor: float
    window: tuple | None
    least_margin: float | None
    nm: bool = True

    @property
    def rules(self):
        return {"NM": self.nm, "window": self.window is not None,
                "threshold": self.least_margin is not None and self.least_margin >= 0}

    @property
    def holds(self):
        return all(self.rules.values())

    @property
    def point(self):
        return DesignPoint(self.swing, self.length, self.density, self.lower)


def candidates(result):
    """Every point and lower density of a map, with the rules of the map it holds."""
    found = []
    for entry in result["points"]:
        if entry["density"] is None:
            continue
        for lower, data in entry["lower"].items():
            margin = data["least_margin"][0]
            found.append(Candidate(entry["swing"], entry["length"], entry["density"], float(lower),
                                   slow_floor(entry["floors"]),
                                   None if data["common"] is None else tuple(data["common"]), margin))
    return found


def ranked(found):
    """Candidates that hold every rule of the map, fastest first by the floor at the slower slow
    corner; a tie goes to the wider common window."""
    return sorted((candidate for candidate in found if candidate.holds),
                  key=lambda candidate: (candidate.slow_floor, -(candidate.window[1] - candidate.window[0])))


def best_points(found, count=2):
    """The fastest distinct (swing, length) points that hold every rule, each at its best lower density."""
    chosen = []
    for candidate in ranked(found):
        if all((candidate.swing, candidate.length) != (other.swing, other.length) for other in chosen):
            chosen.append(candidate)
        if len(chosen) == count:
            break
    return chosen


def sampled_nm(point, folder):
    """The least NM0 and NM1 over the mismatch samples at ss, 125 C."""
    seeds = range(FIRST_SEED, FIRST_SEED + SAMPLES)
    tasks = [(run_buffer, (point, HOT, Path(folder) / str(seed), seed)) for seed in seeds]
    samples = stack.run_all(tasks)
    return min(sample["nm0_ratio"] for sample in samples), min(sample["nm1_ratio"] for sample in samples)


def mismatch_room(candidate, bound, densities=NM_DENSITIES):
    """The densest pair at or below the candidate's density whose every mismatch sample keeps NM0 and NM1 at
    the bound, as (density, (NM0, NM1), floors); None if no listed density does."""
    for density in sorted((value for value in densities if value <= candidate.density), reverse=True):
        point = DesignPoint(candidate.swing, candidate.length, density, candidate.lower)
        least = sampled_nm(point, RUNS / "room" / label(candidate.swing, candidate.length) / f"d{density:g}")
        if min(least) >= bound:
            floors, _ = run_floor(point, RUNS / "room_floor" / label(candidate.swing, candidate.length))
            return density, least, floors
    return None


def required_margin(path=ROOT / "sizes" / "mcml_buf_1.tcl"):
    found = re.search(r"^required \S+ floor \S+ at \S+ margin (\S+)$", Path(path).read_text(), re.M)
    if not found:
        raise StudyError(f"{path}: no 'required ... margin' line")
    return stack.number(found[1], str(path))


def stage_estimate(floors, today, margin):
    """{condition: s}: the floor plus the sizing loop's margin at the locked corner of the same
    process (ss at 25 C takes the hot one), shaped over temperature by today's stage delays."""
    corners = {"tt": "typ_1p20V_25C", "ff": "fast_1p32V_m40C"}
    stages = {}
    for condition in CONDITIONS:
        corner = corners.get(condition.process) or ("slow_1p08V_m40C" if condition.temp < 0 else "slow_1p08V_125C")
        stages[condition.name] = (1 + margin) * floors[corner] * 1e-12 * today[condition.name] / today[corner]
    return stages


def map_result(path=MAP_FILE):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no map; run 'operating_point.py map' first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def map_entry_of(result, candidate):
    for entry in result["points"]:
        if (entry["swing"], entry["length"]) == (candidate.swing, candidate.length):
            return entry
    raise StudyError(f"the map has no point at {candidate.swing} V and {candidate.length} um")


@dataclass(frozen=True)
class SchemeChoice:
    verdicts: tuple
    chosen: object
    runs: dict


def run_schemes(point, stages, keys):
    """Every scheme at the point at the nine conditions, judged against the point's stage delays."""
    window_of = shift_schemes.windows(point, RUNS / "schemes")
    closed = [name for name, window in window_of.items() if window is None]
    if closed:
        raise StudyError(f"no window at {', '.join(closed)} for {point.label}")
    targets = {name: shift_schemes.middle(window) for name, window in window_of.items()}
    keys_run = [(key, condition) for key in keys for condition in CONDITIONS]
    tasks = [(shift_schemes.run_scheme, (key, point, condition, targets[condition.name],
                                         RUNS / "schemes" / point.label / key / condition.name))
             for key, condition in keys_run]
    results = dict(zip(((key, condition.name) for key, condition in keys_run), stack.run_all(tasks)))
    verdicts = []
    for key in keys:
        runs = {condition.name: results[(key, condition.name)] for condition in CONDITIONS}
        verdicts.append(shift_schemes.judge(key, runs, stages))
    return SchemeChoice(tuple(verdicts), shift_schemes.choose(verdicts), results), len(tasks) + len(CONDITIONS)


def clock_shifter(key, line_v=None):
    """A scheme as the divider's clock shifter, ports IN OUT VDD VSS VN. A scheme without a line has
    its line port tied to VDD, where nothing inside reads it; a scheme with one takes it from an ideal
    source at the level that its loop set in the scheme run at the same condition."""
    candidate = shift_schemes.CANDIDATES[key]
    if candidate.clock_only or candidate.fanout != 1:
        raise StudyError(f"{key} is not a shifter of one clock pin")
    wrapper = f"clock_{candidate.subckt}"
    if candidate.line == "none":
        line = [f"xscheme IN OUT VDD VSS VN VDD {candidate.subckt}"]
    elif line_v is None:
        raise StudyError(f"{key} takes a level line and no level was given")
    else:
        line = [f"vline VL VSS {line_v:.6f}", f"xscheme IN OUT VDD VSS VN VL {candidate.subckt}"]
    text = "\n".join([stack.SHIFTER_CELLS.read_text(), shift_schemes.SCHEME_CELLS.read_text(),
                      f".subckt {wrapper} IN OUT VDD VSS VN", *line, ".ends"])
    source = f"{shift_schemes.SCHEME_CELLS.relative_to(ROOT)} {key}"
    if line_v is not None:
        source += f", line at {line_v * 1000:.1f} mV"
    return divider_probe.ClockShifter(wrapper, text, source, key)


def toggle_rates(point, shifters):
    """{slow condition: Rate} of the schematic divider, with {condition: ClockShifter} on its clock."""
    rates = {}
    count = 0
    for name in SLOW:
        results = divider_probe.study(point, shifters[name], [CONDITION[name]])
        failed = [f"{name} at {frequency / 1e9:g} GHz: {probe.error}"
                  for (_, frequency), probe in results.items() if probe.error]
        if failed:
            raise StudyError("divider runs failed: " + "; ".join(failed))
        rates[name] = divider_probe.toggle_rate({frequency: probe.verdict
                                                 for (_, frequency), probe in results.items()})
        count += len(results)
    return rates, count


def scheme_shifters(key, schemes):
    """{slow condition: ClockShifter} of a chosen scheme."""
    lined = shift_schemes.CANDIDATES[key].line != "none"
    return {name: clock_shifter(key, schemes.runs[(key, name)].figures["line_v"] if lined else None)
            for name in SLOW}


def study_decide():
    started = time.monotonic()
    result = map_result()
    bound = result["nm_bound"]
    found = candidates(result)
    best = best_points(found)
    if not best:
        raise StudyError("no point of the map holds every rule")
    today = stack.read_stage()
    margin = required_margin()
    count = 0
    decided = []
    for candidate in best:
        entry = map_entry_of(result, candidate)
        stages = stage_estimate(entry["floors"], today, margin)
        schemes, runs = run_schemes(candidate.point, stages, list(shift_schemes.CANDIDATES))
        count += runs
        room = mismatch_room(candidate, bound)
        count += SAMPLES
        rates = None
        if schemes.chosen is not None:
            rates, runs = toggle_rates(candidate.point, scheme_shifters(schemes.chosen.key, schemes))
            count += runs
        decided.append((candidate, stages, schemes, room, rates))
    today_rates, runs = toggle_rates(TODAY, {name: divider_probe.library_shifter("shifter_sw48") for name in SLOW})
    count += runs
    return decide_report(found, decided, today_rates), count, time.monotonic() - started


# reports

def ps(value):
    return "-" if value is None else f"{value:.1f}"


def mv(value):
    return "-" if value is None else f"{1000 * value:.0f}"


def map_report(result):
    nm_rows = []
    rows = []
    window_rows = []
    per_condition_rows = []
    for entry in result["points"]:
        head = [f"{entry['swing']:.2f}", f"{entry['length']:.2f}"]
        grid = entry["nm_grid"]
        nm_rows.append(head + [f"{min(grid[f'{d:g}']):.3f}" for d in NM_DENSITIES])
        if entry["density"] is None:
            rows.append(head + ["none"] + ["-"] * 9)
            continue
        floors = entry["floors"]
        rows.append(head + [f"{entry['density']:g}", f"{entry['nm0']:.3f}", f"{entry['nm1']:.3f}",
                            f"{entry['nm0_samples']:.3f}", str(entry["nm0_samples_below"]),
                            *(ps(floors[name]) for name in LOCKED), entry["floor_breaks"]])
        for lower, data in entry["lower"].items():
            common = data["common"]
            window_rows.append(head + [f"{entry['density']:g}", lower,
                                       "closed" if common is None else f"{mv(common[0])}-{mv(common[1])}",
                                       "-" if common is None else mv(common[1] - common[0]),
                                       "-" if data["gain"] is None else f"{data['gain']:.2f}",
                                       ", ".join(data["low_set_by"]) or ", ".join(data["closed_at"]),
                                       ", ".join(data["high_set_by"]),
                                       "-" if data["least_upper"] is None else
                                       f"{data['least_upper'][0]:.0f} ({data['least_upper'][1].split()[1]})",
                                       "-" if data["least_lower"] is None else
                                       f"{data['least_lower'][0]:.0f} ({data['least_lower'][1].split()[1]})"])
            per_condition_rows.append(head + [f"{entry['density']:g}", lower] + [
                "none" if data["per_condition"][c.name] is None else
                f"{mv(data['per_condition'][c.name][0])}-{mv(data['per_condition'][c.name][1])}"
                for c in CONDITIONS])
    sigma_rows = [[f"{e['swing']:.2f}", f"{e['length']:.2f}", f"{e['density']:g}",
                   f"{e['sigma_upper_mv']:.2f}", f"{e['area_sigma_upper_mv']:.2f}",
                   f"{e['sigma_lower_mv']:.2f}", f"{e['area_sigma_lower_mv']:.2f}"]
                  for e in result["points"] if e["density"] is not None]
    command = stack.command_line("map").replace("stack_study", "operating_point")
    return "\n".join([
        f"NM at {HOT.name}: the worse of NM0 and NM1 over the swing for each upper-pair density (uA/um), "
        f"one-level buffer at held current ({stack.I_S * 1e6:g} uA), series device at a {NM_SHIFT:g} V shift.",
        "", command, "",
        stack.rst_table(["dV (V)", "L (um)"] + [f"{d:g}" for d in NM_DENSITIES], nm_rows), "",
        f"The densest pair meeting NM >= {result['nm_bound']:g} of the swing at {HOT.name}; its NM, the least "
        f"NM0 of {SAMPLES} mismatch samples (seeds {FIRST_SEED} on) and how many fall below the bound, and the "
        "buffer's floor by the sizing loop's measure (scripts/size_floor.tcl with the library at the point's "
        "swing and pair length, wiring of today's layout) with the constraints its point at the replica's "
        "current breaks.", "", command, "",
        stack.rst_table(["dV (V)", "L (um)", "density", "NM0", "NM1", f"NM0 of {SAMPLES}", "below",
                         *(f"floor {name} (ps)" for name in LOCKED), "breaks"], rows), "",
        "Windows at held current (lower pair at the same length), the upper pair's gain at "
        f"{HOT.name}, and the least threshold margin of each ON input device over the nine conditions at the "
        f"middle of the window: threshold less the swing times 1 + {result['bias_error']:g}% and three "
        "sigma of the pair's mismatch.", "", command, "",
        stack.rst_table(["dV (V)", "L (um)", "d", "lower", "common (mV)", "width", "gain",
                         "low edge set by", "high edge set by", "upper margin (mV)", "lower margin (mV)"],
                        window_rows), "",
        "Threshold mismatch of a pair, sigma of the difference in mV, from the samples and from the kit's "
        "area term alone.", "", command, "",
        stack.rst_table(["dV (V)", "L (um)", "d", "upper", "upper area term", "lower", "lower area term"],
                        sigma_rows), "",
        "Window of each condition in mV of shift.", "", command, "",
        stack.rst_table(["dV (V)", "L (um)", "d", "lower"] + [stack.short_condition(c) for c in CONDITIONS],
                        per_condition_rows),
    ])


def study_divider(swing, length, density, lower, key):
    """The divider at one point of the map with one scheme on its clock, whatever rows the scheme keeps."""
    started = time.monotonic()
    if key not in shift_schemes.CANDIDATES:
        raise StudyError(f"unknown scheme {key}; the schemes are {', '.join(shift_schemes.CANDIDATES)}")
    result = map_result()
    found = [item for item in candidates(result)
             if (item.swing, item.length, item.density, item.lower) == (swing, length, density, lower)]
    if not found:
        raise StudyError(f"the map has no point at {swing} V, {length} um, {density} and {lower} uA/um")
    candidate = found[0]
    stages = stage_estimate(map_entry_of(result, candidate)["floors"], stack.read_stage(), required_margin())
    schemes, count = run_schemes(candidate.point, stages, [key])
    rates, runs = toggle_rates(candidate.point, scheme_shifters(key, schemes))
    verdict = schemes.verdicts[0]
    label = (f"dV = {swing:.2f} V, L = {length:g} um, upper pair {density:g} uA/um, lower pair {lower:g} uA/um")
    report = "\n".join([
        f"{key} at {label}: rows held {'yes' if verdict.rows_held else 'no'}, settles in a stage "
        f"{'yes' if verdict.settles else 'no'} ({verdict.ratio:.2f}), {verdict.current_ua:.1f} uA a pair.",
        "Toggle rate of the schematic divider with it on the clock (GHz): "
        + "; ".join(f"{name} {rate_text(rate)}" for name, rate in rates.items()) + "."])
    return report, count + runs, time.monotonic() - started


def rate_text(rate):
    text = divider_probe.ghz(rate.frequency)
    if rate.failed_below:
        text += " (fails at " + ", ".join(divider_probe.ghz(value) for value in rate.failed_below) + ")"
    return text


def decide_report(found, decided, today_rates):
    command = stack.command_line("decide").replace("stack_study", "operating_point")
    ranking = []
    for candidate in sorted(found, key=lambda item: (item.slow_floor, item.swing, item.length, item.lower)):
        broken = [name for name, held in candidate.rules.items() if not held]
        ranking.append([f"{candidate.swing:.2f}", f"{candidate.length:.2f}", f"{candidate.density:g}",
                        f"{candidate.lower:g}", f"{candidate.slow_floor:.1f}",
                        "closed" if candidate.window is None else
                        f"{mv(candidate.window[0])}-{mv(candidate.window[1])}",
                        "-" if candidate.least_margin is None else f"{candidate.least_margin:.0f}",
                        ", ".join(broken) or "every rule"])
    parts = [
        "Points of the map ranked by the buffer's floor at the slower slow corner, with the rules of the map "
        "that each breaks (NM at ss 125 C, an open common window, the threshold margin of every ON input "
        "device at nine conditions).", "", command, "",
        stack.rst_table(["dV (V)", "L (um)", "d", "lower", "slow floor (ps)", "common (mV)",
                         "least threshold margin (mV)", "breaks"], ranking), ""]
    chosen = None
    for candidate, stages, schemes, room, rates in decided:
        label = (f"dV = {candidate.swing:.2f} V, L = {candidate.length:g} um, upper pair {candidate.density:g} "
                 f"uA/um, lower pair {candidate.lower:g} uA/um")
        rows = [[verdict.key, "yes" if verdict.rows_held else "no", "yes" if verdict.pin_free else "no",
                 "yes" if verdict.settles else "no", f"{verdict.ratio:.2f}", f"{verdict.current_ua:.1f}",
                 "yes" if verdict.rule_sized else "no"] for verdict in schemes.verdicts]
        stage_text = ", ".join(f"{stack.short_condition(CONDITION[name])} {value * 1e12:.0f}"
                               for name, value in stages.items())
        parts += [
            f"Schemes at {label}, against stage delays estimated as the floor plus the sizing loop's margin "
            f"(ps: {stage_text}).", "", command, "",
            stack.rst_table(["scheme", "rows held", "no pin current", "settles in a stage", "settling / stage",
                             "current (uA)", "rule-sized"], rows), "",
            f"chosen: {schemes.chosen.key if schemes.chosen else 'none holds every row'}", ""]
        if room is None:
            parts.append(f"No density down to {min(NM_DENSITIES):g} uA/um keeps every one of {SAMPLES} "
                         "mismatch samples at the NM bound.")
        else:
            density, least, floors = room
            parts.append(f"Every one of {SAMPLES} mismatch samples keeps NM0 and NM1 at the bound from "
                         f"{density:g} uA/um down (least {least[0]:.4f} and {least[1]:.4f}), where the floor "
                         "is " + ", ".join(f"{floors[name]:.1f}" for name in LOCKED) + " ps at "
                         + ", ".join(LOCKED) + ".")
        if rates is not None:
            parts += ["", "Toggle rate of the schematic divider with the chosen scheme on the clock (GHz): "
                      + "; ".join(f"{name} {rate_text(rate)}" for name, rate in rates.items()) + "."]
        parts.append("")
        if chosen is None and schemes.chosen is not None:
            chosen = (candidate, schemes.chosen)
    parts += ["Toggle rate of today's library (dV 0.30 V, L 0.26 um, 0.6 uA/um, shifter_sw48) (GHz): "
              + "; ".join(f"{name} {rate_text(rate)}" for name, rate in today_rates.items()) + ".", ""]
    if chosen is None:
        parts.append("decision: no scheme holds every row at the best points, so the library stays")
    else:
        candidate, verdict = chosen
        parts.append(f"decision: dV {candidate.swing:.2f} V, L {candidate.length:g} um, upper pair "
                     f"{candidate.density:g} uA/um, lower pair {candidate.lower:g} uA/um, shifter {verdict.key}"
                     + ("" if verdict.settles else " (its settling misses one stage delay)"))
    return "\n".join(parts)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Operating-point study of sg13g2_mcml. Runs at most 8 ngspice processes at once "
                    "(fewer with MCML_JOBS or fewer cores), each in its own folder under build/study.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("map", help="swing against pair length: NM, mismatch, windows, thresholds and floors")
    commands.add_parser("decide", help="the schemes, mismatch room and divider at the two best points of the map")
    divider = commands.add_parser("divider", help="the divider at one point of the map with one scheme on its clock")
    divider.add_argument("--point", required=True, help="SWING,LENGTH,DENSITY,LOWER of the map: V, um, uA/um")
    divider.add_argument("--scheme", required=True, help="a scheme of scripts/shift_schemes.py")
    chosen = parser.parse_args(arguments)
    try:
        if chosen.command == "divider":
            values = [stack.number(field, "--point") for field in chosen.point.split(",")]
            if len(values) != 4:
                raise StudyError(f"'{chosen.point}' is not SWING,LENGTH,DENSITY,LOWER")
            report, count, seconds = study_divider(*values, chosen.scheme)
        else:
            report, count, seconds = {"map": study_map, "decide": study_decide}[chosen.command]()
    except StudyError as error:
        print(f"operating_point: {error}", file=sys.stderr)
        return 1
    print(report)
    print()
    print(f"{count} runs on {stack.jobs()} threads in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
