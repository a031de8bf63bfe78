# write_verilog.tcl -- the library's Verilog models from the tt characterisation.
# Usage: tclsh scripts/write_verilog.tcl OUT.v CHAR...
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::views
set out [lindex $argv 0]
set v "// ushertaper leaf slices, SG13G2: Verilog models.  Written by make verilog from\n"
append v "// the slices' own ngspice characterisation on their Magic R+C extraction.\n"
append v "// Power pins under USE_POWER_PINS; VBN is the NMOS p-well bias.\n`timescale 1ns/1ps\n\n"
foreach f [lrange $argv 1 end] {
    append v [::ushertaper::views::verilog_module [::ushertaper::views::read_char $f]] \n
}
set fh [open $out.tmp w]; puts -nonewline $fh $v; close $fh
file rename -force $out.tmp $out
