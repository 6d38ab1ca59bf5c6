# ============================================================================
# reduce.tcl  merge the extracted fingers and add route resistors
# ============================================================================
# Magic extracts every finger as its own MOS. Lines with the same model,
# nets, l, w, ng and other parameters become one card with m set to the
# count, which the kit's wrapper passes to the model as mult, so the card
# is exactly the sum of its fingers. Junction areas and perimeters are
# summed and divided by the count. Devices with every terminal on one net
# (dummies) are left out, and every other element is kept as written.
#
# Route file, one route a line, each line a Tcl list:
#   NET OHMS {WHY}                    trunk: NET must be a port; every
#                                     element on it moves to NET_route,
#                                     joined to the pin through OHMS
#   NET OHMS {WHY} SELECTOR ...       branch: every element matching any
#                                     selector moves its NET terminals to
#                                     NET_branchK, joined through OHMS to
#                                     NET_route (trunk) or NET
# A selector is a list of key=value words, all of which must hold:
#   model=NAME        the element's model (sg13_lv_pmos, cap_cmim, rppd)
#   PARAM=VALUE       a parameter as written in the output (l=0.35u);
#                     numbers compare by value
#   TERMINAL=NET      the net on a terminal, named as in Magic's netlist.
#                     A MOS has d g s b, where d is the first net of the
#                     two in sort order. Other subcircuits and plain R and
#                     C have t1 t2 t3 in the order written (a MIM's top
#                     plate is t1).
# An element matches only if it has a terminal on NET. An unparsed line,
# a selector that matches nothing and an element in two branches of one
# net are errors.
#   tclsh layout/reduce.tcl [-fingers] EXTRACTED OUT [ROUTES]
# -fingers keeps every finger and only adds the routes (reference runs).

namespace eval reduce {
    variable mosmodels {sg13_lv_nmos sg13_lv_pmos}

