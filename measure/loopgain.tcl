# usage: tclsh measure/loopgain.tcl FILE  (gm_db is printed only if the phase falls through -180 deg above the crossing)

proc isNumber {field} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]
}

# wrdata reader
proc readWrdata {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel

    set names {}
    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            if {[isNumber [lindex $fields 0]]} {
                error "$path has no header line"
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path line $lineNumber has [llength $fields] fields, the header has [llength $names]"
        }
        foreach field $fields {
            if {[regexp -nocase {^[-+]?nan} $field]} {
                error "$path line $lineNumber holds NaN"
            }
            if {![isNumber $field] || abs(double($field)) > 1.7976931348623157e308} {
                error "$path line $lineNumber: cannot read \"$field\" as a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $names] == 0} {
        error "$path is empty"
    }
    return [dict create path $path names $names rows $rows]
}

proc findColumn {data name width} {
    set found [lsearch -all -exact -nocase [dict get $data names] $name]
    set count [llength $found]
    if {$count == 0} {
        error "no column $name in [dict get $data path]"
    }
    if {$count == 2 && [lindex $found 1] == [lindex $found 0] + 1} {
        set kind complex
    } elseif {$count == 1} {
        set kind real
    } else {
        error "column $name appears $count times in [dict get $data path]"
    }
    if {$width == 2 && $kind eq "real"} {
        error "$name is a real vector, a complex one is needed"
    }
    if {$width == 1 && $kind eq "complex"} {
        error "$name is a complex vector, a real one is needed"
    }
    return [lindex $found 0]
}

proc column {data index} {
    set values {}
    foreach row [dict get $data rows] {
        lappend values [expr {double([lindex $row $index])}]
    }
    return $values
}

proc complexColumn {data name} {
    set index [findColumn $data $name 2]
    return [lmap re [column $data $index] im [column $data [expr {$index + 1}]] {list $re $im}]
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh loopgain.tcl FILE"
    }
    set data [readWrdata [lindex $arguments 0]]
    set frequencies [column $data 0]
    set tvList [complexColumn $data tv]
    set tiList [complexColumn $data ti]
    set count [llength $frequencies]
    if {$count < 3} {
        error "$count frequency points, at least 3 are needed"
    }

    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "frequency $frequency is not positive and rising"
        }
        set previous $frequency
    }

    # combine the two injections
    set logFrequency {}
    set logMagnitude {}
    set rawPhase {}
    foreach frequency $frequencies tv $tvList ti $tiList {
        lassign $tv a b
        lassign $ti c d
        set numeratorRe [expr {$a * $c - $b * $d - 1.0}]
        set numeratorIm [expr {$a * $d + $b * $c}]
        set denominatorRe [expr {$a + $c + 2.0}]
        set denominatorIm [expr {$b + $d}]
        set denominator [expr {$denominatorRe ** 2 + $denominatorIm ** 2}]
        if {$denominator == 0.0} {
            error "Tv + Ti + 2 is zero at $frequency Hz"
        }
        set re [expr {($numeratorRe * $denominatorRe + $numeratorIm * $denominatorIm) / $denominator}]
        set im [expr {($numeratorIm * $denominatorRe - $numeratorRe * $denominatorIm) / $denominator}]
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "loop gain is zero at $frequency Hz"
        }
        lappend logFrequency [expr {log($frequency)}]
        lappend logMagnitude [expr {log($magnitude)}]
        lappend rawPhase [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
    }

    # unwrap phase
    set phase [list [lindex $rawPhase 0]]
    for {set i 1} {$i < $count} {incr i} {
        set step [expr {[lindex $rawPhase $i] - [lindex $rawPhase $i-1]}]
        set step [expr {$step - 360.0 * round($step / 360.0)}]
        lappend phase [expr {[lindex $phase end] + $step}]
    }

    # unity crossings, worst margin
    if {[lindex $logMagnitude 0] < 0.0} {
        error "|T| is below 1 at the lowest frequency"
    }
    set worst {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set y0 [lindex $logMagnitude $i]
        set y1 [lindex $logMagnitude $i+1]
        if {$y0 < 0.0 || $y1 >= 0.0} {
            continue
        }
        set fraction [expr {$y0 / ($y0 - $y1)}]
        set x [expr {[lindex $logFrequency $i] + $fraction * ([lindex $logFrequency $i+1] - [lindex $logFrequency $i])}]
        set phaseAt [expr {[lindex $phase $i] + $fraction * ([lindex $phase $i+1] - [lindex $phase $i])}]
        if {$worst eq "" || 180.0 + $phaseAt < [dict get $worst margin]} {
            set worst [dict create index $i x $x phase $phaseAt margin [expr {180.0 + $phaseAt}]]
        }
    }
    if {$worst eq ""} {
        error "|T| never falls through 1"
    }

    # gain margin above the crossing
    set gainMargin {}
    set previousY 0.0
    set previousPhase [dict get $worst phase]
    for {set i [expr {[dict get $worst index] + 1}]} {$i < $count} {incr i} {
        set y [lindex $logMagnitude $i]
        set p [lindex $phase $i]
        if {$previousPhase > -180.0 && $p <= -180.0} {
            set fraction [expr {($previousPhase + 180.0) / ($previousPhase - $p)}]
            set yAt [expr {$previousY + $fraction * ($y - $previousY)}]
            set gainMargin [expr {-20.0 * $yAt / log(10.0)}]
            break
        }
        set previousY $y
        set previousPhase $p
    }

    set lines [list \
        "ugf_hz = [format %.6g [expr {exp([dict get $worst x])}]]" \
        "pm_deg = [format %.6g [dict get $worst margin]]"]
    if {$gainMargin ne ""} {
        lappend lines "gm_db = [format %.6g $gainMargin]"
    }
    return $lines
}

if {[catch {main $argv} result]} {
    puts stderr "loopgain: $result"
    exit 1
}
puts [join $result \n]
exit 0
