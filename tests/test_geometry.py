"""Cell geometry"""

import itertools
import math

import pytest

from everyfinger import route as router
from everyfinger import template as rule_table
from everyfinger.geometry import Geometry, Rect, fill_cell, fill_notches, logic_cell, tap_cell
from everyfinger.model import Finger, GateColumn, Order
from everyfinger.place import CONTACT, GATE, place
from everyfinger.route import LI1, route

T = rule_table.load()
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
SIDE = T.diffusion.side_clearance
OUTER = T.derived.outer_contact_x - T.derived.contact_half_width
SLACK = 1e-6


def column(n=None, p=None, wide=False):
    """Gate column from the (left, gate, right) nets of each half"""
    def finger(kind, half):
        left, gate, right = half
        w = T.max_w(kind) if wide else T.min_w(kind)
        return Finger(f"X{kind[0]}_{gate}_{left}_{right}", 0, kind, right, gate, left, w)
    return GateColumn(n=finger("nmos", n) if n else None, p=finger("pmos", p) if p else None,
                      n_left=n[0] if n else None, n_right=n[2] if n else None,
                      p_left=p[0] if p else None, p_right=p[2] if p else None)


def inverter(gate, output, wide=False):
    return column(("VGND", gate, output), ("VPWR", gate, output), wide)


CELLS = {
    "inv_4": ([[inverter("A", "Y", True),
                column(("Y", "A", "VGND"), ("Y", "A", "VPWR"), True),
                inverter("A", "Y", True)]], ("A", "Y")),
    "nand2": ([[column(("VGND", "A", "n1"), ("VPWR", "A", "Y")),
                column(("n1", "B", "Y"), ("Y", "B", "VPWR"))]], ("A", "B", "Y")),
    "series": ([[column(("VGND", "A", "n1"), ("VPWR", "A", "p1")),
                 column(("n1", "B", "Y"), ("p1", "B", "Y"))]], ("A", "B", "Y")),
    "two_chain": ([[inverter("A", "X")], [inverter("X", "Y")]], ("A", "Y")),
}


def build(name):
    chains, signals = CELLS[name]
    placement = place(name, Order(chains), T, ports=signals + SUPPLIES)
    print(f"drawing {name}")
    return placement, logic_cell(placement, route(placement, T), T)


def gap(a, b):
    dx = max(0.0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0.0, b.y0 - a.y1, a.y0 - b.y1)
    return math.hypot(dx, dy)


def spacing_faults(rects, rule):
    """Pairs of rects on different nets that overlap or lie closer than rule"""
    return [(a, b) for a, b in itertools.combinations(rects, 2)
            if a.net != b.net and gap(a, b) < rule - SLACK]


def side_faults(geometry):
    """Diffusion and tap closer to either cell side than the clearance"""
    return [r for r in geometry.rects if r.layer in ("diff", "tap")
            and (r.x0 < SIDE - SLACK or r.x1 > geometry.width - SIDE + SLACK)]


def layer(geometry, name):
    return [r for r in geometry.rects if r.layer == name]


def spans(rects):
    """Merged x intervals of rects"""
    merged = []
    for r in sorted(rects, key=lambda r: r.x0):
        if merged and r.x0 <= merged[-1][1] + SLACK:
            merged[-1][1] = max(merged[-1][1], r.x1)
        else:
            merged.append([r.x0, r.x1])
    return merged


def cut_faults(geometry, placement):
    """Cuts off the x of the column that they belong to"""
    columns = placement.columns
    faults = []
    for cut in geometry.cuts:
        at = [c for c in columns if abs(c.x - cut.x) < SLACK]
        if cut.layer == "licon" and cut.bottom == "diff":
            net = lambda c: c.n_net if cut.kind == "nmos" else c.p_net
            good = any(c.kind == CONTACT and net(c) == cut.net for c in at)
        elif cut.layer == "licon" and cut.bottom == "poly":
            good = any(c.kind == GATE and cut.net in (c.gate.n_gate, c.gate.p_gate) for c in at)
        elif cut.layer == "mcon" and cut.y in (0.0, geometry.height):
            good = any(abs(T.track_x(m) - cut.x) < SLACK for m in range(len(columns)))
        else:
            good = bool(at)
        if not good:
            faults.append(cut)
    return faults


