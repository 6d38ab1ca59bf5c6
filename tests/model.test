# ============================================================================
# model.test  tcltest cases for laitune::model
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDirectory [file dirname [file normalize [info script]]]
set projectDirectory [file dirname $testDirectory]
set caseDirectory [file join $testDirectory cases]

lappend auto_path [file join $projectDirectory meas]
package require laitune::meas
package require laitune::model
source [file join $caseDirectory make_model_cases.tcl]

namespace eval ::meas {
    namespace import ::laitune::meas::*
}
namespace eval ::model {
    namespace import ::laitune::model::*
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    laitune_model_[pid]]
file mkdir $scratch

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc case {name} {
    file join $::caseDirectory $name
}

# Expected result is {value tolerance}
proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

# Expected result is {value fraction}
proc relative {expected actual} {
    lassign $expected value fraction
    expr {[string is double -strict $actual]
          && abs($actual - $value) <= $fraction * abs($value)}
}
customMatch relative relative

# Figures against {name value fraction ...}. Returns the misses.
proc misses {figures expected} {
    set result {}
    foreach {name value fraction} $expected {
        if {![dict exists $figures $name]} {
            lappend result "$name missing"
        } elseif {![relative [list $value $fraction] [dict get $figures $name]]} {
            lappend result "$name = [dict get $figures $name], expected $value"
        }
    }
    return $result
}

# Terms whose share at the amplitude exceeds limit. Returns the misses.
proc large_terms {figures names amplitude limit} {
    set result {}
    foreach name $names {
        set k [string range $name [string length [string trimright $name 0123456789]] end]
        set share [expr {abs([dict get $figures $name]) * $amplitude ** $k}]
        if {!($share <= $limit)} {
            lappend result "$name = [dict get $figures $name]"
        }
    }
    return $result
}

# As the model bench reads a drive run
proc fit_drive_file {path frequency cycles} {
    set data [meas::read_wrdata $path {time vdrive itank vcm}]
    model::charge_fit [meas::column $data time] [meas::column $data vdrive] \
        [meas::column $data itank] $frequency $cycles
}

set pi        [expr {acos(-1)}]
set boltzmann 1.380649e-23

# Known core I-V and C-V
set g1        -20e-3
set g3        15e-3
set q1        2e-12
set q3        0.3e-12
set core      [dict create g1 $g1 g3 $g3]
set charge    [dict create q1 $q1 q3 $q3]

# ---------------------------------------------------------------------------
# Least squares
# ---------------------------------------------------------------------------

test model-1.1 {exactly determined quadratic} -body {
    set rows {}
    set values {}
    for {set x -3} {$x <= 6} {incr x} {
        lappend rows [list 1.0 $x [expr {$x * $x}]]
        lappend values [expr {2 - 3 * $x + 0.5 * $x * $x}]
    }
    lmap value [model::least_squares $rows $values] {format %.9f $value}
} -result {2.000000000 -3.000000000 0.500000000}

# Mean of {1 0 1} and no slope
test model-1.2 {overdetermined line is the least-squares fit} -body {
    lassign [model::least_squares {{1 -1} {1 0} {1 1}} {1 0 1}] offset slope
    list [format %.9f $offset] [expr {abs($slope) < 1e-12}]
} -result {0.666666667 1}

test model-1.3 {fewer rows than unknowns fails} -body {
    model::least_squares {{1 0 0} {1 1 1}} {0 1}
} -returnCodes error -result {least_squares: 2 samples for 3 unknowns}

test model-1.4 {values and rows of unequal count fail} -body {
    model::least_squares {{1 0} {1 1}} {0 1 2}
} -returnCodes error -result {least_squares: 3 values for 2 rows}

test model-1.5 {rows of unequal length fail} -body {
    model::least_squares {{1 0} {1 1 1} {1 2}} {0 1 2}
} -returnCodes error -result {least_squares: rows of unequal length}

test model-1.6 {zero column fails} -body {
    model::least_squares {{1 0} {1 0} {1 0}} {1 2 3}
} -returnCodes error -result {least_squares: a basis column is zero}

test model-1.7 {two equal columns fail} -body {
    model::least_squares {{1 1 0} {1 1 1} {1 1 2} {1 1 3}} {1 2 3 4}
} -returnCodes error -result {least_squares: the samples do not determine the fit}

test model-1.8 {no rows fail} -body {
    model::least_squares {} {}
} -returnCodes error -match glob -result {least_squares: *0 rows}

# ---------------------------------------------------------------------------
# Core I-V
# ---------------------------------------------------------------------------

# Sweep of 5 mV steps over +-1 V, as the core I-V deck runs it
proc cubic_sweep {v_start v_stop} {
    set volts {}
    set current {}
    for {set n [expr {round($v_start / 0.005)}]} {$n <= round($v_stop / 0.005)} {incr n} {
        set v [expr {$n * 0.005}]
        lappend volts $v
        lappend current [expr {$::g1 * $v + $::g3 * $v ** 3}]
    }
    list $volts $current
}

