package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set summary {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$}
set passed 0
set failed 0

# each test file runs in its own tclsh, and its tcltest summary line is counted
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output
    if {[regexp -line $summary $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$status != 0} {
            puts "[file tail $file]: exited with an error, counted as one failure"
            incr failed
        }
    } else {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
