package require Tcl 8.6
package require pangap::trim
package require pangap::bench
package provide pangap::model 1.0

namespace eval pangap::model {
    namespace import ::pangap::bench::number
    variable zero_celsius 273.15
}

# checked numbers

proc pangap::model::numbers {name values} {
    set checked {}
    foreach value $values {
        lappend checked [number $name $value]
    }
    return $checked
}

# simulator output

# a curve written by wrdata: one point a line, the scale then the value
proc pangap::model::read_curve {path} {
    if {[catch {open $path r} channel]} {
        throw {PANGAP MODEL} "cannot read curve $path: $channel"
    }
    set text [read $channel]
    close $channel

    set points {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            throw {PANGAP MODEL} "$path line $line_number: needs two columns, got \"[string trim $line]\""
        }
        lassign $fields x y
        lappend points [number "$path line $line_number" $x] [number "$path line $line_number" $y]
    }
    if {[llength $points] == 0} {
        throw {PANGAP MODEL} "curve $path is empty"
    }
    return $points
}

# the value of a curve at each of the given scale points
proc pangap::model::pick {points wanted {tolerance 1e-6}} {
    set values {}
    foreach target $wanted {
        set found 0
        foreach {x y} $points {
            if {abs($x - $target) <= $tolerance} {
                lappend values $y
                set found 1
                break
            }
        }
        if {!$found} {
            throw {PANGAP MODEL} "the curve has no point at $target"
        }
    }
    return $values
}

# largest absolute difference of two curves over the same scale points
proc pangap::model::worst_difference {first second {tolerance 1e-6}} {
    if {[llength $first] != [llength $second]} {
        throw {PANGAP MODEL} "the curves have [expr {[llength $first]/2}] and [expr {[llength $second]/2}] points"
    }
    if {[llength $first] == 0} {
        throw {PANGAP MODEL} "the curves are empty"
    }
    set worst -1.0
    set where {}
    foreach {x1 y1} $first {x2 y2} $second {
        if {abs($x1 - $x2) > $tolerance} {
            throw {PANGAP MODEL} "the curves differ in scale: $x1 against $x2"
        }
        set difference [expr {abs($y1 - $y2)}]
        if {$difference > $worst} {
            set worst $difference
            set where $x1
        }
    }
    return [list $worst $where]
}

# neighbouring differences of a table
proc pangap::model::steps {values} {
    set values [numbers "table value" $values]
    if {[llength $values] < 2} {
        throw {PANGAP MODEL} "a table needs two values or more"
    }
    set result {}
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        lappend result [expr {$next - $previous}]
    }
    return $result
}

proc pangap::model::largest {values} {
    set values [numbers value $values]
    if {[llength $values] == 0} {
        throw {PANGAP MODEL} "no values"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc pangap::model::smallest {values} {
    set values [numbers value $values]
    if {[llength $values] == 0} {
        throw {PANGAP MODEL} "no values"
    }
    return [tcl::mathfunc::min {*}$values]
}

# difference of a value from its reference, as a share of the reference
proc pangap::model::relative_difference {value reference} {
    set value [number value $value]
    set reference [number reference $reference]
    if {$reference <= 0.0} {
        throw {PANGAP MODEL} "reference $reference is not positive"
    }
    return [expr {abs($value/$reference - 1.0)}]
}

# fits

# a + b*(t - center) + c*(t - center)^2 through three points
proc pangap::model::quadratic {points center} {
    if {[llength $points] != 6} {
        throw {PANGAP MODEL} "a quadratic needs three points"
    }
    lassign [numbers "point" $points] t1 y1 t2 y2 t3 y3
    if {$t1 == $t2 || $t2 == $t3 || $t1 == $t3} {
        throw {PANGAP MODEL} "a quadratic needs three distinct temperatures"
    }
    set u1 [expr {$t1 - $center}]
    set u2 [expr {$t2 - $center}]
    set u3 [expr {$t3 - $center}]
    lassign [solve [list \
        [list 1.0 $u1 [expr {$u1*$u1}]] \
        [list 1.0 $u2 [expr {$u2*$u2}]] \
        [list 1.0 $u3 [expr {$u3*$u3}]]] [list $y1 $y2 $y3]] a b c
    return [list $a $b $c]
}

# least squares line y = slope*x + intercept
proc pangap::model::line {xs ys} {
    set xs [numbers x $xs]
    set ys [numbers y $ys]
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        throw {PANGAP MODEL} "a line needs two points or more, with as many x as y"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs]/$count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys]/$count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x)**2}]
        set sxy [expr {$sxy + ($x - $mean_x)*($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        throw {PANGAP MODEL} "a line needs two distinct x"
    }
    set slope [expr {$sxy/$sxx}]
    return [list $slope [expr {$mean_y - $slope*$mean_x}]]
}

# gaussian elimination with partial pivoting
proc pangap::model::solve {matrix vector} {
    set size [llength $vector]
    set rows {}
    foreach row $matrix value $vector {
        lappend rows [concat $row [list $value]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-300} {
            throw {PANGAP MODEL} "the fit is singular"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column]/[lindex $rows $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset rows $row $k [expr {[lindex $rows $row $k] - $factor*[lindex $rows $column $k]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $rows $row $k]*[lindex $result $k]}]
        }
        lset result $row [expr {$sum/[lindex $rows $row $row]}]
    }
    return $result
}

