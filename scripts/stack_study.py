#!/usr/bin/env python3
"""Stack study: shift windows of the two-level stack at held current, the level-shifter
candidates, the stand-in for mcml_bias, and the stage delay that judges settling."""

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
KIT_CELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
RUNS = ROOT / "build" / "study" / "stack"
WINDOW_DECK = ROOT / "benches" / "study" / "stack_window.sp"
SHIFTER_DECK = ROOT / "benches" / "study" / "stack_shifter.sp"
SHIFTER_CELLS = ROOT / "benches" / "study" / "shifters.inc"
TIED_DECK = ROOT / "benches" / "study" / "stack_tied.sp"
STANDIN = ROOT / "benches" / "vn_standin.sp"
STANDIN_OPEN_DECK = ROOT / "benches" / "study" / "standin_open.sp"
STANDIN_START_DECK = ROOT / "benches" / "study" / "standin_start.sp"
RING_DECK = ROOT / "benches" / "ring.sp"
BUFFER = ROOT / "build" / "extracted" / "mcml_buf_1.spice"
STAGE_FILE = ROOT / "sizes" / "stage_delay.tcl"

MAX_JOBS = 8
HANG_GUARD_S = 900

HEADROOM_MV = 50.0
SHIFT_START = 0.0
SHIFT_STOP = 0.7
SWEEP_POINTS = 141

I_S = 30e-6
TAIL_DENSITY = 2.5
TAIL_LENGTH = 1.0
SWINGS = (0.30, 0.35)
PAIR_LENGTHS = (0.26, 0.13)
DENSITIES = (2, 2.5, 3, 4, 6, 8, 12, 20)
UPPER_DENSITIES = (0.5, 1, 2.5)
# the widest finger of each device, as mcml_buf_1 draws them: the narrow-width
# effect moves V_GS by 10 to 20 mV between these and fingers of 6 um
FINGERS = {"pair": 2.0, "lower": 1.5, "tail": 3.0}
LOWER_DENSITIES = (0.5, 1, 2.5, 4)

BIT = 500e-12
EDGE = 20e-12
PATTERN_STOP = 149 * BIT
BAND = 0.05
RUNS_MEASURED = (1, 64)
PIN_LIMIT_NA = 1.0
TIED_LIMIT_MV = 5.0
TIED_SCALES = (8, 16, 32, 64)
TIED_FACTORS = (1, 1.25, 1.5, 1.6, 1.65, 1.7, 1.75, 1.8, 2)
# the rows of mcml_buf_1 that hold the tied copy's fingers
TIED_WIDEST = {"follower": 1.5, "sink": 2.4}

STANDIN_SWEEP_POINTS = 801
STANDIN_AGREE_MV = 1.0

WINDOW_COLUMNS = ("shift_v", "tail_mv", "lower_on_mv", "upper_on_mv", "steering", "tail_ua", "gain")
WAVE_COLUMNS = ("time", "v(A)", "v(lower_on)", "v(lower_off)")
SHIFTER_FIGURES = ("shift_v", "lower_swing_v", "supply_ua", "pin_na", "tail_ua", "vn_v", "tail_mv",
                   "lower_on_mv", "steering", "clock_fast_mv", "clock_slow_mv", "pin_ff", "plain_ff")
TIED_FIGURES = ("shift_v", "library_shift_v", "supply_ua", "sink_mv", "series_mv", "tail_mv")
STANDIN_OPEN_COLUMNS = ("drive", "error_v", "tail_ua")
STANDIN_START_FIGURES = ("vn_op_v", "vn_start_v", "tail_op_ua", "tail_start_ua", "swing_op_v", "swing_start_v")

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
    lower_density: float | None = None

    @property
    def lower(self):
        return self.density if self.lower_density is None else self.lower_density

    @property
    def pair_width(self):
        return I_S * 1e6 / self.density

    @property
    def lower_width(self):
        return I_S * 1e6 / self.lower

    @property
    def tail_width(self):
        return I_S * 1e6 / TAIL_DENSITY

    @property
    def label(self):
        return (f"dv{self.swing:.2f}_l{self.pair_length:.2f}_d{self.density:g}_"
                f"lower{self.lower:g}").replace(".", "p")

    def parameters(self):
        def fingers(width, part):
            return str(max(1, math.ceil(width / FINGERS[part] - 1e-9)))

        return {"swing": f"{self.swing:g}", "i_s": f"{I_S * 1e6:g}u",
                "pair_w": f"{self.pair_width:g}u", "lower_w": f"{self.lower_width:g}u",
                "pair_l": f"{self.pair_length:g}u",
                "tail_w": f"{self.tail_width:g}u", "tail_l": f"{TAIL_LENGTH:g}u",
                "pair_ng": fingers(self.pair_width, "pair"), "lower_ng": fingers(self.lower_width, "lower"),
                "tail_ng": fingers(self.tail_width, "tail")}


