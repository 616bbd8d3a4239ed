"""Least break count tests"""

import itertools
import random
import time
from pathlib import Path

import pytest

from everyfinger import fold, netlist, template
from everyfinger.minimum import MinimumError, least_breaks
from everyfinger.model import Finger

CASES = Path(__file__).resolve().parent / "cases"
RULES = template.load()
KINDS = ("nmos", "pmos")


def finger(kind, gate, drain, source, index=0):
    return Finger(device=f"X{kind[0].upper()}{gate}", index=index, kind=kind, drain=drain, gate=gate,
                  source=source, w=0.42)


def case(name):
    return fold.fold(netlist.read(CASES / f"{name}.sp", RULES), RULES)


def scan(columns):
    """Breaks of one column sequence, each column an (N, P) pair of (left, right) nets or None"""
    count = 0
    opens = [None, None]
    for column in columns:
        if any(side and opens[row] not in (None, side[0]) for row, side in enumerate(column)):
            count += 1
            opens = [None, None]
        for row, side in enumerate(column):
            if side:
                opens[row] = side[1]
    return count


def trace(fingers, plan):
    """Breaks of a written order, each column an (N, P) pair of (device.index, left net) or None"""
    named = {f"{item.device}.{item.index}": item for item in fingers}
    columns = []
    for column in plan:
        sides = []
        for kind, place in zip(KINDS, column):
            if place is None:
                sides.append(None)
                continue
            name, left = place
            placed = named.pop(name)
            assert placed.kind == kind and left in (placed.drain, placed.source), name
            sides.append((left, placed.source if left == placed.drain else placed.drain))
        columns.append(sides)
    assert not named, f"fingers left out of the order: {sorted(named)}"
    return scan(columns)


def exhaustive(fingers):
    """Least count by trying every pairing, every column order and every orientation"""
    rows = [[(item.source, item.drain) for item in fingers if item.kind == kind] for kind in KINDS]
    width = max(map(len, rows))
    padded = [row + [None] * (width - len(row)) for row in rows]
    best = width
    for n_order in set(itertools.permutations(padded[0])):
        for p_order in set(itertools.permutations(padded[1])):
            pairs = list(zip(n_order, p_order))
            if (None, None) in pairs:
                continue
            choices = [[(side, side[::-1]) if side else (None,) for side in pair] for pair in pairs]
            for flips in itertools.product(*(itertools.product(*choice) for choice in choices)):
                best = min(best, scan(flips))
    return best


# A0, S_B over S, S over S_B, A1, then the S_B inverter
MUX2I_ORDER = [
    (("XN0.0", "VGND"), ("XP0.0", "VPWR")),
    (("XN1.0", "n0"), ("XP1.0", "p0")),
    (("XN3.0", "Y"), ("XP3.0", "Y")),
    (("XN2.0", "n1"), ("XP2.0", "p1")),
    (("XN4.0", "VGND"), ("XP4.0", "VPWR")),
]


def test_mux2i_split_order():
    fingers = case("mux2i")
    assert trace(fingers, MUX2I_ORDER) == 0
    assert least_breaks(fingers) == 0


# P row of three chained fingers, VPWR Y VPWR Y
P_CHAIN = [finger("pmos", "A", "Y", "VPWR"), finger("pmos", "B", "Y", "VPWR"), finger("pmos", "C", "Y", "VPWR")]
P_PLAN = [("XPA.0", "VPWR"), ("XPB.0", "Y"), ("XPC.0", "VPWR")]
SERIES = [finger("nmos", "A", "m", "VGND"), finger("nmos", "B", "Y", "m")]
UNRELATED = [finger("nmos", "A", "b", "a"), finger("nmos", "B", "d", "c")]


@pytest.mark.parametrize("fingers, n_plan, count", [
    # N runs VGND m, then m again after the gap, so the strip joins: 0
    (SERIES, [("XNA.0", "VGND"), None, ("XNB.0", "m")], 0),
    # N runs a b, then c after the gap, so column 3 breaks: 1
    (UNRELATED, [("XNA.0", "a"), None, ("XNB.0", "c")], 1),
    # The lone N finger has no N finger before or after its gaps: 0
    ([finger("nmos", "A", "Y", "VGND")], [None, ("XNA.0", "VGND"), None], 0),
])
def test_gaps(fingers, n_plan, count):
    fingers = fingers + P_CHAIN
    assert trace(fingers, list(zip(n_plan, P_PLAN))) == count
    assert least_breaks(fingers) == count


