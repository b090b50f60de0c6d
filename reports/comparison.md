Made by compare/ at commit 94bd5fc (`make compare`); the lines below are generated, do not edit.

Each cell is the netlist that `signoff extract signoff/twinsite.toml` writes, the kit's cells too, so that every cell passes through the same Magic extraction. The cells are compared in families. A family holds the twinsite cells of one function and drive beside the kit cell of the same function and drive, and runs at the slew and loads of that kit cell's own Liberty tables, so no figure of one family is taken on another family's grid. One ngspice process per family loads its tt and ss circuits and runs them in turn with one thread. The input is a straight ramp whose 20 to 80 percent time is the fourth slew of the kit cell's tables at the corner. Delay is 50 to 50 percent, output slew 20 to 80 percent. For each input and edge the side state with the largest delay is taken. The Liberty files hold a table for each side state, and a timing tool takes the worst of them. Of these arcs the worst whose output rises and the worst whose output falls are shown, each with its output slew, and their ratios are taken to the kit's arc of the same output edge. The worst delay over both edges is shown against the kit's worst over both edges, without a slew. Energy is the charge from the cell's own VPWR over the whole run times VDD, the load's charge included, as a mean over the arcs whose output rises or falls. Leakage is the mean of an operating point in each input state. Input capacitance is the input source's charge over the swing under the first side state. Area is the LEF's width times height, and the share of nodes with two cuts or more comes from checks/cuts.py. Ratios are to the family's kit cell. Not measured: other slews, hold and setup (the cells are combinational), noise, mismatch, temperature or supply beyond the two corners, and any yield figure; the report sets no target.

a22oi (Y = !((A1 & A2) | (B1 & B2))) beside sky130_fd_sc_hd__a22oi_2 at tt

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a22oi_2 tables. Fanout load 24.4 fF, the point of its grid nearest four times its A1 capacitance of 4.262 fF. Large load 170.3 fF, the last point of its grid.

| figure | twinsite__a22oi_min_2 | to kit | twinsite__a22oi_2 | to kit | sky130_fd_sc_hd__a22oi_2 |
|---|---|---|---|---|---|
| area (um2) | 12.5 | 1.00 | 17.5 | 1.40 | 12.5 |
| nodes with two cuts or more | 0.46 | 1.00 | 1.00 | 2.17 | 0.46 |
| worst delay, both output edges, at 24.4 fF (ps) | 352 | 0.98 | 369 | 1.02 | 361 |
| worst delay, output rise, at 24.4 fF (ps) | 352 | 0.98 | 369 | 1.02 | 361 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 336 | 0.98 | 353 | 1.03 | 342 |
| worst delay, output fall, at 24.4 fF (ps) | 146 | 0.99 | 151 | 1.02 | 148 |
| its arc | A1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 118 | 1.00 | 123 | 1.04 | 118 |
| worst delay, both output edges, at 170.3 fF (ps) | 1457 | 0.99 | 1474 | 1.01 | 1466 |
| worst delay, output rise, at 170.3 fF (ps) | 1457 | 0.99 | 1474 | 1.01 | 1466 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 1853 | 1.00 | 1870 | 1.01 | 1860 |
| worst delay, output fall, at 170.3 fF (ps) | 538 | 1.00 | 543 | 1.01 | 540 |
| its arc | A2 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 640 | 1.00 | 645 | 1.01 | 640 |
| energy per output rise at 24.4 fF (fJ) | 107 | 0.99 | 110 | 1.02 | 108 |
| energy per output fall at 24.4 fF (fJ) | 4.72 | 0.88 | 6.89 | 1.29 | 5.36 |
| energy per output rise at 170.3 fF (fJ) | 580 | 1.00 | 584 | 1.00 | 582 |
| energy per output fall at 170.3 fF (fJ) | 5.27 | 0.89 | 7.44 | 1.26 | 5.91 |
| leakage, mean of 16 states (pW) | 3.79 | 1.00 | 3.79 | 1.00 | 3.79 |
| input capacitance, mean of 4 pins (fF) | 4.69 | 1.00 | 4.78 | 1.02 | 4.70 |
| input capacitance, largest pin (fF) | 4.80 | 1.01 | 4.93 | 1.04 | 4.75 |

