# arrays.tcl -- the test arrays of the sign-off checks, as placement rows.
# Usage: tclsh tests/signoff/arrays.tcl NAME CELL...
#   NAME = chk_<cell>   one library cell between tap slices (a tapless cell is
#                       never checked alone; a tap or end cap is checked with
#                       inverters beside it, so that both LVS paths have
#                       devices whose bulk it must serve), closed by end caps, two rows
#                       (normal and mirrored), substrate tie to VSS outside
#                       the isolation ring;
#   NAME = abut         every ordered pair of the library's cells side by side,
#                       each in a normal and in a mirrored row (see below);
#   NAME = onetap       one row whose VBN ties are its end caps and one tap (for the
#                       planted "tap contact removed" fault).
# Prints the rows as a Tcl list.

lassign $argv name
set cells [lrange $argv 1 end]

switch -glob -- $name {
    chk_ut_tap {
        # the tap slice as the only VBN tap of the row, between inverters
        set row {ut_sub ut_capl ut_inv_1 ut_tap ut_inv_1 ut_capr}
        set rows [list $row $row]
    }
    chk_ut_fill {
        # the filler is the only link of the right inverter to the tap: rails,
        # NWell, p-well and VBN must run through it
        set row {ut_sub ut_capl ut_tap ut_inv_1 ut_fill ut_inv_1 ut_capr}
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
        # Inverters c (every one), taps t.  Row for c_i:
        #   capl c_i [y t c_i] for every inverter y ... capr,
        # which puts c_i beside every y (and itself), every y before a tap, a
        # tap before c_i, and c_i next to both end caps; no device is more
        # than two slices from a tap (LU.a, nmosi ties).  A last row holds
        # t t between the caps.  Every row twice: normal, then mirrored.
        # every cell that sits inside a row (all but the end caps and the tap)
        set inv [lsearch -all -inline -regexp $cells {^ut_(inv_\d+|in|fill|tie)$}]
        if {"ut_tap" ni $cells} { puts stderr "arrays: error: abut needs ut_tap"; exit 1 }
        set rows {}
        foreach c $inv {
            set row [list ut_sub ut_capl]
            foreach y $inv { lappend row $c $y ut_tap }
            lappend row $c ut_capr
            lappend rows $row $row
        }
        set last {ut_sub ut_capl ut_tap ut_tap ut_capr}
        lappend rows $last $last
    }
    onetap {
        set rows [list {ut_sub ut_capl ut_tap ut_inv_1 ut_capr}]
    }
    default { puts stderr "arrays: error: unknown array $name"; exit 1 }
}
puts $rows
