"""Yield report tests"""

import os
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from everyfinger import cli, yieldcheck
from everyfinger import template as rule_table

T = rule_table.load()
ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
           / "gds" / "sky130_fd_sc_hd.gds")
NAME = "evft__yield"
TITLE = "# Yield report, written by evf yield from build/gds/evft__yield.gds"
SINGLE = "single contact: B: licon from diff to li1 at (1.625, 1.500), overlap 0.170 x 1.000 um"
SPACING = ("spacing under margin: F / G: li1 0.195 um at (5.268, 1.500), "
           "li.3 0.170 + margin 0.030")


def draw(path, close_gap=0.195, skip=(), pads=False):
    """Three diffusion strips and two li1 pairs, between rails, and two poly contacts if asked"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(NAME)
    width, height = 6.44, T.row.height

    def box(layer, x0, y0, x1, y1):
        if layer not in skip:
            number, datatype = T.layer(layer)
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(layer, text, x, y):
        number, datatype = T.layer(layer)
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))

    # Draw outline and rails
    box("boundary", 0, 0, width, height)
    for net, y in (("VGND", 0.0), ("VPWR", height)):
        box("li1", 0, y - 0.085, width, y + 0.085)
        box("met1", 0, y - 0.24, width, y + 0.24)
        for m in range(14):
            box("mcon", 0.23 + 0.46 * m - 0.085, y - 0.085, 0.23 + 0.46 * m + 0.085, y + 0.085)
        label("met1_label", net, width / 2, y)

    # Draw strips: two licons, one licon where two fit, one licon where one fits
    for net, x, top, licons, li_span in (("A", 0.5, 2.0, (1.06, 1.40), (0.98, 1.65)),
                                         ("B", 1.5, 2.0, (1.415,), (1.0, 2.0)),
                                         ("C", 2.5, 1.42, (1.125,), (0.96, 1.46))):
        box("diff", x, 1.0, x + 0.25, top)
        box("li1", x + 0.04, li_span[0], x + 0.21, li_span[1])
        for y in licons:
            box("licon", x + 0.04, y, x + 0.21, y + 0.17)
        label("li1_label", net, x + 0.125, li_span[0] + 0.085)

    # Draw li1 pairs at the minimum plus the margin and closer
    for pair, x, gap in ((("D", "E"), 4.0, 0.2), (("F", "G"), 5.0, close_gap)):
        box("li1", x, 1.0, x + 0.17, 2.0)
        box("li1", x + 0.17 + gap, 1.0, x + 0.34 + gap, 2.0)
        label("li1_label", pair[0], x + 0.085, 1.5)
        label("li1_label", pair[1], x + 0.255 + gap, 1.5)

    # Draw a gate's pad, which holds one licon, and a bar with room for two that holds one
    if pads:
        for net, x, length in (("P", 1.0, 0.27), ("Q", 3.0, 0.73)):
            box("poly", x, 3.8, x + length, 4.13)
            box("li1", x - 0.03, 3.88, x + length + 0.03, 4.05)
            box("licon", x + 0.05, 3.88, x + 0.22, 4.05)
            label("li1_label", net, x + 0.135, 3.965)

    library.write_gds(str(path))
    return path


def run(*argv):
    return cli.main(["yield", *map(str, argv)])


def report_of(folder, lines, name=NAME):
    counts = [sum(1 for line in lines if line.startswith(f"{kind}: "))
              for kind in (yieldcheck.SINGLE, yieldcheck.PAD, yieldcheck.SPACING)]
    folder.mkdir(parents=True, exist_ok=True)
    text = [TITLE, *lines, yieldcheck.summary(*counts)]
    (folder / f"{name}.txt").write_text("\n".join(text) + "\n")


def test_hand_drawn_cell(tmp_path):
    draw(tmp_path / f"{NAME}.gds")
    assert run("--gds-dir", tmp_path, "--out", tmp_path / "out", NAME) == 0
    lines = (tmp_path / "out" / f"{NAME}.txt").read_text().splitlines()
    print(*lines, sep="\n")
    assert lines[0] == f"# Yield report, written by evf yield from {tmp_path / NAME}.gds"
    assert lines[1:] == [SINGLE, SPACING,
                         "summary: single contacts 1, one-licon poly pads 0, spacings under margin 1"]
    assert yieldcheck.report_counts(tmp_path / "out" / f"{NAME}.txt") == (1, 0, 1)


def test_poly_pad_with_room_for_one_is_listed_apart(tmp_path):
    draw(tmp_path / f"{NAME}.gds", pads=True)
    assert run("--gds-dir", tmp_path, "--out", tmp_path / "out", NAME) == 0
    lines = (tmp_path / "out" / f"{NAME}.txt").read_text().splitlines()
    print(*lines, sep="\n")
    assert [line for line in lines if ": P: " in line or ": Q: " in line] == [
        "single contact: Q: licon from poly to li1 at (3.135, 3.965), overlap 0.730 x 0.170 um",
        "one-licon poly pad: P: licon from poly to li1 at (1.135, 3.965), overlap 0.270 x 0.170 um"]
    assert yieldcheck.report_counts(tmp_path / "out" / f"{NAME}.txt") == (2, 1, 1)


def test_spacing_under_minimum_is_marked(tmp_path):
    draw(tmp_path / f"{NAME}.gds", close_gap=0.15)
    assert run("--gds-dir", tmp_path, "--out", tmp_path, NAME) == 0
    lines = (tmp_path / f"{NAME}.txt").read_text().splitlines()
    print(lines[2])
    assert lines[2].startswith("spacing under margin: F / G: li1 0.150 um")
    assert lines[2].endswith(", under the minimum (DRC error)")


@pytest.mark.parametrize("case, says", [("missing", "no GDS file"), ("garbled", "not a readable GDS file"),
                                        ("no li1", "no li1 (67/20)"), ("no boundary", "no cell boundary on 235/4")])
def test_unreadable_cell_fails(tmp_path, capsys, case, says):
    path = tmp_path / f"{NAME}.gds"
    if case == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02garbled")
    elif case == "no li1":
        draw(path, skip=("li1",))
    elif case == "no boundary":
        draw(path, skip=("boundary",))
    assert run("--gds-dir", tmp_path, "--out", tmp_path / "out", NAME) == 1
    message = capsys.readouterr().err
    print(f"{case}: {message.strip()}")
    assert says in message and str(path) in message
    assert not (tmp_path / "out" / f"{NAME}.txt").exists()


# Comparison with the committed reports

def compare(tmp_path, built, committed):
    report_of(tmp_path / "built", built)
    report_of(tmp_path / "committed", committed)
    return run("--compare", "--out", tmp_path / "built", "--committed", tmp_path / "committed")


@pytest.mark.parametrize("entry, says", [(SINGLE, "new single contact"), (SPACING, "new spacing under margin")])
def test_new_entry_fails_and_gone_entry_passes(tmp_path, capsys, entry, says):
    assert compare(tmp_path, [entry], []) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert f"{says}: {NAME}: " in printed

    # Swap the two reports
    assert compare(tmp_path, [], [entry]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert f"gone: {NAME}: {entry}" in printed and "0 new entries, 1 gone" in printed


def test_equal_reports_pass(tmp_path, capsys):
    assert compare(tmp_path, [SINGLE, SPACING], [SINGLE, SPACING]) == 0
    assert "0 new entries, 0 gone" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["committed", "built"])
def test_missing_report_fails(tmp_path, capsys, case):
    report_of(tmp_path / "built", [SINGLE])
    report_of(tmp_path / "committed", [SINGLE])
    (tmp_path / case / f"{NAME}.txt").unlink()
    assert run("--compare", "--out", tmp_path / "built", "--committed", tmp_path / "committed") == 1
    message = capsys.readouterr().err
    print(message.strip())
    assert f"no {case} yield report" in message


@pytest.mark.parametrize("line", ["single contact: B: two cuts", "", SPACING.replace("0.195", "0.19")])
def test_garbled_line_fails(tmp_path, capsys, line):
    assert compare(tmp_path, [SINGLE], [SINGLE, line]) == 1
    message = capsys.readouterr().err
    print(message.strip())
    assert "line 3 is garbled" in message


def test_wrong_summary_fails(tmp_path, capsys):
    report_of(tmp_path / "built", [SINGLE])
    report_of(tmp_path / "committed", [SINGLE])
    path = tmp_path / "committed" / f"{NAME}.txt"
    path.write_text(path.read_text().replace("single contacts 1", "single contacts 0"))
    assert run("--compare", "--out", tmp_path / "built", "--committed", tmp_path / "committed") == 1
    assert "does not match" in capsys.readouterr().err


# A kit cell against a count made apart from the module

def kit_count(name):
    """Single licons whose diff or poly piece under li1 has room for a second, counted in
    the cut's own column and row"""
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    cell = layout.cell(name)

    def shapes(layer, datatype):
        return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    diff, poly, licon, li1 = shapes(65, 20), shapes(66, 20), shapes(66, 44), shapes(67, 20)
    far = 10 ** 6

    def run(cut, layer, vertical):
        """Box of the layer's run through the cut that covers the cut's full width"""
        line = db.Region(db.Box(cut.left, -far, cut.right, far) if vertical
                         else db.Box(-far, cut.bottom, far, cut.top))
        gaps = (line - layer).sized(far, 0, 2) if vertical else (line - layer).sized(0, far, 2)
        return (line - gaps).merged().interacting(db.Region(cut)).bbox()

    def room(cut, run_layer, side_layer, around, one_way, vertical):
        """Low and high ends of the run along one direction, less the enclosure"""
        along, side = run(cut, run_layer, vertical), run(cut, side_layer, not vertical)
        if along.empty() or side.empty():
            return far, -far
        sides = (min(cut.left - side.left, side.right - cut.right) if vertical
                 else min(cut.bottom - side.bottom, side.top - cut.top))
        end = around if sides >= one_way else one_way
        return (along.bottom + end, along.top - end) if vertical else (along.left + end, along.right - end)

    count = 0
    # The channel counts as diffusion on the cut's sides, but cuts go on source and drain only
    for bottom, under, around, one_way in ((diff, diff - poly, 40, 60), (poly, poly, 50, 80)):
        for piece in (under & li1).merged().each():
            cuts = licon.overlapping(db.Region(piece))
            if cuts.count() != 1:
                continue
            cut = cuts.bbox()
            for vertical in (True, False):
                ends = [room(cut, under, bottom, around, one_way, vertical),
                        room(cut, li1, li1, 0, 80, vertical)]
                if min(high for _, high in ends) - max(low for low, _ in ends) >= 3 * 170:
                    count += 1
                    break
    return count


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__mux2i_4"])
def test_kit_cell_single_contacts(tmp_path, name):
    assert KIT_GDS.is_file(), f"no kit GDS {KIT_GDS}, set PDK_ROOT"
    assert run("--gds", KIT_GDS, "--boundary", "81/4", "--out", tmp_path, name) == 0
    singles, _, spacing_count = yieldcheck.report_counts(tmp_path / f"{name}.txt")
    expected = kit_count(name)
    print(f"{name}: {singles} single contacts, {expected} counted apart, {spacing_count} spacings")
    assert expected > 0
    assert singles == expected


