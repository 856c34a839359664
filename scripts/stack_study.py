#!/usr/bin/env python3
"""Stack study: shift windows of the two-level stack, and the level-shifter candidates."""

import argparse
import bisect
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_NGSPICE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT_NGSPICE / "models"
RUNS = ROOT / "build" / "study" / "stack"
WINDOW_DECK = ROOT / "benches" / "study" / "stack_window.sp"
SHIFTER_DECK = ROOT / "benches" / "study" / "stack_shifter.sp"

MAX_JOBS = 4
HANG_GUARD_S = 600

HEADROOM_MV = 50.0
SHIFT_START = 0.0
SHIFT_STOP = 0.7
SWEEP_POINTS = 141

I_S = 30e-6
TAIL_DENSITY = 2.5
TAIL_LENGTH = 1.0
SWINGS = (0.30, 0.35)
PAIR_LENGTHS = (0.26, 0.13)
DENSITIES = (2, 3, 4, 6, 8, 12, 20)

BIT = 500e-12
EDGE = 20e-12
PATTERN_STOP = 149 * BIT
BAND = 0.05
RUNS_MEASURED = (1, 64)
SPEEDUP_CAPACITANCE = 60e-15

WINDOW_COLUMNS = ("shift_v", "tail_mv", "lower_on_mv", "upper_on_mv", "steering")
WAVE_COLUMNS = ("time", "v(A)", "v(lower_on)", "v(lower_off)")
SHIFTER_FIGURES = ("shift_v", "lower_swing_v", "supply_on_ua", "supply_off_ua", "tail_mv",
                   "lower_on_mv", "sink_on_mv", "sink_off_mv", "steering")

FIGURE = re.compile(r"^\s*([a-z][a-z_0-9]*)\s*=\s*(.*?)\s*$")
FAILURE = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small", re.I | re.M)
PLACEHOLDER = re.compile(r"@[A-Z_]+@")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: int
    resistor: str
    capacitor: str


def _condition(process, vdd, temp):
    label, corner = {"tt": ("typ", "typ"), "ss": ("slow", "wcs"), "ff": ("fast", "bcs")}[process]
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"m{-temp}" if temp < 0 else str(temp)
    return Condition(f"{label}_{volts}V_{degrees}C", process, vdd, temp, corner, corner)


CONDITIONS = tuple(_condition(process, vdd, temp)
                   for process, vdd in (("tt", 1.20), ("ss", 1.08), ("ff", 1.32))
                   for temp in (-40, 25, 125))
CONDITION = {condition.name: condition for condition in CONDITIONS}


@dataclass(frozen=True)
class DesignPoint:
    swing: float
    pair_length: float
    density: float

    @property
    def pair_width(self):
        return I_S * 1e6 / self.density

    @property
    def tail_width(self):
        return I_S * 1e6 / TAIL_DENSITY

    @property
    def label(self):
        return f"dv{self.swing:.2f}_l{self.pair_length:.2f}_d{self.density:g}".replace(".", "p")

    def parameters(self):
        return {"swing": f"{self.swing:g}", "i_s": f"{I_S * 1e6:g}u",
                "pair_w": f"{self.pair_width:g}u", "pair_l": f"{self.pair_length:g}u",
                "tail_w": f"{self.tail_width:g}u", "tail_l": f"{TAIL_LENGTH:g}u"}


DESIGN_POINTS = tuple(DesignPoint(swing, length, density)
                      for swing in SWINGS for length in PAIR_LENGTHS for density in DENSITIES)
SHIFTER_POINT = DesignPoint(0.30, 0.26, 2)


@dataclass(frozen=True)
class Shifter:
    subckt: str
    description: str


SHIFTERS = {
    "S1": Shifter("shifter_s1", "wide low-density follower"),
    "S2": Shifter("shifter_s2", "NMOS follower, I*R on rppd, PMOS follower"),
    "S3": Shifter("shifter_s3", "S2 with a 60 fF MIM capacitor across R"),
    "S4": Shifter("shifter_s4", "follower of S1 at 6 um, the library's shifter"),
}


# parsing

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: '{text}' is not a finite number")
    return value


