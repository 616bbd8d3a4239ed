"""LEF views"""

import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from everyfinger import template as rule_table
from everyfinger import function

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path(__file__).resolve().parent / "magic" / "lef.tcl"
DEFAULT_PDK_ROOT = Path("/opt/pdk")
MAGICRC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
WRITER = "evf lef"

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
LABEL_LAYERS = ("li1_label", "li1_pin", "met1_label", "met1_pin",
                "nwell_label", "nwell_pin", "pwell_label", "pwell_pin")
MAGIC_CLASSES = ("input", "output", "tristate", "bidirectional", "inout")
MAGIC_TIMEOUT = 300  # s
LOG_TAIL = 25


class LefError(RuntimeError):
    pass


@dataclass
class Macro:
    name: str
    lines: list
    pins: dict = field(default_factory=dict)


def _number(value):
    return f"{value:.3f}"


def pdk_root():
    """PDK folder from PDK_ROOT, or /opt/pdk when it is unset"""
    value = os.environ.get("PDK_ROOT")
    root = Path(value) if value else DEFAULT_PDK_ROOT
    if not (root / MAGICRC).is_file():
        if value:
            raise LefError(f"PDK_ROOT is {value}, but {root / MAGICRC} is missing")
        raise LefError(f"PDK_ROOT is not set and {DEFAULT_PDK_ROOT / 'sky130A'} has no Magic setup; "
                       "set PDK_ROOT to the folder that holds sky130A")
    return root


def _magic():
    path = shutil.which("magic")
    if path is None:
        raise LefError("Magic is not on PATH; install Magic 8.3 to write LEF")
    return path


def read_labels(name, gds, template):
    """Label strings of the top cell of a drawn cell"""
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"GDS {gds} is missing; draw {name} first")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"cannot read GDS {gds}: {error}") from None

    # Find the top cell
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise LefError(f"GDS {gds} must hold one top cell {name}, not {', '.join(tops) or 'none'}")
    cell = layout.cell(name)

    # Collect the labels
    labels = set()
    for layer_name in LABEL_LAYERS:
        index = layout.find_layer(*template.layer(layer_name))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    return frozenset(labels)


def _tail(log):
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError:
        return f"(no Magic log at {log})"
    return f"last lines of {log}:\n" + "\n".join(lines[-LOG_TAIL:])


def read_macros(path):
    """MACRO blocks of a LEF file, with their pins"""
    macros = []
    macro = pin = None
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.replace(";", " ").split()
        if macro is None:
            if len(words) == 2 and words[0] == "MACRO":
                macro = Macro(words[1], [line])
            continue
        macro.lines.append(line)
        if not words:
            continue
        if words == ["END", macro.name]:
            macros.append(macro)
            macro = pin = None
        elif pin is not None:
            if words == ["END", pin]:
                pin = None
            elif words[0] == "LAYER" and len(words) > 1:
                macro.pins[pin]["layers"].append(words[1])
            elif words[0] in ("RECT", "POLYGON"):
                macro.pins[pin]["shapes"] += 1
            elif words[0] in ("DIRECTION", "USE", "SHAPE") and len(words) > 1:
                macro.pins[pin][words[0]] = " ".join(words[1:])
        elif words[0] == "PIN" and len(words) == 2:
            pin = words[1]
            macro.pins[pin] = {"layers": [], "shapes": 0}
    if macro is not None:
        raise LefError(f"{path}: MACRO {macro.name} has no END {macro.name}")
    return macros


def _size(path, what, lines):
    """(width, height) from the one SIZE line of a LEF block, both positive numbers"""
    sizes = [line.replace(";", " ").split() for line in lines if line.split()[:1] == ["SIZE"]]
    if len(sizes) != 1:
        raise LefError(f"{path}: {what} has {len(sizes)} SIZE lines, expected 1")
    words = sizes[0]
    try:
        numbers = (float(words[1]), float(words[3])) if len(words) == 4 and words[2] == "BY" else ()
    except ValueError:
        numbers = ()
    if len(numbers) != 2 or not all(math.isfinite(value) and value > 0 for value in numbers):
        raise LefError(f"{path}: {' '.join(words)} is not two positive numbers")
    return numbers


def _macro(path, name):
    try:
        macros = [macro for macro in read_macros(path) if macro.name == name]
    except OSError as error:
        raise LefError(f"cannot read {path}: {error.strerror}") from None
    if len(macros) != 1:
        raise LefError(f"{path} has {len(macros)} MACRO {name}, expected 1")
    return macros[0]


def macro_size(path, name):
    """(width, height) of one MACRO of a LEF file, both positive numbers"""
    return _size(path, f"MACRO {name}", _macro(path, name).lines)


