# tiler.tcl -- the tapered-buffer tiler: from a load C_L and a stage count N
# to a macro plan (rows of slices, the wires that join them, the pins) and
# the views that follow from the stage list alone (CDL, Verilog).
#
# Units: C_L and C_y in F; every length in um (template units).
#
# Stage i (1..N) has the size F^(i-1) in unit inverters (ut_inv_1, whose
# input capacitance is the model's C_y), rounded to whole fingers; a stage
# of more than 16 fingers is several slices in parallel.
#
# The plan's rows are snaked: row 0 runs left to right, row 1 is row 0's
# layout turned by 180 degrees (mirrored about its VDD rail and sideways),
# so that each row's end meets the next row's start at one side of the
# macro ("turn").  Geometry is computed in each row's own coordinates (as if
# it were row 0) and then mapped to the macro's.

package provide ushertaper::tiler 1.0
package require ushertaper::template
package require ushertaper::lef
package require ushertaper::units

namespace eval ::ushertaper::tiler {
    namespace export *
    # slices of one stage, largest first
    variable sizes {16 12 8 6 4 3 2 1}
    # the smallest tapering factor a plan may have: below F = 2 an added
    # stage costs more delay (N (C_x + F C_y) grows) and area (one more stage
    # of overhead) than its smaller step saves; (3) has its optimum at F of
    # about 3 to 5 for our C_x/C_y, so F < 2 is never the right buffer
    variable f_min 2.0
    # the largest load a macro is built for [F]: above 1 uF the value is far
    # more likely a unit slip (3 read as 3 F) than an on-chip load
    variable c_l_max 1e-6
}

proc ::ushertaper::tiler::fmt {v unit} { return [::ushertaper::units::format_value $v $unit] }

# The largest N that keeps F = (C_L/C_y)^(1/N) at or above f_min.
proc ::ushertaper::tiler::n_max {c_l c_y} {
    variable f_min
    return [expr {max(1, int(floor(log($c_l / $c_y) / log($f_min) + 1e-9)))}]
}

proc ::ushertaper::tiler::T {key} { return [::ushertaper::template::get $key] }

# ---- stages -------------------------------------------------------------

# Check the tiler's numeric inputs; an error names the bad value.
proc ::ushertaper::tiler::check_inputs {c_l c_y n} {
    variable f_min
    variable c_l_max
    if {![string is double -strict $c_l] || $c_l <= 0} { return -code error "C_L must be a positive capacitance, got \"$c_l\"" }
    if {![string is double -strict $c_y] || $c_y <= 0} { return -code error "C_y must be a positive capacitance, got \"$c_y\"" }
    if {![string is integer -strict $n] || $n <= 0} { return -code error "N must be a positive whole number of stages, got \"$n\"" }
    if {$c_l > $c_l_max} { return -code error "C_L = [fmt $c_l F] is above [fmt $c_l_max F]: not an on-chip load (a value without its unit?)" }
    if {$c_l <= $c_y} { return -code error "C_L ([fmt $c_l F]) is not above the unit stage's input capacitance C_y ([fmt $c_y F]): no buffer is needed" }
    set nm [n_max $c_l $c_y]
    if {$n > $nm} {
        return -code error "N = $n gives F = [format %.2f [expr {pow($c_l / $c_y, 1.0 / $n)}]] for C_L = [fmt $c_l F]: below F = $f_min every added stage costs delay and area; use N <= $nm"
    }
}

# (2) tapering factor F = (C_L/C_y)^(1/N)
proc ::ushertaper::tiler::taper {c_l c_y n} {
    check_inputs $c_l $c_y $n
    return [expr {pow($c_l / $c_y, 1.0 / $n)}]
}

# An integer finger count as slices, largest first: 16-finger slices in
# parallel, then at most two smaller ones (12 8 6 4 3 2 1 cover 1..15).
proc ::ushertaper::tiler::decompose {k} {
    variable sizes
    set out {}
    foreach s $sizes {
        while {$k >= $s} { lappend out $s; incr k -$s }
    }
    return $out
}

