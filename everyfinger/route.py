"""Grid router on li1 and met1"""

import heapq
import itertools
import math
from dataclasses import dataclass, field

import networkx as nx

from .place import CONTACT, GATE, NODE

LI1 = "li1"
MET1 = "met1"
BLOCKED = "#blocked"

SUPPLY = {"nmos": "VGND", "pmos": "VPWR"}
WELLS = ("VNB", "VPB")
# Costs per step: a horizontal step is half a site, a vertical one a track
COST = {"li1_step": 0.5, "li1_rise": 1.0, "met1_step": 1.5, "met1_rise": 3.0, "via": 8.0,
        "crowd": 4.0}
RIP_UP_PASSES = 10


class RouteError(ValueError):
    pass


@dataclass
class Strip:
    """Contacted diffusion under one contact column"""
    net: str
    kind: str
    slot: int
    x: float
    y0: float
    y1: float
    licons: list
    li_y0: float
    li_y1: float


@dataclass
class Pad:
    """One poly licon of a bar"""
    net: str
    slot: int
    row: int
    x: float
    y: float


@dataclass
class Routing:
    strips: list = field(default_factory=list)
    nodes: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    bars: list = field(default_factory=list)
    supplies: list = field(default_factory=list)
    paths: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    passes: int = 0
    # li1 nodes of two nets on neighbouring tracks (net, other, node, near), where the first
    # net found no route clear of it
    crowded: list = field(default_factory=list)


def node_heights(placement, template):
    """Diffusion span of each row at each diffusion node, from the fingers one column away"""
    spans = {}
    gates = {column.slot: column.gate for column in placement.columns if column.kind == GATE}
    for column in placement.node_columns():
        for kind in ("nmos", "pmos"):
            if column.net(kind) is None:
                continue
            widths = []
            for slot in (column.slot - 1, column.slot + 1):
                gate = gates.get(slot)
                finger = (gate.n if kind == "nmos" else gate.p) if gate else None
                if finger is not None:
                    widths.append(finger.w)
            if not widths:
                raise RouteError(f"{placement.name}: diffusion node at slot {column.slot} "
                                 f"has no finger beside it")
            spans[(column.slot, kind)] = template.finger_span(kind, max(widths))
    return spans


def _strips(placement, template):
    half = template.rule("licon.1") / 2
    enclosure = template.rule("li.5")
    tracks = [template.track_y(k) for k in range(template.tracks.first_signal,
                                                 template.tracks.last_signal + 1)]
    strips, nodes = [], []
    by_slot = {column.slot: column for column in placement.columns}
    for (slot, kind), (y0, y1) in sorted(node_heights(placement, template).items()):
        column = by_slot[slot]
        net = column.net(kind)
        if not column.contacted(kind):
            nodes.append((net, kind, slot, column.x, y0, y1))
            continue
        rows = template.licon_rows(y0, y1)
        li_y0 = template.snap(rows[0] - half - enclosure)
        li_y1 = template.snap(rows[-1] + half + enclosure)

        # Stretch a short contact's li1 over the nearest whole track crossing
        if not any(li_y0 - 1e-9 <= y - half and y + half <= li_y1 + 1e-9 for y in tracks):
            centre = (li_y0 + li_y1) / 2
            nearest = min(tracks, key=lambda y: abs(y - centre))
            li_y0 = min(li_y0, template.snap(nearest - half))
            li_y1 = max(li_y1, template.snap(nearest + half))
        strips.append(Strip(net=net, kind=kind, slot=slot, x=column.x, y0=y0, y1=y1,
                            licons=rows, li_y0=li_y0, li_y1=li_y1))
    return strips, nodes