a22oi (Y = !((A1 & A2) | (B1 & B2))) beside sky130_fd_sc_hd__a22oi_2 at ss

Input slew 223.6 ps, the fourth of the sky130_fd_sc_hd__a22oi_2 tables. Fanout load 13.6 fF, the point of its grid nearest four times its A1 capacitance of 4.305 fF. Large load 367.7 fF, the last point of its grid.

| figure | twinsite__a22oi_min_2 | to kit | twinsite__a22oi_2 | to kit | sky130_fd_sc_hd__a22oi_2 |
|---|---|---|---|---|---|
| area (um2) | 12.5 | 1.00 | 17.5 | 1.40 | 12.5 |
| nodes with two cuts or more | 0.46 | 1.00 | 1.00 | 2.17 | 0.46 |
| worst delay, both output edges, at 13.6 fF (ps) | 420 | 0.97 | 448 | 1.03 | 433 |
| worst delay, output rise, at 13.6 fF (ps) | 420 | 0.97 | 448 | 1.03 | 433 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 317 | 0.97 | 342 | 1.05 | 326 |
| worst delay, output fall, at 13.6 fF (ps) | 209 | 0.99 | 217 | 1.03 | 211 |
| its arc | A1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 137 | 1.02 | 142 | 1.05 | 135 |
| worst delay, both output edges, at 367.7 fF (ps) | 4299 | 1.00 | 4327 | 1.00 | 4313 |
| worst delay, output rise, at 367.7 fF (ps) | 4299 | 1.00 | 4327 | 1.00 | 4313 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 5545 | 1.00 | 5572 | 1.00 | 5555 |
| worst delay, output fall, at 367.7 fF (ps) | 1784 | 1.00 | 1793 | 1.00 | 1787 |
| its arc | A1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 2236 | 1.00 | 2244 | 1.00 | 2236 |
| energy per output rise at 13.6 fF (fJ) | 56.8 | 0.98 | 59.7 | 1.03 | 57.9 |
| energy per output fall at 13.6 fF (fJ) | 4.01 | 0.88 | 5.87 | 1.29 | 4.55 |
| energy per output rise at 367.7 fF (fJ) | 964 | 1.00 | 967 | 1.00 | 965 |
| energy per output fall at 367.7 fF (fJ) | 4.87 | 0.90 | 6.76 | 1.24 | 5.44 |
| leakage, mean of 16 states (pW) | 14.6 | 0.87 | 17.8 | 1.05 | 16.9 |
| input capacitance, mean of 4 pins (fF) | 4.58 | 1.00 | 4.68 | 1.02 | 4.59 |
| input capacitance, largest pin (fF) | 4.69 | 1.01 | 4.82 | 1.04 | 4.64 |

a22oi_4 (Y = !((A1 & A2) | (B1 & B2))) beside sky130_fd_sc_hd__a22oi_4 at tt

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a22oi_4 tables. Fanout load 35.1 fF, the point of its grid nearest four times its A1 capacitance of 8.310 fF. Large load 293.9 fF, the last point of its grid.

| figure | twinsite__a22oi_4 | to kit | sky130_fd_sc_hd__a22oi_4 |
|---|---|---|---|
| area (um2) | 30.0 | 1.41 | 21.3 |
| nodes with two cuts or more | 1.00 | 1.41 | 0.71 |
| worst delay, both output edges, at 35.1 fF (ps) | 316 | 1.04 | 304 |
| worst delay, output rise, at 35.1 fF (ps) | 316 | 1.04 | 304 |
| its arc | A2 fall |  | A2 fall |
| its output slew (ps) | 283 | 1.07 | 264 |
| worst delay, output fall, at 35.1 fF (ps) | 131 | 1.03 | 127 |
| its arc | A1 rise |  | A2 rise |
| its output slew (ps) | 100 | 1.08 | 93.1 |
| worst delay, both output edges, at 293.9 fF (ps) | 1294 | 1.01 | 1283 |
| worst delay, output rise, at 293.9 fF (ps) | 1294 | 1.01 | 1283 |
| its arc | A2 fall |  | A2 fall |
| its output slew (ps) | 1629 | 1.01 | 1611 |
| worst delay, output fall, at 293.9 fF (ps) | 479 | 1.01 | 475 |
| its arc | A2 rise |  | A2 rise |
| its output slew (ps) | 562 | 1.01 | 556 |
| energy per output rise at 35.1 fF (fJ) | 177 | 1.03 | 171 |
| energy per output fall at 35.1 fF (fJ) | 14.5 | 1.91 | 7.61 |
| energy per output rise at 293.9 fF (fJ) | 1016 | 1.01 | 1010 |
| energy per output fall at 293.9 fF (fJ) | 15.8 | 1.77 | 8.92 |
| leakage, mean of 16 states (pW) | 7.58 | 1.00 | 7.58 |
| input capacitance, mean of 4 pins (fF) | 10.3 | 1.09 | 9.40 |
| input capacitance, largest pin (fF) | 11.1 | 1.16 | 9.53 |

