Routed block
============

blocks/andor_tree is a small AND-OR tree that proves the library in a block routed by OpenROAD-flow-scripts on the sky130hd platform. signoff's routed check reads the result (build/block/6_final.odb and 6_final.gds) and holds that the block uses every row cell as it is now drawn, and that its GDS passes Magic's and KLayout's DRC and LVS.

Tree
----

blocks/andor_tree/generate.py writes the structural netlist build/block/andor_tree.v from cells/cells.tsv and the schematics' port order, so a cell added to the table is in the block at its next build without an edit. Eight inputs pass a kit buffer and a flip-flop each. The first level holds every cell with a function twice, on the flip-flops' outputs in turn. The second level takes the first level's outputs four at a time, with the same cells in turn, and flip-flops and buffers take its outputs to the ports, so that every path of the tree runs from register to register.

A cell whose topology is "antenna diode" (twinsite__diode_2) is placed once on an input net of the tree, the first on q[0], the flip-flop output that the first cell of the tree reads, and any further one on the next flip-flop output. Its one signal pin is read from its schematic. The instance carries a keep attribute, because a cell without an output is otherwise removed by synthesis as logic that drives nothing. Any other cell with an empty function column (the well tap) is left out of the netlist and placed as a tap (see Taps).

tests/test_block.py holds that every cell with a function is in the tree twice or more, that the diode sits with its keep attribute on a net that the tree's first level reads, that a second diode takes the next net, that a table without a diode still gives the tree, that any other cell without a function is not instantiated, that a cell added to the table joins it, and that every inner net is driven and read. A missing table, or one with an empty body, a missing column (cell, function or topology), a row of the wrong column count, a row with no cell name, a function that names no output or a diode row with a function stops the generator with an error, and so does a diode whose schematic is missing or has no signal pin or two.

The netlist is taken as synthesised (SYNTH_NETLIST_FILES). The twinsite instances are dont_touch from the floorplan on (blocks/andor_tree/keep.tcl), because the resizer could otherwise swap them for a kit cell of the same function. OpenROAD's global_connect leaves dont_touch instances alone, so the same script joins their VPWR and VPB pins to VDD and their VGND and VNB pins to VSS first.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - die
     - 60.72 by 65.28 um
   * - core
     - 5.52, 5.44 to 55.2, 59.84 um: 20 single rows and 10 double rows
   * - clock
     - clk, 10 ns (blocks/andor_tree/andor_tree.sdc)
   * - placement density
     - 0.45
   * - seed
     - OR_SEED = 42
   * - views
     - the site LEF first, then the cells' LEF (lef/), the typical Liberty (lib/), the GDS of the built cells
   * - sites
     - ADDITIONAL_SITES = twinsite

Taps
----

The platform's tapcell (``-distance 14``) places sky130_fd_sc_hd__tapvpwrvgnd_1 (0.46 by 2.72 um) in the single rows only. In each inner single row the kit taps are 27.6 um apart, and neighbouring rows are staggered by 13.8 um. In the block the lower single row of a double row has kit taps 13.8 and 41.4 um from the row's start and the upper one a kit tap at 27.6 um, and the first and last single rows of the core have all three. A twinsite cell lies in the wells of the two single rows that its double row covers, so the kit taps of those rows tie its wells too, and the library's twinsite__tapvpwrvgnd_2 (0.92 by 5.44 um) is needed only where they are out of reach.

A point of a row is within the tap distance of a tap when the horizontal gap between the point and the tap's extent is at most 14 um, the platform's distance. For a point at x and a tap from l to r that gap is max(l - x, x - r, 0). A point of a double row is covered when it is within the tap distance of a kit tap in each of the single rows that the double row covers, or of a twinsite tap in the double row itself. The single rows of a double row are the other rows whose y range lies inside its own, and a kit tap belongs to the single row whose box holds its own. A kit tap reaches no farther than the ends of its single row, because the wells end there, and a double row whose single rows leave part of its height open is not covered by kit taps at all.

The rule is stricter than the wells need. The n-well in the middle of a double row is tied by the kit taps of either single row, and the p-well under each VGND rail also by those of the single row beyond the rail. The rule counts only the double row's own single rows, both of them, so that it needs no neighbour and holds at the core's edges.

