"""Gate column orderer"""

import itertools
from collections import Counter
from pathlib import Path

import networkx as nx

from everyfinger import fold, netlist
from everyfinger.model import GateColumn, Order

# Search nodes per exact phase, after which the best order so far is kept
NODE_LIMIT = 50_000
BRUTE_FORCE_COLUMNS = 8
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


def _same_gate_pairs(n_gates, p_gates):
    n_count, p_count = Counter(n_gates), Counter(p_gates)
    return sum(min(count, p_count[gate]) for gate, count in n_count.items())


class _Row:
    def __init__(self, fingers):
        self.pools = _group(fingers)
        self.gates = [pool[0].gate for pool in self.pools]
        self.sides = [_sides(pool[0]) for pool in self.pools]
        self.count = [len(pool) for pool in self.pools]
        self.left = sum(self.count)
        self.end = None

        # Index the classes by the net on their left side
        self.starting = {}
        for index, sides in enumerate(self.sides):
            for side in sides:
                self.starting.setdefault(side[0], []).append(index)

    def choices(self):
        if self.end is None:
            indices = range(len(self.pools))
        else:
            indices = self.starting.get(self.end, ())
        return [None] + [index for index in indices if self.count[index]]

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
        nets = {net for finger in fingers for net in (finger.drain, finger.source)}
        self.internal = nets - set(ports) if ports else nets

        # Pairing targets: most same-gate columns, fewest columns
        self.gate_n = Counter(finger.gate for finger in fingers if finger.kind == "nmos")
        self.gate_p = Counter(finger.gate for finger in fingers if finger.kind == "pmos")
        self.possible = _same_gate_pairs(self.gate_n.elements(), self.gate_p.elements())
        self.same_target = self.possible
        pairs = min(self.n.left, self.p.left)
        self.n_alone_limit = self.n.left - pairs
        self.p_alone_limit = self.p.left - pairs

        self.same = self.n_alone = self.p_alone = 0
        self.path = []
        self.undo = []
        self.breaks = 0
        self.positions = Counter()
        self.contacts = 0
        self.nodes = 0
        self.failed = {}

    def key(self):
        return (tuple(self.n.count), tuple(self.p.count), self.same, self.n_alone,
                self.p_alone, self.n.end, self.p.end)

    def remaining(self):
        return self.n.left + self.p.left

    def at_start(self):
        return self.n.end is None and self.p.end is None

    def tick(self):
        self.nodes += 1
        if self.nodes > NODE_LIMIT:
            raise _OutOfNodes

    def feasible(self, n_index, p_index):
        n_gate = self.n.gates[n_index] if n_index is not None else None
        p_gate = self.p.gates[p_index] if p_index is not None else None
        same = self.same + (n_gate is not None and n_gate == p_gate)
        n_alone = self.n_alone + (p_index is None)
        p_alone = self.p_alone + (n_index is None)
        if n_alone > self.n_alone_limit or p_alone > self.p_alone_limit:
            return False

        # Recount the same-gate pairs left on the touched gates
        possible = self.possible
        for gate in {n_gate, p_gate} - {None}:
            n_count = self.gate_n[gate] - (gate == n_gate)
            p_count = self.gate_p[gate] - (gate == p_gate)
            possible += min(n_count, p_count) - min(self.gate_n[gate], self.gate_p[gate])
        # The alone limits also leave room to pair the rest: every column holds an N or a P finger, so
        # the fingers left over after pairing are the limits' headroom less the other side's
        return same + possible >= self.same_target

    def options(self):
        found = []
        for n_index in self.n.choices():
            for p_index in self.p.choices():
                if n_index is None and p_index is None:
                    continue
                if not self.feasible(n_index, p_index):
                    continue
                if n_index is None or p_index is None:
                    rank = 2
                else:
                    rank = 0 if self.n.gates[n_index] == self.p.gates[p_index] else 1
                n_sides = self.n.sides[n_index] if n_index is not None else (None,)
                p_sides = self.p.sides[p_index] if p_index is not None else (None,)
                for n_side in n_sides:
                    if n_side and self.n.end is not None and n_side[0] != self.n.end:
                        continue
                    for p_side in p_sides:
                        if p_side and self.p.end is not None and p_side[0] != self.p.end:
                            continue
                        found.append((rank, n_index, p_index, n_side, p_side))
        found.sort(key=lambda option: option[0])
        return [option[1:] for option in found]

    def add_position(self, net, step):
        if step < 0 and self.positions[net] == 2 and net in self.internal:
            self.contacts -= 1
        self.positions[net] += step
        if step > 0 and self.positions[net] == 2 and net in self.internal:
            self.contacts += 1

    def take(self, n_index, p_index, step):
        n_gate = self.n.gates[n_index] if n_index is not None else None
        p_gate = self.p.gates[p_index] if p_index is not None else None
        touched = {n_gate, p_gate} - {None}
        for gate in touched:
            self.possible -= min(self.gate_n[gate], self.gate_p[gate])
        for row, index, gate_count, gate in ((self.n, n_index, self.gate_n, n_gate),
                                             (self.p, p_index, self.gate_p, p_gate)):
            if index is not None:
                row.count[index] -= step
                row.left -= step
                gate_count[gate] -= step
        for gate in touched:
            self.possible += min(self.gate_n[gate], self.gate_p[gate])
        return n_gate is not None and n_gate == p_gate

    def apply(self, option):
        n_index, p_index, n_side, p_side = option
        self.undo.append((self.n.end, self.p.end, self.same, self.n_alone, self.p_alone))
        self.same += self.take(n_index, p_index, 1)
        self.n_alone += p_index is None
        self.p_alone += n_index is None

        # Share the left diffusion when the row continues
        for row, side in ((self.n, n_side), (self.p, p_side)):
            if side is None:
                row.end = None
                continue
            if row.end is None:
                self.add_position(side[0], 1)
            self.add_position(side[1], 1)
            row.end = side[1]
        self.path.append(option)

    def revert(self):
        n_index, p_index, n_side, p_side = self.path.pop()
        n_end, p_end, self.same, self.n_alone, self.p_alone = self.undo.pop()
        for row, side, end in ((self.n, n_side, n_end), (self.p, p_side, p_end)):
            if side is not None:
                self.add_position(side[1], -1)
                if end is None:
                    self.add_position(side[0], -1)
            row.end = end
        self.take(n_index, p_index, -1)

    def start_chain(self):
        self.undo.append((self.n.end, self.p.end))
        self.n.end = self.p.end = None
        self.breaks += 1
        self.path.append(BREAK)

    def end_chain(self):
        self.path.pop()
        self.n.end, self.p.end = self.undo.pop()
        self.breaks -= 1

    def rewind(self):
        while self.path:
            if self.path[-1] is BREAK:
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
        for option in self.options():
            self.apply(option)
            if self.fits(budget):
                return True
            self.revert()
        if budget and not self.at_start():
            self.start_chain()
            if self.fits(budget - 1):
                return True
            self.end_chain()
        self.failed[key] = budget
        return False

    # Look for orders within the budget that split fewer internal nets
    def improve(self, budget):
        self.tick()
        if self.contacts >= self.best[1]:
            return
        if not self.remaining():
            self.best = (list(self.path), self.contacts)
            return
        if self.failed.get(self.key(), -1) >= budget:
            return
        for option in self.options():
            self.apply(option)
            self.improve(budget)
            self.revert()
        if budget and not self.at_start():
            self.start_chain()
            self.improve(budget - 1)
            self.end_chain()

    def odd_starts(self, option):
        score = 0
        for row, side in ((self.n, option[2]), (self.p, option[3])):
            if side is not None:
                score += row.graph().degree(side[0]) % 2
        return score

    def bridges(self, option):
        count = 0
        for row, side in ((self.n, option[2]), (self.p, option[3])):
            if side is not None:
                bridges = nx.bridges(row.graph())
                count += any(set(edge) == set(side) for edge in bridges)
        return count

    def extension_score(self, option):
        self.apply(option)
        onward = not self.remaining() or bool(self.options())
        self.revert()
        return (onward, -self.bridges(option))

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
        found = (list(self.path), self.contacts, self.breaks)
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
            n_index, p_index, n_side, p_side = option
            chains[-1].append(GateColumn(
                n=next(n_pools[n_index]) if n_index is not None else None,
                p=next(p_pools[p_index]) if p_index is not None else None,
                n_left=n_side[0] if n_side else None,
                n_right=n_side[1] if n_side else None,
                p_left=p_side[0] if p_side else None,
                p_right=p_side[1] if p_side else None))
        return Order(chains=[chain for chain in chains if chain])


