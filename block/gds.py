"""The block's GDS: the routed DEF, with the cells' own GDS in place of their LEF abstracts.

    $PYTHON_EXE block/gds.py BLOCK.def OUT.gds TECH.lef CELL.lef... -- CELL.gds...
"""
import os
import sys

import klayout.db as db


def fail(message):
    print(f"gds: {message}", file=sys.stderr)
    sys.exit(1)


def main(arguments):
    if "--" not in arguments or len(arguments) < 5:
        fail("usage: gds.py BLOCK.def OUT.gds TECH.lef CELL.lef... -- CELL.gds...")
    split = arguments.index("--")
    def_path, out, *lefs = arguments[:split]
    cell_gds = arguments[split + 1:]
    kit_map = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.map")
    for path in [def_path, kit_map, *lefs, *cell_gds]:
        if not os.path.isfile(path):
            fail(f"missing {path}")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = kit_map
    config.lef_files = [os.path.abspath(path) for path in lefs]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    layout = db.Layout()
    layout.read(def_path, options)
    top = layout.top_cell()

    # each placed abstract takes the cell's drawn layout
    for path in cell_gds:
        cell_layout = db.Layout()
        cell_layout.read(path)
        source = cell_layout.top_cell()
        target = layout.cell(source.name)
        if target is None:
            fail(f"{source.name} is not placed in the block")
        if cell_layout.dbu != layout.dbu:
            fail(f"{path} has a database unit of {cell_layout.dbu}, the block {layout.dbu}")
        target.clear()
        target.copy_tree(source)

    placed = {layout.cell(index).name for index in top.each_child_cell()}
    drawn = {os.path.splitext(os.path.basename(path))[0] for path in cell_gds}
    missing = sorted(name for name in placed if name not in drawn and not name.startswith("VIA"))
    if missing:
        fail(f"no GDS for placed cells: {', '.join(missing)}")
    top.name = "mcml_block"
    layout.write(out)
    print(f"gds: {out}, {len(list(top.each_inst()))} instances")


if __name__ == "__main__":
    main(sys.argv[1:])
