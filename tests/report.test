# ============================================================================
# report.test  cases for the phase-noise report
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set reportScript [file join [file dirname [file normalize [info script]]] .. scripts model_report.tcl]

set scratch [makeDirectory report_scratch]

# Model run of one corner: every point at the given total, the row's
# figure the worst of them
proc model_run {folder totals {row {}}} {
    file mkdir $folder
    set text ""
    foreach point {lo_1p10 lo_0p45 hi_0p10 hi_0p45} total $totals {
        foreach {name value} [list f_model_ghz 2.5 model_amplitude_v 0.8 tank_rp_ohm 250 \
                startup_ratio 4 model_kvco_mhz_v 500 pn_leeson_dbc_hz -121 pn_eq3_dbc_hz -118 \
                pn_gate_bias_dbc_hz -115 pn_total_dbc_hz $total pn_total_eq3_dbc_hz -113 \
                pn_excluded_tune_line_dbc_hz -105] {
            append text "${name}_$point = $value\n"
        }
    }
    if {$row eq {}} {
        set row [tcl::mathfunc::max {*}$totals]
    }
    append text "pn_1mhz_dbc_hz = $row\n"
    set channel [open [file join $folder command.log] w]
    puts -nonewline $channel $text
    close $channel
}

# Tail run of one corner, {point pn_tail ...}. Each point has three device
# terms, xmd 200, xrf1 40 and xmo 20 pA/rtHz at 1 MHz, and twice that at
# 100 kHz. The total is their sum in power.
proc tail_run {folder figures {terms {xmd 200 xrf1 40 xmo 20}}} {
    file mkdir $folder
    set text ""
    foreach {point pn} $figures {
        set power 0.0
        foreach {device value} $terms {
            append text "term_1mhz_pa_rthz_${point}_$device = $value\n"
            append text "term_100khz_pa_rthz_${point}_$device = [expr {2 * $value}]\n"
            set power [expr {$power + $value ** 2}]
        }
        set total [expr {sqrt($power)}]
        foreach {name value} [list tail_v 0.39 tail_current_ma 2.62 dfdi_up_mhz_ma -56.7 \
                dfdi_down_mhz_ma -56.5 amplitude_v 0.80 tail_noise_1mhz_pa_rthz $total \
                tail_noise_100khz_pa_rthz [expr {2 * $total}] pn_tail_100khz_dbc_hz [expr {$pn + 14}] \
                pn_tail_1mhz_dbc_hz $pn] {
            append text "${name}_$point = $value\n"
        }
    }
    set channel [open [file join $folder command.log] w]
    puts -nonewline $channel $text
    close $channel
}

set allPoints {lo_0p10 lo_0p45 lo_1p10 hi_0p10 hi_0p45 hi_1p10}

# Every point at pn, but point at its own figure
proc tail_points {pn args} {
    set figures [dict create]
    foreach point $::allPoints {
        dict set figures $point $pn
    }
    dict merge $figures [dict create {*}$args]
}

proc report {args} {
    set channel [open |[list [info nameofexecutable] $::reportScript noise {*}$args 2>@1] r]
    set text [read $channel]
    set status [catch {close $channel}]
    list $status $text
}

test report-tail-sum {the tail column adds to the row's total where the model has the point} -setup {
    file delete -force $scratch
    model_run [file join $scratch model tt] {-122.4 -115.2 -117.2 -114.1}
    tail_run [file join $scratch tail spec tail_noise tt] [tail_points -104.0 lo_0p45 -101.7 hi_0p45 -99.6]
} -body {
    lassign [report --tail [file join $scratch tail] [file join $scratch model tt]] status text
    list $status \
        [regexp -line {^tt\s+lo_0p45 .* -101\.7\s+-101\.5$} $text] \
        [regexp -line {^tt\s+hi_0p45 .* -99\.6\s+-99\.4$} $text] \
        [regexp -line {^tt\s+lo_0p10 .* -104\.0\s+-$} $text] \
        [regexp -line {^Worst total -114\.1 } $text] \
        [regexp -line {^Worst tail-path estimate -99\.6 dBc/Hz at tt, hi_0p45 } $text]
} -result {0 1 1 1 1 1}

