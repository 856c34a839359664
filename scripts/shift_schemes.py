#!/usr/bin/env python3
"""Shift schemes for the narrow windows of the faster operating points: candidates beside the
library follower, run in the two-level stack at held current at the nine conditions."""

import argparse
import math
import re
import sys
import tempfile
import time
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stack_study  # noqa: E402

from stack_study import CONDITION, CONDITIONS, StudyError  # noqa: E402

ROOT = stack_study.ROOT
RUNS = ROOT / "build" / "study" / "schemes"
SCHEME_DECK = ROOT / "benches" / "study" / "scheme_stack.sp"
SCHEME_CELLS = ROOT / "benches" / "study" / "schemes.inc"
REPLICA = ROOT / "benches" / "study" / "replica.inc"

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
NESTING = 8

SCHEME_FIGURES = stack_study.SHIFTER_FIGURES + ("line_ua", "line_v", "clock_shift_v", "clock_tail_mv",
                                                "clock_lower_mv")
WIRE_PER_PIN_FF = 5.0
COLD_START = CONDITION["slow_1p08V_m40C"]

# the level line as the study states it: Metal2, 0.3 um wide, 100 um long, 16 shifters on it
LINE_SHEET_OHM = 0.11
LINE_WIDTH_UM = 0.3
LINE_LENGTH_UM = 100.0
LINE_TAPS = 16
LINE_SWEEP_POINTS = 801
LINE_AGREE_MV = 1.0
LINE_FIGURES = ("line_op_v", "line_start_v", "vn_op_v", "vn_start_v", "shift_op_v", "shift_start_v")
LINE_OPEN_COLUMNS = ("drive", "shift_v", "line_v")

DROOP_LIMIT = 0.05


@dataclass(frozen=True)
class Candidate:
    subckt: str
    description: str
    line: str = "none"
    fanout: int = 1
    wire_ff: float = 0.0
    clock_only: bool = False
    coupling: float = 1.0
    line_sign: int = 1


LINES = ("none", "loop", "bias")

CANDIDATES = {
    "SW48": Candidate("scheme_sw48", "library follower SW48: 192/1 um on a 48 uA sink at VN"),
    "NIP90": Candidate("scheme_nip90", "NMOS follower 24/0.13 um, rppd 0.5x9 um on a 40 uA sink, PMOS follower "
                       "16/0.13 um on a 40 uA PMOS source (16/0.5 um, mirror 4/0.5 um on a 10 uA sink)"),
    "NIP190": Candidate("scheme_nip190", "NMOS follower 24/0.13 um, rppd 0.5x4.5 um on an 80 uA sink, PMOS follower "
                        "16/0.13 um on an 80 uA PMOS source (32/0.5 um, mirror 8/0.5 um on a 20 uA sink)"),
    "NIP280": Candidate("scheme_nip280", "NMOS follower 36/0.13 um, rppd 0.5x3 um on a 120 uA sink, PMOS follower "
                        "24/0.13 um on a 120 uA PMOS source (48/0.5 um, mirror 12/0.5 um on a 30 uA sink)"),
    "FEED": Candidate("scheme_line_feed", "NIP90 with its PMOS follower fed from the level line VL through rppd "
                      "0.5x9 um", line="loop", line_sign=1),
    "LINE": Candidate("scheme_line", "NMOS follower 24/0.26 um on a 240 uA sink, rppd 0.5x3 um above it carried by "
                      "a PMOS source 64/0.5 um whose gate is the level line VL", line="loop", line_sign=-1),
    "LINEC": Candidate("scheme_line_coupled", "NMOS follower 12/0.26 um on a 40 uA sink, rppd 0.5x18 um above it "
                       "carried by a PMOS source 16/1 um on VL, cap_cmim 9x9 um from the pin to the lower gate",
                       line="loop", line_sign=-1),
    "LINEC140": Candidate("scheme_line_coupled140", "NMOS follower 12/0.26 um on a 60 uA sink, rppd 0.5x12 um above "
                          "it carried by a PMOS source 24/1 um on VL, cap_cmim 9.75x9.75 um from the pin",
                          line="loop", line_sign=-1),
    "SHARE4": Candidate("scheme_nip190", "NIP190 driving the lower gates of four stacks, 5 fF of wire per pin",
                        fanout=4, wire_ff=WIRE_PER_PIN_FF),
    "COUPLE": Candidate("scheme_couple", "clock pins only: cap_cmim 7x7 um from the pin, DC from a bias line "
                        "through rppd 5 x 0.5x60 um", line="bias", clock_only=True, coupling=0.85),
}


# the schemes as netlists

