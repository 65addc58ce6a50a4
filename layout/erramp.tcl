# erramp layout: stage1, stage2 and their capacitors from the kit's Magic device generators

# device  type   w     l     parts drain  gate   source
set devices {
    x1.Mt   pmos   3     4     1   ISNS1  VBP    VIN
    x1.Ma   pmos   40    1     4   na     FB     ISNS1
    x1.Mb   pmos   40    1     4   nb     VREFF  ISNS1
    x1.Mda  nmos   32    8     2   na     na     VSS
    x1.Mdb  nmos   32    8     2   nb     nb     VSS
    x1.Mna  nmos   32    8     2   pa     na     VSS
    x1.Mnb  nmos   32    8     2   pb     nb     VSS
    x1.Ms1  nmos   32    8     2   V1     na     VSS
    x1.Msf  nmos   32    8     2   VOUT   nb     VSS
    x1.Mnx  nmos   8     8     1   bx     na     VSS
    x1.Mny  nmos   8     8     1   by     nb     VSS
    x1.Mpa  pmos   20    2     2   pa     pa     VIN
    x1.Mpb  pmos   20    2     2   pb     pb     VIN
    x1.Mof  pmos   20    2     2   VOUT   pa     VIN
    x1.Mo1  pmos   20    2     2   V1     pb     VIN
    x1.Mpx  pmos   5     2     1   bx     pb     VIN
    x1.Mpy  pmos   5     2     1   by     pa     VIN
    x1.Mdx  pmos   5     2     1   bx     bx     VIN
    x1.Mbx  pmos   15    2     2   ISNS1  bx     VIN
    x1.Mdy  pmos   5     2     1   by     by     VIN
    x1.Mby  pmos   15    2     2   ISNS1  by     VIN
    x1.Mc   nmos   1     0.45  1   V1     ENB    VSS
    x2.Mi   nmos   10    1     2   p2     V1     VSS
    x2.Mf   nmos   9.4   1     2   VOUT   V1     VSS
    x2.Mc2  nmos   10    1     2   mcl    mcl    VSS
    x2.Mp   pmos   20    1     2   p2     p2     VIN
    x2.Mo   pmos   20    1     2   PG     p2     VIN
    x2.Ms   nmos   1     4     1   PG     VBN    VSS
    x2.Mu   pmos   1     0.45  1   PG     RDY    VIN
    x2.Md   nmos   2     2     1   ISNS2  ISNS2  d
    x2.Ma   nmos   2     2     1   PG     ISNS2  a
    x2.Mdl  nmos   90    2     9   d      VBN    VSS
    x2.Mal  nmos   90    2     9   a      VBN    VSS
    x2.Mcb  pmos   1     8     1   gcl    VBP    VIN
    x2.Mc1  nmos   2     1     1   gcl    gcl    mcl
    x2.Mcl  nmos   2     1     1   cl     gcl    V1
    x2.Mcs  pmos   2     0.45  1   cl     ENB    VIN
    x2.Mwt  pmos   12    2     2   wt     VBP    VIN
    x2.Mwa  pmos   32    1     4   wa     FB     wt
    x2.Mwb  pmos   32    1     4   wb     VREFF  wt
    x2.Mwda nmos   4     2     1   wa     wa     VSS
    x2.Mwdb nmos   4     2     1   wb     wb     VSS
    x2.Mwna nmos   4     2     1   wp     wa     VSS
    x2.Mwp  pmos   8     2     1   wp     wp     VIN
    x2.Mua  pmos   8     2     1   u      wp     VIN
    x2.Mub  nmos   5.6   2     1   u      wb     VSS
    x2.Mud  nmos   1     0.45  1   u      u      VSS
    x2.Mdn  nmos   60    0.45  6   PG     u      VSS
    x2.Mob  nmos   4     2     1   o      wb     VSS
    x2.Moa  pmos   11.2  2     1   o      wp     VIN
    x2.Mod  pmos   2     0.45  1   o      o      VIN
    x2.Mup  pmos   120   0.45  12  PG     o      VIN
    x2.Mxr  nmos   1     4     1   PGMAX  VBN    VSS
    x2.Mxt  nmos   1     2     1   xt     VBN    VSS
    x2.Mxa  nmos   4     1     2   x      PG     xt
    x2.Mxb  nmos   4     1     2   xb     PGMAX  xt
    x2.Mxd  pmos   2     1     1   xb     xb     VIN
    x2.Mxm  pmos   2     1     1   x      xb     VIN
    x2.Mxe  pmos   1     0.45  1   x      ENI    VIN
    x2.Mxk  pmos   10    0.45  1   p2     x      VIN
    x2.Mxo  pmos   4     0.45  1   o      x      VIN
}

