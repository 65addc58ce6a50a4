# Long records on the model: rejection sweeps at every corner and digital load profiles.
# Writes doc/records.rst.
#
#   tclsh records/run.tcl          (from the project root; make records)

source [file join [file dirname [file normalize [info script]]] .. measure model.tcl]

set corners {tt ss_hot ss_cold ff_cold}
set agreement 20.0

# load profiles: segments of {start stop steady pulsed}, in s and A, then settle window and stop
set profiles {
    gating {
        about "clock gated for 30 us and back, 2.5 mA steady throughout"
        segments {{0 30e-6 2.5e-3 2.5e-3} {30e-6 60e-6 2.5e-3 0} {60e-6 90e-6 2.5e-3 2.5e-3}}
        settle {20e-6 30e-6} stop 90e-6
    }
    bursts {
        about "idle at 0.1 mA, three 5 us bursts of 5 mA every 20 us"
        segments {{0 20e-6 1e-4 0} {20e-6 25e-6 2.5e-3 2.5e-3} {25e-6 40e-6 1e-4 0}
                  {40e-6 45e-6 2.5e-3 2.5e-3} {45e-6 60e-6 1e-4 0} {60e-6 65e-6 2.5e-3 2.5e-3}
                  {65e-6 85e-6 1e-4 0}}
        settle {10e-6 20e-6} stop 85e-6
    }
    sleep {
        about "5 mA, 1 ms asleep at 0.1 mA with the clock stopped, then awake at 5 mA"
        segments {{0 30e-6 2.5e-3 2.5e-3} {30e-6 1030e-6 1e-4 0} {1030e-6 1080e-6 2.5e-3 2.5e-3}}
        settle {20e-6 30e-6} stop 1080e-6
    }
}

# steady share as a PWL with 10 ns edges, and a pulse train for each clocked segment
proc domainLoad {segments} {
    set points {}
    set level [lindex $segments 0 2]
    lappend points 0 $level
    foreach segment [lrange $segments 1 end] {
        lassign $segment start stop steady
        lappend points [format %.6g $start] $level [format %.6g [expr {$start + 10e-9}]] $steady
        set level $steady
    }
    set text "Vsteady steady 0 pwl([join $points { }])\n"
    set terms {v(steady)}
    set index 0
    foreach segment $segments {
        lassign $segment start stop steady pulsed
        if {$pulsed <= 0} continue
        incr index
        set count [expr {int(round(($stop - $start)/10e-9))}]
        append text "Vshape$index shape$index 0 pulse(0 1 $start 1n 1n 1.5n 10n $count)\n"
        lappend terms "[format %.6g [expr {4*$pulsed}]]*v(shape$index)"
    }
    append text "Bload vout 0 i = ([join $terms { + }])*tanh(v(vout)/50m)\n"
    return $text
}

proc words {text tag} {
    if {![regexp -line "^$tag (.*)\$" $text -> rest]} {
        error "no $tag line in the run's output"
    }
    set values [regexp -all -inline {\S+} $rest]
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "not a number in the $tag line: $rest"
        }
    }
    return $values
}

