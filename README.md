# every-finger

every-finger is a cell layout synthesiser for SKY130 and the `evf16` standard-cell library that it draws. You give it a transistor netlist at drive 1 and a cell file with the drive of each stage, and it sizes the devices, folds wide devices into fingers, orders the gate columns along Euler trails so that neighbouring fingers share diffusion, places gate and contact columns alternately on half sites, routes the nets on li1 and met1, and draws the cell. The library is aimed at bus drivers and multiplexers that must survive relaxed yield rules, so every cell keeps a spacing margin and doubles its contacts where they fit.

The cells are 5.44 um tall (16 tracks of 0.34 um) on the site `evf16site` (0.46 x 5.44 um). Every layout number comes from one rule table, `template/evf16.toml`.

Sizing may trim a device by up to the rule table's `sizing.trim_share` (1%) where that lets it fold into one finger fewer. The trimmed W is what the schematic holds, and the cell's report prints each trim. `inv_4` is the case in point: its nfet of 2.6 um becomes two fingers of 1.29 um rather than three (the reports in `reports/cells/` at commits 5fa29ac and 60d211f, written by `evf synth`).

## Column grid

Gate columns and contact columns alternate on half sites of 0.23 um. Contact columns sit on the site edges (x = 0.46 m) and gates on the pin tracks between them (x = 0.23 + 0.46 m), so the contacted gate pitch is 0.46 um, as in the kit's cells. The outer contact columns sit on the first and last inner site edge, which leaves 0.335 um of diffusion to each cell side, and a chain of g gates takes g + 2 sites. A diffusion node between two gates of one series stack may go without licons, but it keeps its slot.

The placer leaves one empty half site in three places. The columns after it then sit off their usual parity, and the cell width is rounded up to whole sites.

| where | why |
| --- | --- |
| neighbouring fingers differ in W | the narrow finger's poly endcap would be 0.03 um from the wide strip (poly.4). The contact column goes beside the narrow finger, at its height |
| a gate's only pad would stand in the same row beside a pad of another net, as beside a split column or between two crossed split columns | pads 0.27 um wide on gates 0.46 um apart are 0.19 um apart (poly.2) |
| a diffusion break, including a row gap between two nets | the contact columns on either side are 0.69 um apart, for 0.44 um of diffusion spacing (difftap.3 plus the margin) |

Gates of one net that sit side by side are joined by a poly bar in a contact row (k = 5 or k = 7), and the bar carries two licons where they fit, on neighbouring gates whose pads merge. A split column, whose N and P halves carry different gate nets, is contacted on row 5 below and row 7 above. A pad's li1 is 0.33 um wide and 0.17 um high. A bar with one licon on a whole gate gets a second licon stacked on track 6, 0.34 um from the first, so that its pad spans rows 5 and 6 or rows 6 and 7. This is done only where neither gate 0.46 um away has a pad of another net on the other row, because a pad over rows 5 and 6 reaches y = 2.375 um and a row-7 pad beside it starts at 2.385 um, 0.19 um away at the corners (poly.2 needs 0.21 um). A split half never stacks, and the ranking counts a stacked pad as two licons. The placer chooses rows and licons greedily first. Where that leaves a bar without a licon, it searches every row and licon choice of every gate for the plan that parts the fewest gates, then has the fewest bars with one licon. Two crossed split columns (S_B over S beside S over S_B) are always parted, but a gate beside a split column needs no half site when the split half in its row shares a bar with the next gate and that gate carries the licon.

A column with a finger in one row only leaves a gap in the other row. Where the fingers on both sides of the gap end on the same net, the strip runs on under the gap columns at the narrower finger's height, and the gap column's poly stops at its pad in the middle band, 0.115 um above an N strip. The node columns on both sides keep their licons where the net needs a contact, and the router takes the two strips as one terminal. Where the nets differ, the gap is a diffusion break. A gap of one column then gets the empty half site at the joint before the finger that resumes the row, unless a width step or a pad already parts one of its joints, and a longer gap already holds the strips 0.67 um apart. A gap at a row end, with a finger on one side only, ends the strip as the cell side does.

The router works on a grid of half sites and tracks, on li1 and met1. Every strip, strap, rail and pad holds the li1 nodes that a wire of another net could not use with li.3 plus the margin to spare, which for a pad is rows k - 1 to k + 1 on its own column and both neighbours. Two nets never run on neighbouring half sites of one row, on either layer, and vias of different nets keep one node apart. An mcon's met1 pad is 0.29 x 0.23 um, so met1 of another net on the next track would come 0.155 um from it, where m1.2 plus the margin needs 0.17 um. Every via therefore holds the met1 of its own column and both neighbours on the tracks above and below, and the rails count as met1 of their nets on tracks 0 and 15, so a signal's via never sits on track 1 or 14. A pin is an li1 shape on a pin track crossing, and it holds the met1 of its own node and of the nodes 0.23 um to either side, on its own track and the tracks above and below, so that a router outside the cell can drop an mcon on it with the margin. A pin therefore never sits on track 1 or 14 either. Two li1 wires of different nets on neighbouring tracks are 0.17 um apart (li.3 exactly), so each net is first routed clear of other nets' li1 on the tracks beside it, and only where no such route exists with the fewest such places. Nets are routed one at a time, and after a failure every net is ripped up and the failed one moves earlier, in an order not yet tried, for at most 10 passes.

`evf synth` routes the ranked orders of a cell in turn with these margins and keeps the first that routes. Where none of the orders it tries routes with every via pad clear, it routes them again without the pad margin, keeps the first that routes, and the cell's report says so. The yield report then lists each via pad that came within the margin, marked `no free track`, and so does it for each li1 pair on neighbouring tracks that the router kept.

`make pins` checks the pins from outside. OpenROAD places every row cell in all four orientations in two rows of `evf16site` beside `tap_2`, ties each signal pin to a port of its own, and routes them with `detailed_route` on li1 to met5. The target fails when a pin has no access point, or when a violation or an unrouted net is left.

The sites and areas below are those of `lef/evf16.lef` and `reports/cells/`, and of the kit's LEF. Those of inv_4, einvp_8 and ebufn_8 come from `make views` on commit ab57b6c and are unchanged since, and those of mux2i_4 from `make views` on the working tree before commit 8997690. `doc/cells/areas.md` gives the same table for every cell.

| cell | sites | area (um2) | kit cell | kit sites | kit area (um2) | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| `evf16__inv_4` | 4 | 10.010 | `sky130_fd_sc_hd__inv_4` | 5 | 6.256 | 1.60 |
| `evf16__einvp_8` | 12 | 30.029 | `sky130_fd_sc_hd__einvp_8` | 18 | 22.522 | 1.33 |
| `evf16__ebufn_8` | 13 | 32.531 | `sky130_fd_sc_hd__ebufn_8` | 21 | 26.275 | 1.24 |
| `evf16__mux2i_4` | 11 | 27.526 | `sky130_fd_sc_hd__mux2i_4` | 18 | 22.522 | 1.22 |

