#!/usr/bin/env tclsh
# ============================================================================
# tail_noise.tcl  tail current noise as phase noise, an estimate
# ============================================================================
# Runs as a signoff command bench from the project's root.

set root [pwd]
lappend auto_path [file join $root meas]
package require laitune::meas
package require laitune::model
namespace path {::laitune::meas ::laitune::model}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "tail_noise: $name is not set"
        exit 1
    }
}
set work    $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# ---------------------------------------------------------------- settings
# Band and vtune of each point
set points {
    lo 0.1  lo 0.45  lo 1.1
    hi 0.1  hi 0.45  hi 1.1
}

# Step of current injected into the tail node: settled before, then +step,
# then -step. Each hold ends in two 50-cycle windows that must agree within
# settle_hz, a few percent of the shift that a step gives. The settling
# starts from EN and covers the bypass release, 40 to 90 ns after it.
set step      100e-6
set t_settle  300e-9
set t_hold    200e-9
set settle_hz 0.15e6
set offsets   {100e3 1e6 3e6}

# Band-node step, after the tail steps: band_step into each node, then
# -band_step, with the tail back at zero. Each node sits on 12 kohm to the
# bias node, itself on about 22 kohm, so 2 uA moves the sum of the two
# nodes by about 0.23 V, and the common mode settles with 30 to 60 ns.
set band_step 2e-6

# ---------------------------------------------------------------- helpers
# ngspice in batch mode, failing on any error line in its log
proc spice {deck} {
    global work
    run_spice $work $deck tail_noise
}

# The core's tail net must exist under its name in the simulated netlist,
# because a current source on a missing inner net would float. The band
# nodes are named xband_node_p and xband_node_n by the reduced extraction
# and xband.node_p and xband.node_n in the schematic.
proc check_nets {} {
    global netlist band_nodes band_cell
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase {\.subckt\s+laitune_core\s[^\n]*\n(.*?)\n\.ends} $text -> body]} {
        error "tail_noise: $netlist holds no laitune_core"
    }
    # the reduction's route resistors join the star's branches at tail
    if {![regexp -line -nocase {^[xmr]\S*\s(\S+\s+){0,3}tail\s} $body]} {
        error "tail_noise: laitune_core in $netlist has no net tail"
    }
    set band_nodes {}
    foreach side {p n} {
        if {[regexp -line -nocase "^\\S+\\s(\\S+\\s+)*xband_node_$side\\s" $body]} {
            lappend band_nodes x_vco.xcore.xband_node_$side
        } elseif {[regexp -line -nocase {^xband\s} $body]} {
            lappend band_nodes x_vco.xcore.xband.node_$side
        } else {
            error "tail_noise: laitune_core in $netlist has no band node $side"
        }
    }
    set band_cell [regexp -nocase {\.subckt\s+laitune_band_switch\s} $text]
}

