# CI budget

CI must finish within 60 minutes on a machine with 2 cores as well as one with 8, with 20% to spare. When the 2-core total passes 48 minutes, the next change makes room before it adds a cell.

The figures below come from `.ci/time-steps`, which clones the repository afresh, uses an empty HOME, and times each step of `make test` on its own. Both runs were made on this project's 8-core machine on 2026-12-20: `.ci/time-steps 8core` at commit b4447eb, and `taskset -c 0,1 .ci/time-steps 2core` at commit 1a7f07b, which adds only the datasheet generator and its tests. Both ended `SIGNOFF OPEN`.

| step | what it runs | 8 cores | 2 cores |
| --- | --- | --- | --- |
| install | `.venv` from PyPI: PDKMaster, c4m-flexcell, c4m-pdk-sky130, networkx, NumPy, klayout, gdstk, pytest | 32.9 s | 32.9 s |
| unit | `pytest tests` (516 tests at b4447eb), after drawing and extracting einvp_8, which the three-state tests need | 175.3 s | 172.9 s |
| synth | `evf synth` of the other four cells, one process each | 21.4 s | 23.4 s |
| views | `evf lef` (Magic) | 3.7 s | 3.9 s |
| extract | `signoff extract` of inv_4 and ebufn_8 | 3.3 s | 3.5 s |
| char | `evf characterise`: inv_4, einvp_8 and ebufn_8 at tt and at ss, one ngspice process each | 118.4 s | 226.0 s |
| verilog | `evf verilog` with the typical Liberty | 0.8 s | 0.6 s |
| cases | three split-column test cells: synthesis, LEF, and `signoff run --only drc,abutment,lvs,lef` | 14.0 s | 17.6 s |
| tristate | `evf three-state`: eight ngspice operating-point runs of the device capacitances | 54.7 s | 48.5 s |
| signoff | `signoff run signoff/evf16.toml`, whole, with three faults | 54.9 s | 49.2 s |
| total | | 479.4 s | 578.5 s |

The unit tests run one at a time, so they take as long on 2 cores as on 8. Most of their time goes to ngspice runs, each of which loads the models first: the drive and offstate benches on stand-in cells, the kit's inv_4 on the drive bench, and three characterisations of einvp_8 at one grid point in copies of the characteriser, one of them clean and two with deliberate test bugs. Each three-state cell takes 125 transients a corner (25 points each of the data arc, two enable arcs and two disable arcs), against 25 for inv_4, so characterisation now dominates on 2 cores. The six runs share the cores, and on 2 cores the step takes about as long as three three-state runs in a row.

The kit ordering study (`make orders`, 48 s on 8 cores at commit adc537b) and the datasheets (`make datasheets`) are not part of CI.

The plan's estimate for the whole library is about 49 minutes on 2 cores, most of it characterisation of the larger cells, their setup and hold tables, and the block.
