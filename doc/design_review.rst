Design review
=============

Two rounds of reading the plan found the cases below. The first round found cases 1 to 8 and worked each through with numbers from the kit's rules or from a timed ngspice run. The second round found cases R1 to R3 by reading the plan and the specification, and simulated nothing. A review of the first slice found cases S1 to S6 by running its commands on netlists written elsewhere, by reading its code, and by one draw of 30 mutants of the synthesiser (seed 20261219) run against the unit tests and the whole of ``make test``. Building the characteriser found cases C1 and C2, by running the sign-off's ``arcs`` check on its first Liberty and by writing unit tests against the new code. Building the three-state cells einvp_8 and ebufn_8 found cases T1 to T6, by running their characterisation, the sign-off's ``liberty``, ``arcs`` and ``faults`` checks, the own three-state checks and the CI steps on a fresh clone. A second simulation of the enable arcs from the settled disabled driver found case T7. A reading of the half-site plan with the rule table and the drawing code found cases H1 to H5, each worked with the rule table's numbers on inv_4, einvp_8, mux2i_4, a diffusion break or the cell sides. Building the grid found cases H6 to H9, by running the drawn checks on the library and test cells and OpenROAD on every pin. Building mux2i_4 found cases M1 to M4, by running its drawn checks, its characterisation and the sign-off's ``liberty`` and ``arcs`` checks, the drive bench, and the diffusion-break acceptance on the netlists of ``tests/cases/``. Rebuilding the disable arcs found cases D1 to D5, by simulating the extracted einvp_8 and ebufn_8 with Z held by a source, by running the project's commands in a copy without ``.git``, by reading the package's imports, and by one draw of 32 mutants over the synthesiser, views and characteriser (seed 20261220) run against the unit tests. Building the routed block found cases B1 to B4, by running Yosys, OpenROAD and the sign-off's ``routed`` check on it. A review of the pairing of fingers and of row gaps found cases P1 to P7, by counting breaks over every pairing, by drawing a netlist with unequal finger counts and by running the placer and router on the orders of mux2i_4; P2 and P5 concern the placer. A draw of 32 mutants over the synthesiser, views, characteriser and pin verdict (seed 20261221), run against the unit tests at commit a54f546, left the survivors of case V1. Building the yield report found cases Y1 to Y3, by running it on the library's cells and the kit's and by planting the contact fault. Drawing the flip-flop of dfxtp_4 found cases F1 and F2, by running its synthesis and the drawn checks. Characterising it found cases F3 to F8, by simulating its extracted netlist at tt and ss, by running the sign-off's ``liberty``, ``logic`` and ``arcs`` checks on its first Liberty files, and by reading its model with OpenSTA, Yosys and Icarus Verilog. Its second method for setup and hold, its bench and its registers in the block found cases F9, F10 and B5. A reading of the plan's yield margin between tracks found cases L1 and L3, and building it found cases Y4 and Y5, by routing every ranked order of the library's cells with the margin and by drawing the test cells. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where the covering test belongs to a part that is not built yet, the row names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The outer contact column sat on its track, so diffusion came 0.105 um from the cell side and abutted cells broke difftap.3.
     - high
     - Every strip ends on a contact column, and the outer contact columns move 0.045 um inward. Diffusion stays 0.15 um inside both sides. The half-site grid later put the outer contact columns on the first and last inner site edge, 0.335 um of diffusion from each side.
     - ``tests/test_geometry.py`` checks every diff and tap shape of inv_4, nand2, a stack, a two-chain cell and tap_2 against both sides, and checks the helper on a shape 5 nm too close. ``signoff run`` passes abutment for inv_4, tap_2 and fill_1 (the ``.ci/time-steps`` runs of 2026-12-19 at commit 9879cad, see ``doc/ci_budget.md``).
   * - 2
     - Two poly contacts in one column on rows k = 6 and k = 7 were 0.07 um apart (poly.2 needs 0.21 um).
     - high
     - Strips at 0.30 to 1.59 um (N) and 2.90 to 5.14 um (P), psdm from 2.76 um, nwell from 2.40 um, and poly contacts on rows k = 5 and k = 7. Track k = 6 between the pads of a split column is closed to every net.
     - ``make cases`` draws the test cells with split columns under ``tests/cases/drawn/`` and runs ``signoff run --only drc,abutment,lvs,lef`` on them; all pass (the ``.ci/time-steps`` runs on 8 and 2 cores at commit 0c4ff5a, see ``doc/ci_budget.md``). einvp_8 and ebufn_8 each have four split enable columns and pass drc, abutment, lvs and lef in ``signoff run signoff/evf16.toml`` (the ``.ci/time-steps`` run on 8 cores at commit b4447eb).
   * - 3
     - The planned fold and A0/A1 faults could not fail LVS: a fold change in ``fold.py`` moved W by 0.1%, and swapped pins changed no connection.
     - high
     - The fold fault skips the last finger in ``draw.py``, the A0/A1 fault exchanges gate nets in the layout only, and the enable fault exchanges the enable and its complement in the layout only. The schematic is written by ``sizing.py``, which shares no code with folding or drawing.
     - ``tests/test_sizing.py`` checks that ``sizing.py`` imports nothing from the layout path. The ``[[fault]]`` entries ``ebufn_8_fold_skipped`` (a ``draw.py`` patch that leaves out the last finger of XN1, so the layout has W = 3.87 um against 5.16 um) and ``ebufn_8_enable_sense`` (a ``synth.py`` patch that exchanges TE and TE_B on XN0 and XP0 after the schematic is written) both fail ``lvs:evf16__ebufn_8``, and ``faults`` passed 3 of 3 in ``signoff run signoff/evf16.toml`` (the ``.ci/time-steps`` run on 8 cores at commit b4447eb). ``tests/test_faults.py`` checks that each patch begins as a deliberate test bug and applies to a copy. The ``[[fault]]`` ``mux2i_4_a0_a1_swap`` (a ``synth.py`` patch that exchanges the gate nets A0 and A1 on every device of mux2i_4 after the schematic is written) fails ``lvs:evf16__mux2i_4``, and ``faults`` passed 4 of 4 (``make test`` on the working tree before commit 5aa3fed).
   * - 4
     - The build wrote straight into the committed views, so ``rebuilt`` compared a file with itself.
     - high
     - Every stage writes under ``build/``. ``make views`` copies into ``lef/``, ``verilog/`` and ``reports/`` and is never run by CI. ``[[rebuilt]]`` pairs each committed view with its built twin.
     - ``[[rebuilt]]`` for the LEF, the Liberty and the Verilog in ``signoff/evf16.toml``. The ``[[fault]]`` ``committed_delay_doubled`` applies ``tests/faults/committed_delay_doubled.patch`` (written by ``tests/faults/committed_delay_doubled.py`` from ``lib/``), which doubles the typical ``cell_rise`` of inv_4 at 0.2 ns and 0.1 pF, and must fail ``rebuilt``. It did, and ``faults`` passed, in the ``.ci/time-steps`` runs of 2026-12-19 at commit e4395ea (see ``doc/ci_budget.md``).
   * - 5
     - One ngspice process per table loaded the models 128 times, and the 2-core total reached 60 to 90 minutes.
     - high
     - One process per cell and corner, a fixed time step, 3 x 3 constraint tables, and a grid fixed in each cell file.
     - ``evf characterise`` runs one ngspice process per cell and corner with a fixed largest step, and reads each grid from the cell file (``tests/test_characterise.py::test_inv_4_grid`` and ``test_bad_grids``). ``dfxtp_4``'s 3 x 3 setup and hold tables and its pulse widths are found by bisection inside its own deck, and its leakage takes one more short ngspice run a corner (case F4). ``doc/ci_budget.md`` records the characterisation of inv_4 at both corners, 10.6 s on 8 cores and 14.1 s on 2 (the ``.ci/time-steps`` runs at commit e4395ea), and of the whole library with ``dfxtp_4``, 557.7 s on 2 cores within a total of 46.6 minutes (the ``.ci/time-steps`` runs at commit 3e507af).
   * - 6
     - ``signoff`` does not simulate disable arcs or compare an output pin's capacitance, so a wrong characteriser would pass.
     - high
     - Own checks of Z's off-state capacitance against the extracted junction and wiring capacitance, and of the disable delays against a second simulation (case D1).
     - ``make three-state`` compares, at tt and ss, each three-state output's capacitance with the sum from the extracted netlist (within 25%) and both disable delays at the nominal point with a deck that ``evf three-state`` writes itself and measures with ngspice's ``meas`` (within 5% or 2 ps). All twelve figures passed on the working tree before commit e0da2e5: capacitance 12 to 13% under the sum, delays 0.1 to 1.0% over. ``tests/test_threestate.py`` simulates einvp_8 at the nominal point in patched copies of the characteriser. The copy that holds the enable at the wrong level is refused by both measurements, and in the copy with swapped disable tables both delay rows fail, 89% under and 817% over (``pytest -s tests/test_threestate.py`` on the same tree).
   * - 7
     - Yosys' ``tribuf`` leaves ``$_TBUF_`` cells that no mapper turns into library cells.
     - medium
     - A techmap from ``$_TBUF_`` to ``evf16__ebufn_8`` with ``TE_B = ~E`` runs before the other cells are mapped, then ``check -mapped -assert``. ``abc -liberty`` refuses this library (case B2), so the other generic cells are mapped by techmap too.
     - ``tests/test_block.py::test_synthesis_without_the_three_state_map_fails``: a copy of ``flow/synth.ys`` without the techmap fails, and its final check names an unmapped ``$_TBUF_``. ``test_synthesis_maps_every_cell`` finds no ``$_`` cell in the statistics of the real script. ``make block`` stops when the statistics list one, and ``signoff run --only routed`` passes (``make block`` and the sign-off on the tree at commit 25b708b).
   * - 8
     - The yield report failed the build on a new entry, so the contact-removal fault crashed before LVS ran.
     - medium
     - ``evf yield`` always exits 0, and ``evf yield --compare`` exits 1 with ``new single contact``.
     - The ``[[fault]]`` ``contact_removed`` runs ``signoff run signoff/evf16.toml --only lvs && .venv/bin/evf yield --compare`` and must print ``new single contact``, which it did in ``.ci/run`` at commit 3aaec96 (faults 5 of 5). In a copy of the working tree after commit 8b6a63e, patched and built with ``make gds``, LVS passed and the comparison printed ``new single contact: evf16__inv_4: Y: licon from diff to li1 at (0.920, 0.605)`` and exited 1; on the unpatched build it printed no new entry. ``tests/test_yieldcheck.py`` tests the report on a cell drawn in the test, the failures, and the comparison.
   * - R1
     - A 1 kOhm load for the disable delay overpowers a drive-8 stack at ss, so the enabled output rests near mid-rail and a 10% change from the rail has happened before the enable moves.
     - high
     - The disable measurement uses a load resistor that keeps the enabled output within 5% of its rail at ss, measures the 10% change from the settled level, and compares with the hand value at the smallest load.
     - Closed by case D1, which replaced the method. The disable delay no longer works against a load resistor. Z is held by a source a tenth of the swing from its driven rail, so no load can pull the enabled output away from its level, and the 5% rest bound has nothing left to guard. The characteriser stops instead when Z is not at the held level as the enable moves, when the enabled output drives no current towards its rail, or when the current has not fallen below 1% by the end of the window (``tests/test_three_state_characterise.py::test_z_must_be_held``, ``test_current_against_the_driven_level_is_refused``, ``test_current_must_die_away_by_the_end``). The 40 and 80 kOhm loads are used for nothing now. They left the cell files, and a cell file that still sets ``pull_up_kohm`` or ``pull_down_kohm`` is refused (``test_disable_loads_are_gone``).
   * - R2
     - The off-state bench left A unstated, so with A low the NMOS data device is off too and a leaking enable device is never seen.
     - high
     - The ``offstate`` bench measures Z at 0 V and at VDD with A at 0 and at 1 in each disabled cell, and prints the largest of the four magnitudes.
     - ``benches/offstate.sp`` holds each cell at the four A and Z states and prints the largest magnitude. ``tests/test_bench.py::test_offstate_bench_holds_every_state`` reads the deck, and ``test_offstate_figure_is_the_largest_magnitude`` runs it on resistor stand-ins where each state in turn leaks most. ``signoff run`` gave 4.65 nA for both cells at ss against 100 nA (the ``.ci/time-steps`` run on 8 cores at commit b4447eb). ``signoff sim signoff/evf16.toml offstate --corner ss``, run on the working tree before commit e06e9aa, printed the four currents and put the largest in the pfet stack with A at 0 and Z at 0 V.
   * - R3
     - A series gate beside a split gate column has no legal row for its own poly contact at a 0.46 um pitch.
     - high
     - ``place.py`` puts one empty track, with the diffusion continuous, between a split column and a neighbouring gate that shares an uncontacted node with it. On the half-site grid this became the empty half site of case H2.
     - See case H2.
   * - S1
     - ``evf lef`` compared the macro's SIZE, SITE, SYMMETRY, ORIGIN and pins with the drawn cell, which is what the sign-off's ``lef`` check judges.
     - medium
     - ``evf lef`` now fails only where Magic wrote no file, an empty file or no MACRO of the cell's name, and prints the tail of Magic's log. The abstract is judged by ``signoff run`` alone.
     - ``tests/test_lef.py::test_unwritten_lef`` (missing, empty, another macro, cut file). ``signoff run`` passes ``lef`` for every cell (the ``.ci/time-steps`` runs of 2026-12-19 at commit 5fa29ac, see ``doc/ci_budget.md``).
   * - S2
     - ``evf order`` refused M lines, lengths with SI suffixes, ``nf``, ``m`` and ``mult``, so it could read neither the kit's CDL nor its SPICE.
     - high
     - One reader for family netlists, the kit's CDL and SPICE, and Magic's extraction. ``m`` and ``mult`` become parallel devices and ``nf`` fingers of equal W, geometry parameters are ignored, and a length whose unit cannot be told stops the read with file and line. ``evf synth`` still refuses any device the rule table does not allow.
     - ``tests/test_netlist.py``: one line of each form, a W just past the minimum in each of four units, each edge of the unit ranges, a garbled continuation, a missing ``.ends``, and ``test_kit_cdl_and_spice_agree``, which reads both kit files and compares the transistors of the first 50 cells of the CDL with those of the SPICE.
   * - S3
     - The orderer had been measured only on netlists written in this project.
     - medium
     - ``make orders`` orders every cell of the kit's ``sky130_fd_sc_hd`` CDL, compares each cell of at most 8 gate columns with the brute-force minimum, and writes ``reports/order/sky130_fd_sc_hd.md``. It is a study, not a CI gate, and the orderer now reports when its node limit cut a search.
     - ``reports/order/sky130_fd_sc_hd.md`` (``make orders`` at commit adc537b): 423 cells read, 14 refused, 217 of 217 small cells equal to the minimum, 108 orders kept at the node limit. With the least count over every pairing of case P1 (``make orders`` at commit 3a1a90f): 217 of 217 equal to it and 84 orders kept at the node limit. ``tests/test_orders.py`` tests the study on fixture netlists.
   * - S4
     - ``inv_4``'s nfet of 2.6 um was 10 nm over two fingers of 1.29 um, so it took three fingers and 7 sites (17.52 um2 in ``reports/cells/evf16__inv_4.txt`` at commit 60d211f) where 5 sites would do.
     - medium
     - Sizing trims a device by at most the rule table's ``sizing.trim_share`` (1%) where that saves a finger, writes the trimmed W into the schematic and prints each trim in the cell's report. Sizing reads the finger height from the rule table and still imports nothing from the layout path.
     - ``tests/test_sizing.py::test_trim_to_whole_fingers`` (2.605 um trimmed, 2.61 um kept) and ``test_trim_share_comes_from_the_rule_table``. ``lef/evf16.lef`` gives inv_4 a SIZE of 2.300 by 5.440 (5 sites), and ``signoff run`` passes drc, abutment, lvs and lef on it (the ``.ci/time-steps`` runs at commit 5fa29ac).
   * - S5
     - Of 30 mutants of the synthesiser, 15 passed every test and the whole sign-off.
     - medium
     - A test for each of 12 that kills it, and one sentence beside the nearest test for each of the other 3, which change nothing that can be observed: ``add_position`` only gets steps of 1 and -1 (``euler.py``), pad rows are picked from left to right so a pad's right-hand neighbour never has a row yet (``route.py``), and the supply straps' keep-out past the cell edge reaches no signal track (``route.py``).
     - Each kill was shown by applying the one-line change to a copy of the package and running the new test there. The tests are ``test_poly_contact_y_of_wrong_length_fails``, ``test_negative_gds_number_fails``, ``test_bad_cell_file_fails`` (empty device name), ``test_format_tolerance_edge``, ``test_same_gate_pairs_come_before_breaks``, ``test_built_cases_match_brute_force`` (``TRAIL_AND_LONE``), ``test_brute_force_limit_counts_the_longer_row``, ``test_grid_joins_each_track_to_the_next``, ``test_claim_off_the_grid``, ``test_labels_sit_on_their_pin_centres``, ``test_npc_band_encloses_both_pad_rows`` and ``test_tap_licons_name_their_strip``.
   * - S6
     - ``geometry.py`` called ``route.finger_span`` and ``route.licon_rows``, so drawing reached back into the router for shapes that follow from the rule table alone.
     - low
     - Both are methods of the rule table (``Template.finger_span``, ``Template.licon_rows``), and routing and drawing call them there.
     - ``tests/test_geometry.py::test_drawing_takes_only_names_from_the_router`` and the span and licon tests in ``tests/test_template.py``.
   * - C1
     - The first Liberty was characterised on a ``build/extracted/evf16__inv_4.spice`` left from the 7-site layout, so ``arcs`` found fall delays up to 19% and leakage states up to 37% away from fresh runs on the netlist of the current layout (``signoff run --only liberty,logic,arcs`` on the working tree before commit cce8ddb).
     - high
     - ``make`` remakes ``build/extracted/CELL.spice`` with ``signoff extract`` whenever the cell's GDS changes, and ``evf characterise`` depends on it. ``evf characterise`` checks that the netlist holds the cell with the ports of its model and at least one transistor.
     - ``signoff run`` passes ``arcs`` (42 items, every simulated delay and slew within 0.6% of the table) in the ``.ci/time-steps`` runs at commit e4395ea. ``tests/test_characterise.py::test_bad_netlists``.
   * - C2
     - Unit tests written against the characteriser found that a ``[[corner]]`` entry that is not a table crashed the reader, that a LEF SIZE of ``nan`` or a negative width gave a Liberty area, and that a cell with an input that is not unate (a multiplexer's select) is refused as a whole.
     - medium
     - The reader refuses an entry that is not a table, and a SIZE must be two positive finite numbers. Non-unate inputs are left for ``mux2i_4``.
     - ``tests/test_characterise.py::test_bad_corners`` and ``test_bad_area``. ``test_mux_arcs`` is an expected failure until then (``brief:char:non_unate_arcs``).
   * - T1
     - The first three-state transient stopped with "timestep too small" at its first step, with ``abstol=1e-15`` in the characteriser's options.
     - medium
     - The characteriser keeps ngspice's default ``abstol`` (1 pA) and ``gmin=1e-15``, which sets its leakage figures.
     - ``make lib`` characterises all three logic cells at both corners. ``signoff run`` passes ``arcs`` (140 items) in the ``.ci/time-steps`` run on 8 cores at commit b4447eb.
   * - T2
     - An enable delay taken with the output held at the other rail by a switch until the edge was up to 21% slower than the sign-off's own simulation (ebufn_8 at ss, TE_B to Z rising, 1.5 ns slew and 1 fF, in ``signoff run --only liberty,logic,arcs`` on the working tree before commit e06e9aa), because the node inside the output stack sat at its DC level rather than where a driven bus leaves it.
     - high
     - Before each enabling edge the output drives its level, is disabled, and is pulled to the other rail through 5 kOhm for five time constants, then released. Case T7 replaced this start.
     - ``signoff run`` passed ``liberty``, ``logic`` and ``arcs`` with 53, 13 and 140 items in the ``.ci/time-steps`` run on 8 cores at commit b4447eb.
   * - T3
     - At the smallest load the disable delay was 36 to 100% over the hand value ``R C ln(...)`` (``evf three-state`` on the working tree before commit e06e9aa). The disabling gates' overlap and channel charge kick the floating output away from the load's rail, by 0.18 V (10% of the swing) in ebufn_8 at tt with 1 fF, so the 10% change takes far longer than the time constant says.
     - medium
     - The hand comparison is made at the largest load of the grid (0.3 pF), where the kick is under 1% of the swing, and the hand value includes the overlap part of the kick. This departs from case R1's suggestion of the smallest load.
     - ``make three-state``: delays 5 to 13% over their hand values at 0.3 pF (the ``.ci/time-steps`` run on 8 cores at commit b4447eb). The remaining excess is the channel charge of the turning-off devices, which the hand value leaves out. Case D1 replaced this hand value with a second simulation, so the load no longer enters the check.
   * - T4
     - OpenSTA warned that the disable arcs had no ``rise_transition`` and ``fall_transition``, so ``liberty`` failed.
     - low
     - Disable arcs carry scalar zero transitions, since the output floats.
     - ``signoff run --only liberty`` passes 53 items.
   * - T5
     - ``.venv/bin/evf`` is an editable install of the working tree it was made in, so a fault build in a copy of the project would run the original code and plant nothing.
     - high
     - The Makefile runs ``.venv/bin/python -m everyfinger.cli`` from the project root, which imports the copy's own package.
     - The two ebufn_8 faults fail ``lvs:evf16__ebufn_8`` in the sign-off's copies (``faults`` 3 of 3).
   * - T6
     - The router joined its search ends in the order of a Python set of grid nodes, and A* breaks ties by edge order, so einvp_8's TE route moved from one run to the next with the string hash seed. A fresh clone then built a different einvp_8, and ``rebuilt`` failed on the LEF, the Verilog and three Liberty entries (``.ci/time-steps`` at commit e06e9aa).
     - high
     - The router adds the search ends in sorted order.
     - ``tests/test_route.py::test_routes_do_not_depend_on_the_hash_seed`` routes einvp_8 under four hash seeds and finds one routing; the router before the fix gave four.
   * - T7
     - Enable transients began 1.5 ns after disabling, with the stack's inner node still charged. ebufn_8's table was 45% short at 1.5 ns, 1 fF (``evf three-state``, 3534f27).
     - high
     - Enable transients start from the disabled driver's operating point.
     - ``make three-state``; ``test_short_idle_fails_the_enable_check``.
   * - H1
     - einvp_8's enable inverter finger (N 0.84 um) shares a supply contact column with a stack finger (N 1.29 um) 0.46 um away, so the narrow gate's endcap comes 0.03 um from the wide strip (poly.4 needs 0.075 um). ebufn_8 fails the same way at both inverters.
     - high
     - Where neighbouring fingers differ in W, ``place.py`` leaves one empty half site beside the wide finger and puts the contact column beside the narrow one, drawn at its height. Where the N and P steps face opposite ways, each row gets a node column of its own. einvp_8 comes to 12 sites.
     - ``tests/test_place.py::test_width_step_leaves_a_half_site`` (narrow finger on either side) and ``test_width_steps_facing_opposite_ways_take_one_node_column_each``. The test cells ``evf16__bufstep_1`` and ``evf16__stepcross_1`` pass drc, abutment, lvs and lef in ``make cases``, and einvp_8 and ebufn_8 pass them in ``signoff run signoff/evf16.toml`` (the ``.ci/time-steps`` runs on 8 and 2 cores at commit 0c4ff5a, see ``doc/ci_budget.md``).
   * - H2
     - A data finger beside a split column that carries neither of its nets has no row for its pad: pads 0.27 um wide on gates 0.46 um apart are 0.19 um apart (poly.2 needs 0.21 um), and only rows k = 5 and k = 7 fit.
     - high
     - ``place.py`` plans every poly bar and its licons before it gives out slots. A run of gates puts its licons on the gates away from other nets' pads, and one empty half site parts two gates only where a bar has no licon left that its neighbours allow. einvp_8 and ebufn_8 need no such half site, because their data runs are four gates long.
     - ``tests/test_place.py::test_lone_gate_beside_split_column_of_other_nets`` (split column on either side), ``test_gate_run_beside_split_column_puts_its_licons_away``, ``test_two_split_columns_of_crossed_nets_are_parted``, each of which also checks its placement's pads against poly.2 (``pad_faults``, itself tested on crossed pads). The test cells ``evf16__clkinvsplit_1``, ``evf16__einvsplit_1``, ``evf16__einvsplit_4`` and ``evf16__stacksplit_1`` pass drc, abutment, lvs and lef in ``make cases`` (the ``.ci/time-steps`` runs at commit 0c4ff5a).
   * - H3
     - inv_4's pad on A has li1 up to y = 2.035, and Y's column beside it is held only at row 5, so a route through rows 4 or 6 passes 0.108 um from the pad (li.3 needs 0.17 um) at the cost of a clean route.
     - high
     - Every fixed li1 shape (strip, supply strap, rail, pad) holds for its net each li1 node whose wire would come within li.3 plus the margin, and a node that two nets would hold is closed. For a pad that is rows k - 1 to k + 1 on its own column and both neighbours.
     - ``tests/test_route.py::test_poly_contact_holds_its_rows_and_neighbours`` (inv_4, einvp_8 and ebufn_8, before and after routing) and ``test_held_nodes_reach_no_further``. drc passes for every cell in ``signoff run`` (the ``.ci/time-steps`` runs at commit 0c4ff5a).
   * - H4
     - 2.0 um P strips start their li1 at y = 2.885, and a row-7 pad 0.33 um tall ends at 2.715, so the gap is 0.18 um against 0.20 um (li.3 plus the margin).
     - medium
     - The poly-contact li1 pad is 0.33 um wide and 0.17 um high, with li.5's 0.08 um on the left and right, 0.25 um below the P strip. PDKMaster draws the licon's li1 enclosure wide to match.
     - ``tests/test_geometry.py::test_row_7_pad_keeps_the_margin_from_the_p_strips`` on einvp_8 and ebufn_8. The yield reports of einvp_8 and ebufn_8 in ``reports/yield/`` (``make views`` on the working tree before commit b9874d5) list no li1 spacing between a row-7 pad and a P strip: their two li1 entries, both in einvp_8, are 0.170 um gaps between shapes on neighbouring tracks, centred at y = 1.70 and 2.38 um (case Y1).
   * - H5
     - inv_4's Y crosses the middle band on met1 beside A's pads, so an outside router finds no room for met1 over an access mcon on A. On the whole-track grid OpenROAD's ``detailed_route`` stopped with DRT-0073 on pin A of einvp_8 and ebufn_8.
     - medium
     - Two wires of different nets never take neighbouring half sites of one row, on li1 or on met1, and each pin holds the met1 of its own node and of the nodes 0.23 um to either side. A pin sits on a pin track (x = 0.23 + 0.46 m), and one that only lands a via gets an li1 stub for li.6.
     - ``tests/test_route.py::test_pin_keeps_met1_beside_it_free``, ``test_pin_room_refuses_met1_of_another_net_beside_it``, ``test_no_two_nets_on_neighbouring_half_sites`` and ``test_pins_on_pin_tracks``. ``make pins`` places every row cell in all four orientations in rows of ``evf16site`` beside tap_2 and has OpenROAD route every pin on li1 to met5: on the whole-track cells of commit 89a509f it stopped with DRT-0073 on A of einvp_8 and ebufn_8 in all four orientations (``make pins`` on a copy of that commit, run while the check was written); on the half-site cells every pin is reached and no violation is left (the ``.ci/time-steps`` runs on 8 and 2 cores at commit 0c4ff5a, see ``doc/ci_budget.md``).
   * - H6
     - A via's met1 pad (0.29 x 0.23 um) beside a jog of its own net left a notch 0.015 um wide, and einvp_8 failed m1.2 in the first half-site drawing (``signoff run --only drc,abutment,lvs,lef`` on the working tree before commit ab57b6c). From the pad sizes, two vias of different nets one row apart would be 0.11 um apart (m1.2 needs 0.14 um).
     - high
     - The router keeps vias of different nets out of the eight nodes around a via, and the drawing fills a gap narrower than the spacing rule between two facing shapes of one net.
     - ``tests/test_route.py::test_vias_of_two_nets_keep_apart``. drc passes for einvp_8 in ``signoff run`` (the ``.ci/time-steps`` runs at commit 0c4ff5a).
   * - H7
     - PDKMaster drew each poly licon's li1 enclosure tall, 0.33 um high, under a pad drawn 0.33 um wide, and the tall part came 0.108 um from a route on row 6 (li.3). inv_4 and einvp_8 failed li.3 in the first half-site drawing (``signoff run --only drc,abutment,lvs,lef`` on the working tree before commit ab57b6c).
     - high
     - The poly licon's li1 enclosure is drawn wide, the same shape as the pad.
     - drc passes for every cell in ``signoff run`` (the ``.ci/time-steps`` runs at commit 0c4ff5a).
   * - H8
     - A pin reached only through a via had 0.0289 um2 of li1 (li.6 needs 0.0561 um2), in the test cell einvsplit_4. Widening it to 0.33 um put it 0.065 um from the cell side, and abutted cells failed li.3 (both in ``make cases`` on the working tree before commit ab57b6c).
     - medium
     - A pin that only lands a via gets an li1 stub to the neighbouring half site toward the cell's middle, and a pin that has no room for one is not chosen.
     - ``make cases`` passes drc and abutment for ``evf16__einvsplit_4`` (the ``.ci/time-steps`` runs at commit 0c4ff5a).
   * - H9
     - The router moved a failed net to the front of the next pass, so two nets that each failed after the other swapped for all 20 passes, and einvsplit_4 did not route.
     - medium
     - Each pass moves the failed net only as far forward as gives an order not yet tried, and the router stops when none is left.
     - ``tests/test_route.py::test_orders_already_tried_are_not_tried_again`` and ``test_walled_in_net_names_it``. ``evf16__einvsplit_4`` routes in two passes (``evf synth`` on the working tree before commit ab57b6c).
   * - M1
     - The orderer and the brute force pair every finger with one of the same gate before they count breaks. mux2i_4 therefore has no split column and one diffusion break, where split select columns (S_B over S) would need none. On the acceptance set the same rule gives mux2i, mux2 and dlxtp two breaks and xnor2 one, against none for each with split columns (a count over every pairing, run once outside the repository while the acceptance was written).
     - low
     - None in the orderer at the time. A break costs three half sites and a data gate beside a split column one, so by a count of half sites both orders of mux2i_4 came to 13 sites. Case P1 later made the pairing part of the search.
     - mux2i_4's report gives 1 break and 13 sites (``evf synth`` on the working tree before commit 5aa3fed). ``evf breaks`` puts the orderer at the minimum on 25 of 25 cases (``make breaks`` in the same ``make test`` run).
   * - M2
     - With S low, the rising delay from A0 to Y is 22 ps longer with A1 high than with A1 low (507 against 485 ps at ss), because A1's finger then joins Y to the idle stack's inner node. A bench that held A1 at one level could report the faster case.
     - medium
     - ``benches/drive.sp`` drives A0 and A1 each with the other data input held low and held high, and ``mux2i_4_a_y_ps`` is the worst of the eight edges.
     - ``tests/test_bench.py::test_drive_bench_takes_the_worst_multiplexer_edge`` (one weak path in each of the four input and edge places) and ``test_drive_bench_takes_the_slower_side_level`` (a side load that slows the high level, and one that slows the low level). The figures come from ``signoff sim signoff/evf16.toml drive`` on the working tree before commit 5aa3fed.
   * - M3
     - ``evf characterise`` refused the select S, which moves Y up in one side state and down in the other, so mux2i_4 had no Liberty.
     - high
     - Arcs are grouped by sense, so S gets a ``positive_unate`` and a ``negative_unate`` timing group, each the slowest of its own side states, and its two ``internal_power`` groups carry a ``when`` of their side states. The Verilog path from S takes the larger sense at each edge.
     - ``tests/test_characterise.py::test_mux_arcs``, ``test_inverting_mux_arcs``, ``test_each_sense_keeps_its_slowest_side_state`` (in both orders), ``test_figures_of_a_select_input`` and ``test_liberty_of_a_select_input``, and ``tests/test_verilog.py::test_select_path_takes_the_slower_sense``. ``liberty``, ``logic`` and ``arcs`` pass for mux2i_4 at tt and ss (the same ``make test`` run).
   * - M4
     - The datasheet read one data arc and one instance of its cell on the drive bench. mux2i_4 has two data inputs and four instances, so its page would have shown A0 alone or stopped.
     - medium
     - The page takes the larger of the A0 and A1 arcs at each figure, from the characterisation and from the kit's Liberty, and reads the load from every instance, which must be the same.
     - ``tests/test_datasheet.py::test_data_arcs_at_nominal_take_the_larger`` (in both orders), ``test_kit_table_delays_take_the_larger_data_input``, ``test_drive_load_must_be_the_same_at_every_instance``.
   * - D1
     - The disable tables measured the time until Z had moved 10% of the swing through a 40 or 80 kOhm resistor, which is mostly the resistor's time constant with the load. einvp_8's 1 to Z at tt, 0.2 ns and 0.1 pF was 1.404 ns in the committed Liberty at commit 7780558, against 0.183 ns for its driver to turn off in the Liberty of ``make views`` on the working tree before commit e0da2e5, so a block that hands a bus from one source to the next would be timed more than 1.2 ns too slowly through every disable arc.
     - high
     - Z is held by a source a tenth of the swing from the rail it is driven to, and the delay runs from the enable's 50% crossing until the current into Z has fallen to a tenth of its enabled value. The held output takes no current from its load, so each slew is simulated once at the nominal load and fills its row of the 5 x 5 table. ``evf three-state`` compares both disable edges at the nominal point with a second simulation.
     - ``tests/test_three_state_characterise.py``: ``test_disable_delay_is_the_fall_to_a_tenth_of_the_current`` (both driven levels and both enable senses), the limits of the held level and the end current just inside and just past, a reversed and a missing current, a short and a garbled waveform, and the deck's held levels, probes and points. ``tests/test_threestate.py`` checks the second simulation's deck, its printed delay (missing, doubled, garbled or not finite), and the band's edges. The Liberty of ``make views`` on the working tree before commit e0da2e5 gives 20.1 and 182.7 ps (einvp_8, 0 and 1 to Z) and 108.5 and 32.6 ps (ebufn_8) at tt, where the kit's own Liberty gives 34.7, 228.7, 129.8 and 40.5 ps for its cells.
   * - D2
     - During a fast enable edge the enable transistors' overlap capacitance drives current into the held Z beside the driver's. In einvp_8 at ss with a 0.05 ns slew it stays between 11% and 14% of the enabled current until the ramp ends, so the 0 to Z delay of that row (41.7 ps) exceeds that of the 0.2 ns row (16.3 ps).
     - low
     - None. The table keeps what the measurement gives, because that charge reaches the bus. The user guide's Three-state section says so.
     - ``tests/test_three_state_characterise.py::test_overlap_kick_delays_the_turn_off``. The figures are from ``evf characterise`` on the working tree before commit e0da2e5.
   * - D3
     - ``evf orders`` and the datasheet writer stopped with ``git rev-parse --short HEAD failed`` in a copy of the repository without ``.git``, such as an unpacked release.
     - medium
     - Where git reports no repository, or is not installed, the report and the page give their commit as unknown and carry on. Any other git failure still stops them, and the next datasheet run reads back a page whose commit is unknown.
     - ``tests/test_orders.py::test_orders_command_outside_a_checkout_names_no_commit`` and ``tests/test_datasheet.py::test_area_page_outside_a_checkout_names_no_commit`` run each command in a copy without ``.git``. Both commands take their commit from ``everyfinger/checkout.py``, whose tests (``tests/test_checkout.py``) run it in a copy without ``.git``, without git, on uncommitted changes, on another git failure, which must stop it, and check that git answers in the C locale. ``tests/test_datasheet.py::test_page_written_outside_a_checkout_is_read_back``.
   * - D4
     - The Verilog writer held the cell-function parser that the characteriser imports, and itself imported the characteriser's Liberty reader, so the two modules imported each other.
     - low
     - The parser, its nodes, ``evaluate`` and ``read_cell`` moved to ``everyfinger/function.py``. The characteriser and the LEF writer read cells there, and the Verilog writer reads the Liberty through the characteriser's reader, which imports nothing of the Verilog writer.
     - ``tests/test_verilog.py::test_characteriser_does_not_reach_the_verilog_writer`` follows every import of the characteriser's modules through the package.
   * - D5
     - Of 32 mutants over the synthesiser, views and characteriser, 9 passed every unit test.
     - medium
     - Each of the 9 is killed, gone with the line it changed, or named beside the nearest test as not observable.
     - Kills, each shown by applying the change to a copy of the package and running the test there: ``--liberty`` not required (``tests/test_verilog.py::test_cli_without_liberty_fails_and_writes_nothing``), a poly bar twice as tall (``tests/test_geometry.py::test_poly_bar_is_one_licon_high``), a gate with one half left without a pad, now in ``place.py``'s ``_row_nets`` (``tests/test_place.py::test_gate_with_one_half_beside_split_column_takes_its_own_pad``), the disable outputs taken from the wrong arcs (``tests/test_three_state_characterise.py::test_plain_output_has_no_hold_switch``), the extracted-netlist reader running on past ``.ends`` (``tests/test_threestate.py::test_reading_stops_at_the_end_of_the_cell``), and the off-state sweep's swing bound reversed (``test_off_capacitance_keeps_both_sweeps``, which already kills it on the present code). Gone: the orderer's last bound on lone fingers followed from the two limits checked above it, so it never failed and was removed, and the message that named the disable loads left with case D1. Not observable: the flush of ``evf three-state``'s progress lines, named beside ``tests/test_threestate.py::test_command_status_follows_the_rows``. The same ``or`` to ``and`` change on ``place.py``'s ``_full_runs`` line, tried while killing the pad mutant, passed the place, geometry, route, pins and draw tests in a copy. ``tests/test_place.py::test_gate_with_one_half_joins_the_run_of_its_net`` now kills it, shown in a copy the same way.
   * - B1
     - The block router dropped li1 to met1 vias 0.06 um from a cell's own mcons (22 ``mcon.2`` faults in Magic's DRC and 11 ``ct.2`` in KLayout's, first at (15.62, 68.17) um, in ``signoff run --only routed`` on the working tree before commit b89cb84), because Magic's LEF lists no cut layer. ``make pins`` had passed, because OpenROAD checks only the cuts that it draws itself.
     - high
     - ``evf lef`` adds the cell's mcons to the macro's OBS, so the router keeps ct.2 from them.
     - ``tests/test_lef.py``: the cuts of a drawn cell in its LEF, an OBS made where there was none, a cell without cuts, a cut that is not a box, a garbled LEF and a missing GDS. The sign-off's ``routed`` check then found no DRC violation (the run of case 7).
   * - B2
     - ``abc -liberty`` refuses the library ("Library with only 2 cell classes cannot be used"), so the plan's synthesis cannot map the block's glue logic.
     - medium
     - Every generic cell is mapped by techmap: ``$_NOT_`` to ``inv_4`` and ``$_MUX_`` to ``mux2i_4`` with ``inv_4``. The row ``brief:block:abc_liberty`` in ``signoff/pending`` holds the plan's ``abc`` until the library has a NAND or NOR cell.
     - ``tests/test_block.py::test_synthesis_maps_every_cell`` counts 16 ``ebufn_8``, 16 ``einvp_8``, 26 ``inv_4`` and 8 ``mux2i_4``. The refusal was seen with Yosys 0.69 on the typical Liberty committed at commit a54f546.
   * - B3
     - ``check -mapped -assert`` fails on the shared bus itself: Yosys counts each three-state output as a driver, so the eight bus bits, each with four drivers, read as conflicts.
     - medium
     - Before the final check the script reads ``flow/three_state.v``, which declares the outputs of ``ebufn_8`` and ``einvp_8`` as inout, and such ports are not counted against each other. A bus bit driven by a three-state cell and an ordinary output at once also passes the check, so the testbench expects the bus to float with every source disabled.
     - ``tests/test_block.py::test_synthesis_checks_the_bus_as_doubly_driven_without_the_declarations`` (the check fails in a copy without them), ``test_testbench_catches_an_enable_without_its_inverter`` and ``test_testbench_catches_two_enables_exchanged``.
   * - B4
     - ``tap_2`` tied its wells to li1 pins VPB and VNB that nothing joined to the rails, so in the block every well floated: the sign-off's ``routed`` LVS found 178 NFET bodies on an untied substrate and the PFET bodies on n-wells of their own, none of them on VPWR (``signoff run --only routed`` on the working tree before commit 13f9c41, after the fix of case B1).
     - high
     - ``tap_2`` ties the ptap to VGND and the ntap to VPWR on li1 inside the cell, and its only ports are VGND and VPWR, as in the kit's ``tapvpwrvgnd_1``.
     - ``tests/test_geometry.py`` and ``tests/test_draw.py`` check that each tie's li1 reaches its rail on the rail's net, and ``tests/test_synth.py`` refuses tap cell files with other ports. ``signoff run --only drc,abutment,lvs,lef,original`` passes for ``tap_2`` and every other cell, and the ``routed`` LVS matches 356 devices (the run of case 7).
   * - P1
     - The brute force tried only the pairings with the most same-gate columns. Over every pairing, ``dlxtp``, ``mux2``, ``mux2i`` and ``xnor2`` in ``tests/cases/`` have orders with no break where the orderer gave 2, 2, 2 and 1, so 21 of 25 (84%) were at the minimum, under the 90% bar.
     - high
     - The pairing of N and P fingers into columns is part of the orderer's search and of the least count. ``everyfinger/minimum.py`` counts over every pairing, order and orientation and imports nothing of the orderer.
     - ``make breaks`` prints 28 of 28 cases at the least count, with ``rowend``, ``gapjoin`` and ``gapbreak`` added (``.ci/run`` at commit b3745b0). ``tests/test_minimum.py`` compares ``least_breaks`` with an exhaustive enumeration written in the test on 40 random finger lists (seed 130), and traces mux2i's split order by hand. ``tests/test_euler.py::test_split_pairing_saves_a_break`` and ``test_mux2i_takes_its_split_select_columns``.
   * - P2
     - A nor2 with two P fingers and one N finger per input orders with no break, but its N row has a one-column gap between Y and VGND. The placer drew two islands whose contact columns were 0.46 um apart, 0.21 um of diffusion spacing, and Magic flagged diff/tap.3 (0.27 um).
     - high
     - ``place.py`` finds every row gap inside a chain. Between two fingers of one net the strip runs on under the gap columns at the narrower finger's height, and the router takes both node columns as one terminal. Between two nets a gap of one column gets an empty half site at the joint before the finger that resumes the row, which puts the row's contact columns 0.69 um apart.
     - ``tests/test_place.py::test_row_gap_between_two_nets_takes_a_half_site``, ``test_row_gap_between_equal_nets_runs_the_strip_on``, ``test_long_gap_between_two_nets_needs_no_half_site`` and ``test_row_end_gap_is_drawn_as_before``; ``tests/test_geometry.py::test_row_gap_between_two_nets_keeps_break_spacing`` and ``test_row_gap_between_equal_nets_is_one_strip``. The test cells ``evf16__invchain_1`` (a gap between two nets) and ``evf16__stackgap_1`` (a joined gap between nfets of 0.65 and 0.42 um), each in the order that the orderer ranks first, pass drc, abutment, lvs and lef in ``make cases`` at commit 19cb89c. Placed from the same orders by the code of commit 2627a89, both fail difftap.3 in KLayout (1 each) and diff/tap.3 in Magic (7 and 8). The nor2 of this case is the test cell ``evf16__nor2wide_1``. Its first-ranked order leaves the N row's gaps at the row end, and it passes the same checks (``make cases`` on the working tree after commit 1728be2).
   * - P3
     - Ranked by breaks and then width alone, the narrowest orders of mux2i_4 with no break do not route ("net S cannot be routed after 20 rip-up passes"), so the cell would not be built.
     - high
     - Orders are ranked by breaks, width and poly contacts with one licon, and ``evf synth`` routes them in that rank and keeps the first that routes, trying at most 24. The cell's report names the rank and each order before it that failed.
     - With the contact plan of case P5, the first-ranked order of mux2i_4 routes at 11 sites (its report in ``reports/cells/``, ``make views`` on the working tree before commit 8997690). Before that plan, ranks 1 to 5 failed and rank 6 routed at 12 sites (``evf synth`` on the working tree before commit 3a1a90f). ``tests/test_synth.py::test_an_order_that_cannot_route_gives_way_to_the_next`` takes a drive-1 mux2i order that fails on net S and the one ranked first, and ``test_no_routable_order_names_the_first_failure``.
   * - P4
     - Enumerating every N order against every P order takes 7!^2 = 2.5e7 sequences for ``ha``, about 2 h at 277 us each.
     - high
     - The least count is a memoised search over the fingers left in each row and the open net of each row, with the gaps bounded by the row difference, in ``everyfinger/minimum.py``.
     - ``ha`` takes 0.45 s on one core and ``mux2``, the slowest of the others, 0.25 s (the times that ``tests/test_minimum.py::test_every_case`` prints, under ``taskset -c 3`` on the working tree after commit cd8d5c9). ``make breaks`` takes 1.5 to 2.3 s on 8 cores and 1.6 to 1.7 s under ``taskset -c 0,1`` (two runs each in a clone at commit b3745b0), in ``doc/ci_budget.md``. A state limit (1,000,000) stops the study of a kit cell with a message, tested just past its count in ``tests/test_orders.py::test_state_limit``.
   * - P5
     - The rule for an empty half site, a gate beside a split column that carries neither of its nets, is wrong both ways. Two crossed split columns (S_B over S beside S over S_B) carry both nets, yet their row-5 pads are 0.19 um apart, and a gate beside a split column needs no half site when the split half in its row shares a bar whose licon stands on the next gate.
     - medium
     - The rule is that a gate's only pad would stand in the same row beside a pad of another net. Where the greedy contact plan leaves a bar without a licon, ``place.py`` searches every row and licon choice for the plan that parts the fewest gates.
     - ``tests/test_place.py::test_two_split_columns_of_crossed_nets_are_parted``, ``test_crossed_split_columns_in_a_mux_are_parted``, ``test_gate_beside_split_column_whose_bar_takes_its_licon_away`` and ``test_gap_break_shares_a_half_site_with_a_pad_neighbour``. The test cell ``evf16__mux2isplit_1``, which the orderer ranks first as A0, S_B over S, S over S_B, A1 and the select inverter, with three such half sites, passes drc, abutment, lvs and lef in ``make cases`` at commit 19cb89c.
   * - P6
     - Split halves carry one licon each, so single poly contacts rise in the orders with split columns, from 2 to 7 in mux2i_4.
     - medium
     - Single poly contacts are the third key of the ranking, after breaks and width. Each remains a line of the cell's report ("half of a split column" or "a lone gate"), for the yield report.
     - ``tests/test_euler.py::test_rank_puts_fewer_single_poly_contacts_first_at_equal_width``, ``test_rank_puts_the_narrower_first_at_equal_breaks`` and ``test_rank_puts_fewer_breaks_first``, each with the pair given in both orders. mux2i_4 keeps 7 single poly contacts against 2 before (its report in ``reports/cells/``); the yield rule for them stays open as ``brief:yield:poly_contacts``.
   * - P7
     - No netlist of ``tests/cases/`` folded to unequal N and P finger counts, so the gap rule was never exercised, and a gap at a row end would have counted as a break.
     - low
     - A gap at a row end is no break. ``tests/cases/`` gains ``rowend.sp`` (an inverter whose pfet folds in two), ``gapjoin.sp`` (a nand2 with folded pfets, whose series pull-down may leave a gap on n1) and ``gapbreak.sp`` (two pass gates beside a stack and a folded pass gate). A gap never lowers the least count, because the fingers of the shorter row in a chain can always be moved together, so these netlists allow a gap and cannot force one.
     - ``tests/test_minimum.py`` holds the hand count of each (0, 0 and 1) and of small finger lists with a same-net gap, a different-net gap, a row-end gap and a break in the other row inside a gap. ``make breaks`` counts all three at the least count.
   * - V1
     - Of 32 mutants (one operator or constant changed per copy), 12 passed every unit test. Four changed only a docstring, a sentence of the datasheet's prose, or a ``< limit - 1e-9`` into ``<=`` in ``fold.py`` and ``netlist.py``, which no input on the 5 nm grid can tell apart. Eight changed what the product does: met1 rails drawn twice as wide (``geometry.py``'s ``frame``), the frame's wells added to the tap cell, ``_neighbours`` in ``place.py`` reading past the last gate, the orderer's greedy pass extending with its worst option, the router's A* estimate taken as the farthest target, a Liberty token one line early, a datasheet page ending on its table header raising IndexError, and mux2i_4's data figures taken from the select's arcs.
     - medium
     - Each of the eight is killed by a test or gone with the line it changed. Gone: ``_neighbours`` no longer bounds its right neighbour by the gate count, because the last gate of every chain has no joint, so ``close`` is false there and the bound never decided anything. The datasheet's choice of data inputs moved into ``datasheet.data_inputs``, so that a test can reach it.
     - Kills, each shown by applying the change to a copy of the working tree after commit 2d3c1db and running the test file there, in which only the named tests failed: ``tests/test_geometry.py::test_rails_are_drawn_at_their_width``, ``test_tap_has_only_rail_ports`` (written with the tap ties of case B4, after the draw), ``tests/test_euler.py::test_greedy_pass_alone_finds_no_break`` (the greedy pass alone, kept past a node limit of 1, finds no break for a22oi, dlxtp, maj3 and mux2, where the worst-first pass gives one), ``tests/test_route.py::test_search_estimate_never_exceeds_the_cost_left``, ``tests/test_characterise.py::test_liberty_error_names_the_line_of_its_token``, ``tests/test_datasheet.py::test_earlier_page_that_ends_on_its_table_header_fails`` and ``test_data_inputs_leave_out_the_select_and_enable``.
   * - Y1
     - The yield report finds 21 spacings under the 0.03 um margin in the library's cells: 19 mcon met1 pads (0.29 x 0.23 um) 0.155 to 0.156 um from a met1 wire or rail on the next track, in einvp_8, ebufn_8 and mux2i_4, and two li1 shapes on neighbouring tracks 0.170 um apart in einvp_8. The router keeps the margin across half sites, not between tracks.
     - medium
     - None yet. The row ``brief:yield:spacing_margin`` in ``signoff/pending`` holds it, and ``make yield`` fails on any new one.
     - ``reports/yield/`` (``make views`` on the working tree before commit b9874d5). The kit's cells of the same names have 0 to 24 each (``reports/yield/kit.md``).
   * - Y2
     - The planned fault takes one of two licons from a strip of inv_4, but every strip of inv_4 holds three (N, 1.29 um) or six (P, 2.0 um), and one taken out of three leaves two and no entry.
     - low
     - The patch keeps only the lowest of the three licons on inv_4's Y strip in the N row.
     - The ``contact_removed`` run of case 8.
   * - Y3
     - The plan lists a poly contact with one licon as a single contact, but a lone gate's pad (0.27 x 0.17 um of poly under li1) has room for one licon only, so by the rule of two where two fit it would never be listed, and the split halves of case P6 would not show.
     - low
     - Such a pad is listed apart as a ``one-licon poly pad`` when its poly carries no other licon, and ``--compare`` fails on a new one as well. A bar whose two licons stand on separate pads is not listed, because its gate keeps two.
     - ``tests/test_yieldcheck.py::test_poly_pad_with_room_for_one_is_listed_apart``. The library's reports in ``reports/yield/`` (``make views`` on the working tree before commit b9874d5) list 1, 2 and 7 such pads for einvp_8, ebufn_8 and mux2i_4, the same as the single poly contacts of their synthesis reports.
   * - L1
     - A lone gate's pad stacked over rows 5 and 6 reaches y = 2.375 um, and a neighbouring gate's row-7 pad starts at y = 2.385 um. Pads 0.27 um wide on gates 0.46 um apart then have corners 0.19 um apart (poly.2 needs 0.21 um), and two stacked neighbours would run side by side 0.13 um apart in li1. mux2i_4 (S_B beside S and A0) and dfxtp_4 (CLK beside clkneg) both have this case.
     - high
     - A bar with one licon on a whole gate stacks a second licon on track 6 only where neither gate 0.46 um away has a pad of another net on the other row. Otherwise the pad keeps one licon and the yield report lists it.
     - ``tests/test_place.py::test_lone_gate_stacks_its_pad``, ``test_split_halves_never_stack``, ``test_lone_gates_of_two_nets_side_by_side_keep_one_licon`` (both orders) and ``test_lone_gates_parted_by_a_half_site_both_stack``. The test cell ``evf16__lonepair_1`` (two lone gates of different nets side by side on rows 5 and 7) and ``evf16__bufstep_1``, ``evf16__stepcross_1``, ``evf16__einvsplit_1`` and ``evf16__stacksplit_1`` (stacked pads on row 5) go through ``make cases``. No test cell stacks a row-7 pad, because the placer puts a lone gate on row 7 only beside a row-5 pad of another net, which forbids the stack.
   * - L3
     - The met1 margin rule blocked only grid nodes, but the rails are not grid nodes, so an mcon pad on track 1 was 0.155 um from the VGND rail (six such pads). A pin held met1 only in its own row, so an mcon dropped on it by OpenROAD could sit 0.155 um from cell met1 on the next track. 23 met1 entries were pads beside other nets' wires.
     - medium
     - Every via holds the met1 of its own column and both neighbours on the tracks above and below against other nets, the rails count as met1 of their nets on tracks 0 and 15, and a pin holds the same nine nodes, so no signal via or pin sits on track 1 or 14.
     - ``tests/test_route.py::test_via_pad_keeps_other_nets_met1_off_the_tracks_beside_it``, ``test_met1_of_another_net_stays_off_a_via_pad``, ``test_wire_beside_a_pad_takes_another_track`` (another net moves, the same net stays), ``test_signal_pad_never_sits_beside_a_rail`` (tracks 1 and 14), ``test_pin_keeps_the_tracks_above_and_below_it`` and ``test_library_vias_keep_the_margin``. ``tests/test_yieldcheck.py::test_mcon_pad_beside_a_met1_wire`` lists a pad 0.165 um from a wire and not one 0.175 um away. inv_4 and einvp_8 route with the margin (``make views``, see case Y4).
   * - Y4
     - With the via pad margin, none of the first 24 ranked orders of mux2i_4 and ebufn_8 routes, nor any of the 200 orders of mux2i_4, and an empty half site at any one joint of mux2i_4's first three orders does not help. A router that negotiated shared nodes over 40 to 100 passes (PathFinder, tried outside the repository on the working tree after commit e99419c) left a pair of nets crossing on met1 on every pass, even with eight empty half sites added, because li1 is closed beside every strip and pad, so two nets can cross only on track 6 of the middle band. With stacked pads, which close track 6 at each lone gate, only the 104th of dfxtp_4's first 120 ranked orders routes without the pad margin, at 22 sites (a scan outside the repository on the same working tree).
     - high
     - ``evf synth`` routes the first 24 ranked orders with the margin, then again with the pad margin as no bar, then the orders ranked without stacked licons, and the cell's report names the stage. The yield report marks each via pad within the margin ``no free track``. mux2i_4 and ebufn_8 keep their pads within the margin, and dfxtp_4 keeps its one-licon pads, each a row on ``signoff/pending``.
     - The synthesis reports in ``reports/cells/`` and the yield reports in ``reports/yield/`` (``make views`` on the working tree before commit 8067000). ``tests/test_synth.py::test_an_order_that_cannot_route_gives_way_to_the_next``.
   * - Y5
     - The yield report named an unlabelled net by the corner of its first shape (``sd@4.445,0.300``), which a designer cannot read beside the schematic.
     - low
     - ``evf synth`` writes a point on each net's strips, nodes and pads beside the GDS (``NAME.nets``), and ``evf yield`` names each net of the GDS by the points that fall on it. A point on no shape, a garbled line or a missing file fails the cell.
     - ``tests/test_yieldcheck.py::test_side_file_names_nets``, ``test_bad_side_file_fails``, ``test_side_file_without_its_title_fails`` and ``test_library_cells``, which finds no position name in any library cell's report.
   * - F1
     - The orderer's search for dfxtp_4 spent its 50,000 nodes proving that no order without a break exists, which takes about 131,000, and then about 94,000 more on chain openings that lead nowhere before it found an order to collect. It collected none, and the synthesiser was left with the greedy order alone, whose net clkneg did not route.
     - high
     - The search opens each chain on odd nets first, as the greedy pass does, because an Euler trail must. The orders it can reach are the same. It then collects 400 orders in about 3,200 nodes.
     - ``tests/test_euler.py::test_flop_orders_within_the_node_limit`` passes, and fails in a copy of the working tree after commit ab51c3c with the change taken out. The library's six cells draw the same layouts as before the change (their synthesis reports are unchanged), and ``evf breaks`` still counts 28 of 28 at the least count.
   * - F2
     - The first 18 ranked orders of dfxtp_4 fail to route, each on one of M0, M1, S0, S1, clkpos, clkneg and D, so its synthesis takes about three minutes, and the 19th order is 21 sites wide against 19 for the kit's cell.
     - medium
     - The router gives an order 10 rip-up passes, not 20. Every cell of the library and every drawn test cell routes within 5 passes, so their layouts are unchanged, and the 18 failing orders of dfxtp_4 fail in about half the time. ``make gds`` draws a cell once in CI and once more for each of the three faults that rebuild it.
     - ``make cases`` drew the flip-flop as a test cell and passed drc, abutment, lvs and lef (on the working tree after commit ab51c3c, 3 min 55 s for the whole target on 8 cores). With 10 passes, ``make lef`` from an empty ``build/gds`` drew all seven cells and wrote their LEF in 2 min 47 s on 8 cores, and every synthesis report was the same as before apart from the failing orders' messages (the working tree after commit 4ce0514). A transient of its schematic and of its extracted netlist at tt showed Q taking D on each rising edge of CLK and holding otherwise, with a clock to Q delay near 0.3 ns into 20 fF (run once outside the repository).
   * - F3
     - The pulse-width bracket of the 1.5 ns clock slew was centred on the 0.2 ns slew's result (0.33 ns), wholly below the 2.5 ns ramp of its own clock edge. Its failing end, clipped up to the ramp, then lay above its passing end, and ngspice took the clock's backwards PWL without an error and passed the trial.
     - high
     - A bracket is moved, not narrowed, into the room that its trial's waveforms allow (setup from -1.5 ns, hold from -0.9 ns, a pulse from its ramp plus 1 ps, each up to 1.5 ns more), and the results reader refuses a trial outside that room.
     - ``tests/test_flop.py::test_trial_outside_its_room_stops`` and ``test_trial_waves_keep_their_order_over_the_whole_room``, which evaluates every trial's waveforms at both ends of the room and at the reference. ``make lib`` on the working tree before commit 3e52c2f characterised dfxtp_4 at tt and ss with the moved brackets.
   * - F4
     - The first Liberty took each state's leakage as the supply current 3 ns after the state was set. The nodes between two series transistors that are both off (p0, p1, n2 and p3) are kicked up to 0.23 V past the rails by the edges and take microseconds to settle, so the current was still about 0.5 uA. At tt the state !CLK&D&!Q came to 87.2 nW against 2.8 nW at its operating point, and the sign-off's ``arcs`` check failed three leakage states.
     - high
     - Each state is still set by a transient. A second ngspice run of the same cell and corner then takes one operating point of eight copies of the cell, each started with ``.nodeset`` from the last voltages of its own state's transient, and sums the power of every source. Q must be at its stored level in the operating point.
     - ``tests/test_flop.py::test_leakage_powers``, ``test_bad_leakage``, ``test_garbled_leakage``, ``test_settled_state`` and ``test_leakage_deck_starts_each_copy_in_its_state``. ``signoff run signoff/evf16.toml --only logic,liberty,arcs`` on the Liberty of ``make lib`` on the working tree before commit 3e52c2f passed every leakage item of dfxtp_4 (at tt 2776 pW against 2818 pW for !CLK&D&!Q).
   * - F5
     - The pulse-width trials moved Q up only. At ss a low clock pulse that moves Q down needs longer, and the sign-off found the cell still failing at 302 ps against a table value of 288 ps (clock slew 10 ps, from Q high with D low).
     - high
     - Each pulse is tried with Q moving up and with Q moving down, and the table keeps the wider. The ss low pulse at a 10 ps slew went from 287.7 ps to 357.7 ps.
     - ``tests/test_flop.py::test_results_give_every_table`` and ``test_deck_runs_every_point``. The sign-off run of case F4 passed both pulse items at tt and ss.
   * - F6
     - A clock pulse narrower than its own ramp never reaches the rails, so no trial waveform can express it, and at clock slews of 0.2 and 1.5 ns the cell works at every width the ramp leaves.
     - medium
     - The least pulse width that a trial allows is the ramp plus 1 ps. A pulse that works there takes that width, as the kit's tables take the ramp (0.833 ns and 2.5 ns at slews of 0.5 and 1.5 ns). dfxtp_4's pulse tables hold 0.334 ns and 2.501 ns at those slews.
     - ``tests/test_flop.py::test_pulse_at_the_ramp_floor_takes_the_floor``, which also fails a failing end 1 ps above the floor that passes, and a setup whose failing end passes at the least value of its room.
   * - F7
     - The plan asks that OpenSTA, Yosys and Icarus Verilog read the Verilog models. OpenSTA's reader takes gate-level netlists only and stops with a syntax error at the flip-flop's ``reg IQ;``, as it does at line 12 of the committed combinational models (an ``assign`` with an expression) and in the kit's ``primitives.v``. Yosys's ``read_verilog -specify`` refuses ``$width`` ("Unsupported specify rule type").
     - medium
     - Departure: the models are read by Icarus Verilog with ``-gspecify`` and by Yosys's plain ``read_verilog``, which skips specify blocks. OpenSTA reads the block's gate-level netlist, which instantiates the cells, with the Liberty files.
     - ``tests/test_flop.py::test_flop_model_runs_in_icarus_and_yosys`` compiles the model with and without power pins, reads it into Yosys and checks Q on a short clocked sequence. The sign-off's ``liberty`` check reported that Yosys read the files and that every specify delay and limit comes from the Liberty (the run of case F4). ``make block`` times the block with OpenSTA.
   * - F8
     - At the nominal point the worse hold of dfxtp_4 at tt is -0.010 ns (D falling), and IEEE 1364 gives a negative limit a meaning only in ``$setuphold`` and ``$recrem``.
     - low
     - None. The model writes ``$hold`` with the Liberty's value, as the plan asks. Icarus Verilog and Yosys do not act on timing checks, so the negative limit changes no simulation here.
     - The specify block of ``build/verilog/evf16.v`` from ``make verilog`` on the working tree before commit 3e52c2f.
   * - F9
     - The second method compares setup and hold at the nominal point with a sweep of D in 10 ps steps, which must agree within one step. At that point the setups of D rising and falling are 100 and 110 ps at tt and 150 and 140 ps at ss, one step apart, so a Liberty whose setup tables are swapped passes. Swapped hold tables (-70 and -10 ps at tt) and a hold written as a setup are caught.
     - medium
     - None. The check stays at one step, and the two swaps of the setup tables are listed misses.
     - ``tests/test_constraints.py`` runs ``evf constraints`` at tt on a hand-written Liberty and on the Liberty that copies of the writer make from the characteriser's figures, clean and with two deliberate test bugs each. Swapped hold tables fail by 60 ps, and a hold written as a setup stops the sweep with "the answer lies above the sweep". ``test_swapped_setup_edges_fail`` and ``test_writer_with_swapped_edges_fails_on_setup`` are strict expected failures. ``make constraints`` on the Liberty of ``make lib`` at commit 7375cb2 agreed to 0 ps in all eight figures.
   * - F10
     - The synthesiser sorted every cell's ports by name, and ``evf lef`` numbered the LEF pins by name. For the combinational cells that is the kit's order, but dfxtp_4's schematic, LEF and extracted netlist listed Q before the supplies, where the kit's cell and the family netlist end with Q, and the drive bench had to follow the sorted order. Once the schematic kept the kit's order, the LEF still sorted its pins, and the sign-off's ``lvs`` check failed dfxtp_4's port order (``.ci/run`` at commit b2fc6cc).
     - low
     - The schematic, the cell model and the LEF's pins keep the port order of the family netlist or of the cell file's ``ports`` key, and only a cell whose ports come from its function sorts them. The other cells' views are unchanged.
     - ``tests/test_sizing.py::test_flop_keeps_the_kit_port_order`` and ``tests/test_lef.py::test_pins_follow_the_port_order``. ``signoff run --only lvs,lef,rebuilt`` passes with the LEF written again (the working tree after commit 4ce0514). Among the committed views, ``make views`` after the change rewrote only the port list of dfxtp_4's model with power pins; its LEF and Liberty and every other cell's views are unchanged, and its schematic and extracted netlist now end with Q.
   * - B5
     - The block's hold margins come from its port budget. Each input has 2 ns of input delay as both its least and its greatest arrival, and the clock reaches the registers about 0.3 ns after the ``clk`` port, with no clock tree and no hold repair. With a least input delay of 0 ns, hold at the registers fails by 0.384 ns at tt and 0.532 ns at ss.
     - low
     - None. ``flow/bus8.sdc`` keeps one input delay for both, as a block that takes its inputs from registers on the same clock would see them.
     - A query of OpenSTA on the routed block with the least input delay set to 0 ns (working tree after commit 83eb295, outside ``make block``). ``reports/block/timing.md`` gives the hold slacks with the SDC as committed.
