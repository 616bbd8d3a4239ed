"""Verilog models"""

import ast
import shutil
import subprocess
from pathlib import Path

import pytest

from everyfinger import cli, function, verilog

ROOT = Path(__file__).resolve().parent.parent

SIGNALS = {
    "evft__inv_1": ("Y = !A", None),
    "evft__einvp_1": ("Z = TE ? !A : z", ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"]),
    "evft__ebufn_1": ("Z = !TE_B ? A : z", None),
    "evft__mux2i_1": ("Y = !(S ? A1 : A0)", ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]),
}

TESTBENCH = """\
module bench;
    reg A, TE, S, A0, A1;
    wire Z, Y;
    evft__einvp_1 einvp (.A(A), .TE(TE), .Z(Z));
    evft__mux2i_1 mux (.A0(A0), .A1(A1), .S(S), .Y(Y));
    initial begin
        A = 0; TE = 0; A0 = 0; A1 = 1; S = 0;
        #1 $display("%b%b", Z, Y);
        TE = 1; S = 1;
        #1 $display("%b%b", Z, Y);
        A = 1; A1 = 0;
        #1 $display("%b%b", Z, Y);
    end
endmodule
"""


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, and the Verilog check needs it"
    return path


@pytest.fixture
def library(tmp_path):
    cells = tmp_path / "cells"
    netlists = tmp_path / "netlists"
    cells.mkdir()
    netlists.mkdir()
    (netlists / "inv.sp").write_text(
        "* inv family\n.subckt inv A VGND VNB VPB VPWR Y\n"
        "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
        "XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.ends\n")
    for name, (function, ports) in SIGNALS.items():
        text = f'function = "{function}"\n'
        if ports:
            text += f"ports = {ports!r}\n".replace("'", '"')
        if name == "evft__inv_1":
            text += 'family = "inv"\n'
        (cells / f"{name}.toml").write_text(text)
    (cells / "evft__tap_1.toml").write_text('kind = "tap"\n')
    return verilog.write_verilog(sorted(cells.glob("*.toml")), tmp_path / "evft.v")


def test_models(library):
    text = library.read_text()
    assert text.startswith("// evf16 functional models, written by evf verilog\n")
    assert "    A, TE, VGND, VNB, VPB, VPWR, Z\n" in text
    assert "    notif1 (Z, A, TE);" in text
    assert "    bufif0 (Z, A, TE_B);" in text
    assert "    assign Y = ~(S ? A1 : A0);" in text
    assert "module evft__tap_1 (" in text


def module(text, name):
    start = text.index(f"module {name} (")
    return text[start:text.index("endmodule", start)]


@pytest.mark.parametrize("name, supplies", [("evf16__tap_2", ["VGND", "VPWR"]),
                                            ("evf16__fill_1", ["VGND", "VNB", "VPB", "VPWR"])])
def test_supply_cell_models(tmp_path, name, supplies):
    """The tap's wells are tied inside it, so its model has the rails only; the fill keeps all four"""
    out = verilog.write_verilog([ROOT / "cells" / f"{name}.toml"], tmp_path / "evf16.v")
    text = module(out.read_text(), name)
    print(text)
    assert f"`ifdef USE_POWER_PINS\n    {', '.join(supplies)}\n`endif\n);" in text
    for port in function.SUPPLIES:
        declared = [f"    inout  {port};", f"    {verilog.SUPPLY_NETS[port]} {port};"]
        assert all((line in text) is (port in supplies) for line in declared), port

    # Compile with and without the power pins
    for define in ([], ["-DUSE_POWER_PINS"]):
        subprocess.run([tool("iverilog"), *define, "-o", "/dev/null", str(out)], check=True)


def test_tools_read_models(library, tmp_path):
    for define in ([], ["-DUSE_POWER_PINS"]):
        print("checking", library.name, *define)
        subprocess.run([tool("iverilog"), *define, "-o", "/dev/null", str(library)], check=True)
        script = f"read_verilog {' '.join(define)} {library}; hierarchy; check -assert"
        subprocess.run([tool("yosys"), "-q", "-p", script], check=True)

    # Simulate the three-state inverter and the mux
    bench = tmp_path / "bench.v"
    bench.write_text(TESTBENCH)
    subprocess.run([tool("iverilog"), "-o", str(tmp_path / "bench"), str(library), str(bench)], check=True)
    result = subprocess.run([tool("vvp"), "-n", str(tmp_path / "bench")],
                            check=True, capture_output=True, text=True)
    assert result.stdout.split() == ["z1", "10", "01"]


# Specify paths from a Liberty file

SLEWS = [0.01, 0.05, 0.2, 0.6, 1.5]
LOADS = [0.001, 0.01, 0.04, 0.1, 0.3]


def flat(value):
    return [[value] * len(LOADS) for _ in SLEWS]


