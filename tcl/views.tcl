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

# The timing point of a characterised cell at (slew, load):
# {slew load cell_rise cell_fall rise_tr fall_tr e_rise e_fall cin} [s, F, J]
proc ::ushertaper::views::timing_point {char slew load} {
    foreach p [dict get $char timing] {
        lassign $p s l
        if {abs($s - $slew) < 1e-15 && abs($l - $load) < 1e-18} { return $p }
    }
    return -code error "[dict get $char cell]: no timing point at slew $slew, load $load"
}

# delays {rise fall} [s] of a characterised inverter at (slew, load)
proc ::ushertaper::views::delay_at {char slew load} {
    return [lrange [timing_point $char $slew $load] 2 3]
}

# Bilinear look-up in a Liberty-style table (INDEX1 rows, INDEX2 columns),
# linear beyond its edges.
proc ::ushertaper::views::lookup {idx1 idx2 rows x y} {
    set i [lookup_seg $idx1 $x]; set j [lookup_seg $idx2 $y]
    set x0 [lindex $idx1 $i]; set x1 [lindex $idx1 $i+1]
    set y0 [lindex $idx2 $j]; set y1 [lindex $idx2 $j+1]
    set u [expr {($x - $x0) / ($x1 - $x0)}]; set w [expr {($y - $y0) / ($y1 - $y0)}]
    set q00 [lindex $rows $i $j];   set q01 [lindex $rows $i $j+1]
    set q10 [lindex $rows $i+1 $j]; set q11 [lindex $rows $i+1 $j+1]
    return [expr {(1-$u)*(1-$w)*$q00 + (1-$u)*$w*$q01 + $u*(1-$w)*$q10 + $u*$w*$q11}]
}
proc ::ushertaper::views::lookup_seg {idx v} {
    set n [llength $idx]
    for {set i 0} {$i < $n - 2} {incr i} { if {$v < [lindex $idx $i+1]} { return $i } }
    return [expr {$n - 2}]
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
        tie {
            append v "module $cell (HI, LO\n$pgports\n);\n  output HI, LO;\n$pg\n"
            append v "  assign HI = 1'b1;\n  assign LO = 1'b0;\n"
            append v "  // constant outputs: no timing arcs\n  specify\n  endspecify\nendmodule\n"
        }
        nologic {
            append v "module $cell (\n`ifdef USE_POWER_PINS\n  VDD, VSS, VBN\n`endif\n);\n$pg\n"
            append v "  // no logic: rails, wells and the VBN track only\n  specify\n  endspecify\nendmodule\n"
        }
    }
    append v "`endcelldefine\n"
    return $v
}

# ---- Liberty -------------------------------------------------------------

proc ::ushertaper::views::pj {joules} { return [format %.6f [expr {$joules * 1e12}]] }
proc ::ushertaper::views::pf {farads} { return [format %.6f [expr {$farads * 1e12}]] }

# A 2-D table "values (...)" over slews (rows) and loads (columns) from
# column COL of the timing points.  SCALE converts each value to its unit.
proc ::ushertaper::views::table {char col fmt {transform ""}} {
    set rows {}
    foreach s [dict get $char slews] {
        set row {}
        foreach l [dict get $char loads] {
            foreach p [dict get $char timing] {
                if {abs([lindex $p 0] - $s) < 1e-15 && abs([lindex $p 1] - $l) < 1e-18} {
                    set v [lindex $p $col]
                    if {$transform ne ""} { set v [apply $transform $v $l] }
                    lappend row [$fmt $v]
                }
            }
        }
        lappend rows "\"[join $row {, }]\""
    }
    return "values ( \\\n            [join $rows ", \\\n            "] );"
}

# Input capacitance [F] of an inverter: at the smallest load, the second slew.
proc ::ushertaper::views::cin {char} {
    return [lindex [timing_point $char [lindex [dict get $char slews] 1] [lindex [dict get $char loads] 0]] 8]
}

proc ::ushertaper::views::pg_pins {} {
    return "    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }\n"
}

proc ::ushertaper::views::related {} {
    return "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n      related_bias_pin : VBN;\n"
}

# Leakage [W] of a cell: mean over its DC states of VDD x I(VDD), plus
# VBN x I(VBN) when the cell was characterised at a body bias.
proc ::ushertaper::views::leakage {char vdd} {
    set vbn [expr {[dict exists $char vbn] ? [dict get $char vbn] : 0.0}]
    set sum 0.0; set n 0
    dict for {state r} [dict get $char dc] {
        set sum [expr {$sum + $vdd * abs([dict get $r i_vdd]) + abs($vbn * [dict get $r i_vbn])}]
        incr n
    }
    return [expr {$n ? $sum / $n : 0.0}]
}

proc ::ushertaper::views::pw {watts} { return [format %.4f [expr {$watts * 1e12}]] }

# The largest load [F] at which the output transition (rise and fall,
# over every input transition of the grid) stays within LIMIT [s]: linear
# between the grid's loads, the grid's largest load if never reached.
proc ::ushertaper::views::max_load {char limit} {
    set prev ""
    foreach ld [dict get $char loads] {
        set worst 0.0
        foreach p [dict get $char timing] {
            if {abs([lindex $p 1] - $ld) > 1e-18} continue
            set worst [expr {max($worst, [lindex $p 4], [lindex $p 5])}]
        }
        if {$worst > $limit} {
            if {$prev eq ""} { return $ld }
            lassign $prev l0 t0
            return [expr {$l0 + ($ld - $l0) * ($limit - $t0) / ($worst - $t0)}]
        }
        set prev [list $ld $worst]
    }
    return [lindex [dict get $char loads] end]
}

