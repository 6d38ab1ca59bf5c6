# ============================================================================
# laitune_core.tcl  Magic script that draws the VCO core
# ============================================================================
# Run from build/layout with the kit's magicrc, for example
#   magic -dnull -noconsole -rcfile $MAGICRC ../../layout/laitune_core.tcl

set ip [file normalize [file join [file dirname [info script]] .. ip]]
if {[info exists env(LAITUNE_IP)]} {set ip [file normalize $env(LAITUNE_IP)]}

# ---------------------------------------------------------------- sizes
# Device sizes and nets are read from the schematic, so that the drawing
# follows a re-sizing in ip/
source [file join [file dirname [info script]] netlist.tcl]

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
    bn   laitune_tail.spice        xbn
    bp   laitune_tail.spice        xbp
    bnd  laitune_tail.spice        xbnd
    bpd  laitune_tail.spice        xbpd
    tp   laitune_tail.spice        xtp
    tr   laitune_tail.spice        xtr
    t1p  laitune_tail.spice        xt1p
    t1n  laitune_tail.spice        xt1n
    t2p  laitune_tail.spice        xt2p
    t2n  laitune_tail.spice        xt2n
    t3p  laitune_tail.spice        xt3p
    t3n  laitune_tail.spice        xt3n
    rtm  laitune_tail.spice        xrtm
    ctm  laitune_tail.spice        xctm
} {
    set size($key) [finger $file $inst]
}

# Trim delay, drawn when the tail has one
set delays {}
foreach {key inst} {rdm xrdm cdm xcdm} {
    if {![catch {finger laitune_tail.spice $inst} found]} {
        set size($key) $found
        lappend delays $key
    }
}
if {[llength $delays] == 1} {error "the trim delay needs both xrdm and xcdm"}

set filterres [lmap inst [instances laitune_tail.spice xrf] {finger laitune_tail.spice $inst}]
set tailnets [ipnets laitune_tail.spice]

# The band draws the filter capacitors as MOS rows only
set filtercap {}
foreach inst [instances laitune_tail.spice xcf] {
    if {![dict exists $tailnets $inst]} {error "filter capacitor $inst is no MOS"}
    lappend filtercap [finger laitune_tail.spice $inst]
}

# A tail MOS as drawn, named without its leading x
proc tailmos {inst args} {
    global tailnets
    set nets [dict get $tailnets $inst]
    mos [string range $inst 1 end] [dict get $nets type] [finger laitune_tail.spice $inst] \
        [lmap t {d g s b} {dict get $nets $t}] {*}$args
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
               b [lindex $nets 3] ext 0.0 dummy 0 shared 0 inset 0.0 charge 0 \
               flip 0 strip 0 ends 0]
    foreach {key value} $args {dict set d $key $value}

    # A narrow PMOS ties its well through the drain strap, which crosses
    # the ring's left side, so its well net goes on the drain
    if {$type eq "p" && $w < 1.6 && [dict get $d b] eq [dict get $d s] && [dict get $d b] ne [dict get $d d]} {
        dict set d s [dict get $d d]
        dict set d d [dict get $d b]
    }
    dict set d ringtie [expr {$type eq "p" && [dict get $d b] ni [list [dict get $d d] [dict get $d s]]}]
    return $d
}

# A finger too short for two bands takes its drain strap to the left, and
# a PMOS whose well shares no band takes a stub from its ring
set ringstub 2.4
proc leftext {d} {
    global ringstub
    expr {([dict get $d w] < 1.6 ? [dict get $d ext] : 0.0) + ([dict get $d ringtie] ? $ringstub : 0.0)}
}

proc pitch {d} {expr {[dict get $d l] + 0.38}}
proc devwidth {d} {expr {([dict get $d nf] + 2 * [dict get $d ends]) * [pitch $d] + 1.94}}

# Fewest equal parts of a MOS that are each at most maxw wide, named
# with a part number (bn_1)
proc cut {d maxw} {
    set nf [dict get $d nf]
    for {set n 1} {$n <= $nf} {incr n} {
        if {$nf % $n} continue
        if {[devwidth [dict replace $d nf [expr {$nf / $n}]]] + [dict get $d ext] <= $maxw} break
    }
    if {$n > $nf} {error "[dict get $d name]: one finger is wider than $maxw um"}
    set parts {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend parts [dict replace $d name [dict get $d name]_$k nf [expr {$nf / $n}]]
    }
    return $parts
}