class Grid:
    def __init__(self, placement, template):
        self.template = template
        self.placement = placement
        self.first = template.tracks.first_signal
        self.last = template.tracks.last_signal
        # Half sites strictly inside the cell
        self.slots = list(range(1, placement.slots))
        self.graph = nx.Graph()
        self.keep = template.rule("li.3") + template.raw["yield"]["margin"]
        self.owner = {}
        self.metal = {}
        self.terminals = {}
        for m in self.slots:
            for k in range(self.first, self.last + 1):
                for layer in (LI1, MET1):
                    self.graph.add_node((layer, m, k))
                self.graph.add_edge((LI1, m, k), (MET1, m, k), cost=COST["via"])
                if m + 1 in self.slots:
                    self.graph.add_edge((LI1, m, k), (LI1, m + 1, k), cost=COST["li1_step"])
                    self.graph.add_edge((MET1, m, k), (MET1, m + 1, k), cost=COST["met1_step"])
                if k + 1 <= self.last:
                    self.graph.add_edge((LI1, m, k), (LI1, m, k + 1), cost=COST["li1_rise"])
                    self.graph.add_edge((MET1, m, k), (MET1, m, k + 1), cost=COST["met1_rise"])

    def x(self, m):
        return self.template.column_x(m)

    def y(self, k):
        return self.template.track_y(k)

    def claim(self, node, net, placement_name="cell"):
        if node not in self.graph:
            layer, m, k = node
            if m in self.slots and layer in (LI1, MET1):
                return
            raise RouteError(f"{placement_name}: {node} is not a node of the grid")
        holder = self.owner.get(node)
        if holder is not None and holder != net:
            raise RouteError(f"{placement_name}: {node} is wanted by {holder} and {net}")
        self.owner[node] = net

    def hold(self, node, net):
        """Keep other nets off a node; a node that two nets keep is nobody's"""
        if node not in self.graph:
            return
        holder = self.owner.get(node)
        self.owner[node] = net if holder in (None, net) else BLOCKED


def _build(placement, template):
    routing = Routing()
    routing.strips, routing.nodes = _strips(placement, template)
    routing.bars = list(placement.bars)
    middle = _middle(template)
    for bar in routing.bars:
        for slot in bar.licons:
            routing.pads.append(Pad(bar.net, slot, bar.row, template.column_x(slot),
                                    template.track_y(bar.row)))
        for slot in bar.stacked:
            routing.pads.append(Pad(bar.net, slot, middle, template.column_x(slot),
                                    template.track_y(middle)))
    grid = Grid(placement, template)
    li_half = template.rule("li.1") / 2
    height = template.row.height

    # Rails
    for net, y in (("VGND", 0.0), ("VPWR", height)):
        _keep_off(grid, net, 0.0, y - li_half, placement.width, y + li_half)

    # Merge the strips joined under a gap column into one terminal
    joined = {(slot, join.kind): join.slots[0] for join in placement.joins for slot in join.slots}
    terminals = {}

    # Supply contacts straight to their rail, the others as terminals
    for strip in routing.strips:
        x0, x1 = strip.x - li_half, strip.x + li_half
        if strip.net == SUPPLY[strip.kind]:
            if strip.kind == "nmos":
                routing.supplies.append((strip.net, strip.x, 0.0, strip.li_y1))
                _keep_off(grid, strip.net, x0, 0.0, x1, strip.li_y1)
            else:
                routing.supplies.append((strip.net, strip.x, strip.li_y0, height))
                _keep_off(grid, strip.net, x0, strip.li_y0, x1, height)
            continue
        _keep_off(grid, strip.net, x0, strip.li_y0, x1, strip.li_y1)
        nodes = {(LI1, strip.slot, k) for k in range(grid.first, grid.last + 1)
                 if strip.li_y0 - 1e-9 <= grid.y(k) - li_half
                 and grid.y(k) + li_half <= strip.li_y1 + 1e-9}
        if not nodes:
            raise RouteError(f"{placement.name}: the {strip.kind} contact of {strip.net} "
                             f"at slot {strip.slot} reaches no track")
        key = (joined.get((strip.slot, strip.kind), strip.slot), strip.kind)
        if key in terminals:
            terminals[key] |= nodes
            continue
        terminals[key] = nodes
        grid.terminals.setdefault(strip.net, []).append(nodes)

    # Poly contacts: each bar is one terminal, its licons joined through the poly
    for bar in routing.bars:
        nodes = set()
        for group in bar.groups():
            _keep_off(grid, bar.net, *pad_li1(template, bar, group))
            nodes |= {(LI1, slot, bar.row) for slot in group}
            nodes |= {(LI1, slot, middle) for slot in group if slot in bar.stacked}
        for node in nodes:
            if grid.owner.get(node) != bar.net:
                raise RouteError(f"{placement.name}: the poly contact of {bar.net} at "
                                 f"{node} is held by {grid.owner.get(node)}")
        grid.terminals.setdefault(bar.net, []).append(nodes)
    return routing, grid


def _middle(template):
    low, high = template.middle.poly_contact_rows
    return (low + high) // 2


def pad_li1(template, bar, group):
    """li1 of one licon group of a bar, over the middle track too where a licon is stacked"""
    x0, y0, x1, y1 = template.pad_li1(bar.row, group)
    if any(slot in bar.stacked for slot in group):
        _, low, _, high = template.pad_li1(_middle(template), group)
        y0, y1 = min(y0, low), max(y1, high)
    return x0, y0, x1, y1


