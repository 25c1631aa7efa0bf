package require Tcl 8.6
package provide pangap::bench 1.0

namespace eval pangap::bench {
    namespace export number
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the macro on a stiff supply, trim pins and enable from the fixture's logic supply
proc pangap::bench::deck {path title header control} {
    variable root
    set out [open $path w]
    puts $out $title
    foreach line $header {
        puts $out $line
    }
    foreach file {netlist/pangap_core.spice netlist/pangap.spice benches/fixture.spice benches/enabled.spice
            benches/options.spice benches/shunt.spice} {
        puts $out ".include [file join $root $file]"
    }
    puts $out "vsupply vdd 0 {vdd} ac 0"
    puts $out "xdut vdd 0 vref trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0"
    puts $out "+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 enable ready_n pangap"
    puts $out ".control\n$control\n.endc\n.end"
    close $out
}

# writes a deck of the macro and runs it
proc pangap::bench::simulate {folder name header control wanted} {
    set path [file join $folder $name.sp]
    deck $path "pangap $name" $header $control
    return [run $path $wanted]
}

# checked numbers and simulator output

proc pangap::bench::number {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        throw {PANGAP BENCH} "$name is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

# values printed as "name = number", each wanted name exactly once
proc pangap::bench::printed {text wanted} {
    set values [dict create]
    foreach key $wanted {
        set found [regexp -all -inline -line "^$key = (\\S+)\$" $text]
        if {[llength $found] == 0} {
            throw {PANGAP BENCH} "the run printed no $key"
        }
        if {[llength $found] > 2} {
            throw {PANGAP BENCH} "the run printed $key more than once"
        }
        dict set values $key [number $key [lindex $found 1]]
    }
    return $values
}

# starts ngspice on a deck in the background; finish waits for it
proc pangap::bench::start {path} {
    set log [file rootname $path].log
    set messages [file rootname $path].err
    if {[catch {open "|ngspice -b [list $path] > [list $log] 2> [list $messages]" w} channel]} {
        throw {PANGAP BENCH} "cannot start ngspice on [file tail $path]: $channel"
    }
    return [list $channel $path $log $messages]
}

# a failed run, an ngspice error or an ignored model parameter fails
proc pangap::bench::finish {run wanted} {
    lassign $run channel path log messages
    set status [catch {close $channel}]
    set texts {}
    foreach name [list $log $messages] {
        if {[catch {open $name r} file]} {
            throw {PANGAP BENCH} "no output from [file tail $path]"
        }
        lappend texts [read $file]
        close $file
    }
    lassign $texts text errors
    if {$status != 0} {
        throw {PANGAP BENCH} "ngspice failed on [file tail $path], see $messages"
    }
    foreach pattern {{^Error} {unrecognized parameter} {simulation\(s\) aborted}} {
        if {[regexp -line -nocase $pattern "$text\n$errors"]} {
            throw {PANGAP BENCH} "ngspice reported \"$pattern\" on [file tail $path], see $log and $messages"
        }
    }
    return [printed $text $wanted]
}

proc pangap::bench::run {path wanted} {
    return [finish [start $path] $wanted]
}

# typical models as the sign-off header gives them at tt_27c_3v3, for runs outside sign-off
proc pangap::bench::typical {folder} {
    global env
    variable root
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set header {}
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        lappend header ".lib [file join $kit models $file] $section"
    }
    lappend header ".option seed=1" ".temp 27" ".param vdd=3.3" ".param vlogic=1.2"
    foreach cell {pangap_ptat pangap_iptat pangap_vbe1 pangap_dvbe} {
        lappend header ".include [file join $root build netlist $cell.spice]"
    }

    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $init "osdi [file join $kit osdi $model.osdi]"
    }
    close $init
    return $header
}
