# Parameters of model/icereg.va from the block runs of benches/model_blocks.spice

namespace eval modelfit {
    variable omega [expr {2*acos(-1)*1e4}]
}

# One block run's printed lines as a dict: op values, admittances {re im} by drive and node,
# pass admittances, stage limits and the transistors' rejection. A line that does not parse
# is an error, as is a missing section.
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
            y - y100k - pass {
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
            limit2 - rejection {
                if {[llength $words] != 2} {
                    error "unparsed line: $line"
                }
                dict set run $tag [number [lindex $words 1] $line]
            }
        }
    }
    foreach key {op y y100k pass limit1 limit2 rejection} {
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

    # Stage 2: the adaptive sink is the fixed sink plus the mirrored replica current, so its
    # mirror gain comes from the cut-off current and the replica current at both loads, and its
    # curve in Vsg from the replica's own transconductance. The replica stays saturated when
    # the pass device nears triode at low supply, so the pass curve cannot stand in for it.
    set sinka [dict get $a limit2]
    set sinkb [dict get $b limit2]
    set replicaa [dict get $a op ireplica]
    set replicab [dict get $b op ireplica]
    set mirror [expr {($sinkb - $sinka)/($replicab - $replicaa)}]
    set isink0 [expr {$sinka - $mirror*$replicaa}]
    set greplica [expr {$mirror*[lindex [admittance $b pass vppg vpisns2] 0]}]
    set greplicaa [expr {$mirror*[lindex [admittance $a pass vppg vpisns2] 0]}]
    lassign [ekvFit $vsga [expr {$sinka - $isink0}] $vsgb [expr {$sinkb - $isink0}] $greplica] is4 vt4 vs4
    dict set p isink0 $isink0
    dict set p is4 $is4
    dict set p vt4 $vt4
    dict set p vs4 $vs4
    set gm2 [expr {-[lindex [admittance $b y vv1 vpg] 0]}]
    lassign [ekvFit [dict get $a op v1] $sinka [dict get $b op v1] $sinkb $gm2] is2 vt2 vs2
    dict set p is2 $is2
    dict set p vt2 $vt2
    dict set p vs2 $vs2

    # Cm2 with the pass device's gate-drain capacitance from PG's drive of VOUT; VOUT's drive
    # of PG adds the dynamic boost. The sink follows the replica current, not VOUT.
    set cm2 [expr {-[lindex [admittance $b y vpg vout] 1]/$w}]
    dict set p cm2 $cm2
    lassign [boost $b] cboost tauboost
    dict set p cboost $cboost
    dict set p tauboost $tauboost

    # feedforward copies and the output node
    dict set p kf1 [expr {[lindex [admittance $b y vfb vout] 0]/-[lindex [admittance $b y vfb vv1] 0]}]
    dict set p kf2 [expr {[lindex [admittance $b y vv1 vout] 0]/$gm2}]
    set vout [dict get $b op vout]
    dict set p ifloor [expr {$ipb - [dict get $b op iload] - $vout/$rdiv - [dict get $p kf2]*$sinkb}]
    dict set p cout [expr {[lindex [admittance $b y vout vout] 1]/$w - $cm1 - $cm2}]

    # what is left of each admittance, at both loads
    lassign [admittance $a pass vppg vpout] gm3a
    lassign [admittance $a pass vpout vpout] gds3a
    set left(a) [residuals $a $gm3a $gds3a $greplicaa $cm1 $cm2 $rdiv]
    set left(b) [residuals $b $gm3 $gds3 $greplica $cm1 $cm2 $rdiv]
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

    # supply current besides the pass device
    set otha [expr {[dict get $a op isupply] - $ipa}]
    set othb [expr {[dict get $b op isupply] - $ipb}]
    dict set p kq [expr {($othb - $otha)/($ipb - $ipa)}]
    dict set p iq0 [expr {$othb - [dict get $p kq]*$ipb}]
    return $p
}

# Residual terms of one load's admittances once the model's own terms are taken out: output
# conductances, the supply paths, the replica share of stage 1's balance and the gate coupling
proc modelfit::residuals {run gm3 gds3 greplica cm1 cm2 rdiv} {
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
    lassign [admittance $run y vpg vpg] gpg bpg
    dict set r go2 [expr {max(0.0, $gpg + $greplica)}]
    dict set r cpg [expr {$bpg/$w - $cm2}]
    lassign [admittance $run y vin vpg] gin bin
    dict set r g2in [expr {$gin - $greplica}]
    dict set r c2in [expr {$bin/$w}]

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

# The dynamic boost is what VOUT's drive of PG has beyond the capacitance seen in PG's drive
# of VOUT. As j w cboost/(1 + j w tauboost), its pole comes from the phase at 100 kHz.
proc modelfit::boost {b} {
    variable omega
    set boost10k [csub [admittance $b y vout vpg] [list 0 [lindex [admittance $b y vpg vout] 1]]]
    set boost100k [csub [admittance $b y100k vout vpg] [list 0 [lindex [admittance $b y100k vpg vout] 1]]]
    set w100k [expr {10*$omega}]
    lassign $boost100k re im
    if {$im >= 0} {
        error "dynamic boost at 100 kHz has the wrong sign"
    }
    set tau [expr {max(0.0, $re/($im*$w100k))}]
    set cboost [expr {-[lindex $boost10k 1]*(1 + pow($omega*$tau, 2))/$omega}]
    return [list $cboost $tau]
}

proc modelfit::csub {x y} {
    return [list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]]
}

# .model card for ngspice
proc modelfit::card {name p} {
    set text ".model $name icereg_model"
    foreach key [lsort [dict keys $p]] {
        append text [format "\n+ %s=%.8g" $key [dict get $p $key]]
    }
    return $text
}
