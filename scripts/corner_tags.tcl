# corner_tags.tcl -- print "corner:tag" for every corner of
# ushertaper::char (tt:typ_1p20V_25C ...), for the Makefile's file names.
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::char
puts [lmap c [::ushertaper::char::corner_names] {string cat $c : [::ushertaper::char::corner_tag $c]}]
