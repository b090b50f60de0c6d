* twinsite__a22oi_ad_4: Y = !((A1 & A2) | (B1 & B2)), two fingers of each device in each row and an antenna diode on each input

.subckt twinsite__a22oi_ad_4 A1 A2 B1 B2 VGND VNB VPB VPWR Y
* lower row, left half
XNB2L1 VGND B2 nbl1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1L1 nbl1 B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1L1 Y A1 nal1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2L1 nal1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB2L1 pl B2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB1L1 Y B1 pl VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1L1 pl A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2L1 VPWR A2 pl VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* lower row, right half
XNA2L2 VGND A2 nal2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1L2 nal2 A1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1L2 Y B1 nbl2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2L2 nbl2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA2L2 pl A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1L2 VPWR A1 pl VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB1L2 pl B1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB2L2 Y B2 pl VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* upper row, left half
XNB2U1 VGND B2 nbu1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1U1 nbu1 B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1U1 Y A1 nau1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2U1 nau1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB2U1 pu B2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB1U1 Y B1 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1U1 pu A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2U1 VPWR A2 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* upper row, right half
XNA2U2 VGND A2 nau2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1U2 nau2 A1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1U2 Y B1 nbu2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2U2 nbu2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA2U2 pu A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1U2 VPWR A1 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB1U2 pu B1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB2U2 Y B2 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* antenna diodes
XDB2 VNB B2 sky130_fd_pr__diode_pw2nd_05v5 perim=2.05e+06 area=2.0385e+11
XDB1 VNB B1 sky130_fd_pr__diode_pw2nd_05v5 perim=2.05e+06 area=2.0385e+11
XDA1 VNB A1 sky130_fd_pr__diode_pw2nd_05v5 perim=2.05e+06 area=2.0385e+11
XDA2 VNB A2 sky130_fd_pr__diode_pw2nd_05v5 perim=2.05e+06 area=2.0385e+11
.ends
