"""Gate column orderer"""

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import networkx as nx

from everyfinger import fold, minimum, netlist, place
from everyfinger.model import GateColumn, Order

# Search nodes per phase, after which the best orders so far are kept
NODE_LIMIT = 50_000
# Distinct orders kept for ranking
CANDIDATE_LIMIT = 400
KINDS = ("nmos", "pmos")
BREAK = None


class OrderError(ValueError):
    pass


class _OutOfNodes(Exception):
    pass


def _sides(finger):
    if finger.drain == finger.source:
        return ((finger.source, finger.drain),)
    return ((finger.source, finger.drain), (finger.drain, finger.source))


def _group(fingers):
    pools = {}
    for finger in fingers:
        key = (finger.gate,) + tuple(sorted((finger.drain, finger.source)))
        pools.setdefault(key, []).append(finger)
    return list(pools.values())


def _check(fingers):
    for finger in fingers:
        if finger.kind not in KINDS:
            raise OrderError(f"finger {finger.device}.{finger.index} has unknown kind '{finger.kind}'")


class _Row:
    def __init__(self, fingers):
        self.pools = _group(fingers)
        self.gates = [pool[0].gate for pool in self.pools]
        self.sides = [_sides(pool[0]) for pool in self.pools]
        self.count = [len(pool) for pool in self.pools]
        self.left = sum(self.count)
        self.end = None
        # True while the columns since this row's last finger hold none of its fingers
        self.gap = False

        # Index the classes by the net on their left side
        self.starting = {}
        for index, sides in enumerate(self.sides):
            for side in sides:
                self.starting.setdefault(side[0], []).append(index)

    def choices(self):
        if self.end is None or self.gap:
            indices = range(len(self.pools))
        else:
            indices = self.starting.get(self.end, ())
        return [None] + [index for index in indices if self.count[index]]

    def allows(self, side):
        """A finger joins the open end, or follows a gap, or there is no finger"""
        return side is None or self.end is None or self.gap or side[0] == self.end

    def cost(self, side):
        """1 where a finger after a gap meets another net, which is a break in this row"""
        return int(side is not None and self.end is not None and side[0] != self.end)

    def graph(self):
        graph = nx.MultiGraph()
        for pool, count in zip(self.pools, self.count):
            for _ in range(count):
                graph.add_edge(pool[0].drain, pool[0].source, gate=pool[0].gate)
        return graph


