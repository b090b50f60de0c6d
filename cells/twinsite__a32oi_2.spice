* twinsite__a32oi_2: Y = !((A1 & A2 & A3) | (B1 & B2)), one finger of each device in each row

.subckt twinsite__a32oi_2 A1 A2 A3 B1 B2 VGND VNB VPB VPWR Y
* lower row
XNB2L VGND B2 nbl VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1L nbl B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1L Y A1 n1l VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2L n1l A2 n2l VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA3L n2l A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB2L pl B2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB1L Y B1 pl VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1L pl A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2L VPWR A2 pl VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA3L pl A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* upper row
XNB2U VGND B2 nbu VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1U nbu B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1U Y A1 n1u VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2U n1u A2 n2u VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA3U n2u A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB2U pu B2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB1U Y B1 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1U pu A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2U VPWR A2 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA3U pu A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
