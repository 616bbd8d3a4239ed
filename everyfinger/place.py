"""Column placement"""

from collections import Counter
from dataclasses import dataclass, field

from .model import GateColumn

CONTACT = "contact"
GATE = "gate"
EMPTY = "empty"


class PlaceError(ValueError):
    pass


@dataclass
class Column:
    track: int
    x: float
    kind: str
    n_net: str | None = None
    p_net: str | None = None
    gate: GateColumn | None = None
    chain: int = 0


@dataclass
class Placement:
    name: str
    width: float
    columns: list
    ports: tuple = ()
    breaks: int = 0
    notes: list = field(default_factory=list)

    def gate_columns(self):
        return [c for c in self.columns if c.kind == GATE]

    def contact_columns(self):
        return [c for c in self.columns if c.kind == CONTACT]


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


def _needs_own_pad(column):
    return column.n is not None or column.p is not None


def place(name, order, template, ports=()):
    """Give every gate, contact and empty column its track"""
    ports = set(ports)
    if not order.chains:
        raise PlaceError(f"{name}: the order has no gate column")
    for chain in order.chains:
        for column in chain:
            if column.n is None and column.p is None:
                raise PlaceError(f"{name}: a gate column has neither an N nor a P finger")
        for left, right in zip(chain, chain[1:]):
            for row, a, b in (("N", left.n and right.n and left.n_right, right.n_left),
                              ("P", left.p and right.p and left.p_right, right.p_left)):
                if a and a != b:
                    raise PlaceError(f"{name}: {row} diffusion {a} meets {b} with no break")
    counts, gates = _terminal_counts(order)
    tracks = []

    for chain_index, chain in enumerate(order.chains):
        if not chain:
            raise PlaceError(f"{name}: chain {chain_index} is empty")

        # Break track between chains
        if chain_index > 0:
            for _ in range(template.diffusion.break_tracks):
                tracks.append(Column(0, 0.0, EMPTY, chain=chain_index))

        first = chain[0]
        tracks.append(Column(0, 0.0, CONTACT, first.n_left if first.n else None,
                             first.p_left if first.p else None, chain=chain_index))

        for position, column in enumerate(chain):
            tracks.append(Column(0, 0.0, GATE, gate=column, chain=chain_index))
            if position == len(chain) - 1:
                break
            after = chain[position + 1]

            # Shared nodes on each row
            n_shared = column.n_right if (column.n and after.n) else None
            p_shared = column.p_right if (column.p and after.p) else None
            n_end = column.n_right if (column.n and not after.n) else None
            p_end = column.p_right if (column.p and not after.p) else None
            n_start = after.n_left if (after.n and not column.n) else None
            p_start = after.p_left if (after.p and not column.p) else None

            n_contact = n_end or n_start or (
                n_shared if _needs_contact(n_shared, 2, counts, gates, ports) else None)
            p_contact = p_end or p_start or (
                p_shared if _needs_contact(p_shared, 2, counts, gates, ports) else None)
            if n_contact or p_contact:
                tracks.append(Column(0, 0.0, CONTACT, n_contact, p_contact, chain=chain_index))
            elif column.split and _needs_own_pad(after) or after.split and _needs_own_pad(column):
                # Split column beside a series gate: both pad rows are taken, so
                # the neighbour's pad needs a free track between them
                tracks.append(Column(0, 0.0, EMPTY, n_shared, p_shared, chain=chain_index))

        last = chain[-1]
        tracks.append(Column(0, 0.0, CONTACT, last.n_right if last.n else None,
                             last.p_right if last.p else None, chain=chain_index))

    # Coordinates, outer contact columns moved inward
    pitch = template.tracks.vertical_pitch
    width = template.snap(len(tracks) * pitch)
    inset = template.diffusion.outer_contact_inset
    for index, column in enumerate(tracks):
        column.track = index
        column.x = template.track_x(index)
        if column.kind == CONTACT and index == 0:
            column.x = template.snap(column.x + inset)
        elif column.kind == CONTACT and index == len(tracks) - 1:
            column.x = template.snap(column.x - inset)

    return Placement(name=name, width=width, columns=tracks, ports=tuple(sorted(ports)),
                     breaks=order.breaks)