@pytest.mark.parametrize("name", sorted(CELLS))
def test_diffusion_inside_sides(name):
    _, cell = build(name)
    assert layer(cell, "diff")
    assert side_faults(cell) == []

    # Check that the outer contacts sit on the first and last inner site edge
    xs = [x for r in layer(cell, "diff") for x in (r.x0, r.x1)]
    assert min(xs) == pytest.approx(OUTER)
    # A break leaves the columns after it off their parity, and the width rounds up
    assert cell.width - max(xs) in (pytest.approx(OUTER), pytest.approx(OUTER + T.columns.pitch))


def test_tap_inside_sides():
    cell = tap_cell("tap_2", 2, T)
    assert len(layer(cell, "tap")) == 2
    assert side_faults(cell) == []


@pytest.mark.parametrize("sites", [0, 1])
def test_narrow_tap_fails(sites):
    with pytest.raises(ValueError):
        tap_cell("tap_narrow", sites, T)


def test_empty_fill_fails():
    with pytest.raises(ValueError):
        fill_cell("fill_0", 0, T)


@pytest.mark.parametrize("x0, x1, caught", [
    (SIDE - 0.005, 1.0, True),
    (SIDE, 1.0, False),
    (1.0, 4 * T.row.site_width - SIDE, False),
    (1.0, 4 * T.row.site_width - SIDE + 0.005, True),
], ids=["left 5 nm in", "left at clearance", "right at clearance", "right 5 nm in"])
def test_side_check(x0, x1, caught):
    cell = Geometry("hand", T.snap(4 * T.row.site_width), T.row.height)
    cell.add("diff", x0, T.nmos.diff_bottom, x1, T.nmos.diff_top)
    assert bool(side_faults(cell)) is caught


def test_break_keeps_diffusion_apart():
    _, cell = build("two_chain")
    for kind, (bottom, top) in (("nmos", (T.nmos.diff_bottom, T.nmos.diff_top)),
                                ("pmos", (T.pmos.diff_bottom, T.pmos.diff_top))):
        rects = [r for r in layer(cell, "diff") if r.y0 >= bottom - SLACK and r.y1 <= top + SLACK]
        pieces = spans(rects)
        assert len(pieces) == 2, kind
        assert pieces[1][0] - pieces[0][1] >= T.rule("difftap.3") + T.raw["yield"]["margin"]


def test_uncontacted_node_keeps_diffusion():
    """nand2's n1 runs under a contact column that only contacts P"""
    _, cell = build("nand2")
    rects = [r for r in layer(cell, "diff") if r.y1 <= T.nmos.diff_top + SLACK]
    assert spans(rects) == [[pytest.approx(OUTER), pytest.approx(cell.width - OUTER)]]
    assert not [c for c in cell.cuts if c.net == "n1"]


def gate_faults(cell):
    """Transistors whose poly crosses diffusion taller or shorter than their finger"""
    half = T.nmos.l / 2
    faults = []
    for transistor in cell.transistors:
        row = T.nmos if transistor.kind == "nmos" else T.pmos
        under = [r for r in layer(cell, "diff")
                 if r.x0 < transistor.x + half - SLACK and r.x1 > transistor.x - half + SLACK
                 and r.y0 >= row.diff_bottom - SLACK and r.y1 <= row.diff_top + SLACK]
        if (min(r.y0 for r in under) < transistor.y0 - SLACK
                or max(r.y1 for r in under) > transistor.y1 + SLACK):
            faults.append(transistor)
    return faults