a22oi_4 (Y = !((A1 & A2) | (B1 & B2))) beside sky130_fd_sc_hd__a22oi_4 at ss

Input slew 223.6 ps, the fourth of the sky130_fd_sc_hd__a22oi_4 tables. Fanout load 58.1 fF, the point of its grid nearest four times its A1 capacitance of 8.387 fF. Large load 626.4 fF, the last point of its grid.

| figure | twinsite__a22oi_4 | to kit | sky130_fd_sc_hd__a22oi_4 |
|---|---|---|---|
| area (um2) | 30.0 | 1.41 | 21.3 |
| nodes with two cuts or more | 1.00 | 1.41 | 0.71 |
| worst delay, both output edges, at 58.1 fF (ps) | 617 | 1.03 | 598 |
| worst delay, output rise, at 58.1 fF (ps) | 617 | 1.03 | 598 |
| its arc | A2 fall |  | A2 fall |
| its output slew (ps) | 575 | 1.05 | 546 |
| worst delay, output fall, at 58.1 fF (ps) | 288 | 1.03 | 279 |
| its arc | A1 rise |  | A2 rise |
| its output slew (ps) | 233 | 1.05 | 222 |
| worst delay, both output edges, at 626.4 fF (ps) | 3721 | 1.00 | 3703 |
| worst delay, output rise, at 626.4 fF (ps) | 3721 | 1.00 | 3703 |
| its arc | A2 fall |  | A2 fall |
| its output slew (ps) | 4769 | 1.01 | 4741 |
| worst delay, output fall, at 626.4 fF (ps) | 1546 | 1.00 | 1539 |
| its arc | A2 rise |  | A2 rise |
| its output slew (ps) | 1922 | 1.01 | 1910 |
| energy per output rise at 58.1 fF (fJ) | 200 | 1.02 | 195 |
| energy per output fall at 58.1 fF (fJ) | 13.0 | 1.77 | 7.33 |
| energy per output rise at 626.4 fF (fJ) | 1654 | 1.00 | 1650 |
| energy per output fall at 626.4 fF (fJ) | 14.2 | 1.67 | 8.50 |
| leakage, mean of 16 states (pW) | 33.6 | 1.19 | 28.2 |
| input capacitance, mean of 4 pins (fF) | 10.1 | 1.09 | 9.19 |
| input capacitance, largest pin (fF) | 10.9 | 1.16 | 9.33 |

a22o (X = (A1 & A2) | (B1 & B2)) beside sky130_fd_sc_hd__a22o_2 at tt

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a22o_2 tables. Fanout load 12.3 fF, the point of its grid nearest four times its A1 capacitance of 2.335 fF. Large load 301.2 fF, the last point of its grid.

