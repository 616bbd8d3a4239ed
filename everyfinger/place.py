"""Column placement"""

import math
from collections import Counter
from dataclasses import dataclass, field, replace

from .model import GateColumn, row_gaps

CONTACT = "contact"
NODE = "node"
GATE = "gate"
EMPTY = "empty"

# Reasons for an empty half site
WIDTH_STEP = "width step"
PAD_NEIGHBOUR = "pad beside a pad of another net"
BREAK = "diffusion break"

KINDS = ("nmos", "pmos")
ROWS = {"nmos": "n", "pmos": "p"}


class PlaceError(ValueError):
    pass


@dataclass
class Column:
    slot: int
    x: float
    kind: str
    n_net: str | None = None
    p_net: str | None = None
    n_contact: bool = False
    p_contact: bool = False
    gate: GateColumn | None = None
    chain: int = 0
    reason: str = ""

    def net(self, kind):
        return self.n_net if kind == "nmos" else self.p_net

    def contacted(self, kind):
        return self.n_contact if kind == "nmos" else self.p_contact


@dataclass(frozen=True)
class Bar:
    """Poly in one contact row joining the gates of one net that sit side by side"""
    net: str
    row: int
    slots: tuple
    licons: tuple
    # Licons with a second licon stacked on the middle track of the same pad
    stacked: tuple = ()

    @property
    def contacts(self):
        return len(self.licons) + len(self.stacked)

    def groups(self):
        """Licons grouped where neighbouring gates both carry one"""
        found = []
        for slot in self.licons:
            if found and slot - found[-1][-1] == 2:
                found[-1].append(slot)
            else:
                found.append([slot])
        return found


@dataclass(frozen=True)
class Join:
    """Diffusion of one row running on under the gap columns between two node columns of one net"""
    kind: str
    net: str
    slots: tuple
    w: float


@dataclass
class Placement:
    name: str
    width: float
    columns: list
    ports: tuple = ()
    breaks: int = 0
    bars: list = field(default_factory=list)
    pitch: float = 0.23
    notes: list = field(default_factory=list)
    joins: list = field(default_factory=list)

    @property
    def slots(self):
        """Half sites across the cell, both sides included"""
        return round(self.width / self.pitch)

    def gate_columns(self):
        return [c for c in self.columns if c.kind == GATE]

    def node_columns(self):
        return [c for c in self.columns if c.kind in (CONTACT, NODE)]

    def at(self, slot):
        return next((c for c in self.columns if c.slot == slot), None)


@dataclass
class _Joint:
    """Diffusion between two neighbouring gates of a chain"""
    nets: dict
    contacts: dict
    sides: dict
    reason: str = ""


class _NeedGap(Exception):
    pass


def _terminal_counts(order):
    counts = Counter()
    gates = set()
    for column in order.columns:
        for finger in (column.n, column.p):
            if finger is None:
                continue
            counts[finger.drain] += 1
            counts[finger.source] += 1
            gates.add(finger.gate)
    return counts, gates


def _needs_contact(net, shared_here, counts, gates, ports):
    if net is None:
        return False
    if net in ports or net in gates:
        return True
    return counts[net] > shared_here


def _finger(column, kind):
    return column.n if kind == "nmos" else column.p


def _joint(left, right, counts, gates, ports):
    nets, contacts, sides = {}, {}, {}
    step = False
    for kind in KINDS:
        a, b = _finger(left, kind), _finger(right, kind)
        left_net = left.n_right if kind == "nmos" else left.p_right
        right_net = right.n_left if kind == "nmos" else right.p_left
        if a and b:
            nets[kind] = left_net
            contacts[kind] = _needs_contact(left_net, 2, counts, gates, ports)
            if abs(a.w - b.w) > 1e-9:
                # The contact column goes beside the narrow finger
                step = True
                sides[kind] = "left" if a.w < b.w else "right"
        elif a:
            nets[kind], contacts[kind], sides[kind] = left_net, True, "left"
        elif b:
            nets[kind], contacts[kind], sides[kind] = right_net, True, "right"
    forced = [side for side in sides.values()]
    for kind in nets:
        sides.setdefault(kind, forced[0] if forced else "left")
    return _Joint(nets, contacts, sides, WIDTH_STEP if step else "")


