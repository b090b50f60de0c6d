Made by compare/ at commit da4b53b (`make compare`); the lines below are generated, do not edit.

Each cell is the netlist that `signoff extract signoff/twinsite.toml` writes, the kit's cells too, so that every cell passes through the same Magic extraction. The cells are compared in families. A family holds the twinsite cells of one function and drive beside the kit cell of the same function and drive, and runs at the slew and loads of that kit cell's own Liberty tables, so no figure of one family is taken on another family's grid. One ngspice process per family loads its tt, ss and ff circuits and runs them in turn with one thread. The input is a straight ramp whose 20 to 80 percent time is the fourth slew of the kit cell's tables at the corner. Delay is 50 to 50 percent, output slew 20 to 80 percent. For each input and edge the side state with the largest delay is taken. The Liberty files hold a table for each side state, and a timing tool takes the worst of them. Of these arcs the worst whose output rises and the worst whose output falls are shown, each with its output slew, and their ratios are taken to the kit's arc of the same output edge. The worst delay over both edges is shown against the kit's worst over both edges, without a slew. Energy is the charge from the cell's own VPWR over the whole run times VDD, the load's charge included, as a mean over the arcs whose output rises or falls. Leakage is the power that VPWR and the input sources deliver at an operating point in each input state, as a mean over the states. Input capacitance is the input source's charge over the swing under the first side state. Area is the LEF's width times height, the share of nodes with two cuts or more comes from checks/cuts.py, and the mean critical area for shorts and opens of every layer comes from reports/critical_area.md. Ratios are to the family's kit cell. Not measured: other slews, hold and setup (the cells are combinational), noise, mismatch, temperature or supply beyond the 3 corners, and any yield figure; the report sets no target.

A cell named with a diode cell on each input is the plain twinsite cell with a separate twinsite__diode_2 on each input, as a designer would place them beside it, each diode's DIODE joined to its input. Its area is the plain cell's and the diode cells' together, and its share of nodes with two cuts or more is counted over all of their nodes. Its other figures come from the same runs as every other cell's. The tables after the families set each cell with its diodes inside against it.

a22oi (Y = !((A1 & A2) | (B1 & B2))) beside sky130_fd_sc_hd__a22oi_2 at tt

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a22oi_2 tables. Fanout load 24.4 fF, the point of its grid nearest four times its A1 capacitance of 4.262 fF. Large load 170.3 fF, the last point of its grid.

| figure | twinsite__a22oi_min_2 | to kit | twinsite__a22oi_2 | to kit | twinsite__a22oi_ad_2 | to kit | twinsite__a22oi_2 with twinsite__diode_2 on each input | to kit | sky130_fd_sc_hd__a22oi_2 |
|---|---|---|---|---|---|---|---|---|---|
| area (um2) | 12.5 | 1.00 | 17.5 | 1.40 | 22.5 | 1.80 | 37.5 | 3.00 | 12.5 |
| mean critical area, shorts and opens (um2) | 9.11 | 0.92 | 10.5 | 1.05 | 12.8 | 1.29 | 13.8 | 1.39 | 9.94 |
| nodes with two cuts or more | 0.46 | 1.00 | 1.00 | 2.17 | 1.00 | 2.17 | 1.00 | 2.17 | 0.46 |
| worst delay, both output edges, at 24.4 fF (ps) | 352 | 0.98 | 369 | 1.02 | 366 | 1.01 | 369 | 1.02 | 361 |
| worst delay, output rise, at 24.4 fF (ps) | 352 | 0.98 | 369 | 1.02 | 366 | 1.01 | 369 | 1.02 | 361 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 336 | 0.98 | 353 | 1.03 | 348 | 1.02 | 353 | 1.03 | 342 |
| worst delay, output fall, at 24.4 fF (ps) | 146 | 0.99 | 151 | 1.02 | 151 | 1.02 | 151 | 1.02 | 148 |
| its arc | A1 rise |  | A2 rise |  | A1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 118 | 1.00 | 123 | 1.04 | 123 | 1.04 | 123 | 1.04 | 118 |
| worst delay, both output edges, at 170.3 fF (ps) | 1457 | 0.99 | 1474 | 1.01 | 1470 | 1.00 | 1474 | 1.01 | 1466 |
| worst delay, output rise, at 170.3 fF (ps) | 1457 | 0.99 | 1474 | 1.01 | 1470 | 1.00 | 1474 | 1.01 | 1466 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 1853 | 1.00 | 1870 | 1.01 | 1865 | 1.00 | 1870 | 1.01 | 1860 |
| worst delay, output fall, at 170.3 fF (ps) | 538 | 1.00 | 543 | 1.01 | 543 | 1.00 | 543 | 1.01 | 540 |
| its arc | A2 rise |  | A2 rise |  | A1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 640 | 1.00 | 645 | 1.01 | 645 | 1.01 | 645 | 1.01 | 640 |
| energy per output rise at 24.4 fF (fJ) | 107 | 0.99 | 110 | 1.02 | 110 | 1.02 | 111 | 1.02 | 108 |
| energy per output fall at 24.4 fF (fJ) | 4.72 | 0.88 | 6.89 | 1.29 | 5.97 | 1.11 | 6.42 | 1.20 | 5.36 |
| energy per output rise at 170.3 fF (fJ) | 580 | 1.00 | 584 | 1.00 | 584 | 1.00 | 584 | 1.00 | 582 |
| energy per output fall at 170.3 fF (fJ) | 5.27 | 0.89 | 7.44 | 1.26 | 6.54 | 1.11 | 6.97 | 1.18 | 5.91 |
| leakage, mean of 16 states (pW) | 3.79 | 1.00 | 3.79 | 1.00 | 3.80 | 1.00 | 3.81 | 1.01 | 3.79 |
| input capacitance, mean of 4 pins (fF) | 4.69 | 1.00 | 4.78 | 1.02 | 5.30 | 1.13 | 6.63 | 1.41 | 4.70 |
| input capacitance, largest pin (fF) | 4.80 | 1.01 | 4.93 | 1.04 | 5.51 | 1.16 | 6.78 | 1.43 | 4.75 |

a22oi (Y = !((A1 & A2) | (B1 & B2))) beside sky130_fd_sc_hd__a22oi_2 at ss

Input slew 223.6 ps, the fourth of the sky130_fd_sc_hd__a22oi_2 tables. Fanout load 13.6 fF, the point of its grid nearest four times its A1 capacitance of 4.305 fF. Large load 367.7 fF, the last point of its grid.