@pytest.mark.parametrize("name", sorted(CELLS))
def test_gates_see_their_own_width(name):
    placement, cell = build(name)
    fingers = [f for c in placement.gate_columns() for f in (c.gate.n, c.gate.p) if f]
    assert len(cell.transistors) == len(fingers)
    assert gate_faults(cell) == []


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_series_gates_see_their_own_width(swap):
    wide, narrow = (T.max_w("nmos"), T.max_w("pmos")), (T.min_w("nmos"), T.min_w("pmos"))
    first, second = (narrow, wide) if swap else (wide, narrow)
    chain = [GateColumn(n=Finger("XNA", 0, "nmos", "n1", "A", "VGND", first[0]),
                        p=Finger("XPA", 0, "pmos", "p1", "A", "VPWR", first[1]),
                        n_left="VGND", n_right="n1", p_left="VPWR", p_right="p1"),
             GateColumn(n=Finger("XNB", 0, "nmos", "Y", "B", "n1", second[0]),
                        p=Finger("XPB", 0, "pmos", "Y", "B", "p1", second[1]),
                        n_left="n1", n_right="Y", p_left="p1", p_right="Y")]
    placement = place("unequal", Order([chain]), T, ports=("A", "B", "Y") + SUPPLIES)
    cell = logic_cell(placement, route(placement, T), T)
    assert gate_faults(cell) == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cuts_on_their_columns(name):
    placement, cell = build(name)
    assert [c for c in cell.cuts if c.layer == "licon"]
    assert cut_faults(cell, placement) == []


def test_cut_check():
    placement, cell = build("inv_4")
    cut = next(c for c in cell.cuts if c.bottom == "poly")
    cut.x = T.snap(cut.x + T.grid)
    assert cut_faults(cell, placement) == [cut]
    cut.x = T.snap(cut.x - T.grid)
    cut.net = "Y"
    assert cut_faults(cell, placement) == [cut]

    # Move a diffusion licon to the other row's net
    licon = next(c for c in cell.cuts if c.bottom == "diff" and c.net == "VGND")
    licon.net = "VPWR"
    faults = cut_faults(cell, placement)
    assert len(faults) == 2 and licon in faults and cut in faults


@pytest.mark.parametrize("name", sorted(CELLS))
def test_li1_spacing(name):
    _, cell = build(name)
    rects = layer(cell, "li1")
    assert all(r.net for r in rects)
    assert spacing_faults(rects, T.rule("li.3")) == []
    assert spacing_faults(layer(cell, "poly"), T.rule("poly.2")) == []


def test_tap_li1_spacing():
    cell = tap_cell("tap_2", 2, T)
    assert spacing_faults(layer(cell, "li1"), T.rule("li.3")) == []


def test_met1_route(monkeypatch):
    """An li1 wall across the cell sends Y over it on met1"""
    build_grid = router._build

    def walled(placement, template):
        routing, grid = build_grid(placement, template)
        for k in range(grid.first, grid.last + 1):
            if grid.owner.get((LI1, 4, k)) is None:
                grid.claim((LI1, 4, k), "VGND")
        return routing, grid

    monkeypatch.setattr(router, "_build", walled)
    placement, cell = build("inv_4")
    mcons = [c for c in cell.cuts if c.layer == "mcon" and c.net == "Y"]
    assert len(mcons) >= 2
    assert cut_faults(cell, placement) == []
    assert spacing_faults(layer(cell, "li1"), T.rule("li.3")) == []
    assert spacing_faults(layer(cell, "met1"), T.rule("m1.2")) == []


@pytest.mark.parametrize("swap", [False, True])
def test_spacing_check(swap):
    li1, li3 = T.rule("li.1"), T.rule("li.3")
    pair = lambda a, b: [b, a] if swap else [a, b]
    left = Rect("li1", 0.0, 0.0, li1, 1.0, "A")
    for offset, caught in ((li3, False), (li3 - 0.005, True), (-0.005, True)):
        right = Rect("li1", li1 + offset, 0.0, 2 * li1 + offset, 1.0, "B")
        assert bool(spacing_faults(pair(left, right), li3)) is caught, offset

    # Allow overlap on one net
    same = Rect("li1", li1 - 0.005, 0.0, 2 * li1, 1.0, "A")
    assert spacing_faults(pair(left, same), li3) == []

    # Measure corners on the diagonal
    step = li3 / math.sqrt(2)
    for diagonal, caught in ((step + 0.005, False), (step - 0.005, True)):
        corner = Rect("li1", li1 + diagonal, 1.0 + diagonal, 1.0, 2.0, "B")
        assert bool(spacing_faults(pair(left, corner), li3)) is caught, diagonal


