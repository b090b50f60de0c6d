Critical-area estimate
======================

checks/critical_area.py estimates what the relaxed spacings buy. For every cell of cells/cells.tsv and for the kit cells of the cut counter (sky130_fd_sc_hd__a22oi_2, __a22oi_4, __a22o_2, __a22o_4, __o22ai_2 and __a32oi_2, KIT_CELLS of checks/cuts.py), it reads the GDS with klayout and gives the mean critical area for shorts and for opens on diff, poly, li1 and met1. It reads nothing from the layout generator. The critical area A(x) at defect diameter x is the area of the places where the centre of a round defect of that diameter causes a fault. No defect density is assumed and no yield is given, because the kit publishes none.

Nets
----

Nets are formed as LVS forms them, with klayout's LayoutToNetlist. A transistor's terminals are diffusion less poly, so the channel parts source from drain. Diffusion, tap and poly are joined to li1 through licon, and li1 to met1 through mcon. Labels on li1 and met1 (the label layers of the cut counter) name the nets, and nets of one name are joined, so the two VGND rails of a twinsite cell are one net. The rails are nets like any other, so a short from an output to a rail counts.

The net count of each cell is held to the netlist that ``signoff extract signoff/twinsite.toml`` writes for it (build/extracted/CELL.spice). The netlist's nets are the ports and the nodes of its elements, less VNB and VPB, which are the wells and the substrate and have no shape on the layers measured here. A cell with another count fails. twinsite__a22oi_2 has 13 nets, nine of them on li1, and the kit's a22oi_2 has 10.

Outline
-------

Defect centres are taken inside the cell outline only, because a centre beyond it belongs to the neighbour, and because without the clip A(x) grows as x squared and its mean has no finite value. The outline is the areaid.sc shape (81/4), which must be one rectangle. In every cell measured it is exactly the placement boundary, which the twinsite cells draw on 235/4 and the kit's cells on 236/0, so one layer serves both libraries. Shapes beyond the outline, such as the rails, still take part as conductors.

Geometry is taken in units of 0.1 nm, so that the corners of the 64-sided polygon lie within 0.05 nm of its circle. Every shape of the measured layers must be rectilinear.

Shorts
------

A_short(x) is the area inside the outline covered by two or more nets after each net is grown by a regular 64-sided polygon of diameter x, which stands for the round defect. The polygon has a corner on each axis and on each diagonal, so it is exactly x wide across those directions and 0.12% narrower at most between them. The growth is the Minkowski sum, built directly as the union of each of the net's boxes with a quarter of the polygon moved out to each corner. klayout's own sizing is square by default and octagonal in mode 1, and neither is used (design review V4). klayout's general Minkowski sum gives the same areas but took 2.2 s against 0.09 s for the 40 diameters of twinsite__a22oi_2's li1 in a probe.

On diff, the poly of a gate lies between its source and drain, and extra diffusion under the poly is still gated. A defect that touches the nets on both sides of a gate therefore shorts them only where it reaches past the end of the poly. For each gate, the centres whose defect spans the gate's column and meets no part of that column clear of poly are taken out of the pair's short area, unless the defect also touches a third net. A defect split by two gates at once is still counted.

Opens
-----

A_open(x) is the area inside the outline where a defect covers a conductor across its width and leaves needed terminals of its net on both sides. Each connected shape of a conductor (a piece) is cut by chords that run straight across it, in x and in y, from one free edge to the facing free edge, and that pass no terminal. The terminals of a piece are the cuts on it, the gates (inside a poly piece, beside a diffusion piece), and on li1 and met1 the pin shapes (67/16, 68/16) and the parts at the outline's left and right sides, where the rails run on into the next cell. An edge is free where it is no terminal's edge.

A chord is critical if cutting the piece there leaves the net's needed terminals in more groups than before, with the net traced through all its pieces and cuts. The needed terminals are the gates, the sides of the gates on each diffusion piece, each tap and each diffusion without a gate (an antenna junction), the pins and the rail ends. The pins and rail ends of one net are joined outside the cell, by the router or by the abutting row, which may reach any of them. A strip tied to met1 along its length and fed from both ends, such as the li1 under each VGND rail, therefore cannot open (design review V5), and neither can a met1 rail over such a strip. A tap or junction cut in two keeps only the parts that hold a cut.