| figure | twinsite__a22oi_min_2 | to kit | twinsite__a22oi_2 | to kit | twinsite__a22oi_ad_2 | to kit | twinsite__a22oi_2 with twinsite__diode_2 on each input | to kit | sky130_fd_sc_hd__a22oi_2 |
|---|---|---|---|---|---|---|---|---|---|
| area (um2) | 12.5 | 1.00 | 17.5 | 1.40 | 22.5 | 1.80 | 37.5 | 3.00 | 12.5 |
| mean critical area, shorts and opens (um2) | 9.11 | 0.92 | 10.5 | 1.05 | 12.8 | 1.29 | 13.8 | 1.39 | 9.94 |
| nodes with two cuts or more | 0.46 | 1.00 | 1.00 | 2.17 | 1.00 | 2.17 | 1.00 | 2.17 | 0.46 |
| worst delay, both output edges, at 13.6 fF (ps) | 420 | 0.97 | 448 | 1.03 | 442 | 1.02 | 448 | 1.03 | 433 |
| worst delay, output rise, at 13.6 fF (ps) | 420 | 0.97 | 448 | 1.03 | 442 | 1.02 | 448 | 1.03 | 433 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 317 | 0.97 | 342 | 1.05 | 336 | 1.03 | 342 | 1.05 | 326 |
| worst delay, output fall, at 13.6 fF (ps) | 209 | 0.99 | 217 | 1.03 | 218 | 1.03 | 217 | 1.03 | 211 |
| its arc | A1 rise |  | A2 rise |  | A1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 137 | 1.02 | 142 | 1.05 | 145 | 1.08 | 142 | 1.05 | 135 |
| worst delay, both output edges, at 367.7 fF (ps) | 4299 | 1.00 | 4327 | 1.00 | 4320 | 1.00 | 4327 | 1.00 | 4313 |
| worst delay, output rise, at 367.7 fF (ps) | 4299 | 1.00 | 4327 | 1.00 | 4320 | 1.00 | 4327 | 1.00 | 4313 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 5545 | 1.00 | 5572 | 1.00 | 5564 | 1.00 | 5572 | 1.00 | 5555 |
| worst delay, output fall, at 367.7 fF (ps) | 1784 | 1.00 | 1793 | 1.00 | 1793 | 1.00 | 1793 | 1.00 | 1787 |
| its arc | A1 rise |  | A2 rise |  | A1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 2236 | 1.00 | 2244 | 1.00 | 2246 | 1.00 | 2244 | 1.00 | 2236 |
| energy per output rise at 13.6 fF (fJ) | 56.8 | 0.98 | 59.7 | 1.03 | 59.8 | 1.03 | 60.1 | 1.04 | 57.9 |
| energy per output fall at 13.6 fF (fJ) | 4.01 | 0.88 | 5.87 | 1.29 | 5.04 | 1.11 | 5.51 | 1.21 | 4.55 |
| energy per output rise at 367.7 fF (fJ) | 964 | 1.00 | 967 | 1.00 | 967 | 1.00 | 967 | 1.00 | 965 |
| energy per output fall at 367.7 fF (fJ) | 4.87 | 0.90 | 6.76 | 1.24 | 5.97 | 1.10 | 6.39 | 1.17 | 5.44 |
| leakage, mean of 16 states (pW) | 14.6 | 0.87 | 17.8 | 1.05 | 29.5 | 1.75 | 52.6 | 3.11 | 16.9 |
| input capacitance, mean of 4 pins (fF) | 4.58 | 1.00 | 4.68 | 1.02 | 5.25 | 1.14 | 6.76 | 1.47 | 4.59 |
| input capacitance, largest pin (fF) | 4.69 | 1.01 | 4.82 | 1.04 | 5.46 | 1.18 | 6.91 | 1.49 | 4.64 |

a22oi (Y = !((A1 & A2) | (B1 & B2))) beside sky130_fd_sc_hd__a22oi_2 at ff

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a22oi_2 tables. Fanout load 10.8 fF, the point of its grid nearest four times its A1 capacitance of 4.278 fF. Large load 231.6 fF, the last point of its grid.

| figure | twinsite__a22oi_min_2 | to kit | twinsite__a22oi_2 | to kit | twinsite__a22oi_ad_2 | to kit | twinsite__a22oi_2 with twinsite__diode_2 on each input | to kit | sky130_fd_sc_hd__a22oi_2 |
|---|---|---|---|---|---|---|---|---|---|
| area (um2) | 12.5 | 1.00 | 17.5 | 1.40 | 22.5 | 1.80 | 37.5 | 3.00 | 12.5 |
| mean critical area, shorts and opens (um2) | 9.11 | 0.92 | 10.5 | 1.05 | 12.8 | 1.29 | 13.8 | 1.39 | 9.94 |
| nodes with two cuts or more | 0.46 | 1.00 | 1.00 | 2.17 | 1.00 | 2.17 | 1.00 | 2.17 | 0.46 |
| worst delay, both output edges, at 10.8 fF (ps) | 205 | 0.97 | 218 | 1.03 | 215 | 1.02 | 218 | 1.03 | 211 |
| worst delay, output rise, at 10.8 fF (ps) | 205 | 0.97 | 218 | 1.03 | 215 | 1.02 | 218 | 1.03 | 211 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 162 | 0.97 | 175 | 1.05 | 172 | 1.03 | 175 | 1.05 | 167 |
| worst delay, output fall, at 10.8 fF (ps) | 78.4 | 1.00 | 81.0 | 1.03 | 81.6 | 1.04 | 81.0 | 1.03 | 78.5 |
| its arc | A1 rise |  | A1 rise |  | A1 rise |  | A1 rise |  | A1 rise |
| its output slew (ps) | 58.4 | 1.00 | 60.4 | 1.03 | 60.6 | 1.04 | 60.4 | 1.03 | 58.4 |
| worst delay, both output edges, at 231.6 fF (ps) | 1594 | 1.00 | 1607 | 1.00 | 1604 | 1.00 | 1607 | 1.00 | 1602 |
| worst delay, output rise, at 231.6 fF (ps) | 1594 | 1.00 | 1607 | 1.00 | 1604 | 1.00 | 1607 | 1.00 | 1602 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 2098 | 1.00 | 2111 | 1.00 | 2108 | 1.00 | 2111 | 1.00 | 2103 |
| worst delay, output fall, at 231.6 fF (ps) | 472 | 1.00 | 475 | 1.00 | 475 | 1.00 | 475 | 1.00 | 473 |
| its arc | A2 rise |  | A2 rise |  | A1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 567 | 1.00 | 570 | 1.00 | 570 | 1.01 | 570 | 1.00 | 567 |
| energy per output rise at 10.8 fF (fJ) | 72.6 | 0.98 | 76.2 | 1.03 | 76.2 | 1.03 | 76.7 | 1.04 | 74.0 |
| energy per output fall at 10.8 fF (fJ) | 4.27 | 0.87 | 6.60 | 1.34 | 5.66 | 1.15 | 6.05 | 1.23 | 4.92 |
| energy per output rise at 231.6 fF (fJ) | 913 | 1.00 | 917 | 1.00 | 917 | 1.00 | 917 | 1.00 | 915 |
| energy per output fall at 231.6 fF (fJ) | 5.37 | 0.89 | 7.70 | 1.27 | 6.79 | 1.12 | 7.15 | 1.18 | 6.06 |
| leakage, mean of 16 states (pW) | 12.6 | 1.00 | 12.6 | 1.00 | 12.6 | 1.00 | 12.6 | 1.00 | 12.6 |
| input capacitance, mean of 4 pins (fF) | 4.76 | 1.00 | 4.85 | 1.02 | 5.32 | 1.11 | 6.48 | 1.36 | 4.77 |
| input capacitance, largest pin (fF) | 4.87 | 1.01 | 5.00 | 1.04 | 5.53 | 1.15 | 6.62 | 1.37 | 4.82 |

a22oi_4 (Y = !((A1 & A2) | (B1 & B2))) beside sky130_fd_sc_hd__a22oi_4 at tt

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a22oi_4 tables. Fanout load 35.1 fF, the point of its grid nearest four times its A1 capacitance of 8.310 fF. Large load 293.9 fF, the last point of its grid.

