* TAP: ties the wells to the rails
.SUBCKT TAP VGND VNB VPB VPWR
.ENDS