def _check(name, order):
    if not order.chains:
        raise PlaceError(f"{name}: the order has no gate column")
    for index, chain in enumerate(order.chains):
        if not chain:
            raise PlaceError(f"{name}: chain {index} is empty")
        for column in chain:
            if column.n is None and column.p is None:
                raise PlaceError(f"{name}: a gate column has neither an N nor a P finger")

        # Refuse neighbouring fingers of one row on different nets, which only a gap may part
        for left, right in zip(chain, chain[1:]):
            for row, a, b in (("N", left.n and right.n and left.n_right, right.n_left),
                              ("P", left.p and right.p and left.p_right, right.p_left)):
                if a and a != b:
                    raise PlaceError(f"{name}: {row} diffusion {a} meets {b} with no break")


@dataclass(frozen=True)
class _Gap:
    """Gate columns without a finger of one row between two fingers of that row, by gate index"""
    kind: str
    first: int
    resume: int
    left: str
    right: str

    @property
    def joins(self):
        return self.left == self.right


def _gaps(order):
    found = []
    offset = 0
    for chain in order.chains:
        for kind, row in ROWS.items():
            for first, resume, left, right in row_gaps(chain, row):
                found.append(_Gap(kind, offset + first, offset + resume, left, right))
        offset += len(chain)
    return found


# Poly contacts

def _row_nets(gates, rows, runs, chosen):
    """Gate net in each contact row of each gate, as far as rows are chosen"""
    low, high = rows
    nets = []
    for gate in gates:
        if gate.split:
            nets.append({low: gate.n_gate, high: gate.p_gate})
        else:
            nets.append({})
    for run, row in zip(runs, chosen):
        for index in run:
            nets[index] = {row: gates[index].n_gate or gates[index].p_gate}
    return nets


def _neighbours(index, close):
    """Gates beside a gate with no empty half site between; the last gate of a chain has no joint"""
    found = []
    if index > 0 and close[index - 1]:
        found.append(index - 1)
    if close[index]:
        found.append(index + 1)
    return found


def _contested(index, row, net, nets, close):
    return [j for j in _neighbours(index, close) if nets[j].get(row) not in (None, net)]


def _full_runs(gates):
    runs = []
    for index, gate in enumerate(gates):
        if gate.split:
            continue
        net = gate.n_gate or gate.p_gate
        previous = runs[-1] if runs else None
        if previous and previous[-1] == index - 1 and not gates[index - 1].split and (
                gates[index - 1].n_gate or gates[index - 1].p_gate) == net:
            previous.append(index)
        else:
            runs.append([index])
    return runs


def _choose_rows(gates, close, rows):
    """Contact row of each run of whole gate columns, from left to right"""
    runs = _full_runs(gates)
    chosen = []
    for position, run in enumerate(runs):
        net = gates[run[0]].n_gate or gates[run[0]].p_gate
        best = None
        for preference, row in enumerate(rows):
            nets = _row_nets(gates, rows, runs[:position], chosen)
            safe = sum(1 for index in run if not [
                j for j in _contested(index, row, net, nets, close) if j not in run])
            merge = sum(1 for j in (run[0] - 1, run[-1] + 1)
                        if 0 <= j < len(gates) and nets[j].get(row) == net)
            score = (safe > 0, min(safe, 2), merge, -preference)
            if best is None or score > best[0]:
                best = (score, row)
        chosen.append(best[1])
    return runs, chosen


def _bar_runs(nets, rows):
    """Maximal runs of neighbouring gates with one net in a row"""
    found = []
    for row in rows:
        current = []
        for index, table in enumerate(nets):
            net = table.get(row)
            if current and net is not None and net == nets[current[-1]].get(row) \
                    and current[-1] == index - 1:
                current.append(index)
                continue
            if current:
                found.append((row, current))
            current = [index] if net is not None else []
        if current:
            found.append((row, current))
    return found


def _by_centre(run, candidates):
    centre = (run[0] + run[-1]) / 2
    return sorted(candidates, key=lambda index: (abs(index - centre), index))