The yield margin between tracks costs no cell a site. With via pads, rails and pins held and lone pads stacked, inv_4 and einvp_8 keep their widths (einvp_8 at its fourth-ranked order rather than its first), and mux2i_4, ebufn_8 and dfxtp_4 keep theirs because they route without the pad margin, which leaves their via pads within it (the reports of `make views` on the working tree before commit 8067000).

mux2i_4 is two clocked inverters on Y. The data gates sit next to Y and the select and its complement next to the supplies, as in the kit's cell, and S has its own inverter at twice the drive-1 size, so that its fingers match the output stage's and no width step arises. Its 200 orders with no diffusion break place at 11 to 15 sites (`euler.rank` on its fingers, run outside the repository on the working tree before commit 8997690). The one ranked first, which routes, is 11 sites wide. It puts A0 over A1 and A1 over A0 in split data columns, each pair between two whole S_B or S columns, with the S inverter last, so that N runs VGND, n0, Y, n0, VGND, n1, Y, n1, VGND, S_B and P runs VPWR, p1, Y, p1, VPWR, p0, Y, p0, VPWR, S_B. It has 7 poly contacts with one licon (its report in `reports/cells/`). Before pairing was searched, the orderer paired every finger with one of the same gate, which took one diffusion break and 13 sites.

An `evf16site` is 5.44 um tall and the kit's `unithd` 2.72 um, so one of our sites holds the area of two of the kit's. On the whole-track grid (the reports in `reports/cells/` at commit 89a509f) the same cells took 5, 19 and 21 sites.

The smaller cells are also a little faster and use less energy. The table gives the worse-edge delay of the `drive` bench at ss and the internal energy of a rising and a falling edge at tt (0.2 ns, 0.1 pF), from the datasheets of `make datasheets` at commit 657cd8b, beside those of the whole-track cells at commit 38c6db6 and of the kit's cells.

| cell | delay at ss (ps) | at 38c6db6 | kit | energy at tt (fJ) | at 38c6db6 | kit |
| --- | --- | --- | --- | --- | --- | --- |
| `evf16__inv_4` | 271.9 | 273.9 | 376.4 | 19.0 | 22.2 | 20.0 |
| `evf16__einvp_8` | 469.8 | 474.1 | 702.1 | 40.5 | 48.5 | 39.5 |
| `evf16__ebufn_8` | 554.7 | 566.8 | 787.1 | 114.1 | 129.7 | 118.7 |

The datasheet of the 11-site mux2i_4 (`evf datasheet evf16__mux2i_4`, the `make datasheets` line for it, at commit 8997690) gives a worse-edge delay at ss of 512.0 ps against 745.0 ps for the kit's cell on the same bench, and an internal energy at tt of 57.8 fJ against 56.1 fJ, within 0.2 ps and 0.1 fJ of the 13-site layout before it (commit fd57582). Each is the larger of A0 and A1. Its input capacitance at tt is 14.6 fF against 13.7 fF before. At 0.2 ns and 0.1 pF the kit's own Liberty gives its cell a rising delay of 687.9 ps at tt, where the characterisation of its extracted layout gives 532.2 ps. For inv_4 the two agree within 1% (289.1 ps and 291.9 ps). The cause of the 29% gap for mux2i_4 was not looked into, and the specification's limit of 1032 ps equals the kit Liberty's rising delay at ss (1032.4 ps).

## Diffusion breaks

The orderer puts each folded finger in a gate column that holds at most one N and one P finger, and it uses as many columns as the longer row has fingers. Any two gate nets may share a column. A split column carries one gate net on its N half and another on its P half, and its poly is cut in the middle band. The orderer searches the pairing of N and P fingers, the order of the columns and the orientation of every finger together for the fewest diffusion breaks.

The columns are compared row by row, as in the table below. A break cuts both rows, so it counts once even when both rows fail to join at the same place. The columns between two breaks form a chain, and the count of an order is its number of chains less one, plus its row gaps between two nets inside a chain. This is the `breaks:` line of `evf order`.

| in one row | the row |
| --- | --- |
| two neighbouring fingers, where the right net of the left finger is the left net of the right finger | joins |
| two neighbouring fingers on different nets | breaks |
| a gap (columns without a finger of that row) between two fingers that end on the same net | joins, and the strip runs on under the gap |
| a gap between two fingers on different nets | breaks, with its contact columns 0.69 um apart |
| a gap at a row end, with a finger on one side only | ends the strip, which is no break |

A gap never lowers the least count, because within a chain the fingers of the shorter row can always be moved together. It can make a cell narrower or save poly contacts, and the ranking below decides that.

The orderer keeps every order it finds at the least count, up to 400, and ranks them by breaks, then by the cell width that `place.place` gives them in half sites, then by the count of poly contacts with one licon, and last by the count of internal nets drawn in two diffusion nodes. `evf synth` places and routes them in that rank, tries at most 24, and keeps the first that routes. The cell's report names the rank it used, the width and the single poly contacts of that order, and each order before it that did not route. The narrowest order of a cell may not route, which is why the rank is kept.

`everyfinger/minimum.py` finds the least count over every pairing, every column order and every orientation. It is a memoised search over the fingers left in each row and the open net at the end of each row, and it shares no code with the orderer. It takes at most 8 gate columns and refuses a longer netlist. For example, `tests/cases/mux2i.sp` has a least count of 0, with the order A0, then S_B over S, then S over S_B, then A1: N runs VGND, n0, Y, n1, VGND and P runs VPWR, p0, Y, p1, VPWR with no break.

The netlists in `tests/cases/` are the acceptance set, and each has 8 gate columns or fewer. `rowend.sp`, `gapjoin.sp` and `gapbreak.sp` fold to unequal N and P finger counts, so that their orders hold one-row columns at a row end, between equal nets and between different nets. The orderer must reach the least count on at least 90% of the set. `make breaks`, which `make test` runs, calls `evf breaks [FOLDER]` on `tests/cases/`. It prints the gate columns, the orderer's breaks and the least count of each netlist, with `miss` where the two differ, and ends with the share. In `.ci/run` at commit b3745b0 it printed `acceptance: 28 of 28 cases at the minimum (100.0%), bar 90%`, and alone it takes about 2 s. `pytest -s tests/test_euler.py` prints each miss as well.

A miss does not fail the command by itself. The exit status depends on the share and on the row `brief:order:acceptance` in `signoff/pending` (another file can be given with `--pending`).

| share at the minimum | row in the pending list | exit status |
| --- | --- | --- |
| 90% or more | absent | 0 |
| under 90% | present | 0 |
| 90% or more | present, and must be removed | 1 |
| under 90% | absent | 1 |

