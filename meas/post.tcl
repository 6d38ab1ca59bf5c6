#!/usr/bin/env tclsh
# ============================================================================
# post.tcl  bench figures from the waveform files
# ============================================================================

lappend auto_path [file dirname [file normalize [info script]]]
package require laitune::meas

namespace eval ::laitune::post {
    namespace path ::laitune::meas

    variable tank    {v(tank_p) v(tank_n)}
    variable startup {v(tank_p) v(tank_n) v(clk_p) v(clk_n) v(en_src) v(vdd)
                      v(vg_p) v(vg_n) v(vtune_int)}

    # bench    files                              figures          extra columns
    variable benches [dict create \
        sim      [list {sim.dat}                         FiguresSim     {v(clk_p) v(clk_n) v(en_src) v(vdd) i(v_meter)}] \
        tune_lo  [list {tune_lo.dat}                     FiguresTune    {v(vtune_src)}] \
        tune_hi  [list {tune_hi.dat}                     FiguresTune    {v(vtune_src)}] \
        overlap  [list {overlap.dat}                     FiguresOverlap {v(vtune_src) v(band_src)}] \
        startup  [list {startup_pos.dat startup_neg.dat} FiguresStartup {v(clk_p) v(clk_n) v(en_src) v(vdd) v(vg_p) v(vg_n) v(vtune_int)}] \
        push     [list {push.dat}                        FiguresPush    {v(vdd_src) v(band_src)}] \
    ]

    variable fine_step      0.02
    variable coarse_hz      0.5e6
    variable fine_hz        0.05e6
    variable point_window   5e-3
}

# ---------------------------------------------------------------------------
# Shared steps
# ---------------------------------------------------------------------------

proc ::laitune::post::load {bench directory} {
    variable benches
    variable tank
    if {![dict exists $benches $bench]} {
        error "unknown bench $bench (known: [join [dict keys $benches] {, }])"
    }
    lassign [dict get $benches $bench] files procedure extra
    set datasets [dict create]
    foreach file $files {
        dict set datasets $file [read_wrdata [file join $directory $file] \
            [list time {*}$tank {*}$extra]]
    }
    return $datasets
}

proc ::laitune::post::figures {bench datasets vdd} {
    variable benches
    if {![dict exists $benches $bench]} {
        error "unknown bench $bench (known: [join [dict keys $benches] {, }])"
    }
    [lindex [dict get $benches $bench] 1] $datasets $vdd
}

proc ::laitune::post::differential {data} {
    difference [column $data v(tank_p)] [column $data v(tank_n)]
}

# Rising 50% crossing of the enable source
proc ::laitune::post::enable_edge {data} {
    set time [column $data time]
    set enable [column $data v(en_src)]
    set low [smallest $enable]
    set high [largest $enable]
    if {$high - $low < 0.1} {
        error "v(en_src) has no edge (it stays within [expr {$high - $low}] V)"
    }
    set edges [crossings $time $enable rising [expr {($low + $high) / 2.0}]]
    if {[llength $edges] == 0} {
        error "v(en_src) never rises"
    }
    lindex $edges 0
}

proc ::laitune::post::measure {time signal segment {tolerance_hz 0.5e6}} {
    lassign $segment t_start t_end
    list [settled_frequency $time $signal $t_start $t_end 50 $tolerance_hz] \
         [amplitude $time $signal $t_start $t_end]
}

proc ::laitune::post::point_name {vtune} {
    set text [format %.3f $vtune]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    string map {. p - m} $text
}