    # kit wrapper defaults, used where a finger is written with as=0
    variable z1   0.34e-6
    variable z2   0.38e-6
    variable wmin 0.15e-6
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

proc reduce::words {line} {regexp -all -inline {\S+} $line}

# ---------------------------------------------------------------- parsing
# One element as a dict: name, nodes, terminal names, model, parameters
# and the words after the nodes as written.
proc reduce::element {line} {
    variable mosmodels
    set words [words $line]
    set name [lindex $words 0]
    set first [string tolower [string index $name 0]]
    if {$first in {c r}} {
        if {[llength $words] < 4} {error "short element line: $line"}
        number [lindex $words 3]
        return [dict create name $name nodes [lrange $words 1 2] terms {t1 t2} \
                    model "" params {} tail [lrange $words 3 end]]
    }
    set k [lsearch -glob [lrange $words 1 end] *=*]
    set k [expr {$k < 0 ? [llength $words] : $k + 1}]
    if {$k < 3} {error "short instance line: $line"}
    set model [lindex $words $k-1]
    set params [dict create]
    foreach word [lrange $words $k end] {
        if {![regexp {^([a-z_][a-z0-9_]*)=(\S+)$} [string tolower $word] -> key value]} {
            error "bad parameter '$word' in: $line"
        }
        dict set params $key $value
    }
    set nodes [lrange $words 1 $k-2]
    if {$model in $mosmodels} {
        if {[llength $nodes] != 4} {error "MOS without four nets: $line"}
        foreach key {w l} {
            if {![dict exists $params $key]} {error "no $key in: $line"}
        }
        set terms {d g s b}
    } else {
        set terms {}
        for {set i 1} {$i <= [llength $nodes]} {incr i} {lappend terms t$i}
    }
    return [dict create name $name nodes $nodes terms $terms model $model \
                params $params tail [lrange $words $k-1 end]]
}

# Junction geometry of one finger line as the kit's wrapper sees it: with
# as=0 it computes all four from w and ng and ignores what is written.
proc reduce::junctions {params} {
    variable z1
    variable z2
    variable wmin
    set given {}
    foreach key {ad as pd ps} {
        lappend given [expr {[dict exists $params $key] ? [number [dict get $params $key]] : 0.0}]
    }
    if {[lindex $given 1] > 1e-50} {return $given}
    set ng [expr {[dict exists $params ng] ? round([number [dict get $params ng]]) : 1}]
    set wf [expr {max([number [dict get $params w]] / $ng, $wmin)}]
    if {$ng % 2} {
        set a [expr {$wf * ($z1 + ($ng - 1) / 2.0 * $z2)}]
        set p [expr {2 * ($wf * (($ng - 1) / 2.0 + 1) + $z1 + ($ng - 1) / 2.0 * $z2)}]
        return [list $a $a $p $p]
    }
    set as [expr {$wf * (2 * $z1 + max(0, ($ng - 2) / 2.0) * $z2)}]
    set ad [expr {$wf * $z2 / 2.0 * $ng}]
    set ps [expr {2 * ($wf * (2 + max($ng - 2, 0) / 2.0) + 2 * $z1 + max($ng - 2, 0) / 2.0 * $z2)}]
    set pd [expr {($wf + $z2) * $ng}]
    return [list $ad $as $pd $ps]
}

# ---------------------------------------------------------------- merging
# Group key, junction geometry with source and drain in key order, and
# the count of one MOS line. A card written by the merge gives the key of
# its fingers.
proc reduce::finger {e} {
    set p [dict get $e params]
    lassign [dict get $e nodes] d g s b
    set area [junctions $p]
    set swap [expr {[string compare $d $s] > 0}]
    if {$swap} {
        lassign [list $s $d] d s
        lassign $area ad as pd ps
        set area [list $as $ad $ps $pd]
    }
    set count [expr {[dict exists $p m] ? round([number [dict get $p m]]) : 1}]
    set shape {}
    foreach key [lsort [dict keys [dict remove $p ad as pd ps m]]] {
        set value [dict get $p $key]
        if {![catch {number $value} v]} {set value [format %.6g $v]}
        if {$key eq "ng" && $value == 1} continue
        lappend shape $key $value
    }
    return [list [list [dict get $e model] $d $g $s $b $shape] $area $count $swap]
}

# Returns a list of items: {text LINE}, {element DICT} or {ends LINE}.
# Merged groups are element dicts whose parameters hold the card.
proc reduce::parse {text merge} {
    variable mosmodels
    set items {}
    set groups [dict create]
    set ports {}
    foreach line [lines $text] {
        set trimmed [string trim $line]
        set first [string tolower [string index $trimmed 0]]
        if {$trimmed eq "" || $first eq "*"} {
            lappend items [list text $line]
            continue
        }
        set word [string tolower [lindex [words $trimmed] 0]]
        if {$word eq ".subckt"} {
            set ports [lrange [words $trimmed] 2 end]
            lappend items [list text $line]
            continue
        }
        if {$word eq ".ends"} {
            lappend items [list ends $line]
            continue
        }
        if {$first ni {x c r}} {error "unparsed line: $line"}
        set e [element $trimmed]
        if {!$merge || [dict get $e model] ni $mosmodels} {
            lappend items [list element $e]
            continue
        }

        # one finger line into its group
        lassign [finger $e] key area count
        if {![dict exists $groups $key]} {
            set card [dict remove [dict get $e params] ad as pd ps m]
            dict set groups $key [dict create name [dict get $e name] nodes [lrange $key 1 4] \
                terms {d g s b} model [dict get $e model] card $card m 0 area {0.0 0.0 0.0 0.0}]
            lappend items [list group $key]
        }
        set total [dict get $groups $key area]
        dict set groups $key area [lmap sum $total value $area {expr {$sum + $count * $value}}]
        dict set groups $key m [expr {[dict get $groups $key m] + $count}]
    }
    if {$ports eq ""} {error "no .subckt line"}

    # groups become elements with the card as the output parameters
    set out {}
    foreach item $items {
        lassign $item kind body
        if {$kind ne "group"} {
            lappend out $item
            continue
        }
        set g [dict get $groups $body]
        set m [dict get $g m]
        set params [dict get $g card]
        dict set params ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
        dict set params m $m
        foreach key {ad as pd ps} value [dict get $g area] {
            dict set params $key [format %.6g [expr {$value / $m}]]
        }
        set tail [list [dict get $g model]]
        foreach key {w l ng m ad as pd ps} {lappend tail $key=[dict get $params $key]}
        dict for {key value} [dict remove $params w l ng m ad as pd ps] {lappend tail $key=$value}
        lappend out [list element [dict create name [dict get $g name] nodes [dict get $g nodes] \
            terms {d g s b} model [dict get $g model] params $params tail $tail]]
    }
    return [list $ports $out]
}

# ---------------------------------------------------------------- routes
# One route line as a dict, or an error naming the line
proc reduce::route {line} {
    if {[catch {llength $line} size] || $size < 3} {error "bad route line: $line"}
    lassign $line net ohms why
    if {![regexp {^[A-Za-z0-9_]+$} $net]
        || ![string is double -strict $ohms] || $ohms < 0.0 || [string trim $why] eq ""} {
        error "bad route line: $line"
    }
    set selectors {}
    foreach selector [lrange $line 3 end] {
        if {[catch {llength $selector} n] || $n == 0} {error "bad route line: $line"}
        set pairs {}
        foreach word $selector {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
                error "bad selector word '$word' in route line: $line"
            }
            lappend pairs [string tolower $key] $value
        }
        lappend selectors $pairs
    }
    return [dict create net $net ohms $ohms why $why selectors $selectors]
}

