pangap startup bench: supply ramp of tramp, settling of vref and release of the start-up devices
.include netlist/pangap_core.spice
.include netlist/pangap.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4
.param tramp=10u

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 10
xdut vdd 0 vref trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 pangap

* the ramp time as a node, so the control section can read it
vramp ramp 0 {tramp}
rramp ramp 0 1meg

.tran 50n {tramp + 80u}

.control
save v(vref) v(vdd) v(ramp)
+ @n.xdut.xcore.xptat.xs3.nsg13_hv_nmos[ids] @n.xdut.xcore.xptat.xs4.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xptat.xm4.nsg13_hv_pmos[ids]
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

wrdata startup_wave.txt v(vref) v(vdd)
echo "vref_final_v = $&vref_final_v"
echo "settle_us = $&settle_us"
echo "startup_pct = $&startup_pct"
.endc
.end
