# evf16__ebufn_8

<!-- Written by evf datasheet (make datasheets); edit the generator, not this file. -->

`evf16__ebufn_8` computes `Z = !TE_B ? A : z`. It is 5.980 um wide and 5.440 um tall. The table sets it beside `sky130_fd_sc_hd__ebufn_8`, the kit's cell of the same function and drive.

![evf16__ebufn_8](evf16__ebufn_8.png)

## Figures

| figure | unit | corner | `evf16__ebufn_8` | `evf16__ebufn_8` at 549541d | `sky130_fd_sc_hd__ebufn_8` | run |
| --- | --- | --- | --- | --- | --- | --- |
| area | um2 |  | 32.531 | 32.531 | 26.275 | LEF |
| width | sites |  | 13 | 13 | 21 | LEF |
| single contacts where two fit | count |  | 0 | 0 | 3 | yield |
| one-licon poly pads | count |  | 1 | 2 | 3 | yield |
| spacings under the yield margin | count |  | 7 | 4 | 24 | yield |
| delay, worse edge | ps | tt | 418.5 | 418.2 | 546.5 | drive |
| delay, worse edge | ps | ss | 555.1 | 554.7 | 787.1 | drive |
| delay, output rising | ps | tt | 418.5 | 418.2 | 546.5 | drive |
| delay, output rising | ps | ss | 555.1 | 554.7 | 787.1 | drive |
| delay, output falling | ps | tt | 311.9 | 311.4 | 364.0 | drive |
| delay, output falling | ps | ss | 429.4 | 428.8 | 518.8 | drive |
| delay, output rising | ps | tt | 275.7 | 275.4 | 348.3 | characterise |
| delay, output rising | ps | ss | 368.2 | 367.7 | 500.0 | characterise |
| delay, output falling | ps | tt | 249.2 | 248.6 | 295.2 | characterise |
| delay, output falling | ps | ss | 329.8 | 329.1 | 406.4 | characterise |
| delay, output rising | ps | tt |  |  | 414.5 | kit Liberty |
| delay, output rising | ps | ss |  |  | 673.7 | kit Liberty |
| delay, output falling | ps | tt |  |  | 316.7 | kit Liberty |
| delay, output falling | ps | ss |  |  | 504.9 | kit Liberty |
| output slew, rising | ps | tt | 222.1 | 222.1 | 299.2 | characterise |
| output slew, rising | ps | ss | 291.2 | 291.1 | 428.1 | characterise |
| output slew, falling | ps | tt | 97.7 | 97.7 | 110.6 | characterise |
| output slew, falling | ps | ss | 152.6 | 152.6 | 178.5 | characterise |
| input capacitance | fF | tt | 14.171 | 14.187 | 12.024 | characterise |
| input capacitance | fF | ss | 14.076 | 14.104 | 11.858 | characterise |
| internal energy, rise plus fall | fJ | tt | 114.1 | 114.1 | 118.7 | characterise |
| internal energy, rise plus fall | fJ | ss | 91.9 | 91.9 | 95.4 | characterise |
| leakage, mean of the input states | nW | tt | 1.269 | 1.269 | 0.010 | characterise |
| leakage, mean of the input states | nW | ss | 6.143 | 6.143 | 0.033 | characterise |
| off-state capacitance of Z | fF | tt | 17.689 | 17.571 | 18.143 | characterise |
| off-state capacitance of Z | fF | ss | 18.701 | 18.584 | 18.822 | characterise |
| enable delay, output rising | ps | tt | 237.6 | 235.8 | 319.5 | characterise |
| enable delay, output rising | ps | ss | 295.4 | 292.8 | 438.1 | characterise |
| enable delay, output falling | ps | tt | 233.4 | 228.7 | 304.5 | characterise |
| enable delay, output falling | ps | ss | 312.0 | 305.9 | 422.6 | characterise |
| disable delay, 0 to Z | ps | tt | 109.1 | 108.5 | 136.9 | characterise |
| disable delay, 0 to Z | ps | ss | 158.4 | 157.6 | 188.4 | characterise |
| disable delay, 1 to Z | ps | tt | 32.4 | 32.6 | 21.8 | characterise |
| disable delay, 1 to Z | ps | ss | 54.8 | 55.2 | 42.4 | characterise |
| disable delay, 0 to Z | ps | tt |  |  | 129.8 | kit Liberty |
| disable delay, 0 to Z | ps | ss |  |  | 203.1 | kit Liberty |
| disable delay, 1 to Z | ps | tt |  |  | 40.5 | kit Liberty |
| disable delay, 1 to Z | ps | ss |  |  | 67.1 | kit Liberty |
| current into Z while disabled, largest | nA | tt | 0.612 | 0.612 | 0.038 | offstate |
| current into Z while disabled, largest | nA | ss | 4.647 | 4.647 | 0.063 | offstate |

