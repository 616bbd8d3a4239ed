"""Grid router"""

import functools

import networkx as nx
import pytest

from everyfinger import route as router
from everyfinger import template as rule_table
from everyfinger.model import Finger, GateColumn, Order
from everyfinger.place import CONTACT, place
from everyfinger.geometry import logic_cell
from everyfinger.route import BLOCKED, LI1, MET1, RIP_UP_PASSES, Grid, RouteError, route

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
    return {(LI1, strip.slot, k)
            for k in range(T.tracks.first_signal, T.tracks.last_signal + 1)
            if strip.li_y0 - 1e-9 <= T.track_y(k) - half and T.track_y(k) + half <= strip.li_y1 + 1e-9}


def components(routing, net):
    """Connected pieces of a net's route, with each strip's li1 and each bar joining its nodes"""
    tree, edges = routing.paths[net]
    graph = nx.Graph()
    graph.add_nodes_from(tree)
    graph.add_edges_from(edges)
    for strip in routing.strips:
        if strip.net == net:
            covered = sorted(strip_nodes(strip) & tree)
            graph.add_edges_from(zip(covered, covered[1:]))
    for bar in routing.bars:
        if bar.net == net:
            pads = sorted((LI1, slot, bar.row) for slot in bar.licons)
            graph.add_edges_from(zip(pads, pads[1:]))
    return list(nx.connected_components(graph))


def wall_in(monkeypatch, net, kind, slot, other):
    """Give other every free node around one strip of net, met1 included"""
    build = router._build

    def walled(placement, template):
        routing, grid = build(placement, template)
        strip = next(s for s in routing.strips
                     if (s.net, s.kind, s.slot) == (net, kind, slot))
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


@functools.lru_cache(maxsize=None)
def library_order(name):
    """Fingers, gate order, ports and via pad margin of the order that a cell of the library routes"""
    from pathlib import Path
    from everyfinger import euler, fold, netlist, sizing, synth

    root = Path(__file__).resolve().parent.parent
    spec = sizing.load_cell(name, root)
    sized = sizing.size(netlist.read(spec.netlist, T), spec, T)
    fingers = fold.fold(sized, T)
    chosen, _, _, stage, _ = synth.route_first(name, euler.rank(name, fingers, T, ports=sized.ports), T)
    return fingers, chosen.order, sized.ports, stage == synth.MARGIN


def library_cell(name):
    _, order, cell_ports, _ = library_order(name)
    return place(name, order, T, ports=cell_ports)


LIBRARY = ["evf16__inv_4", "evf16__einvp_8", "evf16__ebufn_8"]


def routed(name):
    _, order, cell_ports, margin = library_order(name)
    placement = place(name, order, T, ports=cell_ports)
    print(f"routing {name}, via pad margin {'kept' if margin else 'not kept'}")
    return placement, route(placement, T, margin)


def test_inv_4():
    placement = inv_4()
    print("routing inv_4")
    routing = route(placement, T)
    assert 1 <= routing.passes <= RIP_UP_PASSES

    # Check that every Y strip joins one tree
    y_strips = [s for s in routing.strips if s.net == "Y"]
    assert len(y_strips) == 4
    tree, _ = routing.paths["Y"]
    for strip in y_strips:
        assert strip_nodes(strip) & tree, f"Y strip at slot {strip.slot} is not reached"
    assert len(components(routing, "Y")) == 1

    # Keep the supplies out of the router
    assert {s.net for s in routing.strips if s.net != "Y"} == {"VGND", "VPWR"}
    assert "VGND" not in routing.paths and "VPWR" not in routing.paths
    assert len(routing.supplies) == 4

    # Check the bar over the three gates, with two licons side by side
    gates = placement.gate_columns()
    [bar] = routing.bars
    assert (bar.net, bar.slots) == ("A", tuple(g.slot for g in gates))
    assert len(bar.licons) == 2 and bar.licons[1] - bar.licons[0] == 2
    assert set(routing.pins) == {"A", "Y"}


@pytest.mark.parametrize("name", LIBRARY)
def test_pins_on_pin_tracks(name):
    placement, routing = routed(name)
    for net, node in routing.pins.items():
        layer, slot, k = node
        x = T.column_x(slot)
        assert layer == LI1 and T.tracks.first_signal <= k <= T.tracks.last_signal
        assert any(abs(x - T.track_x(m)) < 1e-9 for m in range(placement.slots)), (net, node)
        tree, _ = routing.paths[net]
        assert node in tree, f"{net} pin {node} is not on its route"


