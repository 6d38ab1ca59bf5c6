# ============================================================================
# args.tcl  checks the make variables before a simulation
# ============================================================================

namespace eval args {}

# Corner names of a configuration and of the files it includes
proc args::corners {config} {
    set names {}
    set files [list $config]
    set seen {}
    while {[llength $files]} {
        set files [lassign $files file]
        if {$file in $seen} continue
        lappend seen $file
        if {![file readable $file]} {error "cannot read $file"}
        set channel [open $file]
        set text [read $channel]
        close $channel
        set section ""
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[regexp {^\[\[?([a-z_.]+)\]\]?} $line -> section]} continue
            if {$section eq "" && [regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
                lappend files $included
            }
            if {$section eq "corner" && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
                lappend names $name
            }
        }
    }
    if {![llength $names]} {error "$config names no corner"}
    return $names
}

proc args::corner {value known} {
    if {$value eq ""} {error "CORNER is empty; one of: [join $known {, }]"}
    foreach name [split $value ,] {
        if {$name ni $known} {
            error "CORNER '$name' is not a corner of the configuration; one of: [join $known {, }]"
        }
    }
}

proc args::band {value} {
    if {$value ni {lo hi}} {error "BAND '$value' must be lo or hi"}
}

# The tuning range of the vtune pin
proc args::vtune {value} {
    if {![string is double -strict $value]} {error "VTUNE '$value' is not a number"}
    if {$value < 0.1 || $value > 1.1} {error "VTUNE $value V lies outside 0.1 to 1.1 V"}
}

# Options come as -config FILE -corner C -band B -vtune V, each optional
proc args::check {argv} {
    if {[llength $argv] % 2} {error "usage: args.tcl ?-config FILE -corner C? ?-band lo|hi? ?-vtune V?"}
    set options [dict create]
    foreach {key value} $argv {
        if {$key ni {-config -corner -band -vtune}} {error "unknown option $key"}
        dict set options $key $value
    }
    if {[dict exists $options -corner]} {
        if {![dict exists $options -config]} {error "-corner needs -config"}
        corner [dict get $options -corner] [corners [dict get $options -config]]
    }
    if {[dict exists $options -band]} {band [dict get $options -band]}
    if {[dict exists $options -vtune]} {vtune [dict get $options -vtune]}
}

if {[info exists argv0] && [file tail $argv0] eq "args.tcl"} {
    if {[catch {args::check $argv} message]} {
        puts stderr "make: $message"
        exit 1
    }
}
