# ============================================================================
# meas.test  tcltest cases for laitune::meas and post.tcl
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDirectory [file dirname [file normalize [info script]]]
set projectDirectory [file dirname $testDirectory]
set caseDirectory [file join $testDirectory cases]
set postScript [file join $projectDirectory meas post.tcl]

lappend auto_path [file join $projectDirectory meas]
package require laitune::meas
source [file join $caseDirectory make_cases.tcl]
source $postScript

namespace eval ::meas {
    namespace import ::laitune::meas::*
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    laitune_meas_[pid]]
file mkdir $scratch

proc case {name} {
    file join $::caseDirectory $name
}

proc scratch_file {name content} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $content
    close $channel
    return $path
}

# Expected result is {value tolerance}
proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

# Figures against {name value tolerance ...}. Returns the misses.
proc misses {figures expected} {
    set result {}
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend result "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend result "$name = [dict get $figures $name], expected $value"
        }
    }
    return $result
}

proc differential {data} {
    meas::difference [dict get $data v(tank_p)] [dict get $data v(tank_n)]
}

# Runs post.tcl as the sign-off tool does, returns {exit stdout stderr}
proc run_post {bench directory {vdd 1.2}} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $directory
    set ::env(SIGNOFF_VDD) $vdd
    set printed [file join $::scratch post_stdout.txt]
    set errors [file join $::scratch post_stderr.txt]
    set code [catch {
        exec [info nameofexecutable] $::postScript $bench > $printed 2> $errors
    } result options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
    }
    foreach file [list $printed $errors] name {output message} {
        set channel [open $file]
        set $name [string trim [read $channel]]
        close $channel
    }
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    array set ::env $saved
    list $code $output $message
}

