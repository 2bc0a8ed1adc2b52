* a cell that the sign-off netlist holds
.subckt listed a b
r1 a b 1k
.ends listed