def test_drawing_takes_only_names_from_the_router():
    import ast
    import inspect

    from everyfinger import geometry
    tree = ast.parse(inspect.getsource(geometry))
    taken = {alias.name for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)
             and node.module == "route" for alias in node.names}
    assert taken and all(name.isupper() for name in taken), taken


@pytest.mark.parametrize("make", [lambda: fill_cell("fill_1", 1, T), lambda: tap_cell("tap_2", 2, T),
                                  lambda: build("inv_4")[1]], ids=["fill_1", "tap_2", "inv_4"])
def test_labels_sit_on_their_pin_centres(make):
    cell = make()
    assert {label.text for label in cell.labels} >= {"VGND", "VPWR"}
    for label in cell.labels:
        x0, y0, x1, y1 = label.pin
        assert (label.x, label.y) == (pytest.approx((x0 + x1) / 2), pytest.approx((y0 + y1) / 2)), label


@pytest.mark.parametrize("name", ["evf16__einvp_8", "evf16__ebufn_8"])
def test_row_7_pad_keeps_the_margin_from_the_p_strips(name):
    """A 0.33 um wide, 0.17 um high pad li1 ends 0.25 um below a 2 um P strip's li1 (H4)"""
    from test_route import routed

    placement, routing = routed(name)
    cell = logic_cell(placement, routing, T)
    high = T.middle.poly_contact_rows[1]
    pads = [r for r in layer(cell, "li1") if r.y0 < T.track_y(high) < r.y1
            and r.x1 - r.x0 >= T.rule("licon.1") + 2 * T.rule("li.5") - SLACK]
    assert pads
    strips = [r for r in layer(cell, "li1") if r.y0 >= T.pmos.diff_bottom - 0.1]
    keep = T.rule("li.3") + T.raw["yield"]["margin"]
    for pad in pads:
        assert pad.y1 - pad.y0 == pytest.approx(T.rule("li.1"))
        for strip in strips:
            if strip.net != pad.net and strip.x0 < pad.x1 and strip.x1 > pad.x0:
                assert strip.y0 - pad.y1 >= keep - SLACK, (pad, strip)


def test_npc_band_encloses_both_pad_rows():
    _, cell = build("series")
    pads = [cut.y for cut in cell.cuts if cut.bottom == "poly"]
    assert len(set(pads)) == 2
    [npc] = layer(cell, "npc")
    reach = T.rule("licon.1") / 2 + T.rule("licon.15")
    assert npc.y0 == pytest.approx(min(pads) - reach)
    assert npc.y1 == pytest.approx(max(pads) + reach)


def test_poly_bar_is_one_licon_high():
    """inv_4's A bar runs across its three gates, licon.1 high on its contact row"""
    placement, cell = build("inv_4")
    [bar] = placement.bars
    half = T.nmos.l / 2
    [poly] = [r for r in layer(cell, "poly")
              if r.x0 == pytest.approx(T.column_x(bar.slots[0]) - half)
              and r.x1 == pytest.approx(T.column_x(bar.slots[-1]) + half)]
    print(f"bar {bar.net} on row {bar.row}: y {poly.y0:.3f} to {poly.y1:.3f}")
    y = T.track_y(bar.row)
    reach = T.rule("licon.1") / 2
    assert (poly.y0, poly.y1) == (pytest.approx(y - reach), pytest.approx(y + reach))


# The drawing picks a tie's implant and well from its strip kind, which shows only in the geometry
def test_tap_licons_name_their_strip():
    cell = tap_cell("tap_2", 2, T)
    licons = [cut for cut in cell.cuts if cut.layer == "licon"]
    assert {cut.net for cut in licons} == {"VGND", "VPWR"}
    for cut in licons:
        strip = "nmos" if cut.y < T.middle.implant_boundary else "pmos"
        assert (cut.bottom, cut.kind) == ("tap", strip), cut


