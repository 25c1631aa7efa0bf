set out build/layout/pangap_iptat.gds
source layout/draw.tcl
open_cell pangap_iptat

# centre of a device of nf fingers of length l placed 1.2 um right of the ring of name
proc next_to {name nf l} {
    expr {[ring_right $name] + 1.2 + $nf * ($l + 0.38) / 2.0 + 0.51}
}

set x_left -50.0
set y_source 0.0
set y_cascode -22.0
set y_nmos -22.0
set y_vdd [expr {$y_source + 4.5}]

# pmos sources: M3 at both ends round M4 and M5, drains on the outer and middle stripes
# stripes s3 vdd s4 vdd s5 vdd s3, fingers M3 M4 M4 M5 M5 M3
mos source sg13_hv_pmos $x_left $y_source 15 6 6
set dummy_offset [expr {[field source ring] + 1.2 + 6.38 / 2.0 + 0.51}]
mos source_dummy_left sg13_hv_pmos [expr {$x_left - $dummy_offset}] $y_source 15 6 1
mos source_dummy_right sg13_hv_pmos [expr {$x_left + $dummy_offset}] $y_source 15 6 1
bridge source_dummy_left source
bridge source source_dummy_right

set level [dict create vdd 4.5 s3 1.5 s4 -1.5 s5 -4.5]
set roles {s3 vdd s4 vdd s5 vdd s3}
set i 0
foreach net $roles {
    tap source $i [dict get $level $net]
    incr i
}
bus source 0 6 1.5
bus source 2 2 -1.5
bus source 4 4 -4.5
foreach j {1 4 5 6} {set y_vbq [gate source $j 1]}
foreach j {2 3} {set y_sense [gate source $j -1]}
gate_bus source 1 [finger source 1] [finger source 6]
gate_bus source -1 [finger source 2] [finger source 3]

foreach name {source_dummy_left source_dummy_right} {
    foreach i {0 1} {tap $name $i 4.5}
    set top [gate $name 1 1]
    vline m3 [finger $name 1] $y_vdd $top
}
set x_pad [ring_pad source_dummy_left -1 4.5]

# small pmos to the right of the source row, rings joined to it:
# M8 (vdd, vbqc), M9 and M10 on a shared vdd stripe, SDQ and SDQC likewise
mos m8 sg13_hv_pmos [next_to source_dummy_right 1 12] $y_source 7.5 12 1
mos m9_m10 sg13_hv_pmos [next_to m8 2 6] $y_source 3 6 2
mos sdq sg13_hv_pmos [next_to m9_m10 2 4] $y_source 1 4 2
bridge source_dummy_right m8
bridge m8 m9_m10
bridge m9_m10 sdq
foreach {name i} {m8 1 m9_m10 0 m9_m10 2 sdq 0 sdq 2} {tap $name $i 0.0}
foreach {name i} {m8 0 m9_m10 1 sdq 1} {
    tap $name $i 0.0
    vline m3 [stripe $name $i] $y_source $y_vdd
}
set x_end [ring_pad sdq 1 0.0]
vline m3 $x_end $y_source $y_vdd
hline m3 [expr {$x_pad - 0.4}] [expr {$x_end + 0.4}] $y_vdd
set y_m8_gate [gate m8 1 -1]
gate_bus m8 -1 [finger m8 1] [stripe m8 1]
foreach j {1 2} {set y_vbp [gate m9_m10 $j -1]}
gate_bus m9_m10 -1 [finger m9_m10 1] [finger m9_m10 2]
foreach j {1 2} {set y_pd_n [gate sdq $j -1]}
gate_bus sdq -1 [finger sdq 1] [finger sdq 2]

# pmos cascodes in the order of the sources: dummy, M3c, M4c, M5c, M3c, dummy
set row {cascode_dummy_left 1 cascode_3a 1 cascode_4 2 cascode_5 2 cascode_3b 1 cascode_dummy_right 1}
set width -1.2
foreach {name nf} $row {set width [expr {$width + $nf * 3.38 + 1.02 + 1.2}]}
set x [expr {$x_left - $width / 2.0}]
foreach {name nf} $row {
    set half [expr {$nf * 3.38 / 2.0 + 0.51}]
    mos $name sg13_hv_pmos [expr {$x + $half}] $y_cascode 15 3 $nf
    set x [expr {$x + 2 * $half + 1.2}]
}
set names [dict keys $row]
foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {bridge $left $right}