DESIGN_POINTS = (tuple(DesignPoint(swing, length, density)
                       for swing in SWINGS for length in PAIR_LENGTHS for density in DENSITIES)
                 + tuple(DesignPoint(0.30, 0.26, upper, lower)
                         for upper in UPPER_DENSITIES for lower in LOWER_DENSITIES if upper != lower or upper < 2))

# The rule-sized stack: an upper pair dense enough for NM of 0.4 swings at ss, 125 C
# (finding F2), over the library's lower density; and the buffer as drawn today.
RULE_STACK = DesignPoint(0.30, 0.26, 0.5, 2.5)
BUFFER_STACK = DesignPoint(0.30, 0.26, 2.5, 2.5)
SHIFTER_STACKS = (RULE_STACK, BUFFER_STACK)


@dataclass(frozen=True)
class Shifter:
    subckt: str
    description: str
    rule_sized: bool = True


SHIFTERS = {
    "S4": Shifter("shifter_s4", "follower 6/1 um on a 6 uA sink, the first library shifter"),
    "F12": Shifter("shifter_f12", "follower 12/1 um on a 6 uA sink"),
    "F24": Shifter("shifter_f24", "follower 24/1 um on a 6 uA sink"),
    "F48": Shifter("shifter_f48", "follower 48/1 um on a 6 uA sink"),
    "SL24": Shifter("shifter_sl24", "follower 48/1 um on a 24 uA sink"),
    "SL36": Shifter("shifter_sl36", "follower 72/1 um on a 36 uA sink"),
    "SL48": Shifter("shifter_sl48", "follower 96/1 um on a 48 uA sink"),
    "SL60": Shifter("shifter_sl60", "follower 120/1 um on a 60 uA sink"),
    "SW48": Shifter("shifter_sw48", "follower 192/1 um on a 48 uA sink"),
    "SW60": Shifter("shifter_sw60", "follower 240/1 um on a 60 uA sink"),
    "SX48": Shifter("shifter_sx48", "follower 96/2 um on a 48 uA sink"),
    "SS36": Shifter("shifter_ss36", "follower 96/0.26 um on a 36 uA sink"),
    "IR": Shifter("shifter_ir", "NMOS follower, I*R of half the swing from VN, PMOS follower"),
    "IR75": Shifter("shifter_ir75", "NMOS follower, I*R of three quarters of the swing from VN, PMOS follower"),
    "U0": Shifter("shifter_none", "none: the lower pair at the upper levels", rule_sized=False),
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
    """A SPICE value such as 0.26u, 6u or {pair_w}, in SI units."""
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
        return max(unsettled, key=lambda settle: settle.watched)
    return max(settles, key=lambda settle: settle.time)


def settling(wave, swing, bit=BIT, edge=EDGE, outputs=("v(lower_on)", "v(lower_off)")):
    """Settling of an output pair after each edge of the pattern on v(A).

    outputs names the wire that follows A and the one that opposes it.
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
    outputs = {outputs[0]: 1, outputs[1]: -1}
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


# area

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
        return min(MAX_JOBS, os.cpu_count() or 1)
    if not text.isdigit() or int(text) < 1:
        raise StudyError(f"MCML_JOBS='{text}' is not a positive whole number")
    return min(int(text), MAX_JOBS)


def deck_text(template, condition, parameters, substitutions=None):
    """The template with the condition's models and the parameters put under its title line."""
    title, _, body = Path(template).read_text().partition("\n")
    for key, value in dict(substitutions or {}, ROOT=str(ROOT)).items():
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
    ]
    if parameters:
        header.append(".param " + " ".join(f"{key}={value}" for key, value in parameters.items()))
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


# windows at held current

@dataclass(frozen=True)
class WindowRun:
    window: Window | None
    gains: tuple
    shifts: tuple


def run_window(point, condition, folder):
    return run_window_with_gain(point, condition, folder).window


def run_window_with_gain(point, condition, folder):
    run_ngspice(folder, deck_text(WINDOW_DECK, condition, point.parameters()))
    table = read_table(Path(folder) / "window.txt", WINDOW_COLUMNS)
    check_sweep(table["shift_v"], Path(folder) / "window.txt")
    window = find_window(table["shift_v"], table["tail_mv"], table["lower_on_mv"])
    return WindowRun(window, tuple(table["gain"]), tuple(table["shift_v"]))


def gain_in_window(run, low, high):
    """Least gain of the upper pair over the shifts from low to high (V)."""
    inside = [gain for shift, gain in zip(run.shifts, run.gains) if low - 1e-9 <= shift <= high + 1e-9]
    if not inside:
        raise StudyError(f"no sweep point between {low:.3f} and {high:.3f} V")
    return min(inside)


# stage delay