lassign [cubic_sweep -1.0 1.0] ivVolts ivCurrent
set ivFit [model::iv_fit $ivVolts $ivCurrent 1.0]

test model-2.1 {cubic I-V gives g1 and g3} -body {
    misses $ivFit [list g1 $g1 1e-9 g3 $g3 1e-9]
} -result {}

test model-2.2 {higher orders of a cubic vanish} -body {
    large_terms $ivFit {g5 g7 g9 g11 g13 g15} 1.0 1e-12
} -result {}

test model-2.3 {fit error and sample count} -body {
    list [dict get $ivFit samples] [expr {[dict get $ivFit rms_a] < 1e-12}] \
        [expr {[dict get $ivFit max_error_a] < 1e-12}]
} -result {401 1 1}

test model-2.4 {samples past the fit limit are left out} -body {
    set fit [model::iv_fit {*}[cubic_sweep -1.5 1.5] 1.0]
    list [dict get $fit samples] [misses $fit [list g1 $g1 1e-9 g3 $g3 1e-9]]
} -result {401 {}}

test model-2.5 {chosen orders only} -body {
    set fit [model::iv_fit $ivVolts $ivCurrent 1.0 {1 3}]
    list [lsort [dict keys $fit]] [misses $fit [list g1 $g1 1e-12 g3 $g3 1e-12]]
} -result {{g1 g3 max_error_a rms_a samples} {}}

test model-2.6 {sweep short of -v_limit fails} -body {
    model::iv_fit {*}[cubic_sweep -0.5 1.0] 1.0
} -returnCodes error -match glob -result {iv_fit: the sweep spans -0.5 to 1 V, not +-1 V}

test model-2.7 {non-numeric current fails} -body {
    set current $ivCurrent
    lset current 37 abc
    model::iv_fit $ivVolts $current 1.0
} -returnCodes error -result {iv_fit: non-numeric sample "abc"}

test model-2.8 {NaN voltage fails} -body {
    set volts $ivVolts
    lset volts 150 NaN
    model::iv_fit $volts $ivCurrent 1.0
} -returnCodes error -match glob -result *

# Tcl reads Inf as a number, and the sample lies past the limit, so only
# a check for finite values can catch it
test model-2.9 {infinite voltage fails} -body {
    set volts $ivVolts
    lset volts 150 Inf
    model::iv_fit $volts $ivCurrent 1.0
} -returnCodes error -match glob -result *

test model-2.10 {lists of unequal length fail} -body {
    model::iv_fit $ivVolts [lrange $ivCurrent 0 end-1] 1.0
} -returnCodes error -result {iv_fit: sample lists of unequal length}

test model-2.11 {too few samples within the limit fail} -body {
    model::iv_fit {-1.0 -0.5 0.0 0.5 1.0} {0.005 0.008 0.0 -0.008 -0.005} 1.0
} -returnCodes error -result {iv_fit: 5 samples within +-1.0 V}

test model-2.12 {zero fit limit fails} -body {
    model::iv_fit $ivVolts $ivCurrent 0
} -returnCodes error -match glob -result {iv_fit: the fit limit must be positive*}

# ---------------------------------------------------------------------------
# Charge under the sine drive
# ---------------------------------------------------------------------------

# 0.8 V at 2.4 GHz, 2 ps steps over 15 periods. The last 12 periods hold
# exactly 2500 steps, so the fundamental projections see whole periods.
set driveAmplitude 0.8
set driveFrequency 2.4e9
set drive          [model_cases::drive $driveFrequency $driveAmplitude 2e-12 3126 $core $charge]
set driveTime      [dict get $drive time]
set driveVolts     [dict get $drive vdrive]
set driveCurrent   [dict get $drive itank]
set driveFit       [model::charge_fit $driveTime $driveVolts $driveCurrent $driveFrequency 12]

# The central difference scales dv/dt by sin(wh)/(wh), 1.5e-4 low at 2 ps,
# and the charge terms come out high by as much.
test model-3.1 {conduction and charge terms of a known core} -body {
    misses $driveFit [list gi1 $g1 1e-3 gi3 $g3 1e-3 q1 $q1 1e-3 q3 $q3 1e-3]
} -result {}

test model-3.2 {higher terms vanish} -body {
    list [large_terms $driveFit {gi5 gi7 gi9} $driveAmplitude 1e-9] \
        [large_terms $driveFit {q5 q7} $driveAmplitude 1e-18] \
        [expr {[dict get $driveFit rms_relative] < 1e-6}]
} -result {{} {} 1}

test model-3.3 {drive amplitude is the sampled peak} -body {
    dict get $driveFit amplitude
} -match near -result [list $driveAmplitude 1e-4]