# ---------------------------------------------------------------- steps
# The VCO with its coil, started by EN at the point and held there. After
# the settling a current step goes into the core's tail node, both signs,
# and then, with the tail back at zero, into both band nodes.
proc step_run {band vtune} {
    global work root header netlist step band_step t_settle t_hold settle_hz band_nodes
    set name [point_name $band $vtune]
    set windows {before up down band_up band_down}
    set ends {}
    foreach window $windows {
        lappend ends [expr {$t_settle + [llength $ends] * $t_hold}]
    }
    set t_end [lindex $ends end]
    lassign $ends t_before t_up t_down t_band_up

    set tail_pwl [list 0 0 $t_before 0 [expr {$t_before + 1e-9}] $step $t_up $step \
        [expr {$t_up + 1e-9}] [expr {-$step}] $t_down [expr {-$step}] [expr {$t_down + 1e-9}] 0 $t_end 0]
    set band_pwl [list 0 0 $t_down 0 [expr {$t_down + 1e-9}] $band_step $t_band_up $band_step \
        [expr {$t_band_up + 1e-9}] [expr {-$band_step}] $t_end [expr {-$band_step}]]
    lassign $band_nodes node_p node_n
    write_file [file join $work step_$name.sp] "* Laitune tail noise: tail and band-node current steps, band $band, vtune $vtune V
.include $header
.include $netlist
.include $root/ip/laitune_vco.spice
.include $root/bench/vco_pins.sp
.include $root/ip/laitune_coil.spice
.param tune_sense_gain = 10
x_coil   tank_p    tank_n coil_ct 0 laitune_coil
v_supply vdd_src   0 {vdd}
v_en     en_src    0 pulse(0 {vdd} 1n 100p 100p 1 2)
v_band   band_src  0 [expr {$band eq {hi} ? {{vdd}} : 0}]
v_tune   vtune_src 0 $vtune
i_step   0 x_vco.xcore.tail pwl([join $tail_pwl { }])
i_band_p 0 $node_p pwl([join $band_pwl { }])
i_band_n 0 $node_n pwl([join $band_pwl { }])
.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 4p $t_end 0 4p
let vtail = v(x_vco.xcore.tail)
let vnodes = v($node_p) + v($node_n)
let isupply = i(v_meter)
wrdata step_$name.dat v(tank_p) v(tank_n) vtail vnodes isupply v(vdd)
.endc
.end
"
    spice step_$name.sp
    set data [read_wrdata [file join $work step_$name.dat] {time v(tank_p) v(tank_n) vtail vnodes isupply v(vdd)}]
    set time [column $data time]
    set vd [difference [column $data v(tank_p)] [column $data v(tank_n)]]

    set result [dict create]
    foreach window $windows t_stop $ends {
        set t_start [expr {$t_stop - $t_hold + 20e-9}]
        set t_mean [expr {$t_stop - 40e-9}]
        if {[peak_abs $time $vd [expr {$t_stop - 20e-9}] $t_stop] < 0.05} {
            error "tail_noise: the VCO does not oscillate at $name, window $window"
        }
        if {[catch {settled_frequency $time $vd $t_start $t_stop 50 $settle_hz} frequency]} {
            error "tail_noise: $name, window $window: $frequency"
        }
        dict set result f_$window $frequency
        dict set result a_$window [amplitude $time $vd [expr {$t_stop - 20e-9}] $t_stop]
        dict set result v_tail_$window [average $time [column $data vtail] $t_mean $t_stop]
        dict set result v_nodes_$window [average $time [column $data vnodes] $t_mean $t_stop]
    }

    # supply and tank common mode, before any step
    dict set result i_supply [average $time [column $data isupply] [expr {$t_before - 40e-9}] $t_before]
    dict set result v_supply [average $time [column $data v(vdd)] [expr {$t_before - 40e-9}] $t_before]
    set common [lmap p [column $data v(tank_p)] n [column $data v(tank_n)] {expr {($p + $n) / 2.0}}]
    dict set result v_tank [average $time $common [expr {$t_before - 40e-9}] $t_before]
    return $result
}

# ---------------------------------------------------------------- tail noise
# The tail alone, its output held at the VCO's mean tail voltage. The held
# current is read as a voltage through a noiseless 1 ohm transresistance,
# and i_ref is the input, so onoise/inoise is the gain from the reference
# to the tail current. One run per offset, each printing its own noise1
# plot.
proc tail_noise {name v_tail offset} {
    global work header netlist
    set label [offset_name $offset]
    write_file [file join $work noise_${name}_$label.sp] "* Laitune tail noise: .noise of the tail at [figure_text $v_tail] V, [figure_text $offset] Hz
.include $header
.include $netlist
v_supply vdd_src   0 {vdd}
r_supply vdd_src   vdd 1
v_en     en_src    0 {vdd}
r_en     en_src    en  200
i_ref    vdd       iref dc 50u ac 1
v_hold   tail      0 [figure_text $v_tail]
h_sense  sense     0 v_hold 1
x_tail   iref en tail vdd 0 laitune_tail
.control
op
let i_tail = -i(v_hold)
print i_tail
noise v(sense) i_ref dec 1 $offset $offset 1
setplot noise1
print all
.endc
.end
"
    set log [spice noise_${name}_$label.sp]
    if {![regexp -line {^i_tail\s*=\s*(\S+)} $log -> current] || ![string is double -strict $current]} {
        error "tail_noise: noise_${name}_$label.log holds no tail current"
    }
    check_frequency $log $offset noise_${name}_$label.log
    set noise [noise_densities $log]
    dict create current $current density [dict get $noise total] \
        terms [instance_terms $noise x_tail] gain [input_gain $log]
}

proc check_frequency {log offset file} {
    if {![regexp -line {^frequency\s*=\s*(\S+)} $log -> frequency]
            || ![string is double -strict $frequency]
            || abs($frequency - $offset) > 1e-6 * $offset} {
        error "tail_noise: $file is not at $offset Hz"
    }
}

