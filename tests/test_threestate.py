"""Off-state capacitance against its hand value, and disable delays against a second simulation"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from everyfinger import function, lef
from everyfinger.characterise import CharacteriseError, arcs, liberty, run, setup, threestate

ROOT = Path(__file__).resolve().parent.parent
EINVP = ROOT / "cells" / "evf16__einvp_8.toml"
EXTRACTED = ROOT / "build" / "extracted" / "evf16__einvp_8.spice"
CORNERS = {corner.name: corner for corner in setup.read_corners(ROOT / "signoff" / "evf16.limits.toml")}
FAULTS = ROOT / "tests" / "faults"

# Three-state inverter in the form that signoff extract writes, with two wiring capacitors
EXTRACTED_TEXT = """\
* evft__einv_1, extracted
.subckt evft__einv_1 A TE VGND VNB VPB VPWR Z
X0 n1 TE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.2 ps=1.6 w=0.65 l=0.15
X1 Z A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.2 ps=1.6 w=0.65 l=0.15
X2 p1 te_b VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6
+ as=0.3 ps=2.6 w=1 l=0.15
X3 Z A p1 VPB sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X4 te_b TE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.2 ps=1.6 w=0.42 l=0.15
X5 te_b TE VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.6 as=0.2 ps=1.6 w=0.64 l=0.15
Cw0 Z VGND 1e-15
Cw1 Z n1 2e-15
Cw2 n1 VGND 3e-15
Cw3 A TE 4e-15
.ends
"""


@pytest.fixture
def extracted(tmp_path):
    path = tmp_path / "einv.spice"
    path.write_text(EXTRACTED_TEXT)
    return threestate.read_extracted(path, "evft__einv_1")


# Extracted netlist

def test_read_extracted(extracted):
    assert [device.name for device in extracted.devices] == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert extracted.devices[2].parameters == "ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15"
    assert extracted.devices[3].kind == "p" and extracted.devices[1].kind == "n"
    assert len(extracted.wires) == 4
    assert extracted.ports == ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z")


def test_reading_stops_at_the_end_of_the_cell(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(EXTRACTED_TEXT + "C9 A VGND 5e-15\n.subckt evft__other_1 A Y\n"
                    "X9 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\nCw9 Y A 5e-15\n.ends\n.end\n")
    extracted = threestate.read_extracted(path, "evft__einv_1")
    assert len(extracted.devices) == 6 and len(extracted.wires) == 4


@pytest.mark.parametrize("change, message", [
    (("Cw3 A TE 4e-15", "Cw3 A TE four"), "cannot read the capacitor"),
    (("Cw3 A TE 4e-15", "Cw3 A TE -4e-15"), "cannot read the capacitor"),
    (("Cw3 A TE 4e-15", "R0 A TE 100"), "neither a transistor nor a capacitor"),
    (("sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as", "sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as"), "not a transistor"),
    (("+ as=0.3", "+ as 0.3"), "cannot read the parameters"),
    (("evft__einv_1 A TE", "evft__other_1 A TE"), "holds no .subckt evft__einv_1"),
])
def test_bad_extracted_netlists(tmp_path, change, message):
    path = tmp_path / "bad.spice"
    path.write_text(EXTRACTED_TEXT.replace(*change))
    with pytest.raises(CharacteriseError, match=message):
        threestate.read_extracted(path, "evft__einv_1")


def test_missing_extracted_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read the extracted netlist"):
        threestate.read_extracted(tmp_path / "none.spice", "evft__einv_1")


# Switch-level states and the floating group

def test_enable_inverter_is_followed(extracted):
    assert threestate.net_levels(extracted, {"A": 1, "TE": 0})["te_b"] == 1
    assert threestate.net_levels(extracted, {"A": 1, "TE": 1})["te_b"] == 0


@pytest.mark.parametrize("data, joined", [(1, {"Z", "n1"}), (0, {"Z", "p1"})])
def test_floating_group_takes_the_conducting_data_device(extracted, data, joined):
    known = threestate.net_levels(extracted, {"A": data, "TE": 0})
    assert threestate.floating_group(extracted, "Z", known) == joined


def test_driven_output_does_not_float(extracted):
    known = threestate.net_levels(extracted, {"A": 1, "TE": 1})
    with pytest.raises(CharacteriseError, match="does not float"):
        threestate.floating_group(extracted, "Z", known)


def test_wiring_counts_only_capacitors_that_leave_the_group(extracted):
    assert threestate.wiring(extracted, {"Z", "n1"}) == pytest.approx(4e-15)
    assert threestate.wiring(extracted, {"Z"}) == pytest.approx(3e-15)


def test_printed_values_are_numbers():
    printed = threestate.read_printed("@m.xc0.m[capbd] = 1e-15\n@m.xc0.m[capbd] = 2e-15\nother = 3\n")
    assert printed == {"@m.xc0.m[capbd]": [1e-15, 2e-15]}
    with pytest.raises(CharacteriseError, match="not a number"):
        threestate.read_printed("@m.xc0.m[capbd] = nothing\n")


# Second simulation of a disable delay

CORNER = setup.Corner("tt", "tt", 1.8, 25.0, "evft__tt_025C_1v80")


@pytest.mark.parametrize("driven, enabling, held, enable_wave, measured", [
    (0, 1, "0.18", "pwl(0 1.8 0.05n 1.8 0.383333333n 0)", ("v(te)=0.9 fall=1", "i(vheld)=$&limit rise=1")),
    (1, 1, "1.62", "pwl(0 1.8 0.05n 1.8 0.383333333n 0)", ("v(te)=0.9 fall=1", "i(vheld)=$&limit fall=1")),
    (1, 0, "1.62", "pwl(0 0 0.05n 0 0.383333333n 1.8)", ("v(te)=0.9 rise=1", "i(vheld)=$&limit fall=1")),
])
def test_turn_off_deck(driven, enabling, held, enable_wave, measured):
    sense = arcs.NEGATIVE if enabling else arcs.POSITIVE
    arc = arcs.Arc("TE", "Z", sense, (("A", 1 - driven),), arcs.DISABLE, enabling, driven)
    text = threestate.turn_off_deck("evft__einv_1", "/cells/einv.spice", ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"),
                                    arc, CORNER, "/pdk", 0.2)
    assert "xdut a te 0 0 vdd vdd z evft__einv_1" in text
    assert f"vin_a a 0 {1.8 * (1 - driven):g}\n" in text
    assert f"venable te 0 {enable_wave}" in text
    assert f"vheld z 0 {held}\n" in text
    assert "let limit = 0.1 * enabled" in text
    assert f"meas tran middle when {measured[0]}" in text and f"meas tran off when {measured[1]} td=0.05n" in text


def test_simulated_delay_is_read_in_ns():
    assert threestate.simulated_delay("noise\ndelay = 1.991560e-11\n", "run") == pytest.approx(0.0199156)


@pytest.mark.parametrize("printed, message", [
    ("", "printed 0 delays"),
    ("delay = 1e-11\ndelay = 2e-11\n", "printed 2 delays"),
    ("delay = soon\n", "which is not a number"),
    ("delay = nan\n", "printed the delay nan"),
])
def test_bad_simulated_delay(printed, message):
    with pytest.raises(CharacteriseError, match=message):
        threestate.simulated_delay(printed, "run")


# Second simulation of an enable delay

def enable_arc(driven, enabling=1):
    sense = arcs.POSITIVE if enabling else arcs.NEGATIVE
    return arcs.Arc("TE", "Z", sense, (("A", 1 - driven),), arcs.ENABLE, enabling, driven)


def test_enable_deck():
    cases = [threestate.EnableCase(enable_arc(1), 1.5, 0.001, 0.525),
             threestate.EnableCase(enable_arc(0, enabling=0), 0.6, 0.01, 0.75)]
    text = threestate.enable_deck("evft__einv_1", "/cells/einv.spice", ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"),
                                  cases, CORNER, "/pdk")

    # Each case has a copy of the cell, disabled at the operating point with Z held at the other rail
    assert "xdut0 a_0 te_0 0 0 vdd vdd z_0 evft__einv_1" in text
    assert "xdut1 a_1 te_1 0 0 vdd vdd z_1 evft__einv_1" in text
    assert "vin0_a a_0 0 0\n" in text and "vin1_a a_1 0 1.8\n" in text
    assert "venable0 te_0 0 pwl(0 0 0.25n 0 2.75n 1.8)" in text
    assert "venable1 te_1 0 pwl(0 1.8 0.25n 1.8 1.25n 0)" in text
    assert "vrail0 rail0 0 0\n" in text and "vrail1 rail1 0 1.8\n" in text
    assert "cz0 z_0 0 0.001p" in text and "cz1 z_1 0 0.01p" in text
    assert "vgrip grip 0 pwl(0 1 0.05n 1 0.051n 0)" in text
    assert ".model grip sw vt=0.5 vh=0.2 ron=5000 roff=1e15" in text

    # The window is the longer case's, the step the shorter ramp's or settling time's
    assert "tran 2.625e-05n 3.275n 0 0.0002625n" in text
    assert "meas tran middle0 when v(te_0)=0.9 rise=1" in text and "meas tran reached0 when v(z_0)=0.9 rise=1" in text
    assert "meas tran middle1 when v(te_1)=0.9 fall=1" in text and "meas tran reached1 when v(z_1)=0.9 fall=1" in text
    assert "meas tran z_end1 find v(z_1) at=3.275n" in text
    assert "print before1 after1 delay1" in text


@pytest.mark.parametrize("order", [1, -1])
def test_enable_deck_window_in_either_order(order):
    """The longest case sets the window and the shortest ramp or settling time the step, wherever each stands"""
    cases = [threestate.EnableCase(enable_arc(1), 1.5, 0.001, 0.525),
             threestate.EnableCase(enable_arc(0), 0.01, 0.3, 8.0)][::order]
    text = threestate.enable_deck("evft__einv_1", "/cells/einv.spice", ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"),
                                  cases, CORNER, "/pdk")
    step = 0.01 / 0.6 / 2000
    assert f"tran {step / 10:.9g}n {0.25 + 0.01 / 0.6 + 8.0:.9g}n 0 {step:.9g}n" in text


ENABLE_PRINTED = "before0 = 0.0\nafter0 = 1.8\ndelay0 = 3.1e-11\nbefore1 = 1.8\nafter1 = 0.0\ndelay1 = -6e-12\n"


def test_enable_figures_are_read_in_ns():
    assert threestate.enable_figure(ENABLE_PRINTED, 0, enable_arc(1), 1.8, "run") == pytest.approx(0.031)
    assert threestate.enable_figure(ENABLE_PRINTED, 1, enable_arc(0), 1.8, "run") == pytest.approx(-0.006)


@pytest.mark.parametrize("change, message", [
    (("before0 = 0.0", "before0 = 0.0179"), None),
    (("before0 = 0.0", "before0 = 0.0181"), "Z is at 0.0181 V as the enable moves"),
    (("after0 = 1.8", "after0 = 1.7821"), None),
    (("after0 = 1.8", "after0 = 1.7819"), "Z is at 1.782 V at the end"),
    (("before0 = 0.0\n", ""), "printed 0 before0s"),
    (("delay0 = 3.1e-11", "delay0 = later"), "printed the delay0 'later', which is not a number"),
    (("delay0 = 3.1e-11", "delay0 = 3.1e-11\ndelay0 = 3.1e-11"), "printed 2 delay0s"),
])
def test_enable_levels_and_bad_printing(change, message):
    printed = ENABLE_PRINTED.replace(*change)
    if message is None:
        assert threestate.enable_figure(printed, 0, enable_arc(1), 1.8, "run") == pytest.approx(0.031)
        return
    with pytest.raises(CharacteriseError, match=message):
        threestate.enable_figure(printed, 0, enable_arc(1), 1.8, "run")


# Bands

@pytest.mark.parametrize("value, reference, band, floor, passed", [
    (1.2499, 1.0, 0.25, 0.0, True), (1.2501, 1.0, 0.25, 0.0, False),
    (0.7501, 1.0, 0.25, 0.0, True), (0.7499, 1.0, 0.25, 0.0, False),
    (1.0, 0.0, 0.25, 0.0, False), (1.0, -1.0, 0.25, 0.0, False),
    (0.0219, 0.02, 0.05, 0.002, True), (0.0221, 0.02, 0.05, 0.002, False),
    (0.0181, 0.02, 0.05, 0.002, True), (0.0179, 0.02, 0.05, 0.002, False),
    (0.2099, 0.2, 0.05, 0.002, True), (0.2101, 0.2, 0.05, 0.002, False),
    (math.nan, 0.2, 0.05, 0.002, False), (0.2, math.nan, 0.05, 0.002, False),
])
def test_band_edges(value, reference, band, floor, passed):
    row = threestate.Row("cell", "tt", "figure", value, reference, band, "ns", "ngspice", floor)
    assert row.passed is passed
    assert row.text().startswith("pass" if passed else "FAIL")


# The check on the library's own cell

def _need_extracted():
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing; make builds it before the unit tests")


def test_einvp_8_matches_its_references(tmp_path):
    _need_extracted()
    rows = _check(tmp_path, ROOT / "lib" / CORNERS["tt"].lib_name)
    assert [row.passed for row in rows] == [True, True, True]
    assert sorted(row.figure.split()[2] for row in rows[1:]) == ["0", "1"]


def test_einvp_8_enable_matches_the_settled_start(tmp_path):
    _need_extracted()
    rows = _check(tmp_path, ROOT / "lib" / CORNERS["tt"].lib_name, threestate.check_enable)
    assert [row.figure.split()[4] for row in rows] == ["1", "0"]
    assert [row.passed for row in rows] == [True, True]


@pytest.mark.parametrize("change, message", [
    (("timing_type : three_state_enable ;", "timing_type : three_state_enabled ;"), "has no enable arc from TE"),
    (("cell_fall (", "cell_falls ("), "holds 0 cell_fall"),
    (('index_1 ("0.01, 0.05, 0.2, 0.6, 1.5")', 'index_1 ("0.01, 0.05, 0.6, 0.2, 1.5")'), "does not increase"),
    (('index_2 ("0.001, 0.01, 0.04, 0.1, 0.3")', 'index_2 ("0.001, 0.001, 0.04, 0.1, 0.3")'), "does not increase"),
])
def test_garbled_enable_tables_fail(tmp_path, change, message):
    """Each change is made in einvp_8's enable arc only, and the check stops before it simulates"""
    _need_extracted()
    corner = CORNERS["tt"]
    source = (ROOT / "lib" / corner.lib_name).read_text()
    cell = source.index('cell ("evf16__einvp_8")')
    arc = source.index("timing_type : three_state_enable ;", cell)
    start = source.rindex("timing ()", cell, arc)
    end = source.index("timing ()", arc)
    broken = source[:start] + source[start:end].replace(*change) + source[end:]
    assert broken != source
    path = tmp_path / corner.lib_name
    path.write_text(broken)
    with pytest.raises(CharacteriseError, match=message):
        threestate.check_enable(function.read_cell(EINVP), EINVP, path, corner, EXTRACTED, lef.pdk_root(),
                                tmp_path / "run", "no-ngspice")