def test_pin_label_sits_on_its_track_crossing():
    placement = inv_1()
    routing = route(placement, T)
    drawn = logic_cell(placement, routing, T)
    for net, node in routing.pins.items():
        label = next(label for label in drawn.labels if label.text == net)
        assert (label.x, label.y) == (T.column_x(node[1]), T.track_y(node[2]))


@pytest.mark.parametrize("name", LIBRARY)
def test_pin_keeps_met1_beside_it_free(name):
    """An outside router's mcon on a pin needs the met1 0.23 um to either side (H5)"""
    placement, routing = routed(name)
    for net, (layer, slot, k) in routing.pins.items():
        for other, (tree, _) in routing.paths.items():
            if other == net:
                continue
            near = {(MET1, side, k) for side in (slot - 1, slot, slot + 1)}
            assert not near & tree, f"{other} runs on met1 beside pin {net} at {(slot, k)}"


def test_pin_room_refuses_met1_of_another_net_beside_it():
    placement = inv_4()
    routing, grid = router._build(placement, T)
    state = router._Pass(grid)
    node = (LI1, 3, 9)
    assert state.pin_room(node, "A")
    state.taken[(MET1, 4, 9)] = "Y"
    assert not state.pin_room(node, "A")
    assert state.pin_room(node, "Y")
    state.taken.clear()
    state.taken[(MET1, 5, 9)] = "Y"
    assert state.pin_room(node, "A")


@pytest.mark.parametrize("name", LIBRARY)
def test_poly_contact_holds_its_rows_and_neighbours(name):
    """A pad's li1 is 0.33 um wide, so rows k - 1 to k + 1 on its column and both
    neighbours stay clear of other nets (H3)"""
    _, order, cell_ports, margin = library_order(name)
    placement = place(name, order, T, ports=cell_ports)
    routing, grid = router._build(placement, T)

    # A node that a strip of another net already covers stays that strip's
    def held(pad):
        return {(LI1, slot, k) for slot in (pad.slot - 1, pad.slot, pad.slot + 1)
                for k in (pad.row - 1, pad.row, pad.row + 1)
                if grid.metal.get((LI1, slot, k)) in (None, pad.net)}

    for pad in routing.pads:
        for node in held(pad):
            assert grid.owner.get(node) in (pad.net, BLOCKED), (pad, node)
    routing = route(placement, T, margin)
    for pad in routing.pads:
        for other, (tree, _) in routing.paths.items():
            if other != pad.net:
                assert not held(pad) & tree, f"{other} enters the nodes held by {pad}"


def test_held_nodes_reach_no_further():
    """Two columns away a pad's li1 is 0.21 um clear, past li.3 and the margin"""
    placement = inv_4()
    routing, grid = router._build(placement, T)
    [bar] = routing.bars
    row = bar.row
    right = max(bar.licons) + 2
    assert grid.owner.get((LI1, right, row)) is None
    assert grid.owner.get((LI1, right - 1, row)) == "A"


@pytest.mark.parametrize("name", LIBRARY)
def test_no_two_nets_on_neighbouring_half_sites(name):
    """li1 or met1 wires of two nets 0.23 um apart in one row would break li.3 or m1.2"""
    placement, routing = routed(name)
    used = {}
    for net, (tree, _) in routing.paths.items():
        for node in tree:
            used[node] = net
    faults = [(a, used[(a[0], a[1] + 1, a[2])]) for a in used
              if used.get((a[0], a[1] + 1, a[2])) not in (None, used[a])]
    assert faults == []


@pytest.mark.parametrize("name", LIBRARY)
def test_vias_of_two_nets_keep_apart(name):
    """A via's met1 pad is 0.29 x 0.23 um, so vias of two nets never sit one row or column apart"""
    placement, routing = routed(name)
    vias = {}
    for net, (_, edges) in routing.paths.items():
        for a, b in edges:
            if a[0] != b[0]:
                vias[(a[1], a[2])] = net
    faults = [(place, near) for place, net in vias.items()
              for near in [(place[0] + dm, place[1] + dk) for dm in (-1, 0, 1) for dk in (-1, 0, 1)]
              if near != place and vias.get(near) not in (None, net)]
    assert faults == []


def test_short_strip_reaches_a_track():
    routing = route(inv_1(), T)
    for strip in routing.strips:
        assert strip_nodes(strip), f"{strip.net} {strip.kind} strip covers no track crossing"