def macro_site(path, name):
    """Name of the SITE that one MACRO of a LEF file stands on"""
    sites = [line.replace(";", " ").split() for line in _macro(path, name).lines
             if line.split()[:1] == ["SITE"]]
    if len(sites) != 1 or len(sites[0]) != 2:
        raise LefError(f"{path}: MACRO {name} names {len(sites)} SITE lines, expected one with a name")
    return sites[0][1]


def site_size(path, name):
    """(width, height) of one SITE of a LEF file, both positive numbers"""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise LefError(f"cannot read {path}: {error.strerror}") from None

    # Collect the lines of each block of that site, past the SITE references inside macros
    blocks, block, macro = [], None, None
    for line in lines:
        words = line.replace(";", " ").split()
        if macro is not None:
            macro = None if words == ["END", macro] else macro
        elif block is None and len(words) == 2 and words[0] == "MACRO":
            macro = words[1]
        elif block is None and words == ["SITE", name]:
            block = []
        elif block is not None and words == ["END", name]:
            blocks.append(block)
            block = None
        elif block is not None:
            block.append(line)
    if block is not None:
        raise LefError(f"{path}: SITE {name} has no END {name}")
    if len(blocks) != 1:
        raise LefError(f"{path} has {len(blocks)} SITE {name}, expected 1")
    return _size(path, f"SITE {name}", blocks[0])


def check_written(name, out):
    """Raise LefError unless Magic left a LEF at out with the macro name"""
    out = Path(out)
    if not out.is_file() or out.stat().st_size == 0:
        raise LefError(f"Magic wrote no LEF at {out}")
    if not any(macro.name == name for macro in read_macros(out)):
        raise LefError(f"{out} holds no MACRO {name}")


def write_cell_lef(name, gds, out, template, directions=None, order=()):
    """Write the LEF of the drawn cell name from gds to out with Magic.

    directions maps each signal port to a Magic port class (input, output,
    tristate, bidirectional or inout). When it is given, the GDS labels must
    be exactly its ports and the supplies. The pins follow order, the cell's
    own port order, and any label that order does not name comes after it by name."""
    gds, out = Path(gds), Path(out)
    if out.suffix != ".lef":
        raise LefError(f"LEF file name {out} must end in .lef, because Magic adds it otherwise")
    labels = read_labels(name, gds, template)

    # Match the directions with the labels
    if directions is not None:
        directions = dict(directions)
        for port, direction in directions.items():
            if direction not in MAGIC_CLASSES:
                raise LefError(f"direction {direction} of {name}/{port} is not one of {', '.join(MAGIC_CLASSES)}")
        signals = labels - set(SUPPLIES)
        if signals != set(directions):
            raise LefError(f"labels of {gds} ({' '.join(sorted(signals)) or 'none'}) differ from "
                           f"the signal ports of {name} ({' '.join(sorted(directions)) or 'none'})")

    # Run Magic
    root = pdk_root()
    magic = _magic()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    log = out.parent / f"{name}.magic.log"
    env = dict(os.environ,
               PDK_ROOT=str(root),
               EVF_GDS=str(gds.resolve()),
               EVF_CELL=name,
               EVF_LEF=str(out.resolve()),
               EVF_SITE=template.row.site,
               EVF_DIRECTIONS=" ".join(f"{port} {direction}"
                                       for port, direction in sorted((directions or {}).items())),
               EVF_ORDER=" ".join(order))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(root / MAGICRC), str(SCRIPT)]
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=handle,
                                    stderr=subprocess.STDOUT, env=env, cwd=out.parent,
                                    timeout=MAGIC_TIMEOUT)
        except subprocess.TimeoutExpired:
            handle.flush()
            raise LefError(f"Magic did not finish {name} in {MAGIC_TIMEOUT} s; {_tail(log)}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise LefError(f"Magic stopped with code {result.returncode} on {name}; {_tail(log)}")

    # Magic reports a Tcl error and still exits 0 once stdin ends.
    if "Error parsing" in text or f"evf lef: wrote {out.resolve()}" not in text:
        raise LefError(f"Magic's script failed on {name}; {_tail(log)}")

    try:
        check_written(name, out)
    except LefError as error:
        raise LefError(f"{error}; {_tail(log)}") from None
    add_cut_obstructions(name, gds, out, template)
    return out


def cut_boxes(name, gds, template, layer="mcon"):
    """Boxes of one cut layer in the top cell of a drawn cell, in um"""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"cannot read GDS {gds}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"GDS {gds} has no cell {name}")
    index = layout.find_layer(*template.layer(layer))
    if index is None:
        return []
    boxes = []
    for shape in cell.shapes(index).each():
        if not shape.is_box():
            raise LefError(f"{gds}: {name} has a {layer} shape that is not a box at {shape.dbbox()}")
        box = shape.dbox
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes, key=lambda box: (box[1], box[0]))