proc parse_figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# A fresh SIGNOFF_DIR for one end-to-end run
proc run_folder {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

set pi [expr {acos(-1)}]
set sine [meas::read_wrdata [case sine.dat]]
set sineTime [dict get $sine time]
set sineSignal [differential $sine]

# ---------------------------------------------------------------------------
# Reading wrdata files
# ---------------------------------------------------------------------------

test meas-1.1 {header names the columns} -body {
    list [dict keys $sine] [expr {[llength $sineTime] > 2000}]
} -result {{time v(tank_p) v(tank_n)} 1}

test meas-1.2 {first row is read as numbers} -body {
    lmap name {time v(tank_p) v(tank_n)} {
        format %.6f [lindex [dict get $sine $name] 0]
    }
} -result {0.000000 0.688656 0.511344}

test meas-1.3 {missing file fails} -body {
    meas::read_wrdata [case nothing_here.dat]
} -returnCodes error -match glob -result {*does not exist}

test meas-1.4 {empty file fails} -body {
    meas::read_wrdata [scratch_file empty.dat ""]
} -returnCodes error -match glob -result {*is empty}

test meas-1.5 {file without header fails} -body {
    meas::read_wrdata [case no_header.dat]
} -returnCodes error -match glob -result {*has no header line*}

test meas-1.6 {row cut mid-line fails} -body {
    meas::read_wrdata [case truncated.dat]
} -returnCodes error -match glob -result {*truncated*}

test meas-1.7 {row with a missing field fails} -body {
    meas::read_wrdata [case short_row.dat]
} -returnCodes error -match glob -result {*line 12 has 2 fields, the header names 3*}

test meas-1.8 {non-numeric field fails} -body {
    meas::read_wrdata [case non_numeric.dat]
} -returnCodes error -match glob -result {*'nan', which is not a number}

test meas-1.9 {missing requested column fails} -body {
    meas::read_wrdata [case sine.dat] {time v(tank_p) v(clk_p)}
} -returnCodes error -match glob -result {*has no column v(clk_p)*}

test meas-1.10 {column lookup of a missing name fails} -body {
    meas::column $sine v(vtune_src)
} -returnCodes error -match glob -result {column: no column v(vtune_src)*}

test meas-1.11 {header without rows fails} -body {
    meas::read_wrdata [scratch_file header_only.dat " time  v(a) \n"]
} -returnCodes error -match glob -result {*no data rows}

test meas-1.12 {time running backwards fails} -body {
    meas::read_wrdata [scratch_file backwards.dat \
        " time v(a)\n 0.0 1.0\n 2.0e-12 1.0\n 1.0e-12 1.0\n"]
} -returnCodes error -match glob -result {*runs backwards at data row 3}

# ---------------------------------------------------------------------------
# Crossings and stepped sources
# ---------------------------------------------------------------------------

# sine.dat holds 0.6 sin(2 pi f t + 0.3) at f = 2.437 GHz
test meas-2.1 {first rising crossing of the sine} -body {
    lindex [meas::crossings $sineTime $sineSignal rising] 0
} -match near -result [list [expr {(2 * $pi - 0.3) / (2 * $pi * 2.437e9)}] 0.05e-12]

test meas-2.2 {first falling crossing of the sine} -body {
    lindex [meas::crossings $sineTime $sineSignal falling] 0
} -match near -result [list [expr {($pi - 0.3) / (2 * $pi * 2.437e9)}] 0.05e-12]

# sin + 0.5 rises through zero at 11/12 of a period and falls at 7/12
test meas-2.3 {edges of an offset sine are not swapped} -setup {
    set data [cases::sine 2.437e9 1.0 5e-9 24 0.0]
    set signal [lmap s [differential $data] {expr {$s + 0.5}}]
    set time [dict get $data time]
} -body {
    set period [expr {1 / 2.437e9}]
    list [expr {abs([lindex [meas::crossings $time $signal rising] 0] - 11 * $period / 12) < 0.1e-12}] \
         [expr {abs([lindex [meas::crossings $time $signal falling] 0] - 7 * $period / 12) < 0.1e-12}]
} -result {1 1}

test meas-2.4 {crossing at a level} -setup {
    set data [cases::sine 2.437e9 1.0 5e-9 24 0.0]
} -body {
    lindex [meas::crossings [dict get $data time] [differential $data] rising 0.5] 0
} -match near -result [list [expr {1 / 2.437e9 / 12}] 0.1e-12]

test meas-2.5 {unknown edge fails} -body {
    meas::crossings {0 1} {-1 1} both
} -returnCodes error -match glob -result {*rising or falling*}

test meas-2.6 {segments of a stepped source, edges left out} -setup {
    set data [cases::stepped {v(vtune_src)} {
        {20e-9 {0.1} 2.4e9 0.5} {20e-9 {0.6} 2.4e9 0.5} {20e-9 {1.1} 2.4e9 0.5}
    } 10]
} -body {
    set result {}
    foreach segment [meas::segments [dict get $data time] [dict get $data v(vtune_src)]] {
        lassign $segment t_start t_end value
        lappend result [format "%.3f %.0f %.0f" $value \
            [expr {ceil($t_start * 1e9)}] [expr {floor($t_end * 1e9)}]]
    }
    set result
} -result {{0.100 0 19} {0.600 21 39} {1.100 41 60}}

test meas-2.7 {segments of two sources stepping apart} -setup {
    set data [cases::stepped {v(vdd_src) v(band_src)} {
        {20e-9 {1.17 0.0} 2.4e9 0.5} {20e-9 {1.23 0.0} 2.4e9 0.5}
        {20e-9 {1.23 1.2} 2.4e9 0.5} {20e-9 {1.17 1.2} 2.4e9 0.5}
    } 10]
} -body {
    lmap segment [meas::segments_multi [dict get $data time] \
            [list [dict get $data v(vdd_src)] [dict get $data v(band_src)]]] {
        lmap value [lindex $segment 2] {format %.2f $value}
    }
} -result {{1.17 0.00} {1.23 0.00} {1.23 1.20} {1.17 1.20}}

test meas-2.8 {slow ramp gives no segment} -setup {
    set time [cases::grid 0.0 10e-9 50e-12]
    set ramp [cases::pwl $time {0.0 0.0 10e-9 1.0}]
} -body {
    meas::segments $time $ramp
} -result {}

# ---------------------------------------------------------------------------
# Settled frequency
# ---------------------------------------------------------------------------

test meas-3.1 {sine frequency, non-uniform steps} -body {
    meas::settled_frequency $sineTime $sineSignal 0 45e-9
} -match near -result {2.437e9 0.1e6}

test meas-3.2 {sine holds the fine-step tolerance} -body {
    meas::settled_frequency $sineTime $sineSignal 0 45e-9 50 0.05e6
} -match near -result {2.437e9 0.05e6}

test meas-3.3 {offset sine, no edge mix-up} -setup {
    set data [cases::sine 2.437e9 1.0 45e-9 24 0.0]
    set signal [lmap s [differential $data] {expr {$s + 0.5}}]
} -body {
    meas::settled_frequency [dict get $data time] $signal 0 45e-9
} -match near -result {2.437e9 0.1e6}

test meas-3.4 {chirp of 4 MHz across the windows fails} -setup {
    cases::seed 11
    set time [cases::grid 0.0 45e-9 17e-12]
    set signal [cases::oscillation $time {t {expr {2.437e9 + 4e6 * $t / 41e-9}}} {t {expr 0.6}}]
} -body {
    meas::settled_frequency $time $signal 0 45e-9
} -returnCodes error -match glob -result {settled_frequency: not settled*}

# The later window reads the chirp at its own middle
test meas-3.5 {slow chirp passes with the later window} -setup {
    cases::seed 12
    set time [cases::grid 0.0 45e-9 17e-12]
    set signal [cases::oscillation $time {t {expr {2.437e9 + 0.4e6 * $t / 41e-9}}} {t {expr 0.6}}]
    set edges [meas::crossings $time $signal]
    set middle [expr {([lindex $edges end] + [lindex $edges end-50]) / 2}]
} -body {
    expr {[meas::settled_frequency $time $signal 0 45e-9] - 0.4e6 * $middle / 41e-9}
} -match near -result {2.437e9 0.02e6}

test meas-3.6 {fewer than 100 periods fails} -body {
    meas::settled_frequency $sineTime $sineSignal 0 20e-9
} -returnCodes error -match glob -result {*47 periods*100 needed}

test meas-3.7 {shorter windows on request} -body {
    meas::settled_frequency $sineTime $sineSignal 0 20e-9 20
} -match near -result {2.437e9 0.1e6}

test meas-3.8 {spurious zero crossing fails} -setup {
    set signal $sineSignal
    set index [expr {[llength $signal] - 300}]
    while {[lindex $signal $index] < 0.55} {
        incr index
    }
    lset signal $index -0.1
} -body {
    meas::settled_frequency $sineTime $signal 0 45e-9
} -returnCodes error -match glob -result {*irregular zero crossings*}

# ---------------------------------------------------------------------------
# Amplitude
# ---------------------------------------------------------------------------

test meas-4.1 {sine amplitude is the peak, not peak to peak} -body {
    meas::amplitude $sineTime $sineSignal 0 45e-9
} -match near -result {0.6 0.5e-3}

test meas-4.2 {amplitude over the last 50 periods} -setup {
    cases::seed 13
    set time [cases::grid 0.0 45e-9 17e-12]
    set signal [cases::oscillation $time {t {expr 2.437e9}} \
        {t {expr {$t < 20e-9 ? 0.3 : 0.5}}}]
} -body {
    meas::amplitude $time $signal 0 45e-9
} -match near -result {0.5 0.5e-3}

test meas-4.3 {short span of 20 periods} -body {
    meas::amplitude $sineTime $sineSignal 10e-9 19e-9
} -match near -result {0.6 0.5e-3}

test meas-4.4 {fewer than 10 periods fails} -body {
    meas::amplitude $sineTime $sineSignal 10e-9 13e-9
} -returnCodes error -match glob -result {*periods*10 needed}

# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

test meas-5.1 {t90 of a known growth} -setup {
    set data [cases::enable_run {}]
} -body {
    meas::envelope_t90 [dict get $data time] [differential $data] 2e-9
} -match near -result [list [cases::growth_t90 1e-3 0.6 3.6e8] 20e-12]

test meas-5.2 {t50 of the same growth} -setup {
    set data [cases::enable_run {sign -1}]
} -body {
    meas::envelope_t90 [dict get $data time] [differential $data] 2e-9 0.5
} -match near -result [list [cases::growth_t90 1e-3 0.6 3.6e8 0.5] 20e-12]

test meas-5.3 {decaying imbalance fails} -setup {
    set data [cases::enable_run {sigma -7.7e8}]
} -body {
    meas::envelope_t90 [dict get $data time] [differential $data] 2e-9
} -returnCodes error -match glob -result {envelope_t90: no growth*}

test meas-5.4 {oscillation already running at the edge fails} -setup {
    set data [cases::enable_run {start 0.6}]
} -body {
    meas::envelope_t90 [dict get $data time] [differential $data] 2e-9
} -returnCodes error -match glob -result {envelope_t90: no growth, the envelope is*}

test meas-5.5 {run ending while the envelope grows fails} -setup {
    set data [cases::enable_run {sigma 1.2e8}]
} -body {
    meas::envelope_t90 [dict get $data time] [differential $data] 2e-9
} -returnCodes error -match glob -result {envelope_t90: amplitude still moving*}

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

test meas-6.1 {clock reaches full swing at a known period} -setup {
    set data [cases::enable_run {clock_p 20}]
} -body {
    meas::clock_full_swing_time [dict get $data time] [dict get $data v(clk_p)] 2e-9 1.196
} -match near -result [list [expr {20 / 2.437e9}] 1e-12]

test meas-6.2 {clock short of full swing fails} -setup {
    set data [cases::enable_run {swing_p 0.9}]
} -body {
    meas::clock_full_swing_time [dict get $data time] [dict get $data v(clk_p)] 2e-9 1.196
} -returnCodes error -match glob -result {*never settles*}

test meas-6.3 {clock swing of a steady clock} -setup {
    set data [cases::clock [lrepeat 30 1.14] 2.437e9 1.2]
} -body {
    meas::clock_swing_pct [dict get $data time] [dict get $data v(clk)] 0 [lindex [dict get $data time] end] 1.2
} -match near -result {95.0 0.01}

test meas-6.4 {smallest period of the last 20, low period early} -setup {
    set swings [lrepeat 32 1.14]
    lset swings 12 1.0
    set data [cases::clock $swings 2.437e9 1.2]
} -body {
    meas::clock_swing_pct [dict get $data time] [dict get $data v(clk)] 0 [lindex [dict get $data time] end] 1.2
} -match near -result {83.333 0.01}

test meas-6.5 {smallest period of the last 20, low period last} -setup {
    set swings [lrepeat 32 1.14]
    lset swings 31 1.0
    set data [cases::clock $swings 2.437e9 1.2]
} -body {
    meas::clock_swing_pct [dict get $data time] [dict get $data v(clk)] 0 [lindex [dict get $data time] end] 1.2
} -match near -result {83.333 0.01}

test meas-6.6 {low period early in the span is counted} -setup {
    set swings [lrepeat 32 1.14]
    lset swings 5 1.0
    set data [cases::clock $swings 2.437e9 1.2]
} -body {
    meas::clock_swing_pct [dict get $data time] [dict get $data v(clk)] 0 [lindex [dict get $data time] end] 1.2
} -match near -result {83.333 0.01}

test meas-6.8 {low period before the span is not counted} -setup {
    set swings [lrepeat 32 1.14]
    lset swings 2 1.0
    set data [cases::clock $swings 2.437e9 1.2]
} -body {
    meas::clock_swing_pct [dict get $data time] [dict get $data v(clk)] [expr {5 / 2.437e9}] [lindex [dict get $data time] end] 1.2
} -match near -result {95.0 0.01}

test meas-6.7 {fewer than 20 clock periods fails} -setup {
    set data [cases::clock [lrepeat 15 1.14] 2.437e9 1.2]
} -body {
    meas::clock_swing_pct [dict get $data time] [dict get $data v(clk)] 0 [lindex [dict get $data time] end] 1.2
} -returnCodes error -match glob -result {*20 needed}

# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------

test meas-7.1 {trapezoidal mean of a ramp, span ends between samples} -setup {
    cases::seed 21
    set time [cases::grid 0.0 4e-9 37e-12]
    set ramp [lmap t $time {expr {$t * 1e9}}]
} -body {
    meas::average $time $ramp 1.01e-9 3.01e-9
} -match near -result {2.01 1e-9}

test meas-7.2 {mean outside the data fails} -body {
    meas::average {0 1e-9 2e-9} {1 1 1} 1e-9 3e-9
} -returnCodes error -match glob -result {*outside the data*}

test meas-7.3 {largest magnitude, negative peak} -body {
    meas::peak_abs {0 1 2 3 4} {0.2 -1.7 1.5 -0.4 0.3}
} -result 1.7

test meas-7.4 {largest magnitude inside a window} -body {
    meas::peak_abs {0 1 2 3 4} {0.2 -1.7 1.5 -0.4 0.3} 2 4
} -result 1.5

test meas-7.5 {no samples in the window fails} -body {
    meas::peak_abs {0 1 2 3 4} {0.2 -1.7 1.5 -0.4 0.3} 2.2 2.8
} -returnCodes error -match glob -result {*no samples*}

# ---------------------------------------------------------------------------
# Figures from several points
# ---------------------------------------------------------------------------

test meas-8.1 {peak KVCO, steep interval at low vtune} -body {
    meas::kvco_peak {0.1 0.6 1.1} {2.67e9 2.40e9 2.38e9}
} -match near -result {540e6 1}

test meas-8.2 {peak KVCO, steep interval at high vtune} -body {
    meas::kvco_peak {0.1 0.6 1.1} {2.67e9 2.65e9 2.38e9}
} -match near -result {540e6 1}

test meas-8.3 {peak KVCO of points out of order} -body {
    meas::kvco_peak {1.1 0.1 0.6} {2.38e9 2.67e9 2.65e9}
} -match near -result {540e6 1}

test meas-8.4 {peak KVCO of one point fails} -body {
    meas::kvco_peak {0.1} {2.67e9}
} -returnCodes error -match glob -result {*at least 2 needed}

test meas-8.5 {peak KVCO of unequal lists fails} -body {
    meas::kvco_peak {0.1 0.6} {2.67e9 2.6e9 2.5e9}
} -returnCodes error -match glob -result {*2 vtune values against 3*}

test meas-8.6 {peak KVCO with a repeated vtune fails} -body {
    meas::kvco_peak {0.1 0.6 0.6} {2.67e9 2.6e9 2.5e9}
} -returnCodes error -match glob -result {*two points at vtune 0.6*}

test meas-8.7 {band overlap} -body {
    meas::overlap 2.47e9 2.38e9 2.67e9
} -match near -result {90e6 1}

# The two-point overlap would read 2.67 - 2.24 GHz here and pass
test meas-8.8 {swapped bands fail} -body {
    meas::overlap 2.67e9 2.24e9 2.47e9
} -returnCodes error -match glob -result {overlap: bands reversed*}

test meas-8.9 {pushing is a magnitude} -body {
    meas::pushing 2.4012e9 1.17 2.4000e9 1.23
} -match near -result {20e6 1}

test meas-8.10 {pushing at one supply fails} -body {
    meas::pushing 2.4012e9 1.2 2.4000e9 1.2
} -returnCodes error -match glob -result {*both points at 1.2 V}

test meas-8.11 {largest and smallest in both orders} -body {
    list [meas::largest {3 7}] [meas::largest {7 3}] \
         [meas::smallest {3 7}] [meas::smallest {7 3}]
} -result {7 7 3 3}

test meas-8.12 {largest of nothing fails} -body {
    meas::largest {}
} -returnCodes error -match glob -result {*no values}

test meas-8.13 {merged KVCO, fine peak above the coarse slope} -body {
    meas::kvco_merged {{0.1 2.67e9} {0.2 2.62e9} {0.3 2.60e9}} \
        {{0.1 2.67e9} {0.125 2.665e9} {0.15 2.65e9} {0.175 2.635e9} {0.2 2.62e9}}
} -match near -result {600e6 1}

test meas-8.14 {merged KVCO of a downward sweep} -body {
    meas::kvco_merged {{0.3 2.60e9} {0.2 2.62e9} {0.1 2.67e9}} \
        {{0.2 2.62e9} {0.175 2.635e9} {0.15 2.65e9} {0.125 2.665e9} {0.1 2.67e9}}
} -match near -result {600e6 1}

test meas-8.15 {merged KVCO, fine pass off the steepest interval fails} -body {
    meas::kvco_merged {{0.1 2.67e9} {0.2 2.64e9} {0.3 2.60e9}} \
        {{0.1 2.67e9} {0.125 2.66e9} {0.15 2.655e9} {0.175 2.65e9} {0.2 2.64e9}}
} -returnCodes error -match glob -result {kvco_merged: the fine points refine 0.1 to 0.2 V*steepest coarse interval is 0.2 to 0.3 V*}

test meas-8.16 {merged KVCO, steepest interval at high vtune} -body {
    meas::kvco_merged {{0.1 2.67e9} {0.2 2.66e9} {0.3 2.62e9}} \
        {{0.2 2.66e9} {0.225 2.65e9} {0.25 2.64e9} {0.275 2.625e9} {0.3 2.62e9}}
} -match near -result {600e6 1}

test meas-8.17 {merged KVCO, fine pass off the coarse grid fails} -body {
    meas::kvco_merged {{0.1 2.67e9} {0.2 2.64e9} {0.3 2.60e9}} \
        {{0.22 2.63e9} {0.245 2.62e9} {0.27 2.61e9}}
} -returnCodes error -match glob -result {*do not span one coarse interval}

# The coarse interval outside the fine pass is 5 MHz/V steeper, within the
# 10 MHz/V that two 0.5 MHz windows allow, and its own slope is taken
test meas-8.18 {merged KVCO, near tie within the settling resolution passes} -body {
    meas::kvco_merged {{0.1 2.67e9} {0.2 2.63e9} {0.3 2.5895e9}} \
        {{0.1 2.67e9} {0.15 2.65e9} {0.2 2.63e9}}
} -match near -result {405e6 1}

test meas-8.19 {overlap with the high band tuning upward fails} -body {
    meas::overlap 2.30e9 2.60e9 2.50e9
} -returnCodes error -match glob -result {overlap: tuning reversed*}

test meas-8.20 {negative overlap is a figure, not a failure} -body {
    meas::overlap 2.47e9 2.50e9 2.67e9
} -match near -result {-30e6 1}

# ---------------------------------------------------------------------------
# Bench figures from waveforms in memory
# ---------------------------------------------------------------------------

proc sim_run {options} {
    dict create sim.dat [cases::enable_run [dict merge {stop 80e-9 settle 30e-9} $options]]
}

test meas-9.1 {sim figures, weaker clock on clk_n} -body {
    set figures [laitune::post::figures sim [sim_run {swing_p 1.14 swing_n 1.10}] 1.2]
    misses $figures [list \
        freq_ghz        2.437 0.1e-3 \
        amp_v           0.6   0.5e-3 \
        t_start_ns      [expr {[cases::growth_t90 1e-3 0.6 3.6e8] * 1e9}] 0.02 \
        clock_swing_pct [expr {100 * 1.10 / 1.2}] 0.01 \
        idd_ma          3.7   1e-6]
} -result {}

test meas-9.2 {sim figures, weaker clock on clk_p} -body {
    set figures [laitune::post::figures sim [sim_run {swing_p 1.10 swing_n 1.14}] 1.2]
    misses $figures [list clock_swing_pct [expr {100 * 1.10 / 1.2}] 0.01]
} -result {}

test meas-9.3 {sim without a settle mark fails} -body {
    set datasets [sim_run {}]
    dict unset datasets sim.dat v(settle_mark)
    laitune::post::figures sim $datasets 1.2
} -returnCodes error -match glob -result {column: no column v(settle_mark)*}

test meas-9.4 {supply current is a magnitude} -body {
    misses [laitune::post::figures sim [sim_run {current -3.7e-3}] 1.2] {idd_ma 3.7 1e-6}
} -result {}

test meas-9.19 {sim at the wrong corner supply fails} -body {
    laitune::post::figures sim [sim_run {}] 1.26
} -returnCodes error -match glob -result {SIGNOFF_VDD is 1.26 V, but v(vdd) averages 1.196 V}

test meas-9.20 {clock swing is taken against the corner supply} -body {
    set figures [laitune::post::figures sim [sim_run {vdd 1.14 swing_p 1.10 swing_n 1.10}] 1.14]
    misses $figures [list clock_swing_pct [expr {100 * 1.10 / 1.14}] 0.01]
} -result {}

proc startup_runs {positive negative} {
    dict create \
        startup_pos.dat [cases::enable_run [dict merge {sign 1 seed 3} $positive]] \
        startup_neg.dat [cases::enable_run [dict merge {sign -1 seed 4} $negative]]
}

test meas-9.5 {startup takes the slower sign, positive slower} -body {
    set figures [laitune::post::figures startup \
        [startup_runs {sigma 3.0e8} {sigma 3.6e8}] 1.2]
    misses $figures [list t90_ns [expr {[cases::growth_t90 1e-3 0.6 3.0e8] * 1e9}] 0.02]
} -result {}

test meas-9.6 {startup takes the slower sign, negative slower} -body {
    set figures [laitune::post::figures startup \
        [startup_runs {sigma 3.6e8} {sigma 3.0e8}] 1.2]
    misses $figures [list t90_ns [expr {[cases::growth_t90 1e-3 0.6 3.0e8] * 1e9}] 0.02]
} -result {}

test meas-9.7 {startup takes the later clock and larger gate, positive run} -body {
    set figures [laitune::post::figures startup [startup_runs \
        {clock_p 20 clock_n 25 gate_p 0.5 gate_n 0.4} \
        {clock_p 22 clock_n 18 gate_p 0.45 gate_n 0.3}] 1.2]
    misses $figures [list clock_ns [expr {25 / 2.437}] 1e-3 vgs_peak_v 1.6 5e-3]
} -result {}

test meas-9.8 {startup takes the later clock and larger gate, negative run} -body {
    set figures [laitune::post::figures startup [startup_runs \
        {clock_p 18 clock_n 22 gate_p 0.3 gate_n 0.45} \
        {clock_p 25 clock_n 20 gate_p 0.4 gate_n 0.55}] 1.2]
    misses $figures [list clock_ns [expr {25 / 2.437}] 1e-3 vgs_peak_v 1.65 5e-3]
} -result {}

test meas-9.24 {startup with a gate probe that does not move fails} -body {
    laitune::post::figures startup [startup_runs {gate_p 0.0} {}] 1.2
} -returnCodes error -match glob -result {vg_p in startup_pos.dat moves by 0 V*}

test meas-9.21 {startup with one sign that never grows fails} -body {
    laitune::post::figures startup [startup_runs {} {sigma -7.7e8}] 1.2
} -returnCodes error -match glob -result {envelope_t90: no growth*}

# Coarse and fine passes as {vtune frequency amplitude} steps
proc tune_run {coarse fine} {
    set result [dict create]
    foreach file {tune_coarse.dat tune_fine.dat} points [list $coarse $fine] seed {1 2} {
        set steps [lmap point $points {
            lassign $point vtune frequency amplitude
            list 46e-9 [list $vtune $vtune $vtune] $frequency $amplitude
        }]
        dict set result $file [cases::stepped {v(vtune_src) v(vtune) v(vtune_drive)} $steps 12 $seed]
    }
    return $result
}

test meas-9.9 {tune figures, smallest amplitude at low vtune} -body {
    set figures [laitune::post::figures tune_hi [tune_run {
        {0.1 2.67e9 0.50} {0.6 2.45e9 0.58} {1.1 2.38e9 0.62}
    } {
        {0.1 2.67e9 0.51} {0.35 2.55e9 0.55} {0.6 2.45e9 0.58}
    }] 1.2]
    misses $figures {
        f_top_ghz 2.67 0.1e-3  f_bottom_ghz 2.38 0.1e-3  kvco_peak_mhz_v 480 0.5
        amp_min_v 0.50 0.5e-3  f_ghz_at_0p35 2.55 0.1e-3  f_ghz_at_0p60 2.45 0.1e-3
    }
} -result {}

test meas-9.10 {tune figures, smallest amplitude at high vtune, fine pass} -body {
    set figures [laitune::post::figures tune_hi [tune_run {
        {1.1 2.38e9 0.58} {0.6 2.45e9 0.58} {0.1 2.67e9 0.62}
    } {
        {0.1 2.67e9 0.60} {0.35 2.55e9 0.50} {0.6 2.45e9 0.57}
    }] 1.2]
    misses $figures {
        f_top_ghz 2.67 0.1e-3  f_bottom_ghz 2.38 0.1e-3  kvco_peak_mhz_v 480 0.5
        amp_min_v 0.50 0.5e-3  f_ghz_at_1p10 2.38 0.1e-3
    }
} -result {}

test meas-9.11 {tune step names at 25 mV resolution} -body {
    lmap vtune {0.1 0.625 1.1 0.575} {laitune::post::point_name $vtune}
} -result {0p10 0p625 1p10 0p575}

test meas-9.22 {tune with the fine pass off the steepest interval fails} -body {
    laitune::post::figures tune_lo [tune_run {
        {0.1 2.47e9 0.6} {0.6 2.40e9 0.6} {1.1 2.24e9 0.6}
    } {
        {0.1 2.47e9 0.6} {0.35 2.44e9 0.6} {0.6 2.40e9 0.6}
    }] 1.2
} -returnCodes error -match glob -result {kvco_merged: the fine points refine 0.1 to 0.6 V*}

proc overlap_run {steps} {
    dict create overlap.dat [cases::stepped {v(vtune_src) v(band_src)} $steps 16]
}

# A short continuation step at 0.6 V sits between the points
test meas-9.12 {overlap points found by value in any order} -body {
    set figures [laitune::post::figures overlap [overlap_run {
        {46e-9 {1.1 1.2} 2.38e9 0.6} {10e-9 {0.6 1.2} 2.50e9 0.6}
        {46e-9 {0.1 1.2} 2.67e9 0.6} {46e-9 {0.1 0.0} 2.47e9 0.6}
    }] 1.2]
    misses $figures {
        overlap_mhz 90 0.1  f_lo_top_ghz 2.47 0.1e-3
        f_hi_bottom_ghz 2.38 0.1e-3  f_hi_top_ghz 2.67 0.1e-3
    }
} -result {}

test meas-9.13 {overlap with a point missing fails} -body {
    laitune::post::figures overlap [overlap_run {
        {46e-9 {1.1 1.2} 2.38e9 0.6} {46e-9 {0.1 0.0} 2.47e9 0.6}
    }] 1.2
} -returnCodes error -match glob -result {no step at band hi, vtune 0.1 V}

test meas-9.14 {overlap with the band bit reversed fails} -body {
    laitune::post::figures overlap [overlap_run {
        {46e-9 {0.1 0.0} 2.67e9 0.6} {46e-9 {1.1 1.2} 2.24e9 0.6}
        {46e-9 {0.1 1.2} 2.47e9 0.6}
    }] 1.2
} -returnCodes error -match glob -result {overlap: bands reversed*}

proc push_run {lo_coarse lo_fine hi_coarse hi_fine} {
    dict create push.dat [cases::stepped {v(vdd_src) v(band_src)} \
        [cases::push_steps $lo_coarse $lo_fine $hi_coarse $hi_fine] 20]
}

test meas-9.15 {pushing takes the worst slope, fine pair of the low band} -body {
    set figures [laitune::post::figures push [push_run 20e6 35e6 10e6 -25e6] 1.2]
    misses $figures {
        pushing_mhz_v 35 0.5  pushing_lo_mhz_v 35 0.5  pushing_hi_mhz_v 25 0.5
    }
} -result {}

test meas-9.16 {pushing takes the worst slope, coarse pair of the high band} -body {
    set figures [laitune::post::figures push [push_run -25e6 10e6 35e6 20e6] 1.2]
    misses $figures {
        pushing_mhz_v 35 0.5  pushing_lo_mhz_v 25 0.5  pushing_hi_mhz_v 35 0.5
    }
} -result {}

test meas-9.17 {pushing with a supply point missing fails} -body {
    laitune::post::figures push [dict create push.dat [cases::stepped {v(vdd_src) v(band_src)} \
        [lrange [cases::push_steps 20e6 20e6 20e6 20e6] 0 end-1] 20]] 1.2
} -returnCodes error -match glob -result {band hi has 2 supply steps, 3 needed*}

test meas-9.23 {pushing with an unsettled fine point fails} -body {
    set steps [cases::push_steps 20e6 20e6 20e6 20e6]
    lset steps 2 end+1 [expr {0.3e6 / 45e-9}]
    laitune::post::figures push [dict create push.dat \
        [cases::stepped {v(vdd_src) v(band_src)} $steps 20]] 1.2
} -returnCodes error -match glob -result {settled_frequency: not settled*0.050 allowed)}

