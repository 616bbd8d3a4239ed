"""Cell synthesis"""

import shutil
from pathlib import Path

import pytest

from everyfinger import euler, fold, function, netlist, route, synth
from everyfinger import template as rule_table

T = rule_table.load()
ROOT = Path(__file__).resolve().parent.parent


def root_with(tmp_path, name, text=None):
    """A project root whose cells/ holds one cell file, copied from the library or given as text"""
    cells = tmp_path / "cells"
    cells.mkdir(exist_ok=True)
    path = cells / f"{name}.toml"
    if text is None:
        shutil.copy(ROOT / "cells" / f"{name}.toml", path)
    else:
        path.write_text(text)
    return tmp_path


@pytest.mark.parametrize("name, ports", [("evf16__tap_2", "VGND VPWR"), ("evf16__fill_1", "VGND VNB VPB VPWR")])
def test_supply_cell_schematics(tmp_path, name, ports):
    """The tap ties its wells to the rails inside the cell, so only the fill keeps VNB and VPB"""
    root = root_with(tmp_path, name)
    print(f"synthesising {name}")
    synth.synth_cell(name, root, root / "build", T)
    lines = (root / "build" / "schematic" / f"{name}.spice").read_text().splitlines()
    print(*lines, sep="\n")
    assert lines[1:] == [f".subckt {name} {ports}", ".ends"]
    assert function.read_cell(root / "cells" / f"{name}.toml").ports == tuple(ports.split())


def test_tap_may_name_its_rails(tmp_path):
    root = root_with(tmp_path, "evft__tap_2", 'kind = "tap"\nsites = 2\nports = ["VPWR", "VGND"]\n')
    synth.synth_cell("evft__tap_2", root, root / "build", T)
    text = (root / "build" / "schematic" / "evft__tap_2.spice").read_text()
    assert ".subckt evft__tap_2 VGND VPWR\n" in text


TAP = 'kind = "tap"\nsites = 2\n'


@pytest.mark.parametrize("text, message", [
    (TAP + 'ports = ["A", "VGND", "VPWR"]\n', "a tap cell has only supplies, not A"),
    (TAP + 'ports = ["VGND", "VPB", "VPWR"]\n', "the ports of a tap cell are VGND VPWR, not VGND VPB VPWR"),
    (TAP + 'ports = ["VGND", "VNB", "VPB", "VPWR"]\n', "are VGND VPWR, not VGND VNB VPB VPWR"),
    (TAP + 'ports = ["VPWR"]\n', "are VGND VPWR, not VPWR$"),
    (TAP + 'ports = "VGND VPWR"\n', "ports must be a list of port names"),
    (TAP + 'ports = []\n', "ports must be a list of port names"),
    (TAP + 'ports = ["VGND", 1]\n', "ports must be a list of port names"),
    (TAP + 'ports = ["VGND", "VPWR", "VGND"]\n', "ports lists a port twice"),
    (TAP + 'ports = ["VGND", "VPWR"\n', "not valid TOML"),
], ids=["signal", "one well", "both wells", "one rail", "string", "empty", "number", "twice", "garbled"])
def test_bad_tap_ports_fail(tmp_path, text, message):
    root = root_with(tmp_path, "evft__tap_2", text)
    path = root / "cells" / "evft__tap_2.toml"
    with pytest.raises(function.FunctionError, match=message) as caught:
        function.read_cell(path)
    print(f"read_cell: {caught.value}")

    # Synthesis refuses the file before it writes anything
    with pytest.raises((function.FunctionError, synth.SynthError), match=message):
        synth.synth_cell("evft__tap_2", root, root / "build", T)
    assert not (root / "build").exists()


def test_missing_tap_file_fails(tmp_path):
    with pytest.raises(function.FunctionError, match="cannot read the cell file"):
        function.read_cell(tmp_path / "cells" / "evft__tap_2.toml")
    with pytest.raises(synth.SynthError, match="no cell file"):
        synth.synth_cell("evft__tap_2", tmp_path, tmp_path / "build", T)


def test_an_order_that_cannot_route_gives_way_to_the_next():
    # The sixth-ranked order of the drive-1 mux2i leaves net S unroutable
    subckt = netlist.read(ROOT / "tests" / "cases" / "mux2i.sp", T)
    ranked = euler.rank("mux2i", fold.fold(subckt, T), T, subckt.ports)
    with pytest.raises(route.RouteError, match="net S cannot be routed"):
        route.route(ranked[5].placement, T)
    chosen, _, failures, stage, rank = synth.route_first("mux2i", [ranked[5], ranked[0]], T)
    print(f"mux2i: rank 1 failed with {failures[0][2]}")
    assert chosen is ranked[0] and stage == synth.MARGIN and rank == (2, 2)
    assert [(rank, stage) for rank, stage, _ in failures] == [(1, synth.MARGIN)]


def test_no_routable_order_names_the_first_failure():
    subckt = netlist.read(ROOT / "tests" / "cases" / "mux2i.sp", T)
    ranked = euler.rank("mux2i", fold.fold(subckt, T), T, subckt.ports)
    with pytest.raises(synth.SynthError, match="none of the first 1 of 1 ranked orders routes; "
                                               "rank 1: mux2i: net S"):
        synth.route_first("mux2i", [ranked[5]], T)


def test_an_order_past_the_tries_is_not_routed():
    # With one try, a routable order ranked second is never reached
    subckt = netlist.read(ROOT / "tests" / "cases" / "mux2i.sp", T)
    ranked = euler.rank("mux2i", fold.fold(subckt, T), T, subckt.ports)
    with pytest.raises(synth.SynthError, match="none of the first 1 of 2 ranked orders routes"):
        synth.route_first("mux2i", [ranked[5], ranked[0]], T, tries=1)
    chosen, _, _, _, _ = synth.route_first("mux2i", [ranked[5], ranked[0]], T, tries=2)
    assert chosen is ranked[0]