def subckt_table(text):
    """{name: (ports, default parameters, element lines as field lists)} of every subcircuit of
    text, names in lower case."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise StudyError(f"continuation with nothing to continue: '{stripped}'")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)

    found = {}
    current = None
    for line in joined:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise StudyError(f"subcircuit {fields[1]} starts inside {current[0]}")
            current = (fields[1].lower(), [field.lower() for field in fields[2:] if "=" not in field],
                       assignments(fields[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise StudyError(".ends with no subcircuit open")
            found[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[3].append(fields)
    if current is not None:
        raise StudyError(f"subcircuit {current[0]} has no .ends")
    return found


def assignments(fields):
    return {key.lower(): value for key, equals, value in (field.partition("=") for field in fields) if equals}


def scheme_text():
    return stack_study.SHIFTER_CELLS.read_text() + "\n" + SCHEME_CELLS.read_text()


@dataclass(frozen=True)
class Device:
    path: tuple
    model: str
    nodes: tuple
    values: dict
    scope: dict

    def sizes(self, parameters=None):
        """w, l (um) and ng of the device, its {name} values from its subcircuit or parameters."""
        scope = dict(parameters or {}, **self.scope)
        found = {}
        for key in ("w", "l", "ng"):
            if key in self.values:
                scale = 1 if key == "ng" else 1e6
                found[key] = stack_study.spice_number(self.values[key], scope, "/".join(self.path)) * scale
        return found


def flatten(table, name):
    """Kit devices of subcircuit name, through nested subcircuits; nodes are the top ports or
    'path/node' inside."""
    devices = []

    def resolve(node, path, mapping):
        if node in mapping:
            return mapping[node]
        if node == "0":
            return node
        return "/".join(path + (node,))

    def walk(subckt, path, mapping, scope, depth):
        if depth > NESTING:
            raise StudyError(f"{name}: subcircuits nested deeper than {NESTING}")
        if subckt not in table:
            raise StudyError(f"no subcircuit {subckt}")
        for fields in table[subckt][2]:
            element = fields[0].lower()
            if not element.startswith("x"):
                raise StudyError(f"{subckt}: '{' '.join(fields)}' is not a kit device or subcircuit")
            plain = [field.lower() for field in fields[1:] if "=" not in field]
            if not plain:
                raise StudyError(f"{subckt}: '{' '.join(fields)}' names no model")
            model, terminals = plain[-1], plain[:-1]
            nodes = tuple(resolve(node, path, mapping) for node in terminals)
            where = path + (element,)
            given = assignments(fields[1:])
            if model in KIT_DEVICES:
                devices.append(Device(where, model, nodes, given, scope))
            elif model in table:
                ports, defaults = table[model][0], table[model][1]
                if len(ports) != len(terminals):
                    raise StudyError(f"{subckt}: {element} gives {len(terminals)} nodes to {model}, "
                                     f"which has {len(ports)}")
                inner = dict(scope, **defaults)
                for key, value in given.items():
                    found = re.fullmatch(r"\{\s*([a-z_][a-z_0-9]*)\s*\}", value, re.I)
                    inner[key] = scope.get(found[1].lower(), value) if found else value
                walk(model, where, dict(zip(ports, nodes)), inner, depth + 1)
            else:
                raise StudyError(f"{subckt}: {element} calls {model}, neither a kit device nor a subcircuit")

    if name not in table:
        raise StudyError(f"no subcircuit {name}")
    walk(name, (), {port: port for port in table[name][0]}, dict(table[name][1]), 0)
    return devices


@dataclass(frozen=True)
class Row:
    kind: str
    path: tuple
    model: str

    def figure(self, side):
        return f"{self.kind}_{side}_{'_'.join(self.path)}_mv"

    def device(self, side):
        return f"@n.xdata.xshifter_{side}.{'.'.join(self.path)}.n{self.model}"


def headroom_rows(devices):
    """The 50 mV rows of a scheme: every device whose gate is at VN (a sink, which must be named
    xsink) and every PMOS named xsource (a current source from VDD)."""
    rows = []
    for device in devices:
        if device.model not in MOS:
            continue
        leaf = device.path[-1]
        if device.nodes[1] == "vn":
            if not leaf.startswith("xsink"):
                raise StudyError(f"{'.'.join(device.path)} has its gate at VN but is not named xsink")
            rows.append(Row("sink", device.path, device.model))
        elif leaf.startswith("xsource"):
            if device.model != "sg13_lv_pmos":
                raise StudyError(f"{'.'.join(device.path)} is named xsource but is not a PMOS")
            rows.append(Row("source", device.path, device.model))
    return rows


def row_lines(rows):
    lines = []
    for row in rows:
        for side in ("on", "off"):
            device = row.device(side)
            lines.append(f"let {row.figure(side)} = 1000 * ({device}[vds] - {device}[vdss])")
            lines.append(f"print {row.figure(side)}")
    return "\n".join(lines)


def scheme_rows(key, text=None):
    table = subckt_table(text if text is not None else scheme_text())
    return headroom_rows(flatten(table, CANDIDATES[key].subckt))


def scheme_area(key, parameters=None, text=None):
    table = subckt_table(text if text is not None else scheme_text())
    devices = flatten(table, CANDIDATES[key].subckt)
    return stack_study.area_estimate([(device.model, device.sizes(parameters)) for device in devices])


# decks

def line_text(candidate):
    if candidate.line == "none":
        return "vline VL 0 {vdd}"
    if candidate.line == "loop":
        return loop_line(candidate)
    if candidate.line == "bias":
        return f"vline VL 0 {{vdd - level_shift - {candidate.coupling:g} * swing / 2}}"
    raise StudyError(f"unknown level line '{candidate.line}', not one of {', '.join(LINES)}")


def core_lines(candidate):
    if candidate.fanout < 1:
        raise StudyError(f"fan-out {candidate.fanout} is not a positive count")
    return "\n".join(f"xcore{index} VDD VSS VN lower_on lower_off core"
                     for index in range(1, candidate.fanout + 1))


def wire_lines(candidate):
    if candidate.wire_ff <= 0:
        return ""
    return (f"cwire_on lower_on VSS {candidate.wire_ff:g}f\n"
            f"cwire_off lower_off VSS {candidate.wire_ff:g}f")


def scheme_parameters(point, level_shift):
    return dict(point.parameters(), level_shift=f"{level_shift:.4f}")


def scheme_deck(key, point, condition, level_shift, text=None):
    candidate = CANDIDATES[key]
    rows = scheme_rows(key, text)
    substitutions = {"SCHEME": candidate.subckt, "LINE": line_text(candidate), "CORES": core_lines(candidate),
                     "WIRE": wire_lines(candidate), "ROWS": row_lines(rows)}
    return stack_study.deck_text(SCHEME_DECK, condition, scheme_parameters(point, level_shift), substitutions), rows


# runs

@dataclass(frozen=True)
class SchemeRun:
    figures: dict
    rows: dict
    settles: dict
    droop: object

    @property
    def least(self):
        return {kind: min((value for name, value in self.rows.items() if name.startswith(kind + "_")),
                          default=None) for kind in ("sink", "source")}

    @property
    def current_ua(self):
        """Current of the two shifters of one input pair, from the supply and from the line."""
        return self.figures["supply_ua"] + self.figures["line_ua"]

    def shifter_run(self):
        """The run as stack_study judges it: every 50 mV row with the sinks, the line's current with
        the supply's."""
        return stack_study.ShifterRun(dict(self.figures, supply_ua=self.current_ua), dict(self.rows),
                                      self.settles)