proc ::laitune::post::band_of {band_value vdd} {
    expr {$band_value > $vdd / 2.0 ? "hi" : "lo"}
}

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# Without a settle mark the later half of the run after EN is taken. The
# settled frequency rejects it when it has not settled.
proc ::laitune::post::FiguresSim {datasets vdd} {
    set data [dict get $datasets sim.dat]
    set time [column $data time]
    set signal [differential $data]
    set edge [enable_edge $data]

    # settled span
    if {[dict exists $data v(settle_mark)]} {
        set marked [lmap segment [segments $time [column $data v(settle_mark)] 0.1] {
            if {[lindex $segment 2] < 0.5} continue
            set segment
        }]
        if {[llength $marked] == 0} {
            error "v(settle_mark) never reaches 1"
        }
        lassign [lindex $marked end] t_start t_end
    } else {
        set t_end [lindex $time end]
        set t_start [expr {($edge + $t_end) / 2.0}]
    }

    lassign [measure $time $signal [list $t_start $t_end]] frequency amplitude
    set t90 [envelope_t90 $time $signal $edge]
    set supply [average $time [column $data v(vdd)] $t_start $t_end]
    set swing [smallest [lmap clock {v(clk_p) v(clk_n)} {
        clock_swing_pct $time [column $data $clock] $t_start $t_end $supply
    }]]
    set current [average $time [column $data i(v_meter)] $t_start $t_end]
    if {$current <= 0} {
        error "mean i(v_meter) is $current A, so current flows out of the\
               IP (check the meter's polarity)"
    }

    list freq_ghz        [expr {$frequency / 1e9}] \
         amp_v           $amplitude \
         t_start_ns      [expr {$t90 * 1e9}] \
         clock_swing_pct $swing \
         idd_ma          [expr {$current * 1e3}]
}

proc ::laitune::post::FiguresTune {datasets vdd} {
    set data [lindex [dict values $datasets] 0]
    set time [column $data time]
    set signal [differential $data]

    set points {}
    foreach segment [segments $time [column $data v(vtune_src)]] {
        lappend points [list [lindex $segment 2] {*}[measure $time $signal $segment]]
    }
    if {[llength $points] < 2} {
        error "[llength $points] vtune steps found, at least 2 needed"
    }
    set points [lsort -real -index 0 $points]
    set vtunes [lmap point $points {lindex $point 0}]
    set frequencies [lmap point $points {lindex $point 1}]

    set result [list \
        f_bottom_ghz    [expr {[lindex $frequencies end] / 1e9}] \
        f_top_ghz       [expr {[lindex $frequencies 0] / 1e9}] \
        kvco_peak_mhz_v [expr {[kvco_peak $vtunes $frequencies] / 1e6}] \
        amp_min_v       [smallest [lmap point $points {lindex $point 2}]]]
    foreach point $points {
        lappend result f_ghz_at_[point_name [lindex $point 0]] \
            [expr {[lindex $point 1] / 1e9}]
    }
    return $result
}

# Only the three named points are measured. Other steps may be the
# continuation between them and need not settle.
proc ::laitune::post::FiguresOverlap {datasets vdd} {
    variable point_window
    if {$vdd eq {}} {
        error "SIGNOFF_VDD is not set, so the band level is unknown"
    }
    set data [dict get $datasets overlap.dat]
    set time [column $data time]
    set signal [differential $data]
    set wanted {lo 0.1 hi 1.1 hi 0.1}

    set found [dict create]
    foreach segment [segments_multi $time \
            [list [column $data v(vtune_src)] [column $data v(band_src)]]] {
        lassign [lindex $segment 2] vtune band_value
        set band [band_of $band_value $vdd]
        foreach {wanted_band wanted_vtune} $wanted {
            if {$band ne $wanted_band || abs($vtune - $wanted_vtune) > $point_window} {
                continue
            }
            set key "$band $wanted_vtune"
            if {[dict exists $found $key]} {
                error "two steps at band $band, vtune $wanted_vtune V"
            }
            dict set found $key $segment
        }
    }

    set frequency [dict create]
    foreach {band vtune} $wanted {
        if {![dict exists $found "$band $vtune"]} {
            error "no step at band $band, vtune $vtune V"
        }
        dict set frequency "$band $vtune" [settled_frequency $time $signal \
            {*}[lrange [dict get $found "$band $vtune"] 0 1]]
    }
    set f_lo_top [dict get $frequency "lo 0.1"]
    set f_hi_bottom [dict get $frequency "hi 1.1"]
    set f_hi_top [dict get $frequency "hi 0.1"]

    list overlap_mhz     [expr {[overlap $f_lo_top $f_hi_bottom $f_hi_top] / 1e6}] \
         f_lo_top_ghz    [expr {$f_lo_top / 1e9}] \
         f_hi_bottom_ghz [expr {$f_hi_bottom / 1e9}] \
         f_hi_top_ghz    [expr {$f_hi_top / 1e9}]
}

