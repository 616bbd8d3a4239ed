"""Kit ordering study tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from copies import outside_git, unpacked
from everyfinger import checkout, cli, euler, fold, netlist, orders, sizing, template
from everyfinger.model import Device
from everyfinger.netlist import ParsedSubckt
from everyfinger.orders import Row

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "netlists"
RULES = template.load()


def cell(name, *devices):
    return ParsedSubckt(name=name, ports=("VGND", "VPWR", "Y"), devices=devices)


def device(name, kind, w, gate="A", drain="Y"):
    supply = "VGND" if kind == "nmos" else "VPWR"
    return Device(name=name, kind=kind, model="sky130_fd_pr__nfet_01v8", drain=drain, gate=gate,
                  source=supply, bulk="VNB", w=w, l=0.15)


# Fingers for ordering
def test_fingers_match_fold_for_an_allowed_cell():
    spec = sizing.load_cell("evf16__inv_4", ROOT)
    subckt = sizing.size(netlist.read(spec.netlist, RULES), spec, RULES)
    ours = orders.fingers(subckt, RULES)
    theirs = fold.fold(subckt, RULES)
    assert [(f.device, f.index, f.kind) for f in ours] == [(f.device, f.index, f.kind) for f in theirs]


@pytest.mark.parametrize("w, count", [(0.2, 1), (1.29, 1), (1.295, 2), (2.6, 3)])
def test_fingers_take_any_width(w, count):
    found = orders.fingers(cell("c", device("XN0", "nmos", w)), RULES)
    assert len(found) == count
    assert sum(finger.w for finger in found) == pytest.approx(w, abs=1e-5)


def test_gate_pair_shares_the_larger_count_only_above_the_minimum():
    pair = cell("c", device("XN0", "nmos", 0.9), device("XP0", "pmos", 3.0))
    assert len(orders.fingers(pair, RULES)) == 4
    narrow = cell("c", device("XN0", "nmos", 0.5), device("XP0", "pmos", 3.0))
    assert [f.device for f in orders.fingers(narrow, RULES)].count("XN0") == 1


def test_gate_columns_count_the_longer_row():
    devices = [device("XN0", "nmos", 0.42), device("XN1", "nmos", 0.42, gate="B"), device("XP0", "pmos", 0.42)]
    assert orders.gate_columns(orders.fingers(cell("c", *devices), RULES)) == 2
    devices = [device("XN0", "nmos", 0.42), device("XP0", "pmos", 0.42), device("XP1", "pmos", 0.42, gate="B"),
               device("XP2", "pmos", 0.42, gate="C")]
    assert orders.gate_columns(orders.fingers(cell("c", *devices), RULES)) == 3


# Picking the cell to order
def test_pick_needs_a_name_among_several():
    cells = netlist.parse(FIXTURES / "study.cdl")
    with pytest.raises(netlist.NetlistError, match="study.cdl holds 6 subcircuits, name one with --cell"):
        orders.pick(cells, FIXTURES / "study.cdl")
    assert orders.pick(cells, FIXTURES / "study.cdl", "fix_nand2_1").name == "fix_nand2_1"
    with pytest.raises(netlist.NetlistError, match="holds no .subckt nokit among its 6 subcircuits"):
        orders.pick(cells, FIXTURES / "study.cdl", "nokit")
    with pytest.raises(netlist.NetlistError, match=r"study.cdl:33: rI1 is a resistor"):
        orders.pick(cells, FIXTURES / "study.cdl", "fix_conb_1")
    with pytest.raises(netlist.NetlistError, match=r"study.cdl:37: .subckt fix_fill_1 holds no transistor"):
        orders.pick(cells, FIXTURES / "study.cdl", "fix_fill_1")


def test_cli_orders_a_named_cell(capsys):
    assert cli.main(["order", str(FIXTURES / "study.cdl"), "--cell", "fix_pass2_1"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "breaks: 1"
    assert "break" in out


def test_cli_order_without_cell_fails(capsys):
    assert cli.main(["order", str(FIXTURES / "study.spice")]) == 1
    assert "holds 3 subcircuits, name one with --cell" in capsys.readouterr().err


def test_cli_orders_extracted_netlist(capsys):
    assert cli.main(["order", str(FIXTURES / "extracted.spice")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "breaks: 0"


# Miss column and the brute-force limit
@pytest.mark.parametrize("breaks, minimum, text", [
    (3, 2, "yes"), (2, 3, "below the minimum"), (2, 2, "no"), (2, None, "-"), (None, 2, "-"),
])
def test_miss(breaks, minimum, text):
    assert orders.miss(breaks, minimum) == text


def test_state_limit():
    # The least-count search of the two pass gates stores 20 states
    pass2 = netlist.parse(FIXTURES / "study.cdl")[2]
    assert orders.study(pass2, RULES, limit=20).minimum == 1
    row = orders.study(pass2, RULES, limit=19)
    assert (row.minimum, row.note) == (None, "not computed: state limit of 19 reached")


def test_crash_becomes_a_row():
    row = orders.study(cell("bad", device("XN0", "nokit", 0.42)), RULES)
    assert row.error.startswith("KeyError")


def test_report_picks_misses_in_both_orders():
    rows = [Row("above", columns=4, breaks=3, minimum=2, order_ms=1.0, minimum_ms=2.0),
            Row("below", columns=4, breaks=2, minimum=3, order_ms=1.0, minimum_ms=2.0),
            Row("equal", columns=4, breaks=2, minimum=2, order_ms=1.0, minimum_ms=2.0),
            Row("wide", columns=9, breaks=5, complete=False, note="not computed: over 8 gate columns",
                order_ms=1.0),
            Row("crash", error="KeyError: 'nokit'")]
    text = orders.report("kit.cdl", rows, [("conb", "rI1 is a resistor")], "make orders", "abc1234", 5.0, 8)
    lines = text.splitlines()
    assert lines[0] == "Written by `make orders` at commit abc1234."
    assert "| Misses | 1 |" in lines
    assert "| Orderer below the minimum | 1 |" in lines
    assert "| Share equal to the minimum | 33.3% (1 of 3) |" in lines
    assert "| Cells of at most 8 gate columns | 3 |" in lines
    assert "| Cells where the orderer failed | 1 |" in lines
    assert "| Orders kept at the node limit | 1 |" in lines
    assert "| above | 4 | 3 | complete | 2 | yes | 1.0 | 2.0 |" in lines
    assert "| below | 4 | 2 | complete | 3 | below the minimum | 1.0 | 2.0 |" in lines
    assert "| equal | 4 | 2 | complete | 2 | no | 1.0 | 2.0 |" in lines
    assert "| wide | 9 | 5 | node limit | not computed: over 8 gate columns | - | 1.0 | - |" in lines
    assert "| crash | - | error: KeyError: 'nokit' | - | - | - | - | - |" in lines
    assert "| conb | rI1 is a resistor |" in lines


# The study on fixture files
def test_study_of_fixture_files():
    rows, refused, lost = orders.run(FIXTURES / "study.cdl", RULES, jobs=2)
    assert lost == 0
    assert refused == [("fix_conb_1", "rI1 is a resistor, not a transistor (line 33)"),
                       ("fix_fill_1", "no transistors")]
    found = {row.name: (row.columns, row.breaks, row.minimum, row.note, row.error) for row in rows}
    assert found == {
        "fix_inv_2": (2, 0, 0, "", ""),
        "fix_nand2_1": (2, 0, 0, "", ""),
        "fix_pass2_1": (2, 1, 1, "", ""),
        "fix_inv_12": (12, 0, None, "not computed: over 8 gate columns", ""),
    }

    rows, refused, lost = orders.run(FIXTURES / "study.spice", RULES, jobs=2)
    assert [(row.name, row.breaks, row.minimum) for row in rows] == [("fix_nor2_1", 0, 0)]
    assert [name for name, _ in refused] == ["fix_pair_1", "fix_diode_1"]
    assert "Xfix_inv_1_0 is an instance of subcircuit fix_inv_1" in refused[0][1]


def test_orders_command_writes_the_report(tmp_path, capsys):
    out = tmp_path / "study.md"
    assert cli.main(["orders", "--cdl", str(FIXTURES / "study.cdl"), "--out", str(out), "--jobs", "2"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith(f"Written by `evf orders --cdl={FIXTURES / 'study.cdl'} --out={out} --jobs=2` at commit ")
    assert "| Cells read | 4 |" in lines
    assert "| fix_pass2_1 | 2 | 1 | complete | 1 | no |" in "\n".join(lines)
    assert "evf orders: 4 cells read, 2 refused" in capsys.readouterr().out


def test_orders_command_without_the_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["orders", "--out", str(tmp_path / "study.md")]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "study.md").exists()


def test_orders_command_with_garbled_netlist_fails(tmp_path, capsys):
    path = tmp_path / "garbled.cdl"
    path.write_text(".SUBCKT one A\nMN0 A A A A nfet_01v8 w=0.65\n.ENDS\n")
    assert cli.main(["orders", "--cdl", str(path), "--out", str(tmp_path / "study.md")]) == 1
    assert "garbled.cdl:2: l is missing" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["* no subcircuit at all\n", ".SUBCKT fill_1 VGND VPWR\n.ENDS\n"])
def test_orders_command_with_nothing_to_order_fails(tmp_path, capsys, text):
    path = tmp_path / "empty.cdl"
    path.write_text(text)
    assert cli.main(["orders", "--cdl", str(path), "--out", str(tmp_path / "study.md"), "--jobs", "1"]) == 1
    assert "holds no cell that the orderer can read" in capsys.readouterr().err
    assert not (tmp_path / "study.md").exists()


# The commit that a report names

def test_orders_command_outside_a_checkout_names_no_commit(tmp_path):
    copy = unpacked(tmp_path, "everyfinger", "template", "tests/fixtures/netlists/study.cdl")
    cdl = copy / "tests" / "fixtures" / "netlists" / "study.cdl"
    out = tmp_path / "study.md"
    print(f"running evf orders in {copy}")
    done = subprocess.run([sys.executable, "-m", "everyfinger.cli", "orders", "--cdl", str(cdl), "--out", str(out),
                           "--jobs", "2"], cwd=copy, env=outside_git(copy), capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    lines = out.read_text().splitlines()
    assert lines[0] == (f"Written by `evf orders --cdl={cdl} --out={out} --jobs=2` "
                        "at commit unknown (not a git checkout).")
    assert "| Cells read | 4 |" in lines


@pytest.mark.parametrize("state, text", [(("abc1234", True), "abc1234-dirty"), (("abc1234", False), "abc1234"),
                                         ((checkout.NO_CHECKOUT, False), "unknown (not a git checkout)")])
def test_commit_text(monkeypatch, state, text):
    monkeypatch.setattr(checkout, "state", lambda root: state)
    assert orders.commit() == text


def test_commit_fails_on_a_git_error(monkeypatch):
    def state(root):
        raise checkout.CheckoutError("git rev-parse --short HEAD failed: fatal: detected dubious ownership")
    monkeypatch.setattr(checkout, "state", state)
    with pytest.raises(orders.StudyError, match="git rev-parse --short HEAD failed: fatal: detected dubious"):
        orders.commit()
