# tiler.test -- tcltest suite of the tiler (tcl/tiler.tcl): tapering factor,
# rounding to fingers, folding, taps, the CDL from the stage list, bad input.
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::tiler
namespace import ::ushertaper::tiler::*
set lef [file join $top lef ushertaper.lef]
set cdl [file join $top cdl ushertaper.cdl]
set cy 4.9724e-15
proc fingers_of {cell} { regsub {^ut_inv_} $cell {} }

# --- the acceptance figures ---------------------------------------------------
test taper-1 {F = 4.96 for C_L = 45 pF, C_y = 15 fF, N = 5} {
    format %.2f [taper 45e-12 15e-15 5]
} 4.96
test taper-2 {F = 3.80 for N = 6} {
    format %.2f [taper 45e-12 15e-15 6]
} 3.80

# --- rounding to fingers -------------------------------------------------------
test decompose-1 {every count 1..200 is built exactly, at most two slices below 16} {
    set bad {}
    for {set k 1} {$k <= 200} {incr k} {
        set s [decompose $k]
        set sum 0; foreach x $s { incr sum $x }
        set small [llength [lsearch -all -exact -not $s 16]]
        if {$sum != $k || $small > 2} { lappend bad $k }
    }
    set bad
} {}
test decompose-2 {71 fingers: four 16s, a 6 and a 1} {
    decompose 71
} {16 16 16 16 6 1}
test stages-1 {stage i is F^(i-1) rounded, first stage one finger} {
    set st [stages 3e-12 $cy 3]
    lmap s $st {dict get $s fingers}
} {1 8 71}
test stages-2 {rounding error within half a finger of the target} {
    set bad {}
    foreach n {1 2 3 4 5 6} {
        foreach s [stages 3e-12 $cy $n] {
            if {abs([dict get $s fingers] - [dict get $s target]) > 0.5 + 1e-9 && [dict get $s fingers] > 1} { lappend bad $n }
        }
    }
    set bad
} {}

# --- plans ---------------------------------------------------------------------
foreach {cl n} {225e-15 1 225e-15 2 225e-15 4 3e-12 2 3e-12 3 3e-12 5 45e-12 4} {
    set p [plan t $cl $cy $n $lef]
    test plan-aspect-$cl-$n "aspect ratio within 1:4..4:1 ($cl F, N = $n)" {
        set a [expr {[dict get $p width] / [dict get $p height]}]
        expr {$a <= 4.0 && $a >= 0.25}
    } 1
    test plan-rows-$cl-$n "rows of one width, end caps, tap next to each cap ($cl F, N = $n)" {
        set bad {}
        foreach row [dict get $p rows] {
            set w 0.0; foreach c $row { set w [expr {$w + [::ushertaper::template::slice_width $c]}] }
            if {abs($w - [dict get $p width]) > 1e-6} { lappend bad width }
            if {[lindex $row 0] ne "ut_capl" || [lindex $row end] ne "ut_capr"} { lappend bad caps }
            if {[lindex $row 1] ne "ut_tap" || [lindex $row end-1] ne "ut_tap"} { lappend bad taps }
        }
        set bad
    } {}
    test plan-taps-$cl-$n "no run of slices between taps longer than tap_run_max ($cl F, N = $n)" {
        set worst 0.0
        foreach row [dict get $p rows] {
            set run 0.0
            foreach c $row {
                if {$c in {ut_tap ut_capl ut_capr}} { set run 0.0; continue }
                set run [expr {$run + [::ushertaper::template::slice_width $c]}]
                set worst [expr {max($worst, $run)}]
            }
        }
        expr {$worst <= [::ushertaper::template::get tap_run_max]}
    } 1
    test plan-fingers-$cl-$n "the rows hold every finger of the stage list ($cl F, N = $n)" {
        set placed 0
        foreach row [dict get $p rows] { foreach c $row { if {[string match ut_inv_* $c]} { incr placed [fingers_of $c] } } }
        set want 0
        foreach s [dict get $p stages] { incr want [dict get $s fingers] }
        expr {$placed == $want}
    } 1
    test plan-cdl-$cl-$n "CDL: one instance per slice, chain A -> n1 .. -> Y ($cl F, N = $n)" {
        set t [cdl $p $cdl]
        set inst [regexp -all -line {^Xs\d+_\d+ } $t]
        set slices 0
        foreach s [dict get $p stages] { incr slices [llength [dict get $s slices]] }
        list [expr {$inst == $slices}] [regexp -line "^Xs${n}_0 \\S+ Y VDD VSS VBN " $t] [regexp -line {^Xs1_0 A } $t]
    } {1 1 1}
}
test polarity-1 {odd N inverts, even N does not} {
    list [polarity 1] [polarity 2] [polarity 5]
} {inverting noninverting inverting}
test verilog-1 {the Verilog model follows the polarity} {
    set a [verilog [plan t 225e-15 $cy 2 $lef] {1e-10 1e-10}]
    set b [verilog [plan t 225e-15 $cy 3 $lef] {1e-10 1e-10}]
    list [regexp {buf \(Y, A\)} $a] [regexp {\(A \+=> Y\)} $a] [regexp {not \(Y, A\)} $b] [regexp {\(A -=> Y\)} $b]
} {1 1 1 1}

