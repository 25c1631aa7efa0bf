pangap vbe1 bench: vbe1 of the drawn cell on the schematic bias cells, at the design codes
.include $ROOT/build/netlist/pangap_ptat.spice
.include $ROOT/build/netlist/pangap_iptat.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/enabled.spice
.include $ROOT/benches/options.spice
.include $ROOT/benches/shunt.spice

* bias cells on the supply, the drawn cell on a supply of its own
vsupply supply 0 {vdd}
rsupply supply vdd 10
vcell cell_supply 0 {vdd}
rcell cell_supply vdd_cell 10

xptat vdd 0 vbp vbpc vbn vbnc vbps vbp preset_n vbr pd pd_n pangap_ptat
xiptat vdd 0 vbp vbq vbqc vbq pd_n pangap_iptat
xvbe1 vdd_cell 0 vbp vbpc vbq vbqc trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 vbe vbr preset_n enable ready_n vref pd pd_n
+ pangap_vbe1

* wire loads of the bias lines as in pangap_core; vbe feeds the first stage's gate
cwire_vbp vbp 0 20f
cwire_vbpc vbpc 0 50f
cwire_vbr vbr 0 20f
cwire_preset_n preset_n 0 20f
cwire_vbe vbe 0 15f
cwire_pd pd 0 30f
cwire_pd_n pd_n 0 30f

.control
op

let vbe1_v = v(vbe)
* the diode's emitter current, the cell's supply current, and ready_n low once the checks pass
let i1_ua = -@q.xvbe1.xq1.qnpn13g2[ie]*1e6
let cell_ua = -i(vcell)*1e6
let ready_n_v = v(ready_n)

echo "vbe1_v = $&vbe1_v"
echo "i1_ua = $&i1_ua"
echo "cell_ua = $&cell_ua"
echo "ready_n_v = $&ready_n_v"
.endc
.end