The command also fails when the folder holds no `.sp` netlist, when a netlist cannot be read, folded, ordered or counted by the least-count search, and when the pending list cannot be read.

## Tap and fill cells

`evf16__tap_2` ties the substrate to VGND and the n-well to VPWR inside the cell, as the kit's `sky130_fd_sc_hd__tapvpwrvgnd_1` does. Its ptap and ntap stand in the template's device strips, each with two licons or more, and each tie's li1 runs on to the li1 of its rail. The cell has no VNB or VPB label, so its schematic, LEF, Liberty and Verilog carry the two rails alone. In the Liberty, its `pg_pin` groups have no `related_bias_pin`. The logic and fill cells keep their VNB and VPB pins, and their wells are tied through the row's taps.

The ties are made inside the cell rather than by the block, because OpenROAD's detailed router leaves supply nets to the power grid, and the grid reaches the cells only through their met1 rails. Well pins on li1 would need a route of their own from every tap to its rail. With the ties in the cell, a block needs nothing more than the kit's flow gives it, and the sign-off's `routed` check finds every NMOS body on VGND and every PMOS body on VPWR.

| cell | ports |
| --- | --- |
| `evf16__tap_2` | VGND, VPWR |
| `evf16__fill_1` | VGND, VNB, VPB, VPWR |

The ports follow from the cell file's `kind`. A tap or fill cell file may also list them under `ports`, but `evf synth` and the view writers refuse any other list and any signal port.

## Yield report

The library is meant to survive relaxed yield rules, so the template adds two rules to the kit's: every spacing on diff, poly, li1 and met1 keeps 0.03 um more than the kit's minimum, and a connection between two layers takes two contacts or vias wherever they fit. `evf yield` reads each cell's GDS with KLayout, not the synthesiser's own data, so that a drawing fault shows up, and lists by net where the cell stands against those rules.

| entry | meaning |
| --- | --- |
| `single contact` | a licon (diff, tap or poly to li1) or an mcon (li1 to met1) alone in an overlap where two fit with the kit's cut size, cut spacing and enclosures, the one-sided ones (licon.5c, licon.8a, li.5, m1.5) tried both ways |
| `one-licon poly pad` | a gate's pad too small for two licons, whose poly carries no other licon, such as a lone gate or the half of a split column |
| `spacing under margin` | two shapes of one layer closer than the minimum spacing plus the margin, with the rule, the distance and where; one closer than the minimum itself is marked as a DRC error |

Nets are named as in the schematic (`S_B`, `M0`). `evf synth` writes `NAME.nets` beside each GDS with a point on each net's strips, nodes and pads, and `evf yield` probes those points on the nets it extracts from the GDS. Several names on one net are joined by commas, which shows a short, and a net that no label or point names keeps a position name (`sd@4.445,0.300`), as the kit's cells do. An li1 spacing that the router kept because no route was free of it, which the same file lists with the centres of the two li1 nodes, ends in `, no free track` where it lies within 0.12 um of the box of those centres.

`make gds` writes `build/yield/NAME.txt` beside each GDS, and `evf yield` exits 0 whatever it finds, so the build never stops on it. It fails with a message on a GDS that cannot be read, a cell without a boundary, a cell without the li1, mcon and met1 of its rails, and a cell whose `NAME.nets` is missing or garbled or holds a point on no shape of its layer. A cell read with `--gds` from a library needs no such file. `make test` then runs `evf yield --compare` (`make yield`), which holds each built report against its committed twin in `reports/yield/`, prints `new single contact`, `new one-licon poly pad` or `new spacing under margin` for each new entry and `gone` for each entry that went away, and exits 1 on a new entry or a missing or garbled report. `make views` copies the built reports into `reports/yield/`.

The planted fault `contact_removed` (`tests/faults/contact_removed.patch`) makes `draw.py` keep one of the three licons on inv_4's Y strip in the N row. The copy still passes LVS, and the comparison prints `new single contact`. One licon taken out of three would leave two and no entry, so the patch takes out two.

`make yield-kit` runs the same report on the kit's cells of the same names, read from the kit's GDS, and writes `reports/yield/kit.md`. The kit's cells draw their outline on 81/4, which `evf yield --boundary 81/4` reads for a kit cell.

## Flip-flop

`dfxtp_4` is a positive-edge D flip-flop of clocked inverters with no transmission gate: a clock inverter pair, a master stage that is transparent while CLK is low and holds through a clocked feedback inverter, a slave stage that is transparent while CLK is high with its own, and an output inverter at drive 4. A cell file names its clock with `clocked_on = "CLK"` beside `function = "Q = D"`, and its Liberty cell gets an `ff` group.

It takes 21 sites (52.55 um2) against 19 of the kit's `sky130_fd_sc_hd__dfxtp_4`, with one diffusion break and 15 poly contacts with one licon. None of its first 24 ranked orders routes with the via pad margin, nor without it once the lone gates' pads are stacked, because each stacked pad closes track 6 at its gate and two nets can cross only there. The orders ranked without stacked licons are then tried without the pad margin, and the 19th routes, the same order and width as before the margin (`reports/cells/evf16__dfxtp_4.txt`, design review case Y4). Each order gets 10 rip-up passes, so the 66 that fail take most of the cell's synthesis time, about three and a half minutes on one core.

## Quick start

On a fresh machine of the project's kind, from the repository root:

```
make          # builds every cell: schematic, GDS, LEF, Liberty and Verilog under build/
make test     # unit tests, the build, then the whole sign-off
```

`make` creates the Python environment `.venv` from PyPI on its first run. `make test` runs the unit tests, prints the diffusion-break acceptance (`make breaks`), draws the test cells under `tests/cases/drawn/` and runs the drawn checks on them (`make cases`), routes every pin of the library with OpenROAD (`make pins`), compares the three-state figures with their own references (`make three-state`), compares the flip-flop's setup and hold with a sweep of D (`make constraints`), builds and simulates the routed block (`make block`), compares the cells' yield reports with the committed ones (`make yield`), and ends with the verdict of `signoff run signoff/evf16.toml`.