# The stage list: a list of dicts {target fingers slices error}, stage 1
# first.  target is F^(i-1) [unit inverters], fingers the rounded count,
# error (fingers - target)/target.
proc ::ushertaper::tiler::stages {c_l c_y n} {
    set f [taper $c_l $c_y $n]
    set out {}
    for {set i 1} {$i <= $n} {incr i} {
        set t [expr {pow($f, $i - 1)}]
        set k [expr {max(1, int(round($t)))}]
        if {$k > [T max_fingers]} {
            return -code error "stage $i needs $k fingers, more than the [T max_fingers] that one macro's slices may build (C_L too large for N = $n)"
        }
        lappend out [dict create target $t fingers $k slices [decompose $k] error [expr {($k - $t) / $t}]]
    }
    return $out
}

# ---- rows ---------------------------------------------------------------

# A stage's slice: a finger count (ut_inv_<k>) or a slice's name.
proc ::ushertaper::tiler::slice_cell {k} {
    return [expr {[string is integer -strict $k] ? "ut_inv_$k" : $k}]
}

# The items of the chain in order: {cell stage}, stage 1..N.
proc ::ushertaper::tiler::chain {stages} {
    set items {}
    set i 0
    foreach s $stages {
        incr i
        foreach k [dict get $s slices] { lappend items [list [slice_cell $k] $i] }
    }
    return $items
}

proc ::ushertaper::tiler::width {cell} { return [::ushertaper::template::slice_width $cell] }

# Pack the chain into rows no wider than WMAX (content between the end
# caps), with body-bias taps: one at each row end and one wherever the run
# of slices since the last tap would pass tap_run_max (LU.a/LU.b; it also
# keeps each isolated p-well within one contact per 50 um^2).  Returns rows
# of {cell stage} items (taps stage 0), or an error if a slice cannot fit.
proc ::ushertaper::tiler::pack {items wmax} {
    set tw [width ut_tap]
    set rows {}
    set row [list [list ut_tap 0]]; set used $tw; set run 0.0; set n 0
    foreach it $items {
        set w [width [lindex $it 0]]
        set extra [expr {$run + $w > [T tap_run_max] ? $tw : 0.0}]
        if {$n && $used + $extra + $w + $tw > $wmax + 1e-6} {
            lappend row [list ut_tap 0]
            lappend rows $row
            set row [list [list ut_tap 0]]; set used $tw; set run 0.0; set n 0; set extra 0.0
        }
        if {$used + $extra + $w + $tw > $wmax + 1e-6} { return -code error "[lindex $it 0] does not fit a row of $wmax um" }
        if {$extra > 0} { lappend row [list ut_tap 0]; set run 0.0 }
        lappend row $it
        set used [expr {$used + $extra + $w}]
        set run [expr {$run + $w}]
        incr n
    }
    lappend row [list ut_tap 0]
    lappend rows $row
    return $rows
}

# Fold the chain into at most R rows of the least width that allows it
# (searched on the slice pitch); every row is padded with fill to that
# width, the fill going just before the row's last tap.
proc ::ushertaper::tiler::fold {items r} {
    set p [T pitch]
    set total 0.0
    foreach it $items { set total [expr {$total + [width [lindex $it 0]]}] }
    set wc [expr {$p * floor($total / $r / $p)}]
    while 1 {
        if {![catch {pack $items $wc} rows] && [llength $rows] <= $r} break
        set wc [expr {$wc + $p}]
    }
    set wmax 0.0
    foreach row $rows { set wmax [expr {max($wmax, [row_width $row])}] }
    set fw [width ut_fill]
    set padded {}
    set tw [width ut_tap]
    set per_tap [expr {int(round($tw / $fw))}]
    foreach row $rows {
        set nfill [expr {int(round(($wmax - [row_width $row]) / $fw))}]
        set row [lrange $row 0 end-1]
        # the run since the row's last tap
        set run 0.0
        foreach it $row {
            set run [expr {[lindex $it 0] eq "ut_tap" ? 0.0 : $run + [width [lindex $it 0]]}]
        }
        # fill, with a tap in place of fill wherever the run would pass the limit
        while {$nfill > 0} {
            if {$run + $fw > [T tap_run_max] && $nfill >= $per_tap} {
                lappend row [list ut_tap 0]; incr nfill -$per_tap; set run 0.0
            } else {
                lappend row [list ut_fill 0]; incr nfill -1; set run [expr {$run + $fw}]
            }
        }
        lappend row [list ut_tap 0]
        lappend padded $row
    }
    return $padded
}

