# kitsol.tcl -- the kit's solutions for a load, on the fair bench
# (tcl/bench.tcl): every kit inverter or buffer alone, every two in series,
# and chains of kit inverters sized for the load; their smallest that meets
# a spec, and their fastest.  The kit's cells are read from the kit's GDS
# and extracted by the same Magic R+C flow as our macros (supply resistance
# kept on both sides); areas are the kit's Liberty areas.
#
# Units: s, F inside; areas um^2.

package provide ushertaper::kitsol 1.0
package require ushertaper::bench
package require ushertaper::kitlib
package require ushertaper::tiler

namespace eval ::ushertaper::kitsol {
    namespace export *
    variable singles {inv_1 inv_2 inv_4 inv_8 inv_16 buf_1 buf_2 buf_4 buf_8 buf_16}
    variable inv_sizes {16 8 4 2 1}
    # candidates whose Liberty estimate, scaled by the median of what the
    # bench gave against it so far, is within this fraction above T are
    # simulated (on the 3 pF benches the estimate came out 0.84 to 1.03 of
    # the extracted path delay)
    variable margin 0.05
    # the fastest: this many candidates with the smallest estimates simulated
    variable fastest_sims 6
}

proc ::ushertaper::kitsol::area {cell} { return [::ushertaper::kitlib::area $cell] }
proc ::ushertaper::kitsol::inverts {cell} { return [string match sg13g2_inv_* $cell] }

# A kit solution as one subcircuit "NAME A Y VDD VSS VBN sub" over the kit
# cells' R+C netlists; STAGES is a list of stages, each a list of cells in
# parallel.  Returns the netlist file.
proc ::ushertaper::kitsol::netlist {name stages} {
    set d [file join [::ushertaper::bench::root] kitsol $name]
    file mkdir $d
    set f $d/$name.spice
    set lines {}
    set used {}
    set n [llength $stages]
    set i 0
    foreach st $stages {
        incr i
        set a [expr {$i == 1 ? "A" : "n[expr {$i - 1}]"}]
        set y [expr {$i == $n ? "Y" : "n$i"}]
        set j 0
        foreach cell $st {
            set sp [::ushertaper::bench::kit_cell $cell]
            lassign [::ushertaper::char::ports_of $sp] sub ports
            set map [dict create A $a Y $y X $y VDD VDD VSS VSS sub sub]
            lappend lines "X${i}_$j [lmap p $ports { if {![dict exists $map $p]} { return -code error "$cell: port $p" }; dict get $map $p }] $sub"
            if {$sp ni $used} { lappend used $sp }
            incr j
        }
    }
    set t ".subckt $name A Y VDD VSS VBN sub\n[join $lines \n]\n.ends\n"
    foreach sp $used { append t ".include [file normalize $sp]\n" }
    ::ushertaper::tiler::write_file $f $t
    return $f
}

# ---- the kit's own timing, to rank its candidates ---------------------------
proc ::ushertaper::kitsol::ladd {l} { set s 0; foreach x $l { set s [expr {$s + $x}] }; return $s }
# The kit's own estimate of a kit solution's path delay [s] (driver
# included), from its Liberty at CORNER: each stage's cells share their
# load by size; the edge and its transition carried through; both edges,
# judged on EDGE (worst or mean).
proc ::ushertaper::kitsol::estimate {stages c_l drvcell corner edge} {
    set all [concat [list [list $drvcell]] $stages]
    set ts {}
    foreach start {rise fall} {
        set e $start; set slew $::ushertaper::bench::slew_in; set t 0.0
        set n [llength $all]
        for {set i 0} {$i < $n} {incr i} {
            set st [lindex $all $i]
            set load [expr {$i + 1 < $n ? [tcl::mathfunc::double [ladd [lmap c [lindex $all $i+1] {::ushertaper::kitlib::cin $c $corner}]]] : $c_l}]
            set sizes [lmap c $st { regsub {^sg13g2_\w+_} $c {} }]
            set big [lindex [lsort -integer -decreasing $sizes] 0]
            set cell [lindex $st [lsearch -exact $sizes $big]]
            set share [expr {$load * $big / double([ladd $sizes])}]
            set out [expr {[inverts $cell] ? ($e eq "rise" ? "fall" : "rise") : $e}]
            set t [expr {$t + [::ushertaper::kitlib::lookup $cell cell_$out $corner $slew $share]}]
            set slew [::ushertaper::kitlib::lookup $cell ${out}_transition $corner $slew $share]
            set e $out
        }
        lappend ts $t
    }
    return [expr {$edge eq "mean" ? ([lindex $ts 0] + [lindex $ts 1]) / 2.0 : max([lindex $ts 0], [lindex $ts 1])}]
}

# A stage of K kit inverter fingers as kit cells (largest first).
proc ::ushertaper::kitsol::stage {k} {
    variable inv_sizes
    set cells {}
    foreach z $inv_sizes { while {$k >= $z} { lappend cells sg13g2_inv_$z; incr k -$z } }
    return $cells
}

