package ifneeded pangap::trim 1.0 [list source [file join $dir trim.tcl]]
package ifneeded pangap::noise 1.0 [list source [file join $dir noise.tcl]]
package ifneeded pangap::bench 1.0 [list source [file join $dir bench.tcl]]
package ifneeded pangap::model 1.0 [list source [file join $dir model.tcl]]
