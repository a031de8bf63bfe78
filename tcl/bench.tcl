# bench.tcl -- the fair bench of the sizer and of every comparison with the
# kit: a kit inverter (default sg13g2_inv_1, read from the kit's GDS and
# extracted by our Magic R+C flow, supply resistance kept as in our macros)
# fed by an input edge of slew_in drives the solution's A; its Y drives the
# load: C_L, or a load of tcl/load.tcl (OpenSTA's Pi, or a routed net from
# SPEF with its load pins).
#
# The path delay is the driver's input at 50 % to Y at 50 % (for a routed
# net: to the judged load pin, the latest of each edge or a named one),
# each edge of Y on its own, as OpenSTA sees it: the driver's delay is the kit's Liberty's
# at the corner (the input edge, and the solution's input capacitance as
# the driver charges it on the bench), the solution's is ngspice's from A at
# 50 % to Y at 50 % on its R+C extraction behind the extracted driver (the
# real edge at A).  ngspice's own path delay through the extracted driver
# is kept beside it (spice_rise, spice_fall): the kit's Liberty gives
# sg13g2_inv_1 8 to 16 ps more than its extraction.  The spec is judged on
# the worst edge (the larger of the two, as OpenSTA reports a path) or, on
# request, on their mean.
#
# Units: s, F, J.

package provide ushertaper::bench 1.0
package require ushertaper::char
package require ushertaper::fit
package require ushertaper::kitlib

namespace eval ::ushertaper::bench {
    namespace export *
    variable top [file normalize [file join [file dirname [info script]] ..]]
    # the driver's input edge: its 20-80 % transition [s], what OpenSTA's
    # set_input_transition 0.1 (ns) means with the kit's 20/80 % slew
    # thresholds; the bench's ramp runs 0 to 100 % in slew_in / 0.6
    variable slew_in 100e-12
    # the edges a spec may be judged on
    variable edges {worst mean}
}

proc ::ushertaper::bench::root {} {
    variable top
    return [expr {[info exists ::env(UT_SIZING)] ? $::env(UT_SIZING) : [file join $top build sizing]}]
}

# The bench's input ramp, 0 to 100 % [s].
proc ::ushertaper::bench::ramp {} { variable slew_in; return [expr {$slew_in / 0.6}] }

proc ::ushertaper::bench::check_edge {edge} {
    variable edges
    if {$edge ni $edges} { return -code error "unknown edge \"$edge\" (use worst or mean)" }
    return $edge
}

# A driver must be a kit inverter (the bench reads A's edges as the ramp's
# opposite).
proc ::ushertaper::bench::check_driver {cell} {
    if {![regexp {^sg13g2_inv_\d+$} $cell]} { return -code error "--driver is a kit inverter (sg13g2_inv_N), got \"$cell\"" }
    return $cell
}

# The R+C netlist of a kit cell (cached): read from the kit's GDS and
# extracted as our macros are (char::extract_kit).
proc ::ushertaper::bench::kit_cell {cell} {
    set d [file join [root] kit $cell]
    if {[file exists $d/$cell.rc.spice]} { return $d/$cell.rc.spice }
    # extracted in a folder of this process's, then renamed (jobs side by side)
    set tmp $d.[pid]
    file delete -force $tmp
    ::ushertaper::char::extract_kit $cell $tmp
    if {![file exists $d/$cell.rc.spice]} {
        file delete -force $d
        file rename $tmp $d
    } else {
        file delete -force $tmp
    }
    return $d/$cell.rc.spice
}

# A cached result: a Tcl dict file, or "" when absent.
proc ::ushertaper::bench::cached {file} {
    if {![file exists $file]} { return "" }
    set fh [open $file]; set t [read $fh]; close $fh
    return $t
}
proc ::ushertaper::bench::cache {file d} {
    file mkdir [file dirname $file]
    set tmp $file.[pid]
    set fh [open $tmp w]; puts -nonewline $fh $d; close $fh
    file rename -force $tmp $file
    return $d
}

# ---- the driver ---------------------------------------------------------------

