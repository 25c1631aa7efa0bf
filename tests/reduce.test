package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases reduce]
set tool [file join [file dirname $here] tools reduce.tcl]
lappend auto_path [file join [file dirname $here] tcl]
package require pangap::reduce 1.0

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc reduced {extracted schematic} {
    lindex [pangap::reduce::reduce $extracted $schematic] 0
}

proc counts {extracted schematic} {
    lindex [pangap::reduce::reduce $extracted $schematic] 1
}

# the line of one element, by its name
proc element {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

# capacitance between two nets, summed over the lines that join them
proc between {text a b} {
    set sum 0.0
    foreach line [split $text \n] {
        if {![string match C* $line]} continue
        lassign $line - x y value
        if {[lsort [list $x $y]] eq [lsort [list $a $b]]} {
            set sum [expr {$sum + $value}]
        }
    }
    return [format %.4g $sum]
}

proc total {text} {
    set sum 0.0
    foreach line [split $text \n] {
        if {[string match C* $line]} {
            set sum [expr {$sum + [pangap::reduce::value [lindex $line 3]]}]
        }
    }
    return [format %.4g $sum]
}

set extracted [slurp [file join $cases cell.extracted.spice]]
set schematic [slurp [file join $cases cell.schematic.spice]]
set text [reduced $extracted $schematic]

test counts {dummies, segments and units are counted} -body {
    counts $extracted $schematic
} -result {devices_in 9 dummies 1 segments 2 parallel 1 named 4 devices_out 5}

test dummy {a transistor with all four terminals on one net goes} -body {
    regexp {vdd vdd vdd vdd} $text
} -result 0

test parallel {two units in parallel, one of them turned, become one instance with m = 2} -body {
    element $text XMA
} -result {XMA out a mid vss sg13_hv_nmos ad=4e-13 pd=2.8e-06 as=2e-13 ps=1.4e-06 w=2u l=1u pre_layout=0 m=2}

test series {three segments become one resistor of the summed length} -body {
    element $text XR1
} -result {XR1 out vdd vss rppd l=100u w=0.5u m=1}

test mim {a plate keeps its size and takes the schematic name, with no m} -body {
    element $text XC1
} -result {XC1 out b cap_cmim l=20u w=20u}

test others {an npn and a floating-net resistor pass unchanged} -body {
    list [element $text XQ1] [element $text Rfloat0]
} -result {{XQ1 vss vss vss vss npn13g2 nx=1} {Rfloat0 island 0 1e15}}

test shares {a removed net's capacitance goes to the ends in proportion to the resistance} -body {
    list [between $text out vss] [between $text vdd vss] [between $text a out] [between $text a vdd]
} -result {2.2e-14 9e-15 3.6e-15 4e-16}

test total {no capacitance is lost} -body {
    list [total $extracted] [total $text]
} -result {4e-14 4e-14}

test ports {the port order is kept} -body {
    lindex [split $text \n] 0
} -result {.subckt cell vdd vss a b out}

test orientation {a merged transistor takes the schematic's drain, with its areas} -body {
    set layout ".subckt c d s g\nX0 s g d s sg13_hv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=1u\n.ends c"
    set sch ".subckt c d s g\nXM1 d g s s sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends"
    element [reduced $layout $sch] XM1
} -result {XM1 d g s s sg13_hv_nmos ad=2e-12 pd=2e-06 as=1e-12 ps=1e-06 w=1u l=1u m=1}

test ambiguous {a device that fits two schematic devices keeps a number} -body {
    set layout ".subckt c a b g\nX0 a g b b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n.ends c"
    set sch ".subckt c a b g\nXM1 a g b b sg13_hv_nmos w=1u l=1u ng=1 m=1\nXM2 b g a b sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends"
    lindex [split [reduced $layout $sch] \n] 1 0
} -result X0

test size {a device more than 2 % off the schematic size keeps its number} -body {
    set layout ".subckt c a b g\nX0 a g b b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1.1u l=1u\n.ends c"
    set sch ".subckt c a b g\nXM1 a g b b sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends"
    lindex [split [reduced $layout $sch] \n] 1 0
} -result X0

test body {segments on different bodies stay apart} -body {
    set layout ".subckt c a b\nX0 a n vss rppd l=1u w=1u\nX1 n b b rppd l=1u w=1u\n.ends c"
    dict get [counts $layout ".subckt c a b\n.ends"] segments
} -result 0

test port {a port between two segments stays} -body {
    set layout ".subckt c a b n\nX0 a n b rppd l=1u w=1u\nX1 n b b rppd l=1u w=1u\n.ends c"
    dict get [counts $layout ".subckt c a b n\n.ends"] segments
} -result 0

test cells {a schematic of another cell is refused} -body {
    reduced ".subckt c a\n.ends" ".subckt d a\n.ends"
} -returnCodes error -result {the schematic is d, the layout c}

test nodes {a transistor with three nodes is refused} -body {
    reduced ".subckt c a\nX0 a a a sg13_hv_nmos w=1u l=1u\n.ends" ".subckt c a\n.ends"
} -returnCodes error -result {X0: sg13_hv_nmos has 3 nodes, not 4}

test two {a file of two subcircuits is refused} -body {
    reduced ".subckt c a\n.ends\n.subckt c a\n.ends" ".subckt c a\n.ends"
} -returnCodes error -result {more than one subcircuit}

test empty {a file with no subcircuit is refused} -body {
    reduced "* nothing" ".subckt c a\n.ends"
} -returnCodes error -result {no subcircuit}

test number {a value that is no number is refused} -body {
    reduced ".subckt c a\nC0 a 0 lots\n.ends" ".subckt c a\n.ends"
} -returnCodes error -result {not a number: lots}

test missing {the command fails on a missing input} -body {
    set code [catch {exec tclsh $tool [file join $cases none.spice] [file join $cases cell.schematic.spice] \
        [file join [tcltest::temporaryDirectory] out.spice]} message]
    list $code [string match {*no file*} $message]
} -result {1 1}

cleanupTests
