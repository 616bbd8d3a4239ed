"""Pin access top and verdict"""

import re

import pytest

from copies import flow_script
from everyfinger.template import load

pins_top = flow_script("pins_top")
pins_check = flow_script("pins_check")

SUPPLIES = """\
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
"""

LEF = f"""\
VERSION 5.7 ;
MACRO test__inv_1
  CLASS CORE ;
  SIZE 0.920 BY 5.440 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
{SUPPLIES}  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END test__inv_1

MACRO test__einvp_1
  CLASS CORE ;
  SIZE 1.840 BY 5.440 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
  END TE
{SUPPLIES}  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
  END Z
END test__einvp_1

MACRO test__tap_1
  CLASS CORE ;
  SIZE 0.460 BY 5.440 ;
{SUPPLIES}END test__tap_1

END LIBRARY
"""

PINS = {"test__inv_1": {"A": "input", "Y": "output"},
        "test__einvp_1": {"A": "input", "TE": "input", "Z": "output"}}


def write(tmp_path, text):
    lef = tmp_path / "test.lef"
    lef.write_text(text)
    return lef


def run(tmp_path, text, cells, *options):
    out = tmp_path / "top.v"
    code = pins_top.main([str(write(tmp_path, text)), *cells, "--tap", "test__tap_1", "--out", str(out),
                          *options])
    return code, out


def test_top_ties_each_pin_to_its_own_port(tmp_path):
    code, out = run(tmp_path, LEF, list(PINS))
    assert code == 0
    text = out.read_text()
    print(f"top of {len(PINS)} cells: {len(text.splitlines())} lines")

    # Read the ports and the instances
    ports = dict((name, kind) for kind, name in re.findall(r"^\s+(input|output|inout) (\w+),?$", text, re.M))
    instances = re.findall(r"^\s+(\w+) (\w+) \((.*)\);$", text, re.M)
    taps = [name for cell, name, _ in instances if cell == "test__tap_1"]
    assert len(taps) == pins_top.ROWS

    # Check every connection
    used = []
    for cell, pins in PINS.items():
        copies = [(name, connections) for master, name, connections in instances if master == cell]
        print(f"{cell}: {len(copies)} instances")
        assert len(copies) == pins_top.COPIES
        for name, connections in copies:
            tied = dict(re.findall(r"\.(\w+)\((\w+)\)", connections))
            assert set(tied) == set(pins), f"{name} ties {sorted(tied)}"
            for pin, net in tied.items():
                assert ports.get(net) == pins[pin], f"{name}/{pin} goes to {ports.get(net)} port {net}"
                used.append(net)
    assert len(used) == len(set(used)) == len(ports)


def test_lef_without_macro_fails(tmp_path, capsys):
    code, out = run(tmp_path, "VERSION 5.7 ;\nEND LIBRARY\n", list(PINS))
    message = capsys.readouterr().err
    print(message.strip())
    assert code == 1
    assert "holds no MACRO" in message
    assert not out.exists()


def test_pin_without_direction_fails(tmp_path, capsys):
    text = LEF.replace("  PIN TE\n    DIRECTION INPUT ;\n", "  PIN TE\n")
    code, out = run(tmp_path, text, list(PINS))
    message = capsys.readouterr().err
    print(message.strip())
    assert code == 1
    assert "pin test__einvp_1/TE has no DIRECTION" in message
    assert not out.exists()


@pytest.mark.parametrize("cells, expected", [
    (["test__mux2_1"], "has no MACRO test__mux2_1"),
    ([], "no row cell"),
])
def test_missing_cells_fail(tmp_path, capsys, cells, expected):
    code, _ = run(tmp_path, LEF, cells)
    message = capsys.readouterr().err
    print(message.strip())
    assert code == 1
    assert expected in message