test meas-9.18 {unknown bench fails} -body {
    laitune::post::figures nokit {} 1.2
} -returnCodes error -match glob -result {unknown bench nokit*}

# ---------------------------------------------------------------------------
# post.tcl from the command line
# ---------------------------------------------------------------------------

test meas-10.1 {sim end to end} -setup {
    cases::sim_file [run_folder sim] {swing_n 1.10}
} -body {
    lassign [run_post sim [file join $scratch sim]] code output message
    set figures [parse_figures $output]
    list $code [dict keys $figures] $message [misses $figures [list \
        freq_ghz 2.437 0.1e-3  amp_v 0.6 0.5e-3  idd_ma 3.7 1e-6 \
        clock_swing_pct [expr {100 * 1.10 / 1.2}] 0.01 \
        t_start_ns [expr {[cases::growth_t90 1e-3 0.6 3.6e8] * 1e9}] 0.02]]
} -result {0 {freq_ghz amp_v t_start_ns clock_swing_pct idd_ma} {} {}}

proc expected_kvco {band fine_start} {
    set slopes {}
    set previous {}
    for {set k 0} {$k <= 10} {incr k} {
        set vtune [expr {0.1 + 0.1 * $k}]
        if {$previous ne {} && abs($previous - $fine_start) > 1e-6} {
            lappend slopes [expr {abs([cases::tune_frequency $band $vtune]
                - [cases::tune_frequency $band $previous]) / 0.1}]
        }
        set previous $vtune
    }
    for {set k 1} {$k <= 4} {incr k} {
        set vtune [expr {$fine_start + 0.025 * $k}]
        lappend slopes [expr {abs([cases::tune_frequency $band $vtune]
            - [cases::tune_frequency $band [expr {$vtune - 0.025}]]) / 0.025}]
    }
    tcl::mathfunc::max {*}$slopes
}

