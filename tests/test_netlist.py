"""Family netlist reader tests"""

from pathlib import Path

import pytest

from everyfinger import netlist, template

RULES = template.load()
NFET = "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
PFET = "XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15"
HEADER = ".subckt inv A VGND VNB VPB VPWR Y"


def write(tmp_path, *lines):
    path = tmp_path / "inv.sp"
    path.write_text("* test inverter\n" + "\n".join(lines) + "\n")
    return path


def read(tmp_path, *lines):
    return netlist.read(write(tmp_path, *lines), RULES)


def rejects(tmp_path, pattern, *lines):
    path = write(tmp_path, *lines)
    with pytest.raises(netlist.NetlistError, match=pattern) as caught:
        netlist.read(path, RULES)
    assert str(path) in str(caught.value)
    return str(caught.value)


def test_good_netlist_reads(tmp_path):
    subckt = read(tmp_path, HEADER, NFET, "", "* output pull-up", PFET, ".ends")
    assert subckt.name == "inv"
    assert subckt.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    n, p = subckt.devices
    assert (n.name, n.kind, n.drain, n.gate, n.source, n.bulk, n.w, n.l, n.line) == \
        ("XN0", "nmos", "Y", "A", "VGND", "VNB", 0.65, 0.15, 3)
    assert (p.kind, p.w, p.line) == ("pmos", 1.0, 6)


def test_continuation_lines_join(tmp_path):
    subckt = read(tmp_path, ".subckt inv A VGND VNB", "+ VPB VPWR Y",
                  "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8", "+ w=0.65 l=0.15", PFET, ".ends")
    assert subckt.ports[-1] == "Y"
    assert subckt.devices[0].w == 0.65


def test_shipped_inverter_reads():
    subckt = netlist.read(Path(__file__).resolve().parent.parent / "netlists" / "inv.sp", RULES)
    assert [device.w for device in subckt.devices] == [0.65, 1.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read netlist .*none.sp"):
        netlist.read(tmp_path / "none.sp", RULES)


def test_wrong_field_count_fails(tmp_path):
    rejects(tmp_path, r":3: expected 'XNAME D G S B MODEL", HEADER,
            "XN0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", PFET, ".ends")


@pytest.mark.parametrize("key, line", [
    ("w", "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15"),
    ("l", "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65"),
])
def test_missing_size_fails(tmp_path, key, line):
    rejects(tmp_path, rf":3: {key} is missing", HEADER, line, PFET, ".ends")


@pytest.mark.parametrize("value", ["0.65u", "abc", "6.5e-1", "-0.65", ""])
def test_value_that_is_not_a_plain_number_fails(tmp_path, value):
    rejects(tmp_path, ":3: w=.* is not a plain number", HEADER,
            f"XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={value} l=0.15", PFET, ".ends")


@pytest.mark.parametrize("value", ["{2*x}", "'a*2'"])
def test_parameter_expression_fails(tmp_path, value):
    rejects(tmp_path, ":3: parameter expressions are not allowed", HEADER,
            f"XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={value} l=0.15", PFET, ".ends")


def test_other_parameter_fails(tmp_path):
    rejects(tmp_path, ":3: unexpected field 'm=2'", HEADER, NFET + " m=2", PFET, ".ends")


def test_unknown_model_fails(tmp_path):
    rejects(tmp_path, ":3: unknown device model 'nokit_nfet'", HEADER,
            NFET.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"), PFET, ".ends")


def test_other_length_fails(tmp_path):
    rejects(tmp_path, ":3: XN0 has L 0.155, the template allows only 0.15", HEADER,
            NFET.replace("l=0.15", "l=0.155"), PFET, ".ends")


@pytest.mark.parametrize("line, w", [(NFET, "0.36"), (PFET, "0.42")])
def test_minimum_width_reads(tmp_path, line, w):
    subckt = read(tmp_path, HEADER, line.replace("w=0.65", f"w={w}").replace("w=1.0", f"w={w}"),
                  NFET if line == PFET else PFET, ".ends")
    assert float(w) in [device.w for device in subckt.devices]


@pytest.mark.parametrize("line, w, model, minimum", [
    (NFET, "0.355", "nfet_01v8", "0.36"),
    (PFET, "0.415", "pfet_01v8", "0.42"),
])
def test_width_under_minimum_fails(tmp_path, line, w, model, minimum):
    other = NFET if line == PFET else PFET
    rejects(tmp_path, rf":3: X.0 has W {w}, under the sky130_fd_pr__{model} minimum {minimum}",
            HEADER, line.replace("w=0.65", f"w={w}").replace("w=1.0", f"w={w}"), other, ".ends")


@pytest.mark.parametrize("line, wrong, right", [(NFET, "VPB", "VNB"), (PFET, "VNB", "VPB")])
def test_wrong_bulk_fails(tmp_path, line, wrong, right):
    other = NFET if line == PFET else PFET
    rejects(tmp_path, rf":3: X.0 is a .* with bulk {wrong}, it must be {right}",
            HEADER, line.replace(f" {right} ", f" {wrong} "), other, ".ends")


def test_untouched_port_fails(tmp_path):
    rejects(tmp_path, ":2: port B of .subckt inv is not connected", HEADER + " B", NFET, PFET, ".ends")


def test_duplicate_instance_fails(tmp_path):
    rejects(tmp_path, ":4: duplicate instance XN0, first on line 3", HEADER, NFET,
            PFET.replace("XP0", "XN0"), ".ends")


def test_missing_subckt_fails(tmp_path):
    rejects(tmp_path, ":2: device before .subckt", NFET, PFET, ".ends")
    rejects(tmp_path, "no .subckt line", "")


def test_missing_ends_fails(tmp_path):
    rejects(tmp_path, "missing .ends", HEADER, NFET, PFET)


def test_second_subcircuit_fails(tmp_path):
    rejects(tmp_path, ":6: a second subcircuit", HEADER, NFET, PFET, ".ends",
            HEADER.replace("inv", "inv2"), NFET, PFET, ".ends")


def test_continuation_without_line_fails(tmp_path):
    path = tmp_path / "inv.sp"
    path.write_text("+ VPB\n")
    with pytest.raises(netlist.NetlistError, match=":1: continuation line with nothing to continue"):
        netlist.read(path, RULES)


@pytest.mark.parametrize("line, pattern", [
    ("MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", ":3: 'MN0' is not an X instance"),
    (".param x=2", ":3: unexpected directive '.param'"),
])
def test_other_line_fails(tmp_path, line, pattern):
    rejects(tmp_path, pattern, HEADER, line, NFET, PFET, ".ends")


def test_width_off_the_grid_fails(tmp_path):
    rejects(tmp_path, r":3: XN0 has W 0.651, off the 0.005 um grid", HEADER,
            NFET.replace("w=0.65", "w=0.651"), PFET, ".ends")
    subckt = read(tmp_path, HEADER, NFET.replace("w=0.65", "w=0.655"), PFET, ".ends")
    assert subckt.devices[0].w == 0.655


def test_ends_of_another_subcircuit_fails(tmp_path):
    rejects(tmp_path, ":5: .ends inv2 closes .subckt inv", HEADER, NFET, PFET, ".ends inv2")
    assert read(tmp_path, HEADER, NFET, PFET, ".ends inv").name == "inv"
