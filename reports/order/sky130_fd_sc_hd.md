Written by `make orders` at commit 3a1a90f.

# Gate column order of sky130_fd_sc_hd

You can rerun this study with `make orders`. It reads every subcircuit of `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl`, expands `m` and `mult` into parallel devices and `nf` into fingers, and orders the fingers with the orderer of `evf order`. For a cell of at most 8 gate columns the diffusion break count is compared with the least count over every pairing, order and orientation (`minimum.least_breaks`), unless its search takes more than 1000000 states. A miss is a cell where the orderer needs more breaks than that minimum. The orderer stops its search after 50000 nodes and keeps the best order found so far, and such a cell is marked in the search column, because its break count is then not proven least. Times are per cell on one core, with 8 cells run at once, and the whole study took 31 s.

## Totals

| Quantity | Value |
|---|---|
| Cells read | 423 |
| Cells refused | 14 |
| Cells of at most 8 gate columns | 217 |
| Minimum not computed for such a cell | 0 |
| Misses | 0 |
| Orderer below the minimum | 0 |
| Share equal to the minimum | 100.0% (217 of 217) |
| Orders kept at the node limit | 84 |
| Cells where the orderer failed | 0 |

## Refused cells

| Cell | Reason |
|---|---|
| sky130_fd_sc_hd__conb_1 | rI12 is a resistor, not a transistor (line 4945) |
| sky130_fd_sc_hd__diode_2 | no transistors |
| sky130_fd_sc_hd__fill_1 | no transistors |
| sky130_fd_sc_hd__fill_2 | no transistors |
| sky130_fd_sc_hd__fill_4 | no transistors |
| sky130_fd_sc_hd__fill_8 | no transistors |
| sky130_fd_sc_hd__macro_sparecell | XI1 is an instance of subcircuit sky130_fd_sc_hd__conb_1, not a transistor (line 11169) |
| sky130_fd_sc_hd__probe_p_8 | rI112 is a resistor, not a transistor (line 17412) |
| sky130_fd_sc_hd__probec_p_8 | rI112 is a resistor, not a transistor (line 17444) |
| sky130_fd_sc_hd__tap_1 | no transistors |
| sky130_fd_sc_hd__tap_2 | no transistors |
| sky130_fd_sc_hd__tapvgnd2_1 | no transistors |
| sky130_fd_sc_hd__tapvgnd_1 | no transistors |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | no transistors |

## Read cells

