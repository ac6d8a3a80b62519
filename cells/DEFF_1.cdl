* DEFF_1: Q takes D at both edges of CLK
* Latch a is open while CLK is low and holds the value of the rising edge,
* latch b is open while CLK is high and holds the value of the falling edge,
* and the output multiplexer shows the latch that is holding.
.SUBCKT DEFF_1 CLK D Q VGND VNB VPB VPWR
*.PININFO CLK:I D:I Q:O VGND:B VNB:B VPB:B VPWR:B
* clock buffer pair
MN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.87 L=0.15
MN2 ckp ckb VGND VNB sky130_fd_pr__nfet_01v8 W=0.865 L=0.15
MP2 ckp ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.87 L=0.15
* latch a: input transmission gate, inverter and clocked feedback. The input
* gates that open at the later phase take CLK itself, so that each latch closes
* one inverter delay after the pin's edge rather than two.
MN3 a1 ckb D VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP3 a1 CLK D VPB sky130_fd_pr__pfet_01v8_hvt W=0.87 L=0.15
MN4 a2 a1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
MP4 a2 a1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.87 L=0.15
MN5 a1 ckp fa VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN6 fa a2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP5 a1 ckb fb VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP6 fb a2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* latch b
MN7 b1 CLK D VNB sky130_fd_pr__nfet_01v8 W=0.865 L=0.15
MP7 b1 ckb D VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN8 b2 b1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.865 L=0.15
MP8 b2 b1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15
MN9 b1 ckb ga VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN10 ga b2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP9 b1 ckp gb VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP10 gb b2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* output multiplexer and driver
MN11 m ckp a2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP11 m ckb a2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN12 m ckb b2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP12 m ckp b2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN13 Q m VGND VNB sky130_fd_pr__nfet_01v8 W=0.865 L=0.15
MP13 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.87 L=0.15
.ENDS
