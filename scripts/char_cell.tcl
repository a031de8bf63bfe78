# char_cell.tcl -- characterise one slice at one corner on its Magic R+C
# extraction (bench array with taps and end caps).
# Usage: tclsh scripts/char_cell.tcl CELL CORNER MAGDIR LEFDIR WORKDIR OUT [SPICE]
#   SPICE: the cell's extracted bench netlist, when another step made it
#   (one extraction serves every corner); CORNER "extract" makes only that
#   netlist in WORKDIR and writes its path to OUT.
# OUT is a Tcl dict file: cell, corner, kind (inverter|tie|nologic); dc, the
# operating points (output voltages, supply currents); for inverters the
# NLDM grid (see ushertaper::char::timing) [s, F, J].
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::char
lassign $argv cell corner magdir lefdir work out spice
file mkdir $work
switch -glob -- $cell {
    ut_inv_* - ut_in { set kind inverter }
    ut_tie           { set kind tie }
    default          { set kind nologic }
}
set d [dict create cell $cell corner $corner kind $kind]
# A cell with no logic is measured through an inverter that gets its rails,
# wells or VBN through (or next to) it: the bench row and that inverter.
set well_bench {
    ut_tap  {{ut_capl ut_inv_1 ut_tap ut_inv_1 ut_capr} 1}
    ut_fill {{ut_capl ut_tap ut_inv_1 ut_fill ut_inv_1 ut_capr} 4}
    ut_capl {{ut_capl ut_inv_1 ut_tap ut_capr} 1}
    ut_capr {{ut_capl ut_tap ut_inv_1 ut_capr} 2}
}
if {$spice ne ""} {
    set sp [file normalize $spice]
} else {
    puts "char $cell: extracting"
    if {$kind eq "nologic"} {
        lassign [dict get $well_bench $cell] row dut
        set sp [::ushertaper::char::extract $cell $work [file normalize $magdir] [file normalize $lefdir] $row $dut]
    } else {
        set sp [::ushertaper::char::extract $cell $work [file normalize $magdir] [file normalize $lefdir]]
    }
}
if {$corner eq "extract"} {
    set fh [open $out.tmp w]; puts $fh $sp; close $fh
    file rename -force $out.tmp $out
    puts "char $cell: extracted ($sp)"
    exit 0
}
switch -- $kind {
    inverter {
        puts "char $cell $corner: [llength $::ushertaper::char::slews]x[llength $::ushertaper::char::loads] transient points"
        dict set d slews $::ushertaper::char::slews
        dict set d loads $::ushertaper::char::loads
        set size [expr {$cell eq "ut_in" ? 0.5 : [string range $cell 7 end]}]
        dict set d timing [::ushertaper::char::timing $sp $work $corner $size]
        # the split capacitances at zero input slew (tcl/fit.tcl split_caps):
        # a 1 ps step at the loads up to 23.4 fF; at the model's corners
        # (tt, ss: params/) only
        if {$corner in {tt ss}} {
            dict set d step_timing [::ushertaper::char::timing $sp $work/step $corner $size [list $::ushertaper::char::step_edge] \
                                        [lrange $::ushertaper::char::loads 0 3]]
        }
        # DC: output levels and leakage with A low and A high
        foreach a {0 1} {
            set r [::ushertaper::char::op $sp $work $corner [dict create A $a] {Y}]
            dict set d dc A=$a $r
        }
    }
    tie {
        dict set d dc none [::ushertaper::char::op $sp $work $corner {} {HI LO}]
    }
    nologic {
        # the bench inverter: levels and leakage, and its switching threshold
        # at VBN = 0 and -0.3 V (reverse bias raises the NMOS threshold)
        foreach a {0 1} {
            dict set d bench_dc A=$a [::ushertaper::char::op $sp $work $corner [dict create A $a] {Y}]
        }
        foreach vbn {0 -0.3} {
            dict set d bench_vm $vbn [::ushertaper::char::switching_threshold $sp $work $corner $vbn]
        }
        dict set d dc none {i_vdd 0 i_vbn 0}
    }
}
set fh [open $out.tmp w]
dict for {k v} $d { puts $fh [list $k $v] }
close $fh
file rename -force $out.tmp $out
puts "char $cell $corner: done"