# d5 at -6.8 lies on the gate line of M6 and M7
set level [dict create s3 6.0 s4 3.6 s5 1.2 vbq -1.2 g1 -3.6 d5 -6.8]
foreach {name roles} {cascode_3a {s3 vbq} cascode_4 {s4 g1 s4} cascode_5 {s5 d5 s5} cascode_3b {vbq s3}} {
    set i 0
    foreach net $roles {
        tap $name $i [dict get $level $net]
        incr i
    }
}
foreach {name j} {cascode_3a 1 cascode_4 1 cascode_4 2 cascode_5 1 cascode_5 2 cascode_3b 1} {
    set y_vbqc [gate $name $j 1]
}
gate_bus cascode_3a 1 [finger cascode_3a 1] [finger cascode_3b 1]
hline m3 [expr {[stripe cascode_3a 0] - 0.4}] [expr {[stripe cascode_3b 1] + 0.4}] [expr {$y_cascode + 6.0}]
bus cascode_4 0 2 3.6
bus cascode_5 0 2 1.2

# cascode dummies and ring to vdd
set y_vdd_cascode [expr {$y_cascode + 6.0}]
foreach name {cascode_dummy_left cascode_dummy_right} side {-1 1} {
    foreach i {0 1} {tap $name $i 6.0}
    bus $name 0 1 6.0
    set top [gate $name 1 1]
    vline m3 [finger $name 1] $y_vdd_cascode $top
    set x [ring_pad $name $side 6.0]
    hline m3 $x [stripe $name [expr {$side < 0 ? 0 : 1}]] $y_vdd_cascode
    column [expr {$x + $side * 1.2}] [list $y_vdd $y_vdd_cascode]
    hline m3 $x [expr {$x + $side * 1.6}] $y_vdd_cascode
}

# source to cascode joints
foreach x [list [expr {$x_left - 10.0}] [expr {$x_left + 10.0}]] {
    column $x [list [expr {$y_source + 1.5}] [expr {$y_cascode + 6.0}]]
}
column [stripe source 2] [list [expr {$y_source - 1.5}] [expr {$y_cascode + 3.6}]]
column [stripe source 4] [list [expr {$y_source - 4.5}] [expr {$y_cascode + 1.2}]]

# nmos row: dummy, M1, M2, M6 and M7 on a shared vss stripe, dummy
set x_nmos -16.0
mos nmos_dummy_left sg13_hv_nmos $x_nmos $y_nmos 10 7 1
mos m1 sg13_hv_nmos [next_to nmos_dummy_left 1 7] $y_nmos 10 7 1
mos m2 sg13_hv_nmos [next_to m1 1 7] $y_nmos 10 7 1
mos m6_m7 sg13_hv_nmos [next_to m2 2 7] $y_nmos 10 7 2
mos nmos_dummy_right sg13_hv_nmos [next_to m6_m7 1 7] $y_nmos 10 7 1
bridge nmos_dummy_left m1
bridge m1 m2
bridge m2 m6_m7
bridge m6_m7 nmos_dummy_right

# lines shared with the cascode row: vbq at -1.2, g1 at -3.6, d5 below the row
set y_vbq_line [expr {$y_cascode - 1.2}]
set y_g1_line [expr {$y_cascode - 3.6}]
set y_d5_line [expr {$y_cascode - 6.8}]
set y_ed [expr {$y_nmos + 1.2}]
set y_vss [expr {$y_nmos + 3.6}]
set y_low [expr {$y_nmos - 3.6}]
tap m1 0 1.2
tap m1 1 -3.6
tap m2 0 -3.6
tap m2 1 -1.2
tap m6_m7 0 -3.6
tap m6_m7 1 3.6
tap m6_m7 2 -3.6
foreach name {nmos_dummy_left nmos_dummy_right} {
    foreach i {0 1} {tap $name $i 3.6}
    set top [gate $name 1 1]
    vline m3 [finger $name 1] $y_vss $top
}
foreach name {m1 m2} {set y_g1_gate [gate $name 1 1]}
foreach j {1 2} {gate m6_m7 $j -1}
set x_sdq_drain [stripe sdq 0]
hline m3 [expr {[stripe cascode_3a 1] - 0.4}] [expr {$x_sdq_drain + 0.4}] $y_vbq_line
hline m3 [expr {[stripe cascode_4 1] - 0.4}] [expr {[stripe m1 1] + 0.4}] $y_g1_line
hline m3 [expr {[stripe cascode_5 1] - 0.4}] [expr {[finger m6_m7 2] + 0.3}] $y_d5_line
gate_bus m1 1 [finger m1 1] [finger m2 1]
vline m3 [stripe m6_m7 0] $y_d5_line $y_low

