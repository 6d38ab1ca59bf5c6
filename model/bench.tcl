#!/usr/bin/env tclsh
# ============================================================================
# bench.tcl  tank model fit and comparison with the transistors
# ============================================================================
# Runs as a signoff command bench from the project's root.

set root [pwd]
lappend auto_path [file join $root meas]
package require laitune::meas
package require laitune::model
namespace path {::laitune::meas ::laitune::model}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set work    $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set temp_c  $env(SIGNOFF_TEMP)
set corner  $env(SIGNOFF_CORNER)

# The tail's filtered gate, named by the reduced extraction or the schematic
set handle [open $netlist]
set tail_gate [expr {[regexp {\mxtail_gate\M} [read $handle]]
                     ? {x_vco.xcore.xtail_gate} : {x_vco.xcore.xtail.gate}}]
close $handle

# ---------------------------------------------------------------- settings
# Comparison points: band, vtune and hold. Each band's transistor run starts
# at its first point and steps to the next by continuation. The holds are
# set by the varactor gates' recovery, and the low band at 1.1 V, where the
# C-V is flat, settles soonest. The argument noise selects the six points
# of make pn-estimate, which no row reads.
set mode [lindex $argv 0]
if {[llength $argv] > 1 || $mode ni {{} noise}} {
    puts stderr "usage: bench.tcl \[noise\]"
    exit 2
}
if {$mode eq {noise}} {
    set points {
        lo 1.1  180e-9
        lo 0.45 180e-9
        lo 0.1  180e-9
        hi 0.1  180e-9
        hi 0.45 180e-9
        hi 1.1  180e-9
    }
} else {
    set points {
        lo 1.1  180e-9
        lo 0.45 180e-9
        hi 0.1  180e-9
        hi 0.45 180e-9
    }
}

# Coil, from the architecture's table of blocks. These values are kept
# apart from ip/laitune_coil.spice on purpose, so that a coil netlist that
# leaves them shows in the agreement (fault coil_series_resistance).
set l_half 1e-9
set r_half 1.533
set c_side 100e-15

# Fit
set iv_limit          1.0
set conduction_orders {1 3 5 7 9}
set charge_orders     {1 3 5}
set drive_step        3e-12
set drive_settle      5e-9
set fit_cycles        5
set passes            7
set balance_match     0.01
set frequency_match   0.001
set kvco_step         0.05

# Noise estimate
set r_tune            10e3
set offset            1e6
set noise_offsets     {100e3 1e6 3e6}

# ---------------------------------------------------------------- helpers
proc preamble {title} {
    global header netlist root
    return "* Laitune model: $title
.include $header
.include $netlist
.include $root/ip/laitune_vco.spice
.include $root/bench/vco_pins.sp
"
}

# ngspice in batch mode, failing on any error line in its log
proc spice {deck} {
    global work
    run_spice $work $deck model
}

# ---------------------------------------------------------------- core I-V
# The coil is replaced by a test source, differential about a common mode
# that only the core holds, as in the tank.
proc core_iv {} {
    global work iv_limit
    write_file [file join $work iv.sp] "[preamble {core I-V, tank replaced by a test source}]
.param tune_sense_gain = 0
v_supply vdd_src   0 {vdd}
v_en     en_src    0 {vdd}
v_band   band_src  0 0
v_tune   vtune_src 0 0.6
v_diff   vd        0 0
e_p      tank_p    cm vd 0 0.5
e_n      cm        tank_n vd 0 0.5
.option reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
dc v_diff [expr {-$iv_limit}] $iv_limit 0.005
let i_core = -i(e_p)
wrdata iv.dat i_core v(cm)
.endc
.end
"
    spice iv.sp
    set data [read_wrdata [file join $work iv.dat] {v-sweep i_core v(cm)}]
    set fit [iv_fit [column $data v-sweep] [column $data i_core] $iv_limit]
    set volts [column $data v-sweep]
    set current [column $data i_core]
    set middle [expr {[llength $volts] / 2}]
    dict set fit cm_v [lindex [column $data v(cm)] $middle]

    # small-signal conductance at the origin, for the start-up ratio
    set below [expr {$middle - 1}]
    set above [expr {$middle + 1}]
    dict set fit g_small [expr {([lindex $current $above] - [lindex $current $below])
                                / ([lindex $volts $above] - [lindex $volts $below])}]
    return $fit
}