def order(fingers, ports=()):
    search = _Search(list(fingers), ports)
    if not search.remaining():
        return Order(chains=[])
    path, contacts, breaks = search.greedy()
    search.best = (path, contacts)

    # Tighten the break budget until it fails, then split fewer internal nets
    complete = True
    try:
        while breaks and search.fits(breaks - 1):
            search.best = (list(search.path), search.contacts)
            breaks = search.breaks
            search.rewind()
        search.nodes = 0
        search.improve(breaks)
    except _OutOfNodes:
        complete = False
    search.rewind()
    result = search.build(search.best[0])
    result.complete = complete
    return result


def pairings(n_fingers, p_fingers):
    target = _same_gate_pairs([finger[0] for finger in n_fingers],
                              [finger[0] for finger in p_fingers])
    pairs = min(len(n_fingers), len(p_fingers))
    found = set()

    def walk(index, used, columns):
        if index == len(n_fingers):
            same = sum(1 for n, p in columns if n and p and n[0] == p[0])
            paired = sum(1 for n, p in columns if n and p)
            if same == target and paired == pairs:
                rest = [(None, p) for j, p in enumerate(p_fingers) if j not in used]
                found.add(tuple(sorted(columns + rest, key=repr)))
            return
        tried = set()
        for j, p in enumerate(p_fingers):
            if j not in used and p not in tried:
                tried.add(p)
                walk(index + 1, used | {j}, columns + [(n_fingers[index], p)])
        walk(index + 1, used, columns + [(n_fingers[index], None)])

    walk(0, frozenset(), [])
    return found


