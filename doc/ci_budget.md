# CI budget

CI must finish within 60 minutes on a machine with 2 cores as well as one with 8, with 20% to spare. When the 2-core total passes 48 minutes, the next change makes room before it adds a cell.

The figures below come from `.ci/time-steps`, which clones the repository afresh, uses an empty HOME, and times each step of `make test` on its own, the build before the unit tests that need it. Both runs were made on this project's 8-core machine on 2026-12-21 at commit 3e507af, with dfxtp_4 in the library and the block's registers: `taskset -c 0,1 .ci/time-steps i12b-2core`, while `.ci/run` ran on the other six cores, then `.ci/time-steps i12b-8core` alone. Both ended `SIGNOFF OPEN`.

| step | what it runs | 8 cores | 2 cores |
| --- | --- | --- | --- |
| install | `.venv` from PyPI: PDKMaster, c4m-flexcell, c4m-pdk-sky130, networkx, NumPy, klayout, gdstk, pytest | 39.0 s | 54.7 s |
| synth | `make gds`: the seven cells, dfxtp_4 among them, and their yield reports | 211.0 s | 207.1 s |
| views | `evf lef` (Magic) | 6.2 s | 6.5 s |
| extract | `signoff extract` of the five logic cells | 11.1 s | 11.6 s |
| char | `evf characterise`: inv_4, einvp_8, ebufn_8, mux2i_4 and dfxtp_4 at tt and at ss, one ngspice process each, and one more short one for each corner's flip-flop leakage | 276.7 s | 557.7 s |
| verilog | `evf verilog` with the typical Liberty | 1.2 s | 1.7 s |
| unit | `pytest tests` (1125 tests and 2 expected failures) | 639.2 s | 883.9 s |
| breaks | `evf breaks`: the orderer and the least count on the 28 netlists of `tests/cases/` | 2.1 s | 3.4 s |
| cases | eleven drawn test cells: synthesis, LEF, and `signoff run --only drc,abutment,lvs,lef` | 35.9 s | 43.5 s |
| pins | `make pins`: OpenROAD places every row cell in four orientations and routes each pin | 49.6 s | 68.5 s |
| tristate | `evf three-state`: eight ngspice operating-point runs of the device capacitances and eight turn-off transients, one at a time | 151.5 s | 133.8 s |
| constraints | `evf constraints`: dfxtp_4's four setup and hold values against a sweep of D, one ngspice run a corner | 143.5 s | 168.2 s |
| block | `make block`: Yosys, OpenROAD from floorplan to parasitics, the KLayout merge, OpenSTA at both corners and the testbench on both netlists | 29.5 s | 76.6 s |
| yield | `make yield`: the built yield reports against `reports/yield/` | 0.9 s | 0.9 s |
| signoff | `signoff run signoff/evf16.toml`, whole, with five faults and the routed block | 227.4 s | 575.7 s |
| total | | 1824.8 s | 2793.8 s |

The 8-core total is 30.4 minutes and the 2-core total 46.6 minutes, under the 48 minutes at which room must be made, with 1.4 minutes to spare. `.ci/run` on a fresh clone at the same commit, on the six cores that the 2-core run left free, passed in 1859 s (31.0 minutes).

dfxtp_4 adds most of the growth against the runs at commit 31a9b0b (1259.6 s on 8 cores and 1696.7 s on 2). Its characterisation takes two ngspice runs a corner of about 4 minutes each on a quiet core, because its 48 constraint points take 336 bisection trials at tt and 348 at ss, each beside its reference edge. On 2 cores they run beside the other eight, and the step grew from 394 s to 558 s. The unit tests grew from 907 to 1125. Among the new ones, `tests/test_constraints.py` runs `evf constraints` six times at once, on a hand-written Liberty and on Liberty files written by copies of the Liberty writer, clean and with deliberate test bugs. `tests/test_flip_flop_datasheet.py` simulates the flip-flop's clock deck. `make constraints` is a new step. The sign-off grew from 271 s to 576 s on 2 cores, with dfxtp_4's arcs and its drawn checks, and with three faults that draw every cell again in a copy. The block has 36 registers and takes 77 s. Two changes made room. The flip-flop left `make cases`, which fell from 310 s to 44 s. The router now gives an order 10 rip-up passes rather than 20, so dfxtp_4's 18 orders that do not route fail in half the time, and `make gds` fell to 207 s on 2 cores from 330 s in a run at commit b2fc6cc, before that change. That run was stopped before its sign-off, because the sign-off's `lvs` check had failed dfxtp_4's port order in `.ci/run` at the same commit (design review case F10).

