# sizing_report.tcl -- reports/sizing.md: our sizer's smallest macro against
# the kit's smallest solution, spec by spec, both on the fair bench
# (tcl/sizer.tcl).
# Usage:
#   tclsh scripts/sizing_report.tcl part LOAD OUT     one load, both corners, six specs each
#   tclsh scripts/sizing_report.tcl merge OUT.md OUT.figs PART...
#   tclsh scripts/sizing_report.tcl row LOAD SPEC CORNER FIGDIR   one row, re-run (make test)
# A part is a Tcl list of row dicts.  The specs of a load and corner run from
# the fastest path delay achievable (the calibrated model's fastest, raised in
# 5 % steps until a built macro meets it) to three times it, evenly on a log
# scale.  Each row: our chosen macro (N, stages, area, path delay, the
# macro's own delay against the calibrated model, energy), the runners-up
# (the other candidates built), the kit's smallest solution and the ratio.
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::sizer
package require ushertaper::figures
set ::env(PDK) ihp-sg13g2
set argv [lassign $argv mode]

proc ps {s} { format %.0f [expr {$s * 1e12}] }
# a load as the figures name it: 225f, 3000f
proc tag {c_l} { return [format %.0ff [expr {$c_l * 1e15}]] }
proc title {c_l} { return [::ushertaper::units::format_value $c_l F 3] }

# One row: the sizer and the kit at (C_L, T, corner).  Returns a dict.
proc row {c_l t corner} {
    set r [::ushertaper::sizer::size $c_l $t -corner $corner]
    set c [dict get $r chosen]
    set runners [lmap b [dict get $r built] { expr {[dict get $b fingers] eq [dict get $c fingers] ? [continue] : $b} }]
    set k [::ushertaper::sizer::kit_smallest $c_l $corner $t any sg13g2_inv_1]
    return [dict create c_l $c_l t $t corner $corner chosen $c runners $runners kit $k fastest [dict get $r fastest]]
}

# The figures of a row: ours/kit, and the calibrated model's error on every
# macro built for it.
proc row_figures {r} {
    set out {}
    set id "[tag [dict get $r c_l]]-[dict get $r corner]-[ps [dict get $r t]]ps"
    set k [dict get $r kit]
    set c [dict get $r chosen]
    lappend out [list kit-ratio-$id [expr {$k eq "" ? "0.00" : [format %.2f [expr {[dict get $c area] / [dict get $k area]}]]}]]
    foreach b [concat [list $c] [dict get $r runners]] {
        lappend out [list model-delay-sz-[tag [dict get $r c_l]]-[dict get $r corner]-[join [dict get $b fingers] _] \
                         [format %+.1f [expr {100.0 * ([dict get $b model_dut] - [dict get $b dut]) / [dict get $b dut]}]]]
    }
    return $out
}

