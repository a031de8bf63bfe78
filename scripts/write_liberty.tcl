# write_liberty.tcl -- the library's Liberty file for one corner.
# Usage: tclsh scripts/write_liberty.tcl CORNER OUT.lib CHAR...
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::views
package require ushertaper::char
package require ushertaper::template
lassign $argv corner out
set c [::ushertaper::char::corner $corner]
set chars [lmap f [lrange $argv 2 end] {::ushertaper::views::read_char $f}]
set areas [dict create]
foreach ch $chars {
    set cell [dict get $ch cell]
    dict set areas $cell [expr {[::ushertaper::template::slice_width $cell] * [::ushertaper::template::get height]}]
}
set name [file rootname [file tail $out]]
set fh [open $out.tmp w]
puts -nonewline $fh [::ushertaper::views::liberty $name $corner $c $chars $areas]
close $fh
file rename -force $out.tmp $out
