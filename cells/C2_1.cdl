* C2_1: inverting Muller C-element without keeper
.SUBCKT C2_1 A B Y VGND VNB VPB VPWR
*.PININFO A:I B:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN1 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
MN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
MP1 Y A p1 VPB sky130_fd_pr__pfet_01v8 W=1.205 L=0.15
MP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.205 L=0.15
.ENDS
