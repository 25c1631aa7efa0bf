set root [pwd]
lappend auto_path [file join $root tcl]
package require pangap::trim
package require pangap::bench
package require pangap::model
source [file join $root tcl design.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc checked {script} {
    if {[catch {uplevel 1 $script} result]} {
        fail $result
    }
    return $result
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
set header [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
set curv [dict get $pangap::design curv]
set tnom 27
set fit_temperatures {-40 27 85}
set sweep_temperatures {-40 85 5}
set between_temperatures {-25 70 15}
set between_codes [list 0 $curv 10 $curv 21 $curv 31 $curv 16 [expr {$curv - 1}] 16 [expr {$curv + 1}]]
set end_codes {0 31}

proc tag {args} {
    return [string map {- m} [join $args _]]
}

proc show {name expression} {
    return [list "let $name = $expression" "print $name"]
}

proc path {name} {
    global folder
    return [file join $folder $name]
}

# diode runs: vbe1 and its current at the fit points and at every slope code
set control {}
set wanted {}
set points {}
foreach celsius $fit_temperatures {
    lappend control "set temp = $celsius"
    foreach {code trim} [list 0 $curv 31 $curv 16 0 16 15 16 $curv] {
        set name [tag $celsius $code $trim]
        lappend control "alter vslope dc = $code" "alter vcurv dc = $trim" "op" \
            {*}[show vbe_$name v(vbe)] {*}[show i1_$name -@q.xvbe1.xq1.qnpn13g2\[ie\]]
        lappend wanted vbe_$name i1_$name
        lappend points $celsius $code $trim
    }
}
lappend control "set temp = $tnom" "alter vcurv dc = $curv"
for {set code 0} {$code < 32} {incr code} {
    lappend control "alter vslope dc = $code" "op" \
        {*}[show vbe_$code v(vbe)] {*}[show i1_$code -@q.xvbe1.xq1.qnpn13g2\[ie\]]
    lappend wanted vbe_$code i1_$code
}
set diode_wanted $wanted
pangap::model::block_deck [path diode.sp] $header $curv 0 $control

# stack runs: each stage at the fit points, fed from a copy of vbe; then noise, the capacitance on vbe,
# output resistance and ready_n
set control {}
set wanted {}
foreach celsius $fit_temperatures {
    set name [tag $celsius]
    lappend control "set temp = $celsius" "op" {*}[show in_$name v(vbe)]
    lappend wanted in_$name
    for {set stage 1} {$stage <= 4} {incr stage} {
        lappend control {*}[show k${stage}_$name v(k$stage)] {*}[show out${stage}_$name v(out$stage)]
        lappend wanted k${stage}_$name out${stage}_$name
    }
}

# the stack alone sees a quiet source at the level of vbe
lappend control "set temp = $tnom" "op" \
    {*}[show idd -i(vsupply)] {*}[show i1_noise -@q.xvbe1.xq1.qnpn13g2\[ie\]] \
    {*}[show out4_unloaded v(out4)] {*}[show ready_n v(ready_n)] {*}[show pullup v(pullup)] \
    "let level = v(vbe)" \
    "alter ecopy gain = 0" "alter vin dc = \$&level" \
    "noise v(vbe) vsupply dec 1 10 100k" "setplot previous" \
    {*}[show vbe_noise_low onoise_spectrum\[0\]] \
    {*}[show vbe_noise_high onoise_spectrum\[length(onoise_spectrum)-1\]] \
    "alter iprobe acmag = 1" "ac lin 1 100k 100k" \
    {*}[show cvbe imag(1/v(vbe))/(2*pi*100k)] "alter iprobe acmag = 0" \
    "noise v(out4) vin dec 1 10 100k" "setplot previous" \
    {*}[show stack_noise_low onoise_spectrum\[0\]] \
    {*}[show stack_noise_high onoise_spectrum\[length(onoise_spectrum)-1\]] \
    "alter iload dc = 1u" "op" {*}[show out4_loaded v(out4)]
lappend wanted idd i1_noise out4_unloaded ready_n pullup vbe_noise_low vbe_noise_high cvbe \
    stack_noise_low stack_noise_high out4_loaded
pangap::model::block_deck [path stack.sp] $header $curv 1 $control

# transistors between the fit points, beside the other runs
set between_control {}
foreach {between trim} $between_codes {
    lappend between_control "alterparam slope=$between" "alterparam curv=$trim" "reset" \
        "dc temp $between_temperatures" "wrdata [path transistor_[tag $between $trim].txt] v(vref)"
}
pangap::bench::deck [path between.sp] "pangap model between" $header [join $between_control \n]

set between_run [checked {pangap::bench::start [path between.sp]}]
set stack_run [checked {pangap::bench::start [path stack.sp]}]
set diode [checked {pangap::bench::run [path diode.sp] $diode_wanted}]

# transistors at the trimmed code
pangap::bench::deck [path readings.sp] "pangap model readings" $header [join [list \
    "set numdgt = 12" "alterparam curv=$curv" "reset" \
    "set temp = 27" "op" {*}[show v27 v(vref)] \
    "set temp = 85" "op" {*}[show v85 v(vref)]] \n]
set readings [checked {pangap::bench::run [path readings.sp] {v27 v85}}]
set procedure [checked {pangap::trim_code [dict get $readings v27] [dict get $readings v85] $curv $pangap::design}]
set trimmed_code [dict get $procedure code]

set trimmed_control [list "set numdgt = 12" "alterparam slope=$trimmed_code" "alterparam curv=$curv" "reset" \
    "dc temp $sweep_temperatures" "wrdata [path transistor_trimmed.txt] v(vref)" \
    "set temp = $tnom" "op" {*}[show vref_op v(vref)] \
    "noise v(vref) vsupply dec 1 10 100k" "setplot previous" \
    {*}[show noise_low onoise_spectrum\[0\]] \
    {*}[show noise_high onoise_spectrum\[length(onoise_spectrum)-1\]]]
set trimmed_wanted {vref_op noise_low noise_high}

# noise at the end codes, where the vbe1 current is furthest from the fit
foreach end_code $end_codes {
    lappend trimmed_control "alterparam slope=$end_code" "alterparam curv=$curv" "reset" \
        "set temp = $tnom" "op" "noise v(vref) vsupply dec 1 10 100k" "setplot previous" \
        {*}[show noise_code$end_code onoise_spectrum\[length(onoise_spectrum)-1\]]
    lappend trimmed_wanted noise_code$end_code
}
pangap::bench::deck [path trimmed.sp] "pangap model trimmed" $header [join $trimmed_control \n]
set trimmed [checked {pangap::bench::run [path trimmed.sp] $trimmed_wanted}]

set stack [checked {pangap::bench::finish $stack_run $wanted}]
checked {pangap::bench::finish $between_run {}}

# fit
proc diode {key} {
    global diode
    return [dict get $diode $key]
}

proc stack {key} {
    global stack
    return [dict get $stack $key]
}

set emission {}
set saturation {}
foreach celsius $fit_temperatures {
    set currents {}
    set voltages {}
    foreach {code trim} [list 0 $curv 31 $curv 16 $curv] {
        lappend currents [diode i1_[tag $celsius $code $trim]]
        lappend voltages [diode vbe_[tag $celsius $code $trim]]
    }
    lappend emission [checked {pangap::model::emission $celsius $currents $voltages}]
}
lassign [checked {pangap::model::emission_law $fit_temperatures $emission $tnom}] nf0 tnf
foreach {celsius code trim} $points {
    lappend saturation $celsius [diode i1_[tag $celsius $code $trim]] [diode vbe_[tag $celsius $code $trim]]
}
lassign [checked {pangap::model::saturation_law $saturation $nf0 $tnf $tnom}] is0 xti eg

# mix currents at code 16: curv 0 is the ptat share alone, curv 15 adds 15/32 of the iptat share
set ptat {}
set iptat {}
foreach celsius $fit_temperatures {
    set alone [diode i1_[tag $celsius 16 0]]
    set mixed [diode i1_[tag $celsius 16 15]]
    lappend ptat $celsius $alone
    lappend iptat $celsius [expr {(32.0*$mixed - 17.0*$alone)/15.0}]
}
lassign [checked {pangap::model::quadratic $ptat $tnom}] ip0 ip1 ip2
lassign [checked {pangap::model::quadratic $iptat $tnom}] iq0 iq1 iq2

# slope dac weights from the single-bit codes
set weights {}
foreach bit {0 1 2 3 4} {
    lappend weights [expr {log([diode i1_[expr {2**$bit}]]/[diode i1_0])}]
}

# stages, out - k, and the buffers' offsets, k - in
set stages {}
set offsets {}
foreach celsius $fit_temperatures {
    set input [stack in_[tag $celsius]]
    set offset 0.0
    for {set stage 1} {$stage <= 4} {incr stage} {
        set k [stack k${stage}_[tag $celsius]]
        set out [stack out${stage}_[tag $celsius]]
        dict lappend stages $stage $celsius [expr {$out - $k}]
        set offset [expr {$offset + $k - $input}]
        set input $out
    }
    lappend offsets $offset
}
set vos [expr {[tcl::mathop::+ {*}$offsets]/[llength $offsets]}]

lassign [checked {pangap::model::noise_split 10 [stack vbe_noise_low] 1e5 [stack vbe_noise_high]}] nw_vbe nf_vbe

# the model shapes nw_vbe by the diode's conductance and cvbe, so take the level below that pole
set cvbe [stack cvbe]
if {$cvbe <= 0.0} {
    fail "the capacitance on vbe is $cvbe F"
}
set gvbe [expr {[stack i1_noise]/($nf0*[pangap::model::thermal $tnom])}]
set nw_vbe [expr {$nw_vbe*hypot(1.0, 2*acos(-1)*1e5*$cvbe/$gvbe)}]
lassign [checked {pangap::model::noise_split 10 [stack stack_noise_low] 1e5 [stack stack_noise_high]}] nw_stack nf_stack
set rout [expr {([stack out4_unloaded] - [stack out4_loaded])/1e-6}]

# ready_n against its 100 k pull-up
set vlogic [stack pullup]
if {[stack ready_n] > 0.5*$vlogic} {
    fail "ready_n is [stack ready_n] V with enable high at $tnom C, not pulled low"
}
set ron [expr {max(1.0, 100e3*[stack ready_n]/($vlogic - [stack ready_n]))}]

set parameters [dict create tnom $tnom nf0 $nf0 tnf $tnf is0 $is0 xti $xti eg $eg \
    ip0 $ip0 ip1 $ip1 ip2 $ip2 iq0 $iq0 iq1 $iq1 iq2 $iq2 ref_code 16]
foreach bit {0 1 2 3 4} weight $weights {
    dict set parameters w$bit $weight
}
for {set stage 1} {$stage <= 4} {incr stage} {
    lassign [checked {pangap::model::quadratic [dict get $stages $stage] $tnom}] a b c
    dict set parameters a$stage $a
    dict set parameters b$stage $b
    dict set parameters c$stage $c
}
dict set parameters vos $vos
dict set parameters rout $rout
dict set parameters nw_stack $nw_stack
dict set parameters nf_stack $nf_stack
dict set parameters nw_vbe $nw_vbe
dict set parameters nf_vbe $nf_vbe
dict set parameters i1n [stack i1_noise]
dict set parameters tn $tnom
dict set parameters cvbe $cvbe
dict set parameters idd [stack idd]
dict set parameters ron $ron

set file [open [path model.params] w]
dict for {name value} $parameters {
    puts $file "$name $value"
}
close $file

# the model on the same codes and temperatures
set osdi [path pangap.osdi]
if {[catch {exec openvaf [file join $root models pangap.va] -o $osdi 2>@1} message]} {
    fail "openvaf failed: $message"
}

set model_control [list "alterparam slope=$trimmed_code" "alterparam curv=$curv" "reset" \
    "dc temp $sweep_temperatures" "wrdata [path model_trimmed.txt] v(vref)" \
    "set temp = $tnom" "noise v(vref) vsupply dec 1 10 100k" "setplot previous" \
    {*}[show noise_low onoise_spectrum\[0\]] \
    {*}[show noise_high onoise_spectrum\[length(onoise_spectrum)-1\]]]
set model_wanted {noise_low noise_high}
foreach end_code $end_codes {
    lappend model_control "alterparam slope=$end_code" "alterparam curv=$curv" "reset" \
        "set temp = $tnom" "noise v(vref) vsupply dec 1 10 100k" "setplot previous" \
        {*}[show noise_code$end_code onoise_spectrum\[length(onoise_spectrum)-1\]]
    lappend model_wanted noise_code$end_code
}
foreach {between trim} $between_codes {
    lappend model_control "alterparam slope=$between" "alterparam curv=$trim" "reset" \
        "dc temp $between_temperatures" "wrdata [path model_[tag $between $trim].txt] v(vref)"
}
for {set table_code 0} {$table_code < 32} {incr table_code} {
    lappend model_control "alterparam slope=$table_code" "alterparam curv=$curv" "reset" \
        "set temp = $tnom" "op" {*}[show dac_$table_code v(vref)]
    lappend model_wanted dac_$table_code
}
lappend model_control "alterparam slope=$trimmed_code" "reset" "set temp = $tnom" \
    "op" {*}[show unloaded v(vref)] {*}[show ready_n v(ready_n)] \
    "alter iload dc = 1u" "op" {*}[show loaded v(vref)] \
    "alter iload dc = 0" "alter venable dc = 0" "op" \
    {*}[show idd_off -i(vsupply)] {*}[show vref_off v(vref)] {*}[show ready_n_off v(ready_n)]
lappend model_wanted unloaded ready_n loaded idd_off vref_off ready_n_off
pangap::model::model_deck [path model.sp] [list ".include $env(SIGNOFF_HEADER)"] $osdi $parameters $model_control
set model [checked {pangap::bench::run [path model.sp] $model_wanted}]

# comparison
set transistor_curve [checked {pangap::model::read_curve [path transistor_trimmed.txt]}]
set model_curve [checked {pangap::model::read_curve [path model_trimmed.txt]}]
lassign [checked {pangap::model::worst_difference $model_curve $transistor_curve}] error error_at

set between_error 0.0
set between_at {}
foreach {between trim} $between_codes {
    set name [tag $between $trim]
    set first [checked {pangap::model::read_curve [path model_$name.txt]}]
    set second [checked {pangap::model::read_curve [path transistor_$name.txt]}]
    lassign [checked {pangap::model::worst_difference $first $second}] difference where
    if {$difference > $between_error} {
        set between_error $difference
        set between_at "slope $between curv $trim at $where C"
    }
}

set table {}
set file [open [path dac_table.txt] w]
puts $file "# code, vbe1 of the block run and vref of the model at $tnom C, curv $curv"
for {set table_code 0} {$table_code < 32} {incr table_code} {
    lappend table [dict get $model dac_$table_code]
    puts $file "$table_code [diode vbe_$table_code] [dict get $model dac_$table_code]"
}
close $file
set dac_steps [checked {pangap::model::steps $table}]

set noise_model [dict get $model noise_high]
set noise_transistor [dict get $trimmed noise_high]
set model_rout [expr {([dict get $model unloaded] - [dict get $model loaded])/1e-6}]

puts "code = $trimmed_code"
puts [format "vref_err_mv = %.4f" [expr {$error*1e3}]]
puts [format "vref_err_at_c = %.1f" $error_at]
puts [format "between_err_mv = %.4f" [expr {$between_error*1e3}]]
puts "# largest difference between the fit points: $between_at"
puts [format "noise_model_nv = %.3f" [expr {$noise_model*1e9}]]
puts [format "noise_transistor_nv = %.3f" [expr {$noise_transistor*1e9}]]
puts [format "noise_err_pct = %.2f" [expr {[checked {pangap::model::relative_difference $noise_model $noise_transistor}]*100}]]
foreach end_code $end_codes {
    set end_model [dict get $model noise_code$end_code]
    set end_transistor [dict get $trimmed noise_code$end_code]
    set end_error [checked {pangap::model::relative_difference $end_model $end_transistor}]
    puts [format "noise_code${end_code}_model_nv = %.3f" [expr {$end_model*1e9}]]
    puts [format "noise_code${end_code}_transistor_nv = %.3f" [expr {$end_transistor*1e9}]]
    puts [format "noise_code${end_code}_err_pct = %.2f" [expr {$end_error*100}]]
}
puts [format "noise_10hz_model_nv = %.1f" [expr {[dict get $model noise_low]*1e9}]]
puts [format "noise_10hz_transistor_nv = %.1f" [expr {[dict get $trimmed noise_low]*1e9}]]
puts [format "rout_model_kohm = %.3f" [expr {$model_rout*1e-3}]]
puts [format "rout_block_kohm = %.3f" [expr {$rout*1e-3}]]
puts [format "ready_n_low_model_mv = %.3f" [expr {[dict get $model ready_n]*1e3}]]
puts [format "ready_n_low_block_mv = %.3f" [expr {[stack ready_n]*1e3}]]
puts [format "ready_n_off_model_v = %.4f" [dict get $model ready_n_off]]
puts [format "vref_off_model_mv = %.4f" [expr {[dict get $model vref_off]*1e3}]]
puts [format "idd_off_model_na = %.3f" [expr {[dict get $model idd_off]*1e9}]]
puts [format "dac_step_max_mv = %.4f" [expr {[pangap::model::largest $dac_steps]*1e3}]]
puts [format "dac_step_min_mv = %.4f" [expr {[pangap::model::smallest $dac_steps]*1e3}]]
puts [format "nf0 = %.5f" $nf0]
puts [format "tnf_ppm = %.1f" [expr {$tnf*1e6}]]
puts [format "xti = %.4f" $xti]
puts [format "eg_v = %.5f" $eg]
