set out build/layout/pangap_ptat.gds
source layout/draw.tcl
open_cell pangap_ptat

# metal3 pad with its via2 on stripe i of a device
proc pad {name i dy} {
    tap $name $i $dy
    cut m3 [stripe $name $i] [expr {[field $name y] + $dy}] 0.9 0.9
    return [expr {[field $name y] + $dy}]
}

# centre of a device of nf fingers of length l placed 1.2 um right of the ring of prev
proc next_to {prev nf l} {
    expr {[ring_right $prev] + 1.2 + $nf * ($l + 0.38) / 2.0 + 0.51}
}

# metal1 from an outer stripe to the tap ring beside it
proc to_ring {name i {half 1.0}} {
    set x [stripe $name $i]
    set edge [expr {$i == 0 ? [ring_left $name] - 0.08 : [ring_right $name] + 0.08}]
    rect m1 $x [expr {[field $name y] - $half}] $edge [expr {[field $name y] + $half}]
}

# metal3 line over the stripes of a device list at offset dy, one via2 on each listed stripe
proc net_bus {y taps {extra 0.4}} {
    set xs {}
    foreach {name i} $taps {
        cut via2 [stripe $name $i] $y 0.2 0.6
        lappend xs [stripe $name $i]
    }
    hline m3 [expr {[tcl::mathfunc::min {*}$xs] - $extra}] [expr {[tcl::mathfunc::max {*}$xs] + $extra}] $y
    return $y
}

set y_source 0.0
set y_cascode -17.6

# pmos mirrors: four strips of A R B, drains on the even stripes, vdd on the odd ones;
# A (m3), B (m4), C (m5) and D (m7) sit at mirrored places, R (mr) in each centre
set strips {{A R B} {C R D} {D R C} {B R A}}
set strip_x {-41.61 -13.87 13.87 41.61}
set source_net [dict create A s3 B s4 C s5 D s7 R replica_mid]
set gate_net [dict create A sense B vbp C vbp D vbp R vbr]
set cascode_net [dict create A d1 B vbp C vbn D vbnc R vbr]
set source_level [dict create vdd 4.8 s3 -6.0 s4 -4.8 s5 -3.6 s7 -2.4 replica_mid -1.2]
set cascode_level [dict create d1 -6.0 vbp -4.8 vbn -3.6 vbnc -2.4 vbr -1.2 source 4.8]
set gate_reach [dict create vbp 1.8 vbr 3.0 sense 4.2]

set taps [dict create]
set gates [dict create]
foreach units $strips x $strip_x k {0 1 2 3} {
    mos source_$k sg13_hv_pmos $x $y_source 15 6 4
    dict lappend taps vdd source_$k 1 source_$k 3
    foreach unit $units i {0 2 4} fingers {{1} {2 3} {4}} {
        dict lappend taps [dict get $source_net $unit] source_$k $i
        foreach j $fingers {
            set net [dict get $gate_net $unit]
            gate source_$k $j 1 [dict get $gate_reach $net]
            dict lappend gates $net [finger source_$k $j]
        }
    }
}
foreach net {vdd s3 s4 s5 s7 replica_mid} {
    net_bus [expr {$y_source + [dict get $source_level $net]}] [dict get $taps $net]
}
foreach net {vbp vbr sense} {
    set xs [dict get $gates $net]
    set y_gate($net) [gate_bus source_0 1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [dict get $gate_reach $net]]
}

# source dummies, one finger each, tied to vdd by their ring
set x_dummy [expr {[ring_right source_3] + 1.2 + 3.7}]
set x_dummy_source $x_dummy
mos source_dummy_left sg13_hv_pmos [expr {-$x_dummy}] $y_source 15 6 1
mos source_dummy_right sg13_hv_pmos $x_dummy $y_source 15 6 1
tie_dummy source_dummy_left
tie_dummy source_dummy_right
bridge source_dummy_left source_0
bridge source_0 source_1
bridge source_1 source_2
bridge source_2 source_3
bridge source_3 source_dummy_right
set y_vdd [expr {$y_source + [dict get $source_level vdd]}]
foreach name {source_dummy_left source_dummy_right} side {-1 1} {
    set x [ring_pad $name $side [dict get $source_level vdd]]
    hline m3 $x [expr {-$side * $x_dummy}] $y_vdd
}

