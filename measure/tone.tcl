# usage: tclsh measure/tone.tcl FILE -freq F -from T0 -span S -in COLUMN -out COLUMN ?-name NAME?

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

proc realColumn {data name} {
    return [column $data [findColumn $data $name 1]]
}

proc parseOptions {arguments required optional} {
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] needs a value"
    }
    set options [dict create]
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || $name ni [concat $required $optional]} {
            error "unknown option $key"
        }
        dict set options $name $value
    }
    foreach name $required {
        if {![dict exists $options $name]} {
            error "option -$name is missing"
        }
    }
    return $options
}

# number with an optional SPICE scale suffix (10k, 2.5u, 1meg)
proc numberOption {options name} {
    set value [dict get $options $name]
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $value -> mantissa suffix]} {
        error "-$name $value is not a number"
    }
    set scale [dict create {} 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {double($mantissa) * [dict get $scale [string tolower $suffix]]}]
}

# value at time t, interpolated between samples
proc valueAt {times values t} {
    set k 0
    set last [expr {[llength $times] - 1}]
    while {$k < $last && [lindex $times $k] < $t} {
        incr k
    }
    set tb [lindex $times $k]
    if {$tb == $t || $k == 0} {
        return [lindex $values $k]
    }
    set ta [lindex $times $k-1]
    set va [lindex $values $k-1]
    return [expr {$va + ([lindex $values $k] - $va) * ($t - $ta) / ($tb - $ta)}]
}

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
    set times [column $data 0]
    set inValues [realColumn $data [dict get $options in]]
    set outValues [realColumn $data [dict get $options out]]
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < [lindex $times $i-1]} {
            error "time runs backwards after [lindex $times $i-1] s"
        }
    }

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

if {[catch {main $argv} result]} {
    puts stderr "tone: $result"
    exit 1
}
puts [join $result \n]
exit 0
