# Routed block

The block is an 8-bit bus shared by four three-state sources, with a read path that selects the bus or the local data of source 0. It is the library's use in a real design, and it holds every row cell of `evf16`. Sources 0 and 1 drive the bus through `ebufn_8`, sources 2 and 3 through `einvp_8` on inverted data, and the read path is a `mux2i_4` followed by an `inv_4`. The sources take their data from input ports until `dfxtp_4` is built. The README's "Routed block" section describes the flow and its scripts under `flow/`.

![The routed block](block.png)

The picture is `make block-picture` (KLayout's `klayout -zz`) of `build/block/final.gds`. It shows twelve rows of cells, with the fill cells' outlines in the gaps, the met4 and met5 straps and the ports on the left, top and bottom edges.

## Size

The figures below come from `make block` at commit 25b708b. The layout is unchanged by the views of commit 55838d5, because that commit changed only the committed copies.

| quantity | value |
| --- | --- |
| die | 56.12 x 76.16 um |
| core | 46.92 x 65.28 um, 12 rows of 102 sites |
| logic cells | 66, 1521.5 um2 |
| core utilisation | 48.5% with the taps, as OpenROAD's global placement reports it |
| taps | 21 `evf16__tap_2` |
| fill | 574 `evf16__fill_1` |
| routing | li1 to met5, no violation and no unrouted net after detailed routing |

| cell | count | use |
| --- | --- | --- |
| `evf16__ebufn_8` | 16 | sources 0 and 1 |
| `evf16__einvp_8` | 16 | sources 2 and 3 |
| `evf16__inv_4` | 26 | 16 on the data of sources 2 and 3, 2 on the enables of sources 0 and 1, 8 after the read multiplexer |
| `evf16__mux2i_4` | 8 | read path |
| `evf16__tap_2` | 21 | well and substrate ties |
| `evf16__fill_1` | 574 | gaps |

Neighbouring rows share their n-well. In every such pair of rows, taps stand at x = 17.48, 30.36 and 43.24 um, spread over the pair's two rows. The core runs from x = 4.60 to 51.52 um, so no point of it is more than 12.9 um from a tap of its well.

## Timing

OpenSTA times the routed netlist with OpenRCX's parasitics against a 10 ns virtual clock on every port, with 2 ns of input and output delay, inputs driven by `inv_4` and 20 fF on each output (`reports/block/timing.md`).

| corner | worst path | slack (ns) |
| --- | --- | --- |
| tt (1.80 V, 25 C) | `en3` to `rdata[5]` | 5.361 |
| ss (1.60 V, 100 C) | `en3` to `rdata[5]` | 5.100 |

The worst path enables source 3 (`einvp_8`, 0.302 ns from TE to Z at tt) and goes on through the read path (`mux2i_4` 0.101 ns, `inv_4` 0.071 ns). The ports' 2 ns delays take most of the rest of the 10 ns.

## Checks

| check | result |
| --- | --- |
| synthesis | `check -mapped -assert` passes with the three-state outputs declared as inout, and the statistics list no `$_` cell |
| testbench | `tb_bus8.v` passes all 27 steps on the mapped and on the routed netlist |
| sign-off `routed` | the block uses every row cell as now drawn, Magic's and KLayout's DRC find no violation, and LVS matches 356 devices (`signoff run signoff/evf16.toml --only routed` at commit 25b708b) |

The sign-off does not check the block's timing, antennas or density.
