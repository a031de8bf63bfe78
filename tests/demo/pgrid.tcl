# pgrid.tcl -- OpenROAD: every supply net of the routed block is one
# connected grid: VDD, VSS and VBN (VBN must reach every macro and the block
# pin as one net, separate from VSS).  Env: UT_ODB, UT_LABEL (the block),
# UT_NMACROS (how many macros VBN must reach).  Ends with PASS/FAIL.
read_db $::env(UT_ODB)
set bad {}
foreach net {VDD VSS VBN} {
    if {[catch {check_power_grid -net $net} msg]} { lappend bad "$net: $msg" } else { puts "grid $net connected" }
}
set block [ord::get_db_block]
set vbn [$block findNet VBN]
set n 0
foreach it [$vbn getITerms] { if {[[[$it getInst] getMaster] getType] eq "BLOCK"} { incr n } }
set want $::env(UT_NMACROS)
if {$n != $want} { lappend bad "VBN reaches $n macros, not $want" }
if {[$vbn getBTerms] eq ""} { lappend bad "VBN has no block pin" }
foreach it [[$block findNet VSS] getITerms] { if {[$it getMTerm] ne "NULL" && [[$it getMTerm] getName] eq "VBN"} { lappend bad "a VBN pin is on VSS" } }
if {[llength $bad]} { puts [join $bad \n]; puts "FAIL pgrid-$::env(UT_LABEL): [llength $bad] problems"; exit 1 }
puts "PASS pgrid-$::env(UT_LABEL): VDD, VSS and VBN each one connected grid; VBN on $want macros and the block pin"
exit