The centres that break a critical run of chords are those within x/2 of both of its free edges, which is the intersection of the two edges grown by the polygon. A_open(x) is the union of these regions inside the outline.

Mean
----

The figure is the mean of A(x) over the defect size density f(x) = 2 x0^2 / x^3 for x from x0, with x0 the kit's minimum spacing of the layer from rules/sky130_rules.tsv (kit_nm column).

.. list-table::
   :header-rows: 1

   * - layer
     - rule
     - x0 (um)
   * - diff
     - difftap.3
     - 0.27
   * - poly
     - poly.2
     - 0.21
   * - li1
     - li.3
     - 0.17
   * - met1
     - m1.2
     - 0.14

A(x) is measured at 40 diameters from x0 to 20 x0 in equal ratios, each rounded to a whole radius in database units. Between two diameters A is taken as linear and f is integrated exactly. Beyond the last diameter A is held at its last value, so the tail is A there times (x0 / x)^2, which is the cell area over 400 where the list ends at 20 x0 with every centre critical. Where A_short or A_open has not yet covered the outline at 20 x0, the list runs on in the same steps until both either cover it or are zero, at most 100 diameters in all, so that the tail stays exact. The met1 of the kit's single-row cells needs this, because its only nets are the two rails, 2.24 um apart, and so does the met1 of twinsite__a22oi_2 (29 x0). The run prints each layer's tail share and last diameter.

The total of a cell is the sum of its mean short and open critical areas over the four layers.

Single-cut nodes
----------------

A cut's failure is not a question of area, so it is counted apart. The single-cut nodes and the nodes in all come from the count function of checks/cuts.py, the same count as the cut report.

Report and checks
-----------------

reports/critical_area.md gives each cell's mean short and open critical area per layer and in all, its single-cut nodes beside its nodes, and the ratio of its total to that of the kit cell of the same function and drive (the kit column of cells/cells.tsv) and to twinsite__a22oi_min_2. The report is remade with ``make critical-area`` from a clean tree, because its first line names the commit it is made at.

``make checks`` runs the estimate after the layouts and ``signoff extract``, writes build/checks/critical_area.txt and build/checks/critical_area.md, and fails where a net count differs from the netlist or the report just made differs from the committed one below its first line.

.. list-table::
   :header-rows: 1

   * - last line
     - exit
   * - ``critical area: clean, N cells estimated``
     - 0
   * - ``critical area: K net counts not as in the extracted netlists``
     - 1
   * - ``critical area: L report lines not as in reports/critical_area.md``
     - 1
   * - ``critical area: error:`` and the reason
     - 2

A missing or unreadable GDS, a cell not in it, a GDS without li1, met1 or the areaid.sc outline, a missing rule row, a missing or unreadable netlist and a missing committed report are errors. Each cell runs in a worker process with one thread, two at once by default (``--jobs``). The estimate of the 13 cells and the six kit cells took 37.4 s on two cores (``taskset -c 2,3 make critical-area`` at commit fdca725, on a machine with other work running), against a budget of 3 minutes.

Tests
-----

tests/test_critical_area.py runs the estimator on cases that tests/cases/critical_area_cases.py draws. Two parallel li1 lines of length L at spacing s have A_short(x) = L (x - s) above s, whose mean is L x0^2 / s for s at least x0 and L (2 x0 - s) below it. In an outline of height H centred on the gap A stops growing at s + H, which takes L x0^2 / (s + H) off either figure. One li1 line of width w between a pin and a junction gives the same figures for opens with w for s. The diagonal corners are two squares whose corners are 0.2 um apart in x and in y. Below a diameter of 0.4 um their short area is the lens of two circles of radius r = x/2 whose centres are the corners, 2 r^2 acos(d / 2r) - (d / 2) sqrt(4 r^2 - d^2) with d = 0.283 um, where square growth would give (x - 0.2 um)^2, 1.8 times as much at 0.39 um.