# cascodes: one device per unit, its source stripe under the drain stripe of its source unit
set cascodes {}
foreach units $strips x $strip_x k {0 1 2 3} {
    foreach unit $units i {0 2 4} {
        set name cascode_${k}_$i
        set x_joint [stripe source_$k $i]
        if {$unit eq "R"} {
            mos $name sg13_hv_pmos $x_joint $y_cascode 15 3 2
            set drains {0 2}
            set source 1
        } elseif {$i == 0} {
            mos $name sg13_hv_pmos [expr {$x_joint + 1.69}] $y_cascode 15 3 1
            set drains {1}
            set source 0
        } else {
            mos $name sg13_hv_pmos [expr {$x_joint - 1.69}] $y_cascode 15 3 1
            set drains {0}
            set source 1
        }
        foreach d $drains {dict lappend taps c_[dict get $cascode_net $unit] $name $d}
        set y_pad [pad $name $source [dict get $cascode_level source]]
        column $x_joint [list [expr {$y_source + [dict get $source_level [dict get $source_net $unit]]}] $y_pad]
        for {set j 1} {$j <= [field $name nf]} {incr j} {set y_vbpc [gate $name $j -1]}
        if {[llength $cascodes]} {bridge [lindex $cascodes end] $name}
        lappend cascodes $name
    }
}
gate_bus [lindex $cascodes 0] -1 [expr {[finger [lindex $cascodes 0] 1] - 0.4}] \
    [expr {[finger [lindex $cascodes end] 1] + 0.4}]
set y_bus(vbpc) $y_vbpc
foreach net {d1 vbp vbn vbnc vbr} {
    set y_bus($net) [net_bus [expr {$y_cascode + [dict get $cascode_level $net]}] [dict get $taps c_$net]]
}

# three buses run on to the columns of rf, the nmos rows and the switches
foreach {net x1 x2} {vbp -63.6 0 vbn -50.2 26.4 vbnc -20.4 51.9} {hline m3 $x1 $x2 $y_bus($net)}

# the gate lines of the sources join the drain buses of their diodes m4c and mrc,
# at places free of the joints of the source and cascode rows
column -18.0 [list $y_gate(vbp) $y_bus(vbp)]
column 18.0 [list $y_gate(vbr) $y_bus(vbr)]

# cascode dummies, their rings joined to the vdd bus above
set x_dummy [expr {[ring_right [lindex $cascodes end]] + 1.2 + 2.2}]
mos cascode_dummy_left sg13_hv_pmos [expr {-$x_dummy}] $y_cascode 15 3 1
mos cascode_dummy_right sg13_hv_pmos $x_dummy $y_cascode 15 3 1
tie_dummy cascode_dummy_left
tie_dummy cascode_dummy_right
bridge cascode_dummy_left [lindex $cascodes 0]
bridge [lindex $cascodes end] cascode_dummy_right
foreach name {cascode_dummy_left cascode_dummy_right} side {-1 1} {
    set x [ring_pad $name $side [dict get $cascode_level source]]
    column $x [list [expr {$y_cascode + [dict get $cascode_level source]}] $y_vdd]
}

# nmos cascodes of the vbn and vbpc diodes and of the replica sink, gates on vbnc above
# m6c and m10c stand on the end stripes of the strip below, which are their sources
set y_low_cascode -36.0
set y_low -48.6
set x_strip -30.0
set strip_end [expr {3 * 7.38 - 1.19}]
mos m6c sg13_hv_nmos [expr {$x_strip - $strip_end}] $y_low_cascode 10 2 1
mos mrnc sg13_hv_nmos $x_strip $y_low_cascode 10 2 4
mos m10c sg13_hv_nmos [expr {$x_strip + $strip_end}] $y_low_cascode 10 2 1
bridge m6c mrnc
bridge mrnc m10c
foreach name {m6c mrnc m10c} {
    for {set j 1} {$j <= [field $name nf]} {incr j} {set y_vbnc [gate $name $j 1]}
}
gate_bus m6c 1 [expr {[finger m6c 1] - 0.4}] [expr {[finger m10c 1] + 0.4}]
pad m6c 0 -3.5
pad m10c 1 -3.5
net_bus [expr {$y_low_cascode - 3.5}] {mrnc 0 mrnc 2 mrnc 4}
set y_vbn_drain [pad m6c 1 3.0]
pad m10c 0 3.0
set y_replica_drain [net_bus [expr {$y_low_cascode + 3.0}] {mrnc 1 mrnc 3}]

