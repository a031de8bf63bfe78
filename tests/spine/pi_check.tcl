# pi_check.tcl -- the sizer's Pi-load bench against OpenSTA on the routed
# ut_spine net: OpenSTA's Pi model of net y at the macro's output (C2 at
# the driver, Rpi, C1 at the far end) is given to the bench as --load-pi
# would (C_near C2, R Rpi, C_far C1), and the macro's arc A to Y there is
# held against OpenSTA's arc on its worst path, at tt and ss, each edge:
# within TOL (a fraction, default the stated 0.08: OpenSTA reduces the Pi
# to an effective capacitance and reads the macro's Liberty there).
# Usage: tclsh tests/spine/pi_check.tcl MACRO_DIR RES LOGDIR TT_LIBS SS_LIBS [TOL]
# One PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
set ::top $top
source [file join $top tests spine paths.tcl]
package require ushertaper::sizer
lassign $argv dir res logdir tt ss tol
if {$tol eq ""} { set tol 0.08 }
set name [file tail $dir]
set fh [open $dir/$name.plan]; set plan [read $fh]; close $fh
set fingers [lmap s [dict get $plan stages] { dict get $s fingers }]
set bad {}; set figs {}; set worst 0.0
foreach corner {tt ss} libs [list $tt $ss] {
    set d [spine_paths $res $logdir $corner $libs]
    if {[dict get $d problem] ne "" || [dict get $d pi] eq ""} { lappend bad "$corner: no Pi model from OpenSTA [dict get $d problem]"; continue }
    lassign [dict get $d pi] c2 rpi c1
    set o [::ushertaper::sizer::setup -corner $corner]
    set r [::ushertaper::sizer::result $fingers [::ushertaper::sizer::load_at [list pi $rpi $c2 $c1] $corner] $corner [dict get $o p] sg13g2_inv_1]
    foreach edge {rise fall} {
        set sarc [lindex [dict get $d worst $edge] 2]
        set barc [dict get $r dut_$edge]
        set diff [expr {$barc / $sarc - 1.0}]
        if {abs($diff) > abs($worst)} { set worst $diff }
        lappend figs [format "%s %s: Pi C_near %.1f fF, R %.1f Ohm, C_far %.1f fF: bench arc %.1f ps, OpenSTA %.1f ps, %+.1f %%" $corner $edge \
                          [expr {$c2 * 1e15}] $rpi [expr {$c1 * 1e15}] [expr {$barc * 1e12}] [expr {$sarc * 1e12}] [expr {100 * $diff}]]
        if {abs($diff) > $tol} { lappend bad [format "%s %s: the Pi bench %+.1f %% off OpenSTA (tolerance %.1f %%)" $corner $edge [expr {100 * $diff}] [expr {100 * $tol}]] }
    }
}
puts [join $figs \n]
if {[llength $bad]} { puts [join $bad \n]; puts "FAIL spine-pi: [llength $bad] problems"; exit 1 }
puts [format "PASS spine-pi: the sizer's Pi bench gives the macro's arc within %+.3f %% of OpenSTA on the routed net at tt and ss (tolerance %.3g %%)" [expr {100 * $worst}] [expr {100 * $tol}]]
