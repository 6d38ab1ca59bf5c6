#!/usr/bin/env tclsh
# ============================================================================
# model_report.tcl  tables from the model bench's run folders
# ============================================================================
#   tclsh scripts/model_report.tcl fit RUN_FOLDER
#   tclsh scripts/model_report.tcl noise RUN_FOLDER...
# A run folder is OUT/spec/model/CORNER of a signoff sim run.

namespace eval ::model_report {
    variable points {lo_1p10 lo_0p45 hi_0p10 hi_0p45}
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

proc ::model_report::noise {folders} {
    variable points
    puts "Phase-noise estimate at 1 MHz offset (dBc/Hz), tank and core only, from the model"
    puts "The gate-bias and tune-line columns are excluded from the estimate."
    puts [format "%-7s %-8s %9s %8s %8s %8s %8s %8s %8s %9s %9s" corner point f_ghz amp_v rp_ohm \
        startup kvco leeson eq3 gate_bias tune_line]
    set worst -1e9
    foreach folder $folders {
        lassign [read_run $folder] figures
        set corner [file tail $folder]
        foreach point $points {
            set leeson [figure $figures pn_leeson_dbc_hz_$point $folder]
            set worst [expr {max($worst, $leeson)}]
            puts [format "%-7s %-8s %9.4f %8.3f %8.1f %8.2f %8.1f %8.1f %8.1f %9.1f %9.1f" \
                $corner $point \
                [figure $figures f_model_ghz_$point $folder] \
                [figure $figures model_amplitude_v_$point $folder] \
                [figure $figures tank_rp_ohm_$point $folder] \
                [figure $figures startup_ratio_$point $folder] \
                [figure $figures model_kvco_mhz_v_$point $folder] \
                $leeson \
                [figure $figures pn_eq3_dbc_hz_$point $folder] \
                [figure $figures pn_excluded_gate_bias_dbc_hz_$point $folder] \
                [figure $figures pn_excluded_tune_line_dbc_hz_$point $folder]]
        }
    }
    puts [format "Worst Leeson estimate %.1f dBc/Hz against the -112 dBc/Hz stretch row" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    set folders [lrange $argv 1 end]
    if {$mode ni {fit noise} || [llength $folders] == 0 || ($mode eq "fit" && [llength $folders] != 1)} {
        puts stderr "usage: model_report.tcl fit RUN_FOLDER | noise RUN_FOLDER..."
        exit 2
    }
    if {[catch {
        if {$mode eq "fit"} {
            ::model_report::fit [lindex $folders 0]
        } else {
            ::model_report::noise $folders
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
