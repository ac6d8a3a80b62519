* global options and parameters
.option scale=1.0u
.param
+ sw_tox_nom = 4.148E-09
+ sw_tox = {sw_tox_nom*1.0}
.param sw_unused = 3 ; l=2 in a comment assigns nothing
