package require Tcl 8.6

namespace eval pangap {
    namespace export trim_code vt nf read_readings read_dac
}

namespace eval pangap::trim {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable zero_celsius 273.15
    variable cold 27.0
    variable hot 85.0
    variable vref_low 0.8
    variable vref_high 1.4
    variable slope_limit 1.0e-3
    variable codes 32
    variable middle 16
    variable ratio_limit 5.0
}

# checked values

proc pangap::trim::number {name value} {
    set text [string trim $value]
    if {$text eq ""} {
        throw {PANGAP TRIM} "$name is empty"
    }
    if {![string is double -strict $text]} {
        throw {PANGAP TRIM} "$name is not a number: \"$value\""
    }
    if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $text]} {
        throw {PANGAP TRIM} "$name is not finite: \"$value\""
    }

    # tcl also reads 0x1, 0b1 and 0o1 as numbers, which no tester writes
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        throw {PANGAP TRIM} "$name is not a decimal number: \"$value\""
    }
    if {[catch {expr {double($text)}} number] || abs($number) == Inf} {
        throw {PANGAP TRIM} "$name is not finite: \"$value\""
    }
    return $number
}

proc pangap::trim::whole {name value low high} {
    set text [string trim $value]
    if {![regexp {^[-+]?[0-9]+$} $text]} {
        throw {PANGAP TRIM} "$name is not a whole number: \"$value\""
    }
    scan $text %d number
    if {$number < $low || $number > $high} {
        throw {PANGAP TRIM} "$name is $number, outside $low to $high"
    }
    return $number
}

proc pangap::trim::card {design} {
    foreach key {nf0 tnf tnom_c} {
        if {![dict exists $design $key]} {
            throw {PANGAP TRIM} "design has no $key"
        }
    }
    set nf0 [number "design nf0" [dict get $design nf0]]
    set tnf [number "design tnf" [dict get $design tnf]]
    set tnom [number "design tnom_c" [dict get $design tnom_c]]
    if {$nf0 < 0.9 || $nf0 > 1.2} {
        throw {PANGAP TRIM} "design nf0 is $nf0, outside 0.9 to 1.2"
    }
    if {abs($tnf) > 1.0e-3} {
        throw {PANGAP TRIM} "design tnf is $tnf /K, beyond +/-1e-3 /K"
    }
    if {$tnom < -60.0 || $tnom > 150.0} {
        throw {PANGAP TRIM} "design tnom_c is $tnom C, outside -60 to 150 C"
    }
    return [list $nf0 $tnf $tnom]
}

proc pangap::trim::table {dac} {
    variable codes
    variable middle
    variable ratio_limit

    if {[catch {llength $dac} count]} {
        throw {PANGAP TRIM} "dac is not a list"
    }
    if {$count != $codes} {
        throw {PANGAP TRIM} "dac has $count values, needs $codes"
    }
    set table {}
    for {set code 0} {$code < $codes} {incr code} {
        set ratio [number "dac at code $code" [lindex $dac $code]]
        if {abs($ratio) > $ratio_limit} {
            throw {PANGAP TRIM} "dac at code $code is $ratio, beyond +/-$ratio_limit for ln(D(c)/D(16))"
        }
        if {$code > 0 && $ratio <= [lindex $table end]} {
            throw {PANGAP TRIM} "dac is not increasing at code $code: $ratio after [lindex $table end]"
        }
        lappend table $ratio
    }

    # a measured table is normalised to code 16, so allow only rounding there
    if {abs([lindex $table $middle]) > 1.0e-9} {
        throw {PANGAP TRIM} "dac at code $middle is [lindex $table $middle], needs 0"
    }
    return $table
}

proc pangap::trim::design {design} {
    variable slope_limit

    if {[catch {dict size $design}]} {
        throw {PANGAP TRIM} "design is not a dict"
    }
    foreach key {target_slope curv dac nf0 tnf tnom_c} {
        if {![dict exists $design $key]} {
            throw {PANGAP TRIM} "design has no $key"
        }
    }
    set target [number "design target_slope" [dict get $design target_slope]]
    if {abs($target) > $slope_limit} {
        throw {PANGAP TRIM} [format "design target_slope is %.3f mV/K, beyond +/-%g mV/K" \
            [expr {$target*1e3}] [expr {$slope_limit*1e3}]]
    }
    card $design
    return [dict create \
        target_slope $target \
        curv [whole "design curv" [dict get $design curv] 0 15] \
        dac [table [dict get $design dac]] \
        nf0 [dict get $design nf0] \
        tnf [dict get $design tnf] \
        tnom_c [dict get $design tnom_c]]
}

# helpers

proc pangap::vt {kelvin} {
    variable trim::boltzmann
    variable trim::charge

    set temperature [trim::number "temperature" $kelvin]
    if {$temperature <= 0.0} {
        throw {PANGAP TRIM} "temperature $temperature K is not above 0 K"
    }
    return [expr {$boltzmann*$temperature/$charge}]
}

