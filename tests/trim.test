package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
lappend auto_path [file join [file dirname $here] tcl]
package require pangap::trim 1.0
source [file join $here known.tcl]

customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9*abs($e) + 1e-15} {return 0}
    }
    return 1
}}}

# readings are written to 1 uV
customMatch microvolt {apply {{expected actual} {
    foreach e $expected a $actual {
        if {abs($e - $a) > 0.6e-6} {return 0}
    }
    return 1
}}}

proc trim {readings args} {
    lassign $readings cold hot
    pangap::trim_code $cold $hot 10 [known::design {*}$args]
}

proc pick {readings args} {
    set result [trim $readings {*}$args]
    list [dict get $result code] [dict get $result flag]
}

proc code_of {readings args} {
    dict get [trim $readings {*}$args] code
}

proc from_file {name} {
    set readings [pangap::read_readings [file join $::cases $name]]
    list [dict get $readings v27] [dict get $readings v85]
}

proc swapped {readings} {
    lreverse $readings
}

proc scaled {factor} {
    lmap ratio [known::ideal] {expr {$factor*$ratio}}
}

proc ideal_with {code value} {
    set dac [known::ideal]
    lset dac $code $value
    return $dac
}

# helpers

test vt-1 {vt at 27 C} -body {pangap::vt 300.15} -match near -result 0.0258649257863
test vt-2 {vt at 85 C} -body {pangap::vt 358.15} -match near -result 0.0308629790784
test vt-3 {vt at -40 C} -body {pangap::vt 233.15} -match near -result 0.0200913125007
test vt-4 {vt refuses 0 K} -body {pangap::vt 0} -returnCodes error \
    -result {temperature 0.0 K is not above 0 K}
test vt-5 {vt refuses text} -body {pangap::vt warm} -returnCodes error \
    -result {temperature is not a number: "warm"}

test nf-1 {nf at tnom is nf0} -body {pangap::nf 27 [known::design]} -match near -result 1.018
test nf-2 {nf at 85 C} -body {pangap::nf 85 [known::design]} -match near -result 1.0268566
test nf-3 {nf at -40 C} -body {pangap::nf -40 [known::design]} -match near -result 1.0077691
test nf-4 {nf needs tnf} -body {pangap::nf 85 [dict remove [known::design] tnf]} \
    -returnCodes error -result {design has no tnf}

# known answers

foreach code {16 20 5 27} {
    test known-file-$code "case file for code $code follows the NF(T) derivation" \
        -body [format {from_file code%d.readings} $code] \
        -match microvolt -result [known::part $code]
    test known-$code "part built for code $code" \
        -body [format {pick [from_file code%d.readings]} $code] \
        -result [list $code ok]
    test known-exact-$code "exact readings for code $code reach the target slope" \
        -body [format {dict get [trim [known::part %d]] slope_error} $code] \
        -match near -result 0.0
}

test predicted-1 {result keys} -body {
    dict keys [trim [known::part 20]]
} -result {code flag slope_measured slope_predicted slope_error shift_27 shift_85 vref_27 vref_85 ratio_wanted}

test predicted-2 {predicted values at code 20} -body {
    set result [trim [known::part 20]]
    lmap key {slope_measured slope_predicted shift_27 shift_85 vref_27 vref_85 ratio_wanted} {
        dict get $result $key
    }
} -match near -result [list \
    [expr {$known::target - 4*$known::step*[known::gain]}] \
    $known::target \
    [expr {4*$known::step*[known::thermal 27.0]}] \
    [expr {4*$known::step*[known::thermal 85.0]}] \
    [expr {$known::cold + 4*$known::step*[known::thermal 27.0]}] \
    [expr {[lindex [known::part 20] 1] + 4*$known::step*[known::thermal 85.0]}] \
    [expr {4*$known::step}]]

test predicted-3 {shift at 27 C is about 2.29 mV a code} -body {
    format %.2f [expr {1e3*[dict get [trim [known::part 17]] shift_27]}]
} -result 2.29

# cases that catch a wrong law