def _keep_off(grid, net, x0, y0, x1, y1):
    """Hold the li1 nodes that a fixed li1 shape covers or comes within spacing of"""
    half = grid.template.rule("li.1") / 2
    for m in grid.slots:
        x = grid.x(m)
        dx = max(0.0, x0 - (x + half), (x - half) - x1)
        if dx >= grid.keep - 1e-9:
            continue
        for k in range(grid.first, grid.last + 1):
            y = grid.y(k)
            dy = max(0.0, y0 - (y + half), (y - half) - y1)
            if (dx * dx + dy * dy) ** 0.5 >= grid.keep - 1e-9:
                continue
            node = (LI1, m, k)
            if dx < 1e-9 and dy < 1e-9:
                # A shape's own nodes are its net's, whoever else keeps clear of them
                if grid.metal.get(node) in (None, net):
                    grid.metal[node] = net
                    grid.owner[node] = net
                else:
                    grid.owner[node] = BLOCKED
            elif grid.metal.get(node) in (None, net):
                grid.hold(node, net)


def _heuristic(targets):
    def estimate(a, b):
        if not isinstance(a, tuple):
            return 0.0
        return min(abs(a[1] - t[1]) * COST["li1_step"] + abs(a[2] - t[2]) * COST["li1_rise"]
                   for t in targets)
    return estimate


def _astar(graph, sources, targets, usable, weight, estimate):
    """A* from several sources to several targets; ties go to the earlier push, so the
    result depends only on the order of sources and of the graph's edges"""
    best, parent, heap = {}, {}, []
    count = itertools.count()
    for node in sources:
        if node in graph and usable(node):
            best[node] = 0.0
            parent[node] = None
            heapq.heappush(heap, (estimate(node, "sink"), 0.0, next(count), node))
    while heap:
        _, cost, _, node = heapq.heappop(heap)
        if cost > best[node]:
            continue
        if node in targets:
            path = [node]
            while parent[path[-1]] is not None:
                path.append(parent[path[-1]])
            return path[::-1]
        for near, data in graph[node].items():
            if not usable(near):
                continue
            step = weight(node, near, data)
            if step is None:
                continue
            total = cost + step
            if total < best.get(near, math.inf):
                best[near] = total
                parent[near] = node
                heapq.heappush(heap, (total + estimate(near, "sink"), total, next(count), near))
    return None