# nmos units in one strip: m6, four of mrn, m10; then m1 and m2, the matched pair
mos strip sg13_hv_nmos $x_strip $y_low 10 7 6
mos m1 sg13_hv_nmos [expr {[ring_right strip] + 1.2 + 4.2}] $y_low 10 7 1
mos m2 sg13_hv_nmos [expr {[ring_right m1] + 1.2 + 4.2}] $y_low 10 7 1
bridge strip m1
bridge m1 m2
# the two rows' rings share their left edge, so a thin joint keeps them clear of the gate contacts
rect m1 [expr {[ring_left strip] - 0.08}] [expr {$y_low + 5.5}] [expr {[ring_left strip] + 0.08}] \
    [expr {$y_low_cascode - 5.5}]
for {set j 1} {$j <= 6} {incr j} {set y_vbn_gate [gate strip $j -1]}
gate_bus strip -1 [expr {[stripe m6c 1] - 0.4}] [expr {[finger strip 6] + 0.4}]
foreach name {m1 m2} {gate $name 1 -1}
gate_bus m1 -1 [expr {[finger m1 1] - 0.4}] [expr {[finger m2 1] + 0.4}]
pad strip 0 3.5
pad strip 6 3.5
net_bus [expr {$y_low + 3.5}] {strip 2 strip 4}
set y_vss [net_bus [expr {$y_low - 3.5}] {strip 1 strip 3 strip 5}]
hline m3 [ring_pad strip -1 -3.5] -13.9 $y_vss
set y_d1_drain [pad m1 1 3.5]
set y_e1_top [pad m1 0 -3.5]
set y_vbp_drain [pad m2 1 3.5]
set y_r_top [pad m2 0 -3.5]

# joints between the two nmos rows
foreach x [list [stripe strip 0] $x_strip [stripe strip 6]] {
    vline m3 $x [expr {$y_low + 3.5}] [expr {$y_low_cascode - 3.5}]
}

# columns of the nmos rows to the cascode buses
column [stripe m6c 1] [list $y_vbn_gate $y_vbn_drain $y_bus(vbn)]
column [stripe m10c 0] [list $y_vbn_drain $y_bus(vbpc)]
column [stripe m1 1] [list $y_vbn_gate $y_d1_drain $y_bus(d1)]
column [stripe m2 1] [list $y_vbp_drain $y_bus(vbp)]

