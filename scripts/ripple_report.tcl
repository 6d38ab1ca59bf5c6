#!/usr/bin/env tclsh
# ============================================================================
# ripple_report.tcl  ripple pushing table and frozen-gate pushing
# ============================================================================
#   tclsh scripts/ripple_report.tcl -frozen 1e5,1e6 LOG...
# A log is the printed output of signoff sim bench/datasheet.toml ripple.

namespace eval ::ripple_report {}

# One run a line, "ripple CORNER ...: name=value, ...". Returns a list of
# {corner ripple_hz pushing phase deviation}.
proc ::ripple_report::runs {text} {
    set runs {}
    foreach line [split $text \n] {
        if {![regexp {^ripple\s+(\S+?)[\s:]} $line -> corner]} {
            continue
        }
        set figures [dict create]
        foreach {match name value} [regexp -all -inline {(\w+)=([^,\s]+)} $line] {
            dict set figures $name $value
        }
        if {![dict exists $figures ripple_mhz]} {
            continue
        }
        set run [list $corner]
        foreach name {ripple_mhz ripple_pushing_mhz_v ripple_phase_deg deviation_mhz} {
            if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]
                    || [regexp -nocase {nan|inf} [dict get $figures $name]]} {
                error "ripple_report: a run at $corner printed no number for $name: $line"
            }
            lappend run [dict get $figures $name]
        }
        lset run 1 [expr {[lindex $run 1] * 1e6}]
        lappend runs $run
    }
    if {[llength $runs] == 0} {
        error "ripple_report: no ripple run found"
    }
    return $runs
}

# Largest pushing of each corner at the frozen ripple frequencies. Every
# corner must hold a run at each of them.
proc ::ripple_report::frozen {runs frequencies} {
    set result [dict create]
    foreach corner [lsort -unique [lmap run $runs {lindex $run 0}]] {
        set worst {}
        foreach frequency $frequencies {
            set found 0
            foreach run $runs {
                lassign $run name ripple_hz pushing
                if {$name eq $corner && abs($ripple_hz - $frequency) <= 1e-6 * $frequency} {
                    set found 1
                    if {$worst eq {} || $pushing > [lindex $worst 0]} {
                        set worst [list $pushing $ripple_hz]
                    }
                }
            }
            if {!$found} {
                error [format "ripple_report: %s has no run at %g Hz" $corner $frequency]
            }
        }
        dict set result $corner $worst
    }
    return $result
}

proc ::ripple_report::main {arguments} {
    if {[lindex $arguments 0] ne "-frozen" || [llength $arguments] < 3} {
        error "usage: ripple_report.tcl -frozen HZ,HZ LOG..."
    }
    set frequencies [split [lindex $arguments 1] ,]
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "ripple_report: '$frequency' is not a ripple frequency"
        }
    }
    set text ""
    foreach file [lrange $arguments 2 end] {
        set channel [open $file]
        append text [read $channel]
        close $channel
    }
    set runs [runs $text]

    puts "Supply ripple of 20 mV peak, low band, vtune 0.6 V"
    puts [format "%-8s %12s %12s %14s %12s" corner ripple_mhz deviation_mhz pushing_mhz_v phase_deg]
    foreach run [lsort -index 1 -real [lsort -index 0 $runs]] {
        lassign $run corner ripple_hz pushing phase deviation
        puts [format "%-8s %12.3f %12.3f %14.1f %12.1f" $corner [expr {$ripple_hz / 1e6}] \
            $deviation $pushing $phase]
    }
    dict for {corner worst} [frozen $runs $frequencies] {
        lassign $worst pushing ripple_hz
        puts [format "frozen_gate_pushing_mhz_v_%s = %.4g (at %g Hz)" $corner $pushing $ripple_hz]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ripple_report::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