def add_cut_obstructions(name, gds, out, template):
    """Add the cell's mcon cuts to the OBS of its LEF.

    Magic writes no cut layer, and a router that cannot see the cell's own
    mcons drops its access vias closer to them than ct.2 allows."""
    boxes = cut_boxes(name, gds, template)
    if not boxes:
        return out
    out = Path(out)
    lines = out.read_text().splitlines()
    try:
        end = lines.index(f"END {name}")
    except ValueError:
        raise LefError(f"{out} has no END {name}") from None
    cuts = ["      LAYER mcon ;"] + [f"        RECT {' '.join(_number(value) for value in box)} ;"
                                     for box in boxes]
    start = next((index for index in range(end) if lines[index].strip() == "OBS"), None)
    if start is None:
        lines[end:end] = ["  OBS", *cuts, "  END"]
    else:
        close = next((index for index in range(start + 1, end) if lines[index].strip() == "END"), None)
        if close is None:
            raise LefError(f"{out}: the OBS of {name} has no END")
        lines[close:close] = cuts
    out.write_text("\n".join(lines) + "\n")
    return out


def write_site_lef(out, template):
    site, row = template.row.site, template.row
    text = "\n".join([
        f"# {site}, written by {WRITER}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {site}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_number(row.site_width)} BY {_number(row.height)} ;",
        f"END {site}",
        "",
        "END LIBRARY",
        ""])
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def write_library_lef(cell_lefs, out):
    """Join the MACROs of cell_lefs into one library LEF"""
    out = Path(out)
    blocks = []
    names = set()
    for path in cell_lefs:
        path = Path(path)
        if not path.is_file():
            raise LefError(f"cell LEF {path} is missing")
        macros = read_macros(path)
        if not macros:
            raise LefError(f"cell LEF {path} holds no MACRO")
        for macro in macros:
            if macro.name in names:
                raise LefError(f"MACRO {macro.name} of {path} is given twice")
            names.add(macro.name)
            blocks.append("\n".join(macro.lines))
    if not blocks:
        raise LefError(f"no cell LEF to join into {out}")

    text = "\n".join([
        f"# {out.stem} cell library, written by {WRITER}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "\n\n".join(blocks),
        "",
        "END LIBRARY",
        ""])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def cell_ports(name, cells_dir, template):
    """Port order and signal directions of a cell from its cell file and family netlist.

    The directions are None where the cell file states no function."""
    path = Path(cells_dir) / f"{name}.toml"
    try:
        order, directions = function.read_ports(path, template)
    except function.FunctionError as error:
        raise LefError(f"cannot find the port order of {name}: {error}") from None
    return order, directions


def check_pin_order(name, out, order):
    """Raise LefError unless the pins of the LEF at out are exactly order, in order"""
    pins = list(_macro(out, name).pins)
    if pins != list(order):
        raise LefError(f"the pins of {name} in {out} ({' '.join(pins) or 'none'}) differ from "
                       f"its port order ({' '.join(order)})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=WRITER, description="Write the cells' LEF with Magic.")
    parser.add_argument("cells", nargs="+", help="cell names, read from build/gds/CELL.gds")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    parser.add_argument("--template", type=Path, default=None)
    args = parser.parse_args(argv)

    try:
        template = rule_table.load(args.template)
        lef_dir = args.build / "lef"
        cell_lefs = []
        for name in dict.fromkeys(args.cells):
            gds = args.build / "gds" / f"{name}.gds"
            # Cell LEFs stay apart from the library LEF, which is the committed view
            out = lef_dir / "cells" / f"{name}.lef"
            print(f"{WRITER}: {gds} -> {out}", flush=True)
            order, directions = cell_ports(name, args.cells_dir, template)
            write_cell_lef(name, gds, out, template, directions, order)

            # Remove a LEF whose pins left the port order, so that no later step reads it
            try:
                check_pin_order(name, out, order)
            except LefError:
                out.unlink()
                raise
            cell_lefs.append(out)

        site = write_site_lef(lef_dir / f"{template.row.site}.lef", template)
        print(f"{WRITER}: wrote {site}")
        library = write_library_lef(cell_lefs, lef_dir / f"{template.name}.lef")
        print(f"{WRITER}: wrote {library} with {len(cell_lefs)} macros")
    except (LefError, function.FunctionError, rule_table.TemplateError) as error:
        print(f"{WRITER}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