| figure | twinsite__a22o_nand_2 | to kit | twinsite__a22o_aoi_2 | to kit | sky130_fd_sc_hd__a22o_2 |
|---|---|---|---|---|---|
| area (um2) | 27.5 | 2.75 | 17.5 | 1.75 | 10.0 |
| nodes with two cuts or more | 1.00 | 2.33 | 1.00 | 2.33 | 0.43 |
| worst delay, both output edges, at 12.3 fF (ps) | 243 | 0.75 | 358 | 1.10 | 326 |
| worst delay, output rise, at 12.3 fF (ps) | 243 | 1.21 | 216 | 1.08 | 201 |
| its arc | B1 rise |  | A2 rise |  | A1 rise |
| its output slew (ps) | 119 | 1.41 | 87.4 | 1.04 | 84.3 |
| worst delay, output fall, at 12.3 fF (ps) | 218 | 0.67 | 358 | 1.10 | 326 |
| its arc | B1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 47.3 | 0.73 | 70.0 | 1.08 | 65.0 |
| worst delay, both output edges, at 301.2 fF (ps) | 1313 | 1.03 | 1287 | 1.01 | 1270 |
| worst delay, output rise, at 301.2 fF (ps) | 1313 | 1.03 | 1287 | 1.01 | 1270 |
| its arc | B1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 1631 | 1.02 | 1594 | 1.00 | 1593 |
| worst delay, output fall, at 301.2 fF (ps) | 618 | 0.75 | 866 | 1.05 | 825 |
| its arc | B1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 557 | 0.86 | 652 | 1.00 | 650 |
| energy per output rise at 12.3 fF (fJ) | 64.1 | 1.17 | 57.0 | 1.04 | 54.8 |
| energy per output fall at 12.3 fF (fJ) | 41.3 | 1.49 | 30.7 | 1.10 | 27.8 |
| energy per output rise at 301.2 fF (fJ) | 1004 | 1.01 | 995 | 1.00 | 993 |
| energy per output fall at 301.2 fF (fJ) | 41.7 | 1.44 | 31.8 | 1.10 | 28.9 |
| leakage, mean of 16 states (pW) | 9.29 | 1.81 | 5.13 | 1.00 | 5.13 |
| input capacitance, mean of 4 pins (fF) | 2.52 | 1.01 | 2.55 | 1.02 | 2.49 |
| input capacitance, largest pin (fF) | 2.54 | 1.00 | 2.59 | 1.02 | 2.53 |

a22o (X = (A1 & A2) | (B1 & B2)) beside sky130_fd_sc_hd__a22o_2 at ss

Input slew 223.6 ps, the fourth of the sky130_fd_sc_hd__a22o_2 tables. Fanout load 5.4 fF, the point of its grid nearest four times its A1 capacitance of 2.364 fF. Large load 636.3 fF, the last point of its grid.

| figure | twinsite__a22o_nand_2 | to kit | twinsite__a22o_aoi_2 | to kit | sky130_fd_sc_hd__a22o_2 |
|---|---|---|---|---|---|
| area (um2) | 27.5 | 2.75 | 17.5 | 1.75 | 10.0 |
| nodes with two cuts or more | 1.00 | 2.33 | 1.00 | 2.33 | 0.43 |
| worst delay, both output edges, at 5.4 fF (ps) | 362 | 0.75 | 534 | 1.11 | 483 |
| worst delay, output rise, at 5.4 fF (ps) | 362 | 1.22 | 322 | 1.08 | 297 |
| its arc | B1 rise |  | A2 rise |  | A1 rise |
| its output slew (ps) | 120 | 1.58 | 82.0 | 1.07 | 76.3 |
| worst delay, output fall, at 5.4 fF (ps) | 332 | 0.69 | 534 | 1.11 | 483 |
| its arc | B1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 53.1 | 0.76 | 76.2 | 1.09 | 69.9 |
| worst delay, both output edges, at 636.3 fF (ps) | 3575 | 1.02 | 3547 | 1.01 | 3517 |
| worst delay, output rise, at 636.3 fF (ps) | 3575 | 1.02 | 3547 | 1.01 | 3517 |
| its arc | B1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 4618 | 1.01 | 4566 | 1.00 | 4564 |
| worst delay, output fall, at 636.3 fF (ps) | 1755 | 0.84 | 2154 | 1.03 | 2089 |
| its arc | B1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 1918 | 0.92 | 2092 | 1.00 | 2091 |
| energy per output rise at 5.4 fF (fJ) | 33.6 | 1.30 | 27.7 | 1.07 | 25.9 |
| energy per output fall at 5.4 fF (fJ) | 32.4 | 1.49 | 24.2 | 1.11 | 21.8 |
| energy per output rise at 636.3 fF (fJ) | 1652 | 1.01 | 1645 | 1.00 | 1643 |
| energy per output fall at 636.3 fF (fJ) | 32.4 | 1.41 | 25.5 | 1.11 | 23.0 |
| leakage, mean of 16 states (pW) | 27.4 | 1.68 | 18.0 | 1.11 | 16.3 |
| input capacitance, mean of 4 pins (fF) | 2.46 | 1.01 | 2.50 | 1.03 | 2.44 |
| input capacitance, largest pin (fF) | 2.49 | 1.00 | 2.54 | 1.02 | 2.48 |

