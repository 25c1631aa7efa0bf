package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases model]
lappend auto_path [file join [file dirname $here] tcl]
package require pangap::model 1.0

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

proc case {name} {
    file join $::cases $name
}

proc text {name} {
    set channel [open [case $name] r]
    set result [read $channel]
    close $channel
    return $result
}

# diode written out again here, apart from the product code
proc diode_vbe {celsius current is0 xti eg nf0 tnf} {
    set kelvin [expr {$celsius + 273.15}]
    set ratio [expr {$kelvin/300.15}]
    set nfvt [expr {$nf0*(1.0 + $tnf*($celsius - 27.0))*1.380649e-23*$kelvin/1.602176634e-19}]
    set saturation [expr {$is0*$ratio**$xti*exp($eg*($ratio - 1.0)/$nfvt)}]
    expr {$nfvt*log($current/$saturation)}
}

# quadratic stage terms

test quadratic-known {a known parabola about 27 C comes back exactly} -body {
    set points {}
    foreach t {-40 27 85} {
        lappend points $t [expr {0.111 + 3.9e-4*($t - 27) + 8e-8*($t - 27)**2}]
    }
    lassign [pangap::model::quadratic $points 27] a b c
    list [near $a 0.111 1e-12] [near $b 3.9e-4 1e-9] [near $c 8e-8 1e-6]
} -result {1 1 1}

test quadratic-order {the order of the points does not matter} -body {
    set first [pangap::model::quadratic {-40 1.0 27 2.0 85 4.0} 27]
    set second [pangap::model::quadratic {85 4.0 -40 1.0 27 2.0} 27]
    expr {[lmap x $first y $second {near $x $y 1e-12}] eq {1 1 1}}
} -result 1

test quadratic-twice {two points at one temperature} -body {
    pangap::model::quadratic {27 1.0 27 2.0 85 4.0} 27
} -returnCodes error -result {a quadratic needs three distinct temperatures}

# diode laws

test emission-known {the slope of vbe against ln i gives nf at that temperature} -body {
    set currents {0.2e-6 0.8e-6 3.2e-6}
    set voltages [lmap i $currents {diode_vbe 85 $i 1.2e-16 5.0 0.97 1.02 1.6e-4}]
    near [pangap::model::emission 85 $currents $voltages] [expr {1.02*(1 + 1.6e-4*58)}] 1e-9
} -result 1

test emission-law-known {nf0 and tnf from three temperatures} -body {
    set coefficients [lmap t {-40 27 85} {expr {1.02*(1 + 1.6e-4*($t - 27))}}]
    lassign [pangap::model::emission_law {-40 27 85} $coefficients 27] nf0 tnf
    list [near $nf0 1.02 1e-12] [near $tnf 1.6e-4 1e-9]
} -result {1 1}

test saturation-known {is0, xti and eg come back from vbe at three temperatures} -body {
    set points {}
    foreach t {-40 27 85} {
        foreach i {0.5e-6 2e-6} {
            lappend points $t $i [diode_vbe $t $i 1.2e-16 5.0 0.97 1.02 1.6e-4]
        }
    }
    lassign [pangap::model::saturation_law $points 1.02 1.6e-4 27] is0 xti eg
    list [near $is0 1.2e-16 1e-6] [near $xti 5.0 1e-6] [near $eg 0.97 1e-6]
} -result {1 1 1}

test saturation-sign {a band gap of the other sign is not fitted} -body {
    set points {}
    foreach t {-40 27 85} {
        lappend points $t 1e-6 [diode_vbe $t 1e-6 1.2e-16 5.0 -0.97 1.02 1.6e-4]
    }
    lassign [pangap::model::saturation_law $points 1.02 1.6e-4 27] is0 xti eg
    near $eg -0.97 1e-6
} -result 1

test saturation-current {a current that is not positive} -body {
    pangap::model::saturation_law {-40 1e-6 0.7 27 0 0.6 85 1e-6 0.5} 1.02 1.6e-4 27
} -returnCodes error -result {diode current 0.0 is not positive}