proc ::ushertaper::tiler::row_width {row} {
    set w 0.0
    foreach it $row { set w [expr {$w + [width [lindex $it 0]]}] }
    return $w
}

# Number of rows: the one with the least bounding-box area among those
# within the aspect ratio limits (1:aspect_max .. aspect_max:1); of equal
# areas, the one closer to square.
proc ::ushertaper::tiler::choose_rows {items} {
    set h [T height]
    set caps [expr {[width ut_capl] + [width ut_capr]}]
    set best ""
    set seen {}
    for {set r 1} {$r <= [llength $items]} {incr r} {
        set rows [fold $items $r]
        set nr [llength $rows]
        if {$nr in $seen} continue
        lappend seen $nr
        set w [expr {$caps + [row_width [lindex $rows 0]]}]
        set a [expr {$w / ($nr * $h)}]
        if {$a > [T aspect_max] || $a < 1.0 / [T aspect_max]} continue
        set score [list [expr {round($w * $nr * $h * 100)}] [expr {abs(log($a))}]]
        if {$best eq "" || [lindex $score 0] < [lindex $best 1 0] ||
            ([lindex $score 0] == [lindex $best 1 0] && [lindex $score 1] < [lindex $best 1 1])} {
            set best [list $nr $score]
        }
    }
    if {$best eq ""} {
        return -code error "no row count keeps the macro within 1:[T aspect_max] to [T aspect_max]:1"
    }
    return [lindex $best 0]
}

# ---- geometry -------------------------------------------------------------

# Pin shapes of the inverter slices from the library LEF: A and Y rectangles
# {x0 y0 x1 y1} in the slice's own coordinates.
proc ::ushertaper::tiler::slice_pins {lef cell} {
    set d [::ushertaper::lef::pins $lef $cell]
    return [list [lrange [lindex [dict get $d A] 0] 1 end] [lrange [lindex [dict get $d Y] 0] 1 end]]
}

# Map a rectangle in row R's own coordinates to the macro's.
# The macro's origin is its bounding box's lower-left corner: row 0's VSS
# rail centre lies nbl (the nBuLay overhang) above it (origin_y), so that the
# LEF needs no ORIGIN offset and the GDS lines up with it when placed.
proc ::ushertaper::tiler::origin_y {} { return [expr {-[T nbl_y0]}] }
proc ::ushertaper::tiler::to_macro {r w x0 y0 x1 y1} {
    set h [T height]
    set o [origin_y]
    if {$r % 2 == 0} {
        set base [expr {$o + $r * $h}]
        return [list [expr {$x0}] [expr {$base + $y0}] [expr {$x1}] [expr {$base + $y1}]]
    }
    set top [expr {$o + ($r + 1) * $h}]
    return [list [expr {$w - $x1}] [expr {$top - $y1}] [expr {$w - $x0}] [expr {$top - $y0}]]
}

# A turn column's Metal2 (row coordinates, centre XC) from a track y0..y1
# to the boundary with the next row (OUT 1) or the previous one (OUT 0):
# even rows have the next row across their top (VDD), odd rows across y = 0.
proc ::ushertaper::tiler::turn_m2 {xc ri out y0 y1} {
    set mh [expr {[T turn_m2_w] / 2.0}]
    if {($ri % 2 == 0) == $out} {
        return [list m2 [expr {$xc - $mh}] $y0 [expr {$xc + $mh}] [T height]]
    }
    return [list m2 [expr {$xc - $mh}] 0 [expr {$xc + $mh}] $y1]
}

proc ::ushertaper::tiler::rnd {v} { return [expr {round($v * 200.0) / 200.0}] }

