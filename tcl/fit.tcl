# fit.tcl -- process constants of the stage-selection model from our own
# simulations: alpha-power fits (Sakurai and Newton) of sg13_lv_nmos and
# sg13_lv_pmos at the slice finger geometry, the split-capacitor C_x and C_y
# of the unit stage, and A_OH, A_ctv of equation (8).
# Units: V, A, F, um^2.

package provide ushertaper::fit 1.0
package require ushertaper::char

namespace eval ::ushertaper::fit {
    namespace export *
    # finger geometry of the slices (cdl/ushertaper.cdl): W [um] per device type
    variable finger_w {n 0.74 p 1.12}
}

# DC sweeps of one finger with ngspice: returns dict with
#   idvg {{vgs id} ...} at |Vds| = VDD and idvd {{vds id} ...} at |Vgs| = VDD
# (magnitudes; the PMOS is measured from VDD).
proc ::ushertaper::fit::sweeps {type cornername dir} {
    variable finger_w
    set c [::ushertaper::char::corner $cornername]
    set vdd [dict get $c vdd]
    set w [dict get $finger_w $type]
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set deck "* $model W=${w}u L=0.13u, corner $cornername\n.lib cornerMOSlv.lib [dict get $c lib]\n.temp [dict get $c temp]\n"
    if {$type eq "n"} {
        append deck "VD d 0 $vdd\nVG g 0 $vdd\nXM1 d g 0 0 $model w=${w}u l=0.13u ng=1 m=1\n"
    } else {
        append deck "VS s 0 $vdd\nVD d 0 0\nVG g 0 0\nXM1 d g s s $model w=${w}u l=0.13u ng=1 m=1\n"
    }
    append deck ".control\nset noaskquit\nset wr_singlescale\n"
    if {$type eq "n"} {
        append deck "dc VG 0 $vdd 0.005\nwrdata $dir/idvg_$type.dat -i(VD)\n"
        append deck "dc VD 0 $vdd 0.005\nwrdata $dir/idvd_$type.dat -i(VD)\n"
    } else {
        append deck "dc VG $vdd 0 -0.005\nwrdata $dir/idvg_$type.dat i(VD)\n"
        append deck "dc VD $vdd 0 -0.005\nwrdata $dir/idvd_$type.dat i(VD)\n"
    }
    append deck "quit\n.endc\n.end\n"
    ::ushertaper::char::ngspice $dir sweep_${type}_$cornername.spice $deck
    set out [dict create]
    foreach k {idvg idvd} {
        set fh [open $dir/${k}_$type.dat]; set t [read $fh]; close $fh
        set pts {}
        foreach line [split [string trim $t] \n] {
            lassign $line x y
            if {![string is double -strict $x]} continue
            # PMOS: the sweep variable is the gate (drain) voltage; |Vgs| = VDD - Vg
            if {$type eq "p"} { set x [expr {$vdd - $x}] }
            lappend pts [list $x [expr {abs($y)}]]
        }
        dict set out $k [lsort -real -index 0 $pts]
    }
    return $out
}

# Alpha-power fit of saturation current: I = I_D0 ((Vgs-Vt)/(VDD-Vt))^alpha.
# The threshold Vt is the one that fits best (it is a fit parameter, not
# the kit's constant-current threshold): for each Vt on a 1 mV grid, alpha
# by least squares of ln I over Vgs from Vt + 0.15 V to VDD; the Vt with the
# smallest rms relative error wins.  Returns dict alpha vt id0 rms maxerr.
proc ::ushertaper::fit::alpha_power {idvg vdd} {
    set id0 [lindex $idvg end 1]
    set best ""
    for {set vt 0.10} {$vt < 0.60} {set vt [expr {$vt + 0.001}]} {
        set xs {}; set ys {}
        foreach p $idvg {
            lassign $p v i
            if {$v < $vt + 0.15 || $i <= 0} continue
            lappend xs [expr {log(($v - $vt) / ($vdd - $vt))}]
            lappend ys [expr {log($i / $id0)}]
        }
        if {[llength $xs] < 5} continue
        # least squares through the origin: y = alpha x
        set sxy 0.0; set sxx 0.0
        foreach x $xs y $ys { set sxy [expr {$sxy + $x*$y}]; set sxx [expr {$sxx + $x*$x}] }
        set alpha [expr {$sxy / $sxx}]
        set e2 0.0; set emax 0.0
        foreach x $xs y $ys {
            set e [expr {exp($alpha*$x - $y) - 1.0}]
            set e2 [expr {$e2 + $e*$e}]; set emax [expr {max($emax, abs($e))}]
        }
        set rms [expr {sqrt($e2 / [llength $xs])}]
        if {$best eq "" || $rms < [dict get $best rms]} {
            set best [dict create alpha $alpha vt $vt id0 $id0 rms $rms maxerr $emax]
        }
    }
    return $best
}

