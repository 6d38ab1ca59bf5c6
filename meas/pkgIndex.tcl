# ============================================================================
# pkgIndex.tcl  package index for laitune::meas, laitune::model and laitune::loop
# ============================================================================

package ifneeded laitune::meas 1.0 [list source [file join $dir laitune_meas.tcl]]
package ifneeded laitune::model 1.0 [list source [file join $dir laitune_model.tcl]]
package ifneeded laitune::loop 1.0 [list source [file join $dir laitune_loop.tcl]]