# noise

test noise-known {white and flicker parts from 10 Hz and 100 kHz} -body {
    set white 40e-9
    set flicker 3e-6
    set low [expr {sqrt($white**2 + $flicker**2/10.0)}]
    set high [expr {sqrt($white**2 + $flicker**2/1e5)}]
    lassign [pangap::model::noise_split 10 $low 1e5 $high] w f
    list [near $w $white 1e-9] [near $f $flicker 1e-9]
} -result {1 1}

test noise-no-white {a density that falls faster than 1/f leaves no white part} -body {
    pangap::model::noise_split 10 1e-6 1e5 1e-12
} -returnCodes error -match glob -result {*leave no white part}

test noise-order {frequencies must rise} -body {
    pangap::model::noise_split 1e5 40e-9 10 1e-6
} -returnCodes error -match glob -result {noise frequencies * must be positive and rising}

# worst values

test worst-first {the largest difference, found at the first point} -body {
    lassign [pangap::model::worst_difference {-40 1.0 27 1.0 85 1.0} {-40 1.003 27 1.001 85 0.999}] worst where
    list [format %.6f $worst] $where
} -result {0.003000 -40}

test worst-last {the largest difference, found at the last point and below} -body {
    lassign [pangap::model::worst_difference {-40 1.0 27 1.0 85 1.0} {-40 1.001 27 0.999 85 0.996}] worst where
    list [format %.6f $worst] $where
} -result {0.004000 85}

test worst-scale {curves on different temperatures} -body {
    pangap::model::worst_difference {-40 1.0 27 1.0} {-40 1.0 25 1.0}
} -returnCodes error -result {the curves differ in scale: 27 against 25}

test worst-length {curves of different length} -body {
    pangap::model::worst_difference {-40 1.0 27 1.0} {-40 1.0}
} -returnCodes error -result {the curves have 2 and 1 points}

test largest-order {the largest and smallest of unequal values in both orders} -body {
    list [pangap::model::largest {2.1 2.3 2.2}] [pangap::model::largest {2.3 2.2 2.1}] \
        [pangap::model::smallest {2.1 2.3 -2.2}] [pangap::model::smallest {-2.2 2.3 2.1}]
} -result {2.3 2.3 -2.2 -2.2}

test steps-known {steps of a table, one stepping back} -body {
    lmap step [pangap::model::steps {1.000 1.002 1.001 1.004}] {format %.4f $step}
} -result {0.0020 -0.0010 0.0030}

test steps-garbled {a table value that is not a number} -body {
    pangap::model::steps {1.0 x 1.2}
} -returnCodes error -result {table value is not a finite number: "x"}

# relative differences

test relative-known {a value below and a value above the reference, both by 8 %} -body {
    list [format %.6f [pangap::model::relative_difference 46.0 50.0]] \
        [format %.6f [pangap::model::relative_difference 54.0 50.0]]
} -result {0.080000 0.080000}

test relative-order {the reference is the second value} -body {
    list [format %.6f [pangap::model::relative_difference 50.0 40.0]] \
        [format %.6f [pangap::model::relative_difference 40.0 50.0]]
} -result {0.250000 0.200000}

test relative-missing {an empty value} -body {
    pangap::model::relative_difference {} 50.0
} -returnCodes error -result {value is not a finite number: ""}

test relative-garbled {a reference that is not a number} -body {
    pangap::model::relative_difference 46.0 46nV
} -returnCodes error -result {reference is not a finite number: "46nV"}

test relative-zero {a reference of zero} -body {
    pangap::model::relative_difference 46.0 0
} -returnCodes error -result {reference 0.0 is not positive}

# simulator output

test curve-read {a wrdata curve} -body {
    pangap::model::read_curve [case curve.txt]
} -result {-40.0 1.0444 -35.0 1.0445 27.0 1.043}

test curve-pick {values at chosen temperatures} -body {
    pangap::model::pick [pangap::model::read_curve [case curve.txt]] {27 -40}
} -result {1.043 1.0444}