.. list-table::
   :header-rows: 1

   * - case
     - held to
     - within
     - estimate against the figure
   * - pairs at 0.165, 0.25 and 0.4 um in a 100 um outline
     - L x0^2 / s, L (2 x0 - s)
     - 1%
     - -0.16%, -0.24%, -0.33%
   * - pairs at 0.165, 0.175, 0.25 and 0.4 um in an outline 1 um past each side of the gap
     - the same less L x0^2 / (s + H)
     - 1%
     - -0.00%, +0.14%, +0.01%, +0.05%
   * - pair at 1.5 um, with the list run on to 31.7 x0
     - the same less L x0^2 / (s + H)
     - 1%
     - +0.18%
   * - lines of 0.165, 0.25 and 0.4 um, and of 0.165, 0.175, 0.25 and 0.4 um in the short outline
     - the same figures for opens
     - 1%
     - as the pairs
   * - diagonal corners at x = 0.36 and 0.39 um
     - the lens, 0.01173 and 0.01978 um2
     - 1%
     - -0.65%, -0.45%

The figures in the last column are those that ``pytest -s tests/test_critical_area.py`` printed at commit c11bc7b. A_short of the pair at 0.25 um is also held to L min(x - s, H) at every listed diameter within 0.01%.

The second estimate drops round defects of one diameter (2 x0) with centres uniform in the outline of twinsite__a22oi_2, a million of them from a fixed seed, and counts those within reach of two nets or more. The test draws the cell afresh with Magic from layout/build.tcl in a folder of its own, as the Makefile does, because the unit tests run before the build. A_short must agree with the count within three standard deviations, and the deviation must be under 1% of the count. In the run at commit c11bc7b, on li1 at 0.34 um the estimate is 1.8752 um2 against 1.8780 ± 0.0054 um2 (0.5 deviations), and on met1 at 0.28 um 0.3746 against 0.3753 ± 0.0025 um2 (0.3 deviations). A million defects took 0.63 s on li1 and 0.24 s on met1 in that run and give one deviation of 0.29% and 0.68%, so the count rejects the octagon, which the design review put 2.1% high on li1 at 2 x0.

Other cases: two lines 5 nm either side of x0, which take the two branches of the line figure. Two lines of one net, joined by met1, which never short. One nfet, whose source and drain are two diffusion nets that short only round the end of the poly 1 um past the diffusion, so A_short is zero at 1.000 um and above zero at 1.010 um (1.0056 um by hand), where growth without the gate's split gives 0.097 um2 already at x0. The pair in both orders of its shapes, which gives the same figures. A strip with an mcon at each end under one met1, which cannot open, and the same strip with two met1 pads, which can. A defect larger than the cell, whose A_short is the outline's 6.75 um2 and not more, and whose tail is the outline over 400. A pair whose list runs past the limit of diameters, which fails. Net counts one more and one fewer than the netlist, which fail, and VNB and VPB in the netlist, which are not counted. A missing GDS, a GDS without met1 and one without the outline, a garbled GDS, a missing rule, and missing or unreadable netlists, which fail with a message. The report round trip, a changed figure, which fails, and a changed first line, which does not.

Result
------

Mean short critical area of li1 and met1, of all four layers, and the total of shorts and opens, in um2, from reports/critical_area.md (``make critical-area`` at commit fdca725).

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - li1 shorts
     - met1 shorts
     - shorts
     - total
     - ratio of total to the kit
   * - twinsite__a22oi_2
     - 17.52
     - 2.030
     - 0.513
     - 5.749
     - 10.452
     - 1.05
   * - twinsite__a22oi_min_2
     - 12.51
     - 1.348
     - 0.303
     - 5.090
     - 9.107
     - 0.92
   * - sky130_fd_sc_hd__a22oi_2
     - 12.51
     - 3.141
     - 0.022
     - 6.197
     - 9.937
     - 1.00

The relaxed spacings take twinsite__a22oi_2's li1 short figure to 0.65 times the kit's, but the cell is 1.40 times the kit's area, carries Y on met1 between its rows and runs its poly through both rows, so its met1 shorts and its poly opens grow and its total ends 5% above the kit's. twinsite__a22oi_2 has no single-cut node against 14 of 26 in the kit's a22oi_2.
