"""LEF views"""

import klayout.db as db
import pytest

from everyfinger import lef
from everyfinger import template as rule_table

T = rule_table.load()
DIRECTIONS = {"A": "input", "Y": "output"}


def draw(path, name, sites, pins=(), boundary=True, top=None):
    """Draw a cell with rails, wells and li1 pins on the template's tracks"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top or name)
    width, height = sites * T.row.site_width, T.row.height
    half = T.pins.min_size / 2

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*T.layer(layer))).insert(db.DBox(x1, y1, x2, y2))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*T.layer(layer))).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # Draw outline and rails
    if boundary:
        box("boundary", 0, 0, width, height)
    box("standardc", 0, 0, width, height)
    for net, y in (("VGND", 0), ("VPWR", height)):
        for layer in ("li1", "met1", "met1_pin"):
            box(layer, 0, y - T.rails.width / 2, width, y + T.rails.width / 2)
        label("met1_label", net, width / 2, y)
        for m in range(sites):
            x = T.track_x(m)
            contact = T.rule("ct.1") / 2
            box("mcon", x - contact, y - contact, x + contact, y + contact)

    # Draw wells
    box("nwell", 0, T.middle.nwell_bottom, width, height + T.middle.nwell_overhang)
    x, y = width / 2, T.track_y(12)
    box("nwell_pin", x - half, y - half, x + half, y + half)
    label("nwell_label", "VPB", x, y)
    y = T.track_y(2)
    box("pwell_pin", x - half, y - half, x + half, y + half)
    label("pwell_label", "VNB", x, y)

    # Draw signal pins
    for m, pin in enumerate(pins):
        x, y = T.track_x(m), T.track_y(7)
        box("li1", x - half, T.track_y(3), x + half, T.track_y(11))
        box("li1_pin", x - half, y - half, x + half, y + half)
        label("li1_label", pin, x, y)

    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    fill = draw(folder / "evft__fill_1.gds", "evft__fill_1", 1)
    inv = draw(folder / "evft__inv_1.gds", "evft__inv_1", 2, pins=("A", "Y"))
    print("running Magic on two cells")
    return {
        "folder": folder,
        "fill": lef.write_cell_lef("evft__fill_1", fill, folder / "evft__fill_1.lef", T),
        "inv": lef.write_cell_lef("evft__inv_1", inv, folder / "evft__inv_1.lef", T, DIRECTIONS),
    }


def macro(path):
    macros = lef.read_macros(path)
    assert len(macros) == 1
    return macros[0]


def test_fill_cell(built):
    fill = macro(built["fill"])
    assert fill.name == "evft__fill_1"
    assert list(fill.pins) == ["VGND", "VNB", "VPB", "VPWR"]
    assert (built["folder"] / "evft__fill_1.magic.log").is_file()


def test_tap_cell_has_only_the_rails(tmp_path):
    """The tap's ties join its rails, so Magic finds VGND and VPWR alone"""
    from everyfinger import draw, function, geometry

    name = "evf16__tap_2"
    gds = tmp_path / f"{name}.gds"
    draw.draw(geometry.tap_cell(name, 2, T), T, gds, draw.GDSTK)
    directions = function.read_cell(lef.ROOT / "cells" / f"{name}.toml").directions()
    print(f"running Magic on {name}")
    tap = macro(lef.write_cell_lef(name, gds, tmp_path / f"{name}.lef", T, directions))
    assert list(tap.pins) == ["VGND", "VPWR"]
    assert (tap.pins["VGND"]["USE"], tap.pins["VPWR"]["USE"]) == ("GROUND", "POWER")
    assert "li1" in tap.pins["VGND"]["layers"] and "li1" in tap.pins["VPWR"]["layers"]


def test_port_order_and_classes(built):
    inv = macro(built["inv"])
    assert list(inv.pins) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert inv.pins["A"]["DIRECTION"] == "INPUT"
    assert inv.pins["Y"]["DIRECTION"] == "OUTPUT"
    assert inv.pins["VPWR"]["USE"] == "POWER"
    assert inv.pins["VGND"]["USE"] == "GROUND"


