"""Verilog models"""

import shutil
import subprocess

import pytest

from everyfinger import verilog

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


@pytest.mark.parametrize("function", ["Y = !A &", "Y = A B", "Y = (A", "Y == A", "Y = A $ B", "= A", ""])
def test_garbled_function(function):
    with pytest.raises(verilog.VerilogError):
        verilog.parse_function(function, ["A", "B", "Y"], "evft__x_1")


@pytest.mark.parametrize("function, message", [
    ("Y = !B", "unknown port B"),
    ("Q = !A", "output Q is not a port"),
    ("Y = A & z", "z may only be one branch"),
    ("Y = !VPWR", "supply VPWR cannot be a logic input"),
])
def test_wrong_ports(function, message):
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.parse_function(function, ["A", "VGND", "VNB", "VPB", "Y"], "evft__x_1")