| Cell | Gate columns | Breaks | Search | Minimum | Miss | Order ms | Minimum ms |
|---|---:|---:|---|---|---|---:|---:|
| sky130_fd_sc_hd__a2bb2o_1 | 6 | 1 | complete | 1 | no | 108.6 | 74.5 |
| sky130_fd_sc_hd__a2bb2o_2 | 7 | 1 | complete | 1 | no | 136.1 | 220.4 |
| sky130_fd_sc_hd__a2bb2o_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 180.7 | - |
| sky130_fd_sc_hd__a2bb2oi_1 | 5 | 1 | complete | 1 | no | 208.7 | 22.3 |
| sky130_fd_sc_hd__a2bb2oi_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 109.7 | - |
| sky130_fd_sc_hd__a2bb2oi_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 145.1 | - |
| sky130_fd_sc_hd__a21bo_1 | 5 | 1 | complete | 1 | no | 130.2 | 52.1 |
| sky130_fd_sc_hd__a21bo_2 | 6 | 1 | complete | 1 | no | 133.9 | 43.2 |
| sky130_fd_sc_hd__a21bo_4 | 11 | 0 | complete | not computed: over 8 gate columns | - | 369.1 | - |
| sky130_fd_sc_hd__a21boi_0 | 4 | 1 | complete | 1 | no | 106.3 | 5.3 |
| sky130_fd_sc_hd__a21boi_1 | 4 | 1 | complete | 1 | no | 45.5 | 5.5 |
| sky130_fd_sc_hd__a21boi_2 | 7 | 0 | complete | 0 | no | 82.7 | 21.5 |
| sky130_fd_sc_hd__a21boi_4 | 13 | 0 | complete | not computed: over 8 gate columns | - | 402.6 | - |
| sky130_fd_sc_hd__a21o_1 | 4 | 1 | complete | 1 | no | 87.4 | 6.7 |
| sky130_fd_sc_hd__a21o_2 | 5 | 0 | complete | 0 | no | 15.4 | 0.8 |
| sky130_fd_sc_hd__a21o_4 | 10 | 0 | complete | not computed: over 8 gate columns | - | 87.9 | - |
| sky130_fd_sc_hd__a21oi_1 | 3 | 0 | complete | 0 | no | 3.8 | 0.1 |
| sky130_fd_sc_hd__a21oi_2 | 6 | 0 | complete | 0 | no | 44.9 | 0.3 |
| sky130_fd_sc_hd__a21oi_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 93.4 | - |
| sky130_fd_sc_hd__a22o_1 | 5 | 0 | complete | 0 | no | 18.8 | 10.4 |
| sky130_fd_sc_hd__a22o_2 | 6 | 0 | complete | 0 | no | 39.6 | 2.3 |
| sky130_fd_sc_hd__a22o_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 167.9 | - |
| sky130_fd_sc_hd__a22oi_1 | 4 | 0 | complete | 0 | no | 24.8 | 0.2 |
| sky130_fd_sc_hd__a22oi_2 | 8 | 0 | complete | 0 | no | 60.0 | 1.5 |
| sky130_fd_sc_hd__a22oi_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 137.2 | - |
| sky130_fd_sc_hd__a31o_1 | 5 | 0 | complete | 0 | no | 22.2 | 10.7 |
| sky130_fd_sc_hd__a31o_2 | 6 | 0 | complete | 0 | no | 88.8 | 6.4 |
| sky130_fd_sc_hd__a31o_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 121.8 | - |
| sky130_fd_sc_hd__a31oi_1 | 4 | 0 | complete | 0 | no | 17.9 | 0.2 |
| sky130_fd_sc_hd__a31oi_2 | 8 | 0 | complete | 0 | no | 97.5 | 2.1 |
| sky130_fd_sc_hd__a31oi_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 211.5 | - |
| sky130_fd_sc_hd__a32o_1 | 6 | 0 | complete | 0 | no | 47.0 | 31.0 |
| sky130_fd_sc_hd__a32o_2 | 7 | 0 | complete | 0 | no | 69.0 | 2.6 |
| sky130_fd_sc_hd__a32o_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 204.1 | - |
| sky130_fd_sc_hd__a32oi_1 | 5 | 0 | complete | 0 | no | 61.3 | 1.0 |
| sky130_fd_sc_hd__a32oi_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 115.1 | - |
| sky130_fd_sc_hd__a32oi_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 187.1 | - |
| sky130_fd_sc_hd__a41o_1 | 6 | 1 | complete | 1 | no | 131.7 | 30.0 |
| sky130_fd_sc_hd__a41o_2 | 7 | 0 | complete | 0 | no | 126.6 | 6.6 |
| sky130_fd_sc_hd__a41o_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 272.7 | - |
| sky130_fd_sc_hd__a41oi_1 | 5 | 0 | complete | 0 | no | 55.1 | 0.3 |
| sky130_fd_sc_hd__a41oi_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 101.8 | - |
| sky130_fd_sc_hd__a41oi_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 176.8 | - |
| sky130_fd_sc_hd__a211o_1 | 5 | 1 | complete | 1 | no | 100.5 | 12.9 |
| sky130_fd_sc_hd__a211o_2 | 6 | 0 | complete | 0 | no | 28.7 | 2.4 |
| sky130_fd_sc_hd__a211o_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 136.0 | - |
| sky130_fd_sc_hd__a211oi_1 | 4 | 0 | complete | 0 | no | 11.3 | 1.3 |
| sky130_fd_sc_hd__a211oi_2 | 8 | 0 | complete | 0 | no | 140.9 | 2.7 |
| sky130_fd_sc_hd__a211oi_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 176.2 | - |
| sky130_fd_sc_hd__a221o_1 | 6 | 1 | complete | 1 | no | 152.8 | 69.8 |
| sky130_fd_sc_hd__a221o_2 | 7 | 0 | complete | 0 | no | 113.4 | 88.4 |
| sky130_fd_sc_hd__a221o_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 241.8 | - |
| sky130_fd_sc_hd__a221oi_1 | 5 | 0 | complete | 0 | no | 33.8 | 7.6 |
| sky130_fd_sc_hd__a221oi_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 125.4 | - |
| sky130_fd_sc_hd__a221oi_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 162.3 | - |
| sky130_fd_sc_hd__a222oi_1 | 6 | 0 | complete | 0 | no | 66.1 | 13.9 |
| sky130_fd_sc_hd__a311o_1 | 6 | 0 | complete | 0 | no | 84.5 | 17.2 |
| sky130_fd_sc_hd__a311o_2 | 7 | 0 | complete | 0 | no | 159.8 | 9.1 |
| sky130_fd_sc_hd__a311o_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 173.7 | - |
| sky130_fd_sc_hd__a311oi_1 | 5 | 0 | complete | 0 | no | 34.5 | 2.1 |
| sky130_fd_sc_hd__a311oi_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 85.4 | - |
| sky130_fd_sc_hd__a311oi_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 173.5 | - |
| sky130_fd_sc_hd__a2111o_1 | 6 | 1 | complete | 1 | no | 124.8 | 37.8 |
| sky130_fd_sc_hd__a2111o_2 | 7 | 0 | complete | 0 | no | 157.8 | 10.7 |
| sky130_fd_sc_hd__a2111o_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 137.5 | - |
| sky130_fd_sc_hd__a2111oi_0 | 5 | 0 | complete | 0 | no | 115.6 | 0.3 |
| sky130_fd_sc_hd__a2111oi_1 | 5 | 0 | complete | 0 | no | 41.8 | 0.3 |
| sky130_fd_sc_hd__a2111oi_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 188.9 | - |
| sky130_fd_sc_hd__a2111oi_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 209.4 | - |
| sky130_fd_sc_hd__and2_0 | 3 | 0 | complete | 0 | no | 2.8 | 0.1 |
| sky130_fd_sc_hd__and2_1 | 3 | 0 | complete | 0 | no | 3.1 | 0.1 |
| sky130_fd_sc_hd__and2_2 | 4 | 0 | complete | 0 | no | 4.8 | 0.1 |
| sky130_fd_sc_hd__and2_4 | 6 | 0 | complete | 0 | no | 7.7 | 0.2 |
| sky130_fd_sc_hd__and2b_1 | 4 | 1 | complete | 1 | no | 63.7 | 3.1 |
| sky130_fd_sc_hd__and2b_2 | 5 | 0 | complete | 0 | no | 12.7 | 0.8 |
| sky130_fd_sc_hd__and2b_4 | 7 | 0 | complete | 0 | no | 24.0 | 2.5 |
| sky130_fd_sc_hd__and3_1 | 4 | 0 | complete | 0 | no | 8.1 | 0.1 |
| sky130_fd_sc_hd__and3_2 | 5 | 0 | complete | 0 | no | 40.0 | 0.3 |
| sky130_fd_sc_hd__and3_4 | 7 | 0 | complete | 0 | no | 31.7 | 0.3 |
| sky130_fd_sc_hd__and3b_1 | 5 | 1 | complete | 1 | no | 119.7 | 18.1 |
| sky130_fd_sc_hd__and3b_2 | 6 | 0 | complete | 0 | no | 42.7 | 0.7 |
| sky130_fd_sc_hd__and3b_4 | 8 | 0 | complete | 0 | no | 77.2 | 1.6 |
| sky130_fd_sc_hd__and4_1 | 5 | 0 | complete | 0 | no | 24.4 | 0.3 |
| sky130_fd_sc_hd__and4_2 | 6 | 0 | complete | 0 | no | 44.7 | 0.2 |
| sky130_fd_sc_hd__and4_4 | 8 | 0 | complete | 0 | no | 66.3 | 0.5 |
| sky130_fd_sc_hd__and4b_1 | 6 | 1 | complete | 1 | no | 133.6 | 32.6 |
| sky130_fd_sc_hd__and4b_2 | 7 | 0 | complete | 0 | no | 106.6 | 10.3 |
| sky130_fd_sc_hd__and4b_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 270.4 | - |
| sky130_fd_sc_hd__and4bb_1 | 7 | 1 | complete | 1 | no | 291.2 | 186.3 |
| sky130_fd_sc_hd__and4bb_2 | 8 | 1 | complete | 1 | no | 183.9 | 585.5 |
| sky130_fd_sc_hd__and4bb_4 | 10 | 1 | complete | not computed: over 8 gate columns | - | 520.6 | - |
| sky130_fd_sc_hd__buf_1 | 2 | 0 | complete | 0 | no | 1.0 | 0.1 |
| sky130_fd_sc_hd__buf_2 | 3 | 0 | complete | 0 | no | 1.8 | 0.1 |
| sky130_fd_sc_hd__buf_4 | 5 | 0 | complete | 0 | no | 3.6 | 0.3 |
| sky130_fd_sc_hd__buf_6 | 8 | 0 | complete | 0 | no | 10.9 | 0.2 |
| sky130_fd_sc_hd__buf_8 | 11 | 0 | complete | not computed: over 8 gate columns | - | 33.9 | - |
| sky130_fd_sc_hd__buf_12 | 16 | 0 | complete | not computed: over 8 gate columns | - | 142.4 | - |
| sky130_fd_sc_hd__buf_16 | 22 | 0 | complete | not computed: over 8 gate columns | - | 352.5 | - |
| sky130_fd_sc_hd__bufbuf_8 | 13 | 1 | complete | not computed: over 8 gate columns | - | 303.2 | - |
| sky130_fd_sc_hd__bufbuf_16 | 26 | 0 | complete | not computed: over 8 gate columns | - | 589.8 | - |
| sky130_fd_sc_hd__bufinv_8 | 12 | 0 | complete | not computed: over 8 gate columns | - | 75.4 | - |
| sky130_fd_sc_hd__bufinv_16 | 25 | 0 | complete | not computed: over 8 gate columns | - | 351.0 | - |
| sky130_fd_sc_hd__clkbuf_1 | 2 | 0 | complete | 0 | no | 1.1 | 0.1 |
| sky130_fd_sc_hd__clkbuf_2 | 3 | 0 | complete | 0 | no | 1.5 | 0.1 |
| sky130_fd_sc_hd__clkbuf_4 | 5 | 0 | complete | 0 | no | 3.5 | 0.1 |
| sky130_fd_sc_hd__clkbuf_8 | 10 | 0 | complete | not computed: over 8 gate columns | - | 36.6 | - |
| sky130_fd_sc_hd__clkbuf_16 | 20 | 0 | complete | not computed: over 8 gate columns | - | 203.8 | - |
| sky130_fd_sc_hd__clkdlybuf4s15_1 | 4 | 1 | complete | 1 | no | 66.1 | 5.2 |
| sky130_fd_sc_hd__clkdlybuf4s15_2 | 5 | 1 | complete | 1 | no | 115.8 | 24.1 |
| sky130_fd_sc_hd__clkdlybuf4s18_1 | 4 | 1 | complete | 1 | no | 49.5 | 5.4 |
| sky130_fd_sc_hd__clkdlybuf4s18_2 | 5 | 1 | complete | 1 | no | 96.6 | 13.0 |
| sky130_fd_sc_hd__clkdlybuf4s25_1 | 4 | 1 | complete | 1 | no | 55.7 | 5.3 |
| sky130_fd_sc_hd__clkdlybuf4s25_2 | 5 | 1 | complete | 1 | no | 99.1 | 27.8 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | 4 | 1 | complete | 1 | no | 95.6 | 9.0 |
| sky130_fd_sc_hd__clkdlybuf4s50_2 | 5 | 1 | complete | 1 | no | 170.4 | 20.9 |
| sky130_fd_sc_hd__clkinv_1 | 2 | 0 | complete | 0 | no | 0.6 | 0.0 |
| sky130_fd_sc_hd__clkinv_2 | 3 | 0 | complete | 0 | no | 1.7 | 0.1 |
| sky130_fd_sc_hd__clkinv_4 | 6 | 0 | complete | 0 | no | 8.0 | 0.1 |
| sky130_fd_sc_hd__clkinv_8 | 12 | 0 | complete | not computed: over 8 gate columns | - | 147.7 | - |
| sky130_fd_sc_hd__clkinv_16 | 24 | 0 | complete | not computed: over 8 gate columns | - | 141.2 | - |
| sky130_fd_sc_hd__clkinvlp_2 | 2 | 0 | complete | 0 | no | 0.9 | 0.1 |
| sky130_fd_sc_hd__clkinvlp_4 | 4 | 0 | complete | 0 | no | 5.0 | 0.2 |
| sky130_fd_sc_hd__decap_3 | 1 | 0 | complete | 0 | no | 0.2 | 0.0 |
| sky130_fd_sc_hd__decap_4 | 1 | 0 | complete | 0 | no | 0.2 | 0.0 |
| sky130_fd_sc_hd__decap_6 | 1 | 0 | complete | 0 | no | 0.2 | 0.0 |
| sky130_fd_sc_hd__decap_8 | 1 | 0 | complete | 0 | no | 0.2 | 0.0 |
| sky130_fd_sc_hd__decap_12 | 1 | 0 | complete | 0 | no | 0.1 | 0.0 |
| sky130_fd_sc_hd__dfbbn_1 | 20 | 6 | node limit | not computed: over 8 gate columns | - | 2022.2 | - |
| sky130_fd_sc_hd__dfbbn_2 | 22 | 4 | node limit | not computed: over 8 gate columns | - | 2197.2 | - |
| sky130_fd_sc_hd__dfbbp_1 | 20 | 6 | node limit | not computed: over 8 gate columns | - | 2130.2 | - |
| sky130_fd_sc_hd__dfrbp_1 | 16 | 2 | node limit | not computed: over 8 gate columns | - | 1412.2 | - |
| sky130_fd_sc_hd__dfrbp_2 | 18 | 1 | node limit | not computed: over 8 gate columns | - | 2331.3 | - |
| sky130_fd_sc_hd__dfrtn_1 | 14 | 1 | node limit | not computed: over 8 gate columns | - | 2289.5 | - |
| sky130_fd_sc_hd__dfrtp_1 | 14 | 1 | node limit | not computed: over 8 gate columns | - | 2304.4 | - |
| sky130_fd_sc_hd__dfrtp_2 | 15 | 1 | node limit | not computed: over 8 gate columns | - | 2193.2 | - |
| sky130_fd_sc_hd__dfrtp_4 | 17 | 1 | node limit | not computed: over 8 gate columns | - | 1629.2 | - |
| sky130_fd_sc_hd__dfsbp_1 | 17 | 3 | node limit | not computed: over 8 gate columns | - | 1188.2 | - |
| sky130_fd_sc_hd__dfsbp_2 | 19 | 2 | node limit | not computed: over 8 gate columns | - | 1544.3 | - |
| sky130_fd_sc_hd__dfstp_1 | 16 | 2 | node limit | not computed: over 8 gate columns | - | 1646.4 | - |
| sky130_fd_sc_hd__dfstp_2 | 17 | 2 | node limit | not computed: over 8 gate columns | - | 1271.7 | - |
| sky130_fd_sc_hd__dfstp_4 | 20 | 2 | node limit | not computed: over 8 gate columns | - | 1353.2 | - |
| sky130_fd_sc_hd__dfxbp_1 | 14 | 2 | node limit | not computed: over 8 gate columns | - | 2181.7 | - |
| sky130_fd_sc_hd__dfxbp_2 | 16 | 1 | node limit | not computed: over 8 gate columns | - | 1945.6 | - |
| sky130_fd_sc_hd__dfxtp_1 | 12 | 1 | complete | not computed: over 8 gate columns | - | 1290.9 | - |
| sky130_fd_sc_hd__dfxtp_2 | 13 | 1 | node limit | not computed: over 8 gate columns | - | 1429.7 | - |
| sky130_fd_sc_hd__dfxtp_4 | 15 | 1 | node limit | not computed: over 8 gate columns | - | 1167.5 | - |
| sky130_fd_sc_hd__dlclkp_1 | 10 | 2 | node limit | not computed: over 8 gate columns | - | 1827.4 | - |
| sky130_fd_sc_hd__dlclkp_2 | 11 | 1 | complete | not computed: over 8 gate columns | - | 1267.8 | - |
| sky130_fd_sc_hd__dlclkp_4 | 13 | 1 | node limit | not computed: over 8 gate columns | - | 1634.9 | - |
| sky130_fd_sc_hd__dlrbn_1 | 12 | 4 | node limit | not computed: over 8 gate columns | - | 1280.7 | - |
| sky130_fd_sc_hd__dlrbn_2 | 14 | 3 | node limit | not computed: over 8 gate columns | - | 2218.1 | - |
| sky130_fd_sc_hd__dlrbp_1 | 12 | 4 | node limit | not computed: over 8 gate columns | - | 1969.3 | - |
| sky130_fd_sc_hd__dlrbp_2 | 14 | 3 | node limit | not computed: over 8 gate columns | - | 1993.4 | - |
| sky130_fd_sc_hd__dlrtn_1 | 10 | 2 | node limit | not computed: over 8 gate columns | - | 1172.9 | - |
| sky130_fd_sc_hd__dlrtn_2 | 11 | 1 | complete | not computed: over 8 gate columns | - | 1469.2 | - |
| sky130_fd_sc_hd__dlrtn_4 | 13 | 1 | node limit | not computed: over 8 gate columns | - | 999.4 | - |
| sky130_fd_sc_hd__dlrtp_1 | 10 | 2 | node limit | not computed: over 8 gate columns | - | 1926.2 | - |
| sky130_fd_sc_hd__dlrtp_2 | 11 | 1 | complete | not computed: over 8 gate columns | - | 1130.2 | - |
| sky130_fd_sc_hd__dlrtp_4 | 13 | 1 | node limit | not computed: over 8 gate columns | - | 1431.9 | - |
| sky130_fd_sc_hd__dlxbn_1 | 11 | 3 | node limit | not computed: over 8 gate columns | - | 1713.2 | - |
| sky130_fd_sc_hd__dlxbn_2 | 13 | 2 | node limit | not computed: over 8 gate columns | - | 1998.9 | - |
| sky130_fd_sc_hd__dlxbp_1 | 11 | 3 | node limit | not computed: over 8 gate columns | - | 1647.6 | - |
| sky130_fd_sc_hd__dlxtn_1 | 9 | 2 | node limit | not computed: over 8 gate columns | - | 1513.7 | - |
| sky130_fd_sc_hd__dlxtn_2 | 10 | 1 | complete | not computed: over 8 gate columns | - | 808.0 | - |
| sky130_fd_sc_hd__dlxtn_4 | 12 | 1 | complete | not computed: over 8 gate columns | - | 844.8 | - |
| sky130_fd_sc_hd__dlxtp_1 | 9 | 2 | node limit | not computed: over 8 gate columns | - | 1099.9 | - |
| sky130_fd_sc_hd__dlygate4sd1_1 | 4 | 1 | complete | 1 | no | 45.9 | 4.9 |
| sky130_fd_sc_hd__dlygate4sd2_1 | 4 | 1 | complete | 1 | no | 63.3 | 5.0 |
| sky130_fd_sc_hd__dlygate4sd3_1 | 4 | 1 | complete | 1 | no | 60.6 | 6.6 |
| sky130_fd_sc_hd__dlymetal6s2s_1 | 6 | 2 | complete | 2 | no | 299.7 | 449.9 |
| sky130_fd_sc_hd__dlymetal6s4s_1 | 6 | 2 | complete | 2 | no | 350.0 | 228.5 |
| sky130_fd_sc_hd__dlymetal6s6s_1 | 6 | 2 | complete | 2 | no | 285.7 | 270.8 |
| sky130_fd_sc_hd__ebufn_1 | 4 | 1 | complete | 1 | no | 33.7 | 8.2 |
| sky130_fd_sc_hd__ebufn_2 | 6 | 0 | complete | 0 | no | 12.3 | 35.7 |
| sky130_fd_sc_hd__ebufn_4 | 10 | 0 | complete | not computed: over 8 gate columns | - | 56.5 | - |
| sky130_fd_sc_hd__ebufn_8 | 19 | 0 | complete | not computed: over 8 gate columns | - | 456.4 | - |
| sky130_fd_sc_hd__edfxbp_1 | 18 | 3 | node limit | not computed: over 8 gate columns | - | 2780.4 | - |
| sky130_fd_sc_hd__edfxtp_1 | 17 | 3 | node limit | not computed: over 8 gate columns | - | 1876.3 | - |
| sky130_fd_sc_hd__einvn_0 | 3 | 0 | complete | 0 | no | 3.0 | 0.3 |
| sky130_fd_sc_hd__einvn_1 | 3 | 0 | complete | 0 | no | 2.5 | 0.3 |
| sky130_fd_sc_hd__einvn_2 | 5 | 0 | complete | 0 | no | 7.4 | 4.4 |
| sky130_fd_sc_hd__einvn_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 38.7 | - |
| sky130_fd_sc_hd__einvn_8 | 17 | 0 | complete | not computed: over 8 gate columns | - | 160.0 | - |
| sky130_fd_sc_hd__einvp_1 | 3 | 0 | complete | 0 | no | 3.5 | 0.3 |
| sky130_fd_sc_hd__einvp_2 | 5 | 0 | complete | 0 | no | 8.7 | 6.2 |
| sky130_fd_sc_hd__einvp_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 40.8 | - |
| sky130_fd_sc_hd__einvp_8 | 17 | 0 | complete | not computed: over 8 gate columns | - | 166.5 | - |
| sky130_fd_sc_hd__fa_1 | 14 | 1 | node limit | not computed: over 8 gate columns | - | 1127.8 | - |
| sky130_fd_sc_hd__fa_2 | 16 | 0 | complete | not computed: over 8 gate columns | - | 752.4 | - |
| sky130_fd_sc_hd__fa_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 1220.7 | - |
| sky130_fd_sc_hd__fah_1 | 16 | 2 | node limit | not computed: over 8 gate columns | - | 2425.7 | - |
| sky130_fd_sc_hd__fahcin_1 | 16 | 1 | node limit | not computed: over 8 gate columns | - | 2651.3 | - |
| sky130_fd_sc_hd__fahcon_1 | 16 | 1 | node limit | not computed: over 8 gate columns | - | 2267.7 | - |
| sky130_fd_sc_hd__ha_1 | 7 | 2 | node limit | 2 | no | 498.4 | 791.9 |
| sky130_fd_sc_hd__ha_2 | 9 | 1 | complete | not computed: over 8 gate columns | - | 486.5 | - |
| sky130_fd_sc_hd__ha_4 | 18 | 0 | complete | not computed: over 8 gate columns | - | 471.4 | - |
| sky130_fd_sc_hd__inv_1 | 1 | 0 | complete | 0 | no | 0.3 | 0.0 |
| sky130_fd_sc_hd__inv_2 | 2 | 0 | complete | 0 | no | 0.8 | 0.0 |
| sky130_fd_sc_hd__inv_4 | 4 | 0 | complete | 0 | no | 1.3 | 0.1 |
| sky130_fd_sc_hd__inv_6 | 6 | 0 | complete | 0 | no | 2.3 | 0.1 |
| sky130_fd_sc_hd__inv_8 | 8 | 0 | complete | 0 | no | 2.7 | 0.2 |
| sky130_fd_sc_hd__inv_12 | 12 | 0 | complete | not computed: over 8 gate columns | - | 4.6 | - |
| sky130_fd_sc_hd__inv_16 | 16 | 0 | complete | not computed: over 8 gate columns | - | 5.5 | - |
| sky130_fd_sc_hd__lpflow_bleeder_1 | 5 | 0 | complete | 0 | no | 2.6 | 1.1 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 2 | 0 | complete | 0 | no | 1.1 | 0.1 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 3 | 0 | complete | 0 | no | 1.5 | 0.1 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_4 | 5 | 0 | complete | 0 | no | 3.3 | 0.2 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 10 | 0 | complete | not computed: over 8 gate columns | - | 19.7 | - |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_16 | 20 | 0 | complete | not computed: over 8 gate columns | - | 376.4 | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 2 | 0 | complete | 0 | no | 1.1 | 0.1 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 3 | 0 | complete | 0 | no | 2.0 | 0.1 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 6 | 0 | complete | 0 | no | 8.9 | 0.1 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 12 | 0 | complete | not computed: over 8 gate columns | - | 57.9 | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 24 | 0 | complete | not computed: over 8 gate columns | - | 116.0 | - |
| sky130_fd_sc_hd__lpflow_decapkapwr_3 | 1 | 0 | complete | 0 | no | 0.2 | 0.0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_4 | 1 | 0 | complete | 0 | no | 0.2 | 0.3 |
| sky130_fd_sc_hd__lpflow_decapkapwr_6 | 1 | 0 | complete | 0 | no | 0.3 | 0.0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_8 | 1 | 0 | complete | 0 | no | 0.2 | 0.0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_12 | 1 | 0 | complete | 0 | no | 0.2 | 0.0 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | 3 | 0 | complete | 0 | no | 3.6 | 0.2 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 4 | 1 | complete | 1 | no | 41.6 | 3.7 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | 4 | 1 | complete | 1 | no | 71.9 | 5.6 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 3 | 0 | complete | 0 | no | 2.8 | 0.3 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 | 1 | complete | 1 | no | 306.2 | 7396.9 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 3 | 0 | complete | 0 | no | 3.6 | 0.6 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 5 | 0 | complete | 0 | no | 27.8 | 2.2 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 100.5 | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 18 | 0 | complete | not computed: over 8 gate columns | - | 165.7 | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 36 | 0 | complete | not computed: over 8 gate columns | - | 442.1 | - |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | 29 | 1 | node limit | not computed: over 8 gate columns | - | 1849.3 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 11 | 3 | node limit | not computed: over 8 gate columns | - | 801.9 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 12 | 2 | node limit | not computed: over 8 gate columns | - | 803.3 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | 14 | 2 | node limit | not computed: over 8 gate columns | - | 1079.3 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 14 | 2 | node limit | not computed: over 8 gate columns | - | 696.4 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 11 | 3 | node limit | not computed: over 8 gate columns | - | 605.9 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | 12 | 2 | node limit | not computed: over 8 gate columns | - | 672.2 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | 14 | 2 | node limit | not computed: over 8 gate columns | - | 1225.2 | - |
| sky130_fd_sc_hd__maj3_1 | 7 | 0 | complete | 0 | no | 181.7 | 81.0 |
| sky130_fd_sc_hd__maj3_2 | 8 | 0 | complete | 0 | no | 212.7 | 1460.0 |
| sky130_fd_sc_hd__maj3_4 | 10 | 0 | complete | not computed: over 8 gate columns | - | 173.0 | - |
| sky130_fd_sc_hd__mux2_1 | 6 | 0 | complete | 0 | no | 24.8 | 364.6 |
| sky130_fd_sc_hd__mux2_2 | 7 | 0 | complete | 0 | no | 48.0 | 219.1 |
| sky130_fd_sc_hd__mux2_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 72.9 | - |
| sky130_fd_sc_hd__mux2_8 | 17 | 0 | complete | not computed: over 8 gate columns | - | 819.5 | - |
| sky130_fd_sc_hd__mux2i_1 | 5 | 0 | complete | 0 | no | 13.7 | 15.4 |
| sky130_fd_sc_hd__mux2i_2 | 9 | 0 | complete | not computed: over 8 gate columns | - | 156.6 | - |
| sky130_fd_sc_hd__mux2i_4 | 17 | 0 | complete | not computed: over 8 gate columns | - | 483.0 | - |
| sky130_fd_sc_hd__mux4_1 | 13 | 2 | node limit | not computed: over 8 gate columns | - | 1128.6 | - |
| sky130_fd_sc_hd__mux4_2 | 14 | 1 | node limit | not computed: over 8 gate columns | - | 1335.1 | - |
| sky130_fd_sc_hd__mux4_4 | 16 | 1 | node limit | not computed: over 8 gate columns | - | 1644.9 | - |
| sky130_fd_sc_hd__nand2_1 | 2 | 0 | complete | 0 | no | 1.3 | 0.1 |
| sky130_fd_sc_hd__nand2_2 | 4 | 0 | complete | 0 | no | 5.3 | 0.1 |
| sky130_fd_sc_hd__nand2_4 | 8 | 0 | complete | 0 | no | 110.6 | 0.5 |
| sky130_fd_sc_hd__nand2_8 | 16 | 0 | complete | not computed: over 8 gate columns | - | 116.6 | - |
| sky130_fd_sc_hd__nand2b_1 | 3 | 0 | complete | 0 | no | 3.3 | 0.1 |
| sky130_fd_sc_hd__nand2b_2 | 5 | 0 | complete | 0 | no | 15.5 | 2.4 |
| sky130_fd_sc_hd__nand2b_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 65.4 | - |
| sky130_fd_sc_hd__nand3_1 | 3 | 0 | complete | 0 | no | 3.9 | 0.1 |
| sky130_fd_sc_hd__nand3_2 | 6 | 0 | complete | 0 | no | 108.6 | 0.4 |
| sky130_fd_sc_hd__nand3_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 76.0 | - |
| sky130_fd_sc_hd__nand3b_1 | 4 | 0 | complete | 0 | no | 7.5 | 0.2 |
| sky130_fd_sc_hd__nand3b_2 | 7 | 0 | complete | 0 | no | 100.9 | 11.8 |
| sky130_fd_sc_hd__nand3b_4 | 13 | 0 | complete | not computed: over 8 gate columns | - | 550.6 | - |
| sky130_fd_sc_hd__nand4_1 | 4 | 0 | complete | 0 | no | 14.9 | 0.1 |
| sky130_fd_sc_hd__nand4_2 | 8 | 0 | complete | 0 | no | 99.2 | 0.9 |
| sky130_fd_sc_hd__nand4_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 105.8 | - |
| sky130_fd_sc_hd__nand4b_1 | 5 | 0 | complete | 0 | no | 21.9 | 0.3 |
| sky130_fd_sc_hd__nand4b_2 | 9 | 0 | complete | not computed: over 8 gate columns | - | 229.2 | - |
| sky130_fd_sc_hd__nand4b_4 | 17 | 0 | complete | not computed: over 8 gate columns | - | 572.4 | - |
| sky130_fd_sc_hd__nand4bb_1 | 6 | 1 | complete | 1 | no | 203.7 | 30.8 |
| sky130_fd_sc_hd__nand4bb_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 169.1 | - |
| sky130_fd_sc_hd__nand4bb_4 | 18 | 0 | complete | not computed: over 8 gate columns | - | 483.9 | - |
| sky130_fd_sc_hd__nor2_1 | 2 | 0 | complete | 0 | no | 1.2 | 0.1 |
| sky130_fd_sc_hd__nor2_2 | 4 | 0 | complete | 0 | no | 5.0 | 0.1 |
| sky130_fd_sc_hd__nor2_4 | 8 | 0 | complete | 0 | no | 103.4 | 0.3 |
| sky130_fd_sc_hd__nor2_8 | 16 | 0 | complete | not computed: over 8 gate columns | - | 94.7 | - |
| sky130_fd_sc_hd__nor2b_1 | 3 | 0 | complete | 0 | no | 3.3 | 0.3 |
| sky130_fd_sc_hd__nor2b_2 | 5 | 0 | complete | 0 | no | 16.0 | 1.0 |
| sky130_fd_sc_hd__nor2b_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 83.6 | - |
| sky130_fd_sc_hd__nor3_1 | 3 | 0 | complete | 0 | no | 4.7 | 0.1 |
| sky130_fd_sc_hd__nor3_2 | 6 | 0 | complete | 0 | no | 72.9 | 0.4 |
| sky130_fd_sc_hd__nor3_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 71.4 | - |
| sky130_fd_sc_hd__nor3b_1 | 4 | 0 | complete | 0 | no | 7.3 | 1.2 |
| sky130_fd_sc_hd__nor3b_2 | 7 | 0 | complete | 0 | no | 102.3 | 6.2 |
| sky130_fd_sc_hd__nor3b_4 | 13 | 0 | complete | not computed: over 8 gate columns | - | 290.5 | - |
| sky130_fd_sc_hd__nor4_1 | 4 | 0 | complete | 0 | no | 16.3 | 0.2 |
| sky130_fd_sc_hd__nor4_2 | 8 | 0 | complete | 0 | no | 97.2 | 0.8 |
| sky130_fd_sc_hd__nor4_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 200.3 | - |
| sky130_fd_sc_hd__nor4b_1 | 5 | 0 | complete | 0 | no | 35.7 | 6.0 |
| sky130_fd_sc_hd__nor4b_2 | 9 | 0 | complete | not computed: over 8 gate columns | - | 97.5 | - |
| sky130_fd_sc_hd__nor4b_4 | 17 | 0 | complete | not computed: over 8 gate columns | - | 481.0 | - |
| sky130_fd_sc_hd__nor4bb_1 | 6 | 1 | complete | 1 | no | 259.9 | 54.1 |
| sky130_fd_sc_hd__nor4bb_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 256.6 | - |
| sky130_fd_sc_hd__nor4bb_4 | 18 | 0 | complete | not computed: over 8 gate columns | - | 482.5 | - |
| sky130_fd_sc_hd__o2bb2a_1 | 6 | 1 | complete | 1 | no | 250.7 | 189.7 |
| sky130_fd_sc_hd__o2bb2a_2 | 7 | 1 | complete | 1 | no | 145.7 | 225.5 |
| sky130_fd_sc_hd__o2bb2a_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 134.5 | - |
| sky130_fd_sc_hd__o2bb2ai_1 | 5 | 1 | complete | 1 | no | 65.8 | 13.3 |
| sky130_fd_sc_hd__o2bb2ai_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 152.3 | - |
| sky130_fd_sc_hd__o2bb2ai_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 191.5 | - |
| sky130_fd_sc_hd__o21a_1 | 4 | 1 | complete | 1 | no | 58.7 | 5.0 |
| sky130_fd_sc_hd__o21a_2 | 5 | 0 | complete | 0 | no | 11.8 | 2.5 |
| sky130_fd_sc_hd__o21a_4 | 10 | 0 | complete | not computed: over 8 gate columns | - | 80.3 | - |
| sky130_fd_sc_hd__o21ai_0 | 3 | 0 | complete | 0 | no | 3.8 | 0.2 |
| sky130_fd_sc_hd__o21ai_1 | 3 | 0 | complete | 0 | no | 3.8 | 0.2 |
| sky130_fd_sc_hd__o21ai_2 | 6 | 0 | complete | 0 | no | 81.7 | 0.4 |
| sky130_fd_sc_hd__o21ai_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 127.2 | - |
| sky130_fd_sc_hd__o21ba_1 | 5 | 1 | complete | 1 | no | 141.2 | 21.3 |
| sky130_fd_sc_hd__o21ba_2 | 6 | 1 | complete | 1 | no | 172.5 | 71.9 |
| sky130_fd_sc_hd__o21ba_4 | 11 | 0 | complete | not computed: over 8 gate columns | - | 214.1 | - |
| sky130_fd_sc_hd__o21bai_1 | 4 | 1 | complete | 1 | no | 46.4 | 4.7 |
| sky130_fd_sc_hd__o21bai_2 | 7 | 0 | complete | 0 | no | 115.8 | 14.8 |
| sky130_fd_sc_hd__o21bai_4 | 13 | 0 | complete | not computed: over 8 gate columns | - | 202.5 | - |
| sky130_fd_sc_hd__o22a_1 | 5 | 0 | complete | 0 | no | 24.8 | 5.2 |
| sky130_fd_sc_hd__o22a_2 | 6 | 0 | complete | 0 | no | 100.8 | 10.7 |
| sky130_fd_sc_hd__o22a_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 216.6 | - |
| sky130_fd_sc_hd__o22ai_1 | 4 | 0 | complete | 0 | no | 11.9 | 0.1 |
| sky130_fd_sc_hd__o22ai_2 | 8 | 0 | complete | 0 | no | 183.8 | 5.2 |
| sky130_fd_sc_hd__o22ai_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 141.4 | - |
| sky130_fd_sc_hd__o31a_1 | 5 | 0 | complete | 0 | no | 17.7 | 7.9 |
| sky130_fd_sc_hd__o31a_2 | 6 | 0 | complete | 0 | no | 103.2 | 12.7 |
| sky130_fd_sc_hd__o31a_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 118.3 | - |
| sky130_fd_sc_hd__o31ai_1 | 4 | 0 | complete | 0 | no | 18.5 | 0.6 |
| sky130_fd_sc_hd__o31ai_2 | 8 | 0 | complete | 0 | no | 102.2 | 2.8 |
| sky130_fd_sc_hd__o31ai_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 124.8 | - |
| sky130_fd_sc_hd__o32a_1 | 6 | 0 | complete | 0 | no | 83.3 | 51.7 |
| sky130_fd_sc_hd__o32a_2 | 7 | 0 | complete | 0 | no | 136.5 | 15.4 |
| sky130_fd_sc_hd__o32a_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 133.6 | - |
| sky130_fd_sc_hd__o32ai_1 | 5 | 0 | complete | 0 | no | 154.2 | 0.4 |
| sky130_fd_sc_hd__o32ai_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 109.9 | - |
| sky130_fd_sc_hd__o32ai_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 326.5 | - |
| sky130_fd_sc_hd__o41a_1 | 6 | 1 | complete | 1 | no | 167.3 | 48.6 |
| sky130_fd_sc_hd__o41a_2 | 7 | 0 | complete | 0 | no | 127.7 | 116.7 |
| sky130_fd_sc_hd__o41a_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 111.9 | - |
| sky130_fd_sc_hd__o41ai_1 | 5 | 0 | complete | 0 | no | 78.9 | 4.4 |
| sky130_fd_sc_hd__o41ai_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 138.3 | - |
| sky130_fd_sc_hd__o41ai_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 170.6 | - |
| sky130_fd_sc_hd__o211a_1 | 5 | 1 | complete | 1 | no | 113.5 | 18.3 |
| sky130_fd_sc_hd__o211a_2 | 6 | 0 | complete | 0 | no | 39.3 | 15.1 |
| sky130_fd_sc_hd__o211a_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 108.2 | - |
| sky130_fd_sc_hd__o211ai_1 | 4 | 0 | complete | 0 | no | 8.6 | 0.6 |
| sky130_fd_sc_hd__o211ai_2 | 8 | 0 | complete | 0 | no | 116.6 | 1.4 |
| sky130_fd_sc_hd__o211ai_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 215.4 | - |
| sky130_fd_sc_hd__o221a_1 | 6 | 1 | complete | 1 | no | 228.1 | 106.9 |
| sky130_fd_sc_hd__o221a_2 | 7 | 0 | complete | 0 | no | 76.6 | 143.8 |
| sky130_fd_sc_hd__o221a_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 157.6 | - |
| sky130_fd_sc_hd__o221ai_1 | 5 | 0 | complete | 0 | no | 23.0 | 10.7 |
| sky130_fd_sc_hd__o221ai_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 132.5 | - |
| sky130_fd_sc_hd__o221ai_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 355.4 | - |
| sky130_fd_sc_hd__o311a_1 | 6 | 0 | complete | 0 | no | 91.0 | 46.4 |
| sky130_fd_sc_hd__o311a_2 | 7 | 0 | complete | 0 | no | 239.5 | 36.1 |
| sky130_fd_sc_hd__o311a_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 200.1 | - |
| sky130_fd_sc_hd__o311ai_0 | 5 | 0 | complete | 0 | no | 27.2 | 0.9 |
| sky130_fd_sc_hd__o311ai_1 | 5 | 0 | complete | 0 | no | 29.2 | 0.9 |
| sky130_fd_sc_hd__o311ai_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 135.8 | - |
| sky130_fd_sc_hd__o311ai_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 144.1 | - |
| sky130_fd_sc_hd__o2111a_1 | 6 | 1 | complete | 1 | no | 172.1 | 139.8 |
| sky130_fd_sc_hd__o2111a_2 | 7 | 0 | complete | 0 | no | 195.7 | 51.0 |
| sky130_fd_sc_hd__o2111a_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 129.7 | - |
| sky130_fd_sc_hd__o2111ai_1 | 5 | 0 | complete | 0 | no | 79.1 | 2.5 |
| sky130_fd_sc_hd__o2111ai_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 76.1 | - |
| sky130_fd_sc_hd__o2111ai_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 270.9 | - |
| sky130_fd_sc_hd__or2_0 | 3 | 0 | complete | 0 | no | 5.0 | 0.2 |
| sky130_fd_sc_hd__or2_1 | 3 | 0 | complete | 0 | no | 3.0 | 0.2 |
| sky130_fd_sc_hd__or2_2 | 4 | 0 | complete | 0 | no | 4.9 | 0.4 |
| sky130_fd_sc_hd__or2_4 | 6 | 0 | complete | 0 | no | 8.1 | 0.8 |
| sky130_fd_sc_hd__or2b_1 | 4 | 1 | complete | 1 | no | 66.8 | 4.2 |
| sky130_fd_sc_hd__or2b_2 | 5 | 0 | complete | 0 | no | 9.5 | 2.5 |
| sky130_fd_sc_hd__or2b_4 | 7 | 0 | complete | 0 | no | 32.2 | 13.8 |
| sky130_fd_sc_hd__or3_1 | 4 | 0 | complete | 0 | no | 8.6 | 1.2 |
| sky130_fd_sc_hd__or3_2 | 5 | 0 | complete | 0 | no | 11.8 | 2.3 |
| sky130_fd_sc_hd__or3_4 | 7 | 0 | complete | 0 | no | 40.2 | 8.6 |
| sky130_fd_sc_hd__or3b_1 | 5 | 1 | complete | 1 | no | 68.1 | 11.3 |
| sky130_fd_sc_hd__or3b_2 | 6 | 0 | complete | 0 | no | 26.6 | 35.7 |
| sky130_fd_sc_hd__or3b_4 | 8 | 0 | complete | 0 | no | 62.0 | 43.5 |
| sky130_fd_sc_hd__or4_1 | 5 | 0 | complete | 0 | no | 33.5 | 6.0 |
| sky130_fd_sc_hd__or4_2 | 6 | 0 | complete | 0 | no | 48.5 | 11.2 |
| sky130_fd_sc_hd__or4_4 | 8 | 0 | complete | 0 | no | 101.9 | 21.4 |
| sky130_fd_sc_hd__or4b_1 | 6 | 1 | complete | 1 | no | 243.9 | 43.0 |
| sky130_fd_sc_hd__or4b_2 | 7 | 0 | complete | 0 | no | 137.0 | 89.5 |
| sky130_fd_sc_hd__or4b_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 174.7 | - |
| sky130_fd_sc_hd__or4bb_1 | 7 | 1 | complete | 1 | no | 656.9 | 300.0 |
| sky130_fd_sc_hd__or4bb_2 | 8 | 1 | complete | 1 | no | 824.0 | 523.2 |
| sky130_fd_sc_hd__or4bb_4 | 10 | 1 | complete | not computed: over 8 gate columns | - | 936.7 | - |
| sky130_fd_sc_hd__sdfbbn_1 | 24 | 7 | node limit | not computed: over 8 gate columns | - | 3308.4 | - |
| sky130_fd_sc_hd__sdfbbn_2 | 26 | 5 | node limit | not computed: over 8 gate columns | - | 3072.1 | - |
| sky130_fd_sc_hd__sdfbbp_1 | 24 | 7 | node limit | not computed: over 8 gate columns | - | 2606.4 | - |
| sky130_fd_sc_hd__sdfrbp_1 | 20 | 3 | node limit | not computed: over 8 gate columns | - | 2334.8 | - |
| sky130_fd_sc_hd__sdfrbp_2 | 22 | 2 | node limit | not computed: over 8 gate columns | - | 1866.2 | - |
| sky130_fd_sc_hd__sdfrtn_1 | 18 | 2 | node limit | not computed: over 8 gate columns | - | 2057.7 | - |
| sky130_fd_sc_hd__sdfrtp_1 | 18 | 2 | node limit | not computed: over 8 gate columns | - | 1284.9 | - |
| sky130_fd_sc_hd__sdfrtp_2 | 19 | 2 | node limit | not computed: over 8 gate columns | - | 1769.4 | - |
| sky130_fd_sc_hd__sdfrtp_4 | 21 | 2 | node limit | not computed: over 8 gate columns | - | 1696.5 | - |
| sky130_fd_sc_hd__sdfsbp_1 | 21 | 4 | node limit | not computed: over 8 gate columns | - | 2272.5 | - |
| sky130_fd_sc_hd__sdfsbp_2 | 23 | 3 | node limit | not computed: over 8 gate columns | - | 3009.5 | - |
| sky130_fd_sc_hd__sdfstp_1 | 20 | 3 | node limit | not computed: over 8 gate columns | - | 1672.7 | - |
| sky130_fd_sc_hd__sdfstp_2 | 21 | 3 | node limit | not computed: over 8 gate columns | - | 2923.9 | - |
| sky130_fd_sc_hd__sdfstp_4 | 23 | 3 | node limit | not computed: over 8 gate columns | - | 3331.8 | - |
| sky130_fd_sc_hd__sdfxbp_1 | 18 | 3 | node limit | not computed: over 8 gate columns | - | 2313.9 | - |
| sky130_fd_sc_hd__sdfxbp_2 | 20 | 2 | node limit | not computed: over 8 gate columns | - | 1599.6 | - |
| sky130_fd_sc_hd__sdfxtp_1 | 16 | 2 | node limit | not computed: over 8 gate columns | - | 1904.0 | - |
| sky130_fd_sc_hd__sdfxtp_2 | 17 | 2 | node limit | not computed: over 8 gate columns | - | 2315.7 | - |
| sky130_fd_sc_hd__sdfxtp_4 | 19 | 2 | node limit | not computed: over 8 gate columns | - | 1616.4 | - |
| sky130_fd_sc_hd__sdlclkp_1 | 11 | 2 | node limit | not computed: over 8 gate columns | - | 1465.9 | - |
| sky130_fd_sc_hd__sdlclkp_2 | 12 | 3 | node limit | not computed: over 8 gate columns | - | 1134.3 | - |
| sky130_fd_sc_hd__sdlclkp_4 | 14 | 3 | node limit | not computed: over 8 gate columns | - | 1283.2 | - |
| sky130_fd_sc_hd__sedfxbp_1 | 22 | 6 | node limit | not computed: over 8 gate columns | - | 3053.8 | - |
| sky130_fd_sc_hd__sedfxbp_2 | 24 | 4 | node limit | not computed: over 8 gate columns | - | 2694.7 | - |
| sky130_fd_sc_hd__sedfxtp_1 | 21 | 5 | node limit | not computed: over 8 gate columns | - | 2657.2 | - |
| sky130_fd_sc_hd__sedfxtp_2 | 22 | 4 | node limit | not computed: over 8 gate columns | - | 2166.3 | - |
| sky130_fd_sc_hd__sedfxtp_4 | 24 | 4 | node limit | not computed: over 8 gate columns | - | 2724.9 | - |
| sky130_fd_sc_hd__xnor2_1 | 5 | 1 | complete | 1 | no | 124.1 | 15.3 |
| sky130_fd_sc_hd__xnor2_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 102.6 | - |
| sky130_fd_sc_hd__xnor2_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 293.8 | - |
| sky130_fd_sc_hd__xnor3_1 | 11 | 3 | node limit | not computed: over 8 gate columns | - | 857.7 | - |
| sky130_fd_sc_hd__xnor3_2 | 12 | 3 | node limit | not computed: over 8 gate columns | - | 946.7 | - |
| sky130_fd_sc_hd__xnor3_4 | 14 | 3 | node limit | not computed: over 8 gate columns | - | 808.6 | - |
| sky130_fd_sc_hd__xor2_1 | 5 | 1 | complete | 1 | no | 149.4 | 21.4 |
| sky130_fd_sc_hd__xor2_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 156.6 | - |
| sky130_fd_sc_hd__xor2_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 232.2 | - |
| sky130_fd_sc_hd__xor3_1 | 11 | 3 | node limit | not computed: over 8 gate columns | - | 1257.6 | - |
| sky130_fd_sc_hd__xor3_2 | 12 | 3 | node limit | not computed: over 8 gate columns | - | 1307.8 | - |
| sky130_fd_sc_hd__xor3_4 | 14 | 3 | node limit | not computed: over 8 gate columns | - | 1421.4 | - |
