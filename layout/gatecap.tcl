# ============================================================================
# gatecap.tcl  gate capacitance of merged MOS groups against their fingers
# ============================================================================
#   tclsh layout/gatecap.tcl FINGERS REDUCED WORKDIR [CORNER]
# Each group is biased on its own at vgs = vds = 0.6 V (source and bulk at
# vss for NMOS, at 1.2 V for PMOS) and driven on the gate at 100 MHz.

source [file join [file dirname [file normalize [info script]]] reduce.tcl]

namespace eval gatecap {
    variable frequency 1e8
}

# MOS lines of a netlist as {key swap line} with nets renamed per group
proc gatecap::devices {text keys} {
    upvar $keys order
    set out {}
    foreach line [reduce::lines $text] {
        set trimmed [string trim $line]
        if {![string match -nocase x* $trimmed]} continue
        set e [reduce::element $trimmed]
        if {[dict get $e model] ni $reduce::mosmodels} continue
        lassign [reduce::finger $e] key area count swap
        lassign $key model d g s b
        if {[llength [lsort -unique [list $d $g $s $b]]] == 1} continue
        if {$key ni $order} {lappend order $key}
        set k [lsearch -exact $order $key]
        set nodes [list n${k}d n${k}g n${k}s n${k}b]
        if {$swap} {set nodes [lreplace $nodes 0 2 n${k}s n${k}g n${k}d]}
        lappend out "[dict get $e name]_$k $nodes [join [dict get $e tail] { }]"
    }
    return $out
}

proc gatecap::deck {lines order corner} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]
    foreach file [list $models $osdi] {
        if {![file exists $file]} {error "no kit file $file"}
    }
    set deck [list "* gate capacitance of MOS groups" ".lib $models mos_$corner" {*}$lines]
    set k 0
    foreach key $order {
        set vsrc [expr {[lindex $key 0] eq "sg13_lv_pmos" ? 1.2 : 0.0}]
        lappend deck "vg$k n${k}g 0 dc 0.6 ac 1" "vd$k n${k}d 0 dc 0.6" \
            "vs$k n${k}s 0 dc $vsrc" "vb$k n${k}b 0 dc $vsrc"
        incr k
    }
    lappend deck ".control" "pre_osdi $osdi" "set num_threads=1" \
        "ac lin 1 $gatecap::frequency $gatecap::frequency"
    for {set k 0} {$k < [llength $order]} {incr k} {
        lappend deck "let c$k = imag(i(vg$k)) / (2 * pi * $gatecap::frequency)" "print c$k"
    }
    lappend deck ".endc" ".end"
    return [join $deck \n]\n
}

# Gate capacitance in F of each group, in the order of the keys given
proc gatecap::run {text order corner workdir name} {
    set lines [devices $text order]
    file mkdir $workdir
    set file [file join $workdir $name.sp]
    set f [open $file w]
    puts -nonewline $f [deck $lines $order $corner]
    close $f
    set log [exec ngspice -b $file 2>@1]
    set f [open [file join $workdir $name.log] w]
    puts $f $log
    close $f
    set out {}
    for {set k 0} {$k < [llength $order]} {incr k} {
        if {![regexp -line "^c$k = (\\S+)" $log -> value]} {error "no c$k in $file (see $name.log)"}
        lappend out [expr {-$value}]
    }
    return $out
}

# Both netlists on the same group keys: {key fingers_F reduced_F} rows
proc gatecap::compare {fingers reduced workdir {corner tt}} {
    set order {}
    devices $fingers order
    set cf [run $fingers $order $corner $workdir fingers]
    set known $order
    set cr [run $reduced $order $corner $workdir reduced]
    if {[llength $order] != [llength $known]} {
        error "reduced netlist has groups that its fingers do not: [lrange $order [llength $known] end]"
    }
    lmap key $order a $cf b $cr {list $key $a $b}
}

if {[info exists argv0] && [file tail $argv0] eq "gatecap.tcl"} {
    lassign $argv fingersfile reducedfile workdir corner
    if {$corner eq ""} {set corner tt}
    foreach var {fingers reduced} {
        set f [open [set ${var}file]]
        set $var [read $f]
        close $f
    }
    puts [format "%-14s %-44s %10s %10s %8s" model nets "fingers fF" "reduced fF" "diff %"]
    set worst 0.0
    foreach row [gatecap::compare $fingers $reduced $workdir $corner] {
        lassign $row key a b
        set diff [expr {100.0 * ($b - $a) / $a}]
        set worst [expr {max($worst, abs($diff))}]
        puts [format "%-14s %-44s %10.2f %10.2f %8.3f" [lindex $key 0] [lrange $key 1 4] \
            [expr {$a * 1e15}] [expr {$b * 1e15}] $diff]
    }
    puts [format "largest difference %.4f %%" $worst]
}
