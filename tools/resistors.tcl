set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require pangap::bench

set folder [file join $root build resistors]
set header [lsearch -all -inline -not [pangap::bench::typical $folder] {.include *}]
cd $folder

# one rhigh as in the ptat core and one rppd as in the iptat cell, each on 1 V
set deck [open resistors.sp w]
puts $deck "pangap resistor check"
puts $deck [join $header \n]
puts $deck ".include [file join $root benches options.spice]"
puts $deck {vhigh high 0 dc 1 ac 0
xhigh high 0 0 rhigh w=2u l=19.6u m=1 b=0
vppd ppd 0 dc 1
xppd ppd 0 0 rppd w=1u l=170u m=1 b=0
iin 0 node dc 0 ac 0
xnoise node 0 0 rhigh w=2u l=19.6u m=1 b=0
.control
foreach celsius -40 27 85
  set temp = $celsius
  op
  let r_high = 1/(-i(vhigh))
  let r_ppd = 1/(-i(vppd))
  echo "rhigh_$celsius = $&r_high"
  echo "rppd_$celsius = $&r_ppd"
end
set temp = 27
op
noise v(node) iin lin 1 100k 100k
let density = onoise_spectrum
echo "rhigh_noise = $&density"
.endc
.end}
close $deck

if {[catch {exec ngspice -b resistors.sp 2>@1} output] || [regexp -line {^Error} $output]} {
    puts stderr "resistor check: ngspice failed, see [file join $folder resistors.sp]"
    puts stderr $output
    exit 1
}
foreach name {rhigh_-40 rhigh_27 rhigh_85 rppd_-40 rppd_27 rppd_85 rhigh_noise} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value($name)]} {
        puts stderr "resistor check: no $name"
        exit 1
    }
}
set thermal [expr {sqrt(4*1.380649e-23*300.15*$value(rhigh_27))}]
foreach kind {rhigh rppd} {
    set slope [expr {($value(${kind}_85) - $value(${kind}_-40))/(125.0*$value(${kind}_27))*1e6}]
    puts [format "%s: %.4g ohm at 27 C, %.0f ppm/K from -40 to 85 C" $kind $value(${kind}_27) $slope]
}
puts [format "rhigh noise at 100 kHz: %.4g V/rtHz, 4kTR gives %.4g V/rtHz" $value(rhigh_noise) $thermal]
