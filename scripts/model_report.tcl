#!/usr/bin/env tclsh
# ============================================================================
# model_report.tcl  tables from the model bench's run folders
# ============================================================================
#   tclsh scripts/model_report.tcl fit RUN_FOLDER
#   tclsh scripts/model_report.tcl noise [--tail TAIL_OUT] RUN_FOLDER...
#   tclsh scripts/model_report.tcl tail TAIL_OUT CORNER...
#   tclsh scripts/model_report.tcl estimate MODEL_OUT TAIL_OUT CORNER...
# A run folder is OUT/spec/model/CORNER of a signoff sim run, TAIL_OUT
# the --out of the tail_noise bench of bench/datasheet.toml and MODEL_OUT
# that of its model_noise bench.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require laitune::model

namespace eval ::model_report {
    variable points      {lo_1p10 lo_0p45 hi_0p10 hi_0p45}
    variable tail_points {lo_0p10 lo_0p45 lo_1p10 hi_0p10 hi_0p45 hi_1p10}
    variable offsets     {100khz 1mhz}
    variable estimate_offsets {100khz 1mhz 3mhz}
}

# Figures ("name = value") and parameter lines of one run's log
proc ::model_report::read_run {folder} {
    set log [file join $folder command.log]
    if {![file isfile $log]} {
        error "model_report: $log does not exist"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    set parameters [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "model_report: $log: $name is not a number ($value)"
            }
            dict set figures $name $value
        } elseif {[regexp {^model: (\w+) parameters (.*)$} $line -> point list]} {
            foreach pair $list {
                lassign [split $pair =] key value
                dict set parameters $point $key $value
            }
        }
    }
    list $figures $parameters
}

proc ::model_report::figure {figures name folder} {
    if {![dict exists $figures $name]} {
        error "model_report: $folder printed no $name"
    }
    dict get $figures $name
}

proc ::model_report::fit {folder} {
    variable points
    lassign [read_run $folder] figures parameters
    set corner [file tail $folder]

    puts "Fitted tank model at $corner (model/laitune_tank.va parameters)"
    set keys {}
    foreach point $points {
        if {![dict exists $parameters $point]} {
            error "model_report: $folder printed no parameters for $point"
        }
        foreach key [dict keys [dict get $parameters $point]] {
            if {$key ni $keys} {
                lappend keys $key
            }
        }
    }
    puts [format "%-8s %14s %14s %14s %14s" parameter {*}$points]
    foreach key $keys {
        set row [format %-8s $key]
        foreach point $points {
            set value [expr {[dict exists $parameters $point $key] ? [dict get $parameters $point $key] : "-"}]
            append row [format " %14s" $value]
        }
        puts $row
    }

    puts ""
    puts "Agreement with the transistors (extracted core) at $corner"
    puts [format "%-8s %12s %12s %10s %10s %10s" point f_tr_ghz f_model_ghz error_pct a_tr_v a_model_v]
    foreach point $points {
        set f_tr [figure $figures f_transistor_ghz_$point $folder]
        set f_model [figure $figures f_model_ghz_$point $folder]
        puts [format "%-8s %12.5f %12.5f %10.3f %10.4f %10.4f" $point $f_tr $f_model \
            [expr {100.0 * abs($f_model - $f_tr) / $f_tr}] \
            [figure $figures transistor_amplitude_v_$point $folder] \
            [figure $figures model_amplitude_v_$point $folder]]
    }
    puts "freq_error_pct = [figure $figures freq_error_pct $folder] (limit 1)"
}

