pangap startup bench: supply ramp of tramp, settling of vref and release of the start-up devices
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

* the ramp time as a node, so the control section can read it
vramp ramp 0 {tramp}
rramp ramp 0 1meg

* the step limit follows the ramp: 50 ns on the 10 us ramp, 500 ns on the 1 ms ramp, where a
* 50 ns limit only multiplies the steps of a slow ramp
.tran {max(50n, tramp/2000)} {tramp + 80u}

.control
save v(vref) v(vdd) v(ramp)
+ @n.xdut.xcore.xptat.xs3.nsg13_hv_nmos[ids] @n.xdut.xcore.xptat.xs4.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xptat.xm4.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xptat.xsr.nsg13_hv_pmos[ids] @n.xdut.xcore.xptat.xs5.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xvbe1.xsp1.nsg13_hv_pmos[ids] @n.xdut.xcore.xvbe1.xsp2.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xvbe1.xsp3.nsg13_hv_pmos[ids] @n.xdut.xcore.xvbe1.xsh.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xvbe1.xshn.nsg13_hv_pmos[ids] @n.xdut.xcore.xvbe1.xmb.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xvbe1.xmt.nsg13_hv_nmos[ids] @q.xdut.xcore.xvbe1.xq1.qnpn13g2[ie]
run

let last = length(time) - 1
let ramp_end = v(ramp)[0]
let t_end = time[last]
let t_from = t_end - 5e-6
meas tran vref_final_v avg v(vref) from=$&t_from to=$&t_end

* last sample outside the 1 % band, then the first one inside it
let index = vector(length(time))
let outside = abs(v(vref) - vref_final_v) gt 0.01*vref_final_v
let last_out = vecmax(outside*index)
let first_in = last_out + 1
if first_in > last
  let first_in = last
end
let settled_at = time[first_in]
let settle_us = (settled_at - ramp_end)*1e6
if settle_us < 0
  let settle_us = 0
end

* start-up devices against the core branch, after settling
let branch = abs(@n.xdut.xcore.xptat.xm4.nsg13_hv_pmos[ids][last])
let leak3 = abs(@n.xdut.xcore.xptat.xs3.nsg13_hv_nmos[ids][last])
let leak4 = abs(@n.xdut.xcore.xptat.xs4.nsg13_hv_nmos[ids][last])
let startup_pct = 100*leak3/branch
if leak4 > leak3
  let startup_pct = 100*leak4/branch
end

* preset switches and timer against the vbe1 diode current, after settling
let diode = abs(@q.xdut.xcore.xvbe1.xq1.qnpn13g2[ie][last])
let preset_sr_na = abs(@n.xdut.xcore.xptat.xsr.nsg13_hv_pmos[ids][last])*1e9
let preset_s5_na = abs(@n.xdut.xcore.xptat.xs5.nsg13_hv_pmos[ids][last])*1e9
let preset_sp1_na = abs(@n.xdut.xcore.xvbe1.xsp1.nsg13_hv_pmos[ids][last])*1e9
let preset_sp2_na = abs(@n.xdut.xcore.xvbe1.xsp2.nsg13_hv_pmos[ids][last])*1e9
let preset_sp3_na = abs(@n.xdut.xcore.xvbe1.xsp3.nsg13_hv_pmos[ids][last])*1e9
let preset_sh_na = abs(@n.xdut.xcore.xvbe1.xsh.nsg13_hv_pmos[ids][last])*1e9
let preset_shn_na = abs(@n.xdut.xcore.xvbe1.xshn.nsg13_hv_pmos[ids][last])*1e9
let preset_mb_na = abs(@n.xdut.xcore.xvbe1.xmb.nsg13_hv_pmos[ids][last])*1e9
let preset_timer_na = abs(@n.xdut.xcore.xvbe1.xmt.nsg13_hv_nmos[ids][last])*1e9
let preset = vector(9)
let preset[0] = preset_sr_na
let preset[1] = preset_s5_na
let preset[2] = preset_sp1_na
let preset[3] = preset_sp2_na
let preset[4] = preset_sp3_na
let preset[5] = preset_sh_na
let preset[6] = preset_shn_na
let preset[7] = preset_mb_na
let preset[8] = preset_timer_na
let preset_pct = 100*vecmax(preset)*1e-9/diode

wrdata startup_wave.txt v(vref) v(vdd)
echo "vref_final_v = $&vref_final_v"
echo "settle_us = $&settle_us"
echo "startup_pct = $&startup_pct"
echo "preset_pct = $&preset_pct"
echo "preset_sr_na = $&preset_sr_na"
echo "preset_s5_na = $&preset_s5_na"
echo "preset_sp1_na = $&preset_sp1_na"
echo "preset_sp2_na = $&preset_sp2_na"
echo "preset_sp3_na = $&preset_sp3_na"
echo "preset_sh_na = $&preset_sh_na"
echo "preset_shn_na = $&preset_shn_na"
echo "preset_mb_na = $&preset_mb_na"
echo "preset_timer_na = $&preset_timer_na"
.endc
.end