def _plan_bars(gates, close, rows):
    """Bars and their licons, chosen greedily; raise _NeedGap where a bar finds no licon"""
    runs, chosen = _choose_rows(gates, close, rows)
    nets = _row_nets(gates, rows, runs, chosen)
    bars = _bar_runs(nets, rows)
    licons = {}

    def conflicts(index, row, net):
        return [j for j in _neighbours(index, close)
                if licons.get((j, row)) not in (None, net)]

    def place_licon(index, row, net, chosen_here):
        licons[(index, row)] = net
        chosen_here.append(index)

    # Take the positions that no neighbour of another net can contest
    taken = {}
    for key, (row, run) in enumerate(bars):
        net = nets[run[0]][row]
        safe = [index for index in run if not _contested(index, row, net, nets, close)]
        here = []
        pairs = [index for index in safe
                 if index + 1 in safe and index + 1 in run and close[index]]
        if pairs:
            first = _by_centre(run, pairs)[0]
            place_licon(first, row, net, here)
            place_licon(first + 1, row, net, here)
        else:
            for index in _by_centre(run, safe)[:2]:
                place_licon(index, row, net, here)
        taken[key] = here

    # Give every bar without a licon one that its neighbours leave free
    for key, (row, run) in enumerate(bars):
        if taken[key]:
            continue
        net = nets[run[0]][row]
        free = [index for index in run if not conflicts(index, row, net)]
        if not free:
            raise _NeedGap()
        place_licon(_by_centre(run, free)[0], row, net, taken[key])

    # Add a second licon where it fits
    for key, (row, run) in enumerate(bars):
        if len(taken[key]) != 1 or len(run) < 2:
            continue
        net = nets[run[0]][row]
        first = taken[key][0]
        beside = [j for j in (first - 1, first + 1) if j in run]
        rest = [j for j in _by_centre(run, run) if j not in beside and j != first]
        for index in beside + rest:
            if not conflicts(index, row, net):
                place_licon(index, row, net, taken[key])
                break

    return [(nets[run[0]][row], row, run, sorted(taken[key]))
            for key, (row, run) in enumerate(bars)]


def _gate_options(gate):
    """Gate net and licon of each contact row that one gate may take, lower row first"""
    if gate.split:
        return [((gate.n_gate, low), (gate.p_gate, high))
                for low in (True, False) for high in (True, False)]
    net = gate.n_gate or gate.p_gate
    return ([((net, licon), (None, False)) for licon in (True, False)]
            + [((None, False), (net, licon)) for licon in (True, False)])


def _advance(state, option, near):
    """Bars of both rows after one more gate: the new state with the single-licon bars closed,
    the bars opened and the pads begun, or None where the gate cannot take that option"""
    rows, singles, opened, pads = [], 0, 0, 0
    for (net, licon, count), (new_net, new_licon) in zip(state, option):
        if near and licon and new_licon and net != new_net:
            return None
        if new_net is not None and new_net == net:
            if new_licon and count == 2:
                return None
            pads += new_licon and not (licon and near)
            rows.append((new_net, new_licon, count + new_licon))
            continue
        if net is not None and count == 0:
            return None
        singles += count == 1
        opened += new_net is not None
        pads += new_licon
        rows.append((new_net, new_licon, int(new_licon)))
    return tuple(rows), singles, opened, pads


