# Model parameters from block runs: parsing, the EKV fit and the split of each admittance

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure modelfit.tcl]

set pi [expr {acos(-1)}]
set w [expr {2*$pi*1e4}]

proc near {value expected {fraction 1e-6}} {
    if {![string is double -strict $value] || abs($value - $expected) > abs($expected)*$fraction + 1e-30} {
        return "$value, expected $expected"
    }
    return ok
}

# Two block runs made from chosen parameters with the model's own small-signal equations, so
# that each parameter has a known answer. Pass and sink curves come from EKV points, and the
# window, its steps and the clamp from the model's equations for them.
set truth [dict create gm1a 1.7e-5 tau1a 2e-7 gm1b 1.4e-4 tau1b 4e-8 go1 2.5e-7 c1 2e-13 \
    cm1 16e-12 a1 8.5e-6 g1in -2.6e-7 c1in 2.6e-13 c1pg -3e-13 cm2 19e-12 cpgout 2.6e-12 \
    go2 5e-6 cpg 2e-12 g2in -3.6e-6 c2in 6e-12 kf1 0.999 kf2 0.987 gout 2e-6 \
    cout 22e-12 g3in 1.5e-6 c3in 1.4e-12 gss 7e-6 crr 9.7e-12 crin -6.7e-14 crfb -5.8e-14 \
    crpg 6.3e-14 cff 6.9e-14 cfin -6.8e-14 cfr -6e-14 cfpg 6.4e-14 gm3 0.034 gds3 6.5e-4 \
    greplica 1.0e-4 taur 4e-6 gm2 1.6e-4 rdiv 29000.0 vwos -7e-4 vwin 0.135 pwin 3.7 ewin 0.14 \
    idnmax 2.75e-4 iupmax 3.4e-4 ldn 0.2 lup 0.06 taudn 6e-10 offdn 1.2e-6 tauup 1.6e-9 \
    offup 4e-5 vsgmax 0.503 vclamp 8e-4]

proc truth {name} {
    return [dict get $::truth $name]
}

# the window's split and the rectifier, as the model has them
proc steered {error} {
    set u [expr {($error - [truth vwos])/[truth vwin]}]
    return [expr {$u/pow(1 + pow(abs($u), [truth pwin]), 1.0/[truth pwin])}]
}

proc rectified {x} {
    return [expr {0.01*log(1 + exp($x/0.01))}]
}

# PG's current along a sweep of FB, with the paths' full currents at this run's drains
proc windowSweep {down up} {
    set points {}
    for {set k -150} {$k <= 150} {incr k} {
        set error [expr {0.002*$k + 1.4e-4}]
        set f [steered $error]
        lappend points $error [expr {($down*[rectified [expr {-$f - [truth ewin]}]] \
            - $up*[rectified [expr {$f - [truth ewin]}]])/(1 - [truth ewin])}]
    }
    return $points
}

# FB stepped 40 mV down at 201 ns and back, then up at 2201 ns. Each path's mirror current
# w rises from its off current w0 as dw/dt = w (y + w0 - w)/tau, a logistic curve.
proc windowSteps {} {
    set points {}
    foreach {start step path current sign} [list 1.5e-7 -0.04 dn [truth idnmax] -1 2.15e-6 0.04 up [truth iupmax] 1] {
        set off [truth off$path]
        set full [expr {[rectified [expr {$sign*[steered [expr {1.4e-4 + $step}]] - [truth ewin]}]] + $off}]
        for {set k 0} {$k < 525} {incr k} {
            set time [expr {$start + 2e-9*$k}]
            set since [expr {$time - $start - 5.1e-8}]
            if {$since < 0} {
                set error 1.4e-4
                set mirror $off
            } else {
                set error [expr {1.4e-4 + $step}]
                set mirror [expr {$full/(1 + ($full/$off - 1)*exp(-$full*$since/[truth tau$path]))}]
            }
            lappend points $time $error [expr {-$sign*$current*($mirror - $off)/(1 - [truth ewin])}]
        }
    }
    return $points
}

# PG's current along a sweep of PG through the clamp's level, as Mo is switched off
proc clampSweep {vin} {
    set level [expr {$vin - [truth vsgmax]}]
    set points {}
    for {set k -75} {$k <= 75} {incr k} {
        set pg [expr {$level + 1e-4 + 2e-4*$k}]
        lappend points $pg [expr {6e-7 - 1.58e-5*0.5*(1 - tanh(($pg - $level)/[truth vclamp]))}]
    }
    return $points
}

