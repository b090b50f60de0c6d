* twinsite__a22oi_2 with its ports in another order, for the comparison's binding by name

.subckt twinsite__a22oi_2 Y VPWR VPB VNB VGND B2 B1 A2 A1
XNB2L VGND B2 nbl VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1L nbl B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1L Y A1 nal VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2L nal A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB2L pl B2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB1L Y B1 pl VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1L pl A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2L VPWR A2 pl VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNB2U VGND B2 nbu VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1U nbu B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1U Y A1 nau VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2U nau A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB2U pu B2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB1U Y B1 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1U pu A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2U VPWR A2 pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
