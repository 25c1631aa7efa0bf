package require Tcl 8.6
package provide pangap::reduce 1.0

# Magic's netlist of a drawn cell, reduced for simulation: every unit of a split device is one
# instance and every segment of a long resistor another, which makes the whole circuit three
# times slower than its schematic. The reduction is exact at DC and keeps all wiring capacitance:
#   dummies with all four terminals on one net go;
#   resistor segments in series through a net that nothing else touches become one resistor,
#   and that net's capacitance goes to the two ends, shared in proportion to the resistance;
#   transistors or resistors in parallel (same kind, nets, w and l) become one instance with m units,
#   whose junction areas are the units' mean. The kit scales the threshold and mobility draws with
#   m w l, as for m units, but draws one 3 nm w and l offset for all m, which overstates that part;
#   each merged device takes the name of the one schematic device with its kind, nets and size,
#   so benches probe it as in the schematic.

namespace eval pangap::reduce {
    variable mos {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable res {rppd rhigh rsil}
    variable mim {cap_cmim}
    # relative size within which a merged device takes a schematic name
    variable tolerance 0.02
}

proc pangap::reduce::value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number unit]} {
        error "not a number: $text"
    }
    if {$unit eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

# elements of one subcircuit: header, ports, and a list of dicts with name, nodes, model, params, kind
proc pangap::reduce::parse {text} {
    variable mos
    variable res
    variable mim
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set name ""
    set ports {}
    set elements {}
    set ended 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$ended} {
            if {$first eq ".subckt"} {
                error "more than one subcircuit"
            }
            error "text after .ends: $line"
        }
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                error "more than one subcircuit"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {$first eq ".ends"} {
            set ended 1
            continue
        }
        if {[string match .* $first]} {
            error "unexpected line: $line"
        }
        if {$name eq ""} {
            error "element before .subckt: $line"
        }
        set params {}
        set rest {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key val]} {
                dict set params [string tolower $key] $val
            } else {
                lappend rest $word
            }
        }
        set prefix [string index $first 0]
        if {$prefix eq "x"} {
            set model [string tolower [lindex $rest end]]
            set nodes [lrange $rest 0 end-1]
            if {$model in $mos} {
                set kind mos
                set count 4
            } elseif {$model in $res} {
                set kind res
                set count 3
            } elseif {$model in $mim} {
                set kind mim
                set count 2
            } else {
                set kind other
                set count [llength $nodes]
            }
            if {[llength $nodes] != $count} {
                error "[lindex $words 0]: $model has [llength $nodes] nodes, not $count"
            }
        } elseif {$prefix eq "c" && [llength $rest] == 3 && [dict size $params] == 0} {
            set kind wire
            set model ""
            set nodes [lrange $rest 0 1]
            dict set params value [value [lindex $rest 2]]
        } else {
            set kind other
            set model ""
            set nodes {}
        }
        lappend elements [dict create name [lindex $words 0] kind $kind model $model \
            nodes $nodes params $params line $line]
    }
    if {$name eq ""} {
        error "no subcircuit"
    }
    return [list $name $ports $elements]
}

proc pangap::reduce::param {element key {default 1}} {
    set params [dict get $element params]
    if {[dict exists $params $key]} {
        return [value [dict get $params $key]]
    }
    return $default
}

# series segments: nets with two resistor ends of one kind, width and body, and nothing else
proc pangap::reduce::series {ports elements weightsVar} {
    upvar $weightsVar weights
    while 1 {
        set uses {}
        set index 0
        foreach element $elements {
            set kind [dict get $element kind]
            set nodes [dict get $element nodes]
            if {$kind eq "res"} {
                set nodes [lrange $nodes 0 1]
            }
            if {$kind ne "wire"} {
                foreach node $nodes {
                    dict lappend uses $node [list $index $kind]
                }
            }
            incr index
        }
        set merged 0
        dict for {node list} $uses {
            if {$node in $ports || [llength $list] != 2} continue
            lassign $list first second
            lassign $first i kind_i
            lassign $second j kind_j
            if {$kind_i ne "res" || $kind_j ne "res" || $i == $j} continue
            set a [lindex $elements $i]
            set b [lindex $elements $j]
            if {[dict get $a model] ne [dict get $b model]} continue
            if {[lindex [dict get $a nodes] 2] ne [lindex [dict get $b nodes] 2]} continue
            if {abs([param $a w] - [param $b w]) > 1e-9 * [param $a w]} continue
            if {[param $a m] != 1 || [param $b m] != 1} continue
            set end_a [lindex [lsearch -all -inline -not -exact [lrange [dict get $a nodes] 0 1] $node] 0]
            set end_b [lindex [lsearch -all -inline -not -exact [lrange [dict get $b nodes] 0 1] $node] 0]
            if {$end_a eq "" || $end_b eq ""} continue
            set l_a [param $a l]
            set l_b [param $b l]
            # the removed net sits l_a from end_a: its capacitance goes to the nearer end
            dict set weights $node [dict create $end_a [expr {$l_b / ($l_a + $l_b)}] \
                $end_b [expr {$l_a / ($l_a + $l_b)}]]
            dict set a nodes [list $end_a $end_b [lindex [dict get $a nodes] 2]]
            dict set a params l [format %.6gu [expr {($l_a + $l_b) * 1e6}]]
            dict set a line ""
            lset elements $i $a
            set elements [lreplace $elements $j $j]
            set merged 1
            break
        }
        if {!$merged} {
            return $elements
        }
    }
}

