pangap enable bench: power-down, enable sequences, supply dip and sag, and the ready_n flag
.include netlist/pangap_core.spice
.include netlist/pangap.spice
.include benches/fixture.spice
.include benches/options.spice
.include benches/shunt.spice
.param seq=1
.csparam seq={seq}

rsupply supply vdd 10
renable enable_drive enable 1k
rready logic ready_n 100k
cready ready_n 0 50f
xdut vdd 0 vref trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 enable ready_n pangap

* each transient sequence starts with a 10 us ramp from 0 V with enable high and ready_n
* pulled up, and its first event comes at 40 us; the control section repeats the event times
.if (seq == 1)
* enable low from 40 to 60 us; low pulses of 10 ns, 100 ns and 1 us at 90, 115 and 140 us
vsupply supply 0 pwl(0 0 10u {vdd})
venable enable_drive 0 pwl(0 {vlogic} 40u {vlogic} 40.001u 0 60u 0 60.001u {vlogic}
+ 90u {vlogic} 90.001u 0 90.01u 0 90.011u {vlogic}
+ 115u {vlogic} 115.001u 0 115.1u 0 115.101u {vlogic}
+ 140u {vlogic} 140.001u 0 141u 0 141.001u {vlogic})
.elseif (seq == 2)
* low pulses across the enable receiver's delay: 30, 60, 90, 120, 150, 190 and 250 ns, 25 us apart
vsupply supply 0 pwl(0 0 10u {vdd})
venable enable_drive 0 pwl(0 {vlogic} 40u {vlogic} 40.001u 0 40.03u 0 40.031u {vlogic}
+ 65u {vlogic} 65.001u 0 65.06u 0 65.061u {vlogic}
+ 90u {vlogic} 90.001u 0 90.09u 0 90.091u {vlogic}
+ 115u {vlogic} 115.001u 0 115.12u 0 115.121u {vlogic}
+ 140u {vlogic} 140.001u 0 140.15u 0 140.151u {vlogic}
+ 165u {vlogic} 165.001u 0 165.19u 0 165.191u {vlogic}
+ 190u {vlogic} 190.001u 0 190.25u 0 190.251u {vlogic})
.elseif (seq == 3)
* supply dip to 1.0 V for 20 us
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 1.0 61u 1.0 62u {vdd})
venable enable_drive 0 {vlogic}
.elseif (seq == 4)
* supply sag from 3.6 V to 1.5 V over 300 us
vsupply supply 0 pwl(0 0 10u 3.6 40u 3.6 340u 1.5)
venable enable_drive 0 {vlogic}
.elseif (seq == 6)
* enable low from 40 us, then a rising edge of 10 us from 50 us, as a weak driver on a long wire
vsupply supply 0 pwl(0 0 10u {vdd})
venable enable_drive 0 pwl(0 {vlogic} 40u {vlogic} 40.001u 0 50u 0 60u {vlogic})
.else
* power-down: the supply ramps up with enable low, and the macro is held so for 1 s
vsupply supply 0 pwl(0 0 10u {vdd})
venable enable_drive 0 0
.endif

.control
if seq = 5
  * ngspice finds no operating point with enable low: gmin and source stepping fail, with or
  * without a shunt at every node. The macro is powered up into power-down instead and held there
  * for 1 s, so that a node that floats for milliseconds has settled too; the current at 1 s,
  * shunts included, is read with its change over the last half second, every trim bit low, then
  * every bit high. The step limit of 5 ms sets ngspice's least step to 6.25 fs; at 20 ms (25 fs)
  * the extracted circuit stopped at ff, -40 C. Such a least step is still too long for an enable
  * edge, so this run has none
  save v(vdd) i(vsupply)
  alterparam slope=0
  alterparam curv=0
  reset
  tran 50n 1 0 5m
  let n = length(time) - 1
  let half = vecmax((time le 0.5)*vector(length(time)))
  let idd_low_na = -i(vsupply)[n]*1e9
  let drift_low_na = -(i(vsupply)[n] - i(vsupply)[half])*1e9
  set idd_low = "$&idd_low_na"
  echo "idd_off_bits_low_na = $&idd_low_na"
  echo "idd_off_drift_bits_low_na = $&drift_low_na"
  alterparam slope=31
  alterparam curv=15
  reset
  tran 50n 1 0 5m
  let n = length(time) - 1
  let half = vecmax((time le 0.5)*vector(length(time)))
  let idd_high_na = -i(vsupply)[n]*1e9
  let drift_high_na = -(i(vsupply)[n] - i(vsupply)[half])*1e9
  echo "idd_off_bits_high_na = $&idd_high_na"
  echo "idd_off_drift_bits_high_na = $&drift_high_na"
  let idd_off_ua = $idd_low*1e-3
  if idd_high_na > $idd_low
    let idd_off_ua = idd_high_na*1e-3
  end
  echo "idd_off_ua = $&idd_off_ua"
