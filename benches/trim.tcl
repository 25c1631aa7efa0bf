set root [pwd]
lappend auto_path [file join $root tcl]
package require pangap::trim
source [file join $root tcl design.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "trim bench: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)

# one deck text for both runs, so that a mismatch sample draws the same devices twice
proc deck {name control} {
    global root env folder
    set path [file join $folder $name.sp]
    set out [open $path w]
    puts $out "pangap trim bench, $name"
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    foreach file {netlist/pangap_core.spice netlist/pangap.spice benches/fixture.spice} {
        puts $out ".include [file join $root $file]"
    }
    puts $out "vsupply vdd 0 {vdd}"
    puts $out "xdut vdd 0 vref trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0"
    puts $out "+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 pangap"
    puts $out ".control\nsave v(vref)\n$control\n.endc\n.end"
    close $out
    return $path
}

proc simulate {name control wanted} {
    global folder
    set path [deck $name $control]
    set status [catch {exec ngspice -b $path 2>@1} output]
    set log [open [file join $folder $name.log] w]
    puts $log $output
    close $log
    if {$status != 0 || [regexp -line {^Error} $output]} {
        puts stderr "trim bench: ngspice failed in $name, see $name.log"
        exit 1
    }
    set values [dict create]
    foreach key $wanted {
        if {![regexp -line "^$key = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            puts stderr "trim bench: $name printed no $key"
            exit 1
        }
        dict set values $key $value
    }
    return $values
}

set curv [dict get $pangap::design curv]

# tester readings at code 16
set readings [simulate readings [join [list \
    "alterparam curv=$curv" "reset" \
    "set temp = 27" "op" "let v27 = v(vref)" \
    "set temp = 85" "op" "let v85 = v(vref)" \
    {echo "v27 = $&v27"} {echo "v85 = $&v85"}] \n] {v27 v85}]

if {[catch {pangap::trim_code [dict get $readings v27] [dict get $readings v85] $curv $pangap::design} trim]} {
    puts stderr "trim bench: trim_code refused the readings: $trim"
    exit 1
}
set code [dict get $trim code]

# box over the whole range at the returned code
set sweep [simulate sweep [join [list \
    "alterparam curv=$curv" "alterparam slope=$code" "reset" \
    "dc temp -40 85 1" \
    "let vmax = vecmax(v(vref))" "let vmin = vecmin(v(vref))" \
    "let v27 = v(vref)\[67\]" \
    "let tc = (vmax - vmin)/(v27*125)*1e6" \
    {echo "tc = $&tc"} {echo "v27 = $&v27"} {echo "vmax = $&vmax"} {echo "vmin = $&vmin"}] \n] {tc v27 vmax vmin}]

puts "v27_code16_v = [dict get $readings v27]"
puts "v85_code16_v = [dict get $readings v85]"
puts "code = $code"
puts "trim_flag = [expr {[dict get $trim flag] eq "ok" ? 0 : 1}]"
puts "tc_ppm = [dict get $sweep tc]"
puts "vref_v = [dict get $sweep v27]"