def read_stage(path=STAGE_FILE):
    """{condition: stage delay in s} from the stage file: 'stage CONDITION ring_ps PERIOD' lines."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file; run 'stack_study.py stage'")
    found = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{count}"
        if len(fields) != 4 or fields[0] != "stage" or fields[2] != "ring_ps":
            raise StudyError(f"{where}: not 'stage CONDITION ring_ps PERIOD': '{line.strip()}'")
        if fields[1] not in CONDITION:
            raise StudyError(f"{where}: unknown condition {fields[1]}")
        if fields[1] in found:
            raise StudyError(f"{where}: {fields[1]} given twice")
        period = number(fields[3], where)
        if period <= 0:
            raise StudyError(f"{where}: ring period {period} ps is not positive")
        found[fields[1]] = period * 1e-12 / 10
    missing = [condition.name for condition in CONDITIONS if condition.name not in found]
    if missing:
        raise StudyError(f"{path}: no stage delay at {', '.join(missing)}")
    return found


def stage_text(periods):
    lines = ["# generated by scripts/stack_study.py stage from benches/ring.sp on the extracted "
             "mcml_buf_1; do not edit",
             "# the library's stage delay at each condition is the ring period over ten"]
    lines += [f"stage {name} ring_ps {periods[name]:.1f}" for name in (c.name for c in CONDITIONS)]
    return "\n".join(lines) + "\n"


def bench_text(deck, condition, cells):
    """A bench of benches/ with a condition's header, as signoff runs it, on the given cell netlists."""
    title, _, body = Path(deck).read_text().partition("\n")
    lines = []
    for line in body.splitlines():
        found = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        lines.append((ROOT / found[1]).read_text().rstrip("\n") if found else line)
    header = deck_text(Path(deck), condition, None).splitlines()[1:7]
    includes = [f".include {path}" for path in cells]
    return "\n".join([title] + header + includes + lines) + "\n"


def kit_inverter_file(folder):
    found = re.search(r"^\.subckt sg13g2_inv_1 .*?^\.ends.*?$", KIT_CELLS.read_text(), re.M | re.S | re.I)
    if not found:
        raise StudyError(f"no sg13g2_inv_1 in {KIT_CELLS}")
    path = Path(folder) / "sg13g2_inv_1.spice"
    path.write_text(found[0] + "\n")
    return path


def run_ring(condition, folder):
    if not BUFFER.is_file():
        raise StudyError(f"{BUFFER}: no extracted buffer; run 'make views'")
    folder = Path(folder)
    cells = folder.parent / f"cells_{condition.name}"
    cells.mkdir(parents=True, exist_ok=True)
    inverter = kit_inverter_file(cells)
    output = run_ngspice(folder, bench_text(RING_DECK, condition, [BUFFER, inverter]))
    return read_figures(output, ("period_ps",), Path(folder) / "run.log")["period_ps"]


def settles_within(settles, stage):
    """True if every edge of {(direction, run): Settle} settles within stage seconds."""
    if not settles:
        raise StudyError("no settling figure to judge")
    return all(settle.time is not None and settle.time <= stage for settle in settles.values())


def settling_ratio(settles, stage):
    """Worst settling over the stage delay; an edge that never settled counts as its watch."""
    return max((settle.watched if settle.time is None else settle.time) / stage
               for settle in settles.values())


# shifters at held current

def shifter_text():
    return SHIFTER_CELLS.read_text()


def sink_names(key, text=None):
    """Devices of a candidate whose gate is at VN (named xsink...)."""
    found = re.search(rf"^\.subckt\s+{re.escape(SHIFTERS[key].subckt)}\b.*?$(.*?)^\.ends",
                      text if text is not None else shifter_text(), re.I | re.M | re.S)
    if not found:
        raise StudyError(f"no subcircuit {SHIFTERS[key].subckt}")
    return [line.split()[0] for line in found[1].splitlines()
            if line.split() and line.split()[0].lower().startswith("xsink")]


def sink_lines(names):
    lines = []
    for name in names:
        for side in ("on", "off"):
            device = f"@n.xdata.xshifter_{side}.{name}.nsg13_lv_nmos"
            lines.append(f"let sink_{side}_{name}_mv = 1000 * ({device}[vds] - {device}[vdss])")
            lines.append(f"print sink_{side}_{name}_mv")
    return "\n".join(lines)


@dataclass(frozen=True)
class ShifterRun:
    figures: dict
    sinks: dict
    settles: dict

    @property
    def least_sink(self):
        return min(self.sinks.values()) if self.sinks else None


