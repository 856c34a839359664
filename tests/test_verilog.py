import re

from conftest import CASES, ROOT, run

CELLS = ["mcml_buf_1"]


def block_netlist(folder):
    netlist = folder / "mcml_block.v"
    code, stdout, stderr = run(["tclsh", ROOT / "block" / "netlist.tcl", "signoff/sg13g2_mcml.toml", netlist],
                               cwd=ROOT)
    assert code == 0, stderr
    return netlist


def elaborate(folder, netlist, views):
    return run(["iverilog", "-o", folder / "block.vvp", "-s", "mcml_block", netlist, *views], cwd=folder)


# the block's netlist, as the flow writes it, against the shipped models

def test_block_netlist_elaborates_against_the_committed_views(tmp_path):
    netlist = block_netlist(tmp_path)
    code, stdout, stderr = elaborate(tmp_path, netlist, [ROOT / "verilog" / f"{cell}.v" for cell in CELLS])
    assert code == 0, stdout + stderr


def test_view_without_vn_fails(tmp_path):
    netlist = block_netlist(tmp_path)
    code, stdout, stderr = elaborate(tmp_path, netlist, [CASES / "verilog" / "mcml_buf_1_no_vn.v"])
    assert code != 0
    assert "``VN'' is not a port of u0" in stdout + stderr


# the writer: a bias pin is an input with no function and no path

VERILOG = """
set point {delay_1 1e-9 delay_2 2e-9}
set points [dict create 0.1 [dict create 0.025 $point]]
set arc [dict create pair {A A_N} output_pair {Y Y_N} sides {} follows 1 function A]
set cell {name cell pairs {{A A_N}} outputs {{Y Y_N A}} bias {VN}}
set mcml::liberty::specify_point {0 0}
puts [mcml::liberty::verilog $cell [dict create arcs [dict create A_Y [dict create arc $arc points $points]]] test]
"""


def test_bias_pin_is_an_input_without_a_path(tcl):
    code, stdout, stderr = tcl(VERILOG)
    assert code == 0, stderr
    assert "module cell (A, A_N, VN, Y, Y_N);" in stdout
    assert re.search(r"^  input A, A_N, VN;$", stdout, re.M)
    assert "valid = (A ^ A_N);" in stdout
    assert not re.search(r"\(VN =>", stdout)
    assert "(A => Y) = (1.000, 2.000);" in stdout


def test_cell_without_bias_pins_keeps_its_ports(tcl):
    code, stdout, stderr = tcl(VERILOG.replace(" bias {VN}", ""))
    assert code == 0, stderr
    assert "module cell (A, A_N, Y, Y_N);" in stdout