def read_wave(folder):
    wave = stack_study.read_table(Path(folder) / "settle.txt", stack_study.WAVE_COLUMNS)
    if abs(wave["time"][-1] - stack_study.PATTERN_STOP) > 1e-12:
        raise StudyError(f"{folder}: the transient stopped at {wave['time'][-1] * 1e9:.3f} ns, "
                         f"not {stack_study.PATTERN_STOP * 1e9:g} ns")
    return wave


def read_run(output, rows, folder, swing):
    log = Path(folder) / "run.log"
    figures = stack_study.read_figures(output, SCHEME_FIGURES, log)
    names = tuple(row.figure(side) for row in rows for side in ("on", "off"))
    values = stack_study.read_figures(output, names, log) if names else {}
    wave = read_wave(folder)
    return SchemeRun(figures, values, stack_study.settling(wave, swing), droop_time(wave, swing, figures["shift_v"]))


def run_scheme(key, point, condition, level_shift, folder):
    text, rows = scheme_deck(key, point, condition, level_shift)
    output = stack_study.run_ngspice(folder, text)
    return read_run(output, rows, folder, point.swing)


# the coupled clock's droop

@dataclass(frozen=True)
class Droop:
    time: float | None
    watched: float
    tau: float | None

    @property
    def corner(self):
        return None if self.tau is None else 1 / (2 * math.pi * self.tau)

    def lowest_clock(self, swing, amplitude):
        """The clock whose half period lets a lower gate swinging amplitude either side of its rest
        droop by DROOP_LIMIT of the swing; None without a tau, and 0 if it never droops that far."""
        if self.tau is None:
            return None
        if amplitude <= DROOP_LIMIT * swing:
            return 0.0
        half_period = -self.tau * math.log(1 - DROOP_LIMIT * swing / amplitude)
        return 1 / (2 * half_period)


def droop_time(wave, swing, shift, bit=stack_study.BIT, edge=stack_study.EDGE):
    """How fast a lower gate loses its level in a run of 64 equal bits.

    For each output and each of the two edges that start a run of 64, the time from half a bit
    after the edge, once the edge itself is over, until the output has moved back by DROOP_LIMIT of
    the swing; the shortest over the four. The rest level is the operating point's, VDD less
    shift, and tau comes from the droop against it.
    """
    times = wave["time"]
    driven = wave["v(A)"]
    middle_level = (max(driven) + min(driven)) / 2
    starts = [moment for moment, _ in stack_study.crossings(times, driven, middle_level)]
    long_edges = [index for index in range(len(starts) - 1)
                  if abs((starts[index + 1] - starts[index]) / bit - 64) < 0.05]
    if len(long_edges) != 2:
        raise StudyError(f"the input has {len(long_edges)} runs of 64 equal bits, not 2")

    rest = max(driven) - shift
    found = []
    for index in long_edges:
        begin, stop = starts[index] + bit / 2, starts[index + 1] - edge / 2
        window = [position for position, moment in enumerate(times) if begin <= moment <= stop]
        if len(window) < 2:
            raise StudyError(f"fewer than two samples in the run after {starts[index] * 1e9:.3f} ns")
        for name in ("v(lower_on)", "v(lower_off)"):
            values = wave[name]
            level = stack_study.value_at(times, values, begin)
            sign = 1 if level > rest else -1
            goal = level - sign * DROOP_LIMIT * swing
            after = [position for position in window if sign * (values[position] - goal) <= 0]
            if not after:
                found.append(Droop(None, stop - begin, None))
                continue
            moment = times[after[0]] - begin
            tau = None
            ratio = (values[after[0]] - rest) / (level - rest) if level != rest else 0.0
            if 0 < ratio < 1:
                tau = -moment / math.log(ratio)
            found.append(Droop(moment, stop - begin, tau))
    drooped = [droop for droop in found if droop.time is not None]
    if drooped:
        return min(drooped, key=lambda droop: droop.time)
    return min(found, key=lambda droop: droop.watched)


