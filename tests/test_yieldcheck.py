"""Yield report tests"""

import os
import shutil
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from everyfinger import cli, geometry, synth, yieldcheck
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
CROWDED = ", no free track"
DRC_ERROR = ", under the minimum (DRC error)"
PAD = "one-licon poly pad: {}: licon from poly to li1 at (3.300, 1.870), overlap 0.270 x 0.170 um"


def draw(path, close_gap=0.195, skip=(), pads=False, shapes=(), labels=(), names=()):
    """Three diffusion strips and two li1 pairs, between rails, two poly contacts if asked and
    the shapes and labels given, with a side file of net names as evf synth writes it"""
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

    # Draw the case's own shapes
    for layer, *corners in shapes:
        box(layer, *corners)
    for layer, text, x, y in labels:
        label(layer, text, x, y)

    library.write_gds(str(path))
    side_file(path, names)
    return path


def side_file(path, records, title=None):
    lines = [yieldcheck.nets_title(NAME) if title is None else title, *records]
    path.with_suffix(".nets").write_text("\n".join(lines) + "\n")


def mcon_pad(x, y):
    """li1 and an mcon under a met1 pad of 0.29 x 0.23 um"""
    return [("li1", x - 0.085, y - 0.085, x + 0.085, y + 0.085),
            ("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085),
            ("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)]


def gate_pad(x, rows):
    """Poly pad 0.27 um wide over a licon in each contact row, under li1 0.33 um wide"""
    low, high = T.track_y(min(rows)), T.track_y(max(rows))
    shapes = [("poly", x - 0.135, low - 0.165, x + 0.135, high + 0.165),
              ("li1", x - 0.165, low - 0.085, x + 0.165, high + 0.085)]
    for k in rows:
        y = T.track_y(k)
        shapes.append(("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    return shapes


# A lone gate's pad in row 5, at y = 1.87 um
LONE = gate_pad(3.3, [5])


def run(*argv):
    return cli.main(["yield", *map(str, argv)])


def drawn_report(tmp_path, **options):
    """Lines of the report on a cell drawn with the options of draw"""
    draw(tmp_path / f"{NAME}.gds", **options)
    assert run("--gds-dir", tmp_path, "--out", tmp_path / "out", NAME) == 0
    lines = (tmp_path / "out" / f"{NAME}.txt").read_text().splitlines()
    print(*lines, sep="\n")
    return lines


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


@pytest.mark.parametrize("gap, listed", [
    (0.165, ["spacing under margin: M / N: met1 0.165 um at (1.313, 2.685), m1.2 0.140 + margin 0.030"]),
    (0.175, []),
])
def test_mcon_pad_beside_a_met1_wire(tmp_path, gap, listed):
    # The pad's met1 ends at x = 1.23 um
    x = 1.23 + gap
    lines = drawn_report(tmp_path, shapes=[*mcon_pad(1.085, 2.685), ("met1", x, 2.3, x + 0.14, 3.3)],
                         labels=[("met1_label", "M", 1.085, 2.685), ("met1_label", "N", x + 0.07, 2.8)])
    assert [line for line in lines if ": M / N: " in line] == listed


def test_lone_gate_pad_is_listed_and_stacked_pad_is_not(tmp_path):
    # The stacked pad's two licons, 0.34 um apart in rows 6 and 7, share one poly and one li1
    lines = drawn_report(tmp_path, shapes=[*LONE, *gate_pad(6.0, [6, 7])],
                         labels=[("li1_label", "P", 3.3, 1.87), ("li1_label", "Q", 6.0, 2.38)])
    assert [line for line in lines if ": P: " in line or ": Q: " in line] == [PAD.format("P")]
    assert lines[-1] == "summary: single contacts 1, one-licon poly pads 1, spacings under margin 1"


# Net names from the side file

@pytest.mark.parametrize("records, pad, strip", [
    ((), "poly@3.165,1.705", "B"),
    (("name S_B li1 3.300 1.870",), "S_B", "B"),
    (("name S_B poly 3.300 1.870", "name B sd 1.625 1.500"), "S_B", "B"),
    (("name M0 sd 1.625 1.500",), "poly@3.165,1.705", "B,M0"),
    (("name S_B poly 3.300 1.870", "name S li1 3.300 1.870"), "S,S_B", "B"),
], ids=["no names", "internal net", "same as the label", "labelled net", "short"])
def test_side_file_names_nets(tmp_path, records, pad, strip):
    lines = drawn_report(tmp_path, shapes=LONE, names=records)
    assert PAD.format(pad) in lines
    assert SINGLE.replace(": B: ", f": {strip}: ") in lines


@pytest.mark.parametrize("records, says", [
    (["name S_B li1 3.000 3.000"], "line 2: no li1 of"),
    (["name S_B sd 3.300 1.870"], "line 2: no sd of"),
    (["name S_B li1 3.300"], "line 2 is garbled: 'name S_B li1 3.300'"),
    (["name S_B li1 3.300 1.870", ""], "line 3 is garbled"),
    (["name S_B,S li1 3.300 1.870"], "line 2 is garbled"),
    (["name S_B met1 3.300 1.870"], "line 2: unknown layer 'met1'"),
    (["crowded li1 F G 5.085 1.500 3.000 3.000"], "line 2: no li1 of"),
    (["crowded poly F G 5.085 1.500 5.450 1.500"], "line 2: unknown layer 'poly'"),
    (["crowded met1 F G 5.085 1.500 5.450 1.500"], "line 2: no met1 of"),
    (["crowded li1 F G 5.085 1.500 5.450"], "line 2 is garbled"),
], ids=["on nothing", "sd on a pad", "short line", "blank line", "comma", "unknown layer", "crowded on nothing",
        "crowded on poly", "crowded met1 on no met1", "crowded short line"])
def test_bad_side_file_fails(tmp_path, capsys, records, says):
    path = draw(tmp_path / f"{NAME}.gds", shapes=LONE, names=records)
    assert run("--gds-dir", tmp_path, "--out", tmp_path / "out", NAME) == 1
    message = capsys.readouterr().err
    print(message.strip())
    assert f"{path.with_suffix('.nets')}: {says}" in message
    assert not (tmp_path / "out" / f"{NAME}.txt").exists()


@pytest.mark.parametrize("case, says", [
    ("missing", "no net names file {}, which evf synth writes beside the GDS"),
    ("empty", "{}: line 1 is not the title"),
    ("other cell", "{}: line 1 is not the title '# Net names of evft__yield, written by evf synth'"),
    ("other writer", "{}: line 1 is not the title"),
])
def test_side_file_without_its_title_fails(tmp_path, capsys, case, says):
    path = draw(tmp_path / f"{NAME}.gds").with_suffix(".nets")
    if case == "missing":
        path.unlink()
    elif case == "empty":
        path.write_text("")
    elif case == "other cell":
        side_file(path, [], title="# Net names of evft__other, written by evf synth")
    else:
        side_file(path, [], title=f"# Net names of {NAME}")
    assert run("--gds-dir", tmp_path, "--out", tmp_path / "out", NAME) == 1
    message = capsys.readouterr().err
    print(f"{case}: {message.strip()}")
    assert says.format(path) in message


def test_side_file_is_written_as_read(tmp_path):
    cell = geometry.Geometry(NAME, 6.44, T.row.height)
    cell.names = [("S_B", "li1", 0.69, 1.87), ("M0", "sd", 4.445, 0.3), ("S_B", "li1", 0.6900000001, 1.87)]
    cell.crowded = [("li1", "A", "Z", 2.07, 2.21, 2.07, 2.55)]
    path = tmp_path / f"{NAME}.nets"
    yieldcheck.write_nets(cell, path)
    print(path.read_text())
    assert path.read_text().splitlines() == [
        "# Net names of evft__yield, written by evf synth",
        "name M0 sd 4.445 0.300",
        "name S_B li1 0.690 1.870",
        "crowded li1 A Z 2.070 2.210 2.070 2.550"]
    names = yieldcheck.read_nets(path, NAME)
    assert names.points == [(2, "M0", "sd", 4.445, 0.3), (3, "S_B", "li1", 0.69, 1.87)]
    assert names.crowded == [(4, "li1", "A", "Z", 2.07, 2.21, 2.07, 2.55)]

    # A cell without nets gets the title alone
    yieldcheck.write_nets(geometry.Geometry(NAME, 0.46, T.row.height), path)
    assert path.read_text() == "# Net names of evft__yield, written by evf synth\n"


# li1 kept on neighbouring tracks

# The F / G spacing lies at y = 1.5 um, 0.12 um above the box of two nodes at y = 1.38 um
@pytest.mark.parametrize("records, suffix", [
    ((), ""),
    (("crowded li1 F G 5.085 1.500 5.450 1.500",), CROWDED),
    (("crowded li1 G F 5.450 1.500 5.085 1.500",), CROWDED),
    (("crowded li1 D E 4.085 1.500 4.455 1.500",), ""),
    (("crowded li1 F G 5.085 1.380 5.450 1.380",), CROWDED),
    (("crowded li1 F G 5.085 1.370 5.450 1.370",), ""),
], ids=["none", "in order", "reversed", "other nets", "at the reach", "past the reach"])
def test_crowded_li1_spacing_is_marked(tmp_path, records, suffix):
    lines = drawn_report(tmp_path, names=records)
    assert lines[2] == SPACING + suffix


def test_crowded_li1_spacing_under_the_minimum(tmp_path):
    lines = drawn_report(tmp_path, close_gap=0.15, names=["crowded li1 F G 5.085 1.500 5.405 1.500"])
    assert lines[2] == ("spacing under margin: F / G: li1 0.150 um at (5.245, 1.500), "
                        "li.3 0.170 + margin 0.030" + DRC_ERROR + CROWDED)


@pytest.mark.parametrize("entry", [SPACING + CROWDED, SPACING.replace("0.195", "0.150") + DRC_ERROR + CROWDED],
                         ids=["crowded", "crowded under the minimum"])
def test_crowded_entry_reads_back(tmp_path, capsys, entry):
    report_of(tmp_path / "committed", [SINGLE, entry])
    report = yieldcheck.read_report(tmp_path / "committed" / f"{NAME}.txt")
    assert (report.singles, report.pads, report.spacings) == (1, 0, 1)
    assert report.entries == [SINGLE, entry]
    assert compare(tmp_path, [SINGLE, entry], [SINGLE, entry]) == 0
    assert "0 new entries, 0 gone" in capsys.readouterr().out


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


@pytest.mark.parametrize("line", ["single contact: B: two cuts", "", SPACING.replace("0.195", "0.19"),
                                  SPACING + CROWDED + DRC_ERROR, SPACING + CROWDED + CROWDED])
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

        # Every net is named by a label or the side file
        assert not [line for line in report.entries if "@" in line], name


@pytest.mark.parametrize("name", ["evf16__mux2i_4", "evf16__tap_2"])
def test_synth_writes_the_side_file(tmp_path, name):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / f"{name}.toml", root / "cells")
    shutil.copytree(ROOT / "netlists", root / "netlists")
    print(f"synthesising {name}")
    synth.synth_cell(name, root, root / "build", T)
    gds_dir = root / "build" / "gds"
    names = yieldcheck.read_nets(gds_dir / f"{name}.nets", name)
    print(f"{name}: {len(names.points)} named points, {len(names.crowded)} crowded")
    assert run("--gds-dir", gds_dir, "--out", tmp_path / "out", name) == 0
    report = yieldcheck.read_report(tmp_path / "out" / f"{name}.txt")
    assert not [line for line in report.entries if "@" in line]

    # The tap's rails are labelled, so its side file holds the title alone
    if name == "evf16__tap_2":
        assert (names.points, names.crowded) == ([], [])
    else:
        nets = {net for _, net, *_ in names.points}
        assert {"S_B", "n0", "n1", "p0", "p1"} <= nets
        assert any(": S_B: " in line for line in report.entries)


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


def test_removed_stacked_licon_is_new(tmp_path, capsys):
    """A copy of a drawn cell without the second licon of a stacked pad says new for it"""
    name = "evf16__bufstep_1"
    drawn = ROOT / "tests" / "cases" / "drawn"
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    shutil.copy(drawn / "cells" / f"{name}.toml", root / "cells")
    shutil.copytree(drawn / "netlists", root / "netlists")
    print(f"synthesising {name}")
    synth.synth_cell(name, root, root / "build", T)
    gds_dir = root / "build" / "gds"
    assert run("--gds-dir", gds_dir, "--out", tmp_path / "committed", name) == 0

    # Delete one licon on the middle track from a copy of the GDS
    middle = T.track_y(sum(T.middle.poly_contact_rows) // 2)
    layout = db.Layout()
    layout.read(str(gds_dir / f"{name}.gds"))
    cell = layout.cell(name)
    licon = layout.find_layer(*T.layer("licon"))
    stacked = [shape for shape in cell.shapes(licon).each()
               if abs(shape.bbox().center().y * layout.dbu - middle) < 1e-6]
    print(f"{len(stacked)} stacked licons at y = {middle:.3f} um")
    assert stacked
    cell.shapes(licon).erase(stacked[0])
    copy = tmp_path / "copy"
    copy.mkdir()
    layout.write(str(copy / f"{name}.gds"))
    shutil.copy(gds_dir / f"{name}.nets", copy)
    assert run("--gds-dir", copy, "--out", tmp_path / "built", name) == 0

    assert run("--compare", "--out", tmp_path / "built", "--committed", tmp_path / "committed", name) == 1
    printed = capsys.readouterr().out
    print(printed)
    # The stacked pad still has room for two, so the licon left is a single contact
    assert f"new {yieldcheck.SINGLE}: {name}: " in printed and "1 new entries" in printed