blocks/andor_tree/taps.tcl (POST_TAPCELL_TCL) takes the kit taps from the database, as the placed instances of the platform's TAP_CELL_NAME, and finds the stretches of each double row that are not covered. It covers them from the left. Each tap is placed on the rightmost site that keeps the first open point within the tap distance, so that it reaches as far right as it can. A tap that would overlap an instance already placed, in practice a kit tap, moves left by whole sites for as long as it still reaches that point. The next open point lies just beyond 14 um to the right of the tap. When no double row needs a tap, one is placed on the first free site of the lowest double row, because signoff's routed check needs every row cell in the block. The taps are FIRM, take the orientation of their row and are named TAP_TWINSITE_<row>_<n> (TAP_TWINSITE_ROW_3_0).

The script stops the flow with an error in these cases:

* TAP_CELL_NAME is not set, or names no master that has been read
* the tap's LEF has not been read, or does not have the height of the site
* the block has no double row
* no free site within the tap distance of an open point is left (the row being narrower than the tap included)
* a block whose double rows are all covered has no free place for its one tap

In the block, each double row but the top one has two open stretches, up to 13.6 um from the row's start and from 42.06 um to its end at 49.68 um. The first takes a twinsite tap at 12.88 um, one tap width left of the kit tap at 13.8 um, and the second one at 48.76 um, at the row's end. The top double row is covered by the three kit taps of the core's last single row and the two of the row below it.

The taps are not dont_touch, so the platform's pdn.tcl joins their VPWR pins to VDD and their VGND pins to VSS with global_connect, like the kit taps. They are placed before rows_aside.tcl sets the double rows aside (see Power rails), and they keep their places while the rows are away. Magic's full rules in signoff's routed check hold the latch-up distances of the kit (LU.2 and LU.3, n-diffusion within 15 um of a p-tap and p-diffusion within 15 um of an n-tap), so the routed check judges whether the taps are enough.

tests/test_block.py runs the script in OpenROAD on a probe block of one or two double rows, each over two single rows, with kit taps and fill cells as obstacles in either single row. It holds these cases:

* with the kit taps placed as in the block, a double row takes taps at 12.88 um and at its end, upright on an R0 row and mirrored on an MX row, and every point of the row is covered
* a double row covered in both single rows takes no tap while the double row above it takes its own, and a block covered everywhere takes exactly one tap, on the first free site of its lowest double row
* a kit tap missing at 41.4 um gives a tap at the row's end, and one missing at 13.8 um a tap at 12.88 um, whether the lower or the upper single row lacks it
* kit taps in both single rows exactly 14 um from the row's start or end cover that end, and 5 nm or one site farther they do not
* a double row without kit taps, or without single rows, takes one tap up to 62 sites (28.52 um) and two from 63 sites
* a blocked tap moves left past kit taps and fill cells in either single row, whichever is listed first, and a place that can only be found farther than 14 um from the open point fails, at the first tap as at a later one
* a missing or wrongly sized tap master, a missing or empty TAP_CELL_NAME, a kit tap master that has not been read, a row narrower than the tap, a block without a double row and a covered block with no free place all fail

A separate function of the tests finds the open points of a row on its own from the kit taps and the placed taps, and every case that places taps holds that there are none.

``signoff run signoff/twinsite.toml --early`` refuses the placed block of this configuration ("--early takes a block's .odb, .def or synthesised .v file"), because the configuration is a cell library, so constraints and taps are judged only by the routed check after routing.

Power rails
-----------

The installed OpenROAD (26Q2) takes followpins from every row, the double rows too. With the double rows present, the platform's pdn.tcl would put VDD on the VGND rail that two single rows share at every second row boundary. blocks/andor_tree/rows_aside.tcl (PRE_PDN_TCL) therefore removes the twinsite rows before pdngen, keeping their name, site, origin, orientation, direction, count and spacing, and rows_back.tcl (POST_PDN_TCL) creates them again. Upstream OpenROAD handles rows of several heights in pdngen, and the two hooks go once the installed version does.