def test_enable_check_needs_its_liberty(tmp_path):
    _need_extracted()
    with pytest.raises(CharacteriseError, match="cannot read .*evft__absent.lib"):
        threestate.check_enable(function.read_cell(EINVP), EINVP, tmp_path / "evft__absent.lib", CORNERS["tt"],
                                EXTRACTED, lef.pdk_root(), tmp_path / "run", "no-ngspice")


@pytest.mark.parametrize("attribute, message", [
    ("three_state", "does not float when !TE"),
    ("capacitance", "has no capacitance"),
])
def test_garbled_liberty_fails(tmp_path, attribute, message):
    _need_extracted()
    corner = CORNERS["tt"]
    source = (ROOT / "lib" / corner.lib_name).read_text()

    # Rename the attribute in einvp_8's Z pin only
    pin = source.index('pin ("Z")', source.index('cell ("evf16__einvp_8")'))
    end = source.index("timing ()", pin)
    broken = source[:pin] + source[pin:end].replace(f"{attribute} :", f"{attribute}_taken_out :", 1) + source[end:]
    assert broken != source
    path = tmp_path / corner.lib_name
    path.write_text(broken)
    with pytest.raises(CharacteriseError, match=message):
        threestate.check_cell(function.read_cell(EINVP), EINVP, path, corner, EXTRACTED, lef.pdk_root(),
                              tmp_path / "run", run.find_ngspice())


