* INV_1 with two parallel nfets
.SUBCKT INV_1 A Y VGND VNB VPB VPWR
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 M=2
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
.ENDS
