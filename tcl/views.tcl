# views.tcl -- the Verilog and Liberty views of the slices, written from
# the characterisation results (scripts/char_cell.tcl dict files).
# Units written: ns, pF (as the kit's sg13g2_stdcell Liberty).

package provide ushertaper::views 1.0

namespace eval ::ushertaper::views {
    namespace export *
    # the (slew, load) point whose delays the Verilog specify blocks carry
    variable verilog_point {96.6e-12 23.4e-15}
}

proc ::ushertaper::views::read_char {file} {
    set fh [open $file]; set d [read $fh]; close $fh
    return $d
}

# delays {rise fall} [s] of a characterised inverter at (slew, load)
proc ::ushertaper::views::delay_at {char slew load} {
    foreach p [dict get $char timing] {
        lassign $p s l tr tf
        if {abs($s - $slew) < 1e-15 && abs($l - $load) < 1e-18} { return [list $tr $tf] }
    }
    return -code error "[dict get $char cell]: no timing point at slew $slew, load $load"
}

proc ::ushertaper::views::ns {seconds} { return [format %.4f [expr {$seconds * 1e9}]] }

# Verilog model of one slice.  CHAR is its tt characterisation dict.
proc ::ushertaper::views::verilog_module {char} {
    variable verilog_point
    set cell [dict get $char cell]
    set pg "`ifdef USE_POWER_PINS\n  inout VDD, VSS, VBN;\n`endif"
    set pgports "`ifdef USE_POWER_PINS\n  , VDD, VSS, VBN\n`endif"
    set v "`celldefine\n"
    switch -- [dict get $char kind] {
        inverter {
            lassign $verilog_point s l
            lassign [delay_at $char $s $l] tr tf
            append v "module $cell (Y, A\n$pgports\n);\n  output Y;\n  input A;\n$pg\n"
            append v "  not (Y, A);\n"
            append v "  specify\n"
            append v "    // [dict get $char corner], input transition [format %.1f [expr {$s*1e12}]] ps, load [format %.1f [expr {$l*1e15}]] fF (rise, fall) ns\n"
            append v "    (A -=> Y) = ([ns $tr], [ns $tf]);\n"
            append v "  endspecify\nendmodule\n"
        }
        nologic {
            append v "module $cell (\n`ifdef USE_POWER_PINS\n  VDD, VSS, VBN\n`endif\n);\n$pg\n"
            append v "  // no logic: rails, wells and the VBN track only\n  specify\n  endspecify\nendmodule\n"
        }
    }
    append v "`endcelldefine\n"
    return $v
}
