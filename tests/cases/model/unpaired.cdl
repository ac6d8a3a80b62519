* UNPAIRED_T: a pull-down with no pull-up partner on the same nodes
.SUBCKT UNPAIRED_T A Y VGND VNB VPB VPWR
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN2 Y A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
