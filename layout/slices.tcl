# slices.tcl -- Magic Tcl that draws the ushertaper leaf slices on the
# template (tcl/template.tcl).  Every rectangle is placed here by hand in
# template units; no kit cell is used.
#
# Sourced by layout/magic_batch.tcl (UT_MODE=draw).
# Cells: ut_inv_N (N fingers), ut_in (input stage), ut_tap, ut_capl, ut_capr,
# ut_fill, ut_tie, and ut_sub (test-only substrate tie).

set ::ut_top [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ut_top tcl template.tcl]
namespace eval ::ut {}
proc ::ut::T {key} { return [::ushertaper::template::get $key] }

# Paint LAYER over the rectangle x0 y0 x1 y1 [um].
proc ::ut::rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# A port label on LAYER over a rectangle.
proc ::ut::pin {name layer x0 y0 x1 y1 idx {cls inout} {use signal}} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $idx
    port class $cls
    port use $use
}

proc ::ut::new_cell {name} {
    load $name -silent
    select top cell
    erase *
}

# The abstract's frame: the cell boundary is the slice's width by the row
# height (wells and nBuLay overhang it, as the neighbours share them), and
# the LEF class, site and symmetry of a core slice.
proc ::ut::finish_cell {name} {
    set w [::ushertaper::template::slice_width $name]
    set u [lindex [units] 0]
    units internal
    box values 0um 0um ${w}um [T height]um
    property FIXED_BBOX [box values]
    units $u
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    return $name
}

# pSD across the whole width of every slice in memory (a mask hint of the
# kit's cifoutput, given in internal units), so that each slice's own GDS
# carries pSD to its side edges and abutted slices' pSD joins without a gap
# whatever tool places them: in the inverter strips, input stage, tie and
# filler the PMOS band (psd_band_y0 to psd_top, the height the PMOS's own
# pSD reaches, pSD.i), in the taps and end caps a strip from psd_tie_gap
# (pSD.d1) above their n+ tie to psd_top.  So every row carries pSD along
# its whole VDD line, and rows mirrored about that line see one unbroken
# strip whatever stands above or below.  Magic does not keep the hint in
# the .mag file: every step calls this just before it writes GDS.  Leaves
# TOP loaded.
proc ::ut::psd_hints {top} {
    set u [lindex [units] 0]
    foreach c [cellname list allcells] {
        if {[regexp {^ut_(inv_\d+|in|tie|fill)$} $c]} {
            set y0 [T psd_band_y0]
        } elseif {$c in {ut_tap ut_capl ut_capr}} {
            set y0 [expr {[T ntie_y1] + [T psd_tie_gap]}]
        } else continue
        load $c
        units internal
        set w [::ushertaper::template::slice_width $c]
        box values 0um ${y0}um ${w}um [T psd_top]um
        property MASKHINTS_PSD [box values]
        units $u
    }
    load $top
}

# Rails, wells, nBuLay and the VBN track common to every slice of width w.
# The VBN track is centred on the VDD rail's line (the row's top edge): rows
# mirror about it, so two rows share one track and the tracks keep a fixed
# pitch of two rows; it runs over the rail, clear of the gates and the pins.
# RING: l or r for an end cap, whose NWell-nBuLay ring side is centred on its
# outer edge (like the ring's strip under VSS on the bottom edge).
proc ::ut::draw_frame {w {ports 1} {ring ""}} {
    set h [T height]
    set r [expr {[T rail_w] / 2.0}]
    set nh [T nw_ring_half]
    set xl [expr {$ring eq "l" ? -$nh : 0}]
    set xr [expr {$ring eq "r" ? $w + $nh : $w}]
    # Metal1 rails centred on the row boundaries
    rect m1 0 [expr {-$r}] $w $r
    rect m1 0 [expr {$h - $r}] $w [expr {$h + $r}]
    # NWell: the ring strip under VSS and the PMOS well under VDD
    rect nwell $xl [expr {-$nh}] $xr $nh
    rect nwell $xl [T pnw_y0] $xr [expr {$h + $nh}]
    if {$ring eq "l"} { rect nwell -$nh [T nbl_y0] $nh [T nbl_y1] }
    if {$ring eq "r"} { rect nwell [expr {$w - $nh}] [T nbl_y0] [expr {$w + $nh}] [T nbl_y1] }
    # nBuLay under the whole slice
    rect dnwell $xl [T nbl_y0] $xr [T nbl_y1]
    # VBN track on Metal3
    rect m3 0 [T vbn_m3_y0] $w [T vbn_m3_y1]
    if {$ports} {
        pin VDD m1 0 [expr {$h - $r}] $w [expr {$h + $r}] 1 inout power
        pin VSS m1 0 [expr {-$r}] $w $r 2 inout ground
        pin VBN m3 0 [T vbn_m3_y0] $w [T vbn_m3_y1] 3 inout ground
    }
}