# Build the plan.  Returns a dict:
#   name c_l c_y n f stages rows (cells with end caps, row 0 first)
#   width height (um), shapes: {layer x0 y0 x1 y1} (Magic layer names,
#   macro coordinates), labels: {net layer x0 y0 x1 y1 index use}.
#   Options (the test macro that holds every slice, ut_sampler):
#   -stages LIST  the stage list itself (dicts with slices: finger counts or
#                 slice names); C_L and N then only name the plan
#   -rows R       this many rows
#   -tie 1        a ut_tie after row 0's first tap, HI out at the top edge and
#                 LO at the bottom edge on Metal2 (one row only)
#   -fill 1       a ut_fill after the last stage
#   -apin bottom  pin A on Metal2 down to the bottom edge from stage 1's A
#                 (instead of along the track to the left edge)
proc ::ushertaper::tiler::plan {name c_l c_y n lef args} {
    set o [dict merge {-stages "" -rows "" -tie 0 -apin edge -fill 0} $args]
    if {[dict get $o -stages] eq ""} {
        set st [stages $c_l $c_y $n]
        set f [taper $c_l $c_y $n]
    } else {
        set st [dict get $o -stages]
        set n [llength $st]
        set f 0.0
    }
    set items [chain $st]
    if {[dict get $o -tie]} { set items [linsert $items 0 [list ut_tie 0]] }
    if {[dict get $o -fill]} { lappend items [list ut_fill 0] }
    set r [dict get $o -rows]
    if {$r eq ""} { set r [choose_rows $items] }
    set rows [fold $items $r]
    if {[dict get $o -tie] && [llength $rows] != 1} { return -code error "a plan with a tie must be one row" }
    set nb [expr {-[T nbl_y0]}]
    set h [T height]
    set capw [width ut_capl]
    set w [expr {2 * $capw + [row_width [lindex $rows 0]]}]
    set shapes {}
    set labels {}
    # per row: item offsets (row coordinates) and pin shapes
    set info {}
    foreach row $rows {
        set x $capw
        set its {}
        foreach it $row {
            lassign $it cell s
            if {$s > 0} {
                lassign [slice_pins $lef $cell] a y
                lassign $a ax0 ay0 ax1 ay1
                lassign $y yx0 yy0 yx1 yy1
                lappend its [dict create stage $s x $x a [list [expr {$x + $ax0}] $ay0 [expr {$x + $ax1}] $ay1] \
                                 y [list [expr {$x + $yx0}] $yy0 [expr {$x + $yx1}] $yy1]]
            }
            set x [expr {$x + [width $cell]}]
        }
        lappend info $its
    }
    set ty0 [T y_m2_y0]; set ty1 [T y_m2_y1]
    set by0 [T abus_m3_y0]; set by1 [T abus_m3_y1]
    set bmid [expr {($by0 + $by1) / 2.0}]
    set tmid [expr {($ty0 + $ty1) / 2.0}]
    set vh [expr {[T via] / 2.0}]
    set ah [expr {[T a_m2_w] / 2.0}]
    set mh [expr {[T turn_m2_w] / 2.0}]
    # turn columns in row coordinates: at the end (outgoing), at the start (incoming)
    set out_v1 [expr {$w - $capw + [T turn_v1]}]
    set out_v2 [expr {$w - $capw + [T turn_v2]}]
    set in_v1  [expr {$capw - [T turn_v1]}]
    set in_v2  [expr {$capw - [T turn_v2]}]
    for {set ri 0} {$ri < $r} {incr ri} {
        set its [lindex $info $ri]
        set rs {}
        # stage groups in this row
        set groups [dict create]
        foreach it $its { dict lappend groups [dict get $it stage] $it }
        # split stages: the first group continues the previous row's last stage,
        # the last group continues into the next row
        set first_s [dict get [lindex $its 0] stage]
        set last_s [dict get [lindex $its end] stage]
        set split_in [expr {$ri > 0 && [dict get [lindex $info $ri-1 end] stage] == $first_s}]
        set split_out [expr {$ri < $r - 1 && [dict get [lindex $info $ri+1 0] stage] == $last_s}]
        # stage-to-stage joins inside the row: Y of one to A of the next, on the track
        for {set k 0} {$k < [llength $its] - 1} {incr k} {
            set p [lindex $its $k]; set q [lindex $its $k+1]
            if {[dict get $q stage] == [dict get $p stage] + 1} {
                lappend rs [list m2 [lindex [dict get $p y] 2] $ty0 [lindex [dict get $q a] 0] $ty1]
            }
        }
        # buses of parallel groups: Y on Metal3 over the track, A on the low Metal3 track
        dict for {s g} $groups {
            set ins [expr {$split_in && $s == $first_s}]
            set outs [expr {$split_out && $s == $last_s}]
            if {[llength $g] < 2 && !$ins && !$outs} continue
            # Y bus: needed when the group has parallel slices or its output
            # arrives from the previous row's turn (on Metal3 over the track)
            set ybus [expr {[llength $g] > 1 || $ins}]
            set yx {}; set ax {}
            foreach it $g {
                if {$ybus} {
                    set yr [dict get $it y]
                    set vx [expr {[lindex $yr 2] - 0.05 - $vh}]
                    lappend rs [list via2 [expr {$vx - $vh}] [expr {$tmid - $vh}] [expr {$vx + $vh}] [expr {$tmid + $vh}]]
                    lappend yx $vx
                }
                set ar [dict get $it a]
                set cx [expr {[lindex $ar 2] - $ah}]
                # Metal2 stub from the A riser down to the low track, Via2 there
                lappend rs [list m2 [expr {$cx - $ah}] $by0 [expr {$cx + $ah}] $ty0]
                lappend rs [list via2 [expr {$cx - $vh}] [expr {$bmid - $vh}] [expr {$cx + $vh}] [expr {$bmid + $vh}]]
                lappend ax $cx
            }
            if {$ins} { lappend yx $in_v1; lappend ax $in_v2 }
            if {$outs} { lappend ax $out_v2 }
            set e [expr {$vh + 0.05}]
            if {$ybus} {
                lappend rs [list m3 [expr {[tcl::mathfunc::min {*}$yx] - $e}] $ty0 [expr {[tcl::mathfunc::max {*}$yx] + $e}] $ty1]
            }
            lappend rs [list m3 [expr {[tcl::mathfunc::min {*}$ax] - $e}] $by0 [expr {[tcl::mathfunc::max {*}$ax] + $e}] $by1]
        }
        # turn to the next row
        if {$ri < $r - 1} {
            set last [lindex $its end]
            # Y net: along the track to the first turn column, then up
            # the next row lies across this row's VDD rail (even rows) or VSS rail (odd)
            lappend rs [list m2 [lindex [dict get $last y] 2] $ty0 [expr {$out_v1 + $mh}] $ty1]
            lappend rs [turn_m2 $out_v1 $ri 1 $ty0 $ty1]
            if {$split_out} {
                # A net: from the low track through the second turn column
                lappend rs [list via2 [expr {$out_v2 - $vh}] [expr {$bmid - $vh}] [expr {$out_v2 + $vh}] [expr {$bmid + $vh}]]
                lappend rs [turn_m2 $out_v2 $ri 1 $by0 $by1]
            }
        }
        if {$ri > 0} {
            set fst [lindex $its 0]
            lappend rs [turn_m2 $in_v1 $ri 0 $ty0 $ty1]
            if {$split_in} {
                # the turned nets land on the buses through Via2
                lappend rs [list via2 [expr {$in_v1 - $vh}] [expr {$tmid - $vh}] [expr {$in_v1 + $vh}] [expr {$tmid + $vh}]]
                lappend rs [turn_m2 $in_v2 $ri 0 $by0 $by1]
                lappend rs [list via2 [expr {$in_v2 - $vh}] [expr {$bmid - $vh}] [expr {$in_v2 + $vh}] [expr {$bmid + $vh}]]
            } else {
                # the previous stage's output runs along the track to this row's first A
                lappend rs [list m2 [expr {$in_v1 - $mh}] $ty0 [lindex [dict get $fst a] 0] $ty1]
            }
        }
        # macro pins A (row 0 start) and Y (last row end), out to the macro edge
        set rl {}
        if {$ri == 0 && [dict get $o -apin] eq "bottom"} {
            set a [dict get [lindex $its 0] a]
            set cx [expr {[lindex $a 2] - $ah}]
            lappend rs [list m2 [expr {$cx - $ah}] -$nb [expr {$cx + $ah}] $ty0]
            lappend rl [list A m2 [expr {$cx - $ah}] -$nb [expr {$cx + $ah}] $ty0 1 signal input]
        } elseif {$ri == 0} {
            set a [dict get [lindex $its 0] a]
            lappend rs [list m2 0 $ty0 [lindex $a 2] $ty1]
            lappend rl [list A m2 0 $ty0 [lindex $a 2] $ty1 1 signal input]
        }
        if {$ri == 0 && [dict get $o -tie]} {
            # the tie's HI (on the track) up to the top edge, LO (a pad) down to the bottom edge
            set x 0.0
            foreach c [lindex $rows 0] { if {[lindex $c 0] eq "ut_tie"} break; set x [expr {$x + [width [lindex $c 0]]}] }
            set x [expr {$x + $capw}]
            set tp [::ushertaper::lef::pins $lef ut_tie]
            lassign [lrange [lindex [dict get $tp HI] 0] 1 end] hx0 hy0 hx1 hy1
            lassign [lrange [lindex [dict get $tp LO] 0] 1 end] lx0 ly0 lx1 ly1
            set hx [expr {$x + $hx0 + $mh + 0.06}]
            set lx [expr {$x + ($lx0 + $lx1) / 2.0}]
            set hi [list [expr {$hx - $mh}] $hy0 [expr {$hx + $mh}] [expr {$h + $nb}]]
            set lo [list [expr {$lx - $mh}] -$nb [expr {$lx + $mh}] $ly1]
            lappend rs [list m2 {*}$hi] [list m2 {*}$lo]
            lappend rl [list HI m2 {*}$hi 6 signal output] [list LO m2 {*}$lo 7 signal output]
        }
        if {$ri == $r - 1} {
            set y [dict get [lindex $its end] y]
            lappend rs [list m2 [lindex $y 0] $ty0 $w $ty1]
            lappend rl [list Y m2 [lindex $y 0] $ty0 $w $ty1 2 signal output]
        }
        # the row's VBN track is a pin shape (reachable from both macro edges)
        # (painted in the macro too, so that the abstract sees the whole track)
        lappend rs [list m3 0 [T vbn_m3_y0] $w [T vbn_m3_y1]]
        lappend rl [list VBN m3 0 [T vbn_m3_y0] $w [T vbn_m3_y1] 5 ground inout]
        foreach s $rs {
            lassign $s layer x0 y0 x1 y1
            lappend shapes [list $layer {*}[lmap v [to_macro $ri $w $x0 $y0 $x1 $y1] {rnd $v}]]
        }
        foreach l $rl {
            lassign $l net layer x0 y0 x1 y1 idx use cls
            lappend labels [list $net $layer {*}[lmap v [to_macro $ri $w $x0 $y0 $x1 $y1] {rnd $v}] $idx $use $cls]
        }
    }
    # power straps on Metal4 over the tap columns next to the end caps, the
    # macro's full height: VSS and VBN over the left one, VDD and VSS over
    # the right one, with via stacks onto every rail (VDD, VSS) or VBN track
    set tw [width ut_tap]
    set sw [expr {[T strap_m4_w] / 2.0}]
    set pad [expr {[T via_pad] / 2.0}]
    set rh [expr {[T rail_w] / 2.0}]
    set vbm [expr {([T vbn_m3_y0] + [T vbn_m3_y1]) / 2.0}]
    set top [expr {$r * $h}]
    foreach {net xc} [list VSS [expr {$capw + [T strap_x1]}] VBN [expr {$capw + [T strap_x2]}] \
                          VDD [expr {$w - $capw - $tw + [T strap_x1]}] VSS [expr {$w - $capw - $tw + [T strap_x2]}]] {
        set ys {}
        if {$net eq "VBN"} {
            for {set i 0} {$i < $r} {incr i} { lappend ys [expr {[origin_y] + ($i % 2 ? ($i + 1) * $h - $vbm : $i * $h + $vbm)}] }
            set stack {via3}
        } else {
            for {set i 0} {$i <= $r} {incr i} {
                if {($i % 2 == 0) == ($net eq "VSS")} { lappend ys [expr {[origin_y] + $i * $h}] }
            }
            set stack {via1 m2 via2 m3 via3}
        }
        if {![llength $ys]} continue
        foreach yc $ys {
            foreach l $stack {
                set e [expr {$l in {m2 m3} ? $pad : $vh}]
                lappend shapes [list $l {*}[lmap v [list [expr {$xc - $e}] [expr {$yc - $e}] [expr {$xc + $e}] [expr {$yc + $e}]] {rnd $v}]]
            }
        }
        # each strap runs the block's full height, so that a grid above can
        # cross it anywhere (in the bounding box, which takes in nBuLay)
        set y0 0.0
        set y1 [expr {$r * $h + 2 * [origin_y]}]
        set s [lmap v [list [expr {$xc - $sw}] $y0 [expr {$xc + $sw}] $y1] {rnd $v}]
        lappend shapes [list m4 {*}$s]
        lappend labels [list $net m4 {*}$s [dict get {VDD 3 VSS 4 VBN 5} $net] [dict get {VDD power VSS ground VBN ground} $net] inout]
    }
    set cellrows [lmap row $rows { concat ut_capl [lmap it $row {lindex $it 0}] ut_capr }]
    return [dict create name $name c_l $c_l c_y $c_y n $n f $f stages $st rows $cellrows tie [dict get $o -tie] \
                width [rnd $w] height [rnd [expr {$r * $h}]] origin_y [origin_y] shapes $shapes labels $labels]
}