# The kit's candidate solutions for C_L: dicts {name stages area inverting}:
# every cell alone, every two cells in series, and chains of kit inverters of
# 2 to 4 stages whose sizes (in inverter fingers, from a 1-2-3-4-6-8 series
# of decades) grow by 2x to 16x a stage; cheapest first.
proc ::ushertaper::kitsol::candidates {c_l} {
    variable singles
    set out {}
    foreach a $singles {
        lappend out [list [list sg13g2_$a]]
        foreach b $singles { lappend out [list [list sg13g2_$a] [list sg13g2_$b]] }
    }
    set series {1 2 3 4 6 8 12 16 24 32 48 64 96 128 192 256}
    set chains [lmap a $series { list $a }]
    for {set n 2} {$n <= 4} {incr n} {
        set next {}
        foreach c $chains {
            if {[llength $c] != $n - 1} continue
            foreach b $series {
                set r [expr {double($b) / [lindex $c end]}]
                if {$r >= 2.0 && $r <= 16.0} { lappend next [concat $c $b] }
            }
        }
        foreach c $next { lappend out [lmap k $c { stage $k }] }
        lappend chains {*}$next
    }
    set res {}
    set seen {}
    foreach st $out {
        set name kit_[join [lmap x $st { join [lmap c $x {string range $c 7 end}] + }] __]
        if {$name in $seen} continue
        lappend seen $name
        set a 0.0; set inv 0
        foreach x $st { foreach c $x { set a [expr {$a + [area $c]}] }; incr inv [inverts [lindex $x 0]] }
        lappend res [list name $name stages $st area $a inverting [expr {$inv % 2}]]
    }
    return [lsort -real -index 5 $res]
}

# A kit candidate on the bench at (C_L, corner): its result dict (cached),
# with path_rise "" when it does not settle within WINDOW.
proc ::ushertaper::kitsol::result {cand c_l corner window drv} {
    set tag [format %.4gf [expr {$c_l * 1e15}]]
    set f [file join [::ushertaper::bench::root] results $corner $tag [dict get $cand name].res]
    set c [::ushertaper::bench::cached $f]
    if {$c ne "" && [dict get $c window] >= $window} { return $c }
    set sp [netlist [dict get $cand name] [dict get $cand stages]]
    # the driver inverts: the bench's "sense" is the solution's own
    # (a simulation folder of this process's: kit solutions of one load may be simulated side by side)
    set sd [file dirname $sp]/sim_${corner}_$tag.[pid]
    set r [::ushertaper::bench::run $sp $sd $corner $c_l [expr {[dict get $cand inverting] ? "negative" : "positive"}] $window $drv]
    file delete -force $sd
    set d [dict merge $cand [dict create window $window path_rise "" path_fall "" dut "" energy ""]]
    if {$r ne ""} { set d [dict merge $d [dict filter $r key path_rise path_fall spice_rise spice_fall a_cin dut energy]] }
    return [::ushertaper::bench::cache $f $d]
}

# The kit's smallest solution whose path delay on EDGE meets T at (C_L,
# corner): the cheapest candidate first.  Those whose estimate from the
# kit's own Liberty at the corner (scaled to the bench by the median ratio
# of the ones simulated so far) is more than `margin` over T are not
# simulated.  Returns the result dict with path (judged) and edge added, or
# "" when no candidate meets T.
proc ::ushertaper::kitsol::smallest {c_l corner t_spec polarity drvcell {edge worst}} {
    variable margin
    set drv [::ushertaper::bench::kit_cell $drvcell]
    set ratios {}
    foreach cand [candidates $c_l] {
        if {$polarity ne "any" && ([dict get $cand inverting] ? "inverting" : "noninverting") ne $polarity} continue
        set est [estimate [dict get $cand stages] $c_l $drvcell $corner $edge]
        set kap [expr {[llength $ratios] >= 5 ? [lindex [lsort -real $ratios] [expr {[llength $ratios] / 2}]] : 1.0}]
        if {$est * $kap > $t_spec * (1.0 + $margin)} continue
        set r [result $cand $c_l $corner [expr {max(2e-9, 3.0 * $t_spec)}] $drv]
        if {[dict get $r path_rise] eq ""} continue
        lassign [::ushertaper::bench::judged $r $edge] path which
        lappend ratios [expr {$path / $est}]
        if {$path <= $t_spec} { return [dict merge $r [dict create path $path edge $which]] }
    }
    return ""
}

# The kit's fastest solution at (C_L, corner) on EDGE: the fastest_sims
# candidates with the smallest Liberty estimates simulated; the one with
# the smallest path delay (the smaller area on a tie).  Returns its result
# dict with path and edge added.
proc ::ushertaper::kitsol::fastest {c_l corner drvcell {edge worst} {polarity any}} {
    variable fastest_sims
    set drv [::ushertaper::bench::kit_cell $drvcell]
    set ranked {}
    foreach cand [candidates $c_l] {
        if {$polarity ne "any" && ([dict get $cand inverting] ? "inverting" : "noninverting") ne $polarity} continue
        lappend ranked [list [estimate [dict get $cand stages] $c_l $drvcell $corner $edge] $cand]
    }
    set best ""
    foreach e [lrange [lsort -real -index 0 $ranked] 0 [expr {$fastest_sims - 1}]] {
        lassign $e est cand
        set r [result $cand $c_l $corner [expr {max(2e-9, 4.0 * $est)}] $drv]
        if {[dict get $r path_rise] eq ""} continue
        lassign [::ushertaper::bench::judged $r $edge] path which
        if {$best eq "" || $path < [dict get $best path] - 1e-15 ||
            ($path < [dict get $best path] + 1e-15 && [dict get $r area] < [dict get $best area])} {
            set best [dict merge $r [dict create path $path edge $which]]
        }
    }
    return $best
}
