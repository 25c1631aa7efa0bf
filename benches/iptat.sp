pangap iptat bench: the IPTAT current copied out of vbq and vbqc on the real bias
.include $ROOT/build/netlist/pangap_ptat.spice
.include $ROOT/build/netlist/pangap_vbe1.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/enabled.spice
.include $ROOT/benches/options.spice
.include $ROOT/benches/shunt.spice

vsupply supply 0 {vdd}
rsupply supply vdd 10

xptat vdd 0 vbp vbpc vbn vbnc vbps vbp preset_n vbr pd pd_n pangap_ptat
xiptat vdd 0 vbp vbq vbqc vbq pd_n pangap_iptat
xvbe1 vdd 0 vbp vbpc vbq vbqc trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 vbe vbr preset_n enable ready_n vref pd pd_n
+ pangap_vbe1

* wire loads as in pangap_core
cwire_vbp vbp 0 20f
cwire_vbps vbps 0 40f
cwire_vbpc vbpc 0 50f
cwire_vbr vbr 0 20f
cwire_preset_n preset_n 0 20f
cwire_vbe vbe 0 15f
cwire_pd pd 0 30f
cwire_pd_n pd_n 0 30f

* copy of the output unit M5 and M5c into a drain held at 1 v
xcopy copy_mid vbq vdd vdd sg13_hv_pmos w=30u l=6u ng=2
xcopy_cascode copy_drain vbqc copy_mid vdd sg13_hv_pmos w=30u l=3u ng=2
vprobe copy_drain hold 0
vhold hold 0 1

.control
op
let iptat_ua = i(vprobe)*1e6
let vbq_v = v(vbq)
let vbqc_v = v(vbqc)
echo "iptat_ua = $&iptat_ua"
echo "vbq_v = $&vbq_v"
echo "vbqc_v = $&vbqc_v"
.endc
.end
