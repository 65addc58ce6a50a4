# usage: tclsh measure/kitrules.tcl FILE.gds -cell TOPCELL  (LU.b and the wide-line spacing rules, flat, in um)

source [file join [file dirname [info script]] records.tcl]

# Layers and derivations follow the SG13G2 KLayout DRC runset (layer definitions, 7.2 Latch-up,
# 5.16 Metal1, 5.17 Metaln, 5.25 TopMetal2). N+ Activ is Activ outside pSD and nSD:block.
set layerNames {
    1/0 activ 14/0 psd 7/21 nsdBlock 31/0 nwell
    8/0 metal1 10/0 metal2 30/0 metal3 50/0 metal4 67/0 metal5 134/0 topmetal2
}
set metals {
    metal1 {Metal1 M1} metal2 {Metal2 M2} metal3 {Metal3 M3} metal4 {Metal4 M4}
    metal5 {Metal5 M5} topmetal2 {TopMetal2 TM2}
}

# Width is taken as in the deck: the wide part of a merged layer is what survives shrinking
# by half the width limit and growing back, so a line exactly at the limit is not wide. The
# run is the overlap of a wide-part edge with a facing edge of the same layer and must exceed
# the run limit. Spaces are measured from the edge of the wide part, also where a narrow
# branch leaves it, and metal between the two edges does not shield a pair. The runset leaves
# inductor areas out of TM2.bR, we do not.
set spacingRules {
    m1_wide_space_um  e  {metal1}                      0.3  1.0  0.22
    mx_wide_space_um  e  {metal2 metal3 metal4 metal5} 0.39 1.0  0.24
    wide10_space_um   f  {metal1 metal2 metal3 metal4 metal5} 10.0 10.0 0.6
    tm2_wide_space_um bR {topmetal2}                   5.0  50.0 5.0
}
set tieLimit 20.0

# stream reader
proc real8 {bytes} {
    if {[binary scan $bytes Wu word] != 1} {
        error "a real number record is too short"
    }
    set value [expr {($word & 0xffffffffffffff) / 72057594037927936.0 * 16.0 ** ((($word >> 56) & 0x7f) - 64)}]
    return [expr {$word >> 63 ? -$value : $value}]
}

proc readStream {path} {
    if {[catch {open $path rb} channel]} {
        error "cannot read $path"
    }
    set failed [catch {read $channel} data]
    close $channel
    if {$failed} {
        error "cannot read $path"
    }

    set integerFields {13 {layer S} 14 {datatype S} 46 {datatype S} 15 {width I} 26 {strans Su} 33 {pathtype S}}
    set size [string length $data]
    set offset 0
    set cells [dict create]
    set units {}
    set cell {}
    set element {}
    set ended 0
    while {!$ended} {
        if {$offset + 4 > $size} {
            error "$path is truncated at byte $offset"
        }
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4 || $length % 2} {
            error "$path has a bad record length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            error "$path is truncated at byte $offset"
        }
        set payload [string range $data $offset+4 [expr {$offset + $length - 1}]]
        if {$offset == 0 && $type != 0} {
            error "$path is not a GDS stream file"
        }
        incr offset $length

        if {[dict exists $integerFields $type]} {
            lassign [dict get $integerFields $type] key format
            if {[binary scan $payload $format value] != 1} {
                error "$path has a short record before byte $offset"
            }
            dict set element $key $value
            continue
        }
        switch -- $type {
            3 {
                set units [real8 [string range $payload 8 15]]
            }
            4 {
                set ended 1
            }
            6 {
                set cell [string trimright $payload \0]
                dict set cells $cell {}
            }
            8 - 9 - 10 - 11 - 12 - 21 - 45 {
                set element [dict create kind $type width 0 pathtype 0 begin 0 end 0 strans 0 mag 1.0 angle 0.0]
            }
            16 {
                binary scan $payload I* xy
                dict set element xy [lmap value $xy {expr {2 * $value}}]
            }
            17 {
                if {$cell eq "" || $element eq ""} {
                    error "$path has an element outside a cell near byte $offset"
                }
                dict lappend cells $cell $element
                set element {}
            }
            18 {
                dict set element sname [string trimright $payload \0]
            }
            19 {
                binary scan $payload SS columns rows
                dict set element colrow [list $columns $rows]
            }
            27 {
                dict set element mag [real8 $payload]
            }
            28 {
                dict set element angle [real8 $payload]
            }
            48 - 49 {
                binary scan $payload I extension
                dict set element [expr {$type == 48 ? "begin" : "end"}] [expr {2 * $extension}]
            }
        }
    }
    if {$units eq "" || $units <= 0.0} {
        error "$path has no UNITS record"
    }
    return [list $cells [expr {$units * 1e6}]]
}

