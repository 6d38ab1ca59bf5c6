#!/usr/bin/env tclsh
# ============================================================================
# model_report.tcl  tables from the model bench's run folders
# ============================================================================
#   tclsh scripts/model_report.tcl fit RUN_FOLDER
#   tclsh scripts/model_report.tcl noise [--tail TAIL_OUT] RUN_FOLDER...
# A run folder is OUT/spec/model/CORNER of a signoff sim run, and TAIL_OUT
# the --out of the tail_noise bench of bench/datasheet.toml.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require laitune::model

namespace eval ::model_report {
    variable points      {lo_1p10 lo_0p45 hi_0p10 hi_0p45}
    variable tail_points {lo_0p45 hi_0p45}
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
    if {$tail_root eq {}} {
        return
    }

    puts ""
    puts "Tail noise path at 1 MHz, an estimate outside the row: the tail's .noise output current"
    puts "at the VCO's mean tail voltage times df/dI_tail from a 100 uA step into the tail node"
    puts "(extracted core), both signs. The last column adds it to the row's total at that point."
    puts [format "%-7s %-8s %7s %7s %8s %8s %8s %8s %8s %7s %9s" corner point v_tail i_ma \
        noise_pa ref_pct up_mhz_ma dn_mhz_ma amp_v tail with_tail]
    set worst_tail -1e9
    foreach folder $folders {
        set corner [file tail $folder]
        set tail_folder [file join $tail_root spec tail_noise $corner]
        lassign [read_run $tail_folder] figures
        foreach point $tail_points {
            set pn [figure $figures pn_tail_dbc_hz_$point $tail_folder]
            set worst_tail [expr {max($worst_tail, $pn)}]
            set total [dict get $totals $corner $point]
            puts [format "%-7s %-8s %7.3f %7.3f %8.1f %8.1f %8.2f %8.2f %8.3f %7.1f %9.1f" \
                $corner $point \
                [figure $figures tail_v_$point $tail_folder] \
                [figure $figures tail_current_ma_$point $tail_folder] \
                [figure $figures tail_noise_pa_rthz_$point $tail_folder] \
                [figure $figures tail_reference_share_pct_$point $tail_folder] \
                [figure $figures dfdi_up_mhz_ma_$point $tail_folder] \
                [figure $figures dfdi_down_mhz_ma_$point $tail_folder] \
                [figure $figures amplitude_v_$point $tail_folder] \
                $pn [::laitune::model::power_sum $pn $total]]
        }
    }
    puts [format "Worst tail-path estimate %.1f dBc/Hz (outside the row, gates nothing)" $worst_tail]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    set folders [lrange $argv 1 end]
    set tail_root {}
    if {$mode eq "noise" && [lindex $folders 0] eq "--tail"} {
        set tail_root [lindex $folders 1]
        set folders [lrange $folders 2 end]
    }
    if {$mode ni {fit noise} || [llength $folders] == 0 || ($mode eq "fit" && [llength $folders] != 1)
            || ($tail_root eq {} && [lsearch $argv --tail] >= 0)} {
        puts stderr "usage: model_report.tcl fit RUN_FOLDER | noise \[--tail TAIL_OUT\] RUN_FOLDER..."
        exit 2
    }
    if {[catch {
        if {$mode eq "fit"} {
            ::model_report::fit [lindex $folders 0]
        } else {
            ::model_report::noise $folders $tail_root
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