# ---- views from the stage list ------------------------------------------

# Net names of the chain: A, n1 .. n(N-1), Y.
proc ::ushertaper::tiler::net {i n} {
    if {$i == 0} { return A }
    if {$i == $n} { return Y }
    return n$i
}

# CDL (M-form cells, X-form instances) of the macro from its stage list and
# the library's hand-written CDL.  Taps, caps and fill hold no devices.
proc ::ushertaper::tiler::cdl {plan cellcdl} {
    set fh [open $cellcdl]; set lib [read $fh]; close $fh
    set n [dict get $plan n]
    set name [dict get $plan name]
    set used [dict create]
    set body {}
    set i 0
    foreach s [dict get $plan stages] {
        incr i
        set j 0
        foreach k [dict get $s slices] {
            set c [slice_cell $k]
            dict set used $c 1
            lappend body "Xs${i}_$j [net [expr {$i - 1}] $n] [net $i $n] VDD VSS VBN $c"
            incr j
        }
    }
    set ports "A Y VDD VSS VBN"
    if {[dict exists $plan tie] && [dict get $plan tie]} {
        dict set used ut_tie 1
        lappend body "Xtie HI LO VDD VSS VBN ut_tie"
        set ports "A Y HI LO VDD VSS VBN"
    }
    set out "* $name: tapered buffer, N = $n, F = [format %.4f [dict get $plan f]], from the tiler's stage list\n"
    foreach cell [lsort -dictionary [dict keys $used]] {
        if {![regexp "(\\.SUBCKT $cell .*?\\.ENDS\n)" $lib -> sub]} {
            return -code error "no subcircuit $cell in $cellcdl"
        }
        append out $sub
    }
    append out ".SUBCKT $name $ports\n[join $body \n]\n.ENDS\n"
    return $out
}