@pytest.mark.parametrize("widths", [(WIDE["nmos"], T.min_w("nmos")),
                                    (T.min_w("nmos"), WIDE["nmos"])])
def test_strip_beside_a_width_step_takes_the_narrow_finger(widths):
    left, right = widths
    chain = [column(("A_B", "A", "VGND"), wn=left), column(("VGND", "A_B", "Y"), wn=right)]
    placement = place("step", Order([chain]), T, ports=ports("A", "Y"))
    routing = route(placement, T)
    [strip] = [s for s in routing.strips if s.net == "VGND"]
    assert (strip.y0, strip.y1) == T.finger_span("nmos", min(widths))
    assert len(strip.licons) == len(T.licon_rows(strip.y0, strip.y1))


def test_walled_in_net_names_it(monkeypatch):
    attempts = {}
    route_net = router._Pass.route_net

    def counted(self, net, terminals):
        result = route_net(self, net, terminals)
        attempts[net] = attempts.get(net, 0) + (result is None)
        return result

    monkeypatch.setattr(router._Pass, "route_net", counted)
    placement = inv_4()
    last = placement.columns[-1].slot
    first = placement.columns[0].slot
    y_slot = next(c.slot for c in placement.columns if c.n_net == "Y")
    wall_in(monkeypatch, "Y", "nmos", y_slot, "VGND")

    # Both orders of the two nets fail, and no third is left to try
    with pytest.raises(RouteError, match=r"inv_4: net Y cannot be routed after 2 rip-up passes"):
        route(placement, T)
    assert attempts["Y"] == 2
    assert first < y_slot < last


def test_failed_net_goes_earlier_on_next_pass(monkeypatch):
    route_net = router._Pass.route_net
    order = []

    def fail_once(self, net, terminals):
        order.append(net)
        if net == "A" and order.count("A") == 1:
            return None
        return route_net(self, net, terminals)

    monkeypatch.setattr(router._Pass, "route_net", fail_once)
    routing = route(inv_4(), T)
    assert order == ["Y", "A", "A", "Y"]
    assert routing.passes == 2
    assert len(components(routing, "Y")) == 1


def test_orders_already_tried_are_not_tried_again(monkeypatch):
    """Two nets that each fail after the other would swap for ever"""
    route_net = router._Pass.route_net
    orders, current = [], []

    def fail_second(self, net, terminals):
        current.append(net)
        if len(current) == 2:
            orders.append(tuple(current))
            current.clear()
            return None
        return route_net(self, net, terminals)

    monkeypatch.setattr(router._Pass, "route_net", fail_second)
    with pytest.raises(RouteError, match="after 2 rip-up passes"):
        route(inv_4(), T)
    assert orders == [("Y", "A"), ("A", "Y")]


def test_li1_wall_sends_net_to_met1(monkeypatch):
    placement = inv_4()
    build = router._build
    y_slot = next(c.slot for c in placement.columns if c.n_net == "Y")
    middle = T.middle.poly_contact_rows[0] + 1

    def walled(placement, template):
        routing, grid = build(placement, template)
        for k in range(grid.first, grid.last + 1):
            if grid.owner.get((LI1, y_slot, k)) is None:
                grid.claim((LI1, y_slot, k), "VGND")
        return routing, grid

    monkeypatch.setattr(router, "_build", walled)
    routing = route(placement, T)
    tree, edges = routing.paths["Y"]
    assert any(node[0] == MET1 and node[1] == y_slot and node[2] == middle for node in tree)
    assert len(components(routing, "Y")) == 1


def test_claim_by_two_nets_fails():
    grid = Grid(inv_4(), T)
    node = (LI1, 2, T.tracks.first_signal)
    grid.claim(node, "Y")
    grid.claim(node, "Y")
    with pytest.raises(RouteError, match="wanted by Y and A"):
        grid.claim(node, "A")
    assert grid.owner[node] == "Y"


def test_hold_by_two_nets_blocks():
    grid = Grid(inv_4(), T)
    node = (LI1, 3, T.tracks.first_signal)
    grid.hold(node, "Y")
    grid.hold(node, "Y")
    assert grid.owner[node] == "Y"
    grid.hold(node, "A")
    assert grid.owner[node] == BLOCKED