switch -- $mode {
    part {
        lassign $argv load out
        set c_l [::ushertaper::units::parse_value $load F -strict]
        set rows {}
        foreach corner {tt ss} {
            # the tightest spec that a built macro meets
            set p [::ushertaper::model::load_params $top/params/sg13g2_$corner.par]
            set fastest ""
            foreach f [::ushertaper::sizer::candidates $c_l $p 1e-12 any] {
                set m [::ushertaper::sizer::model_path $p $f $c_l sg13g2_inv_1 $corner]
                if {$fastest eq "" || $m < $fastest} { set fastest $m }
            }
            set t0 $fastest
            for {set k 0} {$k < 8} {incr k} {
                if {![catch {row $c_l $t0 $corner} r]} break
                puts "sizing: $load $corner: nothing met [ps $t0] ps ($r); 5 % looser"
                set t0 [expr {$t0 * 1.05}]
            }
            lappend rows $r
            for {set k 1} {$k <= 5} {incr k} {
                set t [expr {$t0 * pow(3.0, $k / 5.0)}]
                puts "sizing: $load $corner spec [ps $t] ps"
                lappend rows [row $c_l $t $corner]
            }
        }
        ::ushertaper::tiler::write_file $out $rows
    }
    merge {
        set argv [lassign $argv out figs]
        set md "# Sizing: the smallest buffer that meets a delay spec, against the kit\n\n"
        append md "Written by `make sizing-report` (scripts/sizing_report.tcl, tcl/sizer.tcl). For each load and corner, six\n"
        append md "specs from the fastest path delay a built macro meets to three times it. The bench: a kit `sg13g2_inv_1`,\n"
        append md "read from the kit's GDS and extracted by our Magic R+C flow, fed by a 100 ps ramp, drives the solution;\n"
        append md "the solution drives C_L. The spec is on the path, the driver's input at 50 % to the load at 50 % (mean of\n"
        append md "rise and fall). Ours: the sizer's candidates (N = 1..6, stage 1 of any size, even tapers rounded down or\n"
        append md "up, and smaller tapers) ranked by the calibrated model and the tiler's plan area; the smallest whose model\n"
        append md "delay is within 12 % of the spec are built, extracted and simulated in order of area, the first that meets\n"
        append md "the spec is chosen (the runners-up are the others built). The kit's: every kit inverter or buffer alone,\n"
        append md "every two in series, and chains of kit inverters (2 to 4 stages) sized for the spec, extracted the same\n"
        append md "way; cheapest first, those whose estimate from the kit's own Liberty is 25 % over the spec skipped.\n"
        append md "Areas: ours the tiler's plan (the LEF SIZE), the kit's its Liberty areas. model: the calibrated (3) for\n"
        append md "the macro alone (A to Y) against ngspice.\n\n"
        set figlines {}
        foreach part $argv {
            set fh [open $part]; set rows [read $fh]; close $fh
            set c_l [dict get [lindex $rows 0] c_l]
            append md "## C_L = [title $c_l]\n\n"
            append md "| corner | spec \[ps\] | ours: stages | N | area \[um^2\] | path \[ps\] | macro / model \[ps\] | energy \[pJ\] | runners-up (stages: area, path) | kit's smallest | kit area \[um^2\] | kit path \[ps\] | ours / kit |\n"
            append md "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
            foreach r $rows {
                set c [dict get $r chosen]
                set k [dict get $r kit]
                set run [join [lmap b [dict get $r runners] { format "%s: %.1f, %s" [join [dict get $b fingers] /] [dict get $b area] [ps [dict get $b path]] }] "; "]
                set kn [expr {$k eq "" ? "none of the candidates" : [string map {kit_ {} __ " / "} [dict get $k name]]}]
                set ratio [expr {$k eq "" ? "-" : [format %.2f [expr {[dict get $c area] / [dict get $k area]}]]}]
                # the spec rounded up to 0.01 ps: make test re-runs a row from this
                # figure, and a spec rounded down falls under the model's own
                # delay of the chosen stages (the tightest spec is that delay)
                append md [format "| %s | %.2f | %s | %d | %.1f | %s | %s / %s | %.3f | %s | %s | %s | %s | %s |\n" [dict get $r corner] [expr {ceil([dict get $r t] * 1e14) / 100.0}] \
                    [join [dict get $c fingers] /] [llength [dict get $c fingers]] [dict get $c area] [ps [dict get $c path]] \
                    [ps [dict get $c dut]] [ps [dict get $c model_dut]] [expr {[dict get $c energy] * 1e12}] [expr {$run eq "" ? "-" : $run}] \
                    $kn [expr {$k eq "" ? "-" : [format %.1f [dict get $k area]]}] [expr {$k eq "" ? "-" : [ps [dict get $k path]]}] $ratio]
                foreach fg [row_figures $r] { lappend figlines [list {*}$fg reports/sizing.md] }
            }
            append md "\n"
        }
        ::ushertaper::tiler::write_file $out $md
        set t "# The figures of reports/sizing.md (id value where), read by the list of figures not yet met\n"
        foreach f $figlines { append t "$f\n" }
        ::ushertaper::tiler::write_file $figs $t
    }
    row {
        lassign $argv load spec corner figdir
        set c_l [::ushertaper::units::parse_value $load F -strict]
        if {$spec eq "tightest"} {
            # the load's first (tightest) spec at this corner in reports/sizing.md
            set fh [open $top/reports/sizing.md]; set md [read $fh]; close $fh
            set at [string first "## C_L = [title $c_l]\n" $md]
            if {$at < 0 || ![regexp -line "^\\| $corner \\| (\[0-9.\]+) \\|" [string range $md $at end] -> ps]} {
                puts "FAIL sizing $load $spec $corner: no $corner row for [title $c_l] in reports/sizing.md"; exit 1
            }
            set spec ${ps}p
        }
        set t [::ushertaper::units::parse_value $spec s -strict]
        if {[catch {row $c_l $t $corner} r]} { puts "FAIL sizing $load $spec $corner: $r"; exit 1 }
        foreach fg [row_figures $r] { ::ushertaper::figures::record $figdir {*}$fg "reports/sizing.md row re-run by make test" }
        set c [dict get $r chosen]
        set k [dict get $r kit]
        set ok [expr {[dict get $c path] <= $t}]
        set what "[join [dict get $c fingers] /] [format %.1f [dict get $c area]] um^2, path [ps [dict get $c path]] ps against [ps $t] ps; kit [expr {$k eq "" ? "none" : "[format %.1f [dict get $k area]] um^2"}]"
        puts "[expr {$ok ? "PASS" : "FAIL"}] sizing $load $spec $corner: $what"
        exit [expr {!$ok}]
    }
    default { puts stderr "sizing_report: error: unknown mode $mode"; exit 2 }
}
