# Parameters of model/icereg.va from the block runs of benches/model_blocks.spice

namespace eval modelfit {
    variable omega [expr {2*acos(-1)*1e4}]

    # rectifier smoothing of the window paths, as a fraction of the tail
    variable soft 0.01
}

# One block run's printed lines as a dict: op values, admittances {re im} by drive and node,
# pass admittances, stage limits, the window and clamp sweeps as flat {voltage current}
# lists, the window steps as a flat {time error current} list and the transistors' rejection.
# A line that does not parse is an error, as is a missing section.
proc modelfit::parse {text} {
    set run [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set tag [lindex $words 0]
        switch -- $tag {
            op {
                foreach {name value} [lrange $words 1 end] {
                    dict set run op $name [number $value $line]
                }
            }
            y - pass {
                if {[llength $words] != 5} {
                    error "unparsed line: $line"
                }
                lassign $words tag drive node re im
                dict set run $tag $drive $node [list [number $re $line] [number $im $line]]
            }
            limit1 {
                if {[llength $words] != 3} {
                    error "unparsed line: $line"
                }
                dict set run limit1 [list [number [lindex $words 1] $line] [number [lindex $words 2] $line]]
            }
            window - clamp - step {
                if {[llength $words] != ($tag eq "step" ? 4 : 3)} {
                    error "unparsed line: $line"
                }
                foreach word [lrange $words 1 end] {
                    dict lappend run $tag [number $word $line]
                }
            }
            limit2 - rejection {
                if {[llength $words] != 2} {
                    error "unparsed line: $line"
                }
                dict set run $tag [number [lindex $words 1] $line]
            }
        }
    }
    foreach key {op y pass limit1 limit2 window clamp step rejection} {
        if {![dict exists $run $key]} {
            error "block run has no $key lines"
        }
    }
    foreach name {vout vin fb vreff v1 pg ipass isupply rdiv ratio iload ireplica} {
        if {![dict exists $run op $name]} {
            error "block run has no operating point value $name"
        }
    }
    return $run
}

proc modelfit::number {text line} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "not a number in line: $line"
    }
    return [expr {double($text)}]
}

proc modelfit::admittance {run tag drive node} {
    if {![dict exists $run $tag $drive $node]} {
        error "block run has no $tag admittance at $node for drive $drive"
    }
    return [dict get $run $tag $drive $node]
}

# EKV interpolation: i = is * ln(1 + exp(x/2))^2 with x = (v - vt)/vs
proc modelfit::ekvCurrent {is vt vs v} {
    set x [expr {($v - $vt)/$vs}]
    set s [expr {$x > 60 ? $x/2 : log(1 + exp($x/2))}]
    return [expr {$is*$s*$s}]
}

proc modelfit::ekvSlope {is vt vs v} {
    set x [expr {($v - $vt)/$vs}]
    set s [expr {$x > 60 ? $x/2 : log(1 + exp($x/2))}]
    set sigma [expr {$x > 60 ? 1.0 : 1/(1 + exp(-$x/2))}]
    return [expr {$is*$s*$sigma/$vs}]
}

# The EKV curve through two points (va, ia) and (vb, ib) with slope gb at vb. For a slope
# factor vs the threshold vt follows from the current ratio, and vs is then found by bisection
# on the slope. A slope outside what the curve can give is an error.
proc modelfit::ekvFit {va ia vb ib gb} {
    if {!($vb > $va && $ib > $ia && $ia > 0 && $gb > 0)} {
        error "ekv fit needs vb > va, ib > ia > 0 and a positive slope"
    }
    set vsmax [expr {($vb - $va)/log($ib/$ia)}]
    set low [expr {1e-4*$vsmax}]
    set high [expr {(1 - 1e-6)*$vsmax}]
    set glow [lindex [ekvPoint $va $ia $vb $ib $low] 3]
    set ghigh [lindex [ekvPoint $va $ia $vb $ib $high] 3]
    if {($gb - $glow)*($gb - $ghigh) > 0} {
        error [format "ekv fit: slope %.4g is outside %.4g to %.4g" $gb $glow $ghigh]
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5*($low + $high)}]
        set g [lindex [ekvPoint $va $ia $vb $ib $middle] 3]
        if {($g - $gb)*($glow - $gb) > 0} {
            set low $middle
            set glow $g
        } else {
            set high $middle
        }
    }
    return [lrange [ekvPoint $va $ia $vb $ib [expr {0.5*($low + $high)}]] 0 2]
}

