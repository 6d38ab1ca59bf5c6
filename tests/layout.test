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
source [file join $projectDirectory layout gatecap.tcl]
source [file join $projectDirectory layout netlist.tcl]

# Nets that carry RF or tail current, named as in Magic's netlist, and
# vtune between the p and n varactor gates
set routedNets {tank_p tank_n {vtune xvar_gate_p xvar_gate_n} xvar_gate_p xvar_gate_n
    xband_node_p xband_node_n tail vdd vss}
set reducedCore [file join $projectDirectory build extracted laitune_core_reduced.spice]
testConstraint reducedCore [file exists $reducedCore]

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
test reduce-merge-1 {two fingers on the same nets become one card with m} -body {
    set lines [moslines [reduce::run [readcase reduce_merge.spice]]]
    set line [lindex $lines 0]
    list [llength $lines] [lrange $line 1 4] [param $line ng] [param $line m] [param $line w]
} -result {1 {a g b vss} 1 2 5u}

test reduce-merge-2 {junction areas follow a swapped finger and are shared out} -body {
    set line [lindex [moslines [reduce::run [readcase reduce_merge.spice]]] 0]
    list [param $line ad] [param $line as] [param $line pd] [param $line ps]
} -result {9.5e-13 1.325e-12 5.38e-06 8.03e-06}

test reduce-merge-3 {capacitors and continuation lines are kept} -body {
    set text [reduce::run [readcase reduce_merge.spice]]
    list [regexp -line {^C0 a vss 1.5f$} $text] [regexp -line {^C1 g vss 2f$} $text]
} -result {1 1}

test reduce-merge-4 {a finger written with as=0 takes the kit's own junctions} -body {
    set text [reduce::run ".subckt v vt g\nX0 vt g vt vt sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.18u\n.ends\n"]
    set line [lindex [moslines $text] 0]
    list [param $line ad] [param $line as] [param $line pd] [param $line ps]
} -result {6.8e-13 6.8e-13 4.68e-06 4.68e-06}

test reduce-merge-5 {-fingers keeps every finger} -body {
    llength [moslines [reduce::run [readcase reduce_merge.spice] {} 0]]
} -result 2

# Gate capacitance of each merged group against its fingers, AC at tt
test reduce-gatecap-1 {merged groups keep their fingers' gate capacitance within 0.5%} -body {
    set text [readcase reduce_gatecap.spice]
    set rows [gatecap::compare $text [reduce::run $text] [makeDirectory gatecap]]
    set bad {}
    foreach row $rows {
        lassign $row key fingers reduced
        if {abs($reduced - $fingers) > 0.005 * $fingers} {
            lappend bad [format "%s %.2f fF against %.2f fF" [lrange $key 0 4] [expr {$reduced * 1e15}] [expr {$fingers * 1e15}]]
        }
    }
    list [llength $rows] $bad
} -result {3 {}}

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
        [regexp -line {^\* X1 m=2: dummy, every terminal on vss, left out$} $text]
} -result {1 {X0 d g vss vss} 1}

test reduce-dummy-2 {a dummy on a routed port is left out too} -body {
    set text [reduce::run [readcase reduce_dummy.spice] {{vss 0.3 {vss route}}}]
    list [llength [moslines $text]] [regexp -line {^\* X1 m=2: dummy, every terminal on vss_route, left out$} $text]
} -result {1 1}

test reduce-dummy-3 {a device with its gate on another net is kept} -body {
    llength [moslines [reduce::run [string map {"X2 vss vss vss vss" "X2 vss g vss vss"} \
        [readcase reduce_dummy.spice]]]]
} -result 2

# ---------------------------------------------------------------- route stars
test reduce-star-1 {a branch moves the matched elements behind its resistor} -body {
    set text [reduce::run [readcase reduce_star.spice] [reduce::routes [file join $caseDirectory reduce_star.routes]]]
    list [regexp -line {^Rroute_tank_p_branch2 tank_p_route tank_p_branch2 0.2$} $text] \
        [regexp -line {^X7 xvar_gate_p_branch1 tank_p_branch2 cap_cmim } $text] \
        [regexp -line {^X5 vtune_branch1 xvar_gate_p vtune_branch1 vtune_branch1 } $text] \
        [regexp -line {^Rroute_vtune_branch2 vtune vtune_branch2 0.3$} $text] \
        [regexp -line {^X9 xvar_gate_p vss_route vss_route rppd } $text] \
        [regexp -line {^C0 tank_p_route vss_route 2f$} $text]
} -result {1 1 1 1 1 1}

