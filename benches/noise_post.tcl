set root [pwd]
lappend auto_path [file join $root tcl]
package require pangap::noise

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "noise shares: SIGNOFF_DIR is not set"
    exit 1
}
foreach code {16 0} {
    set path [file join $env(SIGNOFF_DIR) noise_share_$code.txt]
    if {[catch {pangap::noise_shares $path} shares]} {
        puts stderr "noise shares: $shares"
        exit 1
    }
    dict for {block density} $shares {
        puts [format "share_code%d_%s_nv = %.4g" $code $block [expr {$density*1e9}]]
    }
}
