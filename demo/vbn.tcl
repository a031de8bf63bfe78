# ut_demo, after the power grid: VBN on Metal3 from each macro's first VBN
# track (its west edge) straight to the die's west edge, where the straps are
# pins of the block pin VBN and a Metal3 trunk along the edge joins them
# (one net).  Each macro sits at its own height (macros.tcl).
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set m3 [$tech findLayer Metal3]
set vbn [$block findNet VBN]
set die [$block getDieArea]
set bterm [$block findBTerm VBN]
if {$bterm eq "NULL"} {
    set bterm [odb::dbBTerm_create $vbn VBN]
    $bterm setSigType GROUND
    $bterm setIoType INOUT
}
set wire [odb::dbSWire_create $vbn ROUTED]
set n 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ne "BLOCK"} continue
    set it [$inst findITerm VBN]
    if {$it eq "NULL"} continue
    if {[$it getNet] ne $vbn} { error "vbn: [$inst getName]/VBN is not on net VBN" }
    # the Metal3 pin shape that is lowest and reaches the macro's west edge
    set best ""
    set x0 [[$inst getBBox] xMin]
    # getGeometries gives {layer rect} pairs in the chip's coordinates
    foreach geo [$it getGeometries] {
        lassign $geo layer rect
        if {[$layer getName] ne "Metal3"} continue
        if {[$rect xMin] != $x0} continue
        if {$best eq "" || [$rect yMin] < [$best yMin]} { set best $rect }
    }
    if {$best eq ""} { error "vbn: [$inst getName] has no Metal3 VBN pin on its west edge" }
    set y0 [$best yMin]; set y1 [$best yMax]
    odb::dbSBox_create $wire $m3 [$die xMin] $y0 [expr {$x0 + ($y1 - $y0)}] $y1 STRIPE
    set bpin [odb::dbBPin_create $bterm]
    odb::dbBox_create $bpin $m3 [$die xMin] $y0 [expr {[$die xMin] + ($y1 - $y0)}] $y1
    $bpin setPlacementStatus FIRM
    incr n
    puts "vbn: [$inst getName] VBN joined on Metal3 at y [expr {$y0 / 1000.0}]..[expr {$y1 / 1000.0}] um"
}
if {$n != 3} { error "vbn: expected 3 macros, found $n" }
# the trunk: Metal3 along the west edge from the lowest strap to the highest
set ys {}
foreach b [$wire getWires] { lappend ys [$b yMin] [$b yMax] }
set w [expr {[lindex [lsort -integer $ys] 1] - [lindex [lsort -integer $ys] 0]}]
odb::dbSBox_create $wire $m3 [$die xMin] [tcl::mathfunc::min {*}$ys] [expr {[$die xMin] + $w}] [tcl::mathfunc::max {*}$ys] STRIPE
puts "vbn: trunk on Metal3 at the west edge, y [expr {[tcl::mathfunc::min {*}$ys] / 1000.0}]..[expr {[tcl::mathfunc::max {*}$ys] / 1000.0}] um" 
