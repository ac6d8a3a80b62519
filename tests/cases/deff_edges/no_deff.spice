* a netlist without DEFF_1, which deff_edges must refuse
.subckt OTHER A B
r1 A B 1k
.ends