def test_tracks_follow_the_rule_table(tmp_path):
    tracks = tmp_path / "tracks.tcl"
    code, _ = run(tmp_path, LEF, list(PINS), "--tracks", str(tracks))
    assert code == 0
    lines = [line for line in tracks.read_text().splitlines() if not line.startswith("#")]
    print(f"{tracks.name}: {lines}")
    assert len(lines) == 1

    # Compare with the raw keys of the rule table
    words = lines[0].split()
    assert words[:2] == ["make_tracks", "li1"]
    options = {name: float(value) for name, value in zip(words[2::2], words[3::2])}
    raw = load().raw
    expected = {"-x_offset": raw["tracks"]["vertical_offset"],
                "-x_pitch": raw["tracks"]["vertical_pitch"],
                "-y_offset": raw["tracks"]["horizontal_offset"],
                "-y_pitch": raw["row"]["track_pitch"]}
    print(f"rule table: {expected}")
    assert options.keys() == expected.keys()
    for name, value in expected.items():
        assert options[name] == pytest.approx(value, abs=1e-9), name


# Verdict of the OpenROAD run

PLACEMENTS = """\
pins: linked 5 instances
pins: placed tap_0 evf16__tap_2 N 4.6 5.44
pins: placed evf16__inv_4_0 evf16__inv_4 N 5.52 5.44
pins: placed evf16__inv_4_1 evf16__inv_4 FN 7.36 5.44
pins: placed tap_1 evf16__tap_2 FS 4.6 10.88
pins: placed evf16__inv_4_2 evf16__inv_4 FS 5.52 10.88
pins: placed evf16__inv_4_3 evf16__inv_4 S 7.36 10.88
pins: placed 8 ports
pins: global route done
[INFO DRT-0199]   Number of violations = 0.
"""
FINISHED = "pins: finished with 8 nets, 0 violations and 0 unrouted nets\n"
EXITED = "pins: openroad exited with 0\n"
CLEAN = PLACEMENTS + FINISHED + EXITED

SPACING = """\
violation type: Metal Spacing
\tsrcs: net:evf16__inv_4_3_Y
\tbbox = (31.3500, 13.6550) - (31.4400, 14.1800) on Layer met1
"""
SHORT = """\
violation type: Short
\tsrcs: net:evf16__inv_4_0_A net:evf16__inv_4_1_A
\tbbox = (6.1000, 5.9000) - (6.2400, 6.0400) on Layer met2
"""


def judge(tmp_path, capsys, log, report=""):
    """Run the verdict on a log and a report, leaving out a file given as None"""
    paths = tmp_path / "openroad.log", tmp_path / "drc.rpt"
    for path, text in zip(paths, (log, report)):
        if text is not None:
            path.write_text(text)
    code = pins_check.main([str(path) for path in paths] + ["--cells", "evf16__inv_4"])
    output = capsys.readouterr()
    message = output.out + output.err
    print(message.strip())
    return code, message


def test_clean_log_passes(tmp_path, capsys):
    code, message = judge(tmp_path, capsys, CLEAN)
    assert code == 0
    assert "every pin reached, 8 nets routed" in message


@pytest.mark.parametrize("log, expected", [
    (PLACEMENTS + "[ERROR DRT-0073] No access point for evf16__inv_4_1/A (evf16__inv_4).\n"
     "Error: pins.tcl, 121 DRT-0073\n" "pins: openroad exited with 1\n",
     "evf16__inv_4 pin A has no access point (FN)"),
    (CLEAN.replace(FINISHED, "[ERROR DRT-0073] No access point for X/A (CELL)\n" + FINISHED),
     "CELL pin A has no access point (X)"),
])
def test_pin_without_access_fails(tmp_path, capsys, log, expected):
    code, message = judge(tmp_path, capsys, log, None)
    assert code == 1
    assert expected in message


@pytest.mark.parametrize("violations, report, expected", [
    (0, "", 0),
    (1, SPACING, 1),
])
def test_violation_limit_is_zero(tmp_path, capsys, violations, report, expected):
    log = CLEAN.replace("0 violations", f"{violations} violations")
    code, message = judge(tmp_path, capsys, log, report)
    assert code == expected
    if expected:
        assert "left 1 violations" in message
        assert "Metal Spacing on met1 (1)" in message


@pytest.mark.parametrize("dropped", ["FN", "S"])
def test_cell_missing_an_orientation_fails(tmp_path, capsys, dropped):
    line = next(line for line in PLACEMENTS.splitlines() if f"evf16__inv_4 {dropped} " in line)
    code, message = judge(tmp_path, capsys, CLEAN.replace(line + "\n", ""))
    assert code == 1
    assert f"evf16__inv_4 was not placed {dropped}" in message


