#!/usr/bin/env tclsh
# ============================================================================
# post.tcl  bench figures from the waveform files
# ============================================================================

lappend auto_path [file dirname [file normalize [info script]]]
package require laitune::meas

namespace eval ::laitune::post {
    namespace path ::laitune::meas

    variable tank    {v(tank_p) v(tank_n)}
    variable clocks  {v(clk_p) v(clk_n)}

    # bench       procedure          file             columns after the tank pair
    variable benches {
        sim         FiguresSim         sim.dat          {v(clk_p) v(clk_n) v(en_src) v(vdd) i(v_meter) v(settle_mark)}
        tune_lo     FiguresTune        tune_coarse.dat  {v(vtune_src) v(vtune) v(vtune_drive)}
        tune_lo     FiguresTune        tune_fine.dat    {v(vtune_src) v(vtune) v(vtune_drive)}
        tune_hi     FiguresTune        tune_coarse.dat  {v(vtune_src) v(vtune) v(vtune_drive)}
        tune_hi     FiguresTune        tune_fine.dat    {v(vtune_src) v(vtune) v(vtune_drive)}
        overlap     FiguresOverlap     overlap.dat      {v(vtune_src) v(band_src)}
        startup     FiguresStartup     startup_pos.dat  {v(clk_p) v(clk_n) v(en_src) v(vdd) vg_p vg_n v(vtune)}
        startup     FiguresStartup     startup_neg.dat  {v(clk_p) v(clk_n) v(en_src) v(vdd) vg_p vg_n v(vtune)}
        push        FiguresPush        push_lo_b.dat    {v(vdd_src) v(band_src) v(en_src)}
        push        FiguresPush        push_lo_a.dat    {v(vdd_src) v(band_src) v(en_src)}
        push        FiguresPush        push_lo_f.dat    {v(vdd_src) v(band_src) v(en_src)}
        push        FiguresPush        push_hi_b.dat    {v(vdd_src) v(band_src) v(en_src)}
        push        FiguresPush        push_hi_a.dat    {v(vdd_src) v(band_src) v(en_src)}
        push        FiguresPush        push_hi_f.dat    {v(vdd_src) v(band_src) v(en_src)}
        ripple      FiguresRipple      ripple.dat       {v(vdd) v(fit_mark)}
        restart     FiguresRestart     restart.dat      {v(en_src) v(vdd)}
        tune_return FiguresTuneReturn  tune_return.dat  {v(vtune_src) v(vtune) v(vtune_drive)}
    }

    variable coarse_hz     0.5e6
    variable fine_hz       0.05e6
    variable point_window  5e-3
    variable supply_window 0.05
}

# ---------------------------------------------------------------------------
# Shared steps
# ---------------------------------------------------------------------------

proc ::laitune::post::known {bench} {
    variable benches
    set names [lsort -unique [lmap {name procedure file columns} $benches {set name}]]
    if {$bench ni $names} {
        error "unknown bench $bench (known: [join $names {, }])"
    }
}

proc ::laitune::post::load {bench directory} {
    variable benches
    variable tank
    known $bench
    set datasets [dict create]
    foreach {name procedure file columns} $benches {
        if {$name eq $bench} {
            dict set datasets $file [read_wrdata [file join $directory $file] \
                [list time {*}$tank {*}$columns]]
        }
    }
    return $datasets
}

proc ::laitune::post::figures {bench datasets vdd} {
    variable benches
    known $bench
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "the corner supply is '$vdd', not a voltage (SIGNOFF_VDD)"
    }
    foreach {name procedure file columns} $benches {
        if {$name eq $bench} {
            if {![dict exists $datasets $file]} {
                error "no data for $file"
            }
            set figures $procedure
        }
    }
    $figures $datasets $vdd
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

# The corner supply must match the run, because clock swings are taken
# against it.
proc ::laitune::post::check_supply {data t_start t_end vdd} {
    variable supply_window
    set supply [average [column $data time] [column $data v(vdd)] $t_start $t_end]
    if {abs($supply - $vdd) > $supply_window} {
        error [format "SIGNOFF_VDD is %.4g V, but v(vdd) averages %.4g V" $vdd $supply]
    }
}

# Settled frequency and amplitude of every hold segment, as {vtune f amp}
proc ::laitune::post::tune_points {data} {
    set time [column $data time]
    set signal [differential $data]
    set points {}
    foreach segment [segments $time [column $data v(vtune_src)]] {
        lassign $segment t_start t_end vtune
        lappend points [list $vtune \
            [settled_frequency $time $signal $t_start $t_end] \
            [amplitude $time $signal $t_start $t_end]]
    }
    if {[llength $points] < 2} {
        error "[llength $points] vtune steps found, at least 2 needed"
    }
    lsort -real -index 0 $points
}

