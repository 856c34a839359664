"""A row of mcml_buf_1 on the extracted netlist against OpenSTA on the Liberty files.

python3 scripts/path_check.py CONFIG OUT [--corner NAME] [--lib-dir DIR] [--netlists DIR]
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import liberty_check as check
from liberty_check import CheckError

ROOT = check.ROOT
CELL = "mcml_buf_1"
STAGES = 4

# input pair's 20% to 80% time and each last output wire's load, in ns and pF
SLEW = 0.100
LOAD = 0.025

# largest time step and the time each edge gets to pass the row and settle, in ns
STEP = 0.002
START = 0.5
HALF = 12.0

# the last output pair must be within this share of the swing of its level
# over the last nanosecond before each edge and at the end
SETTLED = 0.005

# STA may time the path this much shorter than the transistors
SHORT_LIMIT = 0.10

STA_SECONDS = 300


# Transistor run

def wires(stage):
    """The pair that enters a stage, counted from 1; stage STAGES + 1 is the row's output."""
    if stage == 1:
        return "A", "A_N"
    if stage == STAGES + 1:
        return "Y", "Y_N"
    return f"Y{stage - 1}", f"Y{stage - 1}_N"


def deck(corner, netlist, ports, fixture, low, high):
    ramp = SLEW / 0.6
    rise_at = START
    fall_at = START + HALF
    stop = fall_at + HALF
    rising = f"0 {low} {rise_at}n {low} {rise_at + ramp}n {high} {fall_at}n {high} {fall_at + ramp}n {low}"
    falling = f"0 {high} {rise_at}n {high} {rise_at + ramp}n {low} {fall_at}n {low} {fall_at + ramp}n {high}"
    lines = [f"* {STAGES} {CELL} in a row, {corner['name']}", check.header(corner),
             f".include {netlist}", fixture, "vvdd VDD 0 {vdd}", "vvss VSS 0 0",
             f"va A 0 pwl({rising})", f"va_n A_N 0 pwl({falling})"]
    for stage in range(1, STAGES + 1):
        true, complement = wires(stage)
        out_true, out_complement = wires(stage + 1)
        nodes = {"A": true, "A_N": complement, "Y": out_true, "Y_N": out_complement,
                 "VDD": "VDD", "VSS": "VSS", "VN": "VN"}
        if set(ports) != set(nodes):
            raise CheckError(f"{CELL} has ports {' '.join(ports)}, not {' '.join(nodes)}")
        lines.append(f"xstage{stage} {' '.join(nodes[port] for port in ports)} {CELL}")
    lines += [f"cload_y Y 0 {LOAD}p", f"cload_y_n Y_N 0 {LOAD}p",
              ".option method=trap reltol=1e-4 klu",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP}n {stop}n 0 {STEP}n",
              "wrdata waves.txt v(A) v(A_N) v(Y) v(Y_N)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_at(time, wave, at):
    return float(np.interp(at * 1e-9, time, wave))


def measure(waves, swing):
    """Input crossing to the last output crossing on the rising and the falling edge, in ns."""
    for name in ("time", "v(a)", "v(a_n)", "v(y)", "v(y_n)"):
        if name not in waves:
            raise CheckError(f"the run wrote no {name}")
    time = waves["time"]
    din = waves["v(a)"] - waves["v(a_n)"]
    dout = waves["v(y)"] - waves["v(y_n)"]
    stop = START + 2 * HALF
    for edge, at, sign in (("start", START, -1), ("rise", START + HALF, 1), ("end", stop, -1)):
        before = level_at(time, dout, at - 1.0)
        now = level_at(time, dout, at)
        if abs(now - before) > SETTLED * swing or sign * now < 0.5 * swing:
            raise CheckError(f"the output pair is at {now:.4f} V before the {edge} of its window, "
                             f"{before:.4f} V a nanosecond earlier: not settled")
    delays = {}
    for edge, at in (("rise", START), ("fall", START + HALF)):
        entered = check.crossing(time, din, at * 1e-9)
        delays[edge] = (check.crossing(time, dout, entered) - entered) * 1e9
        if delays[edge] <= 0:
            raise CheckError(f"the {edge} delay is {delays[edge]:.4f} ns, not positive")
    return delays


def transistor_delays(corner, cell, fixture, folder):
    low, high = check.input_levels(cell, ["A", "A_N"], float(corner["vdd"]))
    waves = check.run_ngspice(deck(corner, cell["netlist"], cell["ports"], fixture, low, high), folder)
    return measure(waves, high - low)


# OpenSTA

def netlist_verilog():
    lines = [f"module {CELL}_row (A, A_N, VN, Y, Y_N);", "  input A, A_N, VN;", "  output Y, Y_N;"]
    inner = [wire for stage in range(2, STAGES + 1) for wire in wires(stage)]
    lines.append(f"  wire {', '.join(inner)};")
    for stage in range(1, STAGES + 1):
        true, complement = wires(stage)
        out_true, out_complement = wires(stage + 1)
        lines.append(f"  {CELL} stage{stage} (.A({true}), .A_N({complement}), .VN(VN), "
                     f".Y({out_true}), .Y_N({out_complement}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_script(library):
    return "\n".join([
        f"read_liberty {library}",
        "read_verilog row.v",
        f"link_design {CELL}_row",
        f"set_input_transition {SLEW} [get_ports {{A A_N}}]",
        f"set_load {LOAD} [get_ports {{Y Y_N}}]",
        "report_checks -unconstrained -rise_to [get_ports Y] -digits 4",
        "report_checks -unconstrained -fall_to [get_ports Y] -digits 4",
        "puts \"max_slew_start\"",
        "report_check_types -max_slew -digits 4",
        "report_check_types -max_slew -violators -digits 4",
        "puts \"max_slew_end\"",
        "exit",
    ]) + "\n"


def run_sta(library, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "row.v").write_text(netlist_verilog())
    (folder / "row.tcl").write_text(sta_script(Path(library).resolve()))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "row.tcl"], cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=STA_SECONDS)
    except FileNotFoundError:
        raise CheckError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"{folder}: sta did not finish in {STA_SECONDS} s") from None
    output = done.stdout + done.stderr
    (folder / "sta.log").write_text(output)
    if done.returncode != 0:
        raise CheckError(f"{folder}: sta failed, see sta.log")
    return parse_sta(output)