proc pangap::model::thermal {celsius} {
    variable zero_celsius
    return [pangap::vt [expr {$celsius + $zero_celsius}]]
}

# emission coefficient at one temperature from vbe against ln(i)
proc pangap::model::emission {celsius currents voltages} {
    foreach current $currents {
        if {[number current $current] <= 0.0} {
            throw {PANGAP MODEL} "diode current $current is not positive"
        }
    }
    set logs [lmap current $currents {expr {log($current)}}]
    lassign [line $logs $voltages] slope
    return [expr {$slope/[thermal $celsius]}]
}

# nf0 and tnf of NF(T) = nf0*(1 + tnf*(T - tnom)) from emission coefficients
proc pangap::model::emission_law {celsius coefficients tnom} {
    set shifted [lmap t [numbers temperature $celsius] {expr {$t - $tnom}}]
    lassign [line $shifted $coefficients] slope nf0
    return [list $nf0 [expr {$slope/$nf0}]]
}

# is0, xti and eg of IS(T) = is0*(T/T0)^xti*exp(eg*(T/T0 - 1)/(NF(T)*VT))
# by least squares on ln IS = ln I - VBE/(NF*VT); points are {celsius current vbe}
proc pangap::model::saturation_law {points nf0 tnf tnom} {
    variable zero_celsius
    set kelvin0 [expr {$tnom + $zero_celsius}]
    set normal [lrepeat 3 [lrepeat 3 0.0]]
    set right [lrepeat 3 0.0]
    set count 0
    foreach {celsius current vbe} $points {
        set celsius [number temperature $celsius]
        set current [number current $current]
        set vbe [number vbe $vbe]
        if {$current <= 0.0} {
            throw {PANGAP MODEL} "diode current $current is not positive"
        }
        set ratio [expr {($celsius + $zero_celsius)/$kelvin0}]
        set nfvt [expr {$nf0*(1.0 + $tnf*($celsius - $tnom))*[thermal $celsius]}]
        set row [list 1.0 [expr {log($ratio)}] [expr {($ratio - 1.0)/$nfvt}]]
        set target [expr {log($current) - $vbe/$nfvt}]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i]*[lindex $row $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $row $i]*$target}]
        }
        incr count
    }
    if {$count < 3} {
        throw {PANGAP MODEL} "the saturation law needs three points or more"
    }
    lassign [solve $normal $right] log_is0 xti eg
    return [list [expr {exp($log_is0)}] $xti $eg]
}

# white density and flicker density at 1 Hz, both in V/rtHz, from densities at two frequencies
proc pangap::model::noise_split {low_hz low_density high_hz high_density} {
    lassign [numbers noise [list $low_hz $low_density $high_hz $high_density]] f1 n1 f2 n2
    if {$f1 <= 0.0 || $f2 <= $f1} {
        throw {PANGAP MODEL} "noise frequencies $f1 and $f2 must be positive and rising"
    }
    set flicker [expr {($n1*$n1 - $n2*$n2)/(1.0/$f1 - 1.0/$f2)}]
    if {$flicker < 0.0} {
        set flicker 0.0
    }
    set white [expr {$n2*$n2 - $flicker/$f2}]
    if {$white < 0.0} {
        throw {PANGAP MODEL} "noise densities $n1 at $f1 Hz and $n2 at $f2 Hz leave no white part"
    }
    return [list [expr {sqrt($white)}] [expr {sqrt($flicker)}]]
}

# decks