# Patched copies of the characteriser, simulated at the check's grid point only

DRIVER = """\
import dataclasses, json, sys
from pathlib import Path
from everyfinger import function, lef
from everyfinger.characterise import CharacteriseError, arcs, deck, liberty, measure, run, setup

cell_file, netlist, limits, corner_name, folder, out, where = sys.argv[1:]
corner = next(corner for corner in setup.read_corners(limits) if corner.name == corner_name)
cell = function.read_cell(cell_file)
full = setup.read_grid(cell_file)
point = full.nominal if where == "nominal" else (full.slews[-1], full.loads[0])
grid = dataclasses.replace(full, slews=point[:1], loads=point[1:], nominal=point)
job = run.Job(cell, corner, grid, arcs.find_arcs(cell), arcs.states(cell), Path(folder), arcs.floating_states(cell))
run.prepare(job, netlist, lef.pdk_root())
run.simulate(job, run.find_ngspice())
result = {"capacitance": [], "liberty": None}
for output, levels in job.floating:
    try:
        found = measure.off_capacitance(job.folder / deck.capacitance_name(output, levels), corner.vdd,
                                        deck.sweep_times())
        result["capacitance"].append(list(found))
    except CharacteriseError as error:
        result["capacitance"].append(str(error))
try:
    liberty.write_library(out, corner, [run.figures(job, 1.0, None)])
    result["liberty"] = out
except CharacteriseError as error:
    result["refused"] = str(error)
print("RESULT " + json.dumps(result))
"""


