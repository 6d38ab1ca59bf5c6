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
        [regexp {the band-switch bias resistors \(left to the estimate mode\)} $text] \
        [regexp {low band at 0\.1 V and the\nhigh band at 1\.1 V} $text] \
        [regexp {it still leaves out the band-switch bias resistors, which only the estimate mode adds} $text]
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
# Whole estimate
# ---------------------------------------------------------------------------

# Figures of one corner's model_noise and tail_noise runs at every point.
# At 1 MHz the terms are Leeson -121, gate -118, tail -118 and band -140
# dBc/Hz, which sum to -114.0; 100 kHz is 20 dB up and 3 MHz 9.5 dB down.
# overrides is a dict of figure names and values, a value of {} drops it.
proc estimate_run {root corner {overrides {}}} {
    set model {}
    set tail {}
    foreach point $::allPoints {
        foreach {label shift} {100khz 20 1mhz 0 3mhz -9.5} {
            foreach {name value} {pn_leeson -121 pn_gate_bias -118 pn_tune_line -107} {
                dict set model ${name}_${label}_dbc_hz_$point [expr {$value + $shift}]
            }
            foreach {name value} {pn_tail -118 pn_band -140} {
                dict set tail ${name}_${label}_dbc_hz_$point [expr {$value + $shift}]
            }
            dict set tail tail_noise_${label}_pa_rthz_$point 200
            dict set tail band_noise_${label}_nv_rthz_$point 40
        }
        dict set model f_transistor_ghz_$point 2.5
        foreach {name value} {f0_ghz 2.5 dfdi_up_mhz_ma -56.7 dfdi_down_mhz_ma -56.5 dfdv_up_mhz_v -0.87
                              dfdv_down_mhz_v -0.96 band_nodes_v 1.34 supply_current_ma 4.5 supply_v 1.1955
                              tail_gain_1mhz 50} {
            dict set tail ${name}_$point $value
        }
    }
    foreach {bench figures} [list model_noise $model tail_noise $tail] {
        dict for {name value} $overrides {
            if {[dict exists $figures $name]} {
                if {$value eq {}} {
                    dict unset figures $name
                } else {
                    dict set figures $name $value
                }
            }
        }
        set folder [file join $root spec $bench $corner]
        file mkdir $folder
        set channel [open [file join $folder command.log] w]
        dict for {name value} $figures {
            puts $channel "$name = $value"
        }
        close $channel
    }
}

proc estimate {args} {
    set channel [open |[list [info nameofexecutable] $::reportScript estimate {*}$args 2>@1] r]
    set text [read $channel]
    set status [expr {[catch {close $channel}] ? 1 : 0}]
    list $status $text
}

test report-estimate-columns {each term, the total and the tune line apart at each offset} -setup {
    file delete -force $scratch
    estimate_run $scratch tt
} -body {
    lassign [estimate $scratch $scratch tt] status text
    list $status \
        [regexp -line {^tt\s+lo_0p45\s+2\.5000\s+-121\.0\s+-118\.0\s+-116\.2\s+-118\.0\s+-140\.0\s+-114\.0\s+-107\.0$} $text] \
        [regexp -line {^tt\s+hi_1p10\s+2\.5000\s+-101\.0\s+-98\.0\s+-96\.2\s+-98\.0\s+-120\.0\s+-94\.0\s+-87\.0$} $text] \
        [regexp -line {^tt\s+lo_0p10\s+2\.5000\s+-130\.5\s+-127\.5\s+-125\.7\s+-127\.5\s+-149\.5\s+-123\.5\s+-116\.5$} $text] \
        [regexp {every source inside the IP} $text] [regexp {not\s+in the total} $text]
} -result {0 1 1 1 1 1}

test report-estimate-band {the band-switch table prints the nodes, slopes and densities} -setup {
    file delete -force $scratch
    estimate_run $scratch tt [list band_noise_1mhz_nv_rthz_hi_0p45 33.5 dfdv_up_mhz_v_hi_0p45 -1.25]
} -body {
    lassign [estimate $scratch $scratch tt] status text
    list $status [regexp -line {^tt\s+hi_0p45\s+1\.3400\s+-1\.250\s+-0\.960\s+40\.00\s+33\.50\s+40\.00$} $text]
} -result {0 1}