proc ::ushertaper::tiler::polarity {n} { return [expr {$n % 2 ? "inverting" : "noninverting"}] }

# Verilog model; DELAYS {rise fall} [s] at the design load (tt).
proc ::ushertaper::tiler::verilog {plan delays} {
    set name [dict get $plan name]
    set n [dict get $plan n]
    set tie [expr {[dict exists $plan tie] && [dict get $plan tie]}]
    lassign $delays tr tf
    set inv [expr {$n % 2}]
    set what [expr {[dict get $plan f] > 0 ? "F = [format %.3f [dict get $plan f]], C_L = [format %.4g [expr {[dict get $plan c_l] * 1e15}]] fF" : "one of every slice"}]
    set v "// $name: ushertaper tapered buffer, N = $n stages, $what, [polarity $n]\n"
    append v "`celldefine\nmodule $name (Y, A[expr {$tie ? ", HI, LO" : ""}]\n`ifdef USE_POWER_PINS\n  , VDD, VSS, VBN\n`endif\n);\n  output Y;\n  input A;\n"
    if {$tie} { append v "  output HI, LO;\n" }
    append v "`ifdef USE_POWER_PINS\n  inout VDD, VSS, VBN;\n`endif\n"
    append v [expr {$inv ? "  not (Y, A);\n" : "  buf (Y, A);\n"}]
    if {$tie} { append v "  assign HI = 1'b1;\n  assign LO = 1'b0;\n" }
    append v "  specify\n    // tt, at the design load (rise, fall) ns\n"
    append v "    (A [expr {$inv ? "-=>" : "+=>"}] Y) = ([format %.4f [expr {$tr * 1e9}]], [format %.4f [expr {$tf * 1e9}]]);\n"
    append v "  endspecify\nendmodule\n`endcelldefine\n"
    return $v
}

# Write TEXT to FILE through a temporary file (never a half-written view).
proc ::ushertaper::tiler::write_file {file text} {
    set fh [open $file.tmp w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $file.tmp $file
}
