"""Cell functions of edge-triggered cells"""

import pytest

from everyfinger import function, verilog

FLOP = """family = "dfxtp"
drive = 1
ports = ["CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"]
function = "Q = D"
clocked_on = "CLK"
"""


def cell_file(tmp_path, text, name="evft__dfxtp_1"):
    path = tmp_path / "cells" / f"{name}.toml"
    path.parent.mkdir(exist_ok=True)
    path.write_text(text)
    return path


def test_flop_directions(tmp_path):
    cell = function.read_cell(cell_file(tmp_path, FLOP))
    print(f"{cell.name}: inputs {cell.inputs}, outputs {cell.outputs}, clocked on {cell.clocked_on}")
    assert cell.clocked_on == "CLK"
    assert cell.directions() == {"CLK": "input", "D": "input", "Q": "output"}


def test_combinational_cell_has_no_clock(tmp_path):
    text = FLOP.replace('clocked_on = "CLK"\n', "").replace('"CLK", ', "")
    assert function.read_cell(cell_file(tmp_path, text)).clocked_on is None


@pytest.mark.parametrize("clock, message", [
    ('"CLK_N"', "not a port of the cell"),
    ('"VPWR"', "cannot be the clock"),
    ('"!CLK"', "must name one input port"),
    ("1", "must name one input port"),
])
def test_bad_clock_fails(tmp_path, clock, message):
    path = cell_file(tmp_path, FLOP.replace('clocked_on = "CLK"', f"clocked_on = {clock}"))
    with pytest.raises(function.FunctionError, match=message):
        function.read_cell(path)


def test_clock_read_by_the_function_fails(tmp_path):
    path = cell_file(tmp_path, FLOP.replace('"Q = D"', '"Q = D & CLK"'))
    with pytest.raises(function.FunctionError, match="unknown port CLK"):
        function.read_cell(path)
    # Without a port list the ports come from the function, so the clock must be caught apart
    bare = "\n".join(line for line in FLOP.splitlines() if not line.startswith(("family", "ports")))
    path = cell_file(tmp_path, bare.replace('"Q = D"', '"Q = D & CLK"'))
    with pytest.raises(function.FunctionError, match="also read by the function"):
        function.read_cell(path)


def test_verilog_writer_refuses_a_flop(tmp_path):
    path = cell_file(tmp_path, FLOP)
    with pytest.raises(verilog.VerilogError, match="no Verilog model yet"):
        verilog.write_verilog([path], tmp_path / "cells.v")


def test_characteriser_refuses_a_flop(tmp_path, monkeypatch):
    from everyfinger.characterise import CharacteriseError, run

    monkeypatch.setattr(run, "area", lambda path, name: 1.0)
    with pytest.raises(CharacteriseError, match="is clocked on CLK, and edge-triggered cells are not characterised"):
        run.characterise([cell_file(tmp_path, FLOP)], [], tmp_path / "build", "/opt/pdk", "evft")
