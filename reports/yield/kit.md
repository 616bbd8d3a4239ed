# Yield report beside the kit

Written by `make yield-kit` at commit b9874d5.

Each cell's yield report (`reports/yield/NAME.txt`) is set beside the same report on the kit's cell of the same name, read from the kit's GDS. A single contact is a licon or mcon alone in an overlap where two fit with the kit's cut size, spacing and enclosures. A one-licon poly pad is a gate contact too small for two whose poly carries no other licon. A spacing under the margin is a pair of diff, poly, li1 or met1 shapes closer than the minimum spacing plus 0.03 um.

| cell | single contacts | one-licon poly pads | spacings under margin | kit cell | kit single contacts | kit one-licon poly pads | kit spacings under margin |
| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: |
| `evf16__ebufn_8` | 0 | 2 | 4 | `sky130_fd_sc_hd__ebufn_8` | 3 | 3 | 24 |
| `evf16__einvp_8` | 0 | 1 | 7 | `sky130_fd_sc_hd__einvp_8` | 2 | 2 | 14 |
| `evf16__fill_1` | 0 | 0 | 0 | `sky130_fd_sc_hd__fill_1` | 0 | 0 | 0 |
| `evf16__inv_4` | 0 | 0 | 0 | `sky130_fd_sc_hd__inv_4` | 2 | 0 | 4 |
| `evf16__mux2i_4` | 0 | 7 | 10 | `sky130_fd_sc_hd__mux2i_4` | 1 | 1 | 20 |
| `evf16__tap_2` | 0 | 0 | 0 | `sky130_fd_sc_hd__tap_2` | 0 | 0 | 2 |
