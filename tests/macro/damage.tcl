# damage.tcl -- the tiler's planted faults, each on a copy of a built macro;
# each must make its check fail (the undamaged control must pass first).
# Usage: tclsh tests/macro/damage.tcl KIND MACRODIR WORKDIR
#   MACRODIR: build/macro/NAME as written by `ushertaper macro` (NAME.mag,
#   NAME.gds, NAME.cdl, NAME.plan, NAME.v, NAME.<corner>.char)
#   macro-fingers   one slice of the last stage given another finger count in
#                   the tiler's CDL: netgen must flag it (KLayout too)
#   macro-tapcont   the p+ contacts of the VBN taps of row 0 removed (row 0's
#                   isolated p-well has no other contact): both LVS paths fail
#   macro-cut       the Metal2 join between stage 1 and stage 2 cut: both
#                   LVS paths fail
#   macro-polarity  the macro tiled with N + 1 stages: ngspice on its
#                   extraction disagrees with the Verilog model of N
# Ends with one PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::template
namespace import ::ushertaper::template::get
set ::env(PDK) ihp-sg13g2
lassign $argv kind mdir work
set mdir [file normalize $mdir]
set work [file normalize $work]
set name [file tail $mdir]
file delete -force $work
file mkdir $work
if {![info exists ::env(UT_MAGDIR)]} { set ::env(UT_MAGDIR) [file join $top build mag] }
set fh [open $mdir/$name.plan]; set plan [read $fh]; close $fh

proc say {args} { puts [join $args] }
source [file join $top tests verdict.tcl]
proc lvs {tool cdl tag {magdamage ""} {gds ""}} {
    global mdir name work
    if {$tool eq "lvs-klayout"} {
        if {$gds eq ""} { set gds $work/flat.gds }
        return [run_check scripts/check.tcl lvs-klayout $gds $cdl $name $work/$tag-$tool]
    }
    return [run_check scripts/check.tcl lvs-netgen $mdir $cdl $name $work/$tag-$tool $magdamage]
}
proc control {} {
    global work mdir name
    exec klayout -b -r $::top/scripts/flatten.rb -rd in=$mdir/$name.gds -rd out=$work/flat.gds -rd top=$name
    foreach tool {lvs-klayout lvs-netgen} {
        if {![lvs $tool $mdir/$name.cdl ctl]} { result 0 "control $name fails $tool; the fault test proves nothing" }
    }
}
# a layout fault: GDS_OP for KLayout (scripts/damage.rb), MAG the same as
# Magic commands on the flattened macro for netgen
proc layout_fault {gds_op mag what} {
    global work mdir name
    control
    exec klayout -b -r $::top/scripts/damage.rb -rd in=$work/flat.gds -rd out=$work/damaged.gds -rd op=$gds_op
    set ok 1
    if {[lvs lvs-klayout $mdir/$name.cdl dmg "" $work/damaged.gds]} { say "  lvs-klayout did not catch: $what"; set ok 0 }
    if {[lvs lvs-netgen $mdir/$name.cdl dmg $mag]} { say "  lvs-netgen did not catch: $what"; set ok 0 }
    result $ok [expr {$ok ? "$what caught by both LVS paths" : "$what NOT caught"}]
}
proc box_cmd {b} { return "box values [join [lmap v $b {set v ${v}um}]]" }

switch -- $kind {
    macro-fingers {
        control
        set fh [open $mdir/$name.cdl]; set t [read $fh]; close $fh
        set n [dict get $plan n]
        set k [lindex [dict get [lindex [dict get $plan stages] end] slices] 0]
        set other [expr {$k > 1 ? $k / 2 : 2}]
        # the cell of the other finger count, from the library CDL
        set fh [open $top/cdl/ushertaper.cdl]; set lib [read $fh]; close $fh
        regexp "(\\.SUBCKT ut_inv_$other A Y VDD VSS VBN\n.*?\\.ENDS\n)" $lib -> sub
        if {![regsub -line "^(Xs${n}_0 .*) ut_inv_$k\$" $t "\\1 ut_inv_$other" t]} { result 0 "no first slice of stage $n in the CDL" }
        if {![string match "*SUBCKT ut_inv_$other *" $t]} { set t "$sub$t" }
        set fh [open $work/damaged.cdl w]; puts -nonewline $fh $t; close $fh
        set what "stage $n slice 0 given $other fingers in the CDL against $k drawn"
        set ok 1
        foreach tool {lvs-netgen lvs-klayout} {
            if {[lvs $tool $work/damaged.cdl dmg]} { say "  $tool did not catch: $what"; set ok 0 }
        }
        result $ok [expr {$ok ? "$what caught by netgen and KLayout" : "$what NOT caught"}]
    }
    macro-tapcont {
        # row 0 (not turned): row coordinates are the macro's but origin_y lower; the row starts with its end cap
        set x 0.0
        set ops {}; set mag {}
        set c [expr {[get cont] / 2.0}]
        foreach cell [lindex [dict get $plan rows] 0] {
            set w [::ushertaper::template::slice_width $cell]
            if {$cell eq "ut_tap"} {
                set xc [expr {$x + $w / 2.0}]
                set oy [dict get $plan origin_y]
                set b [list [expr {$xc - $c}] [expr {$oy + [get ncont_y0]}] [expr {$xc + $c}] [expr {$oy + [get ncont_y1]}]]
                lappend ops drop:6/0:[join $b ,]
                lappend mag "[box_cmd $b]; erase psc; paint psd; paint m1"
            }
            set x [expr {$x + $w}]
        }
        if {![llength $ops]} { result 0 "no tap in row 0" }
        layout_fault [join $ops {;}] [join $mag {; }] "the p+ contacts of row 0's [llength $ops] VBN taps removed"
    }
    macro-cut {
        # the join: the first Metal2 rectangle on the pin track narrower than 0.5 um
        set ty0 [expr {[dict get $plan origin_y] + [get y_m2_y0]}]; set ty1 [expr {[dict get $plan origin_y] + [get y_m2_y1]}]
        set cut ""
        foreach s [dict get $plan shapes] {
            lassign $s layer x0 y0 x1 y1
            if {$layer eq "m2" && abs($y0 - $ty0) < 1e-6 && abs($y1 - $ty1) < 1e-6 && $x1 - $x0 < 0.5} { set cut $s; break }
        }
        if {$cut eq ""} { result 0 "no stage join in row 0 (is N = 1?)" }
        lassign $cut - x0 y0 x1 y1
        set b [list [expr {$x0 + 0.05}] $y0 [expr {$x1 - 0.05}] $y1]
        layout_fault drop:10/0:[join $b ,] "[box_cmd $b]; erase m2" "the Metal2 join from stage 1 to stage 2 cut"
    }
    macro-polarity {
        set n [dict get $plan n]
        set chars [glob $mdir/$name.*.char]
        if {![run_check tests/macro/function.tcl $mdir/$name.v {*}$chars]} { result 0 "control: the macro fails its own function check" }
        # the same load tiled with one stage more, checked against the model of N
        set p [exec tclsh $top/bin/ushertaper macro --cl [format %.6gf [expr {[dict get $plan c_l] * 1e15}]] --n [expr {$n + 1}] \
                   --name $name --out $work/np1 --corners tt --grid design]
        set caught [expr {![run_check tests/macro/function.tcl $mdir/$name.v $work/np1/$name.tt.char]}]
        result $caught [expr {$caught ? "N = [expr {$n + 1}] tiled against the N = $n model: polarity flip caught" : "polarity flip NOT caught"}]
    }
    default { puts "FAIL damage $kind: unknown fault"; exit 1 }
}
