# ============================================================================
# laitune_loop.tcl  loop gain by double injection, for the loop benches
# ============================================================================
# A loop is cut at one net. The terminals on one side of the cut move to a
# new net, and the cut copy of the block brings both sides out as ports, so
# a bench can put a series voltage source and a shunt current source
# between them. Two AC runs, one with each source, give the voltage and
# current loop gains Tv and Ti, and the loop gain is Middlebrook's
#
#     T = (Tv Ti - 1) / (Tv + Ti + 2)
#
# (R. D. Middlebrook, "Measurement of loop gain in feedback systems",
# International Journal of Electronics, 1975). It holds whatever the
# impedances on the two sides of the cut, so two cuts of one loop give the
# same T.

package require Tcl 8.6
package require math::complexnumbers
package require math::interpolate
package require laitune::meas

namespace eval ::laitune::loop {
    namespace export cut_subckt injection_gains double_injection \
        phase_margin measured_margin agreeing_margin
    namespace import ::math::complexnumbers::*
}

# ---------------------------------------------------------------------------
# cutting a subcircuit
# ---------------------------------------------------------------------------

# Node positions of one element line, from 0 after the element's name.
# X lines end their nodes at the subcircuit's name, the last word before
# the first parameter.
proc ::laitune::loop::Nodes {words} {
    set name [lindex $words 0]
    switch -- [string tolower [string index $name 0]] {
        x {
            set last [expr {[llength $words] - 1}]
            for {set index 1} {$index < [llength $words]} {incr index} {
                if {[string first = [lindex $words $index]] >= 0} {
                    set last [expr {$index - 1}]
                    break
                }
            }
            # at least one node and the subcircuit's name
            if {$last < 2} {
                error "cut_subckt: $name has no nodes"
            }
            return [expr {$last - 1}]
        }
        r - c - l - v - i - d { return 2 }
        m { return 4 }
        default {
            error "cut_subckt: $name is an element that cut_subckt does not read"
        }
    }
}

# Copy of subcircuit CELL from netlist TEXT, named NAME, cut at net NET.
# MOVED lists {instance position} pairs, position 1 being the instance's
# first node. Those terminals leave NET for the new net NET_cut; the rest
# stay on NET. The copy has the cell's ports, then NET where it is not
# already a port, then NET_cut. The bench that wires the injection knows
# which side is the loop's driver and which its load.
proc ::laitune::loop::cut_subckt {text cell name net moved} {
    if {[llength $moved] == 0} {
        error "cut_subckt: no terminal to move"
    }

    # continuation lines joined, so each element is one line
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    set starts [lsearch -all -regexp -nocase $lines "^\\s*\\.subckt\\s+[string tolower $cell](\\s|\$)"]
    if {[llength $starts] != 1} {
        error "cut_subckt: the netlist holds [llength $starts] subcircuits $cell, not one"
    }
    set start [lindex $starts 0]
    set end [lsearch -start $start -regexp -nocase $lines {^\s*\.ends\M}]
    if {$end < 0} {
        error "cut_subckt: $cell has no .ends"
    }

    set header [regexp -all -inline {\S+} [lindex $lines $start]]
    set ports {}
    foreach word [lrange $header 2 end] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
            break
        }
        lappend ports $word
    }
    set cut_net ${net}_cut
    set lower_net [string tolower $net]

    # the moved terminals, checked one by one
    set wanted [dict create]
    foreach pair $moved {
        lassign $pair instance position
        if {![string is integer -strict $position] || $position < 1} {
            error "cut_subckt: $instance: terminal position $position is not a node number"
        }
        dict lappend wanted [string tolower $instance] $position
    }

    set body {}
    set found [dict create]
    set kept 0
    foreach line [lrange $lines $start+1 $end-1] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] in {* ;}} {
            lappend body $line
            continue
        }
        # the trailing comment is left out of the cut copy
        set element [string trim [lindex [split $line {;}] 0]]
        if {[string index $element 0] eq "."} {
            lappend body $element
            continue
        }
        set words [regexp -all -inline {\S+} $element]
        set count [Nodes $words]
        set instance [string tolower [lindex $words 0]]
        set positions {}
        if {[dict exists $wanted $instance]} {
            if {[dict exists $found $instance]} {
                error "cut_subckt: $cell holds $instance twice"
            }
            dict set found $instance 1
            set positions [dict get $wanted $instance]
        }
        foreach position $positions {
            if {$position > $count} {
                error "cut_subckt: $instance has $count nodes, not $position"
            }
            if {[string tolower [lindex $words $position]] ne $lower_net} {
                error "cut_subckt: node $position of $instance is [lindex $words $position], not $net"
            }
            lset words $position $cut_net
        }
        for {set index 1} {$index <= $count} {incr index} {
            set node [string tolower [lindex $words $index]]
            if {$node eq $lower_net} {
                incr kept
            } elseif {$node eq [string tolower $cut_net] && $index ni $positions} {
                error "cut_subckt: $cell already has a net $cut_net"
            }
        }
        lappend body [join $words]
    }
    foreach instance [dict keys $wanted] {
        if {![dict exists $found $instance]} {
            error "cut_subckt: $cell has no instance $instance"
        }
    }
    set is_port [expr {$lower_net in [string tolower $ports]}]
    if {$kept == 0 && !$is_port} {
        error "cut_subckt: every terminal on $net moves, so one side of the cut is empty"
    }

    set added [list $cut_net]
    if {!$is_port} {
        set added [list $net $cut_net]
    }
    set out [list "* $name: $cell cut at $net, generated by laitune::loop::cut_subckt;\
        $cut_net holds [join [lmap pair $moved {join $pair :}] {, }]"]
    lappend out ".subckt $name [join $ports] [join $added]"
    lappend out {*}$body
    lappend out ".ends $name"
    return [join $out \n]\n
}