No other step of the flow had to be turned off. Global and detailed placement put every twinsite cell on a double row, but not always in the row's own orientation. In a synthesised design through the same flow, detailed placement left a twinsite cell R180, and the legalisation that follows CTS turned it to MX on an R0 row. Either is legal, because the cell's three rails are symmetric about its middle and its LEF says SYMMETRY X Y, so a cell flipped about either axis still puts VGND on the row's VGND rails and VPWR on its middle one.

Result
------

The old rule is that of commit 93431f8, which placed a twinsite tap every 12.88 um in every double row, and its figures come from a run at that commit with ``taskset -c 2,3 make -o build/lib/twinsite__tt_025C_1v80.lib -o build/lib/twinsite__ss_100C_1v60.lib block``, with the GDS already built and build/lib holding copies of the committed Liberty files, which ``-o`` keeps make from characterising again. The new rule's figures come from ``taskset -c 2,3 make block`` at commit eafaf61 with the taps.tcl described above, which was committed after it, and whose cell LEFs carry their mcon (see Contact cuts in the LEF), with the Liberty files, GDS and netlist already built. A run with the new rule and the LEFs of commit 93431f8, without their mcon, gave the same instances, places and taps. The areas are the masters' LEF sizes counted over the instances of 6_final.odb, and the cell area is that of every instance but the fill cells.

.. list-table::
   :header-rows: 1

   * - rule
     - twinsite__tapvpwrvgnd_2
     - sky130_fd_sc_hd__tapvpwrvgnd_1
     - tap area (um2)
     - cell area (um2)
   * - old, every double row
     - 40, 200.19 um2
     - 33, 41.29 um2
     - 241.48
     - 1096.05
   * - new, out of reach of the kit taps only
     - 18, 90.09 um2
     - 33, 41.29 um2
     - 131.38
     - 972.18

The library's taps take 18.3 % of the cell area under the old rule and 9.3 % under the new one.

The tree has grown since by the a22oi_ad cells and the three-input cells, and the figures below come from ``taskset -c 4,5 make block`` at commit 5889ae0, with the Liberty files and GDS already built and other builds running on the machine. The elapsed times in the logs of the flow's steps add up to 97.1 s. The taps are the same 18 and 33, and the cell area is 1415.11 um2.

.. list-table::
   :header-rows: 1

   * - cell
     - instances
   * - twinsite__a22oi_min_2, twinsite__a22oi_2, twinsite__a22oi_4, twinsite__a22oi_ad_2, twinsite__a22oi_ad_4, twinsite__o22ai_2, twinsite__a32oi_2
     - 3 each
   * - twinsite__a22o_aoi_2, twinsite__a22o_aoi_4, twinsite__a22o_nand_2, twinsite__a22o_nand_4, twinsite__a32o_aoi_2, twinsite__a32o_nand_2
     - 2 each
   * - twinsite__diode_2, on q[0]
     - 1
   * - sky130_fd_sc_hd__dfxtp_1
     - 15
   * - sky130_fd_sc_hd__clkdlybuf4s50_1, the flow's port buffers
     - 15
   * - sky130_fd_sc_hd__clkbuf_4 and sky130_fd_sc_hd__clkinv_2 (clock tree)
     - 3 and 1
   * - twinsite__tapvpwrvgnd_2, two in each double row but the top one
     - 18
   * - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 33
   * - fill cells
     - 265

The flow removed the tree's own 15 input and output buffers and put 15 of its own at the ports. Of the 34 twinsite row cells other than taps, 17 stand upright (R0) and 17 mirrored (MX), each on a double row of its own orientation. The diode kept its place in the netlist through every step, dont_touch, with DIODE on q[0], VPWR and VPB on VDD and VGND and VNB on VSS. The library's taps stand at 12.88 and 48.76 um from the start of each double row but the top one, FIRM, with VPWR on VDD and VGND on VSS in 6_final.odb. The worst setup slack at tt is 6.79 ns (6_finish.rpt of the flow), with no negative slack. ``signoff run signoff/twinsite.toml --only routed`` passed on this block with 18 of 18 items: every row cell used as now drawn, the tap and the diode included, Magic and KLayout DRC with no violation, and LVS with 1249 devices matching.

Use in an ORFS design
---------------------