# Largest drop across the 10 kohm tune resistor at the end of a hold, in
# V. With the fixture's sense drive the pin sits at the source voltage,
# and this drop is the offset that a plain source behind 10 kohm would
# have left, shown so that the drive hides no current into the pin.
proc ::laitune::post::pin_drop {data} {
    set time [column $data time]
    set drop [difference [column $data v(vtune_drive)] [column $data v(vtune)]]
    set largest 0.0
    foreach segment [segments $time [column $data v(vtune_src)]] {
        lassign $segment t_start t_end
        set mean [average $time $drop [expr {max($t_start, $t_end - 20e-9)}] $t_end]
        set largest [expr {max($largest, abs($mean))}]
    }
    return $largest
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

proc ::laitune::post::FiguresSim {datasets vdd} {
    variable clocks
    set data [dict get $datasets sim.dat]
    set time [column $data time]
    set signal [differential $data]
    set edge [enable_edge $data]

    # settled span
    set mark [column $data v(settle_mark)]
    set rises [crossings $time $mark rising 0.5]
    if {[llength $rises] == 0} {
        error "v(settle_mark) never reaches 1"
    }
    set t_start [lindex $rises 0]
    set t_end [lindex $time end]
    foreach t $time value $mark {
        if {$t > $t_start && $value < 0.5} {
            error "v(settle_mark) falls back at [format %.4g $t] s"
        }
    }
    check_supply $data $t_start $t_end $vdd

    set frequency [settled_frequency $time $signal $t_start $t_end]
    set amplitude [amplitude $time $signal $t_start $t_end]
    set t90 [envelope_t90 $time $signal $edge]
    set swing [smallest [lmap clock $clocks {
        clock_swing_pct $time [column $data $clock] $t_start $t_end $vdd
    }]]

    # The meter reads positive into vdd. The magnitude is taken, so that
    # the figure does not hang on the sign convention.
    set current [expr {abs([average $time [column $data i(v_meter)] $t_start $t_end])}]

    list freq_ghz        [expr {$frequency / 1e9}] \
         amp_v           $amplitude \
         t_start_ns      [expr {$t90 * 1e9}] \
         clock_swing_pct $swing \
         idd_ma          [expr {$current * 1e3}]
}

proc ::laitune::post::FiguresTune {datasets vdd} {
    variable point_window
    set coarse [tune_points [dict get $datasets tune_coarse.dat]]
    set fine [tune_points [dict get $datasets tune_fine.dat]]

    set kvco [kvco_merged [lmap point $coarse {lrange $point 0 1}] \
                          [lmap point $fine {lrange $point 0 1}]]
    set amplitudes [lmap point [concat $coarse $fine] {lindex $point 2}]

    set drop [expr {max([pin_drop [dict get $datasets tune_coarse.dat]],
                        [pin_drop [dict get $datasets tune_fine.dat]])}]

    set result [list \
        f_bottom_ghz    [expr {[lindex $coarse end 1] / 1e9}] \
        f_top_ghz       [expr {[lindex $coarse 0 1] / 1e9}] \
        kvco_peak_mhz_v [expr {$kvco / 1e6}] \
        amp_min_v       [smallest $amplitudes] \
        pin_drop_mv     [expr {$drop * 1e3}]]

    # curve, fine points between the coarse ones
    set curve $coarse
    foreach point $fine {
        set shared 0
        foreach known $coarse {
            if {abs([lindex $known 0] - [lindex $point 0]) <= $point_window} {
                set shared 1
            }
        }
        if {!$shared} {
            lappend curve $point
        }
    }
    foreach point [lsort -real -index 0 $curve] {
        lappend result f_ghz_at_[point_name [lindex $point 0]] \
            [expr {[lindex $point 1] / 1e9}]
    }
    return $result
}

# Only the three named points are measured. Other steps, such as the
# source edges between them, need not settle.
proc ::laitune::post::FiguresOverlap {datasets vdd} {
    variable point_window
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
    variable clocks
    set t90 {}
    set clock {}
    set gate {}
    foreach file {startup_pos.dat startup_neg.dat} {
        set data [dict get $datasets $file]
        set time [column $data time]
        set edge [enable_edge $data]
        check_supply $data $edge [lindex $time end] $vdd

        # No growth within the run is taken as the run's span after EN for
        # both times, so the row fails with a figure rather than with no
        # value. Any other error still stops the bench.
        if {[catch {envelope_t90 $time [differential $data] $edge} value]} {
            if {![string match "envelope_t90: no growth*" $value]} {
                error $value
            }
            set span [expr {[lindex $time end] - $edge}]
            puts stderr [format "post.tcl startup: %s: %s, so t90 and the clock\
                         time are past the run's %.4g ns" $file $value [expr {$span * 1e9}]]
            lappend t90 $span
            lappend clock $span
            set grew 0
        } else {
            lappend t90 $value
            set grew 1

            # both clocks at full swing
            lappend clock [largest [lmap name $clocks {
                clock_full_swing_time $time [column $data $name] $edge $vdd
            }]]
        }

        # A gate probe on a net that the netlist lacks reads a flat line,
        # so each gate must move by at least 0.1 V after the EN edge. Without
        # growth the gates stay near their bias, and the t90 figure above
        # already fails the row.
        set well [column $data v(vtune)]
        foreach name {vg_p vg_n} {
            set values [column $data $name]
            set swing [expr {[largest $values] - [smallest $values]}]
            if {$grew && $swing < 0.1} {
                error [format "%s in %s moves by %.3g V, less than 0.1 V, so the\
                       gate probe reads no gate" $name $file $swing]
            }
            lappend gate [peak_abs $time [difference $well $values]]
        }
    }

    list t90_ns     [expr {[largest $t90] * 1e9}] \
         clock_ns   [expr {[largest $clock] * 1e9}] \
         vgs_peak_v [largest $gate]
}

# Level of a source that the deck holds for a whole run
proc ::laitune::post::held_level {data name file} {
    set values [column $data $name]
    set spread [expr {[largest $values] - [smallest $values]}]
    if {$spread > 1e-3} {
        error [format "%s in %s moves by %.4g V, a held level was expected" $name $file $spread]
    }
    lindex $values end
}

# Each supply point b, a and f of each band is its own run from EN
# (push_lo_a.dat), and every run is read over the same span after its EN
# edge, so that start-up, the bypass release and the slow decay behind it
# fall alike in all six. The pair a and f lies 10 mV apart and moves the
# frequency by well under 1 MHz, so both are held to the tighter settling.
proc ::laitune::post::FiguresPush {datasets vdd} {
    variable coarse_hz
    variable fine_hz

    # span read after EN, the shortest run
    set spans {}
    set runs [dict create]
    foreach band {lo hi} {
        foreach name {b a f} {
            set file push_${band}_$name.dat
            set data [dict get $datasets $file]
            set edge [enable_edge $data]
            lappend spans [expr {[lindex [column $data time] end] - $edge}]
            dict set runs $band $name [list $data $edge]
        }
    }
    set span [smallest $spans]

    set result [list pushing_mhz_v {} push_read_ns [expr {$span * 1e9}]]
    set worst {}
    foreach band {lo hi} {
        set points [dict create]
        foreach name {b a f} {
            set file push_${band}_$name.dat
            lassign [dict get $runs $band $name] data edge
            set supply [held_level $data v(vdd_src) $file]
            set band_value [held_level $data v(band_src) $file]
            if {[band_of $band_value $supply] ne $band} {
                error [format "%s: v(band_src) is %.4g V at a supply of %.4g V,\
                       which selects band %s" $file $band_value $supply \
                       [band_of $band_value $supply]]
            }
            set tolerance [expr {$name eq "b" ? $coarse_hz : $fine_hz}]
            set frequency [settled_frequency [column $data time] [differential $data] \
                $edge [expr {$edge + $span}] 50 $tolerance]
            dict set points $name [list $supply $frequency]
        }
        lassign [dict get $points b] vb fb
        lassign [dict get $points a] va fa
        lassign [dict get $points f] vf ff
        if {!(abs($vf - $va) < abs($vb - $va))} {
            error [format "band %s: supply points b, a, f read %.4g, %.4g and\
                   %.4g V, so f does not lie nearest a" $band $vb $va $vf]
        }
        set slopes [list [pushing $fb $vb $fa $va] [pushing $fa $va $ff $vf]]
        lappend worst {*}$slopes
        lappend result pushing_${band}_mhz_v [expr {[largest $slopes] / 1e6}] \
            slope_${band}_ab_mhz_v [expr {($fb - $fa) / ($vb - $va) / 1e6}] \
            slope_${band}_af_mhz_v [expr {($ff - $fa) / ($vf - $va) / 1e6}]
    }
    lset result 1 [expr {[largest $worst] / 1e6}]
    return $result
}

# The fit window runs from the rise of v(fit_mark) to the end of the run,
# and the mark's level is the ripple frequency in MHz.
proc ::laitune::post::FiguresRipple {datasets vdd} {
    set data [dict get $datasets ripple.dat]
    set time [column $data time]
    set mark [column $data v(fit_mark)]
    set level [lindex $mark end]
    if {!($level > 0.01)} {
        error "v(fit_mark) ends at $level, so no fit window or ripple frequency is marked"
    }
    set rises [crossings $time $mark rising [expr {$level / 2.0}]]
    if {[llength $rises] != 1} {
        error "v(fit_mark) rises [llength $rises] times, once needed"
    }
    set t_start [lindex $rises 0]
    set t_end [lindex $time end]
    foreach t $time value $mark {
        if {$t > $t_start + 1e-9 && abs($value - $level) > 1e-3 * $level} {
            error "v(fit_mark) moves inside the fit window at [format %.4g $t] s"
        }
    }
    check_supply $data $t_start $t_end $vdd

    set ripple_hz [expr {$level * 1e6}]
    set result [ripple_pushing $time [differential $data] [column $data v(vdd)] \
        $t_start $t_end $ripple_hz]
    list ripple_mhz           $level \
         ripple_mv            [expr {[dict get $result ripple_v] * 1e3}] \
         deviation_mhz        [expr {[dict get $result deviation_hz] / 1e6}] \
         ripple_pushing_mhz_v [expr {[dict get $result pushing_hz_v] / 1e6}] \
         ripple_phase_deg     [dict get $result phase_deg]
}

# EN rises, falls for the gap and rises again. t90 is read after the
# second edge.
proc ::laitune::post::FiguresRestart {datasets vdd} {
    set data [dict get $datasets restart.dat]
    set time [column $data time]
    set enable [column $data v(en_src)]
    set level [expr {([smallest $enable] + [largest $enable]) / 2.0}]
    set rises [crossings $time $enable rising $level]
    set falls [crossings $time $enable falling $level]
    if {[llength $rises] != 2 || [llength $falls] != 1} {
        error "v(en_src) rises [llength $rises] and falls [llength $falls] times,\
               twice and once needed"
    }
    lassign $rises t_first t_second
    set t_fall [lindex $falls 0]
    if {!($t_first < $t_fall && $t_fall < $t_second)} {
        error "v(en_src) does not fall between its two rising edges"
    }
    check_supply $data $t_second [lindex $time end] $vdd

    set result [restart_t90 $time [differential $data] $t_fall $t_second]
    list restart_t90_ns [expr {[dict get $result t90] * 1e9}] \
         gap_ns         [expr {($t_second - $t_fall) * 1e9}] \
         gap_dip_pct    [expr {100.0 * [dict get $result dip]}] \
         amp_v          [dict get $result final]
}

# A coarse sweep from 0.1 V that returns to 0.1 V at its end. The return
# read shows an offset that decays more slowly than the sweep, such as the
# bypass release on the filtered tail gate.
proc ::laitune::post::FiguresTuneReturn {datasets vdd} {
    variable point_window
    set data [dict get $datasets tune_return.dat]
    set time [column $data time]
    set signal [differential $data]
    set holds [segments $time [column $data v(vtune_src)]]
    if {[llength $holds] < 3} {
        error "[llength $holds] vtune steps found, at least 3 needed"
    }
    lassign [lindex $holds 0] first_start first_end first_vtune
    lassign [lindex $holds end] last_start last_end last_vtune
    if {abs($last_vtune - $first_vtune) > $point_window} {
        error [format "the sweep starts at %.4g V and ends at %.4g V, the same\
               point needed" $first_vtune $last_vtune]
    }
    set f_first [settled_frequency $time $signal $first_start $first_end]
    set f_return [settled_frequency $time $signal $last_start $last_end]
    list f_first_ghz      [expr {$f_first / 1e9}] \
         f_return_ghz     [expr {$f_return / 1e9}] \
         return_shift_mhz [expr {($f_return - $f_first) / 1e6}] \
         return_vtune_v   $last_vtune \
         pin_drop_mv      [expr {[pin_drop $data] * 1e3}]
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
        known $bench
        foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
            if {![info exists ::env($name)]} {
                error "$name is not set"
            }
        }
        set lines {}
        foreach {name value} [figures $bench [load $bench $::env(SIGNOFF_DIR)] \
                $::env(SIGNOFF_VDD)] {
            set line [format "%s = %.7g" $name $value]
            if {[regexp -nocase {nan|inf} $value]} {
                error "$name came out as $value"
            }
            lappend lines $line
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
