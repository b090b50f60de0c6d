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

Each library holds at its own corner only. The hvt pull-ups make the cells slower cold than hot at 1.6 V, so the ss library does not bound delays below 100 C, and the ff library does not bound the fastest delays above -40 C.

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

Each process runs with one thread (``set num_threads=1`` in a .spiceinit of its folder, and OMP_NUM_THREADS=1). Inputs are PWL sources and the load is a capacitor, changed between runs with ``alter``. ``alterparam`` with ``reset`` gave the same results and took three times as long. Each transient saves only the vectors that its measures read: the input, the output and the two charge counters.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - leakage
     - an operating point per input state, the power that VPWR and the input sources deliver
   * - delay
     - 50% of the input to 50% of the output
   * - transition
     - 20% to 80% of the output
   * - input edge
     - a straight ramp from rail to rail starting at 10 ps, whose 20% to 80% time is the index value (the ramp lasts the index over 0.6)
   * - internal energy
     - charge from VPWR times VDD, less the leakage power from VPWR in the starting state over the window, and less the load's charge times VDD where the output rises
   * - pin capacitance
     - the input source's charge over VDD, for each input edge, at the smallest slew and load under the first side state

A run stops where the output has passed 98% of its swing, and delay and transition are read from it. The run then goes on to three times that time, and the energy is the supply charge over that window. The tail counts the charge into the inner nodes that still move after the output: in the AOI of twinsite__a22o_aoi_2 the inner node still rises after the output has passed 98%, and stopping there left a quarter of the fall energy out. There, two times the 98% time gave 1.2% less than three times.

In twinsite__a22oi_ad_2 and twinsite__a22oi_ad_4 each input drives a junction to VNB, whose reverse current the input source delivers. A power tool reads that current from no other cell's Liberty, so it is part of the leakage of the cell that holds the junction, as in the kit's diode_2. At ss it is most of the leakage of these cells with their inputs high. The internal energy takes off the power from VPWR alone, because its charge is the charge from VPWR.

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

The largest time step follows the output's time scale, not the input slew. Up to the stop it is a tenth of the output transition of the point before it in the same slew row, and at the start of a row a tenth of the first transition of the row before, never less than 1 ps. The grid is run with loads rising within a slew row and slews rising from row to row, so the estimate is never the larger one. At the largest slew and smallest load, delay and transition stay within 1% of a run with a fixed 2 ps step (tests/test_char.py, test_step_rule_against_two_picoseconds).

The same limit holds past the stop until the input ramp has ended, because the crowbar current of a slow input needs it. Where the step was freed at the stop alone, the energy of twinsite__a22oi_2 at ss, B2 rising under !A1&A2&B1 at 5 ns into 0.5 fF, came out 4.5% above a run with a fixed 0.25 ps step, and with the limit kept to the end of the ramp it agrees within 0.1%. Past the stop and the end of the ramp, the run is resumed with ngspice's ``nostepsizelimit`` set, which bounds the step by the run's 200 ns span over 50, so the truncation error alone sets it. For twinsite__a22oi_2 at tt this tail took 11,373 time points of the 113,611 of the whole grid, where the tail at the fine step had taken 157,645 of 256,522 (``rusage`` of ngspice over the decks of commits 94bd5fc and d2ea402). tests/test_char.py (test_free_step_against_a_fixed_step) holds the energy within 1% and the input charge within 0.1% of a run with a fixed 0.5 ps step at the largest slew, into the smallest load, where the ramp ends after the stop, and into the largest.

The supply and input charges are counted by the simulator. Each source drives its current through a current-controlled current source into a counter of 1 pF, which a drain of 1 GOhm holds at its operating point, and the charge is the counter's change over the window plus the drain's operating-point current times the window. The counter is integrated with the method and the step of the circuit, so it holds the charge where the step is left free. A trapezoid sum over the saved current points, which the characteriser used before, missed the bends of the current between points even at the fine step.

.. list-table::
   :header-rows: 1

   * - largest difference to a fixed 0.25 ps step
     - internal energy, sum over saved points
     - internal energy, counters and free step
     - input charge, sum over saved points
     - input charge, counters and free step
   * - twinsite__a22oi_2 at tt
     - 9.3%
     - 0.96%
     - 3.4%
     - 0.064%
   * - twinsite__a22oi_2 at ss
     - 5.6%
     - 0.90%
     - 3.5%
     - 0.070%
   * - twinsite__a22o_aoi_2 at tt
     - 6.6%
     - 1.0%
     - 3.6%
     - 0.61%
   * - twinsite__a22o_aoi_4 at ss, B2 at slew 0 and load 6
     - 13%
     - 0.23%
     - 4.1%
     - 0.013%
   * - twinsite__a22o_aoi_4 at ff, A2 at slew 3 and load 6
     - 17%
     - 1.0%
     - 5.0%
     - 0.013%
   * - twinsite__a22o_nand_4 at ss, B1 at slew 6 and load 6
     - 8.3%
     - 0.12%
     - 0.032%
     - 0.004%

