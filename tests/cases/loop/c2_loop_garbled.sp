* loop results with a garbled period and no low half period
* c2_loop.sh must refuse both lines. A corner deck sets .lib, vdd and .temp
* and includes this file.

vpd pd 0 0
rpd pd 0 1k

.control
op
echo "pd_edges = 40"
echo "t0_ns = fast"
echo "t_high_ns = 0.2"
.endc
.end
