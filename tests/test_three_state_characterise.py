"""Characterisation of three-state outputs"""

import math
from pathlib import Path

import numpy as np
import pytest

from everyfinger import function, verilog
from everyfinger.characterise import CharacteriseError, arcs, deck, liberty, measure, setup

VDD = 1.8
TT = setup.Corner("tt", "tt", 1.8, 25.0, "evft__tt_025C_1v80")
SLEWS = [0.01, 0.05, 0.2, 0.6, 1.5]
LOADS = [0.001, 0.01, 0.04, 0.1, 0.3]
GRID = setup.Grid(tuple(SLEWS), tuple(LOADS), 0.5, 25.0, (0.2, 0.1))
POINT = deck.Point(2, 3, 0.2, 0.1)
STEP_NS = 0.001


def make_cell(folder, name, text):
    path = Path(folder) / f"{name}.toml"
    path.write_text(f'function = "{text}"\n')
    return function.read_cell(path)


@pytest.fixture
def einvp(tmp_path):
    return make_cell(tmp_path, "evft__einvp_1", "Z = TE ? !A : z")


@pytest.fixture
def ebufn(tmp_path):
    return make_cell(tmp_path, "evft__ebufn_1", "Z = !TE_B ? A : z")


# Arcs

def test_einvp_arcs(einvp):
    found = {(arc.related, arc.kind, arc.side, arc.sense, arc.enabling, arc.driven) for arc in arcs.find_arcs(einvp)}
    assert found == {
        ("A", arcs.COMBINATIONAL, (("TE", 1),), arcs.NEGATIVE, 1, 0),
        ("TE", arcs.ENABLE, (("A", 0),), arcs.POSITIVE, 1, 1),
        ("TE", arcs.DISABLE, (("A", 0),), arcs.NEGATIVE, 1, 1),
        ("TE", arcs.ENABLE, (("A", 1),), arcs.POSITIVE, 1, 0),
        ("TE", arcs.DISABLE, (("A", 1),), arcs.NEGATIVE, 1, 0),
    }
    assert arcs.three_state_condition(einvp, "Z") == "!TE"
    assert arcs.floating_states(einvp) == [("Z", {"A": 0, "TE": 0}), ("Z", {"A": 1, "TE": 0})]


def test_ebufn_arcs(ebufn):
    enables = [arc for arc in arcs.find_arcs(ebufn) if arc.kind == arcs.ENABLE]
    assert {(arc.sense, arc.enabling, arc.driven) for arc in enables} == {(arcs.NEGATIVE, 0, 0), (arcs.NEGATIVE, 0, 1)}
    assert arcs.three_state_condition(ebufn, "Z") == "TE_B"
    assert [arc.label() for arc in arcs.find_arcs(ebufn)][:2] == ["A to Z with TE_B=0", "TE_B to Z enable with A=0"]


def test_driven_output_has_no_condition(tmp_path):
    cell = make_cell(tmp_path, "evft__inv_1", "Y = !A")
    assert arcs.three_state_condition(cell, "Y") is None
    assert arcs.floating_states(cell) == []


# Cell file

def grid_text(**changes):
    table = {"slews_ns": SLEWS, "loads_pf": LOADS, "nominal": [0.2, 0.1], "settle_ns": 0.5, "settle_ns_per_pf": 25}
    table.update(changes)
    return 'function = "Y = !A"\n\n[characterise]\n' + "".join(
        f"{key} = {value!r}\n" for key, value in table.items() if value is not None)


@pytest.mark.parametrize("key", ["pull_up_kohm", "pull_down_kohm"])
def test_disable_loads_are_gone(tmp_path, key):
    path = tmp_path / "cell.toml"
    path.write_text(grid_text(**{key: 40}))
    with pytest.raises(CharacteriseError, match=f"unknown key characterise.{key}"):
        setup.read_grid(path)


# Deck

def test_three_state_deck(einvp):
    text = deck.deck_text(einvp, "cell.spice", TT, arcs.find_arcs(einvp), arcs.states(einvp), GRID, "/pdk",
                          arcs.floating_states(einvp))
    assert "shold_z z zhold_z hold_z 0 swhold" in text and deck.HOLD_MODEL in text
    assert "wrdata offcap_z_A0_TE0.txt v(z) i(vzhold_z)" in text
    assert "wrdata offcap_z_A1_TE0.txt v(z) i(vzhold_z)" in text

    # Each disable arc holds Z a tenth of the swing from its driven rail, at one load a slew
    assert text.count("alter rload_z = 1\n") == 10
    assert text.count("alter @vzload_z[pwl] = [ 0 1.62 1 1.62 ]") == 5
    assert text.count("alter @vzload_z[pwl] = [ 0 0.18 1 0.18 ]") == 5
    assert text.count("v(te) v(z) i(vzload_z) i(vte)") == 10
    index = next(index for index, arc in enumerate(arcs.find_arcs(einvp)) if arc.kind == arcs.DISABLE)
    assert [f"arc{index}_{row}_3.txt" in text for row in range(5)] == [True] * 5
    assert f"arc{index}_2_2.txt" not in text

    # The other arcs keep the supply current and every point
    assert text.count("v(a) v(z) i(vvdd) i(va)") == 25
    assert text.count("v(te) v(z) i(vvdd) i(vte)") == 50
    assert deck.disable_stop(POINT, GRID) == pytest.approx(0.05 + POINT.ramp + 0.5)


