"""Drawn GDS of both backends"""

import klayout.db as db
import pytest

from everyfinger import draw, euler, fold, geometry, netlist, route, sizing
from everyfinger import template as rule_table
from everyfinger.function import SUPPLIES

T = rule_table.load()
ROOT = rule_table.DEFAULT.parent.parent
DRAWN = ("diff", "tap", "poly", "licon", "npc", "li1", "mcon", "met1", "nwell", "nsdm",
         "psdm", "standardc", "boundary", "li1_pin", "met1_pin", "nwell_pin", "pwell_pin")


def inv_4():
    spec = sizing.load_cell("evf16__inv_4", ROOT)
    sized = sizing.size(netlist.read(spec.netlist, T), spec, T)
    fingers = fold.fold(sized, T)
    placement = euler.rank(spec.name, fingers, T, ports=sized.ports)[0].placement
    return geometry.logic_cell(placement, route.route(placement, T), T)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    cells = {"evf16__inv_4": inv_4(), "evf16__tap_2": geometry.tap_cell("evf16__tap_2", 2, T)}
    out = {}
    for name, cell in cells.items():
        for backend in (draw.PDKMASTER, draw.GDSTK):
            path = folder / f"{name}.{backend}.gds"
            assert draw.draw(cell, T, path, backend) == backend
            out[name, backend] = path
    return out


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(path, name):
    layout, cell = read(path)
    number, datatype = T.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def side_faults(path, clearance):
    """Diffusion or tap closer than clearance to either side of the boundary"""
    boundary = region(path, "boundary").bbox()
    layout, _ = read(path)
    dbu = layout.dbu
    faults = []
    for name in ("diff", "tap"):
        for polygon in region(path, name).each():
            box = polygon.bbox()
            if (box.left - boundary.left) * dbu < clearance - 1e-9 or \
                    (boundary.right - box.right) * dbu < clearance - 1e-9:
                faults.append((name, box))
    return faults


# Layers that a cell has no shape on; every other drawn layer must be present
ABSENT = {"evf16__inv_4": {"tap"},
          "evf16__tap_2": {"diff", "poly", "npc", "li1_pin", "nwell_pin", "pwell_pin"}}


@pytest.mark.parametrize("cell", ["evf16__inv_4", "evf16__tap_2"])
@pytest.mark.parametrize("layer", DRAWN)
def test_backends_draw_the_same_shapes(drawn, cell, layer):
    first = region(drawn[cell, draw.PDKMASTER], layer)
    second = region(drawn[cell, draw.GDSTK], layer)
    assert first.is_empty() == (layer in ABSENT[cell]), f"{cell} {layer} presence"
    assert (first ^ second).is_empty(), f"{cell} {layer} differs between backends"


@pytest.mark.parametrize("cell", ["evf16__inv_4", "evf16__tap_2"])
@pytest.mark.parametrize("backend", [draw.PDKMASTER, draw.GDSTK])
def test_diffusion_keeps_side_clearance(drawn, cell, backend):
    path = drawn[cell, backend]
    assert region(path, "diff").count() + region(path, "tap").count() > 0
    assert side_faults(path, T.diffusion.side_clearance) == []


def test_side_check_catches_diffusion_5nm_too_close(drawn, tmp_path):
    layout, cell = read(drawn["evf16__inv_4", draw.GDSTK])
    dbu = layout.dbu
    number, datatype = T.layer("diff")
    edge = round((T.diffusion.side_clearance - 0.005) / dbu)
    cell.shapes(layout.layer(number, datatype)).insert(db.Box(edge, 1000, edge + 300, 1400))
    path = tmp_path / "near.gds"
    layout.write(str(path))
    assert len(side_faults(path, T.diffusion.side_clearance)) == 1


def texts(path):
    layout, cell = read(path)
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


def test_labels_carry_every_port(drawn):
    assert texts(drawn["evf16__inv_4", draw.PDKMASTER]) == {"A", "Y", *SUPPLIES}


@pytest.mark.parametrize("backend", [draw.PDKMASTER, draw.GDSTK])
def test_tap_ties_join_the_rails(drawn, backend):
    """The tap's li1 makes two pieces, each joining one tie's licons to one rail's mcons"""
    path = drawn["evf16__tap_2", backend]
    assert texts(path) == {"VGND", "VPWR"}
    li1 = region(path, "li1")
    licons, mcons = region(path, "licon"), region(path, "mcon")
    pieces = list(li1.each())
    print(f"{backend}: {len(pieces)} li1 pieces, {licons.count()} licons, {mcons.count()} mcons")
    assert len(pieces) == 2
    for piece in pieces:
        own = db.Region(piece)
        assert licons.interacting(own).count() >= 2
        assert mcons.interacting(own).count() == 2

    # Check that the ptap's piece is the one on the VGND rail at y = 0
    ptap = region(path, "tap") & region(path, "psdm")
    [low] = [db.Region(piece) for piece in pieces if piece.bbox().bottom < 0]
    assert not low.interacting(licons & ptap).is_empty()


def test_unknown_backend_fails(tmp_path):
    with pytest.raises(draw.DrawError, match="unknown drawing backend"):
        draw.draw(geometry.fill_cell("evf16__fill_1", 1, T), T, tmp_path / "x.gds", "nokit")