class _Search:
    def __init__(self, fingers, ports):
        _check(fingers)
        self.n = _Row([finger for finger in fingers if finger.kind == "nmos"])
        self.p = _Row([finger for finger in fingers if finger.kind == "pmos"])

        # Every column holds a finger of the longer row, so only the shorter one has gaps
        pairs = min(self.n.left, self.p.left)
        self.n_alone_limit = self.n.left - pairs
        self.p_alone_limit = self.p.left - pairs

        self.n_alone = self.p_alone = 0
        self.path = []
        self.undo = []
        self.breaks = 0
        self.nodes = 0
        self.failed = {}

    def key(self):
        return (tuple(self.n.count), tuple(self.p.count), self.n_alone, self.p_alone,
                self.n.end, self.n.gap and self.n.end is not None,
                self.p.end, self.p.gap and self.p.end is not None)

    def remaining(self):
        return self.n.left + self.p.left

    def at_start(self):
        return self.n.end is None and self.p.end is None

    def tick(self):
        self.nodes += 1
        if self.nodes > NODE_LIMIT:
            raise _OutOfNodes

    def options(self):
        """(cost, N class, P class, N side, P side), cheapest first, then same-gate pairs"""
        found = []
        for n_index in self.n.choices():
            for p_index in self.p.choices():
                if n_index is None and p_index is None:
                    continue
                if self.n_alone + (p_index is None) > self.n_alone_limit:
                    continue
                if self.p_alone + (n_index is None) > self.p_alone_limit:
                    continue
                if n_index is None or p_index is None:
                    rank = 2
                else:
                    rank = 0 if self.n.gates[n_index] == self.p.gates[p_index] else 1
                n_sides = self.n.sides[n_index] if n_index is not None else (None,)
                p_sides = self.p.sides[p_index] if p_index is not None else (None,)
                for n_side in filter(self.n.allows, n_sides):
                    for p_side in filter(self.p.allows, p_sides):
                        cost = self.n.cost(n_side) + self.p.cost(p_side)
                        found.append((cost, rank, n_index, p_index, n_side, p_side))
        found.sort(key=lambda option: option[:2])
        return [(option[0],) + option[2:] for option in found]

    def apply(self, option):
        cost, n_index, p_index, n_side, p_side = option
        self.undo.append((self.n.end, self.n.gap, self.p.end, self.p.gap))
        for row, index, side in ((self.n, n_index, n_side), (self.p, p_index, p_side)):
            if index is None:
                row.gap = row.end is not None
                continue
            row.count[index] -= 1
            row.left -= 1
            row.end, row.gap = side[1], False
        self.n_alone += p_index is None
        self.p_alone += n_index is None
        self.breaks += cost
        self.path.append(option)

    def revert(self):
        cost, n_index, p_index, _, _ = self.path.pop()
        self.n.end, self.n.gap, self.p.end, self.p.gap = self.undo.pop()
        for row, index in ((self.n, n_index), (self.p, p_index)):
            if index is not None:
                row.count[index] += 1
                row.left += 1
        self.n_alone -= p_index is None
        self.p_alone -= n_index is None
        self.breaks -= cost

    def start_chain(self):
        self.undo.append((self.n.end, self.n.gap, self.p.end, self.p.gap))
        self.n.end = self.p.end = None
        self.n.gap = self.p.gap = False
        self.breaks += 1
        self.path.append(BREAK)

    def end_chain(self):
        self.path.pop()
        self.n.end, self.n.gap, self.p.end, self.p.gap = self.undo.pop()
        self.breaks -= 1

    def rewind(self):
        while self.path:
            if self.path[-1] is BREAK:
                self.end_chain()
            else:
                self.revert()

    def moves(self, budget):
        """Options within the budget, then a new chain where one may start"""
        options = self.options()
        # Open a chain on odd nets first, as the greedy pass does, because an Euler trail must
        if self.at_start():
            options.sort(key=lambda option: (option[0], -self.odd_starts(option)))
        for option in options:
            if option[0] <= budget:
                yield option
        if budget and not self.at_start():
            yield BREAK

    def take(self, move):
        if move is BREAK:
            self.start_chain()
            return 1
        self.apply(move)
        return move[0]

    def give_back(self, move):
        if move is BREAK:
            self.end_chain()
        else:
            self.revert()

    # Find any order within the break budget, remembering states that cannot
    def fits(self, budget):
        self.tick()
        if not self.remaining():
            return True
        key = self.key()
        if self.failed.get(key, -1) >= budget:
            return False
        for move in self.moves(budget):
            if self.fits(budget - self.take(move)):
                return True
            self.give_back(move)
        self.failed[key] = budget
        return False

    # Collect every order within the budget, up to the candidate limit
    def collect(self, budget, found):
        self.tick()
        if len(found) >= CANDIDATE_LIMIT:
            return True
        if not self.remaining():
            found.append(list(self.path))
            return True
        key = self.key()
        if self.failed.get(key, -1) >= budget:
            return False
        any_found = False
        for move in self.moves(budget):
            any_found |= self.collect(budget - self.take(move), found)
            self.give_back(move)
        if not any_found:
            self.failed[key] = budget
        return any_found

    def odd_starts(self, option):
        score = 0
        for row, side in ((self.n, option[3]), (self.p, option[4])):
            if side is not None:
                score += row.graph().degree(side[0]) % 2
        return score

    def bridges(self, option):
        count = 0
        for row, side in ((self.n, option[3]), (self.p, option[4])):
            if side is not None:
                bridges = nx.bridges(row.graph())
                count += any(set(edge) == set(side) for edge in bridges)
        return count

    def extension_score(self, option):
        self.apply(option)
        onward = not self.remaining() or bool(self.options())
        self.revert()
        return (-option[0], onward, -self.bridges(option))

    def greedy(self):
        while self.remaining():
            options = self.options()
            if not options:
                self.start_chain()
                continue

            # Open a chain on an odd net, as an Euler trail must
            if self.at_start():
                self.apply(max(options, key=self.odd_starts))
                continue

            # Extend with a column that leaves a way on, crossing no bridge where possible
            self.apply(max(options, key=self.extension_score))
        found = (list(self.path), self.breaks)
        self.rewind()
        return found

    def build(self, path):
        n_pools = [iter(pool) for pool in self.n.pools]
        p_pools = [iter(pool) for pool in self.p.pools]
        chains = [[]]
        for option in path:
            if option is BREAK:
                chains.append([])
                continue
            _, n_index, p_index, n_side, p_side = option
            chains[-1].append(GateColumn(
                n=next(n_pools[n_index]) if n_index is not None else None,
                p=next(p_pools[p_index]) if p_index is not None else None,
                n_left=n_side[0] if n_side else None,
                n_right=n_side[1] if n_side else None,
                p_left=p_side[0] if p_side else None,
                p_right=p_side[1] if p_side else None))
        return Order(chains=[chain for chain in chains if chain])