# a removed net's share on each net that remains, remembered in memo
proc pangap::reduce::resolve {weights node memoVar} {
    upvar $memoVar memo
    if {![dict exists $weights $node]} {
        return [dict create $node 1.0]
    }
    if {[dict exists $memo $node]} {
        return [dict get $memo $node]
    }
    set out {}
    dict for {next share} [dict get $weights $node] {
        dict for {final part} [resolve $weights $next memo] {
            set before [expr {[dict exists $out $final] ? [dict get $out $final] : 0.0}]
            dict set out $final [expr {$before + $share * $part}]
        }
    }
    dict set memo $node $out
    return $out
}

# the key under which units merge, and the nets in the order that the merged device takes
proc pangap::reduce::key {element} {
    set kind [dict get $element kind]
    set nodes [dict get $element nodes]
    set model [dict get $element model]
    switch $kind {
        mos {
            lassign $nodes d g s b
            set pair [lsort [list $d $s]]
            return [list $kind $model $g $b $pair [param $element w] [param $element l] [param $element ng]]
        }
        res {
            lassign $nodes a b body
            return [list $kind $model [lsort [list $a $b]] $body [param $element w] [param $element l]]
        }
        mim {
            # the kit's cap_cmim takes no m: each plate stays an instance of its own
            return [list $kind [dict get $element name]]
        }
    }
    return ""
}

proc pangap::reduce::merge {group} {
    set first [lindex $group 0]
    set kind [dict get $first kind]
    set units 0
    foreach element $group {
        set units [expr {$units + [param $element m]}]
    }
    set merged $first
    dict set merged line ""
    if {$kind ne "mim"} {
        dict set merged params m [expr {int(round($units))}]
    }
    if {$kind eq "mos"} {
        lassign [dict get $first nodes] d
        set sums {ad 0.0 as 0.0 pd 0.0 ps 0.0}
        foreach element $group {
            set m [param $element m]
            set swap [expr {[lindex [dict get $element nodes] 0] ne $d}]
            foreach {key other} {ad as as ad pd ps ps pd} {
                set from [expr {$swap ? $other : $key}]
                dict set sums $key [expr {[dict get $sums $key] + $m * [param $element $from 0]}]
            }
        }
        foreach key {ad as pd ps} {
            dict set merged params $key [format %.6g [expr {[dict get $sums $key] / $units}]]
        }
    }
    return $merged
}

# schematic devices by kind: name, nets and total size
proc pangap::reduce::size {element} {
    switch [dict get $element kind] {
        mos {return [expr {[param $element w] * [param $element m]}]}
        res {return [expr {[param $element l] / ([param $element w] * [param $element m])}]}
        mim {return [expr {[param $element w] * [param $element l] * [param $element m]}]}
    }
}

proc pangap::reduce::nets {element} {
    set nodes [dict get $element nodes]
    switch [dict get $element kind] {
        mos {
            lassign $nodes d g s b
            return [list $g $b [lsort [list $d $s]]]
        }
        res {
            lassign $nodes a b body
            return [list [lsort [list $a $b]] $body]
        }
        mim {return $nodes}
    }
}

proc pangap::reduce::name {device schematic} {
    variable tolerance
    set kind [dict get $device kind]
    if {$kind ni {mos res mim}} {
        return ""
    }
    set found {}
    foreach element $schematic {
        if {[dict get $element kind] ne $kind} continue
        if {[dict get $element model] ne [dict get $device model]} continue
        if {[nets $element] ne [nets $device]} continue
        if {$kind eq "mos" && abs([param $element l] - [param $device l]) > $tolerance * [param $element l]} continue
        set want [size $element]
        if {abs([size $device] - $want) > $tolerance * $want} continue
        lappend found $element
    }
    if {[llength $found] == 1} {
        return [lindex $found 0]
    }
    return ""
}

