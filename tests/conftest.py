import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
PYTHON_EXE = os.environ.get("PYTHON_EXE") or "python3"

PACKAGE = f"""\
lappend auto_path {{{ROOT / "tcl"}}}
package require mcml
set mcml::root {{{ROOT}}}
"""


def run(command, timeout=30, cwd=None):
    try:
        done = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"timed out after {timeout} s: {' '.join(map(str, command))}")
    if done.returncode < 0:
        pytest.fail(f"killed by signal {-done.returncode}: {' '.join(map(str, command))}\n{done.stderr}")
    return done.returncode, done.stdout, done.stderr


# lines after a marker
def marked(stdout, marker="RESULT"):
    prefix = marker + " "
    return [line[len(prefix):] for line in stdout.splitlines() if line.startswith(prefix)]


# tclsh with mcml loaded; arguments go to argv
@pytest.fixture
def tcl(tmp_path):
    count = 0

    def run_script(text, *arguments, timeout=30):
        nonlocal count
        count += 1
        script = tmp_path / f"script_{count}.tcl"
        script.write_text(PACKAGE + text)
        return run(["tclsh", script, *arguments], timeout=timeout, cwd=tmp_path)

    return run_script


# batch Magic on an empty cell, in tmp_path
@pytest.fixture
def magic(tmp_path):
    count = 0

    def run_script(text, timeout=30):
        nonlocal count
        count += 1
        script = tmp_path / f"magic_{count}.tcl"
        script.write_text(PACKAGE + "load scratch -silent\n" + text + "\nquit -noprompt\n")
        command = ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script]
        return run(command, timeout=timeout, cwd=tmp_path)

    return run_script
