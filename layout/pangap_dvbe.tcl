set out build/layout/pangap_dvbe.gds
source layout/draw.tcl
open_cell pangap_dvbe

set y_source 0.0
set y_cascode -22.0
set y_pair -50.0
set y_sink -95.0

# pmos unit sources: one strip of 28 fingers sharing vdd, drains mirrored about ref_mid
set drains {anode_mid anode_mid tail_mid anode_mid anode_mid tail_mid anode_mid ref_mid
    anode_mid tail_mid anode_mid anode_mid tail_mid anode_mid anode_mid}
mos source sg13_hv_pmos 0 $y_source 15 6 28
set dummy_offset [expr {[field source ring] + 1.2 + 6.89}]
mos source_dummy_left sg13_hv_pmos [expr {-$dummy_offset}] $y_source 15 6 2
mos source_dummy_right sg13_hv_pmos $dummy_offset $y_source 15 6 2

set level [dict create vdd 4.5 tail_mid 1.5 ref_mid -1.5 anode_mid -4.5]
set vdd_source [expr {$y_source + 4.5}]
set vdd_end [expr {$dummy_offset + 8.3}]
hline m3 [expr {-$vdd_end}] $vdd_end $vdd_source
for {set i 1} {$i <= 27} {incr i 2} {tap source $i 4.5}
foreach {net first last} {tail_mid 4 24 ref_mid 14 14 anode_mid 0 28} {
    bus source $first $last [dict get $level $net] 1.0
}
set i 0
foreach net $drains {
    tap source $i [dict get $level $net]
    incr i 2
}
for {set j 1} {$j <= 28} {incr j} {set y_vbp [gate source $j 1]}
gate_bus source 1 [stripe source 0] [stripe source 28]
label_at vbp m3 0 $y_vbp
label_at vdd m3 0 $vdd_source

foreach side {-1 1} name {source_dummy_left source_dummy_right} {
    foreach i {0 1 2} {tap $name $i 4.5}
    foreach j {1 2} {
        set top [gate $name $j 1]
        vline m3 [finger $name $j] $vdd_source $top
    }
    ring_pad $name $side 4.5
}
bridge source_dummy_left source
bridge source source_dummy_right

# pmos cascodes: same order, split where the source net changes
set groups {
    {anode_mid a 3 d} {tail_mid tail 2 s} {anode_mid a 4 s} {tail_mid tail 2 s}
    {anode_mid a 2 s} {ref_mid ref 2 s} {anode_mid a 2 s} {tail_mid tail 2 s}
    {anode_mid a 4 s} {tail_mid tail 2 s} {anode_mid a 3 s}
}
set names {}
set width 0.0
foreach group [concat {{vdd vdd 2 s}} $groups {{vdd vdd 2 s}}] {
    set half [expr {[lindex $group 2] * 3.38 / 2.0 + 0.51}]
    set width [expr {$width + 2 * $half + 1.2}]
}
set x [expr {-($width - 1.2) / 2.0}]
set index 0
set level [dict create anode_mid 6.0 ref_mid 3.6 tail_mid 1.2 tail -1.2 ref -3.6 a -6.0 vdd 6.0]
foreach group [concat {{vdd vdd 2 s}} $groups {{vdd vdd 2 s}}] {
    lassign $group source_net drain_net nf first
    set half [expr {$nf * 3.38 / 2.0 + 0.51}]
    set name cascode_$index
    mos $name sg13_hv_pmos [expr {$x + $half}] $y_cascode 15 3 $nf
    set x [expr {$x + 2 * $half + 1.2}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {(($i % 2 == 0) == ($first eq "s")) ? $source_net : $drain_net}]
        tap $name $i [dict get $level $net]
    }
    for {set j 1} {$j <= $nf} {incr j} {set y_vbpc [gate $name $j 1]}
    if {[llength $names]} {bridge [lindex $names end] $name}
    lappend names $name
    incr index
}
set first_cascode [lindex $names 1]
set last_cascode [lindex $names end-1]
foreach net {anode_mid ref_mid tail_mid tail ref a} {
    set xs {}
    foreach name [lrange $names 1 end-1] group $groups {
        if {$net in [lrange $group 0 1]} {
            lappend xs [stripe $name 0] [stripe $name [field $name nf]]
        }
    }
    hline m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] \
        [expr {$y_cascode + [dict get $level $net]}]
}
gate_bus $first_cascode 1 [stripe $first_cascode 0] [stripe $last_cascode [field $last_cascode nf]]
label_at vbpc m3 0 $y_vbpc

