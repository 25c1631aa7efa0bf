set out build/layout/pangap_vbe1.gds
set npn build/layout/npn13G2_nx10.gds

# the kit's sg13g2_pr.gds holds npn13G2 with one emitter only, so the Nx = 10 diode
# comes from the kit's KLayout PCell, read as drawn like the stage's npn13G2
file mkdir [file dirname $out]
exec $env(PYTHON_EXE) -c {
import os
import shutil
import sys
import tempfile
python = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [python, python + "/pycell4klayout-api/source/python"]
import klayout.db as db
sys.modules.setdefault("pya", db)
# the kit's library writes and removes fixed file names in the temp folder, which breaks
# two builds that run at once
tempfile.tempdir = tempfile.mkdtemp(prefix="pangap-pycell-")
import sg13g2_pycell_lib
layout = db.Layout()
layout.dbu = 0.001
pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 10})
cell = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
cell.name = "npn13G2_nx10"
layout.delete_cell(pcell.cell_index())
layout.write(sys.argv[1])
shutil.rmtree(tempfile.tempdir)
} $npn
source layout/draw.tcl
open_cell pangap_vbe1 $npn

# every metal2 to metal4 wire is recorded with its net for the spacing check at the end
set drawn {}

proc put {layer x1 y1 x2 y2 net} {
    global drawn
    rect $layer $x1 $y1 $x2 $y2
    lappend drawn [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] $net]
}

# channels: metal3 tracks between rows, one net each or several nets of disjoint spans,
# drawn at the end from pin to pin
set tracks [dict create]
set reaches [dict create]

proc channel {name y0 nets {step 0.7}} {
    global tracks
    set y $y0
    foreach net $nets {
        foreach one $net {dict set tracks $name $one $y}
        set y [expr {$y + $step}]
    }
    return [expr {$y - $step}]
}

proc track_y {chan net} {
    global tracks
    dict get $tracks $chan $net
}

proc reach {chan net x} {
    global reaches
    dict lappend reaches $chan,$net $x
}

proc draw_tracks {} {
    global reaches
    dict for {key xs} $reaches {
        lassign [split $key ,] chan net
        set y [track_y $chan $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        put m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] $net
    }
}

proc row_y {name k} {
    expr {[field $name y] + ($k - ([field $name rows] - 1) / 2.0) * [field $name row_pitch]}
}

proc pad_y {name k side} {
    expr {[row_y $name $k] + $side * ([field $name w] / 2.0 + 0.22)}
}

# gate of finger j on metal2 to a track, from the outer pad that faces it
proc gate_pin {name j chan net} {
    set ty [track_y $chan $net]
    set side [expr {$ty > [field $name y] ? 1 : -1}]
    set k [expr {$side > 0 ? [field $name rows] - 1 : 0}]
    set x [finger $name $j]
    set pad [pad_y $name $k $side]
    set half [expr {min(0.15, ([field $name l] - 0.22) / 2.0)}]
    put m2 [expr {$x - $half}] $pad [expr {$x + $half}] [expr {$ty + $side * 0.15}] $net
    cut via2 $x $ty [expr {2 * $half}] 0.2
    reach $chan $net $x
    # a short gate's pad is below the metal2 area rule (M2.d), so the unused one grows outwards
    if {[field $name l] < 0.72} {
        set k [expr {$side > 0 ? 0 : [field $name rows] - 1}]
        set other [pad_y $name $k [expr {-$side}]]
        rect m2 [expr {$x - $half}] [expr {$other + $side * 0.145}] [expr {$x + $half}] [expr {$other - $side * 0.45}]
    }
}

# gates of finger j joined from row to row inside an array
proc gate_fill {name j} {
    set x [finger $name $j]
    set half [expr {min(0.15, ([field $name l] - 0.22) / 2.0)}]
    for {set k 0} {$k < [field $name rows] - 1} {incr k} {
        rect m2 [expr {$x - $half}] [pad_y $name $k 1] [expr {$x + $half}] [pad_y $name [expr {$k + 1}] -1]
    }
}

# metal2 pad at x y lifted to metal4, run to y2 and dropped onto metal3 there
proc lift {x y y2 net} {
    set side [expr {$y2 > $y ? 1 : -1}]
    put m4 [expr {$x - 0.15}] [expr {$y - $side * 0.15}] [expr {$x + 0.15}] [expr {$y2 + $side * 0.15}] $net
    put m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] $net
    cut via2 $x $y 0.2 0.3
    cut via3 $x $y 0.2 0.3
    cut via3 $x $y2 0.2 0.2
}

# source or drain stripe i to a track, from every row of an array (one net in the column)
proc stripe_pin {name i chan net {dy 0}} {
    set ty [track_y $chan $net]
    set x [stripe $name $i]
    set ys {}
    # the stripe of a 0.5 um finger is below the metal2 area rule (M2.d); it grows outwards
    if {[field $name w] < 0.6 && ($i == 0 || $i == [field $name nf])} {
        set out [expr {$i == 0 ? -1 : 1}]
        rect m2 [expr {$x - $out * 0.1}] [expr {[field $name y] - 0.22}] [expr {$x + $out * 0.26}] [expr {[field $name y] + 0.22}]
    }
    for {set k 0} {$k < [field $name rows]} {incr k} {
        set y [expr {[row_y $name $k] + $dy}]
        lappend ys $y
        put m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] $net
        cut via2 $x $y 0.2 0.3
        cut via3 $x $y 0.2 0.3
    }
    set low [tcl::mathfunc::min $ty {*}$ys]
    set high [tcl::mathfunc::max $ty {*}$ys]
    put m4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}] $net
    cut via3 $x $ty 0.2 0.2
    reach $chan $net $x
}

# pins of a device: stripes, then gates, each a channel and net
proc pins {name chan_s nets_s chan_g nets_g} {
    set i 0
    foreach net $nets_s {
        if {$net ne "-"} {stripe_pin $name $i [lindex $chan_s $i] $net}
        incr i
    }
    set j 1
    foreach net $nets_g {
        if {$net ne "-"} {gate_pin $name $j $chan_g $net}
        incr j
    }
}

# tap ring out to one side, up to metal4 and to a track
proc ring_pin {name side chan net {dy 0}} {
    set x [ring_pad $name $side $dy]
    set y [expr {[field $name y] + $dy}]
    set ty [track_y $chan $net]
    set up [expr {$ty > $y ? 1 : -1}]
    put m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] $net
    put m4 [expr {$x - 0.15}] [expr {$y - $up * 0.3}] [expr {$x + 0.15}] [expr {$ty + $up * 0.15}] $net
    cut via3 $x $y 0.3 0.3
    cut via3 $x $ty 0.2 0.2
    reach $chan $net $x
}

# metal4 riser at x joining a net's tracks in several channels
proc riser {x net chans} {
    set ys {}
    foreach chan $chans {
        set y [track_y $chan $net]
        lappend ys $y
        cut via3 $x $y 0.2 0.2
        reach $chan $net $x
    }
    put m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] $net
}

