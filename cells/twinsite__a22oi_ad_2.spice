* twinsite__a22oi_ad_2: Y = !((A1 & A2) | (B1 & B2)), one finger of each device in each row and an antenna diode on each input

.subckt twinsite__a22oi_ad_2 A1 A2 B1 B2 VGND VNB VPB VPWR Y
* lower row
XNB2L VGND B2 nbl VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1L nbl B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1L Y A1 nal VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2L nal A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB2L pl B2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB1L Y B1 pl VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1L pl A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2L VPWR A2 pl VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* upper row
XNB2U VGND B2 nbu VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1U nbu B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1U Y A1 nau VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2U nau A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB2U pu B2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB1U Y B1 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1U pu A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2U VPWR A2 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* antenna diodes
XDB2 VNB B2 sky130_fd_pr__diode_pw2nd_05v5 perim=2.05e+06 area=2.0385e+11
XDB1 VNB B1 sky130_fd_pr__diode_pw2nd_05v5 perim=2.05e+06 area=2.0385e+11
XDA1 VNB A1 sky130_fd_pr__diode_pw2nd_05v5 perim=2.05e+06 area=2.0385e+11
XDA2 VNB A2 sky130_fd_pr__diode_pw2nd_05v5 perim=2.05e+06 area=2.0385e+11
.ends