# Draw one MOS at lower-left x, top edge ytop; gate side top or bot
proc drawmos {d x ytop gside} {
    global placed
    foreach key {name type w l nf ends} {set $key [dict get $d $key]}

    # Dummy fingers at each end share the well and ring. The kit's cell
    # then keeps each gate contact apart without gate vias, and the vias
    # and gate rows are drawn below.
    set nfall [expr {$nf + 2 * $ends}]
    set params [list w $w l $l nf $nfall guard 1 viasrc 0 viadrn 0]
    if {$ends} {
        lappend params conn_gates 0 viagate 0
    } else {
        lappend params conn_gates 1 viagate 100
    }
    # Gate contacts on both ends: with one end open the kit's deck finds
    # the implant too close to the open gate end (pSD.i, pSD.j). The ring
    # is tied on its left side through the band that shares its net.
    lappend params topc 1 botc 1
    set tie [expr {[dict get $d b] eq [dict get $d s] ? "s" : ([dict get $d b] eq [dict get $d d] ? "d" : "")}]
    if {$w >= 1.6 || ($type eq "p" && $tie eq "d")} {lappend params viagl 100}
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
    set half [expr {$nfall * $p / 2.0}]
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
        if {[dict get $d flip]} {lassign [list $sband $dband] dband sband}
    } else {
        # A finger under 0.66 um keeps one 0.2 um cut row, clear of the gate rows
        set hv [expr {max($w / 2.0 - 0.23, 0.1)}]
        set dband [list [expr {$cy - $hv}] [expr {$cy + $hv}]]
        set sband $dband
    }
    set columns [dict create d 0.0 s 0.0]
    for {set k 0} {$k <= $nfall} {incr k} {
        set xk [expr {$cx + ($k - $nfall / 2.0) * $p}]
        set band [expr {$k % 2 ? $sband : $dband}]
        rect via1 [expr {$xk - 0.1}] [lindex $band 0] [expr {$xk + 0.1}] [lindex $band 1]
        if {$k < $ends || $k > $ends + $nf} continue
        dict set columns [expr {$k % 2 ? "s" : "d"}] [expr {[dict get $columns [expr {$k % 2 ? "s" : "d"}]] \
            + 1.0 / [viaohms via1 [expr {$xk - 0.1}] [lindex $band 0] [expr {$xk + 0.1}] [lindex $band 1]]}]
    }
    set xa [expr {$cx - $half - 0.1}]
    set xb [expr {$cx + $half + 0.1 + $ext}]
    if {[dict get $d shared]} {
        set xd [expr {$tie ne "" ? $x1 + 0.3 : $xa}]
        rect m2 $xd [lindex $dband 0] $xb [lindex $dband 1]
        set dx [list $xa $xb]

        # Drops stay over the active fingers, so the dummies carry none
        if {$ends} {
            set dx [list [expr {$xa + $ends * $p}] [expr {$xb - $ends * $p}]]
        }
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
        # The straps pass each cut by 0.05 um, an endcap of the Via1 rule
        rect m2 [expr {$xa - $ext}] [lindex $dband 0] [expr {$xa + 0.25}] [lindex $dband 1]
        rect m2 [expr {$xa + $p - 0.05}] [lindex $sband 0] $xb [lindex $sband 1]
        set dx [list [expr {$xa - $ext}] [expr {$xa + 0.2}]]
        set sx [list [expr {$xa + $p}] $xb]
    }

    # gate rows
    set gtop [expr {$cy + $w / 2.0 + 0.22}]
    set gbot [expr {$cy - $w / 2.0 - 0.22}]
    set gx [list [expr {$cx - $half}] [expr {$cx + $half + $ext}]]
    set gh [expr {$w < 0.8 ? 0.145 : 0.2}]
    if {$ends} {
        # The kit's gate vias with separate contacts come out 0.43 um wide,
        # 0.13 um apart at the short fingers' pitch (M1.b), so each group of
        # contacts takes one m1 line, 0.29 um wider than a contact at each
        # end, and every contact one Via1. Lone 0.29 um pads would miss the
        # m1 area rule (M1.d). Active and dummy segments of the m2 rows
        # part 0.105 um past the column between them, and every dummy
        # segment joins the centre band through a strap over the end
        # finger.
        foreach {first last} [list 0 [expr {$ends - 1}] $ends [expr {$ends + $nf - 1}] [expr {$ends + $nf}] [expr {$nfall - 1}]] {
            set xf [expr {$cx + ($first + 0.5 - $nfall / 2.0) * $p - 0.145}]
            set xl [expr {$cx + ($last + 0.5 - $nfall / 2.0) * $p + 0.145}]
            foreach y [list $gtop $gbot] {rect m1 $xf [expr {$y - 0.105}] $xl [expr {$y + 0.105}]}
        }
        for {set j 0} {$j < $nfall} {incr j} {
            set xj [expr {$cx + ($j + 0.5 - $nfall / 2.0) * $p}]
            foreach y [list $gtop $gbot] {square via1 $xj $y 0.1}
        }
        set xlo [expr {$cx + ($ends - $nfall / 2.0) * $p}]
        set xhi [expr {$cx + ($ends + $nf - $nfall / 2.0) * $p}]
        set gx [list [expr {$xlo + 0.105}] [expr {$xhi - 0.105}]]
        foreach y [list $gtop $gbot] {
            rect m2 [expr {$cx - $half}] [expr {$y - $gh}] [expr {$xlo - 0.105}] [expr {$y + $gh}]
            rect m2 [expr {$xhi + 0.105}] [expr {$y - $gh}] [expr {$cx + $half}] [expr {$y + $gh}]
        }
        rect m2 [expr {$cx - $half - 0.1}] [expr {$gbot - 0.2}] [expr {$cx - $half + $p + 0.2}] [expr {$gtop + 0.2}]
        rect m2 [expr {$cx + $half - $p - 0.2}] [expr {$gbot - 0.2}] [expr {$cx + $half + 0.1}] [expr {$gtop + 0.2}]
    }
    rect m2 {*}[list [lindex $gx 0]] [expr {$gtop - $gh}] [lindex $gx 1] [expr {$gtop + $gh}]
    rect m2 {*}[list [lindex $gx 0]] [expr {$gbot - $gh}] [lindex $gx 1] [expr {$gbot + $gh}]
    set gy [expr {$gside eq "top" ? $gtop : $gbot}]
    set gpad 0.2

    # Pair devices: an m3 strip with a Via2 array over the drain band, and
    # gate drops that reach 2.4 um outward from the gate row for seven-cut
    # Via2 tongues. The tongues stay under their own drops, because a
    # full-width m2 sheet there, under the drain drops of the other line,
    # added about 6 fF between the lines.
    if {[dict get $d strip]} {
        rect via2 $xa [lindex $dband 0] $xb [lindex $dband 1]
        dict set d stripohms [viaohms via2 $xa [lindex $dband 0] $xb [lindex $dband 1]]
        set outward [expr {$gside eq "top" ? 1.0 : -1.0}]
        set inner [expr {$gy - $outward * $gh}]
        set outer [expr {$gy + $outward * ($gh + 2.4)}]
        set gy [expr {($inner + $outer) / 2.0}]
        set gpad [expr {abs($outer - $inner) / 2.0}]
    }

    # dummies: every terminal on one strap
    if {[dict get $d dummy]} {
        rect m2 $xa [expr {$gbot - 0.2}] [expr {$xa + $p + 0.2}] [expr {$gtop + 0.2}]
    }

    set terms [dict create \
        d [list [expr {([lindex $dband 0] + [lindex $dband 1]) / 2.0}] {*}$dx] \
        s [list [expr {([lindex $sband 0] + [lindex $sband 1]) / 2.0}] {*}$sx] \
        g [list $gy {*}$gx]]

    # well tie: m2 stub at mid height onto the Via1 column of the ring's left side
    if {[dict get $d ringtie]} {
        global ringstub
        if {$hb < 0.4 || [dict get $d shared]} {error "$name: no room for a ring stub"}
        rect m2 [expr {$x1 - $ringstub}] [expr {$cy - 0.3}] [expr {$x1 + 0.6}] [expr {$cy + 0.3}]
        dict set terms r [list $cy [expr {$x1 - $ringstub}] [expr {$x1 + 0.6}]]
        dict set d r [dict get $d b]
    }
    dict set d terms $terms
    # Devices on the gate's charge path take a Via2 array as tall as
    # their bands and a Via3 array across the bus
    dict set d pad [expr {$w < 0.8 ? 0.1 : ([dict get $d charge] && $hb >= 0.4 ? $hb / 2.0 : 0.2)}]
    dict set d gpad $gpad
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
        lappend bus($net) [list $yc $layer $width $x0 $x1]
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

# Rows on both sides share the y of their buses, so a drop is checked
# against every bus at that y
proc onbus {x b} {
    global bus
    lassign $b yb layer
    foreach net [array names bus] {
        foreach entry $bus($net) {
            lassign $entry y l w x0 x1
            if {abs($y - $yb) < 1e-6 && $l eq $layer && $x >= $x0 + 0.2 && $x <= $x1 - 0.2} {return 1}
        }
    }
    return 0
}