def _search_bars(name, gates, close, rows, gaps):
    """Bars and licons that part the fewest joints, over every row and licon choice of every
    gate. A joint of a one-column gap between two nets (gaps holds the gap's gate index) is
    parted on one side or the other. Return the plan and the reason of each parted joint."""
    # Cost: parted joints, single-licon bars, bars, pads, breaks parted before their gap,
    # whole gates on the upper row
    empty = ((None, False, 0), (None, False, 0))
    layers = [{(empty, False): ((0,) * 6, None)}]
    for index, gate in enumerate(gates):
        joint = index - 1
        layer = {}
        parts = (False, True) if joint >= 0 and close[joint] else (False,)
        for (state, parted_before), (cost, _) in layers[-1].items():
            for part in parts:
                if joint in gaps and not (part or parted_before):
                    continue
                near = joint >= 0 and close[joint] and not part
                for option in _gate_options(gate):
                    step = _advance(state, option, near)
                    if step is None:
                        continue
                    after, singles, opened, pads = step
                    upper = not gate.split and option[0][0] is None
                    late = joint in gaps and not part
                    total = tuple(a + b for a, b in zip(
                        cost, (part, singles, opened, pads, late, upper)))
                    key = (after, part)
                    if key not in layer or total < layer[key][0]:
                        layer[key] = (total, ((state, parted_before), option, part))
        layers.append(layer)

    # Close the last bars
    best = None
    for key, (cost, _) in layers[-1].items():
        state, _ = key
        if any(net is not None and count == 0 for net, _, count in state):
            continue
        total = (cost[0], cost[1] + sum(count == 1 for _, _, count in state)) + cost[2:]
        if best is None or total < best[0]:
            best = (total, key)
    if best is None:
        raise PlaceError(f"{name}: no poly contact plan after parting every gate")

    # Walk back through the choices
    options, parted = [], set()
    key = best[1]
    for index in range(len(gates), 0, -1):
        _, (previous, option, part) = layers[index][key]
        options.append(option)
        if part:
            parted.add(index - 2)
        key = previous
    options.reverse()

    nets = [{row: net for row, (net, _) in zip(rows, option) if net is not None}
            for option in options]
    plan = []
    for row, run in _bar_runs(nets, rows):
        position = rows.index(row)
        licons = [index for index in run if options[index][position][1]]
        plan.append((nets[run[0]][row], row, run, licons))

    reasons = {(gap if gap in parted else gap - 1): BREAK for gap in gaps}
    for joint in parted:
        reasons.setdefault(joint, PAD_NEIGHBOUR)
    return plan, reasons


def _stack_pads(bars, columns, rows):
    """Stack a second licon on the middle track over the one licon of a bar on a whole gate,
    where neither gate 0.46 um away has a pad of another net on the other row. A pad over
    rows 5 and 6 would come 0.19 um from such a row-7 pad (poly.2 needs 0.21 um)."""
    low, high = rows
    if high - low != 2:
        return bars
    pads = {(slot, bar.row): bar.net for bar in bars for slot in bar.licons}
    by_slot = {column.slot: column for column in columns}
    stacked = []
    for bar in bars:
        if len(bar.licons) == 1 and not by_slot[bar.licons[0]].gate.split:
            slot = bar.licons[0]
            other = high if bar.row == low else low
            if all(pads.get((slot + step, other)) in (None, bar.net) for step in (-2, 2)):
                bar = replace(bar, stacked=(slot,))
        stacked.append(bar)
    return stacked


# Placement

def _gate_sequence(order, counts, gates, ports):
    sequence, joints = [], []
    for chain_index, chain in enumerate(order.chains):
        for position, column in enumerate(chain):
            sequence.append((chain_index, column))
            if position + 1 < len(chain):
                joints.append(_joint(column, chain[position + 1], counts, gates, ports))
            else:
                joints.append(None)
    return sequence, joints


def _node_column(slot, x, joint, side, chain):
    kinds = [kind for kind in joint.nets if joint.sides[kind] == side]
    if not kinds:
        return Column(slot, x, EMPTY, chain=chain, reason=joint.reason)
    column = Column(slot, x, NODE, chain=chain)
    for kind in kinds:
        if kind == "nmos":
            column.n_net, column.n_contact = joint.nets[kind], joint.contacts[kind]
        else:
            column.p_net, column.p_contact = joint.nets[kind], joint.contacts[kind]
    if column.n_contact or column.p_contact:
        column.kind = CONTACT
    return column


def _end_column(slot, x, column, side, chain):
    end = Column(slot, x, CONTACT, chain=chain)
    if column.n:
        end.n_net, end.n_contact = (column.n_left if side == "left" else column.n_right), True
    if column.p:
        end.p_net, end.p_contact = (column.p_left if side == "left" else column.p_right), True
    return end