a22o_4 (X = (A1 & A2) | (B1 & B2)) beside sky130_fd_sc_hd__a22o_4 at tt

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a22o_4 tables. Fanout load 16.7 fF, the point of its grid nearest four times its A1 capacitance of 4.332 fF. Large load 556.6 fF, the last point of its grid.

| figure | twinsite__a22o_nand_4 | to kit | twinsite__a22o_aoi_4 | to kit | sky130_fd_sc_hd__a22o_4 |
|---|---|---|---|---|---|
| area (um2) | 40.0 | 2.29 | 25.0 | 1.43 | 17.5 |
| nodes with two cuts or more | 1.00 | 2.38 | 1.00 | 2.38 | 0.42 |
| worst delay, both output edges, at 16.7 fF (ps) | 219 | 0.73 | 315 | 1.05 | 300 |
| worst delay, output rise, at 16.7 fF (ps) | 219 | 1.23 | 184 | 1.04 | 178 |
| its arc | A1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 94.4 | 1.45 | 66.5 | 1.02 | 65.2 |
| worst delay, output fall, at 16.7 fF (ps) | 204 | 0.68 | 315 | 1.05 | 300 |
| its arc | A1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 38.4 | 0.72 | 55.1 | 1.03 | 53.5 |
| worst delay, both output edges, at 556.6 fF (ps) | 1216 | 1.04 | 1182 | 1.01 | 1174 |
| worst delay, output rise, at 556.6 fF (ps) | 1216 | 1.04 | 1182 | 1.01 | 1174 |
| its arc | A1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 1507 | 1.02 | 1475 | 1.00 | 1475 |
| worst delay, output fall, at 556.6 fF (ps) | 581 | 0.76 | 783 | 1.02 | 764 |
| its arc | A1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 517 | 0.86 | 604 | 1.00 | 603 |
| energy per output rise at 16.7 fF (fJ) | 99.7 | 1.23 | 84.7 | 1.04 | 81.4 |
| energy per output fall at 16.7 fF (fJ) | 75.5 | 1.42 | 54.2 | 1.02 | 53.1 |
| energy per output rise at 556.6 fF (fJ) | 1854 | 1.01 | 1837 | 1.00 | 1833 |
| energy per output fall at 556.6 fF (fJ) | 73.6 | 1.35 | 55.8 | 1.02 | 54.4 |
| leakage, mean of 16 states (pW) | 18.6 | 1.81 | 10.3 | 1.00 | 10.2 |
| input capacitance, mean of 4 pins (fF) | 4.83 | 0.98 | 4.77 | 0.97 | 4.93 |
| input capacitance, largest pin (fF) | 4.88 | 0.93 | 4.86 | 0.92 | 5.27 |

a22o_4 (X = (A1 & A2) | (B1 & B2)) beside sky130_fd_sc_hd__a22o_4 at ss

Input slew 223.6 ps, the fourth of the sky130_fd_sc_hd__a22o_4 tables. Fanout load 24.5 fF, the point of its grid nearest four times its A1 capacitance of 4.389 fF. Large load 1199.3 fF, the last point of its grid.

