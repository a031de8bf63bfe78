# template.tcl -- the slice template: every number of the slice geometry.
# All values in um.  reports/template.md says which kit rule sets each one.
# Nothing else in the project restates these numbers: the Magic drawing
# scripts, the LEF writer and the tiler read them from here.
#
# y = 0 is the VSS rail centre (bottom boundary), y = height the VDD rail
# centre.  Rows are mirrored about their rails.

package provide ushertaper::template 1.0

namespace eval ::ushertaper::template {
    namespace export get inv_width diff_width col_pitch slice_width
    variable T [dict create \
        height        3.78 \
        pitch         0.48 \
        rail_w        0.44 \
        nw_ring_half  0.31 \
        nbl_y0       -0.31 \
        nbl_y1        4.09 \
        ndiff_y0      0.93 \
        ndiff_y1      1.67 \
        pnw_y0        2.06 \
        pdiff_y0      2.37 \
        pdiff_y1      3.49 \
        diff_margin   0.105 \
        gate_l        0.13 \
        cont          0.16 \
        cont_gate     0.11 \
        cont_encl     0.07 \
        poly_encl     0.07 \
        m1_endcap     0.05 \
        ncont_y0      1.00 \
        ncont_y1      1.50 \
        pcont_y0      2.44 \
        pcont_y1      3.32 \
        poly_endcap   0.18 \
        strap_y0      1.79 \
        strap_y1      2.09 \
        gpad          0.30 \
        drain_m1_w    0.21 \
        y_m2_y0       0.45 \
        y_m2_y1       0.75 \
        m2_inset      0.12 \
        vbn_m3_y0     3.58 \
        vbn_m3_y1     3.98 \
        via           0.20 \
        endcap_w      1.44 \
        cap_tie_x0    0.93 \
        tap_w         0.96 \
        tie_diff_w    0.36 \
        tie_m1_w      0.26 \
        riser_w       0.28 \
        riser_via_y   1.60 \
        riser_via2_y  3.53 \
        psd_band_y0   2.07 \
        psd_top       3.79 \
        ntie_y1       3.10 \
        ntie_cont_y1  3.03 \
        psd_tie_gap   0.03 \
        cap_riser_x   0.44 \
        vdd_stack_y   2.90 \
        fill_w        0.48 \
        tie_w         1.92 \
        in_ndiff_y0   0.93 \
        in_ndiff_y1   1.30 \
        in_ncont_y0   1.00 \
        in_ncont_y1   1.23 \
        in_pdiff_y0   2.93 \
        in_pdiff_y1   3.49 \
        in_pcont_y0   3.00 \
        in_pcont_y1   3.32 \
        a_m2_w        0.24 \
        via_m2_end    0.045 \
        sub_w         1.92 \
        sub_tie_x0    0.36 \
        sub_tie_w     0.60 \
        via_pad       0.40 \
        track_m3      0.48 \
        pin_m3_yc     0.96 \
        pin_m3_w      0.20 \
        strap_m4_w    0.40 \
        cap_vss_x     1.10 \
        vbn_stack_y   2.60 \
        rail_pad_w    0.48 \
        rail_pad_h    0.30 \
        join_m4_w     0.30 \
        join_pitch    2.04 \
        join_clear    0.60 \
        tap_reach    19.95 \
        pwell_per_contact 50.0 \
        aspect_max   16.0 \
        max_fingers 1024 \
    ]
}

# get KEY -> number
proc ::ushertaper::template::get {key} {
    variable T
    if {![dict exists $T $key]} { return -code error "template has no number \"$key\"" }
    return [dict get $T $key]
}

# Width of an n-finger inverter slice [um]: the diffusion is
# (n+1) contact columns and n gates, 2*cont_encl + (n+1)*cont + n*(gate_l + 2*cont_gate),
# plus diff_margin on each side, rounded up to the horizontal pitch.
proc ::ushertaper::template::inv_width {n} {
    set need [expr {[diff_width $n] + 2*[get diff_margin]}]
    set p [get pitch]
    return [expr {round($p * ceil($need / $p - 1e-9) * 200.0) / 200.0}]
}

proc ::ushertaper::template::diff_width {n} {
    return [expr {2*[get cont_encl] + ($n+1)*[get cont] + $n*([get gate_l] + 2*[get cont_gate])}]
}

