# ============================================================================
# reduce.tcl  merge the extracted fingers of the core into devices
# ============================================================================
# Magic extracts every finger as its own MOS. Fingers with the same model,
# length, finger width and the same four nets become one instance with ng
# set to the count and w, ad, as, pd and ps summed. Every other element is
# kept as written, except devices with every terminal on one net (dummies),
# which are left out. Route resistors from the layout are put in series
# with the nets they name.
#   tclsh layout/reduce.tcl EXTRACTED OUT [ROUTES]

namespace eval reduce {
    variable mosmodels {sg13_lv_nmos sg13_lv_pmos}
}

# SPICE number with an optional scale suffix
proc reduce::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {return [expr {double($mantissa)}]}
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

# Logical lines with continuations joined
proc reduce::lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $out]} {error "continuation before any line"}
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# One MOS line as a dict, or an error for a line that does not parse
proc reduce::mosline {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {error "short device line: $line"}
    lassign $words name d g s b model
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} [string tolower $word] -> key value]} {
            error "bad parameter '$word' in: $line"
        }
        dict set params $key $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {error "no $key in: $line"}
    }
    return [dict create name $name d $d g $g s $s b $b model $model params $params]
}

proc reduce::run {text {routes {}}} {
    variable mosmodels
    set out {}
    set groups [dict create]
    set order {}
    set header ""
    set ports {}
    foreach line [lines $text] {
        set trimmed [string trim $line]
        set first [string tolower [string index $trimmed 0]]
        if {$trimmed eq "" || $first eq "*"} {
            lappend out [list text $line]
            continue
        }
        set word [string tolower [lindex [regexp -all -inline {\S+} $trimmed] 0]]
        if {$word eq ".subckt"} {
            set ports [lrange [regexp -all -inline {\S+} $trimmed] 2 end]
            lappend out [list text $line]
            continue
        }
        if {$word eq ".ends"} {
            lappend out [list ends $line]
            continue
        }
        if {$first eq "x"} {
            set words [regexp -all -inline {\S+} $trimmed]
            if {[lindex $words 5] in $mosmodels} {
                set dev [mosline $trimmed]
                set p [dict get $dev params]
                set d [dict get $dev d]
                set s [dict get $dev s]
                set swap [expr {[string compare $d $s] > 0}]
                if {$swap} {lassign [list $s $d] d s}
                set w [number [dict get $p w]]
                set key [list [dict get $dev model] $d [dict get $dev g] $s [dict get $dev b] \
                             [dict get $p l] [format %.4g $w]]
                set area {}
                foreach k {ad as pd ps} {
                    lappend area [expr {[dict exists $p $k] ? [number [dict get $p $k]] : 0.0}]
                }
                if {$swap} {set area [list [lindex $area 1] [lindex $area 0] [lindex $area 3] [lindex $area 2]]}
                if {![dict exists $groups $key]} {
                    dict set groups $key [dict create name [dict get $dev name] ng 0 w 0.0 \
                        ad 0.0 as 0.0 pd 0.0 ps 0.0 extra [dict remove $p w l ad as pd ps nf ng]]
                    lappend order $key
                    lappend out [list mos $key]
                }
                set count [expr {[dict exists $p ng] ? int([number [dict get $p ng]]) : 1}]
                dict with groups $key {
                    incr ng $count
                    set w [expr {$w + [reduce::number [dict get $p w]]}]
                    foreach k {ad as pd ps} v $area {set $k [expr {[set $k] + $v}]}
                }
                continue
            }
            if {[llength $words] < 4} {error "short instance line: $line"}
            lappend out [list text $line]
            continue
        }
        if {$first in {c r}} {
            set words [regexp -all -inline {\S+} $trimmed]
            if {[llength $words] < 4} {error "short element line: $line"}
            number [lindex $words 3]
            lappend out [list text $line]
            continue
        }
        error "unparsed line: $line"
    }
    if {$ports eq ""} {error "no .subckt line"}

    # route resistors: on a port every element moves inside and the port
    # keeps its name; on an inner net only the devices named move
    set rename [dict create]
    set split {}
    set added {}
    foreach route $routes {
        lassign $route net ohms why devices
        if {$devices eq ""} {
            if {$net ni $ports} {error "route on $net, which is no port"}
            dict set rename $net ${net}_route
        } else {
            lappend split $net $devices
        }
        lappend added "Rroute_$net $net ${net}_route [format %.4g $ohms]"
    }

    set result {}
    foreach item $out {
        lassign $item kind body
        switch $kind {
            text {
                if {[dict size $rename] && ![string match .* [string trim $body]] && ![string match \\** [string trim $body]]} {
                    set words [regexp -all -inline {\S+} $body]
                    set n [expr {[string match -nocase x* [lindex $words 0]] ? [llength $words] - 2 : 3}]
                    for {set i 1} {$i <= $n && $i < [llength $words]} {incr i} {
                        set node [lindex $words $i]
                        if {[dict exists $rename $node]} {lset words $i [dict get $rename $node]}
                    }
                    set body [join $words " "]
                }
                lappend result $body
            }
            mos {
                set g [dict get $groups $body]
                lassign $body model d gate s b l
                set nodes {}
                foreach node [list $d $gate $s $b] {
                    if {[dict exists $rename $node]} {set node [dict get $rename $node]}
                    foreach {net devices} $split {
                        if {$node eq $net && [list $model $l] in $devices} {set node ${net}_route}
                    }
                    lappend nodes $node
                }
                # A dummy with all four terminals on one net carries no
                # current and its capacitances join that net to itself,
                # so it is left out and named in a comment.
                if {[llength [lsort -unique $nodes]] == 1} {
                    lappend result [format "* %s ng=%d: dummy, every terminal on %s, left out" \
                        [dict get $g name] [dict get $g ng] [lindex $nodes 0]]
                    continue
                }
                set line [format "%s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                    [dict get $g name] [join $nodes " "] $model [dict get $g w] $l [dict get $g ng] \
                    [dict get $g ad] [dict get $g as] [dict get $g pd] [dict get $g ps]]
                dict for {k v} [dict get $g extra] {append line " $k=$v"}
                lappend result $line
            }
            ends {
                lappend result {*}$added
                lappend result $body
            }
        }
    }
    return [join $result \n]\n
}

proc reduce::routes {file} {
    set out {}
    set f [open $file]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[llength $line] ni {3 4} || ![string is double -strict [lindex $line 1]]} {
            error "bad route line: $line"
        }
        lappend out $line
    }
    close $f
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "reduce.tcl"} {
    lassign $argv input output routefile
    set f [open $input]
    set text [read $f]
    close $f
    set routes [expr {$routefile eq "" ? {} : [reduce::routes $routefile]}]
    set result [reduce::run $text $routes]
    set f [open $output w]
    puts -nonewline $f "* generated by layout/reduce.tcl from [file tail $input], do not edit\n$result"
    close $f
}