# The fundamental of q1 v + q3 v^3 at v = A sin(wt) is (q1 + 3/4 q3 A^2) v
test model-3.4 {fundamental capacitance of a known C-V} -body {
    dict get $driveFit c_eff
} -match relative -result [list [expr {$q1 + 0.75 * $q3 * $driveAmplitude ** 2}] 1e-3]

test model-3.5 {fundamental conductance of a cubic core} -body {
    dict get $driveFit g_eff
} -match relative -result [list [expr {$g1 + 0.75 * $g3 * $driveAmplitude ** 2}] 1e-3]

test model-3.6 {fundamental conductance is the describing function} -body {
    expr {[dict get $driveFit g_eff] - [model::describing_g1 $core $driveAmplitude]}
} -match near -result {0.0 1e-6}

test model-3.7 {uneven sampling fails} -body {
    set time $driveTime
    lset time 2000 [expr {[lindex $time 2000] + 0.3e-12}]
    model::charge_fit $time $driveVolts $driveCurrent $driveFrequency 12
} -returnCodes error -result {charge_fit: the samples are not evenly spaced}

test model-3.8 {waveform shorter than the fitted periods fails} -body {
    model::charge_fit $driveTime $driveVolts $driveCurrent $driveFrequency 16
} -returnCodes error -result {charge_fit: the waveform holds less than 16 periods}

test model-3.9 {zero drive fails} -body {
    model::charge_fit $driveTime [lrepeat [llength $driveTime] 0.0] $driveCurrent \
        $driveFrequency 12
} -returnCodes error -result {charge_fit: the drive is zero}

test model-3.10 {non-numeric drive sample fails} -body {
    set volts $driveVolts
    lset volts 1500 0.3.1
    model::charge_fit $driveTime $volts $driveCurrent $driveFrequency 12
} -returnCodes error -result {charge_fit: non-numeric sample "0.3.1"}

test model-3.11 {current of another length fails} -body {
    model::charge_fit $driveTime $driveVolts [lrange $driveCurrent 1 end] $driveFrequency 12
} -returnCodes error -result {charge_fit: sample lists of unequal length}

test model-3.12 {too few samples per period fail} -body {
    set coarse [model_cases::drive $driveFrequency $driveAmplitude 40e-12 157 $core $charge]
    model::charge_fit [dict get $coarse time] [dict get $coarse vdrive] \
        [dict get $coarse itank] $driveFrequency 12
} -returnCodes error -match glob -result {charge_fit: * samples for 12 periods}

test model-3.13 {zero frequency fails} -body {
    model::charge_fit $driveTime $driveVolts $driveCurrent 0 12
} -returnCodes error -match glob -result {charge_fit: frequency 0 Hz*}

# ---------------------------------------------------------------------------
# Drive files
# ---------------------------------------------------------------------------

# Files of 1301 rows at 2 ps, fitted over their last 6 periods
test model-3.20 {drive file gives the known terms} -setup {
    cases::save $scratch drive.dat [model_cases::drive $driveFrequency $driveAmplitude \
        2e-12 1301 $core $charge]
} -body {
    misses [fit_drive_file [file join $scratch drive.dat] $driveFrequency 6] \
        [list gi1 $g1 1e-3 gi3 $g3 1e-3 q1 $q1 1e-3 q3 $q3 1e-3]
} -result {}

test model-3.21 {missing drive file fails} -body {
    fit_drive_file [file join $scratch drive_nothing.dat] $driveFrequency 6
} -returnCodes error -match glob -result {read_wrdata: *drive_nothing.dat does not exist}

test model-3.22 {drive file cut mid-line fails} -body {
    fit_drive_file [case drive_truncated.dat] $driveFrequency 6
} -returnCodes error -match glob -result {read_wrdata: *is truncated (the last line has no end)}

test model-3.23 {current cell without its exponent fails} -body {
    fit_drive_file [case drive_non_numeric.dat] $driveFrequency 6
} -returnCodes error -match glob \
    -result {read_wrdata: *line 702 holds '-2.632241e-', which is not a number}

test model-3.24 {drive file without the current column fails} -setup {
    cases::save $scratch drive_no_current.dat [cases::pick [model_cases::drive \
        $driveFrequency $driveAmplitude 2e-12 1301 $core $charge] {vdrive vcm}]
} -body {
    fit_drive_file [file join $scratch drive_no_current.dat] $driveFrequency 6
} -returnCodes error -match glob -result {read_wrdata: *has no column itank*}

# Whole rows only, so the file reads cleanly and the fit finds it short
test model-3.25 {drive file ending after 4.8 periods fails} -setup {
    cases::save $scratch drive_short.dat [model_cases::drive $driveFrequency \
        $driveAmplitude 2e-12 1001 $core $charge]
} -body {
    fit_drive_file [file join $scratch drive_short.dat] $driveFrequency 6
} -returnCodes error -result {charge_fit: the waveform holds less than 6 periods}

