# Load profiles for the model records: the domain's load as sources, and the run's lines

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root records run.tcl]

test records-1.1 {idle segment, then a clocked one: steady edge of 10 ns and a pulse train} -body {
    domainLoad {{0 1e-6 1e-4 0} {1e-6 2e-6 2.5e-3 2.5e-3}}
} -result {Vsteady steady 0 pwl(0 1e-4 1e-06 1e-4 1.01e-06 2.5e-3)
Vshape1 shape1 0 pulse(0 1 1e-6 1n 1n 1.5n 10n 100)
Bload vout 0 i = (v(steady) + 0.01*v(shape1))*tanh(v(vout)/50m)
}

test records-1.2 {two clocked segments get a pulse train each, with their own amplitude} -body {
    set text [domainLoad {{0 1e-6 2.5e-3 2.5e-3} {1e-6 3e-6 1e-3 1e-3}}]
    list [regexp -all {pulse\(} $text] [regexp {0\.01\*v\(shape1\) \+ 0\.004\*v\(shape2\)} $text] \
        [regexp {pulse\(0 1 1e-6 1n 1n 1.5n 10n 200\)} $text]
} -result {2 1 1}

test records-2.1 {a run's line read as numbers} -body {
    words "header\nprofile 1.2 1.1 1.3\n" profile
} -result {1.2 1.1 1.3}

test records-2.2 {a missing line fails} -body {
    words "profile 1.2 1.1 1.3" "model rejection_least"
} -returnCodes error -result {no model rejection_least line in the run's output}

test records-2.3 {a garbled value fails} -body {
    words "profile 1.2 nan 1.3" profile
} -returnCodes error -match glob -result {not a number in the profile line*}

cleanupTests