# ---------------------------------------------------------------------------
# loop gain
# ---------------------------------------------------------------------------

# Voltage and current loop gains at one frequency, as complex numbers of
# math::complexnumbers. The voltage source lies between the driver side
# (DRIVER) and the load side (LOAD), with the load side at the positive
# end, and its first run gives the two side voltages. The second run
# drives the current source, of INJECTED amperes from ground into the
# driver side, and gives CURRENT, the voltage source's branch current as
# ngspice prints it: from the load side into the source.
#
#     Tv = -v(driver) / v(load)
#     Ti = -i(driver) / i(load)
#
# where i(load) = -CURRENT flows through the source into the load, and
# i(driver) = i(load) - INJECTED flows out of the driver.
proc ::laitune::loop::injection_gains {driver load current {injected 1.0}} {
    set zero [complex 0.0 0.0]
    set into_load [- $zero $current]
    if {[mod $load] == 0.0 || [mod $into_load] == 0.0} {
        error "injection_gains: a zero load voltage or current, so the cut carries no signal"
    }
    set tv [- $zero [/ $driver $load]]
    set from_driver [- $into_load [complex $injected 0.0]]
    set ti [- $zero [/ $from_driver $into_load]]
    return [list $tv $ti]
}

# Middlebrook's T from Tv and Ti
proc ::laitune::loop::double_injection {tv ti} {
    set one [complex 1.0 0.0]
    set two [complex 2.0 0.0]
    set denominator [+ [+ $tv $ti] $two]
    if {[mod $denominator] == 0.0} {
        error "double_injection: Tv + Ti + 2 is zero"
    }
    return [/ [- [* $tv $ti] $one] $denominator]
}

