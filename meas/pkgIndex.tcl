# ============================================================================
# pkgIndex.tcl  package index for laitune::meas
# ============================================================================

package ifneeded laitune::meas 1.0 [list source [file join $dir laitune_meas.tcl]]
