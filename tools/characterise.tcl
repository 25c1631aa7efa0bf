set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require pangap::trim
package require pangap::bench
source [file join $root tcl design.tcl]

set folder [file join $root build characterise]
set header [pangap::bench::typical $folder]
cd $folder

proc sweep {name curv slope} {
    global folder header
    pangap::bench::simulate $folder $name $header [join [list \
        "alterparam curv=$curv" "alterparam slope=$slope" "reset" \
        "dc temp -40 85 1" "wrdata $name.txt v(vref)" {echo "done = 1"}] \n] done
    set values {}
    set handle [open [file join $folder $name.txt]]
    foreach line [split [read $handle] \n] {
        if {[llength $line] >= 2} {
            lappend values [list [lindex $line 0] [lindex $line 1]]
        }
    }
    close $handle
    if {[llength $values] != 126} {
        error "$name gave [llength $values] points, not 126"
    }
    return $values
}

# box figure and chord slope of a curve of {temp vref} pairs
proc box {curve} {
    set values [lmap point $curve {lindex $point 1}]
    set v27 [lindex $curve 67 1]
    set v85 [lindex $curve 125 1]
    set tc [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])/($v27*125)*1e6}]
    return [list $tc [expr {($v85 - $v27)/58.0}] $v27]
}

# another slope code only moves vbe1 by NF(T) VT(T) ln D
proc shifted {curve ratio} {
    lmap point $curve {
        lassign $point temp vref
        list $temp [expr {$vref + [pangap::nf $temp $::pangap::design]*[pangap::vt [expr {$temp + 273.15}]]*$ratio}]
    }
}

# the slope code with the smallest box: {code tc slope v27}
proc best {curve} {
    set choice {}
    for {set code 0} {$code < 32} {incr code} {
        lassign [box [shifted $curve [lindex [dict get $::pangap::design dac] $code]]] tc slope v27
        if {$choice eq "" || $tc < [lindex $choice 1]} {
            set choice [list $code $tc $slope $v27]
        }
    }
    return $choice
}

puts [format "%4s %5s %8s %10s %9s %9s" curv code tc_ppm slope_uv_k vref_v tc16_ppm]
set lowest {}
for {set curv 0} {$curv < 16} {incr curv} {
    set curves($curv) [sweep curv$curv $curv 16]
    lassign [best $curves($curv)] code tc slope v27
    puts [format "%4d %5d %8.2f %10.2f %9.5f %9.2f" $curv $code $tc [expr {$slope*1e6}] $v27 [lindex [box $curves($curv)] 0]]
    if {$lowest eq "" || $tc < [lindex $lowest 2]} {
        set lowest [list $curv $code $tc]
    }
}

# the prediction checked by simulation at the design curv
set curv [dict get $pangap::design curv]
set code [lindex [best $curves($curv)] 0]
lassign [box [sweep check $curv $code]] tc slope v27
puts "lowest box over curv: curv [lindex $lowest 0], code [lindex $lowest 1], [format %.2f [lindex $lowest 2]] ppm/C"
puts "design curv $curv: predicted code $code, simulated [format %.2f $tc] ppm/C, chord slope [format %.3e $slope] V/K, vref [format %.5f $v27] V"
