* a netlist of another cell
.subckt other a b
r1 a b 1k
.ends other
