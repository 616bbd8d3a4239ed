# CI budget

CI must finish within 60 minutes on a machine with 2 cores as well as one with 8, with 20% to spare. When the 2-core total passes 48 minutes, the next change makes room before it adds a cell.

The figures below come from `.ci/time-steps`, which clones the repository afresh, uses an empty HOME, and times each step of `make test` on its own. The runs were made on 2026-12-19 at commit 9879cad, on this project's 8-core machine, once as `taskset -c 0,1 .ci/time-steps 2core` and once as `.ci/time-steps 8core`.

| step | what it runs | 8 cores | 2 cores |
| --- | --- | --- | --- |
| install | `.venv` from PyPI: PDKMaster, c4m-flexcell, c4m-pdk-sky130, networkx, klayout, gdstk, pytest | 51.2 s | 56.9 s |
| unit | `pytest tests`, 229 tests | 18.1 s | 18.5 s |
| synth | `evf synth` of inv_4, tap_2 and fill_1, one process each | 28.3 s | 30.8 s |
| views | `evf lef` (Magic) and `evf verilog` | 3.8 s | 3.7 s |
| cases | three split-column test cells: synthesis, LEF, and `signoff run --only drc,abutment,lvs,lef` | 23.5 s | 30.9 s |
| signoff | `signoff run signoff/evf16.toml`, whole | 12.6 s | 16.2 s |
| total | | 137.5 s | 157.0 s |

Each `evf synth` spends about 8 s of its time importing PDKMaster and the SKY130 technology, which is why synthesis hardly speeds up on more cores. The whole `.ci/run` on a clean clone took 114 s of wall time on 8 cores in the same session.

The sign-off run is short because the Liberty checks (logic, liberty, arcs), the benches and the routed block have nothing to run yet: their items stand in `signoff/pending`. The plan's estimate for the whole library is about 49 minutes on 2 cores, most of it characterisation and the block.
