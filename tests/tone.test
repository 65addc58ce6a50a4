# Single-tone DFT, inputs written by cases/generate.tcl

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

# The record carries 50 mV at 10 kHz on v(in), and 0.4 mV at 10 kHz plus 0.3 mV at 1 MHz
# on v(out), sampled with steps between 20 and 180 ns.
set psrr [expr {20.0 * log10(0.05 / 4e-4)}]
set window {-freq 1e4 -from 2e-5 -span 2e-4}

test tone-1.1 {ripple ratio at 10 kHz on a non-uniform step} -body {
    set result [measure tone [file join $cases tone_psrr.dat] {*}$window -in v(in) -out v(out)]
    list [dict get $result code] \
        [within [figure $result psrr_db] $psrr 0.1] \
        [relative [figure $result in_amp_v] 0.05 0.01] \
        [relative [figure $result out_amp_v] 4e-4 0.01]
} -result {0 ok ok ok}

test tone-1.2 {input and output swapped} -body {
    set result [measure tone [file join $cases tone_psrr.dat] {*}$window -in v(out) -out v(in)]
    list [dict get $result code] [within [figure $result psrr_db] [expr {-$psrr}] 0.1]
} -result {0 ok}

test tone-1.3 {one period in a later window, scale suffixes, figure renamed} -body {
    set result [measure tone [file join $cases tone_psrr.dat] -freq 10k -from 137u -span 100u \
        -in v(in) -out v(out) -name psrr_10k_db]
    list [dict get $result code] \
        [within [figure $result psrr_10k_db] $psrr 0.1] \
        [dict exists $result figures psrr_db]
} -result {0 ok 0}

test tone-2.1 {window runs past the end of the record} -body {
    refused [measure tone [file join $cases tone_psrr.dat] -freq 1e4 -from 1.5e-4 -span 1e-4 -in v(in) -out v(out)] {*not inside the record*}
} -result {1 {} 1}

test tone-2.2 {window starts before the record} -body {
    refused [measure tone [file join $cases tone_psrr.dat] -freq 1e4 -from -1e-5 -span 1e-4 -in v(in) -out v(out)] {*not inside the record*}
} -result {1 {} 1}

test tone-2.3 {span is not a whole number of periods} -body {
    refused [measure tone [file join $cases tone_psrr.dat] -freq 1e4 -from 2e-5 -span 1.5e-4 -in v(in) -out v(out)] {*whole number of periods*}
} -result {1 {} 1}

test tone-3.1 {missing file} -body {
    refused [measure tone [file join $cases no_such_file.dat] {*}$window -in v(in) -out v(out)]
} -result {1 {} 1}

test tone-3.2 {text line in the record} -body {
    refused [measure tone [file join $cases tone_text.dat] {*}$window -in v(in) -out v(out)]
} -result {1 {} 1}

test tone-3.3 {missing column} -body {
    refused [measure tone [file join $cases tone_psrr.dat] {*}$window -in v(in) -out v(vout)]
} -result {1 {} 1}

test tone-3.4 {too few points in the window} -body {
    refused [measure tone [file join $cases tone_short.dat] {*}$window -in v(in) -out v(out)]
} -result {1 {} 1}

test tone-3.5 {option without a value} -body {
    refused [measure tone [file join $cases tone_psrr.dat] {*}$window -in v(in) -out]
} -result {1 {} 1}

cleanupTests