# Diffusion rows of the full-size fingers (ut_inv_N) and of the input stage
# (ut_in, narrower fingers for a small input capacitance), from the template.
proc ::ut::rows_of {variant} {
    set keys {ndiff_y0 ndiff_y1 ncont_y0 ncont_y1 pdiff_y0 pdiff_y1 pcont_y0 pcont_y1}
    set out {}
    foreach k $keys {
        dict set out $k [T [expr {$variant eq "in" ? "in_$k" : $k}]]
    }
    return $out
}

# An n-finger inverter: fingers share source/drain columns; sources strap
# to the rails, drains join on a Metal1 column that reaches down to the pin
# track (below the NMOS, where no gate runs) and a Via1 to the Metal2 Y pin;
# a GatPoly strap with a contact over each source column joins the gates.
proc ::ut::draw_inverter {name n rows} {
    new_cell $name
    set w  [::ushertaper::template::slice_width $name]
    set dw [::ushertaper::template::diff_width $n]
    set cols [::ushertaper::template::inv_columns $name $n]
    set x0 [::ushertaper::template::inv_x0 $name $n]
    set h  [T height]
    set c2 [expr {[T cont] / 2.0}]
    set e  [T m1_endcap]
    dict with rows {}
    draw_frame $w
    rect ndiff $x0 $ndiff_y0 [expr {$x0 + $dw}] $ndiff_y1
    rect pdiff $x0 $pdiff_y0 [expr {$x0 + $dw}] $pdiff_y1
    set gp [expr {[T gpad] / 2.0}]
    set dm [expr {[T drain_m1_w] / 2.0}]
    set vh [expr {[T via] / 2.0}]
    set ymid [expr {([T y_m2_y0] + [T y_m2_y1]) / 2.0}]
    set gmid [expr {([T strap_y0] + [T strap_y1]) / 2.0}]
    set gy0 [expr {$gmid - $c2}]
    set pads {}
    for {set k 0} {$k <= $n} {incr k} {
        set c [lindex $cols $k]
        rect ndc [expr {$c - $c2}] $ncont_y0 [expr {$c + $c2}] $ncont_y1
        rect pdc [expr {$c - $c2}] $pcont_y0 [expr {$c + $c2}] $pcont_y1
        if {$k % 2 == 0} {
            # source: straps to the rails, and a gate contact in the gap
            rect m1 [expr {$c - $c2}] 0 [expr {$c + $c2}] [expr {$ncont_y1 + $e}]
            rect m1 [expr {$c - $c2}] [expr {$pcont_y0 - $e}] [expr {$c + $c2}] $h
            rect m1 [expr {$c - $gp}] [T strap_y0] [expr {$c + $gp}] [T strap_y1]
            lappend pads $c
            if {$k == 0} { set strap_x0 [expr {$c - $c2 - [T poly_encl]}] }
            if {$k == $n} { set strap_x1 [expr {$c + $c2 + [T poly_encl]}] }
        } else {
            # drain: one Metal1 column from the pin track to the PMOS, Via1 to Y
            rect m1 [expr {$c - $dm}] [T y_m2_y0] [expr {$c + $dm}] [expr {$pcont_y1 + $e}]
            rect via1 [expr {$c - $vh}] [expr {$ymid - $vh}] [expr {$c + $vh}] [expr {$ymid + $vh}]
        }
        if {$k < $n} {
            set g [expr {$c + $c2 + [T cont_gate]}]
            rect poly $g [expr {$ndiff_y0 - [T poly_endcap]}] [expr {$g + [T gate_l]}] \
                         [expr {$pdiff_y1 + [T poly_endcap]}]
            set strap_x1 [expr {$g + [T gate_l]}]
        }
    }
    rect poly $strap_x0 [T strap_y0] $strap_x1 [T strap_y1]
    # gate contacts go on after the strap (painting poly would cover them)
    foreach c $pads {
        rect pc [expr {$c - $c2}] $gy0 [expr {$c + $c2}] [expr {$gy0 + [T cont]}]
    }
    # Pins on the Metal2 track below the NMOS (no gate under it): A at its
    # left end, brought down from the first gate pad by a Via1 and a Metal2
    # riser; Y from the first drain column to the right end.  A tiler joins Y
    # of one stage to A of the next with one Metal2 rectangle.
    lassign [::ushertaper::template::inv_pins $name $n] - arect - yrect
    set c0 [lindex $pads 0]
    set ah [expr {[T a_m2_w] / 2.0}]
    rect via1 [expr {$c0 - $vh}] [expr {$gmid - $vh}] [expr {$c0 + $vh}] [expr {$gmid + $vh}]
    rect m2 [expr {$c0 - $ah}] [T y_m2_y0] [expr {$c0 + $ah}] [expr {$gmid + $vh + [T via_m2_end]}]
    rect m2 {*}$arect
    pin A m2 {*}$arect 4 input
    rect m2 {*}$yrect
    pin Y m2 {*}$yrect 5 output
    return [list $name $c0 $gmid]
}

