* the npn13G2 card can stall a transient with "timestep too small" while every node moves
* smoothly (q1 of the ptat core at ff, 85 c, 3.0 v, bcs passives; the cores at each power-down
* of the enable bench), and a truncation-error tolerance of 1 instead of 7 with a charge
* tolerance of 1e-16 c instead of 1e-14 c carries every crossing and every power-down; with
* reltol at 1e-4 an operating point at ff, 85 c can also need more than the default 100 newton
* iterations
.options method=gear reltol=1e-4 trtol=1 chgtol=1e-16 itl1=1000
