import re

import pytest

from conftest import CASES, ROOT, marked, run

EXPECTED = CASES / "mcml_buf_1.cdl"
WRITE_CDL = ROOT / "scripts" / "write_cdl.tcl"

SCHEMATIC = """\
set failed [catch {mcml::schematic probe {A B VSS} [lindex $argv 0]} message]
puts "RESULT $failed"
puts "MESSAGE [string map {\\n { }} $message]"
"""

# the package loads devices.tcl only in Magic; pair_pattern needs none of it
DEVICES = "source [file join $mcml::root tcl mcml devices.tcl]\n"

GOOD = "{M1 sg13_lv_nmos {A B VSS VSS} {w 0.6 l 0.13 ng 2}}"


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


@pytest.fixture
def schematic(tcl):
    def build(devices):
        code, stdout, stderr = tcl(SCHEMATIC, devices)
        assert code == 0, stderr
        return marked(stdout) == ["1"], " ".join(marked(stdout, "MESSAGE"))

    return build


def test_cdl_matches_expected(tmp_path):
    out = tmp_path / "mcml_buf_1.cdl"
    code, _, stderr = run(["tclsh", WRITE_CDL, ROOT, "mcml_buf_1", out])
    assert code == 0, stderr
    assert out.read_text() == EXPECTED.read_text()


def test_expected_cdl_ports():
    header = re.search(r"^\.SUBCKT mcml_buf_1 (.*)$", EXPECTED.read_text(), re.M)
    assert header.group(1).split() == "A A_N Y Y_N VDD VSS VN".split()


def test_expected_cdl_devices():
    lines = [line.split() for line in EXPECTED.read_text().splitlines() if line.startswith("X")]
    mos = {fields[0]: parameters(fields) for fields in lines if fields[5] == "sg13_lv_nmos"}
    rppd = [parameters(fields) for fields in lines if fields[4] == "rppd"]

    assert len(lines) == 22
    assert sorted(mos) == ["XMA", "XMAN", "XMS", "XMSF", "XMSK", "XMT"]
    assert len(rppd) == 16

    for pair in ("XMA", "XMAN"):
        assert (mos[pair]["w"], mos[pair]["l"], mos[pair]["ng"]) == ("37.6u", "0.26u", "20")
    assert (mos["XMS"]["w"], mos["XMS"]["l"], mos["XMS"]["ng"]) == ("9u", "0.26u", "6")
    assert (mos["XMT"]["w"], mos["XMT"]["l"], mos["XMT"]["ng"]) == ("9u", "1u", "3")
    assert (mos["XMSF"]["w"], mos["XMSF"]["l"], mos["XMSF"]["ng"]) == ("10.16u", "1u", "8")
    assert (mos["XMSK"]["w"], mos["XMSK"]["l"]) == ("0.6u", "1u")


def test_good_device_list_passes(schematic):
    failed, message = schematic(GOOD)
    assert not failed, message
    assert "XM1 A B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 m=1" in message


@pytest.mark.parametrize("devices, words", [
    (GOOD + " " + GOOD, "M1 appears twice"),
    ("{M1 sg13_lv_nfet {A B VSS VSS} {w 0.6 l 0.13 ng 2}}", "unknown model 'sg13_lv_nfet'"),
    ("{M1 sg13_lv_nmos {A B VSS VSS} {w 0.58 l 0.13 ng 2}}", "under the contacted minimum"),
], ids=["duplicate_name", "unknown_model", "narrow_finger"])
def test_bad_device_list_fails(schematic, devices, words):
    failed, message = schematic(devices)
    assert failed
    assert words in message


def test_write_cdl_unknown_cell_fails(tmp_path):
    out = tmp_path / "absent.cdl"
    code, _, _ = run(["tclsh", WRITE_CDL, ROOT, "mcml_absent_1", out])
    assert code != 0
    assert not out.exists()


def test_write_cdl_unknown_cell_message(tmp_path):
    code, _, stderr = run(["tclsh", WRITE_CDL, ROOT, "mcml_absent_1", tmp_path / "absent.cdl"])
    assert code == 1
    assert stderr.startswith("write_cdl: mcml_absent_1:")


def test_pair_pattern_interdigitates(tcl):
    code, stdout, stderr = tcl(DEVICES + 'puts "RESULT [mcml::pair_pattern 4]"\n')
    assert code == 0, stderr
    assert marked(stdout) == ["a a b b b b a a"]


def test_pair_pattern_refuses_odd_fingers(tcl):
    code, stdout, stderr = tcl(DEVICES + 'puts "RESULT [catch {mcml::pair_pattern 3} message] $message"\n')
    assert code == 0, stderr
    assert marked(stdout) == ["1 pair: fingers per side must be even, not 3"]
