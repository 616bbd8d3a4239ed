"""Data passed between the stages"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    line: int = 0
    instance: str = ""


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple
    source: str = ""
    trims: tuple = ()


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str
    drain: str
    gate: str
    source: str
    w: float


@dataclass(frozen=True)
class GateColumn:
    n: Finger | None = None
    p: Finger | None = None
    n_left: str | None = None
    n_right: str | None = None
    p_left: str | None = None
    p_right: str | None = None

    @property
    def n_gate(self):
        return self.n.gate if self.n else None

    @property
    def p_gate(self):
        return self.p.gate if self.p else None

    @property
    def split(self):
        return self.n is not None and self.p is not None and self.n.gate != self.p.gate


def row_gaps(chain, row):
    """Gaps of one row ("n" or "p") inside a chain: (first gap column, column after the gap,
    net on the left, net on the right) for every run of columns without a finger in that row
    that has a finger of that row on both sides; a gap at a row end has one side only"""
    found = []
    last = None
    for index, column in enumerate(chain):
        if getattr(column, row) is None:
            continue
        if last is not None and index > last + 1:
            found.append((last + 1, index, getattr(chain[last], f"{row}_right"),
                          getattr(column, f"{row}_left")))
        last = index
    return found


@dataclass
class Order:
    chains: list = field(default_factory=list)
    # False where the search ran out of nodes and kept the best order found so far
    complete: bool = True

    @property
    def gap_breaks(self):
        """Row gaps inside a chain between two different nets, each a diffusion break"""
        return sum(1 for chain in self.chains for row in ("n", "p")
                   for _, _, left, right in row_gaps(chain, row) if left != right)

    @property
    def breaks(self):
        return max(len(self.chains) - 1, 0) + self.gap_breaks

    @property
    def columns(self):
        return [column for chain in self.chains for column in chain]