def test_one_break_serves_both_rows():
    # Each row holds two parts with no net in common, and P breaks only between VPWR Y VPWR and e f g.
    # N runs a b, a gap, then c d in that same column, so the one break serves both rows: 1, not 2.
    fingers = UNRELATED + P_CHAIN[:2] + [finger("pmos", "E", "f", "e"), finger("pmos", "F", "g", "f")]
    plan = [(("XNA.0", "a"), ("XPA.0", "VPWR")), (None, ("XPB.0", "Y")),
            (("XNB.0", "c"), ("XPE.0", "e")), (None, ("XPF.0", "f"))]
    assert trace(fingers, plan) == 1
    assert least_breaks(fingers) == 1


def test_no_fingers():
    assert least_breaks([]) == 0


@pytest.mark.parametrize("long_kind, short_kind", [("nmos", "pmos"), ("pmos", "nmos")])
def test_column_limit(long_kind, short_kind):
    short = [finger(short_kind, "A", "Y", "S")]
    long = [finger(long_kind, "A", "Y", "S", index) for index in range(9)]
    with pytest.raises(MinimumError, match="^brute force takes at most 8 columns, not 9$"):
        least_breaks(long + short)

    # Eight alternating fingers join end to end
    assert least_breaks(long[:8] + short) == 0


def test_unknown_kind():
    with pytest.raises(MinimumError, match="XNA.0 has unknown kind 'nokit'"):
        least_breaks([finger("nokit", "A", "Y", "VGND")])


def test_state_limit():
    with pytest.raises(MinimumError, match="state limit of 5 reached"):
        least_breaks(case("mux2i"), state_limit=5)


def random_fingers(rng):
    fingers = []
    for kind, nets in (("nmos", ("VGND", "a", "b", "Y")), ("pmos", ("VPWR", "a", "c", "Y"))):
        for index in range(rng.randint(0, 4)):
            fingers.append(finger(kind, rng.choice("ABC"), rng.choice(nets), rng.choice(nets), index))
    return fingers


def test_matches_exhaustive_count():
    rng = random.Random(130)
    unequal = 0
    for trial in range(40):
        fingers = random_fingers(rng)
        rows = [sum(item.kind == kind for item in fingers) for kind in KINDS]
        unequal += rows[0] != rows[1]
        expected = exhaustive(fingers) if fingers else 0
        print(f"trial {trial}: rows {rows}, least {expected}")
        assert least_breaks(fingers) == expected
    assert unequal >= 10


# One-row columns of the new netlists, each order written with its one-row columns
ROW_END_ORDER = [(("XN0.0", "VGND"), ("XP0.0", "VPWR")), (None, ("XP0.1", "Y"))]
GAP_JOIN_ORDER = [
    (("XN0.0", "Y"), ("XP0.0", "VPWR")),
    (None, ("XP0.1", "Y")),
    (("XN1.0", "n1"), ("XP1.0", "VPWR")),
    (None, ("XP1.1", "Y")),
]
GAP_BREAK_ORDER = [
    (("XN0.0", "I0"), ("XP0.0", "VPWR")),
    (None, ("XP1.0", "p1")),
    (("XN1.0", "I1"), ("XP2.0", "I2")),
    (None, ("XP2.1", "Z2")),
]


@pytest.mark.parametrize("name, order, count", [
    # A over A, then the second P finger over nothing at the row end: 0
    ("rowend", ROW_END_ORDER, 0),
    # N runs Y n1, waits one column under the second A finger, then n1 VGND under B: 0.
    # The gap is allowed, not forced, because it could as well sit at the row end.
    ("gapjoin", GAP_JOIN_ORDER, 0),
    # Neither row has a net in common between its two parts, so each needs a break, and P can break
    # only between the stack and the pass gate. N runs I0 Z0, a gap, then I1 Z1 in that column: 1.
    ("gapbreak", GAP_BREAK_ORDER, 1),
])
def test_one_row_cases(name, order, count):
    fingers = case(name)
    assert trace(fingers, order) == count
    assert least_breaks(fingers) == count


def test_every_case():
    zero = {"dlxtp", "mux2", "mux2i", "xnor2"}
    for path in sorted(CASES.glob("*.sp")):
        fingers = case(path.stem)
        start = time.perf_counter()
        count = least_breaks(fingers)
        columns = max(sum(item.kind == kind for item in fingers) for kind in KINDS)
        print(f"{path.stem}: {columns} columns, least {count}, {time.perf_counter() - start:.2f} s")
        if path.stem in zero:
            assert count == 0, path.stem
