# usage: tclsh measure/settle.tcl FILE -column COL -start T0 -band FRACTION ?-final VALUE? ?-from T1? ?-name NAME? ?-peak NAME?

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

proc main {arguments} {
    if {[llength $arguments] < 1} {
        error "usage: tclsh settle.tcl FILE -column COL -start T0 -band FRACTION ?-final VALUE? ?-from T1? ?-name NAME? ?-peak NAME?"
    }
    set options [parseOptions [lrange $arguments 1 end] {column start band} {final from name peak}]
    set start [numberOption $options start]
    set band [numberOption $options band]
    if {$band <= 0.0} {
        error "-band must be positive"
    }

    set data [readWrdata [lindex $arguments 0]]
    set times [column $data 0]
    set values [realColumn $data [dict get $options column]]
    set count [llength $times]
    if {$count < 3} {
        error "$count time points, at least 3 are needed"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $times $i] < [lindex $times $i-1]} {
            error "time runs backwards after [lindex $times $i-1] s"
        }
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $start >= $last} {
        error "-start $start is outside the record ($first to $last s)"
    }
    set peakFrom $start
    if {[dict exists $options from]} {
        set peakFrom [numberOption $options from]
        if {$peakFrom < $first || $peakFrom >= $last} {
            error "-from $peakFrom is outside the record ($first to $last s)"
        }
    }

    # final value, time average over the last 2% of the record
    if {[dict exists $options final]} {
        set final [numberOption $options final]
    } else {
        set tailStart [expr {$last - 0.02 * ($last - $first)}]
        set ta $tailStart
        set va [valueAt $times $values $tailStart]
        set area 0.0
        foreach t $times v $values {
            if {$t > $tailStart} {
                set area [expr {$area + 0.5 * ($t - $ta) * ($v + $va)}]
                set ta $t
                set va $v
            }
        }
        set final [expr {$area / ($last - $tailStart)}]
    }
    if {$final == 0.0} {
        error "final value is 0, so a relative band has no width"
    }
    set low [expr {$final - abs($final) * $band}]
    set high [expr {$final + abs($final) * $band}]

    # last exit from the band
    set seriesTimes [list $start]
    set seriesValues [list [valueAt $times $values $start]]
    foreach t $times v $values {
        if {$t > $start} {
            lappend seriesTimes $t
            lappend seriesValues $v
        }
    }
    set outside -1
    for {set i [expr {[llength $seriesValues] - 1}]} {$i >= 0} {incr i -1} {
        set v [lindex $seriesValues $i]
        if {$v < $low || $v > $high} {
            set outside $i
            break
        }
    }
    if {$outside == [llength $seriesValues] - 1} {
        error "[dict get $options column] is still outside [format %.6g $low] to [format %.6g $high] V at the end of the record"
    }
    set settle 0.0
    if {$outside >= 0} {
        set va [lindex $seriesValues $outside]
        set vb [lindex $seriesValues $outside+1]
        set ta [lindex $seriesTimes $outside]
        set tb [lindex $seriesTimes $outside+1]
        set edge [expr {$va > $high ? $high : $low}]
        set leaveTime [expr {$ta + ($tb - $ta) * ($edge - $va) / ($vb - $va)}]
        set settle [expr {($leaveTime - $start) * 1e6}]
    }

    set peak [valueAt $times $values $peakFrom]
    foreach t $times v $values {
        if {$t > $peakFrom && $v > $peak} {
            set peak $v
        }
    }
    # figure names; an empty -peak leaves the peak out
    set settleName settle_us
    if {[dict exists $options name]} {
        set settleName [dict get $options name]
    }
    set peakName peak_v
    if {[dict exists $options peak]} {
        set peakName [dict get $options peak]
    }
    foreach name [list $settleName $peakName] {
        if {$name ne "" && ![regexp {^[A-Za-z_]\w*$} $name]} {
            error "\"$name\" is not a figure name"
        }
    }
    if {$settleName eq ""} {
        error "-name must not be empty"
    }
    set lines [list "$settleName = [format %.6g $settle]"]
    if {$peakName ne ""} {
        lappend lines "$peakName = [format %.6g $peak]"
    }
    return $lines
}

if {[catch {main $argv} result]} {
    puts stderr "settle: $result"
    exit 1
}
puts [join $result \n]
exit 0