# --- bad input -------------------------------------------------------------------
test bad-1 {C_L <= 0} -body { taper -1e-12 $cy 2 } -returnCodes error -match glob -result {C_L must be a positive*}
test bad-2 {N = 0} -body { taper 1e-12 $cy 0 } -returnCodes error -match glob -result {N must be a positive*}
test bad-3 {N not whole} -body { taper 1e-12 $cy 2.5 } -returnCodes error -match glob -result {N must be a positive*}
test bad-4 {a stage beyond what the slices can build} -body { stages 1e-6 $cy 2 } -returnCodes error -match glob -result {stage 2 needs*}
test bad-5 {C_L below C_y} -body { taper 1e-15 $cy 2 } -returnCodes error -match glob -result {*no buffer is needed}

# --- the command line: one error line, non-zero exit, no file written ------------
set cli [file join $top bin ushertaper]
set tmp [file join [pwd] tiler-test-out-[pid]]
foreach {name args want} {
    cl-negative   {--cl -3p --n 2}          {C_L must be a positive*}
    n-zero        {--cl 225f --n 0}         {N must be a positive*}
    cl-no-unit    {--cl 3 --n 2}            {--cl: "3" has no unit*}
    cl-above-1u   {--cl 2u --n 2}           {C_L = 2.00 uF is above 1.00 uF*}
    n-too-many    {--cl 3p --n 60}          {N = 60 gives F = 1.11 for C_L = 3.00 pF: below F = 2.0*use N <= 9}
    tmax-no-unit  {--cl 3p --tmax 500}      {--tmax: "500" has no unit*}
    tmax-too-fast {--cl 3p --tmax 10p}      {empty design space: no N meets the delay limit of 10.0 ps (the model's fastest is * ps)}
    unknown-opt   {--cl 225f --n 2 --bogus 1} {unknown option*}
    unknown-unit  {--cl 225fX --n 2}        {--cl: unknown unit*}
} {
    test cli-$name "ushertaper macro $args: one error line, exit 1, no files" {
        file delete -force $tmp
        set rc [catch {exec tclsh $cli macro {*}$args --out $tmp} out opts]
        set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
        set lines [split [string trim $out] \n]
        list $code [llength $lines] [string match "ushertaper: error: $want" [lindex $lines 0]] [file exists $tmp]
    } {1 1 1 0}
}
test cli-no-kit {a missing kit: one error line, exit 1, no files} {
    file delete -force $tmp
    set rc [catch {exec env PDK_ROOT=/nonexistent tclsh $cli macro --cl 225f --n 2 --out $tmp} out opts]
    set lines [split [string trim $out] \n]
    list $rc [llength $lines] [string match "ushertaper: error: the SG13G2 kit is missing*" [lindex $lines 0]] [file exists $tmp]
} {1 1 1 0}
test cli-n-bound {the largest N allowed keeps F >= 2} {
    list [n_max 3e-12 $cy] [expr {pow(3e-12 / $cy, 1.0 / [n_max 3e-12 $cy]) >= 2.0}] \
         [expr {pow(3e-12 / $cy, 1.0 / ([n_max 3e-12 $cy] + 1)) < 2.0}]
} {9 1 1}
test cli-killed {a macro run killed mid-ngspice leaves no file in its output folder} -constraints unix -body {
    file delete -force $tmp
    set log [file join [pwd] killed-[pid].log]
    # its own process group, so that ngspice dies with it
    set pid [exec setsid tclsh $cli macro --cl 3p --n 3 --name ut_killed --out $tmp > $log 2>@1 &]
    set seen 0
    for {set i 0} {$i < 600 && !$seen} {incr i} {
        after 100
        set fh [open $log]; set t [read $fh]; close $fh
        if {[string match "*ngspice at*" $t] && ![catch {exec pgrep -g $pid ngspice}]} { set seen 1 }
    }
    exec kill -KILL -- -$pid
    after 300
    set left [expr {[file exists $tmp] ? [llength [glob -nocomplain -directory $tmp *]] : 0}]
    file delete $log
    list $seen [file exists $tmp] $left
} -result {1 0 0}
file delete -force $tmp

cleanupTests