test meas-10.2 {tune_lo end to end} -setup {
    cases::tune_files [run_folder tune_lo] lo 0.6
} -body {
    lassign [run_post tune_lo [file join $scratch tune_lo]] code output message
    set figures [parse_figures $output]
    list $code [llength [dict keys $figures]] $message [misses $figures [list \
        f_bottom_ghz [expr {[cases::tune_frequency lo 1.1] / 1e9}] 0.1e-3 \
        f_top_ghz [expr {[cases::tune_frequency lo 0.1] / 1e9}] 0.1e-3 \
        kvco_peak_mhz_v [expr {[expected_kvco lo 0.6] / 1e6}] 1.0 \
        amp_min_v [cases::tune_amplitude 1.1] 1e-3 \
        f_ghz_at_0p625 [expr {[cases::tune_frequency lo 0.625] / 1e9}] 0.1e-3]]
} -result {0 19 {} {}}

test meas-10.3 {tune_hi end to end} -setup {
    cases::tune_files [run_folder tune_hi] hi 0.6
} -body {
    lassign [run_post tune_hi [file join $scratch tune_hi]] code output message
    set figures [parse_figures $output]
    list $code $message [misses $figures [list \
        f_top_ghz [expr {[cases::tune_frequency hi 0.1] / 1e9}] 0.1e-3 \
        kvco_peak_mhz_v [expr {[expected_kvco hi 0.6] / 1e6}] 1.0]]
} -result {0 {} {}}

