# usage: tclsh measure/loopgain.tcl FILE  (gm_db is printed only if the phase falls through -180 deg above the crossing)

source [file join [file dirname [info script]] records.tcl]

# T = (Tv Ti - 1)/(Tv + Ti + 2) at every frequency, as ln|T| and unwrapped phase in degrees
proc loopGain {data} {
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

    return [dict create frequency $frequencies logFrequency $logFrequency \
        logMagnitude $logMagnitude phase $phase]
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh loopgain.tcl FILE"
    }
    set gain [loopGain [readWrdata [lindex $arguments 0]]]
    set logFrequency [dict get $gain logFrequency]
    set logMagnitude [dict get $gain logMagnitude]
    set phase [dict get $gain phase]
    set count [llength $phase]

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

# Sourced by the plot script for loopGain, so main runs only when called as a script.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    runMain loopgain $argv
}
