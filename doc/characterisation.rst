Characterisation
================

char/ writes the Liberty views of the library at the two corners of the specification and at the kit's fast corner from the netlists that ``signoff extract signoff/twinsite.toml`` writes to build/extracted, which are the netlists that signoff's logic and arcs checks simulate again. One ngspice process runs every arc, side state and grid point of one cell at one corner, so the device models load once per cell and corner. ``make -j N`` sets how many of these processes run at once.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temp (C)
     - Liberty
     - grid from
   * - tt
     - tt
     - 1.8
     - 25
     - lib/twinsite__tt_025C_1v80.lib
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - ss
     - ss
     - 1.6
     - 100
     - lib/twinsite__ss_100C_1v60.lib
     - sky130_fd_sc_hd__ss_100C_1v60.lib
   * - ff
     - ff
     - 1.95
     - -40
     - lib/twinsite__ff_n40C_1v95.lib
     - sky130_fd_sc_hd__ff_n40C_1v95.lib

tt and ss are the corners of the locked limits. ff is added in signoff/twinsite.toml, which can only tighten the locked limits, and is characterised, re-simulated by signoff's logic and arcs checks and compared like the others.

Each cell is characterised on the slews and loads of the kit cell of the same function and drive, named in the kit column of cells/cells.tsv, as the kit's Liberty file of the corner gives them for that cell's cell_rise table. The a22oi cells of drive 2 take the grid of sky130_fd_sc_hd__a22oi_2, twinsite__a22oi_4 that of sky130_fd_sc_hd__a22oi_4 and the a22o cells that of sky130_fd_sc_hd__a22o_2. The grids share their seven slews and differ in their loads (0.170, 0.294 and 0.301 pF last at tt), so a drive-4 cell is characterised up to the loads it is made for, and the comparison reads each cell at points of its own tables. Every table of the library states its own index. The library's templates take the first cell's, and char.liberty refuses cells whose grids differ in size. A cell with a function but no kit cell is refused. The tap, which has no function, is not characterised, and the antenna diode gets its pin capacitance and leakage only (see Antenna diode).

Flow
----

.. list-table::
   :header-rows: 1

   * - step
     - make target
     - writes
   * - extraction
     - build/extracted/.done
     - build/extracted/CELL.spice
   * - one cell at one corner
     - build/char/CELL/CORNER/result.json
     - the deck, ngspice's output and the cell's tables in build/char/CELL/CORNER
   * - one antenna diode at one corner
     - the same file, for each cell whose topology in cells/cells.tsv is "antenna diode"
     - its pin capacitance and leakage (``python -m char.pin``)
   * - Liberty
     - build/lib/NAME.lib
     - one library per corner (``python -m char.liberty``)
   * - Verilog models
     - build/verilog/CELL.v
     - function and specify block from the typical library, one path for each timing group, conditional on its ``when`` as in the kit's models (``python -m char.verilog``)
   * - committed views
     - ``make views``
     - copies of the libraries in lib/ and of the models in cells/

signoff's rebuilt check holds lib/ equal to build/lib, with Liberty figures within 1% or 0.5 ps. The Verilog models are copied by ``make views`` and have no rebuilt entry, because their delays are printed to 1 ps and could round the other way on another machine. signoff's liberty check holds each specify delay within its tables' range.

Deck
----

The models are the lines of the corner's section of libs.tech/combined/sky130.lib.spice, its parameters and each of its files, included one by one. For an operating point of twinsite__a22oi_2 this took 0.7 s where ``.lib`` took 7.8 s (a probe at the start of the work, ngspice 45). Every deck sets KLU and takes the options that move a result from the [spice] options of signoff/twinsite.toml (``gmin=1e-15 method=gear``), which signoff applies to its own simulations too. In the same probe, gmin at its default of 1e-12 gave 7.5 pA of leakage in the state where all inputs are low, and 0.25 pA at 1e-15.

Each process runs with one thread (``set num_threads=1`` in a .spiceinit of its folder, and OMP_NUM_THREADS=1). Inputs are PWL sources and the load is a capacitor, changed between runs with ``alter``. ``alterparam`` with ``reset`` gave the same results and took three times as long.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - leakage
     - an operating point per input state, power from VPWR
   * - delay
     - 50% of the input to 50% of the output
   * - transition
     - 20% to 80% of the output
   * - input edge
     - a straight ramp from rail to rail starting at 10 ps, whose 20% to 80% time is the index value (the ramp lasts the index over 0.6)
   * - internal energy
     - charge from VPWR times VDD, less the leakage of the starting state over the run, and less the load's charge times VDD where the output rises
   * - pin capacitance
     - the input source's charge over VDD, for each input edge, at the smallest slew and load under the first side state