# drain and source in the schematic's order, so that vds keeps its sign
proc pangap::reduce::orient {device schematic_device} {
    if {[dict get $device kind] ne "mos"} {
        return $device
    }
    lassign [dict get $device nodes] d g s b
    if {$d eq [lindex [dict get $schematic_device nodes] 0]} {
        return $device
    }
    dict set device nodes [list $s $g $d $b]
    set params [dict get $device params]
    foreach {key other} {ad as pd ps} {
        set value [dict get $params $key]
        dict set params $key [dict get $params $other]
        dict set params $other $value
    }
    dict set device params $params
    return $device
}

proc pangap::reduce::line {element} {
    set params [dict get $element params]
    set words [list [dict get $element name] {*}[dict get $element nodes] [dict get $element model]]
    dict for {key val} $params {
        lappend words $key=$val
    }
    return [join $words " "]
}

# reduced netlist text and a summary dict
proc pangap::reduce::reduce {extracted schematic_text} {
    lassign [parse $extracted] cell ports elements
    lassign [parse $schematic_text] schematic_cell - schematic
    if {$schematic_cell ne $cell} {
        error "the schematic is $schematic_cell, the layout $cell"
    }
    set counts [dict create devices_in 0 dummies 0 segments 0 parallel 0 named 0 devices_out 0]
    set kept {}
    foreach element $elements {
        if {[dict get $element kind] ne "wire" && [dict get $element nodes] ne ""} {
            dict incr counts devices_in
        }
        if {[dict get $element kind] eq "mos" && [llength [lsort -unique [dict get $element nodes]]] == 1} {
            dict incr counts dummies
            continue
        }
        lappend kept $element
    }
    set weights {}
    set before [llength $kept]
    set kept [series $ports $kept weights]
    dict set counts segments [expr {$before - [llength $kept]}]

    set groups {}
    set order {}
    set out {}
    foreach element $kept {
        set key [key $element]
        if {$key eq ""} {
            lappend out $element
            continue
        }
        if {![dict exists $groups $key]} {
            lappend order $key
        }
        dict lappend groups $key $element
    }
    set devices {}
    foreach key $order {
        set group [dict get $groups $key]
        dict incr counts parallel [expr {[llength $group] - 1}]
        set merged [merge $group]
        set match [name $merged $schematic]
        if {$match ne ""} {
            set merged [orient $merged $match]
            dict set merged name [dict get $match name]
            dict incr counts named
        }
        lappend devices $merged
    }
    # a schematic name taken twice stays with neither
    set taken {}
    foreach device $devices {
        dict incr taken [string tolower [dict get $device name]]
    }
    set lines {}
    set index 0
    foreach device $devices {
        if {[dict get $taken [string tolower [dict get $device name]]] > 1} {
            dict set device name Xr$index
            dict incr counts named -1
        }
        incr index
        lappend lines [line $device]
        dict incr counts devices_out
    }
    set wires {}
    set memo {}
    set removed [dict keys $weights]
    foreach element $out {
        switch [dict get $element kind] {
            wire {
                lassign [dict get $element nodes] a b
                set value [param $element value]
                dict for {net_a share_a} [resolve $weights $a memo] {
                    dict for {net_b share_b} [resolve $weights $b memo] {
                        if {$net_a eq $net_b} continue
                        set pair [lsort [list $net_a $net_b]]
                        set before [expr {[dict exists $wires $pair] ? [dict get $wires $pair] : 0.0}]
                        dict set wires $pair [expr {$before + $value * $share_a * $share_b}]
                    }
                }
            }
            other {
                foreach word [lrange [regexp -all -inline {\S+} [dict get $element line]] 1 end] {
                    if {$word in $removed} {
                        error "[dict get $element name] is on a net that the series merge removed"
                    }
                }
                lappend lines [dict get $element line]
                if {[dict get $element nodes] ne ""} {
                    dict incr counts devices_out
                }
            }
        }
    }
    set index 0
    dict for {pair value} $wires {
        lappend lines "Cw$index [lindex $pair 0] [lindex $pair 1] [format %.6g $value]"
        incr index
    }
    set text ".subckt $cell [join $ports { }]\n[join $lines \n]\n.ends $cell\n"
    return [list $text $counts]
}