# ratio array: Q1 in the centre of eight Q8, all emitters on vss; q1's anode via lies
# under the source stripe of m1
set x_array [expr {[stripe m1 0] - 1.05}]
set y_array -70.0
set pitch 8.0
set count 0
foreach j {-1 0 1} {
    set y [expr {$y_array + $j * $pitch}]
    foreach i {-1 0 1} {
        set x [expr {$x_array + $i * $pitch}]
        box values 0 0 0 0
        getcell npn13G2
        if {$i == 0 && $j == 0} {set name Q1} else {set name Q8[string index abcdefgh $count]; incr count}
        identify $name
        centre $name $x $y 0.225
        # base and collector strapped to the anode line
        rect m1 [expr {$x + 0.85}] [expr {$y - 1.26}] [expr {$x + 1.25}] [expr {$y + 2.6}]
        cut via1 [expr {$x + 1.05}] [expr {$y + 2.3}] 0.4 0.4
        cut via2 $x $y
    }
    hline m3 [expr {$x_array - $pitch - 0.4}] [expr {$x_array + $pitch + 0.4}] $y
    set y_anode [expr {$y + 2.3}]
    if {$j != 0} {
        hline m2 [expr {$x_array - $pitch - 4.6}] [expr {$x_array + $pitch + 4.6}] $y_anode 0.5
    } else {
        hline m2 [expr {$x_array - $pitch - 4.6}] [expr {$x_array - $pitch + 1.6}] $y_anode 0.5
        hline m2 [expr {$x_array + $pitch + 0.5}] [expr {$x_array + $pitch + 4.6}] $y_anode 0.5
        set x_e1 [expr {$x_array + 1.05}]
        set y_e1 $y_anode
        rect m2 [expr {$x_e1 - 0.45}] [expr {$y_e1 - 0.45}] [expr {$x_e1 + 0.45}] [expr {$y_e1 + 0.45}]
        cut via2 $x_e1 $y_e1
        cut m3 $x_e1 $y_e1 0.9 0.9
    }
}
set x_e8_left [expr {$x_array - $pitch - 4.3}]
set x_e8 [expr {$x_array + $pitch + 4.3}]
vline m2 $x_e8_left [expr {$y_array - $pitch + 2.05}] [expr {$y_array + $pitch + 2.55}] 0.6
column $x_e1 [list $y_e1 $y_e1_top]

# substrate ties above and below the array, on the vss column of the emitters
set tie_left [expr {$x_array - $pitch - 3.35}]
set tie_right [expr {$x_array + $pitch + 3.35}]
set tie_top [expr {$y_array + $pitch + 3.78 + 1.0}]
set tie_bottom [expr {$y_array - $pitch - 3.33 - 1.0}]
foreach y [list $tie_top $tie_bottom] {
    tie_row $tie_left $tie_right $y
    stack [expr {$x_array - $pitch}] $y 1 3
}
column [expr {$x_array - $pitch}] [list $tie_bottom [expr {$y_array - $pitch}] $y_array \
    [expr {$y_array + $pitch}] $tie_top $y_vss]

# r1 beside the array, from the m2 source down to the q8 anodes; its pSD keeps clear of
# the array's, so that the marks copy only its own
set x_r1 9.0
resistor R1 rhigh 19.6 $x_r1 $y_array 0 2
set r1_top [expr {$y_array + 10.04}]
set r1_bottom [expr {$y_array - 10.04}]
rect m2 [expr {$x_r1 - 0.43}] [expr {$r1_top - 0.15}] [expr {$x_r1 + 0.43}] [expr {$r1_top + 1.9}]
set y_r [expr {$r1_top + 1.5}]
cut via2 $x_r1 $y_r
hline m3 [stripe m2 0] [expr {$x_r1 + 0.45}] $y_r
column [stripe m2 0] [list $y_r $y_r_top]
rect m2 [expr {$x_r1 - 0.43}] [expr {$r1_bottom + 0.15}] [expr {$x_r1 + 0.43}] [expr {$r1_bottom - 1.8}]
set y_e8_low [expr {$r1_bottom - 1.5}]
hline m2 [expr {$x_e8 - 0.3}] [expr {$x_r1 + 0.43}] $y_e8_low 0.6
vline m2 $x_e8 [expr {$y_e8_low - 0.3}] [expr {$y_array + $pitch + 2.55}] 0.6

# m8, the vbnc diode, left of the array
set x_vbnc -20.0
set y_m8 -62.0
mos m8 sg13_hv_nmos [expr {$x_vbnc - 7.19}] $y_m8 2.5 14 1
set y_m8_gate [gate m8 1 1]
pad m8 1 0
pad m8 0 0
hline m3 [finger m8 1] $x_vbnc $y_m8_gate
hline m3 [ring_pad m8 -1 0] [stripe m8 0] $y_m8
column $x_vbnc [list $y_m8 $y_m8_gate $y_vbnc $y_bus(vbnc)]
column [stripe m8 0] [list $y_m8 $y_vss]