# a row of devices left to right from x, ring centres 1.2 um apart and joined near the
# aligned edge; y is the ring top for align 1, the ring bottom for -1, the centre for 0;
# each spec is name type w l nf, and m for an array, or gap and a further space
proc row {x y specs {align 0}} {
    global row_low row_high
    set last ""
    set row_low $y
    set row_high $y
    set edge [expr {$y - $align * 0.84}]
    foreach spec $specs {
        lassign $spec name type w l nf m
        if {$name eq "gap"} {
            set x [expr {$x + $type}]
            continue
        }
        if {$m eq ""} {set m 1}
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.51}]
        set w [expr {ceil($w * 100.0 - 1e-6) / 100.0}]
        set ring_y [expr {(($m - 1) * ($w + 0.94) + $w) / 2.0 + 0.59}]
        set yc [expr {$y - $align * $ring_y}]
        mos $name $type [expr {$x + $half}] $yc $w $l $nf $m
        set row_low [expr {min($row_low, $yc - $ring_y)}]
        set row_high [expr {max($row_high, $yc + $ring_y)}]
        if {$last ne ""} {
            rect m1 [expr {[ring_right $last] - 0.08}] [expr {$edge - 0.6}] [expr {[ring_left $name] + 0.08}] [expr {$edge + 0.6}]
        }
        set x [expr {$x + 2 * $half + 1.2}]
        set last $name
    }
    return [expr {$x - 1.2}]
}

proc top_of {name} {expr {[field $name y] + [field $name ring_y]}}
proc bottom_of {name} {expr {[field $name y] - [field $name ring_y]}}

# series string of equal rhigh or rppd segments 0.5 um wide, joined on metal1 and metal2
# alternately at the top and the bottom, the first joint at the top (first 1) or the
# bottom (-1); the free ends are the other end of the first segment and the far end of
# the last
set marks {}
proc resistor_string {name type l count x y {first 1}} {
    global device marks
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w 0.5 l $l m 1 nx $count bar 0 guard 0
    centre $name $x $y
    set end [expr {$l / 2.0 + 0.24}]
    dict set device $name [dict create x $x y $y count $count end $end]
    for {set i 0} {$i < $count - 1} {incr i} {
        set ye [expr {$y + $first * ($i % 2 == 0 ? $end : -$end)}]
        set x1 [expr {[segment $name $i] - 0.23}]
        set x2 [expr {[segment $name [expr {$i + 1}]] + 0.23}]
        rect m1 $x1 [expr {$ye - 0.145}] $x2 [expr {$ye + 0.145}]
        rect m2 $x1 [expr {$ye - 0.185}] $x2 [expr {$ye + 0.185}]
    }
    lappend marks $type $x $y
}

proc segment {name i} {
    expr {[field $name x] + ($i - ([field $name count] - 1) / 2.0) * 0.98}
}

# free end of segment i (side 1 top, -1 bottom) to a track
proc res_pin {name i side chan net} {
    set x [segment $name $i]
    set y [expr {[field $name y] + $side * [field $name end]}]
    set ty [track_y $chan $net]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.185}] [expr {$x + 0.18}] [expr {$y + $side * 0.6}]
    lift $x [expr {$y + $side * 0.2}] $ty $net
    reach $chan $net $x
}

# recorded wires of different nets closer than space, or pieces of one net closer than
# the metal space of 0.21 um without touching
proc check_spacing {{space 0.25}} {
    global drawn
    set bins [dict create]
    set index 0
    foreach shape $drawn {
        lassign $shape layer x1 y1 x2 y2
        for {set b [expr {int(floor($x1 / 5.0))}]} {$b <= int(floor($x2 / 5.0))} {incr b} {
            dict lappend bins $layer,$b $index
        }
        incr index
    }
    set found {}
    dict for {key members} $bins {
        set n [llength $members]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $drawn [lindex $members $i]] la ax1 ay1 ax2 ay2 anet
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $drawn [lindex $members $j]] lb bx1 by1 bx2 by2 bnet
                set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
                set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
                set d [expr {hypot($dx, $dy)}]
                # pieces of one net must touch or keep the space too
                if {$anet eq $bnet && ($d == 0.0 || $d >= 0.21)} continue
                if {$d < $space - 1e-6} {
                    lappend found "$la $anet ($ax1 $ay1 $ax2 $ay2) $bnet ($bx1 $by1 $bx2 $by2)"
                }
            }
        }
    }
    return [lsort -unique $found]
}

# rings of stacked devices joined at their left side, away from the gate contacts (M1.e)
proc join_rings {upper lower} {
    set x [ring_left $upper]
    rect m1 [expr {$x - 0.6}] [top_of $lower] [expr {$x + 0.08}] [bottom_of $upper]
}

# mim capacitors of nx plates w um square in a row; a bottom plate takes a via4 from a
# metal4 wire of its net below it, a top plate reaches a metal5 island beside it through
# a topmetal1 strap
proc mim {name w nx x y} {
    global device
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $w nx $nx ny 1 wmax 0 lmax 0
    centre $name $x $y
    dict set device $name [dict create x $x y $y w $w]
}

# a via4 onto metal4 at x y, from the track of a net below or above it
proc drop {x chan net y} {
    set ty [track_y $chan $net]
    put m4 [expr {$x - 0.25}] [expr {min($y, $ty) - 0.25}] [expr {$x + 0.25}] [expr {max($y, $ty) + 0.25}] $net
    cut via3 $x $ty 0.2 0.2
    cut via4 $x $y 0.3 0.3
    reach $chan $net $x
}

# metal5 island under a topvia1, where a topmetal1 strap lands on a metal4 wire below
proc island {x y} {
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    cut via5 $x $y 1.2 1.2
}

# dac: the binary mirror units of vbp_f (MP1, MP2, MP4, MP8, MP17) and of vbq_f (MQ1
# to MQ8) as one array of 2/20 fingers, 12 rows of four with a dummy row above and below
# and a dummy column at each side; each row is a single, a pair on a shared drain and a
# single, placed about the centre of the array
set x_dac 95.0
set y_dac 150.0
set rows_dac {
    {vbp_f mps17 mps17 mps17}
    {vbp_f mps17 mps8 mps17}
    {vbq_f mqs8 mqs8 mqs8}
    {vbp_f mps8 mps17 mps8}
    {vbp_f mps1 mps4 mps2}
    {vbq_f mqs1 mqs4 mqs2}
    {vbq_f mqs2 mqs4 vdd}
    {vbp_f mps2 mps4 mps17}
    {vbp_f mps8 mps17 mps8}
    {vbq_f mqs8 mqs8 mqs8}
    {vbp_f mps17 mps8 mps17}
    {vbp_f mps17 mps17 mps17}
}
mos dac sg13_hv_pmos $x_dac $y_dac 2 20 4 12
mos dac_left sg13_hv_pmos [expr {$x_dac - 53.17}] $y_dac 2 20 1 12
mos dac_right sg13_hv_pmos [expr {$x_dac + 53.17}] $y_dac 2 20 1 12
bridge dac_left dac
bridge dac dac_right
# the dummy rows have rings of their own, since a single ring around 14 rows leaves the
# middle rows more than 20 um from a tie (LU.a)
set dy [expr {[field dac ring_y] + 1.2 + 1.59}]
mos dac_top sg13_hv_pmos $x_dac [expr {$y_dac + $dy}] 2 20 4
mos dac_bottom sg13_hv_pmos $x_dac [expr {$y_dac - $dy}] 2 20 4
join_rings dac_top dac
join_rings dac dac_bottom

