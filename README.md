# twinsite

twinsite is a library of double-height AND-OR 2-2 and 3-2 standard cells for sky130A. Each cell spans two sky130_fd_sc_hd rows on its own site (`twinsite`, 0.46 by 5.44 um), with VGND on both outer rails and VPWR in the middle, so it abuts the kit's cells and is placed by OpenROAD in double rows. The yield-first cells give every node that has room at least two contact cuts and keep spacings above the kit's minimum. The study that goes with the library measures what this costs in area, delay and energy after extraction, against the kit's sky130_fd_sc_hd__a22oi_2 and sky130_fd_sc_hd__a22o_2.

Every layout is drawn by a Magic Tcl script from layout/cells on the frame and contact procedures in layout/lib. Schematics and Verilog models are in cells/, and cells/cells.tsv lists the built cells with their function and rule set. The tap and the diode have no function, and benches/tap.sp and benches/diode.sp stand in for their logic and timing checks. `make kit-diode` measures the kit's diode_2 in the diode bench, which sets the diode's limits.

| cell | function | rules | size (um) | area (um2) |
|---|---|---|---|---|
| twinsite__a22oi_min_2 | Y = !((A1 & A2) \| (B1 & B2)) | kit minimum, reference fill | 2.30 by 5.44 | 12.51 |
| twinsite__a22oi_2 | Y = !((A1 & A2) \| (B1 & B2)) | relaxed, redundant cuts | 3.22 by 5.44 | 17.52 |
| twinsite__a22oi_4 | Y = !((A1 & A2) \| (B1 & B2)), drive 4 | relaxed, redundant cuts | 5.52 by 5.44 | 30.03 |
| twinsite__a22oi_ad_2 | Y = !((A1 & A2) \| (B1 & B2)), an antenna diode on each input | relaxed, redundant cuts | 4.14 by 5.44 | 22.52 |
| twinsite__a22oi_ad_4 | Y = !((A1 & A2) \| (B1 & B2)), drive 4, an antenna diode on each input | relaxed, redundant cuts | 6.90 by 5.44 | 37.54 |
| twinsite__o22ai_2 | Y = !((A1 \| A2) & (B1 \| B2)) | relaxed, redundant cuts | 3.22 by 5.44 | 17.52 |
| twinsite__a32oi_2 | Y = !((A1 & A2 & A3) \| (B1 & B2)) | relaxed, redundant cuts | 4.14 by 5.44 | 22.52 |
| twinsite__a22o_aoi_2 | X = (A1 & A2) \| (B1 & B2), AOI and inverter | relaxed, redundant cuts | 3.22 by 5.44 | 17.52 |
| twinsite__a22o_nand_2 | X = (A1 & A2) \| (B1 & B2), NAND2 into NAND2 | relaxed, redundant cuts | 5.06 by 5.44 | 27.53 |
| twinsite__a22o_aoi_4 | X = (A1 & A2) \| (B1 & B2), AOI and inverter, drive 4 | relaxed, redundant cuts | 4.60 by 5.44 | 25.02 |
| twinsite__a22o_nand_4 | X = (A1 & A2) \| (B1 & B2), NAND2 into NAND2, drive 4 | relaxed, redundant cuts | 7.36 by 5.44 | 40.04 |
| twinsite__a32o_aoi_2 | X = (A1 & A2 & A3) \| (B1 & B2), AOI and inverter | relaxed, redundant cuts | 3.68 by 5.44 | 20.02 |
| twinsite__a32o_nand_2 | X = (A1 & A2 & A3) \| (B1 & B2), NAND3 and NAND2 into NAND2 | relaxed, redundant cuts | 5.52 by 5.44 | 30.03 |
| twinsite__diode_2 | antenna diode, one N+/P-well junction in each row on DIODE | relaxed, redundant cuts | 0.92 by 5.44 | 5.00 |
| twinsite__tapvpwrvgnd_2 | well tap, ties the n-well to VPWR and the substrate to VGND | relaxed, redundant cuts | 0.92 by 5.44 | 5.00 |

The areas are the figures `CELL.area_um2` of `signoff run signoff/twinsite.toml`. The rule sets are in rules/sky130_rules.tsv and described in doc/rules.rst.

## Use

    make         # builds the views, runs the own checks, sign-off and the comparison
    make test    # runs the unit tests (tcltest and pytest), then the same build, checks, sign-off and comparison

Both need Magic, tclsh with tcltest, python3 with its venv module, the sky130A PDK under `PDK_ROOT` (default /opt/pdk) and the installed sign-off command `signoff`. `make` creates build/venv from requirements.txt (klayout, liberty-parser with its dependencies, pytest), which needs PyPI on the first run. `make checks` runs the project's own checks: the relaxed-rule deck checks/relaxed.py on every relaxed cell of cells/cells.tsv, alone and abutted with itself, the cut counter checks/cuts.py (doc/cuts.rst) on every cell and on the kit's a22oi_2, a22oi_4, a22o_2, a22o_4, o22ai_2, a32oi_2 and a32o_2, checks/lef_cuts.py, which holds every mcon of each built GDS to an obstruction or pin shape of the layer mcon in the cell's LEF (doc/cells.rst, Frame), and the critical-area estimate checks/critical_area.py (doc/critical_area.rst) on the same cells. Each fails on a finding that signoff/pending does not list, the counter also where a cell's node count differs from the cut report, and the estimate where its figures or a cell's net count differ from reports/critical_area.md or the extracted netlist. `make report` writes the cut counts to reports/cuts.md, and `make critical-area` the estimate to reports/critical_area.md. The Liberty files in lib/ and the Verilog models in cells/ are written by the characteriser char/ (doc/characterisation.rst) from the netlists that `signoff extract` writes; `make views` copies them there after a change, and `make bench` prints the measured seconds of every cell and corner against the stage budget. Characterisation needs ngspice, and its tests OpenSTA, Yosys and Icarus Verilog. `make compare` measures each logic cell beside the kit cell of the same function and drive (sky130_fd_sc_hd__a22oi_2, __a22oi_4, __a22o_2, __a22o_4, __o22ai_2, __a32oi_2 and __a32o_2), on that kit cell's grid at tt, ss and ff, each a22oi_ad cell beside its plain cell with a twinsite__diode_2 on each input, and the antenna diode beside the kit's diode_2, and fails where reports/comparison.md differs from what it just measured (doc/comparison.rst); `make comparison` writes the report and its plot after a change. `make block` routes the AND-OR tree of blocks/andor_tree through OpenROAD-flow-scripts (`FLOW_HOME`, default /opt/orfs/flow) for signoff's routed check (doc/block.rst). The last line that `signoff` prints is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason, and that list also holds every cell, step and fault of the design not built yet.

Built files go to build/ and are never committed. The committed LEF in lef/ must equal the one just built, which sign-off checks.