# m3 drop from a terminal row at yt to a bus at yb. A device under
# 0.8 um takes a flat Via2 pad, clear of its gate rows.
proc reach {x yt b {pad 0.2} {ownvia2 1}} {
    lassign $b yb layer width
    if {![onbus $x $b]} {error "drop at $x $yt lands on no bus at $yb"}
    set hv [expr {$pad > 0.2 && $layer eq "m4" ? $width / 2.0 - 0.1 : 0.2}]
    set pv [expr {max($pad, 0.2)}]
    set wire [wireohms m3 [expr {$yt - $yb}] 0.4]
    set ylo [expr {min($yt - $pv, $yb - $hv)}]
    set yhi [expr {max($yt + $pv, $yb + $hv)}]

    # Drops onto a TopMetal1 bus run on m3 and m4 joined by Via3 from the
    # terminal up to the first TopMetal1 bus that they meet, and on m3
    # alone past a bus of the other line, where m4 beside that bus's stacks
    # added about 28 fF between the lines. Their stacks span the bus, 0.42
    # um in from its edges for the TopVia1 enclosure. The ledger still
    # counts one bus-wide Via3 array in series, which errs high.
    if {$layer eq "m6"} {
        set hv [expr {$width / 2.0 - 0.42}]
        set ylo [expr {min($yt - $pv, $yb - $hv)}]
        set yhi [expr {max($yt + $pv, $yb + $hv)}]
        set dir [expr {$yb < $yt ? -1.0 : 1.0}]
        set stop [expr {$yb + $dir * $hv}]
        foreach net [array names ::bus] {
            foreach entry $::bus($net) {
                lassign $entry yo lo wo
                if {$lo ne "m6" || ($yo - $yt) * $dir <= 0 || ($yb - $yo) * $dir <= 0} continue
                set edge [expr {$yo - $dir * $wo / 2.0}]
                if {($stop - $edge) * $dir > 0} {set stop $edge}
            }
        }
        set m4len [expr {min(abs($stop - $yt), abs($yb - $yt))}]
        set wire [expr {[wireohms m3 $m4len 0.4] / 2.0 + [wireohms m3 [expr {abs($yb - $yt) - $m4len}] 0.4]}]
        rect via3 [expr {$x - 0.2}] [expr {min($yt - $dir * $pv, $stop)}] [expr {$x + 0.2}] [expr {max($yt - $dir * $pv, $stop)}]
    }
    rect m3 [expr {$x - 0.2}] $ylo [expr {$x + 0.2}] $yhi
    rect via2 [expr {$x - 0.2}] [expr {$yt - $pad}] [expr {$x + 0.2}] [expr {$yt + $pad}]
    rect via3 [expr {$x - 0.2}] [expr {$yb - $hv}] [expr {$x + 0.2}] [expr {$yb + $hv}]
    lappend ::dropx($yb) $x
    set r [expr {$wire + [viaohms via3 0 0 0.4 [expr {2 * $hv}]]}]
    if {$ownvia2} {set r [expr {$r + [viaohms via2 0 0 0.4 [expr {2 * max($pad, 0.2)}]]}]}
    if {$layer eq "m6"} {
        rect via4 [expr {$x - 0.2}] [expr {$yb - $hv}] [expr {$x + 0.2}] [expr {$yb + $hv}]
        rect via5 [expr {$x - 0.4}] [expr {$yb - $hv}] [expr {$x + 0.4}] [expr {$yb + $hv}]
        set r [expr {$r + [viaohms via4 0 0 0.4 [expr {2 * $hv}]] + [viaohms via5 0 0 0.8 [expr {2 * $hv}]]}]
    }
    return $r
}

# Drops for every placed device of a row between two channels
proc wirerow {row yabove ybelow} {
    global track dropg colg stripg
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
                        set pad [dict get $d pad]
                        set ownvia2 1
                        if {[lindex $job 0] eq "g"} {set pad [expr {min($pad, 0.2)}]}
                        if {[dict get $d strip]} {
                            switch [lindex $job 0] {
                                g {set pad [dict get $d gpad]}
                                d {set ownvia2 0}
                            }
                        }
                        set r [reach $x $yt [lindex $job 1] $pad $ownvia2]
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
                if {$t ni {d s} || [dict get $d dummy]} continue
                set key [dict get $d $t],[lindex $job 1 0],[dict get $d name]
                if {![info exists colg($key)]} {set colg($key) 0.0}
                set colg($key) [expr {$colg($key) + [dict get $d columns $t]}]
                if {$t eq "d" && [dict get $d strip]} {
                    if {![info exists stripg($key)]} {set stripg($key) 0.0}
                    set stripg($key) [expr {$stripg($key) + 1.0 / [dict get $d stripohms]}]
                }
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
# A laitune_core.mag left in the run folder would be loaded and drawn
# over, which moves the generated cells, so the cell starts empty
file delete laitune_core.mag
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
    [list [mos mpb1 p $mp $pb inset 0.4 strip 1] [mos mpa1 p $mp $pa inset 0.4 strip 1] [mos mpd1 p $pd $pdum dummy 1]] \
    [list [mos mpb2 p $mp $pb inset 0.4 strip 1] [mos mpa2 p $mp $pa inset 0.4 strip 1] [mos mpd2 p $pd $pdum dummy 1]] \
    $cl $cr $y $c0] pmrow ybot
set c1 $ybot
set y [channel [expr {$ybot - 0.4}] [list tank_p m6 $tm1bus tank_n m6 $tm1bus]]
wirerow $pmrow $c0 $y