# n-finger inverter slice.
proc ::ut::draw_inv {n} {
    lassign [draw_inverter ut_inv_$n $n [rows_of inv]] name
    return [finish_cell $name]
}

# Input-stage slice: one narrow finger for a small input capacitance.
proc ::ut::draw_in {} {
    lassign [draw_inverter ut_in 1 [rows_of in]] name
    return [finish_cell $name]
}

# Filler slice: rails, wells, nBuLay and the VBN track; no devices.
proc ::ut::draw_fill {} {
    new_cell ut_fill
    draw_frame [::ushertaper::template::slice_width ut_fill]
    return [finish_cell ut_fill]
}

# Tie slice: HI and LO held by transistors, no gate on a rail.
#   MN1 (X, X, VSS)  diode: holds X low;   MP0 (HI, X, VDD) pulls HI up;
#   MN0 (LO, HI, VSS) pulls LO down.
# NMOS columns c0 = X, c1 = VSS, c2 = LO with gates g0 = X and g1 = HI;
# PMOS columns c0 = HI, c1 = VDD with the gate g0 only.  HI runs on the
# Metal2 pin track, with risers to the PMOS drain (c0) and to the g1 pad
# (reached over c1); LO is the Metal1 column of c2 (an M1 pin).
proc ::ut::draw_tie {} {
    set name ut_tie
    new_cell $name
    set w  [::ushertaper::template::slice_width $name]
    set dw [::ushertaper::template::diff_width 2]
    set cp [::ushertaper::template::col_pitch]
    set h  [T height]
    set x0 [::ushertaper::template::inv_x0 $name 2]
    set c2 [expr {[T cont] / 2.0}]
    set e  [T m1_endcap]
    set gp [expr {[T gpad] / 2.0}]
    set dm [expr {[T drain_m1_w] / 2.0}]
    set vh [expr {[T via] / 2.0}]
    set ah [expr {[T a_m2_w] / 2.0}]
    set ve [T via_m2_end]
    set pe [T poly_encl]
    set gmid [expr {([T strap_y0] + [T strap_y1]) / 2.0}]
    set ymid [expr {([T y_m2_y0] + [T y_m2_y1]) / 2.0}]
    draw_frame $w
    foreach k {0 1 2} { set cx$k [expr {$x0 + [T cont_encl] + $c2 + $k * $cp}] }
    set g0 [expr {$cx0 + $c2 + [T cont_gate]}]
    set g1 [expr {$cx1 + $c2 + [T cont_gate]}]
    set gl [T gate_l]
    # NMOS: three columns, two gates
    rect ndiff $x0 [T ndiff_y0] [expr {$x0 + $dw}] [T ndiff_y1]
    # PMOS: two columns, one gate
    set pdx1 [expr {$cx1 + $c2 + [T cont_encl]}]
    rect pdiff $x0 [T pdiff_y0] $pdx1 [T pdiff_y1]
    foreach c [list $cx0 $cx1 $cx2] { rect ndc [expr {$c - $c2}] [T ncont_y0] [expr {$c + $c2}] [T ncont_y1] }
    foreach c [list $cx0 $cx1] { rect pdc [expr {$c - $c2}] [T pcont_y0] [expr {$c + $c2}] [T pcont_y1] }
    # g0 = X through both rows; g1 = HI over the NMOS only, ending in the gap
    rect poly $g0 [expr {[T ndiff_y0] - [T poly_endcap]}] [expr {$g0 + $gl}] [expr {[T pdiff_y1] + [T poly_endcap]}]
    rect poly $g1 [expr {[T ndiff_y0] - [T poly_endcap]}] [expr {$g1 + $gl}] [T strap_y1]
    rect poly [expr {$cx0 - $c2 - $pe}] [T strap_y0] [expr {$g0 + $gl}] [T strap_y1]
    rect poly $g1 [T strap_y0] [expr {$cx2 + $c2 + $pe}] [T strap_y1]
    # X: c0 NMOS contacts up to the g0 pad (the diode)
    rect m1 [expr {$cx0 - $c2}] [expr {[T ncont_y0] - $e}] [expr {$cx0 + $c2}] [T strap_y0]
    rect m1 [expr {$cx0 - $gp}] [T strap_y0] [expr {$cx0 + $gp}] [T strap_y1]
    # VSS: c1 NMOS down to the rail; VDD: c1 PMOS up to the rail
    rect m1 [expr {$cx1 - $c2}] 0 [expr {$cx1 + $c2}] [expr {[T ncont_y1] + $e}]
    rect m1 [expr {$cx1 - $c2}] [expr {[T pcont_y0] - $e}] [expr {$cx1 + $c2}] $h
    # LO: the c2 NMOS column, a Metal1 pin
    set lo [list [expr {$cx2 - $dm}] [expr {[T ncont_y0] - $e}] [expr {$cx2 + $dm}] [expr {[T ncont_y1] + $e}]]
    rect m1 {*}$lo
    pin LO m1 {*}$lo 5 output
    # HI: c0 PMOS column, Via1 to a Metal2 riser down to the pin track, and a
    # riser from the track up to the g1 pad over c2
    set hy [expr {[T pcont_y0] + 0.10}]
    rect m1 [expr {$cx0 - $dm}] [expr {[T pcont_y0] - $e}] [expr {$cx0 + $dm}] [expr {[T pcont_y1] + $e}]
    rect via1 [expr {$cx0 - $vh}] [expr {$hy - $vh}] [expr {$cx0 + $vh}] [expr {$hy + $vh}]
    rect m2 [expr {$cx0 - $ah}] [T y_m2_y0] [expr {$cx0 + $ah}] [expr {$hy + $vh + $ve}]
    # the g1 pad's Metal1 reaches left over c1 (between c1's VSS and VDD
    # straps), where HI's riser lands: c2 stays free for a Via1 on LO
    rect m1 [expr {$cx1 - $gp}] [T strap_y0] [expr {$cx2 + $gp}] [T strap_y1]
    rect via1 [expr {$cx1 - $vh}] [expr {$gmid - $vh}] [expr {$cx1 + $vh}] [expr {$gmid + $vh}]
    rect m2 [expr {$cx1 - $ah}] [T y_m2_y0] [expr {$cx1 + $ah}] [expr {$gmid + $vh + $ve}]
    set mi [T m2_inset]
    rect m2 $mi [T y_m2_y0] [expr {$w - $mi}] [T y_m2_y1]
    pin HI m2 $mi [T y_m2_y0] [expr {$w - $mi}] [T y_m2_y1] 4 output
    # gate contacts last
    foreach c [list $cx0 $cx2] {
        rect pc [expr {$c - $c2}] [expr {$gmid - $c2}] [expr {$c + $c2}] [expr {$gmid + $c2}]
    }
    return [finish_cell $name]
}

