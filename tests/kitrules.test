# LU.b and wide-line spacing, on small layouts written here as GDS

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# scratch folder for the layouts, removed at the end
close [file tempfile scratch kitrules]
file delete $scratch
file mkdir $scratch
set layoutCount 0

# run one measurement, keep exit code, figures and both streams
proc measure {script args} {
    close [file tempfile outFile]
    close [file tempfile errFile]
    set code [catch {exec [info nameofexecutable] [file join $::root measure $script.tcl] {*}$args >$outFile 2>$errFile}]
    set result [dict create code $code]
    foreach {key path} [list stdout $outFile stderr $errFile] {
        set channel [open $path]
        dict set result $key [string trim [read $channel]]
        close $channel
    }
    set figures [dict create]
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict set result figures $figures
    file delete $outFile $errFile
    return $result
}

proc figure {result name} {
    if {![dict exists $result figures $name]} {
        return "no $name in: [dict get $result stdout] [dict get $result stderr]"
    }
    return [dict get $result figures $name]
}

proc within {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        return "$value, expected $expected +/- $tolerance"
    }
    return ok
}

# a failed run: non-zero exit, no figure, and a message matching the pattern
proc refused {result {pattern ?*}} {
    list [expr {[dict get $result code] != 0}] [dict get $result stdout] \
        [string match $pattern [dict get $result stderr]]
}

# number of output lines matching a pattern
proc lines {result pattern} {
    llength [lsearch -all -glob [split [dict get $result stdout] \n] $pattern]
}

# GDS writer
set layerNumbers {
    activ {1 0} psd {14 0} nwell {31 0} gatpoly {5 0} metal1 {8 0} metal2 {10 0}
    metal3 {30 0} metal4 {50 0} metal5 {67 0} topmetal2 {134 0}
}

proc gdsRecord {type datatype {payload {}}} {
    return [binary format Scc [expr {4 + [string length $payload]}] $type $datatype]$payload
}

proc gdsString {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# excess-64 base-16 real
proc gdsReal {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0 ** 56))}]
    return [binary format W [expr {($sign << 63) | ($exponent << 56) | $mantissa}]]
}

proc gdsPoints {points grid} {
    return [gdsRecord 16 3 [binary format I* [lmap value $points {expr {round($value * $grid)}}]]]
}

proc gdsLayer {name} {
    lassign [dict get $::layerNumbers $name] layer datatype
    return [gdsRecord 13 2 [binary format S $layer]][gdsRecord 14 2 [binary format S $datatype]]
}

proc gdsElement {element grid} {
    set rest [lassign $element kind]
    switch -- $kind {
        box {
            lassign $rest layer x1 y1 x2 y2
            return [gdsRecord 8 0][gdsLayer $layer][gdsPoints [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] $grid][gdsRecord 17 0]
        }
        poly {
            lassign $rest layer points
            lappend points {*}[lrange $points 0 1]
            return [gdsRecord 8 0][gdsLayer $layer][gdsPoints $points $grid][gdsRecord 17 0]
        }
        boxElement {
            lassign $rest layer x1 y1 x2 y2
            lassign [dict get $::layerNumbers $layer] number
            return [gdsRecord 45 0][gdsRecord 13 2 [binary format S $number]][gdsRecord 46 2 [binary format S 0]][gdsPoints [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] $grid][gdsRecord 17 0]
        }
        path {
            lassign $rest layer width type points
            return [gdsRecord 9 0][gdsLayer $layer][gdsRecord 33 2 [binary format S $type]][gdsRecord 15 3 [binary format I [expr {round($width * $grid)}]]][gdsPoints $points $grid][gdsRecord 17 0]
        }
        sref {
            lassign $rest name x y angle mirror magnification
            set data [gdsRecord 10 0][gdsRecord 18 6 [gdsString $name]]
            append data [gdsRecord 26 1 [binary format S [expr {$mirror eq "mirror" ? 0x8000 : 0}]]]
            if {$magnification ne ""} {
                append data [gdsRecord 27 5 [gdsReal $magnification]]
            }
            if {$angle ne ""} {
                append data [gdsRecord 28 5 [gdsReal $angle]]
            }
            return $data[gdsPoints [list $x $y] $grid][gdsRecord 17 0]
        }
        aref {
            lassign $rest name columns rows x y columnPitch rowPitch
            set data [gdsRecord 11 0][gdsRecord 18 6 [gdsString $name]][gdsRecord 19 2 [binary format SS $columns $rows]]
            set points [list $x $y [expr {$x + $columns * $columnPitch}] $y $x [expr {$y + $rows * $rowPitch}]]
            return $data[gdsPoints $points $grid][gdsRecord 17 0]
        }
    }
    error "unknown element $kind"
}