test model-3.26 {empty drive file fails} -setup {
    close [open [file join $scratch drive_empty.dat] w]
} -body {
    fit_drive_file [file join $scratch drive_empty.dat] $driveFrequency 6
} -returnCodes error -match glob -result {read_wrdata: *is empty}

# ---------------------------------------------------------------------------
# Describing function
# ---------------------------------------------------------------------------

test model-4.1 {cubic core} -body {
    model::describing_g1 {g1 -20e-3 g3 15e-3} 0.6
} -match near -result [list [expr {-20e-3 + 0.75 * 15e-3 * 0.6 ** 2}] 1e-15]

test model-4.2 {g5 adds 5/8 A^4} -body {
    model::describing_g1 {g1 -20e-3 g3 15e-3 g5 -4e-3} 0.6
} -match near -result [list [expr {-20e-3 + 0.75 * 15e-3 * 0.6 ** 2
                                   - 0.625 * 4e-3 * 0.6 ** 4}] 1e-15]

test model-4.3 {g7 adds 35/64 A^6} -body {
    model::describing_g1 {g7 1e-3} 0.9
} -match near -result [list [expr {35.0 / 64 * 1e-3 * 0.9 ** 6}] 1e-15]

test model-4.4 {fit figures other than terms are passed over} -body {
    model::describing_g1 $ivFit 0.6
} -match near -result [list [expr {$g1 + 0.75 * $g3 * 0.6 ** 2}] 1e-12]

test model-4.5 {even term fails} -body {
    model::describing_g1 {g1 -20e-3 g2 1e-3 g3 15e-3} 0.6
} -returnCodes error -result {describing_g1: even term g2}

# ---------------------------------------------------------------------------
# Amplitude
# ---------------------------------------------------------------------------

# Tank of 193 ohm against the cubic core
set gTank [expr {1.0 / 193}]

test model-5.1 {amplitude of a cubic core} -body {
    model::amplitude_for $core $gTank 1.5
} -match near -result [list [expr {sqrt(4 * (-$g1 - $gTank) / (3 * $g3))}] 1e-9]

test model-5.2 {with a g5 term the core cancels the tank} -body {
    set quintic [dict merge $core {g5 2e-3}]
    set amplitude [model::amplitude_for $quintic $gTank 1.5]
    list [expr {$amplitude > 0.5 && $amplitude < 1.5}] \
        [expr {abs([model::describing_g1 $quintic $amplitude] + $gTank) < 1e-12}]
} -result {1 1}

test model-5.3 {core too weak to start fails} -body {
    model::amplitude_for $core 25e-3 1.5
} -returnCodes error -match glob -result {amplitude_for: the core gives -0.02 S*cannot start}

test model-5.4 {amplitude past the fit limit fails} -body {
    model::amplitude_for $core $gTank 1.0
} -returnCodes error -result {amplitude_for: the amplitude lies past the fit limit of 1.0 V}

# ---------------------------------------------------------------------------
# Tank figures and phase noise
# ---------------------------------------------------------------------------

# Coil of 2 x 1 nH and 2 x 1.533 ohm, tank of 193 ohm at 2.25 GHz
set f0        2.25e9
set offset    1e6
set amplitude 0.77
set rParallel 193.0
set factor    3.2
set kT        [expr {$boltzmann * (27 + 273.15)}]
set reactance [expr {2 * $pi * $f0 * 2e-9}]
set qLoaded   [expr {$rParallel / $reactance}]
set rEff      [expr {$reactance ** 2 / $rParallel}]
set gCoil     [expr {3.066 / (3.066 ** 2 + $reactance ** 2)}]

test model-6.1 {coil parallel conductance} -body {
    model::coil_parallel_g $f0 1e-9 1.533
} -match relative -result [list $gCoil 1e-12]

test model-6.2 {coil alone is near 264 ohm} -body {
    expr {1.0 / [model::coil_parallel_g $f0 1e-9 1.533]}
} -match near -result {263.8 0.1}

test model-6.3 {tank figures} -body {
    misses [model::tank_figures $f0 1e-9 1.533 [expr {1.0 / $rParallel - $gCoil}] $g1] \
        [list r_p_ohm $rParallel 1e-12 q_loaded $qLoaded 1e-12 \
              startup_ratio [expr {-$g1 * $rParallel}] 1e-12 r_eff_ohm $rEff 1e-12]
} -result {}

test model-6.4 {tank without loss fails} -body {
    model::tank_figures $f0 1e-9 1.533 [expr {-$gCoil}] $g1
} -returnCodes error -match glob -result {tank_figures: tank conductance *}

test model-6.5 {Leeson} -body {
    model::leeson $f0 $offset $amplitude $rParallel $qLoaded $factor 27
} -match near -result [list [expr {10 * log10(2 * $kT * $factor / ($amplitude ** 2 / (2 * $rParallel))
                                          * ($f0 / (2 * $qLoaded * $offset)) ** 2)}] 1e-9]

