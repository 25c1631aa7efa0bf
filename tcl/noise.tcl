package require Tcl 8.6
package provide pangap::noise 1.0

namespace eval pangap {
    namespace export noise_shares
}

# a device's total is the name that no other name extends by "_" or " "
proc pangap::noise_totals {lines} {
    set values [dict create]
    set order {}
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S.*?)\s+=\s+(\S+)$} $line -> name value]} {
            throw {PANGAP NOISE} "unreadable line: \"$line\""
        }
        if {![string is double -strict $value]} {
            throw {PANGAP NOISE} "$name is not a number: \"$value\""
        }
        dict set values $name $value
        lappend order $name
    }
    set totals [dict create]
    foreach name $order {
        if {![string match onoise_?.* $name]} {
            continue
        }
        set extended 0
        foreach other $order {
            set length [string length $other]
            if {$length < [string length $name] && [string equal -length $length $other $name]
                    && [string index $name $length] in {_ " "} && [string match onoise_?.* $other]} {
                set extended 1
                break
            }
        }
        if {!$extended} {
            dict set totals [string range $name 8 end] [dict get $values $name]
        }
    }
    if {![dict exists $values onoise_spectrum]} {
        throw {PANGAP NOISE} "no onoise_spectrum line"
    }
    if {[dict size $totals] == 0} {
        throw {PANGAP NOISE} "no device contributions"
    }
    return [list $totals [dict get $values onoise_spectrum]]
}

# block of a device path: the component after the marker, else "other"
proc pangap::noise_shares {path {marker xcore}} {
    if {![file readable $path]} {
        throw {PANGAP NOISE} "cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    lassign [noise_totals $lines] totals spectrum

    set power [dict create]
    foreach {device density} $totals {
        set parts [split $device .]
        set index [lsearch -exact $parts $marker]
        if {$index >= 0 && $index + 1 < [llength $parts] - 1} {
            set block [lindex $parts $index+1]
        } else {
            set block other
        }
        if {![dict exists $power $block]} {
            dict set power $block 0.0
        }
        dict set power $block [expr {[dict get $power $block] + $density*$density}]
    }

    # the shares must add up to the spectrum, or a contribution was missed
    set sum 0.0
    dict for {block value} $power {
        set sum [expr {$sum + $value}]
    }
    if {abs(sqrt($sum) - $spectrum) > 0.01*$spectrum} {
        throw {PANGAP NOISE} [format "shares add up to %.4g V/rtHz, the spectrum is %.4g V/rtHz" [expr {sqrt($sum)}] $spectrum]
    }
    set shares [dict create]
    foreach block [lsort [dict keys $power]] {
        dict set shares $block [expr {sqrt([dict get $power $block])}]
    }
    return $shares
}