# ---------------------------------------------------------------- drive
# Sine drive of the tank ports at the oscillation frequency and amplitude,
# on the VCO without its coil. The varactor gates recover from the common
# mode step at the start with a time constant near 30 ns, so the common
# mode is first read in a short run and then held by .ic in the operating
# point of the run that is fitted. Under ngspice's KLU solver, which the
# sign-off sets, these .ic lines stopped the run ("KLU mode cannot create a
# new element"), so this deck sets the Sparse solver.
proc drive_deck {name band vtune amplitude frequency stop gate {cm_ic {}}} {
    global work drive_step tail_gate
    set ic [expr {$cm_ic eq {} ? {} : ".ic v(cm)=$cm_ic\n"}]

    # The filtered tail gate keeps its operating-point level through the
    # drive, and without oscillation the tracking loop sets it for a lower
    # tail node, so it is started at the transistor VCO's level instead.
    append ic ".ic v($tail_gate)=[figure_text $gate]\n"
    write_file [file join $work $name.sp] "[preamble "sine drive, band $band, vtune $vtune V"]
.param tune_sense_gain = 10
v_supply vdd_src   0 {vdd}
v_en     en_src    0 {vdd}
v_band   band_src  0 [expr {$band eq {hi} ? {{vdd}} : 0}]
v_tune   vtune_src 0 $vtune
v_diff   vd        0 sin(0 $amplitude $frequency 0 0 0)
e_p      tank_p    cm vd 0 0.5
e_n      cm        tank_n vd 0 0.5
$ic.option method=trap reltol=1e-4 sparse
.control
set wr_singlescale
set wr_vecnames
tran $drive_step $stop 0 $drive_step
let vdrive = v(vd)
let itank = -i(e_p)
let vcm = v(cm)
linearize vdrive itank vcm
wrdata $name.dat vdrive itank vcm
.endc
.end
"
    spice $name.sp
    read_wrdata [file join $work $name.dat] {time vdrive itank vcm}
}

proc common_mode {data window} {
    set time [column $data time]
    set t_end [lindex $time end]
    average $time [column $data vcm] [expr {$t_end - $window}] $t_end
}

proc drive_fit {name band vtune amplitude frequency gate cm_ic} {
    global fit_cycles charge_orders conduction_orders drive_settle
    set stop [expr {$drive_settle + $fit_cycles / $frequency}]
    set data [drive_deck $name $band $vtune $amplitude $frequency $stop $gate $cm_ic]
    set fit [charge_fit [column $data time] [column $data vdrive] [column $data itank] \
        $frequency $fit_cycles $charge_orders $conduction_orders]
    dict set fit cm_v [common_mode $data [expr {$fit_cycles / $frequency}]]
    return $fit
}

# ---------------------------------------------------------------- model
proc compile_model {} {
    global work root
    set target [file join $work laitune_tank.osdi]
    if {[catch {
        exec openvaf [file join $root model laitune_tank.va] -o $target 2>@1
    } message]} {
        error "model: OpenVAF failed: $message"
    }
    if {![file isfile $target]} {
        error "model: OpenVAF wrote no $target"
    }
    return $target
}

proc model_parameters {charge slope vtune} {
    global l_half r_half c_side charge_orders conduction_orders
    set list [list l_half=$l_half r_half=$r_half c_side=$c_side vtune0=$vtune]
    foreach k $conduction_orders {
        lappend list g$k=[figure_text [dict get $charge gi$k]]
    }
    foreach k $charge_orders {
        lappend list q$k=[figure_text [dict get $charge q$k]] dq$k=[figure_text [dict get $slope q$k]]
    }
    lappend list vcm=[figure_text [dict get $charge cm_v]]
    return $list
}

