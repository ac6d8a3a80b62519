* three devices, each with its model card

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
+
.param l = 1 w = 1 swx_vth = {sw_vth0_nfet+mismatch_factor*0.0}
Mnfet d g s b nfet_model l = {l} w = {w} delvto = {swx_vth}
.model nfet_model.1 nmos
+ level = 54 version = 4.5 toxe = {sw_tox} vth0 = 0.49
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1
Mpfet d g s b pfet_model l = {l} w = {w} delvto = {sw_vth0_pfet}
.model pfet_model.1 pmos
+ level = 54 version = 4.5 toxe = {sw_tox} vth0 = -0.9
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__esd_nfet_01v8 d g s b mult=1
.param l = 1 w = 1
Mesd d g s b esd_model l = {l} w = {w} delvto = {sw_vth0_esd}
.model esd_model.1 nmos
+ level = 54 version = 4.5 toxe = {sw_tox} vth0 = 0.6
.ends sky130_fd_pr__esd_nfet_01v8
