pangap psrr bench: small-signal supply rejection at the design codes and at the lowest slope code
.include netlist/pangap_core.spice
.include netlist/pangap.spice
.include benches/fixture.spice
.include benches/enabled.spice
.include benches/options.spice
.include benches/shunt.spice

vsupply supply 0 {vdd} ac 1
rsupply supply vdd 10
xdut vdd 0 vref trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 enable ready_n pangap

.control
save v(vref)

* design codes
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
ac dec 10 1 10meg
let rejection = -db(v(vref))
meas ac dc16 find rejection at=1
meas ac at10k16 find rejection at=10k
meas ac at1meg16 find rejection at=1meg
wrdata psrr_curve_16.txt rejection

* lowest slope code, where the vbe1 diode runs at a quarter of its current
alterparam slope=0
reset
op
let vref0_v = v(vref)
echo "vref_code0_v = $&vref0_v"
ac dec 10 1 10meg
let rejection = -db(v(vref))
meas ac dc0 find rejection at=1
meas ac at10k0 find rejection at=10k
meas ac at1meg0 find rejection at=1meg
wrdata psrr_curve_0.txt rejection

* the measures of the first pass stay in its own plot, ac1
echo "psrr_dc_code16_db = $&ac1.dc16"
echo "psrr_dc_code0_db = $&dc0"
echo "psrr_10k_code16_db = $&ac1.at10k16"
echo "psrr_10k_code0_db = $&at10k0"
echo "psrr_1meg_code16_db = $&ac1.at1meg16"
echo "psrr_1meg_code0_db = $&at1meg0"
let psrr_dc_db = ac1.dc16
if dc0 < ac1.dc16
  let psrr_dc_db = dc0
end
let psrr_10k_db = ac1.at10k16
if at10k0 < ac1.at10k16
  let psrr_10k_db = at10k0
end
let psrr_1meg_db = ac1.at1meg16
if at1meg0 < ac1.at1meg16
  let psrr_1meg_db = at1meg0
end
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_1meg_db = $&psrr_1meg_db"
.endc
.end
