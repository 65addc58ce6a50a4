# usage: tclsh measure/tone.tcl FILE -freq F -from T0 -span S -in COLUMN -out COLUMN ?-name NAME?

source [file join [file dirname [info script]] records.tcl]

# peak amplitude at one frequency, trapezoidal rule on the simulator's own time points
proc toneAmplitude {times values start stop frequency} {
    set points [list [list $start [valueAt $times $values $start]]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $stop [valueAt $times $values $stop]]

    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set sumRe 0.0
    set sumIm 0.0
    lassign [lindex $points 0] ta va
    foreach point [lrange $points 1 end] {
        lassign $point tb vb
        set half [expr {0.5 * ($tb - $ta)}]
        set sumRe [expr {$sumRe + $half * ($va * cos($omega * $ta) + $vb * cos($omega * $tb))}]
        set sumIm [expr {$sumIm - $half * ($va * sin($omega * $ta) + $vb * sin($omega * $tb))}]
        set ta $tb
        set va $vb
    }
    return [expr {2.0 * hypot($sumRe, $sumIm) / ($stop - $start)}]
}

proc main {arguments} {
    if {[llength $arguments] < 1} {
        error "usage: tclsh tone.tcl FILE -freq F -from T0 -span S -in COLUMN -out COLUMN ?-name NAME?"
    }
    set options [parseOptions [lrange $arguments 1 end] {freq from span in out} {name}]
    set frequency [numberOption $options freq]
    set start [numberOption $options from]
    set span [numberOption $options span]
    set name psrr_db
    if {[dict exists $options name]} {
        set name [dict get $options name]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "-name $name is not a figure name"
    }
    if {$frequency <= 0.0 || $span <= 0.0} {
        error "-freq and -span must be positive"
    }
    set periods [expr {$span * $frequency}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 1e-6 * $periods} {
        error "-span [format %.6g $span] s is not a whole number of periods of [format %.6g $frequency] Hz"
    }

    set data [readWrdata [lindex $arguments 0]]
    set times [timeColumn $data]
    set inValues [realColumn $data [dict get $options in]]
    set outValues [realColumn $data [dict get $options out]]
    # A window that ends on the last time point can overshoot it by a rounding error, so a
    # slack of 1e-9 of the span is allowed and the window is clipped to the record.
    set stop [expr {$start + $span}]
    set slack [expr {1e-9 * $span}]
    if {[llength $times] < 2 || $start < [lindex $times 0] - $slack || $stop > [lindex $times end] + $slack} {
        error "window [format %.6g $start] to [format %.6g $stop] s is not inside the record"
    }
    set start [expr {max($start, [lindex $times 0])}]
    set stop [expr {min($stop, [lindex $times end])}]
    set inside 0
    foreach t $times {
        if {$t >= $start && $t <= $stop} {
            incr inside
        }
    }
    if {$inside < 16 * $whole} {
        error "$inside points in the window, at least 16 a period are needed"
    }

    set inAmplitude [toneAmplitude $times $inValues $start $stop $frequency]
    set outAmplitude [toneAmplitude $times $outValues $start $stop $frequency]
    if {$inAmplitude == 0.0 || $outAmplitude == 0.0} {
        error "no tone at $frequency Hz on [expr {$inAmplitude == 0.0 ? [dict get $options in] : [dict get $options out]}]"
    }
    return [list \
        "$name = [format %.6g [expr {20.0 * log10($inAmplitude / $outAmplitude)}]]" \
        "in_amp_v = [format %.6g $inAmplitude]" \
        "out_amp_v = [format %.6g $outAmplitude]"]
}

runMain tone $argv