# polygons to rectangles
proc polygonRects {xy} {
    if {[lindex $xy 0] == [lindex $xy end-1] && [lindex $xy 1] == [lindex $xy end]} {
        set xy [lrange $xy 0 end-2]
    }
    set count [expr {[llength $xy] / 2}]
    set verticals {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
        set j [expr {($i + 1) % $count}]
        lassign [lrange $xy [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
        if {$xa != $xb && $ya != $yb} {
            error "non-Manhattan edge from ([um $xa], [um $ya]) to ([um $xb], [um $yb])"
        }
        if {$xa == $xb && $ya != $yb} {
            lappend verticals [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
        lappend ys $ya
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set crossings [lsort -integer [lmap edge $verticals {
            lassign $edge x y1 y2
            if {$y1 <= $low && $y2 >= $high} {set x} else continue
        }]]
        foreach {x1 x2} $crossings {
            lappend rects [list $x1 $low $x2 $high]
        }
    }
    return $rects
}

proc pathRects {xy width pathtype begin end} {
    # coordinates are in half database units, so the half width is the width as read
    set half [expr {abs($width)}]
    switch -- $pathtype {
        0 {set begin 0; set end 0}
        2 {set begin $half; set end $half}
        4 {}
        default {error "path type $pathtype is not Manhattan"}
    }
    set last [expr {[llength $xy] / 2 - 2}]
    set rects {}
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            error "non-Manhattan path segment from ([um $xa], [um $ya]) to ([um $xb], [um $yb])"
        }
        if {$half == 0 || ($xa == $xb && $ya == $yb)} {
            continue
        }

        # inner corners are mitred, which for a right angle is half the width
        set before [expr {$i == 0 ? $begin : $half}]
        set after [expr {$i == $last ? $end : $half}]
        set dx [expr {$xb > $xa ? 1 : ($xb < $xa ? -1 : 0)}]
        set dy [expr {$yb > $ya ? 1 : ($yb < $ya ? -1 : 0)}]
        set xa [expr {$xa - $dx * $before}]
        set ya [expr {$ya - $dy * $before}]
        set xb [expr {$xb + $dx * $after}]
        set yb [expr {$yb + $dy * $after}]
        lappend rects [list [expr {min($xa, $xb) - abs($dy) * $half}] [expr {min($ya, $yb) - abs($dx) * $half}] \
            [expr {max($xa, $xb) + abs($dy) * $half}] [expr {max($ya, $yb) + abs($dx) * $half}]]
    }
    return $rects
}

# hierarchy
proc transformRect {rect mirror angle x y} {
    lassign $rect x1 y1 x2 y2
    if {$mirror} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    switch -- $angle {
        90 {lassign [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] x1 y1 x2 y2}
        180 {lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2}
        270 {lassign [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] x1 y1 x2 y2}
    }
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc placements {element} {
    set name [dict get $element sname]
    if {[dict get $element strans] & 0x7fff} {
        error "reference to $name uses absolute magnification or angle"
    }
    if {abs([dict get $element mag] - 1.0) > 1e-9} {
        error "reference to $name is magnified by [dict get $element mag]"
    }
    set angle [dict get $element angle]
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        error "reference to $name is rotated by $angle degrees"
    }
    set transform [list [expr {[dict get $element strans] >> 15}] [expr {90 * ($quarter % 4)}]]
    set xy [dict get $element xy]
    if {[dict get $element kind] == 10} {
        return [list [concat $transform [lrange $xy 0 1]]]
    }

    lassign [dict get $element colrow] columns rows
    lassign $xy x y xc yc xr yr
    if {$columns < 1 || $rows < 1 || ($xc - $x) % $columns || ($yc - $y) % $columns || ($xr - $x) % $rows || ($yr - $y) % $rows} {
        error "array reference to $name has a pitch off the grid"
    }
    set list {}
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            lappend list [concat $transform \
                [expr {$x + $column * ($xc - $x) / $columns + $row * ($xr - $x) / $rows}] \
                [expr {$y + $column * ($yc - $y) / $columns + $row * ($yr - $y) / $rows}]]
        }
    }
    return $list
}

