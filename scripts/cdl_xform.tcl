# cdl_xform.tcl -- derive the X-form netlist that netgen reads from the
# hand-written M-form CDL: "MN0 d g s b model p=.." becomes "XMN0 d g s b model p=..".
# Usage: tclsh scripts/cdl_xform.tcl IN.cdl OUT.spice
lassign $argv in out
set fh [open $in]; set text [read $fh]; close $fh
set lines {}
foreach line [split $text \n] {
    if {[regexp {^[Mm]\S*\s} $line]} { set line "X$line" }
    lappend lines $line
}
set fh [open $out.tmp w]; puts -nonewline $fh [join $lines \n]; close $fh
file rename -force $out.tmp $out
