#!/usr/bin/env tclsh
# ============================================================================
# runtimes.tcl  sum of the ngspice run times of a sign-off
# ============================================================================
# Each deck run leaves run.log.cmd when it starts and run.log when it ends,
# and a command bench command.log.cmd and command.log, so a run takes the
# difference of their modification times. A deck run is one thread, and
# the model bench runs its ngspice runs one after another, so the sum is
# the CPU time that the runs need on any machine.

namespace eval ::laitune::runtimes {}

proc ::laitune::runtimes::find {folder} {
    set found {}
    foreach entry [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $entry] && [file type $entry] ne "link"} {
            lappend found {*}[find $entry]
        } elseif {[file tail $entry] in {run.log.cmd command.log.cmd}} {
            lappend found [file rootname $entry]
        }
    }
    return $found
}

proc ::laitune::runtimes::collect {folder} {
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    set runs {}
    foreach log [lsort [find $folder]] {
        set run [file dirname $log]
        if {![file exists $log]} {
            error "run $run has no [file tail $log], so it never ended"
        }
        set seconds [expr {[file mtime $log] - [file mtime $log.cmd]}]
        if {$seconds < 0} {
            error "run $run ended before it started"
        }
        lappend runs $run $seconds
    }
    if {[llength $runs] == 0} {
        error "no ngspice run under $folder"
    }
    return $runs
}

proc ::laitune::runtimes::summary {runs} {
    set total 0
    set longest ""
    set longest_seconds -1
    foreach {run seconds} $runs {
        incr total $seconds
        if {$seconds > $longest_seconds} {
            set longest $run
            set longest_seconds $seconds
        }
    }
    return [dict create count [expr {[llength $runs] / 2}] total $total \
        longest $longest longest_seconds $longest_seconds]
}

proc ::laitune::runtimes::main {folders} {
    if {[llength $folders] == 0} {
        error "usage: runtimes.tcl FOLDER ..."
    }
    set runs {}
    foreach folder $folders {
        lappend runs {*}[collect $folder]
    }
    set figures [summary $runs]
    puts [format "runtimes: %d runs (decks and command benches), %d s in all (%.2f CPU-hours)" \
        [dict get $figures count] [dict get $figures total] \
        [expr {[dict get $figures total] / 3600.0}]]
    puts [format "runtimes: longest %d s in %s" \
        [dict get $figures longest_seconds] [dict get $figures longest]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::laitune::runtimes::main $::argv} message]} {
        puts stderr "runtimes: $message"
        exit 1
    }
}
