# ============================================================================
# netlist.tcl  device sizes and nets read from the schematic
# ============================================================================
# Files are read from the folder in the global ip.

proc ipread {file} {
    global ip
    set f [open [file join $ip $file]]
    set text [read $f]
    close $f
    return $text
}

# ---------------------------------------------------------------- sizes
proc ipdev {file inst} {
    foreach line [split [ipread $file] \n] {
        if {[lindex $line 0] ne $inst} continue
        set size [dict create ng 1]
        foreach word [lrange [lindex [split $line ";"] 0] 1 end] {
            if {[regexp {^(w|l|ng)=([0-9.]+)u?$} $word -> key value]} {
                dict set size $key $value
            }
        }
        return $size
    }
    error "$inst not found in $file"
}

# Finger width, length and finger count
proc finger {file inst} {
    set size [ipdev $file $inst]
    set ng [dict get $size ng]
    return [list [expr {[dict get $size w] / $ng}] [dict get $size l] $ng]
}

# Instances of a repeated device in the order of their number (xrf1, xrf2)
proc instances {file prefix} {
    set found {}
    foreach line [split [ipread $file] \n] {
        if {[regexp "^${prefix}(\[0-9\]+)\\s" $line -> n]} {lappend found [list $n $prefix$n]}
    }
    if {![llength $found]} {error "no $prefix instances in $file"}
    return [lmap pair [lsort -integer -index 0 $found] {lindex $pair 1}]
}

# ---------------------------------------------------------------- nets
# Terminal nets, finger length and type (n or p) of every MOS
proc ipnets {file} {
    set nets [dict create]
    foreach line [split [ipread $file] \n] {
        set words [lindex [split $line ";"] 0]
        if {![regexp {^x} [lindex $words 0]] || ![string match *mos* [lindex $words 5]]} continue
        lassign $words inst d g s b model
        dict set nets $inst [dict create d $d g $g s $s b $b \
            l [lindex [finger $file $inst] 1] type [expr {[string match *pmos* $model] ? "p" : "n"}]]
    }
    if {![dict size $nets]} {error "no MOS in $file"}
    return $nets
}

# Timer inverters (xt1p, xt1n, xt2p) in stage order, PMOS first
proc timerstages {nets} {
    set stages {}
    foreach inst [dict keys $nets] {
        if {[regexp {^xt([0-9]+)([pn])$} $inst -> n type]} {
            lappend stages [list $n [expr {$type eq "p" ? 0 : 1}] $inst]
        }
    }
    lmap stage [lsort -integer -index 0 [lsort -integer -index 1 $stages]] {lindex $stage 2}
}