def test_grid_covers_the_half_sites_inside_the_cell():
    placement = inv_1()
    grid = Grid(placement, T)
    first, last = T.tracks.first_signal, T.tracks.last_signal
    assert grid.slots == list(range(1, placement.slots))
    for m in grid.slots:
        for layer in (LI1, MET1):
            for k in range(first, last):
                assert grid.graph.has_edge((layer, m, k), (layer, m, k + 1)), (layer, m, k)
            assert (layer, m, first - 1) not in grid.graph
            assert (layer, m, last + 1) not in grid.graph
    assert (LI1, 0, first) not in grid.graph
    assert (LI1, placement.slots, first) not in grid.graph


def test_claim_off_the_grid():
    grid = Grid(inv_1(), T)
    first, last = T.tracks.first_signal, T.tracks.last_signal

    # Drop a claim past the outer tracks
    grid.claim((LI1, 1, last + 1), "A")
    grid.claim((MET1, 1, first - 1), "A")
    assert grid.owner == {}

    # Refuse a column or layer that the grid lacks
    for node in ((LI1, grid.slots[-1] + 1, first), (LI1, 0, first), ("met2", 1, first)):
        with pytest.raises(RouteError, match="is not a node of the grid"):
            grid.claim(node, "A", "inv_1")


def test_node_without_finger_fails():
    placement = place("p_only", Order([[column(p=("VPWR", "A", "Y"))]]), T,
                      ports=ports("A", "Y"))
    placement.columns[0].n_net = "VGND"
    assert placement.columns[0].kind == CONTACT
    with pytest.raises(RouteError, match="diffusion node at slot 2 has no finger beside it"):
        route(placement, T)


# The library's three-state cells, from family netlist to routes

@pytest.mark.parametrize("name, enable", [("evf16__einvp_8", ("TE", "TE_B")), ("evf16__ebufn_8", ("TE", "TE_B"))])
def test_three_state_cells_share_diffusion_and_route(name, enable):
    fingers, order, cell_ports, margin = library_order(name)
    placement = place(name, order, T, ports=cell_ports)
    routing = route(placement, T, margin)
    print(f"{name}: {len(placement.columns)} columns, {order.breaks} breaks, {routing.passes} router passes")

    # Four fingers a side in the output stack, in one strip a row
    assert order.breaks == 0
    assert sum(1 for finger in fingers if finger.device == "XN1") == 4
    assert sum(1 for finger in fingers if finger.device == "XP1") == 4

    # Split columns carry the enable on their N half and its complement on their P half
    split = [column for column in order.columns if column.split]
    print(f"{name}: {len(split)} split columns")
    assert len(split) >= 4
    # The routed order may pair a data finger with an enable finger, as einvp_8's does since
    # its first three orders fail to route with the via pad margin
    n_gates = {column.n_gate for column in split}
    p_gates = {column.p_gate for column in split}
    assert enable[0] in n_gates and enable[0] not in p_gates
    assert enable[1] in p_gates and enable[1] not in n_gates
    assert routing.passes <= RIP_UP_PASSES


ROUTES = """\
from pathlib import Path
from everyfinger import euler, fold, netlist, route, sizing, synth, template
rules = template.load()
spec = sizing.load_cell("evf16__einvp_8", Path({root!r}))
sized = sizing.size(netlist.read(spec.netlist, rules), spec, rules)
ranked = euler.rank("evf16__einvp_8", fold.fold(sized, rules), rules, ports=sized.ports)
_, routing, _, _, _ = synth.route_first("evf16__einvp_8", ranked, rules)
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


def test_search_estimate_never_exceeds_the_cost_left():
    # Guards route.py:239 (in the mutant draw of seed 20261221): A* keeps the cheapest path only while
    # its estimate is a lower bound
    targets = [(LI1, 2, 5), (LI1, 12, 5), (LI1, 3, 9)]
    estimate = router._heuristic(targets)
    step, rise = router.COST["li1_step"], router.COST["li1_rise"]
    for node, cheapest in (((LI1, 3, 5), step), ((LI1, 12, 6), rise), ((LI1, 3, 8), rise)):
        print(f"estimate from {node}: {estimate(node, 'sink')}, one step costs {cheapest}")
        assert estimate(node, "sink") <= cheapest
    assert estimate("source", "sink") == 0.0


# The yield margin between tracks

def test_via_pad_keeps_other_nets_met1_off_the_tracks_beside_it():
    """An mcon's met1 pad is 0.29 x 0.23 um, 0.155 um from met1 on the next track (L3)"""
    routing, grid = router._build(inv_4(), T)
    state = router._Pass(grid)
    state.taken[(MET1, 4, 9)] = "Y"
    for m, k in ((3, 8), (4, 8), (5, 8), (3, 10), (5, 10)):
        print(f"via of A at {(m, k)} beside Y's met1 at (4, 9): {state.via_free(m, k, 'A')}")
        assert not state.via_free(m, k, "A")
        assert state.via_free(m, k, "Y")
    assert state.via_free(6, 8, "A") and state.via_free(4, 11, "A")

    # Without the margin the same via is allowed and counted
    loose = router._Pass(grid, margin=False)
    loose.taken[(MET1, 4, 9)] = "Y"
    assert loose.via_free(4, 8, "A")
    assert loose.pad_clashes(4, 8, "A") == [((MET1, 4, 9), "Y")]


