set root [pwd]
lappend auto_path [file join $root tcl]
package require pangap::trim
package require pangap::bench
source [file join $root tcl design.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "trim bench: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set header [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
set curv [dict get $pangap::design curv]

# both runs share the netlist text, so a mismatch sample draws the same devices twice
proc run {name control wanted} {
    global folder header
    if {[catch {pangap::bench::simulate $folder $name $header [join $control \n] $wanted} values]} {
        puts stderr "trim bench: $values"
        exit 1
    }
    return $values
}

# tester readings at code 16
set readings [run readings [list \
    "alterparam curv=$curv" "reset" \
    "set temp = 27" "op" "let v27 = v(vref)" {echo "v27 = $&v27"} \
    "set temp = 85" "op" "let v85 = v(vref)" {echo "v85 = $&v85"}] {v27 v85}]

if {[catch {pangap::trim_code [dict get $readings v27] [dict get $readings v85] $curv $pangap::design} trim]} {
    puts stderr "trim bench: trim_code refused the readings: $trim"
    exit 1
}
set code [dict get $trim code]

# box over the whole range at the returned code, swept down from 85 C, whose operating
# point converges where one at -40 C can fail (2 of 200 mismatch samples); index 58 is 27 C
set sweep [run sweep [list \
    "alterparam curv=$curv" "alterparam slope=$code" "reset" \
    "dc temp 85 -40 -1" \
    "let vmax = vecmax(v(vref))" "let vmin = vecmin(v(vref))" \
    "let v27 = v(vref)\[58\]" \
    "let tc = (vmax - vmin)/(v27*125)*1e6" \
    {echo "tc = $&tc"} {echo "v27 = $&v27"} \
    "wrdata [file join $folder vref_temp.txt] v(vref)"] {tc v27}]

puts "v27_code16_v = [dict get $readings v27]"
puts "v85_code16_v = [dict get $readings v85]"
puts "code = $code"
puts "trim_flag = [expr {[dict get $trim flag] eq "ok" ? 0 : 1}]"
puts "tc_ppm = [dict get $sweep tc]"
puts "vref_v = [dict get $sweep v27]"