The unit tests run one at a time, so they take about as long on 2 cores as on 8. Most of their time goes to ngspice runs, each of which loads the models first: the drive and offstate benches on stand-in cells (six more drive runs than before, for mux2i_4's input, edge and side-level picks), the kit's inv_4 on the drive bench, and three characterisations of einvp_8 at one grid point in copies of the characteriser, one of them clean and two with deliberate test bugs. mux2i_4 takes 150 transients a corner (six arcs: A0 and A1 each with the other data input low and high, and S in each sense), the three-state cells 85 (a disable arc takes one transient a slew) and inv_4 25, so characterisation dominates on 2 cores. The eight runs share the cores, and on 2 cores the step takes about as long as the four largest runs two at a time.

Against the half-site runs at commit 0c4ff5a (534.4 s on 8 cores and 712.8 s on 2), mux2i_4 added 131 s of characterisation on 2 cores and a fourth fault to the sign-off (634.3 s and 1051.6 s at commit 83f3163). Against those, the turn-off disable arcs save 105 s of characterisation on 2 cores, since a three-state cell needs 40 fewer transients a corner, and `evf three-state` takes 58 s (8 cores) and 69 s (2 cores) more for its eight second simulations. The unit tests grew from 733 to 774.

The routed block adds little: 9.2 s on 8 cores and 13.6 s on 2 for `make block`, and about 12 s for its `routed` check in the sign-off (the `make test` run at commit 55838d5). Against the runs at commit 6bf3061 (631.2 s and 1011.8 s), the 8-core total grew by 113 s, most of it in the unit tests (63 s, with 51 more tests) and characterisation (18 s), and the 2-core total fell by 63 s, most of it in the unit tests (40 s) and `evf three-state` (40 s). Neither of those steps changed for the block, so most of the difference is the spread from one run to the next on this shared machine.

The pairing and gap repair made the orderer search every pairing and replaced the brute force with a memoised least-count search. `make breaks`, now on 28 netlists, takes 1.5 to 2.3 s on 8 cores and 1.6 to 1.7 s under `taskset -c 0,1` (two runs each in a clone at commit b3745b0), against 5.7 s and 6.4 s in the table. The synthesiser places every ranked order of a cell, at most 400, which adds under a second a cell, and routes them in rank until one routes. `.ci/run` at commit b3745b0 took 13 min 22 s on 8 cores, with 861 unit tests and ten drawn test cells.

The yield report adds little to CI: `make gds` reads each cell's GDS in well under a second, `make yield` compares six reports, and the sign-off's fifth fault (`contact_removed`) redraws the cells in a copy and runs LVS there. `.ci/run` at commit 3aaec96 took 13 min 33 s on 8 cores, with 898 unit tests, faults 5 of 5 and `SIGNOFF OPEN`. The kit's page (`make yield-kit`) is not part of CI.

The flip-flop of dfxtp_4, drawn as a test cell, makes `make cases` take 3 min 55 s on 8 cores (the working tree after commit ab51c3c), against about a minute before, because its first 18 ranked orders fail to route before the 19th does.

The kit ordering study (`make orders`, 48 s on 8 cores at commit adc537b and 31 s at commit 3a1a90f) and the datasheets (`make datasheets`, 12 min 49 s on 8 cores with mux2i_4 at commit 8fc75d5, and 14 min 27 s at commit 549541d with the yield counts) are not part of CI.

The plan's estimate for the whole library is about 49 minutes on 2 cores, most of it characterisation of the larger cells, their setup and hold tables, and the block.

## Yield margin between tracks

With via pads, rails and pins held against other nets' met1, dfxtp_4 tries 66 ranked orders before one routes: 24 with the via pad margin, 24 without it, and 18 of the orders ranked without stacked licons before the 19th routes. `evf synth` took 212.6 s and 246.0 s for it in two `make -j8 gds` runs on the working tree before commit 8067000, where the whole of `make gds` took 211 s on 8 cores at commit 3e507af (the table above), and 27 to 33 s for mux2i_4 and ebufn_8, which each try 24 orders with the margin first. The other cells take 7 to 14 s each. `make gds` runs the cells one after another, so on 8 cores it takes about the sum, some 5 minutes, and the sign-off's three faults that run `make gds` in a copy draw every cell again. These are figures of single synthesis runs. `.ci/time-steps` was not run on this change on either 8 or 2 cores, so the table above still gives the runs at commit 3e507af, and the 2-core total is expected to pass 48 minutes by about four times the growth of `make gds`. The next change makes room before a cell is added.

## Enable arcs from the settled driver

The enable check of `evf three-state` adds four ngspice runs, one for each three-state cell at each corner, with both data levels in one deck. Under `taskset -c 0,1` they took 36.3 s together, and the whole of `make three-state` took 133 s, in a fresh clone at commit 553082b after its `.ci/run`. The unit tests that come with it take 53 s on the same two cores: the library's einvp_8 against the settled start (7.7 s), and einvp_8 characterised at 1.5 ns and 1 fF by a clean copy of the characteriser (25.5 s) and by a copy with a deliberate test bug (19.7 s), from `pytest --durations`. Characterisation runs the same transients as before, each from an operating point rather than after a pull window. `.ci/run` in that clone, with an empty HOME on eight cores, passed in 31 min 17 s with `SIGNOFF OPEN`. `.ci/time-steps` was not run on this change, so the 2-core total is the table's figure plus about 1.5 minutes and the growth of `make gds` that the section above expects.
