# ============================================================================
# laitune_model.tcl  tank model fit and phase-noise estimate
# ============================================================================

package require Tcl 8.6
package require laitune::meas

namespace eval ::laitune::model {
    namespace import ::laitune::meas::least_squares
    namespace export least_squares iv_fit charge_fit describing_g1 \
        amplitude_for coil_parallel_g tank_figures leeson eq3 \
        tune_line_term gate_bias_term power_sum step_sensitivity \
        current_noise_term noise_share noise_densities device_density \
        instance_terms node_sensitivity node_noise_term input_gain \
        figure_of_merit reference_requirement \
        run_spice run_parallel write_file figure_text point_name offset_name

    variable boltzmann 1.380649e-23
}

# ---------------------------------------------------------------------------
# Fit helpers
# ---------------------------------------------------------------------------

# Sum of squared and largest residual of a fit
proc ::laitune::model::Residuals {rows values coefficients} {
    set sum 0.0
    set worst 0.0
    foreach row $rows value $values {
        set fit 0.0
        foreach x $row a $coefficients {
            set fit [expr {$fit + $a * $x}]
        }
        set sum [expr {$sum + ($fit - $value) ** 2}]
        set worst [expr {max($worst, abs($fit - $value))}]
    }
    list $sum $worst
}

proc ::laitune::model::CheckSamples {caller args} {
    set length [llength [lindex $args 0]]
    foreach list $args {
        if {[llength $list] != $length} {
            error "$caller: sample lists of unequal length"
        }
        foreach value $list {
            if {![string is double -strict $value]} {
                error "$caller: non-numeric sample \"$value\""
            }
            if {[string match -nocase *inf* $value] || [string match -nocase *nan* $value]
                    || $value != $value} {
                error "$caller: sample \"$value\" is not finite"
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Core I-V
# ---------------------------------------------------------------------------

# Odd polynomial through the DC I-V within +-v_limit. current is the current
# into the core at tank_p. Returns a dict of g1 g3 ... (A/V^k), the rms and
# largest error and the sample count.
proc ::laitune::model::iv_fit {volts current v_limit {orders {1 3 5 7 9 11 13 15}}} {
    CheckSamples iv_fit $volts $current
    if {!($v_limit > 0)} {
        error "iv_fit: the fit limit must be positive, not $v_limit"
    }
    set rows {}
    set values {}
    set low 0.0
    set high 0.0
    foreach v $volts i $current {
        if {abs($v) > $v_limit * (1 + 1e-9)} {
            continue
        }
        set x [expr {$v / $v_limit}]
        lappend rows [lmap k $orders {expr {$x ** $k}}]
        lappend values $i
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
    if {$low > -0.9 * $v_limit || $high < 0.9 * $v_limit} {
        error [format "iv_fit: the sweep spans %.3g to %.3g V, not +-%.3g V" \
            $low $high $v_limit]
    }
    if {[llength $rows] < 4 * [llength $orders]} {
        error "iv_fit: [llength $rows] samples within +-$v_limit V"
    }
    set scaled [least_squares $rows $values]

    set result [dict create]
    foreach k $orders a $scaled {
        dict set result g$k [expr {$a / $v_limit ** $k}]
    }
    lassign [Residuals $rows $values $scaled] sum worst
    dict set result rms_a [expr {sqrt($sum / [llength $rows])}]
    dict set result max_error_a $worst
    dict set result samples [llength $rows]
    return $result
}

# Fundamental in-phase conductance of an odd polynomial at peak amplitude
# amplitude: the describing function, sum of g_k C(k,(k+1)/2) A^(k-1) / 2^(k-1)
proc ::laitune::model::describing_g1 {coefficients amplitude} {
    set g 0.0
    dict for {name value} $coefficients {
        if {![regexp {^g(\d+)$} $name -> k]} {
            continue
        }
        if {$k % 2 == 0} {
            error "describing_g1: even term $name"
        }
        set binomial 1.0
        set half [expr {($k + 1) / 2}]
        for {set j 1} {$j <= $half} {incr j} {
            set binomial [expr {$binomial * ($k - $half + $j) / $j}]
        }
        set g [expr {$g + $value * $binomial * $amplitude ** ($k - 1) / 2.0 ** ($k - 1)}]
    }
    return $g
}

# Amplitude at which the core's describing function cancels the tank
# conductance g_tank, by bisection within (0, v_limit]. Fails when the core
# cannot start the tank or the crossing lies past v_limit.
proc ::laitune::model::amplitude_for {coefficients g_tank v_limit} {
    set small [expr {[describing_g1 $coefficients [expr {1e-3 * $v_limit}]] + $g_tank}]
    if {$small >= 0} {
        error [format "amplitude_for: the core gives %.4g S against a tank\
               loss of %.4g S, so it cannot start" \
               [expr {$small - $g_tank}] $g_tank]
    }
    if {[describing_g1 $coefficients $v_limit] + $g_tank < 0} {
        error "amplitude_for: the amplitude lies past the fit limit of $v_limit V"
    }
    set low [expr {1e-3 * $v_limit}]
    set high $v_limit
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[describing_g1 $coefficients $middle] + $g_tank < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# ---------------------------------------------------------------------------
# Charge under the sine drive
# ---------------------------------------------------------------------------

# Fit of the drive current over the last `cycles` whole periods:
#   i = sum g_k v^k + d/dt sum q_k v^k
# with v the differential drive and i the current into the tank ports. The
# derivative of v comes from the samples, which must be evenly spaced.
# Returns a dict of q1 q3 ... (C/V^k), the in-phase terms gi1 gi3 ..., the
# fundamental capacitance c_eff and conductance g_eff, the drive amplitude
# and the rms error relative to the rms current.
proc ::laitune::model::charge_fit {time volts current frequency cycles
                                   {charge_orders {1 3 5 7}} {conduction_orders {1 3 5 7 9}}} {
    CheckSamples charge_fit $time $volts $current
    if {!($frequency > 0) || $cycles < 1} {
        error "charge_fit: frequency $frequency Hz and $cycles cycles"
    }
    set t_end [lindex $time end]
    set t_start [expr {$t_end - $cycles / double($frequency)}]
    if {[lindex $time 0] > $t_start} {
        error [format "charge_fit: the waveform holds less than %d periods" $cycles]
    }

    # samples of the window, with the step checked
    set first [lsearch -sorted -real -bisect $time $t_start]
    set first [expr {max(1, $first)}]
    set step [expr {[lindex $time $first] - [lindex $time [expr {$first - 1}]]}]
    if {!($step > 0)} {
        error "charge_fit: time does not rise"
    }
    set last [expr {[llength $time] - 2}]
    for {set n $first} {$n <= $last + 1} {incr n} {
        set gap [expr {[lindex $time $n] - [lindex $time [expr {$n - 1}]]}]
        if {abs($gap - $step) > 1e-3 * $step} {
            error "charge_fit: the samples are not evenly spaced"
        }
    }
    set points [expr {$last - $first + 1}]
    if {$points * $step * $frequency < 0.98 * $cycles || $points < 20 * $cycles} {
        error "charge_fit: $points samples for $cycles periods"
    }

    set amplitude 0.0
    for {set n $first} {$n <= $last} {incr n} {
        set amplitude [expr {max($amplitude, abs([lindex $volts $n]))}]
    }
    if {!($amplitude > 0)} {
        error "charge_fit: the drive is zero"
    }

    # basis on v/amplitude
    set rows {}
    set values {}
    set omega [expr {2 * acos(-1) * $frequency}]
    set c_sum 0.0
    set s_sum 0.0
    set i_sum 0.0
    set phase_sum 0.0
    for {set n $first} {$n <= $last} {incr n} {
        set x [expr {[lindex $volts $n] / $amplitude}]
        set slope [expr {([lindex $volts [expr {$n + 1}]] - [lindex $volts [expr {$n - 1}]])
                         / (2 * $step * $amplitude)}]
        set row {}
        foreach k $conduction_orders {
            lappend row [expr {$x ** $k}]
        }
        foreach k $charge_orders {
            lappend row [expr {$k * $x ** ($k - 1) * $slope}]
        }
        lappend rows $row
        set i [lindex $current $n]
        lappend values $i
        set i_sum [expr {$i_sum + $i * $i}]
    }

    # fundamental, by projection on the drive and its derivative
    set vv 0.0
    set dd 0.0
    set iv 0.0
    set id 0.0
    for {set n $first} {$n <= $last} {incr n} {
        set v [lindex $volts $n]
        set d [expr {([lindex $volts [expr {$n + 1}]] - [lindex $volts [expr {$n - 1}]]) / (2 * $step)}]
        set i [lindex $current $n]
        set vv [expr {$vv + $v * $v}]
        set dd [expr {$dd + $d * $d}]
        set iv [expr {$iv + $i * $v}]
        set id [expr {$id + $i * $d}]
    }

    set scaled [least_squares $rows $values]
    set result [dict create]
    set index 0
    foreach k $conduction_orders {
        dict set result gi$k [expr {[lindex $scaled $index] / $amplitude ** $k}]
        incr index
    }
    foreach k $charge_orders {
        dict set result q$k [expr {[lindex $scaled $index] / $amplitude ** $k}]
        incr index
    }
    set sum [lindex [Residuals $rows $values $scaled] 0]
    dict set result amplitude $amplitude
    dict set result g_eff [expr {$iv / $vv}]
    dict set result c_eff [expr {$id / $dd}]
    dict set result rms_relative [expr {sqrt($sum / max($i_sum, 1e-300))}]
    return $result
}

# ---------------------------------------------------------------------------
# Tank figures and phase noise
# ---------------------------------------------------------------------------

# Parallel conductance of the coil (two halves of l_half and r_half in
# series) at frequency
proc ::laitune::model::coil_parallel_g {frequency l_half r_half} {
    set x [expr {2 * acos(-1) * $frequency * 2 * $l_half}]
    set r [expr {2 * $r_half}]
    expr {$r / ($r * $r + $x * $x)}
}

# Tank loss, loaded Q, start-up ratio and equivalent series resistance from
# the model's parameters at frequency
proc ::laitune::model::tank_figures {frequency l_half r_half g_loss g1} {
    set g_tank [expr {[coil_parallel_g $frequency $l_half $r_half] + $g_loss}]
    if {!($g_tank > 0)} {
        error "tank_figures: tank conductance $g_tank S"
    }
    set r_p [expr {1.0 / $g_tank}]
    set reactance [expr {2 * acos(-1) * $frequency * 2 * $l_half}]
    dict create \
        r_p_ohm       $r_p \
        q_loaded      [expr {$r_p / $reactance}] \
        startup_ratio [expr {-$g1 * $r_p}] \
        r_eff_ohm     [expr {$reactance * $reactance / $r_p}]
}

# Leeson's form, L = (2kTF/P)(f0/(2 Q_L df))^2 with P = A^2/(2 R_p)
proc ::laitune::model::leeson {frequency offset amplitude r_p q_loaded factor temp_c} {
    variable boltzmann
    set kt [expr {$boltzmann * ($temp_c + 273.15)}]
    set power [expr {$amplitude ** 2 / (2 * $r_p)}]
    expr {10 * log10(2 * $kt * $factor / $power
                     * ($frequency / (2 * $q_loaded * $offset)) ** 2)}
}

# Equation 3 of the reference paper on the complementary -Gm VCO,
# L = kT R_eff (1 + A) (f0/df)^2 / (V_A^2 / 2), with 1 + A = factor
proc ::laitune::model::eq3 {frequency offset amplitude r_eff factor temp_c} {
    variable boltzmann
    set kt [expr {$boltzmann * ($temp_c + 273.15)}]
    expr {10 * log10($kt * $r_eff * $factor * ($frequency / $offset) ** 2
                     / ($amplitude ** 2 / 2))}
}

# Frequency modulation by the thermal noise of a resistance r at the tune
# input, L = (K v_n)^2 / (2 df^2) with v_n^2 = 4kTr. The pole of the pin
# against the varactor (near 3.5 MHz) is left out, so the term errs high.
proc ::laitune::model::tune_line_term {kvco offset resistance temp_c} {
    variable boltzmann
    set kt [expr {$boltzmann * ($temp_c + 273.15)}]
    expr {10 * log10(($kvco ** 2) * 4 * $kt * $resistance / (2 * $offset ** 2))}
}

# The two varactor-gate resistors, each from a gate to ground. Each gate
# carries half the varactor, so half the KVCO, and the two are
# uncorrelated. The gate's own pole (near 5 MHz) is left out, so the term
# errs high.
proc ::laitune::model::gate_bias_term {kvco offset resistance temp_c} {
    variable boltzmann
    set kt [expr {$boltzmann * ($temp_c + 273.15)}]
    expr {10 * log10(2 * ($kvco / 2.0) ** 2 * 4 * $kt * $resistance / (2 * $offset ** 2))}
}

# Sum of uncorrelated terms given in dB
proc ::laitune::model::power_sum {args} {
    if {[llength $args] == 0} {
        error "power_sum: no terms"
    }
    CheckSamples power_sum $args
    set sum 0.0
    foreach term $args {
        set sum [expr {$sum + 10.0 ** ($term / 10.0)}]
    }
    expr {10 * log10($sum)}
}

# ---------------------------------------------------------------------------
# Tail noise path
# ---------------------------------------------------------------------------

# Frequency against the core's tail current from a step of current injected
# into the tail node. An injected current step lowers the core's own
# current by the same amount, so the slopes are taken against -step.
# Returns up and down (Hz/A, one per sign of the injection) and their mean.
proc ::laitune::model::step_sensitivity {f_before f_up f_down step} {
    CheckSamples step_sensitivity [list $f_before $f_up $f_down $step]
    if {!($step > 0)} {
        error "step_sensitivity: the step must be positive, not $step"
    }
    if {!($f_before > 0 && $f_up > 0 && $f_down > 0)} {
        error "step_sensitivity: frequencies $f_before, $f_up and $f_down Hz"
    }
    set up [expr {($f_up - $f_before) / (-$step)}]
    set down [expr {($f_down - $f_before) / $step}]
    dict create up $up down $down mean [expr {($up + $down) / 2.0}]
}

# Frequency modulation by a noise of density density through the
# sensitivity, L = (K n)^2 / (2 df^2)
proc ::laitune::model::ModulationTerm {caller unit sensitivity density offset} {
    CheckSamples $caller [list $sensitivity $density $offset]
    if {!($density > 0) || !($offset > 0)} {
        error "$caller: density $density $unit at $offset Hz"
    }
    if {$sensitivity == 0} {
        error "$caller: zero sensitivity"
    }
    expr {10 * log10(($sensitivity * $density) ** 2 / (2 * $offset ** 2))}
}

# A noise current (A/sqrt(Hz)) through a sensitivity in Hz/A
proc ::laitune::model::current_noise_term {sensitivity density offset} {
    ModulationTerm current_noise_term A/sqrt(Hz) $sensitivity $density $offset
}

# Share of the total power of one contribution, both as densities
proc ::laitune::model::noise_share {total contribution} {
    CheckSamples noise_share [list $total $contribution]
    if {!($total > 0) || $contribution < 0 || $contribution > $total * (1 + 1e-9)} {
        error "noise_share: contribution $contribution of a total of $total"
    }
    expr {($contribution / $total) ** 2}
}

# Output noise densities at one frequency from an ngspice log that printed
# the noise1 plot. Returns total (onoise_spectrum) and devices, a dict of
# each device's total. A device's parts (flicker, idid, thermal and so on)
# carry its name and a suffix and are left out.
proc ::laitune::model::noise_densities {text} {
    set names [dict create]
    set total {}
    foreach line [split $text \n] {
        if {![regexp {^onoise_(.+?)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || $value < 0 || $value != $value} {
            error "noise_densities: onoise_$name is not a density ($value)"
        }
        if {$name eq "spectrum"} {
            set total $value
        } else {
            dict set names $name $value
        }
    }
    if {$total eq {}} {
        error "noise_densities: no onoise_spectrum"
    }
    if {!($total > 0)} {
        error "noise_densities: onoise_spectrum is $total"
    }
    set devices [dict create]
    dict for {name value} $names {
        set part 0
        foreach other [dict keys $names] {
            if {[string first ${other}_ $name] == 0} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set devices $name $value
        }
    }
    if {[dict size $devices] == 0} {
        error "noise_densities: no device contributions"
    }
    dict create total $total devices $devices
}

# Density of the one device whose hierarchical name holds the instance
# instance (n.x_tail.xmd.nsg13_lv_nmos holds xmd)
proc ::laitune::model::device_density {devices instance} {
    set found {}
    dict for {name value} $devices {
        if {$instance in [split $name .]} {
            lappend found $name $value
        }
    }
    if {[llength $found] != 2} {
        error "device_density: [expr {[llength $found] / 2}] devices named $instance, 1 expected"
    }
    lindex $found 1
}

# Density of every device inside the instance scope (x_tail), summed in
# power by the name that follows it, so that n.x_tail.xrf1.nr1 counts as
# xrf1. Devices outside it are summed under outside. The terms must add up
# to the total within tolerance (a fraction of the power), or a device was
# not read.
proc ::laitune::model::instance_terms {noise scope {tolerance 0.01}} {
    set terms [dict create]
    set inside 0
    dict for {name value} [dict get $noise devices] {
        set parts [split $name .]
        set at [lsearch -exact $parts $scope]
        if {$at < 0 || $at == [llength $parts] - 1} {
            set key outside
        } else {
            set key [lindex $parts $at+1]
            incr inside
        }
        set power [expr {[dict exists $terms $key] ? [dict get $terms $key] ** 2 : 0.0}]
        dict set terms $key [expr {sqrt($power + $value ** 2)}]
    }
    if {$inside == 0} {
        error "instance_terms: no device inside $scope"
    }
    set sum 0.0
    foreach value [dict values $terms] {
        set sum [expr {$sum + $value ** 2}]
    }
    set total [dict get $noise total]
    if {abs($sum - $total ** 2) > $tolerance * $total ** 2} {
        error [format "instance_terms: the devices add up to %.4g of the\
               total %.4g, a device is missing or counted twice" [expr {sqrt($sum)}] $total]
    }
    return $terms
}

# ---------------------------------------------------------------------------
# Band-switch nodes, figure of merit and the reference
# ---------------------------------------------------------------------------

# Frequency against the sum of the two band-node voltages, from the settled
# windows before and after a current step into both nodes, one per sign.
# Returns up and down (Hz/V). A step that leaves the nodes where they were
# fails, because its slope would be noise.
proc ::laitune::model::node_sensitivity {f_before f_up f_down v_before v_up v_down {least 1e-3}} {
    CheckSamples node_sensitivity [list $f_before $f_up $f_down $v_before $v_up $v_down]
    if {!($f_before > 0 && $f_up > 0 && $f_down > 0)} {
        error "node_sensitivity: frequencies $f_before, $f_up and $f_down Hz"
    }
    set rise [expr {$v_up - $v_before}]
    set fall [expr {$v_down - $v_before}]
    if {abs($rise) < $least || abs($fall) < $least} {
        error [format "node_sensitivity: the nodes moved by %.4g and %.4g V, at least %.4g V needed" \
            $rise $fall $least]
    }
    dict create up [expr {($f_up - $f_before) / $rise}] down [expr {($f_down - $f_before) / $fall}]
}

# A noise voltage (V/sqrt(Hz)) through a sensitivity in Hz/V
proc ::laitune::model::node_noise_term {sensitivity density offset} {
    ModulationTerm node_noise_term V/sqrt(Hz) $sensitivity $density $offset
}

# Gain from a .noise log's input source to its output, onoise / inoise
proc ::laitune::model::input_gain {text} {
    if {![regexp -line {^inoise_spectrum\s*=\s*(\S+)\s*$} $text -> input]} {
        error "input_gain: no inoise_spectrum"
    }
    if {![string is double -strict $input] || !($input > 0)} {
        error "input_gain: inoise_spectrum is not a density ($input)"
    }
    set output [dict get [noise_densities $text] total]
    expr {$output / $input}
}

# FoM = L(df) - 20 log10(f0/df) + 10 log10(P / 1 mW), power in W
proc ::laitune::model::figure_of_merit {pn offset frequency power} {
    CheckSamples figure_of_merit [list $pn $offset $frequency $power]
    if {!($offset > 0 && $frequency > 0 && $power > 0)} {
        error "figure_of_merit: offset $offset Hz, f0 $frequency Hz, power $power W"
    }
    expr {$pn - 20 * log10($frequency / $offset) + 10 * log10($power / 1e-3)}
}

# Input noise density (A/sqrt(Hz)) at the reference pin whose term through
# gain (A/A) and sensitivity (Hz/A) raises the total by rise dB
proc ::laitune::model::reference_requirement {total sensitivity gain offset {rise 1.0}} {
    CheckSamples reference_requirement [list $total $sensitivity $gain $offset $rise]
    if {$sensitivity == 0 || !($gain > 0) || !($offset > 0) || !($rise > 0)} {
        error "reference_requirement: sensitivity $sensitivity Hz/A, gain $gain, offset $offset Hz, rise $rise dB"
    }
    set term [expr {$total + 10 * log10(10 ** ($rise / 10.0) - 1)}]
    expr {sqrt(2) * $offset * 10 ** ($term / 20.0) / (abs($sensitivity) * $gain)}
}

package provide laitune::model 1.0

# ngspice in batch mode on DECK in WORK, returning its log. A run fails on
# a non-zero exit and on any error line in its log, so a failed analysis
# never passes. A singular-matrix warning at the
# operating point is resolved by gmin stepping, and one that is not
# resolved aborts the run, which the patterns catch. Inside a coroutine
# (run_parallel) the run yields until ngspice ends, so that other runs go on
# beside it; elsewhere it blocks.
proc ::laitune::model::run_spice {work deck caller} {
    set log [file rootname $deck].log
    if {[info coroutine] eq {}} {
        set status [catch {
            exec ngspice -b [file join $work $deck] >[file join $work $log] 2>@1
        } message]
    } else {
        set status [catch {
            WaitSpice [file join $work $deck] [file join $work $log]
        } message]
    }
    if {$status} {
        error "$caller: ngspice failed on $deck ($message), see $log"
    }
    set channel [open [file join $work $log] r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small} $line]} {
            error "$caller: $deck: $line"
        }
    }
    return $text
}

# One ngspice run from the calling coroutine: its output is gathered from
# the pipe and written to LOG when it ends, and close raises its exit
# status as exec would.
proc ::laitune::model::WaitSpice {deck log} {
    set pipe [open |[list ngspice -b $deck 2>@1] r]
    fconfigure $pipe -blocking 0 -translation binary
    set output {}
    fileevent $pipe readable [list [info coroutine]]
    while {1} {
        yield
        append output [read $pipe]
        if {[eof $pipe]} {
            break
        }
    }
    fileevent $pipe readable {}
    set handle [open $log wb]
    puts -nonewline $handle $output
    close $handle
    fconfigure $pipe -blocking 1
    close $pipe
}

# Runs each command of COMMANDS as a coroutine, so that their ngspice runs
# (run_spice) go on side by side, and returns their results in order. Every
# command is waited for before the first error, in the order given, is
# raised, so no run is left behind.
proc ::laitune::model::run_parallel {commands} {
    variable parallel_serial
    variable parallel_pending
    variable parallel_result
    if {![info exists parallel_serial]} {
        set parallel_serial 0
    }
    set batch [incr parallel_serial]
    set parallel_pending($batch) [llength $commands]
    set index 0
    foreach command $commands {
        coroutine ::laitune::model::Parallel${batch}_$index \
            ::laitune::model::ParallelTask $batch $index $command
        incr index
    }
    while {$parallel_pending($batch) > 0} {
        vwait ::laitune::model::parallel_pending($batch)
    }
    unset parallel_pending($batch)
    set results {}
    set failures {}
    for {set index 0} {$index < [llength $commands]} {incr index} {
        lassign $parallel_result($batch,$index) code value
        unset parallel_result($batch,$index)
        if {$code} {
            lappend failures $value
        }
        lappend results $value
    }
    if {[llength $failures]} {
        return -code error [lindex $failures 0]
    }
    return $results
}

proc ::laitune::model::ParallelTask {batch index command} {
    variable parallel_pending
    variable parallel_result
    set code [catch {uplevel #0 $command} value]
    set parallel_result($batch,$index) [list [expr {$code == 1}] $value]
    incr parallel_pending($batch) -1
}

# ---------------------------------------------------------------- bench helpers
proc ::laitune::model::write_file {name text} {
    set channel [open $name w]
    puts -nonewline $channel $text
    close $channel
}

# A printed figure, six significant digits
proc ::laitune::model::figure_text {value} {
    format %.6g $value
}

# The point's name in printed figures: lo_0p45
proc ::laitune::model::point_name {band vtune} {
    return ${band}_[string map {. p} [format %.2f $vtune]]
}

# An offset's name in printed figures: 100khz, 1mhz
proc ::laitune::model::offset_name {offset} {
    expr {$offset >= 1e6 ? "[figure_text [expr {$offset / 1e6}]]mhz" : "[figure_text [expr {$offset / 1e3}]]khz"}
}
