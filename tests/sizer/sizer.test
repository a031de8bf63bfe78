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
    set k [kit_candidates 3e-12]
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
test bad-1 {a spec below the fastest achievable: one error naming both in ps} -body {
    size 3e-12 50e-12 -corner tt
} -returnCodes error -match regexp -result {^T = 50.0 ps is below the fastest achievable at tt, \d+ ps}
test bad-2 {a polarity outside the three is refused by the command line} {
    catch {exec tclsh $top/bin/ushertaper macro --cl 3p --tmax 500p --polarity odd --out [file join [pwd] sz-bad-[pid]]} out
    list [lindex [split $out \n] 0] [file exists [file join [pwd] sz-bad-[pid]]]
} {{ushertaper: error: unknown polarity "odd" (use inverting, noninverting or any)} 0}
cleanupTests
