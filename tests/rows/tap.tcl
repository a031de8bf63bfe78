# tap.tcl -- planted fault of the OpenROAD-placed rows: one body-bias tap
# removed from the routed block's GDS; the latch-up check (LU.a/LU.b on
# every portion of every diffusion, scripts/latchup.rb) must fail on it.
# The undamaged block must pass first.
# Usage: tclsh tests/rows/tap.tcl FINAL.gds WORKDIR
set top [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv gds work
set work [file normalize $work]
file delete -force $work; file mkdir $work
set kind rows-tap
source [file join $top tests verdict.tcl]
if {![run_klayout_check scripts/latchup.rb gds=$gds top=ut_rows]} { result 0 "control: the block fails the latch-up check; the fault test proves nothing" }
puts "  [exec klayout -b -r $top/tests/rows/drop_tap.rb -rd in=$gds -rd top=ut_rows -rd out=$work/dmg.gds]"
set caught [expr {![run_klayout_check scripts/latchup.rb gds=$work/dmg.gds top=ut_rows]}]
result $caught [expr {$caught ? "a tap removed from the placed rows caught by the latch-up check" : "a missing tap NOT caught"}]
