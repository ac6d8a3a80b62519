* TAP: VPB tied to VPWR and VNB to VGND through the taps
.SUBCKT TAP VGND VNB VPB VPWR
.ENDS
