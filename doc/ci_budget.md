# CI budget

CI must finish within 60 minutes on a machine with 2 cores as well as one with 8, with 20% to spare. When the 2-core total passes 48 minutes, the next change makes room before it adds a cell.

The figures below come from `.ci/time-steps`, which clones the repository afresh, uses an empty HOME, and times each step of `make test` on its own. The runs were made on 2026-12-19 at commit e4395ea, on this project's 8-core machine, once as `.ci/time-steps 8core` and once as `taskset -c 0,1 .ci/time-steps 2core`.

| step | what it runs | 8 cores | 2 cores |
| --- | --- | --- | --- |
| install | `.venv` from PyPI: PDKMaster, c4m-flexcell, c4m-pdk-sky130, networkx, NumPy, klayout, gdstk, pytest | 33.3 s | 31.6 s |
| unit | `pytest tests`, 432 tests, 4 of them ngspice runs of the drive bench and one `signoff extract` of the kit's inv_4 | 34.3 s | 35.2 s |
| synth | `evf synth` of inv_4, tap_2 and fill_1, one process each | 17.0 s | 16.3 s |
| views | `evf lef` (Magic) | 2.2 s | 2.2 s |
| extract | `signoff extract` of inv_4 | 1.6 s | 1.4 s |
| char | `evf characterise`: inv_4 at tt and at ss, one ngspice process each | 10.6 s | 14.1 s |
| verilog | `evf verilog` with the typical Liberty | 0.5 s | 0.5 s |
| cases | three split-column test cells: synthesis, LEF, and `signoff run --only drc,abutment,lvs,lef` | 16.3 s | 18.1 s |
| signoff | `signoff run signoff/evf16.toml`, whole, with the committed-delay fault | 9.5 s | 13.7 s |
| total | | 125.3 s | 133.1 s |

Each `evf synth` spends most of its time importing PDKMaster and the SKY130 technology, which is why synthesis hardly speeds up on more cores. Each characterisation run loads the models once and then simulates the 25 points of its grid. The two corners run side by side, so on 2 cores the step takes about as long as the slower corner, and each later cell adds two more runs. Install times depend on how quickly PyPI answers: the same step took 51.2 s and 56.9 s in the runs at commit 9879cad.

The kit ordering study (`make orders`, 48 s on 8 cores at commit adc537b) and the datasheets (`make datasheets`, 40.5 s on 8 cores for inv_4 in one timed run of `evf datasheet` on the tree just before commit cce8ddb) are not part of CI.

The plan's estimate for the whole library is about 49 minutes on 2 cores, most of it characterisation of the larger cells, their setup and hold tables, and the block.
