# lib_check.tcl -- the Liberty rules a block flow relies on, per file.
# Usage: tclsh tests/lib/lib_check.tcl LABEL FILE.lib...
# The corner comes from the file name (the kit's tags, tcl/char.tcl):
#   nom_voltage, nom_temperature, the operating conditions and
#   voltage_map (VDD) are that corner's
#   every delay/power template is 7x7, its transition axis reaches the
#   kit's default_max_transition (2.5074 ns) and its load axis spans 0.1x
#   to 4x the cell's design load (a slice: design_load_per_finger a finger;
#   a macro: the C_L its header names)
#   every table has as many rows and values as its template's indices
#   every input pin a max_transition, every timed output a max_capacitance,
#   an inverting cell a leakage_power per input state
# One line per finding, then one PASS/FAIL line.  Units as written: ns, pF.
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::char
lassign $argv label
set kit_max_tran 2.5074
set bad 0; set ncell 0
proc finding {msg} { global bad; incr bad; puts "  $msg" }
proc nums {s} { lmap v [split $s ,] { string trim $v } }
foreach f [lrange $argv 1 end] {
    set fn [file tail $f]
    set corner ""
    foreach c [::ushertaper::char::corner_names] {
        if {[string match "*_[::ushertaper::char::corner_tag $c]*" $fn]} { set corner $c; break }
    }
    if {$corner eq ""} { finding "$fn: no corner tag in the file name"; continue }
    set cd [::ushertaper::char::corner $corner]
    set fh [open $f]; set t [read $fh]; close $fh
    foreach {key want} [list nom_voltage [dict get $cd vdd] nom_temperature [dict get $cd temp]] {
        if {![regexp "\\m$key : (\[-0-9.\]+);" $t -> v] || abs($v - $want) > 1e-6} {
            finding "$fn: $key [expr {[info exists v] ? $v : "missing"}], corner $corner has $want"
        }
    }
    if {![regexp {operating_conditions \([^)]*\) \{\s*process : [0-9.]+;\s*voltage : ([-0-9.]+);\s*temperature : ([-0-9.]+);} $t -> ov ot] \
            || abs($ov - [dict get $cd vdd]) > 1e-6 || abs($ot - [dict get $cd temp]) > 1e-6} {
        finding "$fn: operating conditions not the corner's ([dict get $cd vdd] V, [dict get $cd temp] C)"
    }
    if {![regexp {voltage_map \(VDD, ([0-9.]+)\);} $t -> vm] || abs($vm - [dict get $cd vdd]) > 1e-6} {
        finding "$fn: voltage_map VDD not [dict get $cd vdd]"
    }
    # templates: name -> {index_1 index_2}
    set tpl [dict create]
    foreach {- kind name i1 i2} [regexp -all -inline {(lu_table_template|power_lut_template) \((\w+)\) \{[^\}]*?index_1 \("([^"]*)"\);[^\}]*?index_2 \("([^"]*)"\);} $t] {
        dict set tpl $name [list [nums $i1] [nums $i2]]
        if {[llength [nums $i1]] != 7 || [llength [nums $i2]] != 7} { finding "$fn: template $name is [llength [nums $i1]]x[llength [nums $i2]], not 7x7" }
        if {[lindex [nums $i1] end] < $kit_max_tran - 1e-6} { finding "$fn: template $name's transitions end at [lindex [nums $i1] end] ns, below $kit_max_tran" }
    }
    if {![dict size $tpl]} { finding "$fn: no table template"; continue }
    set macro_cl ""
    regexp {C_L = ([0-9.e+-]+) fF} $t -> macro_cl
    foreach body [lrange [split [string map [list "\n  cell (" \x01] $t] \x01] 1 end] {
        if {![regexp {^(\w+)\)} $body -> cell]} continue
        incr ncell
        if {![string match *timing* $body]} continue
        # the design load [pF]
        if {$macro_cl ne ""} {
            set dl [expr {$macro_cl * 1e-3}]
        } else {
            set n [expr {[regexp {^ut_inv_(\d+)$} $cell -> k] ? $k : 1}]
            set dl [expr {$n * $::ushertaper::char::design_load_per_finger * 1e12}]
        }
        foreach {- group tname rows} [regexp -all -inline {(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \((\w+)\) \{\s*values \(([^;]*)\);} $body] {
            if {![dict exists $tpl $tname]} { finding "$fn/$cell: $group uses unknown template $tname"; continue }
            lassign [dict get $tpl $tname] i1 i2
            set rl [regexp -all -inline {"[^"]*"} $rows]
            if {[llength $rl] != [llength $i1]} { finding "$fn/$cell: $group has [llength $rl] rows, its template [llength $i1]" }
            foreach r $rl {
                if {[llength [nums [string trim $r \"]]] != [llength $i2]} { finding "$fn/$cell: $group has a row of [llength [nums [string trim $r \"]]] values, its template [llength $i2]"; break }
            }
            if {[lindex $i2 0] > 0.1 * $dl * 1.0001 || [lindex $i2 end] < 4.0 * $dl * 0.9999} {
                finding "$fn/$cell: $group loads [lindex $i2 0]..[lindex $i2 end] pF do not span 0.1x..4x its design load $dl pF"
            }
        }
        if {![regexp {pin \(A\) \{[^\}]*max_transition : [0-9.]+;} $body]} { finding "$fn/$cell: input A without max_transition" }
        if {![regexp {pin \(Y\) \{[^\}]*max_capacitance : [0-9.]+;} $body]} { finding "$fn/$cell: output Y without max_capacitance" }
        if {[string match *negative_unate* $body] || [string match *positive_unate* $body]} {
            if {[llength [regexp -all -inline {leakage_power \(\) \{ when} $body]] < 2} { finding "$fn/$cell: no leakage_power per input state" }
        }
    }
}
if {$ncell == 0} { puts "FAIL lib $label: no cell read"; exit 1 }
if {$bad} { puts "FAIL lib $label: $bad findings"; exit 1 }
puts "PASS lib $label: [llength [lrange $argv 1 end]] files, $ncell cells: corner, 7x7 to 2.5074 ns, 0.1x..4x the design load, pin limits, leakage per state"
