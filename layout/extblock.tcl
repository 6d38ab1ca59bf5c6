# ============================================================================
# extblock.tcl  add EXTBlock over every rppd in a GDS file
# ============================================================================
# Magic's GDS output leaves EXTBlock (111/0) off its rppd cells. The block
# is drawn over the resistor's poly grown by 0.18 um, as the kit's PCell
# does, inside every structure whose name starts with rppd. Magic writes
# 1 nm database units, so the grow is 180 units.
#   tclsh layout/extblock.tcl in.gds out.gds

proc records {data} {
    set out {}
    set pos 0
    set size [string length $data]
    while {$pos + 4 <= $size} {
        binary scan $data @${pos}Su length
        if {$length < 4} {error "bad record length $length at byte $pos"}
        binary scan $data @[expr {$pos + 2}]cu type
        lappend out $type [string range $data $pos [expr {$pos + $length - 1}]]
        set pos [expr {$pos + $length}]
        if {$type == 4} break
    }
    return $out
}

proc boundary {layer datatype x0 y0 x1 y1} {
    set xy [binary format I* [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]
    return [string cat \
        [binary format Scc 4 8 0] \
        [binary format SccS 6 13 2 $layer] \
        [binary format SccS 6 14 2 $datatype] \
        [binary format Scc [expr {4 + [string length $xy]}] 16 3] $xy \
        [binary format Scc 4 17 0]]
}

lassign $argv input output
set f [open $input rb]
set data [read $f]
close $f

set result ""
set inres 0
set count 0
set layer -1
foreach {type record} [records $data] {
    switch $type {
        6 {
            set name [string trimright [string range $record 4 end] \0]
            set inres [string match rppd* $name]
            set box {}
        }
        13 {binary scan $record @4S layer}
        14 {binary scan $record @4S datatype}
        16 {
            if {$inres && $layer == 5 && $datatype == 0} {
                binary scan $record @4I* points
                foreach {x y} $points {
                    if {$box eq ""} {set box [list $x $y $x $y]}
                    lassign $box a b c d
                    set box [list [expr {min($a, $x)}] [expr {min($b, $y)}] [expr {max($c, $x)}] [expr {max($d, $y)}]]
                }
            }
        }
        7 {
            if {$inres} {
                if {$box eq ""} {error "$name: no poly found"}
                lassign $box a b c d
                append result [boundary 111 0 [expr {$a - 180}] [expr {$b - 180}] [expr {$c + 180}] [expr {$d + 180}]]
                incr count
                set inres 0
            }
        }
    }
    append result $record
}
if {$count == 0} {error "no rppd structure in $input"}
set f [open $output wb]
puts -nonewline $f $result
close $f
puts "extblock: $count rppd cells in $output"