def _patched_copy(tmp_path, patch):
    """The package copied to tmp_path, with the deliberate test bug applied; None for a clean copy"""
    copy = tmp_path / "copy"
    for folder in ("everyfinger", "template", "netlists", "cells"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        text = (FAULTS / patch).read_text()
        assert text.startswith("Deliberate test bug")
        result = subprocess.run(["patch", "-p1", "--batch"], input=text, text=True, cwd=copy,
                                capture_output=True)
        assert result.returncode == 0, f"{patch} does not apply: {result.stdout}{result.stderr}"
    return copy


def _characterise_copy(tmp_path, patch, where="nominal"):
    """Characterise einvp_8 at tt with a copy of the characteriser, at the nominal point or at the
    largest slew and smallest load ("corner")"""
    copy = _patched_copy(tmp_path, patch)
    corner = CORNERS["tt"]
    out = tmp_path / corner.lib_name
    result = subprocess.run([sys.executable, "-c", DRIVER, str(copy / "cells" / EINVP.name), str(EXTRACTED),
                             str(ROOT / "signoff" / "evf16.limits.toml"), corner.name, str(tmp_path / "char"),
                             str(out), where],
                            cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)}, capture_output=True,
                            text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("RESULT ")]
    assert result.returncode == 0 and lines, f"the copy's run crashed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    found = json.loads(lines[-1][len("RESULT "):])
    print(f"{patch or 'clean copy'}: {found}")
    return found