else

save v(vdd) v(enable) v(vref) v(ready_n) v(logic)
+ @n.xdut.xcore.xvbe1.xrxn.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xptat.xm4.nsg13_hv_pmos[ids] @n.xdut.xcore.xiptat.xm3.nsg13_hv_pmos[ids]
+ @q.xdut.xcore.xvbe1.xq1.qnpn13g2[ie] @n.xdut.xcore.xvbe1.xmn2.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xptat.xsdp.nsg13_hv_pmos[ids] @n.xdut.xcore.xptat.xsdpc.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xptat.xsdps.nsg13_hv_pmos[ids] @n.xdut.xcore.xptat.xsdr.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xptat.xsdn.nsg13_hv_nmos[ids] @n.xdut.xcore.xptat.xsdnc.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xptat.xsdst.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xiptat.xsdq.nsg13_hv_pmos[ids] @n.xdut.xcore.xiptat.xsdqc.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xvbe1.xsdd.nsg13_hv_pmos[ids] @n.xdut.xcore.xvbe1.xsdv.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xvbe1.xsdt.nsg13_hv_pmos[ids] @n.xdut.xcore.xvbe1.xmt.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xptat.xsde1.nsg13_hv_nmos[ids] @n.xdut.xcore.xptat.xsdd1.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xptat.xsde8.nsg13_hv_nmos[ids] @n.xdut.xcore.xvbe1.xsdvb.nsg13_hv_nmos[ids]

* events: the time each starts, the end of the window that follows it, and its kind
* (0 supply ramp, 1 enable cycle, 2 other enable edge, 3 return of the supply)
if seq = 1
  compose event_start values 0 60.001u 90.011u 115.101u 141.001u
  compose event_end values 40u 90u 115u 140u 165u
  compose event_kind values 0 1 2 2 2
  tran 50n 165u
end
if seq = 6
  compose event_start values 0 50u
  compose event_end values 40u 85u
  compose event_kind values 0 2
  tran 50n 85u
end
if seq = 2
  compose event_start values 0 40.031u 65.061u 90.091u 115.121u 140.151u 165.191u 190.251u
  compose event_end values 40u 65u 90u 115u 140u 165u 190u 215u
  compose event_kind values 0 2 2 2 2 2 2 2
  tran 50n 215u
end
if seq = 3
  compose event_start values 0 62u
  compose event_end values 40u 100u
  compose event_kind values 0 3
  tran 50n 100u
end
if seq = 4
  compose event_start values 0
  compose event_end values 40u
  compose event_kind values 0
  tran 500n 340u
end

let index = vector(length(time))
let vlogic = v(logic)[0]
let low = v(ready_n) lt 0.5*vlogic
let high_level = 0.9*vlogic

* settled vref from the quiet window before the first event
meas tran vref_settled_v avg v(vref) from=35u to=40u
let band = 0.01*vref_settled_v
let error_pct = 100*abs(v(vref) - vref_settled_v)/vref_settled_v
let vref_error_pct = vecmax(error_pct*low)
let worst_at = vecmax((error_pct*low ge vref_error_pct)*index)
let worst_us = time[worst_at]*1e6
echo "vref_settled_v = $&vref_settled_v"
echo "vref_error_pct = $&vref_error_pct"
echo "vref_error_at_us = $&worst_us"