def parse_sta(text):
    """Arrival of Y's rise and fall in ns, and the pins that break max_slew."""
    for line in text.splitlines():
        if re.match(r"\s*(Error|\[ERROR)", line):
            raise CheckError(f"sta said '{line.strip()}'")
    arrivals = {}
    ends = re.findall(r"^\s*-?[0-9.]+\s+-?[0-9.]+\s+([\^v])\s+Y \(out\)\s*\n\s*(-?[0-9.]+)\s+data arrival time\s*$",
                      text, re.M)
    for mark, value in ends:
        arrivals.setdefault("rise" if mark == "^" else "fall", []).append(float(value))
    if len(re.findall(r"data arrival time", text)) != 2 or sorted(arrivals) != ["fall", "rise"] \
            or any(len(values) != 1 for values in arrivals.values()):
        raise CheckError("sta printed no single arrival of Y rising and of Y falling")
    section = re.search(r"^max_slew_start\n(.*?)^max_slew_end$", text, re.M | re.S)
    if not section:
        raise CheckError("sta printed no max_slew section")

    # the worst pin always, then every violator
    pins = {}
    for line in section.group(1).splitlines():
        if not line.strip() or re.match(r"\s*(max slew$|Pin\s+Limit|-+$)", line):
            continue
        found = re.match(r"\s*(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+\((VIOLATED|MET)\)\s*$", line)
        if not found:
            raise CheckError(f"sta's max_slew line '{line.strip()}' is not read")
        pins[found[1]] = (float(found[3]), float(found[2]), found[5] == "VIOLATED")
    if not pins:
        raise CheckError("sta's max_slew section names no pin")
    violators = [(pin, slew, limit) for pin, (slew, limit, broken) in pins.items() if broken]
    return {edge: values[0] for edge, values in arrivals.items()}, violators


# Judgement

def judge(corner, transistors, sta, violators):
    """Rows of one corner: each edge's delays and how much shorter STA is."""
    rows = []
    for edge in ("rise", "fall"):
        short = (transistors[edge] - sta[edge]) / transistors[edge]
        rows.append({"corner": corner, "edge": edge, "transistors": transistors[edge], "sta": sta[edge],
                     "short": short, "fails": short > SHORT_LIMIT})
    slew_rows = [{"corner": corner, "pin": pin, "slew": slew, "limit": limit} for pin, slew, limit in violators]
    return rows, slew_rows


def worst(rows):
    """The row where STA is shortest against the transistors."""
    if not rows:
        raise CheckError("no delay row to judge")
    return max(rows, key=lambda row: row["short"])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("out")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--lib-dir", help="read each corner's Liberty file from this folder")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    options = parser.parse_args(arguments)
    try:
        config = check.configuration(options.config)
        corners = check.selected_corners(config, options.corner)
        jobs = check.job_count()
        fixture = config.get("library", {}).get("fixture", "")
        cells = [cell for cell in check.cells_of(config, options.netlists) if cell["name"] == CELL]
        if not cells:
            raise CheckError(f"the configuration has no {CELL}")
        cell = cells[0]
        out = Path(options.out)

        libraries = {corner["name"]: check.liberty_file(corner, options.lib_dir) for corner in corners}

        def one(corner):
            transistors = transistor_delays(corner, cell, fixture, out / corner["name"] / "transistors")
            sta, violators = run_sta(libraries[corner["name"]], out / corner["name"] / "sta")
            return judge(corner["name"], transistors, sta, violators)

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(one, corners))
    except CheckError as error:
        print(f"path_check: {error}", file=sys.stderr)
        return 1

    rows = [row for delay_rows, _ in results for row in delay_rows]
    slew_rows = [row for _, found in results for row in found]
    for row in rows:
        print(f"{row['corner']:16} Y {row['edge']:4}  transistors {row['transistors']:7.3f} ns  "
              f"sta {row['sta']:7.3f} ns  sta short by {row['short'] * 100:+6.1f}%{'  FAIL' if row['fails'] else ''}")
    for row in slew_rows:
        print(f"{row['corner']:16} {row['pin']:12} slew {row['slew']:.4f} ns over max_transition "
              f"{row['limit']:.4f} ns  FAIL")
    found = worst(rows)
    failed = sum(row["fails"] for row in rows) + len(slew_rows)
    print(f"path_check: {STAGES} {CELL} at {len(corners)} corners, STA shortest against the transistors by "
          f"{found['short'] * 100:+.1f}% ({found['corner']}, Y {found['edge']}), "
          f"{len(slew_rows)} max_transition violations, {failed} failures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
