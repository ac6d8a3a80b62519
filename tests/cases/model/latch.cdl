* LATCH_T: transparent latch, open while CK is high, with its own clock inverter
.SUBCKT LATCH_T CK D Q VGND VNB VPB VPWR
*.PININFO CK:I D:I Q:O VGND:B VNB:B VPB:B VPWR:B
MN1 ckb CK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 ckb CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN2 n1 CK D VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP2 n1 ckb D VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN3 Q n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP3 Q n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN4 n1 ckb fa VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN5 fa Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP4 n1 CK fb VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP5 fb Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
