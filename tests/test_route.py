"""Grid router"""

import networkx as nx
import pytest

from everyfinger import route as router
from everyfinger import template as rule_table
from everyfinger.model import Finger, GateColumn, Order
from everyfinger.place import CONTACT, place
from everyfinger.geometry import logic_cell
from everyfinger.route import LI1, MET1, RIP_UP_PASSES, Grid, RouteError, route

T = rule_table.load()
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
WIDE = {"nmos": T.max_w("nmos"), "pmos": T.max_w("pmos")}


def ports(*signals):
    return signals + SUPPLIES


def column(n=None, p=None, wn=None, wp=None):
    """Gate column from the (left, gate, right) nets of each half"""
    def finger(kind, half, w):
        left, gate, right = half
        return Finger(f"X{kind[0]}_{gate}_{left}_{right}", 0, kind, right, gate, left,
                      w or T.min_w(kind))
    return GateColumn(n=finger("nmos", n, wn) if n else None,
                      p=finger("pmos", p, wp) if p else None,
                      n_left=n[0] if n else None, n_right=n[2] if n else None,
                      p_left=p[0] if p else None, p_right=p[2] if p else None)


def inv_4():
    forward = column(("VGND", "A", "Y"), ("VPWR", "A", "Y"), WIDE["nmos"], WIDE["pmos"])
    back = column(("Y", "A", "VGND"), ("Y", "A", "VPWR"), WIDE["nmos"], WIDE["pmos"])
    return place("inv_4", Order([[forward, back, forward]]), T, ports=ports("A", "Y"))


def inv_1():
    chain = [column(("VGND", "A", "Y"), ("VPWR", "A", "Y"))]
    return place("inv_1", Order([chain]), T, ports=ports("A", "Y"))


def strip_nodes(strip):
    """li1 track crossings that a strip's li1 covers whole"""
    half = T.rule("li.1") / 2
    return {(LI1, strip.track, k)
            for k in range(T.tracks.first_signal, T.tracks.last_signal + 1)
            if strip.li_y0 - 1e-9 <= T.track_y(k) - half and T.track_y(k) + half <= strip.li_y1 + 1e-9}


def components(routing, net):
    """Connected pieces of a net's route, with each strip's li1 joining its crossings"""
    tree, edges = routing.paths[net]
    graph = nx.Graph()
    graph.add_nodes_from(tree)
    graph.add_edges_from(edges)
    for strip in routing.strips:
        if strip.net == net:
            covered = sorted(strip_nodes(strip) & tree)
            graph.add_edges_from(zip(covered, covered[1:]))
    return list(nx.connected_components(graph))


def on_track_crossing(placement, node):
    layer, m, k = node
    return (layer == LI1 and T.tracks.first_signal <= k <= T.tracks.last_signal
            and placement.columns[m].x == pytest.approx(T.track_x(m)))


def wall_in(monkeypatch, net, kind, track, other):
    """Give other every free node around one strip of net, met1 included"""
    build = router._build

    def walled(placement, template):
        routing, grid = build(placement, template)
        strip = next(s for s in routing.strips
                     if (s.net, s.kind, s.track) == (net, kind, track))
        region = set(strip_nodes(strip))
        frontier = list(region)
        while frontier:
            node = frontier.pop()
            for neighbour in grid.graph.neighbors(node):
                if neighbour in region:
                    continue
                if grid.owner.get(neighbour) == net:
                    region.add(neighbour)
                    frontier.append(neighbour)
                elif grid.owner.get(neighbour) is None:
                    grid.claim(neighbour, other, placement.name)
        return routing, grid

    monkeypatch.setattr(router, "_build", walled)


# The supply straps' li1 keep-out reaches half a rail width past the cell edge, and
# every signal track lies inside the cell, so a longer reach claims no other node.
def test_inv_4():
    placement = inv_4()
    print("routing inv_4")
    routing = route(placement, T)
    assert 1 <= routing.passes <= RIP_UP_PASSES

    # Check that every Y strip joins one li1 tree
    y_strips = [s for s in routing.strips if s.net == "Y"]
    assert len(y_strips) == 4
    tree, _ = routing.paths["Y"]
    for strip in y_strips:
        assert strip_nodes(strip) & tree, f"Y strip on column {strip.track} is not reached"
    assert len(components(routing, "Y")) == 1
    assert all(node[0] == LI1 for node in tree)

    # Keep the supplies out of the router
    assert {s.net for s in routing.strips if s.net != "Y"} == {"VGND", "VPWR"}
    assert "VGND" not in routing.paths and "VPWR" not in routing.paths
    assert len(routing.supplies) == 4

    # Check A's pin on its pad and the bar over the three gates
    [pad] = [p for p in routing.pads if p.net == "A"]
    assert routing.pins["A"] == (LI1, pad.track, pad.row)
    gates = placement.gate_columns()
    assert [(b[0], b[1], b[2]) for b in routing.bars] == [("A", gates[0].x, gates[-1].x)]
    assert set(routing.pins) == {"A", "Y"}


