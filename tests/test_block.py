import json
import re
import shutil

import pytest

import lef
from conftest import CASES, MAGICRC, PDK_ROOT, PYTHON_EXE, ROOT, run

ROW_CELLS = lef.ROW_CELLS
ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
TECH_LEF = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
SITE = 0.48
HEIGHT = 18.48

# a Via1_XX-sized landing, either way round
LANDINGS = [(0.29, 0.21), (0.21, 0.29)]


# LEF macros

def overlaps(a, b):
    return a[0] < b[2] - 1e-9 and b[0] < a[2] - 1e-9 and a[1] < b[3] - 1e-9 and b[1] < a[3] - 1e-9


def free_landing(rect, blockers):
    """A via landing inside rect that overlaps none of the blockers, or None."""
    x0, y0, x1, y1 = rect
    xs = {x0} | {b[2] for b in blockers if x0 <= b[2] <= x1}
    ys = {y0} | {b[3] for b in blockers if y0 <= b[3] <= y1}
    for width, height in LANDINGS:
        for x in sorted(xs):
            for y in sorted(ys):
                window = (x, y, x + width, y + height)
                if window[2] > x1 + 1e-9 or window[3] > y1 + 1e-9:
                    continue
                if not any(overlaps(window, blocker) for blocker in blockers):
                    return window
    return None


def inaccessible_pins(text):
    pins, obstructions = lef.read(text)
    shut = []
    for name, rects in pins.items():
        reachable = False
        for layer, *rect in rects:
            if layer not in ROUTING:
                continue
            above = ROUTING[ROUTING.index(layer) + 1] if layer != ROUTING[-1] else None
            blockers = [tuple(obs[1:]) for obs in obstructions if obs[0] in (layer, above)]
            if free_landing(tuple(rect), blockers):
                reachable = True
                break
        if not reachable:
            shut.append(name)
    return shut


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_every_pin_has_a_shape_that_no_obstruction_covers(cell):
    assert inaccessible_pins((ROOT / "lef" / f"{cell}.lef").read_text()) == []


def test_a_pin_under_its_own_metal2_join_is_refused():
    assert inaccessible_pins((CASES / "block" / "y_n_under_obs.lef").read_text()) == ["Y_N"]


def test_a_landing_just_too_short_is_refused_and_one_that_fits_is_taken():
    rect = (0.0, 0.0, 1.0, 0.31)
    assert free_landing(rect, [(0.0, 0.0, 1.0, 0.101)]) is None
    assert free_landing(rect, [(0.0, 0.0, 1.0, 0.10)]) == (0.0, 0.10, 0.29, 0.31)


def test_a_free_end_on_either_side_is_found():
    rect = (0.0, 0.0, 1.0, 0.31)
    assert free_landing(rect, [(0.0, 0.0, 0.70, 0.31)]) == (0.70, 0.0, 0.99, 0.21)
    assert free_landing(rect, [(0.30, 0.0, 1.0, 0.31)]) == (0.0, 0.0, 0.29, 0.21)


def test_a_garbled_rect_fails():
    with pytest.raises(ValueError, match="garbled RECT"):
        inaccessible_pins((CASES / "block" / "garbled_rect.lef").read_text())


# netlist generator

def generate(config, out):
    return run(["tclsh", ROOT / "block" / "netlist.tcl", config, out])


def test_the_netlist_instantiates_every_drawn_row_cell(tmp_path):
    out = tmp_path / "block.v"
    code, _, stderr = generate(ROOT / "signoff" / "sg13g2_mcml.toml", out)
    assert code == 0, stderr
    text = out.read_text()
    for cell in ROW_CELLS:
        assert re.search(rf"^\s*{cell} u\d+ \(", text, re.M), f"{cell} is not in the block"
    assert re.search(r"^module mcml_block \(A, A_N, Y, Y_N, VN\);", text, re.M)


def test_the_chain_joins_pair_to_pair(tmp_path):
    out = tmp_path / "block.v"
    assert generate(ROOT / "signoff" / "sg13g2_mcml.toml", out)[0] == 0
    pins = [dict(re.findall(r"\.(\w+)\((\w+)\)", line))
            for line in out.read_text().splitlines() if re.match(r"\s*mcml_\w+ u\d+", line)]
    assert (pins[0]["A"], pins[0]["A_N"]) == ("A", "A_N")
    assert (pins[-1]["Y"], pins[-1]["Y_N"]) == ("Y", "Y_N")
    for driver, load in zip(pins, pins[1:]):
        assert (load["A"], load["A_N"]) == (driver["Y"], driver["Y_N"])
    assert {instance["VN"] for instance in pins} == {"VN"}