test reduce-star-2 {a parameter in a selector compares by value} -body {
    set text [reduce::run [readcase reduce_star.spice] {{tail 0.5 {pair sources} {model=sg13_lv_nmos l=3.5e-7}}}]
    llength [regexp -all -line -inline {^X[23] .*tail_branch1 } $text]
} -result 2

test reduce-star-3 {every named net of the small core carries resistance} -body {
    reduce::unrouted [reduce::run [readcase reduce_star.spice] \
        [reduce::routes [file join $caseDirectory reduce_star.routes]]] $routedNets
} -result {}

test reduce-star-swap-1 {a diffusion selector matches fingers of both orientations, merged or not} -body {
    set text ".subckt core tank_p tank_n tail vss\nX1 tank_p tank_n tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.35u\nX2 tail tank_n tank_p vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.35u\n.ends\n"
    set routes {{tank_p 0.01 {pin}} {tank_p 5.0 {drains} {model=sg13_lv_nmos s=tank_p}}}
    set result {}
    foreach merge {1 0} {
        lappend result [llength [regexp -all -inline -line {^X\S* \S+ tank_n_?\S* tank_p_branch1 } [reduce::run $text $routes $merge]]] \
            [llength [regexp -all -inline -line {^X\S* tank_p_branch1 } [reduce::run $text $routes $merge]]]
    }
    set result
} -result {1 0 1 1}

test reduce-star-4 {a net without its route line is reported} -body {
    set routes [lsearch -all -inline -not [reduce::routes [file join $caseDirectory reduce_star.routes]] xband_node_n*]
    reduce::unrouted [reduce::run [readcase reduce_star.spice] $routes] $routedNets
} -result {{xband_node_n (one node)}}

test reduce-star-5 {vtune with one strap for both varactor sides is reported} -body {
    set routes [lsearch -all -inline -not [reduce::routes [file join $caseDirectory reduce_star.routes]] vtune*]
    lappend routes {vtune 0.3 {both sides} {model=sg13_lv_pmos l=0.18u}}
    reduce::unrouted [reduce::run [readcase reduce_star.spice] $routes] $routedNets
} -result {{vtune (devices on xvar_gate_p and xvar_gate_n share vtune_branch1)}}

test reduce-star-6 {a netlist with no route resistors is reported on every net} -body {
    llength [reduce::unrouted [reduce::run [readcase reduce_star.spice]] $routedNets]
} -result 10

test reduce-real-1 {every RF and tail net of the reduced core carries resistance} -constraints reducedCore -body {
    set f [open $reducedCore]
    set text [read $f]
    close $f
    reduce::unrouted $text $routedNets
} -result {}

test reduce-real-2 {the tail's filter nets carry resistance} -constraints reducedCore -body {
    set f [open $reducedCore]
    set text [read $f]
    close $f
    reduce::unrouted $text {xtail_fast xtail_gate xtail_bias}
} -result {}

# ---------------------------------------------------------------- schematic sizes and nets
# The layout script reads the tail from ip/, here from a resized copy
set ip $caseDirectory

test netlist-instances-1 {a repeated device comes in the order of its number} -body {
    set names [instances tail_resized.spice xrf]
    list [llength $names] [lindex $names 1] [lindex $names end]
} -result {10 xrf2 xrf10}

test netlist-instances-2 {a prefix without instances fails} -body {
    instances tail_resized.spice xzz
} -returnCodes error -result {no xzz instances in tail_resized.spice}

test netlist-finger-1 {finger size of a resized switch} -body {
    list [finger tail_resized.spice xson] [finger tail_resized.spice xrf10]
} -result {{5 0.13 96} {0.5 270 1}}

test netlist-finger-2 {a device missing from the schematic fails} -body {
    finger tail_resized.spice xnone
} -returnCodes error -result {xnone not found in tail_resized.spice}