# rf: 25 rppd segments of 23.36 um in series, 584 um in all
set x_rf -63.2
set rf_count 25
set rf_length 23.36
set rf_head [expr {$rf_length / 2.0 + 0.24}]
for {set i 0} {$i < $rf_count} {incr i} {
    resistor RF$i rppd $rf_length [expr {$x_rf + 0.8 * $i}] $y_array 0 0.5
}
for {set i 0} {$i < $rf_count - 1} {incr i} {
    set y [expr {$y_array + ($i % 2 ? $rf_head : -$rf_head)}]
    rect m1 [expr {$x_rf + 0.8 * $i - 0.23}] [expr {$y - 0.145}] [expr {$x_rf + 0.8 * ($i + 1) + 0.23}] [expr {$y + 0.145}]
    # the heads' own metal2 is below the least area (M2.d)
    rect m2 [expr {$x_rf + 0.8 * $i - 0.18}] [expr {$y - 0.185}] [expr {$x_rf + 0.8 * ($i + 1) + 0.18}] [expr {$y + 0.185}]
}
set y_rf_top [expr {$y_array + $rf_head + 1.2}]
rect m2 [expr {$x_rf - 0.18}] [expr {$y_rf_top - 1.2}] [expr {$x_rf + 0.18}] $y_rf_top
rect m2 [expr {$x_rf - 0.45}] [expr {$y_rf_top - 0.45}] [expr {$x_rf + 0.45}] [expr {$y_rf_top + 0.45}]
stack $x_rf $y_rf_top 2 3
column $x_rf [list $y_rf_top $y_bus(vbp)]
set x_rf_end [expr {$x_rf + 0.8 * ($rf_count - 1)}]
set y_vbps [expr {$y_array - $rf_head - 1.6}]
rect m2 [expr {$x_rf_end - 0.18}] [expr {$y_vbps + 1.6}] [expr {$x_rf_end + 0.18}] $y_vbps
rect m2 [expr {$x_rf_end - 0.45}] [expr {$y_vbps - 0.45}] [expr {$x_rf_end + 0.45}] [expr {$y_vbps + 0.45}]
stack $x_rf_end $y_vbps 2 3
# vbps reaches the bottom plate of cf through a via4 inside its left edge
set x_plate_drop 8.0
hline m3 $x_rf_end $x_plate_drop $y_vbps
stack $x_plate_drop $y_vbps 3 5

# switches beside the core, under the capacitor: pmos power-down and preset switches and m9,
# then s1s and s1, a channel of metal3 lines, and the nmos start-up and power-down switches
set y_switch -36.0
set y_gate_switch -30.45
set y_pullup -43.8
set y_nswitch -63.2
set channel [dict create vdd -46.5 vss -47.7 vbp -48.9 vbpc -50.1 vbn -51.3 vbnc -52.5 st -53.7 \
    pd -54.9 d1 -56.1]
# the replica drain line runs between the vbpc bus and the vbnc and switch gate lines
set y_rd -28.05

mos sdp sg13_hv_pmos [expr {[ring_right m2] + 1.2 + 4.89}] $y_switch 1 4 2
mos sdr sg13_hv_pmos [next_to sdp 2 4] $y_switch 1 4 2
mos s5 sg13_hv_pmos [next_to sdr 1 1] $y_switch 2 1 1
mos sr sg13_hv_pmos [next_to s5 1 1] $y_switch 4 1 1
mos m9 sg13_hv_pmos [next_to sr 1 12] $y_switch 7.5 12 1
foreach {left right} {sdp sdr sdr s5 s5 sr sr m9} {bridge $left $right}
to_ring m9 0
foreach name {sdp sdr s5 sr m9} {
    for {set j 1} {$j <= [field $name nf]} {incr j} {
        gate $name $j 1 [expr {$y_gate_switch - $y_switch - [field $name w] / 2.0}]
    }
    for {set i 0} {$i <= [field $name nf]} {incr i} {pad $name $i 0}
}
hline m3 [expr {[finger sdp 1] - 0.4}] [expr {[finger sdr 2] + 0.4}] $y_gate_switch
hline m3 [expr {[finger s5 1] - 0.4}] [expr {[finger sr 1] + 0.4}] $y_gate_switch
cut m3 [finger m9 1] $y_gate_switch 0.9 0.9
hline m3 [finger m9 1] [stripe m9 1] $y_switch
column [stripe sdp 0] [list $y_switch $y_bus(vbp) [dict get $channel vbp]]
column [stripe sdp 2] [list $y_switch $y_bus(vbpc) [dict get $channel vbpc]]
foreach x [list [stripe sdp 1] [stripe sdr 1] [stripe m9 0]] {column $x [list $y_switch [dict get $channel vdd]]}
foreach x [list [stripe sdr 2] [stripe s5 0] [stripe sr 0]] {column $x [list $y_switch $y_bus(vbr)]}
foreach x [list [stripe sdr 0] [stripe s5 1]] {stack $x $y_switch 3 5}
column [finger m9 1] [list $y_switch $y_gate_switch $y_bus(vbpc)]