# admittance of a pole: g/(1 + j w tau) as {re im}
proc lagged {g tau omega} {
    set d [expr {1 + pow($omega*$tau, 2)}]
    return [list [expr {$g/$d}] [expr {-$g*$omega*$tau/$d}]]
}

proc runs {} {
    global w
    set a [dict create]
    set b [dict create]
    dict set a op [dict create vin 1.65 vout 1.199 fb 0.5995 vreff 0.6 v1 0.63 pg 1.07 \
        ipass 1.5e-4 isupply 1.7e-4 rdiv [truth rdiv] ratio 0.5 iload 1e-4 ireplica 4.9e-7]
    dict set b op [dict create vin 1.6495 vout 1.2003 fb 0.60015 vreff 0.6 v1 0.79 pg 0.78 \
        ipass 5.07e-3 isupply 5.21e-3 rdiv [truth rdiv] ratio 0.5 iload 5e-3 ireplica 1.55e-5]
    dict set a limit1 {-5.5e-6 5.6e-6}
    dict set b limit1 {-4e-5 5.4e-5}
    dict set a limit2 2.05e-6
    # The sink's DC chord is 0.98 of the replica current, its small-signal gain 0.85 at both loads.
    set mirror 0.98
    set gain 0.85
    dict set b limit2 [expr {2.05e-6 + $mirror*(1.55e-5 - 4.9e-7)}]
    dict set a rejection 42.0
    dict set b rejection 48.0

    set gm3 [truth gm3]
    set gds3 [truth gds3]
    foreach run {a b} end {a b} {
        set y [dict create]
        lassign [lagged [truth gm1$end] [truth tau1$end] $w] re im
        dict set y vfb vv1 [list [expr {-$re}] [expr {-$im}]]
        dict set y vfb vout [list [expr {[truth kf1]*$re}] [expr {[truth kf1]*$im}]]
        dict set y vv1 vv1 [list [truth go1] [expr {$w*([truth c1] + [truth cm1])}]]
        dict set y vout vv1 [list 0 [expr {-$w*[truth cm1]}]]
        dict set y vpg vv1 [list [expr {-[truth a1]*$gm3}] [expr {$w*[truth c1pg]}]]
        dict set y vin vv1 [list [expr {[truth g1in] + [truth a1]*$gm3}] [expr {$w*[truth c1in]}]]
        dict set y vv1 vpg [list [expr {-[truth gm2]}] 0]
        dict set y vv1 vout [list [expr {[truth kf2]*[truth gm2]}] [expr {-$w*[truth cm1]}]]
        lassign [lagged [truth greplica] [truth taur] $w] sre sim
        dict set y vpg vpg [list [expr {[truth go2] - $sre}] [expr {$w*([truth cpg] + [truth cm2]) - $sim}]]
        dict set y vin vpg [list [expr {[truth g2in] + $sre}] [expr {$w*[truth c2in] + $sim}]]
        dict set y vout vpg [list 0 [expr {-$w*[truth cm2]}]]
        dict set y vpg vout [list $gm3 [expr {-$w*([truth cm2] + [truth cpgout])}]]
        dict set y vout vout [list [expr {[truth gout] + $gds3 + 1/[truth rdiv]}] \
            [expr {$w*([truth cout] + [truth cm1] + [truth cm2])}]]
        dict set y vin vout [list [expr {[truth g3in] - $gm3 - $gds3}] [expr {$w*[truth c3in]}]]
        dict set y vvreff vvreff [list [truth gss] [expr {$w*[truth crr]}]]
        foreach {drive node name} {vin vvreff crin vfb vvreff crfb vpg vvreff crpg vfb vfb cff \
                vin vfb cfin vvreff vfb cfr vpg vfb cfpg} {
            dict set y $drive $node [list 0 [expr {$w*[truth $name]}]]
        }
        dict set $run y $y
    }

    # window sweeps at both loads' drains, steps and the clamp at full load
    set pga [dict get $a op pg]
    set pgb [dict get $b op pg]
    set vsga [expr {[dict get $a op vin] - $pga}]
    set vsgb [expr {[dict get $b op vin] - $pgb}]
    dict set a window [windowSweep [expr {[truth idnmax]*(1 + [truth ldn]*($pga - $pgb))}] \
        [expr {[truth iupmax]*(1 + [truth lup]*($vsga - $vsgb))}]]
    dict set b window [windowSweep [truth idnmax] [truth iupmax]]
    dict set b step [windowSteps]
    dict set b clamp [clampSweep [dict get $b op vin]]

    # pass alone, with the replica's transconductance as the sink's mirror sees it
    foreach run {a b} {
        dict set $run pass vppg vpout [list $gm3 0]
        dict set $run pass vpout vpout [list $gds3 0]
        dict set $run pass vppg vppg [list 0 [expr {$w*[truth cpg]}]]
        dict set $run pass vppg vpisns2 [lagged [expr {[truth greplica]/$gain}] [truth taur] $w]
    }
    return [list $a $b]
}

