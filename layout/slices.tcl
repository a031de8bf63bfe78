# slices.tcl -- Magic Tcl that draws the ushertaper leaf slices on the
# template (tcl/template.tcl).  Every rectangle is placed here by hand in
# template units; no kit cell is used.
#
# Sourced by layout/magic_batch.tcl (UT_MODE=draw).
# Cells: ut_inv_N (N fingers), ut_tap, ut_capl, ut_capr, ut_sub (test tie).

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

# Rails, wells, nBuLay and the VBN track common to every slice of width w.
proc ::ut::draw_frame {w {ports 1}} {
    set h [T height]
    set r [expr {[T rail_w] / 2.0}]
    set nh [T nw_ring_half]
    # Metal1 rails centred on the row boundaries
    rect m1 0 [expr {-$r}] $w $r
    rect m1 0 [expr {$h - $r}] $w [expr {$h + $r}]
    # NWell: the ring strip under VSS and the PMOS well under VDD
    rect nwell 0 [expr {-$nh}] $w $nh
    rect nwell 0 [T pnw_y0] $w [expr {$h + $nh}]
    # nBuLay under the whole slice
    rect dnwell 0 [T nbl_y0] $w [T nbl_y1]
    # VBN track on Metal3
    rect m3 0 [T vbn_m3_y0] $w [T vbn_m3_y1]
    if {$ports} {
        pin VDD m1 0 [expr {$h - $r}] $w [expr {$h + $r}] 1 inout power
        pin VSS m1 0 [expr {-$r}] $w $r 2 inout ground
        pin VBN m3 0 [T vbn_m3_y0] $w [T vbn_m3_y1] 3 inout ground
    }
}

# n-finger inverter slice.
proc ::ut::draw_inv {n} {
    set name ut_inv_$n
    new_cell $name
    set w  [::ushertaper::template::slice_width $name]
    set dw [::ushertaper::template::diff_width $n]
    set cp [::ushertaper::template::col_pitch]
    set h  [T height]
    set r  [expr {[T rail_w] / 2.0}]
    set x0 [expr {round(($w - $dw) / 2.0 / 0.005) * 0.005}]
    set c2 [expr {[T cont] / 2.0}]
    set e  [T m1_endcap]
    draw_frame $w
    rect ndiff $x0 [T ndiff_y0] [expr {$x0 + $dw}] [T ndiff_y1]
    rect pdiff $x0 [T pdiff_y0] [expr {$x0 + $dw}] [T pdiff_y1]
    set gp [expr {[T gpad] / 2.0}]
    set dm [expr {[T drain_m1_w] / 2.0}]
    set vh [expr {[T via] / 2.0}]
    set ymid [expr {([T y_m2_y0] + [T y_m2_y1]) / 2.0}]
    set gy0 [expr {([T strap_y0] + [T strap_y1]) / 2.0 - $c2}]
    set first_pad 1
    for {set k 0} {$k <= $n} {incr k} {
        set c [expr {$x0 + [T cont_encl] + $c2 + $k * $cp}]
        rect ndc [expr {$c - $c2}] [T ncont_y0] [expr {$c + $c2}] [T ncont_y1]
        rect pdc [expr {$c - $c2}] [T pcont_y0] [expr {$c + $c2}] [T pcont_y1]
        if {$k % 2 == 0} {
            # source: straps to the rails, and a gate contact in the gap
            rect m1 [expr {$c - $c2}] 0 [expr {$c + $c2}] [expr {[T ncont_y1] + $e}]
            rect m1 [expr {$c - $c2}] [expr {[T pcont_y0] - $e}] [expr {$c + $c2}] $h
            rect m1 [expr {$c - $gp}] [T strap_y0] [expr {$c + $gp}] [T strap_y1]
            rect pc [expr {$c - $c2}] $gy0 [expr {$c + $c2}] [expr {$gy0 + [T cont]}]
            if {$first_pad} {
                pin A m1 [expr {$c - $gp}] [T strap_y0] [expr {$c + $gp}] [T strap_y1] 4 input
                set first_pad 0
            }
            if {$k == 0} { set strap_x0 [expr {$c - $c2 - [T poly_encl]}] }
            if {$k == $n} { set strap_x1 [expr {$c + $c2 + [T poly_encl]}] }
        } else {
            # drain: one Metal1 column from NMOS to PMOS, Via1 to the Y bus
            rect m1 [expr {$c - $dm}] [expr {[T ncont_y0] - $e}] [expr {$c + $dm}] [expr {[T pcont_y1] + $e}]
            rect via1 [expr {$c - $vh}] [expr {$ymid - $vh}] [expr {$c + $vh}] [expr {$ymid + $vh}]
        }
        if {$k < $n} {
            set g [expr {$c + $c2 + [T cont_gate]}]
            rect poly $g [expr {[T ndiff_y0] - [T poly_endcap]}] [expr {$g + [T gate_l]}] \
                         [expr {[T pdiff_y1] + [T poly_endcap]}]
            set strap_x1 [expr {$g + [T gate_l]}]
        }
    }
    rect poly $strap_x0 [T strap_y0] $strap_x1 [T strap_y1]
    # the gate contacts were painted before the strap: paint them again
    for {set k 0} {$k <= $n} {incr k 2} {
        set c [expr {$x0 + [T cont_encl] + $c2 + $k * $cp}]
        rect pc [expr {$c - $c2}] $gy0 [expr {$c + $c2}] [expr {$gy0 + [T cont]}]
    }
    set mi [T m2_inset]
    rect m2 $mi [T y_m2_y0] [expr {$w - $mi}] [T y_m2_y1]
    pin Y m2 $mi [T y_m2_y0] [expr {$w - $mi}] [T y_m2_y1] 5 output
    return [finish_cell $name]
}