test meas-10.21 {tune prints the drop across the tune resistor} -setup {
    cases::tune_files [run_folder tune_drop] lo 0.6 0.0 1.5e-3
} -body {
    lassign [run_post tune_lo [file join $scratch tune_drop]] code output message
    list $code $message [misses [parse_figures $output] {pin_drop_mv 1.5 1e-3}]
} -result {0 {} {}}

test meas-10.22 {tune without the drive column fails} -setup {
    cases::tune_files [run_folder tune_nodrive] lo 0.6
    set name [file join $scratch tune_nodrive tune_fine.dat]
    set f [open $name]; set text [read $f]; close $f
    set f [open $name w]; puts -nonewline $f [string map {v(vtune_drive) v(other)} $text]; close $f
} -body {
    lindex [run_post tune_lo [file join $scratch tune_nodrive]] 0
} -result 1

test meas-10.4 {tune with an unsettled fine point exits 1, no figures} -setup {
    cases::tune_files [run_folder tune_chirp] lo 0.6 4e6
} -body {
    run_post tune_lo [file join $scratch tune_chirp]
} -match glob -result {1 {} {post.tcl tune_lo: settled_frequency: not settled*}}

test meas-10.5 {tune with the fine pass off the steepest interval exits 1} -setup {
    cases::tune_files [run_folder tune_off] lo 0.3
} -body {
    run_post tune_lo [file join $scratch tune_off]
} -match glob -result {1 {} {post.tcl tune_lo: kvco_merged: the fine points refine 0.3 to 0.4 V*}}