class _Pass:
    """Routes of one pass: metal by node, vias by place, and met1 that pins keep free"""

    def __init__(self, grid, margin=True):
        self.grid = grid
        # Whether via pads keep the yield margin from other nets' met1 and the rails
        self.margin = margin
        self.taken = {}
        # li1 nodes that a route draws whole: the ends of li1 wires and of vias
        self.drawn = {}
        # Every mcon of a route, and the access mcon that each pin leaves room for
        self.vias = {}
        # met1 nodes that a via pad or a pin's access pad keeps from other nets
        self.pads = {}
        self.reserved = {}
        # Nets that found no route clear of other nets' li1 on the tracks beside them
        self.relaxed = set()
        # Access vias that pins leave room for, which are not drawn
        self.pins_at = set()

    def other(self, table, node, net):
        return table.get(node) not in (None, net)

    def rail(self, k):
        """Net of the met1 rail on track k, which lies outside the grid"""
        if k < self.grid.first:
            return "VGND"
        if k > self.grid.last:
            return "VPWR"
        return None

    def usable(self, net, strict=False):
        grid = self.grid

        def check(node):
            if not isinstance(node, tuple):
                return True
            if grid.owner.get(node) not in (None, net):
                return False
            if self.other(self.taken, node, net) or self.other(self.reserved, node, net):
                return False
            layer, m, k = node
            if layer == MET1 and self.margin and self.other(self.pads, node, net):
                return False
            if strict and layer == LI1 and self.neighbours(node, net):
                return False
            # Wires on neighbouring half sites of one row would be too close
            return not any(self.other(self.taken, (layer, side, k), net) or
                           self.other(grid.metal, (layer, side, k), net)
                           for side in (m - 1, m + 1))
        return check

    def neighbours(self, node, net):
        """Other nets' drawn li1 on the tracks above and below, 0.17 um away where li.3 wants
        0.20 um. Fixed shapes need no look here, because their holds keep the full spacing."""
        layer, m, k = node
        found = []
        for dm in (-1, 0, 1):
            for dk in (-1, 1):
                near = (layer, m + dm, k + dk)
                if self.drawn.get(near) not in (None, net):
                    found.append((near, self.drawn[near]))
        return found

    def via_free(self, m, k, net, pin=False):
        """A via's met1 pad is 0.29 x 0.23 um, so it keeps other nets' vias off its own column
        and both neighbours on the tracks above and below, and with the margin their met1
        and the rails too"""
        for dm in (-1, 0, 1):
            for dk in (-1, 0, 1):
                if (dm, dk) != (0, 0) and self.vias.get((m + dm, k + dk)) not in (None, net):
                    return False
        return not (self.margin or pin) or not self.pad_clashes(m, k, net)

    def pad_clashes(self, m, k, net):
        """met1 of other nets and rails within the margin of a via pad: (node, net) pairs"""
        found = []
        for dm in (-1, 0, 1):
            for dk in (-1, 0, 1):
                node = (MET1, m + dm, k + dk)
                rail = self.rail(k + dk)
                if rail not in (None, net):
                    found.append((node, rail))
                elif self.other(self.taken, node, net):
                    found.append((node, self.taken[node]))
        return found

    def crowded_cost(self, node, net):
        layer, m, k = node
        count = 0
        for dm, dk in ((0, -1), (0, 1), (-1, -1), (-1, 1), (1, -1), (1, 1)):
            near = (layer, m + dm, k + dk)
            if self.other(self.taken, near, net) or self.other(self.grid.metal, near, net):
                count += 1
        return count

    def route_net(self, net, terminals):
        """Route one net clear of other nets' li1 on the tracks beside it, and where no such
        route exists, with the fewest such places"""
        result = self._route_net(net, terminals, True)
        if result is None:
            self.relaxed.add(net)
            result = self._route_net(net, terminals, False)
        return result

    def crowding(self):
        """li1 of a net routed without a free track beside li1 of another net"""
        found, seen = [], set()
        for node, net in sorted(self.drawn.items()):
            if net not in self.relaxed:
                continue
            for near, other in self.neighbours(node, net):
                if frozenset((node, near)) not in seen:
                    seen.add(frozenset((node, near)))
                    found.append((net, other, node, near))

        # Via pads within the margin of other nets' met1 or a rail
        for (m, k), net in sorted(self.vias.items()):
            if (m, k) in self.pins_at:
                continue
            for near, other in self.pad_clashes(m, k, net):
                if frozenset(((MET1, m, k), near)) not in seen:
                    seen.add(frozenset(((MET1, m, k), near)))
                    found.append((net, other, (MET1, m, k), near))
        return found

    def _route_net(self, net, terminals, strict):
        usable = self.usable(net, strict)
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
            path = self._search(net, tree, target, usable)
            if path is None:
                return None
            edges.extend(zip(path, path[1:]))
            tree |= set(path) | target
        return tree, edges

    def _search(self, net, tree, target, usable):
        """Cheapest path by A* from any node of tree to any node of target, over usable nodes"""
        graph = self.grid.graph

        def weight(a, b, data):
            cost = data["cost"]
            if a[0] != b[0]:
                if not self.via_free(a[1], a[2], net):
                    return None
            for node in (a, b):
                cost += COST["crowd"] / 2 * self.crowded_cost(node, net)
            return cost

        return _astar(graph, sorted(tree), set(target), usable, weight, _heuristic(target))

    def _hold_pad(self, m, k, net):
        for dm in (-1, 0, 1):
            for dk in (-1, 0, 1):
                node = (MET1, m + dm, k + dk)
                self.pads[node] = net if self.pads.get(node) in (None, net) else BLOCKED

    def commit(self, net, tree, edges):
        for node in tree:
            self.taken[node] = net
        for a, b in edges:
            for node in (a, b):
                if node[0] == LI1:
                    self.drawn[node] = net
            if a[0] != b[0]:
                self.vias[(a[1], a[2])] = net
                self._hold_pad(a[1], a[2], net)

    def pin_room(self, node, net):
        """An outside router's mcon on a pin needs the room of a via pad: the met1 of its own
        column and both neighbours, on its track and the tracks above and below"""
        _, m, k = node
        for dm in (-1, 0, 1):
            for dk in (-1, 0, 1):
                near = (MET1, m + dm, k + dk)
                if self.grid.owner.get(near) not in (None, net):
                    return False
                if dk == 0 and (self.other(self.taken, near, net) or self.other(self.reserved, near, net)):
                    return False
        return self.via_free(m, k, net, pin=self.margin) and self.vias.get((m, k)) in (None, net)

    def stub(self, node, net, edges, usable):
        """li1 edge that gives a pin landing only a via the area of li.6, or None if it has li1"""
        grid = self.grid
        _, m, k = node
        if grid.metal.get(node) == net or any(
                node in edge and edge[0][0] == edge[1][0] == LI1 for edge in edges):
            return None
        inward = sorted((m - 1, m + 1), key=lambda side: abs(side - len(grid.slots) / 2))
        for side in inward:
            near = (LI1, side, k)
            if near in grid.graph and usable(near):
                return (node, near)
        return False

    def pin(self, net, tree, edges):
        """Pick the pin of a port on a pin track and keep its met1 free; route to one if needed"""
        node = self._pin(net, tree, edges, self.usable(net, True))
        if node is None:
            self.relaxed.add(net)
            node = self._pin(net, tree, edges, self.usable(net, False))
        return node

    def _pin(self, net, tree, edges, usable):
        grid = self.grid
        on_track = lambda node: node[0] == LI1 and node[1] % 2 == 1
        candidates = [node for node in sorted(tree) if on_track(node)
                      and self.pin_room(node, net) and self.stub(node, net, edges, usable) is not False]
        if not candidates:
            targets = {node for node in grid.graph if isinstance(node, tuple) and on_track(node)
                       and usable(node) and self.pin_room(node, net)
                       and self.stub(node, net, edges, usable) is not False}
            if not targets:
                return None
            path = self._search(net, tree, targets, usable)
            if path is None:
                return None
            edges.extend(zip(path, path[1:]))
            tree |= set(path)
            self.commit(net, tree, edges)
            candidates = [node for node in path if node in targets
                          and self.stub(node, net, edges, usable) is not False]
            if not candidates:
                return None
        fixed = lambda node: grid.metal.get(node) == net
        node = min(candidates, key=lambda node: (not fixed(node), node[1], node[2]))
        stub = self.stub(node, net, edges, usable)
        if stub:
            edges.append(stub)
            tree.add(stub[1])
            self.commit(net, tree, edges)
        # Hold the room of an access via: its row for good, the rows beside it with the margin
        _, m, k = node
        for dm in (-1, 0, 1):
            for dk in (-1, 0, 1):
                near = (MET1, m + dm, k + dk)
                if dk == 0 or self.margin:
                    self.reserved[near] = net
                else:
                    self.pads[near] = net if self.pads.get(near) in (None, net) else BLOCKED
        self.drawn[node] = net
        if (m, k) not in self.vias:
            self.vias[(m, k)] = net
            self.pins_at.add((m, k))
        return node


