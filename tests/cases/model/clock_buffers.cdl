* CKBUF_T: the clock buffer pair of a flip-flop, with both phases as ports
.SUBCKT CKBUF_T CLK CKB CKP VGND VNB VPB VPWR
*.PININFO CLK:I CKB:O CKP:O VGND:B VNB:B VPB:B VPWR:B
MN1 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP1 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.87 L=0.15
MN2 CKP CKB VGND VNB sky130_fd_pr__nfet_01v8 W=0.865 L=0.15
MP2 CKP CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.87 L=0.15
.ENDS