def test_plain_output_has_no_hold_switch(tmp_path):
    inverter = make_cell(tmp_path, "evft__inv_1", "Y = !A")
    text = deck.deck_text(inverter, "cell.spice", TT, arcs.find_arcs(inverter), arcs.states(inverter), GRID, "/pdk")
    assert text.count("wrdata arc0_") == 25
    for part in ("shold_", "rload_", "vzload_", deck.HOLD_MODEL):
        assert part not in text


def test_held_levels(einvp):
    high, low = (arcs.Arc("TE", "Z", arcs.NEGATIVE, (("A", 1 - driven),), arcs.DISABLE, 1, driven)
                 for driven in (1, 0))
    assert deck.held_level(high, 1.6) == pytest.approx(1.44)
    assert deck.held_level(low, 1.6) == pytest.approx(0.16)


def test_enabling_edge_starts_from_the_settled_disabled_driver(einvp):
    moved = deck.after_hold(POINT)
    assert moved.first_edge() == pytest.approx(deck.LEAD_NS + deck.RELEASE_NS)
    assert moved.stop(GRID) - moved.first_edge() == pytest.approx(POINT.stop(GRID) - POINT.first_edge())

    # The operating point has TE low and Z held at the other rail, and the hold opens 0.2 ns before the edge
    text = deck.deck_text(einvp, "cell.spice", TT, arcs.find_arcs(einvp), arcs.states(einvp), GRID, "/pdk",
                          arcs.floating_states(einvp))
    enables = [(index, arc) for index, arc in enumerate(arcs.find_arcs(einvp)) if arc.kind == arcs.ENABLE]
    assert len(enables) == 2
    for index, arc in enables:
        block = text[:text.index(f"wrdata {deck.wave_name(index, POINT)} ")]
        block = block[block.rindex("destroy all"):]
        other = VDD * (1 - arc.driven)
        assert "alter @vhold_z[pwl] = [ 0n 1 0.05n 1 0.051n 0 ]" in block
        assert f"alter @vzhold_z[pwl] = [ 0 {other:g} 1 {other:g} ]" in block
        ramp_end = 0.25 + POINT.ramp
        assert f"alter @vte[pwl] = [ 0n 0 0.25n 0 {ramp_end:.9g}n 1.8 " in block
    assert text.count("alter @vhold_z[pwl] = [ 0n 1 0.05n 1 0.051n 0 ]") == 2 * len(GRID.points)


# Disable delay

def disable_arc(driven, enabling=1):
    sense = arcs.NEGATIVE if enabling else arcs.POSITIVE
    return arcs.Arc("TE", "Z", sense, (("A", 1 - driven),), arcs.DISABLE, enabling, driven)


def disable_waves(path, arc, tau_ns=0.05, enabled_ma=0.5, kick=0.0, rest=0.0, held=None, stop=None):
    """Z held near its driven rail, and the current into it decaying with tau_ns from the enable's middle.

    kick adds a share of the enabled current that rises and decays with the same time constant, as the
    enable's overlap capacitance gives, and rest is the share left at the end."""
    stop = stop or deck.disable_stop(POINT, GRID)
    time = np.arange(math.ceil(stop / STEP_NS) + 1) * STEP_NS
    ramp = POINT.ramp
    levels = [VDD, 0] if arc.enabling else [0, VDD]
    source = np.interp(time, [0.05, 0.05 + ramp], levels)
    middle = 0.05 + ramp / 2
    after = np.clip(time - middle, 0, None) / tau_ns
    share = rest + (1 - rest) * np.exp(-after) + kick * after * np.exp(1 - after)
    sign = 1 if arc.driven else -1
    current = sign * enabled_ma * 1e-3 * share
    level = deck.held_level(arc, VDD) if held is None else held
    output = np.full_like(time, level)
    zeros = np.zeros_like(time)
    np.savetxt(path, np.column_stack([time * measure.NS, source, output, current, zeros]), fmt="%.12e")
    return path


def turn_off(path, arc, stop=None):
    stop = stop or deck.disable_stop(POINT, GRID)
    return measure.disable_point(path, arc, POINT, VDD, deck.held_level(arc, VDD), stop)