def _columns(order, joints, template):
    pitch = template.columns.pitch
    first = round(template.derived.outer_contact_x / pitch)
    columns = []
    slot = first
    index = 0
    for chain_index, chain in enumerate(order.chains):
        if chain_index:
            for _ in range(template.derived.break_pitches - 1):
                slot += 1
                columns.append(Column(slot, template.column_x(slot), EMPTY, chain=chain_index,
                                      reason=BREAK))
            slot += 1
        columns.append(_end_column(slot, template.column_x(slot), chain[0], "left", chain_index))
        for position, gate in enumerate(chain):
            slot += 1
            columns.append(Column(slot, template.column_x(slot), GATE, gate=gate,
                                  chain=chain_index))
            joint = joints[index]
            index += 1
            if joint is None:
                continue
            slot += 1
            if joint.reason:
                columns.append(_node_column(slot, template.column_x(slot), joint, "left",
                                            chain_index))
                slot += 1
                columns.append(_node_column(slot, template.column_x(slot), joint, "right",
                                            chain_index))
            else:
                both = _Joint(joint.nets, joint.contacts, {kind: "left" for kind in joint.nets})
                columns.append(_node_column(slot, template.column_x(slot), both, "left",
                                            chain_index))
        slot += 1
        columns.append(_end_column(slot, template.column_x(slot), chain[-1], "right",
                                   chain_index))
    return columns, slot


def _joins(gaps, gates, slots):
    """Diffusion under each gap between two fingers of one net, at the narrower finger's height"""
    joins = []
    for gap in gaps:
        if gap.joins:
            widths = [_finger(gates[index], gap.kind).w for index in (gap.first - 1, gap.resume)]
            span = (slots[gap.first - 1] + 1, slots[gap.resume] - 1)
            joins.append(Join(gap.kind, gap.left, span, min(widths)))
    return joins


def place(name, order, template, ports=(), stack=True):
    """Put every gate and diffusion node on its half site, with poly bars and contacts;
    stack False leaves every bar without a stacked licon"""
    ports = set(ports)
    _check(name, order)
    counts, gates = _terminal_counts(order)
    sequence, joints = _gate_sequence(order, counts, gates, ports)
    rows = tuple(template.middle.poly_contact_rows)
    gate_columns = [column for _, column in sequence]
    gaps = _gaps(order)

    # Contact a joined gap's node on both sides, where it needs a contact at all
    for gap in gaps:
        if gap.joins:
            contact = _needs_contact(gap.left, 2, counts, gates, ports)
            joints[gap.first - 1].contacts[gap.kind] = contact
            joints[gap.resume - 1].contacts[gap.kind] = contact

    # Find the one-column gaps between two nets that no width step parts yet
    breaks = sorted({gap.first for gap in gaps if not gap.joins and gap.resume - gap.first == 1
                     and not joints[gap.first - 1].reason and not joints[gap.first].reason})

    # Try the default half sites first: one at the joint where each such row resumes
    defaults = []
    for index in breaks:
        if not joints[index - 1].reason:
            joints[index].reason = BREAK
            defaults.append(index)
    close = [joint is not None and not joint.reason for joint in joints]
    try:
        plan = _plan_bars(gate_columns, close, rows)
    except _NeedGap:
        for index in defaults:
            joints[index].reason = ""
        close = [joint is not None and not joint.reason for joint in joints]
        plan, reasons = _search_bars(name, gate_columns, close, rows, set(breaks))
        for index, reason in reasons.items():
            joints[index].reason = reason

    columns, last = _columns(order, joints, template)

    # Round the placement up to whole sites, one site past the last contact column
    site = template.row.site_width
    pitch = template.columns.pitch
    sites = math.ceil(round((last + 2) * pitch / site, 6))
    width = template.snap(sites * site)

    gate_slots = [column.slot for column in columns if column.kind == GATE]
    bars = [Bar(net, row, tuple(gate_slots[i] for i in run), tuple(gate_slots[i] for i in licons))
            for net, row, run, licons in plan]
    if stack:
        bars = _stack_pads(bars, columns, rows)
    notes = [f"empty half site at x = {column.x:.3f} um: {column.reason}"
             for column in columns if column.kind == EMPTY]
    return Placement(name=name, width=width, columns=columns, ports=tuple(sorted(ports)),
                     breaks=order.breaks, bars=bars, pitch=pitch, notes=notes,
                     joins=_joins(gaps, gate_columns, gate_slots))
