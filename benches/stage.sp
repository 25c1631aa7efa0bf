pangap stage bench: the first summing stage on the real bias, loaded by the second
.include $ROOT/build/netlist/pangap_ptat.spice
.include $ROOT/build/netlist/pangap_iptat.spice
.include $ROOT/build/netlist/pangap_vbe1.spice
.include $ROOT/benches/options.spice
.include $ROOT/benches/shunt.spice

* bias cells and vbe1 on the supply, the two stages on a supply of their own
vsupply supply 0 {vdd}
rsupply supply vdd 10
vstage stage_supply 0 {vdd}
rstage stage_supply vdd_stage 10

xptat vdd 0 vbp vbpc vbn vbnc vbps vbp preset_n vbr pd pd_n pangap_ptat
xiptat vdd 0 vbp vbq vbqc vbq pd_n pangap_iptat
xvbe1 vdd 0 vbp vbpc vbq vbqc trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 vbe vbr preset_n enable ready_n vref_pd pd pd_n
+ pangap_vbe1
xstage vdd_stage 0 vbps vbpc vbe out k k pangap_dvbe
xload vdd_stage 0 vbps vbpc out load_out load_k load_k pangap_dvbe

* control pins from a logic supply at the corner's level; the vref pull-down has no load here
vlogic_supply logic 0 {vlogic}
renable logic enable 1k
rready logic ready_n 100k
rvref_pd vref_pd 0 1meg

* design codes, slope 16 and curv 12
rts4 trim_slope_4 logic 1k
rts3 trim_slope_3 0 1k
rts2 trim_slope_2 0 1k
rts1 trim_slope_1 0 1k
rts0 trim_slope_0 0 1k
rtc3 trim_curv_3 logic 1k
rtc2 trim_curv_2 logic 1k
rtc1 trim_curv_1 0 1k
rtc0 trim_curv_0 0 1k

* wire loads as in pangap_core
cwire_vbp vbp 0 20f
cwire_vbps vbps 0 40f
cwire_vbpc vbpc 0 50f
cwire_vbr vbr 0 20f
cwire_preset_n preset_n 0 20f
cwire_vbe vbe 0 15f
cwire_pd pd 0 30f
cwire_pd_n pd_n 0 30f

.control
op

* ideal delta vbe at the ambient temperature, with the card's nf and tnf
let ambient = $temp
let vt = 1.380649e-23*(ambient + 273.15)/1.602176634e-19
let nfvt = 1.018*(1 + 1.5e-4*(ambient - 27))*vt
let ideal_mv = nfvt*ln(64)*1000

* vout - vin = (k - in) + (out - k)
let dvbe_mv = (v(out) - v(vbe))*1000
let excess_mv = dvbe_mv - ideal_mv
let offset_mv = (v(k) - v(vbe))*1000

* rth of one Nx=1 npn13G2 in the kit card, 3.26 k*4^0.9 K/W
* q1 keeps its name in the extracted stage, the q8 instances are renumbered
let q1_heat_k = @q.xstage.xq1.qnpn13g2[p]*3.26e3*4^0.9
let iq1_ua = -@q.xstage.xq1.qnpn13g2[ie]*1e6
let vin_v = v(vbe)
* vstage feeds both stages
let stage_ua = -i(vstage)*1e6/2

echo "vin_v = $&vin_v"
echo "dvbe_mv = $&dvbe_mv"
echo "ideal_mv = $&ideal_mv"
echo "excess_mv = $&excess_mv"
echo "offset_mv = $&offset_mv"
echo "iq1_ua = $&iq1_ua"
echo "q1_heat_k = $&q1_heat_k"
echo "stage_ua = $&stage_ua"
.endc
.end