# Settled frequency and amplitude of the model at vtune. The model starts
# from the drive's amplitude, because its polynomials are fitted there and
# the small-signal conductance that they give need not start the tank. The
# start skips the operating point (uic): with the kick held there, the coil
# would carry a DC current of the kick over its 3 ohm.
proc run_model {name osdi parameters vtune vcm amplitude} {
    global work
    set kick [expr {$amplitude / 2.0}]
    write_file [file join $work $name.sp] "* Laitune model: tank model at vtune $vtune V
.model tank laitune_tank [join $parameters { }]
n_tank tank_p tank_n vtune tank
v_tune vtune 0 $vtune
.ic v(tank_p)=[figure_text [expr {$vcm + $kick}]] v(tank_n)=[figure_text [expr {$vcm - $kick}]]
.option reltol=1e-6
.control
pre_osdi $osdi
set wr_singlescale
set wr_vecnames
tran 1p 100n 40n 1p uic
wrdata $name.dat v(tank_p) v(tank_n)
.endc
.end
"
    spice $name.sp
    set data [read_wrdata [file join $work $name.dat] {time v(tank_p) v(tank_n)}]
    set time [column $data time]
    set vd [difference [column $data v(tank_p)] [column $data v(tank_n)]]
    set t_end [lindex $time end]

    # A model whose drive was too large for the tank dies out
    if {[peak_abs $time $vd [expr {$t_end - 20e-9}] $t_end] < 0.05} {
        return {0 0}
    }
    set frequency [settled_frequency $time $vd [expr {$t_end - 60e-9}] $t_end]
    set amplitude [amplitude $time $vd [expr {$t_end - 20e-9}] $t_end]
    list $frequency $amplitude
}

# ---------------------------------------------------------------- transistors
# The VCO with its coil, started by EN at the band's first point and
# stepped to the others by continuation, as in the tune benches. holds is a
# list of vtune and hold time.
proc transistor_run {band holds} {
    global work tail_gate
    set pwl {}
    set t_end 0.0
    set ends {}
    foreach {vtune hold} $holds {
        lappend pwl [expr {$t_end == 0.0 ? 0 : $t_end + 0.1e-9}] $vtune
        set t_end [expr {$t_end + $hold}]
        lappend pwl $t_end $vtune
        lappend ends $t_end
    }
    write_file [file join $work vco_$band.sp] "[preamble "transistor VCO, band $band"]
.include [file join $::root ip laitune_coil.spice]
.param tune_sense_gain = 10
x_coil   tank_p    tank_n coil_ct 0 laitune_coil
v_supply vdd_src   0 {vdd}
v_en     en_src    0 pulse(0 {vdd} 1n 100p 100p 1 2)
v_band   band_src  0 [expr {$band eq {hi} ? {{vdd}} : 0}]
v_tune   vtune_src 0 pwl($pwl)
.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 4p $t_end 0 4p
wrdata vco_$band.dat v(tank_p) v(tank_n) v($tail_gate)
.endc
.end
"
    spice vco_$band.sp
    set data [read_wrdata [file join $work vco_$band.dat] [list time v(tank_p) v(tank_n) v($tail_gate)]]
    set time [column $data time]
    set vd [difference [column $data v(tank_p)] [column $data v(tank_n)]]
    set result {}
    foreach {vtune hold} $holds t_end $ends {
        # Solver noise on a tank that never started can still cross zero
        if {[peak_abs $time $vd [expr {$t_end - 20e-9}] $t_end] < 0.05} {
            error "model: the transistor VCO does not oscillate in band $band at vtune $vtune V"
        }
        set t_start [expr {$t_end - $hold + 20e-9}]
        lappend result $vtune [list [settled_frequency $time $vd $t_start $t_end] \
                                    [amplitude $time $vd [expr {$t_end - 20e-9}] $t_end] \
                                    [average $time [column $data v($tail_gate)] \
                                         [expr {$t_end - 20e-9}] $t_end]]
    }
    return $result
}