proc main {} {
    global corners agreement profiles env
    set root [pwd]
    set out [file join $root build records]

    # model at every corner, from its own block runs
    file delete -force [file join $out model]
    file mkdir $out
    set command [list signoff sim signoff/icereg.toml model --corner [join $corners ,] --out build/records/model]
    catch {exec {*}$command 2>@1} simOutput
    modelbench::spit [file join $out model.log] $simOutput
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain -- model measure benches spice xschem layout signoff]] ne ""} {
        append commit " with uncommitted changes"
    }

    set figures [dict create]
    foreach corner $corners {
        if {![regexp -line "^model $corner: (.*)\$" $simOutput -> line] || ![string match *psrr_10k_err_db=* $line]} {
            error "no model figures at $corner: see [file join $out model.log]"
        }
        foreach pair [split $line ,] {
            if {[regexp {(\w+)=(\S+)} [string trim $pair] -> name value]} {
                dict set figures $corner $name $value
            }
        }
    }

    # rejection sweeps
    set sweeps [dict create]
    foreach corner $corners {
        set dir [file join $out model spec model $corner]
        set card [modelbench::slurp [file join $dir icereg_model.spice]]
        set osdi [file join $dir icereg.osdi]
        if {![regexp -line {^\.param vdd=(\S+)} [modelbench::slurp [file join $dir model_psrr.spice]] -> vdd]} {
            error "no supply in the model bench's deck at $corner"
        }
        foreach iload {1e-4 5e-3} {
            foreach cdom {0 1e-9} {
                set run [file join $out sweep $corner-$iload-$cdom]
                file mkdir $run
                set env(SIGNOFF_DIR) $run
                set path [modelbench::deck benches/model_psrr.spice model_psrr [list @CARD@ $card @OSDI@ $osdi] \
                    "vdd=$vdd iload=$iload cdom=$cdom"]
                cd $run
                set text [modelbench::simulate $path]
                cd $root
                dict set sweeps $corner $iload $cdom [list [words $text "model rejection_decades"] [words $text "model rejection_least"]]
            }
        }
        dict set figures $corner vdd $vdd
    }

    # load profiles where the model's undershoot agrees with the transistors'
    set deviations [dict create]
    foreach corner $corners {
        set error [dict get $figures $corner undershoot_err_pct]
        if {$error > $agreement} continue
        set dir [file join $out model spec model $corner]
        set card [modelbench::slurp [file join $dir icereg_model.spice]]
        set osdi [file join $dir icereg.osdi]
        foreach {name profile} $profiles {
            set run [file join $out profile $corner-$name]
            file mkdir $run
            set env(SIGNOFF_DIR) $run
            lassign [dict get $profile settle] from to
            set path [modelbench::deck benches/model_profile.spice model_profile \
                [list @CARD@ $card @OSDI@ $osdi @LOAD@ [domainLoad [dict get $profile segments]] \
                     @STOP@ [dict get $profile stop] @SETTLE_FROM@ $from @SETTLE_TO@ $to] \
                "vdd=[dict get $figures $corner vdd] cdom=1e-9"]
            cd $run
            set failed [catch {words [modelbench::simulate $path] profile} result]
            cd $root
            if {$failed} {
                dict set deviations $corner $name [list failed $result]
                continue
            }
            lassign $result settled lowest highest
            dict set deviations $corner $name [list [expr {1e3*($settled - $lowest)}] [expr {1e3*($highest - $settled)}] \
                [expr {1e3*max(abs(1.2 - $lowest), abs($highest - 1.2))}]]
        }
    }

    # record
    set text ".. Generated by records/run.tcl (make records); do not edit by hand.\n\n"
    append text "Model records\n=============\n\n"
    append text "Every figure on this page comes from the Verilog-A model (model/icereg.va), built at each corner\n"
    append text "from that corner's own block runs by the model bench, in the run of commit $commit\n"
    append text "(`[join $command { }]`, then the decks below). Nothing here is from transistors except the\n"
    append text "load-step undershoot that the model is checked against.\n\n"
    append text "Agreement with the transistors\n------------------------------\n\n"
    append text "Load profiles are recorded only at corners where the model's undershoot for the 0.2 to 5 mA step\n"
    append text "(1 nF) is within [format %g $agreement]% of the ldstep bench's.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n   * - Corner\n     - Rejection at 10 kHz, model (dB)\n     - Transistors (dB)\n     - Undershoot, model (mV)\n     - ldstep (mV)\n     - Difference\n     - Profiles\n"
    foreach corner $corners {
        set f [dict get $figures $corner]
        set used [expr {[dict get $f undershoot_err_pct] <= $agreement ? "recorded" : "not recorded"}]
        append text "   * - $corner\n     - [dict get $f psrr_10k_model_db]\n     - [dict get $f psrr_10k_transistor_db]\n     - [dict get $f undershoot_model_mv]\n     - [dict get $f undershoot_ldstep_mv]\n     - [format %.1f [dict get $f undershoot_err_pct]]%\n     - $used\n"
    }
    append text "\nSupply rejection from 10 Hz to 10 MHz\n-------------------------------------\n\n"
    append text "Rejection in dB from the VIN pin to VOUT (benches/model_psrr.spice, 40 points a decade). The last\n"
    append text "column is the least rejection anywhere in the band and where it falls.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n   * - Corner\n     - Load\n     - Domain\n     - 10 Hz\n     - 100 Hz\n     - 1 kHz\n     - 10 kHz\n     - 100 kHz\n     - 1 MHz\n     - 10 MHz\n     - Least\n"
    foreach corner $corners {
        foreach iload {1e-4 5e-3} {
            foreach cdom {0 1e-9} {
                lassign [dict get $sweeps $corner $iload $cdom] decades least
                append text "   * - $corner\n     - [format %g [expr {$iload*1e3}]] mA\n     - [expr {$cdom > 0 ? {1 nF} : {0}}]\n"
                foreach value $decades {
                    append text "     - [format %.1f [expr {-$value}]]\n"
                }
                append text "     - [format {%.1f at %.3g kHz} [lindex $least 0] [expr {[lindex $least 1]/1e3}]]\n"
            }
        }
    }
    append text "\nDigital load profiles\n---------------------\n\n"
    append text "The nominal domain (1 nF, half of its current as pulses at the 100 MHz clock) on the model\n"
    append text "(benches/model_profile.spice). Undershoot and overshoot are taken from the level settled before the\n"
    append text "first event; the last column is the worst distance of VOUT from 1.2 V.\n\n"
    foreach {name profile} $profiles {
        append text "- $name: [dict get $profile about]\n"
    }
    append text "\n.. list-table::\n   :header-rows: 1\n\n   * - Corner\n     - Profile\n     - Undershoot (mV)\n     - Overshoot (mV)\n     - Worst from 1.2 V (mV)\n"
    foreach corner $corners {
        if {![dict exists $deviations $corner]} {
            append text "   * - $corner\n     - none\n     - not recorded: the model's undershoot is [format %.1f [dict get $figures $corner undershoot_err_pct]]% off the transistors'\n     -\n     -\n"
            continue
        }
        foreach {name profile} $profiles {
            lassign [dict get $deviations $corner $name] under over worst
            if {$under eq "failed"} {
                append text "   * - $corner\n     - $name\n     - run failed: [string map {\n { }} $over]\n     -\n     -\n"
                continue
            }
            append text "   * - $corner\n     - $name\n     - [format %.1f $under]\n     - [format %.1f $over]\n     - [format %.1f $worst]\n"
        }
    }
    modelbench::spit [file join $root doc records.rst] $text
    puts "records: doc/records.rst written"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
