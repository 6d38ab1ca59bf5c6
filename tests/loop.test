# ============================================================================
# loop.test  tcltest cases for laitune::loop and bench/loop.tcl
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDirectory [file dirname [file normalize [info script]]]
set projectDirectory [file dirname $testDirectory]
set caseDirectory [file join $testDirectory cases]
set loopScript [file join $projectDirectory bench loop.tcl]

lappend auto_path [file join $projectDirectory meas]
package require laitune::meas
package require laitune::model
package require laitune::loop
namespace import ::math::complexnumbers::complex ::math::complexnumbers::mod

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    laitune_loop_[pid]]
file mkdir $scratch

set pi [expr {acos(-1.0)}]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc read_case {name} {
    set channel [open [file join $::caseDirectory $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Expected result is {value tolerance}
proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

# The element lines of a netlist text, comments and blank lines left out
proc elements {text} {
    lmap line [split $text \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "*"} continue
        string trim $line
    }
}

# T = T0 / ((1 + j f/p1) (1 + j f/p2)) at each frequency
proc two_pole {frequencies t0 p1 p2} {
    lmap f $frequencies {
        ::math::complexnumbers::/ [complex $t0 0.0] \
            [::math::complexnumbers::* [complex 1.0 [expr {$f / $p1}]] [complex 1.0 [expr {$f / $p2}]]]
    }
}

# Frequencies at 40 a decade from 1e3 to 1e9 Hz
proc sweep {} {
    lmap index [lseq 0 240] {expr {1e3 * 10.0 ** ($index / 40.0)}}
}
if {[info commands lseq] eq ""} {
    proc lseq {from to} {
        set result {}
        for {set index $from} {$index <= $to} {incr index} {lappend result $index}
        return $result
    }
}

# ---------------------------------------------------------------------------
# cut_subckt
# ---------------------------------------------------------------------------

test loop-1.1 {the moved terminals go to NET_cut and both sides become ports} -body {
    set text [::laitune::loop::cut_subckt [read_case loop_cut.spice] amp amp_cut_out out {{xr1 1}}]
    elements $text
} -result {{.subckt amp_cut_out in out_p vdd vss out out_cut} {m1 out in vss vss nch w=1u l=0.1u} {m2 out in vdd vdd pch w=2u l=0.1u} {xr1 out_cut fb vss rpoly w=0.5u l=10u} {rf fb in 100k} {r2 mid out_p 1k} {r3 mid_cut vss 1k} {m3 out2 in2 vss vss nch w=1u l=0.1u} {r4 in2 out 1k} {r5 out2 out_p 1k} {.ends amp_cut_out}}

test loop-1.2 {a continuation line is read with its element} -body {
    set text [::laitune::loop::cut_subckt [read_case loop_cut.spice] amp amp_cut_in in2 {{m3 2}}]
    lsearch -inline [elements $text] {m3 *}
} -result {m3 out2 in2_cut vss vss nch w=1u l=0.1u}

test loop-1.3 {an X instance's position counts its nodes, not its parameters} -body {
    set text [::laitune::loop::cut_subckt [read_case loop_cut.spice] amp amp_cut_fb fb {{xr1 2}}]
    lsearch -inline [elements $text] {xr1 *}
} -result {xr1 out fb_cut vss rpoly w=0.5u l=10u}

test loop-1.4 {a cut at a port adds only NET_cut} -body {
    set text [::laitune::loop::cut_subckt [read_case loop_cut.spice] amp amp_cut_port in {{m1 2}}]
    lindex [elements $text] 0
} -result {.subckt amp_cut_port in out_p vdd vss in_cut}

test loop-1.5 {a terminal that is not on the net fails} -body {
    ::laitune::loop::cut_subckt [read_case loop_cut.spice] amp amp_cut out {{m1 2}}
} -returnCodes error -result {cut_subckt: node 2 of m1 is in, not out}

test loop-1.6 {a missing instance fails} -body {
    ::laitune::loop::cut_subckt [read_case loop_cut.spice] amp amp_cut out {{m9 1}}
} -returnCodes error -result {cut_subckt: amp has no instance m9}

test loop-1.7 {a position past the nodes fails} -body {
    ::laitune::loop::cut_subckt [read_case loop_cut.spice] amp amp_cut out {{rf 3}}
} -returnCodes error -result {cut_subckt: rf has 2 nodes, not 3}

test loop-1.8 {a missing cell fails} -body {
    ::laitune::loop::cut_subckt [read_case loop_cut.spice] nokit_amp amp_cut out {{rf 1}}
} -returnCodes error -result {cut_subckt: the netlist holds 0 subcircuits nokit_amp, not one}

test loop-1.9 {moving every terminal of an inner net fails} -body {
    ::laitune::loop::cut_subckt [read_case loop_cut.spice] amp amp_cut fb {{xr1 2} {rf 1}}
} -returnCodes error -result {cut_subckt: every terminal on fb moves, so one side of the cut is empty}

test loop-1.10 {a cell that already has NET_cut fails} -body {
    ::laitune::loop::cut_subckt [read_case loop_cut.spice] amp amp_cut mid {{r2 1}}
} -returnCodes error -result {cut_subckt: amp already has a net mid_cut}

test loop-1.11 {a position that is not a number fails} -body {
    ::laitune::loop::cut_subckt [read_case loop_cut.spice] amp amp_cut out {{rf d}}
} -returnCodes error -result {cut_subckt: rf: terminal position d is not a node number}

# ---------------------------------------------------------------------------
# injection_gains and double_injection
# ---------------------------------------------------------------------------

# An inverting amplifier of gain A with output resistance Ro drives a load
# RL that is also its input; the cut lies between Ro and RL, r = Ro / RL.
# Voltage run: Tv = A + r. Current run: Ti = (A + 1) / r. The loop gain is
# A / (1 + r).
proc amplifier_case {a r} {
    # voltage run with v(load) = 1
    set load [complex 1.0 0.0]
    set driver [complex [expr {-($a + $r)}] 0.0]
    # current run: i(load) = 1 / (1 + Ti), printed as its negative
    set ti [expr {($a + 1.0) / $r}]
    set current [complex [expr {-1.0 / (1.0 + $ti)}] 0.0]
    ::laitune::loop::injection_gains $driver $load $current
}

test loop-2.1 {Tv and Ti of the amplifier} -body {
    lassign [amplifier_case 10.0 0.5] tv ti
    list [format %.6f [::math::complexnumbers::real $tv]] [format %.6f [::math::complexnumbers::real $ti]]
} -result {10.500000 22.000000}

test loop-2.2 {double injection gives A / (1 + r), not Tv or Ti} -body {
    ::math::complexnumbers::real [::laitune::loop::double_injection {*}[amplifier_case 10.0 0.5]]
} -match near -result {6.666667 1e-6}

test loop-2.3 {double injection with the impedances the other way round} -body {
    ::math::complexnumbers::real [::laitune::loop::double_injection {*}[amplifier_case 10.0 4.0]]
} -match near -result {2.0 1e-9}

test loop-2.4 {a cut that carries no signal fails} -body {
    ::laitune::loop::injection_gains [complex 1.0 0.0] [complex 0.0 0.0] [complex 1.0 0.0]
} -returnCodes error -result {injection_gains: a zero load voltage or current, so the cut carries no signal}

# ---------------------------------------------------------------------------
# phase_margin
# ---------------------------------------------------------------------------

# Two poles p1, p2 and gain T0: |T| = 1 at f with
# (1 + (f/p1)^2)(1 + (f/p2)^2) = T0^2, and PM = 180 - atan(f/p1) - atan(f/p2)
proc two_pole_margin {t0 p1 p2} {
    # bisection on log f
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set value [expr {(1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2) - $t0 ** 2}]
        if {$value > 0} {set high $f} else {set low $f}
    }
    list $f [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1.0)}]
}

