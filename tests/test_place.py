"""Column placement"""

import pytest

from everyfinger import template as rule_table
from everyfinger.model import Finger, GateColumn, Order
from everyfinger.place import CONTACT, EMPTY, GATE, PlaceError, place

T = rule_table.load()
PITCH = T.tracks.vertical_pitch
PORTS = ("A", "B", "CLK", "CLK_B", "D", "Y", "VGND", "VNB", "VPB", "VPWR")


def column(n=None, p=None):
    """Gate column from the (left, gate, right) nets of each half"""
    def finger(kind, half):
        left, gate, right = half
        return Finger(f"X{kind[0]}_{gate}_{left}_{right}", 0, kind, right, gate, left,
                      T.min_w(kind))
    return GateColumn(n=finger("nmos", n) if n else None, p=finger("pmos", p) if p else None,
                      n_left=n[0] if n else None, n_right=n[2] if n else None,
                      p_left=p[0] if p else None, p_right=p[2] if p else None)


def layout(placement):
    return [(c.kind, c.n_net, c.p_net) for c in placement.columns]


INV_4 = [column(("VGND", "A", "Y"), ("VPWR", "A", "Y")),
         column(("Y", "A", "VGND"), ("Y", "A", "VPWR")),
         column(("VGND", "A", "Y"), ("VPWR", "A", "Y"))]
NAND2 = [column(("VGND", "A", "n1"), ("VPWR", "A", "Y")),
         column(("n1", "B", "Y"), ("Y", "B", "VPWR"))]
SERIES = [column(("VGND", "A", "n1"), ("VPWR", "A", "p1")),
          column(("n1", "B", "Y"), ("p1", "B", "Y"))]
DATA = column(("VGND", "D", "n1"), ("VPWR", "D", "p1"))
CLOCKED = column(("n1", "CLK", "Y"), ("p1", "CLK_B", "Y"))


def test_rule_table_values():
    assert T.derived.outer_contact_x == pytest.approx(0.275)
    assert T.diffusion.side_clearance == pytest.approx(0.15)
    assert T.diffusion.outer_contact_inset == pytest.approx(0.045)
    assert T.diffusion.break_tracks == 1
    assert PITCH == pytest.approx(0.46)


def test_inv_4():
    placement = place("inv_4", Order([INV_4]), T, ports=PORTS)
    assert layout(placement) == [
        (CONTACT, "VGND", "VPWR"), (GATE, None, None), (CONTACT, "Y", "Y"), (GATE, None, None),
        (CONTACT, "VGND", "VPWR"), (GATE, None, None), (CONTACT, "Y", "Y")]
    assert placement.width == pytest.approx(7 * PITCH)
    assert [c.track for c in placement.columns] == list(range(7))
    assert [c.gate for c in placement.gate_columns()] == INV_4

    # Check the outer contacts inset from both sides, the rest on their tracks
    first, *inner, last = placement.columns
    assert first.x == pytest.approx(T.derived.outer_contact_x)
    assert placement.width - last.x == pytest.approx(T.derived.outer_contact_x)
    assert first.x == pytest.approx(T.track_x(0) + T.diffusion.outer_contact_inset)
    for c in inner:
        assert c.x == pytest.approx(T.track_x(c.track))


@pytest.mark.parametrize("count", [2, 3])
def test_one_empty_track_per_break(count):
    chains = [[column(("VGND", "A", "Y"), ("VPWR", "A", "Y"))] for _ in range(count)]
    order = Order(chains)
    placement = place("chains", order, T, ports=PORTS)
    kinds = [c.kind for c in placement.columns]
    assert kinds.count(EMPTY) == order.breaks * T.diffusion.break_tracks == count - 1
    assert kinds == ([CONTACT, GATE, CONTACT] + [EMPTY]) * (count - 1) + [CONTACT, GATE, CONTACT]
    assert placement.breaks == count - 1
    assert placement.width == pytest.approx(len(kinds) * PITCH)

    # Check that diffusion stops at the break and its contacts stay on their tracks
    for index, c in enumerate(placement.columns):
        if c.kind != EMPTY:
            continue
        before, after = placement.columns[index - 1], placement.columns[index + 1]
        assert (c.n_net, c.p_net) == (None, None)
        assert before.chain + 1 == after.chain
        assert before.x == pytest.approx(T.track_x(before.track))
        assert after.x == pytest.approx(T.track_x(after.track))
        assert after.x - before.x == pytest.approx((1 + T.diffusion.break_tracks) * PITCH)