# Names of the delay and power table templates of a characterisation grid.
proc ::ushertaper::views::grid_names {char} {
    set g [llength [dict get $char slews]]x[llength [dict get $char loads]]
    return [list ut_delay_$g ut_power_$g]
}

# One cell's Liberty group.  AREA in um^2, VDD in V.
proc ::ushertaper::views::liberty_cell {char area vdd} {
    set cell [dict get $char cell]
    set l "  cell ($cell) {\n    area : [format %.4f $area];\n"
    append l [pg_pins]
    # a tiled macro is placed by hand: the tools must not pick it as a buffer
    if {[dict exists $char macro]} { append l "    is_macro_cell : true;\n    dont_use : true;\n" }
    append l "    cell_leakage_power : [pw [leakage $char $vdd]];\n"
    switch -- [dict get $char kind] {
        inverter {
            foreach a {0 1} {
                set i [dict get $char dc A=$a i_vdd]
                append l "    leakage_power () { when : \"[expr {$a ? "A" : "!A"}]\"; value : [pw [expr {$vdd * abs($i)}]]; related_pg_pin : VDD; }\n"
            }
            set c [cin $char]
            # the limits: the input edge up to the table's slowest (the kit's
            # default_max_transition), the load up to where the output edge
            # reaches that same transition at the slowest input edge
            set maxt [lindex [dict get $char slews] end]
            set maxc [max_load $char $maxt]
            append l "    pin (A) {\n      direction : input;\n      capacitance : [pf $c];\n      max_transition : [ns $maxt];\n[related]    }\n"
            # a buffer macro of an even stage count is non-inverting
            set pos [expr {[dict exists $char sense] && [dict get $char sense] eq "positive"}]
            lassign [grid_names $char] dname pname
            append l "    pin (Y) {\n      direction : output;\n      function : \"[expr {$pos ? "A" : "!A"}]\";\n      max_capacitance : [pf $maxc];\n[related]"
            append l "      timing () {\n        related_pin : \"A\";\n        timing_sense : [expr {$pos ? "positive_unate" : "negative_unate"}];\n        timing_type : combinational;\n"
            foreach {group col} {cell_rise 2 cell_fall 3 rise_transition 4 fall_transition 5} {
                append l "        $group ($dname) {\n          [table $char $col ::ushertaper::views::ns]\n        }\n"
            }
            append l "      }\n"
            append l "      internal_power () {\n        related_pin : \"A\";\n        related_pg_pin : VDD;\n"
            # internal energy: supply energy less the load's C V^2 on the rising edge
            set rise [list {e l} "expr {\$e - \$l * $vdd * $vdd}"]
            append l "        rise_power ($pname) {\n          [table $char 6 ::ushertaper::views::pj $rise]\n        }\n"
            append l "        fall_power ($pname) {\n          [table $char 7 ::ushertaper::views::pj]\n        }\n"
            append l "      }\n    }\n"
            # a macro that also holds a tie slice
            if {[dict exists $char ties]} {
                foreach {pin f} {HI 1 LO 0} {
                    append l "    pin ($pin) {\n      direction : output;\n      function : \"$f\";\n[related]    }\n"
                }
            }
        }
        tie {
            foreach {pin f} {HI 1 LO 0} {
                append l "    pin ($pin) {\n      direction : output;\n      function : \"$f\";\n[related]    }\n"
            }
        }
        nologic {
            append l "    dont_touch : true;\n    dont_use : true;\n"
        }
    }
    append l "  }\n"
    return $l
}

# The whole library file for one corner.  CHARS: list of char dicts; AREAS:
# dict cell -> area [um^2]; C: corner dict (lib vdd temp); NAME: library name.
proc ::ushertaper::views::liberty {name cornername c chars areas {title "ushertaper leaf slices"} {how "by make liberty from the project's own ngspice runs on the slices'\n   Magic R+C extractions (bench: end caps, taps, VBN = 0 V)"}} {
    set vdd [dict get $c vdd]
    set temp [dict get $c temp]
    set ref [lindex $chars 0]
    foreach ch $chars { if {[dict get $ch kind] eq "inverter"} { set ref $ch; break } }
    set idx1 [join [lmap s [dict get $ref slews] {ns $s}] ", "]
    set idx2 [join [lmap x [dict get $ref loads] {pf $x}] ", "]
    lassign [grid_names $ref] dname pname
    set l "/* $title, SG13G2, corner $cornername ([dict get $c lib], $vdd V, $temp C).
   Written $how.  Do not edit. */
library ($name) {
  delay_model : table_lookup;
  time_unit : \"1ns\";
  voltage_unit : \"1V\";
  current_unit : \"1mA\";
  pulling_resistance_unit : \"1kohm\";
  leakage_power_unit : \"1pW\";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : [ns [lindex [dict get $ref slews] end]];
  nom_process : 1;
  nom_voltage : $vdd;
  nom_temperature : $temp;
  operating_conditions (${cornername}_op) {
    process : 1;
    voltage : $vdd;
    temperature : $temp;
  }
  default_operating_conditions : ${cornername}_op;
  voltage_map (VDD, $vdd);
  voltage_map (VSS, 0);
  voltage_map (VBN, [expr {[dict exists $c vbn] ? [format %.2f [dict get $c vbn]] : 0}]);
  lu_table_template ($dname) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 (\"$idx1\");
    index_2 (\"$idx2\");
  }
  power_lut_template ($pname) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 (\"$idx1\");
    index_2 (\"$idx2\");
  }
"
    foreach ch $chars {
        append l [liberty_cell $ch [dict get $areas [dict get $ch cell]] $vdd]
    }
    append l "}\n"
    return $l
}
