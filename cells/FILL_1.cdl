* FILL_1: wells, implants and rails of one site
.SUBCKT FILL_1 VGND VNB VPB VPWR
.ENDS
