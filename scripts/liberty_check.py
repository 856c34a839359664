"""Liberty tables against single edges from a settled state at a fine step.

python3 scripts/liberty_check.py CONFIG OUT [--corner NAME] [--points SLEW:LOAD,...|all] [--lib-dir DIR]
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# light load at a middle and at the shortest slew, and the heaviest point
POINTS = ((0.100, 0.005), (0.020, 0.005), (3.500, 0.100))

DELAY_LIMIT = 0.01
TRANSITION_LIMIT = 0.01
CAPACITANCE_LIMIT = 0.02

# a run has converged when halving its step moves every delay, and at the
# capacitance point every input charge, by less than this share
CONVERGED = 0.001
EDGE_STEPS = 100
RAMP_STEPS = 10
HALVINGS = 4

# the output wire must stay within this share of its swing over the last fifth of the window
SETTLED = 0.002
RUN_SECONDS = 600


class CheckError(Exception):
    pass


# Liberty

TOKEN = re.compile(r'\s*(?:("[^"]*")|([{}();:,])|([^\s{}();:,"]+))')


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    position = 0
    result = []
    while True:
        found = TOKEN.match(text, position)
        if not found or found.end() == position:
            if text[position:].strip():
                raise CheckError(f"Liberty: cannot read '{text[position:position + 40].strip()}'")
            return result
        string, mark, word = found.groups()
        result.append(string[1:-1] if string is not None else mark or word)
        position = found.end()


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    def attribute(self, name):
        if name not in self.attributes:
            raise CheckError(f"Liberty: {self.kind} ({', '.join(self.arguments)}) has no {name}")
        return self.attributes[name]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def parse_liberty(text):
    words = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise CheckError("Liberty: the file ends inside a group")
        word = words[position]
        if expected is not None and word != expected:
            raise CheckError(f"Liberty: '{expected}' expected, found '{word}'")
        position += 1
        return word

    def statements(group):
        while True:
            if position >= len(words):
                if group.kind != "":
                    raise CheckError(f"Liberty: group {group.kind} is not closed")
                return
            if words[position] == "}":
                if group.kind == "":
                    raise CheckError("Liberty: '}' with no open group")
                take()
                return
            name = take()
            if name in "{}();:,":
                raise CheckError(f"Liberty: a name expected, found '{name}'")
            if words[position:position + 1] == [":"]:
                take()
                value = take()
                take(";")
                group.attributes[name] = value
                continue
            take("(")
            arguments = []
            while words[position:position + 1] != [")"]:
                arguments.append(take())
                if words[position:position + 1] == [","]:
                    take()
            take(")")
            if words[position:position + 1] == ["{"]:
                take()
                child = Group(name, arguments)
                group.groups.append(child)
                statements(child)
            else:
                take(";")
                group.attributes[name] = arguments

    top = Group("", [])
    statements(top)
    libraries = top.children("library")
    if len(libraries) != 1:
        raise CheckError("Liberty: no library group")
    return libraries[0]


def numbers(text, what):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise CheckError(f"Liberty: {what} is not a list of numbers: '{text}'") from None


def table(group):
    """A delay table as {(slew, load): value}, in ns and pF."""
    slews = numbers(group.attribute("index_1")[0], f"{group.kind} index_1")
    loads = numbers(group.attribute("index_2")[0], f"{group.kind} index_2")
    rows = [numbers(row, f"{group.kind} values") for row in group.attribute("values")]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CheckError(f"Liberty: {group.kind} is not {len(slews)} x {len(loads)}")
    return {(slew, load): rows[i][j] for i, slew in enumerate(slews) for j, load in enumerate(loads)}


def cell_arcs(library, cell_name):
    """Pins and timing arcs of one cell.

    Returns (inputs, outputs, arcs): inputs {pin: (rise pF, fall pF)} of the
    signal inputs (a bias pin such as VN has one capacitance and stays out),
    outputs {pin: function}, and arcs a list of dicts with related, pin,
    sense and the tables cell_rise, cell_fall, rise_transition and
    fall_transition.
    """
    cells = [cell for cell in library.children("cell") if cell.arguments == [cell_name]]
    if not cells:
        raise CheckError(f"Liberty: no cell {cell_name}")
    inputs, outputs, arcs = {}, {}, []
    for pin in cells[0].children("pin"):
        name = pin.arguments[0]
        direction = pin.attribute("direction")
        if direction == "input":
            if "rise_capacitance" in pin.attributes or "fall_capacitance" in pin.attributes:
                inputs[name] = (float(pin.attribute("rise_capacitance")),
                                float(pin.attribute("fall_capacitance")))
        elif direction == "output":
            outputs[name] = pin.attribute("function")
            for timing in pin.children("timing"):
                arc = {"related": timing.attribute("related_pin"), "pin": name,
                       "sense": timing.attribute("timing_sense")}
                if arc["sense"] not in ("positive_unate", "negative_unate"):
                    raise CheckError(f"Liberty: {name} has timing_sense {arc['sense']}")
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    found = timing.children(kind)
                    if len(found) != 1:
                        raise CheckError(f"Liberty: arc {arc['related']} to {name} has no {kind}")
                    arc[kind] = table(found[0])
                arcs.append(arc)
        else:
            raise CheckError(f"Liberty: pin {name} has direction {direction}")
    for pin in list(inputs) + list(outputs):
        if partner(pin) not in inputs and partner(pin) not in outputs:
            raise CheckError(f"Liberty: pin {pin} of {cell_name} has no partner {partner(pin)}")
    if not arcs:
        raise CheckError(f"Liberty: {cell_name} has no timing arc")
    return inputs, outputs, arcs


# Logic

def partner(pin):
    return pin[:-2] if pin.endswith("_N") else pin + "_N"


def evaluate(function, state):
    if not re.fullmatch(r"[A-Za-z0-9_!&|^() ]+", function):
        raise CheckError(f"function '{function}' uses more than ! & | ^ and parentheses")
    text = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda name: f"state[{name[0]!r}]", function)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(text, {}, {"state": state}))


def stimulus(arc, outputs, inputs, edge):
    """The input pair's edge and the side state that make 'pin' take 'edge' (rise or fall).

    The related pin moves up for a rising output of a positive arc, and the
    side pairs sit in the state where the output depends on the related pair.
    Returns (true pin of the switching pair, True if it rises, side state).
    """
    related, pin = arc["related"], arc["pin"]
    up = (edge == "rise") == (arc["sense"] == "positive_unate")
    true = related if not related.endswith("_N") else partner(related)
    if related != true:
        up = not up
    function = outputs[pin]
    others = sorted({name for name in inputs if not name.endswith("_N")} - {true})
    for index in range(2 ** len(others)):
        side = {name: (index >> bit) & 1 for bit, name in enumerate(others)}
        if evaluate(function, {**side, true: 0}) != evaluate(function, {**side, true: 1}):
            return true, up, side
    raise CheckError(f"{pin} does not depend on {related}")


# Decks

def header(corner):
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


def level(text, vdd):
    """A level of the configuration's 'levels' key: a number, 'vdd' or 'vdd - X'."""
    found = re.fullmatch(r"\s*vdd\s*(?:([-+])\s*([0-9.]+))?\s*", str(text))
    if found:
        offset = float(found[2]) if found[2] else 0.0
        return vdd - offset if found[1] == "-" else vdd + offset
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"level '{text}' is not a number or vdd less a number") from None