# Width of any slice by cell name [um].
proc ::ushertaper::template::slice_width {cell} {
    switch -regexp -matchvar m -- $cell {
        {^ut_inv_(\d+)$} { return [inv_width [lindex $m 1]] }
        {^ut_tap$}       { return [get tap_w] }
        {^ut_in$}        { return [inv_width 1] }
        {^ut_fill$}      { return [get fill_w] }
        {^ut_tie$}       { return [get tie_w] }
        {^ut_cap[lr]$}   { return [get endcap_w] }
        {^ut_sub$}       { return [get sub_w] }
        default          { return -code error "no slice called \"$cell\"" }
    }
}

# Column pitch of source/drain contacts (um).
proc ::ushertaper::template::col_pitch {} {
    return [expr {[get cont] + [get gate_l] + 2*[get cont_gate]}]
}

# ---- geometry shared by the drawing and the tiler ---------------------------

proc ::ushertaper::template::rnd {v} { return [expr {round($v * 200.0) / 200.0}] }

# The x of an n-finger inverter's diffusion start (um), centred in the slice.
proc ::ushertaper::template::inv_x0 {cell n} {
    return [rnd [expr {round(([slice_width $cell] - [diff_width $n]) / 2.0 / 0.005) * 0.005}]]
}

# Source/drain column centres of an n-finger inverter (even: source, odd: drain).
proc ::ushertaper::template::inv_columns {cell n} {
    set x0 [inv_x0 $cell $n]
    set c2 [expr {[get cont] / 2.0}]
    set out {}
    for {set k 0} {$k <= $n} {incr k} { lappend out [rnd [expr {$x0 + [get cont_encl] + $c2 + $k * [col_pitch]}]] }
    return $out
}

# Pin rectangles {A {x0 y0 x1 y1} Y {x0 y0 x1 y1}} of an inverter slice on its
# Metal2 pin track: A from the inset to the first source column's riser, Y
# from the first drain column's Via1 to the inset at the right end.
proc ::ushertaper::template::inv_pins {cell n} {
    set c0 [lindex [inv_columns $cell $n] 0]
    set ah [expr {[get a_m2_w] / 2.0}]
    set vh [expr {[get via] / 2.0}]
    set mi [get m2_inset]
    set y0 [get y_m2_y0]; set y1 [get y_m2_y1]
    set yx0 [rnd [expr {$c0 + [col_pitch] - $vh - [get via_m2_end]}]]
    return [list A [list $mi $y0 [rnd [expr {$c0 + $ah}]] $y1] \
                 Y [list $yx0 $y0 [rnd [expr {[slice_width $cell] - $mi}]] $y1]]
}

# The body ties of a slice: the x ranges {x0 x1} of its p+ (VBN) and n+ (VDD)
# tie diffusions (both at the same x), for the latch-up rules LU.a/LU.b.
proc ::ushertaper::template::tie_x {cell} {
    set tw [get tie_diff_w]
    switch -- $cell {
        ut_capl { set x0 [get cap_tie_x0] }
        ut_capr { set x0 [expr {[get endcap_w] - [get cap_tie_x0] - $tw}] }
        ut_tap  { set x0 [expr {([get tap_w] - $tw) / 2.0}] }
        default { return {} }
    }
    return [list [list [rnd $x0] [rnd [expr {$x0 + $tw}]]]]
}

# The x ranges of a slice's transistor diffusions (N+ and P+ Activ that the
# latch-up rules measure from): an inverter's diffusion, the tie slice's.
proc ::ushertaper::template::device_x {cell} {
    if {[regexp {^ut_inv_(\d+)$} $cell -> n] || ($cell eq "ut_in" && [set n 1])} {
        set x0 [inv_x0 $cell $n]
        return [list [list $x0 [rnd [expr {$x0 + [diff_width $n]}]]]]
    }
    if {$cell eq "ut_tie"} {
        set x0 [inv_x0 $cell 2]
        return [list [list $x0 [rnd [expr {$x0 + [diff_width 2]}]]]]
    }
    return {}
}

# The p+ (VBN) tie contacts of a row of slices placed from x = 0, as boxes
# {x0 y0 x1 y1} (um, row-local y): for planted faults that remove them.
proc ::ushertaper::template::tie_contacts {row} {
    set out {}
    set x 0.0
    set c [expr {[get cont] / 2.0}]
    foreach cell $row {
        foreach t [tie_x $cell] {
            set xc [expr {$x + ([lindex $t 0] + [lindex $t 1]) / 2.0}]
            lappend out [list [rnd [expr {$xc - $c}]] [get ncont_y0] [rnd [expr {$xc + $c}]] [get ncont_y1]]
        }
        set x [expr {$x + [slice_width $cell]}]
    }
    return $out
}