def test_an_unknown_cell_is_refused_by_name(tmp_path):
    code, _, stderr = generate(CASES / "block" / "unknown_cell.toml", tmp_path / "block.v")
    assert code != 0
    assert "does not know cell mcml_nand9_1" in stderr
    assert not (tmp_path / "block.v").exists()


def test_an_empty_cell_list_is_refused(tmp_path):
    code, _, stderr = generate(CASES / "block" / "empty.toml", tmp_path / "block.v")
    assert code != 0
    assert "lists no drawn row cell" in stderr


def test_a_cell_that_is_not_a_row_cell_stays_out(tmp_path):
    out = tmp_path / "block.v"
    code, _, stderr = generate(CASES / "block" / "only_flat.toml", out)
    assert code == 0, stderr
    assert "mcml_ring_osc" not in out.read_text()


@pytest.mark.parametrize("case", ["garbled.toml", "no_cells.toml", "missing.toml"])
def test_a_garbled_or_missing_configuration_fails(tmp_path, case):
    code, _, stderr = generate(CASES / "block" / case, tmp_path / "block.v")
    assert code != 0
    assert stderr.strip()
    assert not (tmp_path / "block.v").exists()


# OpenROAD script and GDS writer

def test_place_and_route_fails_on_a_missing_lef(tmp_path):
    netlist = tmp_path / "block.v"
    assert generate(ROOT / "signoff" / "sg13g2_mcml.toml", netlist)[0] == 0
    env_script = tmp_path / "run.sh"
    env_script.write_text(
        f"BLOCK_NETLIST={netlist} BLOCK_LEFS='{ROOT / 'lef' / 'mcml_site.lef'} {tmp_path / 'missing.lef'}' "
        f"BLOCK_LIBS={ROOT / 'lib' / 'sg13g2_mcml_typ_1p20V_25C.lib'} "
        f"BLOCK_OUT={tmp_path / 'out'} openroad -exit -no_init {ROOT / 'block' / 'pnr.tcl'}\n")
    code, stdout, stderr = run(["bash", env_script], timeout=120)
    assert code != 0
    assert "missing.lef" in stdout + stderr
    assert not (tmp_path / "out" / "mcml_block.odb").exists()