# ---------------------------------------------------------------- band-switch noise
# The band switch alone, from its schematic, with both tank ports held at
# the VCO's mean tank voltage and the band pin at its level. The output is
# the sum of the two node voltages, formed by two noiseless VCVS.
proc band_noise {name band v_tank offset} {
    global work header netlist root band_cell
    set label [offset_name $offset]
    set cell [expr {$band_cell ? {} : ".include $root/ip/laitune_band_switch.spice\n"}]
    write_file [file join $work band_${name}_$label.sp] "* Laitune tail noise: .noise of the band switch, band $band, tank at [figure_text $v_tank] V, [figure_text $offset] Hz
.include $header
.include $netlist
${cell}v_supply vdd       0 {vdd}
v_band   band      0 [expr {$band eq {hi} ? {{vdd}} : 0}]
v_tank_p tank_p    0 [figure_text $v_tank] ac 1
v_tank_n tank_n    0 [figure_text $v_tank]
x_band   tank_p tank_n band vdd 0 laitune_band_switch
e_node_p half      0 x_band.node_p 0 1
e_node_n sum       half x_band.node_n 0 1
.control
op
print v(sum)
noise v(sum) v_tank_p dec 1 $offset $offset 1
setplot noise1
print all
.endc
.end
"
    set log [spice band_${name}_$label.sp]
    if {![regexp -line {^v\(sum\)\s*=\s*(\S+)} $log -> level] || ![string is double -strict $level]} {
        error "tail_noise: band_${name}_$label.log holds no node level"
    }
    check_frequency $log $offset band_${name}_$label.log
    set noise [noise_densities $log]
    dict create level $level density [dict get $noise total] terms [instance_terms $noise x_band]
}

