# evf16__einvp_8

<!-- Written by evf datasheet (make datasheets); edit the generator, not this file. -->

`evf16__einvp_8` computes `Z = TE ? !A : z`. It is 5.520 um wide and 5.440 um tall. The table sets it beside `sky130_fd_sc_hd__einvp_8`, the kit's cell of the same function and drive.

![evf16__einvp_8](evf16__einvp_8.png)

## Figures

| figure | unit | corner | `evf16__einvp_8` | `evf16__einvp_8` at 549541d | `sky130_fd_sc_hd__einvp_8` | run |
| --- | --- | --- | --- | --- | --- | --- |
| area | um2 |  | 30.029 | 30.029 | 22.522 | LEF |
| width | sites |  | 12 | 12 | 18 | LEF |
| single contacts where two fit | count |  | 0 | 0 | 2 | yield |
| one-licon poly pads | count |  | 2 | 1 | 2 | yield |
| spacings under the yield margin | count |  | 0 | 7 | 14 | yield |
| delay, worse edge | ps | tt | 372.1 | 371.8 | 504.2 | drive |
| delay, worse edge | ps | ss | 470.2 | 469.8 | 702.1 | drive |
| delay, output rising | ps | tt | 372.1 | 371.8 | 504.2 | drive |
| delay, output rising | ps | ss | 470.2 | 469.8 | 702.1 | drive |
| delay, output falling | ps | tt | 204.3 | 204.1 | 217.7 | drive |
| delay, output falling | ps | ss | 293.4 | 293.0 | 321.8 | drive |
| delay, output rising | ps | tt | 230.3 | 230.0 | 306.2 | characterise |
| delay, output rising | ps | ss | 283.4 | 283.0 | 414.3 | characterise |
| delay, output falling | ps | tt | 141.1 | 140.8 | 149.6 | characterise |
| delay, output falling | ps | ss | 194.6 | 194.2 | 210.2 | characterise |
| delay, output rising | ps | tt |  |  | 355.0 | kit Liberty |
| delay, output rising | ps | ss |  |  | 488.5 | kit Liberty |
| delay, output falling | ps | tt |  |  | 171.6 | kit Liberty |
| delay, output falling | ps | ss |  |  | 263.0 | kit Liberty |
| output slew, rising | ps | tt | 224.8 | 224.5 | 294.9 | characterise |
| output slew, rising | ps | ss | 289.4 | 288.9 | 421.4 | characterise |
| output slew, falling | ps | tt | 107.4 | 107.2 | 114.1 | characterise |
| output slew, falling | ps | ss | 148.4 | 148.0 | 165.8 | characterise |
| input capacitance | fF | tt | 18.697 | 18.587 | 18.927 | characterise |
| input capacitance | fF | ss | 18.371 | 18.261 | 18.517 | characterise |
| internal energy, rise plus fall | fJ | tt | 41.6 | 40.5 | 39.5 | characterise |
| internal energy, rise plus fall | fJ | ss | 34.7 | 33.8 | 34.0 | characterise |
| leakage, mean of the input states | nW | tt | 0.942 | 0.942 | 0.007 | characterise |
| leakage, mean of the input states | nW | ss | 4.589 | 4.588 | 0.026 | characterise |
| off-state capacitance of Z | fF | tt | 17.810 | 17.503 | 17.627 | characterise |
| off-state capacitance of Z | fF | ss | 18.849 | 18.516 | 18.280 | characterise |
| enable delay, output rising | ps | tt | 289.0 | 277.9 | 365.2 | characterise |
| enable delay, output rising | ps | ss | 387.2 | 373.4 | 524.0 | characterise |
| enable delay, output falling | ps | tt | 132.6 | 130.8 | 139.8 | characterise |
| enable delay, output falling | ps | ss | 188.2 | 185.4 | 203.0 | characterise |
| disable delay, 0 to Z | ps | tt | 20.3 | 20.1 | 20.3 | characterise |
| disable delay, 0 to Z | ps | ss | 16.8 | 16.3 | 17.5 | characterise |
| disable delay, 1 to Z | ps | tt | 190.8 | 182.7 | 243.2 | characterise |
| disable delay, 1 to Z | ps | ss | 231.7 | 220.6 | 310.4 | characterise |
| disable delay, 0 to Z | ps | tt |  |  | 34.7 | kit Liberty |
| disable delay, 0 to Z | ps | ss |  |  | 20.4 | kit Liberty |
| disable delay, 1 to Z | ps | tt |  |  | 228.7 | kit Liberty |
| disable delay, 1 to Z | ps | ss |  |  | 293.6 | kit Liberty |
| current into Z while disabled, largest | nA | tt | 0.612 | 0.612 | 0.038 | offstate |
| current into Z while disabled, largest | nA | ss | 4.648 | 4.647 | 0.062 | offstate |

