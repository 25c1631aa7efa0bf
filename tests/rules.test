package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] layout rules.py]
set builder [file join $here cases rules build.py]

# klayout.db is only in the Python that PYTHON_EXE names, so without it every case fails
if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    test python {PYTHON_EXE names the Python that holds klayout.db} -body {
        return "PYTHON_EXE is not set"
    } -result "PYTHON_EXE is set"
    cleanupTests
    return
}

# layouts with known answers, drawn at test time
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary pangap-rules-[pid]]
file delete -force $work
file mkdir $work
if {[catch {exec $env(PYTHON_EXE) $builder $work 2>@1} message]} {
    test cases {the test layouts are drawn} -body {
        return $message
    } -result ""
    file delete -force $work
    cleanupTests
    return
}

proc run {args} {
    set out [file join $::work out.txt]
    set err [file join $::work err.txt]
    set code 0
    if {[catch {exec $::env(PYTHON_EXE) $::script {*}$args >$out 2>$err} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
    }
    set result [list $code]
    foreach file [list $out $err] {
        set channel [open $file r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

proc figures {name} {
    if {[dict exists $::measured $name]} {
        return [dict get $::measured $name]
    }
    lassign [run [file join $::work $name.gds]] code out err
    if {$code != 0} {
        error "rules.py failed on $name: $err"
    }
    set figures {}
    foreach line [split $out \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> key value] || ![string is double -strict $value]} {
            error "unreadable line from rules.py: \"$line\""
        }
        dict set figures $key $value
    }
    dict set ::measured $name $figures
    return $figures
}
set measured {}

proc figure {name key} {
    dict get [figures $name] $key
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# LU.b

test tie-19 {N+ area whose far edge is 19 um from the tie} -body {
    near [figure tie_19 lu_b_distance_um] 19.0 0.05
} -result 1

test tie-21 {N+ area whose far edge is 21 um from the tie} -body {
    near [figure tie_21 lu_b_distance_um] 21.0 0.05
} -result 1

test tie-diagonal {distance to a corner is Euclidean, 20 um and not 16} -body {
    near [figure tie_diagonal lu_b_distance_um] 20.0 0.05
} -result 1

test areas-worst-last {two N+ areas at 5 and 15 um, the worst second} -body {
    list [figure areas_5_15 nplus_areas] [near [figure areas_5_15 lu_b_distance_um] 15.0 0.05]
} -result {2 1}

test areas-worst-first {two N+ areas at 15 and 5 um, the worst first} -body {
    list [figure areas_15_5 nplus_areas] [near [figure areas_15_5 lu_b_distance_um] 15.0 0.05]
} -result {2 1}

test guard-ring {N+ area inside a tie ring, 5 um from its centre line to the ring} -body {
    near [figure guard_ring lu_b_distance_um] 5.0 0.05
} -result 1

test ignored-areas {p+ in an NWell is no tie, and N+ in an NWell or under nSD.block is not measured} -body {
    list [figure ignored_areas nplus_areas] [near [figure ignored_areas lu_b_distance_um] 19.0 0.05]
} -result {1 1}

# space beside wide lines

test metal1-021 {0.21 um beside a wide Metal1 line} -body {
    list [figure metal1_021 metal1_wide_lines] [near [figure metal1_021 metal1_wide_space_um] 0.21 0.002]
} -result {1 1}

test metal1-023 {0.23 um beside a wide Metal1 line} -body {
    list [figure metal1_023 metal1_wide_lines] [near [figure metal1_023 metal1_wide_space_um] 0.23 0.002]
} -result {1 1}

test metal1-threshold {a line exactly 0.3 um wide is not wide, one of 0.32 um is} -body {
    list [figure metal1_threshold metal1_wide_lines] [near [figure metal1_threshold metal1_wide_space_um] 0.25 0.002]
} -result {1 1}

test metal1-sides-right {0.25 um on the left and 0.5 um on the right} -body {
    near [figure metal1_sides_025_05 metal1_wide_space_um] 0.25 0.002
} -result 1

test metal1-sides-left {0.5 um on the left and 0.25 um on the right} -body {
    near [figure metal1_sides_05_025 metal1_wide_space_um] 0.25 0.002
} -result 1

test metal1-lines-last {two wide lines, the closer neighbour beside the second} -body {
    list [figure metal1_lines_05_025 metal1_wide_lines] [near [figure metal1_lines_05_025 metal1_wide_space_um] 0.25 0.002]
} -result {2 1}

test metal1-lines-first {two wide lines, the closer neighbour beside the first} -body {
    list [figure metal1_lines_025_05 metal1_wide_lines] [near [figure metal1_lines_025_05 metal1_wide_space_um] 0.25 0.002]
} -result {2 1}

test metal1-wide-pair {two wide lines 0.2 um apart} -body {
    list [figure metal1_wide_pair metal1_wide_lines] [near [figure metal1_wide_pair metal1_wide_space_um] 0.2 0.002]
} -result {2 1}

test metal1-notch {a wide leg 0.2 um from a narrow leg of the same shape} -body {
    near [figure metal1_notch metal1_wide_space_um] 0.2 0.002
} -result 1

test metal2-run-short {0.23 um over a 0.9 um run is no wide-line space, 0.5 um over a long one is} -body {
    near [figure metal2_run_09 metal2to5_wide_space_um] 0.5 0.002
} -result 1

test metal2-run-long {0.23 um over a 1.1 um run} -body {
    near [figure metal2_run_11 metal2to5_wide_space_um] 0.23 0.002
} -result 1

test metal2-layers {a Metal2 case gives Metal2 to 5 figures alone} -body {
    lsort [dict keys [figures metal2_run_11]]
} -result {lu_b_distance_um metal1_wide10_lines metal1_wide_lines metal2to5_wide10_lines metal2to5_wide_lines metal2to5_wide_space_um nplus_areas topmetal2_wide_lines}

test metal2-wide10 {two 12 um lines 0.4 um apart over 20 um} -body {
    set figures [figures metal2_wide10_run_20]
    list [dict get $figures metal2to5_wide10_lines] [near [dict get $figures metal2to5_wide10_space_um] 0.4 0.002] \
        [dict get $figures metal2to5_wide_lines] [near [dict get $figures metal2to5_wide_space_um] 0.4 0.002]
} -result {2 1 2 1}

test metal2-wide10-short-run {the same over 9 um counts the lines and gives no 10 um space} -body {
    set figures [figures metal2_wide10_run_9]
    list [dict get $figures metal2to5_wide10_lines] [dict exists $figures metal2to5_wide10_space_um] \
        [near [dict get $figures metal2to5_wide_space_um] 0.4 0.002]
} -result {2 0 1}

test metal-layers-last {0.5 um on Metal3 and 0.3 um on Metal5} -body {
    list [figure metal_3_5_05_03 metal2to5_wide_lines] [near [figure metal_3_5_05_03 metal2to5_wide_space_um] 0.3 0.002]
} -result {2 1}

test metal-layers-first {0.3 um on Metal3 and 0.5 um on Metal5} -body {
    list [figure metal_3_5_03_05 metal2to5_wide_lines] [near [figure metal_3_5_03_05 metal2to5_wide_space_um] 0.3 0.002]
} -result {2 1}

test topmetal2-run-long {4 um beside a 6 um TopMetal2 line over 60 um} -body {
    list [figure topmetal2_run_60 topmetal2_wide_lines] [near [figure topmetal2_run_60 topmetal2_wide_space_um] 4.0 0.002]
} -result {1 1}

test topmetal2-run-short {the same over 40 um gives no space} -body {
    set figures [figures topmetal2_run_40]
    list [dict get $figures topmetal2_wide_lines] [dict exists $figures topmetal2_wide_space_um]
} -result {1 0}

test topmetal2-width {a line exactly 5 um wide is not wide} -body {
    set figures [figures topmetal2_width_5]
    list [dict get $figures topmetal2_wide_lines] [dict exists $figures topmetal2_wide_space_um]
} -result {0 0}

# files that can't be measured

test file-empty {an empty file} -body {
    run [file join $work empty.gds]
} -match glob -result {1 {} {rules.py: *empty.gds is not a GDS file}}

test file-missing {no file} -body {
    run [file join $work absent.gds]
} -match glob -result {1 {} {rules.py: cannot read *absent.gds: No such file or directory}}

test file-garbled {a text file} -body {
    run [file join $work garbled.gds]
} -match glob -result {1 {} {rules.py: *garbled.gds is not a GDS file}}

test file-truncated {a GDS cut short} -body {
    run [file join $work truncated.gds]
} -match glob -result {1 {} {rules.py: cannot read *truncated.gds: *}}

test no-top-cell {a GDS with no cell} -body {
    run [file join $work empty_layout.gds]
} -match glob -result {1 {} {rules.py: *has 0 top cells, one is needed}}

test two-top-cells {a GDS with two top cells} -body {
    run [file join $work two_tops.gds]
} -match glob -result {1 {} {rules.py: *has 2 top cells, one is needed}}

test no-nplus {metal but no N+ area} -body {
    run [file join $work metal_only.gds]
} -match glob -result {1 {} {rules.py: *has no N+ area outside an NWell}}

test no-tie {N+ area but no tie} -body {
    run [file join $work no_tie.gds]
} -match glob -result {1 {} {rules.py: *has N+ area outside an NWell but no substrate tie}}

# the cell's netlist

test netlist-match {a netlist with the top cell as a subcircuit} -body {
    lindex [run [file join $work tie_19.gds] [file join $here cases rules top.spice]] 0
} -result 0

test netlist-other {a netlist of another cell} -body {
    run [file join $work tie_19.gds] [file join $here cases rules other.spice]
} -match glob -result {1 {} {rules.py: the top cell top of *tie_19.gds is no subcircuit of *other.spice}}

test netlist-missing {no netlist} -body {
    run [file join $work tie_19.gds] [file join $work absent.spice]
} -match glob -result {1 {} {rules.py: cannot read *absent.spice: No such file or directory}}

file delete -force $work
cleanupTests
