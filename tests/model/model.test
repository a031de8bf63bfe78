# model.test -- tcltest suite of the stage-selection model (equations 2-11).
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::model
package require ushertaper::units
namespace import ::ushertaper::model::*

set p [load_params [file join $top params paper_table3.par]]
proc close_to {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

# --- (2) tapering factor: the requirement's acceptance figures -------------
test taper-1 {F = 4.96 for C_L = 45 pF, C_y = 15 fF, N = 5} {
    format %.2f [taper $p 45e-12 5]
} 4.96
test taper-2 {F = 3.80 for N = 6} {
    format %.2f [taper $p 45e-12 6]
} 3.80
test taper-3 {F^N returns C_L/C_y} {
    close_to [expr {pow([taper $p 3e-12 4], 4)}] 200.0 1e-12
} 1

# --- each expression against a hand calculation (Table III, C_L = 45 pF, N = 5)
# Hand values: ln(30/(5e)) = 0.791750; sat = 1.125 + 0.75*0.791750 = 1.718812
#   K_HL = K_LH = 1.718812*(0.5 - 0.9/2) + 0.5 = 0.585941
#   K_PSC = 1.718812 * (1/2) * (1/1) * 0.8^2/0.9 = 0.611133
#   C_x + F C_y = 10 fF + 4.959344*15 fF = 84.3902 fF
#   delay = 5 * 5 V * 84.3902 fF * 0.585941 / 100 uA = 12.3619 ns
#   stage sum = 2999/3.959344 = 757.449
#   power = 25 V^2 * 25 MHz * 1.611133 * 84.3902 fF * 757.449 = 64.367 mW
#   area = 5*150 + 757.449*50 = 38622.4 um^2
#   degradation = 25 MHz * 84.3902 fF = 2.10976e-6 J_BB0
test hand-khl {K_HL (4)}   { close_to [k_hl $p] 0.585941 1e-5 } 1
test hand-klh {K_LH (5)}   { close_to [k_lh $p] 0.585941 1e-5 } 1
test hand-kpsc {K_PSC (7)} { close_to [k_psc $p] 0.611133 1e-5 } 1
test hand-kp {K_P (11)}    { close_to [k_p $p 25e6] [expr {25*25e6*1.611133}] 1e-5 } 1
test hand-delay {delay (3)} { close_to [delay $p 45e-12 5] 12.3619e-9 1e-4 } 1
test hand-power {power (6)} { close_to [power $p 45e-12 5 25e6] 64.367e-3 1e-4 } 1
test hand-area {area (8)}   { close_to [area $p 45e-12 5] 38622.4 1e-5 } 1
test hand-degr {degradation (9)} { close_to [degradation $p 45e-12 5 25e6] 2.10976e-6 1e-4 } 1
test hand-delay-asym {unequal currents: each transition over its own current} {
    set q [dict replace $p id0_p 50e-6]
    # K_HL/100uA + K_LH/50uA = 1.5 x the symmetric sum
    close_to [delay $q 45e-12 5] [expr {12.3619e-9 * 1.5}] 1e-4
} 1

# --- shapes ----------------------------------------------------------------
test delay-convex {delay (3) is convex in N (second difference >= 0)} {
    set bad {}
    foreach c_l {200e-15 3e-12 45e-12 1e-9 10e-9} {
        for {set n 2} {$n < 40} {incr n} {
            set d2 [expr {[delay $p $c_l [expr {$n+1}]] - 2*[delay $p $c_l $n] + [delay $p $c_l [expr {$n-1}]]}]
            if {$d2 < -1e-24} { lappend bad "$c_l:$n" }
        }
    }
    set bad
} {}
test power-monotone {power (6) grows with N} {
    set bad {}
    for {set n 1} {$n < 40} {incr n} {
        if {[power $p 45e-12 [expr {$n+1}] 25e6] <= [power $p 45e-12 $n 25e6]} { lappend bad $n }
    }
    set bad
} {}

# --- (10) against a brute-force search --------------------------------------
test npmax-brute {N_Pmax (10) equals the largest N with P(N) <= P_max} {
    set bad {}
    foreach c_l {300e-15 3e-12 45e-12 1e-9} {
        foreach pmax {1e-4 1e-3 5e-3 0.02 0.08 0.3 0.45 2.0} {
            set brute 0
            for {set n 1} {$n <= 60} {incr n} {
                if {[power $p $c_l $n 25e6] <= $pmax} { set brute $n }
            }
            if {$brute == 60} continue ;# beyond the search: skip, bound is larger
            set eq [n_pmax $p $c_l 25e6 $pmax]
            if {$eq != $brute} { lappend bad "C_L=$c_l P=$pmax: (10) $eq, brute $brute" }
        }
    }
    set bad
} {}

# --- selection -------------------------------------------------------------
test paper-example-1 {45 pF, 300 mW, 15 ns, inverting -> N = 5, delay bounds 4..13} {
    set r [select $p 45e-12 25e6 -pmax 0.3 -tmax 15e-9 -polarity inverting]
    list [dict get $r n] [dict get $r delay_bounds] [format %.2f [dict get $r f]]
} {5 {4 13} 4.96}
test paper-example-2 {45 pF, 450 mW, 12 ns, noninverting -> N = 6, delay bounds 6..8} {
    set r [select $p 45e-12 25e6 -pmax 0.45 -tmax 12e-9 -polarity noninverting]
    list [dict get $r n] [dict get $r delay_bounds] [format %.2f [dict get $r f]]
} {6 {6 8} 3.80}
test polarity-never-wrong {the selection never returns an N of the wrong polarity} {
    set bad {}
    foreach c_l {100e-15 225e-15 1e-12 3e-12 45e-12 1e-9} {
        foreach pol {inverting noninverting} {
            foreach tmax {"" 5e-9 15e-9 50e-9} {
                set a [list -polarity $pol]
                if {$tmax ne ""} { lappend a -tmax $tmax }
                if {[catch {select $p $c_l 25e6 {*}$a} r]} continue
                if {[polarity_of [dict get $r n]] ne $pol} { lappend bad "$c_l $pol $tmax -> [dict get $r n]" }
            }
        }
    }
    set bad
} {}
test table-I-rows {Table I pairs at the paper's sample loads} {
    lmap c {100e-15 1e-12 10e-12 100e-12} { n_opt_pair $p delay-power-area-degradation $c 25e6 }
} {{1 2} {2 3} {3 4} {4 5}}

foreach prod {power area degradation power-area area-power} {
    test refuse-$prod "the $prod product is refused" {
        list [catch {n_opt $p $prod 3e-12 25e6} msg] [string match *unrealisable* $msg]
    } {1 1}
}
test accept-power-degradation {a realisable product without delay is accepted} {
    # interior minimum: neither end of the search range
    lmap n [n_opt_pair $p power-degradation 3e-12 25e6] { expr {$n > 1 && $n < $::ushertaper::model::n_search_max} }
} {1 1}

# --- bad input ---------------------------------------------------------------
test bad-cl-zero {C_L <= 0}             -body { taper $p 0 3 }      -returnCodes error -match glob -result {*must be positive*}
test bad-cl-small {C_L < C_y}           -body { taper $p 1e-15 3 }  -returnCodes error -match glob -result {*below*C_y*}
test bad-n-zero {N = 0}                 -body { taper $p 3e-12 0 }  -returnCodes error -match glob -result {*positive integer*}
test bad-n-frac {N not an integer}      -body { taper $p 3e-12 2.5 } -returnCodes error -match glob -result {*positive integer*}
test bad-unit {unknown unit suffix}     -body { ::ushertaper::units::parse_value 3q F } -returnCodes error -match glob -result {unknown unit suffix*}
test bad-pmax {negative power limit}    -body { select $p 3e-12 25e6 -pmax -1 } -returnCodes error -match glob -result {*must be positive*}
test bad-tmax {negative delay limit}    -body { select $p 3e-12 25e6 -tmax -1e-9 } -returnCodes error -match glob -result {*must be positive*}
test bad-empty {empty design space}     -body { select $p 45e-12 25e6 -tmax 1e-9 } -returnCodes error -match glob -result {empty design space*}
test bad-empty-polarity {no N of the polarity} -body {
    # delay bounds 6..8 and a power bound that leaves 6 only: no inverting N
    select $p 45e-12 25e6 -tmax 12e-9 -pmax [expr {([power $p 45e-12 6 25e6] + [power $p 45e-12 7 25e6])/2}] -polarity inverting
} -returnCodes error -match glob -result {empty design space*}

test units-parse {SI prefixes and units} {
    lmap s {3p 225f 15n 300m 25MHz 45pF 1e-12 0.3W} { format %.4g [::ushertaper::units::parse_value $s [expr {[string match *Hz $s] ? "Hz" : [string match *W $s] ? "W" : "F"}]] }
} {3e-12 2.25e-13 1.5e-08 0.3 2.5e+07 4.5e-11 1e-12 0.3}

# --- the command line: one error line and a non-zero exit ------------------
proc cli {args} {
    set rc [catch {exec tclsh [file join $::top bin ushertaper] {*}$args --params [file join $::top params paper_table3.par]} out]
    list $rc [llength [split [string trim $out] \n]] [string match "ushertaper: error:*" $out]
}
foreach {name argv} {
    cl-negative   {taper --cl -3p --n 5}
    cl-below-cy   {taper --cl 1f --n 5}
    n-zero        {taper --cl 3p --n 0}
    n-fraction    {taper --cl 3p --n 1.5}
    unit          {taper --cl 3x --n 5}
    option        {taper --cl 3p --n 5 --colour red}
    pmax-negative {select --cl 3p --pmax -300m}
    tmax-negative {select --cl 3p --tmax -1n}
    empty-space   {select --cl 45p --tmax 1n}
    product       {select --cl 3p --product area}
} {
    test cli-$name "command line rejects $name" { cli {*}$argv } {1 1 1}
}
test cli-ok {command line: paper example 1} {
    exec tclsh [file join $top bin ushertaper] select --cl 45p --f 25MHz --pmax 300m --tmax 15n \
        --polarity inverting --params [file join $top params paper_table3.par]
} {N = 5  F = 4.96  (inverting; N_opt = 5; design space N in {5,7,9,11,13})}

cleanupTests
