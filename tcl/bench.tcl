package require Tcl 8.6
package provide pangap::bench 1.0

namespace eval pangap::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the macro on a stiff supply, trim pins from the fixture
proc pangap::bench::deck {path title header control} {
    variable root
    set out [open $path w]
    puts $out $title
    foreach line $header {
        puts $out $line
    }
    foreach file {netlist/pangap_core.spice netlist/pangap.spice benches/fixture.spice} {
        puts $out ".include [file join $root $file]"
    }
    puts $out "vsupply vdd 0 {vdd}"
    puts $out "xdut vdd 0 vref trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0"
    puts $out "+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 pangap"
    puts $out ".control\n$control\n.endc\n.end"
    close $out
}

# runs a deck and returns the values it printed as "name = number"
proc pangap::bench::simulate {folder name header control wanted} {
    set path [file join $folder $name.sp]
    deck $path "pangap $name" $header $control
    set status [catch {exec ngspice -b $path 2>@1} output]
    set log [open [file join $folder $name.log] w]
    puts $log $output
    close $log
    if {$status != 0 || [regexp -line {^Error} $output]} {
        throw {PANGAP BENCH} "ngspice failed in $name, see [file join $folder $name.log]"
    }
    set values [dict create]
    foreach key $wanted {
        if {![regexp -line "^$key = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            throw {PANGAP BENCH} "$name printed no $key"
        }
        dict set values $key $value
    }
    return $values
}
