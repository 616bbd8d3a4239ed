"""Pin access top"""

import argparse
import re
import sys
from pathlib import Path

from everyfinger.lef import LefError, read_macros
from everyfinger.template import TemplateError, load

WRITER = "flow/pins_top.py"
MODULE = "pins_top"
COPIES = 4
ROWS = 2
SUPPLY_USES = ("POWER", "GROUND")
PORT_KINDS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class TopError(RuntimeError):
    pass


def signal_pins(macro, path):
    """(pin, port kind) of each signal pin of a macro, in LEF order"""
    pins = []
    for name, pin in macro.pins.items():
        direction = pin.get("DIRECTION")
        if direction is None:
            raise TopError(f"{path}: pin {macro.name}/{name} has no DIRECTION")
        if pin.get("USE") in SUPPLY_USES:
            continue
        kind = PORT_KINDS.get(direction.split()[0])
        if kind is None:
            raise TopError(f"{path}: pin {macro.name}/{name} has DIRECTION {direction}, "
                           f"not one of {', '.join(PORT_KINDS)}")
        if not IDENTIFIER.match(name):
            raise TopError(f"{path}: pin {macro.name}/{name} is not a plain Verilog name")
        pins.append((name, kind))
    return pins


def write_top(lef, cells, tap, out):
    """Write a top that ties every signal pin of COPIES of each cell to a port of its own"""
    lef = Path(lef)
    try:
        macros = {macro.name: macro for macro in read_macros(lef)}
    except OSError as error:
        raise TopError(f"cannot read {lef}: {error.strerror}") from None
    except LefError as error:
        raise TopError(str(error)) from None
    if not macros:
        raise TopError(f"{lef} holds no MACRO")
    if not cells:
        raise TopError("no row cell to instantiate")

    # Check the tap
    if tap not in macros:
        raise TopError(f"{lef} has no MACRO {tap}")
    if signal_pins(macros[tap], lef):
        raise TopError(f"tap cell {tap} has signal pins")

    # Collect ports and instances
    ports, instances = [], []
    for row in range(ROWS):
        instances.append(f"  {tap} tap_{row} ();")
    for cell in dict.fromkeys(cells):
        if cell not in macros:
            raise TopError(f"{lef} has no MACRO {cell}")
        pins = signal_pins(macros[cell], lef)
        if not pins:
            raise TopError(f"{lef}: MACRO {cell} has no signal pin")
        for copy in range(COPIES):
            instance = f"{cell}_{copy}"
            ports += [f"  {kind} {instance}_{pin}" for pin, kind in pins]
            connections = ", ".join(f".{pin}({instance}_{pin})" for pin, _ in pins)
            instances.append(f"  {cell} {instance} ({connections});")

    text = "\n".join([
        f"// {MODULE}, written by {WRITER} from {lef}",
        f"module {MODULE} (",
        ",\n".join(ports),
        ");",
        *instances,
        "endmodule",
        ""])
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return len(ports)


def write_tracks(out):
    """Write the make_tracks line that puts li1 on the cells' columns and track rows"""
    try:
        template = load()
    except TemplateError as error:
        raise TopError(str(error)) from None
    x_offset, y_offset = template.track_x(0), template.track_y(0)
    x_pitch = round(template.track_x(1) - x_offset, 6)
    y_pitch = round(template.track_y(1) - y_offset, 6)
    line = (f"make_tracks li1 -x_offset {x_offset:g} -x_pitch {x_pitch:g} "
            f"-y_offset {y_offset:g} -y_pitch {y_pitch:g}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"# li1 tracks, written by {WRITER} from {template.path}\n{line}\n")
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog=WRITER, description="Write the pin access top.")
    parser.add_argument("lef", type=Path, help="library LEF")
    parser.add_argument("cells", nargs="*", help="row cells with signal pins")
    parser.add_argument("--tap", required=True, help="tap cell, one a row")
    parser.add_argument("--out", type=Path, required=True, help="Verilog file to write")
    parser.add_argument("--tracks", type=Path, help="Tcl file to write the li1 tracks to")
    args = parser.parse_args(argv)

    try:
        count = write_top(args.lef, args.cells, args.tap, args.out)
        print(f"{WRITER}: wrote {args.out} with {len(dict.fromkeys(args.cells))} cells "
              f"{COPIES} times and {count} ports")
        if args.tracks:
            line = write_tracks(args.tracks)
            print(f"{WRITER}: wrote {args.tracks}: {line}")
    except TopError as error:
        print(f"{WRITER}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
