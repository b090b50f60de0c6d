Comparison
==========

compare/ measures what the yield-first layout costs. It simulates the central cells beside the kit's cells of the same function and drive after the same extraction, and writes reports/comparison.md and the plot reports/comparison.svg. The report sets no target.

The cells are compared in families. A family holds the twinsite cells of one function and drive and the kit cell of that function and drive, so that a _4 cell is never set against a _2 kit cell, which would book drive strength as a cost of the layout. The families are rows of FAMILIES in compare/bench.py, and a new function or drive joins by adding a row.

.. list-table::
   :header-rows: 1

   * - family
     - function
     - cells
     - kit cell
   * - a22oi
     - Y = !((A1 & A2) | (B1 & B2))
     - twinsite__a22oi_min_2, twinsite__a22oi_2, twinsite__a22oi_ad_2, twinsite__a22oi_2 with twinsite__diode_2 on each input
     - sky130_fd_sc_hd__a22oi_2
   * - a22oi_4
     - Y = !((A1 & A2) | (B1 & B2))
     - twinsite__a22oi_4, twinsite__a22oi_ad_4, twinsite__a22oi_4 with twinsite__diode_2 on each input
     - sky130_fd_sc_hd__a22oi_4
   * - a22o
     - X = (A1 & A2) | (B1 & B2)
     - twinsite__a22o_nand_2, twinsite__a22o_aoi_2
     - sky130_fd_sc_hd__a22o_2
   * - a22o_4
     - X = (A1 & A2) | (B1 & B2)
     - twinsite__a22o_nand_4, twinsite__a22o_aoi_4
     - sky130_fd_sc_hd__a22o_4
   * - o22ai
     - Y = !((A1 | A2) & (B1 | B2))
     - twinsite__o22ai_2
     - sky130_fd_sc_hd__o22ai_2
   * - a32oi
     - Y = !((A1 & A2 & A3) | (B1 & B2))
     - twinsite__a32oi_2
     - sky130_fd_sc_hd__a32oi_2
   * - a32o
     - X = (A1 & A2 & A3) | (B1 & B2)
     - twinsite__a32o_nand_2, twinsite__a32o_aoi_2
     - sky130_fd_sc_hd__a32o_2

A family's kit cell must be extracted and counted too, so it is listed in KIT_CELLS of the Makefile and of checks/cuts.py, and it needs a row in reports/cuts.md. tests/test_compare.py holds both lists against the families.

The antenna diode has no function, so it is compared in a pair of its own (see Antenna diode), set beside sky130_fd_sc_hd__diode_2. Its report gives no share of redundant cuts, so the kit's diode_2 is in KIT_CELLS of the Makefile only.

Benches
-------

Every cell is the netlist of ``signoff extract signoff/twinsite.toml``, the kit cells too (one make rule for the netlists of KIT_CELLS), so the library and the kit pass through the same Magic extraction. Each family has its own ngspice process with one thread, which loads a circuit for each corner of signoff/twinsite.toml (tt, ss and ff), each with the family's cells on supplies of their own, and runs them in turn (``source`` of each circuit in one control section). The processes run one after the other, and every deck is written before the first of them starts, so a missing netlist or kit cell stops the run before any simulation. The models are included file by file from the corner's section, and the [spice] options of signoff/twinsite.toml apply.

Each circuit binds a cell's nodes by the names on its .subckt line, never by position, so a netlist whose ports come in another order is wired the same (design review R8).