# windows and judging

def windows(point, folder_root):
    """{condition: Window or None} from stack_study's ideal-shift sweep at the same point."""
    tasks = [(stack_study.run_window, (point, condition, Path(folder_root) / "windows" / point.label / condition.name))
             for condition in CONDITIONS]
    return dict(zip((condition.name for condition in CONDITIONS), stack_study.run_all(tasks)))


def middle(window):
    if window is None:
        raise StudyError("no window at this condition, so no middle")
    return (window.low + window.high) / 2


def window_margin(shift, window):
    """Least distance in V from shift to either edge of the condition's window; negative outside."""
    if window is None:
        return None
    return min(shift - window.low, window.high - shift)


def judge(key, runs, stages):
    """stack_study's verdict with every 50 mV row of the scheme and its line's current; a scheme for
    clock pins only is never rule-sized for data."""
    verdict = stack_study.judge(key, {name: run.shifter_run() for name, run in runs.items()}, stages)
    return replace(verdict, rule_sized=not CANDIDATES[key].clock_only if key in CANDIDATES else True)


def choose(verdicts):
    return stack_study.choose(verdicts)


# stage delay

def stage_delays(stage_ps=None, stage_file=None):
    """{condition: seconds} from one number for every condition or from a stage file."""
    if (stage_ps is None) == (stage_file is None):
        raise StudyError("give the stage delay either as one number in ps or as a stage file")
    if stage_file is not None:
        return stack_study.read_stage(stage_file)
    value = stack_study.number(str(stage_ps), "--stage-ps")
    if value <= 0:
        raise StudyError(f"stage delay {value:g} ps is not positive")
    return {condition.name: value * 1e-12 for condition in CONDITIONS}


def design_point(text):
    fields = text.split(",")
    if len(fields) not in (3, 4):
        raise StudyError(f"'{text}' is not SWING,LENGTH,DENSITY[,LOWER]")
    values = [stack_study.number(field, "--point") for field in fields]
    if any(value <= 0 for value in values):
        raise StudyError(f"'{text}' has a value that is not positive")
    return stack_study.DesignPoint(*values)


# the level line

def line_drop(current_per_shifter_ua, taps=LINE_TAPS):
    """(resistance in ohm, far-end drop in V) of the line with taps shifters evenly along it, fed
    from one end."""
    squares = LINE_LENGTH_UM / LINE_WIDTH_UM
    resistance = LINE_SHEET_OHM * squares
    drop = current_per_shifter_ua * 1e-6 * resistance / taps * sum(range(1, taps + 1))
    return resistance, drop


LINE_OPEN = """\
* level line with its loop opened at the amplifier's output: the replica's shift against the drive (template for scripts/shift_schemes.py line)
.options itl1=300 itl2=200
.include @ROOT@/benches/study/shifters.inc
.include @ROOT@/benches/study/schemes.inc
@FIXTURE@
vss VSS 0 0
xfixture_shifter fixture_vdd fixture_sh fixture_vdd VSS VN VL @SCHEME@
@LOOP@
vline_open line_amp 0 0

.control
dc vline_open -4 4 0.01
let drive = v(line_amp)
let shift_v = v(fixture_vdd) - v(fixture_sh)
let line_v = v(VL)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata open.txt drive shift_v line_v
.endc
.end
"""

LINE_START = """\
* level line at its operating point, and after a power-up from every node at 0 V (template for scripts/shift_schemes.py line)
.options itl1=300 itl4=50
.include @ROOT@/benches/study/shifters.inc
.include @ROOT@/benches/study/schemes.inc
@FIXTURE@
vss VSS 0 0
xfixture_shifter fixture_vdd fixture_sh fixture_vdd VSS VN VL @SCHEME@
@LOOP@

.control
op
let line_op_v = v(VL)
let vn_op_v = v(VN)
let shift_op_v = v(fixture_vdd) - v(fixture_sh)
print line_op_v vn_op_v shift_op_v

* the supply ramps over 1 us from 0 V, and both loops have 2 us more
tran 1n 3u uic
let shift = v(fixture_vdd) - v(fixture_sh)
meas tran line_start_v find v(VL) at=3u
meas tran vn_start_v find v(VN) at=3u
meas tran shift_start_v find shift at=3u
.endc
.end
"""


def fixture_text(supply):
    text = REPLICA.read_text()
    pattern = r"^vfixture\s+fixture_vdd\s+0\s+\{vdd\}\s*$"
    if not re.search(pattern, text, re.M):
        raise StudyError(f"{REPLICA}: no line 'vfixture fixture_vdd 0 {{vdd}}'")
    return re.sub(pattern, supply, text, flags=re.M)


def template_deck(template, condition, parameters, substitutions):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "template.sp"
        path.write_text(template)
        return stack_study.deck_text(path, condition, parameters, substitutions)


@dataclass(frozen=True)
class OpenSweep:
    drive: tuple
    shift: tuple
    line: tuple

    @property
    def reach(self):
        return min(self.shift), max(self.shift)

    def error(self, target):
        return [shift - target for shift in self.shift]


