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
GRID = setup.Grid(tuple(SLEWS), tuple(LOADS), 0.5, 25.0, (0.2, 0.1), (40.0, 80.0))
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


# Disable loads

def grid_text(**changes):
    table = {"slews_ns": SLEWS, "loads_pf": LOADS, "nominal": [0.2, 0.1], "settle_ns": 0.5, "settle_ns_per_pf": 25}
    table.update(changes)
    return 'function = "Y = !A"\n\n[characterise]\n' + "".join(
        f"{key} = {value!r}\n" for key, value in table.items() if value is not None)


def test_disable_loads(tmp_path):
    path = tmp_path / "cell.toml"
    path.write_text(grid_text(pull_up_kohm=40, pull_down_kohm=80.5))
    assert setup.read_grid(path).disable_load_kohm == (40.0, 80.5)
    path.write_text(grid_text())
    assert setup.read_grid(path).disable_load_kohm is None


@pytest.mark.parametrize("changes", [{"pull_up_kohm": 40}, {"pull_down_kohm": 80},
                                     {"pull_up_kohm": 0, "pull_down_kohm": 80},
                                     {"pull_up_kohm": 40, "pull_down_kohm": "80"}])
def test_bad_disable_loads(tmp_path, changes):
    path = tmp_path / "cell.toml"
    path.write_text(grid_text(**changes))
    with pytest.raises(CharacteriseError, match="must both be positive numbers"):
        setup.read_grid(path)


# Deck

def test_three_state_deck(einvp):
    text = deck.deck_text(einvp, "cell.spice", TT, arcs.find_arcs(einvp), arcs.states(einvp), GRID, "/pdk",
                          arcs.floating_states(einvp))
    assert "shold_z z zhold_z hold_z 0 swhold" in text and deck.HOLD_MODEL in text
    assert text.count("alter rload_z = 40000") == 25 and text.count("alter rload_z = 80000") == 25
    assert "wrdata offcap_z_A0_TE0.txt v(z) i(vzhold_z)" in text
    assert "wrdata offcap_z_A1_TE0.txt v(z) i(vzhold_z)" in text

    # The disable transient of a low output ends one R C past its edge
    stop = deck.disable_stop(POINT, GRID, 40.0)
    assert stop == pytest.approx(0.05 + POINT.ramp + 0.5 + 40.0 * (0.1 + deck.OWN_PF))


def test_three_state_deck_needs_disable_loads(einvp):
    grid = setup.Grid(tuple(SLEWS), tuple(LOADS), 0.5, 25.0, (0.2, 0.1))
    with pytest.raises(CharacteriseError, match="sets no characterise.disable_load_kohm"):
        deck.deck_text(einvp, "cell.spice", TT, arcs.find_arcs(einvp), arcs.states(einvp), grid, "/pdk")


def test_enabling_edge_comes_after_the_pull():
    moved = deck.after_pull(POINT)
    start, end = deck.pull_window(POINT)
    assert end - start == pytest.approx(deck.PULL_TAUS * deck.PULL_KOHM * (POINT.load + deck.OWN_PF))
    assert moved.first_edge() == pytest.approx(end + deck.RELEASE_NS)
    assert moved.stop(GRID) - moved.first_edge() == pytest.approx(POINT.stop(GRID) - POINT.first_edge())


# Disable delay

def disable_waves(path, rest, tau_ns, kick=0.0, stop=None, rising_enable=False):
    """An output resting at rest that decays towards the other rail with tau_ns from the input's middle"""
    stop = stop or deck.disable_stop(POINT, GRID, 40.0)
    time = np.arange(math.ceil(stop / STEP_NS) + 1) * STEP_NS
    ramp = POINT.ramp
    levels = [0, VDD] if rising_enable else [VDD, 0]
    source = np.interp(time, [0.05, 0.05 + ramp], levels)
    middle = 0.05 + ramp / 2
    other = VDD if rest < VDD / 2 else 0.0
    start = rest + kick
    output = np.where(time < middle, rest, other + (start - other) * np.exp(-(time - middle) / tau_ns))
    zeros = np.zeros_like(time)
    np.savetxt(path, np.column_stack([time * measure.NS, source, output, zeros, zeros]), fmt="%.12e")
    return path


def disable_arc(driven, enabling=1):
    sense = arcs.NEGATIVE if enabling else arcs.POSITIVE
    return arcs.Arc("TE", "Z", sense, (("A", 1 - driven),), arcs.DISABLE, enabling, driven)


@pytest.mark.parametrize("driven, rest", [(0, 0.02), (1, VDD - 0.02)])
def test_disable_delay_from_the_rest_level(tmp_path, driven, rest):
    path = disable_waves(tmp_path / "arc.txt", rest, 2.0)
    delay = measure.disable_point(path, disable_arc(driven), POINT, GRID, VDD, deck.disable_stop(POINT, GRID, 40.0))

    # A tenth of the swing from where it rested, towards a rail a whole swing from there
    expected = 2.0 * math.log((VDD - 0.02) / (VDD - 0.02 - 0.1 * VDD))
    assert delay == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("share, passes", [(0.0499, True), (0.0501, False)])
def test_disable_rest_limit(tmp_path, share, passes):
    path = disable_waves(tmp_path / "arc.txt", share * VDD, 2.0)
    stop = deck.disable_stop(POINT, GRID, 40.0)
    if passes:
        assert measure.disable_point(path, disable_arc(0), POINT, GRID, VDD, stop) > 0
        return
    with pytest.raises(CharacteriseError, match="rests at 0.09018 V against its disable load"):
        measure.disable_point(path, disable_arc(0), POINT, GRID, VDD, stop)


def test_disable_without_change(tmp_path):
    path = disable_waves(tmp_path / "arc.txt", 0.0, 1000.0)
    with pytest.raises(CharacteriseError, match="does not pass 0.18 V"):
        measure.disable_point(path, disable_arc(0), POINT, GRID, VDD, deck.disable_stop(POINT, GRID, 40.0))


def test_disable_stopped_early(tmp_path):
    stop = deck.disable_stop(POINT, GRID, 40.0)
    path = disable_waves(tmp_path / "arc.txt", 0.0, 2.0, stop=stop - 0.1)
    with pytest.raises(CharacteriseError, match="ngspice stopped"):
        measure.disable_point(path, disable_arc(0), POINT, GRID, VDD, stop)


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
