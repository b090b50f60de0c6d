* a linear stand-in for a cell without logic: 2 fF and 10 GOhm at its pin
.subckt twinsite__linear_2 DIODE VGND VNB VPB VPWR
cpin DIODE VNB 2f
rpin DIODE VGND 10g
.ends
