pangap psrr bench: small-signal supply rejection
.include netlist/pangap_core.spice
.include netlist/pangap.spice
.include benches/fixture.spice

vsupply supply 0 {vdd} ac 1
rsupply supply vdd 10
xdut vdd 0 vref trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 pangap

.control
save v(vref)
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
ac dec 10 1 10meg
let rejection = -db(v(vref))
meas ac at_dc find rejection at=1
meas ac at_10k find rejection at=10k
meas ac at_1meg find rejection at=1meg
wrdata psrr_curve.txt rejection
echo "psrr_dc_db = $&at_dc"
echo "psrr_10k_db = $&at_10k"
echo "psrr_1meg_db = $&at_1meg"
.endc
.end
