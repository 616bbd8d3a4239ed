"""Block GDS from the routed DEF and the cells' GDS"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

WRITER = "flow/merge_gds.py"
COMPONENT = re.compile(r"^\s*-\s+\S+\s+(\S+)")
# The kit's datatypes of a metal's drawing, pin and label shapes
DRAWING, PIN, LABEL = 20, 16, 5


class MergeError(RuntimeError):
    pass


def placed_masters(def_file):
    """Masters of the DEF's COMPONENTS"""
    masters, inside = set(), False
    for line in Path(def_file).read_text().splitlines():
        if line.startswith("COMPONENTS"):
            inside = True
        elif line.startswith("END COMPONENTS"):
            return masters
        elif inside and (match := COMPONENT.match(line)):
            masters.add(match.group(1))
    raise MergeError(f"{def_file} has no COMPONENTS section")


def merge(def_file, lefs, cell_gds, layer_map, top, out):
    for path in [def_file, layer_map, *lefs, *cell_gds]:
        if not Path(path).is_file():
            raise MergeError(f"no file {path}")

    # Read the DEF with the cells' GDS in place of their LEF views
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(Path(layer_map).resolve())
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.macro_layout_files = [str(Path(path).resolve()) for path in cell_gds]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_file), options)

    # Check the top and that every placed cell has its drawn layout
    top_cell = layout.cell(top)
    if top_cell is None:
        raise MergeError(f"{def_file} has no design {top}")
    drawn = set()
    for path in cell_gds:
        library = db.Layout()
        library.read(str(path))
        drawn.update(cell.name for cell in library.each_cell())
    placed = placed_masters(def_file)
    if not placed:
        raise MergeError(f"{def_file} places no cell")
    missing = sorted(name for name in placed if name not in drawn)
    if missing:
        raise MergeError(f"no GDS for the placed cells {', '.join(missing)}")
    empty = sorted(name for name in placed if layout.cell(name) is None or layout.cell(name).bbox().empty())
    if empty:
        raise MergeError(f"the GDS of {', '.join(empty)} holds no shapes")

    # Put each port's pin shape on the pin datatype beside its label
    for layer_info in list(layout.layer_infos()):
        if layer_info.datatype != LABEL:
            continue
        drawing = layout.find_layer(layer_info.layer, DRAWING)
        if drawing is None:
            continue
        pin = layout.layer(layer_info.layer, PIN)
        labels = top_cell.shapes(layout.find_layer(layer_info))
        region = db.Region(top_cell.shapes(drawing))
        for label in labels.each():
            if label.is_text():
                point = label.text.trans.disp
                for polygon in region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).each():
                    top_cell.shapes(pin).insert(polygon)

    layout.write(str(out))
    return layout, placed


def main(argv=None):
    parser = argparse.ArgumentParser(prog=WRITER, description="Merge the cells' GDS into the routed block.")
    parser.add_argument("def_file", type=Path, help="routed DEF")
    parser.add_argument("--lef", type=Path, action="append", required=True, help="technology and cell LEF")
    parser.add_argument("--gds", type=Path, nargs="+", required=True, help="GDS of the cells")
    parser.add_argument("--map", type=Path, required=True, help="LEF/DEF layer map")
    parser.add_argument("--top", required=True, help="design name")
    parser.add_argument("--out", type=Path, required=True, help="GDS to write")
    args = parser.parse_args(argv)
    try:
        layout, placed = merge(args.def_file, args.lef, args.gds, args.map, args.top, args.out)
    except MergeError as error:
        print(f"{WRITER}: error: {error}", file=sys.stderr)
        return 1
    print(f"{WRITER}: wrote {args.out} with {len(placed)} cells: {', '.join(sorted(placed))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