def line_target(window, sweep):
    """(target shift, reached) of a level line: the middle of the part of the condition's window
    that the line reaches over its whole range, or, where it reaches none of it, the window's edge
    nearest to what it reaches."""
    if window is None:
        raise StudyError("no window at this condition, so no target for the level line")
    low, high = sweep.reach
    inside_low, inside_high = max(low, window.low), min(high, window.high)
    if inside_low <= inside_high:
        return (inside_low + inside_high) / 2, True
    return (window.low if high < window.low else window.high), False


def open_slope(sweep, target):
    """d(shift)/d(VL) across the crossing of the target, or None without exactly one crossing."""
    error = sweep.error(target)
    found = stack_study.crossings_of(error)
    if len(found) != 1:
        return None
    index = found[0]
    following = next(position for position in range(index + 1, len(error)) if error[position] != 0)
    change = sweep.line[following] - sweep.line[index]
    if change == 0:
        return None
    return (sweep.shift[following] - sweep.shift[index]) / change


def loop_line(candidate):
    return (f"xline VL fixture_vdd fixture_sh line_amp line_loop target={{level_shift}} "
            f"sign={candidate.line_sign}")


def line_deck(template, key, point, condition, level_shift, supply):
    candidate = CANDIDATES[key]
    if candidate.line != "loop":
        raise StudyError(f"{key} takes no level line from a loop")
    return template_deck(template, condition, scheme_parameters(point, level_shift),
                         {"FIXTURE": fixture_text(supply), "SCHEME": candidate.subckt, "LOOP": loop_line(candidate)})


def run_open(key, point, condition, folder):
    """The replica's shift over the line amplifier's whole drive, the loop open."""
    folder = Path(folder)
    stack_study.run_ngspice(folder, line_deck(LINE_OPEN, key, point, condition, 0.0, "vfixture fixture_vdd 0 {vdd}"))
    table = stack_study.read_table(folder / "open.txt", LINE_OPEN_COLUMNS)
    if len(table["drive"]) != LINE_SWEEP_POINTS:
        raise StudyError(f"{folder}: the open-loop sweep has {len(table['drive'])} points, not {LINE_SWEEP_POINTS}")
    if any(later <= earlier for earlier, later in zip(table["drive"], table["drive"][1:])):
        raise StudyError(f"{folder}: the open-loop drive does not rise through the sweep")
    return OpenSweep(tuple(table["drive"]), tuple(table["shift_v"]), tuple(table["line_v"]))


@dataclass(frozen=True)
class LineRun:
    target: float
    crossings: int
    unique: bool
    slope: float | None
    figures: dict | None

    @property
    def agrees(self):
        if self.figures is None:
            return None
        return all(abs(self.figures[f"{name}_start_v"] - self.figures[f"{name}_op_v"]) * 1000
                   <= LINE_AGREE_MV + 1e-9 for name in ("line", "vn", "shift"))


def line_check(sweep, target, figures=None):
    error = sweep.error(target)
    return LineRun(target, len(stack_study.crossings_of(error)),
                   stack_study.one_operating_point(sweep.drive, error), open_slope(sweep, target), figures)


def run_start(key, point, condition, level_shift, folder):
    """The closed loops at their operating point and at the end of a power-up from 0 V."""
    text = line_deck(LINE_START, key, point, condition, level_shift,
                     "vfixture fixture_vdd 0 dc {vdd} pwl(0 0 1u {vdd})")
    output = stack_study.run_ngspice(folder, text)
    return stack_study.read_figures(output, LINE_FIGURES, Path(folder) / "run.log")


def line_sweeps(key, point, folder_root):
    """{condition: OpenSweep} of a level-line scheme."""
    tasks = [(run_open, (key, point, condition, Path(folder_root) / condition.name)) for condition in CONDITIONS]
    return dict(zip((condition.name for condition in CONDITIONS), stack_study.run_all(tasks)))


# tables

def millivolts(value):
    return stack_study.millivolts(value)


def rst_table(headers, rows):
    return stack_study.rst_table(headers, rows)


def least_text(value):
    return "-" if value is None else fixed(value, 0)


def fixed(value, digits):
    """value to digits places, with no sign on a value that rounds to zero."""
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def droop_text(droop):
    if droop.time is None:
        return f">{droop.watched * 1e12:.0f}"
    return f"{droop.time * 1e12:.0f}"


def command_line(arguments):
    return f"``python3 scripts/shift_schemes.py {arguments}``"


def point_label(point):
    return (f"dV = {point.swing:.2f} V, L = {point.pair_length:g} um, upper pair {point.density:g} uA/um, "
            f"lower pair {point.lower:g} uA/um")


def stage_label(stages):
    values = sorted({round(value * 1e12, 1) for value in stages.values()})
    if len(values) == 1:
        return f"{values[0]:g} ps at every condition"
    return f"{values[0]:g} to {values[-1]:g} ps"


def summary_rows(keys, point):
    text = scheme_text()
    return [[key, CANDIDATES[key].description, f"{scheme_area(key, point.parameters(), text):.1f}"] for key in keys]