| figure | twinsite__a22o_nand_4 | to kit | twinsite__a22o_aoi_4 | to kit | sky130_fd_sc_hd__a22o_4 |
|---|---|---|---|---|---|
| area (um2) | 40.0 | 2.29 | 25.0 | 1.43 | 17.5 |
| nodes with two cuts or more | 1.00 | 2.38 | 1.00 | 2.38 | 0.42 |
| worst delay, both output edges, at 24.5 fF (ps) | 387 | 0.78 | 521 | 1.05 | 495 |
| worst delay, output rise, at 24.5 fF (ps) | 387 | 1.19 | 340 | 1.04 | 327 |
| its arc | A1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 160 | 1.32 | 123 | 1.02 | 121 |
| worst delay, output fall, at 24.5 fF (ps) | 344 | 0.70 | 521 | 1.05 | 495 |
| its arc | A1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 71.5 | 0.79 | 93.2 | 1.03 | 90.4 |
| worst delay, both output edges, at 1199.3 fF (ps) | 3366 | 1.02 | 3321 | 1.00 | 3307 |
| worst delay, output rise, at 1199.3 fF (ps) | 3366 | 1.02 | 3321 | 1.00 | 3307 |
| its arc | A1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 4350 | 1.01 | 4305 | 1.00 | 4305 |
| worst delay, output fall, at 1199.3 fF (ps) | 1657 | 0.84 | 1991 | 1.01 | 1963 |
| its arc | A1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 1809 | 0.92 | 1974 | 1.00 | 1974 |
| energy per output rise at 24.5 fF (fJ) | 101 | 1.18 | 88.0 | 1.03 | 85.2 |
| energy per output fall at 24.5 fF (fJ) | 59.7 | 1.41 | 43.4 | 1.03 | 42.3 |
| energy per output rise at 1199.3 fF (fJ) | 3113 | 1.01 | 3099 | 1.00 | 3095 |
| energy per output fall at 1199.3 fF (fJ) | 56.4 | 1.31 | 44.4 | 1.03 | 42.9 |
| leakage, mean of 16 states (pW) | 49.2 | 1.86 | 30.9 | 1.17 | 26.4 |
| input capacitance, mean of 4 pins (fF) | 4.72 | 0.98 | 4.66 | 0.97 | 4.82 |
| input capacitance, largest pin (fF) | 4.77 | 0.92 | 4.76 | 0.92 | 5.16 |

o22ai (Y = !((A1 | A2) & (B1 | B2))) beside sky130_fd_sc_hd__o22ai_2 at tt

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__o22ai_2 tables. Fanout load 21.1 fF, the point of its grid nearest four times its A1 capacitance of 4.367 fF. Large load 137.3 fF, the last point of its grid.

| figure | twinsite__o22ai_2 | to kit | sky130_fd_sc_hd__o22ai_2 |
|---|---|---|---|
| area (um2) | 17.5 | 1.40 | 12.5 |
| nodes with two cuts or more | 1.00 | 1.25 | 0.80 |
| worst delay, both output edges, at 21.1 fF (ps) | 335 | 1.03 | 326 |
| worst delay, output rise, at 21.1 fF (ps) | 335 | 1.03 | 326 |
| its arc | A1 fall |  | A1 fall |
| its output slew (ps) | 316 | 1.04 | 304 |
| worst delay, output fall, at 21.1 fF (ps) | 147 | 1.02 | 144 |
| its arc | A1 rise |  | A1 rise |
| its output slew (ps) | 110 | 1.03 | 106 |
| worst delay, both output edges, at 137.3 fF (ps) | 1217 | 1.01 | 1208 |
| worst delay, output rise, at 137.3 fF (ps) | 1217 | 1.01 | 1208 |
| its arc | A1 fall |  | A1 fall |
| its output slew (ps) | 1525 | 1.01 | 1513 |
| worst delay, output fall, at 137.3 fF (ps) | 461 | 1.01 | 458 |
| its arc | A1 rise |  | A1 rise |
| its output slew (ps) | 526 | 1.01 | 522 |
| energy per output rise at 21.1 fF (fJ) | 98.9 | 1.03 | 96.3 |
| energy per output fall at 21.1 fF (fJ) | 7.46 | 1.15 | 6.50 |
| energy per output rise at 137.3 fF (fJ) | 476 | 1.01 | 474 |
| energy per output fall at 137.3 fF (fJ) | 8.05 | 1.13 | 7.10 |
| leakage, mean of 16 states (pW) | 4.44 | 1.00 | 4.44 |
| input capacitance, mean of 4 pins (fF) | 4.79 | 1.01 | 4.73 |
| input capacitance, largest pin (fF) | 4.89 | 1.01 | 4.83 |

o22ai (Y = !((A1 | A2) & (B1 | B2))) beside sky130_fd_sc_hd__o22ai_2 at ss

Input slew 223.6 ps, the fourth of the sky130_fd_sc_hd__o22ai_2 tables. Fanout load 12.1 fF, the point of its grid nearest four times its A1 capacitance of 4.397 fF. Large load 291.5 fF, the last point of its grid.