proc ::model_report::noise {folders {tail_root {}}} {
    variable points
    variable tail_points
    puts "Phase-noise estimate at 1 MHz offset (dBc/Hz) from the model. The row's figure (total)"
    puts "sums the tank and core (Leeson) and the varactor gate-bias resistors. Equation 3 with the"
    puts "gate bias is printed beside it, and the tune-line resistor apart, outside the row."
    puts [format "%-7s %-8s %8s %7s %7s %7s %6s %7s %7s %7s %7s %7s %7s" corner point f_ghz amp_v \
        rp_ohm startup kvco leeson eq3 gate total eq3+gate tune]
    set worst -1e9
    set totals [dict create]
    foreach folder $folders {
        lassign [read_run $folder] figures
        set corner [file tail $folder]
        foreach point $points {
            set total [figure $figures pn_total_dbc_hz_$point $folder]
            set worst [expr {max($worst, $total)}]
            dict set totals $corner $point $total
            puts [format "%-7s %-8s %8.4f %7.3f %7.1f %7.2f %6.0f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f" \
                $corner $point \
                [figure $figures f_model_ghz_$point $folder] \
                [figure $figures model_amplitude_v_$point $folder] \
                [figure $figures tank_rp_ohm_$point $folder] \
                [figure $figures startup_ratio_$point $folder] \
                [figure $figures model_kvco_mhz_v_$point $folder] \
                [figure $figures pn_leeson_dbc_hz_$point $folder] \
                [figure $figures pn_eq3_dbc_hz_$point $folder] \
                [figure $figures pn_gate_bias_dbc_hz_$point $folder] \
                $total \
                [figure $figures pn_total_eq3_dbc_hz_$point $folder] \
                [figure $figures pn_excluded_tune_line_dbc_hz_$point $folder]]
        }
        set row [figure $figures pn_1mhz_dbc_hz $folder]
        set corner_worst [tcl::mathfunc::max {*}[dict values [dict get $totals $corner]]]
        if {abs($row - $corner_worst) > 0.01} {
            error "model_report: $folder printed pn_1mhz_dbc_hz $row, its worst total is $corner_worst"
        }
    }
    puts [format "Worst total %.1f dBc/Hz against the -112 dBc/Hz stretch row" $worst]
    puts "Left out of these totals: the tail path (printed apart below when its runs are given),"
    puts "the band-switch bias resistors (left to the estimate mode), and the low band at 0.1 V and the"
    puts "high band at 1.1 V, where the model bench does not run (make pn-estimate prints them)."
    if {$tail_root eq {}} {
        return
    }
    puts ""
    tail $tail_root [lmap folder $folders {file tail $folder}] $totals
}

# The tail path at every point of the given corners. Totals are the row's
# figures by corner and point, where a model run is at hand.
proc ::model_report::tail {tail_root corners {totals {}}} {
    variable tail_points
    puts "Tail noise path, an estimate outside the row: the tail's .noise output current at the"
    puts "VCO's mean tail voltage times df/dI_tail from a 100 uA step into the tail node, both signs"
    puts "(the larger slope is taken). Noise in pA/rtHz, phase noise in dBc/Hz at 100 kHz and 1 MHz."
    puts "The last column adds the 1 MHz figure to the row's total where the model has the point;"
    puts "it still leaves out the band-switch bias resistors, which only the estimate mode adds."
    puts [format "%-7s %-8s %7s %7s %8s %8s %8s %8s %8s %8s %8s %9s" corner point v_tail i_ma \
        up_mhz_ma dn_mhz_ma amp_v pa_100k pn_100k pa_1m pn_1m with_tail]
    set worst_tail -1e9
    set worst_at {}
    foreach corner $corners {
        set tail_folder [file join $tail_root spec tail_noise $corner]
        lassign [read_run $tail_folder] figures
        foreach point $tail_points {
            set pn [figure $figures pn_tail_1mhz_dbc_hz_$point $tail_folder]
            if {$pn > $worst_tail} {
                set worst_tail $pn
                set worst_at [list $corner $point $figures $tail_folder]
            }
            set with_tail -
            if {[dict exists $totals $corner $point]} {
                set with_tail [format %.1f [::laitune::model::power_sum $pn [dict get $totals $corner $point]]]
            }
            puts [format "%-7s %-8s %7.3f %7.3f %8.2f %8.2f %8.3f %8.1f %8.1f %8.1f %8.1f %9s" \
                $corner $point \
                [figure $figures tail_v_$point $tail_folder] \
                [figure $figures tail_current_ma_$point $tail_folder] \
                [figure $figures dfdi_up_mhz_ma_$point $tail_folder] \
                [figure $figures dfdi_down_mhz_ma_$point $tail_folder] \
                [figure $figures amplitude_v_$point $tail_folder] \
                [figure $figures tail_noise_100khz_pa_rthz_$point $tail_folder] \
                [figure $figures pn_tail_100khz_dbc_hz_$point $tail_folder] \
                [figure $figures tail_noise_1mhz_pa_rthz_$point $tail_folder] \
                $pn $with_tail]
        }
    }
    lassign $worst_at corner point figures tail_folder
    puts [format "Worst tail-path estimate %.1f dBc/Hz at %s, %s (outside the row, gates nothing)" \
        $worst_tail $corner $point]
    terms $figures $point $tail_folder
}