# collectors: metal4 columns beside the array, one for each net
set collect [dict create]
set x [expr {[ring_left dac_left] - 2.0}]
foreach net {mps17 mqs8 mps8 mps1 mqs1 mqs2 mps2} {
    dict set collect left $net $x
    set x [expr {$x - 1.0}]
}
set x [expr {[ring_right dac_right] + 2.0}]
foreach net {mps17 mqs8 mps8 mps2 mqs2 mps4 mqs4 vbp_f vbq_f} {
    dict set collect right $net $x
    set x [expr {$x + 1.0}]
}
set landings [dict create]

# row track from x1 to a collector, a via2 at each of xs
proc dac_track {side net y x1 xs {height 0.3}} {
    global collect landings
    set xc [dict get $collect $side $net]
    put m3 [expr {min($x1, $xc) - 0.15}] [expr {$y - $height / 2.0}] [expr {max($x1, $xc) + 0.15}] [expr {$y + $height / 2.0}] $net
    foreach x $xs {cut via2 $x $y 0.2 0.2}
    cut via3 $xc $y 0.2 0.2
    dict lappend landings $side,$net $y
}

set s [lmap i {0 1 2 3 4} {stripe dac $i}]
set f [lmap j {1 2 3 4} {finger dac $j}]
foreach name {dac_top dac_bottom} {
    # dummy rows: every stripe and gate on vdd
    set y [field $name y]
    put m3 [expr {[lindex $s 0] - 0.15}] [expr {$y - 0.2}] [expr {[lindex $s 4] + 0.15}] [expr {$y + 0.1}] vdd
    foreach i {0 2 4} {cut via2 [lindex $s $i] [expr {$y - 0.05}] 0.2 0.2}
    foreach i {1 3} {
        cut via2 [lindex $s $i] [expr {$y - 0.05}] 0.2 0.3
        cut via3 [lindex $s $i] [expr {$y - 0.05}] 0.2 0.3
    }
    set yg [expr {$y + 1.22}]
    put m3 [expr {[lindex $f 0] - 0.3}] [expr {$yg - 0.13}] [expr {[lindex $f 3] + 0.3}] [expr {$yg + 0.13}] vdd
    foreach x $f {cut via2 $x $yg 0.3 0.2}
    foreach i {1 3} {cut via3 [lindex $s $i] $yg 0.2 0.2}
}
for {set k 0} {$k < 12} {incr k} {
    set y [row_y dac $k]
    lassign [lindex $rows_dac $k] gate left pair right
    dac_track left $left [expr {$y - 0.75}] [lindex $s 0] [list [lindex $s 0]]
    dac_track right $pair [expr {$y - 0.05}] [lindex $s 2] [list [lindex $s 2]]
    foreach i {1 3} dy {-0.05 -0.75} {
        set yv [expr {$y + $dy}]
        put m3 [expr {[lindex $s $i] - 0.15}] [expr {$yv - 0.25}] [expr {[lindex $s $i] + 0.15}] [expr {$yv + 0.25}] vdd
        cut via2 [lindex $s $i] $yv 0.2 0.3
        cut via3 [lindex $s $i] $yv 0.2 0.3
    }
    set fingers $f
    if {$right eq "vdd"} {
        # the one dummy unit: its drain stripe joins s3, its gate goes down to that line
        set fingers [lrange $f 0 2]
        set yv [expr {$y - 0.75}]
        set yb [expr {$y - 1.22}]
        put m3 [lindex $s 3] [expr {$yv - 0.15}] [expr {[lindex $s 4] + 0.15}] [expr {$yv + 0.15}] vdd
        cut via2 [lindex $s 4] $yv 0.2 0.2
        put m3 [expr {[lindex $f 3] - 0.3}] [expr {$yb - 0.1}] [expr {[lindex $s 4] + 0.15}] [expr {$yb + 0.1}] vdd
        put m3 [expr {[lindex $s 4] - 0.15}] [expr {$yb - 0.1}] [expr {[lindex $s 4] + 0.15}] $yv vdd
        cut via2 [lindex $f 3] $yb 0.3 0.2
    } else {
        dac_track right $right [expr {$y + 0.65}] [lindex $s 4] [list [lindex $s 4]]
    }
    set yg [expr {$y + 1.22}]
    dac_track right $gate $yg [expr {[lindex $fingers 0] - 0.3}] {} 0.26
    foreach x $fingers {cut via2 $x $yg 0.3 0.2}
}

# dummy columns: both stripes and the gate on vdd
foreach name {dac_left dac_right} dy {-0.05 -0.85} {
    foreach i {0 1} {
        set x [stripe $name $i]
        for {set k 0} {$k < 12} {incr k} {
            set yv [expr {[row_y $name $k] + $dy}]
            put m3 [expr {$x - 0.15}] [expr {$yv - 0.25}] [expr {$x + 0.15}] [expr {$yv + 0.25}] vdd
            cut via2 $x $yv 0.2 0.3
            cut via3 $x $yv 0.2 0.3
        }
    }
    gate_fill $name 1
}

# channels above and below the array, with the cascode rows beyond them
set y_ct [expr {[top_of dac_top] + 1.2}]
set top [channel ct $y_ct {vdd mps17 mps8 mqs8 vbp vbq}]
set y_a [expr {$top + 0.9}]
set x [row 18.0 $y_a {{MP17C sg13_hv_pmos 2 5 17} {MP8C sg13_hv_pmos 2 5 8} {MQ8C sg13_hv_pmos 2 5 8}} -1]
row [expr {$x + 3.5}] $y_a {{MP8S sg13_hv_nmos 1 0.5 1} {MQ8S sg13_hv_nmos 1 0.5 1}} -1
set y_ca [expr {$row_high + 0.9}]
channel ca $y_ca {vss vbpc vbqc mix mpc8 mqc8 rx_curv_3 curv_3}

set y_cb [expr {[bottom_of dac_bottom] - 1.2}]
set bottom [channel cb $y_cb {mps4 mqs4 mps2 mqs2 mps1 mqs1 vdd vbp_f vbq_f} -0.7]
set y_b [expr {$bottom - 0.9}]
set x [row 18.0 $y_b {{MP4C sg13_hv_pmos 2 5 4} {MQ4C sg13_hv_pmos 2 5 4} {MP2C sg13_hv_pmos 2 5 2}
    {MQ2C sg13_hv_pmos 2 5 2} {MP1C sg13_hv_pmos 2 5 1} {MQ1C sg13_hv_pmos 2 5 1}} 1]
