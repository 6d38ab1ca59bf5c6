# ============================================================================
# laitune_meas.tcl  waveform measurements for the Laitune testbenches
# ============================================================================

package require Tcl 8.6

namespace eval ::laitune::meas {
    namespace export read_wrdata column difference segments segments_multi \
        crossings settled_frequency amplitude envelope_t90 restart_t90 \
        clock_full_swing_time clock_swing_pct average peak_abs kvco_peak \
        kvco_merged overlap pushing largest smallest \
        instantaneous_frequency sine_fit ripple_pushing least_squares
}

# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

# Note lines (#) are taken before the header only, so that generated test
# inputs can say where they come from. ngspice never writes them.
proc ::laitune::meas::read_wrdata {file {required {}}} {
    if {![file isfile $file]} {
        error "read_wrdata: $file does not exist"
    }
    set channel [open $file r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    if {[string trim $text] eq ""} {
        error "read_wrdata: $file is empty"
    }

    # ngspice ends every row with a newline
    if {[string index $text end] ne "\n"} {
        error "read_wrdata: $file is truncated (the last line has no end)"
    }

    # header
    set lines [split [string range $text 0 end-1] \n]
    set first 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {$trimmed ne "" && [string index $trimmed 0] ne "#"} {
            break
        }
        incr first
    }
    set names [regexp -all -inline {\S+} [lindex $lines $first]]
    if {[string is double -strict [lindex $names 0]]} {
        error "read_wrdata: $file has no header line\
               (line [expr {$first + 1}] holds numbers)"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "read_wrdata: $file repeats a column name in its header"
    }
    set width [llength $names]
    set body [lrange $lines $first+1 end]

    # Rows may hold digits, signs, points, exponents and blanks only. This
    # one pass shuts out nan, inf and hex, which Tcl would read as numbers.
    set text [join $body \n]
    if {[regexp -indices {[^-+.0-9eE \t\r\n]} $text where]} {
        set row [regexp -all {\n} [string range $text 0 [lindex $where 0]]]
        set field [lsearch -inline -regexp \
            [regexp -all -inline {\S+} [lindex $body $row]] {[^-+.0-9eE]}]
        error "read_wrdata: $file line [expr {$first + $row + 2}] holds\
               '$field', which is not a number"
    }

    # data rows
    set rows {}
    set lineNumber [expr {$first + 1}]
    foreach line $body {
        incr lineNumber
        if {[llength $line] != $width} {
            if {[string trim $line] eq ""} {
                continue
            }
            error "read_wrdata: $file line $lineNumber has [llength $line]\
                   fields, the header names $width (truncated file?)"
        }
        if {[catch {::tcl::mathop::+ {*}$line}]} {
            set field [lsearch -inline -not -regexp $line \
                {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}]
            error "read_wrdata: $file line $lineNumber holds\
                   '$field', which is not a number"
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "read_wrdata: $file has a header but no data rows"
    }

    set data [dict create]
    set index 0
    foreach name $names {
        dict set data $name [lmap row $rows {lindex $row $index}]
        incr index
    }

    # time must not run backwards
    if {[dict exists $data time]} {
        set previous -Inf
        set row 0
        foreach t [dict get $data time] {
            incr row
            if {$t < $previous} {
                error "read_wrdata: $file time runs backwards at data row $row"
            }
            set previous $t
        }
    }

    # Names as ngspice stores them are taken for the asked ones as well
    # (tank_p for v(tank_p), v_meter#branch for i(v_meter)).
    foreach name $required {
        if {[dict exists $data $name]} {
            continue
        }
        set alias [Alias $name]
        if {$alias ne "" && [dict exists $data $alias]} {
            dict set data $name [dict get $data $alias]
            continue
        }
        error "read_wrdata: $file has no column $name\
               (it holds: [join $names {, }])"
    }
    return $data
}

proc ::laitune::meas::Alias {name} {
    if {[regexp {^v\(([^(),]+)\)$} $name -> node]} {
        return $node
    }
    if {[regexp {^i\(([^(),]+)\)$} $name -> source]} {
        return $source#branch
    }
    return ""
}

proc ::laitune::meas::column {data name} {
    if {![dict exists $data $name]} {
        error "column: no column $name (columns: [join [dict keys $data] {, }])"
    }
    return [dict get $data $name]
}

proc ::laitune::meas::difference {plus minus} {
    if {[llength $plus] != [llength $minus]} {
        error "difference: lists of [llength $plus] and [llength $minus] values"
    }
    lmap p $plus m $minus {expr {$p - $m}}
}

# ---------------------------------------------------------------------------
# Internal helpers
# ---------------------------------------------------------------------------

proc ::laitune::meas::CheckLengths {caller time args} {
    set count [llength $time]
    if {$count < 2} {
        error "$caller: $count time points, at least 2 needed"
    }
    foreach values $args {
        if {[llength $values] != $count} {
            error "$caller: [llength $values] values against $count time points"
        }
    }
}

# Samples inside [t_start, t_end], as {times values}
proc ::laitune::meas::Slice {caller time signal t_start t_end} {
    CheckLengths $caller $time $signal
    if {!($t_end > $t_start)} {
        error "$caller: empty span from $t_start to $t_end s"
    }
    set first [lsearch -sorted -real -bisect $time $t_start]
    if {$first < 0 || [lindex $time $first] < $t_start} {
        incr first
    }
    set last [lsearch -sorted -real -bisect $time $t_end]
    if {$last - $first < 1} {
        error "$caller: fewer than 2 samples from $t_start to $t_end s"
    }
    list [lrange $time $first $last] [lrange $signal $first $last]
}

proc ::laitune::meas::ValueAt {time signal t} {
    set index [lsearch -sorted -real -bisect $time $t]
    if {$index < 0 || $t > [lindex $time end]} {
        error "no sample covers t = $t s (data run from [lindex $time 0]\
               to [lindex $time end] s)"
    }
    if {$index == [llength $time] - 1} {
        return [lindex $signal end]
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set v0 [lindex $signal $index]
    set v1 [lindex $signal $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# Extreme sample at index, refined by the parabola through its neighbours.
# Steps are not uniform, so the general three-point form is used.
proc ::laitune::meas::Vertex {times values index} {
    set t1 [lindex $times $index]
    set y1 [lindex $values $index]
    if {$index == 0 || $index >= [llength $values] - 1} {
        return [list $t1 $y1]
    }
    set d0 [expr {[lindex $times $index-1] - $t1}]
    set d2 [expr {[lindex $times $index+1] - $t1}]
    if {$d0 == 0 || $d2 == 0} {
        return [list $t1 $y1]
    }
    set s0 [expr {([lindex $values $index-1] - $y1) / $d0}]
    set s2 [expr {([lindex $values $index+1] - $y1) / $d2}]
    set a [expr {($s2 - $s0) / ($d2 - $d0)}]
    if {$a == 0} {
        return [list $t1 $y1]
    }
    set b [expr {$s0 - $a * $d0}]
    set x [expr {-$b / (2.0 * $a)}]
    if {$x < $d0 || $x > $d2} {
        return [list $t1 $y1]
    }
    list [expr {$t1 + $x}] [expr {$y1 + $b * $x / 2.0}]
}

# Crossing between samples index-1 and index, on the cubic through the four
# nearest samples. A straight line alone reads a sine sampled eight times a
# period up to 1 ps off, which is 100 kHz over 50 cycles.
proc ::laitune::meas::Root {time signal index level direction} {
    set t0 [lindex $time $index-1]
    set t1 [lindex $time $index]
    set v0 [expr {$direction * ([lindex $signal $index-1] - $level)}]
    set v1 [expr {$direction * ([lindex $signal $index] - $level)}]
    set linear [expr {$t0 - $v0 * ($t1 - $t0) / ($v1 - $v0)}]
    if {$v1 == 0} {
        return $t1
    }

    set count [llength $time]
    set first [expr {max(0, min($index - 2, $count - 4))}]
    set last [expr {$first + 3}]
    if {$last >= $count} {
        return $linear
    }
    set times [lmap t [lrange $time $first $last] {expr {$t - $t0}}]
    if {[llength [lsort -unique -real $times]] < 4} {
        return $linear
    }
    set values [lmap v [lrange $signal $first $last] {
        expr {$direction * ($v - $level)}
    }]

    # Illinois iteration inside the bracket, where the cubic changes sign
    set a 0.0
    set fa $v0
    set b [expr {$t1 - $t0}]
    set fb $v1
    set side 0
    for {set step 0} {$step < 40} {incr step} {
        set c [expr {($a * $fb - $b * $fa) / ($fb - $fa)}]
        set fc [Cubic $times $values $c]
        if {$fc == 0 || $b - $a <= 1e-9 * ($t1 - $t0)} {
            break
        }
        if {($fc < 0) == ($fa < 0)} {
            set a $c
            set fa $fc
            if {$side == -1} {
                set fb [expr {$fb / 2.0}]
            }
            set side -1
        } else {
            set b $c
            set fb $fc
            if {$side == 1} {
                set fa [expr {$fa / 2.0}]
            }
            set side 1
        }
    }
    expr {$t0 + $c}
}

proc ::laitune::meas::Cubic {times values t} {
    set sum 0.0
    foreach ti $times vi $values i {0 1 2 3} {
        set term $vi
        foreach tj $times j {0 1 2 3} {
            if {$i != $j} {
                set term [expr {$term * ($t - $tj) / ($ti - $tj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Refined {minimum maximum} of a sine-like stretch
proc ::laitune::meas::Extremes {times values} {
    set low 0
    set high 0
    set index 0
    foreach v $values {
        if {$v < [lindex $values $low]} {
            set low $index
        }
        if {$v > [lindex $values $high]} {
            set high $index
        }
        incr index
    }
    list [lindex [Vertex $times $values $low] 1] \
         [lindex [Vertex $times $values $high] 1]
}

# Peak-to-peak swing of every period between successive edges (samples only)
proc ::laitune::meas::PeriodSwings {times values edges} {
    set swings {}
    set period -1
    set count [expr {[llength $edges] - 1}]
    foreach t $times v $values {
        while {$period < $count && ($period < 0 || $t >= [lindex $edges $period+1])} {
            if {$period >= 0} {
                lappend swings [expr {$high - $low}]
            }
            incr period
            set low Inf
            set high -Inf
        }
        if {$period >= $count} {
            break
        }
        if {$t < [lindex $edges 0]} {
            continue
        }
        if {$v < $low} {
            set low $v
        }
        if {$v > $high} {
            set high $v
        }
    }
    return $swings
}

# A spurious or missed zero crossing would pass the window comparison,
# so every period must also lie within 20% of the mean.
proc ::laitune::meas::CheckPeriods {caller edges} {
    set count [expr {[llength $edges] - 1}]
    set mean [expr {([lindex $edges end] - [lindex $edges 0]) / $count}]
    for {set index 0} {$index < $count} {incr index} {
        set period [expr {[lindex $edges $index+1] - [lindex $edges $index]}]
        if {abs($period - $mean) > 0.2 * $mean} {
            error "$caller: irregular zero crossings, a period of $period s\
                   near t = [lindex $edges $index] s against a mean of $mean s"
        }
    }
}

# ---------------------------------------------------------------------------
# Stepped sources
# ---------------------------------------------------------------------------

# A run ends as soon as any column leaves the band of its own values. Runs
# shorter than min_duration lie on the source edges and are dropped. The
# value is read at the middle sample of the run, because the samples at
# either end can sit on an edge inside the band and pull a mean off by half
# the tolerance, which is 5% of a 10 mV supply step.
proc ::laitune::meas::segments_multi {time columns {tolerance 1e-3} {min_duration 1e-9}} {
    CheckLengths segments_multi $time {*}$columns
    if {[llength $columns] == 0} {
        error "segments_multi: no columns given"
    }
    set width [llength $columns]
    set count [llength $time]
    set result {}

    set start 0
    set low {}
    set high {}
    foreach values $columns {
        lappend low [lindex $values 0]
        lappend high [lindex $values 0]
    }
    for {set index 1} {$index <= $count} {incr index} {
        set inside [expr {$index < $count}]
        if {$inside} {
            set newLow {}
            set newHigh {}
            foreach values $columns lo $low hi $high {
                set v [lindex $values $index]
                set lo [expr {min($lo, $v)}]
                set hi [expr {max($hi, $v)}]
                if {$hi - $lo > $tolerance} {
                    set inside 0
                    break
                }
                lappend newLow $lo
                lappend newHigh $hi
            }
        }
        if {$inside} {
            set low $newLow
            set high $newHigh
            continue
        }

        # close the run
        set t_start [lindex $time $start]
        set t_end [lindex $time $index-1]
        if {$t_end - $t_start >= $min_duration} {
            set middle [expr {($start + $index - 1) / 2}]
            lappend result [list $t_start $t_end \
                [lmap values $columns {lindex $values $middle}]]
        }
        if {$index < $count} {
            set start $index
            set low {}
            foreach values $columns {
                lappend low [lindex $values $index]
            }
            set high $low
        }
    }
    return $result
}

proc ::laitune::meas::segments {time column {tolerance 1e-3} {min_duration 1e-9}} {
    lmap segment [segments_multi $time [list $column] $tolerance $min_duration] {
        lassign $segment t_start t_end values
        list $t_start $t_end [lindex $values 0]
    }
}

# ---------------------------------------------------------------------------
# Frequency and amplitude
# ---------------------------------------------------------------------------

proc ::laitune::meas::crossings {time signal {edge rising} {level 0.0}} {
    CheckLengths crossings $time $signal
    switch -- $edge {
        rising  {set direction 1}
        falling {set direction -1}
        default {error "crossings: edge must be rising or falling, not $edge"}
    }

    set result {}
    set previous [expr {$direction * ([lindex $signal 0] - $level)}]
    set count [llength $time]
    for {set index 1} {$index < $count} {incr index} {
        set value [expr {$direction * ([lindex $signal $index] - $level)}]
        if {$previous < 0 && $value >= 0} {
            lappend result [Root $time $signal $index $level $direction]
        }
        set previous $value
    }
    return $result
}

proc ::laitune::meas::settled_frequency {time signal t_start t_end {cycles 50} {tolerance_hz 0.5e6}} {
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "settled_frequency: cycles must be a positive integer, not $cycles"
    }
    lassign [Slice settled_frequency $time $signal $t_start $t_end] times values
    set edges [crossings $times $values rising]
    set needed [expr {2 * $cycles}]
    set periods [expr {max(0, [llength $edges] - 1)}]
    if {$periods < $needed} {
        error "settled_frequency: $periods periods from $t_start to $t_end s,\
               $needed needed"
    }
    set edges [lrange $edges end-$needed end]
    CheckPeriods settled_frequency $edges

    set middle [lindex $edges $cycles]
    set earlier [expr {$cycles / ($middle - [lindex $edges 0])}]
    set later [expr {$cycles / ([lindex $edges end] - $middle)}]
    if {abs($later - $earlier) > $tolerance_hz} {
        error [format "settled_frequency: not settled, two windows of %d\
               cycles read %.6f and %.6f MHz (%.3f MHz apart, %.3f allowed)" \
               $cycles [expr {$earlier / 1e6}] [expr {$later / 1e6}] \
               [expr {abs($later - $earlier) / 1e6}] [expr {$tolerance_hz / 1e6}]]
    }
    return $later
}

# Signal swings about zero (a differential pair)
proc ::laitune::meas::amplitude {time signal t_start t_end} {
    lassign [Slice amplitude $time $signal $t_start $t_end] times values
    set edges [crossings $times $values rising]
    set periods [expr {max(0, [llength $edges] - 1)}]
    if {$periods < 10} {
        error "amplitude: $periods periods from $t_start to $t_end s, 10 needed"
    }
    set used [expr {min($periods, 50)}]
    lassign [Slice amplitude $times $values \
        [lindex $edges end-$used] [lindex $edges end]] times values
    lassign [Extremes $times $values] low high
    expr {($high - $low) / 2.0}
}

# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

# Peak |signal| of every complete half cycle, the stretch before the first
# crossing included, as a list of {t peak}
proc ::laitune::meas::HalfCyclePeaks {times values} {
    set result {}
    set best 0
    set bestValue [expr {abs([lindex $values 0])}]
    set previousNegative [expr {[lindex $values 0] < 0}]
    set index 0
    foreach v $values {
        set negative [expr {$v < 0}]
        if {$negative != $previousNegative} {
            lassign [Vertex $times $values $best] t peak
            lappend result [list $t [expr {abs($peak)}]]
            set best $index
            set bestValue [expr {abs($v)}]
            set previousNegative $negative
        } elseif {abs($v) > $bestValue} {
            set best $index
            set bestValue [expr {abs($v)}]
        }
        incr index
    }
    return $result
}

# The final amplitude must be steady, because a run that ends while the
# envelope still grows would give a t90 that is too early.
proc ::laitune::meas::envelope_t90 {time signal t_edge {fraction 0.9}} {
    lassign [Slice envelope_t90 $time $signal $t_edge [lindex $time end]] times values
    set t_last [lindex $times end]
    set final [amplitude $times $values $t_edge $t_last]
    if {$final < 0.05} {
        error [format "envelope_t90: no growth, the final amplitude is %.4g V\
               (50 mV needed)" $final]
    }

    # growth seen
    set early [peak_abs $times $values $t_edge [expr {$t_edge + 1e-9}]]
    if {$final < 10.0 * $early} {
        error [format "envelope_t90: no growth, the envelope is %.4g V\
               within 1 ns of the edge and %.4g V at the end (10 times\
               needed)" $early $final]
    }

    # final amplitude steady
    set edges [crossings $times $values rising]
    set used [expr {min([llength $edges] - 1, 50)}]
    set half [expr {$used / 2}]
    set first [AmplitudeOver $times $values \
        [lindex $edges end-$used] [lindex $edges end-$half]]
    set second [AmplitudeOver $times $values \
        [lindex $edges end-$half] [lindex $edges end]]
    if {abs($second - $first) > 0.05 * $final} {
        error [format "envelope_t90: amplitude still moving at the end of the\
               run (%.4g V, then %.4g V)" $first $second]
    }

    set peaks [HalfCyclePeaks $times $values]
    set threshold [expr {$fraction * $final}]
    set below [LastBelow $peaks $threshold]
    if {$below < 0} {
        error "envelope_t90: the envelope never lies below $fraction of the\
               final amplitude"
    }
    if {$below == [llength $peaks] - 1} {
        error "envelope_t90: the envelope does not stay above $fraction of\
               the final amplitude"
    }
    lassign [lindex $peaks $below] t0 e0
    lassign [lindex $peaks $below+1] t1 e1
    expr {$t0 + ($threshold - $e0) * ($t1 - $t0) / ($e1 - $e0) - $t_edge}
}

# Index of the last half-cycle peak below threshold, or -1
proc ::laitune::meas::LastBelow {peaks threshold} {
    set below -1
    set index 0
    foreach point $peaks {
        if {[lindex $point 1] < $threshold} {
            set below $index
        }
        incr index
    }
    return $below
}

# Start-up after an EN-low gap. The tank rings down from t_fall and
# starts again at t_edge, so envelope_t90's growth test does not apply: a
# short gap leaves part of the swing. t90 is the time after t_edge at which
# the envelope last rises through fraction of the final amplitude, and 0
# when it never falls below it or rises through it before the edge. Returns a dict of t90,
# final (V) and dip, the least envelope between t_fall and the end as a
# fraction of final.
proc ::laitune::meas::restart_t90 {time signal t_fall t_edge {fraction 0.9}} {
    if {!($t_edge > $t_fall)} {
        error [format "restart_t90: the second edge at %.4g s does not follow\
               the fall at %.4g s" $t_edge $t_fall]
    }
    lassign [Slice restart_t90 $time $signal $t_edge [lindex $time end]] times values
    set final [amplitude $times $values $t_edge [lindex $times end]]
    if {$final < 0.05} {
        error [format "restart_t90: no oscillation after the second edge, the\
               final amplitude is %.4g V (50 mV needed)" $final]
    }

    # final amplitude steady
    set edges [crossings $times $values rising]
    if {[llength $edges] < 21} {
        error "restart_t90: [llength $edges] periods after the second edge, 21 needed"
    }
    set used [expr {min([llength $edges] - 1, 50)}]
    set half [expr {$used / 2}]
    set first [AmplitudeOver $times $values [lindex $edges end-$used] [lindex $edges end-$half]]
    set second [AmplitudeOver $times $values [lindex $edges end-$half] [lindex $edges end]]
    if {abs($second - $first) > 0.05 * $final} {
        error [format "restart_t90: amplitude still moving at the end of the\
               run (%.4g V, then %.4g V)" $first $second]
    }

    # Peaks are taken from the fall, so that a half cycle across the second
    # edge counts whole. The first one is cut short by the slice.
    lassign [Slice restart_t90 $time $signal $t_fall [lindex $time end]] gapTimes gapValues
    set peaks [lrange [HalfCyclePeaks $gapTimes $gapValues] 1 end]
    set least [smallest [lmap point $peaks {lindex $point 1}]]

    set threshold [expr {$fraction * $final}]
    set below [LastBelow $peaks $threshold]
    if {$below == [llength $peaks] - 1} {
        error "restart_t90: the envelope does not stay above $fraction of\
               the final amplitude"
    }
    set t90 0.0
    if {$below >= 0} {
        lassign [lindex $peaks $below] t0 e0
        lassign [lindex $peaks $below+1] t1 e1
        set t90 [expr {max(0.0, $t0 + ($threshold - $e0) * ($t1 - $t0) / ($e1 - $e0) - $t_edge)}]
    }
    dict create t90 $t90 final $final dip [expr {$least / $final}]
}

proc ::laitune::meas::AmplitudeOver {times values t_start t_end} {
    lassign [Slice envelope_t90 $times $values $t_start $t_end] times values
    lassign [Extremes $times $values] low high
    expr {($high - $low) / 2.0}
}

proc ::laitune::meas::clock_full_swing_time {time clk t_edge vdd {fraction 0.8}} {
    lassign [Slice clock_full_swing_time $time $clk $t_edge [lindex $time end]] times values
    set edges [crossings $times $values rising [expr {$vdd / 2.0}]]
    if {[llength $edges] < 2} {
        error "clock_full_swing_time: the clock has no full period\
               across vdd/2 after $t_edge s"
    }
    set swings [PeriodSwings $times $values $edges]
    set limit [expr {$fraction * $vdd}]
    set start 0
    set index 0
    foreach swing $swings {
        if {$swing < $limit} {
            set start [expr {$index + 1}]
        }
        incr index
    }
    set full [expr {[llength $swings] - $start}]
    if {$full < 10} {
        error "clock_full_swing_time: the clock never settles at\
               [expr {100 * $fraction}]% of vdd ($full full periods at the\
               end of the run, 10 needed)"
    }
    expr {[lindex $edges $start] - $t_edge}
}

# The smallest swing of any full period in the span is taken, so that one
# weak period is not hidden by the others. Periods are cut where the clock
# crosses its own mean, so a clock that misses the mid-rail still gets a
# figure.
proc ::laitune::meas::clock_swing_pct {time clk t_start t_end vdd} {
    lassign [Slice clock_swing_pct $time $clk $t_start $t_end] times values
    set level [average $times $values [lindex $times 0] [lindex $times end]]
    set edges [crossings $times $values rising $level]
    set periods [expr {max(0, [llength $edges] - 1)}]
    if {$periods < 20} {
        error "clock_swing_pct: $periods clock periods from $t_start to\
               $t_end s, 20 needed"
    }
    expr {100.0 * [smallest [PeriodSwings $times $values $edges]] / $vdd}
}

# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------

proc ::laitune::meas::average {time signal t_start t_end} {
    CheckLengths average $time $signal
    if {!($t_end > $t_start)} {
        error "average: empty span from $t_start to $t_end s"
    }
    if {$t_start < [lindex $time 0] || $t_end > [lindex $time end]} {
        error "average: span $t_start to $t_end s lies outside the data\
               ([lindex $time 0] to [lindex $time end] s)"
    }
    set previousTime $t_start
    set previousValue [ValueAt $time $signal $t_start]
    set area 0.0
    set first [expr {[lsearch -sorted -real -bisect $time $t_start] + 1}]
    foreach t [lrange $time $first end] v [lrange $signal $first end] {
        if {$t >= $t_end} {
            break
        }
        set area [expr {$area + ($v + $previousValue) * ($t - $previousTime) / 2.0}]
        set previousTime $t
        set previousValue $v
    }
    set v [ValueAt $time $signal $t_end]
    set area [expr {$area + ($v + $previousValue) * ($t_end - $previousTime) / 2.0}]
    expr {$area / ($t_end - $t_start)}
}

proc ::laitune::meas::peak_abs {time signal {t_start {}} {t_end {}}} {
    CheckLengths peak_abs $time $signal
    if {$t_start eq {}} {
        set t_start [lindex $time 0]
    }
    if {$t_end eq {}} {
        set t_end [lindex $time end]
    }
    set peak -1
    foreach t $time v $signal {
        if {$t >= $t_start && $t <= $t_end && abs($v) > $peak} {
            set peak [expr {abs($v)}]
        }
    }
    if {$peak < 0} {
        error "peak_abs: no samples from $t_start to $t_end s"
    }
    return $peak
}

# ---------------------------------------------------------------------------
# Figures from several points
# ---------------------------------------------------------------------------

proc ::laitune::meas::kvco_peak {vtune_list freq_list} {
    if {[llength $vtune_list] != [llength $freq_list]} {
        error "kvco_peak: [llength $vtune_list] vtune values against\
               [llength $freq_list] frequencies"
    }
    if {[llength $vtune_list] < 2} {
        error "kvco_peak: [llength $vtune_list] points, at least 2 needed"
    }
    set points [lsort -real -index 0 [lmap v $vtune_list f $freq_list {list $v $f}]]
    set slopes {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low v0 f0
        lassign $high v1 f1
        if {$v1 == $v0} {
            error "kvco_peak: two points at vtune $v0 V"
        }
        lappend slopes [expr {abs(($f1 - $f0) / ($v1 - $v0))}]
    }
    largest $slopes
}

# Points are {vtune frequency}. The fine pass must refine the steepest
# coarse interval, or the peak may lie where only coarse points are. An
# interval whose coarse slope is within the settling resolution of the
# steepest counts as steepest, because the bench steers from a rougher
# count. Slopes are taken within each pass, so no interval mixes two runs.
proc ::laitune::meas::kvco_merged {coarse fine {resolution_hz 0.5e6} {window 5e-3}} {
    foreach name {coarse fine} {
        set points [set $name]
        if {[llength $points] < 2} {
            error "kvco_merged: [llength $points] $name points, at least 2 needed"
        }
        set $name [lsort -real -index 0 $points]
    }

    # coarse intervals
    set slopes {}
    foreach low [lrange $coarse 0 end-1] high [lrange $coarse 1 end] {
        lassign $low v0 f0
        lassign $high v1 f1
        if {$v1 - $v0 < $window} {
            error "kvco_merged: two coarse points at vtune $v0 V"
        }
        lappend slopes [expr {abs(($f1 - $f0) / ($v1 - $v0))}]
    }
    set steepest [lsearch -exact -real $slopes [largest $slopes]]

    # interval of the fine pass
    set fine_low [lindex $fine 0 0]
    set fine_high [lindex $fine end 0]
    set refined -1
    for {set index 0} {$index < [llength $slopes]} {incr index} {
        if {abs($fine_low - [lindex $coarse $index 0]) <= $window
                && abs($fine_high - [lindex $coarse $index+1 0]) <= $window} {
            set refined $index
        }
    }
    if {$refined < 0} {
        error [format "kvco_merged: the fine points from %.4g to %.4g V do\
               not span one coarse interval" $fine_low $fine_high]
    }
    set width [expr {[lindex $coarse $steepest+1 0] - [lindex $coarse $steepest 0]}]
    set margin [expr {2.0 * $resolution_hz / $width}]
    if {[lindex $slopes $refined] < [lindex $slopes $steepest] - $margin} {
        error [format "kvco_merged: the fine points refine %.4g to %.4g V\
               (%.1f MHz/V), but the steepest coarse interval is %.4g to\
               %.4g V (%.1f MHz/V)" \
               [lindex $coarse $refined 0] [lindex $coarse $refined+1 0] \
               [expr {[lindex $slopes $refined] / 1e6}] \
               [lindex $coarse $steepest 0] [lindex $coarse $steepest+1 0] \
               [expr {[lindex $slopes $steepest] / 1e6}]]
    }

    # merged curve
    set result [lreplace $slopes $refined $refined]
    lappend result [kvco_peak [lmap point $fine {lindex $point 0}] \
                              [lmap point $fine {lindex $point 1}]]
    largest $result
}

# Points are A (low band, vtune 0.1 V), B (high band, 1.1 V) and C (high
# band, 0.1 V). With the band bit reversed, A - B reads large and positive,
# so C must lie above A. C must also lie above B, or vtune does not tune.
proc ::laitune::meas::overlap {f_lo_at_0p1 f_hi_at_1p1 f_hi_at_0p1} {
    if {!($f_hi_at_0p1 > $f_lo_at_0p1)} {
        error [format "overlap: bands reversed, the high band tops out at\
               %.6f GHz, not above the low band's %.6f GHz" \
               [expr {$f_hi_at_0p1 / 1e9}] [expr {$f_lo_at_0p1 / 1e9}]]
    }
    if {!($f_hi_at_0p1 > $f_hi_at_1p1)} {
        error [format "overlap: tuning reversed, the high band reads %.6f GHz\
               at vtune 0.1 V and %.6f GHz at 1.1 V" \
               [expr {$f_hi_at_0p1 / 1e9}] [expr {$f_hi_at_1p1 / 1e9}]]
    }
    expr {$f_lo_at_0p1 - $f_hi_at_1p1}
}

proc ::laitune::meas::pushing {f1 v1 f2 v2} {
    if {$v1 == $v2} {
        error "pushing: both points at $v1 V"
    }
    expr {abs($f2 - $f1) / abs($v2 - $v1)}
}

proc ::laitune::meas::largest {values} {
    if {[llength $values] == 0} {
        error "largest: no values"
    }
    tcl::mathfunc::max {*}$values
}

proc ::laitune::meas::smallest {values} {
    if {[llength $values] == 0} {
        error "smallest: no values"
    }
    tcl::mathfunc::min {*}$values
}

# ---------------------------------------------------------------------------
# Least squares
# ---------------------------------------------------------------------------

# Modified Gram-Schmidt QR on unit-norm columns, so that high odd powers
# of a limiter's I-V stay well conditioned. rows is a list of basis rows,
# one per sample.
proc ::laitune::meas::least_squares {rows values} {
    set count [llength $rows]
    if {$count == 0 || $count != [llength $values]} {
        error "least_squares: [llength $values] values for $count rows"
    }
    set size [llength [lindex $rows 0]]
    if {$count < $size} {
        error "least_squares: $count samples for $size unknowns"
    }

    # columns, scaled to unit norm
    set columns [lrepeat $size {}]
    foreach row $rows {
        if {[llength $row] != $size} {
            error "least_squares: rows of unequal length"
        }
        for {set j 0} {$j < $size} {incr j} {
            lset columns $j end+1 [lindex $row $j]
        }
    }
    set norms {}
    for {set j 0} {$j < $size} {incr j} {
        set norm [Norm [lindex $columns $j]]
        if {!($norm > 0)} {
            error "least_squares: a basis column is zero"
        }
        lappend norms $norm
        lset columns $j [lmap x [lindex $columns $j] {expr {$x / $norm}}]
    }

    # factor, applying each step to the values as well
    set r [lrepeat $size [lrepeat $size 0.0]]
    set qtb [lrepeat $size 0.0]
    set b $values
    for {set j 0} {$j < $size} {incr j} {
        set column [lindex $columns $j]
        set length [Norm $column]
        if {$length < 1e-10} {
            error "least_squares: the samples do not determine the fit"
        }
        lset r $j $j $length
        set column [lmap x $column {expr {$x / $length}}]
        for {set k [expr {$j + 1}]} {$k < $size} {incr k} {
            set other [lindex $columns $k]
            set dot [Dot $column $other]
            lset r $j $k $dot
            lset columns $k [lmap x $other q $column {expr {$x - $dot * $q}}]
        }
        set dot [Dot $column $b]
        lset qtb $j $dot
        set b [lmap x $b q $column {expr {$x - $dot * $q}}]
    }

    # back substitution
    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $qtb $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $r $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $r $i $i]}]
    }
    lmap coefficient $result norm $norms {expr {$coefficient / $norm}}
}

proc ::laitune::meas::Dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

proc ::laitune::meas::Norm {a} {
    expr {sqrt([Dot $a $a])}
}

# ---------------------------------------------------------------------------
# Dynamic pushing
# ---------------------------------------------------------------------------

# Frequency of every period between successive rising zero crossings, as
# {centres frequencies}. Each value is placed at the middle of its period.
proc ::laitune::meas::instantaneous_frequency {time signal t_start t_end} {
    lassign [Slice instantaneous_frequency $time $signal $t_start $t_end] times values
    set edges [crossings $times $values rising]
    if {[llength $edges] < 3} {
        error "instantaneous_frequency: [expr {max(0, [llength $edges] - 1)}]\
               periods from $t_start to $t_end s, 2 needed"
    }
    CheckPeriods instantaneous_frequency $edges
    set centres {}
    set frequencies {}
    foreach t0 [lrange $edges 0 end-1] t1 [lrange $edges 1 end] {
        lappend centres [expr {($t0 + $t1) / 2.0}]
        lappend frequencies [expr {1.0 / ($t1 - $t0)}]
    }
    list $centres $frequencies
}

# Least-squares fit of y = a cos(wt) + b sin(wt) + c + d (t - t_mid).
# The drift term takes up what is left of the slow settling. Returns
# {a b c d}.
proc ::laitune::meas::sine_fit {times values frequency} {
    CheckLengths sine_fit $times $values
    if {!($frequency > 0)} {
        error "sine_fit: frequency must be positive, not $frequency"
    }
    set t_first [lindex $times 0]
    set t_last [lindex $times end]
    # Samples taken at the middle of each oscillation period span one
    # oscillation period less than a whole ripple period.
    if {($t_last - $t_first) * $frequency < 0.95} {
        error [format "sine_fit: the span of %.4g s holds less than 0.95 of\
               a period of %.4g Hz" [expr {$t_last - $t_first}] $frequency]
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set middle [expr {($t_first + $t_last) / 2.0}]
    set scale [expr {2.0 / ($t_last - $t_first)}]

    set rows [lmap t $times {
        list [expr {cos($omega * $t)}] [expr {sin($omega * $t)}] 1.0 \
            [expr {($t - $middle) * $scale}]
    }]
    set result [least_squares $rows $values]
    lset result 3 [expr {[lindex $result 3] * $scale}]
    return $result
}

# Peak frequency deviation per volt of supply ripple at ripple_hz, taken
# from the period-by-period frequency over whole ripple periods. One period
# is enough for the fit, whose drift term takes up a slow settling. The phase is positive where the
# frequency lags the supply, and a frequency that falls as the supply rises
# reads near 180 degrees. Returns a dict of deviation_hz, ripple_v,
# pushing_hz_v (a magnitude) and phase_deg.
proc ::laitune::meas::ripple_pushing {time signal supply t_start t_end ripple_hz} {
    CheckLengths ripple_pushing $time $signal $supply
    if {!($ripple_hz > 0)} {
        error "ripple_pushing: ripple frequency must be positive, not $ripple_hz"
    }
    set periods [expr {($t_end - $t_start) * $ripple_hz}]
    if {$periods < 0.99} {
        error [format "ripple_pushing: %.4g s from %.4g s holds less than one\
               ripple period of %.4g Hz" [expr {$t_end - $t_start}] $t_start $ripple_hz]
    }
    if {abs($periods - round($periods)) > 0.01} {
        error [format "ripple_pushing: %.4g s from %.4g s holds %.3f ripple\
               periods of %.4g Hz, whole periods needed" \
               [expr {$t_end - $t_start}] $t_start $periods $ripple_hz]
    }
    lassign [instantaneous_frequency $time $signal $t_start $t_end] centres frequencies
    if {[llength $centres] < 20 * ($t_end - $t_start) * $ripple_hz} {
        error "ripple_pushing: [llength $centres] periods of the oscillation\
               for [expr {($t_end - $t_start) * $ripple_hz}] ripple periods,\
               too few to follow the ripple"
    }
    set levels [lmap t $centres {ValueAt $time $supply $t}]
    lassign [sine_fit $centres $frequencies $ripple_hz] fa fb
    lassign [sine_fit $centres $levels $ripple_hz] va vb

    set ripple [expr {hypot($va, $vb)}]
    if {$ripple < 1e-4} {
        error [format "ripple_pushing: the supply carries %.3g V of ripple at\
               %.4g Hz, 0.1 mV needed" $ripple $ripple_hz]
    }
    set deviation [expr {hypot($fa, $fb)}]
    set phase [expr {atan2($va * $fb - $vb * $fa, $va * $fa + $vb * $fb) * 180 / acos(-1)}]
    dict create deviation_hz $deviation ripple_v $ripple \
        pushing_hz_v [expr {$deviation / $ripple}] phase_deg $phase
}

package provide laitune::meas 1.0
