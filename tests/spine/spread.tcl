# spread.tcl -- OpenROAD on the routed ut_spine: the block is what issue 19
# asks for: a kit flop drives the macro through the kit inverter u_drv, and
# the macro's output net y goes to at least 40 kit cells whose pins spread
# over at least 150 um (the larger side of their bounding box).  Env:
# UT_ODB, UT_LABEL.  Prints the figures; ends with PASS/FAIL.
read_db $::env(UT_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set bad {}
set y [$block findNet y]
set kit 0; set xs {}; set ys {}; set macro ""
foreach it [$y getITerms] {
    set inst [$it getInst]
    set m [[$inst getMaster] getName]
    if {[$it isOutputSignal]} { set macro $m; continue }
    if {[string match sg13g2_* $m]} {
        incr kit
        lassign [$inst getLocation] x0 y0
        lappend xs [expr {double($x0) / $dbu}]; lappend ys [expr {double($y0) / $dbu}]
    }
}
if {![llength $xs]} { puts "FAIL spine-$::env(UT_LABEL): net y has no kit load"; exit 1 }
set sx [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
set sy [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
set spread [expr {max($sx, $sy)}]
puts [format "net y: driven by %s, %d kit loads over %.1f x %.1f um" $macro $kit $sx $sy]
if {$kit < 40} { lappend bad "only $kit kit cells on net y (at least 40)" }
if {$spread < 150} { lappend bad [format "the loads spread over %.1f um (at least 150)" $spread] }
if {[$block findInst u_buf] eq "NULL" || [[[$block findInst u_buf] getMaster] getType] ne "BLOCK"} { lappend bad "u_buf is not a macro (BLOCK)" }
# the macro's A: u_drv's output, u_drv's input: a kit flop's Q
set drv [$block findInst u_drv]
set a_src ""
foreach it [[[$drv findITerm A] getNet] getITerms] {
    if {[$it isOutputSignal]} { set a_src [[[$it getInst] getMaster] getName] }
}
puts "u_drv ([[$drv getMaster] getName]) is driven by $a_src"
if {![string match sg13g2_inv_1 [[$drv getMaster] getName]]} { lappend bad "u_drv is not sg13g2_inv_1" }
if {![string match sg13g2_df* $a_src]} { lappend bad "u_drv is not driven by a kit flop ($a_src)" }
if {[[[$drv findITerm Y] getNet] getName] ne "a"} { lappend bad "u_drv does not drive net a" }
if {[llength $bad]} { puts [join $bad \n]; puts "FAIL spine-$::env(UT_LABEL): [llength $bad] problems"; exit 1 }
puts [format "PASS spine-%s: a kit flop and inv_1 drive %s; net y reaches %d kit cells over %.0f um" $::env(UT_LABEL) $macro $kit $spread]
exit