test curve-pick-missing {a temperature the curve does not hold} -body {
    pangap::model::pick [pangap::model::read_curve [case curve.txt]] {85}
} -returnCodes error -result {the curve has no point at 85}

test curve-garbled {a value that is not a number} -body {
    pangap::model::read_curve [case curve_garbled.txt]
} -returnCodes error -match glob -result {*curve_garbled.txt line 2 is not a finite number: "volts"}

test curve-nan {a value that is nan} -body {
    pangap::model::read_curve [case curve_nan.txt]
} -returnCodes error -match glob -result {*curve_nan.txt line 1 is not a finite number: "nan"}

test curve-columns {three columns} -body {
    pangap::model::read_curve [case curve_columns.txt]
} -returnCodes error -match glob -result {*needs two columns*}

test curve-empty {an empty curve} -body {
    pangap::model::read_curve [case curve_empty.txt]
} -returnCodes error -match glob -result {curve *curve_empty.txt is empty}

test curve-missing {no curve file} -body {
    pangap::model::read_curve [case no_such_curve.txt]
} -returnCodes error -match glob -result {cannot read curve *}

test printed-known {values printed by ngspice} -body {
    pangap::bench::printed [text printed.log] {i1_27_16_12 vbe_27_16_12}
} -result {i1_27_16_12 8.13864e-7 vbe_27_16_12 0.601822}

test printed-missing {a wanted value that was not printed} -body {
    pangap::bench::printed [text printed.log] {vbe_85_16_12}
} -returnCodes error -result {the run printed no vbe_85_16_12}

test printed-garbled {a printed value that is nan} -body {
    pangap::bench::printed [text printed_garbled.log] {i1_27_16_12}
} -returnCodes error -result {i1_27_16_12 is not a finite number: "nan"}

test printed-twice {a value printed twice} -body {
    pangap::bench::printed [text printed_twice.log] {vbe_27_16_12}
} -returnCodes error -result {the run printed vbe_27_16_12 more than once}

test simulate-good {a deck that runs} -setup {
    set folder [makeDirectory simulate_good]
    file copy -force [case good.sp] $folder
} -body {
    pangap::bench::run [file join $folder good.sp] {half}
} -cleanup {
    removeDirectory simulate_good
} -result {half 1.0}

test simulate-broken {a deck that ngspice cannot run} -setup {
    set folder [makeDirectory simulate_broken]
    file copy -force [case broken.sp] $folder
} -body {
    pangap::bench::run [file join $folder broken.sp] {half}
} -cleanup {
    removeDirectory simulate_broken
} -returnCodes error -match glob -result {ngspice*broken.sp*}

# decks

test block-deck-vref {vbe1 pulls the stack's output down, or a node of its own without the stack} -setup {
    set folder [makeDirectory block_deck]
} -body {
    set lines {}
    foreach stack {1 0} {
        set path [file join $folder stack$stack.sp]
        pangap::model::block_deck $path {} 12 $stack {}
        set channel [open $path r]
        set deck [read $channel]
        close $channel
        regexp -line {^\+ .* preset_n (\S+ \S+ \S+ \S+ \S+) pangap_vbe1$} $deck -> pins
        lappend lines $pins [regexp -line -inline {^c\S* \S+ 0 2p$} $deck]
    }
    return $lines
} -cleanup {
    removeDirectory block_deck
} -result {{enable ready_n out4 pd pd_n} {{cout4 out4 0 2p}} {enable ready_n vref pd pd_n} {{cvref vref 0 2p}}}

# the model in its deck, with the logic pins at 1.2 V

set model_folder [makeDirectory model_run]
set model_osdi [file join $model_folder pangap.osdi]
set model_built [catch {exec openvaf [file join [file dirname $here] models pangap.va] -o $model_osdi 2>@1} openvaf_message]