| figure | twinsite__a22oi_4 | to kit | twinsite__a22oi_ad_4 | to kit | twinsite__a22oi_4 with twinsite__diode_2 on each input | to kit | sky130_fd_sc_hd__a22oi_4 |
|---|---|---|---|---|---|---|---|
| area (um2) | 30.0 | 1.41 | 37.5 | 1.76 | 50.0 | 2.35 | 21.3 |
| mean critical area, shorts and opens (um2) | 21.2 | 1.23 | 25.3 | 1.47 | 24.5 | 1.43 | 17.2 |
| nodes with two cuts or more | 1.00 | 1.41 | 1.00 | 1.41 | 1.00 | 1.41 | 0.71 |
| worst delay, both output edges, at 35.1 fF (ps) | 316 | 1.04 | 321 | 1.06 | 316 | 1.04 | 304 |
| worst delay, output rise, at 35.1 fF (ps) | 316 | 1.04 | 321 | 1.06 | 316 | 1.04 | 304 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 283 | 1.07 | 283 | 1.07 | 283 | 1.07 | 264 |
| worst delay, output fall, at 35.1 fF (ps) | 131 | 1.03 | 134 | 1.06 | 131 | 1.03 | 127 |
| its arc | A1 rise |  | A1 rise |  | A1 rise |  | A2 rise |
| its output slew (ps) | 100 | 1.08 | 103 | 1.10 | 100 | 1.08 | 93.1 |
| worst delay, both output edges, at 293.9 fF (ps) | 1294 | 1.01 | 1299 | 1.01 | 1294 | 1.01 | 1283 |
| worst delay, output rise, at 293.9 fF (ps) | 1294 | 1.01 | 1299 | 1.01 | 1294 | 1.01 | 1283 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 1629 | 1.01 | 1629 | 1.01 | 1629 | 1.01 | 1611 |
| worst delay, output fall, at 293.9 fF (ps) | 479 | 1.01 | 482 | 1.01 | 479 | 1.01 | 475 |
| its arc | A2 rise |  | A2 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 562 | 1.01 | 565 | 1.02 | 562 | 1.01 | 556 |
| energy per output rise at 35.1 fF (fJ) | 177 | 1.03 | 177 | 1.04 | 177 | 1.03 | 171 |
| energy per output fall at 35.1 fF (fJ) | 14.5 | 1.91 | 16.0 | 2.10 | 14.0 | 1.85 | 7.61 |
| energy per output rise at 293.9 fF (fJ) | 1016 | 1.01 | 1017 | 1.01 | 1016 | 1.01 | 1010 |
| energy per output fall at 293.9 fF (fJ) | 15.8 | 1.77 | 17.4 | 1.95 | 15.3 | 1.72 | 8.92 |
| leakage, mean of 16 states (pW) | 7.58 | 1.00 | 7.59 | 1.00 | 7.61 | 1.00 | 7.58 |
| input capacitance, mean of 4 pins (fF) | 10.3 | 1.09 | 11.0 | 1.17 | 12.1 | 1.29 | 9.40 |
| input capacitance, largest pin (fF) | 11.1 | 1.16 | 11.8 | 1.24 | 12.9 | 1.35 | 9.53 |

a22oi_4 (Y = !((A1 & A2) | (B1 & B2))) beside sky130_fd_sc_hd__a22oi_4 at ss

Input slew 223.6 ps, the fourth of the sky130_fd_sc_hd__a22oi_4 tables. Fanout load 58.1 fF, the point of its grid nearest four times its A1 capacitance of 8.387 fF. Large load 626.4 fF, the last point of its grid.

| figure | twinsite__a22oi_4 | to kit | twinsite__a22oi_ad_4 | to kit | twinsite__a22oi_4 with twinsite__diode_2 on each input | to kit | sky130_fd_sc_hd__a22oi_4 |
|---|---|---|---|---|---|---|---|
| area (um2) | 30.0 | 1.41 | 37.5 | 1.76 | 50.0 | 2.35 | 21.3 |
| mean critical area, shorts and opens (um2) | 21.2 | 1.23 | 25.3 | 1.47 | 24.5 | 1.43 | 17.2 |
| nodes with two cuts or more | 1.00 | 1.41 | 1.00 | 1.41 | 1.00 | 1.41 | 0.71 |
| worst delay, both output edges, at 58.1 fF (ps) | 617 | 1.03 | 625 | 1.04 | 617 | 1.03 | 598 |
| worst delay, output rise, at 58.1 fF (ps) | 617 | 1.03 | 625 | 1.04 | 617 | 1.03 | 598 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 575 | 1.05 | 575 | 1.05 | 575 | 1.05 | 546 |
| worst delay, output fall, at 58.1 fF (ps) | 288 | 1.03 | 293 | 1.05 | 288 | 1.03 | 279 |
| its arc | A1 rise |  | A1 rise |  | A1 rise |  | A2 rise |
| its output slew (ps) | 233 | 1.05 | 237 | 1.07 | 233 | 1.05 | 222 |
| worst delay, both output edges, at 626.4 fF (ps) | 3721 | 1.00 | 3729 | 1.01 | 3721 | 1.00 | 3703 |
| worst delay, output rise, at 626.4 fF (ps) | 3721 | 1.00 | 3729 | 1.01 | 3721 | 1.00 | 3703 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 4769 | 1.01 | 4769 | 1.01 | 4769 | 1.01 | 4741 |
| worst delay, output fall, at 626.4 fF (ps) | 1546 | 1.00 | 1552 | 1.01 | 1546 | 1.00 | 1539 |
| its arc | A2 rise |  | A2 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 1922 | 1.01 | 1927 | 1.01 | 1922 | 1.01 | 1910 |
| energy per output rise at 58.1 fF (fJ) | 200 | 1.02 | 200 | 1.03 | 200 | 1.03 | 195 |
| energy per output fall at 58.1 fF (fJ) | 13.0 | 1.77 | 14.2 | 1.94 | 12.6 | 1.72 | 7.33 |
| energy per output rise at 626.4 fF (fJ) | 1654 | 1.00 | 1655 | 1.00 | 1655 | 1.00 | 1650 |
| energy per output fall at 626.4 fF (fJ) | 14.2 | 1.67 | 15.6 | 1.83 | 13.8 | 1.62 | 8.50 |
| leakage, mean of 16 states (pW) | 33.6 | 1.19 | 46.8 | 1.66 | 68.4 | 2.43 | 28.2 |
| input capacitance, mean of 4 pins (fF) | 10.1 | 1.09 | 10.9 | 1.18 | 12.1 | 1.32 | 9.19 |
| input capacitance, largest pin (fF) | 10.9 | 1.16 | 11.7 | 1.25 | 12.9 | 1.39 | 9.33 |

a22oi_4 (Y = !((A1 & A2) | (B1 & B2))) beside sky130_fd_sc_hd__a22oi_4 at ff

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a22oi_4 tables. Fanout load 43.0 fF, the point of its grid nearest four times its A1 capacitance of 8.327 fF. Large load 398.3 fF, the last point of its grid.

| figure | twinsite__a22oi_4 | to kit | twinsite__a22oi_ad_4 | to kit | twinsite__a22oi_4 with twinsite__diode_2 on each input | to kit | sky130_fd_sc_hd__a22oi_4 |
|---|---|---|---|---|---|---|---|
| area (um2) | 30.0 | 1.41 | 37.5 | 1.76 | 50.0 | 2.35 | 21.3 |
| mean critical area, shorts and opens (um2) | 21.2 | 1.23 | 25.3 | 1.47 | 24.5 | 1.43 | 17.2 |
| nodes with two cuts or more | 1.00 | 1.41 | 1.00 | 1.41 | 1.00 | 1.41 | 0.71 |
| worst delay, both output edges, at 43.0 fF (ps) | 285 | 1.03 | 289 | 1.05 | 285 | 1.03 | 276 |
| worst delay, output rise, at 43.0 fF (ps) | 285 | 1.03 | 289 | 1.05 | 285 | 1.03 | 276 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 271 | 1.06 | 271 | 1.06 | 271 | 1.06 | 257 |
| worst delay, output fall, at 43.0 fF (ps) | 103 | 1.03 | 104 | 1.05 | 103 | 1.03 | 99.3 |
| its arc | A1 rise |  | A1 rise |  | A1 rise |  | A1 rise |
| its output slew (ps) | 81.4 | 1.04 | 82.6 | 1.06 | 81.4 | 1.04 | 78.1 |
| worst delay, both output edges, at 398.3 fF (ps) | 1399 | 1.01 | 1404 | 1.01 | 1399 | 1.01 | 1391 |
| worst delay, output rise, at 398.3 fF (ps) | 1399 | 1.01 | 1404 | 1.01 | 1399 | 1.01 | 1391 |
| its arc | A2 fall |  | A2 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 1828 | 1.01 | 1829 | 1.01 | 1828 | 1.01 | 1814 |
| worst delay, output fall, at 398.3 fF (ps) | 415 | 1.01 | 417 | 1.01 | 415 | 1.01 | 413 |
| its arc | A2 rise |  | A2 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 495 | 1.01 | 496 | 1.01 | 495 | 1.01 | 491 |
| energy per output rise at 43.0 fF (fJ) | 235 | 1.02 | 236 | 1.03 | 235 | 1.03 | 229 |
| energy per output fall at 43.0 fF (fJ) | 15.2 | 2.04 | 16.9 | 2.27 | 14.7 | 1.97 | 7.46 |
| energy per output rise at 398.3 fF (fJ) | 1586 | 1.00 | 1587 | 1.00 | 1587 | 1.00 | 1581 |
| energy per output fall at 398.3 fF (fJ) | 16.6 | 1.86 | 18.4 | 2.06 | 16.1 | 1.80 | 8.93 |
| leakage, mean of 16 states (pW) | 25.2 | 1.00 | 25.2 | 1.00 | 25.2 | 1.00 | 25.2 |
| input capacitance, mean of 4 pins (fF) | 10.4 | 1.09 | 11.1 | 1.17 | 12.0 | 1.26 | 9.55 |
| input capacitance, largest pin (fF) | 11.2 | 1.16 | 11.9 | 1.23 | 12.8 | 1.33 | 9.68 |

