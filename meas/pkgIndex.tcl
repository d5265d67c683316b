if {![package vsatisfies [package provide Tcl] 8.6-]} {return}
package ifneeded meas 1.0 [list source [file join [file normalize $dir] meas.tcl]]
package ifneeded fits 1.0 [list source [file join [file normalize $dir] fits.tcl]]
