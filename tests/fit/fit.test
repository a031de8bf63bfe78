# fit.test -- tcltest: the fitted process constants reproduce what ngspice gives.
# Run with the characterisation built (build/char); sweeps go to build/fit-test.
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::fit
package require ushertaper::model
set work [file join $top build fit-test]
file mkdir $work

# Stated errors (reports/characterisation.md): the alpha-power law within
# 8 % of every Id-Vgs point from V_t + 0.15 V to V_DD, Sakurai and Newton's
# linear region within 12 % of every Id-Vds point (relative to I_D0).
foreach corner {tt ss} {
    set vdd [dict get [::ushertaper::char::corner $corner] vdd]
    foreach t {n p} {
        set s [::ushertaper::fit::sweeps $t $corner $work/$corner]
        set a [::ushertaper::fit::alpha_power [dict get $s idvg] $vdd]
        set v [::ushertaper::fit::vd0 [dict get $s idvd] $vdd]
        test alpha-$corner-$t "$corner $t: alpha-power fit within 8 % of the Id-Vgs points" {
            set bad {}
            foreach pt [dict get $s idvg] {
                lassign $pt vgs id
                if {$vgs < [dict get $a vt] + 0.15} continue
                set m [expr {[dict get $a id0] * pow(($vgs - [dict get $a vt]) / ($vdd - [dict get $a vt]), [dict get $a alpha])}]
                if {abs($m / $id - 1.0) > 0.08} { lappend bad $vgs }
            }
            set bad
        } {}
        test vd0-$corner-$t "$corner $t: V_D0 and lambda fit within 5 % of I_D0 over the Id-Vds points" {
            set bad {}
            set id0 [lindex [dict get $s idvd] end 1]
            foreach pt [dict get $s idvd] {
                lassign $pt vds id
                set m [::ushertaper::fit::vd0_model $v $id0 $vdd $vds]
                if {abs($m - $id) / $id0 > 0.05} { lappend bad $vds }
            }
            set bad
        } {}
        test lambda-$corner-$t "$corner $t: the saturation current rises with Vds (lambda > 0.1 /V)" {
            expr {[dict get $v lambda] > 0.1}
        } 1
        test params-$corner-$t "$corner $t: the committed parameters are these fits" {
            set p [::ushertaper::model::load_params [file join $top params sg13g2_$corner.par]]
            list [format %.4f [dict get $p alpha_$t]] [format %.3f [dict get $p vd0_$t]] [format %.3f [dict get $p lambda_$t]]
        } [list [format %.4f [dict get $a alpha]] [format %.3f [dict get $v vd0]] [format %.3f [dict get $v lambda]]]
    }
}

# C_x and C_y scale with finger count: each within 5 % of the straight line
# fitted over n (slope: per finger; intercept: the pin wiring and the
# unshared drain column of the narrow slices), as the grid's fastest input
# (18.6 ps) measures them.  (The model takes them at zero slew, a 1 ps edge:
# reports/characterisation.md lists both.)
foreach corner {tt ss} {
    set caps [dict create]
    foreach n {1 2 3 4 6 8 12 16} {
        set fh [open [file join $top build char ut_inv_$n.$corner.char]]; set d [read $fh]; close $fh
        set sc [::ushertaper::fit::split_caps $d]
        dict set caps $n [dict create cx [dict get $sc cx_at_s0] cy [dict get $sc cy_at_s0]]
    }
    foreach k {cx cy} {
        set ns [dict keys $caps]
        lassign [::ushertaper::fit::line $ns [lmap n $ns {dict get $caps $n $k}]] a b
        foreach n $ns {
            test $k-$corner-$n "$corner: $k of ut_inv_$n within 5 % of the line over finger count" {
                expr {abs([dict get $caps $n $k] / ($a + $b * $n) - 1.0) <= 0.05}
            } 1
        }
    }
}

# the bare NMOS threshold rises monotonically with reverse body bias
foreach corner {tt ss} {
    test vt-vbn-$corner "$corner: NMOS threshold falls strictly as VBN rises over -1.2..+0.3 V" {
        set prev ""
        set bad {}
        foreach vbn {-1.2 -0.9 -0.6 -0.3 0 0.1 0.2 0.3} {
            set vt [::ushertaper::fit::vt_nmos $corner $work/vt-$corner $vbn]
            if {$prev ne "" && !($vt < $prev)} { lappend bad $vbn }
            set prev $vt
        }
        set bad
    } {}
}
cleanupTests
