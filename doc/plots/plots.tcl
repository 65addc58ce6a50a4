# usage: tclsh doc/plots/plots.tcl RUNS DOC  (RUNS holds one signoff sim --out folder per bench)

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] measure loopgain.tcl]

# runs of one bench: corner, parameters and folder of each, in name order
proc benchRuns {root bench} {
    set folders [lsort [glob -nocomplain -type d -directory [file join $root $bench spec $bench] *]]
    if {[llength $folders] == 0} {
        error "no runs of $bench under [file join $root $bench]"
    }
    set runs {}
    foreach folder $folders {
        set name [file tail $folder]
        set parameters [dict create]
        foreach parameter {cdom iload} {
            if {[regexp "_${parameter}_(\[-+0-9.e\]+)" $name -> value]} {
                dict set parameters $parameter [expr {double($value)}]
            }
        }
        set corner $name
        regexp {^[a-z]+(?:_[a-z]+)?(?=_[a-z]+_[-+0-9.]|$)} $name corner
        lappend runs [dict create name $name corner $corner parameters $parameters folder $folder]
    }
    return $runs
}

# the one run whose parameters match, as iload=5e-3 cdom=0
proc findRun {runs bench args} {
    foreach run $runs {
        set match 1
        foreach {parameter value} $args {
            if {![dict exists $run parameters $parameter]
                    || abs([dict get $run parameters $parameter] - $value) > 1e-3 * abs($value)} {
                set match 0
            }
        }
        if {$match} {
            return $run
        }
    }
    error "no run of $bench at $args"
}

# title line: bench, corner, and which cells ran from layout
proc runTitle {root bench runs} {
    set corners [lsort -unique [lmap run $runs {dict get $run corner}]]
    set extracted {}
    foreach path [lsort [glob -nocomplain -directory [file join $root $bench netlists] *.spice]] {
        if {![string match *.schematic.spice $path]} {
            lappend extracted [file rootname [file tail $path]]
        }
    }
    if {[llength $extracted] == 0} {
        set netlists "every block from its schematic"
    } else {
        set netlists "[join $extracted {, }] from extracted layout, other blocks from schematics"
    }
    return "$bench bench at [join $corners {, }], $netlists"
}

proc loadLabel {iload} {
    return "[format %g [expr {$iload * 1e3}]] mA"
}

# 0 nF drawn wide under 1 nF, so that the curves stay apart where they coincide
proc capacitanceWidth {cdom} {
    return [expr {$cdom > 0 ? 1.2 : 2.5}]
}

proc capacitanceLabel {cdom} {
    return "[format %g [expr {$cdom * 1e9}]] nF"
}