Each family runs at the slew and loads of its own kit cell's Liberty tables at the corner, read from the kit's library (index_1 and index_2 of the cell's cell_rise tables). The slew is the fourth point of index_1. The fanout load is the point of index_2 that lies nearest, as a ratio, to four times the kit cell's A1 capacitance, and the large load is the last point. The plot corner, tt, runs every load of the grid, and ss and ff run the fanout and the large load only. A kit cell that is missing from the kit's library, or has no cell_rise table or A1 capacitance of its own, stops the comparison.

.. list-table::
   :header-rows: 1

   * - family
     - corner
     - input slew, 20 to 80 percent
     - A1 capacitance of the kit cell
     - fanout load
     - large load
   * - a22oi
     - tt
     - 0.122 ns
     - 4.262 fF
     - 24.4 fF
     - 170.3 fF
   * - a22oi
     - ss
     - 0.224 ns
     - 4.305 fF
     - 13.6 fF
     - 367.7 fF
   * - a22oi_4
     - tt
     - 0.122 ns
     - 8.310 fF
     - 35.1 fF
     - 293.9 fF
   * - a22oi_4
     - ss
     - 0.224 ns
     - 8.387 fF
     - 58.1 fF
     - 626.4 fF
   * - a22o
     - tt
     - 0.122 ns
     - 2.335 fF
     - 12.3 fF
     - 301.2 fF
   * - a22o
     - ss
     - 0.224 ns
     - 2.364 fF
     - 5.4 fF
     - 636.3 fF
   * - a22o_4
     - tt
     - 0.122 ns
     - 4.332 fF
     - 16.7 fF
     - 556.7 fF
   * - a22o_4
     - ss
     - 0.224 ns
     - 4.389 fF
     - 24.5 fF
     - 1199.4 fF
   * - o22ai
     - tt
     - 0.122 ns
     - 4.367 fF
     - 21.1 fF
     - 137.3 fF
   * - o22ai
     - ss
     - 0.224 ns
     - 4.397 fF
     - 12.1 fF
     - 291.5 fF

The input is a straight ramp whose 20 to 80 percent time is the slew above.

For every input, input edge and sensitising state of the other inputs, one transient runs all cells of the family at once. It lasts 2 ns plus 50 ns per pF of load, long enough for the slowest output and the inner nodes to settle, with steps of at most a 500th of it. For each input and edge the state with the largest delay is kept, and its one-point checks read the Liberty tables of that state (char writes one timing group per sensitising state).

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - worst delay, output rise
     - the largest 50 to 50 percent delay of the arcs whose output rises, with its arc (input pin and input edge)
   * - worst delay, output fall
     - the same over the arcs whose output falls
   * - output slew
     - 20 to 80 percent time of the output of each of these two arcs
   * - worst delay, both output edges
     - the larger of the two delays, shown without a slew
   * - energy per output rise, per output fall
     - charge from the cell's VPWR over the run times VDD, the load's charge included, as a mean over the arcs whose output rises or falls
   * - leakage
     - the power that VPWR and the input sources deliver at an operating point in each input state, as a mean over the states
   * - input capacitance
     - the input source's charge over the swing at the fanout load under the first sensitising state, mean of both edges
   * - area
     - width times height of the LEF
   * - nodes with two cuts or more
     - the share that checks/cuts.py counts (doc/cuts.rst)
   * - mean critical area, shorts and opens
     - the total of the cell's row in reports/critical_area.md (doc/critical_area.rst), which ``make checks`` holds equal to the estimate just made, set beside the area so that what the relaxed spacings buy stands next to what they cost

Delay and output slew are given at the fanout load and at the large load. Each ratio is taken to the family's kit cell, and for delay and output slew only between arcs of the same output edge. A rising output is driven by the pull-up and a falling one by the pull-down, so a rising slew set against the kit's falling slew describes no arc of either cell. Only the worst delay over both edges is set against the kit's worst over both edges, whatever their edges.

One-point checks
----------------

Every kind of figure that signoff does not simulate again is held at one point against a hand calculation or a second simulation, for each twinsite cell of each family at every corner, at that family's fanout and large loads. A plain cell with diode cells beside it is not in lib/ and has no checks of its own, because each of its figures is of a kind that the checks hold on the other cells. A check that misses makes ``make compare`` fail, and so does a cell that lib/ does not hold.

.. list-table::
   :header-rows: 1

   * - figure
     - held against
     - bound
   * - energy per output rise, fanout load
     - C·VDD² plus the rise_power of the same arc, slew and load, read from lib/ through its own unit statements
     - 10%
   * - energy per output fall, fanout load
     - the fall_power of the same arc, slew and load alone
     - 10%
   * - energy per output rise, large load
     - C·VDD²
     - 25%
   * - energy per output fall, large load
     - a tenth of C·VDD²
     - below
   * - worst delay of each output edge, fanout load
     - cell_rise or cell_fall of its arc at the same slew and load
     - 5% or 2 ps
   * - output slew of that arc
     - rise_transition or fall_transition of the same arc, slew and load
     - 5% or 2 ps
   * - leakage, mean of the input states
     - cell_leakage_power, read through the file's leakage_power_unit
     - 10%
   * - area
     - the Liberty area
     - 0.1%
   * - input capacitance of each pin
     - the Liberty pin capacitance
     - 20%

Each cell is characterised on the grid of its family's kit cell (doc/characterisation.rst), so the checks read its tables at points of index_1 and index_2, never between them. A slew or load that is not a point of the table fails the check.

The supply delivers no load charge on a fall, so the fall energy is held against internal energy alone and, at the large load, below a tenth of C·VDD², which a swapped edge would break (design review T3). At the small load internal energy is a sizeable part of the rise energy, so a factor of 2 in it also fails (design review R10).

Antenna diodes inside a cell
----------------------------

twinsite__a22oi_ad_2 and twinsite__a22oi_ad_4 carry an antenna diode on each input inside the cell. Each is set in its family beside the plain cell of the same drive with a separate twinsite__diode_2 on each input, as a designer would place them, so that the report answers whether a diode inside the cell costs less than one placed beside it. That cell is a row of BESIDE in compare/bench.py. Its circuit is a subcircuit of the plain cell and one diode cell on each input, with the diode's DIODE joined to that input and its supplies to the cell's, built from the extracted netlists of both cells, so its delay, energy, leakage and input capacitance come from the same runs as every other cell's and include the diodes. Its area is the plain cell's LEF area and that of one diode cell per input together, and its share of nodes with two cuts or more is counted over the nodes of all of them.

After the families, a table per cell and corner sets the cell with its diodes inside against the plain cell with its diode cells, at the fanout and large loads of the family's grid, with their ratio:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - area
     - as in the family tables
   * - input capacitance of each pin
     - the input source's charge over the swing, which includes the charge into the pin's diode
   * - worst delay per output edge, energy per output edge
     - as in the family tables, at the fanout and the large load
   * - leakage
     - as in the family tables, the diodes' reverse current included

tests/test_compare.py holds the subcircuit on stand-in netlists (each netlist included once, one diode on each input, the instance wired by name), and its leakage with 10 GOhm from VPWR in the cell and 1 GOhm from DIODE to VNB in each diode, which must add the power of one resistor for each high input in every state. It refuses a diode netlist with other than one signal pin and a missing netlist, holds the area against its sum, the share of redundant nodes against counts in both orders, and the table's ratio in both orders.

Antenna diode
-------------

The pairs are rows of PAIRS in compare/diode.py, today twinsite__diode_2 beside sky130_fd_sc_hd__diode_2. Both cells are the netlists of ``signoff extract``, bound by the names on their .subckt lines, and one ngspice process loads the circuit of each corner in turn, as for a family.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - area
     - width times height of the LEF (lef/ for twinsite, the kit's LEF for the kit)
   * - junction area
     - the sum of the area parameters of the cell's diodes in its schematic, cells/CELL.spice or the kit's netlist, both of which write the area 1e12 times its value in um2
   * - capacitance at DIODE
     - the charge that the DIODE source delivers while it ramps from 0 to VDD in 1 ns, counted to 2.1 ns, over VDD
   * - forward current
     - the current into DIODE at an operating point with DIODE at -0.5 V, VNB and VGND at 0
   * - reverse current
     - the current out of DIODE at an operating point with DIODE at VDD

ngspice puts gmin across every junction, 1e-15 S from the [spice] options, so gmin times VDD per junction of each reverse current is the simulator's. The report states that share under each table. At tt it is about half of both cells' reverse current, and at ss under a thousandth.

Each figure is held at one point:

.. list-table::
   :header-rows: 1

   * - figure
     - held against
     - bound
   * - junction area, each cell
     - the sum of the area parameters in the extracted netlist, which Magic measures from the layout
     - 1%
   * - forward and reverse current, each cell at tt
     - the diode bench (benches/diode.sp) on the same netlist, run as signoff runs it, a second simulation
     - 5%
   * - capacitance at DIODE, twinsite__diode_2 at every corner
     - the DIODE capacitance of lib/
     - 20%
   * - capacitance at DIODE, the kit's diode_2 at every corner
     - the DIODE capacitance of the kit's own Liberty file
     - 20%
   * - area, twinsite__diode_2 at every corner
     - the Liberty area
     - 0.1%

The diode bench binds its instance by position, so the comparison refuses a cell whose ports are not DIODE VGND VNB VPB VPWR in that order. The kit's own Liberty capacitance (0.878 fF at tt, 0.981 fF at ss, 0.788 fF at ff) lies 9 to 10% below what the extracted kit cell gives here at tt and ss. A missing netlist of either cell, or a missing diode bench, stops the comparison before the first diode run.

Report
------

Each family has one table per corner, headed with the family, its function and its kit cell, and a line giving the slew and loads that the family ran at. The ratios of a table are to that family's kit cell. A table at tt then sets the NAND-NAND cell of two inputs (twinsite__a22o_nand_2 against the kit's a22o_2) beside that of three (twinsite__a32o_nand_2 against the kit's a32o_2) in area and in energy per output edge at the fanout load, and says whether the penalty grows or shrinks from two inputs to three. The tables of the cells with their diodes inside follow, and then the diode pairs, one table per pair and corner, with their ratios to the kit's diode.

The plot shows the worst delay of each output edge against load at tt, one panel per family, each on a logarithmic axis of its own kit cell's loads. Each cell has a colour within its panel, with a solid line for an output rise and a dashed line for an output fall. No curve takes the larger of the two edges, and none spans two families.

``make compare`` runs the benches and the checks, and fails where reports/comparison.md differs from the report just made, apart from its first line, which names the commit it was made at. ``make comparison`` copies the new report and plot to reports/ from a clean tree. tests/test_compare.py holds the parser against missing, garbled and failed ngspice output, the worst arc and the worst arc of one output edge against unequal delays in both orders, a missing netlist, and the binding of a netlist whose ports come in another order. It holds the family table (one drive per family, each kit cell extracted and counted), the grids read for each family's own kit cell at tt and ss, two made-up kit cells whose grids must not be shared, a kit cell missing from the kit's library, one without a table or A1 capacitance of its own, and one run stopped by a missing kit cell before any simulation. The fanout point is held against unequal distances in both orders, and against a case where the nearest load as a ratio is not the nearest as a difference. The Liberty tables are read at their points, between them and just outside index_2 and index_1.

For the diode it holds the rows and ratios of the pair's table in both orders, the gmin share under it, a run on linear stand-ins whose currents and capacitance follow from their elements (1 GOhm and 2 or 1 fF) in both the comparison's circuit and the diode bench, a missing kit netlist that stops the run before any simulation, ports in another order than the bench's, a port that is neither a supply nor DIODE, garbled, repeated, missing and failed output, figures of the wrong sign, schematics without the cell, a diode or its area, and each one-point check just inside and just past its bound on both sides, with the diode or its pin missing from lib/. It also holds the report on made-up arcs where the cell's worst arc rises and the kit's falls, and the reverse, whose ratios must come out per output edge, one table per family and corner with that family's loads only, and the plot's panel per family on its own grid with separate rise and fall curves. The checks are held to each family's own fanout load, against a library that holds every value doubled at the other family's load, and a cell missing from lib/ must fail. The delay and slew checks are held just inside and just past 5% and 2 ps on each edge, against the other edge's table, with a swapped arc and with a missing table, and the leakage check just inside and past 10% in both directions and with the wrong unit.