def route(placement, template, margin=True):
    """Route every net; with margin False, via pads may come within the yield margin of other
    nets' met1 and of the rails, and the routing lists where they do"""
    routing, grid = _build(placement, template)
    ports = [net for net in placement.ports if net not in SUPPLY.values() and net not in WELLS]
    for net in ports:
        if net not in grid.terminals:
            raise RouteError(f"{placement.name}: port {net} has no li1 for its pin")
    nets = sorted(grid.terminals, key=lambda n: (-len(grid.terminals[n]), n))
    tried = set()
    for attempt in range(1, RIP_UP_PASSES + 1):
        # Every pass routes the nets in a new order, and an order repeats no outcome
        state = _Pass(grid, margin)
        paths, pins = {}, {}
        failed = None
        for net in nets:
            result = state.route_net(net, grid.terminals[net])
            if result is None:
                failed = net
                break
            tree, edges = result
            state.commit(net, tree, edges)
            if net in ports:
                pin = state.pin(net, tree, edges)
                if pin is None:
                    failed = net
                    break
                pins[net] = pin
            paths[net] = (tree, edges)
        if failed is None:
            routing.paths = paths
            routing.pins = pins
            routing.passes = attempt
            routing.crowded = state.crowding()
            break
        # Rip up everything and route the failed net earlier, in an order not yet tried
        tried.add(tuple(nets))
        rest = [net for net in nets if net != failed]
        untried = [order for order in (rest[:position] + [failed] + rest[position:]
                                       for position in range(len(nets)))
                   if tuple(order) not in tried]
        if not untried or attempt == RIP_UP_PASSES:
            failure = RouteError(f"{placement.name}: net {failed} cannot be routed "
                                 f"after {attempt} rip-up passes")
            break
        nets = untried[0]
    if not routing.passes:
        raise failure
    return routing
