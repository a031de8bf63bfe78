# ut_rows: the rows' supplies to three block pins, after pdngen.  Each
# supply runs on a Metal4 trunk over an end-cap column from the die's bottom
# edge (where it is the block pin) to the top row, as a macro's straps do
# (tcl/tiler.tcl):
#   VBN over the left caps' VBN riser, a Via3 on every VBN track (Metal3 on
#       the VDD lines, shared by the two rows that meet there);
#   VSS over the left caps at cap_vss_x, a Via1-Via2-Via3 stack with Metal2
#       and Metal3 pads on every VSS rail;
#   VDD over the right caps' n+ tie, the same stack at vdd_stack_y in every
#       row (never on the VDD rail: the VBN track lies over it).
# The VBN tracks and the caps' VDD tie Metal1 are drawn again as the nets'
# special wiring (the same shapes as the cells'), so that OpenROAD's
# power-grid check follows each net from its pin to every slice.
# The kit's rows below the region (and the empty rows of the gap) get a stack
# on each of their rails where the VDD and VSS trunks cross them.
# The numbers come from the slice template (tcl/template.tcl).  Env: UT_HOME.
source $::env(UT_HOME)/tcl/template.tcl
source $::env(UT_HOME)/tests/cases/ut_rows/region.tcl
# (a namespace: ORFS sources this file inside a proc)
namespace eval ::ut_rows_straps {
proc T {key} { return [::ushertaper::template::get $key] }
variable block [ord::get_db_block]
variable tech [ord::get_db_tech]
variable dbu [$block getDbUnitsPerMicron]
proc dbu {um} { variable dbu; return [expr {round($um * $dbu)}] }
proc layer {name} {
    variable tech
    set l [$tech findLayer $name]
    if {$l eq "NULL"} { error "straps: no layer $name in the technology" }
    return $l
}
proc via {name} {
    variable tech
    set v [$tech findVia $name]
    if {$v eq "NULL"} { error "straps: no via $name in the technology" }
    return $v
}
variable die [$block getDieArea]

# the instances of a cap master, and the one x of their column
proc column {master} {
    variable block
    set insts {}
    foreach i [$block getInsts] { if {[[$i getMaster] getName] eq $master} { lappend insts $i } }
    if {![llength $insts]} { error "straps: no $master in the block (tapcell.tcl places them)" }
    set xs [lsort -unique -integer [lmap i $insts { [$i getBBox] xMin }]]
    if {[llength $xs] != 1} { error "straps: the $master caps are not in one column ([llength $xs] x positions)" }
    return $insts
}
# a point of a cap in block coordinates (dbu) from cell coordinates (um)
# measured from the cap's outer edge (left edge of ut_capl, right of ut_capr)
proc place_point {inst lx ly} {
    set b [$inst getBBox]
    set w [expr {[$b xMax] - [$b xMin]}]
    set h [expr {[$b yMax] - [$b yMin]}]
    set x [dbu $lx]; set y [dbu $ly]
    if {[[$inst getMaster] getName] eq "ut_capr"} { set x [expr {$w - $x}] }
    switch -- [$inst getOrient] {
        R0   { }
        MX   { set y [expr {$h - $y}] }
        MY   { set x [expr {$w - $x}] }
        R180 { set x [expr {$w - $x}]; set y [expr {$h - $y}] }
        default { error "straps: [$inst getName] has orientation [$inst getOrient]" }
    }
    return [list [expr {[$b xMin] + $x}] [expr {[$b yMin] + $y}]]
}

proc run {} {
    variable block
    variable dbu
    variable die
    set pad [expr {[dbu [T via_pad]] / 2}]
    set sw [expr {[dbu [T strap_m4_w]] / 2}]
    set vbn_y [expr {([T vbn_m3_y0] + [T vbn_m3_y1]) / 2.0}]
    set capr_tie [lindex [::ushertaper::template::tie_x ut_capr] 0]
    # the tie's centre from the right cap's outer (right) edge
    set vdd_x [expr {[T endcap_w] - ([lindex $capr_tie 0] + [lindex $capr_tie 1]) / 2.0}]
    # net master x-from-outer-edge y-in-cell stack
    set straps [list \
        VBN ut_capl [T cap_riser_x] $vbn_y {Via3_XX} \
        VSS ut_capl [T cap_vss_x] 0.0 {Via1_s Via2_s Via3_s} \
        VDD ut_capr $vdd_x [T vdd_stack_y] {Via1_YY Via2_s Via3_s}]
    foreach {netname master lx ly stack} $straps {
        set net [$block findNet $netname]
        if {$net eq "NULL"} { error "straps: no net $netname (pdn.tcl makes it)" }
        set points {}
        foreach i [column $master] { lappend points [place_point $i $lx $ly] }
        # the other rows (the kit's and the gap's): a stack on each of their
        # rails of this net where the trunk crosses them; no VBN track lies
        # over those rails, but the region's edge rail carries one
        if {$netname ne "VBN"} {
            set x0 [lindex $points 0 0]
            lassign [::ut_rows::region_y] ut_y0 ut_y1
            foreach r [::ut_rows::other_rows] {
                lassign [$r getOrigin] - ry
                set vss_low [expr {[$r getOrient] eq "R0"}]
                set ry [expr {($netname eq "VSS") == $vss_low ? $ry : $ry + [[$r getSite] getHeight]}]
                if {$ry >= $ut_y0 && $ry <= $ut_y1} continue
                lappend points [list $x0 $ry]
            }
        }
        set points [lsort -unique $points]
        set x [lindex $points 0 0]
        set ys [lsort -integer [lmap p $points { lindex $p 1 }]]
        set wire [odb::dbSWire_create $net ROUTED]
        foreach y $ys {
            foreach v $stack { odb::dbSBox_create $wire [via $v] $x $y STRIPE }
            # Metal2 and Metal3 landings of the stack (M2.d/M3.d area)
            if {[llength $stack] > 1} {
                foreach l {Metal2 Metal3} {
                    odb::dbSBox_create $wire [layer $l] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}] STRIPE
                }
            }
        }
        # the shapes the cells already join, drawn again as the net's own
        # wiring so that the power-grid checks see them: VBN's Metal3 track
        # along each row pair, VDD's tie Metal1 from the stack to the rail
        switch -- $netname {
            VBN {
                set x0 [[[lindex [column ut_capl] 0] getBBox] xMin]
                set x1 [[[lindex [column ut_capr] 0] getBBox] xMax]
                set th [expr {[dbu [expr {[T vbn_m3_y1] - [T vbn_m3_y0]}]] / 2}]
                foreach y $ys {
                    odb::dbSBox_create $wire [layer Metal3] $x0 [expr {$y - $th}] $x1 [expr {$y + $th}] STRIPE
                }
            }
            VDD {
                set mh [expr {[dbu [T tie_m1_w]] / 2}]
                foreach i [column ut_capr] {
                    lassign [place_point $i $lx $ly] px py
                    lassign [place_point $i $lx [T height]] - ry
                    odb::dbSBox_create $wire [layer Metal1] [expr {$px - $mh}] [expr {min($py, $ry)}] [expr {$px + $mh}] [expr {max($py, $ry)}] STRIPE
                }
            }
        }
        set m4 [layer Metal4]
        odb::dbSBox_create $wire $m4 [expr {$x - $sw}] [$die yMin] [expr {$x + $sw}] [expr {[lindex $ys end] + $pad}] STRIPE
        set bterm [$block findBTerm $netname]
        if {$bterm eq "NULL"} {
            set bterm [odb::dbBTerm_create $net $netname]
            $bterm setSigType [expr {$netname eq "VDD" ? "POWER" : "GROUND"}]
            $bterm setIoType INOUT
        }
        set bpin [odb::dbBPin_create $bterm]
        odb::dbBox_create $bpin $m4 [expr {$x - $sw}] [$die yMin] [expr {$x + $sw}] [expr {[$die yMin] + 2 * $sw}]
        $bpin setPlacementStatus FIRM
        puts "straps: $netname on a Metal4 trunk at x [expr {$x / double($dbu)}] um, [llength $ys] stacks over $master, block pin at the die's bottom edge"
    }
}
}
::ut_rows_straps::run