proc ::laitune::post::FiguresStartup {datasets vdd} {
    set t90 {}
    set clock {}
    set gate {}
    foreach file {startup_pos.dat startup_neg.dat} {
        set data [dict get $datasets $file]
        set time [column $data time]
        set edge [enable_edge $data]
        lappend t90 [envelope_t90 $time [differential $data] $edge]

        set supply [average $time [column $data v(vdd)] $edge [lindex $time end]]
        foreach name {v(clk_p) v(clk_n)} {
            lappend clock [clock_full_swing_time $time [column $data $name] $edge $supply]
        }

        set well [column $data v(vtune_int)]
        foreach name {v(vg_p) v(vg_n)} {
            lappend gate [peak_abs $time [difference [column $data $name] $well]]
        }
    }

    list t90_ns              [expr {[largest $t90] * 1e9}] \
         clock_ns            [expr {[largest $clock] * 1e9}] \
         varactor_vgs_peak_v [largest $gate]
}

# Steps of one band pair up in time order. A pair 10 mV apart moves the
# frequency by well under 1 MHz, so it is held to the tighter settling.
proc ::laitune::post::FiguresPush {datasets vdd} {
    variable fine_step
    variable coarse_hz
    variable fine_hz
    set data [dict get $datasets push.dat]
    set time [column $data time]
    set signal [differential $data]

    set steps [dict create lo {} hi {}]
    foreach segment [segments_multi $time \
            [list [column $data v(vdd_src)] [column $data v(band_src)]]] {
        lassign $segment t_start t_end values
        lassign $values supply band_value
        dict lappend steps [band_of $band_value $supply] \
            [list $t_start $t_end $supply]
    }

    set result {}
    set worst {}
    foreach band {lo hi} {
        set bandSteps [dict get $steps $band]
        if {[llength $bandSteps] == 0 || [llength $bandSteps] % 2} {
            error "band $band has [llength $bandSteps] supply steps, an even\
                   number of at least 2 is needed"
        }
        set slopes {}
        foreach {first second} $bandSteps {
            set v1 [lindex $first 2]
            set v2 [lindex $second 2]
            set tolerance [expr {abs($v2 - $v1) < $fine_step ? $fine_hz : $coarse_hz}]
            set f1 [settled_frequency $time $signal {*}[lrange $first 0 1] 50 $tolerance]
            set f2 [settled_frequency $time $signal {*}[lrange $second 0 1] 50 $tolerance]
            lappend slopes [pushing $f1 $v1 $f2 $v2]
        }
        lappend worst [largest $slopes]
        lappend result pushing_${band}_mhz_v [expr {[largest $slopes] / 1e6}]
    }
    linsert $result 0 pushing_mhz_v [expr {[largest $worst] / 1e6}]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# Figures are printed only once all of them are known, so a failure
# leaves no partial output.
proc ::laitune::post::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh meas/post.tcl BENCH"
        return 1
    }
    set bench [lindex $arguments 0]
    try {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        set vdd [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : ""}]
        set lines {}
        foreach {name value} [figures $bench [load $bench $::env(SIGNOFF_DIR)] $vdd] {
            lappend lines [format "%s = %.7g" $name $value]
        }
    } on error message {
        puts stderr "post.tcl $bench: $message"
        return 1
    }
    puts [join $lines \n]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::laitune::post::main $::argv]
}