# Every device's term of the tail at one point, largest at 1 MHz first
proc ::model_report::terms {figures point folder} {
    variable offsets
    set terms [dict create]
    dict for {name value} $figures {
        if {[regexp "^term_(\[0-9\]+\[km\]hz)_pa_rthz_${point}_(\\w+)\$" $name -> offset device]} {
            dict set terms $device $offset $value
        }
    }
    if {[dict size $terms] == 0} {
        error "model_report: $folder printed no device terms for $point"
    }
    puts ""
    puts "Tail noise terms at $point (pA/rtHz), the share at 1 MHz of the tail's total"
    puts [format "%-10s %10s %10s %9s" device pa_100k pa_1m share_1m]
    set total [figure $figures tail_noise_1mhz_pa_rthz_$point $folder]
    set order [lsort -real -decreasing -stride 2 -index 1 [dict map {device values} $terms {
        if {![dict exists $values 1mhz] || ![dict exists $values 100khz]} {
            error "model_report: $folder printed $device at one offset only"
        }
        dict get $values 1mhz
    }]]
    set sums {0.0 0.0}
    foreach {device high} $order {
        set low [dict get $terms $device 100khz]
        set sums [list [expr {[lindex $sums 0] + $low ** 2}] [expr {[lindex $sums 1] + $high ** 2}]]
        puts [format "%-10s %10.2f %10.2f %8.2f%%" $device $low $high [expr {100.0 * ($high / $total) ** 2}]]
    }
    puts [format "%-10s %10.2f %10.2f" sum [expr {sqrt([lindex $sums 0])}] [expr {sqrt([lindex $sums 1])}]]
}