| figure | twinsite__o22ai_2 | to kit | sky130_fd_sc_hd__o22ai_2 |
|---|---|---|---|
| area (um2) | 17.5 | 1.40 | 12.5 |
| nodes with two cuts or more | 1.00 | 1.25 | 0.80 |
| worst delay, both output edges, at 12.1 fF (ps) | 414 | 1.04 | 399 |
| worst delay, output rise, at 12.1 fF (ps) | 414 | 1.04 | 399 |
| its arc | A1 fall |  | A1 fall |
| its output slew (ps) | 317 | 1.06 | 298 |
| worst delay, output fall, at 12.1 fF (ps) | 219 | 1.03 | 213 |
| its arc | A1 rise |  | A1 rise |
| its output slew (ps) | 131 | 1.05 | 124 |
| worst delay, both output edges, at 291.5 fF (ps) | 3479 | 1.00 | 3464 |
| worst delay, output rise, at 291.5 fF (ps) | 3479 | 1.00 | 3464 |
| its arc | A1 fall |  | A1 fall |
| its output slew (ps) | 4443 | 1.00 | 4425 |
| worst delay, output fall, at 291.5 fF (ps) | 1465 | 1.00 | 1459 |
| its arc | A1 rise |  | A1 rise |
| its output slew (ps) | 1790 | 1.00 | 1783 |
| energy per output rise at 12.1 fF (fJ) | 55.2 | 1.05 | 52.9 |
| energy per output fall at 12.1 fF (fJ) | 6.41 | 1.15 | 5.55 |
| energy per output rise at 291.5 fF (fJ) | 771 | 1.00 | 769 |
| energy per output fall at 291.5 fF (fJ) | 7.37 | 1.13 | 6.52 |
| leakage, mean of 16 states (pW) | 16.6 | 1.09 | 15.2 |
| input capacitance, mean of 4 pins (fF) | 4.69 | 1.01 | 4.63 |
| input capacitance, largest pin (fF) | 4.79 | 1.01 | 4.73 |

The antenna diodes are compared in pairs, each twinsite diode beside the kit's diode of the same drive, on the same extracted netlists. Forward current is the current into DIODE at an operating point with DIODE at -0.5 V against VNB, and reverse current the current out of it with DIODE at VDD. Capacitance is the charge that DIODE takes over a ramp from 0 to VDD in 1 ns, divided by VDD, which is how the Liberty files and the diode bench measure it. Junction area is the sum of the area parameters of the cell's diodes in its schematic (cells/ for twinsite, the kit's netlist for the kit). ngspice puts gmin across every junction, so gmin times VDD of each reverse current, per junction, is the simulator's and not the junction's.

diode (antenna diode on DIODE) beside sky130_fd_sc_hd__diode_2 at tt

Reverse bias 1.80 V. Of the reverse current, gmin (1e-15 S) carries 3.60 fA in twinsite__diode_2 and 1.80 fA in sky130_fd_sc_hd__diode_2.

| figure | twinsite__diode_2 | to kit | sky130_fd_sc_hd__diode_2 |
|---|---|---|---|
| area (um2) | 5.00 | 2.00 | 2.50 |
| junction area, from the schematic (um2) | 0.981 | 2.26 | 0.435 |
| capacitance at DIODE (fF) | 1.85 | 1.92 | 0.966 |
| forward current at DIODE = -0.5 V (nA) | 11.1 | 2.19 | 5.08 |
| reverse current at DIODE = VDD (fA) | 6.82 | 2.09 | 3.27 |

diode (antenna diode on DIODE) beside sky130_fd_sc_hd__diode_2 at ss

Reverse bias 1.60 V. Of the reverse current, gmin (1e-15 S) carries 3.20 fA in twinsite__diode_2 and 1.60 fA in sky130_fd_sc_hd__diode_2.

| figure | twinsite__diode_2 | to kit | sky130_fd_sc_hd__diode_2 |
|---|---|---|---|
| area (um2) | 5.00 | 2.00 | 2.50 |
| junction area, from the schematic (um2) | 0.981 | 2.26 | 0.435 |
| capacitance at DIODE (fF) | 2.08 | 1.95 | 1.07 |
| forward current at DIODE = -0.5 V (nA) | 1821 | 2.14 | 850 |
| reverse current at DIODE = VDD (fA) | 10888 | 2.14 | 5080 |