# rectangles of every measured layer in cell, hierarchy flattened
proc cellShapes {cell {trail {}}} {
    global cells layerNames flatShapes
    if {[info exists flatShapes($cell)]} {
        return $flatShapes($cell)
    }
    if {$cell in $trail} {
        error "cell $cell contains itself"
    }
    if {![dict exists $cells $cell]} {
        error "cell $cell is referenced but not defined"
    }
    set shapes [dict create]
    foreach element [dict get $cells $cell] {
        set kind [dict get $element kind]
        if {$kind in {10 11}} {
            set child [cellShapes [dict get $element sname] [concat $trail $cell]]
            foreach placement [placements $element] {
                dict for {layer rects} $child {
                    foreach rect $rects {
                        dict lappend shapes $layer [transformRect $rect {*}$placement]
                    }
                }
            }
            continue
        }
        if {$kind ni {8 9 45} || ![dict exists $element layer] || ![dict exists $element xy]} {
            continue
        }
        set key [dict get $element layer]/[expr {[dict exists $element datatype] ? [dict get $element datatype] : 0}]
        if {![dict exists $layerNames $key]} {
            continue
        }
        set layer [dict get $layerNames $key]
        if {[catch {
            if {$kind == 9} {
                set rects [pathRects [dict get $element xy] [dict get $element width] [dict get $element pathtype] \
                    [dict get $element begin] [dict get $element end]]
            } else {
                set rects [polygonRects [dict get $element xy]]
            }
        } message]} {
            error "$layer in cell $cell: $message"
        }
        foreach rect $rects {
            dict lappend shapes $layer $rect
        }
    }
    set flatShapes($cell) $shapes
    return $shapes
}

# region booleans on lists of rectangles, by horizontal slabs
proc mergeIntervals {intervals} {
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($high, [lindex $merged end 1])}]
        } else {
            lappend merged $interval
        }
    }
    return $merged
}

proc combineIntervals {op first second} {
    set xs {}
    foreach interval [concat $first $second] {
        lappend xs {*}$interval
    }
    set xs [lsort -integer -unique $xs]
    set result {}
    set i 0
    set j 0
    foreach low [lrange $xs 0 end-1] high [lrange $xs 1 end] {
        while {$i < [llength $first] && [lindex $first $i 1] <= $low} {incr i}
        while {$j < [llength $second] && [lindex $second $j 1] <= $low} {incr j}
        set inFirst [expr {$i < [llength $first] && [lindex $first $i 0] <= $low}]
        set inSecond [expr {$j < [llength $second] && [lindex $second $j 0] <= $low}]
        switch -- $op {
            or {set inside [expr {$inFirst || $inSecond}]}
            and {set inside [expr {$inFirst && $inSecond}]}
            not {set inside [expr {$inFirst && !$inSecond}]}
        }
        if {!$inside} {
            continue
        }
        if {[llength $result] && [lindex $result end 1] == $low} {
            lset result end 1 $high
        } else {
            lappend result [list $low $high]
        }
    }
    return $result
}

