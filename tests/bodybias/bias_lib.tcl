# bias_lib.tcl -- the default macros' tt Liberty at the two ends of the VBN
# range beside VBN = 0: OpenSTA reads all three without a warning, the delay
# at forward bias is below the VBN = 0 delay and the leakage at reverse bias
# below the VBN = 0 leakage.  Writes the report's section with the amounts.
# Usage: tclsh tests/bodybias/bias_lib.tcl OUT.md MACRODIR...
# Delay: the mean of cell_rise and cell_fall at the table's middle point (the
# design input transition and the design load C_L); leakage:
# cell_leakage_power (VDD and VBN supplies).  One PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::macro
set argv [lassign $argv out]
set mdirs $argv

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# middle value of a 3x3 (or larger) table group [ns]
proc mid {text group} {
    set at [string first "$group (" $text]
    if {$at < 0} { error "no $group" }
    set body [string range $text $at [string first ");" $text $at]]
    set rows [lmap {- r} [regexp -all -inline {"([^"]*)"} $body] { split $r , }]
    set i [expr {[llength $rows] / 2}]
    return [string trim [lindex $rows $i [expr {[llength [lindex $rows $i]] / 2}]]]
}
proc figures {lib} {
    set t [readf $lib]
    if {![regexp {cell_leakage_power : ([0-9.eE+-]+);} $t -> leak]} { error "no cell_leakage_power in $lib" }
    return [list [expr {([mid $t cell_rise] + [mid $t cell_fall]) / 2.0}] $leak]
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
