"""Column placement"""

import pytest

from everyfinger import template as rule_table
from everyfinger.model import Finger, GateColumn, Order
from everyfinger.place import (BREAK, CONTACT, EMPTY, GATE, NODE, PAD_NEIGHBOUR, WIDTH_STEP, _full_runs,
                               PlaceError, place)

T = rule_table.load()
PITCH = T.columns.pitch
SITE = T.row.site_width
LOW, HIGH = T.middle.poly_contact_rows
PORTS = ("A", "A0", "B", "C", "CLK", "CLK_B", "D", "S", "S_B", "TE", "TE_B", "Y",
         "VGND", "VNB", "VPB", "VPWR")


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


def layout(placement):
    return [(c.kind, c.n_net, c.p_net) for c in placement.columns]


def kinds(placement):
    return [c.kind for c in placement.columns]


def inverter(gate="A", out="Y", flip=False, wn=None, wp=None):
    n = ("VGND", gate, out) if not flip else (out, gate, "VGND")
    p = ("VPWR", gate, out) if not flip else (out, gate, "VPWR")
    return column(n, p, wn, wp)


def pad_faults(placement):
    """Licons of different nets in one row on gates one contacted pitch apart (poly.2)"""
    licons = {(slot, bar.row): bar.net for bar in placement.bars for slot in bar.licons}
    return [(slot, row) for (slot, row), net in licons.items()
            if licons.get((slot + 2, row)) not in (None, net)]


def check_bars(placement):
    """Every gate half in one bar of its own net, and every bar with a licon on its gates"""
    gates = {c.slot: c.gate for c in placement.gate_columns()}
    for bar in placement.bars:
        assert bar.licons and set(bar.licons) <= set(bar.slots), bar
        for slot in bar.slots:
            gate = gates[slot]
            if gate.split:
                assert bar.net == (gate.n_gate if bar.row == LOW else gate.p_gate), bar
            else:
                assert bar.net == (gate.n_gate or gate.p_gate), bar
    for slot, gate in gates.items():
        rows = [bar.row for bar in placement.bars if slot in bar.slots]
        assert sorted(rows) == ([LOW, HIGH] if gate.split else rows) and len(rows) == (
            2 if gate.split else 1), (slot, rows)
    assert pad_faults(placement) == []


NAND2 = [column(("VGND", "A", "n1"), ("VPWR", "A", "Y")),
         column(("n1", "B", "Y"), ("Y", "B", "VPWR"))]
SERIES = [column(("VGND", "A", "n1"), ("VPWR", "A", "p1")),
          column(("n1", "B", "Y"), ("p1", "B", "Y"))]
DATA = column(("VGND", "D", "n1"), ("VPWR", "D", "p1"))
CLOCKED = column(("n1", "CLK", "Y"), ("p1", "CLK_B", "Y"))


def test_rule_table_values():
    assert PITCH == pytest.approx(0.23)
    assert T.derived.outer_contact_x == pytest.approx(SITE)
    assert T.derived.contact_half_width == pytest.approx(0.125)
    assert T.derived.break_pitches == 3
    assert T.derived.break_gap == pytest.approx(0.44)
    assert T.derived.break_gap >= T.rule("difftap.3") + T.raw["yield"]["margin"]


@pytest.mark.parametrize("gates", [1, 2, 3, 4])
def test_chain_of_g_gates_takes_g_plus_two_sites(gates):
    chain = [inverter(flip=index % 2 == 1) for index in range(gates)]
    placement = place("inv", Order([chain]), T, ports=PORTS)
    print(f"{gates} gates: {placement.width:.3f} um")
    assert placement.width == pytest.approx((gates + 2) * SITE)
    assert kinds(placement) == [CONTACT] + [GATE, CONTACT] * gates

    # Check contacts on the site edges and gates on the pin tracks between them
    for c in placement.columns:
        assert c.x == pytest.approx(c.slot * PITCH)
        assert c.slot % 2 == (1 if c.kind == GATE else 0)
    first, last = placement.columns[0], placement.columns[-1]
    assert first.x == pytest.approx(T.derived.outer_contact_x)
    assert placement.width - last.x == pytest.approx(T.derived.outer_contact_x)
    assert first.x - T.derived.contact_half_width >= T.diffusion.side_clearance