set low $row_low
set x [row [expr {$x + 3.5}] $y_b {{MP4S sg13_hv_nmos 1 0.5 1} {MQ4S sg13_hv_nmos 1 0.5 1} {MP2S sg13_hv_nmos 1 0.5 1}
    {MQ2S sg13_hv_nmos 1 0.5 1} {MP1S sg13_hv_nmos 1 0.5 1} {MQ1S sg13_hv_nmos 1 0.5 1}} 1]
row [expr {$x + 3.5}] $y_b {{SP1 sg13_hv_pmos 2 1 1} {SP2 sg13_hv_pmos 2 1 1}} 1
set y_cc [expr {min($low, $row_low) - 0.9}]
set bottom [channel cc $y_cc {vbpc vbqc mpc4 mqc4 mpc2 mqc2 mpc1 mqc1 mix rx_curv_2 curv_2 rx_curv_1 curv_1
    rx_curv_0 curv_0 vss vbr vbq preset_n p2d p2d_sink timer rx_slope_2 slope_0} -0.7]

# cascodes: sources towards the array, drains and gates away from it
proc cascode {name chan_source chan_drain source drain gate} {
    set nf [field $name nf]
    set nets {}
    set chans {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $drain : $source}]
        lappend chans [expr {$i % 2 ? $chan_drain : $chan_source}]
    }
    pins $name $chans $nets $chan_drain [lrepeat $nf $gate]
}
cascode MP17C ct ca mps17 mix vbpc
cascode MP8C ct ca mps8 mpc8 vbpc
cascode MQ8C ct ca mqs8 mqc8 vbqc
cascode MP4C cb cc mps4 mpc4 vbpc
cascode MQ4C cb cc mqs4 mqc4 vbqc
cascode MP2C cb cc mps2 mpc2 vbpc
cascode MQ2C cb cc mqs2 mqc2 vbqc
cascode MP1C cb cc mps1 mpc1 vbpc
cascode MQ1C cb cc mqs1 mqc1 vbqc
ring_pin MP17C -1 ct vdd
ring_pin MP4C -1 cb vdd
ring_pin SP2 1 cb vdd [expr {[field SP2 ring_y] - 1.0}]

# curvature switches into the mix node
foreach {name chan drain gate} {MP8S ca mpc8 rx_curv_3 MQ8S ca mqc8 curv_3 MP4S cc mpc4 rx_curv_2
        MQ4S cc mqc4 curv_2 MP2S cc mpc2 rx_curv_1 MQ2S cc mqc2 curv_1 MP1S cc mpc1 rx_curv_0
        MQ1S cc mqc1 curv_0} {
    pins $name [list $chan $chan] [list $drain mix] $chan $gate
}
ring_pin MQ8S 1 ca vss
ring_pin MQ1S 1 cc vss

# array supply: vdd columns up to the channel above, the ring at the top left corner
set ty [track_y ct vdd]
foreach {name i dy} {dac 1 -0.05 dac 3 -0.75 dac_left 0 -0.05 dac_left 1 -0.05 dac_right 0 -0.85 dac_right 1 -0.85} {
    set x [stripe $name $i]
    if {$name eq "dac"} {set dy -0.05}
    set y0 [expr {$name eq "dac" ? [field dac_bottom y] : [row_y $name 0]}]
    put m4 [expr {$x - 0.15}] [expr {$y0 + $dy - 0.3}] [expr {$x + 0.15}] [expr {$ty + 0.15}] vdd
    cut via3 $x $ty 0.2 0.2
    reach ct vdd $x
}
gate_pin dac_left 1 ct vdd
gate_pin dac_right 1 ct vdd
ring_pin dac_left -1 ct vdd [expr {[row_y dac 11] - $y_dac + 1.4}]

# collectors down or up to the channels
dict for {key ys} $landings {
    lassign [split $key ,] side net
    set x [dict get $collect $side $net]
    foreach chan {ct cb} {
        if {[dict exists $tracks $chan $net]} {
            lappend ys [track_y $chan $net]
            cut via3 $x [track_y $chan $net] 0.2 0.2
            reach $chan $net $x
        }
    }
    put m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] $net
}

# presets of the filtered mirror gates
pins SP1 {cb cc} {vbp_f vbr} cc preset_n
pins SP2 {cb cc} {vbq_f vbq} cc preset_n

# gate filters of the mirror lines, 1540 um of rppd each as 35 segments of 44 um
set x_rf [expr {[dict get $collect right vbq_f] + 21.5}]
resistor_string RF1 rppd 44 35 $x_rf $y_dac
resistor_string RF2 rppd 44 35 [expr {$x_rf + 35.5}] $y_dac
res_pin RF1 0 -1 cb vbp_f
res_pin RF1 34 1 ct vbp
res_pin RF2 0 -1 cb vbq_f
res_pin RF2 34 1 ct vbq

# nmos mirrors of the mix node: MN1 and MN1D in one column, MN2 and MN2B in the next
set y_n [expr {$bottom - 1.2}]
mos MN1 sg13_hv_nmos 58.89 [expr {$y_n - 12.04}] 2.04 40 2 8
mos MN1D sg13_hv_nmos 58.89 [expr {[bottom_of MN1] - 1.2 - 5.36}] 1.72 40 2 4
mos MN2 sg13_hv_nmos [expr {58.89 + 81.78 + 1.2}] [expr {$y_n - 14.76}] 1.5 40 2 12
mos MN2B sg13_hv_nmos [field MN2 x] [expr {[bottom_of MN2] - 1.2 - 1.4}] 1.62 40 2 1
mos MHN sg13_hv_nmos [expr {[ring_right MN2] + 1.2 + 3.2}] [expr {$y_n - 15.84}] 30.5 5 1
rect m1 [expr {[ring_right MN1] - 0.08}] [expr {$y_n - 6.0}] [expr {[ring_left MN2] + 0.08}] [expr {$y_n - 4.0}]
rect m1 [expr {[ring_right MN2] - 0.08}] [expr {$y_n - 6.0}] [expr {[ring_left MHN] + 0.08}] [expr {$y_n - 4.0}]
foreach {upper lower} {MN1 MN1D MN2 MN2B} {
    join_rings $upper $lower
    foreach j {1 2} {
        set xg [finger $upper $j]
        rect m2 [expr {$xg - 0.15}] [pad_y $lower [expr {[field $lower rows] - 1}] 1] [expr {$xg + 0.15}] \
            [pad_y $upper 0 -1]
    }
}
set x [expr {[ring_right MHN] + 1.2}]
row $x [expr {$y_n - 0.5}] {{MN1S sg13_hv_nmos 1 0.5 1} {MN2S sg13_hv_nmos 1 0.5 1} {MT sg13_hv_nmos 3 8 1}} 1
set low [expr {min([bottom_of MN1D], [bottom_of MN2B], [bottom_of MHN])}]
set bottom [channel cd [expr {$low - 1.0}] {vss nd1 nb0 p2d p2g} -0.7]

