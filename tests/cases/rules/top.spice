* the cell of the test layouts
.subckt top a b
r1 a b 1k
.ends top
