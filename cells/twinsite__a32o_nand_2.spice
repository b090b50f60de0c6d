* twinsite__a32o_nand_2: X = (A1 & A2 & A3) | (B1 & B2), NAND3 and NAND2 into NAND2

.subckt twinsite__a32o_nand_2 A1 A2 A3 B1 B2 VGND VNB VPB VPWR X
* lower row: NAND(A1, A2, A3) with the kit's input load
XNA1 na A1 sa1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2 sa1 A2 sa2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA3 sa2 A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA1 na A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA2 VPWR A2 na VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA3 na A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* upper row: NAND(B1, B2)
XNB1 nb B1 sb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2 sb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB1 VPWR B1 nb VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB2 nb B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* output NAND(na, nb), lower row: two nfet stacks and one pfet per input
XNOL1 VGND nb s1l VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOL2 s1l na X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOL3 X na s2l VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOL4 s2l nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPOL1 VPWR nb X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPOL2 X na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* output NAND(na, nb), upper row
XNOU1 VGND nb s1u VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOU2 s1u na X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOU3 X na s2u VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOU4 s2u nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPOU1 VPWR nb X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPOU2 X na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