# is, vt, vs and the slope at vb for one slope factor
proc modelfit::ekvPoint {va ia vb ib vs} {
    set target [expr {$ib/$ia}]
    set low [expr {$va - 50*$vs - 5.0}]
    set high [expr {$vb + 50*$vs}]
    for {set step 0} {$step < 200} {incr step} {
        set vt [expr {0.5*($low + $high)}]
        set ratio [expr {[ekvCurrent 1 $vt $vs $vb]/[ekvCurrent 1 $vt $vs $va]}]
        if {$ratio < $target} {
            set low $vt
        } else {
            set high $vt
        }
    }
    set vt [expr {0.5*($low + $high)}]
    set is [expr {$ib/[ekvCurrent 1 $vt $vs $vb]}]
    return [list $is $vt $vs [ekvSlope $is $vt $vs $vb]]
}

# Model parameters from the light-load run (a) and the full-load run (b). Each node's
# admittance at 10 kHz is split into the model's own terms, and what is left becomes that
# node's residual conductance or capacitance.
proc modelfit::parameters {a b} {
    variable omega
    set w $omega
    set p [dict create]
    foreach {name key} {vinq vin voutq vout v1q v1 pgq pg} {
        dict set p $name [dict get $b op $key]
    }

    # pass device
    lassign [admittance $b pass vppg vpout] gm3
    lassign [admittance $b pass vpout vpout] gds3
    set ipa [dict get $a op ipass]
    set ipb [dict get $b op ipass]
    set vsga [expr {[dict get $a op vin] - [dict get $a op pg]}]
    set vsgb [expr {[dict get $b op vin] - [dict get $b op pg]}]
    lassign [ekvFit $vsga $ipa $vsgb $ipb $gm3] is3 vt3 vs3
    dict set p is3 $is3
    dict set p vt3 $vt3
    dict set p vs3 $vs3
    dict set p lambda3 [expr {$gds3/$ipb}]

    # reference filter
    dict set p gss [lindex [admittance $b y vvreff vvreff] 0]

    # divider
    set rdiv [dict get $b op rdiv]
    set ratio [dict get $b op ratio]
    dict set p rtop [expr {$rdiv*(1 - $ratio)}]
    dict set p rbot [expr {$rdiv*$ratio}]

    # stage 1
    dict set p ipa $ipa
    dict set p ipb $ipb
    # gm1 behind the mirrors' pole: -gm1/(1 + j w tau1)
    foreach run [list $a $b] end {a b} {
        lassign [admittance $run y vfb vv1] re im
        set tau [expr {max(0.0, $im/(-$re*$w))}]
        dict set p tau1$end $tau
        dict set p gm1$end [expr {-$re*(1 + pow($w*$tau, 2))}]
    }
    dict set p i1upa [expr {-[lindex [dict get $a limit1] 0]}]
    dict set p i1upb [expr {-[lindex [dict get $b limit1] 0]}]
    dict set p i1dna [lindex [dict get $a limit1] 1]
    dict set p i1dnb [lindex [dict get $b limit1] 1]
    set cm1 [expr {-[lindex [admittance $b y vout vv1] 1]/$w}]
    dict set p cm1 $cm1

    # Stage 2: the adaptive sink mirrors the stage-2 replica, whose gate follows PG through a
    # low-pass, g/(1 + j w taur) at 10 kHz, so the replica's time constant comes from the phase
    # of its full-load admittance, and its EKV curve from its currents at both loads with its DC
    # slope at full load. The replica stays saturated when the pass device nears triode at low
    # supply, so the pass curve cannot stand in for it. The mirror's small-signal gain is not
    # its DC chord (at ss_hot and 1.5 V Ma nears triode at full load), so at each load it is
    # taken from the imaginary part of PG's admittance, whose own capacitance beyond Cm2 is the
    # pass device's gate as the pass-alone run has it.
    set sinka [dict get $a limit2]
    set sinkb [dict get $b limit2]
    set replicaa [dict get $a op ireplica]
    set replicab [dict get $b op ireplica]
    set chord [expr {($sinkb - $sinka)/($replicab - $replicaa)}]
    set cm2 [expr {-[lindex [admittance $b y vout vpg] 1]/$w}]
    foreach run [list $a $b] end {a b} {
        lassign [admittance $run pass vppg vpisns2] rre rim
        set gain($end) $chord
        if {$rim < 0} {
            set gate [lindex [admittance $run pass vppg vppg] 1]
            set gain($end) [expr {([lindex [admittance $run y vpg vpg] 1] - $gate - $w*$cm2)/-$rim}]
            if {!($gain($end) > 0 && $gain($end) < 2*$chord)} {
                error [format "sink gain %.3g at %s load is outside 0 to twice its chord %.3g" \
                    $gain($end) [expr {$end eq "a" ? "light" : "full"}] $chord]
            }
        }
        set sink($end) [list [expr {$gain($end)*$rre}] [expr {$gain($end)*$rim}]]
    }
    lassign [admittance $b pass vppg vpisns2] rre rim
    set taur [expr {max(0.0, -$rim/($rre*$w))}]
    set greplica [expr {$rre*(1 + pow($w*$taur, 2))}]
    lassign [ekvFit $vsga $replicaa $vsgb $replicab $greplica] is4 vt4 vs4
    dict set p is4 $is4
    dict set p vt4 $vt4
    dict set p vs4 $vs4
    dict set p taur $taur
    foreach {name value} [list ira $replicaa irb $replicab isa $sinka isb $sinkb mga $gain(a) mgb $gain(b)] {
        dict set p $name $value
    }
    set gm2 [expr {-[lindex [admittance $b y vv1 vpg] 0]}]
    lassign [ekvFit [dict get $a op v1] $sinka [dict get $b op v1] $sinkb $gm2] is2 vt2 vs2
    dict set p is2 $is2
    dict set p vt2 $vt2
    dict set p vs2 $vs2

    # Cm2 as PG sees it when VOUT is driven. PG's drive of VOUT sees more, mostly the pass
    # device's drain charge following its gate, which a capacitor cannot give both ways.
    dict set p cm2 $cm2
    dict set p cpgout [expr {-[lindex [admittance $b y vpg vout] 1]/$w - $cm2}]

    # error window, its paths' charge times and the PG clamp
    set shape [window [dict get $b window]]
    dict for {name value} $shape {
        dict set p $name $value
    }
    lassign [charges [dict get $b step] $shape] taudn offdn tauup offup
    foreach name {taudn offdn tauup offup} {
        dict set p $name [set $name]
    }
    lassign [clamp [dict get $b clamp]] level width
    dict set p vsgmax [expr {[dict get $b op vin] - $level}]
    dict set p vclamp $width

    # The paths' full currents follow their drains, PG for the down path and VIN - PG for the
    # up path: linear through both loads' sweeps, with the full-load shape.
    lassign [amplitudes [dict get $a window] $shape] downa upa
    set pga [dict get $a op pg]
    set pgb [dict get $b op pg]
    dict set p ldn [expr {($downa/[dict get $p idnmax] - 1)/($pga - $pgb)}]
    dict set p lup [expr {($upa/[dict get $p iupmax] - 1)/($vsga - $vsgb)}]

    # feedforward copies and the output node
    dict set p kf1 [expr {[lindex [admittance $b y vfb vout] 0]/-[lindex [admittance $b y vfb vv1] 0]}]
    dict set p kf2 [expr {[lindex [admittance $b y vv1 vout] 0]/$gm2}]
    set vout [dict get $b op vout]
    dict set p ifloor [expr {$ipb - [dict get $b op iload] - $vout/$rdiv - [dict get $p kf2]*$sinkb}]
    dict set p cout [expr {[lindex [admittance $b y vout vout] 1]/$w - $cm1 - $cm2}]

    # what is left of each admittance, at both loads
    lassign [admittance $a pass vppg vpout] gm3a
    lassign [admittance $a pass vpout vpout] gds3a
    set left(a) [residuals $a $gm3a $gds3a $sink(a) $cm1 $cm2 $rdiv]
    set left(b) [residuals $b $gm3 $gds3 $sink(b) $cm1 $cm2 $rdiv]
    foreach end {a b} {
        dict for {name value} $left($end) {
            dict set p $name$end $value
        }
    }

    # Offset that puts the light-load balance of V1 where the transistors have it. The replica
    # share enters as the integral of a1 over the pass current, zero at full load.
    set balance [expr {-($ipb - $ipa)*([dict get $p a1a] + [dict get $p a1b])/2}]
    set drift [expr {[dict get $p go1a]*([dict get $a op v1] - [dict get $b op v1]) + $balance
        + [dict get $p g1ina]*([dict get $a op vin] - [dict get $b op vin])}]
    dict set p vosa [expr {[dict get $a op fb] - [dict get $a op vreff] - $drift/[dict get $p gm1a]}]

    dict set p wsoft $modelfit::soft

    # supply current besides the pass device
    set otha [expr {[dict get $a op isupply] - $ipa}]
    set othb [expr {[dict get $b op isupply] - $ipb}]
    dict set p kq [expr {($othb - $otha)/($ipb - $ipa)}]
    dict set p iq0 [expr {$othb - [dict get $p kq]*$ipb}]
    return $p
}