def spice_number(text, parameters=None, where="netlist"):
    """A SPICE value such as 0.26u, 6u or {mim_side}, in SI units."""
    text = text.strip()
    found = re.fullmatch(r"\{\s*([a-z_][a-z_0-9]*)\s*\}", text, re.I)
    if found:
        if not parameters or found[1] not in parameters:
            raise StudyError(f"{where}: no value for parameter {found[1]}")
        return spice_number(parameters[found[1]], None, where)
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text, re.I)
    if not found:
        raise StudyError(f"{where}: '{text}' is not a SPICE number")
    return float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)


def read_table(path, names):
    """Columns of a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    lines = [(count, line.split()) for count, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    if not lines:
        raise StudyError(f"{path}: empty")
    header = lines[0][1]
    missing = [name for name in names if name not in header]
    if missing:
        raise StudyError(f"{path}: no column {', '.join(missing)}")
    if len(lines) < 2:
        raise StudyError(f"{path}: no rows under the header")
    columns = {name: [] for name in names}
    for count, fields in lines[1:]:
        where = f"{path}:{count}"
        if len(fields) != len(header):
            raise StudyError(f"{where}: {len(fields)} fields where the header has {len(header)}")
        for name, field in zip(header, fields):
            if name in columns:
                columns[name].append(number(field, where))
    return columns


def read_figures(text, names, where):
    """'name = value' lines of an ngspice log; each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise StudyError(f"{where}: {match[1]} printed twice")
            found[match[1]] = number(match[2], f"{where}: {match[1]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{where}: no figure {', '.join(missing)}")
    return found


def check_sweep(shifts, where):
    if (len(shifts) != SWEEP_POINTS or abs(shifts[0] - SHIFT_START) > 1e-9
            or abs(shifts[-1] - SHIFT_STOP) > 1e-9):
        raise StudyError(f"{where}: the sweep has {len(shifts)} points, not {SWEEP_POINTS} "
                         f"from {SHIFT_START} to {SHIFT_STOP} V")
    if any(later <= earlier for earlier, later in zip(shifts, shifts[1:])):
        raise StudyError(f"{where}: the shift does not rise through the sweep")


# windows

@dataclass(frozen=True)
class Window:
    low: float
    high: float
    low_limit: str
    high_limit: str


@dataclass(frozen=True)
class CommonWindow:
    low: float | None
    high: float | None
    low_worst: tuple
    high_worst: tuple
    closed: tuple

    @property
    def open(self):
        return not self.closed and self.low <= self.high + 1e-12


def find_window(shifts, tail_mv, lower_mv, floor=HEADROOM_MV):
    """The longest run of shifts at which the tail and the lower ON device both keep the floor.

    Each edge names what closes the window just outside it: the device below
    the floor there, or the end of the sweep.  None if no shift passes.
    """
    if not len(shifts) == len(tail_mv) == len(lower_mv) or not shifts:
        raise StudyError("sweep columns differ in length or are empty")
    passing = [tail >= floor and lower >= floor for tail, lower in zip(tail_mv, lower_mv)]

    best = None
    start = None
    for index, good in enumerate(passing + [False]):
        if good and start is None:
            start = index
        elif not good and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    if best is None:
        return None

    def limit(index):
        if index < 0 or index >= len(shifts):
            return "sweep end"
        short = [name for name, value in (("tail", tail_mv[index]), ("lower ON", lower_mv[index]))
                 if value < floor]
        return " and ".join(short)

    first, last = best
    return Window(shifts[first], shifts[last], limit(first - 1), limit(last + 1))


def common_window(windows):
    """Intersection of the windows of every condition ({condition: Window or None}).

    The worst conditions of an edge are those that set it, in input order.
    """
    if not windows:
        raise StudyError("no condition to intersect")
    closed = tuple(name for name, window in windows.items() if window is None)
    if closed:
        return CommonWindow(None, None, (), (), closed)
    low = max(window.low for window in windows.values())
    high = min(window.high for window in windows.values())
    low_worst = tuple(name for name, window in windows.items() if abs(window.low - low) < 1e-9)
    high_worst = tuple(name for name, window in windows.items() if abs(window.high - high) < 1e-9)
    return CommonWindow(low, high, low_worst, high_worst, ())


# settling

