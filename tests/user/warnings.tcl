# warnings.tcl -- the user's block: no tool of the flow warned about our
# views.  Reads every log of the ORFS run (DIR/logs/.../*.log); a line that
# warns (WARNING, Warning) and names the macro, its files, or comes from
# reading a LEF (LEFPARS, ODB-02xx) or a Liberty file (liberty, .lib) is a
# finding.  Usage: tclsh tests/user/warnings.tcl DIR MACRO.  One PASS/FAIL line.
lassign $argv dir macro
set logs [glob -nocomplain -directory $dir/logs/ihp-sg13g2 */base/*.log]
if {![llength $logs]} { puts "FAIL warnings: no flow logs under $dir/logs"; exit 1 }
set bad 0; set all 0
foreach f [lsort $logs] {
    set fh [open $f]; set t [read $fh]; close $fh
    foreach line [split $t \n] {
        if {![regexp {WARNING|Warning} $line]} continue
        incr all
        if {[string match "*$macro*" $line] || [regexp {(?i)ushertaper|LEFPARS|ODB-02\d\d|liberty|\.lib\M} $line]} {
            puts "  [file tail $f]: $line"
            incr bad
        }
    }
}
if {$bad} { puts "FAIL warnings: $bad warnings about our LEF/Liberty in [llength $logs] logs"; exit 1 }
puts "PASS warnings: [llength $logs] flow logs, none of their $all warnings about $macro's LEF or Liberty"