# gnuplot data block from columns of equal length
proc dataBlock {name args} {
    set lines [list "\$$name << EOD"]
    set count [llength [lindex $args 0]]
    for {set i 0} {$i < $count} {incr i} {
        lappend lines [join [lmap column $args {lindex $column $i}] " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# write the gnuplot input next to the runs and draw the PNG
proc draw {root png body {height 400}} {
    set script [file join $root gnuplot [file rootname [file tail $png]].gp]
    file mkdir [file dirname $script]
    set channel [open $script w]
    puts $channel "set terminal pngcairo noenhanced size 640,$height font \"Sans,9\""
    puts $channel "set output [quote [file normalize $png]]"
    puts $channel "set grid lc rgb \"#d0d0d0\""
    puts $channel "set key box opaque"
    puts $channel $body
    close $channel
    exec gnuplot $script
    return "wrote $png"
}

set colours {"#1f6fb4" "#d9531e" "#2a9d3a" "#8a3fa0"}

proc loopGainPlot {root doc} {
    set runs [benchRuns $root loop]
    set blocks {}
    set magnitudes {}
    set phases {}
    set index 0
    foreach iload {1e-4 5e-3} {
        foreach cdom {0 1e-9} {
            set run [findRun $runs loop iload $iload cdom $cdom]
            set gain [loopGain [readWrdata [file join [dict get $run folder] loop.dat]]]
            set decibels [lmap value [dict get $gain logMagnitude] {expr {20.0 * $value / log(10.0)}}]
            lappend blocks [dataBlock loop$index [dict get $gain frequency] $decibels [dict get $gain phase]]
            set label "[loadLabel $iload], [capacitanceLabel $cdom]"
            set colour [lindex $::colours $index]
            set width [capacitanceWidth $cdom]
            lappend magnitudes "\$loop$index using 1:2 with lines lw $width lc rgb \"$colour\" title [quote $label]"
            lappend phases "\$loop$index using 1:3 with lines lw $width lc rgb \"$colour\" notitle"
            incr index
        }
    }
    draw $root [file join $doc loop_gain.png] [join [list {*}$blocks \
        "set multiplot layout 2,1 title [quote [runTitle $root loop $runs]]" \
        "set logscale x" \
        "set xrange \[10:1e8\]" \
        "set lmargin 10" \
        "set rmargin 3" \
        "set ylabel \"Loop gain magnitude (dB)\"" \
        "set yrange \[-120:100\]" \
        "set ytics 20" \
        "set format x \"\"" \
        "set bmargin 0.5" \
        "set tmargin 2" \
        "set key top right" \
        "plot [join $magnitudes {, }], 0 with lines lc rgb \"#808080\" dt 2 notitle" \
        "set format x \"%.0s%c\"" \
        "set xlabel \"Frequency (Hz)\"" \
        "set ylabel \"Loop gain phase (deg)\"" \
        "set yrange \[-360:0\]" \
        "set ytics -360, 90, -90" \
        "set mytics 2" \
        "set bmargin 3.5" \
        "set tmargin 0.5" \
        "unset key" \
        "plot [join $phases {, }], -180 with lines lc rgb \"#808080\" dt 2 notitle" \
        "unset multiplot"] \n] 520
}

proc rejectionPlot {root doc} {
    set runs [benchRuns $root psrr]
    set blocks {}
    set curves {}
    set index 0
    foreach iload {5e-3 1e-4} {
        foreach cdom {0 1e-9} {
            # the light-load runs are optional
            if {[catch {findRun $runs psrr iload $iload cdom $cdom} run]} {
                if {$iload > 1e-3} {
                    error $run
                }
                continue
            }
            set data [readWrdata [file join [dict get $run folder] psrr.dat]]
            set rejection [lmap value [realColumn $data out_db] {expr {-$value}}]
            lappend blocks [dataBlock psrr$index [column $data 0] $rejection]
            set colour [lindex $::colours [expr {($iload > 1e-3 ? 2 : 0) + ($cdom > 0 ? 1 : 0)}]]
            lappend curves "\$psrr$index using 1:2 with lines lw [capacitanceWidth $cdom] lc rgb \"$colour\" title [quote "[loadLabel $iload], [capacitanceLabel $cdom]"]"
            incr index
        }
    }
    draw $root [file join $doc rejection.png] [join [list {*}$blocks \
        "set title [quote [runTitle $root psrr $runs]]" \
        "set logscale x" \
        "set format x \"%.0s%c\"" \
        "set xlabel \"Frequency (Hz)\"" \
        "set ylabel \"Supply rejection (dB)\"" \
        "set key bottom left" \
        "plot [join $curves {, }]"] \n]
}

proc loadStepPlot {root doc} {
    set runs [benchRuns $root ldstep]
    set blocks {}
    set curves {}
    set index 0
    foreach cdom {0 1e-9} {
        set run [findRun $runs ldstep cdom $cdom]
        set data [readWrdata [file join [dict get $run folder] ldstep.dat]]
        set times [lmap value [timeColumn $data] {expr {$value * 1e6}}]
        lappend blocks [dataBlock ldstep$index $times [realColumn $data output]]
        lappend curves "\$ldstep$index using 1:2 with lines lw [capacitanceWidth $cdom] lc rgb \"[lindex $::colours $index]\" title [quote [capacitanceLabel $cdom]]"
        incr index
    }
    draw $root [file join $doc load_step.png] [join [list {*}$blocks \
        "set title [quote [runTitle $root ldstep $runs]]" \
        "set xlabel \"Time (us), load 0.2 to 5 mA at 25 us and back at 46 us, 1 us edges\"" \
        "set ylabel \"VOUT (V)\"" \
        "set xrange \[20:70\]" \
        "set key top right" \
        "plot [join $curves {, }]"] \n]
}

proc startupPlot {root doc} {
    set runs [benchRuns $root startup]
    set blocks {}
    set curves {}
    set index 0
    foreach iload {1e-4 5e-3} {
        set run [findRun $runs startup iload $iload cdom 1e-9]
        set data [readWrdata [file join [dict get $run folder] startup_enable.dat]]
        set times [lmap value [timeColumn $data] {expr {$value * 1e6}}]
        lappend blocks [dataBlock startup$index $times [realColumn $data output]]
        lappend curves "\$startup$index using 1:2 with lines lw 1.5 lc rgb \"[lindex $::colours $index]\" title [quote "[loadLabel $iload], 1 nF"]"
        incr index
    }
    draw $root [file join $doc startup.png] [join [list {*}$blocks \
        "set title [quote [runTitle $root startup $runs]]" \
        "set xlabel \"Time (us), EN rises at 1 us\"" \
        "set ylabel \"VOUT (V)\"" \
        "set yrange \[0:1.4\]" \
        "set key bottom right" \
        "plot [join $curves {, }]"] \n]
}

proc dropoutPlot {root doc} {
    set runs [benchRuns $root dropout]
    set run [findRun $runs dropout iload 5e-3]
    set data [readWrdata [file join [dict get $run folder] dropout.dat]]
    draw $root [file join $doc dropout.png] [join [list \
        [dataBlock dropout [realColumn $data input] [realColumn $data output]] \
        "set title [quote [runTitle $root dropout $runs]]" \
        "set xlabel \"VIN (V)\"" \
        "set xtics 0.1" \
        "set ylabel \"VOUT (V)\"" \
        "set key bottom right" \
        "plot \$dropout using 1:2 with lines lw 1.5 lc rgb \"[lindex $::colours 0]\" title \"5 mA\", x with lines lc rgb \"#808080\" dt 2 title \"VOUT = VIN\""] \n]
}

proc main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh plots.tcl RUNS DOC"
    }
    lassign $arguments root doc
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    return [list [loopGainPlot $root $doc] [rejectionPlot $root $doc] [loadStepPlot $root $doc] \
        [startupPlot $root $doc] [dropoutPlot $root $doc]]
}

runMain plots $argv
