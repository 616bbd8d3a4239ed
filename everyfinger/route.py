"""Grid router on li1 and met1"""

from dataclasses import dataclass, field

import networkx as nx

from .place import CONTACT, EMPTY, GATE

LI1 = "li1"
MET1 = "met1"
BLOCKED = "#blocked"

SUPPLY = {"nmos": "VGND", "pmos": "VPWR"}
COST = {"li1_step": 1.0, "met1_step": 3.0, "via": 8.0, "crowd": 4.0}
RIP_UP_PASSES = 20


class RouteError(ValueError):
    pass


@dataclass
class Strip:
    """Contacted diffusion under one contact column"""
    net: str
    kind: str
    track: int
    x: float
    y0: float
    y1: float
    licons: list
    li_y0: float
    li_y1: float


@dataclass
class Pad:
    """Poly contact on a gate column"""
    net: str
    track: int
    row: int
    x: float
    y: float
    half: str = "both"


@dataclass
class Routing:
    strips: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    bars: list = field(default_factory=list)
    supplies: list = field(default_factory=list)
    paths: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    passes: int = 0


def _column_heights(placement, template):
    """Diffusion span of each row at each contact or empty column"""
    spans = {}
    columns = placement.columns
    for index, column in enumerate(columns):
        if column.kind == GATE:
            continue
        for kind, net in (("nmos", column.n_net), ("pmos", column.p_net)):
            if net is None:
                continue
            widths = []
            for side in (index - 1, index + 1):
                if 0 <= side < len(columns) and columns[side].kind == GATE:
                    finger = columns[side].gate.n if kind == "nmos" else columns[side].gate.p
                    if finger is not None:
                        widths.append(finger.w)
            if not widths:
                raise RouteError(f"{placement.name}: contact column {index} has no finger beside it")
            spans[(index, kind)] = template.finger_span(kind, max(widths))
    return spans


def _strips(placement, template):
    half = template.rule("licon.1") / 2
    enclosure = template.rule("li.5")
    strips = []
    for (index, kind), (y0, y1) in sorted(_column_heights(placement, template).items()):
        column = placement.columns[index]
        if column.kind != CONTACT:
            continue
        net = column.n_net if kind == "nmos" else column.p_net
        rows = template.licon_rows(y0, y1)
        li_y0 = template.snap(rows[0] - half - enclosure)
        li_y1 = template.snap(rows[-1] + half + enclosure)

        # Stretch a short contact's li1 over the nearest whole track crossing
        tracks = [template.track_y(k) for k in range(template.tracks.first_signal,
                                                     template.tracks.last_signal + 1)]
        if not any(li_y0 - 1e-9 <= y - half and y + half <= li_y1 + 1e-9 for y in tracks):
            centre = (li_y0 + li_y1) / 2
            nearest = min(tracks, key=lambda y: abs(y - centre))
            li_y0 = min(li_y0, template.snap(nearest - half))
            li_y1 = max(li_y1, template.snap(nearest + half))
        strips.append(Strip(net=net, kind=kind, track=index, x=column.x, y0=y0, y1=y1,
                            licons=rows, li_y0=li_y0, li_y1=li_y1))
    return strips


def _gate_groups(placement):
    """Runs of whole gate columns on one net with no other gate between"""
    groups = []
    current = []
    for column in placement.columns:
        if column.kind != GATE:
            continue
        gate = column.gate
        net = None if gate.split else (gate.n_gate or gate.p_gate)
        if current and net is not None and net == current[-1][1]:
            current.append((column, net))
            continue
        if current:
            groups.append(current)
        current = [(column, net)]
    if current:
        groups.append(current)
    return groups


