# sampler.tcl -- the test macro ut_sampler: one of every leaf slice in one
# row, for the demonstrator block (so that the block uses every cell of the
# library).  A chain ut_in -> ut_inv_1 -> 2 -> 3 -> 4 -> 6 -> 8 -> 12 -> 16
# (nine inverting stages: Y = !A) with its taps, end caps and fill, and a
# ut_tie whose HI and LO are pins.  A comes up from the bottom edge.
# Usage: tclsh scripts/sampler.tcl OUTDIR
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::model
package require ushertaper::macro
lassign $argv out
set p [::ushertaper::model::load_params $top/params/sg13g2_tt.par]
set stages {}
foreach k {ut_in 1 2 3 4 6 8 12 16} {
    set f [expr {[string is integer $k] ? $k : 1}]
    lappend stages [dict create target $f fingers $f slices [list $k] error 0.0]
}
# characterised around 500 fF (the demonstrator's load for it)
if {[catch {::ushertaper::macro::build ut_sampler 500e-15 9 $p $out $top/build/mag \
        $top/lef/ushertaper.lef $top/cdl/ushertaper.cdl {tt ss} full \
        [list -stages $stages -rows 1 -tie 1 -fill 1 -apin bottom]} msg]} {
    puts stderr "sampler: error: $msg"
    exit 1
}