test model-6.6 {Leeson near -123 dBc/Hz} -body {
    model::leeson $f0 $offset $amplitude $rParallel $qLoaded $factor 27
} -match near -result {-123 0.5}

test model-6.7 {equation 3} -body {
    model::eq3 $f0 $offset $amplitude $rEff $factor 27
} -match near -result [list [expr {10 * log10($kT * $rEff * $factor * ($f0 / $offset) ** 2
                                          / ($amplitude ** 2 / 2))}] 1e-9]

# With R_eff = (w0 L)^2 / R_p and Q_L = R_p / (w0 L) the ratio is exactly 2
test model-6.8 {equation 3 reads 3 dB above Leeson} -body {
    expr {[model::eq3 $f0 $offset $amplitude $rEff $factor 27]
          - [model::leeson $f0 $offset $amplitude $rParallel $qLoaded $factor 27]}
} -match near -result [list [expr {10 * log10(2)}] 1e-9]

test model-6.9 {tune-line term} -body {
    model::tune_line_term 480e6 $offset 10e3 27
} -match near -result [list [expr {10 * log10(480e6 ** 2 * 4 * $kT * 10e3 / (2 * $offset ** 2))}] 1e-9]

test model-6.10 {tune-line term near -107 dBc/Hz} -body {
    model::tune_line_term 480e6 $offset 10e3 27
} -match near -result {-107 0.5}

test model-6.11 {gate-bias term} -body {
    model::gate_bias_term 480e6 $offset 2.25e3 27
} -match near -result [list [expr {10 * log10(2 * (480e6 / 2) ** 2 * 4 * $kT * 2.25e3
                                                / (2 * $offset ** 2))}] 1e-9]

test model-6.12 {two gates at half KVCO sit 3 dB below one tune line} -body {
    expr {[model::tune_line_term 480e6 $offset 2.25e3 27]
          - [model::gate_bias_term 480e6 $offset 2.25e3 27]}
} -match near -result [list [expr {10 * log10(2)}] 1e-9]

test model-6.13 {terms follow the temperature} -body {
    expr {[model::tune_line_term 480e6 $offset 10e3 125]
          - [model::tune_line_term 480e6 $offset 10e3 27]}
} -match near -result [list [expr {10 * log10(398.15 / 300.15)}] 1e-9]

# ---------------------------------------------------------------------------
# Gate bias in the total and the tail noise path
# ---------------------------------------------------------------------------

test model-7.1 {two equal terms sum 3 dB up} -body {
    model::power_sum -120 -120
} -match near -result [list [expr {-120 + 10 * log10(2)}] 1e-9]

test model-7.2 {a term 10 dB down adds 0.41 dB} -body {
    model::power_sum -119.8 -129.8
} -match near -result [list [expr {-119.8 + 10 * log10(1.1)}] 1e-9]

test model-7.3 {one term is itself} -body {
    model::power_sum -113.5
} -match near -result {-113.5 1e-9}

test model-7.4 {no terms fail} -body {
    model::power_sum
} -returnCodes error -result {power_sum: no terms}

test model-7.5 {non-numeric term fails} -body {
    model::power_sum -120 {}
} -returnCodes error -match glob -result {power_sum: non-numeric sample*}

test model-7.6 {row figure with the gate resistors at 480 MHz/V and 2.25 kohm} -body {
    model::power_sum [model::leeson $f0 $offset $amplitude $rParallel $qLoaded $factor 27] \
        [model::gate_bias_term 480e6 $offset 2.25e3 27]
} -match near -result [list [expr {10 * log10(
    2 * $kT * $factor / ($amplitude ** 2 / (2 * $rParallel)) * ($f0 / (2 * $qLoaded * $offset)) ** 2
    + 2 * (480e6 / 2) ** 2 * 4 * $kT * 2.25e3 / (2 * $offset ** 2))}] 1e-9]

# An injection of +100 uA lowers the core current by 100 uA
test model-7.10 {step sensitivity of both signs} -body {
    misses [model::step_sensitivity 2.25e9 [expr {2.25e9 + 5.68e6}] [expr {2.25e9 - 6.0e6}] 100e-6] \
        {up -5.68e10 1e-9 down -6.0e10 1e-9 mean -5.84e10 1e-9}
} -result {}

test model-7.11 {frequency rising with the core current reads positive} -body {
    dict get [model::step_sensitivity 2.25e9 [expr {2.25e9 - 5.68e6}] [expr {2.25e9 + 5.68e6}] 100e-6] up
} -match relative -result {5.68e10 1e-9}

test model-7.12 {zero step fails} -body {
    model::step_sensitivity 2.25e9 2.26e9 2.24e9 0
} -returnCodes error -result {step_sensitivity: the step must be positive, not 0}

test model-7.13 {negative step fails} -body {
    model::step_sensitivity 2.25e9 2.26e9 2.24e9 -100e-6
} -returnCodes error -match glob -result {step_sensitivity: the step must be positive*}

