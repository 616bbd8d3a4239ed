"""Drive bench and the kit comparison"""

from pathlib import Path

import pytest

from everyfinger import lef
from everyfinger.characterise import CharacteriseError, bench, datasheet, setup

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "drive.sp"
CONFIG = ROOT / "signoff" / "evf16.toml"
CORNERS = {corner.name: corner for corner in setup.read_corners(ROOT / "signoff" / "evf16.limits.toml")}
KIT_CELL = "sky130_fd_sc_hd__inv_4"
NOMINAL = (0.2, 0.1)

INVERTER = """\
* inverter with one weak device
.subckt evf16__inv_4 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w={pfet} l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
.ends
"""


@pytest.mark.parametrize("slow, pfet, nfet", [("rise", 0.42, 4.0), ("fall", 8.0, 0.42)])
def test_drive_bench_prints_the_worse_edge(tmp_path, slow, pfet, nfet):
    netlist = tmp_path / "inverter.spice"
    netlist.write_text(INVERTER.format(pfet=pfet, nfet=nfet))
    printed = bench.run(BENCH, CORNERS["tt"], [netlist], tmp_path / "run", lef.pdk_root())
    rise, fall = printed["inv_4_a_y_rise_ps"], printed["inv_4_a_y_fall_ps"]
    print(f"weak {slow}: rise {rise:.1f} ps, fall {fall:.1f} ps, worse {printed['inv_4_a_y_ps']:.1f} ps")

    # The fixture must make the named edge the slower one, by a clear margin
    slower, faster = (rise, fall) if slow == "rise" else (fall, rise)
    assert slower > 1.5 * faster
    assert printed["inv_4_a_y_ps"] == slower


def test_drive_bench_fails_without_the_cell(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(INVERTER.format(pfet=1, nfet=1).replace("evf16__inv_4", "evf16__other_1"))
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        bench.run(BENCH, CORNERS["tt"], [netlist], tmp_path / "run", lef.pdk_root())


def test_drive_bench_refuses_a_rename_it_cannot_make(tmp_path):
    with pytest.raises(CharacteriseError, match="never names nokit_inv"):
        bench.deck_text(BENCH, CORNERS["tt"], [], lef.pdk_root(), {"nokit_inv": KIT_CELL})


def test_kit_inverter_on_the_bench_matches_the_kit_liberty(tmp_path):
    """The bench on the kit's extracted inv_4 against the kit's own tt table, within 10%.

    At 0.2 ns and 0.1 pF the kit's rise delay is 1.8 times its fall delay, so a
    swapped edge or a factor of 2 falls far outside the band."""
    pdk_root = lef.pdk_root()
    netlist = bench.extract(CONFIG, KIT_CELL, tmp_path / "kit")
    printed = bench.run(BENCH, CORNERS["tt"], [netlist], tmp_path / "run", pdk_root, {"evf16__inv_4": KIT_CELL})
    rise, fall = datasheet.kit_table_delays(pdk_root, CORNERS["tt"], KIT_CELL, "A", "Y", NOMINAL)
    print(f"kit inv_4 at tt: bench rise {printed['inv_4_a_y_rise_ps']:.1f} ps, fall {printed['inv_4_a_y_fall_ps']:.1f} ps;"
          f" kit Liberty rise {rise:.1f} ps, fall {fall:.1f} ps")
    assert printed["inv_4_a_y_rise_ps"] == pytest.approx(rise, rel=0.10)
    assert printed["inv_4_a_y_fall_ps"] == pytest.approx(fall, rel=0.10)
    assert printed["inv_4_a_y_ps"] == pytest.approx(max(rise, fall), rel=0.10)