test report-left-out {the report names the sources and points that its totals leave out} -setup {
    file delete -force $scratch
    model_run [file join $scratch model tt] {-122.4 -115.2 -117.2 -114.1}
    tail_run [file join $scratch tail spec tail_noise tt] [tail_points -104.0]
} -body {
    lassign [report --tail [file join $scratch tail] [file join $scratch model tt]] status text
    list $status \
        [regexp {Left out of these totals: the tail path} $text] \
        [regexp {the band-switch bias resistors \(not estimated yet\)} $text] \
        [regexp {low band at 0\.1 V and the\nhigh band at 1\.1 V} $text] \
        [regexp {it still leaves out the band-switch bias resistors} $text]
} -result {0 1 1 1 1}

test report-tail-worst-first {the worst tail point is named, worst in the first corner} -setup {
    file delete -force $scratch
    foreach corner {ss ff} {
        model_run [file join $scratch model $corner] {-122.4 -115.2 -117.2 -114.1}
    }
    tail_run [file join $scratch tail spec tail_noise ss] [tail_points -104.0 hi_0p10 -98.2]
    tail_run [file join $scratch tail spec tail_noise ff] [tail_points -104.0 lo_1p10 -99.1]
} -body {
    lassign [report --tail [file join $scratch tail] [file join $scratch model ss] \
        [file join $scratch model ff]] status text
    list $status [regexp -line {^Worst tail-path estimate -98\.2 dBc/Hz at ss, hi_0p10 } $text]
} -result {0 1}

test report-tail-worst-last {the worst tail point is named, worst in the last corner} -setup {
    file delete -force $scratch
    foreach corner {ss ff} {
        model_run [file join $scratch model $corner] {-122.4 -115.2 -117.2 -114.1}
    }
    tail_run [file join $scratch tail spec tail_noise ss] [tail_points -104.0 hi_0p10 -99.1]
    tail_run [file join $scratch tail spec tail_noise ff] [tail_points -104.0 lo_1p10 -98.2]
} -body {
    lassign [report --tail [file join $scratch tail] [file join $scratch model ss] \
        [file join $scratch model ff]] status text
    list $status [regexp -line {^Worst tail-path estimate -98\.2 dBc/Hz at ff, lo_1p10 } $text]
} -result {0 1}

test report-tail-terms {the worst point's device terms are listed largest first with their sum} -setup {
    file delete -force $scratch
    model_run [file join $scratch model tt] {-122.4 -115.2 -117.2 -114.1}
    tail_run [file join $scratch tail spec tail_noise tt] [tail_points -104.0 hi_0p10 -99.6] \
        {xmo 20 xrf1 40 xmd 200}
} -body {
    lassign [report --tail [file join $scratch tail] [file join $scratch model tt]] status text
    set devices [regexp -all -inline -line {^(xmd|xrf1|xmo)\s} $text]
    list $status [lmap {line device} $devices {set device}] \
        [regexp -line {^xmd\s+400\.00\s+200\.00\s+95\.24%$} $text] \
        [regexp -line {^sum\s+409\.88\s+204\.94$} $text]
} -result {0 {xmd xrf1 xmo} 1 1}

test report-tail-alone {the tail mode prints the tail path without model runs} -setup {
    file delete -force $scratch
    tail_run [file join $scratch tail spec tail_noise ss] [tail_points -104.0 lo_1p10 -101.3]
    tail_run [file join $scratch tail spec tail_noise tt] [tail_points -105.0]
} -body {
    set channel [open |[list [info nameofexecutable] $::reportScript tail [file join $scratch tail] tt ss 2>@1] r]
    set text [read $channel]
    set status [expr {[catch {close $channel}] ? 1 : 0}]
    list $status [regexp -line {^ss\s+lo_1p10 .* -101\.3\s+-$} $text] \
        [regexp -line {^Worst tail-path estimate -101\.3 dBc/Hz at ss, lo_1p10 } $text] \
        [regexp {Phase-noise estimate} $text]
} -result {0 1 1 0}

test report-tail-no-terms {a tail run without device terms fails} -setup {
    file delete -force $scratch
    model_run [file join $scratch model tt] {-122.4 -115.2 -117.2 -114.1}
    tail_run [file join $scratch tail spec tail_noise tt] [tail_points -104.0] {}
} -body {
    lassign [report --tail [file join $scratch tail] [file join $scratch model tt]] status text
    list $status [string match "*printed no device terms for lo_0p10*" $text]
} -result {1 1}

test report-no-tail {without --tail only the row's table is printed} -setup {
    file delete -force $scratch
    model_run [file join $scratch model tt] {-122.4 -115.2 -117.2 -114.1}
} -body {
    lassign [report [file join $scratch model tt]] status text
    list $status [regexp {Tail noise path} $text]
} -result {0 0}

