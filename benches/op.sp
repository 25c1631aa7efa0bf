pangap op bench: power-up transient, then the settled operating point
.include netlist/pangap_core.spice
.include netlist/pangap.spice
.include benches/fixture.spice
.include benches/enabled.spice
.include benches/options.spice
.include benches/shunt.spice
.param tramp=10u

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 10
xdut vdd 0 vref trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 enable ready_n pangap

.control
save v(vref) v(xdut.xcore.vbe) i(vsupply) v(xdut.xcore.xptat.e1) v(xdut.xcore.xptat.e8)
+ v(xdut.xcore.xiptat.ed) v(xdut.xcore.xstage1.a) v(xdut.xcore.xstage2.a) v(xdut.xcore.xstage3.a)
+ v(xdut.xcore.xstage4.a) v(xdut.k1) v(xdut.k2) v(xdut.k3) v(xdut.k4)
+ v(xdut.xcore.out1) v(xdut.xcore.out2) v(xdut.xcore.out3)
+ @n.xdut.xcore.xptat.xm2.nsg13_hv_nmos[vds] @n.xdut.xcore.xptat.xm2.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xptat.xm3.nsg13_hv_pmos[vds] @n.xdut.xcore.xptat.xm3.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xptat.xm3c.nsg13_hv_pmos[vds] @n.xdut.xcore.xptat.xm3c.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xptat.xm4.nsg13_hv_pmos[vds] @n.xdut.xcore.xptat.xm4.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xptat.xm4c.nsg13_hv_pmos[vds] @n.xdut.xcore.xptat.xm4c.nsg13_hv_pmos[vdss]
tran 50n 80u

meas tran vref_avg avg v(vref) from=70u to=80u
meas tran vbe1_avg avg v(xdut.xcore.vbe) from=70u to=80u
meas tran supply_avg avg i(vsupply) from=70u to=80u
let vref_v = vref_avg
let vbe1_v = vbe1_avg
let ptat_mv = (vref_v - vbe1_v)*1000
let idd_ua = -supply_avg*1e6

* every npn13G2 is a diode, so its vce is the anode above the emitter
let last = length(time) - 1
let vce = vector(12)
let vce[0] = v(xdut.xcore.xptat.e1)[last]
let vce[1] = v(xdut.xcore.xptat.e8)[last]
let vce[2] = v(xdut.xcore.xiptat.ed)[last]
let vce[3] = v(xdut.xcore.vbe)[last]
let vce[4] = v(xdut.xcore.xstage1.a)[last] - v(xdut.k1)[last]
let vce[5] = v(xdut.xcore.xstage1.a)[last] - v(xdut.xcore.out1)[last]
let vce[6] = v(xdut.xcore.xstage2.a)[last] - v(xdut.k2)[last]
let vce[11] = v(xdut.xcore.xstage2.a)[last] - v(xdut.xcore.out2)[last]
let vce[7] = v(xdut.xcore.xstage3.a)[last] - v(xdut.k3)[last]
let vce[8] = v(xdut.xcore.xstage4.a)[last] - v(xdut.k4)[last]
let vce[9] = v(xdut.xcore.xstage4.a)[last] - v(vref)[last]
let vce[10] = v(xdut.xcore.xstage3.a)[last] - v(xdut.xcore.out3)[last]
let vce_max_v = vecmax(vce)

* smallest vds above vdsat among the saturated devices of the ptat core
let margin = vector(5)
let margin[0] = @n.xdut.xcore.xptat.xm2.nsg13_hv_nmos[vds][last] - @n.xdut.xcore.xptat.xm2.nsg13_hv_nmos[vdss][last]
let margin[1] = @n.xdut.xcore.xptat.xm3.nsg13_hv_pmos[vds][last] - @n.xdut.xcore.xptat.xm3.nsg13_hv_pmos[vdss][last]
let margin[2] = @n.xdut.xcore.xptat.xm3c.nsg13_hv_pmos[vds][last] - @n.xdut.xcore.xptat.xm3c.nsg13_hv_pmos[vdss][last]
let margin[3] = @n.xdut.xcore.xptat.xm4.nsg13_hv_pmos[vds][last] - @n.xdut.xcore.xptat.xm4.nsg13_hv_pmos[vdss][last]
let margin[4] = @n.xdut.xcore.xptat.xm4c.nsg13_hv_pmos[vds][last] - @n.xdut.xcore.xptat.xm4c.nsg13_hv_pmos[vdss][last]
let ptat_vds_margin_mv = vecmin(margin)*1000

echo "vref_v = $&vref_v"
echo "vbe1_v = $&vbe1_v"
echo "ptat_mv = $&ptat_mv"
echo "idd_ua = $&idd_ua"
echo "vce_max_v = $&vce_max_v"
echo "ptat_vds_margin_mv = $&ptat_vds_margin_mv"
.endc
.end