# Residual terms of one load's admittances once the model's own terms are taken out: output
# conductances, the supply paths, the replica share of stage 1's balance and the gate coupling.
# sink is the adaptive sink's admittance at 10 kHz as {re im}.
proc modelfit::residuals {run gm3 gds3 sink cm1 cm2 rdiv} {
    variable omega
    set w $omega
    set r [dict create]
    lassign [admittance $run y vv1 vv1] go1 c1
    dict set r go1 [expr {max(0.0, $go1)}]
    dict set r c1 [expr {$c1/$w - $cm1}]
    set a1 [expr {-[lindex [admittance $run y vpg vv1] 0]/$gm3}]
    dict set r a1 $a1
    lassign [admittance $run y vin vv1] g1in c1in
    dict set r g1in [expr {$g1in - $a1*$gm3}]
    dict set r c1in [expr {$c1in/$w}]
    dict set r c1pg [expr {[lindex [admittance $run y vpg vv1] 1]/$w}]

    # An output conductance that comes out below zero is the replica split's error at light
    # load, not a property of the stage, and a negative one stalls the operating point.
    lassign $sink gsink bsink
    lassign [admittance $run y vpg vpg] gpg bpg
    dict set r go2 [expr {max(0.0, $gpg + $gsink)}]
    dict set r cpg [expr {($bpg + $bsink)/$w - $cm2}]
    lassign [admittance $run y vin vpg] gin bin
    dict set r g2in [expr {$gin - $gsink}]
    dict set r c2in [expr {($bin - $bsink)/$w}]

    dict set r gout [expr {max(0.0, [lindex [admittance $run y vout vout] 0] - $gds3 - 1/$rdiv)}]
    lassign [admittance $run y vin vout] g3in c3in
    dict set r g3in [expr {$g3in + $gm3 + $gds3}]
    dict set r c3in [expr {$c3in/$w}]

    dict set r crr [expr {[lindex [admittance $run y vvreff vvreff] 1]/$w}]
    dict set r crin [expr {[lindex [admittance $run y vin vvreff] 1]/$w}]
    dict set r crfb [expr {[lindex [admittance $run y vfb vvreff] 1]/$w}]
    dict set r crpg [expr {[lindex [admittance $run y vpg vvreff] 1]/$w}]
    dict set r cff [expr {[lindex [admittance $run y vfb vfb] 1]/$w}]
    dict set r cfin [expr {[lindex [admittance $run y vin vfb] 1]/$w}]
    dict set r cfr [expr {[lindex [admittance $run y vvreff vfb] 1]/$w}]
    dict set r cfpg [expr {[lindex [admittance $run y vpg vfb] 1]/$w}]
    return $r
}

