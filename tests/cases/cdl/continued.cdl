* C2_1 pull-down and pull-up stacks, written with continuations and instances
.subckt C2_1 A B Y VGND VNB VPB VPWR
* series nfets
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt $ top of the stack
+ W=0.42 L=0.15 M=1
XN2 n1 B VGND VNB
* a comment inside a continued statement
+ SKY130_FD_PR__NFET_01V8_LVT w = 0.42 l= 0.15 nf=1
* series pfets
mp1 Y A p1 VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
mp2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
.ends C2_1
.end