def least_row(key, runs, window_of, verdict):
    candidate = CANDIDATES[key]
    figures = [run.figures for run in runs.values()]
    shifts = [values["shift_v"] for values in figures]
    margins = [window_margin(run.figures["shift_v"], window_of[name]) for name, run in runs.items()]
    sinks = [run.least["sink"] for run in runs.values() if run.least["sink"] is not None]
    sources = [run.least["source"] for run in runs.values() if run.least["source"] is not None]
    return [
        key, f"{millivolts(min(shifts))}-{millivolts(max(shifts))}", millivolts(max(shifts) - min(shifts)),
        "-" if None in margins else f"{min(margins) * 1000:.0f}",
        f"{min(values['tail_mv'] for values in figures):.0f}",
        f"{min(values['lower_on_mv'] for values in figures):.0f}",
        f"{min(sinks):.0f}" if sinks else "-", f"{min(sources):.0f}" if sources else "-",
        fixed(min(values["lower_swing_v"] for values in figures) * 1000, 0),
        f"{100 * min(values['steering'] for values in figures):.1f}",
        f"{verdict.ratio:.2f}",
        f"{min(values['clock_fast_mv'] for values in figures):.0f}",
        f"{min(values['clock_slow_mv'] for values in figures):.0f}",
        f"{max(values['pin_ff'] for values in figures):.0f}",
        f"{max(abs(values['pin_na']) for values in figures):.2g}",
        fixed(verdict.current_ua, 1), fixed(verdict.current_ua / candidate.fanout, 1),
        "yes" if verdict.rows_held else "no"]


def detail_row(key, condition, run, window, stage):
    figures = run.figures
    margin = window_margin(figures["shift_v"], window)
    return [
        key, condition.name, millivolts(figures["shift_v"]), "-" if margin is None else f"{margin * 1000:.0f}",
        f"{figures['tail_mv']:.0f}", f"{figures['lower_on_mv']:.0f}",
        least_text(run.least["sink"]), least_text(run.least["source"]),
        fixed(figures['lower_swing_v'] * 1000, 0), f"{100 * figures['steering']:.1f}",
        *(stack_study.settle_text(run.settles[(direction, count)])
          for count in stack_study.RUNS_MEASURED for direction in ("rise", "fall")),
        f"{stage * 1e12:.0f}", f"{figures['clock_fast_mv']:.0f}", f"{figures['clock_slow_mv']:.0f}",
        fixed(run.current_ua, 1), fixed(figures["line_ua"], 2), f"{figures['pin_ff']:.0f}",
        f"{figures['plain_ff']:.0f}"]


def line_rows(key, results, targets):
    rows = []
    for condition in CONDITIONS:
        run = results[(key, condition.name)]
        sweep, target, reached = targets[(key, condition.name)]
        check = line_check(sweep, target)
        rows.append([key, condition.name, f"{millivolts(sweep.reach[0])}-{millivolts(sweep.reach[1])}",
                     millivolts(target), "yes" if reached else "no", str(check.crossings),
                     "-" if check.slope is None else f"{check.slope:.2f}", millivolts(run.figures["line_v"]),
                     fixed(run.figures["line_ua"] / 2, 2)])
    return rows


def budget_row(key, results):
    per_shifter = max(results[(key, condition.name)].figures["line_ua"] for condition in CONDITIONS) / 2
    resistance, drop = line_drop(per_shifter)
    return [key, fixed(per_shifter, 2), fixed(LINE_TAPS * per_shifter, 1), f"{resistance:.1f}",
            fixed(drop * 1000, 2)]


def droop_rows(key, results, swing):
    rows = []
    for condition in CONDITIONS:
        run = results[(key, condition.name)]
        figures = run.figures
        lowest = run.droop.lowest_clock(swing, figures["clock_slow_mv"] / 2000)
        rows.append([key, condition.name, droop_text(run.droop),
                     "-" if run.droop.tau is None else f"{run.droop.tau * 1e9:.2f}",
                     "-" if lowest is None else f"{lowest * 1e-6:.0f}",
                     "-" if run.droop.corner is None else f"{run.droop.corner * 1e-6:.1f}",
                     millivolts(figures["clock_shift_v"]), f"{figures['clock_tail_mv']:.0f}",
                     f"{figures['clock_lower_mv']:.0f}", f"{figures['clock_fast_mv']:.0f}",
                     f"{figures['clock_slow_mv']:.0f}"])
    return rows