def value_at(times, values, moment):
    index = bisect.bisect_left(times, moment)
    if index <= 0:
        return values[0]
    if index >= len(times):
        return values[-1]
    before, after = times[index - 1], times[index]
    fraction = (moment - before) / (after - before) if after > before else 1.0
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def crossings(times, values, level):
    """Times at which values cross level, with +1 for rising and -1 for falling."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            fraction = before / (before - after)
            moment = times[index - 1] + fraction * (times[index] - times[index - 1])
            found.append((moment, 1 if after > before else -1))
    return found


def settling_time(times, values, start, stop, final, band):
    """Time from start until values stay within band of final, watched up to stop.

    None if the waveform is still outside the band at stop.
    """
    window = [index for index, moment in enumerate(times) if start <= moment <= stop]
    if len(window) < 2:
        raise StudyError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    if abs(values[window[-1]] - final) > band:
        return None
    outside = [index for index in window if abs(values[index] - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    side = 1 if values[last] > final else -1
    edge = final + side * band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return times[last] + fraction * (times[last + 1] - times[last]) - start


@dataclass(frozen=True)
class Settle:
    time: float | None
    watched: float


def worst_settle(settles):
    unsettled = [settle for settle in settles if settle.time is None]
    if unsettled:
        return min(unsettled, key=lambda settle: settle.watched)
    return max(settles, key=lambda settle: settle.time)


def settling(wave, swing, bit=BIT, edge=EDGE):
    """Settling of both shifter outputs after each input edge of the pattern.

    Returns {(direction, run): Settle}, direction 'rise' or 'fall' of the
    output and run the number of equal bits before the edge, each the worse
    of the two outputs.
    """
    times = wave["time"]
    driven = wave["v(A)"]
    middle = (max(driven) + min(driven)) / 2
    edges = crossings(times, driven, middle)
    if not edges:
        raise StudyError("the input never switches")

    runs = []
    previous = 0.0
    for moment, _ in edges:
        length = (moment - edge / 2 - previous) / bit
        if abs(length - round(length)) > 0.05:
            raise StudyError(f"input edge at {moment * 1e9:.3f} ns is off the {bit * 1e12:g} ps grid")
        runs.append(round(length))
        previous = moment - edge / 2

    def edge_of(direction, run):
        found = [index for index, (_, sign) in enumerate(edges)
                 if sign == direction and runs[index] == run]
        if not found:
            name = "rising" if direction > 0 else "falling"
            raise StudyError(f"the input has no {name} edge after {run} equal bits")
        return found[-1]

    # The coupling through the follower's gate moves OUT as soon as the next input edge
    # starts, so every watch ends, and the final levels are read, at the start of an edge.
    long_high = edges[edge_of(-1, 64)][0] - edge / 2
    long_low = edges[edge_of(1, 64)][0] - edge / 2
    band = BAND * swing
    outputs = {"v(lower_on)": 1, "v(lower_off)": -1}
    results = {}
    for run in RUNS_MEASURED:
        for direction, name in ((1, "rise"), (-1, "fall")):
            settles = []
            for output, polarity in outputs.items():
                index = edge_of(direction * polarity, run)
                start = edges[index][0]
                stop = edges[index + 1][0] - edge / 2 if index + 1 < len(edges) else times[-1]
                values = wave[output]
                if direction > 0:
                    final = value_at(times, values, long_high if polarity > 0 else long_low)
                else:
                    final = value_at(times, values, long_low if polarity > 0 else long_high)
                settles.append(Settle(settling_time(times, values, start, stop, final, band),
                                      stop - start))
            results[(name, run)] = worst_settle(settles)
    return results


# area and the MIM capacitor

def kit_mim_densities(models=MODELS):
    """Area (F/um^2, cap_typ) and perimeter (F/um) capacitance of cap_cmim."""
    corners = Path(models, "cornerCAP.lib").read_text()
    section = re.search(r"^\.lib\s+cap_typ\s*$(.*?)^\.endl", corners, re.I | re.M | re.S)
    area = section and re.search(r"cap_carea\s*=\s*(\S+)", section[1], re.I)
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", Path(models, "capacitors_mod.lib").read_text(),
                      re.I | re.M | re.S)
    perimeter = model and re.search(r"\bCJSW\s*=\s*(\S+)", model[1], re.I)
    if not area or not perimeter:
        raise StudyError(f"cap_carea or cmim_core CJSW not found under {models}")
    return spice_number(area[1]), spice_number(perimeter[1])


def mim_side(capacitance, models=MODELS):
    """Side in um of a square cap_cmim of the given capacitance at cap_typ, on the 5 nm grid."""
    area, perimeter = kit_mim_densities(models)
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    return round(side / 0.005) * 0.005


def mim_capacitance(side, models=MODELS):
    area, perimeter = kit_mim_densities(models)
    return area * side * side + perimeter * 4 * side


def subckt_devices(text, name, parameters=None):
    """(model, {w, l, ng}) of each device of a subcircuit; sizes in um."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not found:
        raise StudyError(f"no subcircuit {name}")
    devices = []
    for line in found[1].splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = next((field for field in fields if "=" not in field and field.lower() in
                      ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")), None)
        if model is None:
            raise StudyError(f"{name}: no known device in '{line.strip()}'")
        sizes = {}
        for field in fields:
            key, equals, value = field.partition("=")
            if equals and key.lower() in ("w", "l", "ng"):
                scale = 1 if key.lower() == "ng" else 1e6
                sizes[key.lower()] = spice_number(value, parameters, name) * scale
        devices.append((model.lower(), sizes))
    return devices


def area_estimate(devices):
    """Drawn outline in um^2: MOS by fingers, rppd rows at 0.72 um pitch, MIM plate."""
    total = 0.0
    resistor_rows = {}
    for model, sizes in devices:
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            fingers = sizes.get("ng", 1)
            total += ((fingers * sizes["l"] + (fingers - 1) * 0.38 + 0.68)
                      * (sizes["w"] / fingers + 0.36))
        elif model == "rppd":
            resistor_rows[round(sizes["l"], 6)] = resistor_rows.get(round(sizes["l"], 6), 0) + 1
        elif model == "cap_cmim":
            total += sizes["w"] * sizes["l"]
    for length, segments in resistor_rows.items():
        total += ((segments - 1) * 0.72 + 0.5) * (length + 0.86)
    return total


# ngspice

def jobs():
    text = os.environ.get("MCML_JOBS", "").strip()
    if not text:
        return MAX_JOBS
    if not text.isdigit() or int(text) < 1:
        raise StudyError(f"MCML_JOBS='{text}' is not a positive whole number")
    return min(int(text), MAX_JOBS)


def deck_text(template, condition, parameters, substitutions=None):
    """The template with the condition's models and the parameters put under its title line."""
    title, _, body = Path(template).read_text().partition("\n")
    for key, value in (substitutions or {}).items():
        body = body.replace(f"@{key}@", value)
    left = sorted(set(PLACEHOLDER.findall(body)))
    if left:
        raise StudyError(f"{template}: nothing fills {', '.join(left)}")
    header = [
        f"* {condition.name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{condition.process}",
        f".lib {MODELS}/cornerRES.lib res_{condition.resistor}",
        f".lib {MODELS}/cornerCAP.lib cap_{condition.capacitor}",
        f".temp {condition.temp}",
        f".param vdd={condition.vdd:g}",
        ".param " + " ".join(f"{key}={value}" for key, value in parameters.items()),
    ]
    return title + "\n" + "\n".join(header) + "\n" + body


def run_ngspice(folder, text, timeout=HANG_GUARD_S):
    """Run one deck in a fresh folder with one thread; returns ngspice's standard output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = KIT_NGSPICE / ".spiceinit"
    if not spiceinit.is_file():
        raise StudyError(f"no {spiceinit}")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + spiceinit.read_text())
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")

    # The step and iteration limits in the decks end a run that does not converge; this
    # time-out only catches a hung process, and it fails the study.
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}: ngspice hung, stopped after {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise StudyError(f"{folder}: ngspice failed (exit {done.returncode}):\n{tail}")
    return done.stdout


def run_window(point, condition, folder):
    run_ngspice(folder, deck_text(WINDOW_DECK, condition, point.parameters()))
    table = read_table(Path(folder) / "window.txt", WINDOW_COLUMNS)
    check_sweep(table["shift_v"], Path(folder) / "window.txt")
    return find_window(table["shift_v"], table["tail_mv"], table["lower_on_mv"])


def shifter_parameters():
    return dict(SHIFTER_POINT.parameters(), mim_side=f"{mim_side(SPEEDUP_CAPACITANCE):.3f}u")


def run_shifter(key, condition, folder):
    text = deck_text(SHIFTER_DECK, condition, shifter_parameters(), {"SHIFTER": SHIFTERS[key].subckt})
    output = run_ngspice(folder, text)
    figures = read_figures(output, SHIFTER_FIGURES, Path(folder) / "run.log")
    wave = read_table(Path(folder) / "settle.txt", WAVE_COLUMNS)
    if abs(wave["time"][-1] - PATTERN_STOP) > 1e-12:
        raise StudyError(f"{folder}: the transient stopped at {wave['time'][-1] * 1e9:.3f} ns, "
                         f"not {PATTERN_STOP * 1e9:g} ns")
    return figures, settling(wave, SHIFTER_POINT.swing)


def run_all(tasks):
    """Run (function, arguments) tasks on at most jobs() threads, each one ngspice; first error stops."""
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


# tables

def rst_table(headers, rows):
    cells = [list(map(str, headers))] + [list(map(str, row)) for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def millivolts(value):
    return f"{value * 1000:.0f}"


def short_condition(condition):
    return f"{condition.process} {condition.temp}"


def edge_text(window):
    if window is None:
        return "none"
    low = millivolts(window.low) + ("*" if window.low_limit == "sweep end" else "")
    high = millivolts(window.high) + ("*" if window.high_limit == "sweep end" else "")
    return f"{low}-{high}"


def settle_text(settle):
    if settle.time is None:
        return f">{settle.watched * 1e12:.0f}"
    return f"{settle.time * 1e12:.0f}"


def command_line(command):
    return f"``python3 scripts/stack_study.py {command}``"


def windows_report(results):
    rows = []
    per_condition = []
    for point in DESIGN_POINTS:
        windows = {condition.name: results[(point, condition)] for condition in CONDITIONS}
        common = common_window(windows)
        head = [f"{point.swing:.2f}", f"{point.pair_length:.2f}", f"{point.density:g}",
                f"{point.pair_width:g}"]
        if common.closed:
            rows.append(head + ["", "", "none", "no window at " + ", ".join(common.closed), ""])
        else:
            width = millivolts(common.high - common.low) if common.open else "none"
            low_setter = f"{' and '.join(common.low_worst)} ({windows[common.low_worst[0]].low_limit})"
            high_setter = f"{' and '.join(common.high_worst)} ({windows[common.high_worst[0]].high_limit})"
            rows.append(head + [millivolts(common.low), millivolts(common.high), width,
                                low_setter, high_setter])
        per_condition.append(head[:3] + [edge_text(windows[condition.name]) for condition in CONDITIONS])

    conditions = ", ".join(f"{condition.name} (res_{condition.resistor})" for condition in CONDITIONS)
    return "\n".join([
        "Window of the lower-input shift in mV, common to the nine conditions.",
        f"The tail and the lower ON device keep {HEADROOM_MV:g} mV of headroom or more inside it, with "
        f"I_S = {I_S * 1e6:g} uA and the tail at {TAIL_DENSITY:g} uA/um and L = {TAIL_LENGTH:g} um.",
        f"The shift is swept from {SHIFT_START:g} to {SHIFT_STOP:g} V in 5 mV steps.",
        "Each edge names the condition that sets it, and in parentheses the device that closes "
        "the window just outside it there.",
        "",
        command_line("windows"),
        "",
        rst_table(["dV (V)", "L (um)", "d (uA/um)", "W (um)", "low", "high", "width",
                   "low edge set by", "high edge set by"], rows),
        "",
        "Window of each condition in mV of shift.",
        f"The columns are {conditions}.",
        "An edge marked * is the end of the sweep.",
        "",
        command_line("windows"),
        "",
        rst_table(["dV (V)", "L (um)", "d (uA/um)"] + [short_condition(condition) for condition in CONDITIONS],
                  per_condition),
    ])


def shifters_report(results):
    text = SHIFTER_DECK.read_text()
    parameters = shifter_parameters()
    side = mim_side(SPEEDUP_CAPACITANCE)
    summary = []
    for key, shifter in SHIFTERS.items():
        area = area_estimate(subckt_devices(text, shifter.subckt, parameters))
        summary.append([key, shifter.description, f"{area:.1f}"])

    rows = []
    slow = []
    for key in SHIFTERS:
        slow_rows = []
        for condition in CONDITIONS:
            figures, settles = results[(key, condition)]
            sink = min(figures["sink_on_mv"], figures["sink_off_mv"])
            rows.append([key, condition.name, millivolts(figures["shift_v"]),
                         millivolts(figures["lower_swing_v"]), f"{figures['supply_on_ua']:.1f}",
                         f"{figures['tail_mv']:.0f}", f"{figures['lower_on_mv']:.0f}", f"{sink:.0f}",
                         f"{100 * figures['steering']:.1f}",
                         *(settle_text(settles[(direction, run)])
                           for run in RUNS_MEASURED for direction in ("rise", "fall"))])
            if condition.process == "ss":
                slow_rows.append((figures, sink, settles))
        shifts = [figures["shift_v"] for figures, _, _ in slow_rows]
        all_settles = [settle for _, _, settles in slow_rows for settle in settles.values()]
        slow.append([key, f"{millivolts(min(shifts))}-{millivolts(max(shifts))}",
                     f"{min(figures['tail_mv'] for figures, _, _ in slow_rows):.0f}",
                     f"{min(figures['lower_on_mv'] for figures, _, _ in slow_rows):.0f}",
                     f"{min(sink for _, sink, _ in slow_rows):.0f}",
                     f"{100 * min(figures['steering'] for figures, _, _ in slow_rows):.1f}",
                     settle_text(worst_settle(all_settles))])

    return "\n".join([
        "Level-shifter candidates.",
        "The area is an estimate per shifter from drawn device outlines, not from a layout, "
        "and a two-level cell needs two shifters.",
        f"The MIM capacitor of S3 is {side:.3f} um square, {mim_capacitance(side) * 1e15:.1f} fF at "
        "cap_typ, and takes the corner of the resistors (cap_wcs at ss, cap_bcs at ff).",
        "",
        command_line("shifters"),
        "",
        rst_table(["shifter", "circuit", "area estimate (um2)"], summary),
        "",
        f"Shifters in the stack at dV = {SHIFTER_POINT.swing:.2f} V, L = {SHIFTER_POINT.pair_length:g} um, "
        f"d = {SHIFTER_POINT.density:g} uA/um and I_S = {I_S * 1e6:g} uA.",
        "Shift is VDD - v(OUT) with IN at VDD, and lower swing is the difference of the two shifter outputs.",
        "Supply is the current of the shifter with IN at VDD, and sink is the lower headroom of the two "
        "shifter sinks.",
        f"Settling is in ps from the input's 50% point until OUT stays within "
        f"{BAND * SHIFTER_POINT.swing * 1000:.0f} mV of its final value, after one bit and after 64 equal "
        "bits, the worse of the two shifters.",
        "A value >N was still outside the band when the next input edge started, N ps later.",
        "",
        command_line("shifters"),
        "",
        rst_table(["shifter", "condition", "shift (mV)", "lower swing (mV)", "supply (uA)", "tail (mV)",
                   "lower ON (mV)", "sink (mV)", "steering (%)", "rise 1", "fall 1", "rise 64",
                   "fall 64"], rows),
        "",
        "Range of the shift, lowest headroom and steering, and the slowest settling of any edge at the "
        "slow conditions (ss, 1.08 V, res_wcs at -40, 25 and 125 C).",
        "",
        command_line("shifters"),
        "",
        rst_table(["shifter", "shift (mV)", "tail (mV)", "lower ON (mV)", "sink (mV)", "steering (%)",
                   "settling (ps)"], slow),
    ])


def study_windows():
    tasks = [(run_window, (point, condition, RUNS / "windows" / point.label / condition.name))
             for point in DESIGN_POINTS for condition in CONDITIONS]
    keys = [(point, condition) for point in DESIGN_POINTS for condition in CONDITIONS]
    return windows_report(dict(zip(keys, run_all(tasks)))), len(tasks)


def study_shifters():
    tasks = [(run_shifter, (key, condition, RUNS / "shifters" / key / condition.name))
             for key in SHIFTERS for condition in CONDITIONS]
    keys = [(key, condition) for key in SHIFTERS for condition in CONDITIONS]
    return shifters_report(dict(zip(keys, run_all(tasks)))), len(tasks)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Stack study of sg13g2_mcml. Runs at most 4 ngspice processes at once "
                    "(fewer with MCML_JOBS), each in its own folder under build/study/stack.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("windows", help="shift window of every design point over the nine conditions")
    commands.add_parser("shifters", help="the shifter candidates in the stack at every condition")
    chosen = parser.parse_args(arguments)

    start = time.monotonic()
    try:
        report, count = {"windows": study_windows, "shifters": study_shifters}[chosen.command]()
    except StudyError as error:
        print(f"stack_study: {error}", file=sys.stderr)
        return 1
    print(report)
    print()
    print(f"{count} ngspice runs on {jobs()} threads in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