# Pair split of the error window: f = u/(1 + |u|^p)^(1/p) with u = (V_FB - V_VREFF - vwos)/vwin,
# from -1 (all the tail on the FB side) to 1. A rectifier passes f beyond the edge ewin, and
# each path's current reaches its full value at f = 1.
proc modelfit::share {error vwos vwin pwin} {
    set u [expr {($error - $vwos)/$vwin}]
    return [expr {$u/pow(1 + pow(abs($u), $pwin), 1.0/$pwin)}]
}

proc modelfit::rectified {x} {
    variable soft
    set z [expr {$x/$soft}]
    return [expr {$z > 40 ? $x : $soft*log(1 + exp($z))}]
}

# Currents drawn from PG along a sweep for one shape, both paths at their full value of 1
proc modelfit::windowShape {points vwos vwin pwin ewin} {
    set shape {}
    foreach {error current} $points {
        set f [share $error $vwos $vwin $pwin]
        lappend shape [expr {[rectified [expr {-$f - $ewin}]]/(1 - $ewin)}] \
            [expr {[rectified [expr {$f - $ewin}]]/(1 - $ewin)}]
    }
    return $shape
}

# Full currents of the down and up paths for a shape, by least squares, and the residual
proc modelfit::amplitudes {points shape} {
    set curves [windowShape $points [dict get $shape vwos] [dict get $shape vwin] [dict get $shape pwin] \
        [dict get $shape ewin]]
    set downs 0
    set ups 0
    set downCurrent 0
    set upCurrent 0
    foreach {error current} $points {down up} $curves {
        set downs [expr {$downs + $down*$down}]
        set ups [expr {$ups + $up*$up}]
        set downCurrent [expr {$downCurrent + $down*$current}]
        set upCurrent [expr {$upCurrent - $up*$current}]
    }
    if {$downs == 0 || $ups == 0} {
        error "window sweep does not reach both paths"
    }
    set down [expr {$downCurrent/$downs}]
    set up [expr {$upCurrent/$ups}]
    set sum 0
    foreach {error current} $points {d u} $curves {
        set sum [expr {$sum + pow($current - $down*$d + $up*$u, 2)}]
    }
    return [list $down $up $sum]
}

