* a *.PININFO entry for a name that is no port
.SUBCKT BUF_T A X VGND VNB VPB VPWR
*.PININFO A:I Z:O
MN1 X A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
