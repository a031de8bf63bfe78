# damage.tcl -- planted faults: each check must be shown able to fail.
# Usage: tclsh tests/damage/damage.tcl KIND WORKDIR   (needs build/mag/*.mag)
#   drc-spacing   a Metal1 shape 0.10 um from the VSS rail (M1.b asks 0.18):
#                 the kit's DRC must report it
#   lvs-nbulay    nBuLay removed: the NMOS bulk falls to the substrate, which
#                 the test array ties to VSS; both LVS paths must fail
#   lvs-tapcont   the contacts of the only VBN tap removed: the p-well floats;
#                 both LVS paths must fail
#   lef-pin       a pin of the committed LEF moved off its shape: the
#                 committed-equals-regenerated check must fail
# The undamaged control must pass the same check first.  One PASS/FAIL line.

set top [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $top tcl template.tcl]
namespace import ::ushertaper::template::get
set ::env(PDK) ihp-sg13g2
lassign $argv kind work
set work [file normalize $work]
file delete -force $work
file mkdir $work
set mag [file join $top build mag]
set ::env(UT_MAGDIR) $mag

proc say {args} { puts [join $args] }
proc result {ok msg} {
    puts "[expr {$ok ? "PASS" : "FAIL"}] damage $::kind: $msg"
    exit [expr {$ok ? 0 : 1}]
}

# Place an array, flatten it and write its schematic; returns the array dir.
proc build_array {name} {
    global top work mag
    set d [file join $work $name]
    file mkdir $d
    set rows [exec tclsh $top/tests/signoff/arrays.tcl $name ut_inv_1 ut_tap ut_capl ut_capr]
    set ::env(UT_MODE) array
    set ::env(UT_MAGDIR) $mag
    set ::env(UT_NAME) $name
    set ::env(UT_ROWS) $rows
    set ::env(UT_GDS) $d/top.gds
    set cwd [pwd]; cd $d
    exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        $top/layout/magic_batch.tcl >& $d/place.log
    cd $cwd
    exec klayout -b -r $top/scripts/flatten.rb -rd in=$d/top.gds -rd out=$d/flat.gds -rd top=$name
    exec tclsh $top/scripts/array_cdl.tcl $name $rows $d/schematic.cdl \
        $top/cdl/ushertaper.cdl $top/tests/cases/ut_sub.cdl
    return $d
}

proc damage {in out op} {
    exec klayout -b -r $::top/scripts/damage.rb -rd in=$in -rd out=$out -rd op=$op
}

# Run one check; returns 1 on PASS, 0 on FAIL, errors when it cannot run.
proc check {args} {
    set rc [catch {exec tclsh $::top/scripts/check.tcl {*}$args} out opts]
    set last [lindex [lsearch -all -inline -regexp [split $out \n] {^(PASS|FAIL) }] end]
    say "  $last"
    if {[string match PASS* $last]} { return 1 }
    if {[string match FAIL* $last]} { return 0 }
    error "check could not run: $out"
}

proc check-same {what a b} {
    catch {exec tclsh $::top/scripts/same.tcl $what $a $b} out
    set last [lindex [split [string trim $out] \n] end]
    say "  $last"
    return [string match PASS* $last]
}

# An LVS fault: control passes both paths; the damaged copy fails both.
# gds_op damages the flat GDS for KLayout (scripts/damage.rb); mag_cmds are
# the same damage as Magic commands on the flattened array for netgen.
proc lvs_fault {name gds_op mag_cmds what} {
    set d [build_array $name]
    set ok 1
    if {![check lvs-klayout $d/flat.gds $d/schematic.cdl $name $d/ctl-lvs-klayout]
        || ![check lvs-netgen $d $d/schematic.cdl $name $d/ctl-lvs-netgen]} {
        result 0 "control $name fails LVS; the fault test proves nothing"
    }
    damage $d/flat.gds $d/damaged.gds $gds_op
    if {[check lvs-klayout $d/damaged.gds $d/schematic.cdl $name $d/dmg-lvs-klayout]} {
        say "  lvs-klayout did not catch: $what"; set ok 0
    }
    if {[check lvs-netgen $d $d/schematic.cdl $name $d/dmg-lvs-netgen $mag_cmds]} {
        say "  lvs-netgen did not catch: $what"; set ok 0
    }
    result $ok [expr {$ok ? "$what caught by both LVS paths" : "$what NOT caught"}]
}

switch -- $kind {
    drc-spacing {
        set name chk_ut_inv_1
        set d [build_array $name]
        if {![check drc $d/top.gds $name $d/ctl-drc]} { result 0 "control $name is not DRC clean" }
        # a Metal1 box over the substrate tie, 0.10 um above the VSS rail
        set y0 [expr {[get rail_w] / 2.0 + 0.10}]
        damage $d/top.gds $d/damaged.gds add:8/0:0.20,$y0,0.70,[expr {$y0 + 0.30}]
        set caught [expr {![check drc $d/damaged.gds $name $d/dmg-drc]}]
        set t [exec cat $d/dmg-drc/count.log]
        set m1b [regexp {M1\.b \d+} $t]
        result [expr {$caught && $m1b}] [expr {$caught && $m1b ? "M1.b spacing cut caught" : "spacing cut NOT caught as M1.b"}]
    }
    lvs-nbulay {
        lvs_fault chk_ut_inv_1 drop:32/0 {erase dnwell} "nBuLay removed"
    }
    lvs-tapcont {
        # onetap row: ut_sub, ut_capl, then the tap slice; its p+ contacts
        set x [expr {[get sub_w] + [get endcap_w] + [get tap_w] / 2.0}]
        set c [expr {[get cont] / 2.0}]
        set box [list [expr {$x - $c}] [get ncont_y0] [expr {$x + $c}] [get ncont_y1]]
        # Magic: the contact becomes plain p+ diffusion under the Metal1
        lvs_fault onetap drop:6/0:[join $box ,] \
            "box values [join [lmap v $box {set v ${v}um}]]; erase psc; paint psd; paint m1" \
            "the only VBN tap's contacts removed"
    }
    lef-pin {
        # pin A of ut_inv_1 moved 0.48 um off its pad in a copy of the committed LEF
        set lef [file join $top build lef ushertaper.lef]
        set fh [open [file join $top lef ushertaper.lef]]; set t [read $fh]; close $fh
        if {![regexp {(MACRO ut_inv_1\n.*?PIN A\n.*?RECT )([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $t -> pre x0 y0 x1 y1]} {
            result 0 "no pin A of ut_inv_1 in the committed LEF"
        }
        set moved [format "%.3f %.3f %.3f %.3f" [expr {$x0 + 0.48}] $y0 [expr {$x1 + 0.48}] $y1]
        regsub {(MACRO ut_inv_1\n.*?PIN A\n.*?RECT )[-0-9.]+ [-0-9.]+ [-0-9.]+ [-0-9.]+} $t "\\1$moved" t
        set fh [open $work/moved.lef w]; puts -nonewline $fh $t; close $fh
        if {![check-same lef-control [file join $top lef ushertaper.lef] $lef]} { result 0 "control: committed LEF differs from regenerated" }
        set caught [expr {![check-same lef-moved $work/moved.lef $lef]}]
        result $caught [expr {$caught ? "LEF pin A moved off its shape caught" : "moved LEF pin NOT caught"}]
    }
    default { puts "FAIL damage $kind: unknown fault"; exit 1 }
}