A design adds the library to the sky130hd platform through the variables for additional views and sites, and through four hook scripts. The values below are those of blocks/andor_tree/config.mk, where TWINSITE is the library's root.

.. list-table::
   :header-rows: 1

   * - variable
     - value
     - reason
   * - ADDITIONAL_LEFS
     - lef/twinsite_site.lef first, then every lef/twinsite__*.lef
     - every cell LEF names SITE twinsite, which must be defined before the cell is read
   * - ADDITIONAL_LIBS
     - lib/twinsite__tt_025C_1v80.lib
     - timing for synthesis, the resizer and STA
   * - ADDITIONAL_GDS
     - build/gds/twinsite__*.gds
     - the layouts that the final merge puts in place of the abstracts
   * - ADDITIONAL_SITES
     - twinsite
     - the floorplan makes double rows of this site beside the single rows

.. list-table::
   :header-rows: 1

   * - hook
     - script
     - reason
   * - PRE_FLOORPLAN_TCL
     - blocks/andor_tree/keep.tcl
     - makes every twinsite instance dont_touch, so that the resizer does not swap it for a kit cell of the same function, and joins its VPWR and VPB pins to VDD and its VGND and VNB pins to VSS, because global_connect skips dont_touch instances
   * - POST_TAPCELL_TCL
     - blocks/andor_tree/taps.tcl
     - places twinsite taps where the kit taps do not reach (see Taps)
   * - PRE_PDN_TCL, POST_PDN_TCL
     - blocks/andor_tree/rows_aside.tcl, blocks/andor_tree/rows_back.tcl
     - the installed OpenROAD takes followpins from every row, so the double rows sit out pdngen (see Power rails)

The scripts take no arguments. They read the platform's supply nets (VDD, VSS) and tap (TAP_CELL_NAME), so a design can name them where they are.

Synthesis and the resizer may still map an AND-OR function to the kit's cell where a twinsite cell is wanted. A design keeps the kit's cells of the library's functions out by listing them in DONT_USE_CELLS in its own config.mk:

::

    export DONT_USE_CELLS = sky130_fd_sc_hd__a22oi_* sky130_fd_sc_hd__a22o_* sky130_fd_sc_hd__o22ai_*

ORFS reads the design's configuration before the platform's, and the sky130hd platform adds its own list (probe and lpflow cells) with ``+=``, so both lists hold (Variables for the OpenROAD Flow Scripts, Variables in alphabetic order, DONT_USE_CELLS). The installed flow's scripts hand the list to Yosys, whose abc takes glob patterns, and to set_dont_use in global placement, resizing, CTS and global routing, but not to the floorplan's timing repair, which is one more reason for keep.tcl's dont_touch from the floorplan on. The AND-OR tree does not set it, because its netlist is structural and taken as synthesised.

dont_touch has a cost in buffers. At review, a routed design other than this block kept 65 buffers on the nets of twinsite pins that the resizer would have removed without it. That figure was found by routing that design and was not measured here.

Contact cuts in the LEF
~~~~~~~~~~~~~~~~~~~~~~~

Every mcon of a cell is in its LEF as an obstruction on the mcon layer of the platform's technology LEF, as the platform's merged LEF of sky130_fd_sc_hd carries the kit cells' mcon. The cuts were added after a finding at review. In a design routed through ORFS with twinsite__o22ai_2 in place of the kit's o22ai_1, detailed routing put an li1-to-met1 via on the li1 of pin Y right beside the mcon under the cell's own Y strap, which the LEF did not show. The two cuts abutted and merged into one mcon of 0.17 by 0.34 um, which the kit's KLayout deck reports as ct.1_b (an mcon longer than 0.17 um), while the router's own DRC of the route was clean. Pin Y's li1 reaches past its met1, which leaves access points next to hidden cuts, and every cell with met1 on an output had the same exposure. A PRE_DETAIL_ROUTE_TCL hook that added the cells' mcon as obstructions removed the error there with the route DRC still at 0. Now that the LEF carries the cuts, the router keeps its own vias at the cut spacing from them and no hook is needed. The AND-OR tree routes with them with no violation in the router's DRC, and signoff's lef and routed checks pass (see Result).