proc reduce::same {a b} {
    if {[string equal -nocase $a $b]} {return 1}
    if {[catch {number $a} x] || [catch {number $b} y]} {return 0}
    return [expr {abs($x - $y) <= 1e-9 * max(abs($x), abs($y))}]
}

proc reduce::matches {e net selector} {
    variable mosmodels
    set nodes [dict get $e nodes]
    if {$net ni $nodes} {return 0}

    # An unmerged finger (-fingers) keeps Magic's orientation, so its
    # diffusion nets are put in the merge's order before they are compared.
    if {[dict get $e model] in $mosmodels && [string compare [lindex $nodes 0] [lindex $nodes 2]] > 0} {
        set nodes [list [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0] [lindex $nodes 3]]
    }
    foreach {key value} $selector {
        set at [lsearch -exact [dict get $e terms] $key]
        if {$key eq "model"} {
            if {![string equal -nocase [dict get $e model] $value]} {return 0}
        } elseif {$at >= 0} {
            if {[lindex $nodes $at] ne $value} {return 0}
        } elseif {[dict exists $e params $key]} {
            if {![same [dict get $e params $key] $value]} {return 0}
        } else {
            return 0
        }
    }
    return 1
}

# ---------------------------------------------------------------- reduction
proc reduce::run {text {routes {}} {merge 1}} {
    lassign [parse $text $merge] ports items

    set elements {}
    set netnames {}
    foreach item $items {
        lassign $item kind body
        if {$kind eq "element"} {
            lappend elements $body
            lappend netnames {*}[dict get $body nodes]
        }
    }
    set netnames [lsort -unique $netnames]

    # Each element keeps its nets as written for matching, and a list of
    # output nodes that the routes rewrite.
    set nodes [lmap e $elements {dict get $e nodes}]
    set trunks [dict create]
    set branches [dict create]
    set added {}
    set routes [lmap line $routes {route $line}]
    foreach r $routes {
        set net [dict get $r net]
        if {[dict get $r selectors] eq ""} {
            if {$net ni $ports} {error "route on $net, which is no port"}
            if {[dict exists $trunks $net]} {error "two trunk routes on $net"}
            dict set trunks $net ${net}_route
        }
    }
    foreach r $routes {
        set net [dict get $r net]
        if {$net ni $netnames} {error "route on $net, which no element uses"}
        set ohms [format %.4g [dict get $r ohms]]
        if {[dict get $r selectors] eq ""} {
            lappend added "* route $net: [dict get $r why]" "Rroute_$net $net ${net}_route $ohms"
            continue
        }
        dict incr branches $net
        set node ${net}_branch[dict get $branches $net]
        if {$node in $netnames} {error "branch node $node is a net of the netlist"}
        set inside [expr {[dict exists $trunks $net] ? [dict get $trunks $net] : $net}]
        foreach selector [dict get $r selectors] {
            set found 0
            for {set i 0} {$i < [llength $elements]} {incr i} {
                set e [lindex $elements $i]
                if {![matches $e $net $selector]} continue
                incr found
                set moved [lindex $nodes $i]
                foreach j [lsearch -all -exact [dict get $e nodes] $net] {
                    set now [lindex $moved $j]
                    if {[string match ${net}_branch* $now] && $now ne $node} {
                        error "[dict get $e name] is in two branches of $net"
                    }
                    lset moved $j $node
                }
                lset nodes $i $moved
            }
            if {!$found} {error "selector {[join [lmap {k v} $selector {string cat $k = $v}]]} on $net matches nothing"}
        }
        lappend added "* route $net: [dict get $r why]" "Rroute_$node $inside $node $ohms"
    }

    # trunks take every node still on the port
    set nodes [lmap list $nodes {
        lmap node $list {expr {[dict exists $trunks $node] ? [dict get $trunks $node] : $node}}
    }]

    set result {}
    set i 0
    foreach item $items {
        lassign $item kind body
        switch $kind {
            text {lappend result $body}
            ends {
                lappend result {*}$added
                lappend result $body
            }
            element {
                set list [lindex $nodes $i]
                incr i
                # A dummy with all four terminals on one net carries no
                # current and its capacitances join that net to itself,
                # so it is left out and named in a comment.
                if {[dict get $body terms] eq {d g s b} && [llength [lsort -unique $list]] == 1} {
                    set m [expr {[dict exists $body params m] ? [dict get $body params m] : 1}]
                    lappend result [format "* %s m=%s: dummy, every terminal on %s, left out" \
                        [dict get $body name] $m [lindex $list 0]]
                    continue
                }
                lappend result [join [list [dict get $body name] {*}$list {*}[dict get $body tail]] " "]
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
        route $line
        lappend out $line
    }
    close $f
    return $out
}

# ---------------------------------------------------------------- resistance check
# Nets of the list that carry no route resistance in a reduced netlist.
# A port must have no element left on its pin. An inner net must reach
# its elements on two nodes or more, joined by route resistors. A pair
# {NET GATE1 GATE2} asks that the devices on NET with those gates sit on
# different nodes (vtune between the p and n varactors).
# Nodes joined to a net through route resistors
proc reduce::Family {net resistors} {
    set family [list $net]
    for {set pass 0} {$pass < 10} {incr pass} {
        foreach pair $resistors {
            lassign $pair a b
            if {$a in $family && $b ni $family} {lappend family $b}
            if {$b in $family && $a ni $family} {lappend family $a}
        }
    }
    return $family
}

proc reduce::unrouted {text nets} {
    set ports {}
    set elements {}
    set resistors {}
    foreach line [lines $text] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string match {[*+]*} $trimmed]} continue
        set word [string tolower [lindex [words $trimmed] 0]]
        if {$word eq ".subckt"} {set ports [lrange [words $trimmed] 2 end]; continue}
        if {[string match .* $word]} continue
        set e [element $trimmed]
        if {[string match -nocase rroute_* [dict get $e name]]} {
            lappend resistors [dict get $e nodes]
        } else {
            lappend elements $e
        }
    }

    set missing {}
    foreach entry $nets {
        lassign $entry net gate1 gate2
        set family [Family $net $resistors]
        set gates [dict create]
        foreach gate [list $gate1 $gate2] {
            if {$gate ne ""} {dict set gates $gate [Family $gate $resistors]}
        }
        set used {}
        set ongate [dict create]
        set pinned 0
        foreach e $elements {
            if {[string match -nocase {[cr]*} [dict get $e name]] && [dict get $e model] eq ""} continue
            foreach node [dict get $e nodes] term [dict get $e terms] {
                if {$node ni $family} continue
                lappend used $node
                if {$node eq $net && $net in $ports} {set pinned 1}
                if {$term in {d s b} && [dict exists $e params w]} {
                    set gate [lindex [dict get $e nodes] 1]
                    dict for {name members} $gates {
                        if {$gate in $members} {dict lappend ongate $name $node}
                    }
                }
            }
        }
        set used [lsort -unique $used]
        if {![llength $used]} {
            lappend missing "$net (no element)"
        } elseif {$pinned} {
            lappend missing "$net (elements on the pin)"
        } elseif {$net ni $ports && [llength $used] < 2} {
            lappend missing "$net (one node)"
        } elseif {$gate1 ne ""} {
            if {![dict exists $ongate $gate1] || ![dict exists $ongate $gate2]} {
                lappend missing "$net (no device with gate $gate1 or $gate2)"
            } else {
                set shared [lmap node [lsort -unique [dict get $ongate $gate1]] {
                    if {$node ni [dict get $ongate $gate2]} continue
                    set node
                }]
                if {[llength $shared]} {lappend missing "$net (devices on $gate1 and $gate2 share [join $shared])"}
            }
        }
    }
    return $missing
}

if {[info exists argv0] && [file tail $argv0] eq "reduce.tcl"} {
    set merge 1
    if {[lindex $argv 0] eq "-fingers"} {
        set merge 0
        set argv [lrange $argv 1 end]
    }
    lassign $argv input output routefile
    set f [open $input]
    set text [read $f]
    close $f
    set routes [expr {$routefile eq "" ? {} : [reduce::routes $routefile]}]
    set result [reduce::run $text $routes $merge]
    set f [open $output w]
    puts -nonewline $f "* generated by layout/reduce.tcl from [file tail $input], do not edit\n$result"
    close $f
}