namespace eval pangap::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# logic pins from vlogic: trim pins from two code sources through 1 k, so alter can step the codes,
# enable high through 1 k and ready_n pulled up through 100 k
proc pangap::model::pin_lines {} {
    set lines [list "vslope slope 0 16" "vcurv curv 0 {curv}"]
    foreach {pin source bits} {trim_slope slope 5 trim_curv curv 4} {
        for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
            set low [expr {2**$bit}]
            set high [expr {2**($bit + 1)}]
            lappend lines "b${pin}_$bit ${pin}_${bit}_drive 0 v = {vlogic}*(floor((v($source) + 0.5)/$low) - 2*floor((v($source) + 0.5)/$high))"
            lappend lines "r${pin}_$bit ${pin}_$bit ${pin}_${bit}_drive 1k"
        }
    }
    return [concat $lines [logic_lines]]
}

proc pangap::model::logic_lines {} {
    return [list "venable enable_drive 0 {vlogic}" "renable enable enable_drive 1k" \
        "vpullup pullup 0 {vlogic}" "rpullup ready_n pullup 100k"]
}

# bias cells and vbe1 as in pangap_core; with stack, the four stages fed from a copy of vbe
proc pangap::model::block_deck {path header curv stack control} {
    variable root
    set out [open $path w]
    puts $out "pangap model blocks"
    puts $out [join $header \n]
    puts $out ".include [file join $root benches options.spice]"
    puts $out ".include [file join $root benches shunt.spice]"
    puts $out ".param curv=$curv"
    puts $out "vsupply vdd 0 {vdd} ac 0"
    puts $out [join [pin_lines] \n]
    set vref [expr {$stack ? "out4" : "vref"}]
    puts $out "xptat vdd 0 vbp vbpc vbn vbnc vbps vbp preset_n vbr pd pd_n pangap_ptat"
    puts $out "xiptat vdd 0 vbp vbq vbqc vbq pd_n pangap_iptat"
    puts $out "xvbe1 vdd 0 vbp vbpc vbq vbqc trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0"
    puts $out "+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 vbe vbr preset_n enable ready_n $vref pd pd_n pangap_vbe1"
    puts $out "cwire_vbp vbp 0 20f\ncwire_vbps vbps 0 40f\ncwire_vbpc vbpc 0 50f\ncwire_vbq vbq 0 30f"
    puts $out "cwire_vbqc vbqc 0 30f\ncwire_vbr vbr 0 20f\ncwire_preset_n preset_n 0 20f\ncwire_vbe vbe 0 15f"
    puts $out "iprobe 0 vbe dc 0 ac 0"
    if {$stack} {
        puts $out "ecopy copy 0 vbe 0 1"
        puts $out "vin in copy 0 ac 0"
        puts $out "xstage1 vdd 0 vbps vbpc in out1 k1 k1 pangap_dvbe"
        puts $out "xstage2 vdd 0 vbps vbpc out1 out2 k2 k2 pangap_dvbe"
        puts $out "xstage3 vdd 0 vbps vbpc out2 out3 k3 k3 pangap_dvbe"
        puts $out "xstage4 vdd 0 vbps vbpc out3 out4 k4 k4 pangap_dvbe"
        puts $out "iload out4 0 0"
    }
    puts $out "c$vref $vref 0 2p"
    puts $out ".control\nset numdgt = 12\n[join $control \n]\n.endc\n.end"
    close $out
}

# the verilog-a model with every logic pin from vlogic, trim pins through 1 k
proc pangap::model::model_deck {path header osdi parameters control} {
    variable root
    set out [open $path w]
    puts $out "pangap model"
    puts $out [join $header \n]
    puts $out ".include [file join $root benches options.spice]"
    puts $out ".param slope=16 curv=12"
    puts $out "vsupply vdd 0 {vdd} ac 0"
    foreach {pin code bits} {trim_slope slope 5 trim_curv curv 4} {
        for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
            set low [expr {2**$bit}]
            set high [expr {2**($bit + 1)}]
            puts $out "v${pin}_$bit ${pin}_${bit}_drive 0 {vlogic*(floor($code/$low) - 2*floor($code/$high))}"
            puts $out "r${pin}_$bit ${pin}_$bit ${pin}_${bit}_drive 1k"
        }
    }
    puts $out [join [logic_lines] \n]
    puts $out "ndut vdd 0 vref trim_slope_4 trim_slope_3 trim_slope_2 trim_slope_1 trim_slope_0"
    puts $out "+ trim_curv_3 trim_curv_2 trim_curv_1 trim_curv_0 enable ready_n pangap_fit"
    puts $out "iload vref 0 0\ncload vref 0 2p"
    set line ".model pangap_fit pangap"
    dict for {name value} $parameters {
        append line "\n+ $name=$value"
    }
    puts $out $line
    puts $out ".control\npre_osdi $osdi\nset numdgt = 12\n[join $control \n]\n.endc\n.end"
    close $out
}
