* twinsite__diode_2: antenna diode, one N+ junction to the substrate in each row

.subckt twinsite__diode_2 DIODE VGND VNB VPB VPWR
* lower row
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.81e+06 area=4.9075e+11
* upper row
XD1 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.81e+06 area=4.9075e+11
.ends