# The driver into a capacitance, each output edge on its own: lines of its
# output's 20-80 % transition over 2..80 fF, from ngspice on its extraction
# (cached per corner and driver): {a b} pairs [s, s/F], the falling edge's,
# then the rising edge's.  (The driver's delay on the bench is its Liberty's:
# driver_lib.)
proc ::ushertaper::bench::driver_line {drvcell corner} {
    set f [file join [root] driver $drvcell.$corner.slews]
    set c [cached $f]
    if {$c ne "" && [llength $c] == 4} { return $c }
    set d [file join [root] driver $drvcell.$corner.[pid]]
    file mkdir $d
    set xs {}; set sf {}; set sr {}
    foreach cin {2e-15 10e-15 30e-15 80e-15} {
        lassign [::ushertaper::char::drive_cap [kit_cell $drvcell] $d $corner $cin [ramp]] - - slew_f slew_r
        lappend xs $cin; lappend sf $slew_f; lappend sr $slew_r
    }
    set out [concat [lrange [::ushertaper::fit::line $xs $sf] 0 1] [lrange [::ushertaper::fit::line $xs $sr] 0 1]]
    file delete -force $d
    return [cache $f $out]
}

# The 20-80 % transition of the driver's output EDGE (rise or fall) into
# CIN [s].
proc ::ushertaper::bench::driver_slew {drvcell corner cin edge} {
    lassign [driver_line $drvcell $corner] asf bsf asr bsr
    return [expr {$edge eq "fall" ? $asf + $bsf * $cin : $asr + $bsr * $cin}]
}
# The mean of both edges' transitions [s].
proc ::ushertaper::bench::driver_tau {drvcell corner cin} {
    return [expr {([driver_slew $drvcell $corner $cin fall] + [driver_slew $drvcell $corner $cin rise]) / 2.0}]
}

# ---- the bench ----------------------------------------------------------------

# The judged path delay of a result dict (path_rise, path_fall) on EDGE:
# {delay edge}, the edge "rise" or "fall" that sets a worst-edge delay,
# "mean" for the mean.
proc ::ushertaper::bench::judged {r edge} {
    set pr [dict get $r path_rise]; set pf [dict get $r path_fall]
    if {[check_edge $edge] eq "mean"} { return [list [expr {($pr + $pf) / 2.0}] mean] }
    return [expr {$pr >= $pf ? [list $pr rise] : [list $pf fall]}]
}

# The kit's Liberty delay of driver DRVCELL at CORNER into CIN for its
# output EDGE, behind the bench's input edge [s].
proc ::ushertaper::bench::driver_lib {drvcell corner cin edge} {
    variable slew_in
    return [::ushertaper::kitlib::lookup $drvcell cell_$edge $corner $slew_in $cin]
}

# One DUT netlist on the bench at (load, corner) (C_L a capacitance or a
# load dict of tcl/load.tcl), DRV the driver's R+C
# netlist (its subcircuit named as the kit cell).  Returns char::driven's
# dict (dut_rise dut_fall a_slew a_cin y_slew_rise y_slew_fall e_rise
# e_fall) with spice_rise spice_fall (ngspice's path through the extracted
# driver), drv_rise drv_fall (the kit's Liberty delay of the driver on the
# path to Y rising, falling), path_rise path_fall (the path as OpenSTA sees
# it: drv_* + dut_*), dut and energy (means of both edges) added; or ""
# when a delay does not settle within WINDOW.  SENSE: the DUT's.
proc ::ushertaper::bench::run {spice dir corner c_l sense window drv} {
    if {[catch {::ushertaper::char::driven $spice $dir $corner $drv $c_l $sense [ramp] $window 5e-12} r]} {
        if {[string match "*did not settle*" $r]} { return "" }
        return -code error $r
    }
    set drvcell [regsub {_flat$} [lindex [::ushertaper::char::ports_of $drv] 0] {}]
    # Y rises on A rising for a non-inverting DUT; the driver's output is A
    set a_yrise [expr {$sense eq "positive" ? "rise" : "fall"}]
    set a_yfall [expr {$sense eq "positive" ? "fall" : "rise"}]
    dict set r spice_rise [dict get $r path_rise]
    dict set r spice_fall [dict get $r path_fall]
    dict set r drv_rise [driver_lib $drvcell $corner [dict get $r a_cin] $a_yrise]
    dict set r drv_fall [driver_lib $drvcell $corner [dict get $r a_cin] $a_yfall]
    dict set r path_rise [expr {[dict get $r drv_rise] + [dict get $r dut_rise]}]
    dict set r path_fall [expr {[dict get $r drv_fall] + [dict get $r dut_fall]}]
    dict set r dut [expr {([dict get $r dut_rise] + [dict get $r dut_fall]) / 2.0}]
    dict set r energy [expr {([dict get $r e_rise] + [dict get $r e_fall]) / 2.0}]
    return $r
}