# The window's shape from a sweep of FB (points as {error current}, current drawn from PG).
# The full currents enter linearly, so the simplex search runs on the shape alone, from a
# start at the two edges where each path first draws 2% of its largest current.
proc modelfit::window {points} {
    if {[llength $points] < 20 || [llength $points] % 2} {
        error "window sweep is too short"
    }
    set most 0
    set least 0
    foreach {error current} $points {
        set most [expr {max($most, $current)}]
        set least [expr {min($least, $current)}]
    }
    if {!($most > 0 && $least < 0)} {
        error "window sweep does not reach both paths"
    }
    set downEdge -inf
    set upEdge inf
    foreach {error current} $points {
        if {$current > 0.02*$most} {
            set downEdge [expr {max($downEdge, $error)}]
        }
        if {$current < 0.02*$least} {
            set upEdge [expr {min($upEdge, $error)}]
        }
    }
    if {!($upEdge > $downEdge)} {
        error "window sweep: the up path does not start above the down path"
    }
    set half [expr {($upEdge - $downEdge)/2}]
    set start [list [expr {($upEdge + $downEdge)/2/$half}] [expr {log(5*$half)}] [expr {log(2.0)}] \
        [expr {log(0.2/0.8)}]]
    set best [simplex [list modelfit::windowCost $points $half] $start {0.1 0.3 0.3 0.5}]
    set shape [windowParameters $best $half]
    lassign [amplitudes $points $shape] down up
    return [dict merge $shape [dict create idnmax $down iupmax $up]]
}

# Search coordinates to the shape: offset in half-widths, the rest kept in range by logs
proc modelfit::windowParameters {q half} {
    lassign $q offset scale knee edge
    return [dict create vwos [expr {$offset*$half}] vwin [expr {exp($scale)}] pwin [expr {exp($knee)}] \
        ewin [expr {1/(1 + exp(-$edge))}]]
}

proc modelfit::windowCost {points half q} {
    return [lindex [amplitudes $points [windowParameters $q $half]] 2]
}

