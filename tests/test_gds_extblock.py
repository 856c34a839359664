import json

from conftest import PYTHON_EXE, ROOT, run

SCRIPT = ROOT / "scripts" / "gds_extblock.py"

PSD = "14/0"
SALBLOCK = "28/0"
EXTBLOCK = "111/0"

# klayout may be missing from the Python that runs pytest
WRITE = """\
import json, sys
import klayout.db as db
spec = json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
for name, layers in spec.items():
    cell = layout.create_cell(name)
    for layer, boxes in layers.items():
        index = layout.layer(*map(int, layer.split("/")))
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
layout.write(sys.argv[1])
"""

READ = """\
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
index = layout.find_layer(*map(int, sys.argv[2].split("/")))
boxes = {}
for cell in layout.each_cell():
    if index is not None:
        region = db.Region(cell.shapes(index)).merged()
        shapes = []
        for polygon in region.each():
            box = polygon.bbox()
            shapes.append([box.left, box.bottom, box.right, box.top] if polygon.is_box() else [str(polygon)])
        boxes[cell.name] = sorted(shapes)
print(json.dumps(boxes))
"""


def write_gds(path, spec):
    code, _, stderr = run([PYTHON_EXE, "-c", WRITE, path, json.dumps(spec)])
    assert code == 0, stderr


def read_boxes(path, layer):
    code, stdout, stderr = run([PYTHON_EXE, "-c", READ, path, layer])
    assert code == 0, stderr
    return json.loads(stdout)


def extblock(source, target):
    return run([PYTHON_EXE, SCRIPT, source, target])


def test_extblock_covers_psd_touching_salblock(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    write_gds(source, {"top": {
        PSD: [[0, 0, 2000, 2000], [5000, 0, 7000, 2000]],
        SALBLOCK: [[500, 500, 1500, 1500]],
    }})

    code, _, stderr = extblock(source, target)

    assert code == 0, stderr
    assert read_boxes(target, EXTBLOCK) == {"top": [[0, 0, 2000, 2000]]}


def test_cell_with_salblock_and_no_psd_fails(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    write_gds(source, {
        "resistor": {PSD: [[0, 0, 2000, 2000]], SALBLOCK: [[500, 500, 1500, 1500]]},
        "bare": {SALBLOCK: [[500, 500, 1500, 1500]]},
    })

    code, _, stderr = extblock(source, target)

    assert code != 0
    assert "bare has SalBlock with no pSD" in stderr


def test_salblock_in_layout_without_psd_fails(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    write_gds(source, {"bare": {SALBLOCK: [[500, 500, 1500, 1500]]}})

    code, _, _ = extblock(source, target)

    assert code != 0


def test_missing_input_fails(tmp_path):
    target = tmp_path / "out.gds"

    code, _, _ = extblock(tmp_path / "absent.gds", target)

    assert code != 0
    assert not target.exists()