# s1s cuts the weak pull-up s1 in power-down; its 0.5 um gate would put the generator's
# gate metal2 0.15 um from the stripes (M2.b), so it has no ring and no gate vias, its
# nwell joins the ring of s1 and its gate leaves on metal1 below the diffusion;
# s1 starts 3.66 um right of sdp to leave room for s1s
set x_s1 [expr {[ring_left sdp] + 3.66 + 20.7}]
mos s1 sg13_hv_pmos $x_s1 $y_pullup 1 40 1
mos s1s sg13_hv_pmos [expr {[ring_left s1] - 1.34}] $y_pullup 1 0.5 1 1 guard 0 viagate 0 topc 0
rect m1 [expr {[stripe s1s 1] - 0.15}] [expr {$y_pullup - 0.3}] [expr {[ring_left s1] + 0.08}] [expr {$y_pullup + 0.3}]
rect m1 [expr {[ring_left s1] - 0.08}] [expr {$y_pullup + 1.1}] [expr {[ring_left s1] + 0.08}] [expr {$y_switch - 1.1}]
pad s1s 0 0
pad s1 0 0
hline m3 [stripe s1s 0] [stripe s1 0] $y_pullup
set x_gate [finger s1s 1]
set y_pd [dict get $channel pd]
rect m1 [expr {$x_gate - 0.23}] [expr {$y_pullup - 0.75}] [expr {$x_gate + 0.23}] [expr {$y_pullup - 1.75}]
cut via1 $x_gate [expr {$y_pullup - 1.5}] 0.4 0.4
rect m2 [expr {$x_gate - 0.3}] [expr {$y_pullup - 1.5}] [expr {$x_gate + 0.3}] [expr {$y_pd - 0.4}]
cut via2 $x_gate $y_pd
gate s1 1 -1 [expr {$y_pullup - 0.5 - [dict get $channel vss]}]
pad s1 1 0
column [stripe s1 1] [list $y_pullup [dict get $channel st]]

# nmos switches, gates up to the channel
mos s2 sg13_hv_nmos [expr {[ring_right m2] + 1.2 + 7.89}] $y_nswitch 10 7 2
mos s34 sg13_hv_nmos [next_to s2 2 2] $y_nswitch 1 2 2
mos sdn sg13_hv_nmos [next_to s34 2 4] $y_nswitch 1 4 2
mos sdst sg13_hv_nmos [next_to sdn 1 4] $y_nswitch 1 4 1
mos sde sg13_hv_nmos [next_to sdst 2 1] $y_nswitch 1 1 2
mos sde8 sg13_hv_nmos [next_to sde 1 1] $y_nswitch 1 1 1
foreach {left right} {s2 s34 s34 sdn sdn sdst sdst sde sde sde8} {bridge $left $right}
to_ring s2 0
to_ring s2 2
to_ring sdst 1 0.3
to_ring sde8 1 0.3
foreach name {s2 s34 sdn sdst sde sde8} net {vbn st pd pd pd pd} {
    for {set j 1} {$j <= [field $name nf]} {incr j} {
        gate $name $j 1 [expr {[dict get $channel $net] - $y_nswitch - [field $name w] / 2.0}]
    }
}
set y_st [pad s2 1 3.5]
column [stripe s2 1] [list $y_st [dict get $channel st]]
foreach {name i net} {s34 0 vbp s34 1 vss s34 2 vbpc sdn 0 vbn sdn 1 vss sdn 2 vbnc sdst 0 st
        sde 1 vss sde 2 d1} {
    pad $name $i 0
    column [stripe $name $i] [list $y_nswitch [dict get $channel $net]]
}
column [ring_pad s2 -1 0] [list $y_nswitch [dict get $channel vss]]
ring_pad m2 1 [expr {[dict get $channel vss] - $y_low}]

