* with the control logic, some operating points (the model bench's block deck at -40 c, a trim
* mismatch sample at 85 c) stop in gmin and source stepping, and some transients (the 1 ms ramp
* at ss, -40 c, the enable bench's power-downs) stop with "timestep too small" in the npn13G2
* card, unless every node has 1e-12 s to ground and every junction 1e-10 s across it; that moves
* vref by about 20 uv
.options rshunt=1e12 gmin=1e-10
