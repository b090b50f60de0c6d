* twinsite__a22o_aoi_2: X = (A1 & A2) | (B1 & B2), an AOI of one finger per device and a two-finger inverter

.subckt twinsite__a22o_aoi_2 A1 A2 B1 B2 VGND VNB VPB VPWR X
* lower row: A stack and A pull-up of the AOI, both inverter fingers
XNA1 Z A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA1 VPWR A1 m VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2 m A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNI1 VGND Z X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNI2 X Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPI1 VPWR Z X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPI2 X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* upper row: B stack and B pull-up of the AOI
XNB1 Z B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB1 Z B1 m VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB2 m B2 Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
