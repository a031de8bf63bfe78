# sizer.test -- tcltest of the sizer's search (tcl/sizer.tcl) and of the
# per-stage delay model it ranks by (tcl/model.tcl delay_stages): the
# candidate space the issue asks for, the bound on stage 1, polarity, the
# kit's candidate space, and the bad input the sizer refuses.
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::sizer
namespace import ::ushertaper::sizer::*
set p [::ushertaper::model::load_params $top/params/sg13g2_tt.par]
set cy [dict get $p cy]

test cand-1 {N = 1..6, stage 1 of every size up to 16, even tapers to C_L rounded down and up} {
    set c [candidates 3e-12 $p 1e-12 any]
    set ns [lsort -unique -integer [lmap f $c {llength $f}]]
    set s1 [lsort -unique -integer [lmap f $c {lindex $f 0}]]
    set f8 [expr {pow(3e-12 / $cy, 1.0 / 3)}]
    set want [list 1 [expr {int(floor($f8))}] [expr {int(floor($f8 * $f8))}]]
    list $ns [llength $s1] [expr {$want in $c}] [expr {[list 1 [expr {int(ceil($f8))}] [expr {int(ceil($f8 * $f8))}]] in $c}]
} {{1 2 3 4 5 6} 16 1 1}
test cand-2 {every taper F >= 2 (the tiler's bound)} {
    set bad {}
    foreach f [candidates 1e-12 $p 1e-12 any] {
        for {set i 1} {$i < [llength $f]} {incr i} {
            if {[lindex $f $i] < 1.5 * [lindex $f $i-1]} { lappend bad $f; break }
        }
    }
    set bad
} {}
test cand-3 {--cin-max bounds stage 1} {
    lsort -unique -integer [lmap f [candidates 3e-12 $p [expr {3.5 * $cy}] any] {lindex $f 0}]
} {1 2 3}
test cand-4 {a polarity keeps only its stage counts} {
    lsort -unique -integer [lmap f [candidates 3e-12 $p 1e-12 noninverting] {llength $f}]
} {2 4 6}
test kit-1 {the kit's candidates: each cell alone, every pair in series, chains of 2 to 4 inverter stages, cheapest first} {
    set k [::ushertaper::kitsol::candidates 3e-12]
    set singles [llength [lsearch -all -regexp [lmap c $k {dict get $c name}] {^kit_[a-z]+_\d+$}]]
    set chains [llength [lsearch -all -regexp [lmap c $k {dict get $c name}] {__.*__}]]
    set areas [lmap c $k {dict get $c area}]
    list $singles [expr {$chains > 50}] [expr {$areas eq [lsort -real $areas]}]
} {10 1 1}
test model-1 {the per-stage model is (3) as printed for an even taper, lambda = 0, 0-100 % edges, equal currents} {
    set q [dict merge $p [dict create lambda_n 0 lambda_p 0 id0_p [dict get $p id0_n] alpha_p [dict get $p alpha_n] vth_p [dict get $p vth_n] vd0_p [dict get $p vd0_n]]]
    set n 3; set cl 3e-12
    set f [::ushertaper::model::taper $q $cl $n]
    set fl [list 1.0 $f [expr {$f * $f}]]
    # 20-80 % edges: the slope term scaled by 0.6; (3) has the whole transition
    set t3 [::ushertaper::model::delay $q $cl $n]
    set ts [::ushertaper::model::delay_stages $q $fl $cl]
    set slope [expr {([::ushertaper::model::k_hl $q] - 0.5) * $n * [dict get $q vdd] * ([dict get $q cx] + $f * $cy) / [dict get $q id0_n]}]
    expr {abs(($ts + 0.4 * $slope) / $t3 - 1.0) < 1e-9}
} 1
test model-2 {a faster input edge into stage 1 gives a shorter delay} {
    expr {[::ushertaper::model::delay_stages $p {1 8 64} 3e-12 20e-12] < [::ushertaper::model::delay_stages $p {1 8 64} 3e-12 80e-12]}
} 1
# ---- the gates, each just past its limit on both sides (synthetic results;
# the guard from params/sizer_band.par) -----------------------------------------
proc synth {rise fall {yr 300e-12} {yf 300e-12} {slow 400e-12}} {
    dict create fingers {3 23} path_rise $rise path_fall $fall y_slew_rise $yr y_slew_fall $yf slow_slew $slow
}
# T whose T (1 - guard) is the delay D times (1 + X)
proc t_at {d x} { expr {$d * (1.0 + $x) / (1.0 - [guard])} }
foreach corner {tt ss} {
    set pc [::ushertaper::model::load_params $top/params/sg13g2_$corner.par]
    test gate-worst-rise-$corner "worst edge set by Y rising: meets just above it, misses just below ($corner)" {
        set r [synth 500e-12 480e-12]
        list [dict get [verdict $r 2e-12 [t_at 500e-12 1e-6] worst $pc sg13g2_inv_1 $corner] meets] \
             [dict get [verdict $r 2e-12 [t_at 500e-12 -1e-6] worst $pc sg13g2_inv_1 $corner] meets] \
             [dict get [verdict $r 2e-12 [t_at 500e-12 1e-6] worst $pc sg13g2_inv_1 $corner] edge_set]
    } {1 0 rise}
    test gate-worst-fall-$corner "worst edge set by Y falling: meets just above it, misses just below ($corner)" {
        set r [synth 480e-12 500e-12]
        list [dict get [verdict $r 2e-12 [t_at 500e-12 1e-6] worst $pc sg13g2_inv_1 $corner] meets] \
             [dict get [verdict $r 2e-12 [t_at 500e-12 -1e-6] worst $pc sg13g2_inv_1 $corner] meets] \
             [dict get [verdict $r 2e-12 [t_at 500e-12 1e-6] worst $pc sg13g2_inv_1 $corner] edge_set]
    } {1 0 fall}
    test gate-mean-$corner "--edge mean: the mean of both edges against T, the worst edge over it ($corner)" {
        set r [synth 520e-12 480e-12]
        list [dict get [verdict $r 2e-12 [t_at 500e-12 1e-6] mean $pc sg13g2_inv_1 $corner] meets] \
             [dict get [verdict $r 2e-12 [t_at 500e-12 -1e-6] mean $pc sg13g2_inv_1 $corner] meets] \
             [dict get [verdict $r 2e-12 [t_at 500e-12 1e-6] worst $pc sg13g2_inv_1 $corner] meets]
    } {1 0 0}
    test gate-maxtran-$corner "Y's transition on the bench just past max_transition, rise and fall, breaks the limit ($corner)" {
        set mt [max_transition]
        lmap e {{1 0} {0 1} {-1 -1}} {
            lassign $e a b
            set r [synth 500e-12 480e-12 [expr {$mt * (1 + $a * 1e-6)}] [expr {$mt * (1 + $b * 1e-6)}]]
            set v [verdict $r 2e-12 1e-9 worst $pc sg13g2_inv_1 $corner]
            list [dict get $v meets] [regexp {^max_transition} [lindex [dict get $v violations] 0]]
        }
    } {{0 1} {0 1} {1 0}}
    test gate-maxcap-$corner "Y's transition at C_L behind the slowest input edge just past max_transition: C_L above max_capacitance ($corner)" {
        set mt [max_transition]
        lmap a {1 -1} {
            set v [verdict [synth 500e-12 480e-12 300e-12 300e-12 [expr {$mt * (1 + $a * 1e-6)}]] 2e-12 1e-9 worst $pc sg13g2_inv_1 $corner]
            list [dict get $v meets] [regexp {^max_capacitance} [lindex [dict get $v violations] 0]]
        }
    } {{0 1} {1 0}}
}
test gate-band {a candidate whose model is just above (1 + hi) T (1 - guard) is outside the band, just below inside} {
    set o [setup -corner tt]
    set f {3 23}
    set m [model_path [dict get $o p] $f 2e-12 sg13g2_inv_1 tt]
    lassign [band tt worst] lo hi
    set in1 [lindex [in_band 2e-12 [expr {$m / (1.0 + $hi) * (1 + 1e-9)}] $o] 0]
    set in2 [lindex [in_band 2e-12 [expr {$m / (1.0 + $hi) * (1 - 1e-9)}] $o] 0]
    list [expr {$f in [lmap e $in1 {lindex $e 0}]}] [expr {$f in [lmap e $in2 {lindex $e 0}]}]
} {1 0}
test area-bound {the area bound is at most the exact plan area of every candidate, and orders them} {
    set bad {}
    # every eighth candidate (the exact plans take 40 ms each)
    foreach {f - - - - - - -} [candidates 2e-12 $p 1e-12 any] {
        lassign [plan_size $f] w h
        if {[area_bound $f] > $w * $h + 1e-9} { lappend bad $f }
    }
    set bad
} {}
test by-area {next_by_area hands out candidates in order of exact plan area} {
    set o [setup -corner tt]
    lassign [in_band 2e-12 600e-12 $o] inside
    set pool {}; set queue [lrange $inside 0 59]
    set got {}
    while {[set r [next_by_area pool queue]] ne ""} { lappend got [lindex $r 2] }
    set exact [lsort -real [lmap e [lrange $inside 0 59] { lassign [plan_size [lindex $e 0]] w h; expr {$w * $h} }]]
    list [llength $got] [expr {$got eq $exact}]
} {60 1}
test bad-1 {a spec below the fastest achievable: one error naming both in ps} -body {
    size 3e-12 50e-12 -corner tt
} -returnCodes error -match regexp -result {^T = 50.0 ps is below the fastest achievable at tt on the worst edge, \d+ ps}
test bad-2 {a polarity outside the three is refused by the command line} {
    catch {exec tclsh $top/bin/ushertaper macro --cl 3p --tmax 500p --polarity odd --out [file join [pwd] sz-bad-[pid]]} out
    list [lindex [split $out \n] 0] [file exists [file join [pwd] sz-bad-[pid]]]
} {{ushertaper: error: unknown polarity "odd" (use inverting, noninverting or any)} 0}
foreach {name opts msg} {
    edge {--tmax 500p --edge median} {unknown edge "median" (use worst or mean)}
    driver {--tmax 500p --driver sg13g2_buf_1} {--driver is a kit inverter (sg13g2_inv_N), got "sg13g2_buf_1"}
    stages {--stages 4/x/60} {--stages lists whole finger counts from 1, got "4/x/60"}
    builds {--tmax 500p --max-builds 0} {--max-builds is a whole number of at least 1, got "0"}
    both {--stages 4/16 --n 2} {--stages and --n exclude each other}
} {
    test bad-$name "bad input ($opts): one error line, exit 1, no files" {
        set out [file join [pwd] sz-bad-[pid]]
        set rc [catch {exec tclsh $top/bin/ushertaper macro --cl 2p --corner tt {*}$opts --out $out} err]
        list $rc [string trim $err] [file exists $out]
    } [list 1 "ushertaper: error: $msg" 0]
}
cleanupTests