def _check(tmp_path, path, check=threestate.check_cell):
    corner = CORNERS["tt"]
    rows = check(function.read_cell(EINVP), EINVP, path, corner, EXTRACTED, lef.pdk_root(), tmp_path / "check",
                 run.find_ngspice())
    for row in rows:
        print(row.text())
    return rows


def test_clean_copy_passes_at_the_check_point(tmp_path):
    _need_extracted()
    found = _characterise_copy(tmp_path, None)
    assert found["liberty"], found.get("refused")
    assert all(isinstance(entry, list) for entry in found["capacitance"])
    assert [row.passed for row in _check(tmp_path, Path(found["liberty"]))] == [True, True, True]


def test_enable_held_wrong_is_refused(tmp_path):
    """Both measurements refuse a copy that holds the enable at the wrong level"""
    _need_extracted()
    found = _characterise_copy(tmp_path, "three_state_enable_held_wrong.patch")
    assert found["liberty"] is None
    assert "so the driver has not turned off" in found["refused"]
    assert found["capacitance"] and all(isinstance(entry, str) and "on a sweep" in entry
                                        for entry in found["capacitance"])


def test_swapped_disable_tables_fail_the_delay_check(tmp_path):
    """The swap leaves the capacitance alone, so only the delay rows fail"""
    _need_extracted()
    found = _characterise_copy(tmp_path, "three_state_disable_swapped.patch")
    assert found["liberty"], found.get("refused")
    capacitance, *delays = _check(tmp_path, Path(found["liberty"]))
    assert capacitance.passed
    assert [row.passed for row in delays] == [False, False]
    assert max(row.table / row.reference for row in delays) > 2


