# Loop gain measurement, inputs written by cases/generate.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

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

proc relative {value expected fraction} {
    return [within $value $expected [expr {abs($expected) * $fraction}]]
}

# a failed run: non-zero exit, no figure, and a message matching the pattern
proc refused {result {pattern ?*}} {
    list [expr {[dict get $result code] != 0}] [dict get $result stdout] \
        [string match $pattern [dict get $result stderr]]
}

# pole-formula references
proc poleGain {gain frequency poles} {
    set magnitude $gain
    set phase 0.0
    foreach pole $poles {
        set magnitude [expr {$magnitude / hypot(1.0, $frequency / $pole)}]
        set phase [expr {$phase - atan($frequency / $pole) * 180.0 / acos(-1.0)}]
    }
    return [list $magnitude $phase]
}

proc poleCrossing {gain poles} {
    set low 0.0
    set high 12.0
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[lindex [poleGain $gain [expr {10.0 ** $middle}] $poles] 0] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {10.0 ** $low}]
}

test loopgain-1.1 {two-pole loop, crossing from the quadratic} -body {
    set gain 1000.0
    set f1 1e3
    set f2 1e6
    set a [expr {1.0 / ($f1 * $f1 * $f2 * $f2)}]
    set b [expr {1.0 / ($f1 * $f1) + 1.0 / ($f2 * $f2)}]
    set c [expr {1.0 - $gain * $gain}]
    set ugf [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set pm [expr {180.0 - (atan($ugf / $f1) + atan($ugf / $f2)) * 180.0 / acos(-1.0)}]
    set result [measure loopgain [file join $cases loop_two_pole.dat]]
    list [dict get $result code] \
        [relative [figure $result ugf_hz] $ugf 0.02] \
        [within [figure $result pm_deg] $pm 0.5] \
        [dict exists $result figures gm_db]
} -result {0 ok ok 0}

# The phase passes -180 deg near 332 kHz, so the unwrapping is exercised as well.
test loopgain-1.2 {three-pole loop with a gain margin} -body {
    set poles {1e2 1e5 1e6}
    set ugf [poleCrossing 1000.0 $poles]
    set pm [expr {180.0 + [lindex [poleGain 1000.0 $ugf $poles] 1]}]
    lassign $poles f1 f2 f3
    set f180 [expr {sqrt($f1 * $f2 + $f1 * $f3 + $f2 * $f3)}]
    set gm [expr {-20.0 * log10([lindex [poleGain 1000.0 $f180 $poles] 0])}]
    set result [measure loopgain [file join $cases loop_three_pole.dat]]
    list [dict get $result code] \
        [relative [figure $result ugf_hz] $ugf 0.02] \
        [within [figure $result pm_deg] $pm 0.5] \
        [within [figure $result gm_db] $gm 0.2]
} -result {0 ok ok ok}

# Peaking loop: |T| falls through 1 at 2 kHz, rises again and falls at 17.32 kHz.
test loopgain-2.1 {two crossings, the first has the lower margin} -body {
    set result [measure loopgain [file join $cases loop_peak_first.dat]]
    list [dict get $result code] \
        [relative [figure $result ugf_hz] 2000.0 0.001] \
        [within [figure $result pm_deg] 40.0 0.01]
} -result {0 ok ok}

test loopgain-2.2 {two crossings, the second has the lower margin} -body {
    set ugf [expr {1e4 * sqrt(3.0)}]
    set pm [expr {90.0 - 60.0 * (log10($ugf) - 4.0) / 0.5}]
    set result [measure loopgain [file join $cases loop_peak_second.dat]]
    list [dict get $result code] \
        [relative [figure $result ugf_hz] $ugf 0.001] \
        [within [figure $result pm_deg] $pm 0.01]
} -result {0 ok ok}

test loopgain-3.1 {|T| below 1 at the lowest frequency} -body {
    refused [measure loopgain [file join $cases loop_low_start.dat]] {*below 1 at the lowest*}
} -result {1 {} 1}

test loopgain-3.2 {no unity crossing} -body {
    refused [measure loopgain [file join $cases loop_no_cross.dat]] {*never falls through 1*}
} -result {1 {} 1}

test loopgain-3.3 {missing file} -body {
    refused [measure loopgain [file join $cases no_such_file.dat]]
} -result {1 {} 1}

test loopgain-3.4 {missing ti column} -body {
    refused [measure loopgain [file join $cases loop_no_ti.dat]]
} -result {1 {} 1}

test loopgain-3.5 {ti written as a real vector} -body {
    refused [measure loopgain [file join $cases loop_real_ti.dat]]
} -result {1 {} 1}

test loopgain-3.6 {non-numeric field} -body {
    refused [measure loopgain [file join $cases loop_text.dat]]
} -result {1 {} 1}

test loopgain-3.7 {NaN in a row} -body {
    refused [measure loopgain [file join $cases loop_nan.dat]]
} -result {1 {} 1}

test loopgain-3.8 {too few points} -body {
    refused [measure loopgain [file join $cases loop_short.dat]]
} -result {1 {} 1}

test loopgain-3.9 {no file argument} -body {
    refused [measure loopgain]
} -result {1 {} 1}

cleanupTests