def test_cell_missing_from_the_run_fails(tmp_path, capsys):
    paths = tmp_path / "openroad.log", tmp_path / "drc.rpt"
    paths[0].write_text(CLEAN)
    paths[1].write_text("")
    code = pins_check.main([str(path) for path in paths] + ["--cells", "evf16__inv_4", "evf16__einvp_8"])
    message = capsys.readouterr().err
    print(message.strip())
    assert code == 1
    assert "evf16__einvp_8 was not placed N FN FS S" in message


def test_unrouted_net_fails(tmp_path, capsys):
    log = CLEAN.replace(FINISHED, "pins: net evf16__inv_4_2_Y has no wire\n"
                                  + FINISHED.replace("0 unrouted", "1 unrouted"))
    code, message = judge(tmp_path, capsys, log)
    assert code == 1
    assert "1 nets are left unrouted: evf16__inv_4_2_Y" in message


def test_unrouted_net_named_but_not_counted_fails(tmp_path, capsys):
    log = CLEAN.replace(FINISHED, "pins: net evf16__inv_4_2_Y has no wire\n" + FINISHED)
    code, message = judge(tmp_path, capsys, log)
    assert code == 1
    assert "evf16__inv_4_2_Y without wire" in message


@pytest.mark.parametrize("log, expected", [
    (PLACEMENTS + FINISHED, "holds no exit status"),
    (PLACEMENTS + "[INFO DRT-0194] Start detail routing.\n", "stopped before routing was finished"),
    (CLEAN.replace("exited with 0", "exited with 1"), "OpenROAD exited with 1"),
    (CLEAN.replace("exited with 0", "exited with zero"), "cannot be read: pins: openroad exited with zero"),
])
def test_unfinished_run_fails(tmp_path, capsys, log, expected):
    code, message = judge(tmp_path, capsys, log)
    assert code == 1
    assert expected in message


@pytest.mark.parametrize("finished", [
    "pins: finished with 8 nets, no violations and 0 unrouted nets\n",
    "pins: finished with 8 nets\n",
    "pins: finished with 8 nets, 0 violations and 0 unrouted nets and more\n",
])
def test_garbled_outcome_fails(tmp_path, capsys, finished):
    code, message = judge(tmp_path, capsys, CLEAN.replace(FINISHED, finished))
    assert code == 1
    assert "cannot be read" in message


def test_repeated_outcome_fails(tmp_path, capsys):
    code, message = judge(tmp_path, capsys, CLEAN + CLEAN)
    assert code == 1
    assert "reports the routing 2 times" in message


def test_error_line_fails_a_finished_run(tmp_path, capsys):
    log = CLEAN.replace(FINISHED, "[ERROR GRT-0118] Routing congestion too high.\n" + FINISHED)
    code, message = judge(tmp_path, capsys, log)
    assert code == 1
    assert "GRT-0118" in message


def test_missing_log_fails(tmp_path, capsys):
    code, message = judge(tmp_path, capsys, None)
    assert code == 1
    assert "cannot read the OpenROAD log" in message


@pytest.mark.parametrize("violations", [1, 0])
def test_missing_report_fails(tmp_path, capsys, violations):
    log = CLEAN.replace("0 violations", f"{violations} violations")
    code, message = judge(tmp_path, capsys, log, None)
    assert code == 1
    assert "cannot read the violation report" in message


@pytest.mark.parametrize("violations, report", [
    (0, SPACING),
    (2, SPACING),
    (1, "violation type: Metal Spacing\n\tsrcs: net:evf16__inv_4_3_Y\n"),
])
def test_report_disagreeing_with_log_fails(tmp_path, capsys, violations, report):
    log = CLEAN.replace("0 violations", f"{violations} violations")
    code, message = judge(tmp_path, capsys, log, report)
    assert code == 1
    assert "but the log counts" in message


@pytest.mark.parametrize("report", [SPACING + SHORT, SHORT + SPACING])
def test_violation_kinds_in_either_order(tmp_path, capsys, report):
    path = tmp_path / "drc.rpt"
    path.write_text(report)
    summary = pins_check.violation_summary(path)
    print(f"summary: {summary}")
    assert summary == "Metal Spacing on met1 (1), Short on met2 (1)"
    code, message = judge(tmp_path, capsys, CLEAN.replace("0 violations", "2 violations"), report)
    assert code == 1
    assert "left 2 violations" in message and summary in message