def test_clean_copy_passes_the_enable_check(tmp_path):
    _need_extracted()
    found = _characterise_copy(tmp_path, None, "corner")
    assert found["liberty"], found.get("refused")
    assert [row.passed for row in _check(tmp_path, Path(found["liberty"]), threestate.check_enable)] == [True, True]


def test_short_idle_fails_the_enable_check(tmp_path):
    """A driver disabled for a short time before its enabling edge gives the quicker Z to 0 edge"""
    _need_extracted()
    found = _characterise_copy(tmp_path, "three_state_enable_short_idle.patch", "corner")
    assert found["liberty"], found.get("refused")
    rows = _check(tmp_path, Path(found["liberty"]), threestate.check_enable)
    assert [row.figure.split()[4] for row in rows] == ["1", "0"]
    assert not rows[1].passed
    assert rows[1].table < rows[1].reference


def test_device_capacitance_needs_every_printed_value(extracted):
    group = {"Z", "n1"}
    known = threestate.net_levels(extracted, {"A": 1, "TE": 0})
    touching, text = threestate.device_deck(extracted, group, known, CORNERS["tt"], "/pdk", 1.8)
    assert [device.name for device in touching] == ["X0", "X1", "X3"]
    assert "xc1 group high group 0 sky130_fd_pr__nfet_01v8" in text
    printed = {f"@m.xc{index}.m{device.model}[{name}]": [1e-15, 1e-15, 1e-15]
               for index, device in enumerate(touching)
               for name in ("capbd", "capbs", "cgdo", "cgso", "cdd", "cds", "csd", "css")}

    # X0 has its drain on the group, X1 both ends, X3 its drain: 3 + 3 + 3 + 2 + 3 values of 1 fF
    assert threestate.device_capacitance(touching, group, printed, 1.8) == pytest.approx(14e-15)
    del printed["@m.xc1.msky130_fd_pr__nfet_01v8[csd]"]
    with pytest.raises(CharacteriseError, match="printed no @m.xc1"):
        threestate.device_capacitance(touching, group, printed, 1.8)


# The command, with the simulations left out. Its progress lines are flushed as they are printed, and no
# test can tell when a line reaches the terminal, so the flush itself is not checked.

def _command(monkeypatch, tmp_path, passed, names=(), enable_passed=True):
    monkeypatch.setattr(run, "find_ngspice", lambda: "ngspice")
    monkeypatch.setattr(lef, "pdk_root", lambda: Path("/pdk"))
    seen = []

    def check_cell(cell, *arguments):
        seen.append((cell.name, "cell"))
        return [threestate.Row(cell.name, "tt", "Z figure", 1.0 if passed else 2.0, 1.0, 0.05, "ns")]

    def check_enable(cell, *arguments):
        seen.append((cell.name, "enable"))
        return [threestate.Row(cell.name, "tt", "Z enable", 1.0 if enable_passed else 2.0, 1.0, 0.05, "ns")]
    monkeypatch.setattr(threestate, "check_cell", check_cell)
    monkeypatch.setattr(threestate, "check_enable", check_enable)
    status = threestate.main([*names, "--build", str(tmp_path)])
    return status, seen


@pytest.mark.parametrize("passed, enable_passed, status", [(True, True, 0), (False, True, 1), (True, False, 1)])
def test_command_status_follows_the_rows(monkeypatch, tmp_path, capsys, passed, enable_passed, status):
    found, seen = _command(monkeypatch, tmp_path, passed, enable_passed=enable_passed)
    print(capsys.readouterr())
    assert found == status
    # Both checks run once for each cell at each corner
    assert sorted(set(seen)) == [(name, kind) for name in ("evf16__ebufn_8", "evf16__einvp_8")
                                 for kind in ("cell", "enable")]
    assert len(seen) == 8


def test_command_refuses_a_cell_without_a_three_state_output(monkeypatch, tmp_path, capsys):
    found, seen = _command(monkeypatch, tmp_path, True, ["evf16__inv_4"])
    assert found == 1 and not seen
    assert "evf16__inv_4 has no three-state output" in capsys.readouterr().err


def test_command_fails_on_a_missing_cell_file(monkeypatch, tmp_path, capsys):
    found, _ = _command(monkeypatch, tmp_path, True, ["evf16__nothing_1"])
    assert found == 1
    assert "cannot read the cell file" in capsys.readouterr().err