def mux_liberty(folder, senses, first_type="combinational"):
    """Liberty of an inverting mux whose S has a timing group for each (sense, when, rise, fall) given"""
    from everyfinger.characterise import liberty, setup

    entries = [{"related": name, "sense": "negative_unate", "delay_rise": flat(0.1), "delay_fall": flat(0.1)}
               for name in ("A0", "A1")]
    entries += [{"related": "S", "sense": sense, "power_when": when, "delay_rise": flat(rise),
                 "delay_fall": flat(fall)} for (sense, when, rise, fall) in senses]
    for entry in entries:
        for key in ("slew_rise", "slew_fall", "energy_rise", "energy_fall"):
            entry[key] = flat(0.05)
    cell = {"name": "evft__mux2i_1", "area": 10.0, "slews": SLEWS, "loads": LOADS, "nominal": [0.2, 0.1],
            "max_transition": 1.5, "max_capacitance": 0.3, "leakage": [("!A0&!A1&!S", 0.5)],
            "inputs": [{"name": name, "rise_capacitance": 0.004, "fall_capacitance": 0.005}
                       for name in ("A0", "A1", "S")],
            "outputs": [{"name": "Y", "function": "!((S&A1)|(!S&A0))", "arcs": entries}]}
    path = liberty.write_library(Path(folder) / "evft__tt_025C_1v80.lib",
                                 setup.Corner("tt", "tt", 1.8, 25.0, "evft__tt_025C_1v80"), [cell])

    # Change the type of the first S group
    text = path.read_text()
    start = text.index('related_pin : "S" ;')
    changed = text[start:].replace("timing_type : combinational", f"timing_type : {first_type}", 1)
    path.write_text(text[:start] + changed)
    return path


def mux_cell(folder):
    path = Path(folder) / "evft__mux2i_1.toml"
    path.write_text(f'function = "{SIGNALS["evft__mux2i_1"][0]}"\n')
    return function.read_cell(path)


NEGATIVE = ("negative_unate", "!A0&A1")
POSITIVE = ("positive_unate", "A0&!A1")


@pytest.mark.parametrize("senses, expected", [
    ([(*NEGATIVE, 0.31, 0.22), (*POSITIVE, 0.25, 0.27)], (0.31, 0.27)),
    ([(*NEGATIVE, 0.25, 0.27), (*POSITIVE, 0.31, 0.22)], (0.31, 0.27)),
    ([(*NEGATIVE, 0.22, 0.31), (*POSITIVE, 0.27, 0.25)], (0.27, 0.31)),
    ([(*POSITIVE, 0.31, 0.22), (*NEGATIVE, 0.25, 0.27)], (0.31, 0.27)),
])
def test_select_path_takes_the_slower_sense(tmp_path, senses, expected):
    cell = mux_cell(tmp_path)
    path = mux_liberty(tmp_path, senses)
    delays = verilog.specify_delays(cell, path, (0.2, 0.1))
    print("specify delays:", *delays, sep="\n  ")
    assert [(related, output) for related, output, _ in delays] == [("A0", "Y"), ("A1", "Y"), ("S", "Y")]
    assert delays[2][2] == pytest.approx(expected)

    # Compile the model with its specify block
    text = verilog.module_text(cell, delays)
    assert f"        (S => Y) = ({expected[0]:.3f}, {expected[1]:.3f});" in text
    model = tmp_path / "mux2i.v"
    model.write_text("`timescale 1ns / 1ps\n" + text)
    subprocess.run([tool("iverilog"), "-o", "/dev/null", str(model)], check=True)


def test_select_path_refuses_mixed_timing_types(tmp_path):
    cell = mux_cell(tmp_path)
    path = mux_liberty(tmp_path, [(*NEGATIVE, 0.3, 0.3), (*POSITIVE, 0.2, 0.2)], "three_state_enable")
    with pytest.raises(verilog.VerilogError, match="S to Y the timing groups 1 combinational, "
                                                  "1 three_state_enable, which make no specify path"):
        verilog.specify_delays(cell, path, (0.2, 0.1))


def test_cli_without_liberty_fails_and_writes_nothing(tmp_path, capsys):
    """Models without a Liberty would have no specify blocks, so evf verilog refuses to write them"""
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "evft__tap_1.toml").write_text('kind = "tap"\n')
    build = tmp_path / "build"
    with pytest.raises(SystemExit) as stop:
        cli.main(["verilog", "--cells-dir", str(cells), "--build", str(build)])
    err = capsys.readouterr().err
    print(f"exit {stop.value.code}: {err.strip().splitlines()[-1]}")
    assert stop.value.code == 2
    assert "--liberty" in err
    assert not build.exists()


@pytest.mark.parametrize("text", ["Y = !A &", "Y = A B", "Y = (A", "Y == A", "Y = A $ B", "= A", ""])
def test_garbled_function(text):
    with pytest.raises(function.FunctionError):
        function.parse_function(text, ["A", "B", "Y"], "evft__x_1")


@pytest.mark.parametrize("text, message", [
    ("Y = !B", "unknown port B"),
    ("Q = !A", "output Q is not a port"),
    ("Y = A & z", "z may only be one branch"),
    ("Y = !VPWR", "supply VPWR cannot be a logic input"),
])
def test_wrong_ports(text, message):
    with pytest.raises(function.FunctionError, match=message):
        function.parse_function(text, ["A", "VGND", "VNB", "VPB", "Y"], "evft__x_1")


# Imports

def _package_imports(path):
    """The everyfinger modules that one source file imports, as dotted names"""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name.startswith("everyfinger."))
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("everyfinger"):
            for alias in node.names:
                name = f"{node.module}.{alias.name}"
                found.add(name if _module_file(name) else node.module)
    return found


def _module_file(name):
    base = ROOT.joinpath(*name.split("."))
    for path in (base.with_suffix(".py"), base / "__init__.py"):
        if path.exists():
            return path
    return None


def test_characteriser_does_not_reach_the_verilog_writer():
    start = {f"everyfinger.characterise.{path.stem}" for path in (ROOT / "everyfinger" / "characterise").glob("*.py")}
    reached, frontier = set(start), list(start)
    while frontier:
        path = _module_file(frontier.pop())
        for name in _package_imports(path) - reached:
            reached.add(name)
            frontier.append(name)
    print("the characteriser reaches", ", ".join(sorted(reached - start)))
    assert "everyfinger.function" in reached
    assert "everyfinger.verilog" not in reached
