Written by `make orders` at commit adc537b.

# Gate column order of sky130_fd_sc_hd

You can rerun this study with `make orders`. It reads every subcircuit of `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl`, expands `m` and `mult` into parallel devices and `nf` into fingers, and orders the fingers with the orderer of `evf order`. For a cell of at most 8 gate columns the diffusion break count is compared with the least count found by trying every column sequence (`euler.brute_force_breaks`), unless that takes more than 1000000 sequences. A miss is a cell where the orderer needs more breaks than that minimum. The orderer stops its search after 50000 nodes and keeps the best order found so far, and such a cell is marked in the search column, because its break count is then not proven least. Times are per cell on one core, with 8 cells run at once, and the whole study took 48 s.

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
| Orders kept at the node limit | 108 |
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
| sky130_fd_sc_hd__a2bb2o_1 | 6 | 1 | complete | 1 | no | 39.6 | 135.7 |
| sky130_fd_sc_hd__a2bb2o_2 | 7 | 1 | complete | 1 | no | 60.5 | 486.2 |
| sky130_fd_sc_hd__a2bb2o_4 | 14 | 1 | node limit | not computed: over 8 gate columns | - | 1357.4 | - |
| sky130_fd_sc_hd__a2bb2oi_1 | 5 | 1 | complete | 1 | no | 17.0 | 15.3 |
| sky130_fd_sc_hd__a2bb2oi_2 | 10 | 1 | complete | not computed: over 8 gate columns | - | 185.8 | - |
| sky130_fd_sc_hd__a2bb2oi_4 | 20 | 1 | node limit | not computed: over 8 gate columns | - | 1128.8 | - |
| sky130_fd_sc_hd__a21bo_1 | 5 | 1 | complete | 1 | no | 19.0 | 14.9 |
| sky130_fd_sc_hd__a21bo_2 | 6 | 1 | complete | 1 | no | 40.7 | 77.5 |
| sky130_fd_sc_hd__a21bo_4 | 11 | 1 | complete | not computed: over 8 gate columns | - | 459.6 | - |
| sky130_fd_sc_hd__a21boi_0 | 4 | 1 | complete | 1 | no | 10.6 | 3.0 |
| sky130_fd_sc_hd__a21boi_1 | 4 | 1 | complete | 1 | no | 10.8 | 2.6 |
| sky130_fd_sc_hd__a21boi_2 | 7 | 1 | complete | 1 | no | 37.0 | 163.4 |
| sky130_fd_sc_hd__a21boi_4 | 13 | 1 | node limit | not computed: over 8 gate columns | - | 802.2 | - |
| sky130_fd_sc_hd__a21o_1 | 4 | 1 | complete | 1 | no | 6.5 | 1.4 |
| sky130_fd_sc_hd__a21o_2 | 5 | 1 | complete | 1 | no | 18.6 | 9.6 |
| sky130_fd_sc_hd__a21o_4 | 10 | 1 | complete | not computed: over 8 gate columns | - | 104.3 | - |
| sky130_fd_sc_hd__a21oi_1 | 3 | 0 | complete | 0 | no | 2.4 | 0.4 |
| sky130_fd_sc_hd__a21oi_2 | 6 | 0 | complete | 0 | no | 5.5 | 18.9 |
| sky130_fd_sc_hd__a21oi_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 11.8 | - |
| sky130_fd_sc_hd__a22o_1 | 5 | 1 | complete | 1 | no | 15.3 | 15.0 |
| sky130_fd_sc_hd__a22o_2 | 6 | 1 | complete | 1 | no | 25.9 | 69.0 |
| sky130_fd_sc_hd__a22o_4 | 12 | 1 | complete | not computed: over 8 gate columns | - | 446.6 | - |
| sky130_fd_sc_hd__a22oi_1 | 4 | 0 | complete | 0 | no | 3.2 | 3.2 |
| sky130_fd_sc_hd__a22oi_2 | 8 | 0 | complete | 0 | no | 12.3 | 830.7 |
| sky130_fd_sc_hd__a22oi_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 66.6 | - |
| sky130_fd_sc_hd__a31o_1 | 5 | 0 | complete | 0 | no | 3.9 | 10.9 |
| sky130_fd_sc_hd__a31o_2 | 6 | 0 | complete | 0 | no | 6.7 | 77.4 |
| sky130_fd_sc_hd__a31o_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 18.0 | - |
| sky130_fd_sc_hd__a31oi_1 | 4 | 0 | complete | 0 | no | 2.2 | 1.4 |
| sky130_fd_sc_hd__a31oi_2 | 8 | 0 | complete | 0 | no | 6.4 | 539.6 |
| sky130_fd_sc_hd__a31oi_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 37.1 | - |
| sky130_fd_sc_hd__a32o_1 | 6 | 0 | complete | 0 | no | 8.1 | 135.2 |
| sky130_fd_sc_hd__a32o_2 | 7 | 0 | complete | 0 | no | 4.9 | 583.3 |
| sky130_fd_sc_hd__a32o_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 34.0 | - |
| sky130_fd_sc_hd__a32oi_1 | 5 | 0 | complete | 0 | no | 3.0 | 9.4 |
| sky130_fd_sc_hd__a32oi_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 12.3 | - |
| sky130_fd_sc_hd__a32oi_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 214.1 | - |
| sky130_fd_sc_hd__a41o_1 | 6 | 1 | complete | 1 | no | 21.6 | 75.6 |
| sky130_fd_sc_hd__a41o_2 | 7 | 1 | complete | 1 | no | 34.7 | 372.2 |
| sky130_fd_sc_hd__a41o_4 | 14 | 1 | complete | not computed: over 8 gate columns | - | 1182.2 | - |
| sky130_fd_sc_hd__a41oi_1 | 5 | 0 | complete | 0 | no | 3.6 | 14.0 |
| sky130_fd_sc_hd__a41oi_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 13.8 | - |
| sky130_fd_sc_hd__a41oi_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 188.5 | - |
| sky130_fd_sc_hd__a211o_1 | 5 | 1 | complete | 1 | no | 20.0 | 16.5 |
| sky130_fd_sc_hd__a211o_2 | 6 | 1 | complete | 1 | no | 35.3 | 77.7 |
| sky130_fd_sc_hd__a211o_4 | 12 | 1 | complete | not computed: over 8 gate columns | - | 390.0 | - |
| sky130_fd_sc_hd__a211oi_1 | 4 | 0 | complete | 0 | no | 3.6 | 2.3 |
| sky130_fd_sc_hd__a211oi_2 | 8 | 0 | complete | 0 | no | 11.3 | 746.0 |
| sky130_fd_sc_hd__a211oi_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 55.4 | - |
| sky130_fd_sc_hd__a221o_1 | 6 | 1 | complete | 1 | no | 24.4 | 74.2 |
| sky130_fd_sc_hd__a221o_2 | 7 | 1 | complete | 1 | no | 69.4 | 442.6 |
| sky130_fd_sc_hd__a221o_4 | 14 | 1 | complete | not computed: over 8 gate columns | - | 856.2 | - |
| sky130_fd_sc_hd__a221oi_1 | 5 | 1 | complete | 1 | no | 25.8 | 18.6 |
| sky130_fd_sc_hd__a221oi_2 | 10 | 1 | complete | not computed: over 8 gate columns | - | 237.4 | - |
| sky130_fd_sc_hd__a221oi_4 | 20 | 1 | node limit | not computed: over 8 gate columns | - | 812.1 | - |
| sky130_fd_sc_hd__a222oi_1 | 6 | 1 | complete | 1 | no | 46.1 | 148.3 |
| sky130_fd_sc_hd__a311o_1 | 6 | 0 | complete | 0 | no | 5.0 | 101.4 |
| sky130_fd_sc_hd__a311o_2 | 7 | 0 | complete | 0 | no | 5.1 | 406.7 |
| sky130_fd_sc_hd__a311o_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 31.2 | - |
| sky130_fd_sc_hd__a311oi_1 | 5 | 0 | complete | 0 | no | 3.1 | 9.2 |
| sky130_fd_sc_hd__a311oi_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 11.3 | - |
| sky130_fd_sc_hd__a311oi_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 245.5 | - |
| sky130_fd_sc_hd__a2111o_1 | 6 | 1 | complete | 1 | no | 25.1 | 73.5 |
| sky130_fd_sc_hd__a2111o_2 | 7 | 1 | complete | 1 | no | 37.0 | 389.0 |
| sky130_fd_sc_hd__a2111o_4 | 14 | 1 | complete | not computed: over 8 gate columns | - | 889.3 | - |
| sky130_fd_sc_hd__a2111oi_0 | 5 | 0 | complete | 0 | no | 4.2 | 14.0 |
| sky130_fd_sc_hd__a2111oi_1 | 5 | 0 | complete | 0 | no | 4.8 | 14.8 |
| sky130_fd_sc_hd__a2111oi_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 12.8 | - |
| sky130_fd_sc_hd__a2111oi_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 340.6 | - |
| sky130_fd_sc_hd__and2_0 | 3 | 0 | complete | 0 | no | 3.0 | 0.8 |
| sky130_fd_sc_hd__and2_1 | 3 | 0 | complete | 0 | no | 2.0 | 0.4 |
| sky130_fd_sc_hd__and2_2 | 4 | 0 | complete | 0 | no | 2.8 | 1.2 |
| sky130_fd_sc_hd__and2_4 | 6 | 0 | complete | 0 | no | 3.8 | 7.1 |
| sky130_fd_sc_hd__and2b_1 | 4 | 1 | complete | 1 | no | 6.2 | 1.4 |
| sky130_fd_sc_hd__and2b_2 | 5 | 0 | complete | 0 | no | 3.2 | 4.9 |
| sky130_fd_sc_hd__and2b_4 | 7 | 0 | complete | 0 | no | 6.1 | 65.7 |
| sky130_fd_sc_hd__and3_1 | 4 | 0 | complete | 0 | no | 4.1 | 2.1 |
| sky130_fd_sc_hd__and3_2 | 5 | 0 | complete | 0 | no | 3.2 | 7.8 |
| sky130_fd_sc_hd__and3_4 | 7 | 0 | complete | 0 | no | 5.3 | 65.7 |
| sky130_fd_sc_hd__and3b_1 | 5 | 1 | complete | 1 | no | 13.8 | 9.4 |
| sky130_fd_sc_hd__and3b_2 | 6 | 0 | complete | 0 | no | 5.7 | 69.0 |
| sky130_fd_sc_hd__and3b_4 | 8 | 0 | complete | 0 | no | 5.4 | 423.3 |
| sky130_fd_sc_hd__and4_1 | 5 | 0 | complete | 0 | no | 4.6 | 15.8 |
| sky130_fd_sc_hd__and4_2 | 6 | 0 | complete | 0 | no | 3.5 | 38.1 |
| sky130_fd_sc_hd__and4_4 | 8 | 0 | complete | 0 | no | 6.8 | 386.8 |
| sky130_fd_sc_hd__and4b_1 | 6 | 1 | complete | 1 | no | 42.6 | 148.6 |
| sky130_fd_sc_hd__and4b_2 | 7 | 0 | complete | 0 | no | 56.2 | 536.7 |
| sky130_fd_sc_hd__and4b_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 8.4 | - |
| sky130_fd_sc_hd__and4bb_1 | 7 | 1 | complete | 1 | no | 78.3 | 985.3 |
| sky130_fd_sc_hd__and4bb_2 | 8 | 1 | complete | 1 | no | 71.1 | 4088.1 |
| sky130_fd_sc_hd__and4bb_4 | 10 | 1 | complete | not computed: over 8 gate columns | - | 138.2 | - |
| sky130_fd_sc_hd__buf_1 | 2 | 0 | complete | 0 | no | 1.0 | 0.1 |
| sky130_fd_sc_hd__buf_2 | 3 | 0 | complete | 0 | no | 1.7 | 0.2 |
| sky130_fd_sc_hd__buf_4 | 5 | 0 | complete | 0 | no | 2.4 | 0.9 |
| sky130_fd_sc_hd__buf_6 | 8 | 0 | complete | 0 | no | 2.6 | 24.9 |
| sky130_fd_sc_hd__buf_8 | 11 | 0 | complete | not computed: over 8 gate columns | - | 7.2 | - |
| sky130_fd_sc_hd__buf_12 | 16 | 0 | complete | not computed: over 8 gate columns | - | 8.9 | - |
| sky130_fd_sc_hd__buf_16 | 22 | 0 | complete | not computed: over 8 gate columns | - | 12.2 | - |
| sky130_fd_sc_hd__bufbuf_8 | 13 | 1 | complete | not computed: over 8 gate columns | - | 226.0 | - |
| sky130_fd_sc_hd__bufbuf_16 | 26 | 0 | node limit | not computed: over 8 gate columns | - | 954.8 | - |
| sky130_fd_sc_hd__bufinv_8 | 12 | 0 | complete | not computed: over 8 gate columns | - | 7.9 | - |
| sky130_fd_sc_hd__bufinv_16 | 25 | 0 | complete | not computed: over 8 gate columns | - | 136.6 | - |
| sky130_fd_sc_hd__clkbuf_1 | 2 | 0 | complete | 0 | no | 0.9 | 0.1 |
| sky130_fd_sc_hd__clkbuf_2 | 3 | 0 | complete | 0 | no | 1.8 | 0.2 |
| sky130_fd_sc_hd__clkbuf_4 | 5 | 0 | complete | 0 | no | 2.4 | 0.8 |
| sky130_fd_sc_hd__clkbuf_8 | 10 | 0 | complete | not computed: over 8 gate columns | - | 3.8 | - |
| sky130_fd_sc_hd__clkbuf_16 | 20 | 0 | complete | not computed: over 8 gate columns | - | 9.8 | - |
| sky130_fd_sc_hd__clkdlybuf4s15_1 | 4 | 1 | complete | 1 | no | 19.0 | 6.1 |
| sky130_fd_sc_hd__clkdlybuf4s15_2 | 5 | 1 | complete | 1 | no | 16.7 | 8.0 |
| sky130_fd_sc_hd__clkdlybuf4s18_1 | 4 | 1 | complete | 1 | no | 7.5 | 1.4 |
| sky130_fd_sc_hd__clkdlybuf4s18_2 | 5 | 1 | complete | 1 | no | 17.7 | 8.4 |
| sky130_fd_sc_hd__clkdlybuf4s25_1 | 4 | 1 | complete | 1 | no | 11.7 | 2.1 |
| sky130_fd_sc_hd__clkdlybuf4s25_2 | 5 | 1 | complete | 1 | no | 22.0 | 9.8 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | 4 | 1 | complete | 1 | no | 7.5 | 1.3 |
| sky130_fd_sc_hd__clkdlybuf4s50_2 | 5 | 1 | complete | 1 | no | 13.6 | 5.1 |
| sky130_fd_sc_hd__clkinv_1 | 2 | 0 | complete | 0 | no | 0.3 | 0.1 |
| sky130_fd_sc_hd__clkinv_2 | 3 | 0 | complete | 0 | no | 2.0 | 0.2 |
| sky130_fd_sc_hd__clkinv_4 | 6 | 0 | complete | 0 | no | 3.4 | 1.7 |
| sky130_fd_sc_hd__clkinv_8 | 12 | 0 | complete | not computed: over 8 gate columns | - | 4.5 | - |
| sky130_fd_sc_hd__clkinv_16 | 24 | 0 | complete | not computed: over 8 gate columns | - | 14.7 | - |
| sky130_fd_sc_hd__clkinvlp_2 | 2 | 0 | complete | 0 | no | 0.9 | 0.1 |
| sky130_fd_sc_hd__clkinvlp_4 | 4 | 0 | complete | 0 | no | 2.9 | 1.8 |
| sky130_fd_sc_hd__decap_3 | 1 | 0 | complete | 0 | no | 0.2 | 0.0 |
| sky130_fd_sc_hd__decap_4 | 1 | 0 | complete | 0 | no | 0.2 | 0.0 |
| sky130_fd_sc_hd__decap_6 | 1 | 0 | complete | 0 | no | 0.2 | 0.0 |
| sky130_fd_sc_hd__decap_8 | 1 | 0 | complete | 0 | no | 0.1 | 0.0 |
| sky130_fd_sc_hd__decap_12 | 1 | 0 | complete | 0 | no | 0.4 | 0.0 |
| sky130_fd_sc_hd__dfbbn_1 | 20 | 10 | node limit | not computed: over 8 gate columns | - | 1405.8 | - |
| sky130_fd_sc_hd__dfbbn_2 | 22 | 8 | node limit | not computed: over 8 gate columns | - | 1203.2 | - |
| sky130_fd_sc_hd__dfbbp_1 | 20 | 10 | node limit | not computed: over 8 gate columns | - | 1459.5 | - |
| sky130_fd_sc_hd__dfrbp_1 | 16 | 6 | node limit | not computed: over 8 gate columns | - | 939.9 | - |
| sky130_fd_sc_hd__dfrbp_2 | 18 | 5 | node limit | not computed: over 8 gate columns | - | 1347.2 | - |
| sky130_fd_sc_hd__dfrtn_1 | 14 | 5 | node limit | not computed: over 8 gate columns | - | 941.0 | - |
| sky130_fd_sc_hd__dfrtp_1 | 14 | 5 | node limit | not computed: over 8 gate columns | - | 1295.0 | - |
| sky130_fd_sc_hd__dfrtp_2 | 15 | 5 | node limit | not computed: over 8 gate columns | - | 882.9 | - |
| sky130_fd_sc_hd__dfrtp_4 | 17 | 5 | node limit | not computed: over 8 gate columns | - | 974.4 | - |
| sky130_fd_sc_hd__dfsbp_1 | 17 | 8 | node limit | not computed: over 8 gate columns | - | 1359.1 | - |
| sky130_fd_sc_hd__dfsbp_2 | 19 | 7 | node limit | not computed: over 8 gate columns | - | 1295.1 | - |
| sky130_fd_sc_hd__dfstp_1 | 16 | 8 | node limit | not computed: over 8 gate columns | - | 1271.5 | - |
| sky130_fd_sc_hd__dfstp_2 | 17 | 7 | node limit | not computed: over 8 gate columns | - | 1371.5 | - |
| sky130_fd_sc_hd__dfstp_4 | 20 | 8 | node limit | not computed: over 8 gate columns | - | 1313.7 | - |
| sky130_fd_sc_hd__dfxbp_1 | 14 | 6 | node limit | not computed: over 8 gate columns | - | 1002.0 | - |
| sky130_fd_sc_hd__dfxbp_2 | 16 | 5 | node limit | not computed: over 8 gate columns | - | 1385.0 | - |
| sky130_fd_sc_hd__dfxtp_1 | 12 | 5 | node limit | not computed: over 8 gate columns | - | 626.5 | - |
| sky130_fd_sc_hd__dfxtp_2 | 13 | 5 | node limit | not computed: over 8 gate columns | - | 820.6 | - |
| sky130_fd_sc_hd__dfxtp_4 | 15 | 5 | node limit | not computed: over 8 gate columns | - | 1171.7 | - |
| sky130_fd_sc_hd__dlclkp_1 | 10 | 4 | node limit | not computed: over 8 gate columns | - | 881.2 | - |
| sky130_fd_sc_hd__dlclkp_2 | 11 | 3 | node limit | not computed: over 8 gate columns | - | 713.4 | - |
| sky130_fd_sc_hd__dlclkp_4 | 13 | 4 | node limit | not computed: over 8 gate columns | - | 737.9 | - |
| sky130_fd_sc_hd__dlrbn_1 | 12 | 6 | node limit | not computed: over 8 gate columns | - | 838.1 | - |
| sky130_fd_sc_hd__dlrbn_2 | 14 | 5 | node limit | not computed: over 8 gate columns | - | 1066.3 | - |
| sky130_fd_sc_hd__dlrbp_1 | 12 | 6 | node limit | not computed: over 8 gate columns | - | 820.9 | - |
| sky130_fd_sc_hd__dlrbp_2 | 14 | 5 | node limit | not computed: over 8 gate columns | - | 1069.3 | - |
| sky130_fd_sc_hd__dlrtn_1 | 10 | 4 | node limit | not computed: over 8 gate columns | - | 1038.5 | - |
| sky130_fd_sc_hd__dlrtn_2 | 11 | 3 | node limit | not computed: over 8 gate columns | - | 1005.0 | - |
| sky130_fd_sc_hd__dlrtn_4 | 13 | 4 | node limit | not computed: over 8 gate columns | - | 939.5 | - |
| sky130_fd_sc_hd__dlrtp_1 | 10 | 4 | node limit | not computed: over 8 gate columns | - | 638.0 | - |
| sky130_fd_sc_hd__dlrtp_2 | 11 | 3 | node limit | not computed: over 8 gate columns | - | 951.2 | - |
| sky130_fd_sc_hd__dlrtp_4 | 13 | 4 | node limit | not computed: over 8 gate columns | - | 767.0 | - |
| sky130_fd_sc_hd__dlxbn_1 | 11 | 5 | node limit | not computed: over 8 gate columns | - | 1056.2 | - |
| sky130_fd_sc_hd__dlxbn_2 | 13 | 4 | node limit | not computed: over 8 gate columns | - | 1159.4 | - |
| sky130_fd_sc_hd__dlxbp_1 | 11 | 6 | node limit | not computed: over 8 gate columns | - | 653.4 | - |
| sky130_fd_sc_hd__dlxtn_1 | 9 | 4 | node limit | not computed: over 8 gate columns | - | 702.3 | - |
| sky130_fd_sc_hd__dlxtn_2 | 10 | 3 | node limit | not computed: over 8 gate columns | - | 1298.4 | - |
| sky130_fd_sc_hd__dlxtn_4 | 12 | 3 | node limit | not computed: over 8 gate columns | - | 1064.7 | - |
| sky130_fd_sc_hd__dlxtp_1 | 9 | 4 | node limit | not computed: over 8 gate columns | - | 781.4 | - |
| sky130_fd_sc_hd__dlygate4sd1_1 | 4 | 1 | complete | 1 | no | 7.9 | 1.4 |
| sky130_fd_sc_hd__dlygate4sd2_1 | 4 | 1 | complete | 1 | no | 22.7 | 2.0 |
| sky130_fd_sc_hd__dlygate4sd3_1 | 4 | 1 | complete | 1 | no | 11.7 | 2.2 |
| sky130_fd_sc_hd__dlymetal6s2s_1 | 6 | 2 | complete | 2 | no | 396.4 | 125.3 |
| sky130_fd_sc_hd__dlymetal6s4s_1 | 6 | 2 | complete | 2 | no | 455.2 | 74.2 |
| sky130_fd_sc_hd__dlymetal6s6s_1 | 6 | 2 | complete | 2 | no | 524.1 | 145.2 |
| sky130_fd_sc_hd__ebufn_1 | 4 | 1 | complete | 1 | no | 13.1 | 4.1 |
| sky130_fd_sc_hd__ebufn_2 | 6 | 0 | complete | 0 | no | 5.0 | 43.6 |
| sky130_fd_sc_hd__ebufn_4 | 10 | 0 | complete | not computed: over 8 gate columns | - | 13.7 | - |
| sky130_fd_sc_hd__ebufn_8 | 19 | 0 | complete | not computed: over 8 gate columns | - | 91.7 | - |
| sky130_fd_sc_hd__edfxbp_1 | 18 | 9 | node limit | not computed: over 8 gate columns | - | 1114.3 | - |
| sky130_fd_sc_hd__edfxtp_1 | 17 | 8 | node limit | not computed: over 8 gate columns | - | 1429.2 | - |
| sky130_fd_sc_hd__einvn_0 | 3 | 0 | complete | 0 | no | 3.6 | 0.8 |
| sky130_fd_sc_hd__einvn_1 | 3 | 0 | complete | 0 | no | 2.6 | 0.9 |
| sky130_fd_sc_hd__einvn_2 | 5 | 0 | complete | 0 | no | 5.4 | 10.7 |
| sky130_fd_sc_hd__einvn_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 10.9 | - |
| sky130_fd_sc_hd__einvn_8 | 17 | 0 | complete | not computed: over 8 gate columns | - | 23.6 | - |
| sky130_fd_sc_hd__einvp_1 | 3 | 0 | complete | 0 | no | 2.9 | 0.7 |
| sky130_fd_sc_hd__einvp_2 | 5 | 0 | complete | 0 | no | 4.4 | 9.3 |
| sky130_fd_sc_hd__einvp_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 8.4 | - |
| sky130_fd_sc_hd__einvp_8 | 17 | 0 | complete | not computed: over 8 gate columns | - | 23.3 | - |
| sky130_fd_sc_hd__fa_1 | 14 | 1 | node limit | not computed: over 8 gate columns | - | 1706.3 | - |
| sky130_fd_sc_hd__fa_2 | 16 | 0 | node limit | not computed: over 8 gate columns | - | 873.3 | - |
| sky130_fd_sc_hd__fa_4 | 20 | 0 | node limit | not computed: over 8 gate columns | - | 714.3 | - |
| sky130_fd_sc_hd__fah_1 | 16 | 4 | node limit | not computed: over 8 gate columns | - | 1313.4 | - |
| sky130_fd_sc_hd__fahcin_1 | 16 | 5 | node limit | not computed: over 8 gate columns | - | 1344.7 | - |
| sky130_fd_sc_hd__fahcon_1 | 16 | 4 | node limit | not computed: over 8 gate columns | - | 1388.8 | - |
| sky130_fd_sc_hd__ha_1 | 7 | 2 | node limit | 2 | no | 753.7 | 4876.7 |
| sky130_fd_sc_hd__ha_2 | 9 | 1 | complete | not computed: over 8 gate columns | - | 820.2 | - |
| sky130_fd_sc_hd__ha_4 | 18 | 1 | node limit | not computed: over 8 gate columns | - | 1025.1 | - |
| sky130_fd_sc_hd__inv_1 | 1 | 0 | complete | 0 | no | 0.2 | 0.0 |
| sky130_fd_sc_hd__inv_2 | 2 | 0 | complete | 0 | no | 0.4 | 0.0 |
| sky130_fd_sc_hd__inv_4 | 4 | 0 | complete | 0 | no | 1.0 | 0.1 |
| sky130_fd_sc_hd__inv_6 | 6 | 0 | complete | 0 | no | 1.5 | 0.5 |
| sky130_fd_sc_hd__inv_8 | 8 | 0 | complete | 0 | no | 1.9 | 26.6 |
| sky130_fd_sc_hd__inv_12 | 12 | 0 | complete | not computed: over 8 gate columns | - | 3.1 | - |
| sky130_fd_sc_hd__inv_16 | 16 | 0 | complete | not computed: over 8 gate columns | - | 7.0 | - |
| sky130_fd_sc_hd__lpflow_bleeder_1 | 5 | 0 | complete | 0 | no | 1.3 | 3.9 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 2 | 0 | complete | 0 | no | 1.0 | 0.1 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 3 | 0 | complete | 0 | no | 1.6 | 0.2 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_4 | 5 | 0 | complete | 0 | no | 3.1 | 0.9 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 10 | 0 | complete | not computed: over 8 gate columns | - | 4.3 | - |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_16 | 20 | 0 | complete | not computed: over 8 gate columns | - | 6.6 | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 2 | 0 | complete | 0 | no | 0.5 | 0.1 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 3 | 0 | complete | 0 | no | 1.6 | 0.2 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 6 | 0 | complete | 0 | no | 2.6 | 1.0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 12 | 0 | complete | not computed: over 8 gate columns | - | 5.4 | - |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 24 | 0 | complete | not computed: over 8 gate columns | - | 8.9 | - |
| sky130_fd_sc_hd__lpflow_decapkapwr_3 | 1 | 0 | complete | 0 | no | 0.2 | 0.0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_4 | 1 | 0 | complete | 0 | no | 0.1 | 0.0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_6 | 1 | 0 | complete | 0 | no | 0.1 | 0.0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_8 | 1 | 0 | complete | 0 | no | 0.1 | 0.0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_12 | 1 | 0 | complete | 0 | no | 0.1 | 0.0 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | 3 | 0 | complete | 0 | no | 2.1 | 0.4 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 4 | 1 | complete | 1 | no | 10.2 | 2.3 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | 4 | 1 | complete | 1 | no | 20.4 | 2.8 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 3 | 0 | complete | 0 | no | 1.7 | 0.4 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 | 3 | node limit | 3 | no | 813.1 | 27507.2 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 3 | 0 | complete | 0 | no | 2.5 | 0.5 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 5 | 0 | complete | 0 | no | 3.8 | 4.9 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 7.3 | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 18 | 0 | complete | not computed: over 8 gate columns | - | 76.1 | - |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 36 | 0 | node limit | not computed: over 8 gate columns | - | 1116.4 | - |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | 29 | 1 | node limit | not computed: over 8 gate columns | - | 1302.0 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 11 | 1 | node limit | not computed: over 8 gate columns | - | 1047.5 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 12 | 0 | node limit | not computed: over 8 gate columns | - | 666.1 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | 14 | 0 | node limit | not computed: over 8 gate columns | - | 1222.1 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 14 | 0 | node limit | not computed: over 8 gate columns | - | 690.9 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 11 | 1 | node limit | not computed: over 8 gate columns | - | 754.8 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | 12 | 0 | node limit | not computed: over 8 gate columns | - | 828.4 | - |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | 14 | 0 | node limit | not computed: over 8 gate columns | - | 756.7 | - |
| sky130_fd_sc_hd__maj3_1 | 7 | 0 | complete | 0 | no | 7.3 | 5609.5 |
| sky130_fd_sc_hd__maj3_2 | 8 | 0 | complete | 0 | no | 13.6 | 24595.9 |
| sky130_fd_sc_hd__maj3_4 | 10 | 0 | complete | not computed: over 8 gate columns | - | 15.1 | - |
| sky130_fd_sc_hd__mux2_1 | 6 | 2 | complete | 2 | no | 448.9 | 189.4 |
| sky130_fd_sc_hd__mux2_2 | 7 | 2 | complete | 2 | no | 839.4 | 734.0 |
| sky130_fd_sc_hd__mux2_4 | 9 | 2 | node limit | not computed: over 8 gate columns | - | 997.5 | - |
| sky130_fd_sc_hd__mux2_8 | 17 | 1 | node limit | not computed: over 8 gate columns | - | 886.1 | - |
| sky130_fd_sc_hd__mux2i_1 | 5 | 2 | complete | 2 | no | 161.6 | 23.8 |
| sky130_fd_sc_hd__mux2i_2 | 9 | 1 | complete | not computed: over 8 gate columns | - | 119.7 | - |
| sky130_fd_sc_hd__mux2i_4 | 17 | 1 | node limit | not computed: over 8 gate columns | - | 891.3 | - |
| sky130_fd_sc_hd__mux4_1 | 13 | 6 | node limit | not computed: over 8 gate columns | - | 746.1 | - |
| sky130_fd_sc_hd__mux4_2 | 14 | 6 | node limit | not computed: over 8 gate columns | - | 824.2 | - |
| sky130_fd_sc_hd__mux4_4 | 16 | 7 | node limit | not computed: over 8 gate columns | - | 894.3 | - |
| sky130_fd_sc_hd__nand2_1 | 2 | 0 | complete | 0 | no | 0.7 | 0.1 |
| sky130_fd_sc_hd__nand2_2 | 4 | 0 | complete | 0 | no | 2.9 | 0.7 |
| sky130_fd_sc_hd__nand2_4 | 8 | 0 | complete | 0 | no | 3.0 | 34.6 |
| sky130_fd_sc_hd__nand2_8 | 16 | 0 | complete | not computed: over 8 gate columns | - | 5.3 | - |
| sky130_fd_sc_hd__nand2b_1 | 3 | 0 | complete | 0 | no | 2.1 | 0.4 |
| sky130_fd_sc_hd__nand2b_2 | 5 | 0 | complete | 0 | no | 3.6 | 4.0 |
| sky130_fd_sc_hd__nand2b_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 11.2 | - |
| sky130_fd_sc_hd__nand3_1 | 3 | 0 | complete | 0 | no | 1.2 | 0.4 |
| sky130_fd_sc_hd__nand3_2 | 6 | 0 | complete | 0 | no | 3.4 | 9.9 |
| sky130_fd_sc_hd__nand3_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 8.6 | - |
| sky130_fd_sc_hd__nand3b_1 | 4 | 0 | complete | 0 | no | 3.0 | 1.8 |
| sky130_fd_sc_hd__nand3b_2 | 7 | 0 | complete | 0 | no | 8.2 | 170.8 |
| sky130_fd_sc_hd__nand3b_4 | 13 | 0 | complete | not computed: over 8 gate columns | - | 24.5 | - |
| sky130_fd_sc_hd__nand4_1 | 4 | 0 | complete | 0 | no | 2.7 | 2.3 |
| sky130_fd_sc_hd__nand4_2 | 8 | 0 | complete | 0 | no | 7.0 | 531.1 |
| sky130_fd_sc_hd__nand4_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 31.2 | - |
| sky130_fd_sc_hd__nand4b_1 | 5 | 0 | complete | 0 | no | 5.2 | 18.7 |
| sky130_fd_sc_hd__nand4b_2 | 9 | 0 | complete | not computed: over 8 gate columns | - | 15.4 | - |
| sky130_fd_sc_hd__nand4b_4 | 17 | 0 | complete | not computed: over 8 gate columns | - | 216.9 | - |
| sky130_fd_sc_hd__nand4bb_1 | 6 | 1 | complete | 1 | no | 34.9 | 115.3 |
| sky130_fd_sc_hd__nand4bb_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 13.1 | - |
| sky130_fd_sc_hd__nand4bb_4 | 18 | 0 | complete | not computed: over 8 gate columns | - | 190.6 | - |
| sky130_fd_sc_hd__nor2_1 | 2 | 0 | complete | 0 | no | 1.0 | 0.1 |
| sky130_fd_sc_hd__nor2_2 | 4 | 0 | complete | 0 | no | 3.0 | 0.7 |
| sky130_fd_sc_hd__nor2_4 | 8 | 0 | complete | 0 | no | 4.6 | 44.6 |
| sky130_fd_sc_hd__nor2_8 | 16 | 0 | complete | not computed: over 8 gate columns | - | 5.3 | - |
| sky130_fd_sc_hd__nor2b_1 | 3 | 0 | complete | 0 | no | 1.6 | 0.4 |
| sky130_fd_sc_hd__nor2b_2 | 5 | 0 | complete | 0 | no | 4.6 | 4.4 |
| sky130_fd_sc_hd__nor2b_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 8.0 | - |
| sky130_fd_sc_hd__nor3_1 | 3 | 0 | complete | 0 | no | 2.2 | 0.4 |
| sky130_fd_sc_hd__nor3_2 | 6 | 0 | complete | 0 | no | 3.4 | 10.2 |
| sky130_fd_sc_hd__nor3_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 7.7 | - |
| sky130_fd_sc_hd__nor3b_1 | 4 | 0 | complete | 0 | no | 2.8 | 2.3 |
| sky130_fd_sc_hd__nor3b_2 | 7 | 0 | complete | 0 | no | 8.1 | 167.4 |
| sky130_fd_sc_hd__nor3b_4 | 13 | 0 | complete | not computed: over 8 gate columns | - | 26.0 | - |
| sky130_fd_sc_hd__nor4_1 | 4 | 0 | complete | 0 | no | 3.0 | 2.7 |
| sky130_fd_sc_hd__nor4_2 | 8 | 0 | complete | 0 | no | 11.1 | 818.8 |
| sky130_fd_sc_hd__nor4_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 32.4 | - |
| sky130_fd_sc_hd__nor4b_1 | 5 | 0 | complete | 0 | no | 3.9 | 15.5 |
| sky130_fd_sc_hd__nor4b_2 | 9 | 0 | complete | not computed: over 8 gate columns | - | 15.4 | - |
| sky130_fd_sc_hd__nor4b_4 | 17 | 0 | complete | not computed: over 8 gate columns | - | 215.0 | - |
| sky130_fd_sc_hd__nor4bb_1 | 6 | 1 | complete | 1 | no | 27.7 | 135.8 |
| sky130_fd_sc_hd__nor4bb_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 18.8 | - |
| sky130_fd_sc_hd__nor4bb_4 | 18 | 0 | complete | not computed: over 8 gate columns | - | 251.7 | - |
| sky130_fd_sc_hd__o2bb2a_1 | 6 | 1 | complete | 1 | no | 31.7 | 118.4 |
| sky130_fd_sc_hd__o2bb2a_2 | 7 | 1 | complete | 1 | no | 56.5 | 373.1 |
| sky130_fd_sc_hd__o2bb2a_4 | 14 | 1 | node limit | not computed: over 8 gate columns | - | 904.5 | - |
| sky130_fd_sc_hd__o2bb2ai_1 | 5 | 1 | complete | 1 | no | 17.9 | 13.9 |
| sky130_fd_sc_hd__o2bb2ai_2 | 10 | 1 | complete | not computed: over 8 gate columns | - | 173.1 | - |
| sky130_fd_sc_hd__o2bb2ai_4 | 20 | 1 | node limit | not computed: over 8 gate columns | - | 816.9 | - |
| sky130_fd_sc_hd__o21a_1 | 4 | 1 | complete | 1 | no | 9.4 | 2.3 |
| sky130_fd_sc_hd__o21a_2 | 5 | 1 | complete | 1 | no | 16.2 | 8.5 |
| sky130_fd_sc_hd__o21a_4 | 10 | 1 | complete | not computed: over 8 gate columns | - | 124.0 | - |
| sky130_fd_sc_hd__o21ai_0 | 3 | 0 | complete | 0 | no | 1.9 | 0.4 |
| sky130_fd_sc_hd__o21ai_1 | 3 | 0 | complete | 0 | no | 1.7 | 0.5 |
| sky130_fd_sc_hd__o21ai_2 | 6 | 0 | complete | 0 | no | 5.5 | 18.4 |
| sky130_fd_sc_hd__o21ai_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 7.0 | - |
| sky130_fd_sc_hd__o21ba_1 | 5 | 1 | complete | 1 | no | 17.3 | 16.5 |
| sky130_fd_sc_hd__o21ba_2 | 6 | 1 | complete | 1 | no | 32.0 | 68.2 |
| sky130_fd_sc_hd__o21ba_4 | 11 | 1 | complete | not computed: over 8 gate columns | - | 268.4 | - |
| sky130_fd_sc_hd__o21bai_1 | 4 | 1 | complete | 1 | no | 9.2 | 2.4 |
| sky130_fd_sc_hd__o21bai_2 | 7 | 1 | complete | 1 | no | 54.9 | 127.3 |
| sky130_fd_sc_hd__o21bai_4 | 13 | 1 | complete | not computed: over 8 gate columns | - | 939.5 | - |
| sky130_fd_sc_hd__o22a_1 | 5 | 1 | complete | 1 | no | 20.5 | 19.2 |
| sky130_fd_sc_hd__o22a_2 | 6 | 1 | complete | 1 | no | 24.2 | 61.2 |
| sky130_fd_sc_hd__o22a_4 | 12 | 1 | complete | not computed: over 8 gate columns | - | 283.9 | - |
| sky130_fd_sc_hd__o22ai_1 | 4 | 0 | complete | 0 | no | 2.7 | 2.2 |
| sky130_fd_sc_hd__o22ai_2 | 8 | 0 | complete | 0 | no | 13.6 | 813.2 |
| sky130_fd_sc_hd__o22ai_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 43.7 | - |
| sky130_fd_sc_hd__o31a_1 | 5 | 0 | complete | 0 | no | 4.8 | 15.1 |
| sky130_fd_sc_hd__o31a_2 | 6 | 0 | complete | 0 | no | 7.7 | 76.2 |
| sky130_fd_sc_hd__o31a_4 | 12 | 0 | complete | not computed: over 8 gate columns | - | 14.9 | - |
| sky130_fd_sc_hd__o31ai_1 | 4 | 0 | complete | 0 | no | 3.5 | 2.9 |
| sky130_fd_sc_hd__o31ai_2 | 8 | 0 | complete | 0 | no | 6.7 | 880.8 |
| sky130_fd_sc_hd__o31ai_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 24.0 | - |
| sky130_fd_sc_hd__o32a_1 | 6 | 0 | complete | 0 | no | 5.0 | 82.4 |
| sky130_fd_sc_hd__o32a_2 | 7 | 0 | complete | 0 | no | 4.6 | 500.5 |
| sky130_fd_sc_hd__o32a_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 28.5 | - |
| sky130_fd_sc_hd__o32ai_1 | 5 | 0 | complete | 0 | no | 3.5 | 13.9 |
| sky130_fd_sc_hd__o32ai_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 13.7 | - |
| sky130_fd_sc_hd__o32ai_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 367.8 | - |
| sky130_fd_sc_hd__o41a_1 | 6 | 1 | complete | 1 | no | 34.7 | 135.4 |
| sky130_fd_sc_hd__o41a_2 | 7 | 1 | complete | 1 | no | 42.1 | 677.2 |
| sky130_fd_sc_hd__o41a_4 | 14 | 1 | complete | not computed: over 8 gate columns | - | 900.8 | - |
| sky130_fd_sc_hd__o41ai_1 | 5 | 0 | complete | 0 | no | 5.9 | 17.4 |
| sky130_fd_sc_hd__o41ai_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 14.8 | - |
| sky130_fd_sc_hd__o41ai_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 170.8 | - |
| sky130_fd_sc_hd__o211a_1 | 5 | 1 | complete | 1 | no | 19.6 | 15.0 |
| sky130_fd_sc_hd__o211a_2 | 6 | 1 | complete | 1 | no | 27.0 | 59.4 |
| sky130_fd_sc_hd__o211a_4 | 12 | 1 | complete | not computed: over 8 gate columns | - | 292.5 | - |
| sky130_fd_sc_hd__o211ai_1 | 4 | 0 | complete | 0 | no | 6.9 | 2.2 |
| sky130_fd_sc_hd__o211ai_2 | 8 | 0 | complete | 0 | no | 10.8 | 757.5 |
| sky130_fd_sc_hd__o211ai_4 | 16 | 0 | complete | not computed: over 8 gate columns | - | 35.9 | - |
| sky130_fd_sc_hd__o221a_1 | 6 | 1 | complete | 1 | no | 32.9 | 117.6 |
| sky130_fd_sc_hd__o221a_2 | 7 | 1 | complete | 1 | no | 39.5 | 447.2 |
| sky130_fd_sc_hd__o221a_4 | 14 | 1 | complete | not computed: over 8 gate columns | - | 634.0 | - |
| sky130_fd_sc_hd__o221ai_1 | 5 | 1 | complete | 1 | no | 20.6 | 14.0 |
| sky130_fd_sc_hd__o221ai_2 | 10 | 1 | complete | not computed: over 8 gate columns | - | 299.7 | - |
| sky130_fd_sc_hd__o221ai_4 | 20 | 1 | node limit | not computed: over 8 gate columns | - | 806.4 | - |
| sky130_fd_sc_hd__o311a_1 | 6 | 0 | complete | 0 | no | 6.6 | 146.1 |
| sky130_fd_sc_hd__o311a_2 | 7 | 0 | complete | 0 | no | 4.8 | 386.4 |
| sky130_fd_sc_hd__o311a_4 | 14 | 0 | complete | not computed: over 8 gate columns | - | 50.0 | - |
| sky130_fd_sc_hd__o311ai_0 | 5 | 0 | complete | 0 | no | 3.9 | 14.4 |
| sky130_fd_sc_hd__o311ai_1 | 5 | 0 | complete | 0 | no | 5.1 | 18.8 |
| sky130_fd_sc_hd__o311ai_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 17.8 | - |
| sky130_fd_sc_hd__o311ai_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 232.2 | - |
| sky130_fd_sc_hd__o2111a_1 | 6 | 1 | complete | 1 | no | 22.8 | 78.9 |
| sky130_fd_sc_hd__o2111a_2 | 7 | 1 | complete | 1 | no | 62.0 | 695.9 |
| sky130_fd_sc_hd__o2111a_4 | 14 | 1 | complete | not computed: over 8 gate columns | - | 1214.0 | - |
| sky130_fd_sc_hd__o2111ai_1 | 5 | 0 | complete | 0 | no | 4.2 | 13.8 |
| sky130_fd_sc_hd__o2111ai_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 19.1 | - |
| sky130_fd_sc_hd__o2111ai_4 | 20 | 0 | complete | not computed: over 8 gate columns | - | 285.7 | - |
| sky130_fd_sc_hd__or2_0 | 3 | 0 | complete | 0 | no | 1.9 | 0.4 |
| sky130_fd_sc_hd__or2_1 | 3 | 0 | complete | 0 | no | 1.4 | 0.3 |
| sky130_fd_sc_hd__or2_2 | 4 | 0 | complete | 0 | no | 2.4 | 1.2 |
| sky130_fd_sc_hd__or2_4 | 6 | 0 | complete | 0 | no | 3.3 | 6.2 |
| sky130_fd_sc_hd__or2b_1 | 4 | 1 | complete | 1 | no | 10.2 | 2.5 |
| sky130_fd_sc_hd__or2b_2 | 5 | 0 | complete | 0 | no | 4.7 | 7.9 |
| sky130_fd_sc_hd__or2b_4 | 7 | 0 | complete | 0 | no | 6.4 | 58.2 |
| sky130_fd_sc_hd__or3_1 | 4 | 0 | complete | 0 | no | 3.2 | 2.2 |
| sky130_fd_sc_hd__or3_2 | 5 | 0 | complete | 0 | no | 5.2 | 7.8 |
| sky130_fd_sc_hd__or3_4 | 7 | 0 | complete | 0 | no | 3.9 | 39.8 |
| sky130_fd_sc_hd__or3b_1 | 5 | 1 | complete | 1 | no | 15.3 | 9.5 |
| sky130_fd_sc_hd__or3b_2 | 6 | 0 | complete | 0 | no | 5.0 | 58.8 |
| sky130_fd_sc_hd__or3b_4 | 8 | 0 | complete | 0 | no | 5.2 | 368.8 |
| sky130_fd_sc_hd__or4_1 | 5 | 0 | complete | 0 | no | 3.4 | 15.7 |
| sky130_fd_sc_hd__or4_2 | 6 | 0 | complete | 0 | no | 5.8 | 47.3 |
| sky130_fd_sc_hd__or4_4 | 8 | 0 | complete | 0 | no | 5.3 | 424.7 |
| sky130_fd_sc_hd__or4b_1 | 6 | 1 | complete | 1 | no | 40.3 | 136.6 |
| sky130_fd_sc_hd__or4b_2 | 7 | 0 | complete | 0 | no | 5.0 | 545.0 |
| sky130_fd_sc_hd__or4b_4 | 9 | 0 | complete | not computed: over 8 gate columns | - | 12.0 | - |
| sky130_fd_sc_hd__or4bb_1 | 7 | 1 | complete | 1 | no | 68.3 | 787.1 |
| sky130_fd_sc_hd__or4bb_2 | 8 | 1 | complete | 1 | no | 130.6 | 5077.1 |
| sky130_fd_sc_hd__or4bb_4 | 10 | 1 | complete | not computed: over 8 gate columns | - | 156.3 | - |
| sky130_fd_sc_hd__sdfbbn_1 | 24 | 14 | node limit | not computed: over 8 gate columns | - | 1556.7 | - |
| sky130_fd_sc_hd__sdfbbn_2 | 26 | 12 | node limit | not computed: over 8 gate columns | - | 1641.7 | - |
| sky130_fd_sc_hd__sdfbbp_1 | 24 | 14 | node limit | not computed: over 8 gate columns | - | 1098.9 | - |
| sky130_fd_sc_hd__sdfrbp_1 | 20 | 9 | node limit | not computed: over 8 gate columns | - | 860.4 | - |
| sky130_fd_sc_hd__sdfrbp_2 | 22 | 9 | node limit | not computed: over 8 gate columns | - | 1559.6 | - |
| sky130_fd_sc_hd__sdfrtn_1 | 18 | 9 | node limit | not computed: over 8 gate columns | - | 1368.0 | - |
| sky130_fd_sc_hd__sdfrtp_1 | 18 | 9 | node limit | not computed: over 8 gate columns | - | 1323.8 | - |
| sky130_fd_sc_hd__sdfrtp_2 | 19 | 8 | node limit | not computed: over 8 gate columns | - | 966.6 | - |
| sky130_fd_sc_hd__sdfrtp_4 | 21 | 8 | node limit | not computed: over 8 gate columns | - | 1378.0 | - |
| sky130_fd_sc_hd__sdfsbp_1 | 21 | 12 | node limit | not computed: over 8 gate columns | - | 1074.5 | - |
| sky130_fd_sc_hd__sdfsbp_2 | 23 | 10 | node limit | not computed: over 8 gate columns | - | 1525.9 | - |
| sky130_fd_sc_hd__sdfstp_1 | 20 | 9 | node limit | not computed: over 8 gate columns | - | 1490.7 | - |
| sky130_fd_sc_hd__sdfstp_2 | 21 | 9 | node limit | not computed: over 8 gate columns | - | 1061.2 | - |
| sky130_fd_sc_hd__sdfstp_4 | 23 | 9 | node limit | not computed: over 8 gate columns | - | 1040.7 | - |
| sky130_fd_sc_hd__sdfxbp_1 | 18 | 10 | node limit | not computed: over 8 gate columns | - | 745.0 | - |
| sky130_fd_sc_hd__sdfxbp_2 | 20 | 9 | node limit | not computed: over 8 gate columns | - | 1079.2 | - |
| sky130_fd_sc_hd__sdfxtp_1 | 16 | 10 | node limit | not computed: over 8 gate columns | - | 718.6 | - |
| sky130_fd_sc_hd__sdfxtp_2 | 17 | 7 | node limit | not computed: over 8 gate columns | - | 1258.7 | - |
| sky130_fd_sc_hd__sdfxtp_4 | 19 | 7 | node limit | not computed: over 8 gate columns | - | 1092.5 | - |
| sky130_fd_sc_hd__sdlclkp_1 | 11 | 5 | node limit | not computed: over 8 gate columns | - | 819.3 | - |
| sky130_fd_sc_hd__sdlclkp_2 | 12 | 4 | node limit | not computed: over 8 gate columns | - | 1093.5 | - |
| sky130_fd_sc_hd__sdlclkp_4 | 14 | 5 | node limit | not computed: over 8 gate columns | - | 858.7 | - |
| sky130_fd_sc_hd__sedfxbp_1 | 22 | 10 | node limit | not computed: over 8 gate columns | - | 1147.1 | - |
| sky130_fd_sc_hd__sedfxbp_2 | 24 | 11 | node limit | not computed: over 8 gate columns | - | 1448.4 | - |
| sky130_fd_sc_hd__sedfxtp_1 | 21 | 12 | node limit | not computed: over 8 gate columns | - | 898.3 | - |
| sky130_fd_sc_hd__sedfxtp_2 | 22 | 11 | node limit | not computed: over 8 gate columns | - | 1439.8 | - |
| sky130_fd_sc_hd__sedfxtp_4 | 24 | 11 | node limit | not computed: over 8 gate columns | - | 1588.5 | - |
| sky130_fd_sc_hd__xnor2_1 | 5 | 1 | complete | 1 | no | 53.6 | 53.8 |
| sky130_fd_sc_hd__xnor2_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 45.8 | - |
| sky130_fd_sc_hd__xnor2_4 | 20 | 0 | node limit | not computed: over 8 gate columns | - | 928.7 | - |
| sky130_fd_sc_hd__xnor3_1 | 11 | 3 | node limit | not computed: over 8 gate columns | - | 947.7 | - |
| sky130_fd_sc_hd__xnor3_2 | 12 | 3 | node limit | not computed: over 8 gate columns | - | 790.7 | - |
| sky130_fd_sc_hd__xnor3_4 | 14 | 3 | node limit | not computed: over 8 gate columns | - | 850.1 | - |
| sky130_fd_sc_hd__xor2_1 | 5 | 1 | complete | 1 | no | 46.7 | 44.8 |
| sky130_fd_sc_hd__xor2_2 | 10 | 0 | complete | not computed: over 8 gate columns | - | 46.7 | - |
| sky130_fd_sc_hd__xor2_4 | 20 | 0 | node limit | not computed: over 8 gate columns | - | 1091.6 | - |
| sky130_fd_sc_hd__xor3_1 | 11 | 4 | node limit | not computed: over 8 gate columns | - | 1050.1 | - |
| sky130_fd_sc_hd__xor3_2 | 12 | 3 | node limit | not computed: over 8 gate columns | - | 726.0 | - |
| sky130_fd_sc_hd__xor3_4 | 14 | 3 | node limit | not computed: over 8 gate columns | - | 941.6 | - |
