* INV_1: Y = !A
.SUBCKT INV_1 A Y VGND VNB VPB VPWR
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
.ENDS