# ngspice runs the model with its own parameters at 3.3 V
proc model_run {name celsius control wanted} {
    if {$::model_built != 0} {
        error "openvaf failed: $::openvaf_message"
    }
    set path [file join $::model_folder $name.sp]
    set header [list ".param vdd=3.3 vlogic=1.2" ".temp $celsius"]
    pangap::model::model_deck $path $header $::model_osdi {} [concat {{set num_threads = 1}} $control]
    pangap::bench::run $path $wanted
}

proc show {name expression} {
    list "let $name = $expression" "print $name"
}

test model-enable-high {enable high gives VREF and pulls ready_n low} -body {
    set values [model_run enable_high 27 [list op {*}[show vref v(vref)] {*}[show ready_n v(ready_n)] \
        {*}[show pullup -i(vpullup)]] {vref ready_n pullup}]
    dict with values {
        list [expr {$vref > 1.0 && $vref < 1.15}] [expr {$ready_n < 0.05}] [near $pullup [expr {(1.2 - $ready_n)/100e3}] 1e-6]
    }
} -result {1 1 1}

test model-enable-low {enable low pulls VREF to vss, releases ready_n and leaves the supply current at ioff} -body {
    set values [model_run enable_low 27 [list "alter venable dc = 0" op {*}[show vref v(vref)] \
        {*}[show ready_n v(ready_n)] {*}[show pullup -i(vpullup)] {*}[show supply -i(vsupply)]] \
        {vref ready_n pullup supply}]
    dict with values {
        list [expr {abs($vref) < 1e-6}] [near $ready_n 1.2 1e-9] [expr {abs($pullup) < 1e-15}] [expr {abs($supply) < 1e-12}]
    }
} -result {1 1 1 1}

test model-enable-levels {enable reads high at 1.08 V and low at 0.12 V} -body {
    set values [model_run enable_levels 27 [list \
        "alter venable dc = 1.08" op {*}[show high v(vref)] {*}[show high_pullup -i(vpullup)] \
        "alter venable dc = 0.12" op {*}[show low v(vref)] {*}[show low_pullup -i(vpullup)]] \
        {high high_pullup low low_pullup}]
    dict with values {
        list [expr {$high > 1.0}] [expr {$high_pullup > 10e-6}] [expr {abs($low) < 1e-6}] [expr {abs($low_pullup) < 1e-15}]
    }
} -result {1 1 1 1}

test model-unpowered {ready_n is released without a supply, with enable high} -body {
    set values [model_run unpowered 27 [list "alter vsupply dc = 0" op {*}[show pullup -i(vpullup)]] pullup]
    expr {abs([dict get $values pullup]) < 1e-15}
} -result 1

# each trim pin at a logic level against the same pin at vdd or 0 V, at 85 C, where trim_curv moves
# VREF. A receiver that compares with half of vdd would take 1.08 V as low.
proc pin_levels {name level hard} {
    set control [list "alterparam slope=0" "alterparam curv=0" reset]
    set wanted {}
    foreach pin {trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0
            trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0} {
        lappend control "alter v${pin} dc = $level" op {*}[show ${pin}_level v(vref)] \
            "alter v${pin} dc = $hard" op {*}[show ${pin}_hard v(vref)] \
            "alter v${pin} dc = [expr {3.3 - $hard}]" op {*}[show ${pin}_other v(vref)] \
            "alter v${pin} dc = 0"
        lappend wanted ${pin}_level ${pin}_hard ${pin}_other
    }
    set values [model_run $name 85 $control $wanted]
    set result {}
    foreach {level hard other} [dict values $values] {
        lappend result [expr {abs($level - $hard) < 1e-6 && abs($other - $hard) > 1e-4}]
    }
    return $result
}

test model-trim-high {every trim pin reads high at 1.08 V} -body {
    pin_levels trim_high 1.08 3.3
} -result {1 1 1 1 1 1 1 1 1}

test model-trim-low {every trim pin reads low at 0.12 V} -body {
    pin_levels trim_low 0.12 0
} -result {1 1 1 1 1 1 1 1 1}

removeDirectory model_run

cleanupTests
