* slow corner parameters
.param sw_vth0_nfet = {0.0+corner_factor*0.015}
.param sw_vth0_pfet = {0.0+corner_factor*-0.01}
.param sw_vth0_esd = {0.0+corner_factor*0.02}
