# evf16__mux2i_4

<!-- Written by evf datasheet (make datasheets); edit the generator, not this file. -->

`evf16__mux2i_4` computes `Y = !(S ? A1 : A0)`. It is 5.060 um wide and 5.440 um tall. The table sets it beside `sky130_fd_sc_hd__mux2i_4`, the kit's cell of the same function and drive.

![evf16__mux2i_4](evf16__mux2i_4.png)

## Figures

| figure | unit | corner | `evf16__mux2i_4` | `evf16__mux2i_4` at 8997690 | `sky130_fd_sc_hd__mux2i_4` | run |
| --- | --- | --- | --- | --- | --- | --- |
| area | um2 |  | 27.526 | 27.526 | 22.522 | LEF |
| width | sites |  | 11 | 11 | 18 | LEF |
| single contacts where two fit | count |  | 0 |  | 1 | yield |
| one-licon poly pads | count |  | 7 |  | 1 | yield |
| spacings under the yield margin | count |  | 10 |  | 20 | yield |
| delay, worse edge | ps | tt | 402.7 | 402.7 | 532.2 | drive |
| delay, worse edge | ps | ss | 512.0 | 512.0 | 745.0 | drive |
| delay, output rising | ps | tt | 402.7 | 402.7 | 532.2 | drive |
| delay, output rising | ps | ss | 512.0 | 512.0 | 745.0 | drive |
| delay, output falling | ps | tt | 219.5 | 219.5 | 233.4 | drive |
| delay, output falling | ps | ss | 319.0 | 319.0 | 348.5 | drive |
| delay, output rising | ps | tt | 402.7 | 402.7 | 532.2 | characterise |
| delay, output rising | ps | ss | 512.0 | 512.0 | 745.0 | characterise |
| delay, output falling | ps | tt | 219.5 | 219.5 | 233.4 | characterise |
| delay, output falling | ps | ss | 319.0 | 319.0 | 348.5 | characterise |
| delay, output rising | ps | tt |  |  | 687.9 | kit Liberty |
| delay, output rising | ps | ss |  |  | 1032.4 | kit Liberty |
| delay, output falling | ps | tt |  |  | 275.2 | kit Liberty |
| delay, output falling | ps | ss |  |  | 486.8 | kit Liberty |
| output slew, rising | ps | tt | 453.0 | 453.0 | 586.6 | characterise |
| output slew, rising | ps | ss | 591.5 | 591.5 | 838.9 | characterise |
| output slew, falling | ps | tt | 187.0 | 187.0 | 204.0 | characterise |
| output slew, falling | ps | ss | 296.8 | 296.8 | 335.8 | characterise |
| input capacitance | fF | tt | 14.641 | 14.641 | 12.248 | characterise |
| input capacitance | fF | ss | 14.399 | 14.399 | 11.977 | characterise |
| internal energy, rise plus fall | fJ | tt | 57.8 | 57.8 | 56.1 | characterise |
| internal energy, rise plus fall | fJ | ss | 47.9 | 47.9 | 46.4 | characterise |
| leakage, mean of the input states | nW | tt | 1.139 | 1.139 | 0.010 | characterise |
| leakage, mean of the input states | nW | ss | 5.762 | 5.762 | 0.033 | characterise |

## Notes

At tt, the worse edge of `evf16__mux2i_4` is 24% faster than that of `sky130_fd_sc_hd__mux2i_4` on the same bench, and its leakage is 110 times the kit cell's. At 0.2 ns and 0.1 pF, the kit's own Liberty gives 687.9 ps rising and 275.2 ps falling where the characterisation gives 532.2 ps and 233.4 ps on the kit cell.

At ss, the worse edge of `evf16__mux2i_4` is 31% faster than that of `sky130_fd_sc_hd__mux2i_4` on the same bench, and its leakage is 173 times the kit cell's. At 0.2 ns and 0.1 pF, the kit's own Liberty gives 1032.4 ps rising and 486.8 ps falling where the characterisation gives 745.0 ps and 348.5 ps on the kit cell.

Each delay, slew and energy is the larger of those from A0 and A1 at its row, on the drive bench, in the characterisation and in the kit's Liberty alike. The drive bench also holds the other data input low and high and takes the slower level. The arcs of the other inputs are not shown.

`evf16__mux2i_4` takes 11 sites and `sky130_fd_sc_hd__mux2i_4` 18. A site of `evf16site` holds 2 times the area of a `unithd` site, so `evf16__mux2i_4` takes 1.22 times the kit cell's area.

## Runs

Every figure comes from one run of `make datasheets` at commit 549541d on 2026-12-20, except those under `evf16__mux2i_4` at 8997690, which were read from the page that this run replaced and come from its run at commit 8997690 on 2026-12-20. Both cells were extracted from their layouts with `signoff extract` and simulated with ngspice 45 and the kit's `libs.tech/combined` models, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

| run | what it is |
| --- | --- |
| drive | `benches/drive.sp`, the sign-off's drive bench: a straight input ramp of 0.2 ns from 20% to 80%, a 100 fF load, delay at 50% |
| characterise | `evf characterise` on the extracted netlist, read at the cell's nominal point (0.2 ns, 0.1 pF) of its 5 x 5 grid; leakage is the mean over every input state |
| kit Liberty | the kit's own Liberty of that corner, interpolated at 0.2 ns and 0.1 pF |
| LEF | width times height of the LEF macro, and its width over the site width (0.46 um for `evf16site` and 0.46 um for the kit's `unithd`) |
| yield | `evf yield` on each cell's GDS, the kit's read from its library GDS: cuts alone in an overlap where two fit, gate pads of one licon whose poly has no other, and pairs of diff, poly, li1 or met1 shapes closer than the minimum spacing plus 0.03 um |
