# macro_verify.tcl -- the closed loop after place and route: a built macro
# re-simulated on the routed net it drives, at every corner, on the sizer's
# bench (tcl/bench.tcl: the kit inverter in front, the macro's R+C
# extraction, the net's every R and C from the SPEF, the load pins' input
# capacitances from the kit's Liberty at the corner).  Prints the path and
# the slack to T per corner and edge, and writes them to OUT (markdown).
# T is the macro's own spec (NAME.spec, written by `ushertaper macro
# --tmax`) unless TMAX is given; the verdict holds T at the corners JUDGE
# (default: the spec's corner) and reports the others.  One RC corner: the
# SPEF's (OpenRCX extracts the kit's one set of rules), at every PVT corner.
# Usage: tclsh scripts/macro_verify.tcl MACRO_DIR SPEF NET PIN TMAX CORNERS JUDGE NETLIST OUT
#   (PIN, TMAX, JUDGE, NETLIST may be ""; CORNERS "" for the six)
# Exit 0 when every judged corner meets T on the worst edge, 1 otherwise
# (one error line for bad input).
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::sizer
package require ushertaper::units

proc fail {msg} { puts stderr "ushertaper macro-verify: error: $msg"; exit 1 }
proc ps {v} { format %.1f [expr {$v * 1e12}] }

if {[llength $argv] != 9} { fail "usage: macro_verify.tcl MACRO_DIR SPEF NET PIN TMAX CORNERS JUDGE NETLIST OUT" }
lassign $argv dir spef net pin tmax corners judge netlist out
set dir [file normalize $dir]
set name [file tail $dir]
foreach f [list $dir/$name.rc.spice $dir/$name.plan] {
    if {![file exists $f]} { fail "no macro $name in $dir (missing [file tail $f]: build it with make macro NAME=$name ...)" }
}
if {$spef eq "" || $net eq ""} { fail "make macro-verify needs SPEF=FILE and NET=NAME (the routed net the macro drives)" }
set spec {}
if {[file exists $dir/$name.spec]} { set fh [open $dir/$name.spec]; set spec [read $fh]; close $fh }
if {$tmax ne ""} {
    if {[catch {::ushertaper::units::parse_value $tmax s -strict} t]} { fail "TMAX: $t" }
} elseif {[dict exists $spec tmax]} {
    set t [dict get $spec tmax]
} else {
    fail "macro $name was not sized for a delay spec (no $name.spec): give TMAX=..."
}
if {$corners eq ""} { set corners [::ushertaper::char::corner_names] }
foreach c $corners { if {[catch {::ushertaper::char::corner $c} e]} { fail $e } }
if {$judge eq ""} { set judge [expr {[dict exists $spec corner] ? [dict get $spec corner] : [lindex $corners 0]}] }
foreach c $judge { if {$c ni $corners} { fail "JUDGE corner $c is not among the corners simulated ($corners)" } }
set drv [expr {[dict exists $spec driver] ? [dict get $spec driver] : "sg13g2_inv_1"}]
set fh [open $dir/$name.plan]; set plan [read $fh]; close $fh
set p [::ushertaper::model::load_params $top/params/sg13g2_tt.par]
set fingers [lmap s [dict get $plan stages] { dict get $s fingers }]

# the net at each corner, read and checked before any simulation (the pin
# on it, a macro's Y driving it)
set lspec [list spef $spef $net $pin $netlist]
set lds [dict create]
foreach corner $corners {
    if {[catch {::ushertaper::sizer::load_at $lspec $corner} ld]} { fail $ld }
    dict set lds $corner $ld
}
set drvpin [lindex [dict get [::ushertaper::load::spef_net $spef $net] driver] 0]
if {![string match *:Y $drvpin]} { fail "net $net in $spef is driven by $drvpin, not by a macro's Y" }

set rows {}
set bad {}
set work [file join $top build verify $name.[pid]]
file delete -force $work
dict for {corner ld} $lds {
    lassign [dict get $ld wire_delay] wpin wire
    if {[catch {::ushertaper::sizer::on_bench $dir/$name.rc.spice $work/$corner $fingers $ld $corner $p $drv} r]} { fail $r }
    foreach edge {rise fall} {
        set path [dict get $r path_$edge]
        set slack [expr {$t - $path}]
        set judged [expr {$corner in $judge}]
        if {$judged && $slack < 0} { lappend bad "$corner $edge" }
        lappend rows [list $corner $edge [dict get $r pin_$edge] $path [dict get $r drv_$edge] [dict get $r arc_$edge] $wire $slack $judged \
                          [dict get $r pin_slew_$edge] [dict get $ld total]]
    }
}
file delete -force $work

set md "# make macro-verify: $name on net $net\n\n"
append md "[dict get $ld desc]. The bench: a kit $drv fed by a 100 ps edge (20-80 %) drives $name (its Magic R+C\n"
append md "extraction), whose Y drives the net's every R and C from [file tail $spef] (the one RC corner of OpenRCX,\n"
append md "at every PVT corner) and the load pins' input capacitances from the kit's Liberty at the corner.\n"
append md "T = [ps $t] ps[expr {$tmax eq "" ? " (the macro's spec, $name.spec)" : ""}]; judged at [join $judge {, }]; the path\n"
append md "is the driver's input at 50 % to the judged pin at 50 % (the driver's delay from the kit's Liberty).\n\n"
append md "| corner | edge of Y | pin | path (ps) | driver (ps) | macro arc A to Y (ps) | wire alone (ps) | slack to T (ps) | pin transition (ps) | judged |\n"
append md "|---|---|---|---|---|---|---|---|---|---|\n"
foreach row $rows {
    lassign $row corner edge lpin path d arc wire slack judged pslew total
    append md "| $corner | $edge | $lpin | [ps $path] | [ps $d] | [ps $arc] | [ps $wire] | [format %+.1f [expr {$slack * 1e12}]] | [ps $pslew] | [expr {$judged ? "yes" : "no"}] |\n"
    puts [format "ushertaper macro-verify: %-6s %-4s %-12s path %7.1f ps  slack %+7.1f ps%s" $corner $edge $lpin [expr {$path * 1e12}] [expr {$slack * 1e12}] \
              [expr {$judged ? [expr {$slack < 0 ? "  MISSED" : "  met"}] : ""}]]
}
set verdict [expr {[llength $bad] ? "MISSED at [join $bad {, }]" : "met at [join $judge {, }]"}]
append md "\nVerdict: T $verdict.\n"
file mkdir [file dirname [file normalize $out]]
set fh [open $out.tmp w]; puts -nonewline $fh $md; close $fh
file rename -force $out.tmp $out
puts "ushertaper macro-verify: $name on $net: T = [ps $t] ps $verdict ($out)"
exit [expr {[llength $bad] ? 1 : 0}]