## Notes

At tt, the worse edge of `evf16__einvp_8` is 26% faster than that of `sky130_fd_sc_hd__einvp_8` on the same bench, and its leakage is 127 times the kit cell's. At 0.2 ns and 0.1 pF, the kit's own Liberty gives 355.0 ps rising and 171.6 ps falling where the characterisation gives 306.2 ps and 149.6 ps on the kit cell.

At ss, the worse edge of `evf16__einvp_8` is 33% faster than that of `sky130_fd_sc_hd__einvp_8` on the same bench, and its leakage is 179 times the kit cell's. At 0.2 ns and 0.1 pF, the kit's own Liberty gives 488.5 ps rising and 263.0 ps falling where the characterisation gives 414.3 ps and 210.2 ps on the kit cell.

`evf16__einvp_8` takes 12 sites and `sky130_fd_sc_hd__einvp_8` 18. A site of `evf16site` holds 2 times the area of a `unithd` site, so `evf16__einvp_8` takes 1.33 times the kit cell's area.

At tt, the worse edge of `evf16__einvp_8` is 0.1% slower than at commit 549541d (372.1 ps against 371.8 ps). At tt, the internal energy of `evf16__einvp_8` is 2.7% higher than at commit 549541d (41.6 fJ against 40.5 fJ). At ss, the worse edge of `evf16__einvp_8` is 0.1% slower than at commit 549541d (470.2 ps against 469.8 ps). At ss, the internal energy of `evf16__einvp_8` is 2.7% higher than at commit 549541d (34.7 fJ against 33.8 fJ).

## Runs

Every figure comes from one run of `make datasheets` at commit 2c9097f on 2026-12-21, except those under `evf16__einvp_8` at 549541d, which were read from the page that this run replaced and come from its run at commit 549541d on 2026-12-20. Both cells were extracted from their layouts with `signoff extract` and simulated with ngspice 45 and the kit's `libs.tech/combined` models, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

| run | what it is |
| --- | --- |
| drive | `benches/drive.sp`, the sign-off's drive bench: a straight input ramp of 0.2 ns from 20% to 80%, a 200 fF load, with the enable asserted, delay at 50% |
| offstate | `benches/offstate.sp`, the sign-off's offstate bench: the cell disabled, with Z held at 0 V and at VDD and A at 0 and at 1, and the largest magnitude of the four currents into Z |
| characterise | `evf characterise` on the extracted netlist, read at the cell's nominal point (0.2 ns, 0.1 pF) of its 5 x 5 grid; leakage is the mean over every input state |
| disable delay | in `evf characterise`, Z is held by a source 10% of the swing from the rail it is driven to, and the delay runs from the enable input's 50% crossing until the current into Z has fallen to 10% of its value before the edge. The held output takes no current from its load, so the figure is the same at every load. The kit's Liberty measures its disable arcs in its own way. |
| kit Liberty | the kit's own Liberty of that corner, interpolated at 0.2 ns and 0.1 pF |
| LEF | width times height of the LEF macro, and its width over the site width (0.46 um for `evf16site` and 0.46 um for the kit's `unithd`) |
| yield | `evf yield` on each cell's GDS, the kit's read from its library GDS: cuts alone in an overlap where two fit, gate pads of one licon whose poly has no other, and pairs of diff, poly, li1 or met1 shapes closer than the minimum spacing plus 0.03 um |