test meas-10.6 {overlap end to end} -setup {
    cases::overlap_file [run_folder overlap] 2.47e9 2.44e9 2.67e9
} -body {
    lassign [run_post overlap [file join $scratch overlap]] code output message
    list $code $message [misses [parse_figures $output] {
        overlap_mhz 30 0.1  f_lo_top_ghz 2.47 0.1e-3
        f_hi_bottom_ghz 2.44 0.1e-3  f_hi_top_ghz 2.67 0.1e-3
    }]
} -result {0 {} {}}

test meas-10.7 {overlap with the band bit reversed exits 1, no figures} -setup {
    cases::overlap_file [run_folder overlap_swapped] 2.67e9 2.24e9 2.47e9
} -body {
    run_post overlap [file join $scratch overlap_swapped]
} -match glob -result {1 {} {post.tcl overlap: overlap: bands reversed*}}

test meas-10.8 {startup end to end} -setup {
    cases::startup_files [run_folder startup] {sigma 3.6e8 clock_n 24 gate_p 0.45} \
        {sigma 3.0e8 clock_p 21 gate_n 0.52}
} -body {
    lassign [run_post startup [file join $scratch startup]] code output message
    set figures [parse_figures $output]
    list $code [dict keys $figures] $message [misses $figures [list \
        t90_ns [expr {[cases::growth_t90 1e-3 0.6 3.0e8] * 1e9}] 0.02 \
        clock_ns [expr {24 / 2.437}] 1e-3  vgs_peak_v 1.62 5e-3]]
} -result {0 {t90_ns clock_ns vgs_peak_v} {} {}}

