# verify_check.tcl -- make macro-verify (the closed loop: the routed answer
# re-simulated on its own block's SPEF) against OpenSTA on that block, at
# tt and ss, each edge at the load on its own:
#   - the path from the driver's input to the latest load pin: OpenSTA's
#     within LO .. HI of macro-verify's (OpenSTA adds the wire by Elmore's
#     delay, an upper bound of the RC tree's 50 % delay: it comes out
#     longer; stated -3 .. +15 %);
#   - the macro's own arc A to Y on that path: within ARC (stated 15 %:
#     OpenSTA takes it from the Liberty at an effective capacitance, the
#     bench on the net's every R and C, which shields the far capacitance);
#   - macro-verify's verdict is "met".
# Usage: tclsh tests/spine/verify_check.tcl VERIFY_MD RES LOGDIR TT_LIBS SS_LIBS [HI [ARC [LO]]]
# (fractions).  One PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
set ::top $top
source [file join $top tests spine paths.tcl]
lassign $argv vmd res logdir tt ss tol arctol lo
if {$tol eq ""} { set tol 0.15 }
if {$arctol eq ""} { set arctol 0.15 }
if {$lo eq ""} { set lo -0.03 }
set fh [open $vmd]; set v [read $fh]; close $fh
set bad {}
if {![regexp -line {^Verdict: T met at (.*)\.$} $v -> judged]} { lappend bad "macro-verify's verdict is not met: [lindex [regexp -inline -line {^Verdict:.*$} $v] 0]" }
set worst 0.0; set worst_arc 0.0; set figs {}
foreach corner {tt ss} libs [list $tt $ss] {
    set d [spine_paths $res $logdir $corner $libs]
    if {[dict get $d problem] ne ""} { lappend bad [dict get $d problem]; continue }
    foreach edge {rise fall} {
        # | corner | edge | pin | path | driver | arc | ...
        if {![regexp -line "^\\| $corner \\| $edge \\| (\\S+) \\| (\[0-9.\]+) \\| \[0-9.\]+ \\| (\[0-9.\]+) \\|" $v -> pin vpath varc]} { lappend bad "no $corner $edge row in $vmd"; continue }
        lassign [dict get $d worst $edge] spin spath sarc
        set diff [expr {$spath * 1e12 / $vpath - 1.0}]
        set darc [expr {$sarc * 1e12 / $varc - 1.0}]
        if {$diff > $worst} { set worst $diff }
        if {abs($darc) > abs($worst_arc)} { set worst_arc $darc }
        lappend figs [format "%s %s: macro-verify %.1f ps (%s), OpenSTA %.1f ps (%s), %+.1f %%; arc %.1f against %.1f ps, %+.1f %%" $corner $edge $vpath $pin \
                          [expr {$spath * 1e12}] $spin [expr {100 * $diff}] $varc [expr {$sarc * 1e12}] [expr {100 * $darc}]]
        if {$diff > $tol || $diff < $lo} { lappend bad [format "%s %s: OpenSTA's path %+.1f %% off macro-verify's (stated %+.0f .. %+.0f %%)" $corner $edge [expr {100 * $diff}] [expr {100 * $lo}] [expr {100 * $tol}]] }
        if {abs($darc) > $arctol} { lappend bad [format "%s %s: OpenSTA's arc %+.1f %% off macro-verify's (stated %.0f %%)" $corner $edge [expr {100 * $darc}] [expr {100 * $arctol}]] }
    }
}
puts [join $figs \n]
if {[llength $bad]} { puts [join $bad \n]; puts "FAIL spine-verify: [llength $bad] problems"; exit 1 }
puts [format "PASS spine-verify: macro-verify meets T on the routed net at tt and ss; OpenSTA's path at most %+.3f %% of it (stated %+.3g .. %+.3g %%), its arc within %+.3f %% (stated %.3g %%)" \
          [expr {100 * $worst}] [expr {100 * $lo}] [expr {100 * $tol}] [expr {100 * $worst_arc}] [expr {100 * $arctol}]]