proc pangap::nf {celsius design} {
    variable trim::zero_celsius

    set temperature [trim::number "temperature" $celsius]
    if {$temperature <= -$zero_celsius} {
        throw {PANGAP TRIM} "temperature $temperature C is not above 0 K"
    }
    lassign [trim::card $design] nf0 tnf tnom
    return [expr {$nf0*(1.0 + $tnf*($temperature - $tnom))}]
}

# trim search

proc pangap::trim_code {v27 v85 curv design} {
    variable trim::zero_celsius
    variable trim::cold
    variable trim::hot
    variable trim::vref_low
    variable trim::vref_high
    variable trim::slope_limit
    variable trim::codes

    set cold_reading [trim::number v27 $v27]
    set hot_reading [trim::number v85 $v85]
    foreach name {v27 v85} reading [list $cold_reading $hot_reading] {
        if {$reading < $vref_low || $reading > $vref_high} {
            throw {PANGAP TRIM} "$name = $reading V is outside the plausible window $vref_low to $vref_high V"
        }
    }
    set curv [trim::whole curv $curv 0 15]
    set design [trim::design $design]
    if {$curv != [dict get $design curv]} {
        throw {PANGAP TRIM} "curv $curv differs from the design's curv [dict get $design curv]"
    }

    set span [expr {$hot - $cold}]
    set measured [expr {($hot_reading - $cold_reading)/$span}]
    if {abs($measured) > $slope_limit} {
        throw {PANGAP TRIM} [format "chord slope (v85 - v27)/%g K = %.3f mV/K is beyond +/-%g mV/K" \
            $span [expr {$measured*1e3}] [expr {$slope_limit*1e3}]]
    }

    # slope change per unit of ln(D(c)/D(16))
    set thermal_cold [expr {[nf $cold $design]*[vt [expr {$cold + $zero_celsius}]]}]
    set thermal_hot [expr {[nf $hot $design]*[vt [expr {$hot + $zero_celsius}]]}]
    set gain [expr {($thermal_hot - $thermal_cold)/$span}]

    set target [dict get $design target_slope]
    set dac [dict get $design dac]
    set best 0
    set best_distance Inf
    for {set code 0} {$code < $codes} {incr code} {
        set distance [expr {abs($measured + $gain*[lindex $dac $code] - $target)}]
        if {$distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }

    # flag a part only when the target lies more than half an end step past
    # the end code, so an end code within reach still counts as a normal trim
    set wanted [expr {($target - $measured)/$gain}]
    set reach_low [expr {1.5*[lindex $dac 0] - 0.5*[lindex $dac 1]}]
    set reach_high [expr {1.5*[lindex $dac end] - 0.5*[lindex $dac end-1]}]
    set flag ok
    if {$wanted < $reach_low} {
        set flag low
    } elseif {$wanted > $reach_high} {
        set flag high
    }

    set ratio [lindex $dac $best]
    set predicted [expr {$measured + $gain*$ratio}]
    return [dict create \
        code $best \
        flag $flag \
        slope_measured $measured \
        slope_predicted $predicted \
        slope_error [expr {$predicted - $target}] \
        shift_27 [expr {$thermal_cold*$ratio}] \
        shift_85 [expr {$thermal_hot*$ratio}] \
        vref_27 [expr {$cold_reading + $thermal_cold*$ratio}] \
        vref_85 [expr {$hot_reading + $thermal_hot*$ratio}] \
        ratio_wanted $wanted]
}

# tester files

proc pangap::trim::lines {path kind} {
    if {[catch {open $path r} channel]} {
        throw {PANGAP TRIM} "cannot read $kind file $path: $channel"
    }
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line ne ""} {
            lappend lines $number [regexp -all -inline {\S+} $line]
        }
    }
    return $lines
}

proc pangap::read_readings {path} {
    set readings {}
    foreach {number fields} [trim::lines $path readings] {
        set where "$path line $number"
        if {[llength $fields] != 2} {
            throw {PANGAP TRIM} "$where: needs a name and one value, got \"[join $fields]\""
        }
        lassign $fields name value
        if {$name ni {v27 v85}} {
            throw {PANGAP TRIM} "$where: unknown reading \"$name\""
        }
        if {[dict exists $readings $name]} {
            throw {PANGAP TRIM} "$where: second $name reading"
        }
        dict set readings $name [trim::number "$where: $name" $value]
    }
    foreach name {v27 v85} {
        if {![dict exists $readings $name]} {
            throw {PANGAP TRIM} "$path has no $name reading"
        }
    }
    return $readings
}

proc pangap::read_dac {path} {
    variable trim::codes

    set ratios {}
    foreach {number fields} [trim::lines $path "dac table"] {
        set where "$path line $number"
        if {[llength $fields] != 2} {
            throw {PANGAP TRIM} "$where: needs a code and one value, got \"[join $fields]\""
        }
        lassign $fields code value
        set code [trim::whole "$where: code" $code 0 [expr {$codes - 1}]]
        if {[dict exists $ratios $code]} {
            throw {PANGAP TRIM} "$where: second value for code $code"
        }
        dict set ratios $code [trim::number "$where: value" $value]
    }
    set table {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $ratios $code]} {
            throw {PANGAP TRIM} "$path has no value for code $code"
        }
        lappend table [dict get $ratios $code]
    }
    return [trim::table $table]
}

package provide pangap::trim 1.0
