# ushertaper integration kit: VBN to its pin (POST_PDN_TCL).  Each macro's
# VBN pin on its west edge (Metal3) is strapped on Metal3 straight to the
# die's west edge, where the straps are pins of the block pin UT_VBN and a
# Metal3 trunk along the edge joins them.  A strap that would cross another
# macro is an error (place the macros at different heights).  With
# UT_VBN = VSS the pins are on VSS already (flow/pdn.tcl): nothing to do.
set ut_vbn $::env(UT_VBN)
if {$ut_vbn eq "VSS"} {
    puts "ushertaper vbn: VBN of every macro on VSS (body bias 0 V)"
    return
}
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set m3 [$tech findLayer Metal3]
set vbn [$block findNet $ut_vbn]
set die [$block getDieArea]
set bterm [$block findBTerm $ut_vbn]
if {$bterm eq "NULL"} {
    set bterm [odb::dbBTerm_create $vbn $ut_vbn]
    $bterm setSigType GROUND
    $bterm setIoType INOUT
}
set wire [odb::dbSWire_create $vbn ROUTED]
set blocks [lmap i [$block getInsts] { expr {[[$i getMaster] getType] eq "BLOCK" ? $i : [continue]} }]
set n 0
foreach inst $blocks {
    set it [$inst findITerm VBN]
    if {$it eq "NULL"} continue
    if {[$it getNet] ne $vbn} { error "ushertaper vbn: [$inst getName]/VBN is not on net $ut_vbn" }
    # the lowest Metal3 pin shape that reaches the macro's west edge
    set best ""
    set x0 [[$inst getBBox] xMin]
    foreach geo [$it getGeometries] {
        lassign $geo layer rect
        if {[$layer getName] ne "Metal3"} continue
        if {[$rect xMin] != $x0} continue
        if {$best eq "" || [$rect yMin] < [$best yMin]} { set best $rect }
    }
    if {$best eq ""} { error "ushertaper vbn: [$inst getName] has no Metal3 VBN pin on its west edge" }
    set y0 [$best yMin]; set y1 [$best yMax]
    foreach other $blocks {
        if {$other eq $inst} continue
        set b [$other getBBox]
        if {[$b xMax] <= $x0 && [$b yMin] < $y1 && [$b yMax] > $y0} {
            error "ushertaper vbn: the VBN strap of [$inst getName] to the west edge would cross [$other getName]: place them at different heights"
        }
    }
    odb::dbSBox_create $wire $m3 [$die xMin] $y0 [expr {$x0 + ($y1 - $y0)}] $y1 STRIPE
    set bpin [odb::dbBPin_create $bterm]
    odb::dbBox_create $bpin $m3 [$die xMin] $y0 [expr {[$die xMin] + ($y1 - $y0)}] $y1
    $bpin setPlacementStatus FIRM
    incr n
    puts "ushertaper vbn: [$inst getName] VBN joined on Metal3 at y [expr {$y0 / 1000.0}]..[expr {$y1 / 1000.0}] um"
}
if {$n == 0} { error "ushertaper vbn: no macro with a VBN pin on net $ut_vbn" }
if {$n > 1} {
    set ys {}
    foreach b [$wire getWires] { lappend ys [$b yMin] [$b yMax] }
    set w [expr {[lindex [lsort -integer $ys] 1] - [lindex [lsort -integer $ys] 0]}]
    odb::dbSBox_create $wire $m3 [$die xMin] [tcl::mathfunc::min {*}$ys] [expr {[$die xMin] + $w}] [tcl::mathfunc::max {*}$ys] STRIPE
    puts "ushertaper vbn: trunk on Metal3 at the west edge, y [expr {[tcl::mathfunc::min {*}$ys] / 1000.0}]..[expr {[tcl::mathfunc::max {*}$ys] / 1000.0}] um"
}
