"""Run a bench deck of benches/ outside signoff, with the header that signoff puts in front of it."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

CORNERS = {
    "typ_1p20V_25C": ("tt", 1.20, 25, "typ"),
    "slow_1p08V_125C": ("ss", 1.08, 125, "wcs"),
    "slow_1p08V_m40C": ("ss", 1.08, -40, "wcs"),
    "fast_1p32V_m40C": ("ff", 1.32, -40, "bcs"),
}

FIGURE = re.compile(r"^([a-z][a-z_0-9]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def write_spiceinit(folder):
    """The kit's .spiceinit with one OpenMP thread; it leaves ngspice at two."""
    Path(folder, ".spiceinit").write_text("set num_threads=1\n" + SPICEINIT.read_text())


def header(corner):
    process, vdd, temp, res = CORNERS[corner]
    return "\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def inline(text):
    """Put included project files in place, as signoff does with $ROOT."""
    lines = []
    for line in text.splitlines():
        found = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if found:
            lines.append((ROOT / found[1]).read_text().rstrip("\n"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def with_parameters(path, **values):
    """The text of a stand-in netlist with some of its parameters set anew."""
    text = Path(path).read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, f"stand-in has no parameter {name}"
    return text


def figures(output):
    values = {}
    for line in output.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                value = float(found[2])
            except ValueError:
                continue
            values.setdefault(found[1], []).append(value)
    return values


def run(deck, cells, folder, corner="typ_1p20V_25C", timeout=300):
    """Run deck (a path under benches/) on the cell netlists in 'cells' (text).

    Returns {figure: [values]} of every 'name = number' line; an ngspice
    error or a deck that prints no figure raises BenchError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(title + "\n" + header(corner) + ".include cells.spice\n" + inline(body))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck} did not finish in {timeout} s") from error
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise BenchError(f"{deck} failed:\n{output[-3000:]}")
    values = figures(done.stdout)
    if not values:
        raise BenchError(f"{deck} printed no figure:\n{output[-3000:]}")
    return values