# capacitor  units  side  top plate  bottom plate
set capacitors {
    Cm1  12  30  V1    VOUT
    Cm2  14  30  PG    VOUT
}
set cap_pitch 31.8
set cap_rows 4

# rows, bottom to top: type, then each well from the left as its net and groups interleaved
# about their centre
set rows {
    {nmos {VSS   {x2.Mdl x2.Mal} {x2.Md x2.Ma} {x2.Mi x2.Mf x2.Mc2} {x2.Mc1 x2.Mcl} {x2.Ms}
                 {x2.Mxt x2.Mxr} {x2.Mxa x2.Mxb} {x2.Mwna x2.Mwda x2.Mwdb x2.Mub x2.Mob} {x2.Mud x2.Mdn}}}
    {nmos {VSS   {x1.Mda x1.Mna x1.Ms1 x1.Mnx x1.Mdb x1.Mnb x1.Msf x1.Mny} {x1.Mc}}}
    {pmos {VIN   {x1.Mpa x1.Mof x1.Mpy x1.Mpb x1.Mo1 x1.Mpx} {x1.Mbx x1.Mdx} {x1.Mby x1.Mdy} {x2.Mp x2.Mo}
                 {x1.Mt} {x2.Mu} {x2.Mcb} {x2.Mcs} {x2.Mwt} {x2.Mxd x2.Mxm} {x2.Mxe} {x2.Mxk}
                 {x2.Mxo} {x2.Mua x2.Mwp x2.Moa} {x2.Mod x2.Mup}}}
    {pmos {ISNS1 {x1.Ma x1.Mb}} {wt {x2.Mwa x2.Mwb}}}
}

# Metal4 spines from the left, VOUT first because it must lie under the first column of capacitors
set spines {VOUT V1 PG VIN VSS VBP VBN ENB RDY VREFF FB ISNS1 ISNS2 ENI PGMAX na nb pa pb p2 bx by
    gcl mcl cl}

# Stage 2's window, fast paths and clamp have their spines among their own devices.
# Run from the left edge, their wires put about 100 fF on each of these nodes, and the
# load-step undershoot at 1 nF tripled.
set inner_spines {wt wa wb wp u o x xb}
set labelled {VIN VSS VBP VBN ENB RDY VREFF FB PG VOUT ISNS1 ISNS2 ENI PGMAX V1}

set part_gap 0.6
set track_pitch 0.9
set spine_pitch 1.0
set band_pitch 3.5
set well_gap 5.0

# helpers
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {cut x y} {
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

proc device_cell {type w l} {
    global made
    if {![info exists made($type/$w/$l)]} {
        set made($type/$w/$l) [magic::gencell_makecell sg13g2::sg13_hv_$type \
            w $w l $l nf 1 m 1 topc 1 botc 0]
    }
    return $made($type/$w/$l)
}

# half of each device's parts in turn, an odd part in the middle, then the mirror image
proc interleave {group} {
    global parts
    set most 0
    foreach name $group { set most [expr {max($most, $parts($name))}] }
    set half {}
    set middle {}
    for {set round 0} {$round < $most / 2} {incr round} {
        foreach name $group {
            if {$round < $parts($name) / 2} { lappend half $name }
        }
    }
    foreach name $group {
        if {$parts($name) % 2} { lappend middle $name }
    }
    return [concat $half $middle [lreverse $half]]
}

foreach {name type w l count drain gate source} $devices {
    set parts($name) $count
    set part($name) [list $type [expr {round(100.0 * $w / $count) / 100.0}] $l $drain $gate $source]
}

set root [pwd]
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag erramp.gds] { file delete $old }
cellname rename (UNNAMED) erramp
load erramp