@pytest.mark.parametrize("net, rail", [("VGND", 0.0), ("VPWR", T.row.height)])
def test_tap_ties_reach_their_rails(net, rail):
    """Each tie's li1 runs from its licons on to its rail's li1, on the rail's net"""
    cell = tap_cell("tap_2", 2, T)
    [tie] = [r for r in layer(cell, "tap") if r.net == net]
    licons = [cut for cut in cell.cuts if cut.layer == "licon" and cut.net == net]
    print(f"{net}: tie from y {tie.y0:.3f} to {tie.y1:.3f} with {len(licons)} licons")
    assert len(licons) >= 2
    assert all(tie.y0 < cut.y < tie.y1 for cut in licons)

    # Find one li1 shape over every licon that reaches the rail
    half = T.rule("licon.1") / 2
    x = cell.width / 2
    low, high = min(cut.y for cut in licons) - half, max(cut.y for cut in licons) + half
    reach = [r for r in layer(cell, "li1") if r.net == net and r.x0 < x - half and r.x1 > x + half
             and r.y0 <= low and r.y1 >= high and r.y0 - SLACK <= rail <= r.y1 + SLACK]
    assert reach, f"no li1 of {net} joins its licons to the rail at y = {rail}"
    rails = [r for r in layer(cell, "li1") if r.net == net and r.x1 - r.x0 == pytest.approx(cell.width)]
    assert [r.y0 < rail < r.y1 for r in rails] == [True]


def test_tap_has_only_rail_ports():
    # Also guards geometry.py:323 (in the mutant draw of seed 20261221): the tap draws no frame wells
    cell = tap_cell("tap_2", 2, T)
    assert sorted(label.text for label in cell.labels) == ["VGND", "VPWR"]
    assert {label.layer for label in cell.labels} == {"met1_label"}
    assert {r.net for r in cell.rects if r.net} == {"VGND", "VPWR"}
    assert [r.net for r in layer(cell, "nwell")] == ["VPWR"]


def test_tap_li1_keeps_the_margin():
    cell = tap_cell("tap_2", 2, T)
    keep = T.rule("li.3") + T.raw["yield"]["margin"]
    assert spacing_faults(layer(cell, "li1"), keep) == []


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("gap, overlap, other, filled", [
    (0.135, 0.20, "A", True),
    (0.14, 0.20, "A", False),
    (0.015, 0.14, "A", True),
    (0.015, 0.135, "A", False),
    (0.015, 0.20, "B", False),
], ids=["just under m1.2", "at m1.2", "overlap at m1.1", "overlap under m1.1", "other net"])
def test_fill_notches(swap, gap, overlap, other, filled):
    """A gap under the spacing rule between two shapes of one net is filled across their overlap"""
    cell = Geometry("notch", 2.0, T.row.height)
    pair = [Rect("met1", 0.5, 1.0, 0.64, 1.5, "A"),
            Rect("met1", 0.64 + gap, 1.5 - overlap, 1.0, 1.7, other)]
    cell.rects = pair[::-1] if swap else pair
    fill_notches(cell, "met1", T.rule("m1.2"), T.rule("m1.1"))
    added = cell.rects[2:]
    print(f"gap {gap} um, overlap {overlap} um: {len(added)} filled")
    assert bool(added) is filled
    if filled:
        [rect] = added
        assert (rect.x0, rect.x1) == (pytest.approx(0.64), pytest.approx(0.64 + gap))
        assert (rect.y0, rect.y1) == (pytest.approx(1.5 - overlap), pytest.approx(1.5))
        assert rect.net == "A"

    # Turn the pair on its side for the vertical case
    cell = Geometry("notch", 2.0, T.row.height)
    cell.rects = [Rect("met1", r.y0, r.x0, r.y1, r.x1, r.net) for r in pair]
    fill_notches(cell, "met1", T.rule("m1.2"), T.rule("m1.1"))
    assert bool(cell.rects[2:]) is filled


def row_region(cell, kind):
    """Diffusion of one row, merged"""
    import klayout.db as db

    row = T.nmos if kind == "nmos" else T.pmos
    region = db.Region()
    for r in layer(cell, "diff"):
        if r.y0 >= row.diff_bottom - SLACK and r.y1 <= row.diff_top + SLACK:
            region.insert(db.DBox(r.x0, r.y0, r.x1, r.y1).to_itype(0.001))
    return region.merged()


