# calibrate.tcl -- sourced by scripts/characterise.tcl once the fits are in
# PARAMS (a dict corner -> parameter dict): the area model (8) fitted on
# tiled macros, and the calibration factor of delay (3) fitted on chains of
# library slices.  Adds a_oh, a_ctv and k_cal to each corner's parameters and
# the report's sections to CALMD.  Uses $top, $work, $params.
#
# Delay: every stage list's delay by (3) in its per-stage form (model.tcl
# delay_stages, stage 1 driven by the driver's edge; equal to (3) for an
# even taper from the unit stage)
# against ngspice on the tiled chain's Magic R+C extraction, on the fair
# bench (tcl/bench.tcl: a kit sg13g2_inv_1, read from the kit's GDS
# and extracted the same way, fed by a 100 ps edge (20-80 %), drives A; the delay is
# A at 50 % to Y at 50 %, mean of rise and fall).  The same bench and edge
# judge every macro (reports/macros.md, reports/sizing.md).  k_cal is the
# geometric mean of ngspice over (3) on these chains, which are none of the
# macros the model is judged on.
package require ushertaper::macro
package require ushertaper::model
package require ushertaper::tiler
package require ushertaper::bench

# chains of the library's slice sizes, each tapered evenly: {stage fingers} F
set calib_chains {{1 4} 4 {1 6} 6 {1 4 16} 4 {2 16} 8 {1 8} 8}
set calmd {}

# ---- area (8) on tiled macros ------------------------------------------------
# (8): A = N A_OH + S A_ctv, S the stages' summed size in unit stages; fitted
# by least squares on the plans (exact areas, no layout) of the default tiler
# over loads and N with F >= 2
set cy [dict get $params tt cy]
set rows {}
set sxx 0.0; set sxy 0.0; set syy 0.0; set sxa 0.0; set sya 0.0
foreach cl {200e-15 500e-15 1e-12 2e-12 5e-12 10e-12} {
    for {set n 1} {$n <= [::ushertaper::tiler::n_max $cl $cy] && $n <= 5} {incr n} {
        set pl [::ushertaper::tiler::plan a $cl $cy $n $top/lef/ushertaper.lef]
        set area [expr {[dict get $pl width] * [dict get $pl height]}]
        set sum 0; foreach st [dict get $pl stages] { incr sum [dict get $st fingers] }
        lappend rows [list $cl $n $sum $area]
        set sxx [expr {$sxx + $n*$n}]; set sxy [expr {$sxy + $n*$sum}]; set syy [expr {$syy + $sum*$sum}]
        set sxa [expr {$sxa + $n*$area}]; set sya [expr {$sya + $sum*$area}]
    }
}
set det [expr {$sxx*$syy - $sxy*$sxy}]
set a_oh [expr {($sxa*$syy - $sya*$sxy) / $det}]
set a_ctv [expr {($sxx*$sya - $sxy*$sxa) / $det}]
lappend calmd "## Area model (8) on tiled macros" ""
lappend calmd "(8) as printed, A = N A_OH + S A_ctv (S: the stages' summed size in unit stages), fitted by least"
lappend calmd "squares on the tiler's plans (exact areas, no layout needed) of the default stage lists for loads"
lappend calmd "200 fF to 10 pF and N = 1 to 5 (F >= 2). Residuals:" ""
lappend calmd "| C_L | N | fingers | plan area um^2 | (8) um^2 | residual |" "|---|---|---|---|---|---|"
set worst 0.0
foreach r $rows {
    lassign $r cl n sum area
    set m [expr {$n*$a_oh + $sum*$a_ctv}]
    set worst [expr {max($worst, abs($m/$area - 1.0))}]
    lappend calmd [format "| %s | %d | %d | %.1f | %.1f | %+.1f %% |" [::ushertaper::units::format_value $cl F] $n $sum $area $m [expr {100.0*($m/$area - 1.0)}]]
}
lappend calmd "" [format "A_OH = %.3f um^2 per stage, A_ctv = %.3f um^2 per unit of stage size; worst residual %.1f %%: the end caps (a fixed cost), the taps and the split stages' fill do not scale with N or S." $a_oh $a_ctv [expr {100*$worst}]] ""

# ---- delay (3) on chains of slices -----------------------------------------------
set drv [::ushertaper::bench::kit_cell sg13g2_inv_1]
lappend calmd "## Calibration of delay (3) on chains of slices" ""
lappend calmd "Chains of the library's slice sizes, tapered evenly, tiled and extracted like every macro and simulated on"
lappend calmd "the fair bench (a kit sg13g2_inv_1, extracted the same way and fed by a 100 ps edge, 20-80 %, drives A; delay A to Y,"
lappend calmd "50 % to 50 %, mean of rise and fall). (3) is taken in its per-stage form (tcl/model.tcl delay_stages): each"
lappend calmd "stage's input edge the one that drives it, edges as 20-80 % transitions (the bench's and the Liberty's"
lappend calmd "convention; stage 1's the driver's, from its own ngspice line), currents with the fitted lambda; with"
lappend calmd "lambda = 0, 0-100 % edges and an even taper from the unit stage it is (3) as printed. k_cal, per corner, is the"
lappend calmd "geometric mean of ngspice over the model on these chains; the calibrated model is k_cal x (3)." ""
lappend calmd "| chain (fingers) | F | C_L fF | corner | ngspice ps | (3) ps | ngspice / (3) |" "|---|---|---|---|---|---|---|"
set logs [dict create tt {} ss {}]
foreach {fl f} $calib_chains {
    set cl [expr {[lindex $fl end] * $f * $cy}]
    set name ut_cal_[join $fl _]
    set stages [lmap k $fl { dict create target $k fingers $k slices [list $k] error 0.0 }]
    set d $work/cal/$name
    ::ushertaper::macro::build $name $cl [llength $fl] [dict get $params tt] $d $top/build/mag $top/lef/ushertaper.lef \
        $top/cdl/ushertaper.cdl {} design [list -stages $stages]
    set sense [expr {[llength $fl] % 2 ? "negative" : "positive"}]
    foreach corner {tt ss} {
        set r [::ushertaper::char::driven $d/$name.rc.spice $d/sim $corner $drv $cl $sense [::ushertaper::bench::ramp]]
        set meas [expr {([dict get $r dut_rise] + [dict get $r dut_fall]) / 2.0}]
        set tau [::ushertaper::bench::driver_tau sg13g2_inv_1 $corner [expr {[lindex $fl 0] * [dict get $params $corner cy]}]]
        set mod [::ushertaper::model::delay_stages [dict get $params $corner] $fl $cl $tau]
        dict lappend logs $corner [expr {log($meas / $mod)}]
        lappend calmd [format "| %s | %.0f | %.1f | %s | %.1f | %.1f | %.3f |" [join $fl " / "] $f [expr {$cl*1e15}] $corner \
            [expr {$meas*1e12}] [expr {$mod*1e12}] [expr {$meas/$mod}]]
    }
}
foreach corner {tt ss} {
    set l [dict get $logs $corner]
    set sum 0.0; foreach x $l { set sum [expr {$sum + $x}] }
    set k [expr {exp($sum / [llength $l])}]
    dict set params $corner k_cal [format %.4f $k]
    dict set params $corner a_oh [format %.4f $a_oh]
    dict set params $corner a_ctv [format %.4f $a_ctv]
    lappend calmd "" [format "k_cal (%s) = %.4f" $corner $k]
}
lappend calmd ""