def run_shifter(key, point, condition, folder):
    names = sink_names(key)
    text = deck_text(SHIFTER_DECK, condition, point.parameters(),
                     {"SHIFTER": SHIFTERS[key].subckt, "SINKS": sink_lines(names)})
    output = run_ngspice(folder, text)
    figures = read_figures(output, SHIFTER_FIGURES, Path(folder) / "run.log")
    sink_figures = tuple(f"sink_{side}_{name}_mv".lower() for name in names for side in ("on", "off"))
    sinks = read_figures(output, sink_figures, Path(folder) / "run.log") if sink_figures else {}
    wave = read_table(Path(folder) / "settle.txt", WAVE_COLUMNS)
    if abs(wave["time"][-1] - PATTERN_STOP) > 1e-12:
        raise StudyError(f"{folder}: the transient stopped at {wave['time'][-1] * 1e9:.3f} ns, "
                         f"not {PATTERN_STOP * 1e9:g} ns")
    return ShifterRun(figures, sinks, settling(wave, point.swing))


@dataclass(frozen=True)
class Verdict:
    key: str
    rule_sized: bool
    rows_held: bool
    pin_free: bool
    settles: bool
    ratio: float
    current_ua: float


def judge(key, runs, stages):
    """Verdict of one candidate from its runs {condition name: ShifterRun} at the rule-sized stack."""
    missing = [condition.name for condition in CONDITIONS if condition.name not in runs]
    if missing:
        raise StudyError(f"{key}: no run at {', '.join(missing)}")
    rows = all(run.figures["tail_mv"] >= HEADROOM_MV and run.figures["lower_on_mv"] >= HEADROOM_MV
               and all(value >= HEADROOM_MV for value in run.sinks.values())
               for run in runs.values())
    pin = all(abs(run.figures["pin_na"]) <= PIN_LIMIT_NA for run in runs.values())
    settles = all(settles_within(run.settles, stages[name]) for name, run in runs.items())
    ratio = max(settling_ratio(run.settles, stages[name]) for name, run in runs.items())
    current = max(run.figures["supply_ua"] for run in runs.values())
    return Verdict(key, SHIFTERS[key].rule_sized if key in SHIFTERS else True, rows, pin, settles,
                   ratio, current)


def choose(verdicts):
    """The library shifter: every row held and no pin current, then settling within a stage
    delay (else the least worst settling), then the least current. None if none holds the rows."""
    eligible = [verdict for verdict in verdicts
                if verdict.rule_sized and verdict.rows_held and verdict.pin_free]
    if not eligible:
        return None
    return min(eligible, key=lambda verdict: (not verdict.settles,
                                              0.0 if verdict.settles else verdict.ratio,
                                              verdict.current_ua))


# the buffer's tied-input shifter

def library_shifter(path=ROOT / "sizes" / "library.tcl"):
    """{part: (nf, w, l)} of the shifter lines of sizes/library.tcl."""
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["shifter"] and len(fields) == 8:
            values = dict(zip(fields[2::2], fields[3::2]))
            found[fields[1]] = (int(values["nf"]), float(values["w"]), float(values["l"]))
    if set(found) != {"follower", "sink"}:
        raise StudyError(f"{path}: no shifter follower and sink")
    return found


def scaled(device, scale, widest=None, even=False):
    """(nf, w, l) with its total width divided by scale, in fingers no wider than widest
    (default: the device's own) and an even count if asked. Magic centres each finger, so its
    width keeps to 10 nm, and its halves to the 5 nm grid."""
    fingers, width, length = device
    widest = width if widest is None else widest
    total = fingers * width / scale
    fingers = max(1, math.ceil(total / widest - 1e-9))
    if even and fingers % 2:
        fingers += 1
    width = round(total / fingers / 0.01) * 0.01
    if width < 0.15 - 1e-9:
        raise StudyError(f"a finger of {width:.3f} um is under the kit's least width")
    return fingers, width, length


@dataclass(frozen=True, order=True)
class Tied:
    """The tied copy: every width of the library shifter over scale, the follower's then times factor."""
    scale: int
    factor: float

    @property
    def label(self):
        return f"1/{self.scale} x{self.factor:g}"


def tied_devices(tied, shifter=None):
    """{part: (nf, w, l)} of a tied copy, in fingers no wider than the buffer's rows."""
    shifter = shifter or library_shifter()
    fingers, width, length = shifter["follower"]
    # mcml::shifter puts the follower's output on both outer strips, so its
    # fingers come in pairs
    follower = scaled((fingers, width * tied.factor, length), tied.scale, TIED_WIDEST["follower"], even=True)
    return {"follower": follower, "sink": scaled(shifter["sink"], tied.scale, TIED_WIDEST["sink"])}


def shifter_subckt(name, devices):
    """A follower and sink {part: (nf, w, l)} as subcircuit name, ports IN OUT VDD VSS VN."""
    lines = [f".subckt {name} IN OUT VDD VSS VN"]
    for part, terminals in (("follower", "VDD IN OUT VSS"), ("sink", "OUT VN VSS VSS")):
        fingers, width, length = devices[part]
        lines.append(f"x{part} {terminals} sg13_lv_nmos w={fingers * width:.3f}u l={length:g}u ng={fingers} m=1")
    lines.append(".ends")
    return "\n".join(lines)