def gap_cell(resume, wide=False, extra_ports=()):
    """A over A, C on a P finger alone, then B over B whose N finger starts on resume"""
    chain = [column(("VGND", "A", "n1"), ("VPWR", "A", "p1"), wide),
             column(p=("p1", "C", "p2")),
             column((resume, "B", "Y" if resume == "n1" else "n1"), ("p2", "B", "Y"))]
    ports = ("A", "B", "C", "Y") + extra_ports + SUPPLIES
    placement = place("gap", Order([chain]), T, ports=ports)
    print(f"drawing an N gap between n1 and {resume}")
    return placement, logic_cell(placement, route(placement, T), T)


def test_row_gap_between_two_nets_keeps_break_spacing():
    _, cell = gap_cell("Y")
    islands = list(row_region(cell, "nmos").each())
    assert len(islands) == 2
    left, right = sorted((island.bbox() for island in islands), key=lambda box: box.left)
    space = (right.left - left.right) * 0.001
    print(f"N islands {space:.3f} um apart")
    assert space >= T.derived.break_gap - SLACK
    assert len(list(row_region(cell, "pmos").each())) == 1


@pytest.mark.parametrize("wide, ports", [(False, ()), (True, ()), (False, ("n1",))],
                         ids=["equal", "wide left", "contacted"])
def test_row_gap_between_equal_nets_is_one_strip(wide, ports):
    placement, cell = gap_cell("n1", wide, ports)
    [strip] = list(row_region(cell, "nmos").each())
    box = strip.bbox()
    print(f"N strip from x = {box.left * 0.001:.3f} to {box.right * 0.001:.3f} um")
    assert gate_faults(cell) == []
    assert spacing_faults(layer(cell, "li1"), T.rule("li.3")) == []

    # Check that the gap column's poly and its licon keep off the joined strip
    [join] = placement.joins
    [x] = [c.x for c in placement.gate_columns() if join.slots[0] < c.slot < join.slots[1]]
    top = max(r.y1 for r in layer(cell, "diff") if r.y1 <= T.nmos.diff_top + SLACK)
    poly = [r for r in layer(cell, "poly") if r.x0 < x < r.x1]
    assert min(r.y0 for r in poly) - top >= T.rule("poly.4") + T.raw["yield"]["margin"] - SLACK
    licons = [cut for cut in cell.cuts if cut.bottom == "poly" and abs(cut.x - x) < SLACK]
    assert all(cut.y - T.rule("licon.1") / 2 - top >= T.rule("licon.14") - SLACK for cut in licons)


def test_row_end_gap_draws_no_more_diffusion():
    chain = [column(("VGND", "A", "Y"), ("VPWR", "A", "Y")), column(p=("Y", "A", "VPWR"))]
    placement = place("row end", Order([chain]), T, ports=("A", "Y") + SUPPLIES)
    cell = logic_cell(placement, route(placement, T), T)
    [strip] = list(row_region(cell, "nmos").each())
    node = placement.columns[2]
    print(f"N strip ends at x = {strip.bbox().right * 0.001:.3f} um")
    assert strip.bbox().right * 0.001 == pytest.approx(node.x + T.derived.contact_half_width)


@pytest.mark.parametrize("make", [lambda: fill_cell("evf16__fill_1", 1, T), lambda: tap_cell("evf16__tap_2", 2, T)])
def test_rails_are_drawn_at_their_width(make):
    # Guards geometry.py:75 (in the mutant draw of seed 20261221): each met1 rail is centred on its cell edge
    cell = make()
    rails = sorted((rect.net, rect.y0, rect.y1) for rect in cell.rects if rect.layer == "met1")
    half = T.rails.width / 2
    print(f"{cell.name}: rails {rails}")
    assert rails == [("VGND", pytest.approx(-half), pytest.approx(half)),
                     ("VPWR", pytest.approx(cell.height - half), pytest.approx(cell.height + half))]
    assert rails[0][2] - rails[0][1] == pytest.approx(0.48)
