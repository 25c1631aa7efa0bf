namespace eval known {
    variable target -3.0e-6
    variable step 0.0870
    variable cold 1.040
}

# kit card written out again here, apart from the product code
proc known::thermal {celsius {tnf 1.5e-4}} {
    expr {1.018*(1.0 + $tnf*($celsius - 27.0))*1.380649e-23*($celsius + 273.15)/1.602176634e-19}
}

proc known::gain {} {
    expr {([thermal 85.0] - [thermal 27.0])/58.0}
}

proc known::ideal {} {
    variable step
    set dac {}
    for {set code 0} {$code < 32} {incr code} {
        lappend dac [expr {$step*($code - 16)}]
    }
    return $dac
}

proc known::design {args} {
    variable target
    dict merge [dict create target_slope $target curv 10 dac [ideal] \
        nf0 1.018 tnf 1.5e-4 tnom_c 27.0] $args
}

# readings of a part whose target needs ln(D(c)/D(16)) = ratio
proc known::readings {ratio} {
    variable target
    variable cold
    list $cold [expr {$cold + 58.0*($target - [gain]*$ratio)}]
}

# readings of a part that needs code (fractional or past the ends) of the ideal dac
proc known::part {code} {
    variable step
    readings [expr {$step*($code - 16)}]
}