def tied_subckt(tied, shifter=None):
    return shifter_subckt("shifter_tied", tied_devices(tied, shifter))


def library_subckt(shifter=None):
    """The library shifter as sizes/library.tcl gives it."""
    return shifter_subckt("shifter_library", shifter or library_shifter())


def run_tied(tied, condition, folder):
    text = deck_text(TIED_DECK, condition, BUFFER_STACK.parameters(),
                     {"TIED": tied_subckt(tied), "LIBRARY": library_subckt()})
    output = run_ngspice(folder, text)
    return read_figures(output, TIED_FIGURES, Path(folder) / "run.log")


def choose_tied(results):
    """The tied copy of least current whose shift stays within TIED_LIMIT_MV of the library
    shifter's and whose sink keeps its 50 mV at every condition; ties go to the narrower follower.
    The series device and tail follow the shift, so they are reported, not chosen on.
    results {key: {condition: figures}}, each figures with library_shift_v of its own run."""
    kept = []
    for key, figures in results.items():
        level = all(abs(values["shift_v"] - values["library_shift_v"]) * 1000 <= TIED_LIMIT_MV + 1e-9
                    for values in figures.values())
        rows = all(values["sink_mv"] >= HEADROOM_MV for values in figures.values())
        if level and rows:
            kept.append((max(values["supply_ua"] for values in figures.values()), key))
    if not kept:
        return None
    return min(kept, key=lambda item: (item[0], item[1].factor))[1]


# stand-in for mcml_bias

def standin_fixture(path=STANDIN):
    text = Path(path).read_text()
    if not re.search(r"^vfixture\s+fixture_vdd\s+0\s+\{vdd\}\s*$", text, re.M):
        raise StudyError(f"{path}: no line 'vfixture fixture_vdd 0 {{vdd}}'")
    return text


def standin_deck(template, condition, supply, path=STANDIN):
    fixture = re.sub(r"^vfixture\s+fixture_vdd\s+0\s+\{vdd\}\s*$", supply, standin_fixture(path), flags=re.M)
    return deck_text(template, condition, None, {"FIXTURE": fixture})


def crossings_of(values):
    """Indices at which values change sign, a run of samples at exactly zero counting once."""
    found = []
    last = None
    for index, value in enumerate(values):
        if value == 0:
            continue
        if last is not None and (value > 0) != (values[last] > 0):
            found.append(last)
        last = index
    return found


def one_operating_point(drive, error):
    """True if the replica's error falls from above zero to below it exactly once over the drive."""
    if len(drive) != len(error) or len(drive) < 2:
        raise StudyError("open-loop sweep columns differ in length or are too short")
    if any(later <= earlier for earlier, later in zip(drive, drive[1:])):
        raise StudyError("the open-loop drive does not rise through the sweep")
    return error[0] > 0 > error[-1] and len(crossings_of(error)) == 1


@dataclass(frozen=True)
class StandinRun:
    crossings: int
    unique: bool
    figures: dict

    @property
    def agrees(self):
        return abs(self.figures["vn_start_v"] - self.figures["vn_op_v"]) * 1000 <= STANDIN_AGREE_MV