def _pads_and_bars(placement, template):
    low, high = template.middle.poly_contact_rows
    pads, bars = [], []
    used = {}
    for group in _gate_groups(placement):
        first, net = group[0]
        if net is None:
            gate = first.gate
            pads.append(Pad(gate.n_gate, first.track, low, first.x, template.track_y(low), "nmos"))
            pads.append(Pad(gate.p_gate, first.track, high, first.x, template.track_y(high), "pmos"))
            used[first.track] = {low, high}
            continue

        # Pick the row that the neighbouring gates leave free
        row = low
        for neighbour in (first.track - 1, first.track + 1):
            if row in used.get(neighbour, set()):
                row = high
        pads.append(Pad(net, first.track, row, first.x, template.track_y(row)))
        for column, _ in group:
            used[column.track] = {row}
        if len(group) > 1:
            bars.append((net, group[0][0].x, group[-1][0].x, template.track_y(row)))
    return pads, bars


class Grid:
    def __init__(self, placement, template):
        self.template = template
        self.placement = placement
        self.first = template.tracks.first_signal
        self.last = template.tracks.last_signal
        self.xs = [column.x for column in placement.columns]
        self.graph = nx.Graph()
        self.owner = {}
        self.terminals = {}
        for m in range(len(self.xs)):
            for k in range(self.first, self.last + 1):
                for layer in (LI1, MET1):
                    self.graph.add_node((layer, m, k))
                self.graph.add_edge((LI1, m, k), (MET1, m, k), cost=COST["via"])
                if m + 1 < len(self.xs):
                    self.graph.add_edge((LI1, m, k), (LI1, m + 1, k), cost=COST["li1_step"])
                    self.graph.add_edge((MET1, m, k), (MET1, m + 1, k), cost=COST["met1_step"])
                if k + 1 <= self.last:
                    self.graph.add_edge((LI1, m, k), (LI1, m, k + 1), cost=COST["li1_step"])
                    self.graph.add_edge((MET1, m, k), (MET1, m, k + 1), cost=COST["met1_step"])

    def y(self, k):
        return self.template.track_y(k)

    def claim(self, node, net, placement_name="cell"):
        if node not in self.graph:
            layer, m, k = node
            if 0 <= m < len(self.xs) and layer in (LI1, MET1):
                return
            raise RouteError(f"{placement_name}: {node} is not a node of the grid")
        holder = self.owner.get(node)
        if holder is not None and holder != net:
            raise RouteError(f"{placement_name}: {node} is wanted by {holder} and {net}")
        self.owner[node] = net

    def block_li1_span(self, m, y0, y1, net):
        """Reserve the li1 nodes of a track that a vertical li1 shape of net comes near"""
        keep = self.template.rule("li.3") + self.template.rule("li.1") / 2
        for k in range(self.first, self.last + 1):
            y = self.y(k)
            if y0 - keep < y < y1 + keep:
                self.claim((LI1, m, k), net, self.placement.name)

    def usable(self, net):
        return lambda node: self.owner.get(node) in (None, net) or not isinstance(node, tuple)


def _build(placement, template):
    routing = Routing()
    routing.strips = _strips(placement, template)
    routing.pads, routing.bars = _pads_and_bars(placement, template)
    grid = Grid(placement, template)
    rail_half = template.rails.width / 2
    height = template.row.height

    # Supply contacts straight to their rail
    for strip in routing.strips:
        if strip.net == SUPPLY[strip.kind]:
            if strip.kind == "nmos":
                routing.supplies.append((strip.net, strip.x, 0.0, strip.li_y1))
                grid.block_li1_span(strip.track, -rail_half, strip.li_y1, strip.net)
            else:
                routing.supplies.append((strip.net, strip.x, strip.li_y0, height))
                grid.block_li1_span(strip.track, strip.li_y0, height + rail_half, strip.net)
        else:
            grid.block_li1_span(strip.track, strip.li_y0, strip.li_y1, strip.net)
            half = template.rule("li.1") / 2
            nodes = {(LI1, strip.track, k) for k in range(grid.first, grid.last + 1)
                     if strip.li_y0 - 1e-9 <= grid.y(k) - half
                     and grid.y(k) + half <= strip.li_y1 + 1e-9}
            if not nodes:
                raise RouteError(f"{placement.name}: the {strip.kind} contact of {strip.net} "
                                 f"on column {strip.track} reaches no track")
            grid.terminals.setdefault(strip.net, []).append(nodes)

    # Poly pads: a vertical li1 pad also shields the tracks above and below. Between
    # the two pads of a split column that track is too close to both, so no net gets it.
    reach = {}
    for pad in routing.pads:
        for k in (pad.row - 1, pad.row + 1):
            reach.setdefault((LI1, pad.track, k), set()).add(pad.net)
    for pad in routing.pads:
        grid.claim((LI1, pad.track, pad.row), pad.net, placement.name)
        grid.terminals.setdefault(pad.net, []).append({(LI1, pad.track, pad.row)})
    for node, nets in sorted(reach.items()):
        grid.claim(node, nets.pop() if len(nets) == 1 else BLOCKED, placement.name)
    return routing, grid


