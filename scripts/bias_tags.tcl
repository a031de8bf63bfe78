# bias_tags.tcl -- print the file-name tags of the body-bias points of
# params/vbn_range.par (for the Makefile's list of committed macro views).
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::macro
puts [lmap v [::ushertaper::macro::bias_points] {::ushertaper::macro::bias_tag $v}]