def run_standin(condition, folder, fixture=STANDIN):
    folder = Path(folder)
    run_ngspice(folder / "open", standin_deck(STANDIN_OPEN_DECK, condition,
                                              "vfixture fixture_vdd 0 {vdd}", fixture))
    table = read_table(folder / "open" / "open.txt", STANDIN_OPEN_COLUMNS)
    if len(table["drive"]) != STANDIN_SWEEP_POINTS:
        raise StudyError(f"{folder}: the open-loop sweep has {len(table['drive'])} points, "
                         f"not {STANDIN_SWEEP_POINTS}")
    unique = one_operating_point(table["drive"], table["error_v"])
    output = run_ngspice(folder / "start", standin_deck(
        STANDIN_START_DECK, condition, "vfixture fixture_vdd 0 dc {vdd} pwl(0 0 1u {vdd})", fixture))
    figures = read_figures(output, STANDIN_START_FIGURES, folder / "start" / "run.log")
    return StandinRun(len(crossings_of(table["error_v"])), unique, figures)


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
    hot = CONDITION["slow_1p08V_125C"]
    for point in DESIGN_POINTS:
        runs = {condition.name: results[(point, condition)] for condition in CONDITIONS}
        windows = {name: run.window for name, run in runs.items()}
        common = common_window(windows)
        head = [f"{point.swing:.2f}", f"{point.pair_length:.2f}", f"{point.density:g}", f"{point.lower:g}"]
        if common.closed:
            rows.append(head + ["", "", "none", "", "no window at " + ", ".join(common.closed), ""])
        elif not common.open:
            rows.append(head + [millivolts(common.low), millivolts(common.high), "none", "",
                                f"{', '.join(common.low_worst)}", f"{', '.join(common.high_worst)}"])
        else:
            gain = gain_in_window(runs[hot.name], common.low, common.high)
            low_setter = f"{' and '.join(common.low_worst)} ({windows[common.low_worst[0]].low_limit})"
            high_setter = f"{' and '.join(common.high_worst)} ({windows[common.high_worst[0]].high_limit})"
            rows.append(head + [millivolts(common.low), millivolts(common.high),
                                millivolts(common.high - common.low), f"{gain:.2f}", low_setter, high_setter])
        per_condition.append(head + [edge_text(windows[condition.name]) for condition in CONDITIONS])

    conditions = ", ".join(f"{condition.name} (res_{condition.resistor})" for condition in CONDITIONS)
    return "\n".join([
        "Window of the lower-input shift in mV at held current, common to the nine conditions.",
        f"The tail and the lower ON device keep {HEADROOM_MV:g} mV of headroom or more inside it. The "
        f"replica stand-in holds each tail at I_S = {I_S * 1e6:g} uA, the tail at {TAIL_DENSITY:g} uA/um and "
        f"L = {TAIL_LENGTH:g} um; d is the upper pair's density and lower the lower pair's (uA/um of one side).",
        f"The shift is swept from {SHIFT_START:g} to {SHIFT_STOP:g} V in 5 mV steps. The gain is the "
        "upper pair's least at its crossing over the common window at slow_1p08V_125C.",
        "Each edge names the condition that sets it, and in parentheses the device that closes "
        "the window just outside it there.",
        "",
        command_line("windows"),
        "",
        rst_table(["dV (V)", "L (um)", "d", "lower", "low", "high", "width", "gain ss 125",
                   "low edge set by", "high edge set by"], rows),
        "",
        "Window of each condition in mV of shift.",
        f"The columns are {conditions}.",
        "An edge marked * is the end of the sweep.",
        "",
        command_line("windows"),
        "",
        rst_table(["dV (V)", "L (um)", "d", "lower"] + [short_condition(condition) for condition in CONDITIONS],
                  per_condition),
    ])


def shifters_report(results, stages):
    text = shifter_text()
    summary = []
    for key, shifter in SHIFTERS.items():
        area = area_estimate(subckt_devices(text, shifter.subckt))
        summary.append([key, shifter.description, f"{area:.1f}"])

    parts = []
    verdicts = []
    for point in SHIFTER_STACKS:
        rows = []
        least = []
        for key in SHIFTERS:
            runs = {condition.name: results[(key, point, condition)] for condition in CONDITIONS}
            for condition in CONDITIONS:
                run = runs[condition.name]
                figures = run.figures
                rows.append([key, condition.name, millivolts(figures["shift_v"]),
                             f"{figures['tail_mv']:.0f}", f"{figures['lower_on_mv']:.0f}",
                             "-" if run.least_sink is None else f"{run.least_sink:.0f}",
                             f"{100 * figures['steering']:.1f}",
                             *(settle_text(run.settles[(direction, count)])
                               for count in RUNS_MEASURED for direction in ("rise", "fall")),
                             f"{stages[condition.name] * 1e12:.0f}",
                             f"{figures['clock_fast_mv']:.0f}", f"{figures['clock_slow_mv']:.0f}",
                             f"{figures['supply_ua']:.1f}", f"{figures['pin_na']:.2g}",
                             f"{figures['pin_ff']:.0f}", f"{figures['plain_ff']:.0f}"])
            verdict = judge(key, runs, stages)
            if point == RULE_STACK:
                verdicts.append(verdict)
            shifts = [run.figures["shift_v"] for run in runs.values()]
            sinks = [run.least_sink for run in runs.values() if run.least_sink is not None]
            least.append([key, f"{millivolts(min(shifts))}-{millivolts(max(shifts))}",
                          f"{min(run.figures['tail_mv'] for run in runs.values()):.0f}",
                          f"{min(run.figures['lower_on_mv'] for run in runs.values()):.0f}",
                          f"{min(sinks):.0f}" if sinks else "-",
                          f"{100 * min(run.figures['steering'] for run in runs.values()):.1f}",
                          f"{verdict.ratio:.2f}",
                          f"{min(run.figures['clock_fast_mv'] for run in runs.values()):.0f}",
                          f"{min(run.figures['clock_slow_mv'] for run in runs.values()):.0f}",
                          f"{max(run.figures['pin_ff'] for run in runs.values()):.0f}",
                          f"{max(run.figures['plain_ff'] for run in runs.values()):.0f}",
                          f"{verdict.current_ua:.1f}",
                          "yes" if verdict.rows_held else "no"])
        label = (f"upper pair {point.density:g} uA/um, lower pair {point.lower:g} uA/um, "
                 f"dV = {point.swing:.2f} V, L = {point.pair_length:g} um")
        parts += [
            f"Shifters in the stack at held current: {label}.",
            "",
            command_line("shifters"),
            "",
            rst_table(["shifter", "shift (mV)", "tail (mV)", "lower ON (mV)", "sink (mV)", "steering (%)",
                       "settling / stage", "4.5 GHz (mV)", "3 GHz (mV)", "pin (fF)", "upper pin (fF)",
                       "current (uA)", "rows held"], least),
            "",
            f"Each condition: {label}.",
            "",
            command_line("shifters"),
            "",
            rst_table(["shifter", "condition", "shift", "tail", "lower ON", "sink", "steering", "rise 1",
                       "fall 1", "rise 64", "fall 64", "stage", "4.5 GHz", "3 GHz", "current", "pin (nA)",
                       "pin (fF)", "upper pin (fF)"], rows),
            "",
        ]

    chosen = choose(verdicts)
    verdict_rows = [[verdict.key, "yes" if verdict.rows_held else "no", "yes" if verdict.pin_free else "no",
                     "yes" if verdict.settles else "no", f"{verdict.ratio:.2f}", f"{verdict.current_ua:.1f}",
                     "yes" if verdict.rule_sized else "no"] for verdict in verdicts]
    return "\n".join([
        "Level-shifter candidates at held current.",
        "The area is an estimate per shifter from drawn device outlines, not from a layout, "
        "and a two-level cell needs two shifters.",
        "",
        command_line("shifters"),
        "",
        rst_table(["shifter", "circuit", "area estimate (um2)"], summary),
        "",
        "Headroom columns are the least over the nine conditions. Settling / stage is the worst ratio of "
        "settling to 5% of the swing from an ideal input edge, after one and after 64 equal bits, to the "
        f"stage delay of {STAGE_FILE.relative_to(ROOT)} at the same condition (an edge still outside the band "
        "at the next input edge counts as that watch). The clock columns are the least amplitude of the "
        "shifted clock pair, half its peak-to-peak difference over the last ten cycles. Pin is the charge "
        "into one shifter input over an edge, over the swing, and upper pin the same for a gate of the "
        "stack's upper pair. Current is the most supply current of the two shifters of one input pair.",
        "Per-condition settling columns are ps from the input's 50% point; a value >N was still outside "
        "the band when the next input edge started, N ps later.",
        "",
        *parts,
        "The choice, from the rule-sized stack: every 50 mV row held at every condition, no current from "
        f"the pin (at most {PIN_LIMIT_NA:g} nA), then settling within one stage delay (else the least "
        "worst ratio), then current.",
        "",
        command_line("shifters"),
        "",
        rst_table(["shifter", "rows held", "no pin current", "settles in a stage", "settling / stage",
                   "current (uA)", "rule-sized"], verdict_rows),
        "",
        f"chosen: {chosen.key if chosen else 'none holds every row'}",
    ])


