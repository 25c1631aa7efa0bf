pangap ptat bench: core branch current of the ptat cell, copied out through vbp and vbpc
.include $ROOT/build/netlist/pangap_iptat.spice
.include $ROOT/build/netlist/pangap_vbe1.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/enabled.spice
.include $ROOT/benches/options.spice
.include $ROOT/benches/shunt.spice
.param tramp=10u

* the ptat cell on a supply of its own, the other bias cells and vbe1 on the ramped one
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 10
vcell cell_supply 0 pwl(0 0 {tramp} {vdd})
rcell cell_supply vdd_cell 10

xptat vdd_cell 0 vbp vbpc vbn vbnc vbps vbp preset_n vbr pd pd_n pangap_ptat
xiptat vdd 0 vbp vbq vbqc vbq pd_n pangap_iptat
xvbe1 vdd 0 vbp vbpc vbq vbqc trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 vbe vbr preset_n enable ready_n vref pd pd_n
+ pangap_vbe1

* a copy of m4 and m4c, the unit source and its cascode, into a sense source held at 1 v
xcopy copy_mid vbp vdd vdd sg13_hv_pmos w=30u l=6u ng=2
xcopy_cascode copy_drain vbpc copy_mid vdd sg13_hv_pmos w=30u l=3u ng=2
vcopy copy_drain hold 0
vhold hold 0 1

* wire loads as in pangap_core
cwire_vbp vbp 0 20f
cwire_vbps vbps 0 40f
cwire_vbpc vbpc 0 50f
cwire_vbn vbn 0 50f
cwire_vbnc vbnc 0 50f
cwire_vbr vbr 0 20f
cwire_preset_n preset_n 0 20f
cwire_pd pd 0 30f
cwire_pd_n pd_n 0 30f

* power-up, so that the start-up and the preset run as in the macro
.tran 50n {tramp + 50u}

.control
save v(vbp) v(vbpc) v(vbn) v(vbnc) v(vbps) v(vbr) v(preset_n) i(vcopy) i(vcell)
run

* averages over the last 5 us, values at the end
let last = length(time) - 1
let t_end = time[last]
let t_from = t_end - 5e-6
meas tran copy_avg avg i(vcopy) from=$&t_from to=$&t_end
meas tran cell_avg avg i(vcell) from=$&t_from to=$&t_end
let core_ua = copy_avg*1e6
let cell_ua = -cell_avg*1e6
let preset_n_v = v(preset_n)[last]
let vbp_v = v(vbp)[last]
let vbpc_v = v(vbpc)[last]
let vbn_v = v(vbn)[last]
let vbnc_v = v(vbnc)[last]
let vbps_v = v(vbps)[last]

echo "core_ua = $&core_ua"
echo "cell_ua = $&cell_ua"
echo "preset_n_v = $&preset_n_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vbps_v = $&vbps_v"
.endc
.end