set x [expr {1.0 + $spine_pitch / 2.0}]
foreach net $spines {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set rows_x [expr {$x + 2.0}]
set rows_end $rows_x

# transistor rows
# Gates are contacted on top and their Metal2 stubs rise to the channel above the row, while
# drains and sources drop to the channel below, so stubs never cross. The offsets below are
# those of the generator's cell: contacts 0.19 um from the gate edge, diffusion 0.34 um beyond
# it, and the channel centre 0.095 um below the cell origin.
set y 0.0
set row_index 0
set tracks {}
foreach row $rows {
    set row_type [lindex $row 0]
    set wells [lrange $row 1 end]

    # parts of each well, with a dummy tied to the well at each end
    set row_parts {}
    foreach segment $wells {
        set well [lindex $segment 0]
        set order {}
        foreach group [lrange $segment 1 end] {
            set order [concat $order [interleave $group]]
        }
        lassign [lrange $part([lindex $order 0]) 1 2] first_w first_l
        lassign [lrange $part([lindex $order end]) 1 2] last_w last_l
        lappend row_parts [list dummy $row_type $first_w $first_l $well $well $well $well]
        foreach name $order {
            lappend row_parts [concat $name $part($name) $well]
        }
        lappend row_parts [list dummy $row_type $last_w $last_l $well $well $well $well]
    }

    set widest 0
    set down_nets {}
    foreach segment $wells {
        lappend down_nets [lindex $segment 0]
    }
    set up_nets {}
    foreach item $row_parts {
        lassign $item name type w l drain gate source
        set widest [expr {max($widest, $w)}]
        foreach net [list $drain $source] {
            if {$net ni $down_nets} { lappend down_nets $net }
        }
        if {$gate ni $up_nets} { lappend up_nets $gate }
    }
    foreach net [concat $down_nets $up_nets] {
        lappend channels($net) $row_index
    }

    # heights: bottom channel, tie, devices, top channel
    set down_track {}
    foreach net $down_nets {
        set y [expr {$y + $track_pitch}]
        dict set down_track $net $y
    }
    set tap_y [expr {$y + 1.5}]
    set center_y [expr {$tap_y + 1.2 + $widest / 2.0 + 0.095}]
    set y [expr {$center_y + $widest / 2.0 + 1.6}]
    set up_track {}
    foreach net $up_nets {
        set y [expr {$y + $track_pitch}]
        dict set up_track $net $y
    }

    # devices and their stubs: {x net from_y well}, and each well's extent: {net start end}
    set cursor $rows_x
    set down {}
    set up {}
    set extents {}
    set index 0
    foreach item $row_parts {
        lassign $item name type w l drain gate source well
        if {![llength $extents] || $well ne [lindex $extents end 0]} {
            if {[llength $extents]} {
                lset extents end 2 [expr {$cursor - $part_gap}]
                set cursor [expr {$cursor - $part_gap + $well_gap}]
            }
            lappend extents [list $well $cursor {}]
        }
        set half [expr {$l / 2.0 + 0.34}]
        set sd [expr {$l / 2.0 + 0.19}]
        set center [expr {$cursor + $half}]
        place [device_cell $type $w $l] [string map {. _} $name]_${row_index}_$index $center $center_y
        lappend down [list [expr {$center - $sd}] $drain $center_y $well] \
            [list [expr {$center + $sd}] $source $center_y $well]
        lappend up [list $center $gate [expr {$center_y + $w / 2.0 + 0.125}] $well]
        set cursor [expr {$cursor + 2 * $half + $part_gap}]
        incr index
    }
    set row_end [expr {$cursor - $part_gap}]
    lset extents end 2 $row_end
    set rows_end [expr {max($rows_end, $row_end + 0.9)}]

    # substrate or well tie under each well, its own stub at the left
    foreach extent $extents {
        lassign $extent well start end
        set tap_x1 [expr {$start - 1.0}]
        if {$row_type eq "nmos"} {
            rect hvpsd [expr {$tap_x1 - 0.07}] [expr {$tap_y - 0.15}] [expr {$end + 0.07}] [expr {$tap_y + 0.15}]
            rect hvpsc $tap_x1 [expr {$tap_y - 0.08}] $end [expr {$tap_y + 0.08}]
        } else {
            rect nwell [expr {$tap_x1 - 0.9}] [expr {$tap_y - 0.9}] [expr {$end + 0.9}] \
                [expr {$center_y + $widest / 2.0 + 0.6}]
            rect hvnsd [expr {$tap_x1 - 0.07}] [expr {$tap_y - 0.15}] [expr {$end + 0.07}] [expr {$tap_y + 0.15}]
            rect hvnsc $tap_x1 [expr {$tap_y - 0.08}] $end [expr {$tap_y + 0.08}]
        }
        rect m1 [expr {$tap_x1 - 0.05}] [expr {$tap_y - 0.13}] [expr {$end + 0.05}] [expr {$tap_y + 0.13}]
        set tap_x [expr {$start - 0.8}]
        rect m1 [expr {$tap_x - 0.2}] [expr {$tap_y - 0.2}] [expr {$tap_x + 0.2}] [expr {$tap_y + 0.2}]
        via via1 $tap_x $tap_y
        lappend down [list $tap_x $well $tap_y $well]
    }

    # Metal2 stubs
    foreach stub $down {
        lassign $stub sx net from_y well
        set track_y [dict get $down_track $net]
        rect m2 [expr {$sx - 0.1}] [expr {$track_y - 0.15}] [expr {$sx + 0.1}] [expr {$from_y + 0.15}]
        via via2 $sx $track_y
    }
    foreach stub $up {
        lassign $stub sx net from_y
        set track_y [dict get $up_track $net]
        rect m2 [expr {$sx - 0.1}] $from_y [expr {$sx + 0.1}] [expr {$track_y + 0.15}]
        via via2 $sx $track_y
    }

    # Metal3 tracks, drawn once every spine has its place: {net y stub_xs}
    foreach {channel stubs} [list $down_track $down $up_track $up] {
        dict for {net track_y} $channel {
            set xs {}
            foreach stub $stubs {
                if {[lindex $stub 1] eq $net} { lappend xs [lindex $stub 0] }
            }
            lappend tracks [list $net $track_y $xs]
            lappend stub_xs($net) {*}$xs
        }
    }
    set y [expr {$y + 2.0}]
    incr row_index
}

# Inner spines stand at the median of their net's stubs, moved right until they keep a spine
# pitch from the net's own Via2s and from the other spines.
foreach net $inner_spines {
    set xs [lsort -real $stub_xs($net)]
    set taken $xs
    foreach {other other_x} [array get spine_x] {
        lappend taken $other_x
    }
    set x [lindex $xs [expr {[llength $xs] / 2}]]
    set clear 0
    while {!$clear} {
        set clear 1
        foreach other_x $taken {
            if {abs($other_x - $x) < $spine_pitch} {
                set clear 0
                set x [expr {$x + 0.25}]
                break
            }
        }
    }
    set spine_x($net) $x
}

foreach track $tracks {
    lassign $track net track_y xs
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net)
        via via3 $spine_x($net) $track_y
        lappend spine_ys($net) $track_y
    }
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$track_y - 0.2}] \
        [expr {[lindex $xs end] + 0.25}] [expr {$track_y + 0.2}]
}