def test_site_and_library(built, tmp_path):
    site = lef.write_site_lef(tmp_path / "site.lef", T).read_text()
    assert f"SITE {T.row.site}" in site
    assert f"SIZE {T.row.site_width:.3f} BY {T.row.height:.3f} ;" in site
    assert "SYMMETRY Y ;" in site

    library = lef.write_library_lef([built["fill"], built["inv"]], tmp_path / "evft.lef").read_text()
    assert library.startswith("# evft cell library, written by evf lef\n")
    assert library.count("VERSION") == 1
    assert [m.name for m in lef.read_macros(tmp_path / "evft.lef")] == ["evft__fill_1", "evft__inv_1"]
    assert library.rstrip().endswith("END LIBRARY")

    # Refuse a LEF without a macro
    (tmp_path / "bare.lef").write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(lef.LefError, match="holds no MACRO"):
        lef.write_library_lef([built["fill"], tmp_path / "bare.lef"], tmp_path / "bad.lef")


def test_missing_gds(tmp_path):
    with pytest.raises(lef.LefError, match="is missing"):
        lef.write_cell_lef("gone", tmp_path / "gone.gds", tmp_path / "gone.lef", T)


def test_wrong_top_cell(tmp_path):
    gds = draw(tmp_path / "cell.gds", "cell", 1, top="other")
    with pytest.raises(lef.LefError, match="one top cell cell, not other"):
        lef.write_cell_lef("cell", gds, tmp_path / "cell.lef", T)


def test_labels_against_directions(tmp_path):
    gds = draw(tmp_path / "cell.gds", "cell", 2, pins=("A", "B"))
    with pytest.raises(lef.LefError, match="differ from the signal ports"):
        lef.write_cell_lef("cell", gds, tmp_path / "cell.lef", T, DIRECTIONS)


def test_magic_error(tmp_path, monkeypatch):
    script = tmp_path / "broken.tcl"
    script.write_text(lef.SCRIPT.read_text().replace("lef write $out", "lef wrte $out"))
    monkeypatch.setattr(lef, "SCRIPT", script)
    gds = draw(tmp_path / "cell.gds", "cell", 1)
    with pytest.raises(lef.LefError, match="lef write made no"):
        lef.write_cell_lef("cell", gds, tmp_path / "cell.lef", T)


def test_unwritten_lef(built, tmp_path):
    inv = built["inv"].read_text()
    cases = {
        "missing": (None, "wrote no LEF"),
        "empty": ("", "wrote no LEF"),
        "other": (inv.replace("evft__inv_1", "evft__inv_2"), "holds no MACRO evft__inv_1"),
        "cut": (inv.split("END evft__inv_1")[0], "has no END"),
    }
    for case, (text, message) in cases.items():
        path = tmp_path / f"{case}.lef"
        if text is not None:
            path.write_text(text)
        with pytest.raises(lef.LefError, match=message):
            lef.check_written("evft__inv_1", path)


def test_evf_lef_passes_leading_options_on(monkeypatch):
    from everyfinger import cli, lef

    seen = []
    monkeypatch.setattr(lef, "main", lambda argv: seen.append(argv) or 0)
    assert cli.main(["lef", "--build", "elsewhere", "evf16__inv_4"]) == 0
    assert seen == [["--build", "elsewhere", "evf16__inv_4"]]


SITES_LEF = """\
SITE small
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END small

SITE tall
  SIZE 0.46 BY 5.44 ;
END tall

MACRO cell_2
  SITE small ;
  SIZE 0.92 BY 2.72 ;
END cell_2
"""


def test_site_size_and_macro_site(tmp_path):
    path = tmp_path / "sites.lef"
    path.write_text(SITES_LEF)
    assert lef.site_size(path, "small") == (0.46, 2.72)
    assert lef.site_size(path, "tall") == (0.46, 5.44)
    assert lef.macro_site(path, "cell_2") == "small"