def tied_report(results):
    chosen = choose_tied(results)
    rows = []
    for key in sorted(results):
        figures = results[key]
        offsets = [(values["shift_v"] - values["library_shift_v"]) * 1000 for values in figures.values()]
        rows.append([key.label, f"{min(offsets):+.1f} to {max(offsets):+.1f}",
                     f"{max(values['supply_ua'] for values in figures.values()):.2f}",
                     f"{min(values['sink_mv'] for values in figures.values()):.0f}",
                     f"{min(values['series_mv'] for values in figures.values()):.0f}",
                     f"{min(values['tail_mv'] for values in figures.values()):.0f}"])
    detail = []
    if chosen:
        for name, values in results[chosen].items():
            detail.append([name, millivolts(values["shift_v"]), millivolts(values["library_shift_v"]),
                           f"{values['supply_ua']:.2f}", f"{values['sink_mv']:.0f}",
                           f"{values['series_mv']:.0f}", f"{values['tail_mv']:.0f}"])
    return "\n".join([
        "The buffer's tied-input shifter: the library shifter with every width over the scale and the "
        "follower's then times the factor, in fingers no wider than the buffer's rows "
        f"({TIED_WIDEST['follower']:g} um for the follower, {TIED_WIDEST['sink']:g} um for the sink), in the "
        "buffer's stack at held current.",
        f"A copy is kept if its shift stays within {TIED_LIMIT_MV:g} mV of the library shifter's in the "
        "replica of the same run and its sink keeps 50 mV at every condition; the kept copy of least "
        "current is chosen. The series device and tail are the buffer's rows at that shift.",
        "Offsets are the copy's shift less the library shifter's over the nine conditions, current is the "
        "most, and headroom the least.",
        "",
        command_line("tied"),
        "",
        rst_table(["copy", "offset (mV)", "current (uA)", "sink (mV)", "series (mV)", "tail (mV)"], rows),
        "",
        f"chosen: {chosen.label if chosen else 'none'}",
        "",
        rst_table(["condition", "shift (mV)", "library shift (mV)", "current (uA)", "sink (mV)",
                   "series (mV)", "tail (mV)"], detail) if chosen else "",
        "",
        tied_subckt(chosen) if chosen else "",
    ])


