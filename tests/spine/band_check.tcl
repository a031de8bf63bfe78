# band_check.tcl -- the model's band on a routed net (params/sizer_band.par,
# band CORNER EDGE-net) against every candidate the spine's sizer built on
# the lumped block's net: the model's path ((3) at the net's capacitance
# plus the wire's own delay) over ngspice's on the net, less one, on the
# worst edge, must lie within the band the sizer used, or the search could
# have passed over a smaller candidate that meets T.  Reads the sizer's
# cached results (build/sizing/results/CORNER/TAG).
# Usage: tclsh tests/spine/band_check.tcl SPEF NET CORNER.  One PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::sizer
lassign $argv spef net corner
set ld [::ushertaper::sizer::load_at [list spef $spef $net "" ""] $corner]
lassign [::ushertaper::sizer::band $corner worst $ld] lo hi
set p [::ushertaper::model::load_params $top/params/sg13g2_$corner.par]
set dir [file dirname [::ushertaper::sizer::res_file x [dict get $ld tag] $corner sg13g2_inv_1]]
set files [glob -nocomplain -directory $dir *.res]
if {![llength $files]} { puts "FAIL spine-band: no candidate built on net $net at $corner ($dir)"; exit 1 }
set bad {}; set errs {}
foreach f [lsort $files] {
    set fh [open $f]; set r [read $fh]; close $fh
    set bench [lindex [::ushertaper::bench::judged $r worst] 0]
    set model [::ushertaper::sizer::model_path $p [dict get $r fingers] $ld sg13g2_inv_1 $corner worst]
    set e [expr {$model / $bench - 1.0}]
    lappend errs $e
    puts [format "  %-14s bench %.1f ps, model %.1f ps, %+.1f %%" [join [dict get $r fingers] /] [expr {$bench * 1e12}] [expr {$model * 1e12}] [expr {100 * $e}]]
    if {$e < $lo || $e > $hi} { lappend bad [format "%s: model %+.1f %% off ngspice, outside the band %+.1f .. %+.1f %%" [join [dict get $r fingers] /] [expr {100 * $e}] [expr {100 * $lo}] [expr {100 * $hi}]] }
}
set span [format "%+.1f .. %+.1f %%" [expr {100 * [tcl::mathfunc::min {*}$errs]}] [expr {100 * [tcl::mathfunc::max {*}$errs]}]]
if {[llength $bad]} { puts [join $bad \n]; puts "FAIL spine-band: [llength $bad] of [llength $files] candidates outside the net band"; exit 1 }
puts [format "PASS spine-band: %d candidates built on the routed net at %s, the model %s off ngspice, within the net band %+.0f .. %+.0f %%" \
          [llength $files] $corner $span [expr {100 * $lo}] [expr {100 * $hi}]]