a22o (X = (A1 & A2) | (B1 & B2)) beside sky130_fd_sc_hd__a22o_2 at tt

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a22o_2 tables. Fanout load 12.3 fF, the point of its grid nearest four times its A1 capacitance of 2.335 fF. Large load 301.2 fF, the last point of its grid.

| figure | twinsite__a22o_nand_2 | to kit | twinsite__a22o_aoi_2 | to kit | sky130_fd_sc_hd__a22o_2 |
|---|---|---|---|---|---|
| area (um2) | 27.5 | 2.75 | 17.5 | 1.75 | 10.0 |
| mean critical area, shorts and opens (um2) | 15.5 | 1.87 | 9.65 | 1.17 | 8.27 |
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
| mean critical area, shorts and opens (um2) | 15.5 | 1.87 | 9.65 | 1.17 | 8.27 |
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

a22o (X = (A1 & A2) | (B1 & B2)) beside sky130_fd_sc_hd__a22o_2 at ff

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a22o_2 tables. Fanout load 14.1 fF, the point of its grid nearest four times its A1 capacitance of 2.365 fF. Large load 400.1 fF, the last point of its grid.

| figure | twinsite__a22o_nand_2 | to kit | twinsite__a22o_aoi_2 | to kit | sky130_fd_sc_hd__a22o_2 |
|---|---|---|---|---|---|
| area (um2) | 27.5 | 2.75 | 17.5 | 1.75 | 10.0 |
| mean critical area, shorts and opens (um2) | 15.5 | 1.87 | 9.65 | 1.17 | 8.27 |
| nodes with two cuts or more | 1.00 | 2.33 | 1.00 | 2.33 | 0.43 |
| worst delay, both output edges, at 14.1 fF (ps) | 193 | 0.75 | 282 | 1.09 | 258 |
| worst delay, output rise, at 14.1 fF (ps) | 193 | 1.22 | 167 | 1.06 | 158 |
| its arc | B2 rise |  | A1 rise |  | A1 rise |
| its output slew (ps) | 114 | 1.40 | 83.5 | 1.02 | 81.8 |
| worst delay, output fall, at 14.1 fF (ps) | 182 | 0.71 | 282 | 1.09 | 258 |
| its arc | B1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 38.5 | 0.70 | 59.5 | 1.08 | 55.2 |
| worst delay, both output edges, at 400.1 fF (ps) | 1505 | 1.03 | 1477 | 1.01 | 1468 |
| worst delay, output rise, at 400.1 fF (ps) | 1505 | 1.03 | 1477 | 1.01 | 1468 |
| its arc | B2 rise |  | A1 rise |  | A1 rise |
| its output slew (ps) | 1981 | 1.02 | 1948 | 1.00 | 1947 |
| worst delay, output fall, at 400.1 fF (ps) | 540 | 0.74 | 756 | 1.04 | 726 |
| its arc | B1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 486 | 0.80 | 609 | 1.00 | 608 |
| energy per output rise at 14.1 fF (fJ) | 80.8 | 1.14 | 73.1 | 1.03 | 70.7 |
| energy per output fall at 14.1 fF (fJ) | 48.0 | 1.49 | 35.4 | 1.10 | 32.3 |
| energy per output rise at 400.1 fF (fJ) | 1550 | 1.01 | 1541 | 1.00 | 1538 |
| energy per output fall at 400.1 fF (fJ) | 48.0 | 1.45 | 36.3 | 1.10 | 33.1 |
| leakage, mean of 16 states (pW) | 32.1 | 1.85 | 17.4 | 1.00 | 17.4 |
| input capacitance, mean of 4 pins (fF) | 2.56 | 1.01 | 2.59 | 1.02 | 2.53 |
| input capacitance, largest pin (fF) | 2.58 | 1.00 | 2.63 | 1.02 | 2.57 |

a22o_4 (X = (A1 & A2) | (B1 & B2)) beside sky130_fd_sc_hd__a22o_4 at tt

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a22o_4 tables. Fanout load 16.7 fF, the point of its grid nearest four times its A1 capacitance of 4.332 fF. Large load 556.6 fF, the last point of its grid.

| figure | twinsite__a22o_nand_4 | to kit | twinsite__a22o_aoi_4 | to kit | sky130_fd_sc_hd__a22o_4 |
|---|---|---|---|---|---|
| area (um2) | 40.0 | 2.29 | 25.0 | 1.43 | 17.5 |
| mean critical area, shorts and opens (um2) | 28.1 | 1.87 | 15.5 | 1.03 | 15.0 |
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
| mean critical area, shorts and opens (um2) | 28.1 | 1.87 | 15.5 | 1.03 | 15.0 |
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

a22o_4 (X = (A1 & A2) | (B1 & B2)) beside sky130_fd_sc_hd__a22o_4 at ff

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a22o_4 tables. Fanout load 19.1 fF, the point of its grid nearest four times its A1 capacitance of 4.379 fF. Large load 729.7 fF, the last point of its grid.

| figure | twinsite__a22o_nand_4 | to kit | twinsite__a22o_aoi_4 | to kit | sky130_fd_sc_hd__a22o_4 |
|---|---|---|---|---|---|
| area (um2) | 40.0 | 2.29 | 25.0 | 1.43 | 17.5 |
| mean critical area, shorts and opens (um2) | 28.1 | 1.87 | 15.5 | 1.03 | 15.0 |
| nodes with two cuts or more | 1.00 | 2.38 | 1.00 | 2.38 | 0.42 |
| worst delay, both output edges, at 19.1 fF (ps) | 171 | 0.71 | 249 | 1.04 | 240 |
| worst delay, output rise, at 19.1 fF (ps) | 171 | 1.25 | 141 | 1.03 | 137 |
| its arc | A2 rise |  | A1 rise |  | A1 rise |
| its output slew (ps) | 88.8 | 1.45 | 61.9 | 1.01 | 61.2 |
| worst delay, output fall, at 19.1 fF (ps) | 171 | 0.71 | 249 | 1.04 | 240 |
| its arc | A1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 32.0 | 0.70 | 47.3 | 1.03 | 46.0 |
| worst delay, both output edges, at 729.7 fF (ps) | 1378 | 1.03 | 1347 | 1.00 | 1343 |
| worst delay, output rise, at 729.7 fF (ps) | 1378 | 1.03 | 1347 | 1.00 | 1343 |
| its arc | A2 rise |  | A1 rise |  | A1 rise |
| its output slew (ps) | 1807 | 1.02 | 1778 | 1.00 | 1778 |
| worst delay, output fall, at 729.7 fF (ps) | 506 | 0.75 | 688 | 1.02 | 676 |
| its arc | A1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 448 | 0.80 | 557 | 1.00 | 557 |
| energy per output rise at 19.1 fF (fJ) | 123 | 1.19 | 107 | 1.03 | 104 |
| energy per output fall at 19.1 fF (fJ) | 88.2 | 1.42 | 63.0 | 1.02 | 62.0 |
| energy per output rise at 729.7 fF (fJ) | 2831 | 1.01 | 2811 | 1.00 | 2807 |
| energy per output fall at 729.7 fF (fJ) | 85.4 | 1.37 | 63.4 | 1.02 | 62.3 |
| leakage, mean of 16 states (pW) | 64.3 | 1.85 | 34.8 | 1.00 | 34.8 |
| input capacitance, mean of 4 pins (fF) | 4.90 | 0.98 | 4.84 | 0.97 | 5.00 |
| input capacitance, largest pin (fF) | 4.95 | 0.93 | 4.94 | 0.92 | 5.34 |

