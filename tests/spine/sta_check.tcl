# sta_check.tcl -- OpenSTA on the routed ut_spine blocks at tt and ss: the
# worst-edge arrival at the farthest load of net y, from the driver's input
# (u_drv/A, the bench's 100 ps edge), against T.  The lumped answer's block
# is reported (the user's first try); the routed answer's block must meet T
# at tt and ss on both edges.  Writes MD (a table for reports/spine.md).
# Usage: tclsh tests/spine/sta_check.tcl T MD LOGDIR (RUN RES TT_LIBS SS_LIBS)...
# One PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
set ::top $top
source [file join $top tests spine paths.tcl]
package require ushertaper::units
set argv [lassign $argv tspec md logdir]
set t [::ushertaper::units::parse_value $tspec s -strict]
set bad {}
set rows {}
set verdict [dict create]
foreach {run res tt ss} $argv {
    foreach corner {tt ss} libs [list $tt $ss] {
        set d [spine_paths $res $logdir/$run $corner $libs]
        if {[dict get $d problem] ne ""} { lappend bad "$run: [dict get $d problem]"; continue }
        if {[dict get $d loads] < 40} { lappend bad "$run $corner: only [dict get $d loads] load pins on y" }
        set worst ""
        foreach edge {rise fall} {
            lassign [dict get $d worst $edge] pin path arc slew
            if {$worst eq "" || $path > [lindex $worst 1]} { set worst [list $edge $path $pin $arc] }
            lappend rows [list $run $corner $edge $pin $path $arc $slew]
        }
        lassign $worst edge path pin arc
        set ok [expr {$path <= $t}]
        dict set verdict $run $corner [list $ok $path $edge $pin]
        puts [format "%-6s %s: worst edge %s at %s, %s ps against T = %s ps: %s" $run $corner $edge $pin [ps $path] [ps $t] [expr {$ok ? "meets" : "misses"}]]
        if {$run eq "routed" && !$ok} { lappend bad "routed $corner: OpenSTA's worst edge [ps $path] ps is above T = [ps $t] ps" }
    }
}
if {![dict exists $verdict routed]} { lappend bad "no routed block timed" }
set t_md "| block (the sizer's answer) | corner | edge at the load | farthest load | path (ps) | macro arc A to Y (ps) | transition at the load (ps) |\n|---|---|---|---|---|---|---|\n"
foreach r $rows {
    lassign $r run corner edge pin path arc slew
    append t_md "| $run | $corner | $edge | $pin | [ps $path] | [ps $arc] | [ps $slew] |\n"
}
set fh [open $md.tmp w]; puts -nonewline $fh $t_md; close $fh
file rename -force $md.tmp $md
if {[llength $bad]} { puts [join $bad \n]; puts "FAIL spine-sta: [llength $bad] problems"; exit 1 }
set r [dict get $verdict routed]
set l [expr {[dict exists $verdict lumped] ? [dict get $verdict lumped] : {}}]
puts [format "PASS spine-sta: routed answer meets T = %s ps at tt (%s ps) and ss (%s ps) in OpenSTA; the lumped answer %s" [ps $t] \
    [ps [lindex [dict get $r tt] 1]] [ps [lindex [dict get $r ss] 1]] \
    [expr {$l eq "" ? "not timed" : "gives [ps [lindex [dict get $l tt] 1]] / [ps [lindex [dict get $l ss] 1]] ps"}]]
