* twinsite__a22oi_2, ports in the kit's order, the last ones on a continuation line
.subckt twinsite__a22oi_2 A1 A2 B1 B2 VGND
+ VNB VPB VPWR Y
X0 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 pm A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 pm A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 Y B1 pm VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 Y B2 pm VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
