# report.tcl -- pieces shared by the block reports (reports/demo.md,
# reports/rows.md): a file's text, the table of check results, the flow's
# own run time.
package provide ushertaper::report 1.0

namespace eval ::ushertaper::report {
    namespace export readf
}

# The text of file F, or "" when it is missing.
proc ::ushertaper::report::readf {f} {
    if {![file exists $f]} { return "" }
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

# Markdown table of the checks: each result file's last line (its verdict)
# and its seconds (RESULT.sec, scripts/timed.sh).
proc ::ushertaper::report::results_table {results} {
    set md "| check | result |\n|---|---|\n"
    foreach r $results {
        set last [lindex [split [string trim [readf $r]] \n] end]
        set sec [string trim [readf $r.sec]]
        append md "| [file rootname [file tail $r]] | [string map {| /} $last] ([expr {$sec eq "" ? "?" : $sec}] s) |\n"
    }
    return $md
}

# A sentence with OpenROAD-flow-scripts' own total ("Total <s> <MB>", its
# last such line in the flow's log), or "" when the log has none.
proc ::ushertaper::report::flow_total {flowlog} {
    set tot [regexp -all -inline -line {^Total\s+(\d+)\s+(\d+)\s*$} $flowlog]
    if {![llength $tot]} { return "" }
    lassign [lrange $tot end-1 end] secs mem
    return "\nFlow run time (ORFS's own total): $secs s, peak memory $mem MB.\n"
}

# Write TEXT to OUT through OUT.tmp (no half-written report stands).
proc ::ushertaper::report::write {out text} {
    set fh [open $out.tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $out.tmp $out
}