test discriminate-1 {constant nf gives code 4 for the code 5 part} -body {
    code_of [from_file code5.readings] tnf 0.0
} -result 4
test discriminate-2 {constant nf gives code 28 for the code 27 part} -body {
    code_of [from_file code27.readings] tnf 0.0
} -result 28
test discriminate-3 {swapped readings, code 16 part} -body {
    code_of [swapped [from_file code16.readings]]
} -result 15
test discriminate-4 {swapped readings, code 20 part} -body {
    code_of [swapped [from_file code20.readings]]
} -result 11
test discriminate-5 {swapped readings, code 5 part} -body {
    code_of [swapped [from_file code5.readings]]
} -result 26
test discriminate-6 {swapped readings, code 27 part} -body {
    code_of [swapped [from_file code27.readings]]
} -result 4
test discriminate-7 {double shift law, code 20 part} -body {
    code_of [from_file code20.readings] dac [scaled 2.0]
} -result 18
test discriminate-8 {half shift law, code 20 part} -body {
    code_of [from_file code20.readings] dac [scaled 0.5]
} -result 24

# end codes

test end-1 {part needing code 35} -body {pick [known::part 35]} -result {31 high}
test end-2 {part needing code -4} -body {pick [known::part -4]} -result {0 low}
test end-3 {part needing 31.4 is within reach} -body {pick [known::part 31.4]} -result {31 ok}
test end-4 {part needing 31.6 is past reach} -body {pick [known::part 31.6]} -result {31 high}
test end-5 {part needing -0.4 is within reach} -body {pick [known::part -0.4]} -result {0 ok}
test end-6 {part needing -0.6 is past reach} -body {pick [known::part -0.6]} -result {0 low}
test end-7 {slope of 0.9 mV/K is read and flagged} -body {
    pick [list 1.0400 [expr {1.0400 + 58*0.9e-3}]]
} -result {0 low}
test end-8 {slope of -0.9 mV/K is read and flagged} -body {
    pick [list 1.0400 [expr {1.0400 - 58*0.9e-3}]]
} -result {31 high}
test end-9 {equal readings are fine} -body {pick {1.0400 1.0400}} -result {16 ok}

# nearest code, from either side

test nearest-1 {19.6 rounds up} -body {code_of [known::part 19.6]} -result 20
test nearest-2 {20.4 rounds down} -body {code_of [known::part 20.4]} -result 20
test nearest-3 {19.4 rounds down} -body {code_of [known::part 19.4]} -result 19
test nearest-4 {20.6 rounds up} -body {code_of [known::part 20.6]} -result 21
test nearest-5 {11.6 rounds up} -body {code_of [known::part 11.6]} -result 12
test nearest-6 {11.4 rounds down} -body {code_of [known::part 11.4]} -result 11

# measured dac table, where the nearest entry is not the ideal law's code

set measured [pangap::read_dac [file join $cases dac_measured.table]]
foreach {number ratio table ideal} {1 0.382 21 20  2 0.296 20 19  3 -0.382 11 12  4 -0.470 10 11} {
    test measured-$number "ln ratio $ratio picks code $table from the table" \
        -body [format {code_of [known::readings %s] dac $measured} $ratio] -result $table
    test ideal-$number "ln ratio $ratio picks code $ideal from the ideal law" \
        -body [format {code_of [known::readings %s]} $ratio] -result $ideal
}
test measured-5 {measured table read in code order} -body {
    lrange $measured 9 12
} -match near -result {-0.610 -0.523 -0.398 -0.348}

# reading errors