def test_nand2_series_node_needs_no_n_contact():
    """n1 joins only the two N fingers, but the P side between them is Y"""
    placement = place("nand2", Order([NAND2]), T, ports=PORTS)
    assert layout(placement) == [
        (CONTACT, "VGND", "VPWR"), (GATE, None, None), (CONTACT, None, "Y"), (GATE, None, None),
        (CONTACT, "Y", "VPWR")]
    assert placement.width == pytest.approx(5 * PITCH)


def test_series_on_both_rows_packs_gates():
    placement = place("series", Order([SERIES]), T, ports=PORTS)
    assert layout(placement) == [
        (CONTACT, "VGND", "VPWR"), (GATE, None, None), (GATE, None, None), (CONTACT, "Y", "Y")]
    gates = placement.gate_columns()
    assert gates[1].x - gates[0].x == pytest.approx(PITCH)
    assert placement.width == pytest.approx(4 * PITCH)


@pytest.mark.parametrize("extra, ports, expect", [
    ([], PORTS + ("n1",), ("n1", None)),
    ([], PORTS + ("p1",), (None, "p1")),
    ([[column(("VGND", "n1", "Y"), ("VPWR", "n1", "Y"))]], PORTS, ("n1", None)),
    ([[column(("VGND", "A", "n1"))]], PORTS, ("n1", None)),
    ([[column(p=("VPWR", "A", "p1"))]], PORTS, (None, "p1")),
], ids=["n1 port", "p1 port", "n1 gate net", "n1 third finger", "p1 third finger"])
def test_shared_node_that_needs_a_contact(extra, ports, expect):
    placement = place("series", Order([SERIES] + extra), T, ports=ports)
    assert layout(placement)[:4] == [
        (CONTACT, "VGND", "VPWR"), (GATE, None, None), (CONTACT,) + expect, (GATE, None, None)]


@pytest.mark.parametrize("chain", [[DATA, CLOCKED], [
    column(("Y", "CLK", "n1"), ("Y", "CLK_B", "p1")),
    column(("n1", "D", "VGND"), ("p1", "D", "VPWR"))]], ids=["split right", "split left"])
def test_split_column_beside_series_gate(chain):
    """Both pad rows of the split column are taken, so the neighbour's pad needs a track"""
    placement = place("clocked", Order([chain]), T, ports=PORTS)
    kinds = [c.kind for c in placement.columns]
    assert kinds == [CONTACT, GATE, EMPTY, GATE, CONTACT]
    assert layout(placement)[2] == (EMPTY, "n1", "p1")
    assert placement.columns[3].x - placement.columns[1].x == pytest.approx(2 * PITCH)
    assert placement.width == pytest.approx(5 * PITCH)


@pytest.mark.parametrize("ports, expect", [
    (PORTS + ("n1",), ("n1", None)),
    (PORTS + ("p1",), (None, "p1")),
    (PORTS + ("n1", "p1"), ("n1", "p1")),
])
def test_split_column_with_contact_between(ports, expect):
    placement = place("clocked", Order([[DATA, CLOCKED]]), T, ports=ports)
    assert layout(placement) == [
        (CONTACT, "VGND", "VPWR"), (GATE, None, None), (CONTACT,) + expect, (GATE, None, None),
        (CONTACT, "Y", "Y")]


def test_two_split_columns_get_a_track_between():
    first = column(("VGND", "CLK", "n1"), ("VPWR", "CLK_B", "p1"))
    second = column(("n1", "CLK_B", "Y"), ("p1", "CLK", "Y"))
    placement = place("split", Order([[first, second]]), T, ports=PORTS)
    assert layout(placement)[2] == (EMPTY, "n1", "p1")


def test_empty_chain_fails():
    with pytest.raises(PlaceError, match="chain 1 is empty"):
        place("broken", Order([INV_4, []]), T, ports=PORTS)


def test_empty_order_fails():
    with pytest.raises(PlaceError):
        place("nothing", Order([]), T, ports=PORTS)


def test_column_without_fingers_fails():
    with pytest.raises(PlaceError):
        place("blank", Order([[GateColumn()]]), T, ports=PORTS)


def test_mismatched_shared_node_fails():
    chain = [column(("VGND", "A", "n1"), ("VPWR", "A", "Y")),
             column(("n2", "B", "Y"), ("Y", "B", "VPWR"))]
    with pytest.raises(PlaceError):
        place("garbled", Order([chain]), T, ports=PORTS)
