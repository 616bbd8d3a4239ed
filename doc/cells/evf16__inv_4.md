# evf16__inv_4

<!-- Written by evf datasheet (make datasheets); edit the generator, not this file. -->

`evf16__inv_4` computes `Y = !A`. It is 1.840 um wide and 5.440 um tall. The table sets it beside `sky130_fd_sc_hd__inv_4`, the kit's cell of the same function and drive.

![evf16__inv_4](evf16__inv_4.png)

## Figures

| figure | unit | corner | `evf16__inv_4` | `evf16__inv_4` at 657cd8b | `sky130_fd_sc_hd__inv_4` | run |
| --- | --- | --- | --- | --- | --- | --- |
| area | um2 |  | 10.010 | 10.010 | 6.256 | LEF |
| width | sites |  | 4 | 4 | 5 | LEF |
| single contacts where two fit | count |  | 0 |  | 2 | yield |
| one-licon poly pads | count |  | 0 |  | 0 | yield |
| spacings under the yield margin | count |  | 0 |  | 4 | yield |
| delay, worse edge | ps | tt | 226.6 | 226.6 | 291.9 | drive |
| delay, worse edge | ps | ss | 271.9 | 271.9 | 376.4 | drive |
| delay, output rising | ps | tt | 226.6 | 226.6 | 291.9 | drive |
| delay, output rising | ps | ss | 271.9 | 271.9 | 376.4 | drive |
| delay, output falling | ps | tt | 157.8 | 157.8 | 164.6 | drive |
| delay, output falling | ps | ss | 206.8 | 206.8 | 219.9 | drive |
| delay, output rising | ps | tt | 226.6 | 226.6 | 291.9 | characterise |
| delay, output rising | ps | ss | 271.9 | 271.9 | 376.4 | characterise |
| delay, output falling | ps | tt | 157.8 | 157.8 | 164.6 | characterise |
| delay, output falling | ps | ss | 206.8 | 206.8 | 219.9 | characterise |
| delay, output rising | ps | tt |  |  | 289.1 | kit Liberty |
| delay, output rising | ps | ss |  |  | 412.1 | kit Liberty |
| delay, output falling | ps | tt |  |  | 163.2 | kit Liberty |
| delay, output falling | ps | ss |  |  | 263.1 | kit Liberty |
| output slew, rising | ps | tt | 212.3 | 212.3 | 273.1 | characterise |
| output slew, rising | ps | ss | 265.8 | 265.8 | 373.8 | characterise |
| output slew, falling | ps | tt | 118.2 | 118.2 | 123.9 | characterise |
| output slew, falling | ps | ss | 157.5 | 157.5 | 172.8 | characterise |
| input capacitance | fF | tt | 9.348 | 9.348 | 9.601 | characterise |
| input capacitance | fF | ss | 9.185 | 9.185 | 9.395 | characterise |
| internal energy, rise plus fall | fJ | tt | 19.0 | 19.0 | 20.0 | characterise |
| internal energy, rise plus fall | fJ | ss | 15.9 | 15.9 | 17.1 | characterise |
| leakage, mean of the input states | nW | tt | 0.667 | 0.667 | 0.006 | characterise |
| leakage, mean of the input states | nW | ss | 3.146 | 3.146 | 0.014 | characterise |

## Notes

At tt, the worse edge of `evf16__inv_4` is 22% faster than that of `sky130_fd_sc_hd__inv_4` on the same bench, and its leakage is 114 times the kit cell's. At 0.2 ns and 0.1 pF, the kit's own Liberty gives 289.1 ps rising and 163.2 ps falling where the characterisation gives 291.9 ps and 164.6 ps on the kit cell.

At ss, the worse edge of `evf16__inv_4` is 28% faster than that of `sky130_fd_sc_hd__inv_4` on the same bench, and its leakage is 232 times the kit cell's. At 0.2 ns and 0.1 pF, the kit's own Liberty gives 412.1 ps rising and 263.1 ps falling where the characterisation gives 376.4 ps and 219.9 ps on the kit cell.

`evf16__inv_4` takes 4 sites and `sky130_fd_sc_hd__inv_4` 5. A site of `evf16site` holds 2 times the area of a `unithd` site, so `evf16__inv_4` takes 1.6 times the kit cell's area.

## Runs

Every figure comes from one run of `make datasheets` at commit 549541d on 2026-12-20, except those under `evf16__inv_4` at 657cd8b, which were read from the page that this run replaced and come from its run at commit 657cd8b on 2026-12-20. Both cells were extracted from their layouts with `signoff extract` and simulated with ngspice 45 and the kit's `libs.tech/combined` models, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

| run | what it is |
| --- | --- |
| drive | `benches/drive.sp`, the sign-off's drive bench: a straight input ramp of 0.2 ns from 20% to 80%, a 100 fF load, delay at 50% |
| characterise | `evf characterise` on the extracted netlist, read at the cell's nominal point (0.2 ns, 0.1 pF) of its 5 x 5 grid; leakage is the mean over every input state |
| kit Liberty | the kit's own Liberty of that corner, interpolated at 0.2 ns and 0.1 pF |
| LEF | width times height of the LEF macro, and its width over the site width (0.46 um for `evf16site` and 0.46 um for the kit's `unithd`) |
| yield | `evf yield` on each cell's GDS, the kit's read from its library GDS: cuts alone in an overlap where two fit, gate pads of one licon whose poly has no other, and pairs of diff, poly, li1 or met1 shapes closer than the minimum spacing plus 0.03 um |
