# usage: tclsh measure/settle.tcl FILE -column COL -start T0 -band FRACTION ?-final VALUE? ?-from T1? ?-name NAME? ?-peak NAME? ?-unsettled error|bound?
#
# A record that ends outside the band is refused, or with -unsettled bound the time from
# -start to the end of the record is printed as a lower bound, with a note on stderr.

source [file join [file dirname [info script]] records.tcl]

proc main {arguments} {
    if {[llength $arguments] < 1} {
        error "usage: tclsh settle.tcl FILE -column COL -start T0 -band FRACTION ?-final VALUE? ?-from T1? ?-name NAME? ?-peak NAME? ?-unsettled error|bound?"
    }
    set options [parseOptions [lrange $arguments 1 end] {column start band} {final from name peak unsettled}]
    set start [numberOption $options start]
    set band [numberOption $options band]
    if {$band <= 0.0} {
        error "-band must be positive"
    }
    set unsettled error
    if {[dict exists $options unsettled]} {
        set unsettled [dict get $options unsettled]
    }
    if {$unsettled ni {error bound}} {
        error "-unsettled must be error or bound, not \"$unsettled\""
    }

    set data [readWrdata [lindex $arguments 0]]
    set times [timeColumn $data]
    set values [realColumn $data [dict get $options column]]
    set count [llength $times]
    if {$count < 3} {
        error "$count time points, at least 3 are needed"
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
    set settle 0.0
    if {$outside == [llength $seriesValues] - 1} {
        set message "[dict get $options column] is still outside [format %.6g $low] to [format %.6g $high] at the end of the record"
        if {$unsettled eq "error"} {
            error $message
        }
        puts stderr "settle: $message; the time printed is the record's length after -start, a lower bound"
        set settle [expr {($last - $start) * 1e6}]
    } elseif {$outside >= 0} {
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

runMain settle $argv