# feeds of the channel from the cascode buses and the vdd bus, at places free of the
# switch columns
set x_vdd_feed 60.2
column 26.0 [list $y_bus(vbn) [dict get $channel vbn]]
column 51.5 [list $y_bus(vbnc) [dict get $channel vbnc]]
column 44.5 [list $y_bus(d1) [dict get $channel d1]]
column $x_vdd_feed [list $y_vdd [dict get $channel vdd]]

# channel lines, each over the columns and gates that land on it
set landings [dict create \
    vdd [list [stripe sdp 1] $x_vdd_feed] \
    vss [list [ring_right m2] [stripe sde 1]] \
    vbp [list [stripe sdp 0] [stripe s34 0]] \
    vbpc [list [stripe sdp 2] [stripe s34 2]] \
    vbn [list [finger s2 1] [stripe sdn 0]] \
    vbnc [list [stripe sdn 2] 51.5] \
    st [list [stripe s2 1] [stripe s1 1]] \
    pd [list [finger s1s 1] [finger sde8 1]] \
    d1 [list 44.5 [stripe sde 2]]]
dict for {net xs} $landings {
    hline m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] \
        [dict get $channel $net]
}

# the replica drain from mrnc to sr, between the cascode and the switch gates
column $x_strip [list $y_replica_drain $y_rd]
hline m3 $x_strip [stripe sr 1] $y_rd
column [stripe sr 1] [list $y_switch $y_rd]

# q1 and q8 anodes to their power-down switches
set y_e1_line [expr {$y_array + 2.3}]
hline m3 $x_e1 [stripe sde 0] $y_e1_line
pad sde 0 0
column [stripe sde 0] [list $y_e1_line $y_nswitch]
set y_e8_line -65.3
cut via2 $x_e8 $y_e8_line
hline m3 $x_e8 [stripe sde8 0] $y_e8_line
pad sde8 0 0
column [stripe sde8 0] [list $y_e8_line $y_nswitch]

# cf, 5 pf to vdd: the bottom plate is vbps, reached by via4 from below, the top plate
# climbs on topmetal1 to the vdd bus
# 57.7 um squares give 5 pf in 3329 um2, inside MIM.g; the plate is flush with the vdd ring pad
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim CF w 57.7 l 57.7 nx 1 ny 1 wmax 0 lmax 0
set x_cap [expr {$x_dummy_source + 3.7 + 1.3 - 29.45}]
set y_cap -57.45
centre CF $x_cap $y_cap
vline m6 $x_vdd_feed [expr {$y_cap + 27.0}] [expr {$y_vdd + 1.0}] 2.0
stack $x_vdd_feed $y_vdd 4 5
cut via5 $x_vdd_feed $y_vdd 1.2 1.2

# ports
label_at vdd m3 0 $y_vdd
label_at vbp m3 0 $y_gate(vbp)
label_at vbr m3 0 $y_gate(vbr)
label_at sense m3 0 $y_gate(sense)
label_at vbpc m3 0 $y_bus(vbpc)
label_at vbn m3 0 $y_bus(vbn)
label_at vbnc m3 0 $y_bus(vbnc)
label_at vss m3 $x_strip $y_vss
label_at vbps m3 -20.0 $y_vbps
label_at preset_n m3 [finger s5 1] $y_gate_switch
label_at pd_n m3 [finger sdp 1] $y_gate_switch
label_at pd m3 30.0 [dict get $channel pd]

select top cell
file mkdir [file dirname $out]
gds write $out

set marks [list rhigh $x_r1 $y_array rppd $x_rf $y_array]
mark_resistors $out $marks
quit -noprompt
