# Writes the measurement test inputs: tclsh tests/cases/generate.tcl ?DIRECTORY?

if {$argc > 0} {
    set directory [lindex $argv 0]
} else {
    set directory [file dirname [file normalize [info script]]]
}
set pi [expr {acos(-1.0)}]

proc writeTable {name names rows} {
    set channel [open [file join $::directory $name] w]
    puts $channel [join [lmap column $names {format " %-16s" $column}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format " %.10e" $value}] ""]
    }
    close $channel
}

# copy of a case with one line replaced
proc garble {name source index script} {
    set channel [open [file join $::directory $source]]
    set lines [split [read $channel] \n]
    close $channel
    set line [apply [list line $script] [lindex $lines $index]]
    set channel [open [file join $::directory $name] w]
    puts -nonewline $channel [join [lreplace $lines $index $index $line] \n]
    close $channel
}

# complex arithmetic on {re im}
proc add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc subtract {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc polar {magnitude degrees} {
    set angle [expr {$degrees * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# loop gain from poles
proc poles {gain frequency args} {
    set t [list $gain 0.0]
    foreach pole $args {
        set t [divide $t [list 1.0 [expr {$frequency / $pole}]]]
    }
    return $t
}

# Ti and Tv for a known T
# Ti is what a current injection sees with an impedance ratio r = 0.1 (1 + jf/200 kHz) at
# the injection point. Tv then follows from the double-injection formula solved for Tv.
proc injections {t frequency} {
    set ratio [list 0.1 [expr {0.1 * $frequency / 2e5}]]
    set ti [add [multiply $t [add {1.0 0.0} $ratio]] $ratio]
    set tv [divide [add [multiply $t [add $ti {2.0 0.0}]] {1.0 0.0}] [subtract $ti $t]]
    return [list $tv $ti]
}

proc loopRows {decadeLow decadeHigh script} {
    set rows {}
    for {set k [expr {20 * $decadeLow}]} {$k <= 20 * $decadeHigh} {incr k} {
        set x [expr {$k / 20.0}]
        set frequency [expr {10.0 ** $x}]
        set t [apply [list {x frequency} $script] $x $frequency]
        lassign [injections $t $frequency] tv ti
        lappend rows [concat $frequency $tv $ti]
    }
    return $rows
}

# piecewise linear y(x) through {x y ...}, flat outside
proc piecewise {points x} {
    if {$x <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xb eq ""} {
            break
        }
        if {$x <= $xb} {
            return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
        }
    }
    return [lindex $points end]
}

# loop gain cases
set loopHeader {frequency tv tv ti ti}
writeTable loop_two_pole.dat $loopHeader [loopRows 0 8 {
    poles 1000.0 $frequency 1e3 1e6
}]
writeTable loop_three_pole.dat $loopHeader [loopRows 0 8 {
    poles 1000.0 $frequency 1e2 1e5 1e6
}]

# Peaking loop with unity crossings at 2 kHz and 17.32 kHz. The magnitude is straight on
# log-log axes between samples, and the phase is straight on log f, so interpolation is exact.
set peakMagnitude {0.0 3.30103 3.5 -0.19897 4.0 0.4771213 7.0 -5.5228787}
writeTable loop_peak_first.dat $loopHeader [loopRows 0 6 {
    polar [expr {10.0 ** [piecewise $::peakMagnitude $x]}] \
        [piecewise {3.0 -90.0 3.3 -140.0 3.5 -140.0 3.7 -90.0} $x]
}]
writeTable loop_peak_second.dat $loopHeader [loopRows 0 6 {
    polar [expr {10.0 ** [piecewise $::peakMagnitude $x]}] \
        [piecewise {4.0 -90.0 4.5 -150.0} $x]
}]

# starts at 0.5, peaks at 10 near 100 Hz and crosses 1 at 1 kHz
writeTable loop_low_start.dat $loopHeader [loopRows 0 6 {
    polar [expr {10.0 ** [piecewise {0.0 -0.30103 2.0 1.0 7.0 -4.0} $x]}] -90.0
}]
writeTable loop_no_cross.dat $loopHeader [loopRows 0 5 {
    poles 1000.0 $frequency 1e3
}]
writeTable loop_no_ti.dat {frequency tv tv} [lmap row [loopRows 0 6 {
    poles 1000.0 $frequency 1e3 1e6
}] {lrange $row 0 2}]
writeTable loop_real_ti.dat {frequency tv tv ti} [lmap row [loopRows 0 6 {
    poles 1000.0 $frequency 1e3 1e6
}] {lrange $row 0 3}]
writeTable loop_short.dat $loopHeader [lrange [loopRows 0 6 {
    poles 1000.0 $frequency 1e3 1e6
}] 0 1]
garble loop_text.dat loop_two_pole.dat 61 {
    regsub {^(\s+\S+\s+)\S+} $line {\1abc}
}
garble loop_nan.dat loop_two_pole.dat 40 {
    regsub {^(\s+\S+\s+\S+\s+)\S+} $line {\1nan}
}

# tone cases on a non-uniform time step
proc toneRows {stop} {
    set rows {}
    set seed 12345
    set t 0.0
    while {$t <= $stop} {
        set in [expr {1.65 + 0.05 * sin(2 * $::pi * 1e4 * $t + 0.3)}]
        set out [expr {1.2 + 4e-4 * sin(2 * $::pi * 1e4 * $t - 1.1) + 3e-4 * sin(2 * $::pi * 1e6 * $t + 0.7)}]
        lappend rows [list $t $in $out]
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set t [expr {$t + 2e-8 + 1.6e-7 * $seed / 2147483648.0}]
    }
    return $rows
}
set toneHeader {time v(in) v(out)}
writeTable tone_psrr.dat $toneHeader [toneRows 2.5e-4]
set rows {}
for {set k 0} {$k <= 12} {incr k} {
    set t [expr {$k * 2.5e-5}]
    lappend rows [list $t [expr {1.65 + 0.05 * sin(2 * $pi * 1e4 * $t)}] 1.2]
}
writeTable tone_short.dat $toneHeader $rows
garble tone_text.dat tone_psrr.dat 1000 {
    return "Error: timestep too small"
}

# settling cases, piecewise linear on a 0.1 us grid
proc settleRows {points} {
    set rows {}
    for {set k 0} {$k <= 500} {incr k} {
        set t [expr {$k / 1e7}]
        lappend rows [list $t [piecewise $points [expr {$k / 10.0}]]]
    }
    return $rows
}
set settleHeader {time v(out)}
writeTable settle_low_high.dat $settleHeader [settleRows {
    10 1.2 11 1.1 12 1.2 15 1.2 16 1.25 17 1.2
}]
writeTable settle_high_low.dat $settleHeader [settleRows {
    5 1.2 5.1 1.5 5.2 1.2 10 1.2 11 1.3 12 1.2 15 1.2 16 1.16 17 1.2
}]
writeTable settle_inside.dat $settleHeader [settleRows {
    10 1.2 11 1.205 12 1.196 13 1.2
}]
writeTable settle_unsettled.dat $settleHeader [settleRows {
    10 1.2 11 1.1 12 1.2 40 1.2 50 1.25
}]
writeTable settle_short.dat $settleHeader [lrange [settleRows {10 1.2}] 0 1]
garble settle_text.dat settle_low_high.dat 200 {
    return "$line 1.2"
}
