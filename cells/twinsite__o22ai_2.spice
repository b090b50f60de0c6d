* twinsite__o22ai_2: Y = !((A1 | A2) & (B1 | B2)), one finger of each device in each row

.subckt twinsite__o22ai_2 A1 A2 B1 B2 VGND VNB VPB VPWR Y
* lower row
XNB1L nl B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2L Y B2 nl VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2L nl A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1L VGND A1 nl VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB1L VPWR B1 pbl VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB2L pbl B2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2L Y A2 pal VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1L pal A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* upper row
XNB1U nu B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2U Y B2 nu VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2U nu A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1U VGND A1 nu VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB1U VPWR B1 pbu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB2U pbu B2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2U Y A2 pau VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1U pau A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
