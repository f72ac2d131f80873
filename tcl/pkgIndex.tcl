# ==========================================================================
# pkgIndex.tcl  Package index for tardy
# ==========================================================================
package ifneeded tardy 0.1 [list source [file join $dir tardy.tcl]]