@pytest.mark.parametrize("driven, enabling", [(0, 1), (1, 1), (0, 0), (1, 0)])
def test_disable_delay_is_the_fall_to_a_tenth_of_the_current(tmp_path, driven, enabling):
    arc = disable_arc(driven, enabling)
    delay = turn_off(disable_waves(tmp_path / "arc.txt", arc), arc)
    assert delay == pytest.approx(0.05 * math.log(10), abs=0.002)


def test_overlap_kick_delays_the_turn_off(tmp_path):
    arc = disable_arc(1)
    plain = turn_off(disable_waves(tmp_path / "plain.txt", arc), arc)
    kicked = turn_off(disable_waves(tmp_path / "kicked.txt", arc, kick=1.5), arc)
    assert kicked > plain + 0.02


@pytest.mark.parametrize("rest, passes", [(0.0099, True), (0.0101, False)])
def test_current_must_die_away_by_the_end(tmp_path, rest, passes):
    arc = disable_arc(0)
    path = disable_waves(tmp_path / "arc.txt", arc, rest=rest)
    if passes:
        assert turn_off(path, arc) > 0
        return
    with pytest.raises(CharacteriseError, match="-5.051 uA at the end of the window against -500 uA before the "
                                                "edge, more than 1% of it"):
        turn_off(path, arc)


@pytest.mark.parametrize("offset, passes", [(0.0179, True), (0.0181, False)])
def test_z_must_be_held(tmp_path, offset, passes):
    arc = disable_arc(0)
    path = disable_waves(tmp_path / "arc.txt", arc, held=deck.held_level(arc, VDD) + offset)
    if passes:
        assert turn_off(path, arc) > 0
        return
    with pytest.raises(CharacteriseError, match="not held at 0.18 V"):
        turn_off(path, arc)


@pytest.mark.parametrize("driven", [0, 1])
def test_current_against_the_driven_level_is_refused(tmp_path, driven):
    arc = disable_arc(driven)
    path = disable_waves(tmp_path / "arc.txt", disable_arc(1 - driven), held=deck.held_level(arc, VDD))
    with pytest.raises(CharacteriseError, match="the enabled output drives no current"):
        turn_off(path, arc)


def test_no_current_is_refused(tmp_path):
    arc = disable_arc(1)
    with pytest.raises(CharacteriseError, match="drives no current into Z"):
        turn_off(disable_waves(tmp_path / "arc.txt", arc, enabled_ma=0.0), arc)


def test_disable_stopped_early(tmp_path):
    arc = disable_arc(0)
    stop = deck.disable_stop(POINT, GRID)
    path = disable_waves(tmp_path / "arc.txt", arc, stop=stop - 0.1)
    with pytest.raises(CharacteriseError, match="ngspice stopped"):
        turn_off(path, arc, stop)


def test_garbled_disable_waves(tmp_path):
    arc = disable_arc(0)
    path = disable_waves(tmp_path / "arc.txt", arc)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacteriseError, match="not a number"):
        turn_off(path, arc)


# Off-state capacitance

def sweep_waves(path, rise_pf, fall_pf, swing=VDD, stop=None):
    (rise_start, fall_start), (_, end) = deck.sweep_times()
    stop = stop or end
    time = np.arange(round(stop / STEP_NS) + 1) * STEP_NS
    output = np.interp(time, [rise_start, rise_start + deck.SWEEP_NS, fall_start, fall_start + deck.SWEEP_NS],
                       [0, swing, swing, 0])
    slope = np.gradient(output, time * measure.NS)
    capacitance = np.where(time < fall_start, rise_pf, fall_pf) * measure.PF

    # The sweep source's branch current is the negative of the current into the output
    current = -capacitance * slope
    np.savetxt(path, np.column_stack([time * measure.NS, output, current]), fmt="%.12e")
    return path


@pytest.mark.parametrize("rise, fall", [(0.020, 0.025), (0.025, 0.020)])
def test_off_capacitance_keeps_both_sweeps(tmp_path, rise, fall):
    found = measure.off_capacitance(sweep_waves(tmp_path / "cap.txt", rise, fall), VDD, deck.sweep_times())
    assert found == pytest.approx((rise, fall), rel=1e-3)


@pytest.mark.parametrize("changes, message", [
    ({"swing": VDD * 0.985}, "the output moves 1.773 V on a sweep of 1.8 V"),
    ({"rise_pf": -0.02}, "a sweep gives no capacitance"),
    ({"stop": 3.0}, "ngspice stopped at 3 ns"),
])
def test_bad_off_capacitance(tmp_path, changes, message):
    arguments = {"rise_pf": 0.02, "fall_pf": 0.02, **changes}
    path = sweep_waves(tmp_path / "cap.txt", **arguments)
    with pytest.raises(CharacteriseError, match=message):
        measure.off_capacitance(path, VDD, deck.sweep_times())