## Notes

At tt, the worse edge of `evf16__ebufn_8` is 23% faster than that of `sky130_fd_sc_hd__ebufn_8` on the same bench, and its leakage is 123 times the kit cell's. At 0.2 ns and 0.1 pF, the kit's own Liberty gives 414.5 ps rising and 316.7 ps falling where the characterisation gives 348.3 ps and 295.2 ps on the kit cell.

At ss, the worse edge of `evf16__ebufn_8` is 29% faster than that of `sky130_fd_sc_hd__ebufn_8` on the same bench, and its leakage is 188 times the kit cell's. At 0.2 ns and 0.1 pF, the kit's own Liberty gives 673.7 ps rising and 504.9 ps falling where the characterisation gives 500.0 ps and 406.4 ps on the kit cell.

`evf16__ebufn_8` takes 13 sites and `sky130_fd_sc_hd__ebufn_8` 21. A site of `evf16site` holds 2 times the area of a `unithd` site, so `evf16__ebufn_8` takes 1.24 times the kit cell's area.

At tt, the worse edge of `evf16__ebufn_8` is 0.1% slower than at commit 549541d (418.5 ps against 418.2 ps). At ss, the worse edge of `evf16__ebufn_8` is 0.1% slower than at commit 549541d (555.1 ps against 554.7 ps).

## Runs

Every figure comes from one run of `make datasheets` at commit 2c9097f on 2026-12-21, except those under `evf16__ebufn_8` at 549541d, which were read from the page that this run replaced and come from its run at commit 549541d on 2026-12-20. Both cells were extracted from their layouts with `signoff extract` and simulated with ngspice 45 and the kit's `libs.tech/combined` models, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

| run | what it is |
| --- | --- |
| drive | `benches/drive.sp`, the sign-off's drive bench: a straight input ramp of 0.2 ns from 20% to 80%, a 200 fF load, with the enable asserted, delay at 50% |
| offstate | `benches/offstate.sp`, the sign-off's offstate bench: the cell disabled, with Z held at 0 V and at VDD and A at 0 and at 1, and the largest magnitude of the four currents into Z |
| characterise | `evf characterise` on the extracted netlist, read at the cell's nominal point (0.2 ns, 0.1 pF) of its 5 x 5 grid; leakage is the mean over every input state |
| disable delay | in `evf characterise`, Z is held by a source 10% of the swing from the rail it is driven to, and the delay runs from the enable input's 50% crossing until the current into Z has fallen to 10% of its value before the edge. The held output takes no current from its load, so the figure is the same at every load. The kit's Liberty measures its disable arcs in its own way. |
| kit Liberty | the kit's own Liberty of that corner, interpolated at 0.2 ns and 0.1 pF |
| LEF | width times height of the LEF macro, and its width over the site width (0.46 um for `evf16site` and 0.46 um for the kit's `unithd`) |
| yield | `evf yield` on each cell's GDS, the kit's read from its library GDS: cuts alone in an overlap where two fit, gate pads of one licon whose poly has no other, and pairs of diff, poly, li1 or met1 shapes closer than the minimum spacing plus 0.03 um |
