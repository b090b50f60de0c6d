Routed block
============

blocks/andor_tree is a small AND-OR tree that proves the library in a block routed by OpenROAD-flow-scripts on the sky130hd platform. signoff's routed check reads the result (build/block/6_final.odb and 6_final.gds) and holds that the block uses every row cell as it is now drawn, and that its GDS passes Magic's and KLayout's DRC and LVS.

Tree
----

blocks/andor_tree/generate.py writes the structural netlist build/block/andor_tree.v from cells/cells.tsv and the schematics' port order, so a cell added to the table is in the block at its next build without an edit. Eight inputs pass a kit buffer and a flip-flop each. The first level holds every row cell twice, on the flip-flops' outputs in turn. The second level takes the first level's outputs four at a time, with the row cells in turn, and flip-flops and buffers take its outputs to the ports, so that every path of the tree runs from register to register. tests/test_block.py holds that every row cell of the table is in the tree twice or more, that a cell added to the table joins it, and that every inner net is driven and read.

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

The platform's tapcell places sky130_fd_sc_hd__tapvpwrvgnd_1 in the single rows every 14 um. A double-height cell stands in two single rows and so lies between the taps of both, and signoff's DRC of the block finds every row cell between taps. The library has no double-height tap yet (design:cell:twinsite__tapvpwrvgnd), so the double rows get none of their own.

``signoff run signoff/twinsite.toml --early`` refuses the placed block of this configuration ("--early takes a block's .odb, .def or synthesised .v file"), because the configuration is a cell library, so constraints and taps are judged only by the routed check after routing.

Power rails
-----------

The installed OpenROAD (26Q2) takes followpins from every row, the double rows too. With the double rows present, the platform's pdn.tcl would put VDD on the VGND rail that two single rows share at every second row boundary. blocks/andor_tree/rows_aside.tcl (PRE_PDN_TCL) therefore removes the twinsite rows before pdngen, keeping their name, site, origin, orientation, direction, count and spacing, and rows_back.tcl (POST_PDN_TCL) creates them again. Upstream OpenROAD handles rows of several heights in pdngen, and the two hooks go once the installed version does.

No other step of the flow had to be turned off. Global and detailed placement put every twinsite cell on a double row, but not always in the row's own orientation. In a synthesised design through the same flow, detailed placement left a twinsite cell R180, and the legalisation that follows CTS turned it to MX on an R0 row. Either is legal, because the cell's three rails are symmetric about its middle and its LEF says SYMMETRY X Y, so a cell flipped about either axis still puts VGND on the row's VGND rails and VPWR on its middle one.

Result
------

The figures below come from ``make block`` at the commit that adds this document. The flow took 80.7 s on 2 cores (``taskset -c 0,1 make block``), within the 8 minutes that CI allows it.

.. list-table::
   :header-rows: 1

   * - cell
     - instances
   * - twinsite__a22oi_min_2
     - 3
   * - twinsite__a22oi_2
     - 3
   * - twinsite__a22o_aoi_2
     - 2
   * - twinsite__a22o_nand_2
     - 2
   * - sky130_fd_sc_hd__dfxtp_1
     - 10
   * - sky130_fd_sc_hd__clkdlybuf4s50_1, the flow's port buffers
     - 10
   * - sky130_fd_sc_hd__clkbuf_4, clkbuf_8 (clock tree)
     - 3, 1
   * - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 33
   * - fill cells
     - 306

The floorplan's timing repair removed the tree's own input and output buffers, and the flow's port buffering put its own at the ports. Of the ten twinsite cells, six stand upright (R0) and four mirrored (MX), each on a double row of its own orientation. The worst setup slack at tt is 6.84 ns (6_finish.rpt of the flow), with no negative slack. signoff's routed check passed: every row cell used as now drawn, Magic and KLayout DRC with no violation, and LVS with 530 devices matching.
