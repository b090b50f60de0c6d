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

The platform's tapcell (``-distance 14``) places sky130_fd_sc_hd__tapvpwrvgnd_1 in the single rows only. In each single row the kit taps are 27.6 um apart, and neighbouring rows are staggered by 13.8 um, so that in the area of a double row there is a kit tap 13.8, 27.6 and 41.4 um from the row's start.

blocks/andor_tree/taps.tcl (POST_TAPCELL_TCL) places the library's twinsite__tapvpwrvgnd_2 in every double row. The first tap is placed at the row's start, and every further one 28 sites (12.88 um) to the right of the one before, until the row's end is within 14 um of the last tap. A tap that would overlap an instance already placed, in practice a kit tap, is moved right by whole sites until it is clear. The step is one tap width (two sites) short of 30 sites (13.8 um), the most whole sites within 14 um, so that a tap has room to move past a kit tap and still stay within 14 um of the one before it. Distances are taken between the taps' left edges, and from the row's start to the first tap and from the last tap to the row's end. The taps are FIRM, take the orientation of their row and are named TAP_TWINSITE_<row>_<n> (TAP_TWINSITE_ROW_3_0). The script stops the flow with an error when a tap cannot be placed within 14 um of the one before it (or of the row's start) without overlap, when the row ends first, when the block has no double row, and when the tap's LEF has not been read or does not have the height of the site.

The taps are not dont_touch, so the platform's pdn.tcl joins their VPWR pins to VDD and their VGND pins to VSS with global_connect, like the kit taps. They are placed before rows_aside.tcl sets the double rows aside (see Power rails), and they keep their places while the rows are away. A double-height cell stands in two single rows and in one double row, so it lies between the kit taps of the single rows and the library's taps of its double row, and signoff's DRC of the block finds every row cell between taps.

tests/test_block.py runs the script in OpenROAD on a probe block of one double row. It holds that the taps keep clear of kit taps placed as in the block, that a blocked tap moves right as far as 13.8 um from the one before, that a move to 14.26 um fails, at the first tap as at a later one, that a row of 30 sites (13.8 um) takes one tap and a row of 31 sites (14.26 um) two, and that a missing or wrongly sized tap master and a block without a double row fail.

``signoff run signoff/twinsite.toml --early`` refuses the placed block of this configuration ("--early takes a block's .odb, .def or synthesised .v file"), because the configuration is a cell library, so constraints and taps are judged only by the routed check after routing.

Power rails
-----------

The installed OpenROAD (26Q2) takes followpins from every row, the double rows too. With the double rows present, the platform's pdn.tcl would put VDD on the VGND rail that two single rows share at every second row boundary. blocks/andor_tree/rows_aside.tcl (PRE_PDN_TCL) therefore removes the twinsite rows before pdngen, keeping their name, site, origin, orientation, direction, count and spacing, and rows_back.tcl (POST_PDN_TCL) creates them again. Upstream OpenROAD handles rows of several heights in pdngen, and the two hooks go once the installed version does.

No other step of the flow had to be turned off. Global and detailed placement put every twinsite cell on a double row, but not always in the row's own orientation. In a synthesised design through the same flow, detailed placement left a twinsite cell R180, and the legalisation that follows CTS turned it to MX on an R0 row. Either is legal, because the cell's three rails are symmetric about its middle and its LEF says SYMMETRY X Y, so a cell flipped about either axis still puts VGND on the row's VGND rails and VPWR on its middle one.

Result
------

The figures below come from ``taskset -c 2,3 make block`` with the Liberty, GDS and netlist already built, which took 80.5 s on those 2 cores, within the 8 minutes that CI allows it. The elapsed times in the logs of the flow's steps add up to 51.4 s, and the rest depends on the load of the machine.

.. list-table::
   :header-rows: 1

   * - cell
     - instances
   * - twinsite__a22oi_min_2, twinsite__a22oi_2, twinsite__a22oi_4
     - 3 each
   * - twinsite__a22o_aoi_2
     - 3
   * - twinsite__a22o_aoi_4, twinsite__a22o_nand_2, twinsite__a22o_nand_4
     - 2 each
   * - twinsite__diode_2, on q[0]
     - 1
   * - sky130_fd_sc_hd__dfxtp_1
     - 12
   * - sky130_fd_sc_hd__clkdlybuf4s50_1, the flow's port buffers
     - 12
   * - sky130_fd_sc_hd__clkbuf_4 (clock tree)
     - 3
   * - twinsite__tapvpwrvgnd_2, 4 in each of the 10 double rows
     - 40
   * - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 33
   * - fill cells
     - 282

The floorplan's timing repair removed the tree's own input and output buffers, and the flow's port buffering put its own at the ports. Of the 19 twinsite row cells other than taps, nine stand upright (R0) and ten mirrored (MX), each on a double row of its own orientation. The diode kept its place in the netlist through every step, dont_touch, with DIODE on q[0], VPWR and VPB on VDD and VGND and VNB on VSS. None of the library's taps had to move past a kit tap, so in every double row they start at the row's start and are 12.88 um apart, and the last one is 11.04 um from the row's end. Every one of them has VPWR on VDD and VGND on VSS in 6_final.odb. The worst setup slack at tt is 6.82 ns (6_finish.rpt of the flow), with no negative slack. ``signoff run signoff/twinsite.toml --only routed`` passed: every row cell used as now drawn, the tap and the diode included, Magic and KLayout DRC with no violation, and LVS with 812 devices matching.