o22ai (Y = !((A1 | A2) & (B1 | B2))) beside sky130_fd_sc_hd__o22ai_2 at tt

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__o22ai_2 tables. Fanout load 21.1 fF, the point of its grid nearest four times its A1 capacitance of 4.367 fF. Large load 137.3 fF, the last point of its grid.

| figure | twinsite__o22ai_2 | to kit | sky130_fd_sc_hd__o22ai_2 |
|---|---|---|---|
| area (um2) | 17.5 | 1.40 | 12.5 |
| mean critical area, shorts and opens (um2) | 10.9 | 1.09 | 10.0 |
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
| mean critical area, shorts and opens (um2) | 10.9 | 1.09 | 10.0 |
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

o22ai (Y = !((A1 | A2) & (B1 | B2))) beside sky130_fd_sc_hd__o22ai_2 at ff

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__o22ai_2 tables. Fanout load 26.3 fF, the point of its grid nearest four times its A1 capacitance of 4.353 fF. Large load 190.4 fF, the last point of its grid.

| figure | twinsite__o22ai_2 | to kit | sky130_fd_sc_hd__o22ai_2 |
|---|---|---|---|
| area (um2) | 17.5 | 1.40 | 12.5 |
| mean critical area, shorts and opens (um2) | 10.9 | 1.09 | 10.0 |
| nodes with two cuts or more | 1.00 | 1.25 | 0.80 |
| worst delay, both output edges, at 26.3 fF (ps) | 308 | 1.02 | 302 |
| worst delay, output rise, at 26.3 fF (ps) | 308 | 1.02 | 302 |
| its arc | A1 fall |  | A1 fall |
| its output slew (ps) | 309 | 1.03 | 300 |
| worst delay, output fall, at 26.3 fF (ps) | 114 | 1.02 | 112 |
| its arc | A1 rise |  | A1 rise |
| its output slew (ps) | 86.7 | 1.02 | 84.8 |
| worst delay, both output edges, at 190.4 fF (ps) | 1342 | 1.01 | 1335 |
| worst delay, output rise, at 190.4 fF (ps) | 1342 | 1.01 | 1335 |
| its arc | A1 fall |  | A1 fall |
| its output slew (ps) | 1749 | 1.01 | 1739 |
| worst delay, output fall, at 190.4 fF (ps) | 406 | 1.00 | 404 |
| its arc | A1 rise |  | A1 rise |
| its output slew (ps) | 472 | 1.00 | 469 |
| energy per output rise at 26.3 fF (fJ) | 134 | 1.02 | 132 |
| energy per output fall at 26.3 fF (fJ) | 7.67 | 1.15 | 6.68 |
| energy per output rise at 190.4 fF (fJ) | 759 | 1.00 | 757 |
| energy per output fall at 190.4 fF (fJ) | 8.32 | 1.13 | 7.34 |
| leakage, mean of 16 states (pW) | 15.0 | 1.00 | 15.0 |
| input capacitance, mean of 4 pins (fF) | 4.87 | 1.01 | 4.81 |
| input capacitance, largest pin (fF) | 4.97 | 1.01 | 4.91 |

a32oi (Y = !((A1 & A2 & A3) | (B1 & B2))) beside sky130_fd_sc_hd__a32oi_2 at tt

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a32oi_2 tables. Fanout load 23.0 fF, the point of its grid nearest four times its A1 capacitance of 4.351 fF. Large load 155.7 fF, the last point of its grid.

| figure | twinsite__a32oi_2 | to kit | sky130_fd_sc_hd__a32oi_2 |
|---|---|---|---|
| area (um2) | 22.5 | 1.38 | 16.3 |
| mean critical area, shorts and opens (um2) | 12.6 | 1.01 | 12.6 |
| nodes with two cuts or more | 1.00 | 1.54 | 0.65 |
| worst delay, both output edges, at 23.0 fF (ps) | 382 | 1.02 | 373 |
| worst delay, output rise, at 23.0 fF (ps) | 382 | 1.02 | 373 |
| its arc | A3 fall |  | A3 fall |
| its output slew (ps) | 354 | 1.04 | 340 |
| worst delay, output fall, at 23.0 fF (ps) | 195 | 1.03 | 190 |
| its arc | A2 rise |  | A3 rise |
| its output slew (ps) | 170 | 1.05 | 162 |
| worst delay, both output edges, at 155.7 fF (ps) | 1388 | 1.01 | 1380 |
| worst delay, output rise, at 155.7 fF (ps) | 1388 | 1.01 | 1380 |
| its arc | A3 fall |  | A3 fall |
| its output slew (ps) | 1736 | 1.01 | 1721 |
| worst delay, output fall, at 155.7 fF (ps) | 701 | 1.01 | 697 |
| its arc | A2 rise |  | A3 rise |
| its output slew (ps) | 848 | 1.01 | 840 |
| energy per output rise at 23.0 fF (fJ) | 111 | 1.02 | 109 |
| energy per output fall at 23.0 fF (fJ) | 8.15 | 1.52 | 5.36 |
| energy per output rise at 155.7 fF (fJ) | 541 | 1.00 | 540 |
| energy per output fall at 155.7 fF (fJ) | 8.71 | 1.46 | 5.95 |
| leakage, mean of 32 states (pW) | 3.41 | 1.00 | 3.41 |
| input capacitance, mean of 5 pins (fF) | 4.75 | 0.99 | 4.78 |
| input capacitance, largest pin (fF) | 4.91 | 1.00 | 4.91 |

a32oi (Y = !((A1 & A2 & A3) | (B1 & B2))) beside sky130_fd_sc_hd__a32oi_2 at ss

Input slew 223.6 ps, the fourth of the sky130_fd_sc_hd__a32oi_2 tables. Fanout load 12.9 fF, the point of its grid nearest four times its A1 capacitance of 4.400 fF. Large load 331.1 fF, the last point of its grid.

| figure | twinsite__a32oi_2 | to kit | sky130_fd_sc_hd__a32oi_2 |
|---|---|---|---|
| area (um2) | 22.5 | 1.38 | 16.3 |
| mean critical area, shorts and opens (um2) | 12.6 | 1.01 | 12.6 |
| nodes with two cuts or more | 1.00 | 1.54 | 0.65 |
| worst delay, both output edges, at 12.9 fF (ps) | 473 | 1.03 | 458 |
| worst delay, output rise, at 12.9 fF (ps) | 473 | 1.03 | 458 |
| its arc | A3 fall |  | A3 fall |
| its output slew (ps) | 354 | 1.07 | 331 |
| worst delay, output fall, at 12.9 fF (ps) | 281 | 1.03 | 272 |
| its arc | A3 rise |  | A3 rise |
| its output slew (ps) | 204 | 1.07 | 190 |
| worst delay, both output edges, at 331.1 fF (ps) | 3963 | 1.00 | 3949 |
| worst delay, output rise, at 331.1 fF (ps) | 3963 | 1.00 | 3949 |
| its arc | A3 fall |  | A3 fall |
| its output slew (ps) | 5057 | 1.00 | 5034 |
| worst delay, output fall, at 331.1 fF (ps) | 2363 | 1.00 | 2354 |
| its arc | A3 rise |  | A3 rise |
| its output slew (ps) | 2974 | 1.00 | 2961 |
| energy per output rise at 12.9 fF (fJ) | 61.9 | 1.03 | 60.2 |
| energy per output fall at 12.9 fF (fJ) | 6.96 | 1.53 | 4.55 |
| energy per output rise at 331.1 fF (fJ) | 877 | 1.00 | 875 |
| energy per output fall at 331.1 fF (fJ) | 7.88 | 1.43 | 5.52 |
| leakage, mean of 32 states (pW) | 17.6 | 1.12 | 15.7 |
| input capacitance, mean of 5 pins (fF) | 4.64 | 0.99 | 4.67 |
| input capacitance, largest pin (fF) | 4.81 | 1.00 | 4.80 |