foreach name {MN1 MN1D MN2 MN2B} {gate_fill $name 1; gate_fill $name 2}
pins MN1 {cd cc cd} {vss mix vss} cc {mix mix}
pins MN1D {cd cd cd} {vss nd1 vss} cc {- -}
pins MN2 {cd cc cd} {vss p2d vss} cc {mix mix}
pins MN2B {cd cd cd} {vss nb0 vss} cc {- -}
pins MHN {cd cc} {vss p2d_sink} cc mix
pins MN1S {cd cc} {nd1 mix} cc rx_slope_2
pins MN2S {cd cc} {nb0 p2d} cc slope_0
pins MT {cc cd} {timer vss} cc mix
ring_pin MN1 -1 cc vss [expr {[field MN1 ring_y] - 1.0}]
ring_pin MT 1 cc vss

# pmos loads of p2d and the outputs into vbe, 1/80 rows: MM1 at left, MO0, MO3, MO4
# and MO34 at right, whose drains leave each row on metal3 to collectors at the right
set y_m [expr {$bottom - 1.6 - 7.88}]
mos mm sg13_hv_pmos 58.7 $y_m 1 80 1 8
mos mo sg13_hv_pmos [expr {58.7 + 81.4 + 1.2}] $y_m 1 80 1 8
mos MM1E sg13_hv_pmos 58.7 [expr {[bottom_of mm] - 1.2 - 1.37}] 1.56 80 1
bridge mm mo
join_rings mm MM1E
rect m2 [expr {[finger mm 1] - 0.15}] [pad_y MM1E 0 1] [expr {[finger mm 1] + 0.15}] [pad_y mm 0 -1]
gate_fill mm 1
gate_fill mo 1
set x [expr {[ring_right mo] + 2.0}]
foreach net {vbe o3 o4 o34} {
    dict set collect mo $net $x
    set x [expr {$x + 1.0}]
}
set xs [stripe mo 1]
foreach k {0 1 2 3 4 5 6 7} net {vbe o3 o4 o4 o4 o34 o34 o34} {
    set y [row_y mo $k]
    put m3 [expr {$xs - 0.15}] [expr {$y - 0.15}] [expr {[dict get $collect mo $net] + 0.15}] [expr {$y + 0.15}] $net
    cut via2 $xs $y 0.2 0.2
    cut via3 [dict get $collect mo $net] $y 0.2 0.2
    dict lappend landings mo,$net $y
}
set bottom [expr {[bottom_of MM1E] - 1.6}]
set bottom [channel ce $bottom {vdd vbe o3 o4 o34 o34m pe p2d p2g slope_1 slope_3 slope_4 vbr pd pd_n
    preset_n p2d_diode p2d_sink vss} -0.7]
pins mm {ce cd} {vdd p2d} cd p2d
pins mo {ce -} {vdd -} cd p2g
pins MM1E {ce ce} {vdd pe} cd -
ring_pin mm -1 ce vdd
foreach net {vbe o3 o4 o34} {
    set x [dict get $collect mo $net]
    set ys [dict get $landings mo,$net]
    lappend ys [track_y ce $net]
    put m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] $net
    cut via3 $x [track_y ce $net] 0.2 0.2
    reach ce $net $x
}

# switches of the slope dac, presets of p2d and p2g, the vbe start-up source MB
set y_e [expr {$bottom - 0.9}]
set x [row 18.0 $y_e {{MO3S sg13_hv_nmos 1 0.5 1} {MO4S sg13_hv_nmos 1 0.5 1} {MO34S sg13_hv_nmos 1 0.5 1}
    {MO34T sg13_hv_nmos 1 0.5 1} {SDVB sg13_hv_nmos 1 1 1}} 1]
set low $row_low
set x [row [expr {$x + 3.5}] $y_e {{MM1S sg13_hv_pmos 1 0.5 1} {SP3 sg13_hv_pmos 2 1 1} {MH sg13_hv_pmos 4.2 5 1}
    {SH sg13_hv_pmos 8 1 1} {SHN sg13_hv_pmos 8 1 1} {SDD sg13_hv_pmos 1 4 1} {MB sg13_hv_pmos 15 3 4}} 1]
set low [expr {min($low, $row_low)}]

# logic pmos of the receivers, the ready path and the preset inverters in the same row,
# beyond a gap where risers pass from channel to channel
set x_logic 100.0
set specs {}
foreach bit {s4 s3 s2 s1 s0 c3 c2 c1 c0} {
    set name [string map {s S c C} $bit]
    lappend specs [list RL$name sg13_hv_pmos 6 6 1]
    if {$bit ne "s2"} {lappend specs [list RIP$name sg13_hv_pmos 1 0.5 1]}
}
lappend specs {gap 1.0} {NDP sg13_hv_pmos 1 0.5 4} {DLS sg13_hv_pmos 1 0.5 1} {DLI sg13_hv_pmos 1.5 6 1}
lappend specs {RD1P sg13_hv_pmos 1 0.5 1} {RD2P sg13_hv_pmos 1 0.5 1} {gap 1.0} {MI5P sg13_hv_pmos 1 1 1}
lappend specs {MI6P sg13_hv_pmos 1 1 1} {MI7P sg13_hv_pmos 1 1 1}
set x [row $x_logic $y_e $specs 1]
set low [expr {min($low, $row_low)}]
pins MO3S {ce ce} {o3 vbe} ce slope_3
pins MO4S {ce ce} {o4 vbe} ce slope_4
pins MO34S {ce ce} {o34 o34m} ce slope_3
pins MO34T {ce ce} {o34m vbe} ce slope_4
pins SDVB {ce ce} {vbe vss} ce pd
pins MM1S {ce ce} {pe p2d} ce slope_1
pins SP3 {ce ce} {p2g p2d} ce preset_n
pins MH {ce ce} {vdd p2d_diode} ce p2d
pins SH {ce ce} {p2d_diode p2d} ce preset_n
pins SHN {ce ce} {p2d p2d_sink} ce preset_n
pins SDD {ce ce} {vdd p2d} ce pd_n
pins MB {ce ce ce ce ce} {vdd vbe vdd vbe vdd} ce {vbr vbr vbr vbr}
ring_pin MO3S -1 ce vss
ring_pin MM1S -1 ce vdd

# filter of p2g, 385 um of rppd as 7 segments of 55 um
set x_rf3 [expr {[ring_right MT] + 14.0}]
resistor_string RF3 rppd 55 7 $x_rf3 [expr {([track_y cc vss] + [track_y ce vdd]) / 2.0}]
res_pin RF3 6 1 cc p2d
res_pin RF3 0 -1 ce p2g

# risers at the left edge
foreach {x net chans} {
    16.0 vdd {ct cb ce}
    15.0 vss {ca cc cd ce}
    14.0 mix {ca cc}
    13.0 vbpc {ca cc}
    12.0 vbqc {ca cc}
    11.0 p2d {cc cd ce}
    10.0 p2g {cd ce}
    9.0 preset_n {cc ce}
    8.0 vbr {cc ce}
    7.0 p2d_sink {cc ce}
} {riser $x $net $chans}
riser [expr {$x_rf3 + 8.0}] vbq {ct cc}