test meas-10.9 {startup with a missing sign exits 1} -setup {
    cases::startup_files [run_folder startup_half] {} {}
    file delete [file join $scratch startup_half startup_neg.dat]
} -body {
    run_post startup [file join $scratch startup_half]
} -match glob -result {1 {} {post.tcl startup: read_wrdata: *startup_neg.dat does not exist}}

test meas-10.10 {push end to end} -setup {
    cases::push_file [run_folder push] 20e6 -30e6 40e6 10e6
} -body {
    lassign [run_post push [file join $scratch push]] code output message
    set figures [parse_figures $output]
    list $code [dict keys $figures] $message [misses $figures {
        pushing_mhz_v 40 0.5  pushing_lo_mhz_v 30 0.5  pushing_hi_mhz_v 40 0.5
    }]
} -result {0 {pushing_mhz_v pushing_lo_mhz_v pushing_hi_mhz_v} {} {}}

test meas-10.11 {truncated file exits 1, no figures} -setup {
    file copy -force [case truncated.dat] [file join [run_folder truncated] push.dat]
} -body {
    run_post push [file join $scratch truncated]
} -match glob -result {1 {} {post.tcl push: *truncated*}}

test meas-10.12 {missing tune file exits 1} -setup {
    run_folder nothing
} -body {
    run_post tune_hi [file join $scratch nothing]
} -match glob -result {1 {} {post.tcl tune_hi: *tune_coarse.dat does not exist}}

test meas-10.13 {unknown bench exits 1} -body {
    run_post nokit $caseDirectory
} -match glob -result {1 {} {post.tcl nokit: unknown bench*}}