# qd beside the nmos row, base and collector strapped to ed
set x_qd [expr {[ring_right nmos_dummy_right] + 8.0}]
set y_qd [expr {$y_ed - 2.3}]
box values 0 0 0 0
getcell npn13G2
identify Qd
centre Qd $x_qd $y_qd 0.225
rect m1 [expr {$x_qd + 0.85}] [expr {$y_qd - 1.26}] [expr {$x_qd + 1.25}] [expr {$y_qd + 2.6}]
stack [expr {$x_qd + 1.05}] $y_ed 1 3
cut via2 $x_qd $y_qd
cut m3 $x_qd $y_qd 0.9 0.9
hline m3 [expr {[stripe m1 0] - 0.4}] [expr {$x_qd + 1.45}] $y_ed

# substrate ties above and below qd, the upper one on the vss line
set tie_left [expr {$x_qd - 3.35}]
set tie_right [expr {$x_qd + 3.35}]
set tie_top [expr {$y_qd + 3.78 + 1.0}]
set tie_bottom [expr {$y_qd - 3.33 - 1.0}]
set x_tie [substrate_ties $tie_left $tie_right $tie_bottom $tie_top]
stack $x_tie $y_vss 1 3
column $x_qd [list $y_qd $y_vss]

# rppd block below: R1 to R4 from the top, fb and vss on the right, n2 joined on the right,
# n1 and n3 on the left
set r_half [expr {170.86 / 2.0}]
set x_res [expr {$x_pad + 1.0 + $r_half}]
set x_res_left [expr {$x_res - $r_half}]
set x_res_right [expr {$x_res + $r_half}]
# 2 um pitch leaves 1 um between the bodies
set y_res {-36.0 -38.0 -40.0 -42.0}
foreach name {R1 R2 R3 R4} y $y_res {resistor $name rppd 170 $x_res $y 1}
lassign $y_res y_r1 y_r2 y_r3 y_r4
rect m2 [expr {$x_res_left + 0.4}] [expr {$y_r2 - 0.43}] [expr {$x_res_left - 0.5}] [expr {$y_r1 + 0.43}]
rect m2 [expr {$x_res_left + 0.4}] [expr {$y_r4 - 0.43}] [expr {$x_res_left - 0.5}] [expr {$y_r3 + 0.43}]
rect m2 [expr {$x_res_right - 0.4}] [expr {$y_r3 - 0.43}] [expr {$x_res_right + 0.5}] [expr {$y_r2 + 0.43}]
set x_fb [expr {$x_res_right + 1.4}]
set x_vss [expr {$x_res_right + 3.2}]
rect m2 [expr {$x_res_right - 0.4}] [expr {$y_r1 - 0.43}] [expr {$x_fb + 0.3}] [expr {$y_r1 + 0.43}]
rect m2 [expr {$x_res_right - 0.4}] [expr {$y_r4 - 0.43}] [expr {$x_vss + 0.3}] [expr {$y_r4 + 0.43}]
stack $x_fb $y_r1 2 3
stack $x_vss $y_r4 2 3

# vss line across the nmos row to qd and the bottom of the rppd string
set x_vss_pad [ring_pad nmos_dummy_left -1 3.6]
ring_pad nmos_dummy_right 1 3.6
hline m3 [expr {$x_vss_pad - 0.4}] [expr {$x_vss + 0.4}] $y_vss
column $x_vss [list $y_r4 $y_vss]

# vertical joints
column $x_left [list $y_vbq_line $y_vbq]
column [stripe m1 1] [list $y_g1_line $y_g1_gate]
column [stripe m9_m10 0] [list $y_source $y_g1_gate]
column [stripe m9_m10 2] [list $y_source $y_d5_line]
column $x_sdq_drain [list $y_source $y_vbq_line]

# vbqc: cascode gates, M8, SDQC and M7
link [expr {$y_cascode + 9.3}] [list [expr {$x_left + 5.0}] [expr {$y_cascode + 9.3}] \
    [stripe m8 1] [list $y_source $y_m8_gate] [stripe sdq 2] $y_source [stripe m6_m7 2] $y_low]

# fb: M2 source to the top of R1, on metal5 between the rows and the rppd block
link -33.0 [list [stripe m2 0] $y_low $x_fb $y_r1]

# ports
label_at vdd m3 $x_left $y_vdd
label_at vss m3 [stripe m6_m7 1] $y_vss
label_at vbp m3 [stripe m9_m10 1] $y_vbp
label_at pd_n m3 [stripe sdq 1] $y_pd_n
label_at vbq m3 [stripe source 4] $y_vbq
label_at vbqc m3 [expr {$x_left - 5.0}] $y_vbqc
label_at sense m3 [stripe source 2] $y_sense

select top cell
file mkdir [file dirname $out]
gds write $out

set marks {}
foreach y $y_res {lappend marks rppd $x_res $y}
mark_resistors $out $marks
quit -noprompt
