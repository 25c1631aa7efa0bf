package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

foreach name {PDK_ROOT PYTHON_EXE} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "layout.test: $name is not set"
        exit 1
    }
}
set python $env(PYTHON_EXE)
file mkdir [file join $root build tests layout]
configure -tmpdir [file join $root build tests layout]

# the build runs in a copy, so the project's own build/layout is left alone
proc copy {} {
    set folder [makeDirectory layout_build_[incr ::copies]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root Makefile] [file join $::root layout] $folder
    return $folder
}

proc build {folder args} {
    set status [catch {exec env {*}$args make -C $folder --no-print-directory layout 2>@1} output]
    list $status $output [file exists [file join $folder build layout pangap_dvbe.gds]]
}

test layout-builds {the drawn stage builds, with its marks} -body {
    set folder [copy]
    lassign [build $folder] status output gds
    list $status $gds
} -result {0 1}

test layout-no-python {with PYTHON_EXE unset the script stops after gds write, and the build fails} -body {
    set folder [copy]
    lassign [build $folder -u PYTHON_EXE] status output gds
    list $status $gds [string match "*magic reported an error*" $output]
} -result {1 0 1}

test layout-error-after-write {a tcl error right after gds write fails the build} -body {
    set folder [copy]
    set script [file join $folder layout pangap_dvbe.tcl]
    set channel [open $script r]
    set text [read $channel]
    close $channel
    set channel [open $script w]
    puts -nonewline $channel [string map {"gds write $out\n" "gds write $out\nno_such_command\n"} $text]
    close $channel
    lassign [build $folder] status output gds
    list $status $gds [string match "*magic reported an error*" $output]
} -result {1 0 1}

# marks.py on a copy of a good gds with one mark layer cleared
proc strip {from to layer datatype} {
    exec $::python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layout.clear_layer(layout.find_layer(int(sys.argv[3]), int(sys.argv[4])))
layout.write(sys.argv[2])
} $from $to $layer $datatype
}

test marks-present {the built gds holds both marks} -body {
    set gds [file join [temporaryDirectory] layout_build_1 build layout pangap_dvbe.gds]
    catch {exec $python [file join $root layout marks.py] $gds 111/0 7/0 2>@1}
} -result 0

test marks-missing {a gds without the extraction block mark fails, naming the layer} -body {
    set gds [file join [temporaryDirectory] layout_build_1 build layout pangap_dvbe.gds]
    set stripped [makeFile {} no_extblock.gds]
    strip $gds $stripped 111 0
    list [catch {exec $python [file join $root layout marks.py] $stripped 111/0 7/0 2>@1} output] \
        [string match "*nothing drawn on 111/0\n*" $output]
} -result {1 1}

test marks-no-file {a missing gds fails} -body {
    catch {exec $python [file join $root layout marks.py] [file join [temporaryDirectory] none.gds] 111/0 2>@1}
} -result 1

test marks-garbled {a file that is not gds fails} -body {
    set garbled [makeFile "not a layout" garbled.gds]
    catch {exec $python [file join $root layout marks.py] $garbled 111/0 2>@1}
} -result 1

cleanupTests