def test_kit_site_from_its_technology_lef():
    root = lef.pdk_root()
    library = root / "sky130A/libs.ref/sky130_fd_sc_hd"
    site = lef.macro_site(library / "lef/sky130_fd_sc_hd.lef", "sky130_fd_sc_hd__einvp_8")
    print(f"kit einvp_8 stands on {site}")
    assert site == "unithd"
    width, height = lef.site_size(library / "techlef/sky130_fd_sc_hd__nom.tlef", site)
    assert (width, height) == (0.46, 2.72)


@pytest.mark.parametrize("text, name, message", [
    (SITES_LEF, "wide", "has 0 SITE wide"),
    (SITES_LEF + SITES_LEF.split("MACRO")[0], "small", "has 2 SITE small"),
    ("SITE small\n  SIZE 0.46 BY 2.72 ;\n", "small", "has no END small"),
    ("SITE small\n  CLASS CORE ;\nEND small\n", "small", "has 0 SIZE lines"),
    ("SITE small\n  SIZE 0.46 2.72 ;\nEND small\n", "small", "is not two positive numbers"),
    ("SITE small\n  SIZE 0 BY 2.72 ;\nEND small\n", "small", "is not two positive numbers"),
], ids=["missing", "twice", "no end", "no size", "no BY", "zero width"])
def test_bad_site_fails(tmp_path, text, name, message):
    path = tmp_path / "sites.lef"
    path.write_text(text)
    with pytest.raises(lef.LefError, match=message):
        lef.site_size(path, name)


@pytest.mark.parametrize("line", ["", "  SITE ;\n", "  SITE small ;\n  SITE tall ;\n"],
                         ids=["none", "no name", "two"])
def test_bad_macro_site_fails(tmp_path, line):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO cell_2\n{line}  SIZE 0.92 BY 2.72 ;\nEND cell_2\n")
    with pytest.raises(lef.LefError, match="SITE lines, expected one"):
        lef.macro_site(path, "cell_2")


def test_missing_site_file_fails(tmp_path):
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.site_size(tmp_path / "none.lef", "small")


def test_cell_lef_lists_its_mcons(built):
    # Two rails of two sites, each with an mcon a site
    text = built["inv"].read_text()
    obs = text[text.index("  OBS"):text.index("END evft__inv_1")]
    cuts = obs[obs.index("LAYER mcon"):].splitlines()[1:]
    rects = [line.split()[1:5] for line in cuts if line.strip().startswith("RECT")]
    assert len(rects) == 4
    assert ["0.145", "-0.085", "0.315", "0.085"] in rects
    assert ["0.605", "5.355", "0.775", "5.525"] in rects


CELL_LEF = """\
MACRO evft__inv_1
  CLASS CORE ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.2 0.2 ;
    END
  END A
{obs}END evft__inv_1
"""