def standin_report(results):
    rows = []
    for condition in CONDITIONS:
        run = results[condition.name]
        figures = run.figures
        rows.append([condition.name, str(run.crossings), "yes" if run.unique else "no",
                     f"{figures['vn_op_v'] * 1000:.1f}", f"{figures['vn_start_v'] * 1000:.1f}",
                     "yes" if run.agrees else "no", f"{figures['tail_op_ua']:.2f}",
                     f"{figures['swing_op_v'] * 1000:.1f}"])
    return "\n".join([
        "The stand-in for mcml_bias (benches/vn_standin.sp).",
        "Open loop, the amplifier's drive is swept over its whole bounded range; one operating point means "
        "that the replica's output crosses VDD - dV exactly once, from above to below.",
        "Closed loop, a power-up from every node at 0 V (supply ramp of 1 us, then 2 us) must end at the "
        f"operating point's VN within {STANDIN_AGREE_MV:g} mV.",
        "",
        command_line("standin"),
        "",
        rst_table(["condition", "crossings", "one point", "VN op (mV)", "VN after power-up (mV)", "agrees",
                   "replica tail (uA)", "replica swing (mV)"], rows),
    ])


def stage_report(periods):
    rows = [[name, f"{period:.1f}", f"{period / 10:.1f}"] for name, period in periods.items()]
    return "\n".join([
        "Ring period of the extracted mcml_buf_1 (benches/ring.sp) and the stage delay, a tenth of it.",
        "",
        command_line("stage"),
        "",
        rst_table(["condition", "ring period (ps)", "stage delay (ps)"], rows),
    ])


# commands

def study_windows():
    keys = [(point, condition) for point in DESIGN_POINTS for condition in CONDITIONS]
    tasks = [(run_window_with_gain, (point, condition, RUNS / "windows" / point.label / condition.name))
             for point, condition in keys]
    return windows_report(dict(zip(keys, run_all(tasks)))), len(tasks)


def study_shifters():
    stages = read_stage()
    keys = [(key, point, condition) for key in SHIFTERS for point in SHIFTER_STACKS for condition in CONDITIONS]
    tasks = [(run_shifter, (key, point, condition, RUNS / "shifters" / key / point.label / condition.name))
             for key, point, condition in keys]
    return shifters_report(dict(zip(keys, run_all(tasks))), stages), len(tasks)


def study_tied():
    copies = [Tied(scale, factor) for scale in TIED_SCALES for factor in TIED_FACTORS]
    keys = [(tied, condition) for tied in copies for condition in CONDITIONS]
    tasks = [(run_tied, (tied, condition, RUNS / "tied" / f"scale{tied.scale}_x{tied.factor:g}" / condition.name))
             for tied, condition in keys]
    results = {}
    for (tied, condition), figures in zip(keys, run_all(tasks)):
        results.setdefault(tied, {})[condition.name] = figures
    return tied_report(results), len(tasks)


def study_standin():
    tasks = [(run_standin, (condition, RUNS / "standin" / condition.name)) for condition in CONDITIONS]
    results = dict(zip((condition.name for condition in CONDITIONS), run_all(tasks)))
    report = standin_report(results)
    failed = [name for name, run in results.items() if not (run.unique and run.agrees)]
    if failed:
        raise StudyError(report + "\n\nthe stand-in has no single operating point at " + ", ".join(failed))
    return report, 2 * len(tasks)


def study_stage():
    tasks = [(run_ring, (condition, RUNS / "stage" / condition.name)) for condition in CONDITIONS]
    periods = dict(zip((condition.name for condition in CONDITIONS), run_all(tasks)))
    STAGE_FILE.write_text(stage_text(periods))
    return stage_report(periods), len(tasks)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Stack study of sg13g2_mcml. Runs at most 8 ngspice processes at once "
                    "(fewer with MCML_JOBS or fewer cores), each in its own folder under build/study/stack.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("windows", help="shift window of every design point over the nine conditions")
    commands.add_parser("shifters", help="the shifter candidates in the stack at every condition")
    commands.add_parser("tied", help="the buffer's tied-input shifter scaled down")
    commands.add_parser("standin", help="one operating point of the stand-in for mcml_bias")
    commands.add_parser("stage", help="write sizes/stage_delay.tcl from the ring of the extracted buffer")
    chosen = parser.parse_args(arguments)

    start = time.monotonic()
    try:
        report, count = {"windows": study_windows, "shifters": study_shifters, "tied": study_tied,
                         "standin": study_standin, "stage": study_stage}[chosen.command]()
    except StudyError as error:
        print(f"stack_study: {error}", file=sys.stderr)
        return 1
    print(report)
    print()
    print(f"{count} ngspice runs on {jobs()} threads in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