# cells as name {element ...}, coordinates in um, database unit in um
proc writeGds {path cells {dbu 0.001}} {
    set grid [expr {1.0 / $dbu}]
    set date [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set data [gdsRecord 0 2 [binary format S 600]][gdsRecord 1 2 $date][gdsRecord 2 6 [gdsString test]]
    append data [gdsRecord 3 5 [gdsReal $dbu][gdsReal [expr {$dbu * 1e-6}]]]
    foreach {name elements} $cells {
        append data [gdsRecord 5 2 $date][gdsRecord 6 6 [gdsString $name]]
        foreach element $elements {
            append data [gdsElement $element $grid]
        }
        append data [gdsRecord 7 0]
    }
    append data [gdsRecord 4 0]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc layoutFile {cells {dbu 0.001}} {
    return [writeGds [file join $::scratch layout[incr ::layoutCount].gds] $cells $dbu]
}

# top cell "top" with its elements, other cells after
proc check {elements args} {
    return [measure kitrules [layoutFile [list top $elements {*}$args]] -cell top]
}

# layout pieces
proc nplus {x1 y1 x2 y2} {
    return [list [list box activ $x1 $y1 $x2 $y2]]
}

proc tie {x1 y1 x2 y2} {
    return [list [list box activ $x1 $y1 $x2 $y2] [list box psd $x1 $y1 $x2 $y2]]
}

proc well {x1 y1 x2 y2} {
    return [list [list box nwell $x1 $y1 $x2 $y2]]
}

proc metal {layer x1 y1 x2 y2} {
    return [list [list box $layer $x1 $y1 $x2 $y2]]
}

# far from the cases: an N+ area 1 um from its tie, and a lone Metal1 square
set feolPass [concat [nplus -100 -100 -99 -99] [tie -99 -100 -98 -99]]
set metalStub [metal metal1 -100 -110 -99.8 -109.8]

# a wide and a narrow line at a space, the wide one first or second
proc widePair {layer wide narrow length space {order wide}} {
    set wideLine [metal $layer 0 0 $wide $length]
    set x [expr {$wide + $space}]
    set narrowLine [metal $layer $x 0 [expr {$x + $narrow}] $length]
    if {$order eq "wide"} {
        return [concat $wideLine $narrowLine $::feolPass]
    }
    return [concat $narrowLine $wideLine $::feolPass]
}

# LU.b, known distances

test kitrules-1.1 {tie 19.9 um from the far edge holds} -body {
    set result [check [concat [nplus 0 0 1 1] [tie 19.9 0 21 1] $metalStub]]
    list [dict get $result code] [within [figure $result lub_worst_um] 19.9 0.001] [lines $result *violation*]
} -result {0 ok 0}

test kitrules-1.2 {tie 20.1 um from the far edge is broken} -body {
    set result [check [concat [nplus 0 0 1 1] [tie 20.1 0 21 1] $metalStub]]
    list [dict get $result code] [within [figure $result lub_worst_um] 20.1 0.001] \
        [lines $result {LU.b violation: N+ Activ at (0, *) is 20.1 um*}]
} -result {1 ok 1}

# 3-4-5 triangles, so a square or diamond distance would land on the wrong side of 20 um
test kitrules-1.3 {diagonal tie at 19.9 um holds} -body {
    set result [check [concat [nplus 0 0 1 1] [tie 11.94 15.92 13 17] $metalStub]]
    list [dict get $result code] [within [figure $result lub_worst_um] 19.9 0.001]
} -result {0 ok}

test kitrules-1.4 {diagonal tie at 20.1 um is broken} -body {
    set result [check [concat [nplus 0 0 1 1] [tie 12.06 16.08 13 17] $metalStub]]
    list [dict get $result code] [within [figure $result lub_worst_um] 20.1 0.001]
} -result {1 ok}

# ties at both ends of a strip, so every corner touches a tie and the worst point is in the middle
test kitrules-1.5 {worst point inside a strip between two ties} -body {
    set result [check [concat [tie -1 0 0 1] [nplus 0 0 39.8 1] [tie 39.8 0 40.8 1] $metalStub]]
    list [dict get $result code] [within [figure $result lub_worst_um] 19.9 0.001]
} -result {0 ok}

test kitrules-1.6 {strip too long between two ties} -body {
    set result [check [concat [tie -1 0 0 1] [nplus 0 0 40.2 1] [tie 40.2 0 41.2 1] $metalStub]]
    list [dict get $result code] [within [figure $result lub_worst_um] 20.1 0.001] \
        [lines $result {LU.b violation: N+ Activ at (20.1, *}]
} -result {1 ok 1}

test kitrules-1.7 {butted tie, N+ is Activ outside pSD} -body {
    set elements [concat [list {box activ 0 0 6 1} {box psd 4 -0.2 6.2 1.2}] $metalStub]
    set result [check $elements]
    list [dict get $result code] [within [figure $result lub_worst_um] 4.0 0.001]
} -result {0 ok}

# LU.b, worst of two areas
set nearArea [concat [nplus 0 0 1 1] [tie 13 0 14 1]]
set farArea [concat [nplus 0 100 1 101] [tie 17 100 18 101]]

test kitrules-2.1 {nearer area first} -body {
    set result [check [concat $nearArea $farArea $metalStub]]
    list [dict get $result code] [within [figure $result lub_worst_um] 17.0 0.001]
} -result {0 ok}

test kitrules-2.2 {farther area first} -body {
    set result [check [concat $farArea $nearArea $metalStub]]
    list [dict get $result code] [within [figure $result lub_worst_um] 17.0 0.001]
} -result {0 ok}

# LU.b, NWell
test kitrules-3.1 {N+ inside NWell is an ntap and ignored} -body {
    set far [nplus 0 50 1 51]
    set with [check [concat $nearArea $far [well -1 49 2 52] $metalStub]]
    set without [check [concat $nearArea $far $metalStub]]
    list [dict get $with code] [within [figure $with lub_worst_um] 13.0 0.001] [dict get $without code]
} -result {0 ok 1}

test kitrules-3.2 {tie inside NWell does not count} -body {
    set result [check [concat [nplus 0 0 1 1] [tie 3 0 4 1] [well 2.5 -0.5 4.5 1.5] [tie 15 0 16 1] $metalStub]]
    list [dict get $result code] [within [figure $result lub_worst_um] 15.0 0.001]
} -result {0 ok}

# LU.b, placements; the child N+ is at (5, 0) to (6, 1) and the cell is placed at (10, 20)
set child [list nfet [nplus 5 0 6 1]]
set placedTie [concat [tie 7 16 8 17] $metalStub]

test kitrules-4.1 {SREF rotated by 90 degrees} -body {
    set result [check [concat [list {sref nfet 10 20 90 {}}] $placedTie] {*}$child]
    within [figure $result lub_worst_um] [expr {sqrt(85.0)}] 0.001
} -result ok

test kitrules-4.2 {SREF mirrored, then rotated by 90 degrees} -body {
    set result [check [concat [list {sref nfet 10 20 90 mirror}] $placedTie] {*}$child]
    within [figure $result lub_worst_um] [expr {sqrt(90.0)}] 0.001
} -result ok

test kitrules-4.3 {SREF mirrored only} -body {
    set result [check [concat [list {sref nfet 10 20 {} mirror}] $placedTie] {*}$child]
    within [figure $result lub_worst_um] [expr {sqrt(73.0)}] 0.001
} -result ok

test kitrules-4.4 {SREF rotated by 270 degrees} -body {
    set result [check [concat [list {sref nfet 10 20 270 {}}] $placedTie] {*}$child]
    within [figure $result lub_worst_um] [expr {sqrt(13.0)}] 0.001
} -result ok

test kitrules-4.5 {AREF of 3 columns and 2 rows} -body {
    set result [check [concat [list {aref cell 3 2 0 0 5 4}] [tie -2 0 -1 1] $metalStub] cell [nplus 0 0 1 1]]
    within [figure $result lub_worst_um] [expr {sqrt(160.0)}] 0.001
} -result ok

test kitrules-4.6 {two levels of hierarchy} -body {
    set result [check [concat [list {sref middle 10 20 90 {}}] $placedTie] middle [list {sref nfet 0 0 90 mirror}] {*}$child]
    within [figure $result lub_worst_um] 5.0 0.001
} -result ok

test kitrules-4.7 {database unit of 5 nm} -body {
    set path [layoutFile [list top [concat [nplus 0 0 1 1] [tie 19.9 0 21 1] $metalStub]] 0.005]
    set result [measure kitrules $path -cell top]
    list [dict get $result code] [within [figure $result lub_worst_um] 19.9 0.001]
} -result {0 ok}

# Metal1, wider than 0.3 um, run above 1 um, 0.22 um
test kitrules-5.1 {Metal1 wide line at 0.23 um holds} -body {
    set result [check [widePair metal1 0.5 0.16 5 0.23]]
    list [dict get $result code] [within [figure $result m1_wide_space_um] 0.23 0.0005]
} -result {0 ok}

test kitrules-5.2 {Metal1 wide line at exactly 0.22 um holds} -body {
    set result [check [widePair metal1 0.5 0.16 5 0.22]]
    list [dict get $result code] [within [figure $result m1_wide_space_um] 0.22 0.0005]
} -result {0 ok}

test kitrules-5.3 {Metal1 wide line at 0.21 um is broken} -body {
    set result [check [widePair metal1 0.5 0.16 5 0.21]]
    list [dict get $result code] [within [figure $result m1_wide_space_um] 0.21 0.0005] \
        [lines $result {M1.e violation: Metal1 space 0.21 um at (0.605, 2.5)*}]
} -result {1 ok 1}

test kitrules-5.4 {Metal1 wide line second in the file} -body {
    set result [check [widePair metal1 0.5 0.16 5 0.21 narrow]]
    list [dict get $result code] [within [figure $result m1_wide_space_um] 0.21 0.0005]
} -result {1 ok}

test kitrules-5.5 {Metal1 run of 0.99 um and of exactly 1 um, rule not applied} -body {
    set short [check [concat [metal metal1 0 0 0.5 5] [metal metal1 0.7 0 0.86 0.99] $feolPass]]
    set exact [check [concat [metal metal1 0 0 0.5 5] [metal metal1 0.7 0 0.86 1.0] $feolPass]]
    list [dict get $short code] [lines $short {m1_wide_space_um: no pair*}] \
        [dict get $exact code] [lines $exact {m1_wide_space_um: no pair*}]
} -result {0 1 0 1}

test kitrules-5.6 {Metal1 run of 1.01 um, rule applied} -body {
    set result [check [concat [metal metal1 0 0 0.5 5] [metal metal1 0.7 0 0.86 1.01] $feolPass]]
    list [dict get $result code] [within [figure $result m1_wide_space_um] 0.2 0.0005]
} -result {1 ok}

test kitrules-5.7 {Metal1 lines exactly 0.3 um wide are not wide} -body {
    set result [check [widePair metal1 0.3 0.3 5 0.2]]
    list [dict get $result code] [lines $result {m1_wide_space_um: no pair*}]
} -result {0 1}

test kitrules-5.8 {Metal1 wide line of two rectangles side by side} -body {
    set result [check [concat [metal metal1 0 0 0.25 5] [metal metal1 0.25 0 0.5 5] [metal metal1 0.71 0 0.87 5] $feolPass]]
    list [dict get $result code] [within [figure $result m1_wide_space_um] 0.21 0.0005]
} -result {1 ok}

test kitrules-5.9 {Metal1 wide line of two rectangles end to end, run only when merged} -body {
    set result [check [concat [metal metal1 0 0 0.5 0.6] [metal metal1 0 0.6 0.5 1.2] [metal metal1 0.71 0 0.87 1.2] $feolPass]]
    list [dict get $result code] [within [figure $result m1_wide_space_um] 0.21 0.0005]
} -result {1 ok}

test kitrules-5.10 {Metal1 smallest of two spaces, in both orders} -body {
    set first [concat [metal metal1 0 0 0.5 5] [metal metal1 0.75 0 0.91 5]]
    set second [concat [metal metal1 0 10 0.5 15] [metal metal1 0.73 10 0.89 15]]
    set one [check [concat $first $second $feolPass]]
    set two [check [concat $second $first $feolPass]]
    list [within [figure $one m1_wide_space_um] 0.23 0.0005] [within [figure $two m1_wide_space_um] 0.23 0.0005]
} -result {ok ok}

test kitrules-5.11 {Metal1 wide line drawn as a path, narrow line as a BOX element} -body {
    set elements [concat [list {path metal1 0.5 2 {0.25 0.25 0.25 4.75}} {boxElement metal1 0.71 0 0.87 5}] $feolPass]
    set result [check $elements]
    list [dict get $result code] [within [figure $result m1_wide_space_um] 0.21 0.0005]
} -result {1 ok}

# stubs every 1 um split the drawn edge of the rail, the edge of its wide part runs on
test kitrules-5.12 {Metal1 rail with short stubs keeps its run} -body {
    set elements [concat [metal metal1 0 0 0.5 5] [metal metal1 0.8 0 0.96 5] $feolPass]
    foreach y {0.9 1.9 2.9 3.9} {
        lappend elements [list box metal1 0.5 $y 0.6 [expr {$y + 0.16}]]
    }
    set result [check $elements]
    list [dict get $result code] [within [figure $result m1_wide_space_um] 0.3 0.0005]
} -result {0 ok}

test kitrules-5.13 {Metal1 at 0.21 um with a 5 nm database unit} -body {
    set result [measure kitrules [layoutFile [list top [widePair metal1 0.5 0.16 5 0.21]] 0.005] -cell top]
    list [dict get $result code] [within [figure $result m1_wide_space_um] 0.21 0.0005]
} -result {1 ok}

# Metal2 to Metal5, wider than 0.39 um, run above 1 um, 0.24 um
test kitrules-6.1 {Metal2 to Metal5 wide line at 0.25 um holds} -body {
    lmap layer {metal2 metal3 metal4 metal5} {
        set result [check [widePair $layer 0.4 0.2 5 0.25]]
        list [dict get $result code] [within [figure $result mx_wide_space_um] 0.25 0.0005]
    }
} -result {{0 ok} {0 ok} {0 ok} {0 ok}}

test kitrules-6.2 {Metal2 to Metal5 wide line at 0.23 um is broken} -body {
    lmap layer {metal2 metal3 metal4 metal5} number {2 3 4 5} {
        set result [check [widePair $layer 0.4 0.2 5 0.23]]
        list [dict get $result code] [within [figure $result mx_wide_space_um] 0.23 0.0005] \
            [lines $result "M$number.e violation: Metal$number space 0.23 um*"]
    }
} -result {{1 ok 1} {1 ok 1} {1 ok 1} {1 ok 1}}

test kitrules-6.3 {Metal3 wide line second in the file} -body {
    set result [check [widePair metal3 0.4 0.2 5 0.23 narrow]]
    list [dict get $result code] [within [figure $result mx_wide_space_um] 0.23 0.0005]
} -result {1 ok}

test kitrules-6.4 {Metal2 run of 0.99 um not applied, 1.01 um applied} -body {
    set short [check [concat [metal metal2 0 0 0.4 5] [metal metal2 0.62 0 0.82 0.99] $feolPass]]
    set long [check [concat [metal metal2 0 0 0.4 5] [metal metal2 0.62 0 0.82 1.01] $feolPass]]
    list [dict get $short code] [lines $short {mx_wide_space_um: no pair*}] \
        [dict get $long code] [within [figure $long mx_wide_space_um] 0.22 0.0005]
} -result {0 1 1 ok}

test kitrules-6.5 {Metal2 lines 0.39 um wide are not wide} -body {
    set result [check [widePair metal2 0.39 0.39 5 0.22]]
    list [dict get $result code] [lines $result {mx_wide_space_um: no pair*}]
} -result {0 1}

test kitrules-6.6 {Metal4 wide line of two rectangles side by side} -body {
    set result [check [concat [metal metal4 0 0 0.2 5] [metal metal4 0.2 0 0.4 5] [metal metal4 0.63 0 0.83 5] $feolPass]]
    list [dict get $result code] [within [figure $result mx_wide_space_um] 0.23 0.0005]
} -result {1 ok}

test kitrules-6.7 {smallest space over Metal2 to Metal5, in both layer orders} -body {
    set one [check [concat [widePair metal2 0.4 0.2 5 0.25] [widePair metal3 0.4 0.2 5 0.26]]]
    set two [check [concat [widePair metal2 0.4 0.2 5 0.26] [widePair metal3 0.4 0.2 5 0.25]]]
    list [within [figure $one mx_wide_space_um] 0.25 0.0005] [within [figure $two mx_wide_space_um] 0.25 0.0005]
} -result {ok ok}

# Metal1 to Metal5, wider than 10 um, run above 10 um, 0.6 um
test kitrules-7.1 {Metal1 plate at 0.61 um holds} -body {
    set result [check [widePair metal1 10.5 0.16 12 0.61]]
    list [dict get $result code] [within [figure $result wide10_space_um] 0.61 0.0005] \
        [within [figure $result m1_wide_space_um] 0.61 0.0005]
} -result {0 ok ok}

test kitrules-7.2 {Metal1 plate at 0.59 um is broken} -body {
    set result [check [widePair metal1 10.5 0.16 12 0.59]]
    list [dict get $result code] [within [figure $result wide10_space_um] 0.59 0.0005] \
        [lines $result {M1.f violation: Metal1 space 0.59 um*}] [lines $result {M1.e violation*}]
} -result {1 ok 1 0}

test kitrules-7.3 {Metal4 plate second in the file} -body {
    set result [check [widePair metal4 10.5 0.2 12 0.59 narrow]]
    list [dict get $result code] [within [figure $result wide10_space_um] 0.59 0.0005] \
        [lines $result {M4.f violation*}]
} -result {1 ok 1}

test kitrules-7.4 {Metal1 plate run of 9.9 um not applied, 10.1 um applied} -body {
    set short [check [concat [metal metal1 0 0 10.5 12] [metal metal1 11.09 0 11.25 9.9] $feolPass]]
    set long [check [concat [metal metal1 0 0 10.5 12] [metal metal1 11.09 0 11.25 10.1] $feolPass]]
    list [dict get $short code] [lines $short {wide10_space_um: no pair*}] [within [figure $short m1_wide_space_um] 0.59 0.0005] \
        [dict get $long code] [within [figure $long wide10_space_um] 0.59 0.0005]
} -result {0 1 ok 1 ok}

test kitrules-7.5 {Metal1 plates exactly 10 um wide are not wide} -body {
    set result [check [widePair metal1 10 10 12 0.59]]
    list [dict get $result code] [lines $result {wide10_space_um: no pair*}] [within [figure $result m1_wide_space_um] 0.59 0.0005]
} -result {0 1 ok}

test kitrules-7.6 {Metal5 plate of two rectangles side by side} -body {
    set result [check [concat [metal metal5 0 0 5.25 12] [metal metal5 5.25 0 10.5 12] [metal metal5 11.09 0 11.29 12] $feolPass]]
    list [dict get $result code] [within [figure $result wide10_space_um] 0.59 0.0005]
} -result {1 ok}

# TopMetal2, wider than 5 um, run above 50 um, 5 um
test kitrules-8.1 {TopMetal2 wide line at 5.1 um holds} -body {
    set result [check [widePair topmetal2 6 2 60 5.1]]
    list [dict get $result code] [within [figure $result tm2_wide_space_um] 5.1 0.0005]
} -result {0 ok}

test kitrules-8.2 {TopMetal2 wide line at 4.9 um is broken} -body {
    set result [check [widePair topmetal2 6 2 60 4.9]]
    list [dict get $result code] [within [figure $result tm2_wide_space_um] 4.9 0.0005] \
        [lines $result {TM2.bR violation: TopMetal2 space 4.9 um at (8.45, 30)*}]
} -result {1 ok 1}

test kitrules-8.3 {TopMetal2 wide line second in the file} -body {
    set result [check [widePair topmetal2 6 2 60 4.9 narrow]]
    list [dict get $result code] [within [figure $result tm2_wide_space_um] 4.9 0.0005]
} -result {1 ok}

test kitrules-8.4 {TopMetal2 run of 49.9 um not applied, 50.1 um applied} -body {
    set short [check [concat [metal topmetal2 0 0 6 60] [metal topmetal2 10.9 0 12.9 49.9] $feolPass]]
    set long [check [concat [metal topmetal2 0 0 6 60] [metal topmetal2 10.9 0 12.9 50.1] $feolPass]]
    list [dict get $short code] [lines $short {tm2_wide_space_um: no pair*}] \
        [dict get $long code] [within [figure $long tm2_wide_space_um] 4.9 0.0005]
} -result {0 1 1 ok}

test kitrules-8.5 {TopMetal2 lines exactly 5 um wide are not wide} -body {
    set result [check [widePair topmetal2 5 5 60 4.9]]
    list [dict get $result code] [lines $result {tm2_wide_space_um: no pair*}]
} -result {0 1}

test kitrules-8.6 {TopMetal2 wide line of two rectangles side by side} -body {
    set result [check [concat [metal topmetal2 0 0 3 60] [metal topmetal2 3 0 6 60] [metal topmetal2 10.9 0 12.9 60] $feolPass]]
    list [dict get $result code] [within [figure $result tm2_wide_space_um] 4.9 0.0005]
} -result {1 ok}

# inputs that must be refused
set goodLayout [layoutFile [list top [concat [nplus 0 0 1 1] [tie 5 0 6 1] $metalStub]]]

proc damaged {name bytes} {
    set path [file join $::scratch $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

proc goodBytes {} {
    set channel [open $::goodLayout rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

test kitrules-9.1 {the good layout passes} -body {
    dict get [measure kitrules $goodLayout -cell top] code
} -result 0

test kitrules-9.2 {missing file} -body {
    refused [measure kitrules [file join $scratch no_such_file.gds] -cell top] {*cannot read*}
} -result {1 {} 1}

test kitrules-9.3 {a folder instead of a file} -body {
    refused [measure kitrules $scratch -cell top] {*cannot read*}
} -result {1 {} 1}

test kitrules-9.4 {file cut inside a record} -body {
    set bytes [goodBytes]
    set path [damaged cut [string range $bytes 0 end-9]]
    refused [measure kitrules $path -cell top] {*truncated*}
} -result {1 {} 1}

test kitrules-9.5 {file cut before ENDLIB} -body {
    set bytes [goodBytes]
    set path [damaged noend [string range $bytes 0 end-4]]
    refused [measure kitrules $path -cell top] {*truncated*}
} -result {1 {} 1}

test kitrules-9.6 {text file} -body {
    set path [damaged text "this is not a layout\n"]
    refused [measure kitrules $path -cell top]
} -result {1 {} 1}

test kitrules-9.7 {odd record length in the middle} -body {
    set bytes [goodBytes]
    set path [damaged odd [string replace $bytes 34 35 [binary format S 7]]]
    refused [measure kitrules $path -cell top]
} -result {1 {} 1}

test kitrules-9.8 {unknown top cell} -body {
    refused [measure kitrules $goodLayout -cell nosuchcell] {*no cell nosuchcell*}
} -result {1 {} 1}

test kitrules-9.9 {no -cell option} -body {
    refused [measure kitrules $goodLayout]
} -result {1 {} 1}

test kitrules-9.10 {none of the measured layers} -body {
    refused [check [list {box gatpoly 0 0 1 1}]]
} -result {1 {} 1}

test kitrules-9.11 {N+ and tie but no metal} -body {
    refused [check [concat [nplus 0 0 1 1] [tie 5 0 6 1]]] {*Metal1*cannot be checked*}
} -result {1 {} 1}

test kitrules-9.12 {metal but no N+ outside NWell} -body {
    refused [check [concat [nplus 0 0 1 1] [well -1 -1 2 2] [tie 5 0 6 1] $metalStub]] {*no N+ Activ*}
} -result {1 {} 1}

test kitrules-9.13 {N+ without any tie} -body {
    refused [check [concat [nplus 0 0 1 1] $metalStub]] {*no pSD Activ tie*}
} -result {1 {} 1}

test kitrules-9.14 {magnified SREF} -body {
    refused [check [concat [list {sref nfet 0 0 {} {} 2.0}] $placedTie] {*}$child] {*magnified*}
} -result {1 {} 1}

test kitrules-9.15 {SREF rotated by 45 degrees} -body {
    refused [check [concat [list {sref nfet 0 0 45 {}}] $placedTie] {*}$child] {*rotated by 45*}
} -result {1 {} 1}

test kitrules-9.16 {45-degree edge on Metal1} -body {
    refused [check [concat [list {poly metal1 {0 0 2 0 3 1 0 1}}] $feolPass]] {*non-Manhattan*}
} -result {1 {} 1}

test kitrules-9.17 {round path end on Metal1} -body {
    refused [check [concat [list {path metal1 0.5 1 {0 0 0 5}}] $feolPass]] {*not Manhattan*}
} -result {1 {} 1}

test kitrules-9.18 {reference to an undefined cell} -body {
    refused [check [concat [list {sref missing 0 0 {} {}}] $placedTie]] {*not defined*}
} -result {1 {} 1}

test kitrules-9.19 {45-degree edge on a layer that is not measured} -body {
    set result [check [concat [list {poly gatpoly {0 0 2 0 3 1 0 1}}] $feolPass $metalStub]]
    list [dict get $result code] [within [figure $result lub_worst_um] 1.0 0.001]
} -result {0 ok}

file delete -force $scratch
cleanupTests
