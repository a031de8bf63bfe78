# array_pins.tcl -- top-level labels for the signal pins of every slice in
# a test array, at the shapes the slices' LEF abstracts give, named as the
# array's schematic names them (<pin>_r<row>_c<col>, scripts/array_cdl.tcl).
# With them both LVS paths compare named nets, so swapped pins show.
# Usage: tclsh tests/signoff/array_pins.tcl ROWS LEFDIR  -> Tcl list of
#   {net magic-layer x0 y0 x1 y1} [um]
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::template
package require ushertaper::lef
lassign $argv rows lefdir
set h [::ushertaper::template::get height]
set out {}
set r 0
foreach row $rows {
    set x 0.0
    set c 0
    foreach cell $row {
        set lef [file join $lefdir $cell.lef]
        if {[file exists $lef]} {
            dict for {pin shapes} [::ushertaper::lef::pins $lef $cell] {
                if {$pin in {VDD VSS VBN}} continue
                lassign [lindex $shapes 0] layer x0 y0 x1 y1
                set ml [dict get {Metal1 m1 Metal2 m2 Metal3 m3} $layer]
                if {$r % 2} {
                    # mirrored row: y -> row base + height - y
                    lassign [list [expr {$r*$h + $h - $y1}] [expr {$r*$h + $h - $y0}]] y0 y1
                } else {
                    lassign [list [expr {$r*$h + $y0}] [expr {$r*$h + $y1}]] y0 y1
                }
                lappend out [list ${pin}_r${r}_c$c $ml {*}[lmap v [list [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1] {format %.3f $v}]]
            }
        }
        set x [expr {$x + [::ushertaper::template::slice_width $cell]}]
        incr c
    }
    incr r
}
puts $out
