* DEFF_1, a deliberately wrong cell for the test of the deff_edges bench: it captures at the rising edge only
* Latch b takes latch a instead of D, and the multiplexer shows b1 for b2, so the pair is a
* master-slave flip-flop on the rising edge. The kit models its devices as subcircuits, so they are X lines.
.SUBCKT DEFF_1 CLK D Q VGND VNB VPB VPWR
*.PININFO CLK:I D:I Q:O VGND:B VNB:B VPB:B VPWR:B
* clock buffer pair
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=0.15
XMN2 ckp ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.865 l=0.15
XMP2 ckp ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=0.15
* latch a: input transmission gate, inverter and clocked feedback. The input
* gates that open at the later phase take CLK itself, so that each latch closes
* one inverter delay after the pin's edge rather than two.
XMN3 a1 ckb D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 a1 CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=0.15
XMN4 a2 a1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP4 a2 a1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=0.15
XMN5 a1 ckp fa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 fa a2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 a1 ckb fb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 fb a2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* latch b, fed from latch a
XMN7 b1 CLK a2 VNB sky130_fd_pr__nfet_01v8 w=0.865 l=0.15
XMP7 b1 ckb a2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 b2 b1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.865 l=0.15
XMP8 b2 b1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN9 b1 ckb ga VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 ga b2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 b1 ckp gb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 gb b2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output multiplexer, with b1 in place of b2, and driver
XMN11 m ckp a2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 m ckb a2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN12 m ckb b1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 m ckp b1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN13 Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.865 l=0.15
XMP13 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=0.15
.ENDS
