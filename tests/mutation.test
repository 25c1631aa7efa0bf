package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set product [file join [file dirname $here] tcl trim.tcl]
source [file join $here known.tcl]

customMatch differs {apply {{expected actual} {expr {$expected ne $actual}}}}

proc product_source {} {
    set channel [open $::product r]
    set source [read $channel]
    close $channel
    return $source
}

# codes and 27 C shifts (mV) that a version of the product gives for the known-answer parts
proc answers {source} {
    set interp [interp create]
    try {
        $interp eval $source
        set codes {}
        set shifts {}
        foreach code {16 20 5 27} {
            lassign [known::part $code] cold hot
            set result [$interp eval [list pangap::trim_code $cold $hot 10 [known::design]]]
            lappend codes [dict get $result code]
            lappend shifts [format %.2f [expr {1e3*[dict get $result shift_27]}]]
        }
        return [dict create codes $codes shifts $shifts]
    } finally {
        interp delete $interp
    }
}

# each replacement must be found, so a change to the product shows up here
# as an error instead of a mutant that silently equals the product
proc mutant {args} {
    set source [product_source]
    foreach {from to} $args {
        if {[regexp -all -- "***=$from" $source] != 1} {
            error "mutation not found once in trim.tcl: $from"
        }
        set source [string map [list $from $to] $source]
    }
    answers $source
}

set right_codes {16 20 5 27}
set right_shifts [lmap code $right_codes {
    format %.2f [expr {1e3*[known::thermal 27.0]*$known::step*($code - 16)}]
}]

test mutation-0 {product gives the known answers} -body {
    answers [product_source]
} -result [dict create codes $right_codes shifts $right_shifts]

test mutation-1 {shift doubled} -body {
    dict get [mutant {set gain [expr {($thermal_hot - $thermal_cold)/$span}]} \
        {set gain [expr {2.0*($thermal_hot - $thermal_cold)/$span}]}] codes
} -match differs -result $right_codes

test mutation-2 {shift halved} -body {
    dict get [mutant {set gain [expr {($thermal_hot - $thermal_cold)/$span}]} \
        {set gain [expr {0.5*($thermal_hot - $thermal_cold)/$span}]}] codes
} -match differs -result $right_codes

test mutation-3 {shift with its sign swapped} -body {
    dict get [mutant {$measured + $gain*[lindex $dac $code]} {$measured - $gain*[lindex $dac $code]}] codes
} -match differs -result $right_codes

test mutation-4 {27 and 85 C readings swapped} -body {
    dict get [mutant {($hot_reading - $cold_reading)/$span} {($cold_reading - $hot_reading)/$span}] codes
} -match differs -result $right_codes

test mutation-5 {constant nf} -body {
    dict get [mutant {$nf0*(1.0 + $tnf*($temperature - $tnom))} {$nf0}] codes
} -match differs -result $right_codes

# vt in Celsius keeps every code here (the 58 K span is the same), so only the shift shows it
test mutation-6 {vt taken in Celsius} -body {
    dict get [mutant \
        {[vt [expr {$cold + $zero_celsius}]]} {[vt $cold]} \
        {[vt [expr {$hot + $zero_celsius}]]} {[vt $hot]}] shifts
} -match differs -result $right_shifts

cleanupTests