def deck(run, step):
    """One edge of the switching pair from a settled state, with the side pairs held."""
    corner, cell = run["corner"], run["cell"]
    low, high = run["low"], run["high"]
    ramp = run["slew"] / 0.6
    start = run["start"]
    true = run["true"]
    first, last = (low, high) if run["up"] else (high, low)
    lines = [f"* {cell['name']} {true} {'rising' if run['up'] else 'falling'} at {run['slew']} ns into "
             f"{run['load']} pF, {corner['name']}",
             header(corner), f".include {cell['netlist']}", run["fixture"],
             "vvdd VDD 0 {vdd}", "vvss VSS 0 0", f"xdut {' '.join(cell['ports'])} {cell['name']}",
             f"v{true} {true} 0 pwl(0 {first} {start}n {first} {start + ramp}n {last})",
             f"v{partner(true)} {partner(true)} 0 pwl(0 {last} {start}n {last} {start + ramp}n {first})"]
    for name, bit in run["side"].items():
        lines.append(f"v{name} {name} 0 {high if bit else low}")
        lines.append(f"v{partner(name)} {partner(name)} 0 {low if bit else high}")
    for wire in cell["outputs"]:
        lines.append(f"cload_{wire} {wire} 0 {run['load']}p")
    vectors = [f"v({pin})" for pin in cell["inputs"]] + [f"v({wire})" for wire in cell["outputs"]]
    vectors += [f"i(v{pin})" for pin in (true, partner(true))]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step}n {run['stop']}n 0 {step}n",
              f"wrdata waves.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(run, step, folder):
    return run_ngspice(deck(run, step), folder)