# ---------------------------------------------------------------- points
# Drives and model runs at one point, after the transistor VCO has given
# its frequency, amplitude and tail-gate level there. Returns the point's
# row.
proc fit_point {band vtune transistor iv osdi slope_zero} {
    global kvco_step l_half r_half iv_limit charge_orders passes balance_match frequency_match
    set name [point_name $band $vtune]
    lassign $transistor f_transistor a_transistor gate

    # The first drive is at the amplitude that the DC I-V gives against
    # the coil alone, at most 0.8 V, because the other tank losses bring
    # the amplitude down to 0.7 to 0.9 V. The second is at the model's
    # amplitude from the first. Later drives take the secant root, over
    # the last two, of the drive's fundamental conductance plus the
    # coil's at the model's frequency: the amplitude at which a sine on
    # the tank holds itself. The model's own amplitude settles 1 to 3%
    # lower, so it is printed but not iterated on.
    set frequency 2.44e9
    if {[catch {
        amplitude_for $iv [coil_parallel_g $frequency $l_half $r_half] $iv_limit
    } amplitude]} {
        set amplitude [expr {0.8 * $iv_limit}]
    }
    set amplitude [expr {min($amplitude, 0.8 * $iv_limit)}]
    set start [drive_deck ${name}_cm $band $vtune $amplitude $frequency 8e-9 $gate]
    set cm [common_mode $start 3e-9]
    set history {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        if {[llength $history] >= 4} {
            lassign [lrange $history end-3 end] a1 h1 a2 h2
            if {$h1 == $h2} {
                error "model: $name: the drives at $a1 and $a2 V gave the same conductance"
            }
            set amplitude [expr {$a2 - $h2 * ($a2 - $a1) / ($h2 - $h1)}]
            if {$amplitude < 0.3 * $iv_limit || $amplitude > $iv_limit} {
                error "model: $name: the secant amplitude [figure_text $amplitude] V lies outside\
                       [expr {0.3 * $iv_limit}] to $iv_limit V"
            }
        }
        set fit [drive_fit ${name}_drive$pass $band $vtune $amplitude $frequency $gate $cm]
        set parameters [model_parameters $fit $slope_zero $vtune]
        lassign [run_model ${name}_model$pass $osdi $parameters $vtune [dict get $fit cm_v] \
            $amplitude] f_model a_model
        puts [format "model: %s pass %d, drive %.4f GHz %.4f V, c_eff %.4f pF, g_eff %.4f mS,\
                      model %.4f GHz %.4f V" $name $pass [expr {$frequency / 1e9}] $amplitude \
                      [expr {[dict get $fit c_eff] * 1e12}] [expr {[dict get $fit g_eff] * 1e3}] \
                      [expr {$f_model / 1e9}] $a_model]
        set drive_amplitude $amplitude
        set drive_frequency $frequency
        set cm [dict get $fit cm_v]
        if {$a_model == 0} {
            # The core could not hold this amplitude: step down and
            # leave the pass out of the secant.
            set amplitude [expr {0.85 * $amplitude}]
            continue
        }
        set g_coil [coil_parallel_g $f_model $l_half $r_half]
        set balance [expr {[dict get $fit g_eff] + $g_coil}]
        lappend history $amplitude $balance
        set frequency $f_model
        set amplitude $a_model
        if {abs($balance) <= $balance_match * $g_coil
                && abs($f_model - $drive_frequency) <= $frequency_match * $drive_frequency} {
            break
        }
    }
    if {$a_model == 0} {
        error "model: $name: the model does not oscillate after $passes drives"
    }
    if {abs($balance) > $balance_match * $g_coil
            || abs($f_model - $drive_frequency) > $frequency_match * $drive_frequency} {
        puts "note: model $name, the model's amplitude or frequency is still apart from\
              the drive's after $passes drives"
    }

    # charge slope in vtune, for the model's KVCO
    set step [drive_fit ${name}_slope $band [expr {$vtune + $kvco_step}] $drive_amplitude \
        $drive_frequency $gate $cm]
    set slope [dict create]
    foreach k $charge_orders {
        dict set slope q$k [expr {([dict get $step q$k] - [dict get $fit q$k]) / $kvco_step}]
    }
    set parameters [model_parameters $fit $slope $vtune]
    lassign [run_model ${name}_kvco $osdi $parameters [expr {$vtune + $kvco_step}] $cm \
        $drive_amplitude] f_step
    if {$f_step == 0} {
        error "model: $name: the model does not oscillate at vtune [expr {$vtune + $kvco_step}] V"
    }
    set kvco [expr {abs($f_step - $f_model) / $kvco_step}]

    # Tank loss: the coil, and what the drive's fundamental conductance
    # shows beyond the DC I-V's describing function at that amplitude
    set g_loss [expr {[dict get $fit g_eff] - [describing_g1 $iv $drive_amplitude]}]
    dict create band $band vtune $vtune f_model $f_model a_model $a_model \
        kvco $kvco g_loss $g_loss parameters $parameters \
        f_transistor $f_transistor a_transistor $a_transistor
}

