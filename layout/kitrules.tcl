# ============================================================================
# kitrules.tcl  LU.b and wide-metal spacing on a flat CIF dump
# ============================================================================
# Reads the flat CIF that layout/cifdump.tcl writes and prints the count of
# violations of each rule. Every CIF box is taken as one line, which is how
# Magic writes its maximal horizontal strips.
#   tclsh layout/kitrules.tcl FLAT.cif

namespace eval kitrules {
    # layer, wide above, run above, space
    variable wide {
        MET1 0.3  1.0  0.22
        MET1 10.0 10.0 0.6
        MET2 0.39 1.0  0.24
        MET2 10.0 10.0 0.6
        MET3 0.39 1.0  0.24
        MET3 10.0 10.0 0.6
        MET4 0.39 1.0  0.24
        MET4 10.0 10.0 0.6
        MET5 0.39 1.0  0.24
        MET5 10.0 10.0 0.6
        MET7 5.0  50.0 5.0
    }
    variable reach 20.0     ;# LU.b, um from a substrate tie
    variable grid  0.5      ;# raster pitch for LU.b, um
}

# Boxes of every layer as a dict layer -> list of {x0 y0 x1 y1} in um
proc kitrules::readcif {text} {
    set boxes [dict create]
    set layer ""
    set scale ""
    set text [regsub -all {\([^)]*\)} $text ""]
    foreach command [split $text ";"] {
        set command [string trim $command]
        if {$command eq ""} continue
        set words [regexp -all -inline {\S+} $command]
        switch -regexp -- [lindex $words 0] {
            {^DS$} {
                if {[llength $words] != 4} {error "bad DS: $command"}
                set scale [expr {double([lindex $words 2]) / [lindex $words 3] / 100.0}]
            }
            {^L$} {
                if {[llength $words] != 2} {error "bad layer: $command"}
                set layer [lindex $words 1]
            }
            {^B$} {
                if {$layer eq "" || $scale eq ""} {error "box before DS and L: $command"}
                if {[llength $words] != 5} {error "bad box: $command"}
                foreach word [lrange $words 1 4] {
                    if {![string is integer -strict $word]} {error "bad box: $command"}
                }
                lassign [lrange $words 1 4] length width cx cy
                dict lappend boxes $layer [list \
                    [expr {($cx - $length / 2.0) * $scale}] [expr {($cy - $width / 2.0) * $scale}] \
                    [expr {($cx + $length / 2.0) * $scale}] [expr {($cy + $width / 2.0) * $scale}]]
            }
            {^(DF|E|End|9|94)$} {}
            {^C$} {
                # the closing call of the one flat symbol, unmoved
                if {[llength $words] != 2} {error "CIF is not flat: $command"}
            }
            {^[PWR]$} {error "only boxes are read: $command"}
            default {error "unparsed CIF command: $command"}
        }
    }
    if {$scale eq ""} {error "no DS in the CIF"}
    return $boxes
}

proc kitrules::layer {boxes name} {
    expr {[dict exists $boxes $name] ? [dict get $boxes $name] : {}}
}

