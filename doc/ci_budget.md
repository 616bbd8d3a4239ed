# CI budget

CI must finish within 60 minutes on a machine with 2 cores as well as one with 8, with 20% to spare. When the 2-core total passes 48 minutes, the next change makes room before it adds a cell.

The figures below come from `.ci/time-steps`, which clones the repository afresh, uses an empty HOME, and times each step of `make test` on its own. Both runs were made on this project's 8-core machine on 2026-12-20 at commit 6bf3061, with the turn-off disable arcs: `.ci/time-steps i18-8core`, then `taskset -c 0,1 .ci/time-steps i18-2core`. Both ended `SIGNOFF OPEN`.

| step | what it runs | 8 cores | 2 cores |
| --- | --- | --- | --- |
| install | `.venv` from PyPI: PDKMaster, c4m-flexcell, c4m-pdk-sky130, networkx, NumPy, klayout, gdstk, pytest | 27.0 s | 35.7 s |
| unit | `pytest tests` (774 tests), after drawing and extracting einvp_8, which the three-state tests need | 262.4 s | 333.6 s |
| breaks | `evf breaks`: the orderer and the brute-force minimum on the 25 netlists of `tests/cases/` | 4.9 s | 5.8 s |
| synth | `evf synth` of the other five cells, one process each | 31.3 s | 29.6 s |
| views | `evf lef` (Magic) | 4.3 s | 3.9 s |
| extract | `signoff extract` of inv_4, ebufn_8 and mux2i_4 | 4.4 s | 4.1 s |
| char | `evf characterise`: inv_4, einvp_8, ebufn_8 and mux2i_4 at tt and at ss, one ngspice process each | 99.3 s | 271.0 s |
| verilog | `evf verilog` with the typical Liberty | 0.4 s | 0.8 s |
| cases | seven drawn test cells: synthesis, LEF, and `signoff run --only drc,abutment,lvs,lef` | 17.4 s | 25.9 s |
| pins | `make pins`: OpenROAD places every row cell in four orientations and routes each pin | 15.7 s | 21.8 s |
| tristate | `evf three-state`: eight ngspice operating-point runs of the device capacitances and eight turn-off transients, one at a time | 103.2 s | 143.4 s |
| signoff | `signoff run signoff/evf16.toml`, whole, with four faults | 60.9 s | 136.2 s |
| total | | 631.2 s | 1011.8 s |

The unit tests run one at a time, so they take about as long on 2 cores as on 8. Most of their time goes to ngspice runs, each of which loads the models first: the drive and offstate benches on stand-in cells (six more drive runs than before, for mux2i_4's input, edge and side-level picks), the kit's inv_4 on the drive bench, and three characterisations of einvp_8 at one grid point in copies of the characteriser, one of them clean and two with deliberate test bugs. mux2i_4 takes 150 transients a corner (six arcs: A0 and A1 each with the other data input low and high, and S in each sense), the three-state cells 85 (a disable arc takes one transient a slew) and inv_4 25, so characterisation dominates on 2 cores. The eight runs share the cores, and on 2 cores the step takes about as long as the four largest runs two at a time.

Against the half-site runs at commit 0c4ff5a (534.4 s on 8 cores and 712.8 s on 2), mux2i_4 added 131 s of characterisation on 2 cores and a fourth fault to the sign-off (634.3 s and 1051.6 s at commit 83f3163). Against those, the turn-off disable arcs save 105 s of characterisation on 2 cores, since a three-state cell needs 40 fewer transients a corner, and `evf three-state` takes 58 s (8 cores) and 69 s (2 cores) more for its eight second simulations. The unit tests grew from 733 to 774.

The kit ordering study (`make orders`, 48 s on 8 cores at commit adc537b) and the datasheets (`make datasheets`, 12 min 49 s on 8 cores with mux2i_4 at commit 8fc75d5) are not part of CI.

The plan's estimate for the whole library is about 49 minutes on 2 cores, most of it characterisation of the larger cells, their setup and hold tables, and the block.