test meas-10.14 {garbled line exits 1, no figures} -setup {
    set directory [run_folder garbled]
    cases::sim_file $directory {}
    set channel [open [file join $directory sim.dat]]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 500 [string map {e- e-NaN} [lindex $lines 500]]
    set channel [open [file join $directory sim.dat] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
} -body {
    run_post sim $directory
} -match glob -result {1 {} {post.tcl sim: read_wrdata: *line 501 holds '*NaN*', which is not a number}}

test meas-10.15 {missing column exits 1} -setup {
    set directory [run_folder no_meter]
    cases::save $directory sim.dat [cases::pick [cases::enable_run {stop 80e-9}] {
        v(tank_p) v(tank_n) v(clk_p) v(clk_n) v(en_src) v(vdd) v(settle_mark)
    }]
} -body {
    run_post sim $directory
} -match glob -result {1 {} {post.tcl sim: read_wrdata: *has no column i(v_meter)*}}

test meas-10.16 {missing corner supply exits 1} -setup {
    cases::overlap_file [run_folder no_vdd] 2.47e9 2.44e9 2.67e9
} -body {
    run_post overlap [file join $scratch no_vdd] {}
} -match glob -result {1 {} {post.tcl overlap: the corner supply is '', not a voltage*}}

# ---------------------------------------------------------------------------
# Dynamic pushing
# ---------------------------------------------------------------------------

# Tank at 2.43 GHz, 20 mV of supply ripple at 20 MHz and 3 MHz of
# deviation: 150 MHz/V
proc ripple_case {deviation args} {
    set data [cases::ripple_run 20e6 $deviation 0.02 {*}$args]
    set time [dict get $data time]
    list $time [differential $data] [dict get $data v(vdd)] \
        [expr {1 / 20e6}] [lindex $time end] 20e6
}

test meas-11.1 {sine fit of known components and drift} -body {
    set times {}
    for {set k 0} {$k < 400} {incr k} {
        lappend times [expr {$k * 1e-9}]
    }
    set values [lmap t $times {
        expr {0.3 * cos(2 * $pi * 5e6 * $t) - 0.2 * sin(2 * $pi * 5e6 * $t) + 1.5 + 2e5 * ($t - 199.5e-9)}
    }]
    lmap value [meas::sine_fit $times $values 5e6] {format %.6f $value}
} -result {0.300000 -0.200000 1.500000 200000.000000}

test meas-11.2 {frequency of each period} -body {
    lassign [meas::instantaneous_frequency $sineTime $sineSignal 0 40e-9] centres frequencies
    list [expr {[llength $centres] > 90}] \
         [expr {abs([meas::largest $frequencies] - 2.437e9) < 0.2e6}] \
         [expr {abs([meas::smallest $frequencies] - 2.437e9) < 0.2e6}]
} -result {1 1 1}

test meas-11.3 {ripple pushing of a known deviation} -body {
    set result [meas::ripple_pushing {*}[ripple_case 3e6]]
    list [format %.1f [expr {[dict get $result pushing_hz_v] / 1e6}]] \
         [format %.2f [expr {[dict get $result ripple_v] * 1e3}]] \
         [expr {abs([dict get $result phase_deg]) < 1}]
} -result {150.0 20.00 1}

test meas-11.4 {frequency falling with the supply reads 180 degrees} -body {
    set result [meas::ripple_pushing {*}[ripple_case -3e6]]
    list [format %.1f [expr {[dict get $result pushing_hz_v] / 1e6}]] \
         [expr {abs(abs([dict get $result phase_deg]) - 180) < 1}]
} -result {150.0 1}

test meas-11.5 {lagging frequency reads a positive phase} -body {
    set result [meas::ripple_pushing {*}[ripple_case 1.5e6 2 [expr {$pi / 2}]]]
    list [format %.1f [expr {[dict get $result pushing_hz_v] / 1e6}]] \
         [format %.0f [dict get $result phase_deg]]
} -result {75.0 90}

test meas-11.6 {settling drift leaves the deviation} -body {
    set result [meas::ripple_pushing {*}[ripple_case 3e6 2 0.0 2e13]]
    format %.1f [expr {[dict get $result pushing_hz_v] / 1e6}]
} -result {150.0}

test meas-11.7 {supply without ripple fails} -body {
    lassign [ripple_case 3e6] time signal supply t_start t_end
    meas::ripple_pushing $time $signal [lmap v $supply {expr {1.16}}] $t_start $t_end 20e6
} -returnCodes error -match glob -result {ripple_pushing: the supply carries * V of ripple*}

test meas-11.8 {span shorter than two ripple periods fails} -body {
    lassign [ripple_case 3e6] time signal supply t_start
    meas::ripple_pushing $time $signal $supply $t_start [expr {$t_start + 60e-9}] 20e6
} -returnCodes error -match glob -result {*fewer than two ripple periods*}

test meas-11.9 {supply of another length fails} -body {
    lassign [ripple_case 3e6] time signal supply t_start t_end
    meas::ripple_pushing $time $signal [lrange $supply 1 end] $t_start $t_end 20e6
} -returnCodes error -match glob -result {ripple_pushing: * values against * time points}

test meas-10.17 {ripple end to end} -setup {
    cases::ripple_file [run_folder ripple] 20e6 -3e6 0.02
} -body {
    lassign [run_post ripple [file join $scratch ripple] 1.14] code output message
    set figures [parse_figures $output]
    list $code [dict keys $figures] $message [misses $figures {
        ripple_mhz 20 1e-6  ripple_mv 20 0.05  deviation_mhz 3 0.01
        ripple_pushing_mhz_v 150 0.5
    }] [expr {abs(abs([dict get $figures ripple_phase_deg]) - 180) < 1}]
} -result {0 {ripple_mhz ripple_mv deviation_mhz ripple_pushing_mhz_v ripple_phase_deg} {} {} 1}

test meas-10.18 {ripple without its file exits 1} -body {
    run_post ripple [run_folder ripple_nothing]
} -match glob -result {1 {} {post.tcl ripple: read_wrdata: *ripple.dat does not exist}}

test meas-10.19 {garbled ripple file exits 1, no figures} -setup {
    set directory [run_folder ripple_garbled]
    cases::ripple_file $directory 20e6 3e6 0.02
    set channel [open [file join $directory ripple.dat]]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 700 [string map {e- e-NaN} [lindex $lines 700]]
    set channel [open [file join $directory ripple.dat] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
} -body {
    run_post ripple $directory 1.14
} -match glob -result {1 {} {post.tcl ripple: read_wrdata: *line 701 holds '*NaN*', which is not a number}}

test meas-10.20 {ripple without a fit mark exits 1} -setup {
    set directory [run_folder ripple_unmarked]
    set data [cases::ripple_run 20e6 3e6 0.02]
    dict set data v(fit_mark) [lmap t [dict get $data time] {expr {0.0}}]
    cases::save $directory ripple.dat $data
} -body {
    run_post ripple $directory 1.14
} -match glob -result {1 {} {post.tcl ripple: v(fit_mark) ends at *}}

file delete -force $scratch
cleanupTests
