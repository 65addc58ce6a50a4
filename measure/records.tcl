# shared by the measurement scripts: wrdata records, options, interpolation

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

proc complexColumn {data name} {
    set index [findColumn $data $name 2]
    return [lmap re [column $data $index] im [column $data [expr {$index + 1}]] {list $re $im}]
}

# first column of a transient record, which must not run backwards
proc timeColumn {data} {
    set times [column $data 0]
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < [lindex $times $i-1]} {
            error "time runs backwards after [lindex $times $i-1] s"
        }
    }
    return $times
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

# figures on stdout, or the error on stderr and exit 1
proc runMain {script arguments} {
    if {[catch {main $arguments} result]} {
        puts stderr "$script: $result"
        exit 1
    }
    puts [join $result \n]
    exit 0
}
