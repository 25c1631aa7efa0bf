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
    puts $out "vsupply vdd 0 {vdd} ac 0"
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
    lappend header ".option seed=1" ".temp 27" ".param vdd=3.3"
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
