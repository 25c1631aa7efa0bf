# a new cell with the kit's npn13G2 read as drawn, because Magic's own npn generator gives
# GDS that the kit's deck refuses; further GDS files are read the same way
proc open_cell {name args} {
    global env
    gds readonly true
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    foreach path $args {gds read $path}
    load $name
    snap internal
}

# drawing, in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer x1 x2 y {width 0.8}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vline {layer x y1 y2 {width 0.8}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc cut {layer x y {width 0.6} {height 0.6}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via stack from metal $low up to metal $high
proc stack {x y low high {size 0.6}} {
    for {set level $low} {$level < $high} {incr level} {
        cut via$level $x $y $size $size
    }
}

proc label_at {text layer x y} {
    box values [format %.3fum [expr {$x - 0.2}]] [format %.3fum [expr {$y - 0.2}]] \
        [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$y + 0.2}]]
    label $text c $layer
}

# move an instance so that its bounding box is centred on x y
proc centre {name x y {yoffset 0}} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y + $yoffset - ($y1 + $y2) / 2.0}]
    if {$dx > 0} {move e [format %.3fum $dx]} elseif {$dx < 0} {move w [format %.3fum [expr {-$dx}]]}
    if {$dy > 0} {move n [format %.3fum $dy]} elseif {$dy < 0} {move s [format %.3fum [expr {-$dy}]]}
    select clear
}

# mos devices, each with a tap ring and separate gate contacts; the generator puts
# the contact stripes l + 0.38 um apart and the ring 0.51 um past the outer stripe,
# and m rows w + 0.94 um apart inside one ring, 0.59 um past the outer rows; it draws
# w rounded up to 10 nm, and further generator settings in args override these
proc mos {name type x y w l nf {m 1} args} {
    global device
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m $m guard 1 conn_gates 0 {*}$args
    centre $name $x $y
    set pitch [expr {$l + 0.38}]
    set w [expr {ceil($w * 100.0 - 1e-6) / 100.0}]
    set row_pitch [expr {$w + 0.94}]
    dict set device $name [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        ring [expr {$nf * $pitch / 2.0 + 0.51}] rows $m row_pitch $row_pitch \
        ring_y [expr {(($m - 1) * $row_pitch + $w) / 2.0 + 0.59}]]
}

proc field {name key} {
    global device
    return [dict get $device $name $key]
}

proc stripe {name i} {
    expr {[field $name x] + ($i - [field $name nf] / 2.0) * [field $name pitch]}
}

proc finger {name j} {
    expr {([stripe $name [expr {$j - 1}]] + [stripe $name $j]) / 2.0}
}

proc ring_left {name} {expr {[field $name x] - [field $name ring]}}
proc ring_right {name} {expr {[field $name x] + [field $name ring]}}

# via2 from a source or drain stripe onto the metal3 bus at offset dy
proc tap {name i dy} {
    cut via2 [stripe $name $i] [expr {[field $name y] + $dy}] 0.2 0.6
}

# metal3 bus across stripes first..last at offset dy
proc bus {name first last dy {extra 0.4}} {
    set y [expr {[field $name y] + $dy}]
    hline m3 [expr {[stripe $name $first] - $extra}] [expr {[stripe $name $last] + $extra}] $y
    return $y
}

# gate of finger j up (side 1) or down (side -1) to a metal3 bus 1.8 um (or reach) past the diffusion
proc gate {name j side {reach 1.8}} {
    set x [finger $name $j]
    set edge [expr {[field $name y] + $side * [field $name w] / 2.0}]
    set y [expr {$edge + $side * $reach}]
    rect m2 [expr {$x - 0.3}] [expr {$edge + $side * 0.1}] [expr {$x + 0.3}] [expr {$y + $side * 0.4}]
    cut via2 $x $y
    return $y
}

proc gate_bus {name side x1 x2 {reach 1.8}} {
    set y [expr {[field $name y] + $side * ([field $name w] / 2.0 + $reach)}]
    hline m3 $x1 $x2 $y
    return $y
}

# metal1 over the top contacts of a dummy, joining its stripes and gates to its tap ring
proc tie_dummy {name} {
    set top [expr {[field $name y] + [field $name w] / 2.0}]
    rect m1 [expr {[ring_left $name] - 0.08}] [expr {$top - 0.3}] [expr {[ring_right $name] + 0.08}] [expr {$top + 0.67}]
}

# substrate tie row of pSD with its contact from left to right at y
proc tie_row {left right y} {
    rect psd $left [expr {$y - 0.4}] $right [expr {$y + 0.4}]
    rect psc [expr {$left + 0.2}] [expr {$y - 0.2}] [expr {$right - 0.2}] [expr {$y + 0.2}]
}

# tie rows at bottom and top joined by a metal1 column 1 um past their right end
proc substrate_ties {left right bottom top} {
    foreach y [list $top $bottom] {tie_row $left $right $y}
    set x [expr {$right + 1.0}]
    rect m1 [expr {$right - 0.5}] [expr {$bottom - 0.3}] [expr {$x + 0.3}] [expr {$bottom + 0.3}]
    rect m1 [expr {$right - 0.5}] [expr {$top - 0.3}] [expr {$x + 0.3}] [expr {$top + 0.3}]
    vline m1 $x $bottom $top 0.6
    return $x
}

# metal1 joint between the tap rings of two neighbours
proc bridge {left right} {
    rect m1 [expr {[ring_right $left] - 0.08}] [expr {[field $left y] - 1.0}] \
        [expr {[ring_left $right] + 0.08}] [expr {[field $left y] + 1.0}]
}

# ring pad outside one side (-1 left, 1 right), stacked up to a metal3 bus at offset dy
proc ring_pad {name side dy} {
    set y [expr {[field $name y] + $dy}]
    if {$side < 0} {set edge [ring_left $name]} else {set edge [ring_right $name]}
    set x [expr {$edge + $side * 0.9}]
    rect m1 [expr {$edge - $side * 0.08}] [expr {$y - 0.4}] [expr {$x + $side * 0.4}] [expr {$y + 0.4}]
    stack $x $y 1 3
    return $x
}

# metal4 column with via3 at each listed metal3 level
proc column {x levels} {
    vline m4 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]
    foreach y $levels {cut via3 $x $y}
}

# metal4 columns joined by a metal5 run at y
proc link {y columns} {
    set xs {}
    foreach {x levels} $columns {
        column $x [concat $levels $y]
        cut via4 $x $y
        lappend xs $x
    }
    hline m5 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

# resistors without tap rings, ends lifted to metal3
proc resistor {name type l x y {turn 0} {w 1}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l m 1 bar 0 guard 0
    if {$turn} {
        select cell $name
        clockwise 90
        select clear
    }
    centre $name $x $y
}

# Magic leaves EXTBlock off the poly resistors and nSD off rhigh, so the pSD outline under
# each point of marks (kind x y) is copied onto those layers in the written GDS (Rhi.b
# wants nSD equal to pSD)
proc mark_resistors {out marks} {
    global env
    exec $env(PYTHON_EXE) -c {
import sys
import klayout.db as db
path, marks = sys.argv[1], sys.argv[2:]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
for kind, x, y in zip(marks[0::3], marks[1::3], marks[2::3]):
    probe = db.Region(db.DBox(float(x) - 0.1, float(y) - 0.1, float(x) + 0.1, float(y) + 0.1).to_itype(layout.dbu))
    outline = psd.interacting(probe)
    top.shapes(layout.layer(111, 0)).insert(outline)
    if kind == "rhigh":
        top.shapes(layout.layer(7, 0)).insert(outline)
layout.write(path)
} $out {*}$marks
}