# Tracks of one net in two channels meet only at its spine, so a diode's gate and drain would
# otherwise be left apart without a word from Magic.
foreach {net found} [array get channels] {
    if {[llength $found] > 1 && ![info exists spine_x($net)]} {
        error "$net runs in more than one channel but has no spine"
    }
}

# capacitors: arrays in columns from the left, single units under the last column
set arrays {}
set singles {}
foreach {cap units side top_net bottom_net} $capacitors {
    if {$units > 1} {
        lappend arrays $cap $units $side $top_net $bottom_net
    } else {
        lappend singles $cap $side $top_net $bottom_net
    }
}

# one band for each array, each single unit and the single units' shared top plate
set band_count [expr {[llength $arrays] / 5 + [llength $singles] / 4}]
if {[llength $singles]} {
    incr band_count
}
set array_y [expr {$y + 9.0 + $band_pitch * ($band_count - 1)}]

# drops to the band under the array: {net layer x end}
set drops {}
set column 0
set last_bottom {}
foreach {cap units side top_net bottom_net} $arrays {
    set unit [magic::gencell_makecell sg13g2::cap_cmim w $side l $side nx 1 ny 1]
    set plate_half [expr {$side / 2.0 + 0.6}]
    set top_half [expr {$side / 2.0 - 0.2}]
    set row_y [expr {$array_y + $cap_pitch / 2.0}]
    lappend drops [list $top_net m6 [expr {($column + 0.5) * $cap_pitch}] [expr {$row_y - $top_half + 0.7}]]
    for {set c 0} {$c * $cap_rows < $units} {incr c} {
        set cx [expr {($column + 0.5) * $cap_pitch}]
        for {set r 0} {$r < $cap_rows && $c * $cap_rows + $r < $units} {incr r} {
            set cy [expr {$row_y + $r * $cap_pitch}]
            place $unit ${cap}_${c}_$r $cx $cy

            # plates joined up each column
            if {$r > 0} {
                rect m6 [expr {$cx - 0.82}] [expr {$cy - $cap_pitch + $top_half}] [expr {$cx + 0.82}] [expr {$cy - $top_half}]
                rect m5 [expr {$cx - 0.5}] [expr {$cy - $cap_pitch + $plate_half}] [expr {$cx + 0.5}] [expr {$cy - $plate_half}]
            }
        }

        # along the bottom row: top plates within a capacitor, bottom plates while their net holds
        if {$c > 0} {
            rect m6 [expr {$cx - $cap_pitch + $top_half}] [expr {$row_y - 0.82}] [expr {$cx - $top_half}] [expr {$row_y + 0.82}]
        }
        if {$bottom_net eq $last_bottom} {
            rect m5 [expr {$cx - $cap_pitch + $plate_half}] [expr {$row_y - 0.5}] [expr {$cx - $plate_half}] [expr {$row_y + 0.5}]
        }
        set last_bottom $bottom_net
        incr column
    }
}