def _signature(order):
    """The order as drawn, and its mirror image, so that mirrored twins count once"""
    def half(finger, left, right):
        return (finger.gate, left, right) if finger else None

    forward, backward = [], []
    for index, chain in enumerate(order.chains):
        if index:
            forward.append(BREAK)
        forward.extend((half(c.n, c.n_left, c.n_right), half(c.p, c.p_left, c.p_right))
                       for c in chain)
    for index, chain in enumerate(reversed(order.chains)):
        if index:
            backward.append(BREAK)
        backward.extend((half(c.n, c.n_right, c.n_left), half(c.p, c.p_right, c.p_left))
                        for c in reversed(chain))
    return min(tuple(forward), tuple(backward), key=repr)


def split_nets(order, ports=()):
    """Internal nets that take two or more diffusion nodes of a row"""
    nodes = Counter()
    for chain in order.chains:
        for row in ("n", "p"):
            end = None
            for column in chain:
                finger = getattr(column, row)
                if finger is None:
                    continue
                left, right = getattr(column, f"{row}_left"), getattr(column, f"{row}_right")
                if left != end:
                    nodes[left] += 1
                nodes[right] += 1
                end = right
    return sum(1 for net, count in nodes.items() if net not in ports and count > 1)


def candidates(fingers, ports=(), slack=0):
    """Distinct orders at the least break count found, and up to slack more"""
    search = _Search(list(fingers), ports)
    if not search.remaining():
        return [Order(chains=[])]
    path, breaks = search.greedy()
    best = [path]

    # Tighten the break budget until it fails
    complete = True
    try:
        while breaks and search.fits(breaks - 1):
            best = [list(search.path)]
            breaks = search.breaks
            search.rewind()
    except _OutOfNodes:
        complete = False
    search.rewind()

    # Gather the orders within it; past the node limit the ones found so far are kept
    found = []
    search.nodes = 0
    try:
        search.collect(breaks + slack, found)
    except _OutOfNodes:
        pass
    search.rewind()

    orders, seen = [], set()
    for path in found or best:
        result = search.build(path)
        signature = _signature(result)
        if signature in seen:
            continue
        seen.add(signature)
        result.complete = complete
        orders.append(result)
    if not any(order.breaks == breaks for order in orders):
        result = search.build(best[0])
        result.complete = complete
        orders.insert(0, result)
    orders.sort(key=lambda order: (order.breaks, split_nets(order, ports)))
    return orders


def order(fingers, ports=()):
    """The order of fewest breaks, then fewest internal nets split between strips"""
    return candidates(fingers, ports)[0]


@dataclass
class Ranked:
    order: Order
    placement: object
    breaks: int
    slots: int
    single_poly: int
    split: int

    @property
    def key(self):
        return (self.breaks, self.slots, self.single_poly, self.split)


def rank_orders(name, orders, template, ports=(), stack=True):
    """Orders ranked by breaks, drawn width in half sites and poly contacts with one licon"""
    found = []
    for candidate in orders:
        placement = place.place(name, candidate, template, ports=ports, stack=stack)
        single = sum(1 for bar in placement.bars if bar.contacts < 2)
        found.append(Ranked(candidate, placement, candidate.breaks, placement.slots, single,
                            split_nets(candidate, ports)))
    found.sort(key=lambda item: item.key)
    return found


def rank(name, fingers, template, ports=(), slack=0, stack=True):
    return rank_orders(name, candidates(fingers, ports, slack), template, ports, stack)


def case_breaks(folder, rules):
    """Name, gate columns, the orderer's breaks and the least count of each netlist in a folder"""
    folder = Path(folder)
    if not folder.is_dir():
        raise OrderError(f"{folder} is not a folder")
    paths = sorted(folder.glob("*.sp"))
    if not paths:
        raise OrderError(f"{folder} holds no .sp netlist")
    for path in paths:
        subckt = netlist.read(path, rules)
        try:
            fingers = fold.fold(subckt, rules)
            result = order(fingers, subckt.ports)
            least = minimum.least_breaks(fingers)
        except (fold.FoldError, OrderError, minimum.MinimumError) as error:
            raise OrderError(f"{path}: {error}") from None
        yield path.stem, max(sum(1 for f in fingers if f.kind == kind) for kind in KINDS), \
            result.breaks, least


def _half(label, finger, left, right):
    if finger is None:
        return f"{label}:-"
    return f"{label}:{finger.gate}({left}|{right})"


def format_order(order):
    lines = []
    for index, chain in enumerate(order.chains):
        if index:
            lines.append("break")
        for column in chain:
            lines.append(f"{_half('N', column.n, column.n_left, column.n_right)} "
                         f"{_half('P', column.p, column.p_left, column.p_right)}")
    lines.append(f"breaks: {order.breaks}")
    return "\n".join(lines)