test reading-1 {missing argument} -body {pangap::trim_code 1.04 1.04 10} -returnCodes error \
    -result {wrong # args: should be "pangap::trim_code v27 v85 curv design"}
foreach {number value message} {
    1 abc {is not a number: "abc"}
    2 {} {is empty}
    3 {  } {is empty}
    4 NaN {is not finite: "NaN"}
    5 Inf {is not finite: "Inf"}
    6 -Inf {is not finite: "-Inf"}
    7 1e400 {is not finite: "1e400"}
    8 {1.04 1.05} {is not a number: "1.04 1.05"}
    9 0x1 {is not a decimal number: "0x1"}
    10 0X1 {is not a decimal number: "0X1"}
    11 0b1 {is not a decimal number: "0b1"}
    12 0o1 {is not a decimal number: "0o1"}
    13 -0x1 {is not a decimal number: "-0x1"}
    14 1.04e {is not a number: "1.04e"}
} {
    test garbled-v27-$number "v27 garbled: $message" \
        -body [list pangap::trim_code $value 1.04 10 [known::design]] \
        -returnCodes error -result "v27 $message"
    test garbled-v85-$number "v85 garbled: $message" \
        -body [list pangap::trim_code 1.04 $value 10 [known::design]] \
        -returnCodes error -result "v85 $message"
}
foreach {number value} {1 0.2 2 5 3 0.79 4 1.41} {
    set window "[expr {double($value)}] V is outside the plausible window 0.8 to 1.4 V"
    test physical-v27-$number "v27 of $value V" \
        -body [list pangap::trim_code $value 1.04 10 [known::design]] \
        -returnCodes error -result "v27 = $window"
    test physical-v85-$number "v85 of $value V" \
        -body [list pangap::trim_code 1.04 $value 10 [known::design]] \
        -returnCodes error -result "v85 = $window"
}
test physical-slope-1 {chord slope of 10 mV/K} -body {
    pangap::trim_code 0.81 1.39 10 [known::design]
} -returnCodes error -result {chord slope (v85 - v27)/58 K = 10.000 mV/K is beyond +/-1 mV/K}
test physical-slope-2 {chord slope of -10 mV/K} -body {
    pangap::trim_code 1.39 0.81 10 [known::design]
} -returnCodes error -result {chord slope (v85 - v27)/58 K = -10.000 mV/K is beyond +/-1 mV/K}
test physical-slope-3 {chord slope of 1.1 mV/K} -body {
    pangap::trim_code 1.0 [expr {1.0 + 58*1.1e-3}] 10 [known::design]
} -returnCodes error -result {chord slope (v85 - v27)/58 K = 1.100 mV/K is beyond +/-1 mV/K}

# design errors

foreach key {target_slope curv dac nf0 tnf tnom_c} {
    test design-key-$key "design without $key" \
        -body [list pangap::trim_code 1.04 1.04 10 [dict remove [known::design] $key]] \
        -returnCodes error -result "design has no $key"
}
test design-1 {design not a dict} -body {pangap::trim_code 1.04 1.04 10 {a b c}} \
    -returnCodes error -result {design is not a dict}
test design-2 {target slope garbled} -body {code_of {1.04 1.04} target_slope flat} \
    -returnCodes error -result {design target_slope is not a number: "flat"}
test design-3 {target slope of 2 mV/K} -body {code_of {1.04 1.04} target_slope 2e-3} \
    -returnCodes error -result {design target_slope is 2.000 mV/K, beyond +/-1 mV/K}
test design-4 {nf0 of 1.5} -body {code_of {1.04 1.04} nf0 1.5} \
    -returnCodes error -result {design nf0 is 1.5, outside 0.9 to 1.2}
test design-5 {tnf of 1.5e-2} -body {code_of {1.04 1.04} tnf 1.5e-2} \
    -returnCodes error -result {design tnf is 0.015 /K, beyond +/-1e-3 /K}
test design-6 {tnf garbled} -body {code_of {1.04 1.04} tnf NaN} \
    -returnCodes error -result {design tnf is not finite: "NaN"}

# dac table errors

test dac-1 {31 values} -body {code_of {1.04 1.04} dac [lrange [known::ideal] 0 end-1]} \
    -returnCodes error -result {dac has 31 values, needs 32}
test dac-2 {33 values} -body {code_of {1.04 1.04} dac [linsert [known::ideal] end 1.4]} \
    -returnCodes error -result {dac has 33 values, needs 32}
test dac-3 {two codes swapped} -body {
    code_of {1.04 1.04} dac [ideal_with 4 [lindex [known::ideal] 3]]
} -returnCodes error -match glob -result {dac is not increasing at code 4: * after *}
test dac-4 {falling at the top} -body {
    code_of {1.04 1.04} dac [ideal_with 31 1.0]
} -returnCodes error -match glob -result {dac is not increasing at code 31: 1.0 after *}
test dac-5 {code 16 not zero} -body {code_of {1.04 1.04} dac [ideal_with 16 0.01]} \
    -returnCodes error -result {dac at code 16 is 0.01, needs 0}
test dac-6 {garbled entry} -body {code_of {1.04 1.04} dac [ideal_with 3 x]} \
    -returnCodes error -result {dac at code 3 is not a number: "x"}
test dac-7 {table in mV instead of a ln ratio} -body {
    code_of {1.04 1.04} dac [scaled 26.3]
} -returnCodes error -match glob -result {dac at code 0 is -36.6*, beyond +/-5.0 for ln(D(c)/D(16))}
test dac-8 {empty table} -body {code_of {1.04 1.04} dac {}} \
    -returnCodes error -result {dac has 0 values, needs 32}
test dac-9 {file without code 7} -body {
    pangap::read_dac [file join $cases dac_missing_code.table]
} -returnCodes error -match glob -result {*/cases/dac_missing_code.table has no value for code 7}
test dac-10 {file with a garbled entry} -body {
    pangap::read_dac [file join $cases dac_garbled.table]
} -returnCodes error -match glob \
    -result {*/cases/dac_garbled.table line 13: value is not a number: "-0.3O48"}
test dac-11 {file not increasing} -body {
    pangap::read_dac [file join $cases dac_unsorted.table]
} -returnCodes error -result {dac is not increasing at code 10: -0.522 after -0.5}
test dac-12 {ideal file matches the ideal law} -body {
    pangap::read_dac [file join $cases dac_ideal.table]
} -match near -result [known::ideal]

# trim_curv errors

foreach {number curv message} {
    1 11 {curv 11 differs from the design's curv 10}
    2 9 {curv 9 differs from the design's curv 10}
    3 16 {curv is 16, outside 0 to 15}
    4 -1 {curv is -1, outside 0 to 15}
    5 abc {curv is not a whole number: "abc"}
    6 10.0 {curv is not a whole number: "10.0"}
    7 {} {curv is not a whole number: ""}
} {
    test curv-$number "curv $curv against design 10" \
        -body [list pangap::trim_code 1.04 1.04 $curv [known::design]] \
        -returnCodes error -result $message
}
test curv-8 {design curv of 20} -body {
    pangap::trim_code 1.04 1.04 10 [known::design curv 20]
} -returnCodes error -result {design curv is 20, outside 0 to 15}
test curv-9 {another design curv} -body {
    dict get [pangap::trim_code 1.04 1.04 11 [known::design curv 11]] code
} -result 16
test curv-10 {curv with a leading zero} -body {
    dict get [pangap::trim_code 1.04 1.04 07 [known::design curv 7]] code
} -result 16

# readings files

test file-1 {comments, blank lines and either order} -body {
    from_file comments.readings
} -result {1.04 1.039826}
test file-2 {no file} -body {from_file nofile.readings} -returnCodes error -match glob \
    -result {cannot read readings file */cases/nofile.readings: couldn't open*}
test file-3 {missing v85} -body {from_file missing_v85.readings} -returnCodes error -match glob \
    -result {*/cases/missing_v85.readings has no v85 reading}
test file-4 {text value} -body {from_file garbled_text.readings} -returnCodes error -match glob \
    -result {*/cases/garbled_text.readings line 2: v85 is not a number: "high"}
test file-5 {empty value} -body {from_file garbled_empty.readings} -returnCodes error -match glob \
    -result {*/cases/garbled_empty.readings line 1: needs a name and one value, got "v27"}
test file-6 {NaN value} -body {from_file garbled_nan.readings} -returnCodes error -match glob \
    -result {*/cases/garbled_nan.readings line 1: v27 is not finite: "NaN"}
test file-7 {second v27} -body {from_file duplicate.readings} -returnCodes error -match glob \
    -result {*/cases/duplicate.readings line 2: second v27 reading}
test file-8 {unknown name} -body {from_file unknown.readings} -returnCodes error -match glob \
    -result {*/cases/unknown.readings line 2: unknown reading "v58"}
test file-10 {hexadecimal value} -body {from_file hex.readings} -returnCodes error -match glob \
    -result {*/cases/hex.readings line 2: v85 is not a decimal number: "0x1"}
test file-11 {decimal forms} -body {
    list [pangap::trim::number r 1.043] [pangap::trim::number r +1.043] [pangap::trim::number r 1043e-3] \
        [pangap::trim::number r .5] [pangap::trim::number r 1.] [pangap::trim::number r 01.043]
} -result {1.043 1.043 1.043 0.5 1.0 1.043}
test file-9 {unit after the value} -body {from_file extra_field.readings} -returnCodes error -match glob \
    -result {*/cases/extra_field.readings line 1: needs a name and one value, got "v27 1.040000 V"}

cleanupTests