A run stops where the output has passed 98% of its swing, and delay and transition are read from it. The run then goes on to three times that time, and the energy is the supply charge over that window. The tail counts the charge into the inner nodes that still move after the output: in the AOI of twinsite__a22o_aoi_2 the inner node still rises after the output has passed 98%, and stopping there left a quarter of the fall energy out. There, two times the 98% time gave 1.2% less than three times.

The window does not hold every arc's charge. In twinsite__a22oi_4 at tt, A1 rising under A2&!B1&!B2 into 35.08 fF at a slew of 0.1225 ns, the inner pull-up node is left at 0.84 V and drifts down to 0.69 V over the next 16 ns, drawing charge from the n-well. The window is kept, because no settling criterion short of tens of ns holds for that arc, and the tail is a slow leak rather than part of the edge. The energy tables therefore hold the charge of the window, which for that arc is 7.8% below the charge at 16 ns.

.. list-table::
   :header-rows: 1

   * - netlist
     - end of the window (ns)
     - energy in the window (fJ)
     - energy at 2, 8 and 16 ns (fJ)
   * - extracted (build/extracted/twinsite__a22oi_4.spice)
     - 1.16
     - 20.65
     - 21.06, 21.91, 22.26
   * - schematic (cells/twinsite__a22oi_4.spice)
     - 1.05
     - 5.63
     - 6.37 at 16 ns

The extracted figures come from a plain deck that drives that arc on the netlist of ``signoff extract`` at commit fb74902 and integrates the supply current to each time, and its charge to the end of the window agrees with the characteriser's to 0.1 fJ. tests/test_char.py (test_energy_window_of_the_a22oi_4_arc) runs the same arc on the schematic, where the unit tests find no extracted netlist, and holds the characteriser's energy to a plain run to the same end within 2%, to 5.67 fJ within 5%, and the charge at 16 ns to between 1.08 and 1.18 times it.

The largest time step follows the output's time scale, not the input slew. It is a tenth of the output transition of the point before it in the same slew row, and at the start of a row a tenth of the first transition of the row before, never less than 1 ps. The grid is run with loads rising within a slew row and slews rising from row to row, so the estimate is never the larger one. At the largest slew and smallest load, delay and transition stay within 1% of a run with a fixed 2 ps step (tests/test_char.py, test_step_rule_against_two_picoseconds).

Each input has one timing group and one internal_power group for every side state of the other inputs that sensitises the output to it, with that state as its ``when`` (A2&!B1&!B2) and as its ``sdf_cond`` (A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0). A two-input AND-OR cell has three such states per input, so twelve timing groups. Every table is one state's, measured in the runs that the grid already makes, so signoff's arcs check re-simulates each group in its own state. A timing tool that sets no state takes the worst of the groups of an arc, and it takes the delay and the output slew each from its own worst state. Before this form, each arc carried the tables of the state with the largest delay, and its output slew was up to 18% low at small loads where another state switches more slowly (twinsite__o22ai_2 at tt, A2 falling into 1.3 fF at 0.6507 ns: 183.6 against 223.3 ps). char.liberty refuses a result whose ``when`` does not name each other input once, does not sensitise the arc, is given twice or is missing for a state that does, and the reader refuses a ``when`` that names a pin which is no other input of the cell, and an ``sdf_cond`` that differs from its ``when``.

Antenna diode
-------------

twinsite__diode_2 has no function, so it has no arcs and takes no grid. ``python -m char.pin CELL CORNER`` runs it in one ngspice process on the extracted netlist, with the same models, options and single thread as the logic cells. Every port other than the supplies is an input. Leakage is the power that the supply and the input sources deliver at an operating point in each input state. The capacitance of a pin is the charge its source delivers while it ramps from 0 to VDD in 1 ns, counted until 2.1 ns and divided by VDD, with the other inputs low. The fall is measured the same way from VDD to 0. This is the capacitance that the diode bench of signoff measures, and its ratio to the Liberty figure must lie between 0.95 and 1.05 at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - DIODE capacitance (fF)
     - leakage with DIODE high (pW)
     - DIODE capacitance of the kit's diode_2 in its own Liberty (fF)
   * - tt
     - 1.858
     - 0.0123
     - 0.878
   * - ss
     - 2.093
     - 17.4
     - 0.981

The junction is two row-sized N+ diffusions of 0.4908 um2 each, against the kit's one of 0.4347 um2, and 0.69 fF of the capacitance is the extracted wiring from DIODE to the supplies. Leakage with DIODE low is zero, because no junction is biased. At tt about half of the leakage with DIODE high is ngspice's gmin (1e-15 S), which stands across each junction.