def _heuristic(targets):
    def estimate(a, b):
        if not isinstance(a, tuple):
            return 0.0
        return min(abs(a[1] - t[1]) + abs(a[2] - t[2]) for t in targets)
    return estimate


def _route_net(grid, net, terminals, taken):
    usable = lambda node: (not isinstance(node, tuple)) or (
        grid.owner.get(node) in (None, net) and taken.get(node) in (None, net))
    tree = set(terminals[0])
    edges = []
    remaining = [set(t) for t in terminals[1:]]
    while remaining:
        remaining.sort(key=lambda t: min(abs(a[1] - b[1]) + abs(a[2] - b[2])
                                          for a in t for b in tree))
        target = remaining.pop(0)
        if target & tree:
            tree |= target
            continue
        graph = nx.subgraph_view(grid.graph, filter_node=usable).copy()
        graph.add_node("source")
        graph.add_node("sink")
        # Join the ends in sorted order, because A* breaks ties by the order of the edges
        for node in sorted(tree):
            if node in graph:
                graph.add_edge("source", node, cost=0.0)
        for node in sorted(target):
            if node in graph:
                graph.add_edge(node, "sink", cost=0.0)

        # Crowding: a li1 run beside another net's li1 loses the yield margin
        def weight(a, b, data):
            cost = data["cost"]
            for node in (a, b):
                if isinstance(node, tuple) and node[0] == LI1:
                    for k in (node[2] - 1, node[2] + 1):
                        other = taken.get((LI1, node[1], k)) or grid.owner.get((LI1, node[1], k))
                        if other not in (None, net):
                            cost += COST["crowd"] / 2
            return cost

        try:
            path = nx.astar_path(graph, "source", "sink", heuristic=_heuristic(target),
                                 weight=weight)
        except nx.NetworkXNoPath:
            return None
        nodes = path[1:-1]
        edges.extend(zip(nodes, nodes[1:]))
        tree |= set(nodes) | target
    return tree, edges


def route(placement, template):
    routing, grid = _build(placement, template)
    nets = sorted(grid.terminals, key=lambda n: (-len(grid.terminals[n]), n))
    for attempt in range(1, RIP_UP_PASSES + 1):
        taken = {}
        paths = {}
        failed = None
        for net in nets:
            result = _route_net(grid, net, grid.terminals[net], taken)
            if result is None:
                failed = net
                break
            tree, edges = result
            for node in tree:
                taken[node] = net
            paths[net] = (tree, edges)
        if failed is None:
            routing.paths = paths
            routing.passes = attempt
            break
        # Rip up everything and route the failed net first
        nets.remove(failed)
        nets.insert(0, failed)
    else:
        raise RouteError(f"{placement.name}: net {failed} cannot be routed "
                         f"after {RIP_UP_PASSES} rip-up passes")

    # Pins on li1 track crossings
    for net in placement.ports:
        if net in SUPPLY.values() or net in ("VNB", "VPB"):
            continue
        candidates = []
        outer = (0, len(placement.columns) - 1)
        for pad in routing.pads:
            if pad.net == net:
                candidates.append((0, (LI1, pad.track, pad.row)))
        if net in routing.paths:
            tree, _ = routing.paths[net]
            for node in sorted(tree):
                if node[0] == LI1:
                    candidates.append((2 if node[1] in outer else 1, node))
        if not candidates:
            raise RouteError(f"{placement.name}: port {net} has no li1 for its pin")
        routing.pins[net] = min(candidates)[1]
    return routing