a32oi (Y = !((A1 & A2 & A3) | (B1 & B2))) beside sky130_fd_sc_hd__a32oi_2 at ff

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a32oi_2 tables. Fanout load 28.3 fF, the point of its grid nearest four times its A1 capacitance of 4.366 fF. Large load 212.4 fF, the last point of its grid.

| figure | twinsite__a32oi_2 | to kit | sky130_fd_sc_hd__a32oi_2 |
|---|---|---|---|
| area (um2) | 22.5 | 1.38 | 16.3 |
| mean critical area, shorts and opens (um2) | 12.6 | 1.01 | 12.6 |
| nodes with two cuts or more | 1.00 | 1.54 | 0.65 |
| worst delay, both output edges, at 28.3 fF (ps) | 348 | 1.02 | 342 |
| worst delay, output rise, at 28.3 fF (ps) | 348 | 1.02 | 342 |
| its arc | A3 fall |  | A3 fall |
| its output slew (ps) | 343 | 1.03 | 333 |
| worst delay, output fall, at 28.3 fF (ps) | 145 | 1.02 | 142 |
| its arc | A2 rise |  | A2 rise |
| its output slew (ps) | 127 | 1.04 | 122 |
| worst delay, both output edges, at 212.4 fF (ps) | 1506 | 1.00 | 1501 |
| worst delay, output rise, at 212.4 fF (ps) | 1506 | 1.00 | 1501 |
| its arc | A3 fall |  | A3 fall |
| its output slew (ps) | 1958 | 1.01 | 1948 |
| worst delay, output fall, at 212.4 fF (ps) | 593 | 1.01 | 590 |
| its arc | A2 rise |  | A2 rise |
| its output slew (ps) | 728 | 1.01 | 723 |
| energy per output rise at 28.3 fF (fJ) | 149 | 1.01 | 147 |
| energy per output fall at 28.3 fF (fJ) | 8.42 | 1.56 | 5.40 |
| energy per output rise at 212.4 fF (fJ) | 850 | 1.00 | 848 |
| energy per output fall at 212.4 fF (fJ) | 9.09 | 1.49 | 6.11 |
| leakage, mean of 32 states (pW) | 11.3 | 1.00 | 11.3 |
| input capacitance, mean of 5 pins (fF) | 4.82 | 0.99 | 4.86 |
| input capacitance, largest pin (fF) | 4.98 | 1.00 | 4.98 |

a32o (X = (A1 & A2 & A3) | (B1 & B2)) beside sky130_fd_sc_hd__a32o_2 at tt

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a32o_2 tables. Fanout load 11.5 fF, the point of its grid nearest four times its A1 capacitance of 2.291 fF. Large load 264.6 fF, the last point of its grid.

| figure | twinsite__a32o_nand_2 | to kit | twinsite__a32o_aoi_2 | to kit | sky130_fd_sc_hd__a32o_2 |
|---|---|---|---|---|---|
| area (um2) | 30.0 | 2.67 | 20.0 | 1.78 | 11.3 |
| mean critical area, shorts and opens (um2) | 16.7 | 1.91 | 10.2 | 1.16 | 8.76 |
| nodes with two cuts or more | 1.00 | 1.82 | 1.00 | 1.82 | 0.55 |
| worst delay, both output edges, at 11.5 fF (ps) | 269 | 0.80 | 376 | 1.11 | 338 |
| worst delay, output rise, at 11.5 fF (ps) | 269 | 1.14 | 260 | 1.10 | 237 |
| its arc | A3 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 105 | 1.15 | 93.7 | 1.03 | 90.6 |
| worst delay, output fall, at 11.5 fF (ps) | 223 | 0.66 | 376 | 1.11 | 338 |
| its arc | A3 fall |  | A3 fall |  | A3 fall |
| its output slew (ps) | 52.3 | 0.83 | 68.9 | 1.09 | 63.2 |
| worst delay, both output edges, at 264.6 fF (ps) | 1215 | 1.03 | 1206 | 1.02 | 1180 |
| worst delay, output rise, at 264.6 fF (ps) | 1215 | 1.03 | 1206 | 1.02 | 1180 |
| its arc | A3 rise |  | A3 rise |  | A2 rise |
| its output slew (ps) | 1419 | 1.01 | 1405 | 1.00 | 1406 |
| worst delay, output fall, at 264.6 fF (ps) | 577 | 0.74 | 827 | 1.06 | 777 |
| its arc | A3 fall |  | A3 fall |  | A3 fall |
| its output slew (ps) | 491 | 0.85 | 578 | 1.00 | 576 |
| energy per output rise at 11.5 fF (fJ) | 61.2 | 1.19 | 54.8 | 1.06 | 51.6 |
| energy per output fall at 11.5 fF (fJ) | 39.3 | 1.28 | 32.8 | 1.07 | 30.8 |
| energy per output rise at 264.6 fF (fJ) | 885 | 1.01 | 877 | 1.00 | 874 |
| energy per output fall at 264.6 fF (fJ) | 40.1 | 1.25 | 34.2 | 1.07 | 32.0 |
| leakage, mean of 32 states (pW) | 9.89 | 1.83 | 5.40 | 1.00 | 5.40 |
| input capacitance, mean of 5 pins (fF) | 2.52 | 1.00 | 2.48 | 0.99 | 2.52 |
| input capacitance, largest pin (fF) | 2.58 | 0.98 | 2.57 | 0.97 | 2.65 |

a32o (X = (A1 & A2 & A3) | (B1 & B2)) beside sky130_fd_sc_hd__a32o_2 at ss

Input slew 223.6 ps, the fourth of the sky130_fd_sc_hd__a32o_2 tables. Fanout load 5.3 fF, the point of its grid nearest four times its A1 capacitance of 2.321 fF. Large load 592.1 fF, the last point of its grid.

| figure | twinsite__a32o_nand_2 | to kit | twinsite__a32o_aoi_2 | to kit | sky130_fd_sc_hd__a32o_2 |
|---|---|---|---|---|---|
| area (um2) | 30.0 | 2.67 | 20.0 | 1.78 | 11.3 |
| mean critical area, shorts and opens (um2) | 16.7 | 1.91 | 10.2 | 1.16 | 8.76 |
| nodes with two cuts or more | 1.00 | 1.82 | 1.00 | 1.82 | 0.55 |
| worst delay, both output edges, at 5.3 fF (ps) | 418 | 0.83 | 562 | 1.12 | 503 |
| worst delay, output rise, at 5.3 fF (ps) | 418 | 1.15 | 404 | 1.11 | 363 |
| its arc | A3 rise |  | A3 rise |  | A2 rise |
| its output slew (ps) | 112 | 1.22 | 97.7 | 1.06 | 92.0 |
| worst delay, output fall, at 5.3 fF (ps) | 337 | 0.67 | 562 | 1.12 | 503 |
| its arc | A3 fall |  | A3 fall |  | A3 fall |
| its output slew (ps) | 60.4 | 0.87 | 76.6 | 1.10 | 69.7 |
| worst delay, both output edges, at 592.1 fF (ps) | 3434 | 1.02 | 3430 | 1.02 | 3379 |
| worst delay, output rise, at 592.1 fF (ps) | 3434 | 1.02 | 3430 | 1.02 | 3379 |
| its arc | A3 rise |  | A3 rise |  | A3 rise |
| its output slew (ps) | 4276 | 1.00 | 4256 | 1.00 | 4257 |
| worst delay, output fall, at 592.1 fF (ps) | 1665 | 0.83 | 2077 | 1.04 | 1997 |
| its arc | A3 fall |  | A3 fall |  | A3 fall |
| its output slew (ps) | 1784 | 0.91 | 1951 | 1.00 | 1951 |
| energy per output rise at 5.3 fF (fJ) | 33.0 | 1.32 | 27.6 | 1.11 | 25.0 |
| energy per output fall at 5.3 fF (fJ) | 30.7 | 1.27 | 25.9 | 1.07 | 24.1 |
| energy per output rise at 592.1 fF (fJ) | 1539 | 1.01 | 1532 | 1.00 | 1529 |
| energy per output fall at 592.1 fF (fJ) | 31.1 | 1.21 | 27.5 | 1.07 | 25.6 |
| leakage, mean of 32 states (pW) | 25.0 | 1.55 | 17.8 | 1.10 | 16.1 |
| input capacitance, mean of 5 pins (fF) | 2.46 | 1.00 | 2.43 | 0.98 | 2.46 |
| input capacitance, largest pin (fF) | 2.53 | 0.98 | 2.51 | 0.97 | 2.59 |

