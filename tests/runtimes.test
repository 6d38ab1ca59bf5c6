# ============================================================================
# runtimes.test  cases for the run-time sum
# ============================================================================
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts runtimes.tcl]

# Made-up run folders
proc make_run {folder start end {stem run}} {
    file mkdir $folder
    close [open [file join $folder $stem.log.cmd] w]
    file mtime [file join $folder $stem.log.cmd] $start
    if {$end ne ""} {
        close [open [file join $folder $stem.log] w]
        file mtime [file join $folder $stem.log] $end
    }
}

set scratch [makeDirectory runtimes_scratch]

test runtimes-sum {two runs add up, the longer is named whichever comes first} -setup {
    file delete -force $scratch
    make_run [file join $scratch a tt] 1000 1040
    make_run [file join $scratch b ss] 1000 1300
} -body {
    set figures [::laitune::runtimes::summary [::laitune::runtimes::collect $scratch]]
    list [dict get $figures count] [dict get $figures total] \
        [file tail [file dirname [dict get $figures longest]]] [dict get $figures longest_seconds]
} -result {2 340 b 300}

test runtimes-order {the longest is found in the other order too} -setup {
    file delete -force $scratch
    make_run [file join $scratch a tt] 1000 1300
    make_run [file join $scratch b ss] 1000 1040
} -body {
    set figures [::laitune::runtimes::summary [::laitune::runtimes::collect $scratch]]
    list [file tail [file dirname [dict get $figures longest]]] [dict get $figures longest_seconds]
} -result {a 300}

test runtimes-unfinished {a run without its log fails} -setup {
    file delete -force $scratch
    make_run [file join $scratch a tt] 1000 1040
    make_run [file join $scratch b ss] 1000 ""
} -body {
    ::laitune::runtimes::collect $scratch
} -returnCodes error -match glob -result {*never ended}

test runtimes-command {a command bench counts beside the deck runs} -setup {
    file delete -force $scratch
    make_run [file join $scratch sim tt] 1000 1040
    make_run [file join $scratch model tt] 1000 1200 command
} -body {
    set figures [::laitune::runtimes::summary [::laitune::runtimes::collect $scratch]]
    list [dict get $figures count] [dict get $figures total] \
        [file tail [file dirname [dict get $figures longest]]]
} -result {2 240 model}

test runtimes-command-unfinished {a command bench without its log fails} -setup {
    file delete -force $scratch
    make_run [file join $scratch model tt] 1000 "" command
} -body {
    ::laitune::runtimes::collect $scratch
} -returnCodes error -match glob -result {*has no command.log, so it never ended}

# Made-up ngspice run of a command bench: NAME.sp at its start, NAME.log at
# its end
proc make_subrun {folder name start end} {
    file mkdir $folder
    foreach {extension time} [list sp $start log $end] {
        close [open [file join $folder $name.$extension] w]
        file mtime [file join $folder $name.$extension] $time
    }
}

test runtimes-command-side-by-side {runs side by side inside a command bench add up} -setup {
    file delete -force $scratch
    make_run [file join $scratch model tt] 1000 1200 command
    make_subrun [file join $scratch model tt] vco_lo 1010 1110
    make_subrun [file join $scratch model tt] vco_hi 1010 1120
    make_subrun [file join $scratch model tt] lo_0p45_drive1 1130 1150
} -body {
    dict get [::laitune::runtimes::summary [::laitune::runtimes::collect $scratch]] total
} -result [expr {100 + 110 + 20 + 10 + 10 + 50}]

test runtimes-command-serial {runs one after another inside a command bench count once} -setup {
    file delete -force $scratch
    make_run [file join $scratch model tt] 1000 1200 command
    make_subrun [file join $scratch model tt] vco_lo 1000 1100
    make_subrun [file join $scratch model tt] vco_hi 1100 1200
} -body {
    dict get [::laitune::runtimes::summary [::laitune::runtimes::collect $scratch]] total
} -result 200

test runtimes-command-no-deck {a log without its deck is not a run of the bench} -setup {
    file delete -force $scratch
    make_run [file join $scratch bufloop tt] 1000 1002 command
    close [open [file join $scratch bufloop tt post.log] w]
} -body {
    dict get [::laitune::runtimes::summary [::laitune::runtimes::collect $scratch]] total
} -result 2

test runtimes-empty {a folder with no run fails} -setup {
    file delete -force $scratch
    file mkdir $scratch
} -body {
    ::laitune::runtimes::collect $scratch
} -returnCodes error -result "no ngspice run under $scratch"

test runtimes-missing {a missing folder fails} -body {
    ::laitune::runtimes::collect [file join $scratch absent]
} -returnCodes error -match glob -result {no folder *}

file delete -force $scratch
cleanupTests
