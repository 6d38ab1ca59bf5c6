#!/usr/bin/env tclsh
# ============================================================================
# loop.tcl  phase margin of a feedback loop, by double injection at two cuts
# ============================================================================
# Runs as a signoff command bench from the project's root:
#
#     tclsh bench/loop.tcl bufloop     the buffer's self-bias loop
#     tclsh bench/loop.tcl tailloop    the tail's reference loop
#
# The cells' netlist comes from signoff ($SIGNOFF_NETLIST): the buffer, or
# the tail with the pair. For each cut below, laitune::loop::cut_subckt
# writes a copy of the cell, cut at one net with both sides brought out.
# The deck holds the sources of each cut: a series voltage source with the
# load side at its positive end, and a current source from ground into the
# driver side. Its first AC run drives the voltage sources and its second
# the current sources, and it writes, for each measurement M, the vectors
# M_drv and M_ld (side voltages of the first run) and M_i (branch current
# of the second run), as real and imaginary parts. Each loop state is
# measured at two cuts, which must give the same margin.

set root [pwd]
lappend auto_path [file join $root meas]
package require laitune::model
package require laitune::meas
package require laitune::loop
package require fileutil
namespace path {::laitune::model ::laitune::meas ::laitune::loop}

# ---------------------------------------------------------------- loops
# The cell that is cut, the deck, other blocks that the deck needs, figures
# that the deck prints itself, the cuts (name, net, moved terminals as
# instance and node position), and each state's two measurements. A state named "" prints pm_deg itself; named states print
# pm_STATE_deg and pm_deg holds the least of them.
set loops {
    bufloop {
        cell   laitune_buffer
        deck   bench/bufloop.sp
        blocks {}
        figures {}
        cuts {
            first {first {{xrf 2}}}
            gate  {gate  {{xp1 2} {xn1 2}}}
        }
        states {
            {} {first gate}
        }
    }
    tailloop {
        cell   laitune_tail
        deck   bench/tailloop.sp
        blocks {ip/laitune_coil.spice}
        figures {tail_mv tail_closed_mv}
        cuts {
            gate   {iref {{xmf 2}}}
            source {bias {{xmf 3}}}
        }
        states {
            open   {open_gate open_source}
            closed {closed_gate closed_source}
        }
    }
}

# Two cuts of one loop differ only by the simulator's arithmetic, within
# 0.001 deg on both loops at tt, ss, ff and ss_hot (design notes, section
# 25). A cut that leaves a path of the loop whole moves the margin by more:
# 0.36 deg for the tail with 1 ohm in its supply, 4.7 deg in
# tests/cases/loop_two_pole.sp. The margin is then not the loop's.
set agree_deg 0.01

# ---------------------------------------------------------------- inputs
if {$argc != 1 || ![dict exists $loops [lindex $argv 0]]} {
    puts stderr "usage: tclsh bench/loop.tcl [join [dict keys $loops] |]"
    exit 2
}
set bench [lindex $argv 0]
set loop [dict get $loops $bench]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "$bench: $name is not set"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)

try {
    # ------------------------------------------------------------ cut copies
    set cell [dict get $loop cell]
    set netlist [fileutil::cat $env(SIGNOFF_NETLIST)]
    set cuts {}
    dict for {cut spec} [dict get $loop cuts] {
        lassign $spec net moved
        append cuts [cut_subckt $netlist $cell ${cell}_cut_$cut $net $moved]
    }
    write_file [file join $work cuts.spice] $cuts

    # ------------------------------------------------------------ deck
    # The deck's title line, then the corner, the cells, the cut copies and
    # the other blocks, then the deck's body
    set source [split [fileutil::cat [file join $root [dict get $loop deck]]] \n]
    set deck [list [lindex $source 0]]
    lappend deck ".include [file normalize $env(SIGNOFF_HEADER)]"
    lappend deck ".include [file normalize $env(SIGNOFF_NETLIST)]"
    lappend deck ".include [file join $work cuts.spice]"
    foreach block [dict get $loop blocks] {
        lappend deck ".include [file join $root $block]"
    }
    lappend deck {*}[lrange $source 1 end]
    write_file [file join $work $bench.sp] [join $deck \n]

    # wrdata writes into the folder that ngspice runs in
    cd $work
    set log [run_spice $work $bench.sp $bench]

    # figures that the deck prints itself, each once
    foreach name [dict get $loop figures] {
        set found [regexp -all -line -inline "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $log]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "the deck printed $name [expr {[llength $found] / 2}] times, or not as a number"
        }
        puts "$name = [lindex $found 1]"
    }

    # ------------------------------------------------------------ margins
    set data [read_wrdata [file join $work injection.dat]]
    set worst {}
    dict for {state measurements} [dict get $loop states] {
        set results {}
        foreach measurement $measurements {
            set result [measured_margin $data $measurement]
            puts "pm_${measurement}_deg = [figure_text [dict get $result pm_deg]]"
            puts "f_unity_${measurement}_mhz = [figure_text [expr {[dict get $result f_unity] * 1e-6}]]"
            puts "dc_gain_${measurement}_db = [figure_text [dict get $result dc_gain_db]]"
            lappend results $result
        }
        set margin [agreeing_margin {*}$results $agree_deg]
        if {$state ne ""} {
            puts "pm_${state}_deg = [figure_text $margin]"
        }
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    puts "pm_deg = [figure_text $worst]"
} on error {message} {
    puts stderr "$bench: $message"
    exit 1
}