def test_off_capacitance_of_a_missing_file(tmp_path):
    with pytest.raises(CharacteriseError, match="ngspice wrote no"):
        measure.off_capacitance(tmp_path / "none.txt", VDD, deck.sweep_times())


# Liberty

def three_state_cell():
    table = [[0.1 + 0.01 * row + 0.001 * column for column in range(5)] for row in range(5)]
    combinational = {"related": "A", "sense": arcs.NEGATIVE}
    for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_rise", "energy_fall"):
        combinational[key] = table
    enable = {"related": "TE", "sense": arcs.POSITIVE, "type": arcs.ENABLE,
              "delay_rise": table, "delay_fall": table, "slew_rise": table, "slew_fall": table}
    disable = {"related": "TE", "sense": arcs.NEGATIVE, "type": arcs.DISABLE,
               "delay_rise": [[1.0 + value for value in row] for row in table],
               "delay_fall": [[2.0 + value for value in row] for row in table]}
    power = [{"related": "TE", "when": "!A", "rise": table, "fall": table}]
    return {"name": "evft__einvp_1", "area": 5.0, "slews": SLEWS, "loads": LOADS, "nominal": [0.2, 0.1],
            "max_transition": 1.5, "max_capacitance": 0.3, "leakage": [("!A&!TE", 0.01)],
            "inputs": [{"name": "A", "rise_capacitance": 0.002, "fall_capacitance": 0.002},
                       {"name": "TE", "rise_capacitance": 0.003, "fall_capacitance": 0.003}],
            "outputs": [{"name": "Z", "function": "!A", "arcs": [combinational], "three_state": "!TE",
                         "capacitance": 0.0218, "three_state_arcs": [enable, disable],
                         "three_state_power": power}]}


def test_three_state_liberty(tmp_path):
    path = liberty.write_library(tmp_path / "evft__tt_025C_1v80.lib", TT, [three_state_cell()])
    pin = liberty.cell_group(path, "evft__einvp_1").one("pin", "Z")
    assert pin.attributes["three_state"] == ["!TE"]
    assert pin.attributes["capacitance"] == ["0.0218"]
    types = [timing.attributes["timing_type"][0] for timing in pin.all("timing")]
    assert types == ["combinational", arcs.ENABLE, arcs.DISABLE]
    disable = pin.all("timing")[2]
    assert disable.one("rise_transition").arguments == ["scalar"]
    assert liberty.interpolate(disable.one("cell_fall"), 0.01, 0.3) == pytest.approx(2.104)
    assert [group.attributes.get("when") for group in pin.all("internal_power")] == [None, ["!A"]]
    assert liberty.driven_function(function.parse_function("Z = TE ? !A : z", ("A", "TE", "Z"), "x")[0].expression) \
        == "!A"


def test_specify_six_delays(tmp_path, einvp):
    path = liberty.write_library(tmp_path / "evft__tt_025C_1v80.lib", TT, [three_state_cell()])
    delays = dict(((related, output), values) for related, output, values in verilog.specify_delays(einvp, path,
                                                                                                  (0.01, 0.001)))
    assert delays[("A", "Z")] == pytest.approx((0.1, 0.1))

    # 01, 10, 0z, z1, 1z, z0: enable tables for driven edges, disable tables into high impedance
    assert delays[("TE", "Z")] == pytest.approx((0.1, 0.1, 1.1, 0.1, 2.1, 0.1))


def test_specify_refuses_a_lone_disable_arc(tmp_path, einvp):
    cell = three_state_cell()
    cell["outputs"][0]["three_state_arcs"] = cell["outputs"][0]["three_state_arcs"][1:]
    path = liberty.write_library(tmp_path / "evft__tt_025C_1v80.lib", TT, [cell])
    with pytest.raises(verilog.VerilogError, match="which make no specify path"):
        verilog.specify_delays(einvp, path, (0.2, 0.1))


# Slowest data state

@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_merge_keeps_the_slower_delay_in_both_orders(first, second):
    from everyfinger.characterise import run
    merged = run.merge_slower({(0, 0): first, (0, 1): 0.2}, {(0, 0): second, (0, 1): 0.1})
    assert merged == {(0, 0): 0.5, (0, 1): 0.2}
    fast = measure.Edge(delay=first, slew=0.1, energy=0.0, charge=0.0)
    slow = measure.Edge(delay=second, slew=0.2, energy=0.0, charge=0.0)
    assert run.merge_slower({(0, 0): fast}, {(0, 0): slow})[(0, 0)].delay == 0.5
    assert run.merge_slower({}, {(0, 0): fast}) == {(0, 0): fast}