# Nelder-Mead minimum of a command's value over a list of coordinates
proc modelfit::simplex {command start steps} {
    set n [llength $start]
    set corners [list $start]
    for {set k 0} {$k < $n} {incr k} {
        set corner $start
        lset corner $k [expr {[lindex $corner $k] + [lindex $steps $k]}]
        lappend corners $corner
    }
    set values [lmap corner $corners {{*}$command $corner}]
    for {set step 0} {$step < 5000} {incr step} {
        set order [lsort -real -indices $values]
        set corners [lmap k $order {lindex $corners $k}]
        set values [lmap k $order {lindex $values $k}]
        set size 0
        foreach corner [lrange $corners 1 end] {
            foreach x $corner y [lindex $corners 0] {
                set size [expr {max($size, abs($x - $y))}]
            }
        }
        if {$size < 1e-10} {
            return [lindex $corners 0]
        }
        set centre {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0
            foreach corner [lrange $corners 0 end-1] {
                set sum [expr {$sum + [lindex $corner $j]}]
            }
            lappend centre [expr {$sum/$n}]
        }
        set worst [lindex $corners end]
        set reflected [lmap c $centre x $worst {expr {2*$c - $x}}]
        set value [{*}$command $reflected]
        if {$value < [lindex $values 0]} {
            set expanded [lmap c $centre x $worst {expr {3*$c - 2*$x}}]
            set further [{*}$command $expanded]
            if {$further < $value} {
                lset corners end $expanded
                lset values end $further
            } else {
                lset corners end $reflected
                lset values end $value
            }
        } elseif {$value < [lindex $values end-1]} {
            lset corners end $reflected
            lset values end $value
        } else {
            set contracted [lmap c $centre x $worst {expr {($c + $x)/2}}]
            set value [{*}$command $contracted]
            if {$value < [lindex $values end]} {
                lset corners end $contracted
                lset values end $value
            } else {
                set best [lindex $corners 0]
                for {set k 1} {$k <= $n} {incr k} {
                    set corner [lmap b $best x [lindex $corners $k] {expr {($b + $x)/2}}]
                    lset corners $k $corner
                    lset values $k [{*}$command $corner]
                }
            }
        }
    }
    error "simplex search did not converge"
}

# Charge times and off currents of the down and up paths from steps of FB out of the window
# (points as {time error current}). After a step to the drive y, the model's mirror current w
# (in units of the tail, from the off current w0) grows as dw/dt = w (y + w0 - w)/tau, and its
# path's current is proportional to w - w0. The times at which that current reaches 20% and
# 80% of its final value give both.
proc modelfit::charges {points shape} {
    if {[llength $points] % 3} {
        error "window steps: a point is incomplete"
    }

    # held stretches of the sweep, each begun by a step of FB, with the time of the step
    set stretches {}
    set stretch {}
    set last {}
    foreach {time error current} $points {
        if {[llength $last] && abs($error - [lindex $last 1]) > 0.01} {
            if {[llength $stretch]} {
                lappend stretches $stretch
            }
            set stretch [dict create start [expr {([lindex $last 0] + $time)/2}] first [lindex $last 1] \
                next $error points {}]
        }
        if {[llength $stretch]} {
            dict lappend stretch points $time $current
        }
        set last [list $time $error]
    }
    if {[llength $stretch]} {
        lappend stretches $stretch
    }

    set found [dict create]
    lassign [lmap name {vwos vwin pwin ewin} {dict get $shape $name}] vwos vwin pwin ewin
    foreach stretch $stretches {
        dict with stretch {
            set path [expr {$next < $first ? "down" : "up"}]
            set sign [expr {$path eq "down" ? -1 : 1}]
            set before [expr {$sign*[share $first $vwos $vwin $pwin] - $ewin}]
            set after [expr {$sign*[share $next $vwos $vwin $pwin] - $ewin}]

            # a step back into the window starts neither path
            if {$after <= 0} {
                continue
            }
            set final [lindex $points end]
            if {$before >= 0 || $sign*$final > 0} {
                error "window steps: the $path step does not start from an idle path"
            }
            set times {}
            foreach fraction {0.2 0.8} {
                lappend times [expr {[crossing $points [expr {$fraction*$final}]] - $start}]
            }
            dict set found $path [charge [rectified $after] {*}$times]
        }
    }
    if {![dict exists $found down] || ![dict exists $found up]} {
        error "window steps: a step of each sign is needed"
    }
    return [concat [dict get $found down] [dict get $found up]]
}

