# array_cdl.tcl -- the schematic of a test array or macro row set, written
# from its placement list and the hand-written cell CDL (never from layout).
#
# Usage: tclsh scripts/array_cdl.tcl TOP ROWS OUT.cdl CELL.cdl ...
#   ROWS: Tcl list of rows, each a list of cell names (as for place_rows).
# Ports named VDD, VSS, VBN join the global nets; every other port of every
# instance gets a net of its own, <port>_r<row>_c<col>, which is also a port
# of the array (the layout labels it: tests/signoff/array_pins.tcl).

lassign $argv top rows out
set libs [lrange $argv 3 end]
set ports [dict create]
set text ""
foreach f $libs {
    set fh [open $f]; set t [read $fh]; close $fh
    append text $t \n
    foreach line [split $t \n] {
        if {[regexp -nocase {^\.SUBCKT\s+(\S+)\s*(.*)$} $line -> name pins]} {
            dict set ports $name $pins
        }
    }
}
set body {}
set pins {VDD VSS VBN}
set r 0
foreach row $rows {
    set c 0
    foreach cell $row {
        if {![dict exists $ports $cell]} { puts stderr "array_cdl: error: no subcircuit $cell"; exit 1 }
        set nets {}
        foreach p [dict get $ports $cell] {
            if {$p in {VDD VSS VBN}} {
                lappend nets $p
            } else {
                lappend nets ${p}_r${r}_c${c}
                lappend pins ${p}_r${r}_c${c}
            }
        }
        lappend body "X${cell}_r${r}_c${c} [join $nets] $cell"
        incr c
    }
    incr r
}
set fh [open $out.tmp w]
puts $fh "* $top: generated from its placement list and the cell CDL\n$text"
puts $fh ".SUBCKT $top [join $pins]\n[join $body \n]\n.ENDS"
close $fh
file rename -force $out.tmp $out
