* kit-like combined library with two corners and two faulty sections

* typical
.lib tt
.param corner_factor=1
.param mismatch_factor=1
.include corners/tt.spice
.include models/global.spice
.include "models/devices.spice"
.endl tt

* slow
.lib ss
.param corner_factor=1
.param mismatch_factor=1
.include corners/ss.spice
.include models/global.spice
.include "models/devices.spice"
.endl ss

* an include that is not there
.lib broken
.param corner_factor=1
.include corners/ff.spice
.endl broken

* the devices read twice
.lib twice
.param corner_factor=1
.include corners/tt.spice
.include models/global.spice
.include models/devices.spice
.lib sky130.lib.spice extra
.endl twice

.lib extra
.include models/devices.spice
.endl extra