## Tools it needs

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off command (kind `cells`, kit `sky130`) |
| Magic, Netgen, KLayout, ngspice 45 | LEF, characterisation, the datasheet pictures, and the checks that `signoff` runs |
| OpenROAD, OpenSTA | `make pins` and `make block` (with the OpenRCX rules of OpenROAD-flow-scripts' sky130hd platform, under `$FLOW_HOME`, default `/opt/orfs/flow`) |
| Yosys, Icarus Verilog | the block's synthesis and its gate-level testbench |
| SKY130A under `$PDK_ROOT` (default `/opt/pdk`) | technology, models and the kit's cells for comparison |
| PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-sky130 0.2.7, networkx, klayout, gdstk, pytest | installed into `.venv` from PyPI |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/evf16.toml` means that the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which CI prints on every run. No release is cut while that list holds a row.

## Drawing backend

Cells are drawn with PDKMaster, on c4m-pdk-sky130's technology and a c4m-flexcell `StdCellCanvas` configured from the rule table. Devices come from `layout_primitive`, and contacts and vias from `add_wire`. PDKMaster's SKY130 technology has no npc layer, no tap layer and none of the kit's label layers, so those are added to the exported layout afterwards. Where PDKMaster fails on a cell, the gdstk backend draws the same placement and routes. Each cell's report (`build/report/NAME.txt`, committed under `reports/cells/`) names the backend that drew it.

## Characterisation

`evf characterise` simulates each cell with ngspice on the netlist that `signoff extract signoff/evf16.toml CELL` writes from its layout (`build/extracted/`), with the kit's `libs.tech/combined` models, at every corner of the limits file: tt (1.80 V, 25 C) and ss (1.60 V, 100 C). These two corners are the only conditions that the Liberty files, the limits and the figures of this README cover. No other supply, temperature or process corner is characterised, and the ss files are not shown to bound a design that runs below 100 C. One ngspice process handles one cell at one corner in its own folder under `build/char/CORNER/CELL/`, with one thread, and as many processes run at once as there are cores. The results are `build/lib/evf16__tt_025C_1v80.lib` and `build/lib/evf16__ss_100C_1v60.lib`, which `make views` copies to `lib/`.

Each cell file sets its table grid in `[characterise]`: five input slews and five loads, the nominal point, and how long each edge is given to settle (`settle_ns` plus `settle_ns_per_pf` times the load). The grid never depends on the machine, because a different grid would change the Liberty. Each grid point is one transient in which the input rises and then falls, each edge a straight ramp that lasts the slew divided by 0.6. The figures are taken as follows.

| figure | method |
| --- | --- |
| delay | input at 50% to output at 50% |
| slew | output from 20% to 80% of the swing |
| input capacitance | charge from the input source over the swing, at the nominal point, for each edge |
| leakage | supply power at each input state (`leakage_power` with `when`), and their mean as `cell_leakage_power` |
| internal energy | supply energy over the edge, less leakage and, where the supply charges the load, the load's C V^2 |

Where a side input can take several states in which an input switches the output, every state is simulated, and at each point the state with the slowest delay is kept, with its own transition and energy, so a transition table is not the slowest over the states. A run stops with a message, and writes no Liberty, when ngspice is missing or reports an error, a netlist lacks the cell or its ports, a waveform file is missing or garbled, or an output does not start at its rail, pass 20%, 50% and 80% inside its window, or settle within 1% of the swing by the end of it. An input that is not unate, such as the select S of mux2i_4, switches the output up in some side states and down in others. Every such side state is simulated, and the arcs are grouped by sense, so the Liberty carries two `timing ()` groups for the pin, one `positive_unate` and one `negative_unate`, as the kit's own mux2i_4 does. Each group keeps, at every point, the one of its own side states with the slowest delay. The pin's two `internal_power ()` groups carry a `when` that names the side states of their sense (`A0&!A1` and `!A0&A1` for mux2i_4), and its input capacitance is the largest over all side states. An exclusive-OR input is handled in the same way. An input that switches no output in any state gets no arc, and a cell in which no input switches an output is refused.

### Three-state outputs

A three-state output (`Z` of einvp_8 and ebufn_8) carries `three_state` in the Liberty, with its function while driven, and gets enable and disable arcs from its enable input beside the data arc. Each is simulated at every grid point, once for each data level.

| figure | method |
| --- | --- |
| enable delay and slew | The transient starts from the operating point of the disabled driver, with the output held at the other rail through 5 kOhm, so every node inside the cell has settled as in a driver that has been idle. A driver whose inner nodes still hold charge from the level it last drove enables sooner, so the settled start is the one that a Liberty arc, which carries no condition on history, must cover. The hold opens 0.2 ns before the enable input moves with the point's slew, and the delay runs from its 50% crossing to the output's. |
| disable delay | The enabled output drives current into Z, which a source holds 10% of the swing from the rail that Z is driven to (0.18 V for a low output and 1.62 V for a high one at tt). The enable input then moves with the point's slew, and the delay runs from its 50% crossing until the current into Z has fallen to 10% of its value before the edge. `cell_rise` is the 0 to Z edge and `cell_fall` the 1 to Z edge. Transitions are written as zero. |
| off-state capacitance | With the cell disabled, the output is swept from rail to rail and back through a closed switch, and the charge is divided by the swing. The pin's `capacitance` is the largest over the data levels. |
| enable pin energy | `internal_power` with `when` on the data level: the enabling edge, less the load's C V^2 where the supply charges it, and the disabling edge with the output floating |

A disable arc describes the driver turning off. Z is held by a source, so it cannot move, and the figure belongs to the cell rather than to a load resistor and capacitor. Near its rail the driver works in its linear region, as it does while it holds a bus, and once its current is down to a tenth it no longer holds one. The held output takes no current from its load capacitor, so the disable delay does not depend on the load. Each slew is simulated once, at the nominal load, and its figure fills its row of the 5 x 5 table. A run stops when Z is not at the held level as the enable moves, when the enabled output drives no current towards its rail, or when the current into Z is still above 1% of its enabled value at the end of the window.

During a fast enable edge the enable transistors' overlap capacitance also drives current into Z, on top of the driver's. In einvp_8 at ss with a 0.05 ns slew, the current into Z stays between 11% and 14% of its enabled value until the ramp ends, so that row's 0 to Z delay (41.7 ps) is longer than the 0.2 ns row's (16.3 ps). The table keeps what the measurement gives, because that charge reaches the bus. Figures are from `evf characterise` on the working tree before commit e0da2e5.

Before this method, the delay ran until Z had moved 10% of the swing through a 40 or 80 kOhm resistor to the other rail. That is mostly the resistor's time constant with the load. einvp_8's 1 to Z at tt, 0.2 ns and 0.1 pF was 1.404 ns by that method (the committed Liberty at commit 7780558) and is 0.183 ns now. The kit's own Liberty gives 0.229 ns for its einvp_8 at that point. Measured the same way on the kit's extracted cells, the slower disable edge at tt is 243.2 ps for its einvp_8 (1 to Z) and 136.9 ps for its ebufn_8 (0 to Z), against 228.7 ps and 129.8 ps in the kit's Liberty. The quicker edges come to 20.3 and 21.8 ps against 34.7 and 40.5 ps (the datasheets of `make datasheets` at commit e0da2e5).

`signoff` does not simulate disable arcs again and does not compare an output's capacitance, so `make three-state` (`evf three-state`) checks both at each corner, together with the enable delays at the point where the driver's history weighs most:

- The off-state capacitance must lie within 25% of the capacitance summed from the extracted netlist: the wiring capacitors that leave the floating net and every net joined to it through a conducting transistor, and the junction, overlap and channel capacitance of each transistor on those nets, which one ngspice operating point at 0, VDD/2 and VDD gives from the device models and is averaged over the swing.
- Each disable delay at the nominal point (0.2 ns, 0.1 pF) must lie within 5%, or 2 ps where that is more, of a second simulation. `evf three-state` writes that deck itself from the extracted netlist, with the ports in the order of its `.subckt` line, Z tied straight to a voltage source at the held level and the enable on a straight ramp. ngspice's own `meas` statements take the current before the edge, the enable's 50% crossing and the first time the current passes a tenth of its value. The 0 to Z and 1 to Z delays of each cell differ by a factor of 2.9 to 13.5, so a swapped pair or a doubled figure fails. All twelve figures passed, the delays within 1.0% (`evf three-state` on the working tree before commit e0da2e5).
- Each enable delay at the largest slew and the smallest load of its table (1.5 ns and 1 fF) must lie within 5%, or 2 ps where that is more, of a second simulation that starts from the settled disabled driver. `evf three-state` writes that deck itself from the extracted netlist, with one copy of the cell for each data level. The operating point has the enable at its disabling level and Z held at the other rail through 5 kOhm. The hold opens at 0.05 ns, the enable moves on a straight ramp 0.2 ns later, and ngspice's own `meas` statements take the enable's 50% crossing and Z's. The check fails when Z is more than 1% of the swing from the other rail as the enable moves, or from its driven rail at the end. At that point the node between the enable and data devices of the driving stack holds a large share of the charge that the enable must move, so a characterisation that starts with that node partly charged gives too short a delay. All eight enable figures lie within 0.05% of their second simulations (`evf three-state` on the working tree before commit 4d53137).

The tests apply two deliberate test bugs to a copy of the characteriser and simulate einvp_8 at the nominal point. With the enable held at the wrong level, the off-state capacitance sweeps are refused and the disable measurement stops, because the current into Z grows after the edge. With the rise and fall disable tables swapped, the 1 to Z delay in the Liberty is 89% under its second simulation and the 0 to Z delay 817% over, and both rows fail (`pytest -s tests/test_threestate.py` on the working tree before commit e0da2e5). A third (`tests/faults/three_state_enable_short_idle.patch`) starts each enabling edge from a driver that was enabled until 0.05 ns, then disabled and pulled to the other rail for five time constants of the hold resistor. einvp_8 characterised by that copy at tt, 1.5 ns and 1 fF has a Z to 0 enable delay of -74.6 ps against -60.7 ps from the settled start, so the enable check fails that row, and a clean copy at the same point passes both rows (`pytest -s tests/test_threestate.py` on the working tree before commit 4d53137).

### Edge-triggered cells

A cell with `clocked_on` is characterised from a deck of its own, one ngspice run per corner like any other cell, followed by a short second run for its leakage. Its CLK to Q tables use the cell's 5 x 5 grid of clock slew and load. Its setup, hold and pulse-width tables are 3 x 3 over the clock slew (rows) and the D slew (columns), both from `[characterise.constraints]` in the cell file, 0.01, 0.2 and 1.5 ns for dfxtp_4. Each constraint trial has Q at 0.1 pF (the nominal load). A trial passes when Q crosses 50% towards the level it must take no later than 1.1 times the reference delay after the clock's 50% crossing, and ends within 10% of the swing of that rail. The reference delay is the same clock edge with D moving 1 ns away from it, or with a clock pulse 1 ns longer than its ramp.

| figure | method |
| --- | --- |
| CLK to Q delay and slew | One transient stores Q low, then a clock edge with D high raises Q, and one with D low lowers it. D moves 0.5 ns before each edge. |
| setup, D rising and falling | D moves from Q's level to the other at a time before the clock edge. The setup is the least such time at which the trial passes. |
| hold, D rising and falling | D takes the level that Q must store 1 ns before the edge and leaves it at a time after the edge. The hold is the least such time at which Q still takes the level, and it may be negative. `rise_constraint` is the table of D rising. |
| pulse width, high and low | A high pulse starts at the measured edge, a low pulse ends there. Each is tried with Q moving up and down, and the table keeps the wider. A pulse is never narrower than its ramp plus 1 ps, because a narrower one does not reach the rails, and a pulse that works at that width takes it. |
| input capacitance | CLK toggled with D held at each level, and D toggled with CLK held at each level, charge over the swing, the largest |
| leakage | Each of the eight states of CLK, D and Q is set by a transient. A second ngspice run then takes one operating point of eight copies of the cell, each started with `.nodeset` from the last voltages of its state's transient, and sums the power of every source. |
| internal energy | CLK: each clock edge with D held, so Q does not move. D: each D edge with CLK held low and held high, in two groups with `when`. Q, related to CLK: the clock edge that moves Q, less the clock's own energy at that slew and the load's C V^2 where the supply charges it. |

Each constraint is found by bisection inside the deck's `.control` section, in six steps of a 0.64 ns bracket (10 ps). The first bracket of each table is centred on the cell file's `centres_ns`, and every later one on the result of the point before it in its row, or above it. A bracket is moved into the room that its trial's waveforms allow, never narrowed. Both ends are simulated first, and the run stops with a message when the passing end fails or the failing end passes. The characteriser reads every trial back, checks each pass against the rule, replays the bisection and refuses a trial outside its room or a result that the trials do not give.

### Flip-flop constraints

`make constraints` (`evf constraints`) checks the setup and hold of each edge-triggered cell in `build/lib/` by a second method, at every corner of the limits file. It reads the four values at the nominal point (CLK slew 0.2 ns, D slew 0.2 ns) with the characteriser's Liberty reader: the `rise_constraint` and `fall_constraint` tables of the `setup_rising` and `hold_rising` arcs of pin D, with `index_1` the CLK slew and `index_2` the D slew. It then writes its own ngspice deck from the extracted netlist, with the ports taken by name from its `.subckt` line and 0.1 pF on Q, and runs it once for each corner.

In that deck, one `foreach` loop for each of the four values runs a transient for the reference and one for each trial. A trial moves D's edge, and the trials lie exactly 10 ps apart, ten on each side of the Liberty's value. The first clock edge stores the starting state, CLK falls, and the second edge is the one under test. A trial passes when Q crosses 50% towards its new value no later than 1.1 times the reference delay after CLK's 50% crossing and ends within 10% of the swing of that rail, where the reference has D 1 ns before CLK (setup) or 1 ns after it (hold). ngspice's `meas` gives every crossing, and the command checks that D crossed where the deck put it. The sweep's figure is the least swept value from which every larger one passes. It must lie within one step (10 ps) of the Liberty's value. Otherwise both are printed and the command exits 1. A sweep in which even the largest value fails, or even the least passes, holds no answer and stops the command with a message.

| figure | Q before the edge | D | Q must |
| --- | --- | --- | --- |
| setup, D rising | low | rises before CLK by the setup | rise |
| setup, D falling | high | falls before CLK by the setup | fall |
| hold, D rising | high | low from 1 ns after the first edge, rises at the hold after CLK | fall |
| hold, D falling | low | high from 1 ns after the first edge, falls at the hold after CLK | rise |

The sweeps of the extracted dfxtp_4 give 100 ps (setup, D rising), 110 ps (setup, D falling), -70 ps (hold, D rising) and -10 ps (hold, D falling) at tt, and 150, 140, -110 and 10 ps at ss (the sweep's own deck, centred on guesses, on the working tree after commit ffa3421). The tests run the command on a hand-written Liberty that holds the tt values, which passes, and on two copies with a deliberate test bug. With the rise and fall tables exchanged, both hold rows fail by 60 ps. The setup rows pass, because the two setup values lie within one step of each other, and the test of that case stays in as a listed miss. With the hold values written as the setup values, the setup sweep fails at every trial and the command stops (`pytest -s tests/test_constraints.py` on the working tree after commit ffa3421). Two more deliberate test bugs patch a copy of the Liberty writer, which then writes dfxtp_4's Liberty at tt again from the characteriser's own figures (`build/char/tt/evf16__dfxtp_4/figures.json`), so the unit tests now wait for `make lib`. The copy that exchanges the rise and fall constraint tables fails both hold rows and passes both setup rows, a second listed miss, and the copy that writes the hold values under `setup_rising` stops the command (`pytest -s tests/test_constraints.py` on the working tree after commit bf9bac2). On the Liberty files that `make lib` builds, all eight values agree with their sweeps to the step, the same eight values as above (`make constraints` at commit 7375cb2, 3.5 minutes on 8 cores). Both methods apply one rule on a grid of 10 ps, so their agreement shows that the characteriser's deck and bisection read that rule as the sweep does, not that the rule is right.

`evf verilog --liberty build/lib/evf16__tt_025C_1v80.lib` puts a `specify` block in each model, with the rise and fall delays of the typical tables at the cell's nominal point. A select input gets one path, whose rise and fall delays are each the larger of its two senses. A path from a three-state enable takes Verilog's six delays (01, 10, 0z, z1, 1z, z0), from the enable tables for a driven edge and from the disable tables for an edge into high impedance. Three-state outputs are written as `bufif` and `notif` gates. An edge-triggered cell stores its function in a register on `posedge CLK`. Its specify block holds the CLK to Q path at the nominal slew and load, `$setup` and `$hold` with the larger of the D rising and falling values at the nominal slews of both pins, and `$width` for the high and the low pulse at the nominal clock slew. The models are read by Icarus Verilog and Yosys. OpenSTA's reader takes gate-level netlists only, so it reads the block's netlist, which instantiates the cells, with the Liberty files.

## Benches and datasheets

`benches/drive.sp` is the sign-off's `drive` bench. It drives each cell with a 0.2 ns input slew into the specification's load and prints the worse of the rise and fall delays (`inv_4_a_y_ps`), beside each edge on its own. The three-state cells are held enabled. mux2i_4 is driven through A0 with S low and through A1 with S high, each with the other data input held low and held high, because the other input's level moves the rising delay by about 20 ps (at ss, 485 ps with it low and 507 ps with it high for A0, from `signoff sim signoff/evf16.toml drive` on the working tree before commit 5aa3fed). Its figure `mux2i_4_a_y_ps` is the worst of those eight edges. The clock of dfxtp_4 rises three times, 2 ns apart, on the same ramp. The first edge stores D low whatever state the operating point left, the second stores D high and the third D low, and D moves 1 ns before the edge that stores it. Its figure `dfxtp_4_clk_q_ps` is the worse of CLK to Q rising and falling, with 100 fF on Q. It is 489.0 ps at tt (488.5 ps rising, 489.0 ps falling) and 704.3 ps at ss (681.2 ps rising, 704.3 ps falling), against the specification's 1055 ps (`signoff sim signoff/evf16.toml drive --corner tt` and `--corner ss` on the working tree after commit ffa3421). A plain ngspice run of the extracted netlist, with its own waveforms and the same 50% thresholds, gave 488.5 ps and 489.1 ps at tt. The cell lists its ports as CLK, D, VGND, VNB, VPB, VPWR and Q, as the kit's cell does, and the bench connects them in that order. With that order, `signoff sim signoff/evf16.toml drive --corner ss` on the working tree before commit 54270e3 gave the same 704.3 ps. `benches/offstate.sp` is the `offstate` bench. It disables einvp_8 and ebufn_8, holds Z at 0 V and at VDD with A at 0 and at 1, and prints each of the four currents into Z and the largest magnitude (`einvp_8_z_na`). `signoff` supplies the models and the extracted cells.

`make datasheets` writes `doc/cells/NAME.md` and a picture of the layout from `klayout -zz` for inv_4, einvp_8, ebufn_8, mux2i_4 and dfxtp_4, and `doc/cells/areas.md` (`evf areas`), which sets every cell's width and area beside the kit's cell of the same name. `evf datasheet` extracts the kit's cell of the same function and drive with `signoff extract`, characterises both cells on the same grid, runs the drive bench on both at both corners, and reads the kit's own Liberty at the same point. For a cell with two data inputs (A0 and A1 of mux2i_4) each figure of the data arc is the larger of the two, from the characterisation and from the kit's Liberty alike, and the select's arcs are not shown. For a three-state cell the page adds the off-state capacitance, the enable and disable delays at the nominal point, and the offstate bench's current, for both cells, and the kit's Liberty disable delays beside them. Each page gives both cells' width in sites and the three counts of their yield reports, and keeps the figures of the page it replaces in a column of their own, which names that run's commit, so that a change to the layout shows beside the figures before it. A page or report written outside a git checkout, from an unpacked release for example, gives its commit as unknown. The datasheets are documents and are not part of CI.

A flip-flop's page is not built from the characterisation. Its setup and hold come from the deck of `evf constraints`, first in steps of 50 ps from -600 to 600 ps and then in steps of 10 ps about that answer, so each figure lies less than 10 ps above the least passing time. Its CLK to Q comes from the drive bench. The clock energy and the leakage come from a deck that `evf datasheet` writes, in which each step starts with one edge of CLK or D and lasts 4 ns. The supply's energy over a step that starts with a clock edge, with D held, less the step's mean power over its last 1 ns times its length, gives the energy of that edge. The inner nodes settle through leakage paths for tens of ns (the supply's mean power of the extracted dfxtp_4 at tt with CLK and D low fell from 79 nW 3 ns after a clock edge to 14 nW after 19 ns, where an operating point gives 1.5 nW), so the leakage is not taken from the transient. A second ngspice run takes one operating point of eight copies of the cell, each started with `.nodeset` at the voltages of every inner net at the end of its state, and the page gives the mean of their supply power. A copy whose Q leaves its state stops the run. Each clock edge's row is the larger over D held low and held high. Both cells list Q after their supplies, so the drive bench takes the kit's cell as it is. A kit cell whose ports come in another order would be reached through a subcircuit in the order of ours. The fine trials lie on multiples of 10 ps, as the characteriser's bisection does, so a figure of the page and the Liberty's value can be compared directly. At tt, `evf16__dfxtp_4` has a worse setup of 110.0 ps against 140.0 ps for the kit's cell, a worse hold of -10.0 ps against -40.0 ps, CLK to Q of 489.0 ps against 562.9 ps, 26.1 and 40.5 fJ on the rising and falling clock edge against 17.5 and 21.7 fJ, and 2.02 nW of leakage against 0.020 nW (`evf datasheet evf16__dfxtp_4`, the `make datasheets` line for it, at commit 2ec11ac with this section of the README uncommitted, and again with the same figures at commit 54270e3). Its eight setup and hold figures equal those of the built Liberty, and its leakage equals the Liberty's `cell_leakage_power` (2.02124 nW at tt). The kit's own Liberty gives its cell 0.0088 nW at tt. The first page, at commit 42d290c, held the leakage that the transient gave (47.5 nW). Every pfet of the kit's extracted cell is a `pfet_01v8_hvt` and every pfet of ours a `pfet_01v8`, which is the likely cause of the gap in leakage. It was not looked into further.

## Routed block

`flow/` holds a small design that uses every row cell, an 8-bit bus shared by four three-state sources. It is built by `make block`, which `make test` runs before the sign-off, and the sign-off's `routed` check takes its layout (`[routed]` in `signoff/evf16.toml`).

| port | direction | function |
| --- | --- | --- |
| `clk` | input | clock of the source registers, rising edge |
| `d0` to `d3` | input, 8 bits each | data of the four sources, registered |
| `en0` to `en3` | input | enable of each source, active high, registered |
| `sel` | input | read path: the bus when low, source 0's data register when high |
| `bus` | output, 8 bits | the shared bus |
| `rdata` | output, 8 bits | the read path |

Each source holds its data byte and its enable in `dfxtp_4` registers, 36 in all, loaded on the rising edge of `clk`, so the bus changes only after a clock edge. Sources 0 and 1 drive the bus through `ebufn_8`, and sources 2 and 3 through `einvp_8` on inverted data, so that the bus carries true data. The read path is a `mux2i_4` followed by an `inv_4`, and `sel` goes to it without a register. The block has no clock tree, so `clk` drives the 36 clock pins on one routed net.

Yosys (`flow/synth.ys`) turns the `z` branches into three-state buffers with `tribuf` before `synth` merges them, maps each `$_TBUF_` to an `ebufn_8` behind an inverter on its enable (`flow/map_tbuf.v`), maps the registers to `dfxtp_4` with `dfflibmap` from the flip-flop group of the typical Liberty, and maps the remaining inverters and multiplexers to `inv_4` and to `mux2i_4` with `inv_4` (`flow/map_gates.v`). `abc -liberty` is not used, because it refuses a library whose only combinational cells are an inverter and a multiplexer ("Library with only 2 cell classes cannot be used", seen with Yosys 0.69 on the typical Liberty committed at commit a54f546), so the mapping is done by `techmap` until the library holds a NAND or NOR cell (`brief:block:abc_liberty`). The `einvp_8` drivers are instantiated by name. The mapped netlist goes to `build/block/synth.v`, and its statistics must list no generic `$_` cell.

The script ends with `check -mapped -assert`. Yosys counts every output as a driver and has no notion of a three-state output, so before that check the script reads `flow/three_state.v`, which declares the outputs of `ebufn_8` and `einvp_8` as inout. The shared bus then passes, while any wire with two ordinary drivers, an undriven wire, a loop or an unmapped cell still fails. Note that a bus driven by a three-state cell and by an ordinary output at once also passes this check. The gate-level testbench catches that case, because it expects the bus to float with every source disabled.

OpenROAD runs one script a step, as OpenROAD-flow-scripts does, each reading the database of the step before it under `build/block/`.

| step | script | what it does |
| --- | --- | --- |
| floorplan | `flow/floorplan.tcl` | reads the kit's `sky130_fd_sc_hd__nom.tlef` and the library LEF, sizes the core for 50% utilisation in whole sites and an even count of rows of `evf16site`, then sources the three files below and places the ports on met2 and met3 |
| tracks | `flow/make_tracks.tcl` | li1 and met1 on the cells' pin tracks (x = 0.23 + 0.46 m, y = 0.17 + 0.34 k), met2 to met5 on the kit's tracks. `flow/tracks.py` writes it from the rule table, and a unit test checks that the committed file matches |
| taps | `flow/tapcell.tcl` | `evf16__tap_2` 13 um apart, staggered from row to row. Neighbouring rows share their n-well, so a well's taps stand in both of its rows |
| power | `flow/pdn.tcl` | met1 rails on the cells' rails, met4 and met5 straps, VPB to VPWR and VNB to VGND |
| place | `flow/place.tcl` | global and detailed placement, then `evf16__fill_1` in every gap |
| route | `flow/route.tcl` | global and detailed routing on li1 to met5. The step fails when a violation or an unrouted net is left |
| finish | `flow/finish.tcl` | parasitics from OpenRCX with the sky130hd platform's rules, and `final.odb`, `final.def`, `final.v` and `final.spef` |

`flow/merge_gds.py` reads `final.def` with KLayout, takes each placed cell from its own GDS under `build/gds/`, puts each port's pin shape and label on the kit's pin and label layers (`flow/evf16.map`), and writes `build/block/final.gds`. It fails when a placed cell has no GDS.

OpenSTA (`flow/sta.tcl`) reads both corners' Liberty, the routed netlist, its parasitics and `flow/bus8.sdc` (a 10 ns clock on `clk`, propagated through the routed clock net, and 2 ns of input and output delay against it). It stops with an error when the design has no register, or when `check_setup` finds a register without a clock, an unconstrained endpoint or a loop. It then writes `build/block/timing.md` with the worst setup and hold slack of each kind of path (input to register, register to output, input to output) at each corner, the worst path of all in full, the clock latency to the registers and the count of each cell. `make views` copies it to `reports/block/timing.md`. Unit tests run `flow/sta.tcl` on a small design with one register, where the report must name the longer of two paths for setup and the shorter for hold, and where a missing clock or port delay, a missing register and unreadable parasitics must stop it. The sign-off does not time the block, so a unit test also compares OpenSTA's delays of `einvp_8` at 0.2 ns and 0.1 pF with the Liberty tables read by the project's own reader, for both data edges, both enable edges and both disable edges at both corners.

`flow/tb_bus8.v` is a gate-level testbench for Icarus Verilog with the cells' `specify` delays. `make block-sim` runs it on the mapped and on the routed netlist with `build/verilog/evf16.v`, and the unit tests run it on the mapped netlist with the committed `verilog/evf16.v`. The clock has a 10 ns period. The inputs change 2.5 ns before a rising edge, and the outputs are read 4 ns after it, while the clock is still high. Each source in turn drives six bytes while the other sources hold different data, and the read path must return each byte. After each source's bytes, every data input and enable changes without a clock edge, and the bus and the read path must keep their values. The testbench then selects the local data, disables every source and expects the bus to float (`z`), and enables two sources with opposite data and expects `x` on every bit. It prints each step and stops with an error on a mismatch. The unit tests run it on copies of the mapped netlist with two enables exchanged, with an enable inverter left out and with an inverter added on the register clock, and each must fail.

`doc/block.md` gives the block's figures and a picture of its layout.

## Netlists

`evf order` reads the family netlists and the forms that the kit and Magic write: the kit's CDL (M lines, model names without `sky130_fd_pr__`), the kit's SPICE (X lines with `w=650000u`) and Magic's extraction (X lines with `ad`, `pd`, `as`, `ps` and parasitic C lines). `m` and `mult` become parallel devices and `nf` becomes fingers of equal W. Geometry parameters (`ad`, `as`, `pd`, `ps`, `nrd`, `nrs`, `sa`, `sb`, `sd`, `area`, `perim`, `topography`) are ignored. Any nfet or pfet flavour of the kit is read, because ordering needs only the graph. A subcircuit that holds another element (a resistor, a diode or a subcircuit instance) is refused with the reason.

A length is taken in um as follows. Under `.option scale=S` every value times S is in metres. Otherwise a plain number is in um and must lie between 0.01 and 1000. A number with an SI suffix is in metres when it lies between 1e-8 and 1e-3 m, and in Magic's um-scaled form (`650000u` is 0.65 um) when it lies between 1e-2 and 1e3. Any other value, an expression or a garbled continuation stops the read with the file and line.

`evf synth` reads one subcircuit per family netlist with the same reader, and refuses any device that the rule table does not allow (another model or L, a W off the 5 nm grid or under the minimum, a bulk other than VNB or VPB, a capacitor). A cell file's stages name instances, so a device expanded by `m` or `nf` takes the factor of its instance.

## Commands

| command | what it does |
| --- | --- |
| `evf synth [CELL ...]` | builds the schematic, GDS and report of each cell (all cells by default) |
| `evf order FILE [--cell NAME]` | prints the gate column order and the diffusion break count of one subcircuit of a netlist |
| `evf breaks [FOLDER]`, or `make breaks` | orders every netlist of `tests/cases/` and prints its breaks beside the least count over every pairing, then the acceptance share |
| `evf orders`, or `make orders` | orders every cell of the kit's `sky130_fd_sc_hd` CDL and writes `reports/order/sky130_fd_sc_hd.md` |
| `evf lef CELL ...` | writes each cell's LEF with Magic, then the site and library LEF. The pins follow the port order of the cell's family netlist, whether or not its cell file states a function, and a tap or fill cell keeps its fixed ports. Only a cell file with a function gives the signal pins a direction. The command refuses a cell whose order it cannot find, such as one without a cell file or with a cell file or family netlist that cannot be read, and a cell whose LEF pins differ from that order. It also fails when Magic writes no file or no MACRO of the cell's name. Whether the abstract is true of the layout is for the sign-off's `lef` check to judge |
| `evf characterise [CELL ...]` | simulates each cell at each corner and writes the Liberty files under `build/lib/` |
| `evf verilog --liberty LIB` | writes the Verilog models, with `specify` delays from the typical Liberty file |
| `evf three-state [CELL ...]`, or `make three-state` | compares each three-state output's off-state capacitance in `build/lib/` with its hand value, its disable delays at the nominal point with a second simulation, and its enable delays at the largest slew and smallest load with a second simulation from the settled disabled driver |
| `evf constraints [CELL ...]`, or `make constraints` | compares each flip-flop's setup and hold at the nominal point in `build/lib/` with a sweep of D in steps of 10 ps |
| `make block` | synthesises, places and routes the shared bus, writes its GDS and timing report, and runs its testbench on the mapped and the routed netlist |
| `make pins` | places every row cell in all four orientations with OpenROAD and routes each of its pins, and fails on a pin without an access point |
| `evf datasheet CELL --kit KITCELL`, or `make datasheets` | writes the cell's datasheet beside the kit's cell |
| `evf areas CELL ...` | writes `doc/cells/areas.md`, each cell's sites and area beside the kit's cell of the same name |
| `evf yield [CELL ...]` | writes the yield report of each cell under `build/yield/` from its GDS (`make gds` runs it); `--gds FILE --boundary 81/4` reads cells out of a library GDS such as the kit's |
| `evf yield --compare`, or `make yield` | compares the built yield reports with those in `reports/yield/` and fails on a new entry |
| `evf yield --kit CELL ...`, or `make yield-kit` | reports the kit's cells of the same names and writes `reports/yield/kit.md` |

## Repository

| path | holds |
| --- | --- |
| `template/` | the rule table |
| `netlists/` | family netlists at drive 1 |
| `cells/` | one file a cell: family, drive and stage factors, or tap and fill |
| `everyfinger/` | the synthesiser and its views; `function.py` reads each cell file's function and port order for the Verilog and LEF writers and the characteriser (`characterise/`), and the Verilog writer reads the Liberty through the characteriser's reader |
| `lef/`, `lib/`, `verilog/`, `reports/cells/`, `reports/yield/` | committed views and reports, copied from `build/` by `make views`; `reports/yield/kit.md` is written by `make yield-kit` |
| `benches/` | the sign-off's own benches |
| `doc/cells/` | datasheets, written by `make datasheets` |
| `reports/order/` | the kit ordering study, written by `make orders` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their netlists and fault patches; `tests/cases/drawn/` holds drawn test cells (split columns, width steps, a break, row gaps) and their sign-off configuration, and `tests/faults/` the planted faults of `signoff/evf16.toml` |
| `flow/` | the routed block (RTL, Yosys and OpenROAD scripts, SDC, testbench) and the pin access check of `make pins` |
| `reports/block/` | the block's timing report, copied from `build/block/` by `make views` |
| `doc/` | the design review table, the CI budget and the block's page |

The committed views are written only by `make views`, which you run after a change. Those in the repository now come from `make views` on the working tree before commit 4d53137. Against the views of commit 8067000, that run changed only the enable arcs of einvp_8 and ebufn_8 in the Liberty files and the Verilog, and the block's timing report. `make views` also rewrites `tests/faults/committed_delay_doubled.patch`, the planted fault that doubles one committed delay, so that the patch still applies to the new Liberty. CI never writes them, and the sign-off's `rebuilt` check compares them with the ones it has just built.
