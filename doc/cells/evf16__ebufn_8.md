# evf16__ebufn_8

<!-- Written by evf datasheet (make datasheets); edit the generator, not this file. -->

`evf16__ebufn_8` computes `Z = !TE_B ? A : z`. It is 5.980 um wide and 5.440 um tall. The table sets it beside `sky130_fd_sc_hd__ebufn_8`, the kit's cell of the same function and drive.

![evf16__ebufn_8](evf16__ebufn_8.png)

## Figures

| figure | unit | corner | `evf16__ebufn_8` | `evf16__ebufn_8` at 38c6db6 | `sky130_fd_sc_hd__ebufn_8` | run |
| --- | --- | --- | --- | --- | --- | --- |
| area | um2 |  | 32.531 | 52.550 | 26.275 | LEF |
| width | sites |  | 13 |  | 21 | LEF |
| delay, worse edge | ps | tt | 418.2 | 426.9 | 546.5 | drive |
| delay, worse edge | ps | ss | 554.7 | 566.8 | 787.1 | drive |
| delay, output rising | ps | tt | 418.2 | 426.9 | 546.5 | drive |
| delay, output rising | ps | ss | 554.7 | 566.8 | 787.1 | drive |
| delay, output falling | ps | tt | 311.4 | 319.4 | 364.0 | drive |
| delay, output falling | ps | ss | 428.8 | 440.7 | 518.8 | drive |
| delay, output rising | ps | tt | 275.4 | 284.1 | 348.3 | characterise |
| delay, output rising | ps | ss | 367.7 | 379.8 | 500.0 | characterise |
| delay, output falling | ps | tt | 248.6 | 256.5 | 295.2 | characterise |
| delay, output falling | ps | ss | 329.1 | 340.9 | 406.4 | characterise |
| delay, output rising | ps | tt |  |  | 414.5 | kit Liberty |
| delay, output rising | ps | ss |  |  | 673.7 | kit Liberty |
| delay, output falling | ps | tt |  |  | 316.7 | kit Liberty |
| delay, output falling | ps | ss |  |  | 504.9 | kit Liberty |
| output slew, rising | ps | tt | 222.1 | 229.2 | 299.2 | characterise |
| output slew, rising | ps | ss | 291.1 | 301.5 | 428.1 | characterise |
| output slew, falling | ps | tt | 97.7 | 101.3 | 110.6 | characterise |
| output slew, falling | ps | ss | 152.6 | 158.7 | 178.5 | characterise |
| input capacitance | fF | tt | 14.187 | 14.588 | 11.958 | characterise |
| input capacitance | fF | ss | 14.104 | 14.503 | 11.791 | characterise |
| internal energy, rise plus fall | fJ | tt | 114.1 | 129.7 | 118.7 | characterise |
| internal energy, rise plus fall | fJ | ss | 91.9 | 105.6 | 95.4 | characterise |
| leakage, mean of the input states | nW | tt | 1.269 | 1.269 | 0.010 | characterise |
| leakage, mean of the input states | nW | ss | 6.143 | 6.156 | 0.033 | characterise |
| off-state capacitance of Z | fF | tt | 17.571 | 22.509 | 18.143 | characterise |
| off-state capacitance of Z | fF | ss | 18.584 | 24.149 | 18.822 | characterise |
| enable delay, output rising | ps | tt | 235.8 | 244.3 | 315.1 | characterise |
| enable delay, output rising | ps | ss | 292.8 | 305.2 | 430.7 | characterise |
| enable delay, output falling | ps | tt | 228.7 | 232.0 | 297.9 | characterise |
| enable delay, output falling | ps | ss | 305.9 | 312.0 | 413.3 | characterise |
| disable delay, 0 to Z | ps | tt | 668.8 | 694.6 | 712.0 | characterise |
| disable delay, 0 to Z | ps | ss | 712.5 | 744.0 | 761.4 | characterise |
| disable delay, 1 to Z | ps | tt | 1207.9 | 1305.9 | 1192.7 | characterise |
| disable delay, 1 to Z | ps | ss | 1238.8 | 1346.1 | 1213.0 | characterise |
| current into Z while disabled, largest | nA | tt | 0.612 | 0.612 | 0.038 | offstate |
| current into Z while disabled, largest | nA | ss | 4.647 | 4.652 | 0.063 | offstate |

## Notes

At tt, the worse edge of `evf16__ebufn_8` is 23% faster than that of `sky130_fd_sc_hd__ebufn_8` on the same bench, and its leakage is 123 times the kit cell's. At 0.2 ns and 0.1 pF, the kit's own Liberty gives 414.5 ps rising and 316.7 ps falling where the characterisation gives 348.3 ps and 295.2 ps on the kit cell.

At ss, the worse edge of `evf16__ebufn_8` is 30% faster than that of `sky130_fd_sc_hd__ebufn_8` on the same bench, and its leakage is 188 times the kit cell's. At 0.2 ns and 0.1 pF, the kit's own Liberty gives 673.7 ps rising and 504.9 ps falling where the characterisation gives 500.0 ps and 406.4 ps on the kit cell.

`evf16__ebufn_8` takes 13 sites and `sky130_fd_sc_hd__ebufn_8` 21. A site of `evf16site` holds 2 times the area of a `unithd` site, so `evf16__ebufn_8` takes 1.24 times the kit cell's area.

`evf16__ebufn_8` covers 32.531 um2, against 52.550 at commit 38c6db6. At tt, the worse edge of `evf16__ebufn_8` is 2.0% faster than at commit 38c6db6 (418.2 ps against 426.9 ps). At tt, the internal energy of `evf16__ebufn_8` is 12.0% lower than at commit 38c6db6 (114.1 fJ against 129.7 fJ). At ss, the worse edge of `evf16__ebufn_8` is 2.1% faster than at commit 38c6db6 (554.7 ps against 566.8 ps). At ss, the internal energy of `evf16__ebufn_8` is 13.0% lower than at commit 38c6db6 (91.9 fJ against 105.6 fJ).

## Runs

Every figure comes from one run of `make datasheets` at commit 657cd8b on 2026-12-20, except those under `evf16__ebufn_8` at 38c6db6, which were read from the page that this run replaced and come from its run at commit 38c6db6 on 2026-12-20. Both cells were extracted from their layouts with `signoff extract` and simulated with ngspice 45 and the kit's `libs.tech/combined` models, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C).

| run | what it is |
| --- | --- |
| drive | `benches/drive.sp`, the sign-off's drive bench: a straight input ramp of 0.2 ns from 20% to 80%, a 200 fF load, with the enable asserted, delay at 50% |
| offstate | `benches/offstate.sp`, the sign-off's offstate bench: the cell disabled, with Z held at 0 V and at VDD and A at 0 and at 1, and the largest magnitude of the four currents into Z |
| characterise | `evf characterise` on the extracted netlist, read at the cell's nominal point (0.2 ns, 0.1 pF) of its 5 x 5 grid; leakage is the mean over every input state |
| disable delay | in `evf characterise`, the output drives its level against a resistor to the other rail (40 kOhm for a low output and 80 kOhm for a high one, `pull_up_kohm` and `pull_down_kohm` of the cell file), and the delay runs from the enable input's 50% crossing until the output has moved 10% of the swing from where it rested |
| kit Liberty | the kit's own Liberty of that corner, interpolated at 0.2 ns and 0.1 pF |
| LEF | width times height of the LEF macro, and its width over the site width (0.46 um for `evf16site` and 0.46 um for the kit's `unithd`) |