# ---------------------------------------------------------------- run
proc main {} {
    global points l_half r_half iv_limit temp_c corner r_tune offset work charge_orders

    # ngspice writes its data files where it runs
    cd $work

    set osdi [compile_model]
    set iv [core_iv]
    set g_small [dict get $iv g_small]
    puts "model: DC I-V fit within +-$iv_limit V, rms [figure_text [expr {[dict get $iv rms_a] * 1e6}]] uA,\
          small-signal [figure_text [expr {$g_small * 1e3}]] mS"
    set r_gate [gate_resistance]

    set slope_zero [dict create]
    foreach k $charge_orders {
        dict set slope_zero q$k 0.0
    }

    # transistors, first, for the tail gate's level at each point
    set bands {}
    foreach {band vtune hold} $points {
        dict lappend bands $band $vtune $hold
    }
    set commands {}
    dict for {band holds} $bands {
        lappend commands [list transistor_run $band $holds]
    }
    set transistors {}
    foreach {band holds} $bands result [run_parallel $commands] {
        foreach {vtune figures} $result {
            dict set transistors [point_name $band $vtune] $figures
        }
    }

    # Each point is fitted on its own, and the points' drives run side by
    # side.
    set commands {}
    foreach {band vtune hold} $points {
        lappend commands [list fit_point $band $vtune [dict get $transistors [point_name $band $vtune]] \
            $iv $osdi $slope_zero]
    }
    set rows {}
    foreach {band vtune hold} $points row [run_parallel $commands] {
        dict set rows [point_name $band $vtune] $row
    }

    # figures
    puts [format "%-9s %10s %10s %8s %9s %9s %9s %9s %9s %9s %9s %9s" point f_tr_ghz f_model_ghz \
        error_pct a_tr_v a_model_v kvco_mhz_v leeson eq3 gate total tune]
    set worst_error 0.0
    set worst_pn -1e9
    set curves {}
    dict for {name row} $rows {
        dict with row {}
        set error [expr {100.0 * abs($f_model - $f_transistor) / $f_transistor}]
        set worst_error [expr {max($worst_error, $error)}]
        set tank [tank_figures $f_model $l_half $r_half $g_loss $g_small]
        set factor [expr {1 + [dict get $tank startup_ratio]}]
        set pn_leeson [leeson $f_model $offset $a_model [dict get $tank r_p_ohm] \
            [dict get $tank q_loaded] $factor $temp_c]
        set pn_eq3 [eq3 $f_model $offset $a_model [dict get $tank r_eff_ohm] $factor $temp_c]
        set pn_tune [tune_line_term $kvco $offset $r_tune $temp_c]
        set pn_gate [gate_bias_term $kvco $offset $r_gate $temp_c]
        set pn_total [power_sum $pn_leeson $pn_gate]
        set pn_total_eq3 [power_sum $pn_eq3 $pn_gate]
        set worst_pn [expr {max($worst_pn, $pn_total)}]
        puts [format "%-9s %10.5f %10.5f %8.3f %9.4f %9.4f %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f" \
            $name [expr {$f_transistor / 1e9}] [expr {$f_model / 1e9}] $error $a_transistor \
            $a_model [expr {$kvco / 1e6}] $pn_leeson $pn_eq3 $pn_gate $pn_total $pn_tune]
        puts "f_transistor_ghz_$name = [figure_text [expr {$f_transistor / 1e9}]]"
        puts "f_model_ghz_$name = [figure_text [expr {$f_model / 1e9}]]"
        puts "model_amplitude_v_$name = [figure_text $a_model]"
        puts "transistor_amplitude_v_$name = [figure_text $a_transistor]"
        puts "model_kvco_mhz_v_$name = [figure_text [expr {$kvco / 1e6}]]"
        puts "startup_ratio_$name = [figure_text [dict get $tank startup_ratio]]"
        puts "tank_rp_ohm_$name = [figure_text [dict get $tank r_p_ohm]]"
        puts "pn_leeson_dbc_hz_$name = [figure_text $pn_leeson]"
        puts "pn_eq3_dbc_hz_$name = [figure_text $pn_eq3]"
        puts "pn_gate_bias_dbc_hz_$name = [figure_text $pn_gate]"
        puts "pn_total_dbc_hz_$name = [figure_text $pn_total]"
        puts "pn_total_eq3_dbc_hz_$name = [figure_text $pn_total_eq3]"
        puts "pn_excluded_tune_line_dbc_hz_$name = [figure_text $pn_tune]"
        puts "model: $name parameters [join $parameters { }]"
        if {$::mode eq {noise}} {
            foreach point_offset $::noise_offsets {
                set label [offset_name $point_offset]
                set term_leeson [leeson $f_model $point_offset $a_model [dict get $tank r_p_ohm] \
                    [dict get $tank q_loaded] $factor $temp_c]
                set term_gate [gate_bias_term $kvco $point_offset $r_gate $temp_c]
                puts "pn_leeson_${label}_dbc_hz_$name = [figure_text $term_leeson]"
                puts "pn_gate_bias_${label}_dbc_hz_$name = [figure_text $term_gate]"
                puts "pn_row_${label}_dbc_hz_$name = [figure_text [power_sum $term_leeson $term_gate]]"
                puts "pn_tune_line_${label}_dbc_hz_$name = [figure_text \
                    [tune_line_term $kvco $point_offset $r_tune $temp_c]]"
            }
        }

        # estimate against offset, for the datasheet's plot
        foreach decade {1e5 2e5 5e5 1e6 2e6 5e6 1e7} {
            set curve_leeson [leeson $f_model $decade $a_model [dict get $tank r_p_ohm] \
                [dict get $tank q_loaded] $factor $temp_c]
            set curve_eq3 [eq3 $f_model $decade $a_model [dict get $tank r_eff_ohm] $factor $temp_c]
            set curve_gate [gate_bias_term $kvco $decade $r_gate $temp_c]
            lappend curves [list $corner $name $decade [figure_text $curve_leeson] [figure_text $curve_eq3] \
                [figure_text [power_sum $curve_leeson $curve_gate]] [figure_text [power_sum $curve_eq3 $curve_gate]]]
        }
    }
    set channel [open [file join $work pn_curve.csv] w]
    puts $channel "corner,point,offset_hz,leeson_dbc_hz,eq3_dbc_hz,leeson_gate_dbc_hz,eq3_gate_dbc_hz"
    foreach line $curves {
        puts $channel [join $line ,]
    }
    close $channel

    puts "note: pn_1mhz_dbc_hz is an estimate, the worst point's sum of Leeson's form (the model's\
          amplitude and tank loss) and the varactor gate-bias resistors' frequency modulation. The noise\
          factor is not simulated: F = 1 plus the start-up ratio, as the reference paper on the\
          complementary -Gm VCO assumes for its equation 3 (Section II). Only the tune-line resistor is\
          left out and printed apart. The tail's noise path is measured outside CI (make pn-estimate)."
    puts "gate_resistor_ohm = [figure_text $r_gate]"
    puts "core_small_signal_ms = [figure_text [expr {$g_small * 1e3}]]"
    puts "freq_error_pct = [figure_text $worst_error]"
    puts "pn_1mhz_dbc_hz = [figure_text $worst_pn]"
}