# logic: receivers, ready path and preset inverters below row e, their nmos in row f,
# the enable receiver, power-down, supply and bias checks in row f and row g
set bottom [expr {$low - 0.9}]
# nets that keep to disjoint spans share a line
set bottom [channel cf $bottom {vdd vbp {rx_slope_4 rx_slope_3 rx_slope_1 rx_slope_0} rx_slope_2 rx_curv_3 rx_curv_2
    rx_curv_1 rx_curv_0 {slope_4 nd} {slope_3 delay} {slope_1 delay_i} slope_0 curv_3 curv_2 curv_1 curv_0 rdy_n
    rdy_g timer_p timer en preset_n bias_ok supply_ok {pd timer_n} {trim_slope_4 trim_slope_3 trim_slope_2
    trim_slope_1 trim_slope_0 trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 ready_n} vss} -0.7]

# row f: enable receiver, power-down, supply and bias checks at left, down to cg; the
# receivers and the ready path under their pmos, up to cf
set specs {{RXN sg13_hv_nmos 2 0.5 1} {ST4 sg13_hv_nmos 1 2 1} {ST5 sg13_hv_nmos 1 2 1} {ST6 sg13_hv_nmos 1 2 1}
    {PDN sg13_hv_nmos 1 0.5 1} {PNN sg13_hv_nmos 1 0.5 1} {PN sg13_hv_nmos 1 0.5 1} {SDV sg13_hv_nmos 0.5 10 1}
    {DIVK sg13_hv_nmos 1 0.5 1} {CLA sg13_hv_nmos 2 4 1} {CLB sg13_hv_nmos 2 4 1} {CH sg13_hv_nmos 1 0.5 1}
    {CIN sg13_hv_nmos 1 0.5 1} {CI2N sg13_hv_nmos 1 0.5 1} {BIN sg13_hv_nmos 4 0.5 1} {BI2N sg13_hv_nmos 1 0.5 1}}
set x_gap [row 18.0 [expr {$bottom - 0.9}] $specs 1]
set low $row_low
set specs {}
foreach bit {s4 s3 s2 s1 s0 c3 c2 c1 c0} {
    set name [string map {s S c C} $bit]
    lappend specs [list RN$name sg13_hv_nmos 2 0.5 1] [list RH$name sg13_hv_nmos 1 0.5 1]
    if {$bit ne "s2"} {lappend specs [list RIN$name sg13_hv_nmos 1 0.5 1]}
    lappend specs {gap 2.4}
}
row [ring_left RLS4] [expr {$bottom - 0.9}] $specs 1
set low [expr {min($low, $row_low)}]
# the ready path under its pmos, each nmos under the pmos of the same gate
row [ring_left NDP] [expr {$bottom - 0.9}] {{NDN sg13_hv_nmos 1 0.5 4} {DLR sg13_hv_nmos 1 0.5 1}
    {RDY sg13_hv_nmos 4 0.5 1} {gap 5.5} {RD1N sg13_hv_nmos 1 0.5 1} {RD2N sg13_hv_nmos 1 0.5 1} {gap 1.0}
    {MI5N sg13_hv_nmos 1 1 1} {MI6N sg13_hv_nmos 1 1 1} {MI7N sg13_hv_nmos 1 1 1}} 1
set bottom [expr {min($low, $row_low) - 0.9}]
# the nets that rise through the gap first, the nets of the strings last, so that no lead
# from row f crosses one from a string
set bottom [channel cg $bottom {en bias_ok supply_ok timer timer_p vbp {enable sch_p} {sch_n cmp_tail} pd_slow pd_n
    pd vref supply_n cmp_a cmp_b bias_n vbr vss vdd rx div_h bias_sense rdy_g div_t vdiv} -0.7]

# row g: pmos of the enable receiver, power-down, supply and bias checks, up to cg
set specs {{ST1 sg13_hv_pmos 1 2 1} {ST2 sg13_hv_pmos 1 2 1} {ST3 sg13_hv_pmos 1 2 1} {PDP sg13_hv_pmos 0.5 8 1}
    {PNP sg13_hv_pmos 1 0.5 1} {PP sg13_hv_pmos 1 0.5 1} {SDT sg13_hv_pmos 2 0.5 1} {DIVS sg13_hv_pmos 1 0.5 1}
    {CT1 sg13_hv_pmos 15 6 2} {CA sg13_hv_pmos 4 2 1} {CB sg13_hv_pmos 4 2 1} {CIP sg13_hv_pmos 1 0.5 1}
    {CI2P sg13_hv_pmos 1 0.5 1} {BC sg13_hv_pmos 7.5 6 1} {BIP sg13_hv_pmos 0.5 20 1} {BI2P sg13_hv_pmos 1 0.5 1}
    {SU sg13_hv_pmos 1 20 1}}
set x_g [row $x_logic [expr {$bottom - 0.9}] $specs 1]
set y_g_low $row_low

# row e logic pins, down to cf
foreach bit {s4 s3 s2 s1 s0 c3 c2 c1 c0} {
    set name [string map {s S c C} $bit]
    set full [string map {s slope_ c curv_} $bit]
    pins RL$name {cf cf} [list vdd rx_$full] cf vbp
    if {$bit ne "s2"} {pins RIP$name {cf cf} [list vdd $full] cf rx_$full}
    pins RN$name {cf cf} [list vss rx_$full] cf trim_$full
    pins RH$name {cf cf} [list vss rx_$full] cf pd
    if {$bit ne "s2"} {pins RIN$name {cf cf} [list vss $full] cf rx_$full}
}
pins NDP {cf cf cf cf cf} {vdd nd vdd nd vdd} cf {en preset_n bias_ok supply_ok}
pins DLS {cf cf} {delay delay_i} cf nd
pins DLI {cf cf} {vdd delay_i} cf vbp
pins RD1P {cf cf} {vdd rdy_n} cf delay
pins RD2P {cf cf} {vdd rdy_g} cf rdy_n
pins MI5P {cf cf} {vdd timer_n} cf timer
pins MI6P {cf cf} {vdd timer_p} cf timer_n
pins MI7P {cf cf} {vdd preset_n} cf timer_p
pins NDN {cf cf cf cf cf} {nd - - - vss} cf {en preset_n bias_ok supply_ok}
ring_pin RLS4 -1 cf vdd
ring_pin RNS4 -1 cf vss
ring_pin MI7N 1 cf vss
pins DLR {cf cf} {delay vss} cf nd
pins RD1N {cf cf} {rdy_n vss} cf delay
pins RD2N {cf cf} {rdy_g vss} cf rdy_n
pins RDY {cf cf} {ready_n vss} cf rdy_g
pins MI5N {cf cf} {timer_n vss} cf timer
pins MI6N {cf cf} {timer_p vss} cf timer_n
pins MI7N {cf cf} {preset_n vss} cf timer_p