# V_D0 and the channel-length modulation lambda at Vgs = VDD: Sakurai and
# Newton's linear region below V_D0 and a saturation current that still rises
# with Vds above it,
#   Vds >= V_D0:  I = I_D0 (1 + lambda (Vds - VDD))
#   Vds <  V_D0:  I = I_D0 (1 + lambda (V_D0 - VDD)) (2 - Vds/V_D0) Vds/V_D0
# (I_D0 at Vds = VDD, continuous at V_D0).  For each V_D0 on a 1 mV grid,
# lambda by least squares (the model is linear in it); the pair with the
# smallest rms error relative to I_D0 wins.  Returns dict vd0 lambda rms maxerr.
proc ::ushertaper::fit::vd0 {idvd vdd} {
    set id0 [lindex $idvd end 1]
    set best ""
    for {set v 0.05} {$v <= $vdd} {set v [expr {$v + 0.001}]} {
        # m = id0 (g + lambda h)
        set sgh 0.0; set shh 0.0
        set gh {}
        foreach p $idvd {
            lassign $p vds i
            if {$vds >= $v} {
                set g 1.0; set h [expr {$vds - $vdd}]
            } else {
                set q [expr {(2.0 - $vds/$v) * $vds/$v}]
                set g $q; set h [expr {($v - $vdd) * $q}]
            }
            set y [expr {$i / $id0 - $g}]
            set sgh [expr {$sgh + $h * $y}]; set shh [expr {$shh + $h * $h}]
            lappend gh [list $g $h $i]
        }
        set lam [expr {$shh > 0 ? max(0.0, $sgh / $shh) : 0.0}]
        set e2 0.0; set emax 0.0
        foreach t $gh {
            lassign $t g h i
            set e [expr {$g + $lam * $h - $i / $id0}]
            set e2 [expr {$e2 + $e*$e}]; set emax [expr {max($emax, abs($e))}]
        }
        set rms [expr {sqrt($e2 / [llength $gh])}]
        if {$best eq "" || $rms < [dict get $best rms]} { set best [dict create vd0 $v lambda $lam rms $rms maxerr $emax] }
    }
    return $best
}

# The drain current of that fit at Vds (Vgs = VDD) [A].
proc ::ushertaper::fit::vd0_model {fit id0 vdd vds} {
    set v [dict get $fit vd0]; set lam [dict get $fit lambda]
    if {$vds >= $v} { return [expr {$id0 * (1.0 + $lam * ($vds - $vdd))}] }
    return [expr {$id0 * (1.0 + $lam * ($v - $vdd)) * (2.0 - $vds/$v) * $vds/$v}]
}

# Least-squares line y = a + b x -> {a b rms}
proc ::ushertaper::fit::line {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}]
    }
    set b [expr {($n*$sxy - $sx*$sy) / ($n*$sxx - $sx*$sx)}]
    set a [expr {($sy - $b*$sx) / $n}]
    set e2 0.0
    foreach x $xs y $ys { set e2 [expr {$e2 + pow($a + $b*$x - $y, 2)}] }
    return [list $a $b [expr {sqrt($e2/$n)}]]
}

# Split-capacitor constants of a characterised inverter (char dict), at
# zero input slew: the step_timing points (a 1 ps edge, loads up to 23.4 fF)
# of the characterisation.  C_y is the input capacitance (charge method) at
# the smallest load; C_x the output capacitance from the intercept of the
# mean propagation delay against load (t = b (C_x + C_L): C_x = a/b).  Also
# the same at the grid's fastest transition (18.6 ps), for comparison.
proc ::ushertaper::fit::split_caps {char} {
    set out [dict create]
    foreach {key pts s} [list step [dict get $char step_timing] [lindex [dict get $char step_timing] 0 0] \
                             grid [dict get $char timing] [lindex [dict get $char slews] 0]] {
        set xs {}; set ys {}; set cy ""; set lmin ""
        foreach p $pts {
            lassign $p ps l tr tf - - - - cin
            if {abs($ps - $s) > 1e-15 || $l > 30e-15} continue
            if {$lmin eq "" || $l < $lmin} { set lmin $l; set cy $cin }
            lappend xs $l; lappend ys [expr {($tr + $tf) / 2.0}]
        }
        lassign [line $xs $ys] a b
        dict set out $key [list [expr {$a / $b}] $cy]
    }
    lassign [dict get $out step] cx cy
    lassign [dict get $out grid] cx0 cy0
    return [dict create cx $cx cy $cy cx_at_s0 $cx0 cy_at_s0 $cy0]
}

# Constant-current threshold of one NMOS finger with its bulk at VBN [V]:
# the Vgs at which Id = 100 nA x W/L, at Vds = 50 mV.
proc ::ushertaper::fit::vt_nmos {cornername dir vbn} {
    variable finger_w
    set c [::ushertaper::char::corner $cornername]
    set w [dict get $finger_w n]
    set ic [expr {100e-9 * $w / 0.13}]
    set deck "* sg13_lv_nmos threshold at VBN = $vbn, corner $cornername\n.lib cornerMOSlv.lib [dict get $c lib]\n.temp [dict get $c temp]\n"
    append deck "VD d 0 0.05\nVG g 0 0\nVB b 0 $vbn\nXM1 d g 0 b sg13_lv_nmos w=${w}u l=0.13u ng=1 m=1\n"
    append deck ".control\nset noaskquit\ndc VG 0 [dict get $c vdd] 0.001\nlet id = -i(VD)\nmeas dc vt when id=$ic\necho VT \$&vt\nquit\n.endc\n.end\n"
    set out [::ushertaper::char::ngspice $dir vt_${cornername}_$vbn.spice $deck]
    if {![regexp -line {^VT (\S+)} $out -> vt]} { return -code error "ngspice gave no threshold at VBN $vbn; see $dir" }
    return $vt
}
