* loop results whose half periods do not make up the period
* c2_loop.sh must refuse them. A corner deck sets .lib, vdd and .temp and
* includes this file.

vpd pd 0 0
rpd pd 0 1k

.control
op
echo "pd_edges = 40"
echo "t0_ns = 1.0"
echo "t_high_ns = 0.3"
echo "t_low_ns = 0.3"
.endc
.end