lassign [runs] light full
set fitted [modelfit::parameters $light $full]

test modelfit-1.1 {stage 1: gm1 and the mirror pole at both loads} -body {
    list [near [dict get $fitted gm1a] [truth gm1a]] [near [dict get $fitted tau1a] [truth tau1a]] \
        [near [dict get $fitted gm1b] [truth gm1b]] [near [dict get $fitted tau1b] [truth tau1b]]
} -result {ok ok ok ok}

test modelfit-1.2 {stage 1: output node, replica share and supply path at both loads} -body {
    concat [near [dict get $fitted cm1] [truth cm1]] [lmap name {go1a c1a a1a g1ina c1ina c1pga go1b c1b a1b g1inb c1inb c1pgb} {
        near [dict get $fitted $name] [truth [string range $name 0 end-1]]
    }]
} -result {ok ok ok ok ok ok ok ok ok ok ok ok ok}

test modelfit-1.3 {stage 1: limits with their signs} -body {
    list [near [dict get $fitted i1upb] 4e-5] [near [dict get $fitted i1dnb] 5.4e-5] \
        [near [dict get $fitted i1upa] 5.5e-6] [near [dict get $fitted i1dna] 5.6e-6]
} -result {ok ok ok ok}

test modelfit-1.4 {stage 2: output conductance and supply path once the replica is taken out} -body {
    concat [near [dict get $fitted cm2] [truth cm2]] [lmap name {go2a g2ina c2ina cpga go2b g2inb c2inb cpgb} {
        near [dict get $fitted $name] [truth [string range $name 0 end-1]]
    }]
} -result {ok ok ok ok ok ok ok ok ok}

test modelfit-1.18 {stage 2: the replica gate's time constant from the sink's phase} -body {
    near [dict get $fitted taur] [truth taur]
} -result ok

test modelfit-1.5 {PG's drive of VOUT beyond Cm2} -body {
    near [dict get $fitted cpgout] [truth cpgout]
} -result ok

test modelfit-1.6 {feedforward copies, output node and reference filter} -body {
    concat [lmap name {kf1 kf2 cout gss} {near [dict get $fitted $name] [truth $name]}] \
        [lmap name {gouta g3ina c3ina crra crina crfba crpga cffa cfina cfra cfpga goutb g3inb crpgb cfpgb} {
            near [dict get $fitted $name] [truth [string range $name 0 end-1]]
        }]
} -result {ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok}

test modelfit-1.7 {divider halves and the pass output conductance} -body {
    list [near [dict get $fitted rtop] 14500.0] [near [dict get $fitted rbot] 14500.0] \
        [near [dict get $fitted lambda3] [expr {[truth gds3]/5.07e-3}]]
} -result {ok ok ok}

test modelfit-1.8 {pass, replica and stage-2 curves pass through both operating points} -body {
    set p $fitted
    set vsga [expr {1.65 - 1.07}]
    set vsgb [expr {1.6495 - 0.78}]
    list [near [modelfit::ekvCurrent [dict get $p is3] [dict get $p vt3] [dict get $p vs3] $vsga] 1.5e-4] \
        [near [modelfit::ekvCurrent [dict get $p is3] [dict get $p vt3] [dict get $p vs3] $vsgb] 5.07e-3] \
        [near [modelfit::ekvSlope [dict get $p is3] [dict get $p vt3] [dict get $p vs3] $vsgb] [truth gm3] 1e-5] \
        [near [modelfit::ekvCurrent [dict get $p is4] [dict get $p vt4] [dict get $p vs4] $vsga] 4.9e-7] \
        [near [modelfit::ekvCurrent [dict get $p is4] [dict get $p vt4] [dict get $p vs4] $vsgb] 1.55e-5] \
        [near [modelfit::ekvSlope [dict get $p is4] [dict get $p vt4] [dict get $p vs4] $vsgb] [expr {[truth greplica]/0.85}] 1e-5] \
        [near [modelfit::ekvSlope [dict get $p is2] [dict get $p vt2] [dict get $p vs2] 0.79] [truth gm2] 1e-5]
} -result {ok ok ok ok ok ok ok}

