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

# Tail run of one corner, {point pn_tail ...}
proc tail_run {folder figures} {
    file mkdir $folder
    set text ""
    foreach {point pn} $figures {
        foreach {name value} [list tail_v 0.39 tail_current_ma 2.62 tail_noise_pa_rthz 204.4 \
                tail_reference_share_pct 81.9 dfdi_up_mhz_ma -56.7 dfdi_down_mhz_ma -56.5 \
                amplitude_v 0.80 pn_tail_dbc_hz $pn] {
            append text "${name}_$point = $value\n"
        }
    }
    set channel [open [file join $folder command.log] w]
    puts -nonewline $channel $text
    close $channel
}

proc report {args} {
    set channel [open |[list [info nameofexecutable] $::reportScript noise {*}$args 2>@1] r]
    set text [read $channel]
    set status [catch {close $channel}]
    list $status $text
}

test report-tail-sum {the tail column adds to the row's total at its point} -setup {
    file delete -force $scratch
    model_run [file join $scratch model tt] {-122.4 -115.2 -117.2 -114.1}
    tail_run [file join $scratch tail spec tail_noise tt] {lo_0p45 -101.7 hi_0p45 -99.6}
} -body {
    lassign [report --tail [file join $scratch tail] [file join $scratch model tt]] status text
    list $status \
        [regexp -line {^tt\s+lo_0p45 .* -101\.7\s+-101\.5$} $text] \
        [regexp -line {^tt\s+hi_0p45 .* -99\.6\s+-99\.4$} $text] \
        [regexp -line {^Worst total -114\.1 } $text] \
        [regexp -line {^Worst tail-path estimate -99\.6 } $text]
} -result {0 1 1 1 1}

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
    tail_run [file join $scratch tail spec tail_noise tt] {lo_0p45 -101.7}
} -body {
    lassign [report --tail [file join $scratch tail] [file join $scratch model tt]] status text
    list $status [string match *printed\ no\ pn_tail_dbc_hz_hi_0p45* $text]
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

removeDirectory report_scratch
cleanupTests