# ---------------------------------------------------------------- whole estimate
# Every source inside the IP at the six points of each corner: the row's
# terms from the model_noise bench, the tail path and the band switch from
# the tail_noise bench. The tune-line resistor is printed apart.
proc ::model_report::estimate {model_root tail_root corners} {
    variable tail_points
    variable estimate_offsets
    set rows [dict create]
    foreach corner $corners {
        set model_folder [file join $model_root spec model_noise $corner]
        set tail_folder [file join $tail_root spec tail_noise $corner]
        set model [lindex [read_run $model_folder] 0]
        set tail [lindex [read_run $tail_folder] 0]
        foreach point $tail_points {
            # Both benches must have run the same point of the same netlist
            set f_model [figure $model f_transistor_ghz_$point $model_folder]
            set f_tail [figure $tail f0_ghz_$point $tail_folder]
            if {abs($f_model - $f_tail) > 0.01 * $f_tail} {
                error [format "model_report: %s at %s reads %.5f GHz in the model run and %.5f GHz\
                       in the tail run" $point $corner $f_model $f_tail]
            }
            set row [dict create f0 $f_tail]
            foreach label $estimate_offsets {
                set leeson [figure $model pn_leeson_${label}_dbc_hz_$point $model_folder]
                set gate [figure $model pn_gate_bias_${label}_dbc_hz_$point $model_folder]
                set path [figure $tail pn_tail_${label}_dbc_hz_$point $tail_folder]
                set band [figure $tail pn_band_${label}_dbc_hz_$point $tail_folder]
                dict set row $label [dict create leeson $leeson gate $gate \
                    row [::laitune::model::power_sum $leeson $gate] tail $path band $band \
                    total [::laitune::model::power_sum $leeson $gate $path $band] \
                    tune [figure $model pn_tune_line_${label}_dbc_hz_$point $model_folder] \
                    tail_pa [figure $tail tail_noise_${label}_pa_rthz_$point $tail_folder] \
                    band_nv [figure $tail band_noise_${label}_nv_rthz_$point $tail_folder]]
            }
            foreach {key name} {dfdi_up dfdi_up_mhz_ma dfdi_down dfdi_down_mhz_ma dfdv_up dfdv_up_mhz_v
                                dfdv_down dfdv_down_mhz_v nodes band_nodes_v current supply_current_ma
                                supply supply_v gain tail_gain_1mhz} {
                dict set row $key [figure $tail ${name}_$point $tail_folder]
            }
            set power [expr {[dict get $row supply] * [dict get $row current] * 1e-3}]
            dict set row power $power
            dict set row fom [::laitune::model::figure_of_merit [dict get $row 1mhz total] 1e6 \
                [expr {$f_tail * 1e9}] $power]
            dict set rows $corner $point $row
        }
    }

    puts "Whole phase-noise estimate, every source inside the IP (dBc/Hz). It is an estimate, not a"
    puts "noise simulation of the oscillator. The total sums in power the row's terms from the fitted"
    puts "model (Leeson's form and the varactor gate-bias resistors), the tail path and the band-switch"
    puts "bias resistors. The 10 kohm tune-line resistor lies outside the IP and is printed apart, not"
    puts "in the total."
    foreach label $estimate_offsets {
        puts ""
        puts "At [offset_text $label] offset"
        puts [format "%-7s %-8s %8s %7s %7s %7s %7s %7s %7s   %7s" corner point f0_ghz leeson gate row \
            tail band total tune]
        set worst {-1e9 {} {}}
        foreach corner $corners {
            set corner_worst {-1e9 {}}
            foreach point $tail_points {
                set row [dict get $rows $corner $point]
                set terms [dict get $row $label]
                set total [dict get $terms total]
                puts [format "%-7s %-8s %8.4f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f   %7.1f" $corner $point \
                    [dict get $row f0] {*}[lmap key {leeson gate row tail band total tune} {dict get $terms $key}]]
                if {$total > [lindex $corner_worst 0]} {
                    set corner_worst [list $total $point]
                }
                if {$total > [lindex $worst 0]} {
                    set worst [list $total $corner $point]
                }
            }
            puts [format "Worst at %s: %.1f dBc/Hz at %s" $corner {*}$corner_worst]
        }
        puts [format "Worst total at %s: %.1f dBc/Hz at %s, %s" [offset_text $label] {*}$worst]
        if {$label eq {1mhz}} {
            set worst_1mhz $worst
        }
    }

    puts ""
    puts "Band-switch nodes: the sum of both node voltages in the VCO, df/d(V_p + V_n) from a step of"
    puts "current into both nodes (both signs, the larger is taken) and the band switch's .noise at"
    puts "that sum, in nV/rtHz"
    puts [format "%-7s %-8s %8s %9s %9s %8s %8s %8s" corner point nodes_v up_mhz_v dn_mhz_v nv_100k nv_1m nv_3m]
    foreach corner $corners {
        foreach point $tail_points {
            set row [dict get $rows $corner $point]
            puts [format "%-7s %-8s %8.4f %9.3f %9.3f %8.2f %8.2f %8.2f" $corner $point \
                [dict get $row nodes] [dict get $row dfdv_up] [dict get $row dfdv_down] \
                {*}[lmap label $estimate_offsets {dict get $row $label band_nv}]]
        }
    }

    puts ""
    puts "Figure of merit at 1 MHz, FoM = L - 20 log10(f0/df) + 10 log10(P/1 mW), with every source"
    puts "counted. P is the IP's supply power, the vdd pin's voltage times the current into it in the"
    puts "tail_noise run before its steps (core, tail, both buffers and the 50 uA reference)."
    puts [format "%-7s %-8s %8s %8s %7s %8s %8s" corner point f0_ghz i_ma vdd_v p_mw fom]
    set worst_fom {-1e9 {} {}}
    foreach corner $corners {
        set corner_worst {-1e9 {}}
        foreach point $tail_points {
            set row [dict get $rows $corner $point]
            set fom [dict get $row fom]
            puts [format "%-7s %-8s %8.4f %8.3f %7.4f %8.3f %8.1f" $corner $point [dict get $row f0] \
                [dict get $row current] [dict get $row supply] [expr {[dict get $row power] * 1e3}] $fom]
            if {$fom > [lindex $corner_worst 0]} {
                set corner_worst [list $fom $point]
            }
            if {$fom > [lindex $worst_fom 0]} {
                set worst_fom [list $fom $corner $point]
            }
        }
        puts [format "Worst FoM at %s: %.1f dBc/Hz at %s" $corner {*}$corner_worst]
    }
    puts [format "Worst FoM: %.1f dBc/Hz at %s, %s" {*}$worst_fom]

    # Reference: the density whose tail-path term adds 1 dB to the worst total
    lassign $worst_1mhz total corner point
    set row [dict get $rows $corner $point]
    set slope [expr {max(abs([dict get $row dfdi_up]), abs([dict get $row dfdi_down])) * 1e9}]
    set gain [dict get $row gain]
    set density [::laitune::model::reference_requirement $total $slope $gain 1e6]
    puts ""
    puts [format "Reference requirement: iref input noise of %.2f pA/rtHz at 1 MHz adds 1 dB to the" \
        [expr {$density * 1e12}]]
    puts [format "worst total (%.1f dBc/Hz at %s, %s) through the tail's gain %.3f (onoise/inoise of" \
        $total $corner $point $gain]
    puts [format "its .noise) and df/dI_tail %.2f MHz/mA, so the reference must stay below it." \
        [expr {$slope / 1e9}]]
    puts "iref_noise_1mhz_pa_rthz = [format %.4g [expr {$density * 1e12}]]"
    puts ""
    puts "Left out of the totals: the tune-line resistor (printed apart), the pairs' flicker noise and"
    puts "the tail's noise near 2 f0 (no cyclostationary analysis is run), the difference of the two"
    puts "band nodes, the buffers, the supply and the reference's own noise, and any correlation"
    puts "between the terms."
}