def run_ngspice(text, folder):
    """One deck in its own folder, one thread, and the waves it writes to waves.txt."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + SPICEINIT.read_text())
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{folder}: ngspice did not finish in {RUN_SECONDS} s") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise CheckError(f"{folder}: ngspice failed, see run.log")
    return read_waves(folder / "waves.txt")


def read_waves(path):
    if not path.exists():
        raise CheckError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CheckError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise CheckError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise CheckError(f"{path} has rows of unequal length")
    return {name: data[:, index] for index, name in enumerate(names)}


# Measurements on a waveform

def crossing(time, wave, after, level=0.0):
    """First time after 'after' at which 'wave' passes 'level', by linear interpolation."""
    shifted = wave - level
    begin = np.searchsorted(time, after)
    if begin >= len(time):
        raise CheckError(f"no sample after {after:.4g} s")
    sign = np.sign(shifted[begin])
    if sign == 0:
        return time[begin]
    changed = np.nonzero(np.sign(shifted[begin:]) == -sign)[0]
    if not len(changed):
        raise CheckError(f"the wave never passes {level:.4g} after {after:.4g} s")
    index = begin + changed[0]
    t0, t1, v0, v1 = time[index - 1], time[index], shifted[index - 1], shifted[index]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def measure(waves, run):
    """Delays, transitions and input charges of one single-edge run."""
    time = waves["time"]
    start = run["start"] * 1e-9
    true = run["true"].lower()
    din = waves[f"v({true})"] - waves[f"v({partner(true).lower()})"]
    t_in = crossing(time, din, start)
    tail = time >= time[-1] - 0.2 * (time[-1] - start)
    figures = {"charge": {}}
    for wire in run["cell"]["outputs"]:
        name = wire.lower()
        own = waves[f"v({name})"]
        dout = own - waves[f"v({partner(wire).lower()})"]
        before, after = own[np.searchsorted(time, start)], own[-1]
        swing = abs(after - before)
        if swing < 0.5 * (run["high"] - run["low"]):
            raise CheckError(f"{wire} moved {swing * 1e3:.1f} mV, less than half the swing")
        if np.ptp(own[tail]) > SETTLED * swing:
            raise CheckError(f"{wire} has not settled by the end of the window")
        rises = after > before
        if (dout[-1] > 0) != rises:
            raise CheckError(f"the pair {wire}/{partner(wire)} ends {'low' if rises else 'high'} "
                             f"while {wire} {'rises' if rises else 'falls'}")
        t20 = crossing(time, own, start, before + 0.2 * (after - before))
        t80 = crossing(time, own, start, before + 0.8 * (after - before))
        figures[wire] = {"edge": "rise" if rises else "fall",
                         "delay": crossing(time, dout, start) - t_in,
                         "transition": abs(t80 - t20)}
    swing_in = run["high"] - run["low"]
    for pin in (run["true"], partner(run["true"])):
        current = waves[f"i(v{pin.lower()})"]
        after = time >= start / 2
        charge = np.sum((current[after][1:] + current[after][:-1]) * np.diff(time[after])) / 2
        figures["charge"][pin] = abs(charge) / swing_in
    return figures


def converged(coarse, fine, charge):
    """Largest relative move of any delay, and of the input charges where they count,
    between a run and its halved step."""
    moves = [abs(fine[wire]["delay"] - coarse[wire]["delay"]) / abs(fine[wire]["delay"])
             for wire in fine if wire != "charge"]
    if charge:
        moves += [abs(fine["charge"][pin] - coarse["charge"][pin]) / abs(fine["charge"][pin])
                  for pin in fine["charge"]]
    return max(moves)


def run_converged(run, folder):
    """The run at a step bounded by its edge, halved until it stops moving its figures.

    At the capacitance point the input ramp bounds the step too, because the
    pin's charge flows during the ramp.
    """
    step = run["edge"] / EDGE_STEPS
    if run["charge"]:
        step = min(step, run["slew"] / 0.6 / RAMP_STEPS)
    previous = None
    for count in range(HALVINGS + 1):
        figures = measure(simulate(run, step, folder / f"step{count}"), run)
        if previous is not None and converged(previous, figures, run["charge"]) < CONVERGED:
            return figures, step
        previous = figures
        step /= 2
    raise CheckError(f"{folder.name}: a figure still moves by more than {CONVERGED:.1%} "
                     f"after {HALVINGS} halvings of the step")


# The check

def relative(measured, expected):
    return (expected - measured) / measured


def compare(arc, run_figures, point, pin_edge):
    """Rows of one arc at one point: (kind, table, measured, error, limit)."""
    wire = arc["pin"]
    figures = run_figures[wire]
    if figures["edge"] != pin_edge:
        raise CheckError(f"{arc['related']} to {wire}: the Liberty's cell_{pin_edge} drives {wire} "
                         f"to {figures['edge']}, so its sense or its output is swapped")
    rows = []
    for kind, measured, limit in ((f"cell_{pin_edge}", figures["delay"], DELAY_LIMIT),
                                  (f"{pin_edge}_transition", figures["transition"], TRANSITION_LIMIT)):
        value = arc[kind][point] * 1e-9
        rows.append((kind, value, measured, relative(measured, value), limit))
    return rows


def plan(library, cell, corner, points, fixture):
    """The runs that one cell at one corner needs, and what each is compared with.

    One run serves every arc that the same input edge, side state, slew and
    load drive, so a buffer needs two runs a point.
    """
    inputs, outputs, arcs = cell_arcs(library, cell["name"])
    low, high = input_levels(cell, inputs, corner["vdd"])
    cell = dict(cell, inputs=list(inputs), outputs=list(outputs))
    grid = set(arcs[0]["cell_rise"])
    if points == "all":
        points = sorted(grid)
    for point in points:
        if point not in grid:
            raise CheckError(f"{point[0]} ns, {point[1]} pF is not a point of the tables")
    capacitance_point = min(grid)

    runs = {}
    wanted = []
    for arc in arcs:
        for point in sorted(set(points) | {capacitance_point}):
            for edge in ("rise", "fall"):
                true, up, side = stimulus(arc, outputs, inputs, edge)
                key = (corner["name"], cell["name"], true, up, tuple(sorted(side.items())), point)
                if point in points:
                    wanted.append(("arc", arc, point, edge, key))
                if key in runs:
                    continue
                slew, load = point
                edge_time = max(arc["cell_rise"][point], arc["cell_fall"][point]) \
                    + max(arc["rise_transition"][point], arc["fall_transition"][point])
                start = 0.05
                runs[key] = dict(cell=cell, corner=corner, fixture=fixture, true=true, up=up,
                                 side=side, slew=slew, load=load, low=low, high=high,
                                 start=start, edge=edge_time, charge=point == capacitance_point,
                                 stop=start + slew / 0.6 + 8 * edge_time)
    for pin, values in inputs.items():
        true = partner(pin) if pin.endswith("_N") else pin
        for up_pin, value in zip((True, False), values):
            up = up_pin if pin == true else not up_pin
            keys = [key for key in runs if key[2:4] == (true, up) and key[5] == capacitance_point]
            if not keys:
                raise CheckError(f"no arc moves {pin} at the capacitance point")
            wanted.append(("pin", pin, "rise" if up_pin else "fall", value, keys[0]))
    return runs, wanted


def run_name(key):
    corner, cell, true, up, side, (slew, load) = key
    sides = "".join(f"_{name}{bit}" for name, bit in side)
    return f"{corner}_{cell}_{true}{'r' if up else 'f'}{sides}_s{round(slew * 1000):03d}_c{round(load * 1000):03d}"


def rows_of(wanted, results):
    rows = []
    for item in wanted:
        key = item[-1]
        figures, step = results[key]
        base = dict(corner=key[0], cell=key[1], slew=key[5][0], load=key[5][1], step=step)
        if item[0] == "arc":
            _, arc, point, edge, _ = item
            for kind, value, measured, error, limit in compare(arc, figures, point, edge):
                rows.append(dict(base, arc=f"{arc['related']}>{arc['pin']}", kind=kind, table=value,
                                 measured=measured, error=error, limit=limit))
        else:
            _, pin, edge, value, _ = item
            measured = figures["charge"][pin]
            rows.append(dict(base, arc=pin, kind=f"{edge}_capacitance", table=value * 1e-12,
                             measured=measured, error=relative(measured, value * 1e-12),
                             limit=CAPACITANCE_LIMIT))
    return rows


def outside(rows):
    """The rows whose difference lies beyond their limit."""
    return [row for row in rows if abs(row["error"]) > row["limit"]]


def largest(rows):
    """The largest difference of each kind at each corner, as {(corner, kind): row}."""
    found = {}
    for row in rows:
        kind = "capacitance" if "capacitance" in row["kind"] else \
            "transition" if "transition" in row["kind"] else "delay"
        key = (row["corner"], kind)
        if key not in found or abs(row["error"]) > abs(found[key]["error"]):
            found[key] = row
    return found


# Configuration

def configuration(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    corners = {}
    if "include" in config:
        included = configuration(ROOT / config["include"])
        for corner in included["corner"]:
            corners[corner["name"]] = dict(corner)
    for corner in config.get("corner", []):
        corners.setdefault(corner["name"], {}).update(corner)
    config["corner"] = list(corners.values())
    return config


def cells_of(config, netlists):
    cells = []
    tables = {table["name"]: table for table in config.get("cell", [])}
    for name in config["library"]["cells"]:
        table = tables.get(name)
        if table is None or "levels" not in table or "ports" not in table:
            raise CheckError(f"cell {name} has no [[cell]] table with ports and levels")
        netlist = Path(netlists) / f"{name}.spice"
        if not netlist.exists():
            raise CheckError(f"no netlist {netlist}")
        cells.append(dict(name=name, ports=table["ports"].split(), levels=table["levels"],
                          netlist=netlist.resolve()))
    return cells


def input_levels(cell, inputs, vdd):
    """The two levels of the cell's inputs, which must be alike on every input pin."""
    found = set()
    for pin in inputs:
        if pin not in cell["levels"]:
            raise CheckError(f"{cell['name']}: the configuration gives no levels for {pin}")
        low, high = cell["levels"][pin]
        found.add((round(level(low, vdd), 6), round(level(high, vdd), 6)))
    if len(found) != 1:
        raise CheckError(f"{cell['name']}: input levels differ between pins: {sorted(found)}")
    return found.pop()


