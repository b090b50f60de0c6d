* twinsite__a22o_aoi_4: X = (A1 & A2) | (B1 & B2), an AOI of two fingers per device and a four-finger inverter

.subckt twinsite__a22o_aoi_4 A1 A2 B1 B2 VGND VNB VPB VPWR X
* lower row: one finger of each AOI device, two inverter fingers
XNA2L VGND A2 nal VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1L nal A1 Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1L Z B1 nbl VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2L nbl B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA2L ml A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1L VPWR A1 ml VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB1L ml B1 Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB2L Z B2 ml VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNIL1 VGND Z X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNIL2 X Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIL1 VPWR Z X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPIL2 X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* upper row: the same
XNA2U VGND A2 nau VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1U nau A1 Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1U Z B1 nbu VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2U nbu B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA2U mu A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1U VPWR A1 mu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB1U mu B1 Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB2U Z B2 mu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNIU1 VGND Z X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNIU2 X Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIU1 VPWR Z X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPIU2 X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
