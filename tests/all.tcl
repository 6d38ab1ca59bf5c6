#!/usr/bin/env tclsh
# ============================================================================
# all.tcl  runs every tcltest file and counts the listed misses
# ============================================================================

set testDirectory [file dirname [file normalize [info script]]]

# Scratch folders of makeDirectory go under build/, not the working folder
set scratchDirectory [file join [file dirname $testDirectory] build tcltest]
file mkdir $scratchDirectory

# Listed misses
# Test name and the reason it is known to fail. A case that fails is kept
# and listed here, never deleted or rewritten to pass.
set listed {}

set passed 0
set failed 0
set missed 0
set unlisted {}
set failures {}

foreach file [lsort [glob -directory $testDirectory *.test]] {
    set name [file tail $file]

    # Each file runs in its own tclsh, so one that dies cannot hide the rest
    set code [catch {
        exec [info nameofexecutable] $file -tmpdir $scratchDirectory 2>@1
    } output options]
    puts $output

    set counted [regexp -line \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
        $output -> total filePassed skipped fileFailed]
    if {!$counted} {
        puts "all.tcl: $name gave no tcltest summary (exit code $code)"
        incr failed
        lappend unlisted "$name (no summary)"
        continue
    }
    incr passed $filePassed

    set names [lmap {match test} [regexp -all -line -inline {^==== (\S+) FAILED$} $output] {
        set test
    }]
    if {[llength $names] != $fileFailed} {
        puts "all.tcl: $name reports $fileFailed failures but names [llength $names]"
        incr failed [expr {max(0, $fileFailed - [llength $names])}]
    }
    foreach test $names {
        if {[dict exists $listed $test]} {
            incr missed
        } else {
            incr failed
            lappend unlisted $test
        }
    }
    lappend failures {*}$names
}

foreach {test reason} $listed {
    if {$test in $failures} {
        puts "listed miss $test: $reason"
    } else {
        puts "listed miss $test did not fail, so it can come off the list"
    }
}
if {[llength $unlisted] > 0} {
    puts "failed, not listed: [join $unlisted {, }]"
}
puts "meas: $passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