# ---------------------------------------------------------------- LU.b
# Rasterise diffusion, p implant and n-well, take N+ outside the well and
# p+ ties outside it, and find the distance to the nearest tie by a
# two-pass chamfer transform. The transform never reads short, so it
# errs on the side of a violation.
proc kitrules::lub {boxes} {
    variable reach
    variable grid
    set diff [layer $boxes DIFF]
    if {![llength $diff]} {return 0}
    lassign [lindex $diff 0] x0 y0 x1 y1
    foreach b $diff {
        lassign $b a c e f
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $c)}]
        set x1 [expr {max($x1, $e)}]; set y1 [expr {max($y1, $f)}]
    }
    set x0 [expr {$x0 - $reach}]; set y0 [expr {$y0 - $reach}]
    set nx [expr {int(ceil(($x1 + $reach - $x0) / $grid))}]
    set ny [expr {int(ceil(($y1 + $reach - $y0) / $grid))}]
    foreach name {DIFF PSD NWELL} {
        set map($name) [lrepeat [expr {$nx * $ny}] 0]
        foreach b [layer $boxes $name] {
            lassign $b a c e f
            set i0 [expr {max(0, int(floor(($a - $x0) / $grid)))}]
            set i1 [expr {min($nx - 1, int(ceil(($e - $x0) / $grid)) - 1)}]
            set j0 [expr {max(0, int(floor(($c - $y0) / $grid)))}]
            set j1 [expr {min($ny - 1, int(ceil(($f - $y0) / $grid)) - 1)}]
            for {set j $j0} {$j <= $j1} {incr j} {
                for {set i $i0} {$i <= $i1} {incr i} {lset map($name) [expr {$i + $j * $nx}] 1}
            }
        }
    }
    set far 1e9
    set dist {}
    set nplus {}
    foreach d $map(DIFF) p $map(PSD) w $map(NWELL) {
        lappend dist [expr {$d && $p && !$w ? 0.0 : $far}]
        lappend nplus [expr {$d && !$p && !$w}]
    }
    set diag [expr {sqrt(2.0)}]
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set k [expr {$i + $j * $nx}]
            set v [lindex $dist $k]
            if {$i > 0} {set v [expr {min($v, [lindex $dist [expr {$k - 1}]] + 1.0)}]}
            if {$j > 0} {
                set v [expr {min($v, [lindex $dist [expr {$k - $nx}]] + 1.0)}]
                if {$i > 0} {set v [expr {min($v, [lindex $dist [expr {$k - $nx - 1}]] + $diag)}]}
                if {$i < $nx - 1} {set v [expr {min($v, [lindex $dist [expr {$k - $nx + 1}]] + $diag)}]}
            }
            lset dist $k $v
        }
    }
    for {set j [expr {$ny - 1}]} {$j >= 0} {incr j -1} {
        for {set i [expr {$nx - 1}]} {$i >= 0} {incr i -1} {
            set k [expr {$i + $j * $nx}]
            set v [lindex $dist $k]
            if {$i < $nx - 1} {set v [expr {min($v, [lindex $dist [expr {$k + 1}]] + 1.0)}]}
            if {$j < $ny - 1} {
                set v [expr {min($v, [lindex $dist [expr {$k + $nx}]] + 1.0)}]
                if {$i < $nx - 1} {set v [expr {min($v, [lindex $dist [expr {$k + $nx + 1}]] + $diag)}]}
                if {$i > 0} {set v [expr {min($v, [lindex $dist [expr {$k + $nx - 1}]] + $diag)}]}
            }
            lset dist $k $v
        }
    }

    # count connected N+ areas that hold a cell beyond reach
    set limit [expr {$reach / $grid}]
    set seen [lrepeat [expr {$nx * $ny}] 0]
    set count 0
    for {set k 0} {$k < $nx * $ny} {incr k} {
        if {![lindex $nplus $k] || [lindex $seen $k] || [lindex $dist $k] <= $limit} continue
        incr count
        set stack [list $k]
        lset seen $k 1
        while {[llength $stack]} {
            set c [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set i [expr {$c % $nx}]
            set j [expr {$c / $nx}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
                set n [expr {$a + $b * $nx}]
                if {[lindex $seen $n] || ![lindex $nplus $n] || [lindex $dist $n] <= $limit} continue
                lset seen $n 1
                lappend stack $n
            }
        }
    }
    return $count
}

# ---------------------------------------------------------------- wide metal
# Pairs of boxes on one layer where one is wider than the bound, the two
# face each other over a run longer than the bound and stand closer than
# the space. Boxes that touch are one shape and are skipped.
proc kitrules::widespace {boxes} {
    variable wide
    set count 0
    foreach {name width run space} $wide {
        set list [layer $boxes $name]
        set bin 10.0
        array unset bins
        set n 0
        foreach b $list {
            lassign $b a c e f
            for {set i [expr {int(floor(($a - $space) / $bin))}]} {$i <= int(floor(($e + $space) / $bin))} {incr i} {
                for {set j [expr {int(floor(($c - $space) / $bin))}]} {$j <= int(floor(($f + $space) / $bin))} {incr j} {
                    lappend bins($i,$j) $n
                }
            }
            incr n
        }
        set pairs [dict create]
        foreach key [array names bins] {
            set members $bins($key)
            foreach p $members {
                lassign [lindex $list $p] a c e f
                if {min($e - $a, $f - $c) <= $width} continue
                foreach q $members {
                    if {$q == $p} continue
                    lassign [lindex $list $q] g h k l
                    set gapx [expr {max($g - $e, $a - $k, 0.0)}]
                    set gapy [expr {max($h - $f, $c - $l, 0.0)}]
                    if {$gapx > 0 && $gapy > 0} continue
                    if {$gapx == 0 && $gapy == 0} continue
                    if {$gapx > 0} {
                        set gap $gapx
                        set along [expr {min($f, $l) - max($c, $h)}]
                    } else {
                        set gap $gapy
                        set along [expr {min($e, $k) - max($a, $g)}]
                    }
                    if {$gap < $space - 1e-6 && $along > $run} {
                        dict set pairs [list $name $space [expr {min($p, $q)}] [expr {max($p, $q)}]] 1
                    }
                }
            }
        }
        incr count [dict size $pairs]
    }
    return $count
}

proc kitrules::check {text} {
    set boxes [readcif $text]
    return [list [lub $boxes] [widespace $boxes]]
}

if {[info exists argv0] && [file tail $argv0] eq "kitrules.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/kitrules.tcl FLAT.cif"
        exit 2
    }
    set f [open [lindex $argv 0]]
    set text [read $f]
    close $f
    lassign [kitrules::check $text] lub widespace
    puts "LU.b violations: $lub"
    puts "wide-metal spacing violations: $widespace"
    exit [expr {$lub + $widespace > 0}]
}