The reference runs drive every arc at 8 points of the grid (slew and load index 0 and 0, 0 and 6, 3 and 3, 6 and 0, 6 and 6, 4 and 0, 2 and 5, 5 and 1), and for twinsite__a22oi_2 at tt also at 3 and 6, 4 and 6 and 5 and 6, with the deck of commit 94bd5fc and a fixed step of 0.25 ps, on the netlists of build/extracted. The last three rows drive the arcs of one input at the point where the energy tables of the two decks differed most for that cell and corner, twinsite__a22o_nand_4 with a fixed step of 0.5 ps because its windows there last up to 45 ns. ff is the corner ff_n40C_1v95 (1.95 V, -40 C) on the grid of the kit's sky130_fd_sc_hd__ff_n40C_1v95.lib. Delay and transition kept their differences to the reference, at most 2.4% (1.1 ps) and 1.1% (2.0 ps) for twinsite__a22oi_2 at tt. A linear stand-in cell (test_charge_counters_on_a_linear_stand_in) must show no internal energy beyond its leakage and the load's charge, and an input charge of its 2 fF.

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

``make bench`` reads the seconds and transients that result.json records for every logic cell at every corner, after make has characterised whatever is out of date, and prints them, their sum and that sum over 2 cores against the stage budget of 20 minutes, together with the time of the critical-area estimate against its 3 minutes. It simulates nothing itself.

The characterisation budget sums the seconds of each cell and corner that result.json records. The table below gives them for the decks of commit 94bd5fc, before the charge counters and the free step, and of commit d2ea402, with the ff corner (ff_n40C_1v95) beside tt and ss. Each figure is the CPU time of the ngspice process, the smaller of two rounds in which the two decks of a cell and corner ran at once on cores of their own, four processes on the machine. Where a process has its core to itself, result.json records the same time. Both decks run the same 1176 transients a cell and corner, and ngspice's count of Newton iterations over the 24 fell from 24.1 to 12.5 million.

.. list-table::
   :header-rows: 1

   * - cell
     - tt (s)
     - ss (s)
     - ff (s)
   * - twinsite__a22oi_min_2
     - 27.8 to 13.1
     - 24.6 to 12.6
     - 25.2 to 13.6
   * - twinsite__a22oi_2
     - 24.5 to 12.8
     - 24.6 to 13.0
     - 23.7 to 12.1
   * - twinsite__a22oi_4
     - 43.4 to 19.6
     - 46.9 to 23.2
     - 45.6 to 21.5
   * - twinsite__o22ai_2
     - 24.5 to 12.0
     - 24.5 to 12.8
     - 29.5 to 14.0
   * - twinsite__a22o_aoi_2
     - 29.5 to 14.6
     - 35.8 to 18.3
     - 37.7 to 19.0
   * - twinsite__a22o_aoi_4
     - 59.7 to 27.5
     - 74.0 to 35.8
     - 65.9 to 32.2
   * - twinsite__a22o_nand_2
     - 43.3 to 20.3
     - 54.1 to 25.0
     - 49.0 to 23.1
   * - twinsite__a22o_nand_4
     - 89.6 to 40.1
     - 107.9 to 52.3
     - 92.2 to 45.2

The 24 sum to 534 s, against 1104 s before, 2.07 times fewer, and every cell and corner takes between 1.86 and 2.23 times fewer. With twinsite__a22oi_ad_2 and _4 counted as twinsite__a22oi_2 and _4, the ten logic cells at three corners take 636 s, 5.3 minutes over 2 cores on this machine and 12.2 minutes on a machine 2.3 times slower a process, within the 20 minutes of the budget. With the decks of 94bd5fc they took 1312 s, 25.2 minutes at 2.3 times.

Of the time that remains, most is the run up to the stop at the step of the transition (84% of the Newton iterations of twinsite__a22oi_2 at tt), 6% is the rest of the input ramp and 10% the tail past both. Running both input edges of a sweep in one transient was not taken. One transient has one largest step, so the edge with the wider output transition would run at the step of the narrower one, which for twinsite__a22oi_2 at tt would add 40% to the Newton iterations (an estimate from the iterations of each point before and after the stop), while the operating point and start that it saves cost 1.0 ms and about ten time points a transient. A trial deck of the work that left the step free from the start of the run up to 80% of the time at which the output of the point before began to move put delays of twinsite__a22oi_2 at tt up to 4% off at slews of 0.28 and 0.65 ns, so the step before the edge stays the transition's.

