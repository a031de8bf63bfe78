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
        y_m2_y0       2.63 \
        y_m2_y1       2.93 \
        m2_inset      0.12 \
        vbn_m3_y0     1.69 \
        vbn_m3_y1     2.09 \
        via           0.20 \
        endcap_w      1.44 \
        endcap_nw_w   0.62 \
        tap_w         1.44 \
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
        tap_diff_w    0.60 \
        via_pad       0.40 \
        abus_m3_y0    0.70 \
        abus_m3_y1    1.00 \
        turn_v1       0.30 \
        turn_v2       0.78 \
        turn_m2_w     0.24 \
        strap_m4_w    0.40 \
        strap_x1      0.40 \
        strap_x2      1.04 \
        tap_run_max  20.0 \
        aspect_max    4.0 \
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
    return [expr {$p * ceil($need / $p - 1e-9)}]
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