def selected_corners(config, names):
    corners = config["corner"]
    if names:
        corners = [corner for corner in corners if corner["name"] in names]
        if len(corners) != len(names):
            raise CheckError(f"unknown corner among {names}")
    return corners


def job_count():
    jobs = os.environ.get("MCML_JOBS", str(os.cpu_count() or 1))
    if not jobs.isdigit() or int(jobs) < 1:
        raise CheckError(f"MCML_JOBS must be a whole number of at least 1, not '{jobs}'")
    return int(jobs)


def liberty_file(corner, lib_dir=None):
    """The corner's one Liberty file, from the configuration or by name from lib_dir."""
    libs = corner.get("lib", [])
    if len(libs) != 1:
        raise CheckError(f"corner {corner['name']} needs one Liberty file, has {len(libs)}")
    path = Path(lib_dir) / Path(libs[0]).name if lib_dir else ROOT / libs[0]
    if not path.exists():
        raise CheckError(f"no Liberty file {path}")
    return path


def parse_points(text):
    if text == "all":
        return "all"
    points = []
    for item in text.split(","):
        try:
            slew, load = item.split(":")
            points.append((float(slew), float(load)))
        except ValueError:
            raise CheckError(f"point '{item}' is not SLEW:LOAD in ns and pF") from None
    return points


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("out")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--points", default=",".join(f"{s}:{c}" for s, c in POINTS))
    parser.add_argument("--lib-dir", help="read each corner's Liberty file from this folder")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    options = parser.parse_args(arguments)
    try:
        config = configuration(options.config)
        points = parse_points(options.points)
        corners = selected_corners(config, options.corner)
        jobs = job_count()
        fixture = config.get("library", {}).get("fixture", "")
        cells = cells_of(config, options.netlists)
        runs, wanted = {}, []
        for corner in corners:
            library = parse_liberty(liberty_file(corner, options.lib_dir).read_text())
            for cell in cells:
                more_runs, more_wanted = plan(library, cell, corner, points, fixture)
                runs.update(more_runs)
                wanted += more_wanted

        def one(key):
            return key, run_converged(runs[key], Path(options.out) / run_name(key))

        # the slowest runs first, so that the pool ends together
        order = sorted(runs, key=lambda key: -runs[key]["stop"] / runs[key]["edge"] - 50 * runs[key]["charge"])
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = dict(pool.map(one, order))
        rows = rows_of(wanted, results)
    except CheckError as error:
        print(f"liberty_check: {error}", file=sys.stderr)
        return 1

    bad = outside(rows)
    for row in rows:
        scale, unit = (1e15, "fF") if "capacitance" in row["kind"] else (1e12, "ps")
        print(f"{row['corner']:16} {row['cell']:12} {row['arc']:8} {row['kind']:17} "
              f"{row['slew'] * 1000:5.0f} {row['load'] * 1000:5.0f}  table {row['table'] * scale:9.2f} {unit}  "
              f"run {row['measured'] * scale:9.2f} {unit}  {row['error'] * 100:+6.2f}%  "
              f"step {row['step'] * 1000:.3f} ps{'  FAIL' if row in bad else ''}")
    for (corner, kind), row in sorted(largest(rows).items()):
        print(f"liberty_check: {corner} largest {kind} difference {row['error'] * 100:+.2f}% "
              f"({row['arc']} {row['kind']} at {row['slew'] * 1000:.0f} ps, {row['load'] * 1000:.0f} fF)")
    print(f"liberty_check: {len(rows)} figures from {len(runs)} runs, {len(bad)} outside their limit")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