def schemes_report(point, results, window_of, targets, stages, keys, arguments):
    label = point_label(point)
    verdicts = []
    least = []
    detail = []
    for key in keys:
        runs = {condition.name: results[(key, condition.name)] for condition in CONDITIONS}
        verdict = judge(key, runs, stages)
        verdicts.append(verdict)
        least.append(least_row(key, runs, window_of, verdict))
        detail += [detail_row(key, condition, runs[condition.name], window_of[condition.name],
                              stages[condition.name]) for condition in CONDITIONS]

    window_rows = [[name, stack_study.edge_text(window), "-" if window is None else millivolts(middle(window))]
                   for name, window in window_of.items()]
    chosen = choose(verdicts)
    verdict_rows = [[verdict.key, "yes" if verdict.rows_held else "no", "yes" if verdict.pin_free else "no",
                     "yes" if verdict.settles else "no", f"{verdict.ratio:.2f}", fixed(verdict.current_ua, 1),
                     "yes" if verdict.rule_sized else "no"] for verdict in verdicts]
    parts = [
        f"Shift schemes at held current: {label}; stage delay {stage_label(stages)}.",
        "The area is an estimate per shifter from drawn device outlines; a two-level input takes two shifters.",
        "",
        command_line(arguments),
        "",
        rst_table(["scheme", "circuit", "area estimate (um2)"], summary_rows(keys, point)),
        "",
        "Window of each condition in mV of shift, from stack_study's ideal sweep at the same point, and its "
        "middle; an edge marked * is the end of the sweep.",
        "",
        rst_table(["condition", "window (mV)", "middle (mV)"], window_rows),
        "",
        "Over the nine conditions: the shift with the input at VDD and its spread, the least margin from the "
        "shift to an edge of the same condition's window, the least headroom of the tail, the lower ON device, "
        "any device at VN (sink) and any PMOS source, the least DC swing at the lower gates, the least "
        "steering, the worst settling to 5% of the swing after one and 64 equal bits over that condition's "
        "stage delay, the least clock amplitude, the most pin load (charge into one shifter input over an "
        "edge, over the swing) and DC pin current, the most current of the two shifters of one input pair "
        "from the supply and the line, and that current over the stacks on the shifters.",
        "",
        command_line(arguments),
        "",
        rst_table(["scheme", "shift (mV)", "spread (mV)", "margin (mV)", "tail (mV)", "lower ON (mV)",
                   "sink (mV)", "source (mV)", "swing (mV)", "steering (%)", "settling / stage", "4.5 GHz (mV)",
                   "3 GHz (mV)", "pin (fF)", "pin (nA)", "current (uA)", "per pair (uA)", "rows held"], least),
        "",
        f"Each condition: {label}. Settling columns are ps from the input's 50% point; >N was still outside "
        "the band when the next input edge started, N ps later. Line is the level line's current into the "
        "two shifters in uA.",
        "",
        command_line(arguments),
        "",
        rst_table(["scheme", "condition", "shift", "margin", "tail", "lower ON", "sink", "source", "swing",
                   "steering", "rise 1", "fall 1", "rise 64", "fall 64", "stage", "4.5 GHz", "3 GHz", "current",
                   "line", "pin (fF)", "upper pin (fF)"], detail),
        "",
        "The choice: every 50 mV row held at every condition, no current from the pin (at most "
        f"{stack_study.PIN_LIMIT_NA:g} nA), then settling within one stage delay, then current; a scheme "
        "for clock pins only is never a data shifter.",
        "",
        rst_table(["scheme", "rows held", "no pin current", "settles in a stage", "settling / stage",
                   "current (uA)", "data pins"], verdict_rows),
        "",
        f"chosen: {chosen.key if chosen else 'none holds every row'}",
    ]

    lined = [key for key in keys if CANDIDATES[key].line == "loop"]
    if lined:
        parts += [
            "",
            "Level lines: the shift the line reaches over its whole range with the loop open, the loop's "
            "target (the middle of the part of the window it reaches, or the nearest edge where it reaches "
            "none), how often the open sweep crosses the target, d(shift)/d(VL) there, the line at the "
            "operating point and its current per shifter.",
            "",
            command_line(arguments),
            "",
            rst_table(["scheme", "condition", "reach (mV)", "target (mV)", "in window", "crossings",
                       "slope", "VL (mV)", "line per shifter (uA)"],
                      [row for key in lined for row in line_rows(key, results, targets)]),
            "",
            f"Line budget: {LINE_LENGTH_UM:g} um of Metal2 {LINE_WIDTH_UM:g} um wide at {LINE_SHEET_OHM:g} "
            f"ohm/sq with {LINE_TAPS} shifters evenly along it, fed from one end, at the most current per "
            "shifter.",
            "",
            rst_table(["scheme", "per shifter (uA)", "line (uA)", "line (ohm)", "far-end drop (mV)"],
                      [budget_row(key, results) for key in lined]),
        ]

    coupled = [key for key in keys if CANDIDATES[key].clock_only]
    if coupled:
        parts += [
            "",
            "Clock-only schemes. In a run of 64 equal bits, from half a bit after its edge, the time until "
            f"a lower gate has drooped by {DROOP_LIMIT:.0%} of the swing toward its rest level (the worst of "
            "both gates and both runs; the run starts one swing from rest on one gate) and the tau of that "
            "droop. The lowest clock is the one whose half period lets a gate swinging half the 3 GHz "
            "clock's amplitude either side of rest droop by the same, from that tau; the corner is "
            "1/(2 pi tau). Then the shift of the 3 GHz clock's high level, the least tail and lower ON "
            "headroom over its last high half cycle, and the amplitudes.",
            "",
            command_line(arguments),
            "",
            rst_table(["scheme", "condition", "droop in 64 (ps)", "tau (ns)", "lowest clock (MHz)",
                       "corner (MHz)", "high shift (mV)", "tail (mV)", "lower ON (mV)", "4.5 GHz (mV)",
                       "3 GHz (mV)"],
                      [row for key in coupled for row in droop_rows(key, results, point.swing)]),
        ]
    return "\n".join(parts)


