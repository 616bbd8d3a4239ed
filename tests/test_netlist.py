"""Netlist reader tests"""

import os
from collections import Counter
from pathlib import Path

import pytest

from everyfinger import netlist, template

RULES = template.load()
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "netlists"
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


@pytest.mark.parametrize("value", ["0.65u", "6.5e-1", "650n", "650000u", "0.65"])
def test_width_in_any_unit_reads(tmp_path, value):
    subckt = read(tmp_path, HEADER, f"XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={value} l=0.15", PFET, ".ends")
    assert subckt.devices[0].w == 0.65


@pytest.mark.parametrize("value, pattern", [
    ("abc", "w=abc is not a number"),
    ("0.65um", "w=0.65um is not a number"),
    ("-0.65", "w=-0.65 must be positive"),
    ("", "'w=l=0.15' is not a parameter"),
])
def test_value_that_is_not_a_number_fails(tmp_path, value, pattern):
    rejects(tmp_path, f":3: {pattern}", HEADER,
            f"XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={value} l=0.15", PFET, ".ends")


@pytest.mark.parametrize("value", ["{2*x}", "'a*2'", "0.65*2", "(0.65)", "1-0.35"])
def test_parameter_expression_fails(tmp_path, value):
    rejects(tmp_path, ":3: parameter expressions are not allowed", HEADER,
            f"XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={value} l=0.15", PFET, ".ends")


def test_multiplier_reads_as_parallel_devices(tmp_path):
    subckt = read(tmp_path, HEADER, NFET + " m=2", PFET, ".ends")
    assert [(device.name, device.instance, device.w) for device in subckt.devices] == \
        [("XN0_1", "XN0", 0.65), ("XN0_2", "XN0", 0.65), ("XP0", "XP0", 1.0)]


def test_other_parameter_fails(tmp_path):
    rejects(tmp_path, ":3: unknown parameter 'foo'", HEADER, NFET + " foo=2", PFET, ".ends")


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


def test_m_line_reads(tmp_path):
    subckt = read(tmp_path, HEADER, "MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", PFET, ".ends")
    assert (subckt.devices[0].name, subckt.devices[0].kind, subckt.devices[0].w) == ("MN0", "nmos", 0.65)