In the Liberty files the cell has its area, a leakage state per input vector, the four power pins and one input pin with its capacitance, as the kit writes sky130_fd_sc_hd__diode_2, and no output, timing or internal_power groups. char.liberty takes its templates from the first cell that has tables, and a library of such cells alone has none. ``python -m char.verilog`` writes the diode a model with its input pin and the power pins and no logic, and refuses one whose netlist pins differ from the Liberty's or whose Liberty cell has an output.

Liberty
-------

The libraries follow the form of the kit's sky130_fd_sc_hd libraries: time in ns, capacitance in pF, voltage in V, current in mA, leakage in nW, delay thresholds at 50%, slew thresholds at 20% and 80%, slew_derate_from_library 1 and a ramp driver. Each cell has its area from the LEF, its function from cells/cells.tsv, pin capacitances, a leakage state per input vector, and per input and sensitising side state a timing group (cell_rise, cell_fall, rise_transition, fall_transition) and an internal_power group (rise_power, fall_power), each with its ``when`` and the timing group with its ``sdf_cond``.

internal_power is written in pJ, because Liberty reads energy in the capacitive load unit times the voltage unit squared (pF times V squared). A test writes a library, reads the energy of one point back through the file's own unit statements and holds it within 5% of a separate simulation of that point (test_liberty_energy_against_a_plain_simulation), which catches a factor of 1000.

Benchmark
---------

``make bench`` characterises the first cell of cells/cells.tsv at tt and at ss, one process each, and prints the mean time of a transient over the whole grid. It then characterises the whole library at both corners with two processes held to two cores, and with one process per core. It printed the tables below on the 8-core machine of the work, with nothing else running, at the commit that adds this section (``make bench``, 10.5 minutes).

.. list-table::
   :header-rows: 1

   * - first cell (twinsite__a22oi_min_2)
     - transients
     - seconds
     - ms per transient
     - transients per second
   * - tt
     - 1176
     - 52.7
     - 44.8
     - 22.3
   * - ss
     - 1176
     - 66.5
     - 56.5
     - 17.7

.. list-table::
   :header-rows: 1

   * - library, 4 cells at tt and ss
     - transients
     - wall seconds
   * - 2 processes on 2 cores
     - 9408
     - 366.7
   * - 8 processes on 8 cores
     - 9408
     - 140.5

The library at both corners takes 6.1 minutes on 2 cores, within the 10 minutes of design review R3. The mean transient misses the 40 ms of R3, by 12% at tt and by 41% at ss. The difference is the run past 98% that counts the inner nodes' charge. Earlier runs of the work measured what it costs: twinsite__a22oi_2 took 37 ms a transient at tt with runs stopped at 98% and the step at a twentieth of the transition, and twinsite__a22oi_min_2 took 45 ms with the tail at two times the 98% time instead of three. A smaller grid does not shorten a transient, so meeting 40 ms would mean leaving the tail out, and with it a quarter of the fall energy of the two-stage cells. That is not done, and the grid stays the kit's 7 by 7 at both corners.

Tests
-----

tests/test_char_pin.py measures a linear stand-in of 2 fF and 10 GOhm at its pin, which must come within 1% of both values that its elements give, and refuses a missing netlist, LEF or table row, a cell with a function, a failed simulation, garbled, missing or repeated output lines and a charge of the wrong sign. It also holds that make runs ``python -m char.pin`` for exactly the antenna diodes of cells/cells.tsv and writes them into the library. tests/test_char.py runs the parser on ngspice output that is missing, garbled, carries a failed measure or a point that never settled, each of which must stop the run; holds the large-slew, small-load corner against a 2 ps run; holds one leakage state against a separate operating-point deck; holds the Liberty energy of each side state at one point against a plain simulation in that state; and holds the energy window of one arc (see Deck). tests/test_char_states.py builds a cell's tables from runs whose side states differ, one state with the largest delay and another with the widest output slew, in four orders, writes its Liberty and has OpenSTA report the path with no state set, which must give the delay of the one state and the slew of the other. It refuses a grid point missing from one state's runs, and has OpenSTA read the committed typical library at three points of twinsite__o22ai_2 and twinsite__a22oi_4, where the reported delay and slew must be the largest over the states of the arc. tests/test_char_liberty.py writes and reads libraries and Verilog models from fixtures, refuses a specify delay outside its table's range, refuses a ``when`` that does not sensitise its arc, names another pin or is missing, and has OpenSTA, Yosys and Icarus Verilog read the results without a warning. It writes the diode beside the logic cells, first and last, and alone, reads it back, refuses garbled diode results and a diode with no pin, compiles the diode's model and refuses the models whose inputs do not fit.
