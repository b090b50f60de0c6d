Comparison
==========

compare/ measures what the yield-first layout costs. It simulates the central cells beside the kit's cells of the same function after the same extraction, and writes reports/comparison.md and the plot reports/comparison.svg. The report sets no target.

.. list-table::
   :header-rows: 1

   * - function
     - cells
     - kit cell
   * - a22oi, Y = !((A1 & A2) | (B1 & B2))
     - twinsite__a22oi_min_2, twinsite__a22oi_2
     - sky130_fd_sc_hd__a22oi_2
   * - a22o, X = (A1 & A2) | (B1 & B2)
     - twinsite__a22o_nand_2, twinsite__a22o_aoi_2
     - sky130_fd_sc_hd__a22o_2

Benches
-------

All six cells are the netlists of ``signoff extract signoff/twinsite.toml``, the kit's two cells too (make target build/extracted/kit.done), so the library and the kit pass through the same Magic extraction. One ngspice process with one thread loads a tt and an ss circuit, each with all six cells on supplies of their own, and runs them in turn (``source`` of each circuit in one control section). The models are included file by file from the corner's section, and the [spice] options of signoff/twinsite.toml apply.

Each circuit binds a cell's nodes by the names on its .subckt line, never by position, so a netlist whose ports come in another order is wired the same (design review R8).

.. list-table::
   :header-rows: 1

   * - condition
     - tt
     - ss
   * - input slew, 20 to 80 percent of a straight ramp
     - 0.122 ns
     - 0.224 ns
   * - load near a fanout of four
     - 24.4 fF
     - 13.6 fF
   * - large load
     - 170.3 fF
     - 367.7 fF
   * - loads of the plot
     - the seven of the kit's grid
     -

The slew is the fourth point of the kit's a22oi_2 tables at the corner. The fanout load is the point of the same grid that lies nearest, as a ratio, to four times the kit a22oi_2's A1 capacitance (4.26 fF at tt), and the large load is the grid's last. Using grid points lets the delays be checked against the Liberty tables without interpolation.

For every input, input edge and sensitising state of the other inputs, one transient runs all six cells at once. It lasts 2 ns plus 50 ns per pF of load, long enough for the slowest output and the inner nodes to settle, with steps of at most a 500th of it. For each input and edge the state with the largest delay is kept, as the Liberty files keep it.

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
     - mean of an operating point in each of the 16 input states
   * - input capacitance
     - the input source's charge over the swing at the fanout load under the first sensitising state, mean of both edges
   * - area
     - width times height of the LEF
   * - nodes with two cuts or more
     - the share that checks/cuts.py counts (doc/cuts.rst)

Delay and output slew are given at the fanout load and at the large load. Each ratio is taken to the kit cell of the same function, and for delay and output slew only between arcs of the same output edge. A rising output is driven by the pull-up and a falling one by the pull-down, so a rising slew set against the kit's falling slew describes no arc of either cell. Only the worst delay over both edges is set against the kit's worst over both edges, whatever their edges.

One-point checks
----------------

Every kind of figure that signoff does not simulate again is held at one point against a hand calculation or a second simulation, for each twinsite a22o cell at tt and ss. A check that misses makes ``make compare`` fail.

.. list-table::
   :header-rows: 1

   * - figure
     - held against
     - bound
   * - energy per output rise, fanout load
     - C·VDD² plus the rise_power of the same arc and point, read from lib/ through its own unit statements
     - 10%
   * - energy per output fall, fanout load
     - the fall_power of the same arc and point alone
     - 10%
   * - energy per output rise, large load
     - C·VDD²
     - 25%
   * - energy per output fall, large load
     - a tenth of C·VDD²
     - below
   * - worst delay of each output edge, fanout load
     - cell_rise or cell_fall of its arc at the same grid point
     - 5% or 2 ps
   * - output slew of that arc
     - rise_transition or fall_transition of the same arc and point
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

The supply delivers no load charge on a fall, so the fall energy is held against internal energy alone and, at the large load, below a tenth of C·VDD², which a swapped edge would break (design review T3). At the small load internal energy is a sizeable part of the rise energy, so a factor of 2 in it also fails (design review R10).

Report
------

The plot shows the worst delay of each output edge against load at tt, on a logarithmic load axis, with one colour per cell, a solid line for an output rise and a dashed line for an output fall. No curve takes the larger of the two edges.

``make compare`` runs the benches and the checks, and fails where reports/comparison.md differs from the report just made, apart from its first line, which names the commit it was made at. ``make comparison`` copies the new report and plot to reports/ from a clean tree. tests/test_compare.py holds the parser against missing, garbled and failed ngspice output, the worst arc and the worst arc of one output edge against unequal delays in both orders, a missing netlist, and the binding of a netlist whose ports come in another order. It also holds the report on made-up arcs where the cell's worst arc rises and the kit's falls, and the reverse, whose ratios must come out per output edge, the plot's separate rise and fall curves, the delay and slew checks just inside and just past 5% and 2 ps on each edge, against the other edge's table, with a swapped arc and with a missing table, and the leakage check just inside and past 10% in both directions and with the wrong unit.