proc ::model_report::offset_text {label} {
    regsub {^(\d+)(k|m)hz$} $label {\1 \2Hz} text
    string map {{ k} { k} { m} { M}} $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    set folders [lrange $argv 1 end]
    set tail_root {}
    if {$mode eq "noise" && [lindex $folders 0] eq "--tail"} {
        set tail_root [lindex $folders 1]
        set folders [lrange $folders 2 end]
    }
    if {$mode ni {fit noise tail estimate} || [llength $folders] == 0 || ($mode eq "fit" && [llength $folders] != 1)
            || ($mode eq "tail" && [llength $folders] < 2) || ($mode eq "estimate" && [llength $folders] < 3)
            || ($tail_root eq {} && [lsearch $argv --tail] >= 0)} {
        puts stderr "usage: model_report.tcl fit RUN_FOLDER | noise \[--tail TAIL_OUT\] RUN_FOLDER...\
                     | tail TAIL_OUT CORNER... | estimate MODEL_OUT TAIL_OUT CORNER..."
        exit 2
    }
    if {[catch {
        switch $mode {
            fit      {::model_report::fit [lindex $folders 0]}
            noise    {::model_report::noise $folders $tail_root}
            tail     {::model_report::tail [lindex $folders 0] [lrange $folders 1 end]}
            estimate {::model_report::estimate [lindex $folders 0] [lindex $folders 1] [lrange $folders 2 end]}
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
