* a cell that the sign-off netlist does not hold
.subckt unlisted a b
r1 a b 1k
.ends unlisted
