# sdc.tcl -- the spine block's constraints against what the README states
# (section "Large load nets", its table "The spine block"): the SDC's clock
# period, input transition, output delay and load; no derate and no limit
# of the SDC's own (the limits are the Liberty files'); the spec T, its
# corner and the lumped guess of mk/spine.mk; the corner-to-RC pairs (every
# corner timed on the one SPEF, OpenRCX's only corner of the platform's
# rules).  Usage: tclsh tests/spine/sdc.tcl README SDC SPINE_MK.
# One PASS/FAIL line.
lassign $argv readme sdc mk
foreach v {readme sdc mk} { set fh [open [set $v]]; set txt($v) [read $fh]; close $fh }
set bad {}
# the README's table: | item | value |
set at [string first "The spine block" $txt(readme)]
if {$at < 0} { puts "FAIL spine-sdc: no table \"The spine block\" in $readme"; exit 1 }
set stated [dict create]
foreach {- k v} [regexp -all -inline -line {^\| ([A-Za-z](?:[^|]*[^ |])?) \| ([^|]*[^ |]) \|$} [string range $txt(readme) $at end]] {
    if {[dict exists $stated $k]} break
    dict set stated $k $v
}
proc stated {k} {
    if {![dict exists $::stated $k]} { lappend ::bad "the README's table states no \"$k\""; return "" }
    return [dict get $::stated $k]
}
proc same {what got want} {
    if {$got ne $want} { lappend ::bad "$what: $got, the README states $want" } else { puts "  $what: $got" }
}
# the SDC
regexp {create_clock[^\n]*-period\s+([0-9.]+)} $txt(sdc) -> period
regexp {set_input_transition\s+(\S+)} $txt(sdc) -> itr
regexp {set_output_delay\s+(\S+)} $txt(sdc) -> odel
regexp {set_load\s+(\S+)} $txt(sdc) -> load
foreach v {period itr odel load} { if {![info exists $v]} { set $v "(none)" } }
same "clock period" "$period ns" [stated "clock period"]
same "input transition" "$itr ns" [stated "input transition"]
same "output delay" "$odel ns" [stated "output delay"]
same "output load" "$load pF" [stated "output load"]
set derates [regexp -all -inline -line {^\s*set_timing_derate.*$} $txt(sdc)]
same "derate" [expr {[llength $derates] ? [join $derates ";"] : "none"}] [stated "derate"]
set limits [regexp -all -inline -line {^\s*set_max_(transition|capacitance|fanout).*$} $txt(sdc)]
same "limits" [expr {[llength $limits] ? "in the SDC" : "the Liberty files'"}] [stated "limits"]
# the spec
foreach {var k} {SPINE_T T SPINE_CORNER "sizing corner" SPINE_CL "lumped guess"} {
    if {![regexp -line "^$var := (\\S+)" $txt(mk) -> v]} { lappend bad "no $var in $mk"; continue }
    same $k $v [stated $k]
}
# corner to RC: every corner on the one SPEF; the platform's rules hold one corner
regexp -line {^SPINE_CORNERS := (.*)$} $txt(mk) -> corners
set pairs [join [lmap c $corners { string cat "$c: 6_final.spef" }] ", "]
same "corner to RC" $pairs [stated "corner to RC"]
set rules $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
set fh [open $rules]; set r [read $fh]; close $fh
if {![regexp -line {^DensityRate\s+(\d+)} $r -> nmodels] || $nmodels != 1} {
    lappend bad "the platform's RCX rules hold [expr {[info exists nmodels] ? $nmodels : "no"}] corners, not the one the README states"
} else { puts "  RCX rules: one corner (DensityRate 1)" }
if {[llength $bad]} { puts [join $bad \n]; puts "FAIL spine-sdc: [llength $bad] differences from the README"; exit 1 }
puts "PASS spine-sdc: the spine block's SDC, spec and corner-to-RC pairs are the README's ([dict size $stated] rows)"