# cascode dummies and ring to vdd
set vdd_cascode [expr {$y_cascode + 6.0}]
foreach name [list [lindex $names 0] [lindex $names end]] side {-1 1} {
    bus $name 0 2 6.0
    foreach j {1 2} {vline m3 [finger $name $j] $vdd_cascode $y_vbpc}
    set x [ring_pad $name $side 6.0]
    hline m3 $x [stripe $name [expr {$side < 0 ? 0 : 2}]] $vdd_cascode
    column [expr {$x + $side * 1.2}] [list $vdd_source $vdd_cascode]
    hline m3 $x [expr {$x + $side * 1.6}] $vdd_cascode
}

# source to cascode joints
foreach x {-50 -20 20 50} {column $x [list [expr {$y_source - 4.5}] [expr {$y_cascode + 6.0}]]}
foreach x {-35 35} {column $x [list [expr {$y_source + 1.5}] [expr {$y_cascode + 1.2}]]}
column 0 [list [expr {$y_source - 1.5}] [expr {$y_cascode + 3.6}]]

# buffer input pair, pairs of fingers on a shared drain in ABBA order
set x_pair -55.0
mos pair sg13_hv_pmos $x_pair $y_pair 15 2 32
set order {A B B A A B B A A B B A A B B A}
set y_gate [bus pair 1 31 4.0]
set y_tail [bus pair 0 32 0.0 [expr {[field pair ring] + 1.4 - [field pair nf] * [field pair pitch] / 2.0}]]
set y_mirror [bus pair 1 31 -4.0]
for {set k 1} {$k <= 16} {incr k} {
    set kind [lindex $order [expr {$k - 1}]]
    tap pair [expr {2 * $k - 1}] [expr {$kind eq "A" ? 4.0 : -4.0}]
    foreach j [list [expr {2 * $k - 1}] [expr {2 * $k}]] {
        if {$kind eq "A"} {set y_in [gate pair $j 1]} else {set y_sense [gate pair $j -1]}
    }
}
for {set i 0} {$i <= 32} {incr i 2} {tap pair $i 0.0}
gate_bus pair 1 [finger pair 1] [finger pair 32]
gate_bus pair -1 [finger pair 1] [finger pair 32]
ring_pad pair -1 0.0
ring_pad pair 1 0.0
label_at in m3 $x_pair $y_in
label_at sense m3 $x_pair $y_sense

# tail from the cascode row into the pair
set tail_group [lindex $names 4]
column [field $tail_group x] [list [expr {$y_cascode - 1.2}] $y_tail]

# ratio array: Q1 in the centre of eight Q8
set x_array 25.0
set y_array -52.0
set pitch 8.0
set count 0
foreach j {-1 0 1} {
    foreach i {-1 0 1} {
        set x [expr {$x_array + $i * $pitch}]
        set y [expr {$y_array + $j * $pitch}]
        box values 0 0 0 0
        getcell npn13G2
        if {$i == 0 && $j == 0} {set name Q1} else {set name Q8_[incr count]}
        identify $name
        centre $name $x $y 0.225
        # base and collector strapped to the anode line
        rect m1 [expr {$x + 0.85}] [expr {$y - 1.26}] [expr {$x + 1.25}] [expr {$y + 2.6}]
        cut via1 [expr {$x + 1.05}] [expr {$y + 2.3}] 0.4 0.4
        cut via2 $x $y
        if {$j == 0} {cut m3 $x $y 0.9 0.9}
    }
    set y [expr {$y_array + $j * $pitch}]
    hline m2 [expr {$x_array - $pitch - 4.6}] [expr {$x_array + $pitch + 1.6}] [expr {$y + 2.3}] 0.5
    if {$j != 0} {hline m3 [expr {$x_array - $pitch - 0.4}] [expr {$x_array + $pitch + 0.4}] $y}
}
set x_anode [expr {$x_array - $pitch - 4.3}]
vline m2 $x_anode [expr {$y_array - $pitch + 2.05}] [expr {$y_array + $pitch + 2.55}] 0.6
cut via2 $x_anode [expr {$y_array + 2.3}]
column $x_anode [list [expr {$y_cascode - 6.0}] [expr {$y_array + 2.3}]]
column [expr {$x_array - $pitch}] [list [expr {$y_array - $pitch}] $y_array [expr {$y_array + $pitch}]]
column [expr {$x_array + $pitch}] [list [expr {$y_array - $pitch}] $y_array [expr {$y_array + $pitch}]]
label_at out m3 $x_array [expr {$y_array + $pitch}]