# The body ties of a tap or end cap at x0 (template tie_diff_w wide): a p+
# tie in the isolated p-well whose Metal1 rises to a Via1 at riser_via_y and
# over to the Metal2 riser at RX, which climbs to a Via2 on the VBN track;
# and an n+ tie in the PMOS NWell, Metal1 (tie_m1_w, room for a Via1 of a
# VDD strap) up to the VDD rail.
proc ::ut::draw_ties {x0 rx} {
    set h [T height]
    set tw [T tie_diff_w]
    set c [expr {$x0 + $tw / 2.0}]
    set c2 [expr {[T cont] / 2.0}]
    set e [T m1_endcap]
    set mh [expr {[T tie_m1_w] / 2.0}]
    set vh [expr {[T via] / 2.0}]
    set rh [expr {[T riser_w] / 2.0}]
    set vy [T riser_via_y]
    rect psd $x0 [T ndiff_y0] [expr {$x0 + $tw}] [T ndiff_y1]
    rect psc [expr {$c - $c2}] [T ncont_y0] [expr {$c + $c2}] [T ncont_y1]
    rect m1 [expr {$c - $mh}] [expr {[T ncont_y0] - $e}] [expr {$c + $mh}] [expr {$vy + $vh + $e}]
    rect m1 [expr {min($c, $rx) - $mh}] [expr {$vy - $vh - $e}] [expr {max($c, $rx) + $mh}] [expr {$vy + $vh + $e}]
    rect via1 [expr {$rx - $vh}] [expr {$vy - $vh}] [expr {$rx + $vh}] [expr {$vy + $vh}]
    # the riser's Via2 below the row edge, with a Metal3 pad down from the
    # VBN track to it: no Metal2 within half a spacing of the edge, so a
    # mirrored row's riser at any x is clear of it
    set v2 [T riser_via2_y]
    set ph [expr {[T via_pad] / 2.0}]
    rect m2 [expr {$rx - $rh}] [expr {$vy - $vh - [T via_m2_end]}] [expr {$rx + $rh}] [expr {$v2 + $vh + [T via_m2_end]}]
    rect via2 [expr {$rx - $vh}] [expr {$v2 - $vh}] [expr {$rx + $vh}] [expr {$v2 + $vh}]
    rect m3 [expr {$rx - $ph}] [expr {$v2 - $vh - [T via_m2_end]}] [expr {$rx + $ph}] [T vbn_m3_y0]
    # the pad is part of pin VBN in the abstract, so that a router knows it
    pin VBN m3 [expr {$rx - $ph}] [expr {$v2 - $vh - [T via_m2_end]}] [expr {$rx + $ph}] [T vbn_m3_y0] 3 inout ground
    # the n+ tie stops ntie_y1 below the row edge, leaving room above it for
    # the pSD strip that runs along the VDD line through every slice
    rect nsd $x0 [T pdiff_y0] [expr {$x0 + $tw}] [T ntie_y1]
    rect nsc [expr {$c - $c2}] [T pcont_y0] [expr {$c + $c2}] [T ntie_cont_y1]
    rect m1 [expr {$c - $mh}] [expr {[T pcont_y0] - $e}] [expr {$c + $mh}] $h
}

