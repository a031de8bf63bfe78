# lef_merge.tcl -- one library LEF from Magic's per-cell LEF abstracts.
# Usage: tclsh scripts/lef_merge.tcl OUT.lef CELL.lef...
# Keeps the header of the first file once, every MACRO ... END <name> block
# in the order given, and one END LIBRARY; each made as the kit writes its
# own (::ushertaper::lef::finish).
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require ushertaper::lef
set out [lindex $argv 0]
set header ""
set body ""
foreach f [lrange $argv 1 end] {
    set fh [open $f]; set t [::ushertaper::lef::finish [read $fh]]; close $fh
    if {![regexp {^(.*?)(MACRO \S+.*END \S+\n)END LIBRARY} $t -> head macro]} {
        puts stderr "lef_merge: error: no MACRO block in $f"; exit 1
    }
    if {$header eq ""} { set header $head }
    append body $macro "\n"
}
set fh [open $out.tmp w]
puts -nonewline $fh "# ushertaper leaf slices, SG13G2: LEF abstracts written by Magic (make lef).\n$header\n$body"
puts $fh "END LIBRARY"
close $fh
file rename -force $out.tmp $out