test netlist-nets-1 {terminal nets, length and type of a MOS} -body {
    set nets [ipnets tail_resized.spice]
    list [dict get $nets xbnd] [dict exists $nets xrf1] [dict exists $nets xctm]
} -result {{d gate g bypd s gate b vss l 0.13 type n} 0 0}

test netlist-stages-1 {an added inverter joins the timer in stage order} -body {
    timerstages [ipnets tail_resized.spice]
} -result {xt1p xt1n xt2p xt2n xt3p xt3n xt4p xt4n}

test netlist-nets-2 {a file without MOS fails} -body {
    ipnets reduce_garbled.routes
} -returnCodes error -result {no MOS in reduce_garbled.routes}

# ---------------------------------------------------------------- bad input
test reduce-garbled-1 {a parameter without a value fails} -body {
    reduce::run [readcase reduce_garbled.spice]
} -returnCodes error -match glob -result {bad parameter 'pd'*}

test reduce-garbled-2 {an unknown line fails} -body {
    reduce::run ".subckt x a\nfoo bar\n.ends\n"
} -returnCodes error -match glob -result {unparsed line*}

test reduce-garbled-3 {a trunk route on an inner net fails} -body {
    reduce::run [readcase reduce_nets.spice] {{p_1 0.1 why}}
} -returnCodes error -match glob -result {route on p_1*}

test reduce-garbled-4 {a route line whose resistance is no number fails} -body {
    reduce::routes [file join $caseDirectory reduce_garbled.routes]
} -returnCodes error -match glob -result {bad route line: tank_n ohms*}

test reduce-garbled-5 {a selector word without a value fails} -body {
    reduce::run [readcase reduce_star.spice] {{tail 0.5 {pair sources} {model=sg13_lv_nmos l}}}
} -returnCodes error -match glob -result {bad selector word 'l'*}

test reduce-garbled-6 {a selector that matches nothing fails} -body {
    reduce::run [readcase reduce_star.spice] {{tail 0.5 {pair sources} {model=sg13_lv_nmos l=0.35u} {model=sg13_lv_pmos}}}
} -returnCodes error -match glob -result {selector {model=sg13_lv_pmos} on tail matches nothing}

test reduce-garbled-7 {an element in two branches of one net fails} -body {
    reduce::run [readcase reduce_star.spice] {{tail 0.5 a {l=0.35u}} {tail 0.5 b {model=sg13_lv_nmos}}}
} -returnCodes error -match glob -result {X* is in two branches of tail}

test reduce-garbled-8 {an unbalanced route line fails} -body {
    reduce::route "tank_p 0.02 \{TopMetal2 line"
} -returnCodes error -match glob -result {bad route line*}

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

# ---------------------------------------------------------------- floorplan
# The layout script runs on a copy of ip/ with a resized tail and must
# place every device
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]

proc placetail {case} {
    set folder [makeDirectory place_[file rootname $case]]
    file mkdir [file join $folder ip]
    foreach file [glob [file join $::projectDirectory ip *.spice]] {file copy -force $file [file join $folder ip]}
    file copy -force [file join $::caseDirectory $case] [file join $folder ip laitune_tail.spice]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script [file join $::projectDirectory layout laitune_core.tcl]
    set log [exec sh -c "cd '$folder' && LAITUNE_IP=ip magic -dnull -noconsole -rcfile '$rc' '$script' </dev/null 2>&1"]
    if {![regexp {core area ([0-9.]+)} $log -> area]} {
        regexp {Error parsing[^\n]*} $log message
        error [expr {[info exists message] ? $message : "no core area in the log"}]
    }
    return $area
}

test floorplan-resized-1 {the resized tail is placed} -constraints magic -body {
    expr {[placetail tail_resized.spice] > 0}
} -result 1

test floorplan-large-1 {the tail at the top of the resize range is placed} -constraints magic -body {
    expr {[placetail tail_large.spice] > 0}
} -result 1

test floorplan-moscap-1 {MOS filter capacitors in two lengths and the widest follower load are placed} -constraints magic -body {
    expr {[placetail tail_moscap.spice] > 0}
} -result 1

cleanupTests
