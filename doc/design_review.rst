Design review
=============

The cases below come from the design review of the architecture (R1 to R10), from a second review of the plan (S1 to S4), from the review of the next steps (T1 to T5), from the review of step 4, step 5, the second ring and the ff corner (U1 to U5) and from probes of the code as it landed (P1 to P8). Each row names the fix and the test or run that covers the case now, or the pending key under which it is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - Splitting each kit finger in two gives 0.325 um nfets, which the models do not bin, and doubling them gives a22oi_4 drive.
     - Each row carries one of the kit's two fingers at full width. No finger is split.
     - signoff lvs of twinsite__a22oi_min_2 and twinsite__a22oi_2 against schematics with the kit's sizes (16 devices match in each), and the area row of the a22oi tables in the comparison report (twinsite__a22oi_2 is 1.40 times the kit's a22oi_2 at the same device sizes).
   * - R2
     - high
     - A full-width li1 strip under VPWR leaves no path for Y between the rows, so LVS fails.
     - li1 under VPWR is drawn in pieces tied to the rail by mcon. Y crosses on li1 at x = 0.555 to 0.885 um.
     - signoff lvs and abutment of twinsite__a22oi_min_2, and signoff routed, whose LVS of the block passes with the Y crossings of the routed cells.
   * - R3
     - high
     - One ngspice process per arc with ``.lib`` loading needs about 46 minutes of characterisation on 2 cores.
     - One process per cell and corner, models included file by file, KLU and gear, sources and load changed with ``alter``.
     - ``make bench`` (doc/characterisation.rst, Benchmark) at commit 42509d4: the 13 logic cells at tt, ss and ff ran 55566 transients at 19.3 ms each, within the 40 ms of the case, after the decks saved only the measured vectors, counted charge in the simulator and freed the step once the input ramp had ended. Before those changes the mean was 44.8 ms at tt and 56.5 ms at ss on the first cell.
   * - R4
     - high
     - The relaxed deck flags the min-rule control, and a fallback to kit spacing draws pairs that it must flag.
     - cells/cells.tsv gives each cell's rule set. Redundant mode has no fallback.
     - tests/contact.test, cases overlap-min, overlap-redundant and overlap-redundant-pair (0.585 to 0.630 um). checks/relaxed.py judges only the relaxed cells of cells/cells.tsv and prints twinsite__a22oi_min_2 as not judged (tests/test_relaxed.py, test_min_cell_not_judged), and ``make checks`` finds twinsite__a22oi_2 clean.
   * - R5
     - high
     - An enclosure on one of two adjacent sides has no place in the rule table, so a cut enclosed by 0.05 um all round passes the table and fails licon.5c.
     - The table has the kind enclosure_adjacent. The procedure takes enclosure per axis and refuses a region where neither axis meets it.
     - tests/contact.test, cases 0.27 by 0.27 um refused and 0.27 by 0.31 um accepted, signoff drc of twinsite__a22oi_min_2 and twinsite__a22oi_2, and the relaxed deck's enclosure_adjacent kind (tests/test_relaxed.py, test_adjacent_sides: a cut with the relaxed value on both x sides is clean, one short on an x side and a y side is flagged).
   * - R6
     - medium
     - Judging room from the li1 that the generator drew cannot see one cut in a 0.65 um terminal.
     - checks/cuts.py computes room from the lower conductor (the whole diffusion or poly shape, less licon.11, licon.14, licon.9 and other nets' li1 by li.3), at the cell's rule set and at the kit's (doc/cuts.rst).
     - tests/test_cuts.py, test_li1_round_one_cut_is_a_miss (a 0.65 um terminal between two gates, li1 round one cut: a miss), and the at and one-step-short cases of each limit. ``make checks`` counts 28 nodes of twinsite__a22oi_2, all with two cuts or more.
   * - R7
     - medium
     - With SITE twinsite and no ``library.abuts``, the cells meet only each other.
     - ``library.abuts`` names sky130_fd_sc_hd__nand2_1, __dfxtp_1, __fill_1, __a22oi_2 and __tapvpwrvgnd_1.
     - signoff abutment (23 side-by-side junctions in 6 rows, no violation).
   * - R8
     - medium
     - Ports stated as signals, then supplies put Y before VGND, so a positional bench ties Y to VGND.
     - Ports follow the kit's order A1 A2 B1 B2 VGND VNB VPB VPWR Y.
     - signoff lvs item port_order of every cell, and compare/, which binds each netlist's pins by the names on its .subckt line (tests/test_compare.py, test_ports_bound_by_name: the same cell with its ports in another order gives the same output in all 16 input states).
   * - R9
     - medium
     - The kit's 0.600 um n to p gap cannot hold a gate cut at relaxed rules.
     - The frame's gap is 0.615 um.
     - signoff drc of twinsite__a22oi_min_2 and twinsite__a22oi_2, both with the 0.615 um gap, and the relaxed deck clean on twinsite__a22oi_2 (licon.9 and licon.14 met exactly). The gate cuts of twinsite__a22oi_2 are two side by side in each pad.
   * - R10
     - medium
     - At 170 fF internal energy is 6% of the supply energy, so C·VDD² there cannot catch a factor of 2.
     - Energy is checked per edge at a large and at the report's small load.
     - ``make compare``: for every twinsite a22o cell at tt and ss, the energy per output rise at the fanout load within 10% of C·VDD² plus the Liberty's rise_power, the energy per fall within 10% of fall_power alone, and at the largest load the rise within 25% of C·VDD² and the fall under a tenth of it (doc/comparison.rst).
   * - S1
     - high
     - Following "one finger per row", the a22o cells get twice the kit's first-stage width, so input capacitance and first-stage energy double and the study books it as the cost of the layout.
     - Widths are taken per stage from the kit's a22o_2 (doc/cells.rst, a22o stage sizes).
     - signoff lvs of twinsite__a22o_aoi_2 (12 devices) and twinsite__a22o_nand_2 (20 devices) against schematics with those widths, and the two input-capacitance rows of the a22o tables in the comparison report (mean and largest pin within 1.03 times the kit's a22o_2 at tt and ss).
   * - S2
     - high
     - Internal power written as fJ is read as pJ, 1000 times too high, and an energy check in fJ on both sides agrees with it.
     - internal_power is written in pJ (pF times V squared), and the one-point energy check reads the finished Liberty file through its own unit statements.
     - tests/test_char.py, test_liberty_energy_against_a_plain_simulation (within 5% of a separate simulation), tests/test_char_liberty.py (the energy unit read as 1e-12 J, and 1e-15 J with the load unit in ff), and signoff arcs, whose energy items pass for every cell at tt and ss.
   * - S3
     - high
     - Rail mcon placed as a centred array merge with the mcon of a kit cell in the next row into shapes wider than 0.17 um.
     - The frame places VGND rail mcon at the kit's x = 0.145 + 0.46 k, outside the contact procedure.
     - signoff abutment of twinsite__a22oi_min_2. Its array (abutment/placed.gds, read for this entry) has kit cells above and below the twinsite cells on the shared VGND rails. The fault rail_mcon_off_grid (tests/faults/rail_mcon_off_grid.patch) keeps the case: with the VGND rail mcon moved to x = 0.23 + 0.46 k, ``signoff run signoff/twinsite.toml --only drc,abutment`` on a patched copy of the library of ten cells failed abutment on 5002 mcon longer than 0.17 um (ct.1_b), and drc, which now places each cell beside the library's tap, on mcon.2 at the cell sides.
   * - S4
     - medium
     - li1 or poly at 0.085 or 0.105 um from a side of two relaxed cells gives kit-minimum spacing when they abut, and neither the lone-cell relaxed deck nor the kit-rule abutment check sees it.
     - Apart from the rails, li1, met1 and poly keep half the cell's spacing from each side (doc/cells.rst). twinsite__a22oi_min_2 is drawn with li1 0.125 um, poly 0.37 um and met1 0.605 um from its sides.
     - checks/relaxed.py judges each relaxed cell abutted with itself in R0|R0, R0|MY, MY|R0 and mirrored above and below (tests/test_relaxed.py, test_side_at_half_spacing and test_side_closer_than_half). twinsite__a22oi_2 keeps li1 0.22 um, poly 0.415 um and met1 0.68 um from its left and right sides and is clean in every pair. A shape that touches a side is now flagged by the side clearance of P2.
   * - T1
     - high
     - With the time step at a tenth of the input slew, rise_transition is 24% high at tt for a 1.5 ns input into 0.5 fF, and a free step takes 12,044 steps for one ss point.
     - The largest step is a tenth of the output transition of the point before in the row, at least 1 ps, and a run stops once the output has passed 98% of its swing (it then runs on to three times that time for the energy).
     - tests/test_char.py, test_step_rule_against_two_picoseconds (delay and transition at 1.5 ns and 0.5 fF within 1% of a 2 ps run), and ``make bench``.
   * - T2
     - medium
     - Leakage read a few ns after an edge has the wrong sign, and gmin alone moves one state's leakage sixfold.
     - Leakage is an operating point per input state, and gmin comes from the [spice] options of signoff/twinsite.toml, which signoff applies too.
     - tests/test_char.py, test_leakage_against_an_operating_point (within 1%), and signoff arcs, whose three leakage states of each cell and corner agreed within 1.7% at tt and ss and 4.7% at ff in the sign-off run of commit bf76eb0. At ff signoff's operating points read 4.6% below the project's in every cell, because signoff runs ngspice in the kit's compatibility mode (``ngbehavior=hsa`` of the kit's spinit) and the project's decks do not.
   * - T3
     - medium
     - A fall energy checked against internal energy plus C·VDD² fails a correct report, because the supply delivers no load charge on a fall.
     - Rise: C·VDD² plus rise internal energy. Fall: fall internal energy alone, and under a tenth of C·VDD² at the large load.
     - ``make compare``, the one-point energy checks (doc/comparison.rst).
   * - T4
     - medium
     - A hand-written block netlist misses every cell that lands after it, so signoff's routed 'uses' item fails for each new cell.
     - blocks/andor_tree/generate.py writes the tree from cells/cells.tsv at every build, and the twinsite instances are dont_touch.
     - tests/test_block.py (every row cell twice, and a cell added to the table joins the tree), and signoff routed, whose uses items pass for all four cells (doc/block.rst).
   * - T5
     - high
     - OpenROAD 26Q2 takes followpins from every row, so with double rows VDD lands on the shared VGND rail at every second single-row boundary.
     - The twinsite rows sit out pdngen (blocks/andor_tree/rows_aside.tcl and rows_back.tcl).
     - signoff routed on the block: Magic and KLayout DRC clean and LVS with 530 devices matching (doc/block.rst).
   * - U1
     - high
     - Run on the a22oi_2 grid, a drive-4 cell has about twice the fall energy of a drive-2 cell, over the tenth of C·VDD² that the energy check allows at that grid's last load, and set against a drive-2 kit cell it books drive as a cost of the layout.
     - Each cell names its kit cell of the same function and drive in cells/cells.tsv, is characterised on that kit cell's grid, and is compared with it on the same grid, family by family (doc/comparison.rst).
     - ``make compare``: twinsite__a22oi_4 beside sky130_fd_sc_hd__a22oi_4 on the a22oi_4 grid (fanout load 35.1 and 58.1 fF, last load 293.9 and 626.4 fF at tt and ss), and twinsite__a22o_aoi_4 and twinsite__a22o_nand_4 beside sky130_fd_sc_hd__a22o_4 on the a22o_4 grid (16.7 and 24.5 fF, 556.6 and 1199.4 fF), with their one-point checks, 196 in all for the library, passing. At the a22o_4 grid's last load at tt the fall energy of the _4 cells is 55.8 and 73.6 fJ, under the tenth of C·VDD² (180 fJ). tests/test_compare.py, test_families_agree_with_the_cell_table, and tests/test_char.py, test_each_cell_on_its_kit_cells_grid.
   * - U2
     - high
     - Keeping the reference diode's cut arrays draws licon at 0.17 and mcon at 0.19 um, below the relaxed 0.19 and 0.21, so the relaxed deck fails the diode, and the PCell's met1 pad puts the pin on met1.
     - twinsite__diode_2 takes only the diffusion, nsdm, areaid_diode, area and perimeter from the PCell. Its licon cuts come from the contact procedure in redundant mode (the type ndiodec, with the rules of ndc), and the pin is li1 with no mcon or met1 over the junctions.
     - The relaxed deck (clean) and the cut counter on twinsite__diode_2 (four nodes, the two junctions with four cuts each and the two VGND strips with two mcon each), signoff lef and lvs (two junctions of 0.49075 um2 and 2.81 um each), and tests/contact.test, cases for ndiodec at licon.5a and licon.5c and 5 nm short.
   * - U3
     - medium
     - A one-site tap cannot hold two rail mcon (0.55 um at the relaxed ct.2) and, with the relaxed enclosure, cannot keep difftap.3 to the diffusion of kit cells that starts 0.135 um from their side.
     - The tap is two sites wide, twinsite__tapvpwrvgnd_2, and its implant bands stop 0.38 um from the other kind's bands of the kit cells beside it (doc/cells.rst).
     - signoff abutment with the tap as ``library.tap`` (a first draw with psdm up to 1.36 um failed it on psdm.1 and psdm.2 beside sky130_fd_sc_hd__dfxtp_1 and __nand2_1), signoff drc, which places every row cell between two of these taps, and the cut counter on the tap (six nodes, each with two cuts or more). How ``signoff extract`` writes a tap: VGND and VPWR only, with no node for either well, so the resistance rows of its bench stand open with a 'tool:' reason.
   * - U4
     - medium
     - The 45 to 57 ms a transient are the cheapest cell's. The library's mean is 78 ms and a22o_nand_2 costs twice a22oi_min_2, so ten logic cells at three corners need about 31 minutes on 2 cores, not the 20 of the budget.
     - The stage is budgeted from the seconds that result.json records for each cell and corner, summed over 2 cores, and ``make bench`` prints that sum against 20 minutes. The characteriser got faster without cutting the kit's 7 by 7 grid: each transient saves only the vectors its measures read, the supply and input charge come from counters that ngspice integrates, and past the 98% stop and the end of the input ramp the step is left to the truncation error (doc/characterisation.rst, Deck). Every cell and corner took 1.86 to 2.23 times fewer seconds on the same machine.
     - ``make bench`` at commit 42509d4: 13 logic cells at tt, ss and ff, 1073.8 s, 8.9 minutes over 2 cores. tests/test_char.py, test_free_step_against_a_fixed_step and test_charge_counters_on_a_linear_stand_in, and signoff's arcs check, which re-simulated every table within 5% or 2 ps (2630 items).
   * - U5
     - medium
     - A cell with a bench skips the arcs check, the only one that holds a pin capacitance to the netlist, so a diode Liberty with a wrong DIODE capacitance passes sign-off.
     - The diode's second bench prints the ratio of its simulated capacitance to the DIODE capacitance of the corner's Liberty file, bound between 0.95 and 1.05, and the Liberty figure is measured by char/pin.py with the same ramp.
     - signoff spec, diode_capacitance_ratio at tt and ss (1.0002 and 1.0003), and the fault diode_kit_capacitance, which writes the kit's 0.878 fF into the built Liberty file and fails that row (ratios 2.12 and 2.38 on a patched copy). tests/test_diode_bench.py holds the post script at 0.95, 1.05 and just past both.
   * - P1
     - medium
     - The contact procedure read each type's base enclosure rule and never used it, so ``contact::cuts ndc 0 0 170 290 -enc {0 60}`` returned a cut with no diffusion on its left and right.
     - An ``-enc`` below the base rule at the mode's value (licon.5a for ndc, pdc, nsc and psc, licon.8 for pc, m1.4 for mcon; kit value in min mode, relaxed value in relaxed and redundant mode) is refused with an error that names the rule.
     - tests/contact.test, cases base-TYPE-MODE-at, -x and -y for the six types at min and relaxed (one 5 nm step below refused on each axis, exactly at the rule accepted), base-redundant and base-no-diffusion (the case above). Both built cells were rebuilt after the change and their GDS compared with the GDS built before it by a KLayout XOR of each of their 20 layers: no difference.
   * - P2
     - medium
     - A signal li1, met1 or poly shape on or over a cell side merges with its mirror in R0|MY, MY|R0 or MX, and the relaxed deck reported nothing.
     - The deck holds every li1, met1 and poly shape other than the rails to half of li.3, m1.2 or poly.2 at the relaxed value from all four sides, and a rule table without one of those spacing rows is an error.
     - tests/test_relaxed.py, test_side_touched, test_half_spacing_from_each_side and test_under_half_spacing_from_each_side (exactly half passes, 5 nm less fails, for each layer and side), test_rails_and_their_stubs_pass, test_shapes_beside_rails_are_judged, test_nearest_step_in_both_orders and test_sides_without_a_spacing_row_fail. ``make checks`` finds the three relaxed cells clean.
   * - P3
     - medium
     - The cut counter formed nodes only from cuts, so a node that lost both its cuts, or a cell with no licon or no mcon layer at all, passed as a clean cell with fewer nodes (twinsite__a22oi_2 with 27, 8 or 20 nodes, exit 0).
     - A cell with diffusion, tap or poly and no licon shape, or li1 under met1 and no mcon shape, is refused as garbled (exit 2, the layer named). Each cell's node count is held to the count in the committed cut report, and a cell with another count or none there fails.
     - tests/test_cuts.py, test_cut_layer_missing, test_cut_layer_guard_just_inside, test_lost_pair_fails_on_node_count (a licon pair and an mcon pair removed), test_lost_pair_of_the_kit_cell, test_node_count_one_off (one node more and one fewer) and test_one_cut_of_a_pair_removed (each single-cut miss named at its node). The lost node is also open in LVS, which sees the open.
   * - P4
     - medium
     - The comparison divided the output slew of a cell's worst arc by that of the kit's worst arc when one output rose and the other fell (twinsite__a22o_nand_2 at tt and 24.4 fF: 181 ps rising against 90.3 ps falling, printed as 2.00), and output slew and leakage had no one-point check.
     - Delay and output slew are reported for the worst arc of each output edge, and each ratio is taken between arcs of the same edge (181 against 145 ps, 1.25). The plot draws a rise and a fall curve per cell. The one-point checks hold the delay and slew of both edges to cell_rise, cell_fall, rise_transition and fall_transition, and the mean leakage to cell_leakage_power.
     - tests/test_compare.py, test_ratios_per_output_edge (the cell's worst arc rising and the kit's falling, and the reverse), test_svg_curves_per_output_edge, test_delay_check_per_edge, test_slew_check_per_edge, test_slew_check_reads_the_table_of_its_edge and test_leakage_check_bound. ``make compare``: 112 one-point checks pass.
   * - P5
     - low
     - char/libread.py tokenised and parsed Liberty with its own code, 437 lines.
     - Liberty is parsed by liberty-parser (pinned in requirements.txt) and the project keeps its own units, thresholds, tables and duplicate checks. Both committed Liberty files read back the same as with the hand parser. Three garbled inputs are still refused with the package's wording, and a missing semicolon at a line's end is now accepted, as OpenSTA and Yosys accept it.
     - tests/test_char_liberty.py (missing, garbled and cut-off files, units, and the three garbled inputs with their new messages).
   * - P6
     - low
     - The pending keys of cells and steps not built began with ``brief:``, rows R1 and S1 named a comparison that has since landed as open, and the block's description said that each twinsite cell is placed in its row's orientation, where detailed placement can leave one R180 and the legalisation after CTS turn it to MX on an R0 row.
     - The keys begin with ``design:``. R1 and S1 name the comparison rows that cover them. doc/block.rst says why either orientation is legal (symmetric rails, SYMMETRY X Y).
     - signoff/pending, doc/block.rst and this table.
   * - P7
     - low
     - The contact procedure held tap contacts (nsc, psc) to licon.5a all round, which the Magic technology file applies to diffusion contacts only, with no reason written, and no test met licon.7.
     - The hold stays as part of the relaxed set with its reason (doc/rules.rst, Magic and KLayout decks), and the rule table's licon.5a.tap row lets the relaxed deck judge tap cuts against it.
     - tests/contact.test, cases tap-TYPE-MODE-x-at, -y-at, -x-short, -y-short, -base-x and -base-y for nsc and psc at min and relaxed (exactly licon.7 accepted, 5 nm short refused on each axis, -enc 5 nm under licon.5a refused), tap-literal, tap-table and tap-cell. ``make checks`` finds the tap's cuts clean against licon.5a.tap.
   * - P8
     - high
     - The ad cells' leakage counted VPWR alone and left out the input diodes' reverse current (ss, inputs high: 6.14 against 30.2 pW).
     - Leakage is the power that VPWR and the input sources deliver.
     - tests/test_leakage.py

Later release
-------------

The review of the later release found one case in the budget of the three-input cells (V1) and four in the plan of the critical-area estimate (V2 to V5). Each row names the fix as it landed and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - high
     - a32oi and a32o need 2,254 transients a corner (A inputs 3 side states, B inputs 7) against 1,176 for a22oi. At the rates measured with ten cells, characterisation reaches about 48 minutes on 2 cores with the ff corner, the a22oi_ad cells and the three new cells, and CI about 61.
     - The reviewer's fix, which surveys the side states at five points and runs the full grid for the slowest, was not taken, because every state has a ``when`` group of its own (doc/characterisation.rst). The characteriser was made faster before the three-input cells landed (U4), and every state is still run in full.
     - ``make bench`` at commit 42509d4: twinsite__a32oi_2 took 31.6, 29.2 and 35.8 s at tt, ss and ff, twinsite__a32o_aoi_2 35.8, 40.9 and 44.0 s and twinsite__a32o_nand_2 47.4, 55.9 and 57.0 s, and the library with them 8.9 minutes over 2 cores. ``.ci/run`` on a clean clone of commit 6e20230, pinned to 2 cores with an empty HOME, took 1339 s in all, within its 60 minutes.
   * - V2
     - high
     - Nets formed through the cuts alone run VGND, Y, VPWR and the stack nodes together through the drawn diffusion, so twinsite__a22oi_2 has 5 li1 nets instead of 10, its li1 short mean falls from 2.19 to 0.73 um2 and its ratio to the kit moves from 0.63 to 0.76.
     - Nets are formed as LVS forms them, with klayout's LayoutToNetlist. A transistor's terminals are diffusion less poly, the layers are joined through licon and mcon, and nets of one label are joined by name.
     - ``make checks``, where each of the 19 cells has the net count of its netlist from ``signoff extract`` (13 for twinsite__a22oi_2, and 10 for the kit's a22oi_2). twinsite__a22oi_2 has 10 li1 nets with its two VGND rails apart, and nine once their label joins them. tests/test_critical_area.py, test_one_nfet (two diffusion nets) and test_net_count_against_the_netlist (one net more and one fewer fail, VNB and VPB are not counted). The li1 short mean of twinsite__a22oi_2 is 2.030 um2, 0.65 times the kit's (reports/critical_area.md made at commit fdca725).
   * - V3
     - medium
     - Unclipped, A(20 x0) of twinsite__a22oi_2's li1 is 43 um2, 2.5 times the cell, A grows as x squared, and the mean over 1/x^3 has no finite tail.
     - Defect centres are clipped to the areaid.sc outline, which equals the placement boundary of every cell measured. The tail beyond the last diameter is A there times (x0 / x)^2, which is the cell area over 400 where every centre is critical at 20 x0. Where a layer is not yet covered at 20 x0, as the met1 of the kit's cells and of twinsite__a22oi_2, the list runs on in the same steps until it is.
     - tests/test_critical_area.py, test_defect_larger_than_the_cell (A_short at 20 um is the outline's 6.75 um2 and not more, and the tail is the outline over 400), test_list_runs_on_until_the_outline_is_covered and test_list_limit. The run prints each layer's tail share and last diameter.
   * - V4
     - medium
     - Parallel lines grow alike under any sizing, so a hand check of lines cannot see corners. At 2 x0 square sizing puts A_short of twinsite__a22oi_2's li1 11.6% and the octagon 2.1% above a 64-sided polygon.
     - Growth is the Minkowski sum with a regular 64-sided polygon, built from each net's boxes. A diagonal corner pair joins the hand checks, and a random-defect estimate must be met within three standard deviations.
     - tests/test_critical_area.py at commit c11bc7b: the line pairs and single lines within 1% of L x0^2 / s and L (2 x0 - s) (-0.33% at most), the diagonal corners within 1% of the lens of two circles (-0.65% and -0.45%, where square growth gives 1.8 times the lens), and test_random_defects on twinsite__a22oi_2 drawn afresh, 0.5 standard deviations from a million defects on li1 at 0.34 um and 0.3 on met1 at 0.28 um (one deviation is 0.29% and 0.68%).
   * - V5
     - medium
     - The li1 strip under each VGND rail is tied to met1 every 0.46 um and fed from both ends, yet counts as opens, 38% of twinsite__a22oi_2's li1 open figure and all of the kit a22oi_2's met1 open figure.
     - An open counts only where a chord across a piece leaves the net's needed terminals in more groups, traced through all of the net's pieces and cuts. The pins and rail ends of one net are joined outside the cell.
     - tests/test_critical_area.py, test_strip_tied_at_both_ends_cannot_open (an li1 strip with an mcon at each end under one met1 has no open figure, and the same strip under two met1 pads has one). The met1 open figure of every kit cell in reports/critical_area.md is 0.000.

Faults
------

Each fault of the design is a patch in tests/faults, planted by signoff's faults check in a copy of the project.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
     - still passes
   * - VGND rail mcon off the kit grid
     - rail_mcon_off_grid.patch
     - signoff abutment (ct.1_b), and drc, which places the cells beside the library's tap (mcon.2 and ct.2 at the cell sides)
     - lvs. The patch first moved the mcon of the VPWR pieces too, and twinsite__a22o_nand_4, whose script refuses a VPWR piece with one mcon, then failed to build, which the faults check does not count as a catch. It now moves only the mcon under the VGND rails, as its name says.
   * - A1 swapped with B1 in twinsite__a22oi_2
     - a1_swapped_with_b1.patch
     - signoff lvs of twinsite__a22oi_2 (the p devices of A1 and B1 are wired differently)
     -
   * - one li1 spacing of twinsite__a22oi_2 at the relaxed value less 5 nm (0.175 um)
     - li_spacing_relaxed_less_5nm.patch
     - ``make checks``: the relaxed deck reports li.3 at 175 nm in both rows and exits 1
     - drc and lvs: ``signoff run signoff/twinsite.toml --only drc,lvs`` on a copy with the patch applied and ``make layout`` passed drc (Magic and KLayout, no violation) and lvs (16 devices match)
   * - one cut of a two-cut node of twinsite__a22oi_2 left out (the lower-row VGND terminal at the left end)
     - one_of_two_cuts_removed.patch
     - ``make checks``: the cut counter reports the miss cuts:twinsite__a22oi_2:VGND/0.40,0.40 and exits 1, while the relaxed deck stays clean
     - drc and lvs: ``signoff run signoff/twinsite.toml --only drc,lvs`` on a copy of the project with the cut counter, the patch applied and ``make layout``, passed drc (Magic and KLayout) and lvs
   * - the n tap of twinsite__tapvpwrvgnd_2 without its cuts
     - ntap_cuts_removed.patch
     - signoff drc, which places every row cell between two taps: nwell.4 and LU.3 in every cell
     - lvs and the bench: ``signoff run signoff/twinsite.toml --only lvs,spec`` on a copy with the patch applied and ``make layout`` passed lvs and tap_supply_current
   * - VGND and VPWR of twinsite__tapvpwrvgnd_2 joined by an li1 bar
     - tap_supplies_shorted.patch
     - signoff lvs of the tap (the ports VGND and VPWR shorted). The bench's supply-current row errs rather than fails, because the extraction refuses the layout, and signoff's faults check counts only a change from pass to fail
     -
   * - the kit diode_2's 0.878 fF written as the DIODE capacitance of the built Liberty files
     - diode_kit_capacitance.patch
     - signoff spec, diode_capacitance_ratio (2.12 at tt and 2.38 at ss on a patched copy after ``make views``)
     - the other diode rows, which do not read the Liberty files
   * - A1 swapped with B1 in twinsite__o22ai_2
     - o22ai_a1_swapped_with_b1.patch
     - signoff lvs of twinsite__o22ai_2 (devices wired differently)
     - drc: ``signoff run signoff/twinsite.toml --only lvs,drc`` on a copy with the patch applied and ``make layout`` passed drc and failed lvs on this cell alone
   * - A3 swapped with B2 in twinsite__a32oi_2
     - a32oi_a3_swapped_with_b2.patch
     - signoff lvs of twinsite__a32oi_2 (the pfets drawn for A3 and B2 are wired differently, one between VPWR and the p node and the other between the p node and Y)
     - drc: ``signoff run signoff/twinsite.toml --only lvs`` and ``--only drc`` on a copy with the patch applied and ``make layout`` failed lvs on this cell alone (25 of 26 items passed) and passed drc
