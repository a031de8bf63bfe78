# lib_limits.tcl -- a sized macro does not break its own views at its load:
# in its Liberty (one corner), Y's max_capacitance covers C_L, and Y's
# transition at C_L (every input transition of the table, the load
# interpolated as OpenSTA does) stays within max_transition (pin A's, else
# the library's default_max_transition).
# Usage: tclsh tests/sizer/lib_limits.tcl LIB CELL C_L
# Ends with one PASS/FAIL line naming the limit that is broken.
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::views
package require ushertaper::units
lassign $argv lib cell load
proc fail {msg} { puts "FAIL limits $::cell: $msg"; exit 1 }
if {[catch {::ushertaper::units::parse_value $load F -strict} c_l]} { fail "C_L: $c_l" }
if {[catch {open $lib} fh]} { fail "no Liberty $lib" }
set t [read $fh]; close $fh
set at [string first "cell ($cell)" $t]
if {$at < 0} { fail "no cell $cell in $lib" }
set body [string range $t $at end]
if {![regexp {pin \(Y\) \{[^\}]*?max_capacitance : ([0-9.eE+-]+);} $body -> maxc]} { fail "no max_capacitance on Y" }
set maxc [expr {$maxc * 1e-12}]
if {![regexp {pin \(A\) \{[^\}]*?max_transition : ([0-9.eE+-]+);} $body -> maxt] &&
    ![regexp {default_max_transition : ([0-9.eE+-]+);} $t -> maxt]} { fail "no max_transition" }
set maxt [expr {$maxt * 1e-9}]
# the transition tables of Y, on the template's axes
set worst 0.0
foreach g {rise_transition fall_transition} {
    if {![regexp [format {%s \((\w+)\) \{\s*values \(([^;]*)\);} $g] $body -> tmpl vals]} { fail "no $g table" }
    if {![regexp [format {lu_table_template \(%s\) \{[^\}]*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);} $tmpl] $t -> i1 i2]} { fail "no template $tmpl" }
    set i1 [lmap v [split $i1 ,] { expr {[string trim $v] * 1e-9} }]
    set i2 [lmap v [split $i2 ,] { expr {[string trim $v] * 1e-12} }]
    set rows [lmap {- r} [regexp -all -inline {"([^"]*)"} $vals] { lmap v [split $r ,] { expr {[string trim $v] * 1e-9} } }]
    foreach s $i1 { set worst [expr {max($worst, [::ushertaper::views::lookup $i1 $i2 $rows $s $c_l])}] }
}
set f [::ushertaper::units::format_value $c_l F]
set bad {}
if {$maxc < $c_l} { lappend bad "max_capacitance [::ushertaper::units::format_value $maxc F] is below C_L = $f" }
if {$worst > $maxt} { lappend bad "max_transition: Y's transition at C_L reaches [::ushertaper::units::format_value $worst s], above [::ushertaper::units::format_value $maxt s]" }
if {[llength $bad]} { fail [join $bad "; "] }
puts "PASS limits $cell: max_capacitance [::ushertaper::units::format_value $maxc F] covers C_L = $f; Y's transition at C_L at most [::ushertaper::units::format_value $worst s] (max_transition [::ushertaper::units::format_value $maxt s])"
