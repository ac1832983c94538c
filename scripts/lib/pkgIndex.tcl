package ifneeded shelq::bench 1.0 [list source [file join $dir bench.tcl]]
package ifneeded shelq::measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded shelq::model 1.0 [list source [file join $dir model.tcl]]
package ifneeded shelq::top 1.0 [list source [file join $dir top.tcl]]