proc slabs {op first second} {
    set ys {}
    foreach rect [concat $first $second] {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set first [lsort -integer -index 1 $first]
    set second [lsort -integer -index 1 $second]
    set i 0
    set j 0
    set activeFirst {}
    set activeSecond {}
    set result {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        while {$i < [llength $first] && [lindex $first $i 1] <= $low} {
            lappend activeFirst [lindex $first $i]
            incr i
        }
        while {$j < [llength $second] && [lindex $second $j 1] <= $low} {
            lappend activeSecond [lindex $second $j]
            incr j
        }
        set activeFirst [lmap rect $activeFirst {if {[lindex $rect 3] > $low} {set rect} else continue}]
        set activeSecond [lmap rect $activeSecond {if {[lindex $rect 3] > $low} {set rect} else continue}]
        set intervals [combineIntervals $op \
            [mergeIntervals [lmap rect $activeFirst {list [lindex $rect 0] [lindex $rect 2]}]] \
            [mergeIntervals [lmap rect $activeSecond {list [lindex $rect 0] [lindex $rect 2]}]]]
        lappend result [list $low $high $intervals]
    }
    return $result
}

proc combine {op first {second {}}} {
    set open [dict create]
    set rects {}
    foreach slab [slabs $op $first $second] {
        lassign $slab low high intervals
        set next [dict create]
        foreach interval $intervals {
            set bottom $low
            if {[dict exists $open $interval]} {
                set bottom [dict get $open $interval]
                dict unset open $interval
            }
            dict set next $interval $bottom
        }
        dict for {interval bottom} $open {
            lappend rects [list [lindex $interval 0] $bottom [lindex $interval 1] $low]
        }
        set open $next
        set top $high
    }
    dict for {interval bottom} $open {
        lappend rects [list [lindex $interval 0] $bottom [lindex $interval 1] $top]
    }
    return $rects
}

proc grow {rects size} {
    return [combine or [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 - $size}] [expr {$y1 - $size}] [expr {$x2 + $size}] [expr {$y2 + $size}]
    }]]
}