a32o (X = (A1 & A2 & A3) | (B1 & B2)) beside sky130_fd_sc_hd__a32o_2 at ff

Input slew 122.5 ps, the fourth of the sky130_fd_sc_hd__a32o_2 tables. Fanout load 13.1 fF, the point of its grid nearest four times its A1 capacitance of 2.313 fF. Large load 342.4 fF, the last point of its grid.

| figure | twinsite__a32o_nand_2 | to kit | twinsite__a32o_aoi_2 | to kit | sky130_fd_sc_hd__a32o_2 |
|---|---|---|---|---|---|
| area (um2) | 30.0 | 2.67 | 20.0 | 1.78 | 11.3 |
| mean critical area, shorts and opens (um2) | 16.7 | 1.91 | 10.2 | 1.16 | 8.76 |
| nodes with two cuts or more | 1.00 | 1.82 | 1.00 | 1.82 | 0.55 |
| worst delay, both output edges, at 13.1 fF (ps) | 198 | 0.74 | 296 | 1.10 | 269 |
| worst delay, output rise, at 13.1 fF (ps) | 198 | 1.12 | 190 | 1.08 | 176 |
| its arc | A2 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 94.5 | 1.17 | 84.5 | 1.04 | 81.1 |
| worst delay, output fall, at 13.1 fF (ps) | 186 | 0.69 | 296 | 1.10 | 269 |
| its arc | A3 fall |  | A3 fall |  | A3 fall |
| its output slew (ps) | 43.8 | 0.81 | 58.8 | 1.09 | 54.0 |
| worst delay, both output edges, at 342.4 fF (ps) | 1324 | 1.02 | 1314 | 1.01 | 1298 |
| worst delay, output rise, at 342.4 fF (ps) | 1324 | 1.02 | 1314 | 1.01 | 1298 |
| its arc | A2 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 1682 | 1.01 | 1670 | 1.00 | 1671 |
| worst delay, output fall, at 342.4 fF (ps) | 495 | 0.74 | 707 | 1.05 | 671 |
| its arc | A3 fall |  | A3 fall |  | A3 fall |
| its output slew (ps) | 417 | 0.80 | 525 | 1.00 | 524 |
| energy per output rise at 13.1 fF (fJ) | 76.4 | 1.16 | 69.4 | 1.05 | 66.0 |
| energy per output fall at 13.1 fF (fJ) | 45.9 | 1.29 | 38.0 | 1.06 | 35.7 |
| energy per output rise at 342.4 fF (fJ) | 1332 | 1.01 | 1324 | 1.00 | 1319 |
| energy per output fall at 342.4 fF (fJ) | 46.2 | 1.26 | 39.1 | 1.06 | 36.7 |
| leakage, mean of 32 states (pW) | 34.6 | 1.86 | 18.6 | 1.00 | 18.6 |
| input capacitance, mean of 5 pins (fF) | 2.56 | 1.00 | 2.52 | 0.99 | 2.55 |
| input capacitance, largest pin (fF) | 2.62 | 0.97 | 2.60 | 0.97 | 2.69 |

The NAND-NAND cell from two inputs to three at tt

Each ratio is the NAND-NAND cell over the kit cell of its own family. The penalty grows where the three-input ratio is the larger.

| figure | twinsite__a22o_nand_2 to sky130_fd_sc_hd__a22o_2 | twinsite__a32o_nand_2 to sky130_fd_sc_hd__a32o_2 | penalty |
|---|---|---|---|
| area | 2.75 | 2.67 | shrinks |
| energy per output rise at the fanout load | 1.17 | 1.19 | grows |
| energy per output fall at the fanout load | 1.49 | 1.28 | shrinks |

twinsite__a22oi_ad_2 against twinsite__a22oi_2 with twinsite__diode_2 on each input at tt

Fanout load 24.4 fF and large load 170.3 fF of the sky130_fd_sc_hd__a22oi_2 grid, input slew 122.5 ps. The ratio is the cell with its diodes inside over the plain cell with a diode cell beside each input.

| figure | twinsite__a22oi_ad_2 | twinsite__a22oi_2 with twinsite__diode_2 on each input | ratio |
|---|---|---|---|
| area (um2) | 22.5 | 37.5 | 0.60 |
| mean critical area, shorts and opens (um2) | 12.8 | 13.8 | 0.93 |
| input capacitance of A1 (fF) | 5.43 | 6.65 | 0.82 |
| input capacitance of A2 (fF) | 5.11 | 6.49 | 0.79 |
| input capacitance of B1 (fF) | 5.51 | 6.78 | 0.81 |
| input capacitance of B2 (fF) | 5.15 | 6.61 | 0.78 |
| worst delay, output rise, at the fanout load (ps) | 366 | 369 | 0.99 |
| worst delay, output fall, at the fanout load (ps) | 151 | 151 | 1.00 |
| energy per output rise at the fanout load (fJ) | 110 | 111 | 1.00 |
| energy per output fall at the fanout load (fJ) | 5.97 | 6.42 | 0.93 |
| worst delay, output rise, at the large load (ps) | 1470 | 1474 | 1.00 |
| worst delay, output fall, at the large load (ps) | 543 | 543 | 1.00 |
| energy per output rise at the large load (fJ) | 584 | 584 | 1.00 |
| energy per output fall at the large load (fJ) | 6.54 | 6.97 | 0.94 |
| leakage, mean of all states (pW) | 3.80 | 3.81 | 1.00 |

twinsite__a22oi_ad_2 against twinsite__a22oi_2 with twinsite__diode_2 on each input at ss

Fanout load 13.6 fF and large load 367.7 fF of the sky130_fd_sc_hd__a22oi_2 grid, input slew 223.6 ps. The ratio is the cell with its diodes inside over the plain cell with a diode cell beside each input.

| figure | twinsite__a22oi_ad_2 | twinsite__a22oi_2 with twinsite__diode_2 on each input | ratio |
|---|---|---|---|
| area (um2) | 22.5 | 37.5 | 0.60 |
| mean critical area, shorts and opens (um2) | 12.8 | 13.8 | 0.93 |
| input capacitance of A1 (fF) | 5.38 | 6.78 | 0.79 |
| input capacitance of A2 (fF) | 5.05 | 6.62 | 0.76 |
| input capacitance of B1 (fF) | 5.46 | 6.91 | 0.79 |
| input capacitance of B2 (fF) | 5.09 | 6.73 | 0.76 |
| worst delay, output rise, at the fanout load (ps) | 442 | 448 | 0.99 |
| worst delay, output fall, at the fanout load (ps) | 218 | 217 | 1.00 |
| energy per output rise at the fanout load (fJ) | 59.8 | 60.1 | 1.00 |
| energy per output fall at the fanout load (fJ) | 5.04 | 5.51 | 0.92 |
| worst delay, output rise, at the large load (ps) | 4320 | 4327 | 1.00 |
| worst delay, output fall, at the large load (ps) | 1793 | 1793 | 1.00 |
| energy per output rise at the large load (fJ) | 967 | 967 | 1.00 |
| energy per output fall at the large load (fJ) | 5.97 | 6.39 | 0.94 |
| leakage, mean of all states (pW) | 29.5 | 52.6 | 0.56 |