test model-7.14 {missing frequency fails} -body {
    model::step_sensitivity 2.25e9 {} 2.24e9 100e-6
} -returnCodes error -match glob -result {step_sensitivity: non-numeric sample*}

test model-7.15 {zero frequency from a dead window fails} -body {
    model::step_sensitivity 2.25e9 0 2.24e9 100e-6
} -returnCodes error -match glob -result {step_sensitivity: frequencies*}

test model-7.20 {tail term} -body {
    model::current_noise_term 5.8e10 205e-12 $offset
} -match near -result [list [expr {10 * log10((5.8e10 * 205e-12) ** 2 / (2 * $offset ** 2))}] 1e-9]

# 58 MHz/mA and 4.2e-20 A^2/Hz give about -101.6 dBc/Hz
test model-7.21 {tail term near -101.6 dBc/Hz} -body {
    model::current_noise_term 5.8e10 [expr {sqrt(4.2e-20)}] $offset
} -match near -result {-101.6 0.1}

test model-7.22 {twice the current noise is 6 dB up} -body {
    expr {[model::current_noise_term 5.8e10 410e-12 $offset]
          - [model::current_noise_term 5.8e10 205e-12 $offset]}
} -match near -result [list [expr {20 * log10(2)}] 1e-9]

test model-7.23 {sign of the sensitivity does not matter} -body {
    expr {[model::current_noise_term -5.8e10 205e-12 $offset]
          - [model::current_noise_term 5.8e10 205e-12 $offset]}
} -match near -result {0 1e-12}

test model-7.24 {zero density fails} -body {
    model::current_noise_term 5.8e10 0 $offset
} -returnCodes error -match glob -result {current_noise_term: density 0*}

test model-7.25 {non-numeric density fails} -body {
    model::current_noise_term 5.8e10 nan $offset
} -returnCodes error -match glob -result {current_noise_term: *}

test model-7.26 {zero sensitivity fails} -body {
    model::current_noise_term 0 205e-12 $offset
} -returnCodes error -result {current_noise_term: zero sensitivity}

test model-7.30 {share of a contribution} -body {
    model::noise_share 2e-10 1e-10
} -match relative -result {0.25 1e-12}

test model-7.31 {contribution above the total fails} -body {
    model::noise_share 1e-10 2e-10
} -returnCodes error -match glob -result {noise_share: contribution*}

test model-7.32 {missing total fails} -body {
    model::noise_share {} 1e-10
} -returnCodes error -match glob -result {noise_share: non-numeric sample*}

proc noise_case {} {
    set channel [open [case tail_noise.log] r]
    set text [read $channel]
    close $channel
    return $text
}

test model-7.40 {total and devices from a noise log} -body {
    set noise [model::noise_densities [noise_case]]
    list [dict get $noise total] [lsort [dict keys [dict get $noise devices]]]
} -result {2.4422058018e-10 {n.x_tail.xmd.nsg13_lv_nmos n.x_tail.xmo.nsg13_lv_nmos n.x_tail.xrt.nr1 r_en}}

test model-7.41 {reference device's share} -body {
    set noise [model::noise_densities [noise_case]]
    model::noise_share [dict get $noise total] [model::device_density [dict get $noise devices] xmd]
} -match relative -result [list [expr {(1.7777265308e-10 / 2.4422058018e-10) ** 2}] 1e-9]

test model-7.42 {output device, not its parts} -body {
    model::device_density [dict get [model::noise_densities [noise_case]] devices] xmo
} -result 2.6902230827e-11

test model-7.43 {log without onoise_spectrum fails} -body {
    model::noise_densities [regsub -line {^onoise_spectrum.*$} [noise_case] {}]
} -returnCodes error -result {noise_densities: no onoise_spectrum}

test model-7.44 {garbled density fails} -body {
    model::noise_densities [string map {"= 1.7777265308e-10" "= 1.77772#5308e-10"} [noise_case]]
} -returnCodes error -match glob -result {noise_densities: onoise_n.x_tail.xmd.nsg13_lv_nmos is not a density*}

test model-7.45 {nan total fails} -body {
    model::noise_densities [string map {"onoise_spectrum = 2.4422058018e-10" "onoise_spectrum = nan"} [noise_case]]
} -returnCodes error -match glob -result {noise_densities: onoise_spectrum is not a density*}

test model-7.46 {empty log fails} -body {
    model::noise_densities {}
} -returnCodes error -result {noise_densities: no onoise_spectrum}

test model-7.47 {missing device fails} -body {
    model::device_density [dict get [model::noise_densities [noise_case]] devices] xmb
} -returnCodes error -result {device_density: 0 devices named xmb, 1 expected}

test model-7.48 {two devices of one name fail} -body {
    model::device_density {n.x_a.xmd.nsg13_lv_nmos 1e-10 n.x_b.xmd.nsg13_lv_nmos 2e-10} xmd
} -returnCodes error -result {device_density: 2 devices named xmd, 1 expected}