# substrate ties above and below the array
set tie_left [expr {$x_array - $pitch - 3.35}]
set tie_right [expr {$x_array + $pitch + 3.35}]
set tie_top [expr {$y_array + $pitch + 3.78 + 1.0}]
set tie_bottom [expr {$y_array - $pitch - 3.33 - 1.0}]
set x_tie [substrate_ties $tie_left $tie_right $tie_bottom $tie_top]
stack $x_tie $tie_bottom 1 3

# output sink: cascodes interdigitated A BB A, then the split pair, the load and the shunt
set x_sink -105.8
mos sink_cascode_left sg13_hv_nmos $x_sink $y_sink 20 2 1
mos sink_cascode sg13_hv_nmos [expr {$x_sink + 1.70 + 1.2 + 2.89}] $y_sink 20 2 2
mos sink_cascode_right sg13_hv_nmos [expr {[field sink_cascode x] + 2.89 + 1.2 + 1.70}] $y_sink 20 2 1
mos sink sg13_hv_nmos [expr {[ring_right sink_cascode_right] + 1.2 + 28.27}] $y_sink 26 13.5 4
mos load sg13_hv_nmos [expr {[ring_right sink] + 1.2 + 15.27}] $y_sink 14 7 4
mos shunt sg13_hv_nmos [expr {[ring_right load] + 1.2 + 8.27}] $y_sink 14 3.5 4
bridge sink_cascode_left sink_cascode
bridge sink_cascode sink_cascode_right
bridge sink_cascode_right sink
bridge sink load
bridge load shunt

# sink cascodes
tap sink_cascode_left 0 6.0
tap sink_cascode_left 1 2.0
tap sink_cascode 0 -2.0
tap sink_cascode 1 -6.0
tap sink_cascode 2 -2.0
tap sink_cascode_right 0 2.0
tap sink_cascode_right 1 6.0
set y_ref_gate [expr {$y_sink + 6.0}]
hline m3 [expr {[stripe sink_cascode_left 0] - 0.4}] [expr {[stripe sink_cascode_right 1] + 0.4}] $y_ref_gate
hline m3 [expr {[stripe sink_cascode_left 1] - 0.4}] [expr {[stripe sink 4] + 0.4}] [expr {$y_sink + 2.0}]
hline m3 [expr {[stripe sink_cascode 0] - 0.4}] [expr {[stripe sink 2] + 0.4}] [expr {$y_sink - 2.0}]
set y_out [expr {$y_sink - 6.0}]
hline m3 [expr {[stripe sink_cascode 0] - 0.6}] [expr {[stripe sink_cascode 2] + 0.6}] $y_out
foreach name {sink_cascode_left sink_cascode sink_cascode_right} {
    for {set j 1} {$j <= [field $name nf]} {incr j} {set y_ref [gate $name $j 1]}
}
gate_bus sink_cascode 1 [finger sink_cascode_left 1] [finger sink_cascode_right 1]

# split pair: ref_low, vss, sink_low, vss, ref_low
tap sink 0 2.0
tap sink 4 2.0
tap sink 2 -2.0
set y_vss_sink [bus sink 1 3 8.0]
tap sink 1 8.0
tap sink 3 8.0
for {set j 1} {$j <= 4} {incr j} {set y_sink_gate [gate sink $j 1]}
set x_ref_gate [expr {[stripe sink_cascode_right 1] - 1.5}]
gate_bus sink 1 [expr {$x_ref_gate - 0.5}] [finger sink 4]
column $x_ref_gate [list $y_ref_gate $y_sink_gate]

# mirror load: mirror, vss, gate, vss, mirror
set y_load_mirror [bus load 0 4 4.5]
set y_vss_load [bus load 1 3 0.0]
set y_load_gate [bus load 2 2 -4.5 3.5]
foreach i {0 4} {tap load $i 4.5}
foreach i {1 3} {tap load $i 0.0}
tap load 2 -4.5
for {set j 1} {$j <= 4} {incr j} {set y_load_top [gate load $j 1]}
gate_bus load 1 [finger load 1] [finger load 4]
vline m3 [stripe load 2] $y_load_mirror $y_load_top