def line_report(point, results, arguments):
    rows = []
    for (key, name), run in results.items():
        figures = run.figures
        rows.append([key, name, millivolts(run.target), str(run.crossings), "yes" if run.unique else "no",
                     "-" if run.slope is None else f"{run.slope:.2f}",
                     "-" if figures is None else millivolts(figures["line_op_v"]),
                     "-" if figures is None else f"{(figures['line_start_v'] - figures['line_op_v']) * 1000:+.2f}",
                     "-" if figures is None else f"{(figures['vn_start_v'] - figures['vn_op_v']) * 1000:+.2f}",
                     "-" if figures is None else f"{(figures['shift_start_v'] - figures['shift_op_v']) * 1000:+.2f}",
                     "-" if run.agrees is None else ("yes" if run.agrees else "no")])
    return "\n".join([
        f"Level lines at {point_label(point)}.",
        "Open loop, the line amplifier's drive is swept over its whole bounded range with the VN stand-in "
        "closed; one operating point means the replica's shift crosses the target once, from above. Closed, "
        "a power-up from every node at 0 V (supply ramp of 1 us, then 2 us) must end within "
        f"{LINE_AGREE_MV:g} mV of the operating point in VL, VN and the shift; it runs at {COLD_START.name}.",
        "",
        command_line(arguments),
        "",
        rst_table(["scheme", "condition", "target (mV)", "crossings", "one point", "slope", "VL op (mV)",
                   "VL after - op (mV)", "VN after - op (mV)", "shift after - op (mV)", "agrees"], rows),
    ])


# commands

def selected(only):
    if not only:
        return list(CANDIDATES)
    keys = [key.strip() for key in only.split(",") if key.strip()]
    unknown = [key for key in keys if key not in CANDIDATES]
    if unknown:
        raise StudyError(f"unknown scheme {', '.join(unknown)}; the schemes are {', '.join(CANDIDATES)}")
    return keys


def level_targets(keys, point, window_of):
    """{(key, condition): (OpenSweep, target, reached)} of the level-line schemes among keys."""
    found = {}
    for key in keys:
        if CANDIDATES[key].line != "loop":
            continue
        sweeps = line_sweeps(key, point, RUNS / "open" / point.label / key)
        for name, sweep in sweeps.items():
            found[(key, name)] = (sweep, *line_target(window_of[name], sweep))
    return found


def study_schemes(point, stages, keys, arguments):
    window_of = windows(point, RUNS)
    closed = [name for name, window in window_of.items() if window is None]
    lined = [key for key in keys if CANDIDATES[key].line != "none"]
    if lined and closed:
        raise StudyError(f"{', '.join(lined)} need a window at every condition; none at {', '.join(closed)}")
    targets = level_targets(keys, point, window_of)

    def shift_for(key, name):
        if (key, name) in targets:
            return targets[(key, name)][1]
        window = window_of[name]
        return middle(window) if window is not None else point.swing

    runs = [(key, condition) for key in keys for condition in CONDITIONS]
    tasks = [(run_scheme, (key, point, condition, shift_for(key, condition.name),
                           RUNS / "schemes" / point.label / key / condition.name)) for key, condition in runs]
    results = dict(zip(((key, condition.name) for key, condition in runs), stack_study.run_all(tasks)))
    count = len(CONDITIONS) + len(targets) + len(tasks)
    return schemes_report(point, results, window_of, targets, stages, keys, arguments), count


def study_line(point, keys, arguments):
    lined = [key for key in keys if CANDIDATES[key].line == "loop"]
    if not lined:
        raise StudyError("none of the schemes takes a level line from a loop")
    window_of = windows(point, RUNS)
    targets = level_targets(lined, point, window_of)
    tasks = [(run_start, (key, point, COLD_START, targets[(key, COLD_START.name)][1],
                          RUNS / "start" / point.label / key)) for key in lined]
    started = dict(zip(lined, stack_study.run_all(tasks)))
    results = {(key, name): line_check(sweep, target, started[key] if name == COLD_START.name else None)
               for (key, name), (sweep, target, reached) in targets.items()}
    report = line_report(point, results, arguments)
    failed = [f"{key} at {name}" for (key, name), run in results.items()
              if not run.unique or run.agrees is False or not targets[(key, name)][2]]
    if failed:
        raise StudyError(report + "\n\nno single operating point in the window, or a power-up that does not end "
                         "there: " + ", ".join(failed))
    return report, len(CONDITIONS) + len(targets) + len(tasks)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Shift schemes of sg13g2_mcml at held current. Runs at most 8 ngspice processes at once "
                    "(fewer with MCML_JOBS or fewer cores), each in its own folder under build/study/schemes.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("schemes", "every scheme in the stack at the nine conditions"),
                       ("line", "one operating point and the power-up of each level line")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--point", required=True, help="SWING,LENGTH,DENSITY[,LOWER]: V, um, uA/um")
        command.add_argument("--only", help="comma-separated schemes, default all")
        if name == "schemes":
            stage = command.add_mutually_exclusive_group(required=True)
            stage.add_argument("--stage-ps", help="one stage delay in ps for every condition")
            stage.add_argument("--stage-file", type=Path, help="stage delays as in sizes/stage_delay.tcl")
    chosen = parser.parse_args(arguments)
    words = " ".join(sys.argv[1:] if arguments is None else arguments)

    start = time.monotonic()
    try:
        point = design_point(chosen.point)
        keys = selected(chosen.only)
        if chosen.command == "schemes":
            stages = stage_delays(chosen.stage_ps, chosen.stage_file)
            report, count = study_schemes(point, stages, keys, words)
        else:
            report, count = study_line(point, keys, words)
    except StudyError as error:
        print(f"shift_schemes: {error}", file=sys.stderr)
        return 1
    print(report)
    print()
    print(f"{count} ngspice runs on {stack_study.jobs()} threads in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