# Body-bias tap slice: p+ tap in the isolated p-well to VBN (Metal1, Via1,
# Metal2, Via2, Metal3) and an n+ tap in the PMOS NWell to VDD.
proc ::ut::draw_tap {} {
    new_cell ut_tap
    set w [::ushertaper::template::slice_width ut_tap]
    set h [T height]
    set c [expr {$w / 2.0}]
    set c2 [expr {[T cont] / 2.0}]
    set e [T m1_endcap]
    set dm [expr {[T drain_m1_w] / 2.0}]
    set vh [expr {[T via] / 2.0}]
    set vy [expr {([T vbn_m3_y0] + [T vbn_m3_y1]) / 2.0}]
    draw_frame $w
    rect psd [expr {$c - [T tap_diff_w] / 2.0}] [T ndiff_y0] [expr {$c + [T tap_diff_w] / 2.0}] [T ndiff_y1]
    rect psc [expr {$c - $c2}] [T ncont_y0] [expr {$c + $c2}] [T ncont_y1]
    rect m1 [expr {$c - $dm}] [expr {[T ncont_y0] - $e}] [expr {$c + $dm}] [T vbn_m3_y1]
    rect via1 [expr {$c - $vh}] [expr {$vy - $vh}] [expr {$c + $vh}] [expr {$vy + $vh}]
    rect m2 [expr {$c - [T via_pad] / 2.0}] [T vbn_m3_y0] [expr {$c + [T via_pad] / 2.0}] [T vbn_m3_y1]
    rect via2 [expr {$c - $vh}] [expr {$vy - $vh}] [expr {$c + $vh}] [expr {$vy + $vh}]
    rect nsd [expr {$c - [T tap_diff_w] / 2.0}] [T pdiff_y0] [expr {$c + [T tap_diff_w] / 2.0}] [T pdiff_y1]
    rect nsc [expr {$c - $c2}] [T pcont_y0] [expr {$c + $c2}] [T pcont_y1]
    rect m1 [expr {$c - $c2}] [expr {[T pcont_y0] - $e}] [expr {$c + $c2}] $h
    return [finish_cell ut_tap]
}

# Isolation end caps: the NWell ring's vertical side, over nBuLay.
proc ::ut::draw_cap {side} {
    set name [expr {$side eq "l" ? "ut_capl" : "ut_capr"}]
    new_cell $name
    set w [::ushertaper::template::slice_width $name]
    set nw [T endcap_nw_w]
    draw_frame $w
    if {$side eq "l"} {
        rect nwell 0 [T nbl_y0] $nw [T nbl_y1]
    } else {
        rect nwell [expr {$w - $nw}] [T nbl_y0] $w [T nbl_y1]
    }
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
    set c [expr {$w / 2.0}]
    rect psd [expr {$c - [T tap_diff_w] / 2.0}] [T ndiff_y0] [expr {$c + [T tap_diff_w] / 2.0}] [T ndiff_y1]
    rect psc [expr {$c - $c2}] [T ncont_y0] [expr {$c + $c2}] [T ncont_y1]
    rect m1 [expr {$c - $c2}] 0 [expr {$c + $c2}] [expr {[T ncont_y1] + [T m1_endcap]}]
    pin VDD m1 0 [expr {$h - $r}] $w [expr {$h + $r}] 1 inout power
    pin VSS m1 0 [expr {-$r}] $w $r 2 inout ground
    return [finish_cell ut_sub]
}

proc ::ut::draw {cell} {
    switch -glob -- $cell {
        ut_inv_*  { draw_inv [string range $cell 7 end] }
        ut_tap    { draw_tap }
        ut_capl   { draw_cap l }
        ut_capr   { draw_cap r }
        ut_sub    { draw_sub }
        default   { error "unknown slice $cell" }
    }
}
