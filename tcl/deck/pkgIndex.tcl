if {![package vsatisfies [package provide Tcl] 8.6]} {
    return
}
package ifneeded chancopier::deck 1.0 [list source [file join $dir deck.tcl]]
