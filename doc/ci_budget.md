# CI budget

CI must finish within 60 minutes on a machine with 2 cores as well as one with 8, with 20% to spare. When the 2-core total passes 48 minutes, the next change makes room before it adds a cell.

The figures below come from `.ci/time-steps`, which clones the repository afresh, uses an empty HOME, and times each step of `make test` on its own. Both runs were made on this project's 8-core machine on 2026-12-20 at commit 0c4ff5a, the first with the half-site grid: `.ci/time-steps 8core`, then `taskset -c 0,1 .ci/time-steps 2core`. Both ended `SIGNOFF OPEN`.

| step | what it runs | 8 cores | 2 cores |
| --- | --- | --- | --- |
| install | `.venv` from PyPI: PDKMaster, c4m-flexcell, c4m-pdk-sky130, networkx, NumPy, klayout, gdstk, pytest | 36.1 s | 34.6 s |
| unit | `pytest tests` (628 tests and one expected failure), after drawing and extracting einvp_8, which the three-state tests need | 209.8 s | 210.7 s |
| synth | `evf synth` of the other four cells, one process each | 23.9 s | 23.5 s |
| views | `evf lef` (Magic) | 3.2 s | 3.4 s |
| extract | `signoff extract` of inv_4 and ebufn_8 | 3.3 s | 3.2 s |
| char | `evf characterise`: inv_4, einvp_8 and ebufn_8 at tt and at ss, one ngspice process each | 112.5 s | 268.0 s |
| verilog | `evf verilog` with the typical Liberty | 0.6 s | 0.8 s |
| cases | seven drawn test cells: synthesis, LEF, and `signoff run --only drc,abutment,lvs,lef` | 19.8 s | 29.8 s |
| pins | `make pins`: OpenROAD places every row cell in four orientations and routes each pin | 17.7 s | 21.9 s |
| tristate | `evf three-state`: eight ngspice operating-point runs of the device capacitances | 53.6 s | 57.8 s |
| signoff | `signoff run signoff/evf16.toml`, whole, with three faults | 53.9 s | 59.1 s |
| total | | 534.4 s | 712.8 s |

The unit tests run one at a time, so they take as long on 2 cores as on 8. Most of their time goes to ngspice runs, each of which loads the models first: the drive and offstate benches on stand-in cells, the kit's inv_4 on the drive bench, and three characterisations of einvp_8 at one grid point in copies of the characteriser, one of them clean and two with deliberate test bugs. Each three-state cell takes 125 transients a corner, against 25 for inv_4, so characterisation dominates on 2 cores. The six runs share the cores, and on 2 cores the step takes about as long as three three-state runs in a row.

Against the whole-track runs at commits b4447eb (8 cores, 479.4 s) and 1a7f07b (2 cores, 578.5 s), the half-site grid adds `make pins` and four drawn test cells, and the unit tests grew from 516 to 628. Characterisation on 2 cores took 268.0 s against 226.0 s.

The kit ordering study (`make orders`, 48 s on 8 cores at commit adc537b) and the datasheets (`make datasheets`, 10 min 17 s on 8 cores at commit 657cd8b) are not part of CI.

The plan's estimate for the whole library is about 49 minutes on 2 cores, most of it characterisation of the larger cells, their setup and hold tables, and the block.
