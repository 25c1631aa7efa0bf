pangap stability bench: loop gain at each joint of pangap_core by voltage injection
.include netlist/pangap_core.spice
.include benches/fixture.spice
.include benches/enabled.spice
.include benches/options.spice
.include benches/shunt.spice

vsupply supply 0 {vdd}
rsupply supply vdd 10
xcore vdd 0 vref trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 enable ready_n
+ vbp ptat_sense vbq iptat_sense k1 sense1 k2 sense2 k3 sense3 k4 sense4 pangap_core

* injection at each joint, positive on the gate side
vj_ptat ptat_sense vbp dc 0 ac 0
vj_iptat iptat_sense vbq dc 0 ac 0
vj1 sense1 k1 dc 0 ac 0
vj2 sense2 k2 dc 0 ac 0
vj3 sense3 k3 dc 0 ac 0
vj4 sense4 k4 dc 0 ac 0

.control
save v(vref) v(vbp) v(ptat_sense) v(vbq) v(iptat_sense)
+ v(k1) v(sense1) v(k2) v(sense2) v(k3) v(sense3) v(k4) v(sense4)
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"

* mirror loops: positive feedback, held below unity gain
alter @vj_ptat[acmag] = 1
ac dec 20 1 100meg
let ptat_loop_gain = vecmax(mag(v(vbp)/v(ptat_sense)))
echo "ptat_loop_gain = $&ptat_loop_gain"
alter @vj_ptat[acmag] = 0

alter @vj_iptat[acmag] = 1
ac dec 20 1 100meg
let iptat_loop_gain = vecmax(mag(v(vbq)/v(iptat_sense)))
echo "iptat_loop_gain = $&iptat_loop_gain"
alter @vj_iptat[acmag] = 0

* buffer loops: phase margin at the 0 db crossing; the dominant pole lies near 5 hz, so the
* sweep starts at 1 mhz, where the loop phase is still 0
foreach stage 1 2 3 4
  alter vj$stage acmag = 1
  ac dec 40 1m 100meg
  let loop = -v(k$stage)/v(sense$stage)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  let dc_gain_db = db(loop_mag[0])
  meas ac ugf when loop_mag=1 fall=1
  meas ac phase_at_ugf find loop_phase at=$&ugf
  let pm_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf/1e6
  echo "loop_dc_db = $&dc_gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  alter vj$stage acmag = 0
end
.endc
.end
