Made by compare/ at commit 18a7444 (`make compare`); the lines below are generated, do not edit.

Each cell is the netlist that `signoff extract signoff/twinsite.toml` writes, the kit's two cells too, so that all six are extracted by the same Magic flow. One ngspice process loads the tt and the ss circuit, each with all six cells, and runs them in turn with one thread. The input is a straight ramp whose 20 to 80 percent time is the fourth slew of the kit's a22oi_2 tables at the corner. Delay is 50 to 50 percent, output slew 20 to 80 percent. For each input and edge the side state with the largest delay is taken, as the Liberty files take it. Of these arcs the worst whose output rises and the worst whose output falls are shown, each with its output slew, and their ratios are taken to the kit's arc of the same output edge. The worst delay over both edges is shown against the kit's worst over both edges, without a slew. Energy is the charge from the cell's own VPWR over the whole run times VDD, the load's charge included, as a mean over the arcs whose output rises or falls. Leakage is the mean of an operating point in each input state. Input capacitance is the input source's charge over the swing under the first side state. Area is the LEF's width times height, and the share of nodes with two cuts or more comes from checks/cuts.py. Ratios are to the kit cell of the same function. Not measured: other slews, hold and setup (the cells are combinational), noise, mismatch, temperature or supply beyond the two corners, and any yield figure; the report sets no target.

a22oi (Y = !((A1 & A2) | (B1 & B2))) at tt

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

a22oi (Y = !((A1 & A2) | (B1 & B2))) at ss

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

a22o (X = (A1 & A2) | (B1 & B2)) at tt

| figure | twinsite__a22o_nand_2 | to kit | twinsite__a22o_aoi_2 | to kit | sky130_fd_sc_hd__a22o_2 |
|---|---|---|---|---|---|
| area (um2) | 27.5 | 2.75 | 17.5 | 1.75 | 10.0 |
| nodes with two cuts or more | 1.00 | 2.33 | 1.00 | 2.33 | 0.43 |
| worst delay, both output edges, at 24.4 fF (ps) | 289 | 0.81 | 392 | 1.10 | 358 |
| worst delay, output rise, at 24.4 fF (ps) | 289 | 1.17 | 264 | 1.06 | 248 |
| its arc | B1 rise |  | A2 rise |  | A1 rise |
| its output slew (ps) | 181 | 1.25 | 147 | 1.02 | 145 |
| worst delay, output fall, at 24.4 fF (ps) | 239 | 0.67 | 392 | 1.10 | 358 |
| its arc | B1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 68.9 | 0.76 | 95.8 | 1.06 | 90.3 |
| worst delay, both output edges, at 170.3 fF (ps) | 831 | 1.05 | 805 | 1.02 | 788 |
| worst delay, output rise, at 170.3 fF (ps) | 831 | 1.05 | 805 | 1.02 | 788 |
| its arc | B1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 945 | 1.04 | 908 | 1.00 | 907 |
| worst delay, output fall, at 170.3 fF (ps) | 442 | 0.72 | 656 | 1.07 | 615 |
| its arc | B1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 324 | 0.85 | 383 | 1.01 | 379 |
| energy per output rise at 24.4 fF (fJ) | 104 | 1.10 | 96.7 | 1.02 | 94.4 |
| energy per output fall at 24.4 fF (fJ) | 41.6 | 1.48 | 31.1 | 1.10 | 28.2 |
| energy per output rise at 170.3 fF (fJ) | 579 | 1.02 | 571 | 1.00 | 569 |
| energy per output fall at 170.3 fF (fJ) | 42.2 | 1.45 | 31.9 | 1.10 | 29.0 |
| leakage, mean of 16 states (pW) | 9.29 | 1.81 | 5.13 | 1.00 | 5.13 |
| input capacitance, mean of 4 pins (fF) | 2.52 | 1.01 | 2.55 | 1.03 | 2.49 |
| input capacitance, largest pin (fF) | 2.54 | 1.01 | 2.59 | 1.02 | 2.53 |

a22o (X = (A1 & A2) | (B1 & B2)) at ss

| figure | twinsite__a22o_nand_2 | to kit | twinsite__a22o_aoi_2 | to kit | sky130_fd_sc_hd__a22o_2 |
|---|---|---|---|---|---|
| area (um2) | 27.5 | 2.75 | 17.5 | 1.75 | 10.0 |
| nodes with two cuts or more | 1.00 | 2.33 | 1.00 | 2.33 | 0.43 |
| worst delay, both output edges, at 13.6 fF (ps) | 407 | 0.78 | 578 | 1.10 | 525 |
| worst delay, output rise, at 13.6 fF (ps) | 407 | 1.17 | 374 | 1.08 | 348 |
| its arc | B1 rise |  | A2 rise |  | A1 rise |
| its output slew (ps) | 176 | 1.36 | 135 | 1.04 | 130 |
| worst delay, output fall, at 13.6 fF (ps) | 357 | 0.68 | 578 | 1.10 | 525 |
| its arc | B1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 78.3 | 0.79 | 106 | 1.07 | 99.2 |
| worst delay, both output edges, at 367.7 fF (ps) | 2215 | 1.03 | 2186 | 1.01 | 2156 |
| worst delay, output rise, at 367.7 fF (ps) | 2215 | 1.03 | 2186 | 1.01 | 2156 |
| its arc | B1 rise |  | A2 rise |  | A2 rise |
| its output slew (ps) | 2700 | 1.02 | 2648 | 1.00 | 2647 |
| worst delay, output fall, at 367.7 fF (ps) | 1158 | 0.81 | 1503 | 1.05 | 1438 |
| its arc | B1 fall |  | A2 fall |  | A2 fall |
| its output slew (ps) | 1121 | 0.92 | 1219 | 1.00 | 1217 |
| energy per output rise at 13.6 fF (fJ) | 54.9 | 1.17 | 48.8 | 1.04 | 47.0 |
| energy per output fall at 13.6 fF (fJ) | 32.7 | 1.48 | 24.5 | 1.11 | 22.1 |
| energy per output rise at 367.7 fF (fJ) | 964 | 1.01 | 957 | 1.00 | 955 |
| energy per output fall at 367.7 fF (fJ) | 33.2 | 1.44 | 25.6 | 1.11 | 23.1 |
| leakage, mean of 16 states (pW) | 27.4 | 1.68 | 18.0 | 1.11 | 16.3 |
| input capacitance, mean of 4 pins (fF) | 2.47 | 1.01 | 2.50 | 1.03 | 2.44 |
| input capacitance, largest pin (fF) | 2.49 | 1.00 | 2.54 | 1.02 | 2.48 |
