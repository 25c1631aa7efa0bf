package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases noise]
lappend auto_path [file join [file dirname $here] tcl]
package require pangap::noise 1.0

proc shares {name} {
    set shares [pangap::noise_shares [file join $::cases $name]]
    dict map {block density} $shares {format %.4g [expr {$density*1e9}]}
}

# known answer: 3 and 4 nV/rtHz in power make 5
test shares-known {device totals grouped by block, sub-contributions ignored} -body {
    shares two_blocks.txt
} -result {xstage1 3 xvbe1 4}

test shares-order {the larger block is not always the first} -body {
    set shares [shares two_blocks.txt]
    expr {[dict get $shares xvbe1] > [dict get $shares xstage1]}
} -result 1

test shares-outside {devices outside the marked level count as other} -body {
    shares outside.txt
} -result {other 4 xptat 3}

test shares-missed {a total that does not reach the spectrum is an error} -body {
    shares missed_device.txt
} -returnCodes error -match glob -result {shares add up to 3e-09 V/rtHz, the spectrum is 5e-09 V/rtHz}

test shares-garbled {a value that is not a number} -body {
    shares garbled.txt
} -returnCodes error -match glob -result {*is not a number: "three"}

test shares-no-spectrum {no output spectrum} -body {
    shares no_spectrum.txt
} -returnCodes error -result {no onoise_spectrum line}

test shares-unreadable {a line with no value} -body {
    shares unreadable.txt
} -returnCodes error -result {unreadable line: "this line has no value"}

test shares-missing {no file} -body {
    shares absent.txt
} -returnCodes error -match glob -result {cannot read *absent.txt}

cleanupTests