# The library's own cells

def test_library_cells(tmp_path):
    names = sorted(path.stem for path in (ROOT / "cells").glob("*.toml"))
    gds_dir = ROOT / "build" / "gds"
    missing = [name for name in names if not (gds_dir / f"{name}.gds").is_file()]
    assert not missing, f"no GDS in {gds_dir} for {' '.join(missing)}; run make gds first"
    for attempt in ("first", "second"):
        assert run("--gds-dir", gds_dir, "--out", tmp_path / attempt, *names) == 0
    for name in names:
        first = (tmp_path / "first" / f"{name}.txt").read_text()
        assert first == (tmp_path / "second" / f"{name}.txt").read_text(), name
        report = yieldcheck.read_report(tmp_path / "first" / f"{name}.txt")
        print(f"{name}: {report.singles} single contacts, {report.spacings} spacings under the margin")
        assert first.splitlines()[-1].startswith("summary: ")


# The page beside the kit

def test_kit_page_sets_each_cell_beside_the_kit(tmp_path):
    report_of(tmp_path / "own", [SINGLE, SPACING], name="evf16__inv_4")
    report_of(tmp_path / "kit", [SPACING], name="sky130_fd_sc_hd__inv_4")
    text = yieldcheck.kit_page(["evf16__inv_4"], tmp_path / "own", tmp_path / "kit", "make yield-kit", "abc1234")
    print(text)
    assert text.splitlines()[2] == "Written by `make yield-kit` at commit abc1234."
    assert "| `evf16__inv_4` | 1 | 0 | 1 | `sky130_fd_sc_hd__inv_4` | 0 | 0 | 1 |" in text


def test_kit_page_without_the_kit_report_fails(tmp_path):
    report_of(tmp_path / "own", [SINGLE], name="evf16__inv_4")
    with pytest.raises(yieldcheck.YieldError, match="cannot read the yield report"):
        yieldcheck.kit_page(["evf16__inv_4"], tmp_path / "own", tmp_path / "kit", "make yield-kit", "abc1234")