# Resistance of the varactor-gate resistor at this corner, from its size in
# the simulated netlist
proc gate_resistance {} {
    global netlist work
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set sizes {}
    foreach line [split $text \n] {
        # the reduction renames the branch of a routed net to NET_branchK
        if {[regexp -nocase {^x\S*\s+\S*gate_p(?:_branch\d+)?\s+\S+\s+\S+\s+rppd\s+(.*)$} $line -> rest]} {
            set w [regexp -inline -nocase {w=(\S+)} $rest]
            set l [regexp -inline -nocase {l=(\S+)} $rest]
            lappend sizes [list [lindex $w 1] [lindex $l 1]]
        }
    }
    if {[llength $sizes] != 1} {
        error "model: [llength $sizes] rppd resistors found on the gate_p net, 1 expected"
    }
    lassign [lindex $sizes 0] w l
    write_file [file join $work gate_r.sp] "* Laitune model: varactor-gate resistor
.include $::header
v_probe top 0 1
x_r top 0 0 rppd w=$w l=$l
.control
op
let r_ohm = -1/i(v_probe)
print r_ohm
.endc
.end
"
    spice gate_r.sp
    set channel [open [file join $work gate_r.log] r]
    set log [read $channel]
    close $channel
    if {![regexp {r_ohm\s*=\s*(\S+)} $log -> value] || ![string is double -strict $value]} {
        error "model: gate_r.log holds no resistance"
    }
    return $value
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
