#!/usr/bin/env tclsh
# ============================================================================
# reference.tcl  frequency and amplitude of the reference bench, 70 to 80 ns
# ============================================================================

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require laitune::meas
namespace path ::laitune::meas

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set data [read_wrdata [file join $directory reference.dat] {v(tank_p) v(tank_n)}]
set time [column $data time]
set signal [difference [column $data v(tank_p)] [column $data v(tank_n)]]

set edges [lmap t [crossings $time $signal rising] {
    if {$t < 70e-9 || $t > 80e-9} continue
    set t
}]
if {[llength $edges] < 11} {error "[llength $edges] rising edges from 70 to 80 ns, 11 needed"}
set frequency [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
puts [format "ref_freq_ghz = %.6f" [expr {$frequency / 1e9}]]
puts [format "ref_amp_v = %.5f" [amplitude $time $signal 70e-9 80e-9]]