# First time at which a current rising from zero reaches a level. Between samples the crossing
# is taken on the log of w/(final - w), which a logistic rise makes a straight line in time.
proc modelfit::crossing {points level} {
    set final [lindex $points end]
    set odds [lmap {time current} $points {
        set part [expr {$current/$final}]
        expr {$part <= 0 ? -50.0 : $part >= 1 ? 50.0 : log($part/(1 - $part))}
    }]
    set target [expr {log(($level/$final)/(1 - $level/$final))}]
    foreach {t0 -} [lrange $points 0 end-2] {t1 -} [lrange $points 2 end] o0 [lrange $odds 0 end-1] o1 [lrange $odds 1 end] {
        if {$o0 < $target && $o1 >= $target} {
            return [expr {$t0 + ($target - $o0)*($t1 - $t0)/($o1 - $o0)}]
        }
    }
    error "window steps: a path does not reach [expr {round(100*$level/$final)}]% of its current"
}

# Charge time tau and off current w0 from the times t20 and t80 after a step to the rectified
# drive y. With w1 = y + w0, the time to w is (tau/w1) ln((1/w0 - 1/w1)/(1/w - 1/w1)), so the
# ratio t80/t20 depends on w0 alone, from 1 (all dead time) to ln 5/ln 1.25 (a plain lag).
proc modelfit::charge {drive t20 t80} {
    if {!($t20 > 0 && $t80 > $t20)} {
        error "window steps: a path's rise is out of order"
    }
    set target [expr {$t80/$t20}]
    set low -40.0
    set high 5.0
    if {!($target > [chargeRatio $drive $low] && $target < [chargeRatio $drive $high])} {
        error [format "window steps: a rise of %.4g from 20%% to 80%% is out of reach" $target]
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high)/2}]
        if {[chargeRatio $drive $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set off [expr {$drive*exp(($low + $high)/2)}]
    return [list [expr {($drive + $off)*$t20/[chargeTime $drive $off 0.2]}] $off]
}

# time to a fraction of the final current, in units of tau/(y + w0)
proc modelfit::chargeTime {drive off fraction} {
    set full [expr {$drive + $off}]
    set reached [expr {$off + $fraction*$drive}]
    return [expr {log((1/$off - 1/$full)/(1/$reached - 1/$full))}]
}

# t80/t20 for an off current of y e^x
proc modelfit::chargeRatio {drive x} {
    set off [expr {$drive*exp($x)}]
    return [expr {[chargeTime $drive $off 0.8]/[chargeTime $drive $off 0.2]}]
}

# The clamp's switching level and width from a sweep of PG through PGMAX: the current drawn
# from PG steps up as Mo is switched off, and a tanh step through its 10, 50 and 90% points
# gives both.
proc modelfit::clamp {points} {
    if {[llength $points] < 10 || [llength $points] % 2} {
        error "clamp sweep is too short"
    }
    set sorted [lsort -real -stride 2 -index 0 $points]
    set low [lindex $sorted 1]
    set high [lindex $sorted end]
    if {!($high > $low)} {
        error "clamp sweep shows no step"
    }
    set levels {}
    foreach fraction {0.1 0.5 0.9} {
        set target [expr {$low + $fraction*($high - $low)}]
        set found 0
        foreach {v0 i0} [lrange $sorted 0 end-2] {v1 i1} [lrange $sorted 2 end] {
            if {$i0 < $target && $i1 >= $target} {
                lappend levels [expr {$v0 + ($target - $i0)*($v1 - $v0)/($i1 - $i0)}]
                set found 1
                break
            }
        }
        if {!$found} {
            error "clamp sweep does not cross [expr {round(100*$fraction)}]% of its step"
        }
    }
    lassign $levels v10 v50 v90
    return [list $v50 [expr {($v90 - $v10)/log(9.0)}]]
}

# .model card for ngspice
proc modelfit::card {name p} {
    set text ".model $name icereg_model"
    foreach key [lsort [dict keys $p]] {
        append text [format "\n+ %s=%.8g" $key [dict get $p $key]]
    }
    return $text
}
