# arc.tcl -- one timing arc per cell re-simulated against its Liberty table.
# Usage: tclsh tests/arc/arc.tcl LIB CORNER CHARDIR WORKDIR
# For every inverting cell of LIB: ngspice, on the cell's Magic R+C bench
# netlist, at an input transition and load between the table's grid points
# (135 ps, 44 fF); cell_rise and cell_fall must lie within 10 % of the
# bilinear interpolation of the Liberty tables.  One PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::char
package require ushertaper::views
lassign $argv lib corner chardir work
set slew 135e-12
set load 44e-15
file mkdir $work

set fh [open $lib]; set text [read $fh]; close $fh
# the delay template's indices (ns, pF)
if {![regexp {lu_table_template \(ut_delay_7x7\) \{.*?index_1 \("([^"]*)"\);.*?index_2 \("([^"]*)"\);} $text -> i1 i2]} {
    puts "FAIL arc $corner: no delay template in $lib"; exit 1
}
set idx1 [lmap v [split $i1 ,] {expr {[string trim $v] * 1e-9}}]
set idx2 [lmap v [split $i2 ,] {expr {[string trim $v] * 1e-12}}]

# the point must lie inside the table (no extrapolation in a check)
proc interp {rows idx1 idx2 x y} {
    if {$x < [lindex $idx1 0] || $x > [lindex $idx1 end] || $y < [lindex $idx2 0] || $y > [lindex $idx2 end]} {
        error "($x, $y) outside the table"
    }
    return [::ushertaper::views::lookup $idx1 $idx2 $rows $x $y]
}
# the rows of a table group inside one cell's text [s]
proc table_rows {celltext group} {
    set at [string first "$group (ut_delay_7x7)" $celltext]
    if {$at < 0} { error "no $group" }
    set end [string first ");" $celltext $at]
    set body [string range $celltext $at $end]
    set rows {}
    foreach {- r} [regexp -all -inline {"([^"]*)"} $body] {
        lappend rows [lmap v [split $r ,] {expr {[string trim $v] * 1e-9}}]
    }
    return $rows
}

set fails {}
set n 0
# one chunk per cell group (Tcl's regexps take their greed from the first
# quantifier, so cells are split at their headers instead)
set chunks [lrange [split [string map [list "\n  cell (" \x01] $text] \x01] 1 end]
foreach body $chunks {
    if {![regexp {^(ut_\w+)\)} $body -> cell]} continue
    if {![string match *negative_unate* $body]} continue
    set spice [glob -nocomplain [file join $chardir $cell extract bench_$cell.rc.spice]]
    if {$spice eq ""} { lappend fails "$cell: no extracted bench netlist"; continue }
    set size [expr {$cell eq "ut_in" ? 0.5 : [string range $cell 7 end]}]
    set p [lindex [::ushertaper::char::timing $spice $work/$cell $corner $size [list $slew] [list $load]] 0]
    lassign $p - - sim_r sim_f
    foreach {group sim} [list cell_rise $sim_r cell_fall $sim_f] {
        set tab [interp [table_rows $body $group] $idx1 $idx2 $slew $load]
        set err [expr {($sim - $tab) / $tab}]
        puts [format "%-10s %s %-9s table %.4f ns, ngspice %.4f ns, %+.1f %%" $cell $corner $group [expr {$tab*1e9}] [expr {$sim*1e9}] [expr {100*$err}]]
        if {abs($err) > 0.10} { lappend fails "$cell $group off by [format %+.1f [expr {100*$err}]] %" }
    }
    incr n
}
if {$n == 0} { puts "FAIL arc $corner: no inverting cell in $lib"; exit 1 }
if {[llength $fails]} { puts [join $fails \n]; puts "FAIL arc $corner: [llength $fails] arcs beyond 10 % of the table"; exit 1 }
puts "PASS arc $corner: $n cells, cell_rise and cell_fall within 10 % of the Liberty table at 135 ps, 44 fF"