# row f left part and row g, up to cg
pins RXN {cg cg} {rx vss} cg enable
pins ST4 {cg cg} {en sch_n} cg rx
pins ST5 {cg cg} {sch_n vss} cg rx
pins ST6 {cg cg} {vdd sch_n} cg en
pins PDN {cg cg} {pd_slow vss} cg en
pins PNN {cg cg} {pd_n vss} cg pd_slow
pins PN {cg cg} {pd vss} cg pd_n
pins SDV {cg cg} {vref vss} cg pd
pins DIVK {cg cg} {div_h vss} cg supply_n
pins CLA {cg cg} {cmp_a vss} cg cmp_b
pins CLB {cg cg} {cmp_b vss} cg cmp_b
pins CH {cg cg} {cmp_a vss} cg pd
pins CIN {cg cg} {supply_n vss} cg cmp_a
pins CI2N {cg cg} {supply_ok vss} cg supply_n
pins BIN {cg cg} {bias_n vss} cg bias_sense
pins BI2N {cg cg} {bias_ok vss} cg bias_n
pins ST1 {cg cg} {vdd sch_p} cg rx
pins ST2 {cg cg} {sch_p en} cg rx
pins ST3 {cg cg} {sch_p vss} cg en
pins PDP {cg cg} {vdd pd_slow} cg en
pins PNP {cg cg} {vdd pd_n} cg pd_slow
pins PP {cg cg} {vdd pd} cg pd_n
pins SDT {cg cg} {vdd timer} cg pd_n
pins DIVS {cg cg} {vdd div_t} cg pd
pins CT1 {cg cg cg} {vdd cmp_tail vdd} cg {vbp vbp}
pins CA {cg cg} {cmp_tail cmp_a} cg vref
pins CB {cg cg} {cmp_tail cmp_b} cg vdiv
pins CIP {cg cg} {vdd supply_n} cg cmp_a
pins CI2P {cg cg} {vdd supply_ok} cg supply_n
pins BC {cg cg} {vdd bias_sense} cg vbp
pins BIP {cg cg} {vdd bias_n} cg bias_sense
pins BI2P {cg cg} {vdd bias_ok} cg bias_n
pins SU {cg cg} {vdd vbr} cg timer_p
ring_pin RXN -1 cg vss
ring_pin ST1 -1 cg vdd

# rhigh strings below cg at the left, both ends up to it
set x 19.1
foreach {name l count a b} {RXR 27.5 32 rx vdd DIVA 22.81 20 div_t vdiv DIVB 25.62 10 vdiv div_h
        DIVH 11.3 2 div_h vss} {
    set width [expr {($count - 1) * 0.98}]
    set top [expr {[track_y cg vdiv] - 2.0}]
    resistor_string $name rhigh $l $count [expr {$x + $width / 2.0}] [expr {$top - $l / 2.0}] -1
    res_pin $name 0 1 cg $a
    res_pin $name [expr {$count - 1}] 1 cg $b
    set x [expr {$x + $width + 2.5}]
}

# the strings below row g reach cg on metal4 between its devices, through a metal3 jog
# from each end to the nearest gap outside the string
set gaps {}
set names [lmap spec $specs {lindex $spec 0}]
foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
    lappend gaps [expr {([ring_right $left] + [ring_left $right]) / 2.0}]
}
proc res_jog {name i chan net x_to} {
    set x [segment $name $i]
    set y [expr {[field $name y] + [field $name end]}]
    set ty [track_y $chan $net]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.185}] [expr {$x + 0.18}] [expr {$y + 0.6}]
    set yj [expr {$y + 0.3}]
    put m3 [expr {min($x, $x_to) - 0.15}] [expr {$yj - 0.15}] [expr {max($x, $x_to) + 0.15}] [expr {$yj + 0.15}] $net
    cut via2 $x $yj 0.2 0.2
    put m4 [expr {$x_to - 0.15}] [expr {$yj - 0.15}] [expr {$x_to + 0.15}] [expr {$ty + 0.15}] $net
    cut via3 $x_to $yj 0.2 0.2
    cut via3 $x_to $ty 0.2 0.2
    reach $chan $net $x_to
}
set used [lindex $gaps 0]
foreach {name l count a b} {RG 26.25 28 rdy_g vss BR 24.5 24 bias_sense vss} {
    set width [expr {($count - 1) * 0.98}]
    set x_a [tcl::mathfunc::min {*}[lmap g $gaps {expr {$g > $used ? $g : 1e9}}]]
    set top [expr {$y_g_low - 2.0}]
    resistor_string $name rhigh $l $count [expr {$x_a + 1.0 + $width / 2.0}] [expr {$top - $l / 2.0}] -1
    set x_b [tcl::mathfunc::min {*}[lmap g $gaps {expr {$g > [segment $name [expr {$count - 1}]] + 0.6 ? $g : 1e9}}]]
    res_jog $name 0 cg $a $x_a
    res_jog $name [expr {$count - 1}] cg $b $x_b
    set used $x_b
}

# risers at the left edge, in the gap of rows e and f, and at the right edge
foreach {x net chans} {
    16.0 vdd {ce cf cg}
    15.0 vss {ce cf cg}
    9.0 preset_n {ce cf}
    8.0 vbr {ce cg}
    6.0 slope_1 {ce cf}
    5.0 slope_3 {ce cf}
    4.0 slope_4 {ce cf}
    3.0 pd {ce cf cg}
    2.0 pd_n {ce cg}
} {riser $x $net $chans}
set x [expr {$x_gap + 1.5}]
foreach net {en bias_ok supply_ok timer timer_p rdy_g vbp} {
    riser $x $net {cf cg}
    dict set in_gap $net $x
    set x [expr {$x + 0.9}]
}
set x [expr {[segment RF2 34] + 3.0}]
foreach {net chans} {vbp {ct cf} rx_curv_3 {ca cf} curv_3 {ca cf} rx_curv_2 {cc cf} curv_2 {cc cf}
        rx_curv_1 {cc cf} curv_1 {cc cf} rx_curv_0 {cc cf} curv_0 {cc cf} rx_slope_2 {cc cf} slope_0 {cc cf}
        timer {cc cf}} {
    riser $x $net $chans
    set x [expr {$x + 0.9}]
}

# the diode beside the output rows, with substrate ties above and below (LU.b)
set x_q [expr {[dict get $collect mo o34] + 15.5}]
set y_q [field mo y]
box values 0 0 0 0
getcell npn13G2_nx10
identify XQ1
centre XQ1 $x_q $y_q 0.225
# base and collector strapped at the right end, the emitters share the cell's metal2
set qx [expr {$x_q - 8.325}]
rect m1 [expr {$qx + 17.5}] [expr {$y_q - 1.26}] [expr {$qx + 18.6}] [expr {$y_q + 1.46}]
rect m2 [expr {$qx + 18.15}] [expr {$y_q - 0.3}] [expr {$qx + 18.45}] [expr {$y_q + 0.3}]
stack [expr {$qx + 18.3}] $y_q 1 2 0.3
lift [expr {$qx + 18.3}] $y_q [track_y ce vbe] vbe
reach ce vbe [expr {$qx + 18.3}]
foreach k {1 5 9} {
    set x [expr {$qx + 1.85 * $k - 0.925}]
    lift $x $y_q [track_y ce vss] vss
    reach ce vss $x
}
set tie_left [expr {$qx - 3.35}]
set tie_right [expr {$qx + 20.0}]
foreach y [list [expr {$y_q + 4.78}] [expr {$y_q - 4.33}]] {tie_row $tie_left $tie_right $y}
set x [expr {$tie_left - 1.0}]
rect m1 $x [expr {$y_q - 4.73}] [expr {$tie_left + 0.5}] [expr {$y_q - 3.93}]
rect m1 $x [expr {$y_q + 4.38}] [expr {$tie_left + 0.5}] [expr {$y_q + 5.18}]
rect m1 [expr {$x - 0.3}] [expr {$y_q - 4.73}] [expr {$x + 0.3}] [expr {$y_q + 5.18}]
rect m2 [expr {$x - 0.15}] [expr {$y_q - 4.63}] [expr {$x + 0.15}] [expr {$y_q - 4.03}]
stack $x [expr {$y_q - 4.33}] 1 2 0.3
lift $x [expr {$y_q - 4.33}] [track_y ce vss] vss
reach ce vss $x

