# summary.tcl -- the test summary: one line per check (what, result), read
# from the result files; a missing or unreadable result counts as failed.
# Usage: tclsh scripts/summary.tcl MODEL_LOG RESULT...
# Ends with "N passed, N failed" and exits non-zero when anything failed.
set pass 0
set fail 0
set model [lindex $argv 0]
set lines {}
if {[file exists $model] && ![catch {exec grep -E {Total[[:space:]]+[0-9]+} $model} sum]
        && [regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $sum -> t p s f]
        && $t > 0 && $f == 0 && $s == 0} {
    lappend lines "PASS model tcltest: $t tests"; incr pass
} else {
    lappend lines "FAIL model tcltest: see $model"; incr fail
}
foreach r [lrange $argv 1 end] {
    set what [file join [file tail [file dirname $r]] [file rootname [file tail $r]]]
    set last ""
    if {[file exists $r]} {
        set fh [open $r]; set t [string trim [read $fh]]; close $fh
        set last [lindex [split $t \n] end]
    }
    if {[string match PASS* $last]} { incr pass } else { incr fail; if {$last eq ""} { set last "FAIL $what: no result" } }
    lappend lines $last
}
puts [join $lines \n]
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
