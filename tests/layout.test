# ============================================================================
# layout.test  tcltest cases for the reduction and kit-rule scripts
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDirectory [file dirname [file normalize [info script]]]
set projectDirectory [file dirname $testDirectory]
set caseDirectory [file join $testDirectory cases]
source [file join $projectDirectory layout reduce.tcl]
source [file join $projectDirectory layout kitrules.tcl]

proc readcase {name} {
    set f [open [file join $::caseDirectory $name]]
    set text [read $f]
    close $f
    return $text
}

proc moslines {text} {
    lmap line [split $text \n] {
        if {![regexp {sg13_lv_[np]mos} $line]} continue
        set line
    }
}

proc param {line key} {
    regexp " $key=(\\S+)" $line -> value
    return $value
}

# ---------------------------------------------------------------- merge
test reduce-merge-1 {two fingers on the same nets become one device} -body {
    set lines [moslines [reduce::run [readcase reduce_merge.spice]]]
    set line [lindex $lines 0]
    list [llength $lines] [lrange $line 1 4] [param $line ng] [param $line w]
} -result {1 {a g b vss} 2 1e-05}

test reduce-merge-2 {junction areas follow a swapped finger} -body {
    set line [lindex [moslines [reduce::run [readcase reduce_merge.spice]]] 0]
    list [param $line ad] [param $line as] [param $line pd] [param $line ps]
} -result {1.9e-12 2.65e-12 1.076e-05 1.606e-05}

test reduce-merge-3 {capacitors and continuation lines are kept} -body {
    set text [reduce::run [readcase reduce_merge.spice]]
    list [regexp -line {^C0 a vss 1.5f$} $text] [regexp -line {^C1 g  vss 2f$} $text]
} -result {1 1}

# ---------------------------------------------------------------- no merge
test reduce-nets-1 {fingers with a terminal on another net stay apart} -body {
    llength [moslines [reduce::run [readcase reduce_nets.spice]]]
} -result 3

test reduce-nets-2 {a route resistor moves every element off the port} -body {
    set text [reduce::run [readcase reduce_nets.spice] {{tail 0.3 {tail route}}}]
    list [regexp -line {^Rroute_tail tail tail_route 0.3$} $text] \
        [llength [lsearch -all [moslines $text] "* tail_route *"]]
} -result {1 3}

# ---------------------------------------------------------------- dummies
test reduce-dummy-1 {a device with every terminal on one net is left out} -body {
    set text [reduce::run [readcase reduce_dummy.spice]]
    list [llength [moslines $text]] [lrange [lindex [moslines $text] 0] 0 4] \
        [regexp -line {^\* X1 ng=2: dummy, every terminal on vss, left out$} $text]
} -result {1 {X0 d g vss vss} 1}

test reduce-dummy-2 {a dummy on a routed port is left out too} -body {
    set text [reduce::run [readcase reduce_dummy.spice] {{vss 0.3 {vss route}}}]
    list [llength [moslines $text]] [regexp -line {^\* X1 ng=2: dummy, every terminal on vss_route, left out$} $text]
} -result {1 1}

test reduce-dummy-3 {a device with its gate on another net is kept} -body {
    llength [moslines [reduce::run [string map {"X2 vss vss vss vss" "X2 vss g vss vss"} \
        [readcase reduce_dummy.spice]]]]
} -result 2

# ---------------------------------------------------------------- bad input
test reduce-garbled-1 {a parameter without a value fails} -body {
    reduce::run [readcase reduce_garbled.spice]
} -returnCodes error -match glob -result {bad parameter 'pd'*}

test reduce-garbled-2 {an unknown line fails} -body {
    reduce::run ".subckt x a\nfoo bar\n.ends\n"
} -returnCodes error -match glob -result {unparsed line*}

test reduce-garbled-3 {a route on an inner net without devices fails} -body {
    reduce::run [readcase reduce_nets.spice] {{p_1 0.1 why}}
} -returnCodes error -match glob -result {route on p_1*}

# ---------------------------------------------------------------- kit rules
test kitrules-lub-1 {N+ 30 um from the tie is one LU.b violation} -body {
    kitrules::check [readcase kit_lub_far.cif]
} -result {1 0}

test kitrules-wide-1 {0.22 um beside a 1 um Metal2 line is one violation} -body {
    kitrules::check [readcase kit_wide_m2.cif]
} -result {0 1}

test kitrules-wide-2 {4 um between 6 um TopMetal2 lines is one violation} -body {
    kitrules::check [readcase kit_wide_tm2.cif]
} -result {0 1}

test kitrules-clean-1 {a tie in reach, N+ in a well and wide spaces held} -body {
    kitrules::check [readcase kit_clean.cif]
} -result {0 0}

test kitrules-garbled-1 {a box with a word for a number fails} -body {
    kitrules::check [readcase kit_garbled.cif]
} -returnCodes error -match glob -result {bad box*}

test kitrules-missing-1 {kit-rules fails without a layout} -body {
    set env(SCRATCH) [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kitrules_[pid]]
    exec tclsh [file join $projectDirectory layout kitrules.tcl] [file join $env(SCRATCH) none.cif]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
