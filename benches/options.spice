* the npn13G2 card can stall a transient with "timestep too small" while every node moves
* smoothly (q1 of the ptat core at ff, 85 c, 3.0 v, bcs passives), and a truncation-error
* tolerance of 1 instead of 7 carries every crossing; with reltol at 1e-4 an operating point
* at ff, 85 c can also need more than the default 100 newton iterations
.options method=gear reltol=1e-4 trtol=1 itl1=1000