def _plain_sides(finger):
    gate, drain, source = finger
    if drain == source:
        return ((source, drain),)
    return ((source, drain), (drain, source))


def _sequence_breaks(columns):
    def orientations(column):
        n, p = column
        return [(n_side, p_side)
                for n_side in (_plain_sides(n) if n else (None,))
                for p_side in (_plain_sides(p) if p else (None,))]

    def joins(a, b):
        return all(x is None or y is None or x[1] == y[0] for x, y in zip(a, b))

    cost = {option: 0 for option in orientations(columns[0])}
    for column in columns[1:]:
        cost = {option: min(value + (0 if joins(previous, option) else 1)
                            for previous, value in cost.items())
                for option in orientations(column)}
    return min(cost.values())


def brute_force_breaks(fingers):
    fingers = list(fingers)
    _check(fingers)
    n_fingers = [(f.gate, f.drain, f.source) for f in fingers if f.kind == "nmos"]
    p_fingers = [(f.gate, f.drain, f.source) for f in fingers if f.kind == "pmos"]
    columns = max(len(n_fingers), len(p_fingers))
    if columns > BRUTE_FORCE_COLUMNS:
        raise OrderError(f"brute force takes at most {BRUTE_FORCE_COLUMNS} columns, not {columns}")
    if not columns:
        return 0

    # Try every pairing, every order and, by shortest path, every orientation
    return min(_sequence_breaks(list(sequence))
               for pairing in pairings(n_fingers, p_fingers)
               for sequence in set(itertools.permutations(pairing)))


def case_breaks(folder, rules):
    """Name, gate columns, the orderer's breaks and the brute-force minimum of each netlist in a folder"""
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
            minimum = brute_force_breaks(fingers)
        except (fold.FoldError, OrderError) as error:
            raise OrderError(f"{path}: {error}") from None
        yield path.stem, len(result.columns), result.breaks, minimum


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