def test_make_block_stops_when_liberty_and_lef_pins_differ(tmp_path):
    # the committed Liberty less its VN pin, which the LEF has
    text = (ROOT / "lib" / "sg13g2_mcml_typ_1p20V_25C.lib").read_text()
    text, count = re.subn(r"\n    pin \(VN\) \{.*?\n    \}", "", text, flags=re.S)
    assert count == 1
    (tmp_path / "no_vn.lib").write_text(text)
    for folder in ("block", "lef"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copy(ROOT / "Makefile", tmp_path)
    (tmp_path / "build" / "block").mkdir(parents=True)
    assert generate(ROOT / "signoff" / "sg13g2_mcml.toml", tmp_path / "build" / "block" / "mcml_block.v")[0] == 0

    code, stdout, stderr = run(["make", "-o", "build/block/mcml_block.v", "build/block/mcml_block.odb",
                                "BLOCK_LIBS=no_vn.lib"], timeout=300, cwd=tmp_path)
    assert code != 0
    assert "ORD-2002" in stdout and "do not have the same pins" in stdout
    assert not (tmp_path / "build" / "block" / "mcml_block.odb").exists()


def test_the_gds_writer_fails_on_a_missing_cell_gds(tmp_path):
    def_path = tmp_path / "block.def"
    def_path.write_text("VERSION 5.8 ;\nDESIGN mcml_block ;\nUNITS DISTANCE MICRONS 1000 ;\nEND DESIGN\n")
    code, _, stderr = run([PYTHON_EXE, ROOT / "block" / "gds.py", def_path, tmp_path / "out.gds",
                           TECH_LEF, ROOT / "lef" / "mcml_buf_1.lef", "--", tmp_path / "mcml_buf_1.gds"])
    assert code != 0
    assert "missing" in stderr
    assert not (tmp_path / "out.gds").exists()


# placement rules, on a database of four buffers in two rows

PLACEMENT = """\
source {placement}
read_lef {tech}
read_lef {site}
read_lef {cell}
read_verilog {netlist}
link_design four
set block [ord::get_db_block]
set site ""
foreach lib [[ord::get_db] getLibs] {{
    set found [$lib findSite mcml_site]
    if {{$found ne "NULL" && $found ne ""}} {{ set site $found }}
}}
$block setDieArea [odb::Rect "" 0 0 200000 40000]
odb::dbRow_create $block row0 $site 0 0 R0 HORIZONTAL 400 480
odb::dbRow_create $block row1 $site 0 18480 MX HORIZONTAL 400 480
set width [[[$block findInst u0] getMaster] getWidth]
proc place {{spots}} {{
    foreach {{name x y}} $spots {{
        set inst [$::block findInst $name]
        $inst setOrient [expr {{$y == 18480 ? "MX" : "R0"}}]
        $inst setLocation $x $y
        $inst setPlacementStatus PLACED
    }}
}}
{body}
"""

FOUR = """\
module four (VN);
  input VN;
  wire a, b;
  mcml_buf_1 u0 (.A(a), .A_N(b), .Y(a), .Y_N(b), .VN(VN));
  mcml_buf_1 u1 (.A(a), .A_N(b), .Y(a), .Y_N(b), .VN(VN));
  mcml_buf_1 u2 (.A(a), .A_N(b), .Y(a), .Y_N(b), .VN(VN));
  mcml_buf_1 u3 (.A(a), .A_N(b), .Y(a), .Y_N(b), .VN(VN));
endmodule
"""


@pytest.fixture(scope="module")
def openroad(tmp_path_factory):
    folder = tmp_path_factory.mktemp("placement")
    netlist = folder / "four.v"
    netlist.write_text(FOUR)

    def run_body(body):
        script = folder / "case.tcl"
        script.write_text(PLACEMENT.format(
            placement=ROOT / "block" / "placement.tcl", tech=TECH_LEF, site=ROOT / "lef" / "mcml_site.lef",
            cell=ROOT / "lef" / "mcml_buf_1.lef", netlist=netlist, body=body))
        code, stdout, stderr = run(["openroad", "-exit", "-no_init", script], timeout=120, cwd=folder)
        return code, [line[7:] for line in stdout.splitlines() if line.startswith("RESULT ")], stderr

    return run_body


def positions(body_lines):
    return body_lines + """
foreach name {u0 u1 u2 u3} {
    puts "RESULT $name [lindex [[$block findInst $name] getLocation] 0]"
}
"""


def cell_width():
    """The buffer's width in database units (nm), from its committed LEF."""
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+\S+\s*;", (ROOT / "lef" / "mcml_buf_1.lef").read_text(), re.M)
    assert found, "lef/mcml_buf_1.lef has no SIZE"
    return round(float(found[1]) * 1000)


@pytest.mark.parametrize("gap", [0, 1, 2, 3, 10])
def test_every_gap_is_closed(openroad, gap):
    body = f"""
place [list u0 0 0 u1 [expr {{$width + {gap} * 480}}] 0 u2 0 18480 u3 $width 18480]
puts "RESULT moved [close_gaps $block 480]"
"""
    code, result, stderr = openroad(positions(body))
    assert code == 0, stderr
    assert result[0] == f"moved {0 if gap == 0 else 1}"
    width = cell_width()
    assert result[1:] == ["u0 0", f"u1 {width}", "u2 0", f"u3 {width}"]


def test_a_row_keeps_its_first_cell_and_closes_up_behind_it(openroad):
    # a wide gap across from a cell edge of the other row one site away, the
    # case that broke Act.b on the shared rail line of a routed block
    body = """
place [list u0 480 0 u1 [expr {$width + 4 * 480}] 0 u2 0 18480 u3 [expr {$width + 480}] 18480]
puts "RESULT moved [close_gaps $block 480]"
"""
    code, result, stderr = openroad(positions(body))
    assert code == 0, stderr
    width = cell_width()
    assert result == ["moved 2", "u0 480", f"u1 {width + 480}", "u2 0", f"u3 {width}"]


def test_a_cell_on_no_row_is_an_error(openroad):
    body = """
place [list u0 0 0 u1 20000 0 u2 0 18480 u3 40000 5000]
if {[catch {close_gaps $block 480} message]} { puts "RESULT error $message" }
"""
    code, result, stderr = openroad(body)
    assert result == ["error placement: u3 lies on no row (y = 5000)"]


@pytest.mark.parametrize("shift, offset", [(0, 0), (480, 1)])
def test_rows_in_line_count_no_offset_and_one_site_counts(openroad, shift, offset):
    body = f"""
place [list u0 0 0 u1 $width 0 u2 {shift} 18480 u3 [expr {{2 * $width}}] 18480]
puts "RESULT [offset_cells $block]"
"""
    code, result, stderr = openroad(body)
    assert code == 0, stderr
    assert result == [str(offset)]


def test_the_offset_row_may_be_either_one(openroad):
    body = """
place [list u0 480 0 u1 [expr {2 * $width}] 0 u2 0 18480 u3 [expr {2 * $width}] 18480]
puts "RESULT [offset_cells $block]"
"""
    code, result, stderr = openroad(body)
    assert code == 0, stderr
    assert result == ["1"]


# the cells as Magic draws them now

BUILD = ROOT / "scripts" / "build_cell.tcl"

CUTS = """\
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
cuts = db.Region(top.begin_shapes_rec(layout.layer(6, 0)))
print(json.dumps([[box.center().x * layout.dbu, box.center().y * layout.dbu]
                  for box in (polygon.bbox() for polygon in cuts.each())]))
"""


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    done = {}
    for cell in ROW_CELLS:
        out = folder / cell
        out.mkdir()
        env_script = folder / f"{cell}.sh"
        env_script.write_text(f"MCML_ROOT={ROOT} MCML_CELL={cell} MCML_BUILD={out} "
                              f"magic -dnull -noconsole -rcfile {MAGICRC} {BUILD}\n")
        code, stdout, stderr = run(["bash", env_script], timeout=120, cwd=folder)
        assert code == 0, stdout + stderr
        done[cell] = out
    return done


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_contacts_on_the_shared_ring_lines_sit_at_site_centres(built, cell, tmp_path):
    script = tmp_path / "cuts.py"
    script.write_text(CUTS)
    code, stdout, stderr = run([PYTHON_EXE, script, built[cell] / "gds" / f"{cell}.gds"])
    assert code == 0, stderr
    cuts = json.loads(stdout)
    for line in (0.0, HEIGHT):
        xs = sorted(x for x, y in cuts if abs(y - line) < 0.09)
        assert xs, f"no contact on the ring line at y = {line}"
        phases = {round((x / SITE) % 1.0, 4) for x in xs}
        assert phases == {0.5}, f"contacts at y = {line} off the site centres: {xs}"


NETS = """\
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
pins = json.loads(sys.argv[2])
top = layout.top_cell()
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
names = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]
numbers = {"Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30}
layers = {name: l2n.make_layer(layout.layer(numbers[name], 0), name) for name in names}
for name in names:
    l2n.connect(layers[name])
for lower, upper in zip(names, names[1:]):
    l2n.connect(layers[lower], layers[upper])
for name in ("Metal1", "Metal2", "Metal3"):
    text = l2n.make_text_layer(layout.layer(numbers[name], 25), name + "_text")
    l2n.connect(layers[name], text)
l2n.extract_netlist()
circuit = l2n.netlist().circuit_by_name(top.name)
metals = ["Metal1", "Metal2", "Metal3"]
stray = []
for pin, rects in pins.items():
    net = circuit.net_by_name(pin)
    if net is None:
        stray.append([pin, "no net"])
        continue
    for layer, x0, y0, x1, y1 in rects:
        if layer not in metals[:-1]:
            continue
        above = metals[metals.index(layer) + 1]
        area = db.Region(db.Box(round(x0 / layout.dbu), round(y0 / layout.dbu),
                                round(x1 / layout.dbu), round(y1 / layout.dbu)))
        over = l2n.shapes_of_net(net, layers[above], True) & area
        covered = db.Region()
        for other, *box in rects:
            if other == above:
                covered.insert(db.Box(*(round(value / layout.dbu) for value in box)))
        for polygon in (over - covered).each():
            box = polygon.bbox()
            stray.append([pin, above, box.left * layout.dbu, box.bottom * layout.dbu])
print(json.dumps(stray))
"""


def own_metal_outside_pins(gds, lef_text, tmp_path):
    script = tmp_path / "nets.py"
    script.write_text(NETS)
    pins, _ = lef.read(lef_text)
    code, stdout, stderr = run([PYTHON_EXE, script, gds, json.dumps(pins)])
    assert code == 0, stderr
    return json.loads(stdout)


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_metal_of_a_pins_own_net_over_the_pin_is_part_of_the_pin(built, cell, tmp_path):
    gds = built[cell] / "gds" / f"{cell}.gds"
    lef = (built[cell] / "lef" / f"{cell}.lef").read_text()
    assert own_metal_outside_pins(gds, lef, tmp_path) == []


# the built LEF with the Metal2 port of a pin left out
def without_metal2_port(text, pin):
    block = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S)
    assert block, f"no pin {pin}"
    ports = re.sub(r"    PORT\n      LAYER Metal2 ;\n(?:        RECT .*\n)+    END\n", "", block[0])
    assert ports != block[0], f"pin {pin} has no Metal2 port"
    return text.replace(block[0], ports)


def test_the_metal2_join_left_out_of_the_pin_is_found(built, tmp_path):
    gds = built["mcml_buf_1"] / "gds" / "mcml_buf_1.gds"
    text = without_metal2_port((built["mcml_buf_1"] / "lef" / "mcml_buf_1.lef").read_text(), "Y_N")
    stray = own_metal_outside_pins(gds, text, tmp_path)
    assert [pin for pin, *_ in stray] == ["Y_N"]