# shrink by half the width and grow back
proc widePart {region width} {
    if {![llength $region]} {
        return {}
    }
    set half [expr {$width / 2}]
    set x1 [tcl::mathfunc::min {*}[lmap rect $region {lindex $rect 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap rect $region {lindex $rect 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap rect $region {lindex $rect 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap rect $region {lindex $rect 3}]]
    set frame [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    set outside [combine not [list $frame] $region]
    set core [combine not $region [grow $outside $half]]
    return [grow $core $half]
}

# boundary edges as {axis position low high facing}, axis y for horizontal edges
proc edges {region} {
    set result {}
    set open [dict create]
    set below {}
    set top {}
    foreach slab [slabs or $region {}] {
        lassign $slab low high intervals
        foreach interval [combineIntervals not $below $intervals] {
            lappend result [list y $low {*}$interval 1]
        }
        foreach interval [combineIntervals not $intervals $below] {
            lappend result [list y $low {*}$interval -1]
        }

        set next [dict create]
        foreach interval $intervals {
            foreach x $interval facing {-1 1} {
                set key [list $x $facing]
                set start $low
                if {[dict exists $open $key]} {
                    set start [dict get $open $key]
                    dict unset open $key
                }
                dict set next $key $start
            }
        }
        dict for {key start} $open {
            lappend result [list x [lindex $key 0] $start $low [lindex $key 1]]
        }
        set open $next
        set below $intervals
        set top $high
    }
    foreach interval $below {
        lappend result [list y $top {*}$interval 1]
    }
    dict for {key start} $open {
        lappend result [list x [lindex $key 0] $start $top [lindex $key 1]]
    }
    return $result
}

# Pairs of facing edges, one from the wide part, with a run above the limit. Facing edges are
# walked outwards from each wide edge and the walk stops beyond both the rule value and the
# nearest pair so far, so every pair below the value and the smallest pair are found.
proc widePairs {layerEdges wideEdges runLimit value} {
    set buckets [dict create]
    foreach edge [lsort -integer -index 1 $layerEdges] {
        lassign $edge axis position low high facing
        dict lappend buckets [list $axis $facing] $edge
        dict lappend buckets [list $axis $facing positions] $position
    }
    set pairs {}
    set nearest Inf
    foreach edge $wideEdges {
        lassign $edge axis position low high facing
        set opposite [list $axis [expr {-$facing}]]
        if {![dict exists $buckets $opposite]} {
            continue
        }
        set others [dict get $buckets $opposite]
        set i [lsearch -bisect -integer [dict get $buckets [list {*}$opposite positions]] $position]
        if {$facing > 0} {
            incr i
        }
        for {} {$i >= 0 && $i < [llength $others]} {incr i $facing} {
            lassign [lrange [lindex $others $i] 1 3] otherPosition otherLow otherHigh
            set space [expr {($otherPosition - $position) * $facing}]
            if {$space > max($value, $nearest)} {
                break
            }
            set runLow [expr {max($low, $otherLow)}]
            set runHigh [expr {min($high, $otherHigh)}]
            if {$space <= 0 || $runHigh - $runLow <= $runLimit} {
                continue
            }
            set nearest [expr {min($nearest, $space)}]
            set middle [expr {($position + $otherPosition) / 2.0}]
            set along [expr {($runLow + $runHigh) / 2.0}]
            lappend pairs [list $space {*}[expr {$axis eq "y" ? [list $along $middle] : [list $middle $along]}]]
        }
    }
    return $pairs
}

# LU.b
proc rectDistance {x y rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {hypot(max($x1 - $x, 0, $x - $x2), max($y1 - $y, 0, $y - $y2))}]
}

# The largest distance to the nearest tie is found by splitting each N+ rectangle into cells.
# A cell cannot hold a point farther than the smallest, over the ties, of its largest corner
# distance, so cells are split until that bound is within half a database unit of the best
# corner found.
proc farthestPoint {rect ties} {
    set best -1.0
    set place {}
    set cells [list $rect]
    while {[llength $cells]} {
        set next {}
        foreach cell $cells {
            lassign $cell x1 y1 x2 y2
            set corners [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2]
            set bound Inf
            set nearest {Inf Inf Inf Inf}
            foreach tie $ties {
                set farthest 0.0
                set k 0
                foreach {x y} $corners {
                    set distance [rectDistance $x $y $tie]
                    set farthest [expr {max($farthest, $distance)}]
                    lset nearest $k [expr {min([lindex $nearest $k], $distance)}]
                    incr k
                }
                set bound [expr {min($bound, $farthest)}]
            }
            foreach {x y} $corners distance $nearest {
                if {$distance > $best} {
                    set best $distance
                    set place [list $x $y]
                }
            }
            if {$bound <= $best + 1.0 || ($x2 - $x1 < 2 && $y2 - $y1 < 2)} {
                continue
            }
            set xm [expr {($x1 + $x2) / 2.0}]
            set ym [expr {($y1 + $y2) / 2.0}]
            lappend next [list $x1 $y1 $xm $ym] [list $xm $y1 $x2 $ym] [list $x1 $ym $xm $y2] [list $xm $ym $x2 $y2]
        }
        set cells $next
    }
    return [list $best {*}$place]
}

proc um {value} {
    set text [regsub {\.?0+$} [format %.4f [expr {$value * $::scale}]] {}]
    return [expr {$text eq "-0" ? 0 : $text}]
}

# whole number of grid units for a rule value in um
proc gridUnits {value} {
    set units [expr {$value / $::scale}]
    if {abs($units - round($units)) > 1e-6} {
        error "$value um is not on the grid of the stream file"
    }
    return [expr {round($units)}]
}

proc measure {arguments} {
    global cells scale spacingRules metals tieLimit
    if {[llength $arguments] < 1} {
        error "usage: tclsh kitrules.tcl FILE.gds -cell TOPCELL"
    }
    set options [parseOptions [lrange $arguments 1 end] {cell} {}]
    lassign [readStream [lindex $arguments 0]] cells umPerUnit

    # coordinates are read doubled, so a half width stays whole
    set scale [expr {$umPerUnit / 2.0}]
    set top [dict get $options cell]
    if {![dict exists $cells $top]} {
        error "no cell $top in [lindex $arguments 0]"
    }
    set shapes [cellShapes $top]
    set layer [dict create]
    foreach name {activ psd nsdBlock nwell metal1 metal2 metal3 metal4 metal5 topmetal2} {
        dict set layer $name [expr {[dict exists $shapes $name] ? [combine or [dict get $shapes $name]] : {}}]
    }

    # The runset flags only an N+ shape of which no part comes within 20 um of a tie grown in
    # square steps. We take every point and the Euclidean distance, as the rule reads, so LU.b
    # here is the stricter of the two.
    set nplus [combine not [dict get $layer activ] [combine or [dict get $layer psd] [dict get $layer nsdBlock]]]
    set nplus [combine not $nplus [dict get $layer nwell]]
    set ties [combine not [combine and [dict get $layer activ] [dict get $layer psd]] [dict get $layer nwell]]
    if {![llength $nplus]} {
        error "no N+ Activ outside NWell in $top, LU.b cannot be checked"
    }
    if {![llength $ties]} {
        error "no pSD Activ tie outside NWell in $top, LU.b cannot be checked"
    }
    set worst -1.0
    set violations {}
    set limit [gridUnits $tieLimit]
    foreach rect $nplus {
        lassign [farthestPoint $rect $ties] distance x y
        set worst [expr {max($worst, $distance)}]
        if {$distance > $limit} {
            lappend violations "LU.b violation: N+ Activ at ([um $x], [um $y]) is [um $distance] um from the nearest tie, limit $tieLimit um"
        }
    }
    set lines [list "lub_worst_um = [um $worst]"]

    # wide-line spacing
    set anyMetal 0
    set layerEdges [dict create]
    foreach name [dict keys $metals] {
        set region [dict get $layer $name]
        if {[llength $region]} {
            set anyMetal 1
            dict set layerEdges $name [edges $region]
        }
    }
    if {!$anyMetal} {
        error "no Metal1 to Metal5 or TopMetal2 in $top, the wide-line spacing rules cannot be checked"
    }
    foreach {figure suffix layers width run space} $spacingRules {
        set smallest {}
        set names {}
        foreach name $layers {
            lassign [dict get $metals $name] title short
            lappend names $title
            if {![dict exists $layerEdges $name]} {
                continue
            }
            set wide [widePart [dict get $layer $name] [gridUnits $width]]
            foreach pair [widePairs [dict get $layerEdges $name] [edges $wide] [gridUnits $run] [gridUnits $space]] {
                lassign $pair distance x y
                if {$smallest eq "" || $distance < $smallest} {
                    set smallest $distance
                }
                set violation "$short.$suffix violation: $title space [um $distance] um at ([um $x], [um $y]), limit $space um"
                if {$distance < [gridUnits $space] && $violation ni $violations} {
                    lappend violations $violation
                }
            }
        }
        if {$smallest eq ""} {
            lappend lines "$figure: no pair on [join $names {, }] falls under the rule (a line wider than $width um, run above $run um)"
        } else {
            lappend lines "$figure = [um $smallest]"
        }
    }
    return [list $lines $violations]
}

# figures on stdout, and violations after them on stdout with exit 1
proc main {arguments} {
    lassign [measure $arguments] lines violations
    if {[llength $violations]} {
        puts [join [concat $lines $violations] \n]
        error "rule violations: [llength $violations]"
    }
    return $lines
}

runMain kitrules $argv