* receiver and switch currents 30 us after the ramp, each switch against the branch it touches
let quiet = vecmax((time le 40u)*index)
let core = abs(@n.xdut.xcore.xptat.xm4.nsg13_hv_pmos[ids][quiet])
let iptat = abs(@n.xdut.xcore.xiptat.xm3.nsg13_hv_pmos[ids][quiet])
let diode = abs(@q.xdut.xcore.xvbe1.xq1.qnpn13g2[ie][quiet])
let p2d = abs(@n.xdut.xcore.xvbe1.xmn2.nsg13_hv_nmos[ids][quiet])
let timer = abs(@n.xdut.xcore.xvbe1.xmt.nsg13_hv_nmos[ids][quiet])
let rx_ua = abs(@n.xdut.xcore.xvbe1.xrxn.nsg13_hv_nmos[ids][quiet])*1e6
echo "rx_ua = $&rx_ua"
let share = vector(16)
let share[0] = 100*abs(@n.xdut.xcore.xptat.xsdp.nsg13_hv_pmos[ids][quiet])/core
let share[1] = 100*abs(@n.xdut.xcore.xptat.xsdpc.nsg13_hv_pmos[ids][quiet])/core
let share[2] = 100*abs(@n.xdut.xcore.xptat.xsdps.nsg13_hv_pmos[ids][quiet])/core
let share[3] = 100*abs(@n.xdut.xcore.xptat.xsdr.nsg13_hv_pmos[ids][quiet])/core
let share[4] = 100*abs(@n.xdut.xcore.xptat.xsdn.nsg13_hv_nmos[ids][quiet])/core
let share[5] = 100*abs(@n.xdut.xcore.xptat.xsdnc.nsg13_hv_nmos[ids][quiet])/core
let share[6] = 100*abs(@n.xdut.xcore.xptat.xsdst.nsg13_hv_nmos[ids][quiet])/core
let share[7] = 100*abs(@n.xdut.xcore.xiptat.xsdq.nsg13_hv_pmos[ids][quiet])/iptat
let share[8] = 100*abs(@n.xdut.xcore.xiptat.xsdqc.nsg13_hv_pmos[ids][quiet])/iptat
let share[9] = 100*abs(@n.xdut.xcore.xvbe1.xsdd.nsg13_hv_pmos[ids][quiet])/p2d
let share[10] = 100*abs(@n.xdut.xcore.xvbe1.xsdv.nsg13_hv_nmos[ids][quiet])/core
let share[11] = 100*abs(@n.xdut.xcore.xvbe1.xsdt.nsg13_hv_pmos[ids][quiet])/core
let share[12] = 100*abs(@n.xdut.xcore.xptat.xsde1.nsg13_hv_nmos[ids][quiet])/core
let share[13] = 100*abs(@n.xdut.xcore.xptat.xsdd1.nsg13_hv_nmos[ids][quiet])/core
let share[14] = 100*abs(@n.xdut.xcore.xptat.xsde8.nsg13_hv_nmos[ids][quiet])/core
let share[15] = 100*abs(@n.xdut.xcore.xvbe1.xsdvb.nsg13_hv_nmos[ids][quiet])/diode
let switch_pct = vecmax(share)
echo "switch_pct = $&switch_pct"

* each event: the time to ready_n low and whether it is low at the end of the window
let count = length(event_start)
let k = 0
while k < count
  * ngspice reads a vector of one value as a scalar, which cannot be indexed
  if count > 1
    let t_from = event_start[k]
    let t_to = event_end[k]
    let kind = event_kind[k]
  else
    let t_from = event_start
    let t_to = event_end
    let kind = event_kind
  end
  let inside = (time ge t_from)*(time le t_to)
  let at_end = vecmax(inside*index)

  * an enable event starts when the pin reaches its high level, the ramp at its end
  let edge = at_end
  if kind = 0
    let edge = vecmax((time le 10u)*index)
  end
  if kind = 3
    let edge = vecmax((time le t_from)*index)
  end
  if kind = 1 | kind = 2
    let reached = inside*(v(enable) ge high_level)
    let edge = vecmin(reached*index + (1 - reached)*at_end)
  end
  let valid = edge lt at_end
  let t_edge = time[edge]
  let after = inside*(index ge edge)
  let fell = valid*low[at_end]
  echo "ready_fell = $&fell"
  if fell > 0
    let last_high = vecmax(after*(1 - low)*index)
    let fall_us = 0
    if last_high > 0
      let fall_us = (time[last_high + 1] - t_edge)*1e6
    end
    echo "ready_fall_us = $&fall_us"
  end

  * vref settling after the enable cycle, against the end of its window
  if kind = 1
    let t_quiet = t_to - 5u
    meas tran vref_final_v avg v(vref) from=$&t_quiet to=$&t_to
    let outside = after*(abs(v(vref) - vref_final_v) gt 0.01*vref_final_v)
    let last_out = vecmax(outside*index)
    let enable_settle_us = 0
    if last_out > 0
      let enable_settle_us = (time[last_out + 1] - t_edge)*1e6
    end
    echo "enable_settle_us = $&enable_settle_us"
  end

  * ready_n during the ramp, until vref enters its band for good
  if kind = 0
    let outside = inside*(abs(v(vref) - vref_settled_v) gt band)
    let valid_at = vecmax(outside*index) + 1
    let before = index lt valid_at
    let ready_high_pct = 100*vecmin(v(ready_n)*before + vlogic*(1 - before))/vlogic
    echo "ready_high_pct = $&ready_high_pct"
  end
  let k = k + 1
end

wrdata enable_wave.txt v(vdd) v(enable) v(vref) v(ready_n)
end
.endc
.end
