# row_sta.tcl -- a row of reports/sizing.md re-run on the worst edge and
# held against OpenSTA: macro NAME, built by `ushertaper macro --tmax`
# (the sizer's answer, with its Liberty at the row's corner), on the
# sizer's bench as a user's OpenSTA sees it (tests/sizer/sta_path.tcl: the
# kit's sg13g2_inv_1 and the macro's own Liberty, the bench's input edge,
# set_load C_L):
#   - the macro is the sizer's answer to the row (its stage list);
#   - OpenSTA's worst edge meets T;
#   - the guard covers OpenSTA's worst edge against the bench's.
# Usage: tclsh tests/sizer/row_sta.tcl NAME DIR C_L T CORNER WORKDIR [GUARD]
#   GUARD: a guard to judge the cover by instead of params/sizer_band.par's
#   (the planted fault: one just below the measured difference must fail).
# Ends with one PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::sizer
source [file join $top tests sizer sta_path.tcl]
set ::env(PDK) ihp-sg13g2
lassign $argv name dir load tspec corner work gover
proc ps {s} { format %.1f [expr {$s * 1e12}] }
proc fail {msg} { puts "FAIL sizer row $::name: $msg"; exit 1 }

set c_l [::ushertaper::units::parse_value $load F -strict]
set t [::ushertaper::units::parse_value $tspec s -strict]
set g [expr {$gover eq "" ? [::ushertaper::sizer::guard] : $gover}]
set fh [open $dir/$name.plan]; set plan [read $fh]; close $fh
set fl [lmap s [dict get $plan stages] {dict get $s fingers}]
if {[catch {::ushertaper::sizer::size $c_l $t -corner $corner} r]} { fail "the sizer: $r" }
set ch [dict get $r chosen]
if {[dict get $ch fingers] ne $fl} { fail "the macro's stages [join $fl /] are not the sizer's answer [join [dict get $ch fingers] /]" }
set tag [::ushertaper::char::corner_tag $corner]
set kitlib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$tag.lib
if {[catch {sta_path $name $dir/${name}_$tag.lib $kitlib $c_l $work} sta]} { fail $sta }
lassign $sta sr sf
set sw [expr {max($sr, $sf)}]
set cover [expr {($sw - [dict get $ch path]) / $t}]
set what "[join $fl /]: OpenSTA rise [ps $sr] / fall [ps $sf] ps, the bench [ps [dict get $ch path_rise]] / [ps [dict get $ch path_fall]] ps, T = [ps $t] ps at $corner"
set bad {}
if {$sw > $t} { lappend bad "OpenSTA's worst edge [ps $sw] ps is above T" }
if {$cover > $g} { lappend bad "OpenSTA's worst edge is [format %.2f [expr {100 * $cover}]] % of T above the bench's, more than the guard ([format %.2f [expr {100 * $g}]] %)" }
if {[llength $bad]} { fail "$what; [join $bad {; }]" }
puts "PASS sizer row $name: $what; OpenSTA's worst edge [format %+.3f [expr {100 * $cover}]] % of T against the bench's, within the [format %.3f [expr {100 * $g}]] % guard"