test modelfit-1.19 {stage 2: the sink at both loads with its small-signal gain, not its chord} -body {
    set p $fitted
    list [near [dict get $p ira] 4.9e-7] [near [dict get $p irb] 1.55e-5] \
        [near [dict get $p isa] 2.05e-6] [near [dict get $p isb] [expr {2.05e-6 + 0.98*(1.55e-5 - 4.9e-7)}]] \
        [near [dict get $p mga] 0.85] [near [dict get $p mgb] 0.85]
} -result {ok ok ok ok ok ok}

test modelfit-1.20 {stage 2: a sink gain beyond twice its chord fails} -body {
    lassign [runs] light full
    dict set full y vpg vpg [list 0 1e-3]
    modelfit::parameters $light $full
} -returnCodes error -match glob -result {sink gain * at full load is outside 0 to twice its chord *}

test modelfit-1.10 {error window: shape and full currents of both paths} -body {
    lmap name {vwos vwin pwin ewin idnmax iupmax} {near [dict get $fitted $name] [truth $name] 1e-4}
} -result {ok ok ok ok ok ok}

test modelfit-1.11 {error window: full currents follow their drains} -body {
    list [near [dict get $fitted ldn] [truth ldn] 1e-3] [near [dict get $fitted lup] [truth lup] 1e-3]
} -result {ok ok}

test modelfit-1.12 {error window: each path's charge time and off current from its step} -body {
    lmap name {taudn offdn tauup offup} {near [dict get $fitted $name] [truth $name] 1e-3}
} -result {ok ok ok ok}

test modelfit-1.13 {PG clamp: level below VIN and width} -body {
    list [near [dict get $fitted vsgmax] [truth vsgmax] 1e-4] [near [dict get $fitted vclamp] [truth vclamp] 0.01]
} -result {ok ok}

test modelfit-1.14 {error window: a sweep that never reaches the up path fails} -body {
    modelfit::window [concat {*}[lmap {error current} [dict get $full window] {list $error [expr {max($current, 0)}]}]]
} -returnCodes error -result {window sweep does not reach both paths}

test modelfit-1.15 {error window: steps of one sign only fail} -body {
    modelfit::charges [lrange [dict get $full step] 0 [expr {3*525 - 1}]] $fitted
} -returnCodes error -result {window steps: a step of each sign is needed}

test modelfit-1.16 {error window: a step that stays inside the window fails} -body {
    set points [lmap {time error current} [dict get $full step] {
        list $time [expr {1.4e-4 + ($error - 1.4e-4)/10}] $current
    }]
    modelfit::charges [concat {*}$points] $fitted
} -returnCodes error -match glob -result {window steps: *}

test modelfit-1.17 {PG clamp: a sweep with no step fails} -body {
    modelfit::clamp [concat {*}[lmap {level current} [dict get $full clamp] {list $level 1e-6}]]
} -returnCodes error -result {clamp sweep shows no step}

test modelfit-2.1 {EKV fit recovers a known curve} -body {
    set curve {2e-4 0.6 0.035}
    set ia [modelfit::ekvCurrent {*}$curve 0.62]
    set ib [modelfit::ekvCurrent {*}$curve 0.9]
    set gb [modelfit::ekvSlope {*}$curve 0.9]
    lassign [modelfit::ekvFit 0.62 $ia 0.9 $ib $gb] is vt vs
    list [near $is 2e-4 1e-4] [near $vt 0.6 1e-4] [near $vs 0.035 1e-4]
} -result {ok ok ok}

test modelfit-2.2 {EKV fit refuses a slope beyond weak inversion} -body {
    modelfit::ekvFit 0.6 1e-6 0.8 1e-5 1e-3
} -returnCodes error -match glob -result {ekv fit: slope*outside*}

test modelfit-2.3 {EKV fit refuses points in the wrong order} -body {
    modelfit::ekvFit 0.8 1e-5 0.6 1e-6 1e-4
} -returnCodes error -match glob -result {ekv fit needs*}

