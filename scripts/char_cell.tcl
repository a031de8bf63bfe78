# char_cell.tcl -- characterise one slice at one corner on its Magic R+C
# extraction (bench array with taps and end caps).
# Usage: tclsh scripts/char_cell.tcl CELL CORNER MAGDIR LEFDIR WORKDIR OUT
# OUT is a Tcl dict file: cell, corner, kind (inverter|nologic), and for
# inverters the NLDM grid {slew load cell_rise cell_fall rise_tr fall_tr} [s, F].
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::char
lassign $argv cell corner magdir lefdir work out
file mkdir $work
set kind [expr {[string match ut_inv_* $cell] ? "inverter" : "nologic"}]
set d [dict create cell $cell corner $corner kind $kind]
if {$kind eq "inverter"} {
    puts "char $cell $corner: extracting"
    set sp [::ushertaper::char::extract $cell $work [file normalize $magdir] [file normalize $lefdir]]
    puts "char $cell $corner: [llength $::ushertaper::char::slews]x[llength $::ushertaper::char::loads] transient points"
    dict set d slews $::ushertaper::char::slews
    dict set d loads $::ushertaper::char::loads
    dict set d timing [::ushertaper::char::timing $sp $work $corner]
}
set fh [open $out.tmp w]
dict for {k v} $d { puts $fh [list $k $v] }
close $fh
file rename -force $out.tmp $out
puts "char $cell $corner: done"
