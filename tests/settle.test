# Settling time, inputs written by cases/generate.tcl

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

# Every record is piecewise linear on a 0.1 us grid and settles at 1.2 V, so a 1% band
# is 1.188 to 1.212 V and each exit time follows from one straight segment.
set band {-column v(out) -start 10e-6 -band 0.01}

test settle-1.1 {dip below the band, then overshoot above it} -body {
    set result [measure settle [file join $cases settle_low_high.dat] {*}$band]
    list [dict get $result code] \
        [within [figure $result settle_us] [expr {16.0 + (1.25 - 1.212) / 0.05 - 10.0}] 0.001] \
        [within [figure $result peak_v] 1.25 1e-6]
} -result {0 ok ok}

# This record also has a 1.5 V spike at 5 us, before the start.
test settle-1.2 {overshoot above the band, then dip below it} -body {
    set result [measure settle [file join $cases settle_high_low.dat] {*}$band]
    list [dict get $result code] \
        [within [figure $result settle_us] [expr {16.0 + (1.188 - 1.16) / 0.04 - 10.0}] 0.001] \
        [within [figure $result peak_v] 1.3 1e-6]
} -result {0 ok ok}

test settle-1.3 {peak taken after a later time} -body {
    set result [measure settle [file join $cases settle_high_low.dat] {*}$band -from 11.5u]
    list [dict get $result code] \
        [within [figure $result settle_us] 6.7 0.001] \
        [within [figure $result peak_v] 1.25 1e-6]
} -result {0 ok ok}

test settle-1.4 {final value given} -body {
    set result [measure settle [file join $cases settle_low_high.dat] {*}$band -final 1.19]
    list [dict get $result code] \
        [within [figure $result settle_us] [expr {16.0 + (1.25 - 1.2019) / 0.05 - 10.0}] 0.001]
} -result {0 ok}

test settle-1.5 {never leaves the band} -body {
    set result [measure settle [file join $cases settle_inside.dat] {*}$band]
    list [dict get $result code] [figure $result settle_us] [within [figure $result peak_v] 1.205 1e-6]
} -result {0 0 ok}

test settle-1.6 {figures renamed, peak left out} -body {
    set result [measure settle [file join $cases settle_low_high.dat] {*}$band -name start_us -peak {}]
    list [dict get $result code] \
        [within [figure $result start_us] [expr {16.0 + (1.25 - 1.212) / 0.05 - 10.0}] 0.001] \
        [dict exists $result figures settle_us] [dict exists $result figures peak_v]
} -result {0 ok 0 0}

test settle-2.1 {still outside the band at the end} -body {
    refused [measure settle [file join $cases settle_unsettled.dat] {*}$band -final 1.2] {*still outside*}
} -result {1 {} 1}

test settle-2.3 {still outside the band at the end, printed as a lower bound} -body {
    set result [measure settle [file join $cases settle_unsettled.dat] {*}$band -final 1.2 -unsettled bound]
    list [dict get $result code] [within [figure $result settle_us] 40.0 1e-9] \
        [string match {*lower bound*} [dict get $result stderr]]
} -result {0 ok 1}

test settle-2.4 {an unknown -unsettled choice} -body {
    refused [measure settle [file join $cases settle_unsettled.dat] {*}$band -final 1.2 -unsettled skip] {*error or bound*}
} -result {1 {} 1}

test settle-2.2 {start after the record} -body {
    refused [measure settle [file join $cases settle_low_high.dat] -column v(out) -start 60e-6 -band 0.01] {*outside the record*}
} -result {1 {} 1}

test settle-3.1 {missing file} -body {
    refused [measure settle [file join $cases no_such_file.dat] {*}$band]
} -result {1 {} 1}

test settle-3.2 {line with an extra field} -body {
    refused [measure settle [file join $cases settle_text.dat] {*}$band]
} -result {1 {} 1}

test settle-3.3 {missing column} -body {
    refused [measure settle [file join $cases settle_low_high.dat] -column v(vout) -start 10e-6 -band 0.01]
} -result {1 {} 1}

test settle-3.4 {too few points} -body {
    refused [measure settle [file join $cases settle_short.dat] -column v(out) -start 0 -band 0.01]
} -result {1 {} 1}

test settle-3.5 {band missing} -body {
    refused [measure settle [file join $cases settle_low_high.dat] -column v(out) -start 10e-6]
} -result {1 {} 1}

test settle-3.6 {figure name that is not a word} -body {
    refused [measure settle [file join $cases settle_low_high.dat] {*}$band -name {start us}]
} -result {1 {} 1}

cleanupTests