# ---------------------------------------------------------------------------
# Terms of the whole estimate, known answers
# ---------------------------------------------------------------------------

# The reference paper on the complementary -Gm VCO, Section II: R_eff
# 24.7 ohm, A = 2.3, V_A = 2.58 V, 2.5 GHz and 100 kHz give about -102
# dBc/Hz at 300 K
test model-8.1 {equation 3 with the reference paper's worked example} -body {
    model::eq3 2.5e9 100e3 2.58 24.7 3.3 26.85
} -match near -result {-102.0 0.1}

test model-8.2 {Leeson at a known tank, 2.25 GHz, 193 ohm, 0.77 V, F 3.2} -body {
    model::leeson 2.25e9 1e6 0.77 193.0 [expr {193.0 / (2 * $pi * 2.25e9 * 2e-9)}] 3.2 27
} -match near -result {-123.30 0.05}

test model-8.3 {gate-bias term, 480 MHz/V and 2.25 kohm at 1 MHz} -body {
    model::gate_bias_term 480e6 1e6 2.25e3 27
} -match near -result {-116.68 0.05}

test model-8.4 {tune-line term, 480 MHz/V and 10 kohm at 1 MHz} -body {
    model::tune_line_term 480e6 1e6 10e3 27
} -match near -result {-107.20 0.05}

test model-8.5 {tail term, 60 MHz/mA and 200 pA/rtHz at 3 MHz} -body {
    model::current_noise_term 6e10 200e-12 3e6
} -match near -result {-110.97 0.05}

# Sum of 1.34 V, +0.23 V and -0.23 V after the steps
test model-8.10 {band-node slopes of both signs} -body {
    misses [model::node_sensitivity 2.6e9 [expr {2.6e9 - 0.2e6}] [expr {2.6e9 + 0.22e6}] 1.34 1.57 1.11] \
        {up -869565.2 1e-6 down -956521.7 1e-6}
} -result {}

test model-8.11 {nodes that did not move fail} -body {
    model::node_sensitivity 2.6e9 2.6e9 2.6e9 1.34 1.3405 1.11
} -returnCodes error -match glob -result {node_sensitivity: the nodes moved by 0.0005 and -0.23 V*}

test model-8.12 {missing node voltage fails} -body {
    model::node_sensitivity 2.6e9 2.6e9 2.6e9 1.34 {} 1.11
} -returnCodes error -match glob -result {node_sensitivity: non-numeric sample*}

test model-8.13 {dead window fails} -body {
    model::node_sensitivity 2.6e9 0 2.6e9 1.34 1.57 1.11
} -returnCodes error -match glob -result {node_sensitivity: frequencies*}

test model-8.14 {band-node term, 2 MHz/V and 50 nV/rtHz at 1 MHz} -body {
    model::node_noise_term 2e6 50e-9 1e6
} -match near -result {-143.01 0.05}

test model-8.15 {band-node term at 100 kHz is 20 dB up} -body {
    model::node_noise_term 2e6 50e-9 100e3
} -match near -result {-123.01 0.05}

test model-8.16 {zero band-node density fails} -body {
    model::node_noise_term 2e6 0 1e6
} -returnCodes error -match glob -result {node_noise_term: density 0*}

test model-8.17 {zero band-node slope fails} -body {
    model::node_noise_term 0 50e-9 1e6
} -returnCodes error -result {node_noise_term: zero sensitivity}

test model-8.20 {gain from the reference to the tail current} -body {
    model::input_gain [noise_case]
} -match relative -result {53.2103 1e-5}

test model-8.21 {log without inoise_spectrum fails} -body {
    model::input_gain [regsub -line {^inoise_spectrum.*$} [noise_case] {}]
} -returnCodes error -result {input_gain: no inoise_spectrum}

test model-8.22 {garbled inoise_spectrum fails} -body {
    model::input_gain [string map {"inoise_spectrum = 4.5897227732e-12" "inoise_spectrum = 4.58x7e-12"} [noise_case]]
} -returnCodes error -match glob -result {input_gain: inoise_spectrum is not a density*}

test model-8.30 {figure of merit, -115 dBc/Hz at 1 MHz, 2.5 GHz, 5.4 mW} -body {
    model::figure_of_merit -115 1e6 2.5e9 5.4e-3
} -match near -result {-175.63 0.01}

test model-8.31 {zero power fails} -body {
    model::figure_of_merit -115 1e6 2.5e9 0
} -returnCodes error -match glob -result {figure_of_merit: offset 1e6 Hz, f0 2.5e9 Hz, power 0 W}

test model-8.32 {missing total fails} -body {
    model::figure_of_merit {} 1e6 2.5e9 5.4e-3
} -returnCodes error -match glob -result {figure_of_merit: non-numeric sample*}

test model-8.40 {reference density that adds 1 dB to -115 dBc/Hz} -body {
    model::reference_requirement -115 6e10 50 1e6
} -match relative -result {4.2656e-13 1e-4}