def test_pins_on_track_crossings():
    placement = inv_4()
    routing = route(placement, T)
    for net, node in routing.pins.items():
        assert on_track_crossing(placement, node), f"{net} pin {node}"


def test_pin_on_outer_contact_is_drawn_on_a_track():
    placement = inv_1()
    routing = route(placement, T)
    drawn = logic_cell(placement, routing, T)
    label = next(label for label in drawn.labels if label.text == "Y")
    node = routing.pins["Y"]
    assert (label.x, label.y) == (T.track_x(node[1]), T.track_y(node[2]))


def test_nand2_pads_and_output():
    chain = [column(("VGND", "A", "n1"), ("VPWR", "A", "Y")),
             column(("n1", "B", "Y"), ("Y", "B", "VPWR"))]
    placement = place("nand2", Order([chain]), T, ports=ports("A", "B", "Y"))
    routing = route(placement, T)
    assert {p.net: p.track for p in routing.pads} == {"A": 1, "B": 3}
    assert [(s.net, s.kind) for s in routing.strips if s.net == "Y"] == [
        ("Y", "pmos"), ("Y", "nmos")]
    assert len(components(routing, "Y")) == 1


# Pad rows are picked from left to right, so the gate on a pad's right never has a row yet
# and only the one on its left can move it to the upper row.
def test_neighbouring_pads_take_both_rows():
    """Gates 0.46 um apart cannot both have a pad on one row (poly.2)"""
    chain = [column(("VGND", "A", "n1"), ("VPWR", "A", "p1")),
             column(("n1", "B", "Y"), ("p1", "B", "Y"))]
    routing = route(place("series", Order([chain]), T, ports=ports("A", "B", "Y")), T)
    rows = {p.net: p.row for p in routing.pads}
    assert sorted(rows.values()) == sorted(T.middle.poly_contact_rows)


def test_split_column_routes():
    split = column(("VGND", "TE", "Y"), ("VPWR", "TE_B", "Y"))
    routing = route(place("einv", Order([[split]]), T, ports=ports("TE", "TE_B", "Y")), T)
    low, high = T.middle.poly_contact_rows
    assert {(p.net, p.row) for p in routing.pads} == {("TE", low), ("TE_B", high)}


@pytest.mark.parametrize("widths", [(WIDE["nmos"], T.min_w("nmos")),
                                    (T.min_w("nmos"), WIDE["nmos"])])
def test_strip_follows_wider_finger(widths):
    left, right = widths
    chain = [column(("VGND", "A", "Y"), wn=left), column(("Y", "A", "VGND"), wn=right)]
    routing = route(place("unequal", Order([chain]), T, ports=ports("A", "Y")), T)
    [strip] = [s for s in routing.strips if s.net == "Y"]
    assert (strip.y0, strip.y1) == T.finger_span("nmos", max(widths))
    assert len(strip.licons) == len(T.licon_rows(strip.y0, strip.y1)) > 1


def test_short_strip_reaches_a_track():
    routing = route(inv_1(), T)
    for strip in routing.strips:
        assert strip_nodes(strip), f"{strip.net} {strip.kind} strip covers no track crossing"


def test_walled_in_net_names_it(monkeypatch):
    attempts = {}
    route_net = router._route_net

    def counted(grid, net, terminals, taken):
        result = route_net(grid, net, terminals, taken)
        attempts[net] = attempts.get(net, 0) + (result is None)
        return result

    monkeypatch.setattr(router, "_route_net", counted)
    placement = inv_4()
    last = len(placement.columns) - 1
    wall_in(monkeypatch, "Y", "nmos", last, "VGND")
    with pytest.raises(RouteError, match=rf"inv_4: net Y cannot be routed after {RIP_UP_PASSES}"):
        route(placement, T)
    assert attempts["Y"] == RIP_UP_PASSES


def test_failed_net_goes_first_on_next_pass(monkeypatch):
    route_net = router._route_net
    order = []

    def fail_once(grid, net, terminals, taken):
        order.append(net)
        if net == "A" and order.count("A") == 1:
            return None
        return route_net(grid, net, terminals, taken)

    monkeypatch.setattr(router, "_route_net", fail_once)
    routing = route(inv_4(), T)
    assert order == ["Y", "A", "A", "Y"]
    assert routing.passes == 2
    assert len(components(routing, "Y")) == 1


