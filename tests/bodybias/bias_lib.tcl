# bias_lib.tcl -- the default macros' tt Liberty at the two ends of the VBN
# range beside VBN = 0: OpenSTA reads all three without a warning, the delay
# at forward bias is below the VBN = 0 delay and the leakage at reverse bias
# below the VBN = 0 leakage.  Writes the report's section with the amounts.
# Usage: tclsh tests/bodybias/bias_lib.tcl OUT.md MACRODIR...
# Delay: the mean of cell_rise and cell_fall at the design point (the design
# input transition and the design load C_L); leakage:
# cell_leakage_power (VDD and VBN supplies).  One PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::macro
set argv [lassign $argv out]
set mdirs $argv

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# the value of a table group at the design point [ns]: the design input
# transition (ushertaper::macro design_slew) and the design load C_L that
# the library's header names, both points of every grid (the corners' 7x7
# and the body-bias 3x3)
proc at_design {text group} {
    if {![regexp {C_L = ([0-9.e+-]+) fF} $text -> cl_ff]} { error "no C_L in the header" }
    if {![regexp {lu_table_template \(\w+\) \{[^\}]*?index_1 \("([^"]*)"\);[^\}]*?index_2 \("([^"]*)"\);} $text -> i1 i2]} { error "no delay template" }
    set s [expr {$::ushertaper::macro::design_slew * 1e9}]
    set l [expr {$cl_ff * 1e-3}]
    set i [lsearch -exact [lmap v [split $i1 ,] { expr {abs([string trim $v] - $s) < 1e-4} }] 1]
    set j [lsearch -exact [lmap v [split $i2 ,] { expr {abs([string trim $v] - $l) < 1e-4 * $l + 1e-6} }] 1]
    if {$i < 0 || $j < 0} { error "the design point ($s ns, $l pF) is not on the grid" }
    set at [string first "$group (" $text]
    if {$at < 0} { error "no $group" }
    set body [string range $text $at [string first ");" $text $at]]
    set rows [lmap {- r} [regexp -all -inline {"([^"]*)"} $body] { split $r , }]
    return [string trim [lindex $rows $i $j]]
}
proc figures {lib} {
    set t [readf $lib]
    if {![regexp {cell_leakage_power : ([0-9.eE+-]+);} $t -> leak]} { error "no cell_leakage_power in $lib" }
    return [list [expr {([at_design $t cell_rise] + [at_design $t cell_fall]) / 2.0}] $leak]
}

lassign [::ushertaper::macro::bias_points] vfwd vrev
set fails {}
set libs {}
set md "\n## Liberty at body bias (tt)\n\n"
append md "Each default macro's tt Liberty at the two ends of the range beside VBN = 0 (written by `bin/ushertaper macro`\n"
append md "from ngspice on the same extraction, VBN held at the stated value). Delay: mean of cell_rise and cell_fall at the\n"
append md "design input transition and load; leakage: cell_leakage_power, VDD and VBN supplies. Checked by\n"
append md "tests/bodybias/bias_lib.tcl (OpenSTA reads the files; the forward delay and the reverse leakage are lower).\n\n"
append md "| macro | VBN \[V\] | Liberty | delay \[ps\] | vs VBN = 0 | leakage \[pW\] | vs VBN = 0 |\n|---|---|---|---|---|---|---|\n"
foreach d $mdirs {
    set name [file tail $d]
    set f0 $d/${name}_typ_1p20V_25C.lib
    lassign [figures $f0] d0 l0
    lappend libs $f0
    foreach v [list 0.0 $vfwd $vrev] {
        set f [expr {$v == 0 ? $f0 : "$d/${name}_typ_1p20V_25C_[::ushertaper::macro::bias_tag $v].lib"}]
        if {![file exists $f]} { lappend fails "$name: no Liberty at VBN = $v V"; continue }
        if {$v != 0} { lappend libs $f }
        lassign [figures $f] dl lk
        append md [format "| %s | %+.2f | %s | %.1f | %+.1f %% | %.1f | %+.1f %% |\n" $name $v [file tail $f] \
            [expr {$dl * 1e3}] [expr {100.0 * ($dl - $d0) / $d0}] $lk [expr {100.0 * ($lk - $l0) / $l0}]]
        if {$v == $vfwd && !($dl < $d0)} { lappend fails "$name: delay at VBN = +$v V ([expr {$dl * 1e3}] ps) is not below VBN = 0 ([expr {$d0 * 1e3}] ps)" }
        if {$v == $vrev && !($lk < $l0)} { lappend fails "$name: leakage at VBN = $v V ($lk pW) is not below VBN = 0 ($l0 pW)" }
    }
}
# OpenSTA reads every one of them without a warning
set log [file rootname $out].sta.log
if {[catch {exec sh $top/tests/sta/check.sh $log {*}$libs} sta]} { lappend fails "OpenSTA: [lindex [split $sta \n] end]" }
append md "\nForward bias buys a few per cent of delay at the cost of the source junctions' forward current (above);\n"
append md "reverse bias trades delay for leakage. OpenSTA: [lindex [split $sta \n] end]\n"
set fh [open $out.tmp w]; puts -nonewline $fh $md; close $fh
file rename -force $out.tmp $out
if {[llength $fails]} {
    puts [join $fails \n]
    puts "FAIL bias-liberty: [llength $fails] problems"
    exit 1
}
puts "PASS bias-liberty: [llength $mdirs] macros at VBN +$vfwd and $vrev V: delay lower at forward bias, leakage lower at reverse bias, [llength $libs] files read by OpenSTA"