def test_inv_4_bar_carries_two_licons():
    placement = place("inv_4", Order([[inverter(), inverter(flip=True)]]), T, ports=PORTS)
    assert layout(placement) == [
        (CONTACT, "VGND", "VPWR"), (GATE, None, None), (CONTACT, "Y", "Y"), (GATE, None, None),
        (CONTACT, "VGND", "VPWR")]
    [bar] = placement.bars
    assert (bar.net, bar.slots, bar.licons) == ("A", (3, 5), (3, 5))
    check_bars(placement)


@pytest.mark.parametrize("count", [2, 3])
def test_break_parts_contacts_by_three_pitches(count):
    chains = [[inverter()] for _ in range(count)]
    order = Order(chains)
    placement = place("chains", order, T, ports=PORTS)
    empty = [c for c in placement.columns if c.kind == EMPTY]
    assert len(empty) == order.breaks * (T.derived.break_pitches - 1) == 2 * (count - 1)
    assert {c.reason for c in empty} == {BREAK}
    assert placement.breaks == count - 1

    # Check that the contact columns on either side of a break are 0.69 um apart
    contacts = [c for c in placement.columns if c.kind == CONTACT]
    for before, after in zip(contacts[1::2], contacts[2::2]):
        assert after.chain == before.chain + 1
        assert after.x - before.x == pytest.approx(T.derived.break_pitches * PITCH)
        assert after.x - before.x - 2 * T.derived.contact_half_width == pytest.approx(
            T.derived.break_gap)

    # Round up to whole sites: 2 gates and a break are 3 + 2 + 1.5 sites
    last = placement.columns[-1]
    assert placement.width == pytest.approx(-(-(last.slot + 2) // 2) * SITE)
    print(f"{count} chains: {placement.width / SITE:.0f} sites")


def test_nand2_series_node_keeps_its_slot():
    """n1 joins only the two N fingers, but the P side between them is Y"""
    placement = place("nand2", Order([NAND2]), T, ports=PORTS)
    assert layout(placement) == [
        (CONTACT, "VGND", "VPWR"), (GATE, None, None), (CONTACT, "n1", "Y"), (GATE, None, None),
        (CONTACT, "Y", "VPWR")]
    middle = placement.columns[2]
    assert (middle.n_contact, middle.p_contact) == (False, True)
    assert placement.width == pytest.approx(4 * SITE)

    # Neighbouring gates take both rows
    assert sorted(bar.row for bar in placement.bars) == [LOW, HIGH]
    check_bars(placement)


def test_series_on_both_rows_leaves_an_uncontacted_slot():
    placement = place("series", Order([SERIES]), T, ports=PORTS)
    assert layout(placement) == [
        (CONTACT, "VGND", "VPWR"), (GATE, None, None), (NODE, "n1", "p1"), (GATE, None, None),
        (CONTACT, "Y", "Y")]
    gates = placement.gate_columns()
    assert gates[1].x - gates[0].x == pytest.approx(SITE)
    assert placement.width == pytest.approx(4 * SITE)
    check_bars(placement)


@pytest.mark.parametrize("extra, ports, expect", [
    ([], PORTS + ("n1",), (True, False)),
    ([], PORTS + ("p1",), (False, True)),
    ([[inverter("n1")]], PORTS, (True, False)),
    ([[column(("VGND", "A", "n1"))]], PORTS, (True, False)),
    ([[column(p=("VPWR", "A", "p1"))]], PORTS, (False, True)),
], ids=["n1 port", "p1 port", "n1 gate net", "n1 third finger", "p1 third finger"])
def test_shared_node_that_needs_a_contact(extra, ports, expect):
    placement = place("series", Order([SERIES] + extra), T, ports=ports)
    middle = placement.columns[2]
    assert (middle.kind, middle.n_net, middle.p_net) == (CONTACT, "n1", "p1")
    assert (middle.n_contact, middle.p_contact) == expect


@pytest.mark.parametrize("narrow", ["left", "right"])
def test_width_step_leaves_a_half_site(narrow):
    """A narrow finger's endcap would be 0.03 um from the wide strip (poly.4)"""
    small, wide = T.min_w("nmos"), T.max_w("nmos")
    widths = (small, wide) if narrow == "left" else (wide, small)
    chain = [inverter("A", "B", flip=True, wn=widths[0]), inverter("B", "Y", wn=widths[1])]
    placement = place("step", Order([chain]), T, ports=PORTS)
    print(layout(placement))
    slots = {c.slot: c for c in placement.columns}
    gates = placement.gate_columns()
    assert gates[1].slot - gates[0].slot == 3

    # Check that the node sits beside the narrow finger and the empty slot beside the wide one
    near = gates[0].slot + 1 if narrow == "left" else gates[1].slot - 1
    far = gates[0].slot + 2 if narrow == "left" else gates[1].slot - 2
    assert (slots[near].kind, slots[near].n_net, slots[near].p_net) == (CONTACT, "VGND", "VPWR")
    assert (slots[far].kind, slots[far].reason) == (EMPTY, WIDTH_STEP)

    # Check that the following columns leave their parity and the width rounds up
    assert gates[1].slot % 2 == 0
    assert placement.width == pytest.approx(5 * SITE)
    check_bars(placement)


def test_width_steps_facing_opposite_ways_take_one_node_column_each():
    chain = [inverter("A", "B", flip=True, wn=T.min_w("nmos"), wp=T.max_w("pmos")),
             inverter("B", "Y", wn=T.max_w("nmos"), wp=T.min_w("pmos"))]
    placement = place("cross", Order([chain]), T, ports=PORTS)
    assert layout(placement)[2:4] == [(CONTACT, "VGND", None), (CONTACT, None, "VPWR")]


def test_equal_widths_need_no_step():
    chain = [inverter("A", "B", flip=True, wn=T.max_w("nmos")),
             inverter("B", "Y", wn=T.max_w("nmos"))]
    placement = place("even", Order([chain]), T, ports=PORTS)
    assert EMPTY not in kinds(placement)


@pytest.mark.parametrize("chain", [[DATA, CLOCKED], [
    column(("Y", "CLK", "n1"), ("Y", "CLK_B", "p1")),
    column(("n1", "D", "VGND"), ("p1", "D", "VPWR"))]], ids=["split right", "split left"])
def test_lone_gate_beside_split_column_of_other_nets(chain):
    """Both pad rows of the split column are taken, so the lone gate's pad needs room"""
    placement = place("clocked", Order([chain]), T, ports=PORTS)
    empty = [c for c in placement.columns if c.kind == EMPTY]
    assert [c.reason for c in empty] == [PAD_NEIGHBOUR]
    gates = placement.gate_columns()
    assert gates[1].x - gates[0].x == pytest.approx(3 * PITCH)
    assert placement.width == pytest.approx(5 * SITE)
    check_bars(placement)


@pytest.mark.parametrize("half", ["nmos", "pmos"])
def test_gate_with_one_half_beside_split_column_takes_its_own_pad(half):
    """A lone N or P finger needs a pad as a whole gate does, and room for it beside the split"""
    split = column(("VGND", "CLK", "n1"), ("VPWR", "CLK_B", "p1"))
    lone = column(n=("n1", "D", "Y")) if half == "nmos" else column(p=("p1", "D", "Y"))
    placement = place("lone", Order([[split, lone]]), T, ports=PORTS)
    print(layout(placement))
    assert [c.reason for c in placement.columns if c.kind == EMPTY] == [PAD_NEIGHBOUR]
    assert [bar.licons for bar in placement.bars if bar.net == "D"] == [
        (placement.gate_columns()[1].slot,)]
    check_bars(placement)


def test_gate_run_beside_split_column_puts_its_licons_away():
    """A run of data gates needs no half site: its licons stand on the gates away from the split"""
    split = column(("VGND", "TE", "n1"), ("VPWR", "TE_B", "p1"))
    data = [column(("n1", "A", "Y"), ("p1", "A", "Y")),
            column(("Y", "A", "n1"), ("Y", "A", "p1")),
            column(("n1", "A", "Y"), ("p1", "A", "Y"))]
    placement = place("run", Order([[split] + data]), T, ports=PORTS)
    assert EMPTY not in kinds(placement)
    [bar] = [bar for bar in placement.bars if bar.net == "A"]
    assert bar.licons == (bar.slots[1], bar.slots[2])
    check_bars(placement)


def test_gate_beside_split_column_of_its_own_net_joins_its_bar():
    split = column(("VGND", "TE", "n1"), ("VPWR", "TE_B", "p1"))
    enable = column(("n1", "TE", "Y"), ("p1", "TE", "Y"))
    placement = place("joined", Order([[split, enable]]), T, ports=PORTS)
    assert EMPTY not in kinds(placement)
    bars = {(bar.net, bar.row): bar.slots for bar in placement.bars}
    assert bars[("TE", LOW)] == (3, 5)
    check_bars(placement)


def test_two_split_columns_of_crossed_nets_are_parted():
    first = column(("VGND", "CLK", "n1"), ("VPWR", "CLK_B", "p1"))
    second = column(("n1", "CLK_B", "Y"), ("p1", "CLK", "Y"))
    placement = place("split", Order([[first, second]]), T, ports=PORTS)
    assert [c.reason for c in placement.columns if c.kind == EMPTY] == [PAD_NEIGHBOUR]
    check_bars(placement)


def test_crossed_split_columns_in_a_mux_are_parted():
    """A0, S_B over S, S over S_B, A1: each split pad faces a pad of another net"""
    chain = [column(("VGND", "A0", "n0"), ("VPWR", "A0", "p0")),
             column(("n0", "S_B", "Y"), ("p0", "S", "Y")),
             column(("Y", "S", "n1"), ("Y", "S_B", "p1")),
             column(("n1", "A1", "VGND"), ("p1", "A1", "VPWR"))]
    placement = place("mux2i", Order([chain]), T, ports=PORTS + ("A1",))
    reasons = [c.reason for c in placement.columns if c.kind == EMPTY]
    print(f"mux2i split order: {len(reasons)} empty half sites, {placement.slots} half sites")
    assert reasons == [PAD_NEIGHBOUR] * 3
    gates = placement.gate_columns()
    assert [b.slot - a.slot for a, b in zip(gates, gates[1:])] == [3, 3, 3]
    check_bars(placement)


def test_gate_beside_split_column_whose_bar_takes_its_licon_away():
    """A0's pad stands on row 7 beside S's bar, whose licon sits on the next gate"""
    chain = [column(("VGND", "A0", "n0"), ("VPWR", "A0", "p0")),
             column(("n0", "S_B", "Y"), ("p0", "S", "Y")),
             column(("Y", "S", "VGND"), ("Y", "S", "VPWR"))]
    placement = place("away", Order([chain]), T, ports=PORTS)
    print(layout(placement), [(bar.net, bar.row, bar.licons) for bar in placement.bars])
    assert EMPTY not in kinds(placement)
    [s_bar] = [bar for bar in placement.bars if bar.net == "S"]
    assert (s_bar.row, s_bar.slots, s_bar.licons) == (HIGH, (5, 7), (7,))
    check_bars(placement)


def test_split_columns_of_one_pair_share_bars():
    chain = [column(("VGND", "TE", "n1"), ("VPWR", "TE_B", "p1")),
             column(("n1", "TE", "VGND"), ("p1", "TE_B", "VPWR")),
             column(("VGND", "TE", "n1"), ("VPWR", "TE_B", "p1"))]
    placement = place("enables", Order([chain]), T, ports=PORTS + ("n1", "p1"))
    assert EMPTY not in kinds(placement)
    bars = sorted((bar.net, bar.row, bar.slots, len(bar.licons)) for bar in placement.bars)
    assert bars == [("TE", LOW, (3, 5, 7), 2), ("TE_B", HIGH, (3, 5, 7), 2)]
    check_bars(placement)


def test_pad_check_finds_crossed_pads():
    """The test's own check of poly.2 between pads"""
    placement = place("series", Order([SERIES]), T, ports=PORTS)
    bars = placement.bars
    assert pad_faults(placement) == []
    placement.bars = [type(bar)(bar.net, LOW, bar.slots, bar.licons) for bar in bars]
    assert pad_faults(placement) == [(3, LOW)]


def test_empty_chain_fails():
    with pytest.raises(PlaceError, match="chain 1 is empty"):
        place("broken", Order([[inverter()], []]), T, ports=PORTS)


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


@pytest.mark.parametrize("half", ["nmos", "pmos"])
def test_gate_with_one_half_joins_the_run_of_its_net(half):
    """Whole gate columns of one net, one of them with a single half, share a run and so a contact row"""
    whole = column(("VGND", "A", "n1"), ("VPWR", "A", "Y"))
    lone = column(n=("n1", "A", "Y")) if half == "nmos" else column(p=("Y", "A", "p1"))
    other = column(("Y", "B", "n2"), ("p1", "B", "VPWR"))
    runs = _full_runs([whole, lone, other])
    print(f"runs of A A B with the second {half} only: {runs}")
    assert runs == [[0, 1], [2]]


def test_gaps_inside_a_chain_pass_the_check():
    """A one-row column may stand between two fingers of either net; only neighbours must share"""
    for right in ("n1", "Y"):
        chain = [column(("VGND", "A", "n1"), ("VPWR", "A", "p1")), column(p=("p1", "C", "p2")),
                 column((right, "B", "VGND" if right == "Y" else "Y"), ("p2", "B", "Y"))]
        placement = place("gap", Order([chain]), T, ports=PORTS)
        print(f"N gap between n1 and {right}: {placement.breaks} breaks")


@pytest.mark.parametrize("row", ["N", "P"])
def test_neighbours_on_different_nets_fail(row):
    n_net, p_net = ("n2", "p1") if row == "N" else ("n1", "p2")
    chain = [column(("VGND", "A", "n1"), ("VPWR", "A", "p1")),
             column((n_net, "B", "Y"), (p_net, "B", "Y"))]
    with pytest.raises(PlaceError, match=f"{row} diffusion") as refused:
        place("garbled", Order([chain]), T, ports=PORTS)
    print(refused.value)


def gap_chain(resume, wide=None):
    """A over A, a P finger alone on C, then B over B whose N finger starts on resume"""
    return [column(("VGND", "A", "n1"), ("VPWR", "A", "p1"), wn=wide),
            column(p=("p1", "C", "p2")),
            column((resume, "B", "Y" if resume == "n1" else "n1"), ("p2", "B", "Y"))]


def test_row_gap_between_two_nets_takes_a_half_site():
    joined = place("joined", Order([gap_chain("n1")]), T, ports=PORTS)
    parted = place("parted", Order([gap_chain("Y")]), T, ports=PORTS)
    print(f"N gap joined: {joined.slots} half sites, parted: {parted.slots}")
    # The width rounds up to whole sites, so one half site more is one site more here
    assert parted.columns[-1].slot == joined.columns[-1].slot + 1
    assert parted.slots == joined.slots + 2
    assert [c.reason for c in parted.columns if c.kind == EMPTY] == [BREAK]
    assert parted.notes == [f"empty half site at x = {6 * PITCH:.3f} um: {BREAK}"]

    # Check that the N contact columns stand 0.69 um apart, for 0.44 um of diffusion spacing
    n_contacts = [c for c in parted.columns if c.n_net and c.kind != GATE]
    pairs = [(a.slot, b.slot) for a, b in zip(n_contacts, n_contacts[1:]) if b.slot - a.slot > 2]
    assert pairs == [(4, 4 + T.derived.break_pitches)]

    # Check that the resuming N node and the P node share the column after the half site
    assert [(c.kind, c.n_net, c.p_net) for c in parted.columns if c.slot in (6, 7, 8)] == [
        (EMPTY, None, None), (CONTACT, "Y", "p2"), (GATE, None, None)]
    check_bars(parted)


def test_row_gap_between_equal_nets_runs_the_strip_on():
    placement = place("joined", Order([gap_chain("n1", wide=T.max_w("nmos"))]), T, ports=PORTS)
    print(layout(placement), placement.joins)
    assert EMPTY not in kinds(placement)
    [join] = placement.joins
    assert (join.kind, join.net, join.slots, join.w) == ("nmos", "n1", (4, 6), T.min_w("nmos"))

    # Leave n1 without licons, as it joins only the two N fingers
    assert [(c.n_net, c.n_contact) for c in placement.columns if c.slot in join.slots] == [
        ("n1", False), ("n1", False)]


def test_joined_gap_keeps_licons_on_both_sides():
    placement = place("joined", Order([gap_chain("n1")]), T, ports=PORTS + ("n1",))
    print(layout(placement))
    assert [(c.kind, c.n_net, c.n_contact) for c in placement.columns if c.slot in (4, 6)] == [
        (CONTACT, "n1", True), (CONTACT, "n1", True)]


def test_long_gap_between_two_nets_needs_no_half_site():
    chain = gap_chain("Y")
    chain.insert(2, column(p=("p2", "D", "p3")))
    chain[3] = column(("Y", "B", "n1"), ("p3", "B", "Y"))
    placement = place("long", Order([chain]), T, ports=PORTS)
    print(layout(placement))
    assert EMPTY not in kinds(placement)
    assert placement.joins == []


def test_row_end_gap_is_drawn_as_before():
    chain = [inverter(wp=T.max_w("pmos")), column(p=("Y", "A", "VPWR"), wp=T.max_w("pmos"))]
    placement = place("row end", Order([chain]), T, ports=PORTS)
    print(layout(placement))
    assert layout(placement) == [
        (CONTACT, "VGND", "VPWR"), (GATE, None, None), (CONTACT, "Y", "Y"), (GATE, None, None),
        (CONTACT, None, "VPWR")]
    assert placement.joins == [] and placement.breaks == 0
    assert placement.width == pytest.approx(4 * SITE)


def test_gap_break_shares_a_half_site_with_a_pad_neighbour():
    """A lone P gate beside a split column needs room anyway; that half site also parts the N row"""
    chain = [column(("VGND", "CLK", "n1"), ("VPWR", "CLK_B", "p1")),
             column(p=("p1", "D", "p2")),
             column(("Y", "A", "VGND"), ("p2", "A", "Y"))]
    placement = place("shared", Order([chain]), T, ports=PORTS)
    reasons = [c.reason for c in placement.columns if c.kind == EMPTY]
    print(layout(placement), reasons)
    assert reasons == [BREAK]
    n_contacts = [c.slot for c in placement.columns if c.n_net and c.kind != GATE]
    assert n_contacts == [2, 4, 7, 9]
    check_bars(placement)


def test_gaps_in_both_rows_share_a_half_site():
    """A P gap under B, then an N gap under C: the half site before C parts both rows"""
    chain = [column(("VGND", "A", "n1"), ("VPWR", "A", "p1")), column(n=("n1", "B", "n2")),
             column(p=("p2", "C", "p3")), column(("n3", "D", "Y"), ("p3", "D", "Y"))]
    placement = place("both", Order([chain]), T, ports=PORTS)
    print(layout(placement))
    gates = [c.slot for c in placement.gate_columns()]
    assert [b - a for a, b in zip(gates, gates[1:])] == [2, 3, 2]

    # Check that the half site holds B's N node and C's P node, and parts each row's contacts
    assert layout(placement)[4:6] == [(CONTACT, "n2", None), (CONTACT, None, "p2")]
    for row in ("n", "p"):
        contacts = [c.slot for c in placement.columns if getattr(c, f"{row}_net") and c.kind != GATE]
        assert max(b - a for a, b in zip(contacts, contacts[1:])) == T.derived.break_pitches


# A second licon stacked on the middle track of a lone gate's pad

MIDDLE = (LOW + HIGH) // 2


def stacks(placement):
    return {(bar.net, bar.row): bar.stacked for bar in placement.bars}


def test_lone_gate_stacks_its_pad():
    placement = place("inv_1", Order([[inverter()]]), T, ports=PORTS)
    [bar] = placement.bars
    print(f"inv_1: bar on row {bar.row}, licons {bar.licons}, stacked {bar.stacked}")
    assert bar.licons == bar.stacked == (3,)
    assert bar.contacts == 2


def test_split_halves_never_stack():
    split = column(("VGND", "TE", "Y"), ("VPWR", "TE_B", "Y"))
    placement = place("split_1", Order([[split]]), T, ports=PORTS)
    assert sorted(stacks(placement).items()) == [(("TE", LOW), ()), (("TE_B", HIGH), ())]


@pytest.mark.parametrize("flip", [False, True], ids=["A then B", "B then A"])
def test_lone_gates_of_two_nets_side_by_side_keep_one_licon(flip):
    """A pad over rows 5 and 6 would come 0.19 um from the row-7 pad 0.46 um away (L1)"""
    chain = [column(("VGND", "A", "n1"), ("VPWR", "A", "p1")),
             column(("n1", "B", "Y"), ("p1", "B", "Y"))]
    if flip:
        chain = [column(("VGND", "B", "n1"), ("VPWR", "B", "p1")),
                 column(("n1", "A", "Y"), ("p1", "A", "Y"))]
    placement = place("pair", Order([chain]), T, ports=PORTS)
    rows = sorted((bar.row, bar.net) for bar in placement.bars)
    print(f"pair: {rows}, stacked {stacks(placement)}")
    assert EMPTY not in kinds(placement)
    assert [row for row, _ in rows] == [LOW, HIGH]
    assert all(stacked == () for stacked in stacks(placement).values())
    check_bars(placement)


def test_lone_gates_parted_by_a_half_site_both_stack():
    """A width step parts the two gates, so their pads stand 0.69 um apart"""
    chain = [column(("VGND", "A", "n1"), ("VPWR", "A", "p1"), wn=T.max_w("nmos")),
             column(("n1", "B", "Y"), ("p1", "B", "Y"))]
    placement = place("parted", Order([chain]), T, ports=PORTS)
    assert [c.reason for c in placement.columns if c.kind == EMPTY] == [WIDTH_STEP]
    assert all(len(bar.stacked) == 1 for bar in placement.bars), stacks(placement)