# At 1 MHz, hi_0p10 with the tail at -110 dBc/Hz sums to -109.07 and ss
# lo_1p10 at -112 to -110.61. At 3 MHz, ss lo_0p45 at -120 sums to -118.97.
test report-estimate-worst {the worst point is named per corner and overall at each offset} -setup {
    file delete -force $scratch
    estimate_run $scratch tt [list pn_tail_1mhz_dbc_hz_hi_0p10 -110]
    estimate_run $scratch ss [list pn_tail_1mhz_dbc_hz_lo_1p10 -112 pn_tail_3mhz_dbc_hz_lo_0p45 -120]
} -body {
    lassign [estimate $scratch $scratch tt ss] status text
    list $status \
        [regexp -line {^Worst at tt: -109\.1 dBc/Hz at hi_0p10$} $text] \
        [regexp -line {^Worst at ss: -110\.6 dBc/Hz at lo_1p10$} $text] \
        [regexp -line {^Worst total at 1 MHz: -109\.1 dBc/Hz at tt, hi_0p10$} $text] \
        [regexp -line {^Worst total at 3 MHz: -119\.0 dBc/Hz at ss, lo_0p45$} $text] \
        [regexp -line {^Worst total at 100 kHz: -94\.0 dBc/Hz at tt, lo_0p10$} $text]
} -result {0 1 1 1 1 1}

# P = 1.1955 V x 4.5 mA = 5.380 mW, FoM -174.66 and -169.72 at the worst
test report-estimate-fom {the figure of merit at every point and the worst} -setup {
    file delete -force $scratch
    estimate_run $scratch tt [list pn_tail_1mhz_dbc_hz_hi_0p10 -110]
} -body {
    lassign [estimate $scratch $scratch tt] status text
    list $status \
        [regexp -line {^tt\s+lo_0p10\s+2\.5000\s+4\.500\s+1\.1955\s+5\.380\s+-174\.7$} $text] \
        [regexp -line {^Worst FoM: -169\.7 dBc/Hz at tt, hi_0p10$} $text] \
        [regexp {vdd pin's voltage times the current} $text]
} -result {0 1 1 1}

# -109.07 dBc/Hz, 56.7 MHz/mA and a gain of 50 need 0.893 pA/rtHz
test report-estimate-reference {the iref requirement at the worst total} -setup {
    file delete -force $scratch
    estimate_run $scratch tt [list pn_tail_1mhz_dbc_hz_hi_0p10 -110]
} -body {
    lassign [estimate $scratch $scratch tt] status text
    list $status \
        [regexp -line {^iref_noise_1mhz_pa_rthz = 0\.893\d$} $text] \
        [regexp {worst total \(-109\.1 dBc/Hz at tt, hi_0p10\) through the tail's gain 50\.000 } $text]
} -result {0 1 1}

test report-estimate-reference-gain {twice the gain halves the requirement} -setup {
    file delete -force $scratch
    estimate_run $scratch tt [list pn_tail_1mhz_dbc_hz_hi_0p10 -110 tail_gain_1mhz_hi_0p10 100]
} -body {
    lassign [estimate $scratch $scratch tt] status text
    list $status [regexp -line {^iref_noise_1mhz_pa_rthz = 0\.446\d$} $text]
} -result {0 1}

test report-estimate-missing-band {a run without a band-switch term fails} -setup {
    file delete -force $scratch
    estimate_run $scratch tt [list pn_band_3mhz_dbc_hz_lo_1p10 {}]
} -body {
    lassign [estimate $scratch $scratch tt] status text
    list $status [string match "*printed no pn_band_3mhz_dbc_hz_lo_1p10*" $text]
} -result {1 1}

test report-estimate-missing-row-term {a model run without a point's Leeson term fails} -setup {
    file delete -force $scratch
    estimate_run $scratch tt [list pn_leeson_100khz_dbc_hz_hi_1p10 {}]
} -body {
    lassign [estimate $scratch $scratch tt] status text
    list $status [string match "*printed no pn_leeson_100khz_dbc_hz_hi_1p10*" $text]
} -result {1 1}

test report-estimate-garbled-current {a garbled supply current fails} -setup {
    file delete -force $scratch
    estimate_run $scratch tt [list supply_current_ma_lo_0p45 4.5mA]
} -body {
    lassign [estimate $scratch $scratch tt] status text
    list $status [string match "*supply_current_ma_lo_0p45 is not a number*" $text]
} -result {1 1}

test report-estimate-other-point {runs of different points fail} -setup {
    file delete -force $scratch
    estimate_run $scratch tt [list f_transistor_ghz_hi_0p45 2.45]
} -body {
    lassign [estimate $scratch $scratch tt] status text
    list $status [string match "*hi_0p45 at tt reads 2.45000 GHz in the model run and 2.50000 GHz*" $text]
} -result {1 1}

test report-estimate-missing-corner {a corner without its model run fails} -setup {
    file delete -force $scratch
    estimate_run $scratch tt
} -body {
    lassign [estimate $scratch $scratch tt ff] status text
    list $status [string match "*model_noise/ff/command.log does not exist*" $text]
} -result {1 1}

test report-estimate-usage {estimate without corners is a usage error} -body {
    lindex [estimate $scratch $scratch] 0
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
