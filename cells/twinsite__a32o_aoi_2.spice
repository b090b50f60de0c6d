* twinsite__a32o_aoi_2: X = (A1 & A2 & A3) | (B1 & B2), an a32oi stage of one finger per device into a two-finger inverter

.subckt twinsite__a32o_aoi_2 A1 A2 A3 B1 B2 VGND VNB VPB VPWR X
* lower row: A stack and A pull-ups of the AOI
XNA1 Z A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2 n1 A2 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA3 n2 A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA1 m A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2 VPWR A2 m VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA3 m A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* upper row: B stack and B pull-ups of the AOI, both inverter fingers
XNB1 Z B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB1 Z B1 m VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB2 m B2 Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNI1 VGND Z X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNI2 X Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPI1 VPWR Z X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPI2 X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