# The NMOS bands are flipped, so the drain band faces the tank buses and
# no tail drop crosses it
set ya $c1
lassign [row \
    [list [mos mnb1 n $mn $nb inset 0.4 flip 1 strip 1] [mos mna1 n $mn $na inset 0.4 flip 1 strip 1] [mos mnd1 n $nd $ndum dummy 1]] \
    [list [mos mnb2 n $mn $nb inset 0.4 flip 1 strip 1] [mos mna2 n $mn $na inset 0.4 flip 1 strip 1] [mos mnd2 n $nd $ndum dummy 1]] \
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
# The follower is cut into parts that fill the left half, then the right.
# The switches and the follower load are placed in the filter band.
set ya $c2
set halfwidth [expr {$cl - $xc0 - 1.0}]
set left  [list [mos mc n $size(mc) {iref sense ref vss} ext 4.0]]
set right [list [mos st n $size(st) {track en_on tail vss} ext 4.0]]
set room(left)  [expr {$halfwidth - [devwidth [lindex $left 0]] - 5.0}]
set room(right) [expr {$halfwidth - [devwidth [lindex $right 0]] - 5.0}]
foreach d [cut [mos mf n $size(mf) {vdd iref bias vss} ext 1.0 charge 1] [expr {max($room(left), $room(right))}]] {
    set need [expr {[devwidth $d] + [dict get $d ext] + 1.0}]
    set side [expr {$need <= $room(left) ? "left" : "right"}]
    if {$need > $room($side)} {error "[dict get $d name] does not fit the enable row"}
    lappend $side $d
    set room($side) [expr {$room($side) - $need}]
}
lassign [row $left $right $cl $cr $y $ya] lrow ybot
set c6 $ybot
set y [channel [expr {$ybot - 0.4}] {bias m4 3.0 iref m4 1.0 sense m4 1.0 en_on m4 1.0 en_b m4 1.0 track m4 1.0 vss m4 2.0 vdd m4 1.5}]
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
        # Four dummy fingers at each end, every terminal on vtune
        set devices [list [mos v${side}$i p $finger [list vtune gate_$bank vtune vtune] shared 1 ends 4]]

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

# ============================================================================
# tail filter band
# ============================================================================
# Below the divider: rows of the switches, the bypass gates, the timer
# and trim delay with their resistors, around their channels, then the
# filter resistor chain across the band and the filter capacitors under
# it. The timer capacitor sits under ch1, the delay capacitor under ch2.

# ---------------------------------------------------------------- timer and delay capacitors
# Bottom plates drop onto the vss rail below, top plates are strapped
# down on TopMetal1 to the band once the channel exists. Each sits beside
# the bottom-plate drop of its reference capacitor.
set yrailvss [findbus vss -1e9 [expr {$yrail + 1.0}]]
set ybase [expr {[lindex $yrailvss 0] + [lindex $yrailvss 2] / 2.0 + 0.4}]
foreach name {ctm cdm} above {ch1 ch2} sign {1 -1} line [list $tankp $tankn] {
    if {![info exists size($name)]} continue
    lassign $size($name) mimw miml
    lassign [bbox $above] hx0 hy0 hx1 hy1
    if {$sign > 0} {
        set mimlo [expr {$hx0 + 6.8}]
        set mimhi [expr {[lindex $line 0] - 0.8}]
    } else {
        set mimlo [expr {[lindex $line 1] + 0.8}]
        set mimhi [expr {$hx1 - 6.8}]
    }
    place cap_cmim $name 0 0 [list w $mimw l $miml]
    lassign [bbox $name] bx0 by0 bx1 by1
    if {$bx1 - $bx0 > $mimhi - $mimlo || $ybase + $by1 - $by0 > $hy0 - 0.8} {
        error "$name does not fit under $above"
    }
    select cell $name
    move to [fmt [expr {$sign > 0 ? $mimlo : $mimhi - ($bx1 - $bx0)}]]um [fmt $ybase]um
    select clear
    set mimbox($name) [bbox $name]
    lassign $mimbox($name) bx0 by0 bx1 by1
    set xplate [expr {$sign > 0 ? $bx0 + 4.0 : $bx1 - 4.0}]
    rect m5 [expr {$xplate - 2.0}] [lindex $yrailvss 0] [expr {$xplate + 2.0}] [expr {$by0 + 1.0}]
    square via4 $xplate [lindex $yrailvss 0] 0.6
}

# ---------------------------------------------------------------- band devices
# Every tail MOS outside the mirror, the enable rows and the filter
# capacitors is placed here, the charge path first. Wide devices are cut
# into parts, and the parts fill rows on both sides of each channel.
set elsewhere {xmo xmd xmc xmf xst xi1p xi1n xi2p xi2n xpb xpd xmi xmb}
set order {xson xbmn xbmp xbn xbp xbnd xbpd xsoff xms xtp xtr}
foreach inst [timerstages $tailnets] {lappend order $inst}
foreach inst [lsort [dict keys $tailnets]] {
    if {$inst ni $order && $inst ni $elsewhere && ![string match xcf* $inst]} {lappend order $inst}
}
set bandright [expr {max($xright, $xleft + [lindex $filterres 0 1] + 12.0)}]
set bandwidth [expr {$bandright - $xleft - 1.0}]
set bandparts {}
foreach inst $order {
    if {![dict exists $tailnets $inst]} continue
    set fingers [lindex [finger laitune_tail.spice $inst] 2]
    set ext [expr {$fingers <= 2 ? 4.8 : ($fingers <= 12 ? 4.0 : 1.0)}]
    set charge [expr {$inst in {xson xbmn xbmp xbn xbp xbnd xbpd xms}}]
    lappend bandparts {*}[cut [tailmos $inst ext $ext charge $charge] [expr {min(64.0, $bandwidth)}]]
}

# Every signal of the band gets a bus in each channel. Of them only en_b,
# en_on and bias have buses outside the band, joined by their spines.
set signals {}
foreach d $bandparts {
    foreach t {d g s} {
        set net [dict get $d $t]
        if {$net ni {vdd vss fast gate} && $net ni $signals} {lappend signals $net}
    }
}
set passivenets {tcharge tnode}
if {[llength $delays]} {lappend passivenets dcharge dnode}
foreach net $passivenets {if {$net ni $signals} {lappend signals $net}}
foreach net $signals {
    if {$net ni {en_b en_on bias} && [info exists bus($net)]} {error "$net of the filter band needs a spine"}
}
# The charge path's buses lie on top, next to the first row, and the
# TopMetal1 straps come down onto gate and bias from above in that order
set chargewidth 3.0
set buses [list gate m4 $chargewidth fast m4 $chargewidth bias m4 $chargewidth]
foreach net $signals {if {$net ne "bias"} {lappend buses $net m4 1.0}}
lappend buses vdd m4 1.5 vss m4 2.0

# ---------------------------------------------------------------- timer and delay resistors
# Both lie at the band's left, the delay resistor under the timer's and
# moved right, so that no head drop of one lands on the track of the other
set ya [expr {$ybottom - 0.6}]
set ystack $ya
set resbottom $ya
set resright 0.0
foreach name {rtm rdm} shift {0.5 3.7} {
    if {![info exists size($name)]} continue
    lassign $size($name) rw rl
    place rppd $name 0 0 [list w $rw l $rl bar 0 viagr 100]
    select cell $name
    rotate 90
    select clear
    lassign [bbox $name] bx0 by0 bx1 by1
    select cell $name
    move to [fmt [expr {$xleft + $shift}]]um [fmt [expr {$ystack - ($by1 - $by0)}]]um
    select clear
    set resbox($name) [bbox $name]
    set ystack [expr {[lindex $resbox($name) 1] - 0.6}]
    set resright [expr {max($resright, [lindex $resbox($name) 2])}]
    set resbottom [lindex $resbox($name) 1]
}

# ---------------------------------------------------------------- band rows
# Row 1 starts right of the two resistors and far enough right of the
# corridor that the bias pad left of the EN-low switch clears the Metal5
# spines. Odd rows lie above their channel and drop down, even rows below
# it and drop up.
set rowstart [list [expr {max($resright + 1.0, $cx + $corridor / 2.0 + 15.0)}]]
set bandrows {}
set current {}
set x [lindex $rowstart 0]
foreach d $bandparts {
    set need [expr {[leftext $d] + [devwidth $d] + [dict get $d ext] + 1.0}]
    if {$x + $need > $bandright - 0.5 && [llength $current]} {
        lappend bandrows $current
        set current {}
        set x [expr {$xleft + 0.5}]
        lappend rowstart $x
    }
    if {$x + $need > $bandright - 0.5} {error "[dict get $d name] runs past the band"}
    lappend current $d
    set x [expr {$x + $need}]
}
lappend bandrows $current

set channels {}
set yrow $ya
set i 0
foreach devices $bandrows start $rowstart {
    incr i
    if {$i % 2} {
        lassign [row {} $devices 0 $start $yrow $yrow] placedrow ybot
        if {$i == 1} {set ybot [expr {min($ybot, $resbottom)}]}
        set ychan [channel [expr {$ybot - 0.4}] $buses $xleft $bandright]
        lappend channels [list $ychan [expr {$ybot - 0.4}]]
        wirerow $placedrow $yrow $ychan
        set yrow [expr {$ychan - 0.4}]
        set yabove [expr {$ybot - 0.4}]
    } else {
        lassign [row {} $devices 0 $start $yrow $yabove] placedrow ybot
        wirerow $placedrow $yabove $ybot
        set yrow [expr {$ybot - 1.2}]
    }
}
if {[llength $bandrows] % 2 == 0} {
    set ychan [channel [expr {$yrow + 0.8}] {fast m4 2.0 gate m4 2.0 vss m4 2.0} $xleft $bandright]
    lappend channels [list $ychan [expr {$yrow + 0.8}]]
}
set ychannel [lindex $channels end 0]
set ya [lindex $channels end 1]
set filterband [list $ychannel $ya]
set ylo $ychannel

# Nets of the band that sit in more than one channel meet on spines at
# the band's left edge
if {[llength $channels] > 1} {
    set k 0
    foreach net $signals {
        if {$net in {en_b en_on bias}} continue
        spine $net [expr {$xleft + 1.5 + 2.0 * $k}] [lindex $channels 0 1] [lindex $channels end 0]
        incr k
    }
}

# Rotated rppd: heads at the ends, the ring's Via1 row along the bottom
proc heads {box} {
    lassign $box bx0 by0 bx1 by1
    list [expr {$bx0 + 1.16}] [expr {$bx1 - 1.16}] [expr {($by0 + $by1) / 2.0}] [expr {$by0 + 0.46}]
}

# m2 stub from a head at xh to the nearest track of the given parity
# toward dir, then a drop to the bus
proc headdrop {xh y parity dir b} {
    global track
    set k [expr {$dir > 0 ? int(ceil($xh / $track)) : int(floor($xh / $track))}]
    if {($k % 2 + 2) % 2 != $parity} {incr k $dir}
    set xt [expr {$k * $track}]
    rect m2 [expr {min($xh, $xt) - 0.3}] [expr {$y - 0.3}] [expr {max($xh, $xt) + 0.3}] [expr {$y + 0.3}]
    return [reach $xt $y $b]
}

proc track {x parity} {
    global track
    set k [expr {int(round($x / $track))}]
    if {($k % 2 + 2) % 2 != $parity} {incr k}
    return [expr {$k * $track}]
}

lassign [lindex $channels 0] c1lo c1hi
set c1top [expr {$ybottom}]
foreach name {rtm rdm} head {tcharge dcharge} tail {tnode dnode} cap {ctm cdm} sign {1 -1} {
    if {![info exists resbox($name)]} continue
    lassign [heads $resbox($name)] hl hr ym ystrip
    headdrop $hl $ym 0 1 [findbus $head $c1lo $c1top]
    headdrop $hr $ym 0 -1 [findbus $tail $c1lo $c1top]
    reach [track [expr {($hl + $hr) / 2.0 + ($name eq "rdm" ? 3.2 : 0.0)}] 0] $ystrip [findbus vss $c1lo $c1top]

    # capacitor top plate down to its bus
    set bt [findbus $tail $c1lo $c1top]
    lassign $mimbox($cap) bx0 by0 bx1 by1
    set xtop [expr {$sign > 0 ? $bx1 - 4.0 : $bx0 + 4.0}]
    rect m6 [expr {$xtop - 1.5}] [expr {[lindex $bt 0] - 1.0}] [expr {$xtop + 1.5}] [expr {$by0 + 4.0}]
    square via5 $xtop [lindex $bt 0] 0.5
    square via4 $xtop [lindex $bt 0] 0.3
}

# ---------------------------------------------------------------- filter resistors
# Horizontal units stacked down from the last channel across the band,
# linked end to end on Metal3 at alternate ends. The chain's free ends
# take m2 stubs out to odd tracks left of the stack, the rings one Metal3
# line down the middle.
set xchain [expr {$xleft + 4.5}]
set ystack [expr {$ychannel - 0.4}]
set chain {}
set i 0
foreach finger $filterres {
    incr i
    lassign $finger w l
    place rppd rf$i 0 0 [list w $w l $l bar 0 viagr 100]
    select cell rf$i
    rotate 90
    select clear
    lassign [bbox rf$i] bx0 by0 bx1 by1
    select cell rf$i
    move to [fmt $xchain]um [fmt [expr {$ystack - ($by1 - $by0)}]]um
    select clear
    set b [bbox rf$i]
    if {[lindex $b 2] > $bandright - 0.5} {error "filter resistor rf$i runs past the band"}
    lappend chain $b
    set ystack [expr {[lindex $b 1] - 0.2}]
}

set units [llength $chain]
for {set i 0} {$i < $units - 1} {incr i} {
    lassign [heads [lindex $chain $i]] hl hr ya1
    lassign [heads [lindex $chain [expr {$i + 1}]]] hl2 hr2 ya2
    set xh [expr {$i % 2 ? $hl : $hr}]
    foreach yh [list $ya1 $ya2] {
        rect m2 [expr {$xh - 0.3}] [expr {$yh - 0.3}] [expr {$xh + 0.3}] [expr {$yh + 0.3}]
        square via2 $xh $yh 0.2
    }
    rect m3 [expr {$xh - 0.2}] [expr {$ya2 - 0.2}] [expr {$xh + 0.2}] [expr {$ya1 + 0.2}]
}

# free ends: the first unit's left head to fast, the last unit's to gate
lassign [heads [lindex $chain 0]] hl hr ym
set xt [track [expr {$xchain - 1.6}] 1]
rect m2 [expr {$xt - 0.3}] [expr {$ym - 0.3}] [expr {$hl + 0.3}] [expr {$ym + 0.3}]
set chainfast [reach $xt $ym [findbus fast $ylo $ya]]
set chainfastx $xt
lassign [heads [lindex $chain end]] hl hr ym
set xe [expr {($units - 1) % 2 ? $hl : $hr}]
if {$xe == $hl} {
    set xt [track [expr {$xchain - 3.2}] 1]
} else {
    set xt [track [expr {[lindex [lindex $chain end] 2] + 1.6}] 1]
}
rect m2 [expr {min($xt, $xe) - 0.3}] [expr {$ym - 0.3}] [expr {max($xt, $xe) + 0.3}] [expr {$ym + 0.3}]
set chaingate [reach $xt $ym [findbus gate $ylo $ya]]
set chaingatex $xt

# Rings: the tie runs on an even track
lassign [lindex $chain 0] bx0 by0 bx1 by1
set xt [track [expr {($bx0 + $bx1) / 2.0}] 0]
rect m3 [expr {$xt - 0.2}] [expr {[lindex [heads [lindex $chain end]] 3] - 0.2}] [expr {$xt + 0.2}] [lindex [findbus vss $ylo $ya] 0]
square via3 $xt [lindex [findbus vss $ylo $ya] 0] 0.2
foreach b $chain {square via2 $xt [lindex [heads $b] 3] 0.2}

# Cap drops cross the chain clear of its links and risers
set keepout [list [list [expr {$xchain - 4.0}] [expr {$xchain + 2.6}]] \
                  [list [expr {$bx1 - 2.6}] [expr {max($bx1, $chaingatex) + 0.6}]]]
set chainbottom [expr {[lindex [lindex $chain end] 1]}]

# ---------------------------------------------------------------- filter capacitors
# Each instance is drawn in the fewest equal parts that go two to a row
# under the resistor chain. The rows sit without channels between them:
# their drops run up through the rows above and the chain on odd tracks
# (gate and vss alternating), so the same track holds the same net in
# every row.
set capspan [expr {$bandright - $xleft - 1.0}]
set capmax [expr {($capspan - 1.0) / 2.0}]
set capparts {}
set i 0
foreach finger $filtercap {
    incr i
    lassign $finger w l ng
    for {set parts 1} {$parts < $ng} {incr parts} {
        if {$ng % $parts == 0 && [devwidth [mos probe n [list $w $l [expr {$ng / $parts}]] {vss gate vss vss}]] <= $capmax} break
    }
    if {$ng % $parts} {set parts $ng}
    for {set k 1} {$k <= $parts} {incr k} {
        lappend capparts [mos cf${i}_$k n [list $w $l [expr {$ng / $parts}]] {vss gate vss vss}]
    }
}

set ystack [expr {$chainbottom - 0.6}]
set x [expr {$xleft + 0.5}]
set caprows {}
set rowparts {}
foreach d $capparts {
    if {$x + [devwidth $d] > $xleft + 0.5 + $capspan && [llength $rowparts]} {
        lappend caprows $rowparts
        set rowparts {}
        set x [expr {$xleft + 0.5}]
        set ystack [expr {$ybot - 0.4}]
    }
    drawmos $d $x $ystack top
    set d [lindex $placed end]
    lappend rowparts $d
    lassign [dict get $d box] px0 py0 px1 py1
    set ybot $py0
    set x [expr {$px1 + 1.0}]
}
lappend caprows $rowparts
set capbottom $ybot

set capgate [findbus gate $ylo $ya]
set capvss  [findbus vss $ylo $ya]
set capg(gate) 0.0
set capg(vss) 0.0
set capg(columns) 0.0
foreach rowparts $caprows {
    foreach d $rowparts {
        set terms [dict get $d terms]
        set turn 0
        set count 0
        for {set k [expr {int(ceil([lindex [dict get $d box] 0] / $track))}]} {$k * $track < [lindex [dict get $d box] 2]} {incr k} {
            if {$k % 2 == 0} continue
            set xk [expr {$k * $track}]
            set blocked 0
            foreach zone $keepout {
                if {$xk >= [lindex $zone 0] && $xk <= [lindex $zone 1]} {set blocked 1}
            }
            if {$blocked} continue
            if {$k % 4 == 1} {
                set t g
            } else {
                set t [expr {$turn ? "s" : "d"}]
            }
            lassign [dict get $terms $t] yt a b
            if {$xk < $a + 0.25 || $xk > $b - 0.25} continue
            set net [expr {$t eq "g" ? "gate" : "vss"}]
            set r [reach $xk $yt [expr {$t eq "g" ? $capgate : $capvss}]]
            set capg($net) [expr {$capg($net) + 1.0 / $r}]
            if {$t ne "g"} {set turn [expr {!$turn}]}
            incr count
        }
        if {$count < 3} {error "[dict get $d name]: too few drops"}
        set capg(columns) [expr {$capg(columns) + [dict get $d columns d] + [dict get $d columns s]}]
    }
}

set ybottom [expr {$capbottom - 0.4}]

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
spine fast [expr {$cx - 9}] {} {} 2.4
spine en_b [expr {$cx + 9}]
spine en_on [expr {$cx + 11}]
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
# resistance), the drop stacks in parallel, the Via2 strips of the pairs
# and the Via1 columns of the devices in parallel. Gate drops share the buses, and gate resistance is
# left to the model.

# Drop stacks and Via1 columns of the devices whose name matches, on the
# net's bus at y
proc dropohms {net y pattern {partsvar {}}} {
    global dropg colg stripg
    set drops 0.0
    set columns 0.0
    set strips 0.0
    foreach p $pattern {
        foreach key [array names dropg $net,$y,$p] {set drops [expr {$drops + $dropg($key)}]}
        foreach key [array names colg $net,$y,$p] {set columns [expr {$columns + $colg($key)}]}
        foreach key [array names stripg $net,$y,$p] {set strips [expr {$strips + $stripg($key)}]}
    }
    if {$drops == 0.0} {error "no drops of $pattern on $net at $y"}
    set parts [dict create drops [expr {1.0 / $drops}] columns 0.0 strips 0.0]
    if {$columns > 0.0} {dict set parts columns [expr {1.0 / $columns}]}
    if {$strips > 0.0} {dict set parts strips [expr {1.0 / $strips}]}
    if {$partsvar ne ""} {upvar 1 $partsvar out; set out $parts}
    return [expr {[dict get $parts drops] + [dict get $parts columns] + [dict get $parts strips]}]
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
        set drops [dropohms $net $yb $pattern parts]
        if {[string match *gates $what]} {
            set why [format "pair %s: TopVia2 %.3f, TopMetal1 bus %.3f, drop stacks from the gate Via2 %.3f, the kit's gate vias and poly left to the model" \
                         $what $via $wire [dict get $parts drops]]
        } else {
            set why [format "pair %s: TopVia2 %.3f, TopMetal1 bus %.3f, drop stacks %.3f, Via2 strips %.3f, Via1 columns %.3f" \
                         $what $via $wire [dict get $parts drops] [dict get $parts strips] [dict get $parts columns]]
        }
        route $net [expr {$via + $wire + $drops}] $why $selector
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

# ---------------------------------------------------------------- charge path straps
# TopMetal1 straps carry the gate and bias charge at the EN edge: the gate
# from the band up to the mirror rows, the bias from the follower's
# channel down to the band. Magic cannot stack vias, so each TopVia1 array
# sits on a Metal5 pad beside its bus, and the Via4 strips on the bus keep
# off the tracks where drops land.
proc via4strips {x0 x1 b} {
    global track dropx
    lassign $b yb layer width
    set taken [expr {[info exists dropx($yb)] ? $dropx($yb) : {}}]
    set n 0
    for {set k [expr {int(ceil(($x0 + 0.2) / $track))}]} {$k * $track <= $x1 - 0.2} {incr k} {
        set x [expr {$k * $track}]
        set busy 0
        foreach xd $taken {if {abs($xd - $x) < 0.7} {set busy 1}}
        if {$busy} continue
        rect via4 [expr {$x - 0.2}] [expr {$yb - $width / 2.0 + 0.1}] [expr {$x + 0.2}] [expr {$yb + $width / 2.0 - 0.1}]
        incr n [cuts via4 0 0 0.4 [expr {$width - 0.2}]]
    }
    if {$n == 0} {error "no room for Via4 on the bus at $yb"}
    return [expr {9.0 / $n}]
}

proc partbox {name} {
    global placed
    foreach d $placed {if {[dict get $d name] eq $name} {return [dict get $d box]}}
    error "no part $name"
}

set strapwidth 4.2
set xgatestrap [expr {$cx - 1.0}]
set xbiasstrap [expr {$cx - 11.0}]
lassign [lindex $channels 0] c1lo c1hi
set gatebus [findbus gate $c1lo $c1hi]
set biasbus [findbus bias $c1lo $c1hi]
lassign $gatebus yg1 layer gw1
lassign $biasbus yb1 layer bw1
lassign [partbox son_1] sx0 sy0 sx1 sy1
# The fast hub lies between the EN-low switch and the first bypass part
foreach part {bmn_1 bn_1} {
    if {![catch {partbox $part} nextbox]} break
}
lassign $nextbox nx0 ny0 nx1 ny1
set xfasthub [expr {($sx1 + $nx0) / 2.0}]

# gate pad under the EN-low switch, linked down to the capacitors' bus
set xpad [expr {($sx0 + $sx1) / 2.0}]
set gp0 [expr {$xpad - 4.0}]
set gp1 [expr {$xpad + 4.0}]
set gatelast [findbus gate $ylo $ya]
set ytopv [expr {$yg1 + $gw1 / 2.0 + 0.4}]
rect m5 $gp0 [expr {[lindex $gatelast 0] - [lindex $gatelast 2] / 2.0}] $gp1 [expr {$ytopv + 3.4}]
rect via5 $gp0 $ytopv $gp1 [expr {$ytopv + 3.0}]
set gatevia5 [viaohms via5 $gp0 $ytopv $gp1 [expr {$ytopv + 3.0}]]
set gatevia4 [via4strips $gp0 $gp1 $gatebus]
set capvia4 $gatevia4
set link 0.0
foreach b $bus(gate) {
    if {[lindex $b 0] >= $yg1 || [lindex $b 0] < [lindex $gatelast 0] - 0.1} continue
    set v [via4strips $gp0 $gp1 $b]
    if {abs([lindex $b 0] - [lindex $gatelast 0]) < 1e-6} {set capvia4 $v}
}
set link [wireohms m5 [expr {$yg1 - [lindex $gatelast 0]}] [expr {$gp1 - $gp0}]]

# gate strap up the corridor, TopVia1 on the gate spine below each mirror bus
set mirrorgate {}
foreach b $bus(gate) {
    if {![catch {dropohms gate [lindex $b 0] mo*}]} {lappend mirrorgate $b}
}
set ymirror [lmap b $mirrorgate {lindex $b 0}]
set yjog0 [expr {$yg1 - $gw1 / 2.0}]
set yjog1 [expr {$ytopv + 3.42}]
rect m6 [expr {$xgatestrap - $strapwidth / 2.0}] $yjog0 [expr {$gp1 + 0.42}] $yjog1
rect m6 [expr {$xgatestrap - $strapwidth / 2.0}] $yjog0 [expr {$xgatestrap + $strapwidth / 2.0}] [expr {[tcl::mathfunc::max {*}$ymirror] + 0.5}]
foreach b $mirrorgate {
    lassign $b yb layer width
    set v0 [expr {$yb - $width / 2.0 - 3.4}]
    set v1 [expr {$yb - $width / 2.0 - 0.4}]
    rect via5 [expr {$cx - 2.8}] $v0 [expr {$cx - 1.2}] $v1
    set mirrorvia5($yb) [viaohms via5 [expr {$cx - 2.8}] $v0 [expr {$cx - 1.2}] $v1]
}
set gatejog [wireohms m6 [expr {$xpad - $xgatestrap}] [expr {$yjog1 - $yjog0}]]
set gaterise [wireohms m6 [expr {[tcl::mathfunc::min {*}$ymirror] - $yjog1}] $strapwidth]
set gateacross [expr {[wireohms m6 [expr {[tcl::mathfunc::max {*}$ymirror] - [tcl::mathfunc::min {*}$ymirror]}] $strapwidth] / 3.0}]

# bias pads: under the corridor in the follower's channel, left of the
# EN-low switch in the band
set ybias [lindex [lindex [lsort -real -decreasing -index 0 [lmap b $bus(bias) {if {[catch {dropohms bias [lindex $b 0] mf_*}]} continue; set b}]] 0] 0]
set biastop [findbus bias [expr {$ybias - 0.1}] [expr {$ybias + 0.1}]]
lassign $biastop ybt layer btw
set bp0 [expr {$xbiasstrap - $strapwidth / 2.0}]
set bp1 [expr {$xbiasstrap + $strapwidth / 2.0}]
set v1 [expr {$ybt - $btw / 2.0 - 0.4}]
rect m5 $bp0 [expr {$v1 - 3.4}] $bp1 [expr {$ybt + $btw / 2.0}]
rect via5 [expr {$bp0 + 0.42}] [expr {$v1 - 3.0}] [expr {$bp1 - 0.42}] $v1
set biastopvias [expr {[via4strips $bp0 $bp1 $biastop] + [viaohms via5 [expr {$bp0 + 0.42}] [expr {$v1 - 3.0}] [expr {$bp1 - 0.42}] $v1]}]
set ystraptop [expr {$v1 + 0.42}]

set bb1 [expr {$sx0 - 1.0}]
set bb0 [expr {$bb1 - 8.0}]
set v1 [expr {$yb1 - $bw1 / 2.0 - 0.4}]
rect m5 $bb0 [expr {$v1 - 3.4}] $bb1 [expr {$yb1 + $bw1 / 2.0}]
rect via5 $bb0 [expr {$v1 - 3.0}] $bb1 $v1
set biasbandvias [expr {[via4strips $bb0 $bb1 $biasbus] + [viaohms via5 $bb0 [expr {$v1 - 3.0}] $bb1 $v1]}]
set yb0 [expr {$v1 - 3.42}]
rect m6 $bp0 $yb0 [expr {$bb1 + 0.42}] [expr {$yb0 + $strapwidth}]
rect m6 $bp0 $yb0 $bp1 $ystraptop
set biasstrap [expr {[wireohms m6 [expr {$ystraptop - $yb0}] $strapwidth] \
                         + [wireohms m6 [expr {($bb0 + $bb1) / 2.0 - $xbiasstrap}] $strapwidth]}]

# ---------------------------------------------------------------- tail filter routes
# fast, gate and bias are stars around their m5 spines, with the hub at
# the first band channel for fast and gate and at the enable row's
# channel for bias. A device group may sit on buses of more than one
# channel. Its branch is then its legs in parallel, each the spine from
# the hub, the spine's Via4, the bus from the spine to the devices and
# their drops and Via1 columns.
proc spinecut {busw width} {
    set cut [expr {min($width / 2.0 - 0.1, 0.7)}]
    viaohms via4 0 0 [expr {2.0 * $cut}] [expr {$busw - 0.2}]
}

proc groupohms {net xspine width patterns yhub {xhub {}} {hubohms 0.0}} {
    global bus dropg placed
    set legs {}
    set feed 0.0
    if {$xhub ne ""} {
        set hubw [lindex [findbus $net [expr {$yhub - 0.1}] [expr {$yhub + 0.1}]] 2]
        set feed [wireohms m4 [expr {$xhub - $xspine}] $hubw]
    }
    foreach b $bus($net) {
        lassign $b yb layer busw
        set names {}
        foreach pattern $patterns {
            foreach key [array names dropg $net,$yb,$pattern] {lappend names [lindex [split $key ,] 2]}
        }
        if {![llength $names]} continue
        set lo 1e9
        set hi -1e9
        foreach d $placed {
            if {[dict get $d name] ni $names} continue
            lassign [dict get $d box] x0 y0 x1 y1
            set lo [expr {min($lo, $x0)}]
            set hi [expr {max($hi, $x1)}]
        }
        if {$xhub ne "" && abs($yb - $yhub) < 1e-6} {
            lappend legs [expr {$hubohms + [drawoff 0.088 $busw $xhub $lo $hi] + [dropohms $net $yb $patterns]}]
            continue
        }
        lappend legs [expr {$feed + [wireohms m5 [expr {$yb - $yhub}] $width] + [spinecut $busw $width] \
                                + [drawoff 0.088 $busw $xspine $lo $hi] + [dropohms $net $yb $patterns]}]
    }
    if {![llength $legs]} {error "no drops of $patterns on $net"}
    return [parallel {*}$legs]
}

# Magic's name of a tail net
proc tailnet {net} {
    expr {$net in {iref en tail vdd vss} ? $net : "xtail_$net"}
}

set fastx [expr {$cx - 9}]
set gatex [expr {$cx - 2}]
set biasx [expr {$cx + 2}]
set yfast [lindex [findbus fast $c1lo $c1hi] 0]
set fastw [lindex [findbus fast $c1lo $c1hi] 2]
route xtail_fast [groupohms fast $fastx 2.4 son_* $yfast $xfasthub] "EN-low switch: Metal4 bus from the bypass, drops and Via1 columns" \
    [list model=sg13_lv_nmos g=[tailnet [dict get $tailnets xson g]]]
route xtail_fast [groupohms fast $fastx 2.4 soff_* $yfast $xfasthub] "filter clamp: Metal4 bus, drops and Via1 columns" \
    [list model=sg13_lv_nmos g=[tailnet [dict get $tailnets xsoff g]]]

# Both bypass gates sit between fast and gate, so they share one branch on
# each side. Their selectors are those of every bypass MOS, once each.
proc selectors {insts terminal} {
    global tailnets
    set found {}
    foreach inst $insts {
        if {![dict exists $tailnets $inst]} continue
        set model [expr {[dict get $tailnets $inst type] eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set selector [list model=$model]
        if {$terminal eq "g"} {
            lappend selector g=[tailnet [dict get $tailnets $inst g]]
        } else {
            lappend selector l=[format %gu [dict get $tailnets $inst l]]
        }
        if {$selector ni $found} {lappend found $selector}
    }
    return $found
}
set switches {bmn_* bmp_* bn_* bp_*}
set fastbypass [groupohms fast $fastx 2.4 $switches $yfast $xfasthub]
route xtail_fast $fastbypass "main and trim bypass gates: Metal4 bus from the EN-low switch, drops and Via1 columns" \
    {*}[selectors {xbmn xbmp xbn xbp} g]
set fastlow [findbus fast $ylo $ya]
set fastspine [expr {[wireohms m4 [expr {$xfasthub - $fastx}] $fastw] + [spinecut $fastw 2.4] \
                         + [wireohms m5 [expr {$yfast - [lindex $fastlow 0]}] 2.4] + [spinecut [lindex $fastlow 2] 2.4]}]
route xtail_fast [expr {$fastspine + [wireohms m4 [expr {abs($chainfastx - $fastx)}] [lindex $fastlow 2]] + $chainfast}] \
    "filter chain head: Metal4 bus, Metal5 spine, Metal4 bus, drop and head stub" {model=rppd}

# The gate's hub is its Metal5 pad under the EN-low switch
set gatebypass [groupohms gate $gatex $spinewidth {bmn_* bmp_* bn_* bp_* bnd_* bpd_*} $yg1 $xpad $gatevia4]
route xtail_gate $gatebypass \
    [format "main and trim bypass gates and dummies: Via4 strips %.3f, Metal4 bus, drops and Via1 columns" $gatevia4] \
    {*}[selectors {xbmn xbmp xbn xbp xbnd xbpd} l]
lassign $gatelast yg layer gatew
set capohms [expr {$link + $capvia4 + [drawoff 0.088 $gatew $xpad $xleft $bandright] + 1.0 / $capg(gate)}]
set capselectors {}
foreach finger $filtercap {
    set selector [list model=sg13_lv_nmos l=[format %gu [lindex $finger 1]]]
    if {$selector ni $capselectors} {lappend capselectors $selector}
}
route xtail_gate $capohms [format "filter capacitors: Metal5 link %.3f, Via4 strips %.3f, Metal4 bus, drops through the chain and the rows above" $link $capvia4] \
    {*}$capselectors
route xtail_gate [expr {$link + $capvia4 + [wireohms m4 [expr {abs($chaingatex - $xpad)}] $gatew] + $chaingate}] \
    "filter chain tail: Metal5 link, Via4, Metal4 bus, drop and head stub" {model=rppd}

set legs {}
foreach b $mirrorgate {
    lassign $b yb layer width
    lappend legs [expr {$mirrorvia5($yb) + [wireohms m5 2.0 $spinewidth] + [spinevia $width] + [busohms $width] + [dropohms gate $yb mo*]}]
}
set mirror [expr {$gatevia5 + $gatejog + $gaterise + $gateacross + [parallel {*}$legs]}]
route xtail_gate $mirror \
    [format "mirror gates: TopVia1 %.3f, TopMetal1 %.3f along the band, %.3f up the corridor, %d Metal4 buses in parallel" \
         $gatevia5 $gatejog [expr {$gaterise + $gateacross}] [llength $legs]] \
    [list model=sg13_lv_nmos l=[format %gu [lindex $mo 1]] g=xtail_gate]

# The bias hub is its Metal5 pad in the follower's channel
set down [expr {$biastopvias + $biasstrap + $biasbandvias}]
foreach pattern {mf_* son_* ms_*} inst {xmf xson xms} what {"follower source" "EN-low switch" "follower load"} {
    set selector [list model=sg13_lv_nmos g=[tailnet [dict get $tailnets $inst g]]]
    if {$inst eq "xms"} {lappend selector s=xtail_bias}
    if {$inst eq "xmf"} {
        set r [groupohms bias $biasx $spinewidth $pattern $ybt $xbiasstrap $biastopvias]
        set why "$what: Via4 strips, Metal4 bus, drops and Via1 columns"
    } else {
        set r [groupohms bias $biasx $spinewidth $pattern $yb1 [expr {$bb1 - 4.0}] $down]
        set why [format "%s: TopMetal1 strap and its vias %.3f, Metal4 bus, drops and Via1 columns" $what $down]
    }
    route xtail_bias $r $why $selector
}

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
puts "core area [expr {(max($xright, $bandright) - $xleft) * ($ycoretop - $ybottom)}] um^2"
quit -noprompt
