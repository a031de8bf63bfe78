# damage.tcl -- planted faults of the OpenROAD-placed rows (tests/cases/ut_rows);
# the undamaged block must pass the same check first.
#   rows-tap     a body-bias tap (or, where every single one is redundant, a
#                row's taps) removed from the routed block's GDS (drop_tap.rb):
#                the latch-up check (LU.a/LU.b on every portion of every
#                diffusion, scripts/latchup.rb) must fail
#   rows-nbulay  every nBuLay removed from the flat GDS: the NMOS bulk falls to
#                the substrate, which the kit's cells tie to VSS, so the block's
#                KLayout LVS must fail
# Usage: tclsh tests/rows/damage.tcl KIND ROWSDIR FINAL.gds WORKDIR
set top [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv kind rows gds work
set rows [file normalize $rows]; set work [file normalize $work]
file delete -force $work; file mkdir $work
set ::env(PDK) ihp-sg13g2
source [file join $top tests verdict.tcl]
switch -- $kind {
    rows-tap {
        if {![run_klayout_check scripts/latchup.rb gds=$gds top=ut_rows]} { result 0 "control: the block fails the latch-up check; the fault test proves nothing" }
        puts "  [exec klayout -b -r $top/tests/rows/drop_tap.rb -rd in=$gds -rd top=ut_rows -rd out=$work/dmg.gds]"
        set caught [expr {![run_klayout_check scripts/latchup.rb gds=$work/dmg.gds top=ut_rows]}]
        result $caught [expr {$caught ? "taps removed from the placed rows caught by the latch-up check" : "missing taps NOT caught"}]
    }
    rows-nbulay {
        if {![run_check scripts/check.tcl lvs-klayout $rows/lvs_flat.gds $rows/lvs.cdl ut_rows $work/ctl]} { result 0 "control: the block fails LVS; the fault test proves nothing" }
        exec klayout -b -r $top/scripts/damage.rb -rd in=$rows/lvs_flat.gds -rd out=$work/dmg.gds -rd op=drop:32/0
        set caught [expr {![run_check scripts/check.tcl lvs-klayout $work/dmg.gds $rows/lvs.cdl ut_rows $work/dmg]}]
        result $caught [expr {$caught ? "nBuLay removed from the placed rows caught by the block's LVS" : "missing nBuLay NOT caught"}]
    }
    default { puts "FAIL damage $kind: no such planted fault"; exit 1 }
}