# Body-bias tap slice: the ties in the middle, the VBN riser over them.
proc ::ut::draw_tap {} {
    new_cell ut_tap
    set w [::ushertaper::template::slice_width ut_tap]
    draw_frame $w
    lassign [lindex [::ushertaper::template::tie_x ut_tap] 0] x0 x1
    draw_ties $x0 [expr {($x0 + $x1) / 2.0}]
    return [finish_cell ut_tap]
}

# Isolation end caps with a tap: the NWell-nBuLay ring's side centred on the
# outer edge (shared with whatever abuts there, like the strip under VSS),
# the body ties nmosi.b inside the nBuLay's edge, their VBN riser between the
# ring and the ties (the ties' Metal1 stays free for a VDD strap's Via1).
proc ::ut::draw_cap {side} {
    set name [expr {$side eq "l" ? "ut_capl" : "ut_capr"}]
    new_cell $name
    set w [::ushertaper::template::slice_width $name]
    draw_frame $w 1 $side
    lassign [lindex [::ushertaper::template::tie_x $name] 0] x0 x1
    set rx [expr {$side eq "l" ? [T cap_riser_x] : $w - [T cap_riser_x]}]
    draw_ties $x0 $rx
    return [finish_cell $name]
}

# Test-only substrate tie to VSS, outside any nBuLay (lets LVS see a
# missing nBuLay).  Not a library cell.
proc ::ut::draw_sub {} {
    new_cell ut_sub
    set w [::ushertaper::template::slice_width ut_sub]
    set r [expr {[T rail_w] / 2.0}]
    set h [T height]
    set c2 [expr {[T cont] / 2.0}]
    rect m1 0 [expr {-$r}] $w $r
    rect m1 0 [expr {$h - $r}] $w [expr {$h + $r}]
    set x0 [T sub_tie_x0]
    set c [expr {$x0 + [T sub_tie_w] / 2.0}]
    rect psd $x0 [T ndiff_y0] [expr {$x0 + [T sub_tie_w]}] [T ndiff_y1]
    rect psc [expr {$c - $c2}] [T ncont_y0] [expr {$c + $c2}] [T ncont_y1]
    rect m1 [expr {$c - $c2}] 0 [expr {$c + $c2}] [expr {[T ncont_y1] + [T m1_endcap]}]
    pin VDD m1 0 [expr {$h - $r}] $w [expr {$h + $r}] 1 inout power
    pin VSS m1 0 [expr {-$r}] $w $r 2 inout ground
    return [finish_cell ut_sub]
}

proc ::ut::draw {cell} {
    switch -glob -- $cell {
        ut_inv_*  { draw_inv [string range $cell 7 end] }
        ut_in     { draw_in }
        ut_fill   { draw_fill }
        ut_tie    { draw_tie }
        ut_tap    { draw_tap }
        ut_capl   { draw_cap l }
        ut_capr   { draw_cap r }
        ut_sub    { draw_sub }
        default   { error "unknown slice $cell" }
    }
}
