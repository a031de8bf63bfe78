# char_cell.tcl -- characterise one slice at one corner on its Magic R+C
# extraction (bench array with taps and end caps).
# Usage: tclsh scripts/char_cell.tcl CELL CORNER MAGDIR LEFDIR WORKDIR OUT
# OUT is a Tcl dict file: cell, corner, kind (inverter|tie|nologic); dc, the
# operating points (output voltages, supply currents); for inverters the
# NLDM grid (see ushertaper::char::timing) [s, F, J].
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::char
lassign $argv cell corner magdir lefdir work out
file mkdir $work
switch -glob -- $cell {
    ut_inv_* - ut_in { set kind inverter }
    ut_tie           { set kind tie }
    default          { set kind nologic }
}
set d [dict create cell $cell corner $corner kind $kind]
puts "char $cell $corner: extracting"
set sp [::ushertaper::char::extract $cell $work [file normalize $magdir] [file normalize $lefdir]]
switch -- $kind {
    inverter {
        puts "char $cell $corner: [llength $::ushertaper::char::slews]x[llength $::ushertaper::char::loads] transient points"
        dict set d slews $::ushertaper::char::slews
        dict set d loads $::ushertaper::char::loads
        set size [expr {$cell eq "ut_in" ? 0.5 : [string range $cell 7 end]}]
        dict set d timing [::ushertaper::char::timing $sp $work $corner $size]
        # DC: output levels and leakage with A low and A high
        foreach a {0 1} {
            set r [::ushertaper::char::op $sp $work $corner [dict create A $a] {Y}]
            dict set d dc A=$a $r
        }
    }
    tie {
        dict set d dc none [::ushertaper::char::op $sp $work $corner {} {HI LO}]
    }
    nologic {
        dict set d dc none [::ushertaper::char::op $sp $work $corner {} {}]
    }
}
set fh [open $out.tmp w]
dict for {k v} $d { puts $fh [list $k $v] }
close $fh
file rename -force $out.tmp $out
puts "char $cell $corner: done"
