* a buffer whose pin directions come from a *.PININFO line
.SUBCKT BUF_T A X VGND VNB VPB VPWR
*.PININFO A:I X:O VGND:B VNB:B VPB:B VPWR:B
MN1 n A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN2 X n VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP2 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
