* twinsite__a22o_nand_4: X = (A1 & A2) | (B1 & B2), NAND2 into NAND2

.subckt twinsite__a22o_nand_4 A1 A2 B1 B2 VGND VNB VPB VPWR X
* NAND(A1, A2) with the kit a22o_4's input load, one finger of each device in each row
XNA2L na A2 sal VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1L sal A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA2L VPWR A2 na VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1L na A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNA2U na A2 sau VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1U sau A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA2U VPWR A2 na VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPA1U na A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* NAND(B1, B2)
XNB1L VGND B1 sbl VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2L sbl B2 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB1L VPWR B1 nb VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB2L nb B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNB1U VGND B1 sbu VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2U sbu B2 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB1U VPWR B1 nb VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB2U nb B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* output NAND(na, nb), lower row: four nfet stacks and two pfets per input
XNOL1 VGND na s1l VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOL2 s1l nb X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOL3 X nb s2l VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOL4 s2l na VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOL5 VGND na s3l VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOL6 s3l nb X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOL7 X nb s4l VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOL8 s4l na VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPOL1 VPWR na X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPOL2 X nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPOL3 VPWR nb X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPOL4 X na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* output NAND(na, nb), upper row
XNOU1 VGND na s1u VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOU2 s1u nb X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOU3 X nb s2u VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOU4 s2u na VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOU5 VGND na s3u VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOU6 s3u nb X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOU7 X nb s4u VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNOU8 s4u na VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPOU1 VPWR na X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPOU2 X nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPOU3 VPWR nb X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPOU4 X na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