# shunt: vss on the even stripes, k on the odd
set y_vss_shunt [bus shunt 0 4 3.0]
set y_k [bus shunt 1 3 -3.0]
foreach i {0 2 4} {tap shunt $i 3.0}
foreach i {1 3} {tap shunt $i -3.0}
for {set j 1} {$j <= 4} {incr j} {set y_shunt_gate [gate shunt $j 1]}
gate_bus shunt 1 [finger shunt 1] [finger shunt 4]
set x_pad [ring_pad shunt 1 3.0]
hline m3 [stripe shunt 4] $x_pad $y_vss_shunt
label_at vss m3 [stripe shunt 2] $y_vss_shunt
label_at k m3 [stripe shunt 2] $y_k

set x_bias -45.0
set y_bias -71.0
resistor RB rhigh 51 $x_bias $y_bias 1
set rb_half [expr {51.86 / 2.0}]
set rb_left [expr {$x_bias - $rb_half - 1.2}]
set rb_right [expr {$x_bias + $rb_half + 1.2}]
rect m2 [expr {$x_bias - $rb_half + 0.05}] [expr {$y_bias - 0.43}] [expr {$rb_left - 0.3}] [expr {$y_bias + 0.43}]
rect m2 [expr {$x_bias + $rb_half - 0.05}] [expr {$y_bias - 0.43}] [expr {$rb_right + 0.3}] [expr {$y_bias + 0.43}]
stack $rb_left $y_bias 2 3
stack $rb_right $y_bias 2 3
column $rb_left [list $y_bias $y_sink_gate]

set x_miller 40.0
resistor R1 rppd 14 $x_miller $y_sink
set r1_half [expr {14.86 / 2.0}]
set r1_top [expr {$y_sink + $r1_half + 1.2}]
set r1_bottom [expr {$y_sink - $r1_half - 1.2}]
rect m2 [expr {$x_miller - 0.43}] [expr {$y_sink + $r1_half - 0.05}] [expr {$x_miller + 0.43}] [expr {$r1_top + 0.3}]
rect m2 [expr {$x_miller - 0.43}] [expr {$y_sink - $r1_half + 0.05}] [expr {$x_miller + 0.43}] [expr {$r1_bottom - 0.3}]
stack $x_miller $r1_top 2 3
stack $x_miller $r1_bottom 2 3
hline m3 $x_miller [expr {$x_miller + 1.5}] $r1_bottom

# miller capacitor: four 60 um squares
set x_cap 185.0
set y_cap -40.0
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim C1 w 60 l 60 nx 2 ny 2 wmax 0 lmax 0
centre C1 $x_cap $y_cap
vline m5 $x_cap [expr {$y_cap - 61.8}] [expr {$y_cap + 61.8}] 1.0
# the plate strap keeps 1.64 um (TM1.b) below the plates, joined to their tabs
set y_plate [expr {$y_cap - 63.8}]
hline m6 [expr {$x_cap - 60.7}] [expr {$x_cap + 60.7}] $y_plate 2.6
foreach x [list [expr {$x_cap - 30.9}] [expr {$x_cap + 30.9}]] {
    vline m6 $x [expr {$y_cap - 61.7}] $y_plate 1.64
}
set x_plate [expr {$x_cap - 55.0}]
cut via5 $x_plate $y_plate 1.2 1.2

# links between rows, each a metal5 run with metal4 drops
set y_ref_pmos [expr {$y_cascode - 3.6}]
link -64.0 [list 0.0 $y_ref_pmos $rb_right $y_bias -104.0 $y_ref]
link -66.0 [list -22.0 $y_gate -15.3 $y_load_gate 4.5 $y_shunt_gate \
    [expr {$x_miller + 1.5}] $r1_bottom]
link -72.0 [list [expr {$x_array - $pitch}] [expr {$y_array - $pitch}] -97.5 $y_out]
column -30.0 [list $y_mirror $y_load_mirror]

# k reaches the top plates through the strap below the capacitor
link -68.0 [list $x_array $y_array 9.0 $y_k]
hline m5 9.0 120.0 -68.0
vline m5 120.0 -68.0 $y_plate
hline m5 120.0 [expr {$x_plate + 0.6}] $y_plate

# zero onto the bottom plates
link -40.0 [list $x_miller $r1_top]
hline m5 $x_miller [expr {$x_cap - 61.0}] -40.0

# vss rail under the sink row
link -112.0 [list [stripe sink 1] $y_vss_sink [stripe load 1] $y_vss_load 0.5 $y_vss_shunt \
    $x_tie $tie_bottom]

select top cell
file mkdir [file dirname $out]
gds write $out

set marks [list rhigh $x_bias $y_bias rppd $x_miller $y_sink]
mark_resistors $out $marks
quit -noprompt