# filters of the mirror lines over the array, their islands on the gate collectors
set x_island [dict get $collect right vbp_f]
mim CF1 57.7 1 [expr {$x_island - 31.07}] [expr {$y_dac + 7.0}]
mim CF2 57.7 1 [expr {$x_island + 32.13}] [expr {$y_dac + 7.0}]
set y_vbp_f [expr {$y_dac - 15.0}]
set y_vbq_f [expr {$y_dac + 5.0}]
foreach net {vbp_f vbq_f} y [list $y_vbp_f $y_vbq_f] {
    set x [dict get $collect right $net]
    cut via4 $x $y 0.3 0.3
    island $x $y
}
rect m6 [expr {[field CF1 x] + 27.0}] [expr {$y_vbp_f - 0.82}] [expr {$x_island + 0.8}] [expr {$y_vbp_f + 0.82}]
rect m6 [expr {$x_island + 0.2}] [expr {$y_vbq_f - 0.82}] [expr {[field CF2 x] - 27.0}] [expr {$y_vbq_f + 0.82}]
cut via4 [stripe dac 3] [expr {[track_y ct vdd] - 1.5}] 0.3 0.3
drop [expr {[field CF2 x] - 28.0}] ct vdd [track_y ct vdd]

# vbe: one 63 um plate at the top left and four 57.5 um plates below it (the schematic's
# 115 by 115 um XCV1 exceeds MIM.g), joined on topmetal1 and metal5
set y_cv2 [expr {$y_dac + 4.0}]
mim CV2 63 1 36.1 $y_cv2
mim CV1 57.5 4 122.3 [expr {$y_cv2 - 32.1 - 0.6 - 29.35}]
set y_cv1 [field CV1 y]
rect m6 [expr {36.1 - 0.82}] [expr {$y_cv1 + 27.0}] [expr {36.1 + 0.82}] [expr {$y_cv2 - 30.0}]
foreach gap {-59.3 0.0 59.3} {
    set x [expr {122.3 + $gap}]
    rect m6 [expr {$x - 1.7}] [expr {$y_cv1 - 0.82}] [expr {$x + 1.7}] [expr {$y_cv1 + 0.82}]
    rect m5 [expr {$x - 0.5}] [expr {$y_cv1 - 2.0}] [expr {$x + 0.5}] [expr {$y_cv1 + 2.0}]
}
cut via4 15.0 $y_cv2 0.3 0.3
cut via4 15.0 $y_cv1 0.3 0.3
set x [dict get $collect mo vbe]
set y [expr {[track_y ce vbe] + 4.0}]
cut via4 $x $y 0.3 0.3
island $x $y
rect m6 [expr {$x - 0.82}] [expr {$y - 0.8}] [expr {$x + 0.82}] [expr {$y_cv1 - 27.0}]

# filter of p2g beside the output rows, its island on the p2g track
mim CF3 57.7 1 220.0 29.5
set x [expr {[field CF3 x] - 31.5}]
drop $x ce p2g [track_y ce p2g]
island $x [track_y ce p2g]
rect m6 [expr {$x - 0.8}] [expr {[track_y ce p2g] - 0.82}] [expr {[field CF3 x] - 27.0}] [expr {[track_y ce p2g] + 0.82}]
drop [expr {[ring_right MI7P] + 2.3}] cf vdd [track_y cf vdd]

# timer and delay capacitors over row g, the power-down capacitor over the strings, each
# top plate on an island over a metal4 wire of its net
proc lead_island {name i chan net} {
    set x [stripe $name $i]
    set y [expr {([row_y $name 0] + [track_y $chan $net]) / 2.0}]
    cut via4 $x $y 0.3 0.3
    island $x $y
    return [list $x $y]
}
set x_vdd [expr {[ring_left ST1] - 0.9}]
set y_cap_top [expr {[track_y cg vdiv] + 4.0}]
mim CT 36 1 [expr {$x_vdd + 17.0}] [expr {$y_cap_top - 18.6}]
# its bottom plate on the ring lead of row g, its top plate on the timer riser in the gap
cut via4 $x_vdd [expr {[field ST1 y] + 1.0}] 0.3 0.3
set x [dict get $in_gap timer]
set y [expr {([track_y cf timer] + [track_y cg timer]) / 2.0}]
cut via4 $x $y 0.3 0.3
island $x $y
rect m6 [expr {$x - 0.8}] [expr {$y - 0.82}] [expr {$x_vdd + 2.5}] [expr {$y + 0.82}]
rect m6 [expr {$x_vdd + 0.86}] [expr {$y_cap_top - 2.0}] [expr {$x_vdd + 2.5}] [expr {$y + 0.82}]

set x_vss [expr {[ring_right SU] + 2.0}]
set x_delay [stripe DLR 0]
mim DLC 26 1 [expr {($x_vss + $x_delay) / 2.0}] [expr {$y_cap_top - 13.6}]
drop $x_vss cg vss [field DLC y]
lassign [lead_island DLR 0 cf delay] x y
rect m6 [expr {$x - 0.82}] [expr {[field DLC y] + 12.0}] [expr {$x + 0.82}] [expr {$y + 0.8}]

set x_slow [stripe PDN 0]
mim PDC 10 1 $x_slow [expr {[track_y cg vdiv] - 7.5}]
drop [expr {$x_slow + 3.0}] cg vss [field PDC y]
lassign [lead_island PDN 0 cg pd_slow] x y
rect m6 [expr {$x - 0.82}] [expr {[field PDC y] + 4.0}] [expr {$x + 0.82}] [expr {$y + 0.8}]

draw_tracks

# ports, each on the first track that carries it
foreach port {vdd vss vbp vbpc vbq vbqc trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0 trim_curv_3
        trim_curv_2 trim_curv_1 trim_curv_0 vbe vbr preset_n enable ready_n vref pd pd_n} {
    set key [lsearch -inline -glob [dict keys $reaches] *,$port]
    if {$key eq ""} {error "port $port has no track"}
    set chan [lindex [split $key ,] 0]
    label_at $port m3 [expr {[tcl::mathfunc::min {*}[dict get $reaches $key]] - 0.05}] [track_y $chan $port]
}

set bad [check_spacing]
if {[llength $bad]} {error "wires closer than the check allows:\n[join $bad \n]"}

select top cell
gds write $out

mark_resistors $out $marks
quit -noprompt