test model-8.41 {that density adds exactly 1 dB} -body {
    set density [model::reference_requirement -115 6e10 50 1e6]
    model::power_sum -115 [model::current_noise_term 6e10 [expr {50 * $density}] 1e6]
} -match near -result {-114.0 1e-9}

test model-8.42 {zero gain fails} -body {
    model::reference_requirement -115 6e10 0 1e6
} -returnCodes error -match glob -result {reference_requirement: *gain 0*}

test model-8.43 {offset names} -body {
    lmap offset {100e3 1e6 3e6} {model::offset_name $offset}
} -result {100khz 1mhz 3mhz}

proc band_case {} {
    set channel [open [case band_noise.log] r]
    set text [read $channel]
    close $channel
    return $text
}

test model-8.50 {band-switch log: total at the node sum, the bias resistors nearly all of it} -body {
    set noise [model::noise_densities [band_case]]
    set terms [model::instance_terms $noise x_band]
    set power 0.0
    foreach device {xrb_p xrb_n xrd_t xrd_b} {
        set power [expr {$power + [dict get $terms $device] ** 2}]
    }
    list [dict get $noise total] [expr {$power / [dict get $noise total] ** 2 > 0.97}]
} -result {4.1796184439e-08 1}

# A node resistor of 12 kohm gives sqrt(4kT R) = 14.1 nV/rtHz at 27 C, and
# the divider's 40 kohm about 14.3 nV/rtHz at the bias node, so 28.6 at the sum
test model-8.51 {band-switch resistors against their thermal noise} -body {
    set terms [model::instance_terms [model::noise_densities [band_case]] x_band]
    list [relative [list [expr {sqrt(4 * $kT * 12e3)}] 0.05] [dict get $terms xrb_p]] \
        [relative [list [expr {sqrt(4 * $kT * 12e3)}] 0.05] [dict get $terms xrb_n]] \
        [relative [list [expr {2 * sqrt(4 * $kT * 40e3) * 50 / 90.0}] 0.1] [dict get $terms xrd_t]]
} -result {1 1 1}

test model-8.52 {band-switch log without a bias resistor fails} -body {
    model::instance_terms [model::noise_densities [regsub -line {^onoise_n.x_band.xrd_b.*$} [band_case] {}]] x_band
} -returnCodes error -match glob -result {instance_terms: the devices add up to *}

# ---------------------------------------------------------------- ngspice runs
test model-spice-1 {a clean batch run returns its log} -setup {
    write_text $scratch/divider.sp "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
} -body {
    regexp {v\(b\) = 7\.50*e-01} [::laitune::model::run_spice $scratch divider.sp test]
} -result 1

test model-spice-2 {an error line in the log fails the run} -setup {
    write_text $scratch/broken.sp "* broken\nv1 a 0 1\nr1 a b 1k\nxq a b nosuchcell\n.control\nop\nprint v(b)\n.endc\n.end\n"
} -body {
    ::laitune::model::run_spice $scratch broken.sp test
} -returnCodes error -match glob -result {test: *broken.sp*}

# Runs side by side: results come back in the order given, ngspice runs
# inside them yield to each other, and a failure is raised only after every
# command has ended.
test model-spice-3 {side-by-side commands return their results in order} -body {
    ::laitune::model::run_parallel {{expr {1 + 1}} {string toupper a} {list}}
} -result {2 A {}}

test model-spice-4 {two batch runs side by side each return their log} -setup {
    write_text $scratch/first.sp "* first\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    write_text $scratch/second.sp "* second\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
} -body {
    lassign [::laitune::model::run_parallel [list \
        [list ::laitune::model::run_spice $scratch first.sp test] \
        [list ::laitune::model::run_spice $scratch second.sp test]]] first second
    list [regexp {v\(b\) = 7\.50*e-01} $first] [regexp {v\(b\) = 2\.50*e-01} $second] \
        [file exists $scratch/first.log] [file exists $scratch/second.log]
} -result {1 1 1 1}

test model-spice-5 {an error line fails a run inside a side-by-side command} -setup {
    write_text $scratch/broken.sp "* broken\nv1 a 0 1\nr1 a b 1k\nxq a b nosuchcell\n.control\nop\nprint v(b)\n.endc\n.end\n"
} -body {
    ::laitune::model::run_parallel [list [list ::laitune::model::run_spice $scratch broken.sp test]]
} -returnCodes error -match glob -result {test: *broken.sp*}

test model-spice-6 {the first failure is raised after the other commands have ended} -setup {
    file delete -force $scratch/later.log
    write_text $scratch/later.sp "* later\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
} -body {
    list [catch {::laitune::model::run_parallel [list {error first} \
        [list ::laitune::model::run_spice $scratch later.sp test] {error second}]} message] \
        $message [file exists $scratch/later.log]
} -result {1 first 1}

file delete -force $scratch
cleanupTests