def test_li1_wall_sends_net_to_met1(monkeypatch):
    placement = inv_4()
    build = router._build
    middle = 4

    def walled(placement, template):
        routing, grid = build(placement, template)
        for k in range(grid.first, grid.last + 1):
            if grid.owner.get((LI1, middle, k)) is None:
                grid.claim((LI1, middle, k), "VGND")
        return routing, grid

    monkeypatch.setattr(router, "_build", walled)
    routing = route(placement, T)
    tree, edges = routing.paths["Y"]
    assert any(node[0] == MET1 and node[1] == middle for node in tree)
    assert not any(node[0] == LI1 and node[1] == middle for node in tree)
    assert len(components(routing, "Y")) == 1


def test_claim_by_two_nets_fails():
    grid = Grid(inv_4(), T)
    node = (LI1, 2, T.tracks.first_signal)
    grid.claim(node, "Y")
    grid.claim(node, "Y")
    with pytest.raises(RouteError, match="wanted by Y and A"):
        grid.claim(node, "A")
    assert grid.owner[node] == "Y"


def test_grid_joins_each_track_to_the_next():
    grid = Grid(inv_1(), T)
    first, last = T.tracks.first_signal, T.tracks.last_signal
    for m in range(len(grid.xs)):
        for layer in (LI1, MET1):
            for k in range(first, last):
                assert grid.graph.has_edge((layer, m, k), (layer, m, k + 1)), (layer, m, k)
            assert (layer, m, first - 1) not in grid.graph
            assert (layer, m, last + 1) not in grid.graph


def test_claim_off_the_grid():
    grid = Grid(inv_1(), T)
    first, last = T.tracks.first_signal, T.tracks.last_signal

    # Drop a claim past the outer tracks
    grid.claim((LI1, 0, last + 1), "A")
    grid.claim((MET1, 0, first - 1), "A")
    assert grid.owner == {}

    # Refuse a column or layer that the grid lacks
    for node in ((LI1, len(grid.xs), first), (LI1, -1, first), ("met2", 0, first)):
        with pytest.raises(RouteError, match="is not a node of the grid"):
            grid.claim(node, "A", "inv_1")


def test_contact_without_finger_fails():
    placement = place("p_only", Order([[column(p=("VPWR", "A", "Y"))]]), T,
                      ports=ports("A", "Y"))
    placement.columns[0].n_net = "VGND"
    assert placement.columns[0].kind == CONTACT
    with pytest.raises(RouteError, match="contact column 0 has no finger beside it"):
        route(placement, T)


# The library's three-state cells, from family netlist to routes

@pytest.mark.parametrize("name, enable", [("evf16__einvp_8", ("TE", "TE_B")), ("evf16__ebufn_8", ("TE", "TE_B"))])
def test_three_state_cells_share_diffusion_and_route(name, enable):
    from pathlib import Path
    from everyfinger import euler, fold, netlist, sizing

    root = Path(__file__).resolve().parent.parent
    spec = sizing.load_cell(name, root)
    sized = sizing.size(netlist.read(spec.netlist, T), spec, T)
    fingers = fold.fold(sized, T)
    order = euler.order(fingers, ports=sized.ports)
    placement = place(name, order, T, ports=sized.ports)
    routing = route(placement, T)
    print(f"{name}: {len(placement.columns)} columns, {order.breaks} breaks, {routing.passes} router passes")

    # Four fingers a side in the output stack, in one strip a row
    assert order.breaks == 0
    assert sum(1 for finger in fingers if finger.device == "XN1") == 4
    assert sum(1 for finger in fingers if finger.device == "XP1") == 4

    # Enable columns carry the enable on their N half and its complement on their P half
    split = [column for column in order.columns if column.split]
    assert len(split) == 4
    assert {(column.n_gate, column.p_gate) for column in split} == {enable}
    assert routing.passes <= RIP_UP_PASSES


ROUTES = """\
from pathlib import Path
from everyfinger import euler, fold, netlist, place, route, sizing, template
rules = template.load()
spec = sizing.load_cell("evf16__einvp_8", Path({root!r}))
sized = sizing.size(netlist.read(spec.netlist, rules), spec, rules)
order = euler.order(fold.fold(sized, rules), ports=sized.ports)
routing = route.route(place.place("evf16__einvp_8", order, rules, ports=sized.ports), rules)
for net, (nodes, edges) in sorted(routing.paths.items()):
    print(net, sorted(nodes), sorted(tuple(sorted(edge)) for edge in edges))
"""


def test_routes_do_not_depend_on_the_hash_seed():
    """Set order of string tuples changes with PYTHONHASHSEED, and A* breaks ties by edge order"""
    import os
    import subprocess
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    found = set()
    for seed in ("1", "2", "3", "4"):
        result = subprocess.run([sys.executable, "-c", ROUTES.format(root=str(root))], capture_output=True,
                                text=True, env={**os.environ, "PYTHONHASHSEED": seed, "PYTHONPATH": str(root)},
                                check=True)
        found.add(result.stdout)
    print(f"{len(found)} distinct routings over 4 hash seeds")
    assert len(found) == 1
