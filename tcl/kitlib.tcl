# kitlib.tcl -- the kit's own Liberty (sg13g2_stdcell_<corner>.lib), read
# for what OpenSTA would compute: a kit cell's area, its pin A capacitance
# and its delay and transition tables at a corner.
#
# Units: s, F inside (the files' ns and pF converted); areas um^2.

package provide ushertaper::kitlib 1.0
package require ushertaper::char
package require ushertaper::views

namespace eval ::ushertaper::kitlib {
    namespace export *
}

# The text of the kit's Liberty at CORNER (read once).
proc ::ushertaper::kitlib::text {{corner tt}} {
    variable texts
    if {![info exists texts($corner)]} {
        set f $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_[::ushertaper::char::corner_tag $corner].lib
        set fh [open $f]; set texts($corner) [read $fh]; close $fh
    }
    return $texts($corner)
}

# The group of CELL in the text at CORNER.
proc ::ushertaper::kitlib::body {cell corner} {
    set t [text $corner]
    set at [string first "cell ($cell)" $t]
    if {$at < 0} { return -code error "no cell $cell in the kit's Liberty at $corner" }
    set end [string first "\n  cell (" $t [expr {$at + 1}]]
    return [string range $t $at [expr {$end < 0 ? "end" : $end}]]
}

proc ::ushertaper::kitlib::area {cell} {
    if {![regexp {area : ([0-9.]+);} [body $cell tt] -> a]} { return -code error "no area of $cell in the kit's Liberty" }
    return $a
}

# The A pin capacitance of a kit cell [F].
proc ::ushertaper::kitlib::cin {cell {corner tt}} { return [pin_cap $cell A $corner] }

# The input capacitance of PIN of a kit cell at CORNER, as OpenSTA takes it
# (the pin's capacitance) [F].
proc ::ushertaper::kitlib::pin_cap {cell pin {corner tt}} {
    if {![regexp "pin \\($pin\\) \\{\[^\\}\]*?\\scapacitance : (\[0-9.eE+-\]+);" [body $cell $corner] -> c]} {
        return -code error "no pin $pin capacitance of $cell in the kit's Liberty at $corner"
    }
    return [expr {$c * 1e-12}]
}

# The table GROUP (cell_rise, cell_fall, rise_transition, fall_transition)
# of CELL's arc to its output at CORNER: {slews loads rows} [s, F, s].
proc ::ushertaper::kitlib::table {cell group corner} {
    variable tables
    if {![info exists tables($cell,$group,$corner)]} {
        set b [body $cell $corner]
        set g0 [string first "$group (" $b]
        if {$g0 < 0} { return -code error "no $group of $cell in the kit's Liberty at $corner" }
        set g1 [string first ");" $b [string first "values" $b $g0]]
        set grp [string range $b $g0 $g1]
        regexp {index_1 \("([^"]*)"\)} $grp -> i1
        regexp {index_2 \("([^"]*)"\)} $grp -> i2
        set rows [lmap {- r} [regexp -all -inline {"([^"]*)"} [string range $grp [string first values $grp] end]] {
            lmap v [split $r ,] { expr {[string trim $v] * 1e-9} } }]
        set tables($cell,$group,$corner) [list [lmap v [split $i1 ,] {expr {[string trim $v] * 1e-9}}] \
                                               [lmap v [split $i2 ,] {expr {[string trim $v] * 1e-12}}] $rows]
    }
    return $tables($cell,$group,$corner)
}

# OpenSTA's look-up: bilinear, linear beyond the table's edges [s].
proc ::ushertaper::kitlib::lookup {cell group corner slew load} {
    lassign [table $cell $group $corner] i1 i2 rows
    return [::ushertaper::views::lookup $i1 $i2 $rows $slew $load]
}
