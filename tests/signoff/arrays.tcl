# arrays.tcl -- the test arrays of the sign-off checks, as placement rows.
# Usage: tclsh tests/signoff/arrays.tcl NAME CELL...
#   NAME = chk_<cell>   one library cell between tap slices (a tapless cell is
#                       never checked alone; a tap or end cap is checked with
#                       inverters beside it, so that both LVS paths have
#                       devices whose bulk it must serve), closed by end caps, two rows
#                       (normal and mirrored), substrate tie to VSS outside
#                       the isolation ring;
#   NAME = abut         every ordered pair of the given core cells side by side
#                       (an Eulerian circuit of the complete digraph with loops),
#                       once per row with each cell next to each end cap,
#                       rows alternately normal and mirrored;
#   NAME = onetap       one row whose only VBN tap is one tap slice (for the
#                       planted "tap contact removed" fault).
# Prints the rows as a Tcl list.

lassign $argv name
set cells [lrange $argv 1 end]

# Eulerian circuit over all ordered pairs (x,y) including x=y (Hierholzer).
proc all_pairs_walk {cells} {
    set out [dict create]
    foreach c $cells { dict set out $c $cells }
    set stack [list [lindex $cells 0]]
    set walk {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        set nbrs [dict get $out $v]
        if {[llength $nbrs]} {
            dict set out $v [lrange $nbrs 1 end]
            lappend stack [lindex $nbrs 0]
        } else {
            lappend walk $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $walk]
}

switch -glob -- $name {
    chk_ut_tap {
        # the tap slice as the only VBN tap of the row, between inverters
        set row {ut_sub ut_capl ut_inv_1 ut_tap ut_inv_1 ut_capr}
        set rows [list $row $row]
    }
    chk_ut_capl {
        # the end cap right next to an inverter's diffusion
        set row {ut_sub ut_capl ut_inv_1 ut_tap ut_capr}
        set rows [list $row $row]
    }
    chk_ut_capr {
        set row {ut_sub ut_capl ut_tap ut_inv_1 ut_capr}
        set rows [list $row $row]
    }
    chk_* {
        set c [string range $name 4 end]
        set row [list ut_sub ut_capl ut_tap $c ut_tap ut_capr]
        set rows [list $row $row]
    }
    abut {
        # the core cells: every library cell but the end caps
        set core [lsearch -all -inline -not -regexp $cells {^ut_cap[lr]$}]
        set walk [lrange [all_pairs_walk $core] 0 end-1] ;# cyclic, k^2 cells
        set rows {}
        for {set i 0} {$i < [llength $core]} {incr i} {
            # rotate so that row i starts with core cell i ...
            set at [lsearch -exact $walk [lindex $core $i]]
            set rot [concat [lrange $walk $at end] [lrange $walk 0 [expr {$at - 1}]]]
            # ... and closes the cycle, so the row holds every ordered pair
            lappend rows [concat ut_sub ut_capl $rot [lindex $rot 0] ut_capr]
        }
        # the walk needs taps no further apart than the slices allow; the
        # core set always contains ut_tap
        if {"ut_tap" ni $core} { puts stderr "arrays: error: abut needs ut_tap"; exit 1 }
        # the mirrored copy of row 0 on top, so row 0 sees mirrored neighbours
        lappend rows [lindex $rows 0]
    }
    onetap {
        set rows [list {ut_sub ut_capl ut_tap ut_inv_1 ut_capr}]
    }
    default { puts stderr "arrays: error: unknown array $name"; exit 1 }
}
puts $rows
