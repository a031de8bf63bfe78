# block.tcl -- OpenSTA on a routed ORFS block at one corner, shared by the
# blocks' timing checks (tests/demo, tests/rows): SCRIPT (an sta script
# reading UT_LIBS, UT_NETLIST, UT_SPEF, UT_SDC) on the flow's 6_final
# netlist, SPEF and SDC in RES with the Liberty files LIBS; the output goes
# to LOGDIR/sta_CORNER.log.  Returns {output problem}: problem is "" or the
# first line that reports an error (or, with -strict, a warning too).
proc sta_block {script res logdir corner libs {strict ""}} {
    set ::env(UT_LIBS) $libs
    set ::env(UT_NETLIST) $res/6_final.v
    set ::env(UT_SPEF) $res/6_final.spef
    set ::env(UT_SDC) $res/6_final.sdc
    catch {exec sta -no_init -no_splash -exit $script} out
    file mkdir $logdir
    set fh [open $logdir/sta_$corner.log w]; puts $fh $out; close $fh
    set re [expr {$strict eq "-strict" ? {^(Error|\[ERROR|Warning).*$} : {^(Error|\[ERROR).*$}}]
    set problem [expr {[regexp -line $re $out e] ? "$corner: $e" : ""}]
    return [list $out $problem]
}