test loop-3.1 {phase margin of a two-pole loop} -body {
    lassign [two_pole_margin 100.0 1e4 1e6] f pm
    set result [::laitune::loop::phase_margin [sweep] [two_pole [sweep] 100.0 1e4 1e6]]
    list [expr {abs([dict get $result pm_deg] - $pm) < 0.05}] \
        [expr {abs([dict get $result f_unity] / $f - 1.0) < 2e-3}] \
        [format %.3f [dict get $result dc_gain_db]]
} -result {1 1 39.957}

test loop-3.2 {the phase is unwrapped past -180 degrees} -body {
    # three poles: the phase passes -180 below unity gain, so the margin is
    # negative and must not wrap to a positive figure
    set frequencies [sweep]
    set gains [lmap gain [two_pole $frequencies 1000.0 1e4 1e5] f $frequencies {
        ::math::complexnumbers::/ $gain [complex 1.0 [expr {$f / 1e5}]]
    }]
    expr {[dict get [::laitune::loop::phase_margin $frequencies $gains] pm_deg] < 0}
} -result 1

test loop-3.3 {a loop gain below unity at the lowest frequency fails} -body {
    ::laitune::loop::phase_margin [sweep] [two_pole [sweep] 0.5 1e4 1e6]
} -returnCodes error -result {phase_margin: the loop gain starts at -6.06 dB, below unity}