A smaller grid does not shorten a transient, and the grid stays the kit's 7 by 7 at every corner.

The library as it stands gave the table below, from ``make -j6 views`` and then ``make bench`` at commit 42509d4 on the 8-core machine of the work, with other work running on it. The sum over the 39 cells and corners is 1073.8 s, 55566 transients at 19.3 ms each, and 8.9 minutes over 2 cores, within the 20 minutes of the stage budget. The mean transient is also within the 40 ms of design review R3. The critical-area estimate of the same run took 31.2 s with 2 workers.

.. list-table::
   :header-rows: 1

   * - cell
     - transients a corner
     - tt (s)
     - ss (s)
     - ff (s)
   * - twinsite__a22oi_min_2
     - 1176
     - 12.2
     - 14.2
     - 13.6
   * - twinsite__a22oi_2
     - 1176
     - 11.8
     - 14.0
     - 14.1
   * - twinsite__a22oi_4
     - 1176
     - 21.5
     - 24.4
     - 25.8
   * - twinsite__a22oi_ad_2
     - 1176
     - 12.0
     - 14.7
     - 13.9
   * - twinsite__a22oi_ad_4
     - 1176
     - 21.0
     - 23.4
     - 26.3
   * - twinsite__o22ai_2
     - 1176
     - 12.0
     - 14.0
     - 15.7
   * - twinsite__a32oi_2
     - 2254
     - 31.6
     - 29.2
     - 35.8
   * - twinsite__a22o_aoi_2
     - 1176
     - 16.4
     - 18.8
     - 19.7
   * - twinsite__a22o_aoi_4
     - 1176
     - 30.3
     - 35.7
     - 40.2
   * - twinsite__a22o_nand_2
     - 1176
     - 23.1
     - 24.8
     - 29.8
   * - twinsite__a22o_nand_4
     - 1176
     - 48.0
     - 51.2
     - 53.6
   * - twinsite__a32o_aoi_2
     - 2254
     - 35.8
     - 40.9
     - 44.0
   * - twinsite__a32o_nand_2
     - 2254
     - 47.4
     - 55.9
     - 57.0

Tests
-----

tests/test_char_pin.py measures a linear stand-in of 2 fF and 10 GOhm at its pin, which must come within 1% of both values that its elements give, and refuses a missing netlist, LEF or table row, a cell with a function, a failed simulation, garbled, missing or repeated output lines and a charge of the wrong sign. It also holds that make runs ``python -m char.pin`` for exactly the antenna diodes of cells/cells.tsv and writes them into the library. tests/test_char.py runs the parser on ngspice output that is missing, garbled, carries a failed measure or a point that never settled, each of which must stop the run; holds the large-slew, small-load corner against a 2 ps run; holds one leakage state against a separate operating-point deck; holds the leakage of a linear stand-in with 1 GOhm from its input to VNB, whose state with the input high must add that resistor's power to the supply's, with an internal energy that stays free of it; holds the Liberty energy of each side state at one point against a plain simulation in that state; holds the energy window of one arc (see Deck); holds the charge counters on a linear stand-in, which must fail where the resistor's share is not added back; and holds the free step past the stop within 1% of energy and 0.1% of input charge of a 0.5 ps run, which fails where the step is freed before the input ramp ends. tests/test_leakage.py holds the ss leakage of twinsite__a22oi_ad_2 and twinsite__a22oi_ad_4 with every input high in lib/ within 5% of an operating point on its extracted netlist with each supply and input on a source of its own, summing the power that VPWR, VPB and the inputs deliver, so ``make unit`` extracts the cells first. tests/test_char_bench.py holds make bench's sum at the 20-minute budget and 0.6 s past it, the estimate's time at its 3 minutes and 0.1 s past, and refuses a missing or garbled result.json or estimate output. tests/test_char_states.py builds a cell's tables from runs whose side states differ, one state with the largest delay and another with the widest output slew, in four orders, writes its Liberty and has OpenSTA report the path with no state set, which must give the delay of the one state and the slew of the other. It refuses a grid point missing from one state's runs, and has OpenSTA read the committed typical library at three points of twinsite__o22ai_2 and twinsite__a22oi_4, where the reported delay and slew must be the largest over the states of the arc. tests/test_char_liberty.py writes and reads libraries and Verilog models from fixtures, refuses a specify delay outside its table's range, refuses a ``when`` that does not sensitise its arc, names another pin or is missing, and has OpenSTA, Yosys and Icarus Verilog read the results without a warning. It writes the diode beside the logic cells, first and last, and alone, reads it back, refuses garbled diode results and a diode with no pin, compiles the diode's model and refuses the models whose inputs do not fit.
