#!/usr/bin/env tclsh
# ============================================================================
# runtimes.tcl  sum of the ngspice run times of a sign-off
# ============================================================================
# Each deck run leaves run.log.cmd when it starts and run.log when it ends,
# and a command bench command.log.cmd and command.log, so a run takes the
# difference of their modification times. A deck run is one thread. A
# command bench may run its ngspice runs side by side (the model bench
# does), each leaving NAME.sp when it starts and NAME.log when it ends, so
# it takes the sum of those runs and the time that none of them covers,
# which its own single-threaded work fills. A run's span is its CPU time
# while no more runs than cores share the machine. The model bench's runs
# side by side, and the core's sign-off and the tcltest cases that make
# test starts beside the VCO's, can pass that while the sign-off's jobs
# fill every core, and the sum then reads high by the time that runs
# waited.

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

# A command bench's time from START to END: its ngspice runs (NAME.sp and
# NAME.log in FOLDER), each within the bench's span, added up, and the
# part of the span that no run covers
proc ::laitune::runtimes::command_seconds {folder start end} {
    set spans {}
    foreach log [glob -nocomplain -directory $folder *.log] {
        set deck [file rootname $log].sp
        if {[file tail $log] eq "command.log" || ![file exists $deck]} {
            continue
        }
        set from [expr {max($start, [file mtime $deck])}]
        set to [expr {min($end, [file mtime $log])}]
        if {$to > $from} {
            lappend spans [list $from $to]
        }
    }
    set sum 0
    set covered 0
    set reach $start
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span from to
        incr sum [expr {$to - $from}]
        if {$to > $reach} {
            incr covered [expr {$to - max($from, $reach)}]
            set reach $to
        }
    }
    expr {$sum + ($end - $start) - $covered}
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
        set start [file mtime $log.cmd]
        set end [file mtime $log]
        if {$end < $start} {
            error "run $run ended before it started"
        }
        if {[file tail $log] eq "command.log"} {
            set seconds [command_seconds $run $start $end]
        } else {
            set seconds [expr {$end - $start}]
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