def test_met1_of_another_net_stays_off_a_via_pad():
    routing, grid = router._build(inv_4(), T)
    state = router._Pass(grid)
    state.commit("A", {(LI1, 4, 8), (MET1, 4, 8)}, [((LI1, 4, 8), (MET1, 4, 8))])
    usable_y, usable_a = state.usable("Y"), state.usable("A")
    for node in ((MET1, 3, 9), (MET1, 4, 9), (MET1, 5, 7)):
        assert not usable_y(node) and usable_a(node)
    assert usable_y((MET1, 4, 10)) and usable_y((MET1, 6, 9))


def test_wire_beside_a_pad_takes_another_track():
    """A wire of another net offered on the track beside a via pad moves; one of the same net stays"""
    placement = inv_4()
    routing, grid = router._build(placement, T)
    for net, moves in (("Y", True), ("A", False)):
        state = router._Pass(grid)
        state.commit("A", {(LI1, 4, 8), (MET1, 4, 8)}, [((LI1, 4, 8), (MET1, 4, 8))])
        start, end = {(MET1, 2, 9)}, {(MET1, 6, 9)}
        path = state._search(net, start, end, state.usable(net))
        print(f"{net} from (2, 9) to (6, 9) beside A's via at (4, 8): {path}")
        on_track = [node for node in path if node[2] == 9 and 3 <= node[1] <= 5]
        assert (on_track == []) == moves


@pytest.mark.parametrize("k", [T.tracks.first_signal, T.tracks.last_signal])
def test_signal_pad_never_sits_beside_a_rail(k):
    """The rails are met1 of their nets on tracks 0 and 15"""
    routing, grid = router._build(inv_4(), T)
    state = router._Pass(grid)
    rail = "VGND" if k == T.tracks.first_signal else "VPWR"
    assert not state.via_free(3, k, "A")
    assert state.via_free(3, k, rail)
    assert not state.pin_room((LI1, 3, k), "A")
    assert state.via_free(3, k + (1 if rail == "VGND" else -1), "A")


def test_pin_keeps_the_tracks_above_and_below_it():
    routing, grid = router._build(inv_4(), T)
    state = router._Pass(grid)
    node = (LI1, 3, 9)
    assert state.pin_room(node, "A")
    state.taken[(MET1, 2, 10)] = "Y"
    assert not state.pin_room(node, "A")
    state.taken.clear()
    state.taken[(MET1, 2, 11)] = "Y"
    assert state.pin_room(node, "A")


@pytest.mark.parametrize("name", LIBRARY)
def test_library_vias_keep_the_margin(name):
    placement, routing = routed(name)
    vias = {}
    met1 = {}
    for net, (tree, edges) in routing.paths.items():
        for node in tree:
            if node[0] == MET1:
                met1[node] = net
        for a, b in edges:
            if a[0] != b[0]:
                vias[(a[1], a[2])] = net
    near = [((m, k), met1[(MET1, m + dm, k + dk)]) for (m, k), net in vias.items()
            for dm in (-1, 0, 1) for dk in (-1, 1)
            if met1.get((MET1, m + dm, k + dk)) not in (None, net)]
    rails = [(m, k) for (m, k), net in vias.items()
             if k in (T.tracks.first_signal, T.tracks.last_signal) and net not in SUPPLIES]
    crowded = [entry for entry in routing.crowded if entry[2][0] == MET1]
    print(f"{name}: {len(vias)} vias, {len(near)} beside met1 of another net, {len(rails)} beside a rail")
    assert (near == [] and rails == []) == (crowded == [])