# Unity-gain frequency and phase margin of a loop gain. FREQUENCIES rise,
# GAINS are complex loop gains at them. The phase is unwrapped from the
# lowest frequency, where a negative-feedback loop has its gain above
# unity and its phase near zero, and the gain must end the sweep below
# unity. The margin is read at every fall through unity, interpolated
# linearly in the logarithm of frequency, and the least one is returned
# with its frequency, in a dict of f_unity, pm_deg and dc_gain_db.
proc ::laitune::loop::phase_margin {frequencies gains} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $gains] != $count} {
        error "phase_margin: $count frequencies and [llength $gains] gains"
    }
    set pi [expr {acos(-1.0)}]

    set previous_f {}
    set previous_phase {}
    set db {}
    set phase {}
    foreach f $frequencies gain $gains {
        if {![string is double -strict $f] || $f <= 0.0} {
            error "phase_margin: frequency $f is not a positive number"
        }
        if {$previous_f ne "" && $f <= $previous_f} {
            error "phase_margin: the frequencies do not rise at $f"
        }
        set previous_f $f
        set magnitude [mod $gain]
        if {$magnitude == 0.0} {
            error "phase_margin: a zero loop gain at $f Hz"
        }
        lappend db [expr {20.0 * log10($magnitude)}]
        set angle [expr {[arg $gain] * 180.0 / $pi}]
        if {$previous_phase ne ""} {
            set angle [expr {$angle - 360.0 * round(($angle - $previous_phase) / 360.0)}]
        }
        lappend phase $angle
        set previous_phase $angle
    }

    set dc_db [lindex $db 0]
    if {$dc_db <= 0.0} {
        error "phase_margin: the loop gain starts at [format %.2f $dc_db] dB, below unity"
    }
    if {abs([lindex $phase 0]) > 90.0} {
        error "phase_margin: the loop gain starts at [format %.1f [lindex $phase 0]] deg, so the loop is not negative feedback or the cut's sides are swapped"
    }
    if {[lindex $db end] > 0.0} {
        error "phase_margin: the loop gain ends the sweep above unity, so a crossing may lie beyond it"
    }

    # Every fall through unity, the margin at each, and the least of them:
    # a resonance can lift the gain through unity again after the first
    # crossing. log f against gain in dB, rising in gain for interp-linear.
    set result {}
    for {set index 1} {$index < $count} {incr index} {
        set below [expr {$index - 1}]
        if {!([lindex $db $below] > 0.0 && [lindex $db $index] <= 0.0)} {
            continue
        }
        set log_below [expr {log10([lindex $frequencies $below])}]
        set log_above [expr {log10([lindex $frequencies $index])}]
        set log_unity [::math::interpolate::interp-linear \
            [list [lindex $db $index] $log_above [lindex $db $below] $log_below] 0.0]
        set phase_unity [::math::interpolate::interp-linear \
            [list $log_below [lindex $phase $below] $log_above [lindex $phase $index]] $log_unity]
        set margin [expr {180.0 + $phase_unity}]
        if {$result eq "" || $margin < [dict get $result pm_deg]} {
            set result [dict create \
                f_unity [expr {10.0 ** $log_unity}] \
                pm_deg $margin \
                dc_gain_db $dc_db]
        }
    }
    if {$result eq ""} {
        error "phase_margin: the loop gain never falls through unity"
    }
    return $result
}

# ---------------------------------------------------------------------------
# a bench's measurements
# ---------------------------------------------------------------------------

# Phase margin of MEASUREMENT from DATA, as read by
# laitune::meas::read_wrdata: the columns M_drv, M_ld (voltage run) and M_i
# (current run), each as _re and _im, against frequency. Returns the dict
# of phase_margin.
proc ::laitune::loop::measured_margin {data measurement} {
    foreach vector {drv ld i} {
        set $vector [lmap re [::laitune::meas::column $data ${measurement}_${vector}_re] \
                          im [::laitune::meas::column $data ${measurement}_${vector}_im] {
            complex $re $im
        }]
    }
    set gains [lmap d $drv l $ld current $i {
        double_injection {*}[injection_gains $d $l $current]
    }]
    return [phase_margin [::laitune::meas::column $data frequency] $gains]
}

# The margin of one loop state, the lesser of its two cuts' (dicts of
# phase_margin), which must agree within AGREE_DEG
proc ::laitune::loop::agreeing_margin {first second agree_deg} {
    set one [dict get $first pm_deg]
    set other [dict get $second pm_deg]
    set gap [expr {abs($one - $other)}]
    if {$gap > $agree_deg} {
        error "agreeing_margin: the two cuts differ by [format %.3f $gap] deg, over $agree_deg deg"
    }
    return [expr {min($one, $other)}]
}

package provide laitune::loop 1.0