test loop-3.4 {a loop gain that never reaches unity fails} -body {
    ::laitune::loop::phase_margin [sweep] [two_pole [sweep] 1e9 1e8 1e9]
} -returnCodes error -result {phase_margin: the loop gain ends the sweep above unity, so a crossing may lie beyond it}

# One pole at 10 kHz with a gain of 100 crosses unity near 1 MHz with
# about 90 deg. A resonance at 3 MHz with Q = 5 lifts the gain through
# unity again, and its second fall, past the resonance, has the least
# margin, which is the one returned.
test loop-3.8 {a resonance past the first crossing gives the least margin} -body {
    set frequencies [sweep]
    set gains [lmap f $frequencies {
        set x [expr {$f / 3e6}]
        ::math::complexnumbers::/ [complex 100.0 0.0] \
            [::math::complexnumbers::* [complex 1.0 [expr {$f / 1e4}]] \
                                       [complex [expr {1.0 - $x * $x}] [expr {$x / 5.0}]]]
    }]
    set result [::laitune::loop::phase_margin $frequencies $gains]
    list [expr {[dict get $result f_unity] > 3e6}] [expr {[dict get $result pm_deg] < 30.0}]
} -result {1 1}

test loop-3.5 {a positive-feedback loop, or swapped sides, fails} -body {
    ::laitune::loop::phase_margin [sweep] [two_pole [sweep] -100.0 1e4 1e6]
} -returnCodes error -result {phase_margin: the loop gain starts at 174.2 deg, so the loop is not negative feedback or the cut's sides are swapped}

test loop-3.6 {frequencies that do not rise fail} -body {
    ::laitune::loop::phase_margin {1e3 1e3} [two_pole {1e3 1e3} 100.0 1e4 1e6]
} -returnCodes error -result {phase_margin: the frequencies do not rise at 1e3}

test loop-3.7 {unequal lengths fail} -body {
    ::laitune::loop::phase_margin {1e3 1e4 1e5} [two_pole {1e3 1e4} 100.0 1e4 1e6]
} -returnCodes error -result {phase_margin: 3 frequencies and 2 gains}

# ---------------------------------------------------------------------------
# agreeing_margin
# ---------------------------------------------------------------------------

test loop-4.1 {two cuts that agree give the lesser margin} -body {
    ::laitune::loop::agreeing_margin {pm_deg 61.004} {pm_deg 61.0} 0.01
} -result 61.0

test loop-4.2 {two cuts that differ fail} -body {
    ::laitune::loop::agreeing_margin {pm_deg 61.0} {pm_deg 61.5} 0.01
} -returnCodes error -result {agreeing_margin: the two cuts differ by 0.500 deg, over 0.01 deg}

# ---------------------------------------------------------------------------
# ngspice: a behavioural loop with a known loop gain
# ---------------------------------------------------------------------------

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc run_two_pole {} {
    file copy -force [file join $::caseDirectory loop_two_pole.sp] $::scratch
    set here [pwd]
    cd $::scratch
    try {
        ::laitune::model::run_spice $::scratch loop_two_pole.sp loop.test
    } finally {
        cd $here
    }
    ::laitune::meas::read_wrdata [file join $::scratch injection.dat]
}

# T = 100 / (1 + j w R2 C2) * ZL / (Ro + ZL), ZL = RL || 1/(j w CL)
proc analytic_two_pole {f} {
    set w [expr {2.0 * $::pi * $f}]
    set zl [::math::complexnumbers::/ [complex 10e3 0.0] [complex 1.0 [expr {$w * 10e3 * 100e-12}]]]
    ::math::complexnumbers::* \
        [::math::complexnumbers::/ [complex 100.0 0.0] [complex 1.0 [expr {$w * 1e3 * 1e-9}]]] \
        [::math::complexnumbers::/ $zl [::math::complexnumbers::+ [complex 1e3 0.0] $zl]]
}

test loop-5.1 {both cuts of the single loop give the analytic loop gain} -constraints ngspice -body {
    set data [run_two_pole]
    set worst 0.0
    foreach cut {single_in single_mid} {
        set columns {}
        foreach vector {drv ld i} {
            dict set columns $vector [lmap re [::laitune::meas::column $data ${cut}_${vector}_re] \
                im [::laitune::meas::column $data ${cut}_${vector}_im] {complex $re $im}]
        }
        foreach f [::laitune::meas::column $data frequency] \
                d [dict get $columns drv] l [dict get $columns ld] i [dict get $columns i] {
            set t [::laitune::loop::double_injection {*}[::laitune::loop::injection_gains $d $l $i]]
            set exact [analytic_two_pole $f]
            set error [expr {[mod [::math::complexnumbers::- $t $exact]] / [mod $exact]}]
            set worst [expr {max($worst, $error)}]
        }
    }
    expr {$worst < 1e-3}
} -result 1

test loop-5.2 {the single loop's margin matches the analytic one at both cuts} -constraints ngspice -body {
    set data [run_two_pole]
    set frequencies [::laitune::meas::column $data frequency]
    set exact [::laitune::loop::phase_margin $frequencies [lmap f $frequencies {analytic_two_pole $f}]]
    set margin [::laitune::loop::agreeing_margin \
        [::laitune::loop::measured_margin $data single_in] \
        [::laitune::loop::measured_margin $data single_mid] 0.01]
    expr {abs($margin - [dict get $exact pm_deg]) < 0.01}
} -result 1

# Planted case for the cuts' agreement: the dual copies add a second path
# that the cut at the input leaves whole
test loop-5.3 {a cut that leaves a path whole disagrees with one that breaks it} -constraints ngspice -body {
    set data [run_two_pole]
    ::laitune::loop::agreeing_margin \
        [::laitune::loop::measured_margin $data dual_in] \
        [::laitune::loop::measured_margin $data dual_mid] 0.01
} -returnCodes error -match glob -result {agreeing_margin: the two cuts differ by *}

# ---------------------------------------------------------------------------
# bench/loop.tcl
# ---------------------------------------------------------------------------

proc run_loop {args} {
    set code [catch {exec [info nameofexecutable] $::loopScript {*}$args 2>@1} output]
    list $code $output
}

test loop-6.1 {an unknown loop is refused} -body {
    lindex [run_loop nokit_loop] 0
} -result 1

test loop-6.2 {a run without the sign-off's settings fails} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {unset env($name)}
} -body {
    run_loop bufloop
} -cleanup {
    array set env $saved
} -result {1 {bufloop: SIGNOFF_DIR is not set
child process exited abnormally}}

file delete -force $scratch
cleanupTests