@pytest.mark.parametrize("line, pattern", [
    (".param x=2", ":3: unexpected directive '.param'"),
    ("0.65 Y A", ":3: '0.65' is not an element, a directive or a comment"),
    ("MN0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", ":3: expected 'MNAME D G S B MODEL"),
    ("MN0 Y A VGND VNB nokit_nfet w=0.65 l=0.15", ":3: unknown device model 'nokit_nfet'"),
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


def parse(tmp_path, *lines, name="cell.sp"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return netlist.parse(path)


def parse_fails(tmp_path, pattern, *lines):
    with pytest.raises(netlist.NetlistError, match=pattern):
        parse(tmp_path, *lines)


def widths(subckt):
    return [(device.name, device.kind, device.model, device.w, device.l) for device in subckt.devices]


# Forms of a device line
def test_cdl_form_reads():
    inv, nand2, *_ = netlist.parse(FIXTURES / "study.cdl")
    assert (inv.name, inv.line, inv.ports) == ("fix_inv_2", 3, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"))
    assert widths(inv) == [
        ("MMN0_1", "nmos", "sky130_fd_pr__nfet_01v8", 0.65, 0.15),
        ("MMN0_2", "nmos", "sky130_fd_pr__nfet_01v8", 0.65, 0.15),
        ("MMP0_1", "pmos", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15),
        ("MMP0_2", "pmos", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]
    assert {device.instance for device in inv.devices} == {"MMN0", "MMP0"}
    assert [device.line for device in nand2.devices] == [13, 15, 17, 19]
    assert nand2.devices[0].name == "MMN0"


def test_kit_spice_form_reads():
    nor2 = netlist.parse(FIXTURES / "study.spice")[0]
    assert widths(nor2) == [
        ("X0", "nmos", "sky130_fd_pr__nfet_01v8", 0.65, 0.15),
        ("X1", "nmos", "sky130_fd_pr__nfet_01v8", 0.65, 0.15),
        ("X2", "pmos", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15),
        ("X3", "pmos", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]


def test_extracted_form_counts_capacitors():
    subckt, = netlist.parse(FIXTURES / "extracted.spice")
    assert subckt.capacitors == 3
    assert [device.w for device in subckt.devices] == [0.865, 0.865, 1.335, 1.335]
    with pytest.raises(netlist.NetlistError, match=r":2: .subckt fix_inv_2 holds 3 capacitors"):
        netlist.read(FIXTURES / "extracted.spice", RULES)


def test_fingers_split_width(tmp_path):
    subckt = read(tmp_path, HEADER, NFET.replace("w=0.65", "w=1.3 nf=2"), PFET, ".ends")
    assert [(device.name, device.instance, device.w) for device in subckt.devices[:2]] == \
        [("XN0_1", "XN0", 0.65), ("XN0_2", "XN0", 0.65)]


def test_counts_multiply(tmp_path):
    subckt, = parse(tmp_path, ".subckt cell Y A VGND VNB",
                    "MN0 Y A VGND VNB nfet_01v8 w=1.3 l=0.15 m=2 mult=3 nf=2", ".ends")
    assert len(subckt.devices) == 12
    assert subckt.devices[-1].name == "MN0_12"
    assert {device.w for device in subckt.devices} == {0.65}


@pytest.mark.parametrize("field", ["m=0", "nf=1.5", "mult=-1", "m=2u"])
def test_count_that_is_not_a_positive_integer_fails(tmp_path, field):
    rejects(tmp_path, f":3: {field} must be a positive integer", HEADER, f"{NFET} {field}", PFET, ".ends")


def test_name_taken_by_expansion_fails(tmp_path):
    rejects(tmp_path, ":4: duplicate instance XN0_1, first on line 3", HEADER, NFET + " m=2",
            NFET.replace("XN0", "XN0_1"), PFET, ".ends")


def test_scale_option_reads(tmp_path):
    subckt = read(tmp_path, ".option scale=1e-6", HEADER, NFET, PFET, ".ends")
    assert [device.w for device in subckt.devices] == [0.65, 1.0]
    subckt = read(tmp_path, ".options scale=1u", HEADER, NFET.replace("w=0.65", "w=650m"), PFET, ".ends")
    assert subckt.devices[0].w == 0.65


def test_other_option_fails(tmp_path):
    rejects(tmp_path, ":2: option 'post=1' is not read, only scale is", ".option post=1", HEADER, NFET, PFET, ".ends")


# Unit rule, each range edge and a value just past it
@pytest.mark.parametrize("value, um", [
    ("0.0099", None), ("0.01", 0.01), ("1000", 1000.0), ("1001", None),
    ("9.9n", None), ("10n", 0.01), ("1000u", 1000.0), ("1001u", None),
    ("9999u", None), ("10000u", 0.01), ("1e9u", 1000.0), ("1.001e9u", None),
    ("1e-9meg", 1000.0), ("1.1e-9meg", None), ("1e-11k", 0.01),
])
def test_unit_ranges(tmp_path, value, um):
    lines = (".subckt cell Y A VGND VNB", f"XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={value} l=0.15", ".ends")
    if um is None:
        parse_fails(tmp_path, f":2: w={value} .*unit cannot be told", *lines)
    else:
        assert parse(tmp_path, *lines)[0].devices[0].w == um


@pytest.mark.parametrize("value, um", [("0.0099", None), ("0.01", 0.01), ("1000", 1000.0), ("1001", None),
                                       ("650n", None)])
def test_unit_ranges_under_scale(tmp_path, value, um):
    lines = (".option scale=1e-6", ".subckt cell Y A VGND VNB",
             f"XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={value} l=0.15", ".ends")
    if um is None:
        parse_fails(tmp_path, f":3: w={value} reads as .* um, outside 0.01 to 1000 um", *lines)
    else:
        assert parse(tmp_path, *lines)[0].devices[0].w == um


# Rule table minimum in every unit
@pytest.mark.parametrize("value", ["0.355", "355n", "0.355u", "355000u"])
def test_width_past_minimum_refused_in_any_unit(tmp_path, value):
    rejects(tmp_path, ":3: XN0 has W 0.355, under the sky130_fd_pr__nfet_01v8 minimum 0.36",
            HEADER, NFET.replace("w=0.65", f"w={value}"), PFET, ".ends")


@pytest.mark.parametrize("value", ["0.36", "360n", "0.36u", "360000u"])
def test_minimum_width_reads_in_any_unit(tmp_path, value):
    assert read(tmp_path, HEADER, NFET.replace("w=0.65", f"w={value}"), PFET, ".ends").devices[0].w == 0.36


def test_flavour_outside_the_table_refused(tmp_path):
    rejects(tmp_path, ":4: XP0 is a sky130_fd_pr__pfet_01v8_hvt, the template allows only sky130_fd_pr__pfet_01v8",
            HEADER, NFET, PFET.replace("pfet_01v8", "pfet_01v8_hvt"), ".ends")


def test_fingers_off_the_grid_refused(tmp_path):
    rejects(tmp_path, ":3: XN0_1 has W 0.325, under", HEADER, NFET.replace("w=0.65", "w=0.65 nf=2"), PFET, ".ends")
    rejects(tmp_path, ":3: XN0_1 has W 0.4325, off the 0.005 um grid", HEADER,
            NFET.replace("w=0.65", "w=0.865 nf=2"), PFET, ".ends")


# Lines that refuse a subcircuit
@pytest.mark.parametrize("line, reason", [
    ("XI0 A Y / inv", "XI0 is an instance of subcircuit inv, not a transistor"),
    ("XI0 A VGND VNB VPB VPWR Y inv", "XI0 is an instance of subcircuit inv, not a transistor"),
    ("XI0 Y A VGND VNB nokit_nfet w=0.65 l=0.15", "unknown device model 'nokit_nfet', so XI0 is a subcircuit instance"),
    ("XN0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
     "expected 'XNAME D G S B MODEL' for sky130_fd_pr__nfet_01v8, found 3 nets"),
    ("rI0 VGND Y sky130_fd_pr__res_generic_po", "rI0 is a resistor, not a transistor"),
    ("D0 VNB A sky130_fd_pr__diode_pw2nd_05v5 area=1", "D0 is a diode, not a transistor"),
    ("V0 A 0 1.8", "V0 is a voltage source, not a transistor"),
    ("E0 A 0 Y 0 2", "E0 is a 'E' element, not a transistor"),
])
def test_other_element_refuses_the_subcircuit(tmp_path, line, reason):
    first, second = parse(tmp_path, HEADER, NFET, line, PFET, ".ends", ".subckt two A", ".ends")
    assert first.refused == f"{tmp_path / 'cell.sp'}:3: {reason}"
    assert first.devices == ()
    assert (second.name, second.refused) == ("two", "")
    rejects(tmp_path, f":4: {reason}", HEADER, NFET, line, PFET, ".ends")


def test_first_refusal_is_kept(tmp_path):
    subckt, = parse(tmp_path, ".subckt cell A Y", "R0 A Y 1k", "XI0 A Y inv", ".ends")
    assert subckt.refused.endswith(":2: R0 is a resistor, not a transistor")


# Garbled files
def test_garbled_continuation_fails(tmp_path):
    rejects(tmp_path, ":3: 'l=' is not a parameter", HEADER, "XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65",
            "+ l=", PFET, ".ends")
    parse_fails(tmp_path, ":1: continuation line with nothing to continue", "+ Y A", ".subckt cell A", ".ends")


def test_parameter_before_nets_fails(tmp_path):
    rejects(tmp_path, ":3: a parameter comes before the nets and model of XN0", HEADER,
            "XN0 Y A w=0.65 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15", PFET, ".ends")


def test_missing_ends_among_several_fails(tmp_path):
    parse_fails(tmp_path, "missing .ends for .subckt two on line 3", ".subckt one A", ".ends one", ".subckt two A")
    parse_fails(tmp_path, ":2: .subckt inside .subckt one", ".subckt one A", ".subckt two A", ".ends", ".ends")


def test_repeated_subcircuit_fails(tmp_path):
    parse_fails(tmp_path, ":3: a second .subckt ONE, first on line 1", ".subckt one A", ".ends", ".SUBCKT ONE A", ".ENDS")


def test_end_closes_the_file(tmp_path):
    assert [cell.name for cell in parse(tmp_path, ".SUBCKT one A", ".ENDS ONE", ".end", "* tail")] == ["one"]
    parse_fails(tmp_path, ":4: text after .end", ".subckt one A", ".ends", ".end", ".subckt two A")
    parse_fails(tmp_path, ":2: .end inside .subckt one", ".subckt one A", ".end")


def test_device_between_subcircuits_fails(tmp_path):
    parse_fails(tmp_path, ":3: device outside .subckt", ".subckt one A", ".ends", NFET)


# Kit files, read from $PDK_ROOT at run time
def test_kit_cdl_and_spice_agree():
    libs = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    cdl, spice = libs / "cdl" / "sky130_fd_sc_hd.cdl", libs / "spice" / "sky130_fd_sc_hd.spice"
    assert cdl.is_file() and spice.is_file(), f"the kit netlists are not under {libs}, set PDK_ROOT"
    spice_cells = {cell.name: cell for cell in netlist.parse(spice)}
    read_count = 0
    for cell in netlist.parse(cdl)[:50]:
        other = spice_cells[cell.name]
        if cell.refused or other.refused:
            continue
        read_count += 1
        assert Counter((d.kind, d.model, d.w, d.l) for d in cell.devices) == \
            Counter((d.kind, d.model, d.w, d.l) for d in other.devices), cell.name
    print(f"{read_count} of the first 50 kit cells have the same devices in CDL and SPICE")
    assert read_count >= 45