def one_cut(path, x, y, layer="mcon", polygon=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("evft__inv_1")
    half = T.rule("ct.1") / 2
    index = layout.layer(*T.layer(layer))
    if polygon:
        points = [db.DPoint(x - half, y - half), db.DPoint(x + half, y - half),
                  db.DPoint(x, y + half)]
        cell.shapes(index).insert(db.DPolygon(points))
    else:
        cell.shapes(index).insert(db.DBox(x - half, y - half, x + half, y + half))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("obs", ["", "  OBS\n      LAYER li1 ;\n        RECT 0.3 0.3 0.4 0.4 ;\n  END\n"])
def test_cuts_go_into_the_obstruction(tmp_path, obs):
    gds = one_cut(tmp_path / "cell.gds", 0.69, 2.55)
    out = tmp_path / "cell.lef"
    out.write_text(CELL_LEF.format(obs=obs))
    lef.add_cut_obstructions("evft__inv_1", gds, out, T)
    lines = out.read_text().splitlines()
    assert lines.count("  OBS") == 1
    cut = lines.index("      LAYER mcon ;")
    assert lines[cut + 1].split() == ["RECT", "0.605", "2.465", "0.775", "2.635", ";"]
    assert lines[cut + 2] == "  END"
    assert lines[-1] == "END evft__inv_1"
    assert lef.read_macros(out)[0].name == "evft__inv_1"


def test_cell_without_cuts_keeps_its_lef(tmp_path):
    gds = one_cut(tmp_path / "cell.gds", 0.69, 2.55, layer="li1")
    out = tmp_path / "cell.lef"
    out.write_text(CELL_LEF.format(obs=""))
    lef.add_cut_obstructions("evft__inv_1", gds, out, T)
    assert out.read_text() == CELL_LEF.format(obs="")


def test_cut_that_is_not_a_box_fails(tmp_path):
    gds = one_cut(tmp_path / "cell.gds", 0.69, 2.55, polygon=True)
    with pytest.raises(lef.LefError, match="not a box"):
        lef.cut_boxes("evft__inv_1", gds, T)


@pytest.mark.parametrize("text, message", [
    (CELL_LEF.format(obs="").replace("END evft__inv_1\n", ""), "no END evft__inv_1"),
    (CELL_LEF.format(obs="  OBS\n      LAYER li1 ;\n"), "OBS of evft__inv_1 has no END"),
])
def test_garbled_lef_for_cuts_fails(tmp_path, text, message):
    gds = one_cut(tmp_path / "cell.gds", 0.69, 2.55)
    out = tmp_path / "cell.lef"
    out.write_text(text)
    with pytest.raises(lef.LefError, match=message):
        lef.add_cut_obstructions("evft__inv_1", gds, out, T)


def test_cuts_of_a_missing_or_garbled_gds_fail(tmp_path):
    with pytest.raises(lef.LefError, match="cannot read GDS"):
        lef.cut_boxes("evft__inv_1", tmp_path / "missing.gds", T)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02")
    with pytest.raises(lef.LefError, match="cannot read GDS"):
        lef.cut_boxes("evft__inv_1", garbled, T)
    other = one_cut(tmp_path / "other.gds", 0.69, 2.55)
    with pytest.raises(lef.LefError, match="has no cell evft__other_1"):
        lef.cut_boxes("evft__other_1", other, T)


def test_pins_follow_the_port_order(tmp_path):
    # dfxtp_4's ports end with Q after the supplies, as the kit's do, where sorting would not
    gds = draw(tmp_path / "evft__inv_1.gds", "evft__inv_1", 2, pins=("A", "Y"))
    order = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    path = lef.write_cell_lef("evft__inv_1", gds, tmp_path / "evft__inv_1.lef", T, DIRECTIONS, order)
    pins = [line.split()[1] for line in path.read_text().splitlines() if line.strip().startswith("PIN ")]
    print(f"pins {' '.join(pins)}")
    assert pins == list(order)

    # A label that the order leaves out comes after it, by name
    path = lef.write_cell_lef("evft__inv_1", gds, tmp_path / "sorted.lef", T, DIRECTIONS, ("Y", "A"))
    pins = [line.split()[1] for line in path.read_text().splitlines() if line.strip().startswith("PIN ")]
    assert pins == ["Y", "A", "VGND", "VNB", "VPB", "VPWR"]


LATCH = "evft__dlxtp_1"
LATCH_FILE = """family = "dlxtp"
drive = 1

[[stage]]
name = "latch"
devices = ["XN0", "XN1", "XN2", "XN3", "XN4", "XN5", "XP0", "XP1", "XP2", "XP3", "XP4", "XP5"]
factor = 1
"""
DLXTP = (lef.ROOT / "tests" / "cases" / "dlxtp.sp").read_text()


def latch_root(folder, cell_file=LATCH_FILE, family=DLXTP):
    """A project root with the latch's cell file and its family netlist, either left out when None"""
    for name in ("cells", "netlists"):
        (folder / name).mkdir()
    if cell_file is not None:
        (folder / "cells" / f"{LATCH}.toml").write_text(cell_file)
    if family is not None:
        (folder / "netlists" / "dlxtp.sp").write_text(family)
    return folder


def evf_lef(root):
    from everyfinger import cli
    return cli.main(["lef", "--build", str(root / "build"), "--cells-dir", str(root / "cells"), LATCH])


def pin_names(path):
    return [line.split()[1] for line in path.read_text().splitlines() if line.strip().startswith("PIN ")]


def test_latch_without_function_keeps_its_family_order(tmp_path):
    from everyfinger import cli, netlist

    # Check that the family puts its output last, where Magic would sort it
    root = latch_root(tmp_path)
    order = netlist.read(root / "netlists" / "dlxtp.sp", T).ports
    assert order[-1] == "Q" and list(order) != sorted(order)

    # Draw the latch and write its LEF
    print(f"drawing {LATCH} from dlxtp ({' '.join(order)})")
    assert cli.main(["synth", "--root", str(root), LATCH]) == 0
    print(f"running Magic on {LATCH}")
    assert evf_lef(root) == 0
    pins = pin_names(root / "build" / "lef" / "cells" / f"{LATCH}.lef")
    print(f"pins {' '.join(pins)}")
    assert pins == list(order)
    assert pin_names(root / "build" / "lef" / "evf16.lef") == list(order)


@pytest.mark.parametrize("cell_file, family, reason", [
    (None, DLXTP, "cannot read the cell file"),
    (LATCH_FILE, None, "cannot read netlist"),
    ('family = "dlxtp\ndrive = 1\n', DLXTP, "not valid TOML"),
    (LATCH_FILE, "* dlxtp without its .subckt line\n", "no .subckt line"),
    (LATCH_FILE.replace('family = "dlxtp"\n', ""), DLXTP, "no family netlist and no ports"),
], ids=["no cell file", "no family netlist", "garbled cell file", "garbled netlist", "no family"])
def test_cell_without_an_order_fails(tmp_path, capsys, cell_file, family, reason):
    root = latch_root(tmp_path, cell_file, family)
    (root / "build" / "gds").mkdir(parents=True)
    draw(root / "build" / "gds" / f"{LATCH}.gds", LATCH, 3, pins=("D", "GATE", "Q"))

    # Refuse the cell by name before Magic runs
    assert evf_lef(root) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert f"port order of {LATCH}" in error and reason in error
    assert not (root / "build" / "lef").exists()


def test_label_outside_the_order_fails(tmp_path, capsys):
    root = latch_root(tmp_path)
    (root / "build" / "gds").mkdir(parents=True)
    draw(root / "build" / "gds" / f"{LATCH}.gds", LATCH, 4, pins=("D", "GATE", "Q", "Q_N"))

    # Expect the LEF to be refused and removed, as Magic puts Q_N after the order
    print(f"running Magic on {LATCH} with a label Q_N")
    assert evf_lef(root) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert f"the pins of {LATCH}" in error and "differ from its port order" in error
    assert not (root / "build" / "lef" / "cells" / f"{LATCH}.lef").exists()
    assert not (root / "build" / "lef" / "evf16.lef").exists()


def test_library_cells_take_their_family_order():
    import tomllib

    from everyfinger import function, netlist

    for path in sorted((lef.ROOT / "cells").glob("*.toml")):
        order, directions = lef.cell_ports(path.stem, path.parent, T)
        kind = function.read_cell(path).kind
        if kind in function.NO_LOGIC:
            expected = tuple(sorted(function.NO_LOGIC_PORTS[kind]))
        else:
            family = tomllib.loads(path.read_text())["family"]
            expected = netlist.read(lef.ROOT / "netlists" / f"{family}.sp", T).ports
        print(f"{path.stem}: {' '.join(order)}")
        assert order == expected
        assert directions is not None