twinsite__a22oi_ad_2 against twinsite__a22oi_2 with twinsite__diode_2 on each input at ff

Fanout load 10.8 fF and large load 231.6 fF of the sky130_fd_sc_hd__a22oi_2 grid, input slew 122.5 ps. The ratio is the cell with its diodes inside over the plain cell with a diode cell beside each input.

| figure | twinsite__a22oi_ad_2 | twinsite__a22oi_2 with twinsite__diode_2 on each input | ratio |
|---|---|---|---|
| area (um2) | 22.5 | 37.5 | 0.60 |
| mean critical area, shorts and opens (um2) | 12.8 | 13.8 | 0.93 |
| input capacitance of A1 (fF) | 5.44 | 6.49 | 0.84 |
| input capacitance of A2 (fF) | 5.12 | 6.34 | 0.81 |
| input capacitance of B1 (fF) | 5.53 | 6.62 | 0.84 |
| input capacitance of B2 (fF) | 5.17 | 6.46 | 0.80 |
| worst delay, output rise, at the fanout load (ps) | 215 | 218 | 0.99 |
| worst delay, output fall, at the fanout load (ps) | 81.6 | 81.0 | 1.01 |
| energy per output rise at the fanout load (fJ) | 76.2 | 76.7 | 0.99 |
| energy per output fall at the fanout load (fJ) | 5.66 | 6.05 | 0.93 |
| worst delay, output rise, at the large load (ps) | 1604 | 1607 | 1.00 |
| worst delay, output fall, at the large load (ps) | 475 | 475 | 1.00 |
| energy per output rise at the large load (fJ) | 917 | 917 | 1.00 |
| energy per output fall at the large load (fJ) | 6.79 | 7.15 | 0.95 |
| leakage, mean of all states (pW) | 12.6 | 12.6 | 1.00 |

twinsite__a22oi_ad_4 against twinsite__a22oi_4 with twinsite__diode_2 on each input at tt

Fanout load 35.1 fF and large load 293.9 fF of the sky130_fd_sc_hd__a22oi_4 grid, input slew 122.5 ps. The ratio is the cell with its diodes inside over the plain cell with a diode cell beside each input.

| figure | twinsite__a22oi_ad_4 | twinsite__a22oi_4 with twinsite__diode_2 on each input | ratio |
|---|---|---|---|
| area (um2) | 37.5 | 50.0 | 0.75 |
| mean critical area, shorts and opens (um2) | 25.3 | 24.5 | 1.03 |
| input capacitance of A1 (fF) | 10.6 | 11.8 | 0.90 |
| input capacitance of A2 (fF) | 9.96 | 10.9 | 0.92 |
| input capacitance of B1 (fF) | 11.8 | 12.9 | 0.91 |
| input capacitance of B2 (fF) | 11.7 | 12.9 | 0.91 |
| worst delay, output rise, at the fanout load (ps) | 321 | 316 | 1.02 |
| worst delay, output fall, at the fanout load (ps) | 134 | 131 | 1.02 |
| energy per output rise at the fanout load (fJ) | 177 | 177 | 1.00 |
| energy per output fall at the fanout load (fJ) | 16.0 | 14.0 | 1.14 |
| worst delay, output rise, at the large load (ps) | 1299 | 1294 | 1.00 |
| worst delay, output fall, at the large load (ps) | 482 | 479 | 1.01 |
| energy per output rise at the large load (fJ) | 1017 | 1016 | 1.00 |
| energy per output fall at the large load (fJ) | 17.4 | 15.3 | 1.13 |
| leakage, mean of all states (pW) | 7.59 | 7.61 | 1.00 |

twinsite__a22oi_ad_4 against twinsite__a22oi_4 with twinsite__diode_2 on each input at ss

Fanout load 58.1 fF and large load 626.4 fF of the sky130_fd_sc_hd__a22oi_4 grid, input slew 223.6 ps. The ratio is the cell with its diodes inside over the plain cell with a diode cell beside each input.

| figure | twinsite__a22oi_ad_4 | twinsite__a22oi_4 with twinsite__diode_2 on each input | ratio |
|---|---|---|---|
| area (um2) | 37.5 | 50.0 | 0.75 |
| mean critical area, shorts and opens (um2) | 25.3 | 24.5 | 1.03 |
| input capacitance of A1 (fF) | 10.5 | 11.8 | 0.89 |
| input capacitance of A2 (fF) | 9.80 | 10.9 | 0.90 |
| input capacitance of B1 (fF) | 11.7 | 12.9 | 0.90 |
| input capacitance of B2 (fF) | 11.6 | 12.9 | 0.90 |
| worst delay, output rise, at the fanout load (ps) | 625 | 617 | 1.01 |
| worst delay, output fall, at the fanout load (ps) | 293 | 288 | 1.02 |
| energy per output rise at the fanout load (fJ) | 200 | 200 | 1.00 |
| energy per output fall at the fanout load (fJ) | 14.2 | 12.6 | 1.13 |
| worst delay, output rise, at the large load (ps) | 3729 | 3721 | 1.00 |
| worst delay, output fall, at the large load (ps) | 1552 | 1546 | 1.00 |
| energy per output rise at the large load (fJ) | 1655 | 1655 | 1.00 |
| energy per output fall at the large load (fJ) | 15.6 | 13.8 | 1.13 |
| leakage, mean of all states (pW) | 46.8 | 68.4 | 0.68 |

twinsite__a22oi_ad_4 against twinsite__a22oi_4 with twinsite__diode_2 on each input at ff

Fanout load 43.0 fF and large load 398.3 fF of the sky130_fd_sc_hd__a22oi_4 grid, input slew 122.5 ps. The ratio is the cell with its diodes inside over the plain cell with a diode cell beside each input.

| figure | twinsite__a22oi_ad_4 | twinsite__a22oi_4 with twinsite__diode_2 on each input | ratio |
|---|---|---|---|
| area (um2) | 37.5 | 50.0 | 0.75 |
| mean critical area, shorts and opens (um2) | 25.3 | 24.5 | 1.03 |
| input capacitance of A1 (fF) | 10.7 | 11.7 | 0.92 |
| input capacitance of A2 (fF) | 10.1 | 10.8 | 0.93 |
| input capacitance of B1 (fF) | 11.9 | 12.8 | 0.93 |
| input capacitance of B2 (fF) | 11.8 | 12.8 | 0.92 |
| worst delay, output rise, at the fanout load (ps) | 289 | 285 | 1.01 |
| worst delay, output fall, at the fanout load (ps) | 104 | 103 | 1.02 |
| energy per output rise at the fanout load (fJ) | 236 | 235 | 1.00 |
| energy per output fall at the fanout load (fJ) | 16.9 | 14.7 | 1.15 |
| worst delay, output rise, at the large load (ps) | 1404 | 1399 | 1.00 |
| worst delay, output fall, at the large load (ps) | 417 | 415 | 1.00 |
| energy per output rise at the large load (fJ) | 1587 | 1587 | 1.00 |
| energy per output fall at the large load (fJ) | 18.4 | 16.1 | 1.15 |
| leakage, mean of all states (pW) | 25.2 | 25.2 | 1.00 |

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

diode (antenna diode on DIODE) beside sky130_fd_sc_hd__diode_2 at ff

Reverse bias 1.95 V. Of the reverse current, gmin (1e-15 S) carries 3.90 fA in twinsite__diode_2 and 1.95 fA in sky130_fd_sc_hd__diode_2.

| figure | twinsite__diode_2 | to kit | sky130_fd_sc_hd__diode_2 |
|---|---|---|---|
| area (um2) | 5.00 | 2.00 | 2.50 |
| junction area, from the schematic (um2) | 0.981 | 2.26 | 0.435 |
| capacitance at DIODE (fF) | 1.62 | 1.88 | 0.864 |
| forward current at DIODE = -0.5 V (nA) | 0.0390 | 2.25 | 0.0174 |
| reverse current at DIODE = VDD (fA) | 3.90 | 2.00 | 1.95 |
