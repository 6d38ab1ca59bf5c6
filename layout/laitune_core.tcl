# ============================================================================
# laitune_core.tcl  Magic script that draws the VCO core
# ============================================================================
# Run from build/layout with the kit's magicrc, for example
#   magic -dnull -noconsole -rcfile $MAGICRC ../../layout/laitune_core.tcl

set ip [file normalize [file join [file dirname [info script]] .. ip]]
if {[info exists env(LAITUNE_IP)]} {set ip [file normalize $env(LAITUNE_IP)]}

# ---------------------------------------------------------------- sizes
# Device sizes are read from the schematic so that the drawing follows a
# re-sizing in ip/. Each entry is file, instance.
proc ipdev {file inst} {
    global ip
    set f [open [file join $ip $file]]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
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

proc finger {file inst} {
    set size [ipdev $file $inst]
    set ng [dict get $size ng]
    return [list [expr {[dict get $size w] / $ng}] [dict get $size l] $ng]
}

foreach {key file inst} {
    mn   laitune_gm.spice          xmn_p
    mp   laitune_gm.spice          xmp_p
    mo   laitune_tail.spice        xmo
    md   laitune_tail.spice        xmd
    mc   laitune_tail.spice        xmc
    mf   laitune_tail.spice        xmf
    ms   laitune_tail.spice        xms
    son  laitune_tail.spice        xson
    soff laitune_tail.spice        xsoff
    ti1p laitune_tail.spice        xi1p
    ti1n laitune_tail.spice        xi1n
    ti2p laitune_tail.spice        xi2p
    ti2n laitune_tail.spice        xi2n
    vs   laitune_varactor.spice    xvs_p
    vl   laitune_varactor.spice    xvl_p
    bi1p laitune_band_switch.spice xi1p
    bi1n laitune_band_switch.spice xi1n
    bi2p laitune_band_switch.spice xi2p
    bi2n laitune_band_switch.spice xi2n
    sw   laitune_band_switch.spice xsw
    cc   laitune_varactor.spice    xcc_p1
    cm   laitune_band_switch.spice xcm_p
    ch   laitune_tail.spice        xch1
    mb   laitune_tail.spice        xmb
    pb   laitune_tail.spice        xpb
    pd   laitune_tail.spice        xpd
    mi   laitune_tail.spice        xmi
    st   laitune_tail.spice        xst
    rt   laitune_tail.spice        xrt
    rdt  laitune_band_switch.spice xrd_t
    rdb  laitune_band_switch.spice xrd_b
    rv   laitune_varactor.spice    xrb_p
    rb   laitune_band_switch.spice xrb_p
} {
    set size($key) [finger $file $inst]
}

# Split counts must divide the schematic's fingers exactly
proc divide {key parts} {
    global size
    lassign $size($key) w l ng
    if {$ng % $parts} {error "$key: $ng fingers do not split into $parts"}
    return [list $w $l [expr {$ng / $parts}]]
}

# ---------------------------------------------------------------- geometry
set track   0.8     ;# drop pitch, m3 drops are 0.4 wide
set corridor 14.0   ;# centre corridor for the m5 spines
set spinewidth 1.6  ;# m5 spines of the supplies, tail and mirror gate
set tankw   10.0    ;# TopMetal2 tank line width
set tm1bus  5.0     ;# TopMetal1 tank bus width

proc fmt {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc bbox {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

# ---------------------------------------------------------------- route ledger
# Typical sheet resistance (ohm per square) and resistance per cut from
# the kit's extraction file
array set sheet {m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018 m7 0.011}
array set cutohms {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}

# Cut arrays as the kit's cifoutput writes them (squares-grid border,
# size and space in um). Via1 to Via4 areas that hold a 1.42 um square
# take the wider space of the large-array rule.
array set cutrule {
    via1 {0.005 0.19 0.22} via2 {0.005 0.19 0.22} via3 {0.005 0.19 0.22}
    via4 {0.005 0.19 0.22} via5 {0.1 0.42 0.42} via6 {0.5 0.9 1.06}
}

proc cuts {layer x1 y1 x2 y2} {
    global cutrule
    lassign $cutrule($layer) border size space
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    if {$layer in {via1 via2 via3 via4} && min($dx, $dy) >= 1.42} {set space 0.29}
    set pitch [expr {$size + $space}]
    set nx [expr {int(floor(($dx - 2 * $border + $space) / $pitch + 1e-6))}]
    set ny [expr {int(floor(($dy - 2 * $border + $space) / $pitch + 1e-6))}]
    return [expr {max($nx, 0) * max($ny, 0)}]
}

proc viaohms {layer x1 y1 x2 y2} {
    global cutohms
    set n [cuts $layer $x1 $y1 $x2 $y2]
    if {$n == 0} {error "$layer at $x1 $y1 $x2 $y2 holds no cut"}
    return [expr {$cutohms($layer) / $n}]
}

proc wireohms {layer length width} {
    global sheet
    return [expr {$sheet($layer) * abs($length) / $width}]
}

proc parallel {args} {
    set g 0.0
    foreach r $args {set g [expr {$g + 1.0 / $r}]}
    return [expr {1.0 / $g}]
}

# Route lines for the routes file: net, ohms, reason, selectors
set routes {}
proc route {net ohms why args} {
    global routes
    lappend routes [list $net [format %.4g $ohms] $why {*}$args]
}

# Place a generator cell with its lower-left corner at x y
proc place {gen name x y params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    move to [fmt $x]um [fmt $y]um
    select clear
    return [bbox $name]
}

# ---------------------------------------------------------------- devices
# A MOS instance is a dict with its name, type, finger size, nets and an
# extension of its m2 straps to the right, which gives small devices room
# for their drops.
proc mos {name type finger nets args} {
    lassign $finger w l nf
    set d [dict create name $name type $type w $w l $l nf $nf \
               d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] \
               b [lindex $nets 3] ext 0.0 dummy 0 shared 0 inset 0.0]
    foreach {key value} $args {dict set d $key $value}
    return $d
}

# A finger too short for two bands takes its drain strap to the left
proc leftext {d} {expr {[dict get $d w] < 1.6 ? [dict get $d ext] : 0.0}}

proc pitch {d} {expr {[dict get $d l] + 0.38}}
proc devwidth {d} {expr {[dict get $d nf] * [pitch $d] + 1.94}}

# Draw one MOS at lower-left x, top edge ytop; gate side top or bot
proc drawmos {d x ytop gside} {
    global placed
    foreach key {name type w l nf} {set $key [dict get $d $key]}
    set params [list w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100]
    # Gate contacts on both ends: with one end open the kit's deck finds
    # the implant too close to the open gate end (pSD.i, pSD.j). The ring
    # is tied on its left side through the band that shares its net.
    lappend params topc 1 botc 1
    if {$w >= 1.6} {lappend params viagl 100}
    set tie [expr {[dict get $d b] eq [dict get $d s] ? "s" : ([dict get $d b] eq [dict get $d d] ? "d" : "")}]
    set gen [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    place $gen $name $x 0 $params
    lassign [bbox $name] x1 y1 x2 y2
    set h [expr {$y2 - $y1}]
    select cell $name
    move to [fmt $x]um [fmt [expr {$ytop - $h}]]um
    select clear
    lassign [bbox $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set p [pitch $d]
    set half [expr {$nf * $p / 2.0}]
    set ext [dict get $d ext]

    # source and drain bands on m2 over own vias
    set hb [expr {min(1.2, ($w - 0.8) / 2.0)}]
    if {[dict get $d shared]} {
        # source and drain on one net share a centre band, which keeps the
        # m2 of the varactor bank 0.8 um clear of the gate rows
        set dband [list [expr {$cy - 0.2}] [expr {$cy + 0.2}]]
        set sband $dband
    } elseif {$hb >= 0.4} {
        set edge [expr {$w / 2.0 - 0.25 - [dict get $d inset]}]
        set dband [list [expr {$cy - $edge}] [expr {$cy - $edge + $hb}]]
        set sband [list [expr {$cy + $edge - $hb}] [expr {$cy + $edge}]]
    } else {
        set dband [list [expr {$cy - $w / 2.0 + 0.23}] [expr {$cy + $w / 2.0 - 0.23}]]
        set sband $dband
    }
    set columns [dict create d 0.0 s 0.0]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$cx + ($k - $nf / 2.0) * $p}]
        set band [expr {$k % 2 ? $sband : $dband}]
        rect via1 [expr {$xk - 0.1}] [lindex $band 0] [expr {$xk + 0.1}] [lindex $band 1]
        dict set columns [expr {$k % 2 ? "s" : "d"}] [expr {[dict get $columns [expr {$k % 2 ? "s" : "d"}]] \
            + 1.0 / [viaohms via1 [expr {$xk - 0.1}] [lindex $band 0] [expr {$xk + 0.1}] [lindex $band 1]]}]
    }
    set xa [expr {$cx - $half - 0.1}]
    set xb [expr {$cx + $half + 0.1 + $ext}]
    if {[dict get $d shared]} {
        set xd [expr {$tie ne "" ? $x1 + 0.3 : $xa}]
        rect m2 $xd [lindex $dband 0] $xb [lindex $dband 1]
        set dx [list $xa $xb]
        set sx $dx
    } elseif {$hb >= 0.4} {
        set xd [expr {$tie eq "d" ? $x1 + 0.3 : $xa}]
        set xs [expr {$tie eq "s" ? $x1 + 0.3 : $xa + $p}]
        rect m2 $xd [lindex $dband 0] $xb [lindex $dband 1]
        rect m2 $xs [lindex $sband 0] $xb [lindex $sband 1]
        set dx [list $xa $xb]
        set sx [list [expr {$xa + $p}] $xb]
    } else {
        # narrow device: drain leaves to the left, source to the right
        rect m2 [expr {$xa - $ext}] [lindex $dband 0] [expr {$xa + 0.2}] [lindex $dband 1]
        rect m2 [expr {$xa + $p}] [lindex $sband 0] $xb [lindex $sband 1]
        set dx [list [expr {$xa - $ext}] [expr {$xa + 0.2}]]
        set sx [list [expr {$xa + $p}] $xb]
    }

    # gate rows
    set gtop [expr {$cy + $w / 2.0 + 0.22}]
    set gbot [expr {$cy - $w / 2.0 - 0.22}]
    set gx [list [expr {$cx - $half}] [expr {$cx + $half + $ext}]]
    rect m2 {*}[list [lindex $gx 0]] [expr {$gtop - 0.2}] [lindex $gx 1] [expr {$gtop + 0.2}]
    rect m2 {*}[list [lindex $gx 0]] [expr {$gbot - 0.2}] [lindex $gx 1] [expr {$gbot + 0.2}]
    set gy [expr {$gside eq "top" ? $gtop : $gbot}]

    # dummies: every terminal on one strap
    if {[dict get $d dummy]} {
        rect m2 $xa [expr {$gbot - 0.2}] [expr {$xa + $p + 0.2}] [expr {$gtop + 0.2}]
    }

    set terms [dict create \
        d [list [expr {([lindex $dband 0] + [lindex $dband 1]) / 2.0}] {*}$dx] \
        s [list [expr {([lindex $sband 0] + [lindex $sband 1]) / 2.0}] {*}$sx] \
        g [list $gy {*}$gx]]
    dict set d terms $terms
    dict set d columns $columns
    dict set d box [list $x1 $y1 $x2 $y2]
    lappend placed $d
    return [expr {$x2 - $x1}]
}

# ---------------------------------------------------------------- channels
# A channel is a stack of horizontal buses, top to bottom. Each bus is
# net, layer (m4 or m6) and width. Buses span the centre column.
proc channel {ytop buses {x0 {}} {x1 {}}} {
    global bus xc0 xc1
    if {$x0 eq ""} {set x0 $xc0; set x1 $xc1}
    set y [expr {$ytop - 0.8}]
    foreach {net layer width} $buses {
        if {$net eq "space"} {
            set y [expr {$y - $width}]
            continue
        }
        set yc [expr {$y - $width / 2.0}]
        rect $layer $x0 [expr {$yc - $width / 2.0}] $x1 [expr {$yc + $width / 2.0}]
        lappend bus($net) [list $yc $layer $width]
        set y [expr {$y - $width - ($layer eq "m6" ? 2.0 : 0.8)}]
    }
    return $y
}

# The bus of a net in a channel between ylo and yhi
proc findbus {net ylo yhi} {
    global bus
    if {![info exists bus($net)]} {return {}}
    foreach b $bus($net) {
        if {[lindex $b 0] > $ylo && [lindex $b 0] < $yhi} {return $b}
    }
    return {}
}

# m3 drop from a terminal row at yt to a bus at yb
proc reach {x yt b} {
    lassign $b yb layer width
    rect m3 [expr {$x - 0.2}] [expr {min($yt, $yb) - 0.2}] [expr {$x + 0.2}] [expr {max($yt, $yb) + 0.2}]
    square via2 $x $yt 0.2
    square via3 $x $yb 0.2
    set r [expr {[wireohms m3 [expr {$yt - $yb}] 0.4] + 2 * [viaohms via2 0 0 0.4 0.4]}]
    if {$layer eq "m6"} {
        square via4 $x $yb 0.2
        square via5 $x $yb 0.4
        set r [expr {$r + [viaohms via4 0 0 0.4 0.4] + [viaohms via5 0 0 0.8 0.8]}]
    }
    return $r
}

# Drops for every placed device of a row between two channels
proc wirerow {row yabove ybelow} {
    global track dropg colg
    foreach d $row {
        set terms [dict get $d terms]
        foreach t [dict keys $terms] {
            set net [dict get $d $t]
            if {[dict get $d dummy] && $t ne "d"} continue
            set up [findbus $net [lindex [dict get $d box] 3] $yabove]
            set down [findbus $net $ybelow [lindex [dict get $d box] 1]]
            if {$up ne ""} {
                lappend jobs($d,1) [list $t $up]
            } elseif {$down ne ""} {
                lappend jobs($d,0) [list $t $down]
            } else {
                error "[dict get $d name]: no bus for $t ($net)"
            }
        }
        # odd tracks go up and even tracks go down, so rows that share a
        # channel never put two drops on one track
        foreach dir {1 0} {
            if {![info exists jobs($d,$dir)]} continue
            set list $jobs($d,$dir)
            set xlo 1e9
            set xhi -1e9
            set count {}
            foreach job $list {
                lassign [dict get $terms [lindex $job 0]] yt a b
                set xlo [expr {min($xlo, $a + 0.25)}]
                set xhi [expr {max($xhi, $b - 0.25)}]
                lappend count 0
            }
            set k [expr {int(ceil($xlo / $track))}]
            if {($k % 2) != $dir} {incr k}
            set i 0
            for {} {$k * $track <= $xhi} {incr k 2} {
                set x [expr {$k * $track}]
                for {set j 0} {$j < [llength $list]} {incr j} {
                    set n [expr {($i + $j) % [llength $list]}]
                    set job [lindex $list $n]
                    lassign [dict get $terms [lindex $job 0]] yt a b
                    if {$x >= $a + 0.25 && $x <= $b - 0.25} {
                        set r [reach $x $yt [lindex $job 1]]
                        set key [dict get $d [lindex $job 0]],[lindex $job 1 0],[dict get $d name]
                        if {![info exists dropg($key)]} {set dropg($key) 0.0}
                        set dropg($key) [expr {$dropg($key) + 1.0 / $r}]
                        lset count $n [expr {[lindex $count $n] + 1}]
                        set i [expr {$n + 1}]
                        break
                    }
                }
            }
            foreach job $list c $count {
                set ::dropcount([dict get $d name],[lindex $job 0]) $c
                if {$c == 0} {error "[dict get $d name]: no track for [lindex $job 0]"}
                set t [lindex $job 0]
                if {$t eq "g" || [dict get $d dummy]} continue
                set key [dict get $d $t],[lindex $job 1 0],[dict get $d name]
                if {![info exists colg($key)]} {set colg($key) 0.0}
                set colg($key) [expr {$colg($key) + [dict get $d columns $t]}]
            }
            unset jobs($d,$dir)
        }
    }
}

# Place a row whose halves grow outward from x0 (left) and x1 (right)
proc row {left right x0 x1 ytop ychan} {
    global placed
    set first [llength $placed]
    set x $x0
    foreach d $left {
        set gside [expr {[findbus [dict get $d g] $ytop $ychan] ne "" ? "top" : "bot"}]
        set ll [expr {$x - [dict get $d ext] - [devwidth $d]}]
        drawmos $d $ll $ytop $gside
        set x [expr {$ll - 1.0 - [leftext $d]}]
    }
    set x $x1
    foreach d $right {
        set gside [expr {[findbus [dict get $d g] $ytop $ychan] ne "" ? "top" : "bot"}]
        set x [expr {$x + [leftext $d]}]
        drawmos $d $x $ytop $gside
        set x [expr {$x + [devwidth $d] + [dict get $d ext] + 1.0}]
    }
    set ybot $ytop
    foreach d [lrange $placed $first end] {
        set ybot [expr {min($ybot, [lindex [dict get $d box] 1])}]
    }
    return [list [lrange $placed $first end] $ybot]
}

# m5 spine joining every m4 bus of a net, from ytop down to ybot
# The Via4 array at each bus stays under 1.42 um wide, where the kit's
# wider array spacing would start.
proc spine {net x {ytop {}} {ybot {}} {width 1.2}} {
    global bus
    set ys {}
    foreach b $bus($net) {
        if {[lindex $b 1] eq "m4"} {lappend ys [lrange $b 0 2]}
    }
    set centres [lmap b $ys {lindex $b 0}]
    if {$ytop eq ""} {set ytop [tcl::mathfunc::max {*}$centres]}
    if {$ybot eq ""} {set ybot [tcl::mathfunc::min {*}$centres]}
    set half [expr {$width / 2.0}]
    set cut [expr {min($half - 0.1, 0.7)}]
    rect m5 [expr {$x - $half}] [expr {$ybot - 0.6}] [expr {$x + $half}] [expr {$ytop + 0.6}]
    foreach b $ys {
        lassign $b y layer busw
        if {$y >= $ybot - 0.1 && $y <= $ytop + 0.1} {
            rect via4 [expr {$x - $cut}] [expr {$y - $busw / 2.0 + 0.1}] [expr {$x + $cut}] [expr {$y + $busw / 2.0 - 0.1}]
        }
    }
}

proc pin {net layer x y} {
    box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $net c $layer
    select area label
    port make
    select clear
}

# ============================================================================
# floorplan
# ============================================================================
load laitune_core -silent
set placed {}

set cx      130.0
set xc0     [expr {$cx - 56.0}]
set xc1     [expr {$cx + 56.0}]
set ytop    200.0
set cl      [expr {$cx - $corridor / 2.0 - 0.6}]
set cr      [expr {$cx + $corridor / 2.0 + 0.6}]

# tank lines on TopMetal2, one each side of the centre column
set tankp [list [expr {$xc0 - 1.0 - $tankw}] [expr {$xc0 - 1.0}]]
set tankn [list [expr {$xc1 + 1.0}] [expr {$xc1 + 1.0 + $tankw}]]

# ---------------------------------------------------------------- gm pairs
set mp [divide mp 2]
set mn [divide mn 2]
set pa  [list tank_p tank_n vdd vdd]
set pb  [list tank_n tank_p vdd vdd]
set na  [list tank_p tank_n tail vss]
set nb  [list tank_n tank_p tail vss]
set pdum [list vdd vdd vdd vdd]
set ndum [list vss vss vss vss]
lassign $mp w l nf
set pd [list $w $l 4]
lassign $mn w l nf
set nd [list $w $l 4]

set y $ytop
set c0 $y
set y [channel $y {vdd m4 3.0}]
# The pair's bands sit 0.4 um in from the finger ends, clear of the gate
# rows, which carry the other tank line
lassign [row \
    [list [mos mpb1 p $mp $pb inset 0.4] [mos mpa1 p $mp $pa inset 0.4] [mos mpd1 p $pd $pdum dummy 1]] \
    [list [mos mpb2 p $mp $pb inset 0.4] [mos mpa2 p $mp $pa inset 0.4] [mos mpd2 p $pd $pdum dummy 1]] \
    $cl $cr $y $c0] pmrow ybot
set c1 $ybot
set y [channel [expr {$ybot - 0.4}] [list tank_p m6 $tm1bus tank_n m6 $tm1bus]]
wirerow $pmrow $c0 $y

set ya $c1
lassign [row \
    [list [mos mnb1 n $mn $nb inset 0.4] [mos mna1 n $mn $na inset 0.4] [mos mnd1 n $nd $ndum dummy 1]] \
    [list [mos mnb2 n $mn $nb inset 0.4] [mos mna2 n $mn $na inset 0.4] [mos mnd2 n $nd $ndum dummy 1]] \
    $cl $cr $y $ya] nmrow ybot
set c2 $ybot
set y [channel [expr {$ybot - 0.4}] {tail m4 3.0 vss m4 2.0 gate m4 1.0 ref m4 1.0 bias m4 1.0}]
wirerow $nmrow $ya $y

# ---------------------------------------------------------------- tail mirror
# The output is four rows of two 25-finger halves. One reference finger
# sits at the inner end of a half in every row, alternating sides.
set mo [divide mo 8]
set md [divide md 4]
set out [list tail gate vss vss]
set ref [list ref bias vss vss]
for {set i 1} {$i <= 4} {incr i} {
    set ya $c2
    set refd [mos md$i n $md $ref ext 6.0 inset 0.4]
    set left  [list [mos mo${i}a n $mo $out inset 0.4]]
    set right [list [mos mo${i}b n $mo $out inset 0.4]]
    if {$i % 2} {set left [linsert $left 0 $refd]} else {set right [linsert $right 0 $refd]}
    lassign [row $left $right $cl $cr $y $ya] trow ybot
    set c2 $ybot
    if {$i < 4} {
        set y [channel [expr {$ybot - 0.4}] {vss m4 2.0 tail m4 3.0 gate m4 1.0 ref m4 1.0 bias m4 1.0}]
    } else {
        set y [channel [expr {$ybot - 0.4}] {vss m4 2.0 vdd m4 1.5 tail m4 1.5 gate m4 1.0 ref m4 1.0 bias m4 1.0}]
    }
    wirerow $trow $ya $y
}

# ---------------------------------------------------------------- tail bias and enable
set ya $c2
lassign [row \
    [list [mos mc n $size(mc) {iref sense ref vss} ext 4.0] \
          [mos mf n $size(mf) {vdd iref bias vss} ext 1.0] \
          [mos ms n $size(ms) {bias bias vss vss}]] \
    [list [mos son n $size(son) {bias en_on gate vss} ext 1.0] \
          [mos soff n $size(soff) {gate en_b vss vss} ext 4.0] \
          [mos st n $size(st) {track en_on tail vss} ext 4.0]] \
    $cl $cr $y $ya] lrow ybot
set c6 $ybot
set y [channel [expr {$ybot - 0.4}] {iref m4 1.0 sense m4 1.0 en_on m4 1.0 en_b m4 1.0 track m4 1.0 bias m4 1.0 vss m4 2.0 vdd m4 1.5}]
wirerow $lrow $ya $y

set ya $c6
lassign [row \
    [list [mos ti2p p $size(ti2p) {en_on en_b vdd vdd} ext 4.0] \
          [mos pb p $size(pb) {sense pbias vdd vdd} ext 4.0] \
          [mos pd p $size(pd) {pbias pbias vdd vdd} ext 4.0] \
          [mos mi n $size(mi) {pbias bias vss vss} ext 4.0]] \
    [list [mos ti1n n $size(ti1n) {en_b en vss vss} ext 4.0] \
          [mos ti2n n $size(ti2n) {en_on en_b vss vss} ext 4.0] \
          [mos ti1p p $size(ti1p) {en_b en vdd vdd} ext 4.0] \
          [mos mb n $size(mb) {sense sense track vss} ext 4.0]] \
    $cl $cr $y $ya] lrow ybot
set c7 $ybot
set y [channel [expr {$ybot - 0.4}] {en m4 1.0 pbias m4 1.0 vss m4 2.0 vdd m4 1.5}]
wirerow $lrow $ya $y

# ---------------------------------------------------------------- band switch
set sw [divide sw 2]
set ya $c7
lassign [row \
    [list [mos sw1 n $sw {node_p switch_gate node_n vss}] \
          [mos bi1n n $size(bi1n) {switch_gate band vss vss} ext 4.0] \
          [mos bi1p p $size(bi1p) {switch_gate band vdd vdd} ext 4.0]] \
    [list [mos sw2 n $sw {node_p switch_gate node_n vss}] \
          [mos bi2n n $size(bi2n) {bias_drive switch_gate vss vss} ext 4.0] \
          [mos bi2p p $size(bi2p) {bias_drive switch_gate vdd vdd} ext 4.0]] \
    $cl $cr $y $ya] brow ybot
set c8 $ybot
set y [channel [expr {$ybot - 0.4}] {switch_gate m4 1.0 band m4 1.0 bias_drive m4 1.0 node_bias m4 1.0 node_p m4 2.5 node_n m4 2.5 vss m4 2.0 vdd m4 1.5}]
wirerow $brow $ya $y
set ycentre $y

# ---------------------------------------------------------------- tank vias
# Bottom plate to tank line: m5 under the line, a TopMetal1 island with
# TopVia1 on its inner part and TopVia2 on its outer part. The two vias
# are side by side because Magic cannot stack them.
proc tankvia {xplate xline0 xline1 y0 y1} {
    set dir [expr {$xline0 > $xplate ? 1 : -1}]
    set xfar [expr {$dir > 0 ? $xline1 : $xline0}]
    rect m5 $xplate $y0 $xfar $y1
    set a [expr {$xplate + $dir * 1.0}]
    rect m6 $a $y0 $xfar $y1
    set v0 [expr {$xplate + $dir * 1.5}]
    set v1 [expr {$xplate + $dir * 3.5}]
    rect via5 [expr {min($v0, $v1)}] [expr {$y0 + 0.5}] [expr {max($v0, $v1)}] [expr {$y1 - 0.5}]
    set t0 [expr {$xplate + $dir * 5.0}]
    set t1 [expr {$xfar - $dir * 0.5}]
    rect via6 [expr {min($t0, $t1)}] [expr {$y0 + 0.5}] [expr {max($t0, $t1)}] [expr {$y1 - 0.5}]
    global tankvias
    lappend tankvias [list $xplate $y0 $y1 \
        [viaohms via5 $v0 [expr {$y0 + 0.5}] $v1 [expr {$y1 - 0.5}]] \
        [viaohms via6 $t0 [expr {$y0 + 0.5}] $t1 [expr {$y1 - 0.5}]]]
}

# Resistor guard ring: m2 stub from its right side to a track, then a drop
proc ringtie {xright y up b} {
    global track
    set xs [expr {$xright - 0.46}]
    set k [expr {int(ceil(($xs + 1.0) / $track))}]
    if {$k % 2 != $up} {incr k}
    rect m2 [expr {$xs - 0.15}] [expr {$y - 0.3}] [expr {$k * $track + 0.3}] [expr {$y + 0.3}]
    reach [expr {$k * $track}] $y $b
}

# TopMetal1 plate strap down to an m4 bus at x y
proc platestack {x y0 y width} {
    set half [expr {$width / 2.0 - 0.1}]
    rect m6 [expr {$x - 1.5}] [expr {min($y0, $y - $half - 0.6) - 3.0}] [expr {$x + 1.5}] [expr {max($y0, $y + $half + 0.6)}]
    rect via5 [expr {$x - 1.0}] [expr {$y - $half}] [expr {$x + 1.0}] [expr {$y + $half}]
    rect via4 [expr {$x - 1.0}] [expr {$y - $half}] [expr {$x + 1.0}] [expr {$y + $half}]
    return [list [wireohms m6 [expr {$y0 - $y}] 3.0] [viaohms via5 0 0 2.0 [expr {2 * $half}]] \
                [viaohms via4 0 0 2.0 [expr {2 * $half}]]]
}

# ---------------------------------------------------------------- tank buses to lines
foreach net {tank_p tank_n} line [list $tankp $tankn] far [list [lindex $tankp 0] [lindex $tankn 1]] {
    set b [lindex $bus($net) 0]
    set yb [lindex $b 0]
    set half [expr {[lindex $b 2] / 2.0}]
    set open [expr {$net eq "tank_p" ? $xc1 - 3.0 : $xc0}]
    box values [fmt $open]um [fmt [expr {$yb - $half}]]um [fmt [expr {$open + 3.0}]]um [fmt [expr {$yb + $half}]]um
    erase m6
    rect m6 $far [expr {$yb - $half}] [expr {$net eq "tank_p" ? $xc0 : $xc1}] [expr {$yb + $half}]
    rect via6 [expr {[lindex $line 0] + 0.5}] [expr {$yb - $half + 0.5}] [expr {[lindex $line 1] - 0.5}] [expr {$yb + $half - 0.5}]
}

# ---------------------------------------------------------------- varactor sides
# Each side holds half of both banks, so the differential current turns
# round in the shared vtune bus of each row pair and never crosses the
# core on vtune. The inner column of capacitors faces the tank line beside
# it, the outer column is fed from the far line over the top straps.
# Rows pair a p and an n row around one channel, swapped between the
# sides for a common centroid.
lassign $size(cc) ccw ccl
set vs [divide vs 6]
set vl [divide vl 2]
set ccgap 5.0
set strapw 4.8
set ys1 [list [expr {$ytop + 3.0}] [expr {$ytop + 3.0 + $strapw}]]
set ys2 [list [expr {$ytop + 3.0 + $strapw + 3.0}] [expr {$ytop + 6.0 + 2.0 * $strapw}]]

# m5 spine with a Via4 row at each bus of the net
proc widespine {net x width ytop ybot} {
    global bus
    set half [expr {$width / 2.0}]
    rect m5 [expr {$x - $half}] [expr {$ybot - 0.6}] [expr {$x + $half}] [expr {$ytop + 0.6}]
    set n 0
    foreach b $bus($net) {
        lassign $b y layer
        if {$layer ne "m4" || $y < $ybot - 0.1 || $y > $ytop + 0.1} continue
        rect via4 [expr {$x - $half + 0.2}] [expr {$y - 0.3}] [expr {$x + $half - 0.2}] [expr {$y + 0.3}]
        incr n
    }
    return $n
}

foreach side {p n} far {n p} sign {1 -1} line [list $tankp $tankn] {
    set inner [expr {$sign > 0 ? [lindex $line 0] - 1.0 : [lindex $line 1] + 1.0}]
    place cap_cmim cci_$side 0 0 [list w $ccw l $ccl nx 1 ny 4]
    lassign [bbox cci_$side] bx0 by0 bx1 by1
    set colw [expr {$bx1 - $bx0}]
    set height [expr {$by1 - $by0}]
    set outer [expr {$inner - $sign * (2.0 * $colw + $ccgap)}]
    set xi [expr {$sign > 0 ? $inner - $colw : $inner}]
    set xo [expr {$sign > 0 ? $outer : $outer - $colw}]
    select cell cci_$side
    move to [fmt $xi]um [fmt [expr {$ytop - $height}]]um
    select clear
    place cap_cmim cco_$side $xo [expr {$ytop - $height}] [list w $ccw l $ccl nx 1 ny 4]
    lassign [bbox cci_$side] bx0 by0 bx1 by1
    set cci($side) [list $bx0 $by0 $bx1 $by1]
    set cco($side) [bbox cco_$side]
    tankvia $inner {*}$line $by0 $by1

    # plate straps on the gap side of each column
    set ei [expr {$sign > 0 ? $bx0 : $bx1}]
    set eo [expr {$ei - $sign * $ccgap}]
    rect m5 [expr {min($ei + $sign * 0.1, $ei - $sign * 0.3)}] $by0 [expr {max($ei + $sign * 0.1, $ei - $sign * 0.3)}] $by1
    rect m6 [expr {min($ei + $sign * 0.9, $ei - $sign * 1.2)}] $by0 [expr {max($ei + $sign * 0.9, $ei - $sign * 1.2)}] $by1
    rect m5 [expr {min($eo - $sign * 0.1, $eo + $sign * 0.3)}] $by0 [expr {max($eo - $sign * 0.1, $eo + $sign * 0.3)}] $by1
    rect m6 [expr {min($eo - $sign * 0.9, $eo + $sign * 1.2)}] $by0 [expr {max($eo - $sign * 0.9, $eo + $sign * 1.2)}] $by1

    # inner gate: TopMetal1 tab below the column onto a wide m5 spine
    set xgi [expr {$ei - $sign * 1.1}]
    rect m6 [expr {min($ei + $sign * 0.9, $ei - $sign * 2.1)}] [expr {$by0 - 3.5}] [expr {max($ei + $sign * 0.9, $ei - $sign * 2.1)}] [expr {$by0 + 2.0}]
    rect via5 [expr {$xgi - 0.6}] [expr {$by0 - 3.0}] [expr {$xgi + 0.6}] [expr {$by0 - 1.2}]

    # outer gate: tab on the outer edge, as before
    set xg [expr {$outer - $sign * 4.4}]
    set xv [expr {$outer - $sign * 7.4}]
    set plate [expr {$outer + $sign * 0.8}]
    rect m6 [expr {min($plate, $outer - $sign * 6.0)}] [expr {$by0 + 2.0}] [expr {max($plate, $outer - $sign * 6.0)}] [expr {$by0 + 10.0}]
    rect via5 [expr {$xg - 1.0}] [expr {$by0 + 3.0}] [expr {$xg + 1.0}] [expr {$by0 + 9.0}]

    # outer column bottom plates up to the strap of the far tank line
    lassign $cco($side) ox0 oy0 ox1 oy1
    lassign [expr {$side eq "p" ? $ys2 : $ys1}] ya yb
    rect m5 [expr {$ox0 + 1.0}] [expr {$oy1 - 0.5}] [expr {$ox1 - 1.0}] $yb
    rect m6 [expr {$ox0 + 1.0}] $ya [expr {$ox1 - 1.0}] $yb
    set oxm [expr {($ox0 + $ox1) / 2.0}]
    rect via5 [expr {$ox0 + 1.5}] [expr {$ya + 0.5}] [expr {$oxm - 1.0}] [expr {$yb - 0.5}]
    rect via6 [expr {$oxm + 1.0}] [expr {$ya + 0.5}] [expr {$ox1 - 1.5}] [expr {$yb - 0.5}]
    set feed($side) [list $ox0 $ox1]

    # varactor rows
    set xa [expr {min($outer, $inner) - 8.5}]
    set xb [expr {max($outer, $inner) + 8.5}]
    if {$sign > 0} {set xb $inner} else {set xa $inner}
    set upper [expr {$sign > 0 ? "p" : "n"}]
    set lower [expr {$sign > 0 ? "n" : "p"}]
    set y [expr {$by0 - 2.0}]
    set rows {}
    foreach finger [list $vs $vs $vs $vl] {lappend rows $upper $finger $lower $finger}
    set i 0
    foreach {bank finger} $rows {
        incr i
        set d [mos v${side}$i p $finger [list vtune gate_$bank vtune vtune] shared 1]

        # Dummies at both ends, every terminal on vtune. Four fingers leave
        # a short-finger dummy room for its one drop on the 1.6 um track
        # pitch, and the names (vdp1a) stay outside the row pattern of the
        # varactor resistance.
        lassign $finger w l
        set ends {}
        foreach end {a b} {
            lappend ends [mos vd${side}$i$end p [list $w $l 4] {vtune vtune vtune vtune} shared 1 dummy 1]
        }
        set devices [list [lindex $ends 0] $d [lindex $ends 1]]

        set yc [expr {$i % 2 ? $y : $yc}]
        if {$sign > 0} {
            lassign [row {} $devices 0 [expr {$outer + 1.0}] $y $yc] vrow ybot
        } else {
            lassign [row $devices {} [expr {$outer - 1.0}] 0 $y $yc] vrow ybot
        }

        # Drops past the channel ends would land on no bus
        foreach device $vrow {
            lassign [dict get $device box] rx0 ry0 rx1 ry1
            if {$rx0 < $xa || $rx1 > $xb} {error "[dict get $device name]: row runs past its channel"}
        }
        if {$i % 2} {
            set ytoprow $y
            set y [channel [expr {$ybot - 0.4}] [list gate_p m4 1.0 vtune m4 1.6 gate_n m4 1.0] $xa $xb]
            wirerow $vrow $ytoprow $y
            set yc [expr {$ybot - 0.4}]
        } else {
            wirerow $vrow $yc $ybot
            set y [expr {$ybot - 1.0}]
        }
    }

    # gate bias resistor, returned to the vss rail below
    lassign $size(rv) rw rl
    set xr [expr {$outer + $sign * 20.0}]
    place rppd rv_$side $xr 0 [list w $rw l $rl bar 0 viagr 100]
    lassign [bbox rv_$side] rx0 ry0 rx1 ry1
    select cell rv_$side
    move to [fmt $xr]um [fmt [expr {$y - ($ry1 - $ry0) - 0.6}]]um
    select clear
    lassign [bbox rv_$side] rx0 ry0 rx1 ry1
    set rvbox($side) [list $rx0 $ry0 $rx1 $ry1]
    set spinex($side) [list $xg $xv $xgi $upper $lower [expr {$outer - $sign * 1.6}]]
    set rvbus($side) [lindex $bus(gate_$side) end]
    set yvar($side) $y
    set yrows($side) [list [expr {$by0 - 2.0}] $y]
}

# Top straps: tank_p on TopMetal2 to the right outer column, tank_n up a
# TopMetal1 riser under that strap and back on TopMetal2 to the left
rect m7 [lindex $tankp 0] $ytop [lindex $tankp 1] [lindex $ys1 1]
rect m7 [lindex $tankp 0] [lindex $ys1 0] [expr {[lindex $feed(n) 1] - 1.0}] [lindex $ys1 1]
rect m6 [lindex $tankn 0] [expr {$ytop - 1.0}] [lindex $tankn 1] [lindex $ys2 1]
rect via6 [expr {[lindex $tankn 0] + 0.5}] [expr {[lindex $ys2 0] + 0.5}] [expr {[lindex $tankn 1] - 0.5}] [expr {[lindex $ys2 1] - 0.5}]
rect m7 [expr {[lindex $feed(p) 0] + 1.0}] [lindex $ys2 0] [lindex $tankn 1] [lindex $ys2 1]
set ycoretop [lindex $ys2 1]

# ---------------------------------------------------------------- band capacitors
# Mirror-image MIMs under the tank lines, node bias resistors inside them
lassign $size(cm) cmw cml
lassign $size(rb) rbw rbl
set ylow $ycentre
foreach side {p n} sign {1 -1} line [list $tankp $tankn] {
    set edge [expr {$sign > 0 ? $xc0 + 0.5 : $xc1 - 0.5}]
    place cap_cmim cm_$side 0 0 [list w $cmw l $cml]
    lassign [bbox cm_$side] bx0 by0 bx1 by1
    set wide [expr {$bx1 - $bx0}]
    set ll [expr {$sign > 0 ? $edge : $edge - $wide}]
    select cell cm_$side
    move to [fmt $ll]um [fmt [expr {$ycentre - 1.0 - ($by1 - $by0)}]]um
    select clear
    lassign [bbox cm_$side] bx0 by0 bx1 by1
    tankvia [expr {$sign > 0 ? $bx0 : $bx1}] {*}$line $by0 $by1
    set xs [expr {$sign > 0 ? $bx1 - 4.0 : $bx0 + 4.0}]
    set nb [lindex [findbus node_$side -1e9 1e9] 0]
    set platestack($side) [platestack $xs $by1 $nb [lindex [findbus node_$side -1e9 1e9] 2]]
    set ylow [expr {min($ylow, $by0)}]

    # node bias resistor
    set xr [expr {$sign > 0 ? $bx1 + 3.0 : $bx0 - 6.0}]
    place rppd rb_$side $xr 0 [list w $rbw l $rbl bar 0 viagr 100]
    lassign [bbox rb_$side] rx0 ry0 rx1 ry1
    select cell rb_$side
    move to [fmt $xr]um [fmt [expr {$ycentre - 1.0 - ($ry1 - $ry0)}]]um
    select clear
    lassign [bbox rb_$side] rx0 ry0 rx1 ry1
    set ylow [expr {min($ylow, $ry0)}]
    set xm [expr {($rx0 + $rx1) / 2.0}]
    # both heads leave to the left, the ring is tied on its right side
    set ktop [expr {int(floor(($xm - 1.0) / $track))}]
    if {$ktop % 2 == 0} {incr ktop -1}
    set x1 [expr {$ktop * $track}]
    set x2 [expr {($ktop - 2) * $track}]
    set top [expr {$ry1 - 0.46 - 0.7}]
    set bot [expr {$ry0 + 0.46 + 0.7}]
    rect m2 [expr {$x1 - 0.3}] [expr {$top - 0.3}] [expr {$xm + 0.3}] [expr {$top + 0.3}]
    rect m2 [expr {$x2 - 0.3}] [expr {$bot - 0.3}] [expr {$xm + 0.3}] [expr {$bot + 0.3}]
    reach $x1 $top [findbus node_$side -1e9 1e9]
    reach $x2 $bot [findbus node_bias -1e9 1e9]
    ringtie $rx1 [expr {($ry0 + $ry1) / 2.0}] 1 [findbus vss $ycentre $c8]
}

# ---------------------------------------------------------------- tank lines
rect m7 {*}[list [lindex $tankp 0]] $ylow [lindex $tankp 1] $ytop
rect m7 {*}[list [lindex $tankn 0]] $ylow [lindex $tankn 1] $ytop

# ---------------------------------------------------------------- bottom rail
set yrail [expr {min($ylow, [lindex $rvbox(p) 1]) - 1.0}]
set xleft  [expr {[lindex $spinex(p) 1] - 1.5}]
set xright [expr {[lindex $spinex(n) 1] + 1.5}]
set ybottom [channel $yrail {vss m4 3.0 vdd m4 3.0 vtune m4 1.5 gate_p m4 1.0 gate_n m4 1.0} $xleft $xright]

# ---------------------------------------------------------------- reference capacitors
# One unit under each varactor bank, top plate strapped on TopMetal1 to
# the iref bus in the centre column, bottom plate down to the vss rail
lassign $size(ch) chw chl
set yiref [lindex [findbus iref -1e9 1e9] 0]
set yvss [lindex [lindex $bus(vss) end] 0]
foreach name {ch1 ch2} sign {1 -1} line [list $tankp $tankn] {
    place cap_cmim $name 0 0 [list w $chw l $chl]
    lassign [bbox $name] bx0 by0 bx1 by1
    set wide [expr {$bx1 - $bx0}]
    set xch [expr {$sign > 0 ? [lindex $line 0] - 4.0 - $wide : [lindex $line 1] + 4.0}]
    select cell $name
    move to [fmt $xch]um [fmt [expr {$yvar(p) - 1.0 - ($by1 - $by0)}]]um
    select clear
    lassign [bbox $name] bx0 by0 bx1 by1
    set cmtop [lindex [bbox cm_p] 3]
    set ystrap [expr {max($by1 - 3.0, $cmtop + 2.0)}]
    set xin  [expr {$sign > 0 ? $bx1 - 4.0 : $bx0 + 4.0}]
    set xcol [expr {$sign > 0 ? $xc0 + 3.0 : $xc1 - 3.0}]
    rect m6 [expr {min($xin, $xcol)}] $ystrap [expr {max($xin, $xcol)}] [expr {$by1 - 0.5}]
    rect m6 [expr {$xcol - 1.5}] $ystrap [expr {$xcol + 1.5}] [expr {$yiref + 1.0}]
    square via5 $xcol $yiref 0.5
    square via4 $xcol $yiref 0.3
    set xb [expr {$sign > 0 ? $bx0 + 4.0 : $bx1 - 4.0}]
    rect m5 [expr {$xb - 2.0}] $yvss [expr {$xb + 2.0}] $by0
    square via4 $xb $yvss 0.6
}

# ---------------------------------------------------------------- band bias divider
# Long resistors lie under the bottom rail, one each side of the centre
lassign $size(rdt) rdtw rdtl
lassign $size(rdb) rdbw rdbl
set yres [expr {$ybottom - 1.0}]
set heads {}
foreach name {rdt rdb} w [list $rdtw $rdbw] l [list $rdtl $rdbl] turn {270 90} {
    place rppd $name 0 0 [list w $w l $l bar 0]
    select cell $name
    rotate $turn
    select clear
    lassign [bbox $name] bx0 by0 bx1 by1
    set xll [expr {$name eq "rdt" ? $cx - 3.0 - ($bx1 - $bx0) : $cx + 3.0}]
    select cell $name
    move to [fmt $xll]um [fmt [expr {$yres - ($by1 - $by0)}]]um
    select clear
    lassign [bbox $name] bx0 by0 bx1 by1
    set ym [expr {($by0 + $by1) / 2.0}]
    set left  [expr {$bx0 + 0.46 + 0.7}]
    set right [expr {$bx1 - 0.46 - 0.7}]
    lappend heads $left $right
}
lassign $heads tleft tright bleft bright
lassign $size(rt) rtw rtl
place rppd rt 0 0 [list w $rtw l $rtl bar 0]
select cell rt
rotate 90
select clear
lassign [bbox rt] bx0 by0 bx1 by1
select cell rt
move to [fmt [expr {$bright + 4.0}]]um [fmt [expr {$yres - ($by1 - $by0)}]]um
select clear
lassign [bbox rt] bx0 by0 bx1 by1
set rleft  [expr {$bx0 + 0.46 + 0.7}]
set rright [expr {$bx1 - 0.46 - 0.7}]
set ybot2 [channel [expr {$by0 - 0.6}] {node_bias m4 1.0 track m4 1.0} [expr {$tleft - 2.0}] [expr {$rleft + 2.0}]]
set k [expr {int(floor($tright / $track))}]
if {$k % 2 == 0} {incr k -1}
foreach {xh xt b} [list \
        $tright [expr {$k * $track}] [findbus bias_drive -1e9 1e9] \
        $bleft  [expr {($k + 6) * $track}] [findbus node_bias $ycentre 1e9] \
        $bleft  [expr {($k + 8) * $track}] [findbus node_bias -1e9 $yres] \
        $tleft  [expr {$tleft + 1.0}] [findbus node_bias -1e9 $yres] \
        $bright [expr {$bright - 1.0}] [findbus vss -1e9 [expr {$yrail + 1.0}]] \
        $rleft  [expr {$rleft + 1.0}] [findbus track -1e9 $yres] \
        $rright [expr {$rright - 1.0}] [findbus vss -1e9 [expr {$yrail + 1.0}]]] {
    rect m2 [expr {min($xh, $xt) - 0.3}] [expr {$ym - 0.3}] [expr {max($xh, $xt) + 0.3}] [expr {$ym + 0.3}]
    reach $xt $ym $b
}
set ybottom $ybot2
spine track [expr {$cx + 6}]

# ---------------------------------------------------------------- varactor resistors
foreach side {p n} {
    lassign $rvbox($side) rx0 ry0 rx1 ry1
    set xm [expr {($rx0 + $rx1) / 2.0}]
    set top [expr {$ry1 - 0.46 - 0.7}]
    set bot [expr {$ry0 + 0.46 + 0.7}]
    set k [expr {int(floor(($xm - 1.0) / $track))}]
    # The head drop runs down to the rail because a row lies above
    rect m2 [expr {($k - 2) * $track - 0.3}] [expr {$top - 0.3}] [expr {$xm + 0.3}] [expr {$top + 0.3}]
    rect m2 [expr {$k * $track - 0.3}] [expr {$bot - 0.3}] [expr {$xm + 0.3}] [expr {$bot + 0.3}]
    reach [expr {($k - 2) * $track}] $top [findbus gate_$side -1e9 [expr {$yrail + 1.0}]]
    reach [expr {$k * $track}] $bot [findbus vss -1e9 [expr {$yrail + 1.0}]]
    ringtie $rx1 [expr {($ry0 + $ry1) / 2.0}] 0 [findbus vss -1e9 [expr {$yrail + 1.0}]]
}

# ---------------------------------------------------------------- spines
foreach net {vdd tail gate ref bias vss} dx {-6 -4 -2 0 2 4} {
    spine $net [expr {$cx + $dx}] {} {} $spinewidth
}
# The two halves of each gate net meet only on the bottom rail, which
# carries no RF current while the halves match.
foreach side {p n} {
    lassign $spinex($side) xg xv xgi upper lower xj
    lassign $yrows($side) yr0 yr1
    lassign $cci($side) bx0 by0
    set yjoin(p) [lindex [lindex $bus(gate_p) end] 0]
    set yjoin(n) [lindex [lindex $bus(gate_n) end] 0]
    set spinevias(inner,$side) [widespine gate_$upper $xgi 3.0 [expr {$by0 - 1.6}] $yr1]
    set spinevias(outer,$side) [widespine gate_$lower $xg 2.4 [expr {$by0 + 8.5}] $yjoin($lower)]
    widespine gate_$upper $xj 1.2 [lindex $rvbus($side) 0] $yjoin($upper)
    spine vtune $xv {} [lindex [lindex $bus(vtune) end] 0]
}

# ---------------------------------------------------------------- supply straps
# TopMetal2 straps in the corridor carry vdd and vss from the bottom rail.
# TopVia2 sits 2.5 um from TopVia1 on each TopMetal1 pad.
proc supplystrap {net x} {
    global bus
    set ys {}
    foreach b $bus($net) {
        if {[lindex $b 1] eq "m4"} {lappend ys [lindex $b 0]}
    }
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    foreach y $ys {
        set dir [expr {$y == $ylo ? 1 : -1}]
        square via5 $x $y 0.5
        set yv [expr {$y + $dir * 2.5}]
        rect m6 [expr {$x - 1.2}] [expr {min($y, $yv) - 1.3}] [expr {$x + 1.2}] [expr {max($y, $yv) + 1.3}]
        square via6 $x $yv 1.0
    }
    rect m7 [expr {$x - 2.5}] [expr {$ylo + 1.5}] [expr {$x + 2.5}] [expr {$yhi - 1.5}]
    return [list $ylo $yhi]
}
lassign [supplystrap vdd [expr {$cx - 6}]] vddlo vddhi
lassign [supplystrap vss [expr {$cx + 4}]] vsslo vsshi

# ---------------------------------------------------------------- varactor resistance
# Cut counts and resistance per cut as in the route ledger
proc viaohm {layer w h} {
    viaohms $layer 0 0 $w $h
}

# Effective resistance of a line of sheet r per square and width w fed at
# x0 and drawn off evenly over a to b, weighted by dissipation
proc drawoff {sheet width x0 a b} {
    set near [expr {max(0.0, max($a - $x0, $x0 - $b))}]
    set lo [expr {max($a, min($b, $x0))}]
    set left [expr {$lo - $a}]
    set right [expr {$b - $lo}]
    set span [expr {$b - $a}]
    return [expr {$sheet / $width * ($near + ($left ** 3 + $right ** 3) / (3.0 * $span ** 2))}]
}

# Branches in parallel, weighted by the share of current that each takes
proc shared {weights ohms} {
    set total [tcl::mathop::+ {*}$weights]
    set sum 0.0
    foreach w $weights r $ohms {set sum [expr {$sum + ($w / $total) ** 2 * $r}]}
    return $sum
}

# Series feed with branches along it: segment k lies between branch k-1
# and branch k, branch currents in proportion to their weights
proc ladder {segments weights branches} {
    set total [tcl::mathop::+ {*}$weights]
    set sum 0.0
    set left 1.0
    foreach s $segments w $weights r $branches {
        set sum [expr {$sum + $s * $left ** 2 + $r * ($w / $total) ** 2}]
        set left [expr {$left - $w / $total}]
    }
    return $sum
}

proc varactorroutes {} {
    global placed dropcount sheet spinex cci cco yrows bus ys1 ys2 feed tankp tankn ytop
    set drop [expr {2 * 9.0 + 0.088 * 3.0 / 0.4}]
    set poly 7.0
    set gatecontact 15.0

    # per row: weight (gate area), x span, vtune and gate drop resistance
    foreach d $placed {
        set name [dict get $d name]
        if {![regexp {^v[pn][0-9]+$} $name]} continue
        lassign [dict get $d box] x1 y1 x2 y2
        set nf [dict get $d nf]
        set w [dict get $d w]
        set l [dict get $d l]
        set vt [expr {$dropcount($name,d) + $dropcount($name,s)}]
        # Via1 on every source and drain column, gate poly contacted at both ends
        set inner [expr {9.0 / ($nf + 1) + ($poly * $w / $l / 12.0 + $gatecontact / 2.0) / $nf}]
        dict set rowinfo $name [dict create weight [expr {$nf * $w * $l}] gate [dict get $d g] \
            xa $x1 xb $x2 vtune [expr {$drop / $vt + 9.0 / ($nf + 1)}] \
            drop [expr {$drop / $dropcount($name,g) + $inner}]]
    }

    # vtune: the p and n row of each pair meet in their own channel bus
    set weights {}
    set ohms {}
    foreach side {p n} {
        for {set i 1} {$i <= 8} {incr i 2} {
            set a [dict get $rowinfo v$side$i]
            set b [dict get $rowinfo v$side[expr {$i + 1}]]
            lappend weights [dict get $a weight]
            lappend ohms [expr {[dict get $a vtune] + [dict get $b vtune]}]
        }
    }
    set pton [shared $weights $ohms]
    set routes {}
    set rail [expr {9.0 + 0.088 * ([lindex [lindex $bus(vtune) 3] 0] - [lindex [lindex $bus(vtune) end] 0]) / 1.2}]
    lappend routes [list vtune [format %.3f $rail] "pin to the banks on the rail and vtune spine, no RF current"]
    lappend routes [list vtune [format %.3f [expr {$pton / 2.0}]] \
        "p rows: drops and Via1 into the shared vtune bus of each row pair, half of the p-to-n path" \
        [list [list model=sg13_lv_pmos g=xvar_gate_p]]]
    lappend routes [list vtune [format %.3f [expr {$pton / 2.0}]] \
        "n rows: the mirror of the p rows" [list [list model=sg13_lv_pmos g=xvar_gate_n]]]

    # gates: capacitor column, tab, m5 spine, Via4 rows, channel bus, drops
    foreach bank {p n} {
        set branchsum {}
        foreach side {p n} {
            lassign $spinex($side) xg xv xgi upper lower
            lassign $cci($side) bx0 by0 bx1 by1
            set height [expr {$by1 - $by0}]
            if {$bank eq $upper} {
                set x $xgi
                set width 3.0
                set tab [viaohm via5 1.2 1.8]
                set ystart [expr {$by0 - 2.1}]
            } else {
                set x $xg
                set width 2.4
                set tab [viaohm via5 2.0 6.0]
                set ystart [expr {$by0 + 6.0}]
            }
            set plate [expr {$sheet(m6) * $height / 2.1 / 3.0}]
            set segments {}
            set weights {}
            set branches {}
            set y $ystart
            foreach {name info} $rowinfo {
                if {![string match v$side* $name] || [dict get $info gate] ne "gate_$bank"} continue
                regexp {([0-9]+)$} $name -> i
                set yb [lindex [lindex $bus(gate_$bank) [expr {($i - 1) / 2}]] 0]
                lappend segments [expr {0.088 * abs($y - $yb) / $width}]
                set y $yb
                set busr [drawoff 0.088 1.0 $x [dict get $info xa] [dict get $info xb]]
                lappend weights [dict get $info weight]
                lappend branches [expr {[viaohm via4 [expr {$width - 0.4}] 0.6] + $busr + [dict get $info drop]}]
            }
            lappend branchsum [expr {$plate + $tab + [ladder $segments $weights $branches]}]
            set part($bank,$side) [lindex $branchsum end]
        }
        # the two halves of a gate net carry equal shares
        set r [expr {([lindex $branchsum 0] + [lindex $branchsum 1]) / 4.0}]
        lappend routes [list xvar_gate_$bank [format %.3f $r] \
            "capacitor plates to the varactor gates: plate strap, TopVia1 tab, Metal5 spine, Via4 rows, channel bus, drops, gate poly; two halves in parallel" \
            [list [list model=sg13_lv_pmos]]]
        lappend routes [list xvar_gate_$bank 20.0 "bias resistor head drop and rail, under 1% of the rppd" [list [list model=rppd]]]
    }

    # far capacitor columns: strap from the other tank line
    set s1 [expr {$sheet(m7) * ([lindex $feed(n) 1] - [lindex $tankp 0]) / 4.8 + [viaohm via6 12.0 3.8] + [viaohm via5 12.0 3.8]}]
    set ::farstrap $s1
    puts "varactor: p-to-n vtune [format %.3f $pton] ohm, gate halves [format %.2f $part(p,p)] [format %.2f $part(p,n)] [format %.2f $part(n,p)] [format %.2f $part(n,n)] ohm, far strap [format %.3f $s1] ohm"
    return $routes
}

# ---------------------------------------------------------------- route resistance
# Each net is a star: a trunk from the pin where the net is a port, and a
# branch to each group of devices, written as route lines for
# layout/reduce.tcl with Magic's net names. A branch is the via arrays on
# its path, the bus (fed at one end, uniformly loaded: a third of its
# resistance), the drop stacks in parallel and the Via1 columns of the
# devices in parallel. Gate drops share the buses, and gate resistance is
# left to the model.

# Drop stacks and Via1 columns of the devices whose name matches, on the
# net's bus at y
proc dropohms {net y pattern} {
    global dropg colg
    set drops 0.0
    set columns 0.0
    foreach key [array names dropg $net,$y,$pattern] {set drops [expr {$drops + $dropg($key)}]}
    foreach key [array names colg $net,$y,$pattern] {set columns [expr {$columns + $colg($key)}]}
    if {$drops == 0.0} {error "no drops of $pattern on $net at $y"}
    set r [expr {1.0 / $drops}]
    if {$columns > 0.0} {set r [expr {$r + 1.0 / $columns}]}
    return $r
}

proc tankviaohms {xplate} {
    global tankvias
    foreach entry $tankvias {
        if {abs([lindex $entry 0] - $xplate) < 0.01} {return [lrange $entry 3 4]}
    }
    error "no tank via at $xplate"
}

set span [expr {$xc1 - $xc0}]
set varroutes [varactorroutes]
set ypin [expr {$ytop - 2.0}]
set lpair [format %gu [lindex $mp 1]]
set lpairn [format %gu [lindex $mn 1]]

# tank lines
foreach net {tank_p tank_n} side {p n} line [list $tankp $tankn] sign {1 -1} {
    lassign [lindex $bus($net) 0] yb layer width
    route $net [wireohms m7 [expr {$ypin - $yb}] $tankw] "TopMetal2 line from the pin to the pair bus"

    set via [viaohms via6 [expr {[lindex $line 0] + 0.5}] [expr {$yb - $width / 2.0 + 0.5}] \
                 [expr {[lindex $line 1] - 0.5}] [expr {$yb + $width / 2.0 - 0.5}]]
    set wire [expr {[wireohms m6 $span $width] / 3.0}]

    # Each pair group reaches the bus through its own drops, so drains and
    # gates of either type are separate branches. The TopVia2 and the bus
    # are counted in every branch, which errs high by about 0.3 ohm.
    set own [expr {$net eq "tank_p" ? "a" : "b"}]
    set other [expr {$net eq "tank_p" ? "b" : "a"}]
    foreach pattern [list mn$own* mp$own* mn$other* mp$other*] \
            what {"NMOS drains" "PMOS drains" "NMOS gates" "PMOS gates"} \
            selector [list [list model=sg13_lv_nmos l=$lpairn s=$net] [list model=sg13_lv_pmos l=$lpair d=$net] \
                           [list model=sg13_lv_nmos l=$lpairn g=$net] [list model=sg13_lv_pmos l=$lpair g=$net]] {
        set drops [dropohms $net $yb $pattern]
        route $net [expr {$via + $wire + $drops}] \
            [format "pair %s: TopVia2 %.3f, TopMetal1 bus %.3f, drop stacks and Via1 columns %.3f" $what $via $wire $drops] \
            $selector
    }

    foreach cell [list cci_$side cm_$side] plate [list xvar_gate_$side xband_node_$side] what {coupling band} {
        lassign [bbox $cell] bx0 by0 bx1 by1
        set xplate [expr {$cell eq "cci_$side" ? [lindex $line [expr {$sign > 0 ? 0 : 1}]] - $sign * 1.0 \
                              : ($sign > 0 ? $bx0 : $bx1)}]
        lassign [tankviaohms $xplate] via5 via6
        set length [expr {abs(($by0 + $by1) / 2.0 - $yb)}]
        set wire [wireohms m7 $length $tankw]
        set spread [expr {[wireohms m5 [expr {$bx1 - $bx0}] [expr {$by1 - $by0}]] / 3.0}]
        set r [expr {$wire + $via6 + $via5 + $spread}]
        set why [format "%s capacitor plates: TopMetal2 line %.1f um %.3f, TopVia2 %.3f, TopVia1 %.3f, Metal5 plates %.3f" \
                     $what $length $wire $via6 $via5 $spread]

        # Half of the coupling capacitors sit in the far column, fed over the
        # top strap. The capacitors split the current evenly, so each half
        # carries half of it and the two resistances add in quarters.
        if {$what eq "coupling"} {
            set r [expr {($r + $r + $farstrap) / 4.0}]
            append why [format ", far column over the %.3f ohm strap, halves weighted by their current" $farstrap]
        }
        route $net $r $why [list model=cap_cmim t1=$plate]
    }
}

# band-switch nodes, plate strap to the switch
foreach side {p n} {
    lassign [findbus node_$side -1e9 1e9] yb layer width
    lassign $platestack($side) strap via5 via4
    set wire [expr {[wireohms m4 $span $width] / 3.0}]
    set drops [dropohms node_$side $yb sw*]
    route xband_node_$side [expr {$strap + $via5 + $via4 + $wire + $drops}] \
        [format "TopMetal1 strap %.3f, TopVia1 %.3f, Via4 %.3f, Metal4 bus %.3f, drop stacks and Via1 columns %.3f" \
             $strap $via5 $via4 $wire $drops] \
        {model=sg13_lv_nmos}
}

# Tail, vdd and vss buses meet their m5 spine through a Via4 array as
# wide as the spine's cut area and the bus
proc spinevia {width} {
    global spinewidth
    viaohms via4 0 0 [expr {min($spinewidth - 0.2, 1.4)}] [expr {$width - 0.2}]
}
proc busohms {width} {
    global span
    expr {[wireohms m4 [expr {$span / 2.0}] $width] / 3.0 / 2.0}
}

lassign [lindex $bus(tail) 0] yb layer width
set pair [expr {[spinevia $width] + [busohms $width] + [dropohms tail $yb mn*]}]
route tail $pair [format "pair sources: Via4 to the spine %.3f, Metal4 bus fed at the spine, drop stacks and Via1 columns" [spinevia $width]] \
    [list model=sg13_lv_nmos l=$lpairn]
# The mirror rows hang on several buses of one net in parallel
proc mirrorlegs {net} {
    global bus
    set legs {}
    foreach b $bus($net) {
        lassign $b yb layer width
        if {[catch {dropohms $net $yb mo*} drops]} continue
        lappend legs [expr {[spinevia $width] + [busohms $width] + $drops}]
    }
    return $legs
}

set legs [mirrorlegs tail]
route tail [parallel {*}$legs] "mirror drains: [llength $legs] Metal4 buses in parallel, each Via4 to the spine, bus, drops" \
    [list model=sg13_lv_nmos l=[format %gu [lindex $mo 1]]]

# Supplies: the pin on the bottom rail meets the spine through one Via4,
# then the m5 spine and the TopMetal2 strap run in parallel.
foreach net {vdd vss} lo [list $vddlo $vsslo] hi [list $vddhi $vsshi] {
    set strap [expr {2 * ([viaohms via5 0 0 1.0 1.0] + [viaohms via6 0 0 2.0 2.0]) \
                         + [wireohms m7 [expr {$hi - $lo - 3.0}] 5.0]}]
    set spine [wireohms m5 [expr {$hi - $lo}] $spinewidth]
    set rail [spinevia [lindex [lindex [lsort -real -index 0 $bus($net)] 0] 2]]
    if {$net eq "vss"} {
        # the mirror's sources sit at mid height
        set strap [expr {$strap / 2.0}]
        set spine [expr {$spine / 2.0}]
    }
    route $net [expr {$rail + [parallel $strap $spine]}] \
        [format "Via4 at the rail %.3f, m5 spine %.3f beside the TopMetal2 strap %.3f" $rail $spine $strap]
}
lassign [lindex $bus(vdd) 0] yb layer width
route vdd [expr {[spinevia $width] + [busohms $width] + [dropohms vdd $yb mp*]}] \
    "PMOS pair sources: Via4 to the spine, Metal4 bus fed at the spine, drop stacks and Via1 columns" \
    [list model=sg13_lv_pmos l=$lpair]
set legs [mirrorlegs vss]
route vss [parallel {*}$legs] "mirror sources: [llength $legs] Metal4 buses in parallel, each Via4 to the spine, bus, drops" \
    [list model=sg13_lv_nmos l=[format %gu [lindex $mo 1]]]

# varactor nets, from the varactor resistance section
foreach entry $varroutes {
    lassign $entry net ohms why selectors
    route $net $ohms $why {*}$selectors
}

set f [open laitune_core.routes w]
puts $f "# generated by layout/laitune_core.tcl: net, ohms, route, selectors (see layout/reduce.tcl)"
foreach line $routes {puts $f $line}
close $f

# ---------------------------------------------------------------- ports
pin tank_p metal7 [expr {[lindex $tankp 0] + 5.0}] [expr {$ytop - 2.0}]
pin tank_n metal7 [expr {[lindex $tankn 0] + 5.0}] [expr {$ytop - 2.0}]
pin vtune metal4 [expr {$xleft + 1.0}] [lindex [findbus vtune -1e9 [expr {$yrail + 1.0}]] 0]
pin vdd metal4 [expr {$cx - 6.0}] [lindex [findbus vdd -1e9 [expr {$yrail + 1.0}]] 0]
pin vss metal4 [expr {$cx + 4.0}] [lindex [findbus vss -1e9 [expr {$yrail + 1.0}]] 0]
foreach net {iref en band} {
    pin $net metal4 [expr {$xc0 + 1.0}] [lindex [findbus $net -1e9 1e9] 0]
}

select top cell
port renumber
save laitune_core
gds write laitune_core.gds
puts "core area [expr {($xright - $xleft) * ($ycoretop - $ybottom)}] um^2"
quit -noprompt
