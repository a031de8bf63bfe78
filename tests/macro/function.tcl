# function.tcl -- a tiled macro's function after extraction against its
# Verilog model, at every corner characterised.
# Usage: tclsh tests/macro/function.tcl MODEL.v CHAR...
#   MODEL.v: the macro's Verilog (buf or not, and the specify sense);
#   CHAR:    NAME.<corner>.char from ushertaper macro (ngspice on the Magic
#            R+C extraction: Y for A low and high, and the timing measured
#            with the sense of the extracted stage count).
# Ends with one PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::char
lassign $argv vfile
set chars [lrange $argv 1 end]
set fh [open $vfile]; set v [read $fh]; close $fh
if {![regexp {module (\S+) } $v -> mod]} { puts "FAIL function: no module in $vfile"; exit 1 }
set prim [regexp -inline {\m(buf|not) \(Y, A\)} $v]
set arc [regexp -inline {\(A ([+-])=> Y\)} $v]
if {![llength $prim] || ![llength $arc]} { puts "FAIL function $mod: no buf/not or no specify arc in $vfile"; exit 1 }
set inverting [expr {[lindex $prim 1] eq "not"}]
set bad {}
if {$inverting != ([lindex $arc 1] eq "-")} { lappend bad "the specify sense contradicts the primitive" }
set figs {}
foreach f $chars {
    set fh [open $f]; set d [read $fh]; close $fh
    set corner [dict get $d corner]
    set vdd [dict get [::ushertaper::char::corner $corner] vdd]
    foreach a {0 1} {
        set y [dict get $d dc A=$a v(Y)]
        set want [expr {($a ^ $inverting) ? $vdd : 0.0}]
        if {abs($y - $want) > 0.1 * $vdd} { lappend bad "$corner: A=$a gives Y=[format %.3f $y] V, the model says [format %.2f $want] V" }
        lappend figs "$corner A=$a Y=[format %.3f $y]"
        # a macro that holds a tie: HI high and LO low whatever A is
        if {[dict exists $d dc A=$a v(HI)]} {
            foreach {pin want} [list HI $vdd LO 0.0] {
                set lv [dict get $d dc A=$a v($pin)]
                if {abs($lv - $want) > 0.1 * $vdd} { lappend bad "$corner: $pin = [format %.3f $lv] V, the model says [format %.2f $want] V" }
            }
            if {![regexp {assign HI = 1'b1;} $::v] || ![regexp {assign LO = 1'b0;} $::v]} { lappend bad "the model has no HI/LO" }
        }
    }
    set sense [dict get $d sense]
    if {($sense eq "negative") != $inverting} { lappend bad "$corner: the extracted macro is [expr {$sense eq "negative" ? "inverting" : "non-inverting"}], the model [expr {$inverting ? "inverting" : "non-inverting"}]" }
    foreach p [dict get $d timing] {
        if {[lindex $p 2] <= 0 || [lindex $p 3] <= 0} { lappend bad "$corner: a delay is not positive ($p)" }
    }
}
if {![llength $chars]} { lappend bad "no characterisation given" }
puts [join $figs \n]
if {[llength $bad]} {
    puts [join $bad \n]
    puts "FAIL function $mod: [llength $bad] disagreements with the Verilog model"
    exit 1
}
puts "PASS function $mod: [lindex $prim 1] at [llength $chars] corners, DC levels and timing sense agree"