set text {op vout 1.2003 vin 1.64948 fb 0.600149 vreff 0.6
op v1 0.788533 pg 0.779269 ipass 0.0050675 isupply 0.0052136
op rdiv 29334.8 ratio 0.5 iload 0.005 ireplica 1.55473E-05
y vin vout -0.0350073 8.91015E-08
pass vppg vpout 0.0343571 -1.17886E-07
limit1 -3.979E-05 5.35899E-05
limit2 1.67589E-05
window -0.0398564 0.000171693
window 0.0401436 -6.48599E-05
step 2.02E-07 -0.0398564 -3.7E-08
step 2.44E-07 -0.0398564 2.0743E-05
clamp 1.14609 -8.4665E-06
clamp 1.14709 5.86628E-07
rejection 48.3383}

test modelfit-3.1 {parse: values and admittances from a run's output} -body {
    set run [modelfit::parse $text]
    list [dict get $run op ireplica] [dict get $run y vin vout] [dict get $run limit1] [dict get $run rejection] \
        [dict get $run window] [dict get $run step] [dict get $run clamp]
} -result {1.55473e-5 {-0.0350073 8.91015e-8} {-3.979e-5 5.35899e-5} 48.3383 {-0.0398564 0.000171693 0.0401436 -6.48599e-5} {2.02e-7 -0.0398564 -3.7e-8 2.44e-7 -0.0398564 2.0743e-5} {1.14609 -8.4665e-6 1.14709 5.86628e-7}}

test modelfit-3.2 {parse: a missing section fails} -body {
    modelfit::parse [string map {{rejection 48.3383} {}} $text]
} -returnCodes error -result {block run has no rejection lines}

test modelfit-3.3 {parse: a garbled number fails} -body {
    modelfit::parse [string map {{limit2 1.67589E-05} {limit2 nan}} $text]
} -returnCodes error -match glob -result {not a number in line: limit2 nan}

test modelfit-3.4 {parse: an admittance line with a value missing fails} -body {
    modelfit::parse [string map {{y vin vout -0.0350073 8.91015E-08} {y vin vout -0.0350073}} $text]
} -returnCodes error -match glob -result {unparsed line: y vin vout*}

test modelfit-3.7 {parse: a missing window section fails} -body {
    modelfit::parse [regsub -all -line {^window .*$} $text {}]
} -returnCodes error -result {block run has no window lines}

test modelfit-3.8 {parse: a step line with a value missing fails} -body {
    modelfit::parse [string map {{step 2.44E-07 -0.0398564 2.0743E-05} {step 2.44E-07 2.0743E-05}} $text]
} -returnCodes error -match glob -result {unparsed line: step 2.44E-07*}

test modelfit-3.9 {parse: a garbled clamp current fails} -body {
    modelfit::parse [string map {{clamp 1.14709 5.86628E-07} {clamp 1.14709 5.8662.8E-07}} $text]
} -returnCodes error -match glob -result {not a number in line: clamp*}

test modelfit-3.5 {parse: a missing operating point value fails} -body {
    modelfit::parse [string map {{ ireplica 1.55473E-05} {}} $text]
} -returnCodes error -result {block run has no operating point value ireplica}

test modelfit-1.9 {an output conductance below zero is held at zero} -body {
    lassign [runs] light full
    dict set light y vpg vpg [list [expr {-[truth greplica] - 1e-6}] [lindex [dict get $light y vpg vpg] 1]]
    dict get [modelfit::parameters $light $full] go2a
} -result 0.0

test modelfit-3.6 {parameters: an admittance that the run lacks fails} -body {
    set run [modelfit::parse $text]
    modelfit::parameters $run $run
} -returnCodes error -match glob -result {block run has no * admittance*}

source [file join $root measure model.tcl]

test modelfit-4.1 {model bench: a printed figure is read} -body {
    modelbench::figure "x\nmodel rejection 48.3\n" {^model rejection (\S+)} rejection
} -result 48.3

test modelfit-4.2 {model bench: a figure printed as nan fails} -body {
    modelbench::figure "model rejection nan" {^model rejection (\S+)} rejection
} -returnCodes error -result {no rejection in the run's output}

test modelfit-4.3 {model bench: a missing figure fails} -body {
    modelbench::figure "model undershoot 80" {^model rejection (\S+)} rejection
} -returnCodes error -result {no rejection in the run's output}

cleanupTests