test report-missing-tail-figure {a tail run without a point's estimate fails} -setup {
    file delete -force $scratch
    model_run [file join $scratch model tt] {-122.4 -115.2 -117.2 -114.1}
    tail_run [file join $scratch tail spec tail_noise tt] [dict remove [tail_points -104.0] hi_1p10]
} -body {
    lassign [report --tail [file join $scratch tail] [file join $scratch model tt]] status text
    list $status [string match *printed\ no\ pn_tail_1mhz_dbc_hz_hi_1p10* $text]
} -result {1 1}

test report-missing-tail-run {a corner without a tail run fails} -setup {
    file delete -force $scratch
    model_run [file join $scratch model ss] {-122.4 -115.2 -117.2 -114.1}
} -body {
    lassign [report --tail [file join $scratch tail] [file join $scratch model ss]] status text
    list $status [string match *command.log\ does\ not\ exist* $text]
} -result {1 1}

test report-row-apart {a row figure other than the worst total fails} -setup {
    file delete -force $scratch
    model_run [file join $scratch model tt] {-122.4 -115.2 -117.2 -114.1} -120.7
} -body {
    lassign [report [file join $scratch model tt]] status text
    list $status [string match *printed\ pn_1mhz_dbc_hz\ -120.7* $text]
} -result {1 1}

test report-garbled-total {a garbled total fails} -setup {
    file delete -force $scratch
    model_run [file join $scratch model tt] {-122.4 -115.2x -117.2 -114.1} -114.1
} -body {
    lassign [report [file join $scratch model tt]] status text
    list $status [string match *pn_total_dbc_hz_lo_0p45\ is\ not\ a\ number* $text]
} -result {1 1}

test report-tail-without-folder {--tail alone is a usage error} -body {
    lindex [report --tail] 0
} -result 1

# ---------------------------------------------------------------------------
# Ripple report
# ---------------------------------------------------------------------------

set rippleScript [file join [file dirname $reportScript] ripple_report.tcl]
set rippleLog [file join [file dirname [file normalize [info script]]] cases ripple_runs.log]

proc ripple_report {args} {
    set channel [open |[list [info nameofexecutable] $::rippleScript {*}$args 2>@1] r]
    set text [read $channel]
    set status [expr {[catch {close $channel}] ? 1 : 0}]
    list $status $text
}

test ripple-frozen {the frozen-gate pushing is the largest at the frozen frequencies} -body {
    lassign [ripple_report -frozen 1e5,1e6 $rippleLog] status text
    list $status \
        [regexp -line {^frozen_gate_pushing_mhz_v_tt = 67\.57 \(at 1e\+06 Hz\)$} $text] \
        [regexp -line {^frozen_gate_pushing_mhz_v_ss = 72 \(at 100000 Hz\)$} $text] \
        [regexp -line {^tt\s+5\.000\s+2\.640\s+131\.9\s+12\.7$} $text]
} -result {0 1 1 1}

test ripple-frozen-missing {a corner without a run at a frozen frequency fails} -setup {
    set channel [open $rippleLog]
    set lines [lsearch -all -inline -not [split [read $channel] \n] {ripple ss ripple_hz=1e5:*}]
    close $channel
    set log [makeFile [join $lines \n] ripple_missing.log]
} -body {
    lassign [ripple_report -frozen 1e5,1e6 $log] status text
    list $status [string match "*ss has no run at 100000 Hz*" $text]
} -result {1 1}

test ripple-garbled {a run with a garbled pushing figure fails} -setup {
    set channel [open $rippleLog]
    set text [string map {ripple_pushing_mhz_v=70.1 ripple_pushing_mhz_v=nan} [read $channel]]
    close $channel
    set log [makeFile $text ripple_garbled.log]
} -body {
    lassign [ripple_report -frozen 1e5,1e6 $log] status text
    list $status [string match "*printed no number for ripple_pushing_mhz_v*" $text]
} -result {1 1}

test ripple-empty {a log without ripple runs fails} -setup {
    set log [makeFile "SIGNOFF ERROR: the deck failed" ripple_empty.log]
} -body {
    lassign [ripple_report -frozen 1e5,1e6 $log] status text
    list $status [string match "*no ripple run found*" $text]
} -result {1 1}

removeDirectory report_scratch
cleanupTests
