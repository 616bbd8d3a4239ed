"""Folding tests"""

from pathlib import Path

import pytest

from everyfinger import fold, netlist, sizing, template
from everyfinger.model import Device, Subckt

ROOT = Path(__file__).resolve().parent.parent
RULES = template.load()


def device(name, kind, w, gate="A"):
    model = RULES.raw[kind]["device"]
    bulk = "VNB" if kind == "nmos" else "VPB"
    supply = "VGND" if kind == "nmos" else "VPWR"
    return Device(name=name, kind=kind, model=model, drain="Y", gate=gate, source=supply,
                  bulk=bulk, w=w, l=0.15)


def fingers_of(*devices, rules=RULES):
    fingers = fold.fold(Subckt(name="cell", ports=(), devices=devices), rules)
    return {name: [finger.w for finger in fingers if finger.device == name]
            for name in (item.name for item in devices)}


@pytest.mark.parametrize("kind, w, count", [
    ("nmos", 1.29, 1), ("nmos", 1.295, 2), ("pmos", 2.24, 1), ("pmos", 2.245, 2),
])
def test_strip_height_limit(kind, w, count):
    widths = fingers_of(device("X0", kind, w))["X0"]
    assert len(widths) == count
    assert max(widths) <= RULES.max_w(kind)
    assert abs(sum(widths) - w) <= 0.01 * w


def test_minimum_width_folds_and_under_it_is_refused(tmp_path):
    path = tmp_path / "inv.sp"
    text = (ROOT / "netlists" / "inv.sp").read_text()
    path.write_text(text.replace("w=0.65", "w=0.36"))
    assert fingers_of(*netlist.read(path, RULES).devices)["XN0"] == [0.36]
    path.write_text(text.replace("w=0.65", "w=0.355"))
    with pytest.raises(netlist.NetlistError, match="under the sky130_fd_pr__nfet_01v8 minimum"):
        netlist.read(path, RULES)


def test_rounding_past_one_percent_fails(tmp_path):
    # On a 10 nm grid a 5 nm rounding error is 0.99% of 0.505 um but 1.01% of 0.495 um
    path = tmp_path / "coarse.toml"
    path.write_text(template.DEFAULT.read_text().replace("grid = 0.005", "grid = 0.01"))
    coarse = template.load(path)
    assert fingers_of(device("XN0", "nmos", 0.505), rules=coarse)["XN0"][0] in (0.5, 0.51)
    with pytest.raises(fold.FoldError, match="XN0: W 0.495 um with finger count 1 ends more than 1% off"):
        fingers_of(device("XN0", "nmos", 0.495), rules=coarse)


@pytest.mark.parametrize("n_w, p_w, count", [
    (2.0, 1.0, 2),
    (1.2, 4.5, 3),
    (0.715, 2.245, 2),
])
@pytest.mark.parametrize("p_first", [False, True])
def test_gate_pair_takes_larger_count(n_w, p_w, count, p_first):
    devices = [device("XN0", "nmos", n_w), device("XP0", "pmos", p_w)]
    widths = fingers_of(*(devices[::-1] if p_first else devices))
    assert len(widths["XN0"]) == len(widths["XP0"]) == count


def test_gate_pair_keeps_own_count_under_minimum():
    # Two fingers of 0.355 um would be under the nfet minimum
    widths = fingers_of(device("XN0", "nmos", 0.71), device("XP0", "pmos", 2.245))
    assert (len(widths["XN0"]), len(widths["XP0"])) == (1, 2)


def test_different_gates_do_not_pair():
    widths = fingers_of(device("XN0", "nmos", 2.0, gate="A"), device("XP0", "pmos", 1.0, gate="B"))
    assert (len(widths["XN0"]), len(widths["XP0"])) == (2, 1)


def test_inv_4_fingers():
    spec = sizing.load_cell("evf16__inv_4", ROOT)
    subckt = sizing.size(netlist.read(spec.netlist, RULES), spec, RULES)
    fingers = fold.fold(subckt, RULES)
    assert [(finger.device, finger.index, finger.w) for finger in fingers] == [
        ("XN0", 0, 1.29), ("XN0", 1, 1.29), ("XP0", 0, 2.0), ("XP0", 1, 2.0)]
    assert {(finger.drain, finger.gate, finger.source) for finger in fingers[:2]} == {("Y", "A", "VGND")}
