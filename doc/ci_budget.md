# CI budget

CI must finish within 60 minutes on a machine with 2 cores as well as one with 8, with 20% to spare. When the 2-core total passes 48 minutes, the next change makes room before it adds a cell.

The figures below come from `.ci/time-steps`, which clones the repository afresh, uses an empty HOME, and times each step of `make test` on its own. The runs were made on 2026-12-19 at commit 5fa29ac, on this project's 8-core machine, once as `.ci/time-steps 8core` and once as `taskset -c 0,1 .ci/time-steps 2core`.

| step | what it runs | 8 cores | 2 cores |
| --- | --- | --- | --- |
| install | `.venv` from PyPI: PDKMaster, c4m-flexcell, c4m-pdk-sky130, networkx, klayout, gdstk, pytest | 32.8 s | 34.5 s |
| unit | `pytest tests`, 352 tests | 9.5 s | 9.2 s |
| synth | `evf synth` of inv_4, tap_2 and fill_1, one process each | 15.5 s | 13.8 s |
| views | `evf lef` (Magic) and `evf verilog` | 3.0 s | 2.7 s |
| cases | three split-column test cells: synthesis, LEF, and `signoff run --only drc,abutment,lvs,lef` | 15.3 s | 17.4 s |
| signoff | `signoff run signoff/evf16.toml`, whole | 7.9 s | 8.8 s |
| total | | 84.0 s | 86.4 s |

Each `evf synth` spends most of its time importing PDKMaster and the SKY130 technology, which is why synthesis hardly speeds up on more cores. Install times depend on how quickly PyPI answers: the same step took 51.2 s and 56.9 s in the runs at commit 9879cad.

The kit ordering study (`make orders`) is not part of CI. It took 48 s on 8 cores at commit adc537b.

The sign-off run is short because the Liberty checks (logic, liberty, arcs), the benches and the routed block have nothing to run yet: their items stand in `signoff/pending`. The plan's estimate for the whole library is about 49 minutes on 2 cores, most of it characterisation and the block.