# ---------------------------------------------------------------- run
proc main {} {
    global work points step band_step offsets
    cd $work
    check_nets

    set rows {}
    set band_rows {}
    set worst -1e9
    set worst_point {}
    foreach {band vtune} $points {
        set name [point_name $band $vtune]
        set run [step_run $band $vtune]
        dict with run {}
        set sensitivity [step_sensitivity $f_before $f_up $f_down $step]

        # The larger of the two slopes, because the step's two signs bound
        # the small-signal slope. The band-node slopes are read against the
        # window before the tail steps.
        set slope [expr {max(abs([dict get $sensitivity up]), abs([dict get $sensitivity down]))}]
        set nodes [node_sensitivity $f_before $f_band_up $f_band_down \
            $v_nodes_before $v_nodes_band_up $v_nodes_band_down]
        set node_slope [expr {max(abs([dict get $nodes up]), abs([dict get $nodes down]))}]

        puts "tail_v_$name = [figure_text $v_tail_before]"
        puts "f0_ghz_$name = [figure_text [expr {$f_before / 1e9}]]"
        puts "f_up_ghz_$name = [figure_text [expr {$f_up / 1e9}]]"
        puts "f_down_ghz_$name = [figure_text [expr {$f_down / 1e9}]]"
        puts "amplitude_v_$name = [figure_text $a_before]"
        puts "dfdi_up_mhz_ma_$name = [figure_text [expr {[dict get $sensitivity up] / 1e9}]]"
        puts "dfdi_down_mhz_ma_$name = [figure_text [expr {[dict get $sensitivity down] / 1e9}]]"
        puts "supply_current_ma_$name = [figure_text [expr {$i_supply * 1e3}]]"
        puts "supply_v_$name = [figure_text $v_supply]"
        puts "tank_cm_v_$name = [figure_text $v_tank]"
        puts "band_nodes_v_$name = [figure_text $v_nodes_before]"
        puts "band_nodes_up_v_$name = [figure_text $v_nodes_band_up]"
        puts "band_nodes_down_v_$name = [figure_text $v_nodes_band_down]"
        puts "f_band_up_ghz_$name = [figure_text [expr {$f_band_up / 1e9}]]"
        puts "f_band_down_ghz_$name = [figure_text [expr {$f_band_down / 1e9}]]"
        puts "dfdv_up_mhz_v_$name = [figure_text [expr {[dict get $nodes up] / 1e6}]]"
        puts "dfdv_down_mhz_v_$name = [figure_text [expr {[dict get $nodes down] / 1e6}]]"

        set row [list $name [expr {$v_tail_before * 1e3}] [expr {$f_before / 1e9}] \
            [expr {[dict get $sensitivity up] / 1e9}] [expr {[dict get $sensitivity down] / 1e9}] $a_before]
        set band_row [list $name $v_tank $v_nodes_before [expr {[dict get $nodes up] / 1e6}] \
            [expr {[dict get $nodes down] / 1e6}]]
        set terms [dict create]
        set totals [dict create]
        foreach offset $offsets {
            set label [offset_name $offset]
            set noise [tail_noise $name $v_tail_before $offset]
            set density [dict get $noise density]
            set pn [current_noise_term $slope $density $offset]
            if {$offset == 1e6} {
                puts "tail_current_ma_$name = [figure_text [expr {[dict get $noise current] * 1e3}]]"
                if {$pn > $worst} {
                    set worst $pn
                    set worst_point $name
                }
            }
            puts "tail_noise_${label}_pa_rthz_$name = [figure_text [expr {$density * 1e12}]]"
            puts "tail_gain_${label}_$name = [figure_text [dict get $noise gain]]"
            puts "pn_tail_${label}_dbc_hz_$name = [figure_text $pn]"
            dict for {device value} [dict get $noise terms] {
                puts "term_${label}_pa_rthz_${name}_$device = [figure_text [expr {$value * 1e12}]]"
                dict set terms $device $label $value
            }
            dict set totals $label $density
            lappend row [expr {$density * 1e12}] $pn

            set switch [band_noise $name $band $v_tank $offset]
            set node_density [dict get $switch density]
            set pn_band [node_noise_term $node_slope $node_density $offset]
            puts "band_noise_${label}_nv_rthz_$name = [figure_text [expr {$node_density * 1e9}]]"
            puts "pn_band_${label}_dbc_hz_$name = [figure_text $pn_band]"
            dict for {device value} [dict get $switch terms] {
                puts "band_term_${label}_nv_rthz_${name}_$device = [figure_text [expr {$value * 1e9}]]"
            }
            lappend band_row [expr {$node_density * 1e9}] $pn_band
        }
        puts "band_nodes_held_v_$name = [figure_text [dict get $switch level]]"
        lappend rows $row
        lappend band_rows $band_row

        # every device's term, largest at 1 MHz first
        set labels [lmap offset $offsets {offset_name $offset}]
        puts [format "%-8s %-10s [join [lrepeat [llength $labels] %12s] { }] %10s" $name device \
            {*}[lmap label $labels {string cat pa_ $label}] share_1mhz]
        set order [lsort -real -decreasing -stride 2 -index 1 \
            [dict map {device values} $terms {dict get $values 1mhz}]]
        foreach {device value} $order {
            set values [lmap label $labels {expr {[dict get $terms $device $label] * 1e12}}]
            puts [format "%-8s %-10s [join [lrepeat [llength $labels] %12.2f] { }] %9.2f%%" {} $device \
                {*}$values [expr {100.0 * ($value / [dict get $totals 1mhz]) ** 2}]]
        }
        puts [format "%-8s %-10s [join [lrepeat [llength $labels] %12.2f] { }]" {} sum \
            {*}[lmap label $labels {expr {[dict get $totals $label] * 1e12}}]]
    }

    puts ""
    puts [format "%-8s %8s %10s %10s %10s %8s %10s %9s %10s %9s %10s %9s" point v_tail_mv f0_ghz \
        up_mhz_ma down_mhz_ma amp_v noise_100k pn_100k noise_1m pn_1m noise_3m pn_3m]
    foreach row $rows {
        puts [format "%-8s %8.1f %10.5f %10.3f %10.3f %8.4f %10.1f %9.1f %10.1f %9.1f %10.1f %9.1f" {*}$row]
    }
    puts ""
    puts [format "%-8s %8s %8s %10s %10s %9s %9s %9s %9s %9s %9s" point tank_v nodes_v up_mhz_v \
        down_mhz_v nv_100k pn_100k nv_1m pn_1m nv_3m pn_3m]
    foreach row $band_rows {
        puts [format "%-8s %8.4f %8.4f %10.3f %10.3f %9.2f %9.1f %9.2f %9.1f %9.2f %9.1f" {*}$row]
    }
    puts "note: pn_tail is an estimate, the tail's .noise output current (the tail alone, its output\
          held at the VCO's mean tail voltage) times df/dI_tail from a current step into the tail node\
          of the VCO. pn_band is the band switch's .noise at the sum of its two nodes (the schematic\
          cell, tank ports held at the VCO's mean tank voltage) times df/d(V_p + V_n) from a current\
          step into both nodes of the VCO. The noise terms are in pA/rtHz and nV/rtHz. Both lie outside\
          the specification's phase-noise row."
    puts "pn_tail_worst_dbc_hz = [figure_text $worst]"
    puts "worst point: $worst_point"
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