# Single units hang below the band, right of the rows, from the top down. Their top plates
# share a net and are joined on TopMetal1. The first bottom plate rises straight to the band
# and every later one up the right edge of the column. Their band lines run from the outermost
# riser inwards, so no riser crosses a line of its own layer.
set cx [expr {($column - 0.5) * $cap_pitch}]
set lowest [expr {$array_y - 4.0 - $band_pitch * ($band_count - 1)}]
set single_drops {}
set r 0
foreach {cap side top_net bottom_net} $singles {
    set unit [magic::gencell_makecell sg13g2::cap_cmim w $side l $side nx 1 ny 1]
    set plate_half [expr {$side / 2.0 + 0.6}]
    set top_half [expr {$side / 2.0 - 0.2}]
    if {$cx - $plate_half < $rows_end + 2.0} {
        error "$cap overlaps the transistor rows"
    }
    set cy [expr {$lowest - 3.0 - ($r + 0.5) * $cap_pitch}]
    place $unit ${cap}_0_0 $cx $cy
    if {$r == 0} {
        set single_top $top_net
        set top_drop [list $top_net m6 [expr {$cx - 6.0}] [expr {$cy + $top_half - 0.7}]]
        lappend single_drops [list $bottom_net m5 [expr {$cx + 6.0}] [expr {$cy + $plate_half - 0.5}]]
    } else {
        if {$top_net ne $single_top} {
            error "single capacitors must share their top plate net"
        }
        rect m6 [expr {$cx - 6.82}] [expr {$cy + $top_half}] [expr {$cx - 5.18}] [expr {$cy + $cap_pitch - $top_half}]
        set edge_x [expr {$cx + $plate_half + 1.5 + 2.0 * ($r - 1)}]
        rect m5 [expr {$cx + $plate_half - 0.5}] [expr {$cy - 0.5}] [expr {$edge_x + 0.5}] [expr {$cy + 0.5}]
        set single_drops [linsert $single_drops 0 [list $bottom_net m5 $edge_x [expr {$cy - 0.5}]]]
    }
    incr r
}
if {[llength $singles]} {
    lappend drops {*}$single_drops $top_drop
}

# the band under the array, one line per drop, each from its spine
set band_y [expr {$array_y - 4.0}]
foreach drop $drops {
    lassign $drop net layer dx top
    set x $spine_x($net)
    set half [expr {$layer eq "m6" ? 0.82 : 0.5}]
    rect $layer [expr {min($x, $dx) - $half}] [expr {$band_y - $half}] [expr {max($x, $dx) + $half}] [expr {$band_y + $half}]
    rect $layer [expr {$dx - $half}] [expr {min($band_y, $top)}] [expr {$dx + $half}] [expr {max($band_y, $top)}]
    if {$layer eq "m6"} {
        rect via5 [expr {$x - 0.31}] [expr {$band_y - 0.31}] [expr {$x + 0.31}] [expr {$band_y + 0.31}]
    }
    via via4 $x $band_y
    lappend spine_ys($net) $band_y
    set band_y [expr {$band_y - $band_pitch}]
}

# array bottom plates straight down to their spine
set net [lindex $arrays 4]
set x $spine_x($net)
rect m5 [expr {$x - 0.31}] [expr {$array_y - 4.31}] [expr {$x + 0.31}] [expr {$array_y + 0.8}]
via via4 $x [expr {$array_y - 4.0}]
lappend spine_ys($net) [expr {$array_y - 4.0}]

# spines, labelled at their feet
foreach net [concat $spines $inner_spines] {
    set ys [lsort -real $spine_ys($net)]
    set x $spine_x($net)
    rect m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.25}]
    if {$net in $labelled} {
        box values [snap [expr {$x - 0.2}]]um [snap [expr {[lindex $ys 0] - 0.2}]]um \
            [snap [expr {$x + 0.2}]]um [snap [expr {[lindex $ys 0] + 0.2}]]um
        label $net c m4
    }
}

select top cell
puts "erramp: [box width] x [box height] um"
writeall force
gds write erramp.gds
cd $root
quit -noprompt
