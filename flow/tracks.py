"""Routing tracks of the block"""

import argparse
import sys
from pathlib import Path

from everyfinger.template import TemplateError, load

WRITER = "flow/tracks.py"
CELL_LAYERS = ("li1", "met1")
KIT_LAYERS = ("met2", "met3", "met4", "met5")


def lines(template):
    """make_tracks lines: li1 and met1 on the cells' grid, the upper metals on the kit's"""
    x_offset, y_offset = template.track_x(0), template.track_y(0)
    x_pitch = round(template.track_x(1) - x_offset, 6)
    y_pitch = round(template.track_y(1) - y_offset, 6)
    cell = [f"make_tracks {layer} -x_offset {x_offset:g} -x_pitch {x_pitch:g} "
            f"-y_offset {y_offset:g} -y_pitch {y_pitch:g}" for layer in CELL_LAYERS]
    return cell + [f"make_tracks {layer}" for layer in KIT_LAYERS]


def text(template, source):
    return "\n".join([
        f"# Routing tracks, written by {WRITER} from {source}",
        "# li1 and met1 follow the cells' pin tracks; the upper metals take pitch and",
        "# offset from the technology LEF",
        *lines(template),
        ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=WRITER, description="Write the block's make_tracks file.")
    parser.add_argument("out", type=Path, help="Tcl file to write")
    args = parser.parse_args(argv)
    try:
        template = load()
    except TemplateError as error:
        print(f"{WRITER}: error: {error}", file=sys.stderr)
        return 1
    source = Path("template") / template.path.name
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text(template, source.as_posix()))
    print(f"{WRITER}: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
