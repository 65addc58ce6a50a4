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
# that each parameter has a known answer. Pass and sink curves come from EKV points.
set truth [dict create gm1a 1.7e-5 tau1a 2e-7 gm1b 1.4e-4 tau1b 4e-8 go1 2.5e-7 c1 2e-13 \
    cm1 16e-12 a1 8.5e-6 g1in -2.6e-7 c1in 2.6e-13 c1pg -3e-13 cm2 22e-12 cboost 15e-12 \
    tauboost 6e-7 go2 5e-6 cpg 5e-13 g2in -3.6e-6 c2in 6e-12 kf1 0.999 kf2 0.987 gout 2e-6 \
    cout 22e-12 g3in 1.5e-6 c3in 1.4e-12 gss 7e-6 crr 9.7e-12 crin -6.7e-14 crfb -5.8e-14 \
    crpg 6.3e-14 cff 6.9e-14 cfin -6.8e-14 cfr -6e-14 cfpg 6.4e-14 gm3 0.034 gds3 6.5e-4 \
    greplica 1.0e-4 gm2 1.6e-4 rdiv 29000.0]

proc truth {name} {
    return [dict get $::truth $name]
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
    set mirror 0.98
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
        dict set y vpg vpg [list [expr {[truth go2] - [truth greplica]}] [expr {$w*([truth cpg] + [truth cm2])}]]
        dict set y vin vpg [list [expr {[truth g2in] + [truth greplica]}] [expr {$w*[truth c2in]}]]
        set y100k [dict create]
        foreach omega [list $w [expr {10*$w}]] key {y y100k} {
            lassign [lagged [expr {$omega*[truth cboost]}] [truth tauboost] $omega] re im
            set boost [list [expr {$im}] [expr {-$re}]]
            set toPg [list [lindex $boost 0] [expr {[lindex $boost 1] - $omega*[truth cm2]}]]
            set toOut [list $gm3 [expr {-$omega*[truth cm2]}]]
            if {$key eq "y"} {
                dict set y vout vpg $toPg
                dict set y vpg vout $toOut
            } else {
                dict set y100k vout vpg $toPg
                dict set y100k vpg vout $toOut
            }
        }
        dict set y vout vout [list [expr {[truth gout] + $gds3 + 1/[truth rdiv]}] \
            [expr {$w*([truth cout] + [truth cm1] + [truth cm2])}]]
        dict set y vin vout [list [expr {[truth g3in] - $gm3 - $gds3}] [expr {$w*[truth c3in]}]]
        dict set y vvreff vvreff [list [truth gss] [expr {$w*[truth crr]}]]
        foreach {drive node name} {vin vvreff crin vfb vvreff crfb vpg vvreff crpg vfb vfb cff \
                vin vfb cfin vvreff vfb cfr vpg vfb cfpg} {
            dict set y $drive $node [list 0 [expr {$w*[truth $name]}]]
        }
        dict set $run y $y
        dict set $run y100k $y100k
    }

    # pass alone, with the replica's transconductance as the sink's mirror sees it
    foreach run {a b} {
        dict set $run pass vppg vpout [list $gm3 0]
        dict set $run pass vpout vpout [list $gds3 0]
        dict set $run pass vppg vppg [list 0 [expr {$w*2e-12}]]
        dict set $run pass vppg vpisns2 [list [expr {[truth greplica]/$mirror}] 0]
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

test modelfit-1.5 {dynamic boost and its pole} -body {
    list [near [dict get $fitted cboost] [truth cboost]] [near [dict get $fitted tauboost] [truth tauboost]]
} -result {ok ok}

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

test modelfit-1.8 {pass and sink curves pass through both operating points} -body {
    set p $fitted
    set vsga [expr {1.65 - 1.07}]
    set vsgb [expr {1.6495 - 0.78}]
    set isink0 [dict get $p isink0]
    list [near [modelfit::ekvCurrent [dict get $p is3] [dict get $p vt3] [dict get $p vs3] $vsga] 1.5e-4] \
        [near [modelfit::ekvCurrent [dict get $p is3] [dict get $p vt3] [dict get $p vs3] $vsgb] 5.07e-3] \
        [near [modelfit::ekvSlope [dict get $p is3] [dict get $p vt3] [dict get $p vs3] $vsgb] [truth gm3] 1e-5] \
        [near [expr {$isink0 + [modelfit::ekvCurrent [dict get $p is4] [dict get $p vt4] [dict get $p vs4] $vsgb]}] [dict get $full limit2]] \
        [near [modelfit::ekvSlope [dict get $p is4] [dict get $p vt4] [dict get $p vs4] $vsgb] [truth greplica] 1e-5] \
        [near [modelfit::ekvSlope [dict get $p is2] [dict get $p vt2] [dict get $p vs2] 0.79] [truth gm2] 1e-5]
} -result {ok ok ok ok ok ok}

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
y100k vout vpg -3.22303E-06 -2.24774E-05
pass vppg vpout 0.0343571 -1.17886E-07
limit1 -3.979E-05 5.35899E-05
limit2 1.67589E-05
rejection 48.3383}

test modelfit-3.1 {parse: values and admittances from a run's output} -body {
    set run [modelfit::parse $text]
    list [dict get $run op ireplica] [dict get $run y vin vout] [dict get $run y100k vout vpg] \
        [dict get $run limit1] [dict get $run rejection]
} -result {1.55473e-5 {-0.0350073 8.91015e-8} {-3.22303e-6 -2.24774e-5} {-3.979e-5 5.35899e-5} 48.3383}

test modelfit-3.2 {parse: a missing section fails} -body {
    modelfit::parse [string map {{rejection 48.3383} {}} $text]
} -returnCodes error -result {block run has no rejection lines}

test modelfit-3.3 {parse: a garbled number fails} -body {
    modelfit::parse [string map {{limit2 1.67589E-05} {limit2 nan}} $text]
} -returnCodes error -match glob -result {not a number in line: limit2 nan}

test modelfit-3.4 {parse: an admittance line with a value missing fails} -body {
    modelfit::parse [string map {{y vin vout -0.0350073 8.91015E-08} {y vin vout -0.0350073}} $text]
} -returnCodes error -match glob -result {unparsed line: y vin vout*}

test modelfit-3.5 {parse: a missing operating point value fails} -body {
    modelfit::parse [string map {{ ireplica 1.55473E-05} {}} $text]
} -returnCodes error -result {block run has no operating point value ireplica}

test modelfit-1.9 {an output conductance below zero is held at zero} -body {
    lassign [runs] light full
    dict set light y vpg vpg [list [expr {-[truth greplica] - 1e-6}] 0]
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
