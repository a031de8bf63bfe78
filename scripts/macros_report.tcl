# macros_report.tcl -- reports/macros.md: the default macros, the model
# checks (area (8) against the bounding box, delay (3) against extracted
# ngspice), the rival-N table and the comparison with the kit's cells.
# Figures, not pass marks.
#
# Usage: tclsh scripts/macros_report.tcl OUT.md WORKDIR MACRODIR...
#   MACRODIR: build/macro/NAME of each default macro (NAME.plan, NAME.lef,
#   NAME.<corner>.char); WORKDIR: rival macros and kit benches are built here.
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::model
package require ushertaper::char
package require ushertaper::tiler
package require ushertaper::macro
package require ushertaper::figures
set ::env(PDK) ihp-sg13g2
# measured figures go to FIGDIR (reports/goals.md holds their goals)
lassign $argv out work figdir
set mdirs [lrange $argv 3 end]
file mkdir $figdir
foreach f [glob -nocomplain -directory $figdir model-delay-*.fig model-area-*.fig macro-area-*.fig kit-ratio-*.fig] { file delete $f }
proc figure {id value} { ::ushertaper::figures::record $::figdir $id $value reports/macros.md }
set work [file normalize $work]
file mkdir $work
set f_hz 100e6
set product delay-power-area-degradation
set params [dict create]
foreach c {tt ss} { dict set params $c [::ushertaper::model::load_params $top/params/sg13g2_$c.par] }
set slew $::ushertaper::macro::design_slew
set kitspice $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set kitlib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc lef_area {lef} {
    regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} [readf $lef] -> w h
    return [expr {$w * $h}]
}
# delay (mean of rise and fall) [s] and energy per transition [J] at (slew, load)
proc point {char load} {
    lassign [::ushertaper::views::timing_point $char $::slew $load] s l tr tf sr sf er ef
    return [list [expr {($tr + $tf) / 2.0}] [expr {($er + $ef) / 2.0}] $tr $tf]
}
proc ps {s} { format %.1f [expr {$s * 1e12}] }
proc pj {j} { format %.3f [expr {$j * 1e12}] }
proc pct {a b} { format %+.1f [expr {100.0 * ($a - $b) / $b}] }

# A macro at the design point only (rivals), built once.
proc rival {c_l n tag} {
    set name ut_rival_${tag}_n$n
    set d $::work/rival/$name
    if {![file exists $d/$name.ss.char]} {
        puts "macros report: tiling rival $name"
        exec tclsh $::top/bin/ushertaper macro --cl [format %.6gf [expr {$c_l * 1e15}]] --n $n --name $name --out $d --grid design >@ stdout
    }
    set r [dict create n $n area [lef_area $d/$name.lef]]
    foreach c {tt ss} { dict set r $c [readf $d/$name.$c.char] }
    return $r
}

# Kit cells from their SPICE netlists in one bench subcircuit (ports as
# ours: A Y VDD VSS VBN; VBN unused, the kit's NMOS bulk is VSS).
# STAGES: list of lists of kit cells per stage (inverters), or "buf".
proc kit_bench {name stages} {
    set d $::work/kit/$name
    file mkdir $d
    set lines {}
    if {$stages eq "buf"} {
        lappend lines "X0 Y A VDD VSS sg13g2_buf_16"
    } else {
        set n [llength $stages]
        set i 0
        foreach st $stages {
            incr i
            set a [::ushertaper::tiler::net [expr {$i - 1}] $n]
            set y [::ushertaper::tiler::net $i $n]
            set j 0
            foreach cell $st { lappend lines "X${i}_$j $y $a VDD VSS $cell"; incr j }
        }
    }
    set f $d/$name.spice
    set fh [open $f w]
    puts $fh ".subckt $name A Y VDD VSS VBN\n[join $lines \n]\n.ends\n.include $::kitspice"
    close $fh
    return $f
}
proc kit_area {cells} {
    set t [readf $::kitlib]
    set a 0.0
    foreach c $cells {
        if {![regexp "cell \\($c\\) \{\\s*area : (\[0-9.\]+);" $t -> x]} { error "no area of $c in the kit Liberty" }
        set a [expr {$a + $x}]
    }
    return $a
}
# kit inverters of the same stage list: fingers as kit inv_16/8/4/2/1
proc kit_stages {plan} {
    set out {}
    foreach s [dict get $plan stages] {
        set k [dict get $s fingers]
        set cells {}
        foreach z {16 8 4 2 1} { while {$k >= $z} { lappend cells sg13g2_inv_$z; incr k -$z } }
        lappend out $cells
    }
    return $out
}
proc kit_point {spice corner c_l sense size} {
    set r [::ushertaper::char::timing $spice [file dirname $spice]/$corner $corner $size [list $::slew] [list $c_l] $sense 1e-9 10e-12]
    lassign [lindex $r 0] s l tr tf sr sf er ef
    return [list [expr {($tr + $tf) / 2.0}] [expr {($er + $ef) / 2.0}]]
}

set md "# Tapered-buffer macros: model checks, rival N, the kit\n\n"
append md "Written by `make macros-report` (scripts/macros_report.tcl) from the macros that `make` tiles\n"
append md "(bin/ushertaper macro) and their Magic R+C extractions simulated in ngspice. Delays are the mean\n"
append md "of rise and fall (50 % to 50 %) at a [ps $slew] ps input transition and the design load; energy is\n"
append md "the supply energy per output transition (mean of rise and fall); areas are the LEF SIZE (the\n"
append md "block's bounding box, rails and nBuLay included). The model's parameters are params/sg13g2_{tt,ss}.par.\n"
append md "These are figures printed each run, not pass marks.\n\n"

set defaults {}
foreach d $mdirs {
    set name [file tail $d]
    set plan [readf $d/$name.plan]
    set m [dict create name $name plan $plan area [lef_area $d/$name.lef]]
    foreach c {tt ss} { dict set m $c [readf $d/$name.$c.char] }
    lappend defaults $m
}

append md "## The default macros\n\n| macro | C_L | N (model) | F | polarity | rows | W x H \[um\] | LEF area \[um^2\] |\n|---|---|---|---|---|---|---|---|\n"
foreach m $defaults {
    set p [dict get $m plan]
    append md [format "| %s | %.0f fF | %d | %.3f | %s | %d | %.2f x %.2f | %.1f |\n" [dict get $m name] \
        [expr {[dict get $p c_l] * 1e15}] [dict get $p n] [dict get $p f] [::ushertaper::tiler::polarity [dict get $p n]] \
        [llength [dict get $p rows]] [dict get $p width] [dict get $p height] [dict get $m area]]
}
foreach m $defaults {
    append md "\n[dict get $m name] stages:\n\n[::ushertaper::macro::stage_table [dict get $m plan]]"
}
append md "\n### Where the area goes\n\n"
append md "The LEF SIZE is the rows' frame (rows x 3.78 um by the row width); each column of slices spans every row.\n"
append md "Outside that frame, like the kit's wells, lie the halves of the edge rails and the isolation ring's\n"
append md "NWell-nBuLay (0.31 um on every side), which a neighbour may not use for its own devices (NBL.d).\n\n"
append md "| macro | transistor strips \[um^2\] | taps (between the caps) | end caps (ring side and tie) | fill | LEF area | ring outside the frame |\n|---|---|---|---|---|---|---|\n"
set h [::ushertaper::template::get height]
foreach m $defaults {
    set p [dict get $m plan]
    set parts [dict create strips 0.0 taps 0.0 caps 0.0 fill 0.0]
    foreach row [dict get $p rows] {
        foreach c $row {
            set k [switch -glob -- $c { ut_inv_* - ut_in - ut_tie {format strips} ut_tap {format taps} ut_cap? {format caps} default {format fill} }]
            dict set parts $k [expr {[dict get $parts $k] + [::ushertaper::template::slice_width $c] * $h}]
        }
    }
    set nh [::ushertaper::template::get nw_ring_half]
    set ring [expr {([dict get $p width] + 2 * $nh) * ([dict get $p height] + 2 * $nh) - [dict get $p width] * [dict get $p height]}]
    append md [format "| %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f |\n" [dict get $m name] [dict get $parts strips] [dict get $parts taps] \
        [dict get $parts caps] [dict get $parts fill] [dict get $m area] $ring]
}

append md "\n## Model checks\n\n### Area (8) against the bounding box\n\n"
append md "| macro | model (8) \[um^2\] | rows W x H \[um^2\] | LEF area \[um^2\] | LEF / model |\n|---|---|---|---|---|\n"
foreach m $defaults {
    set p [dict get $m plan]
    set am [::ushertaper::model::area [dict get $params tt] [dict get $p c_l] [dict get $p n]]
    set ar [expr {[dict get $p width] * [dict get $p height]}]
    append md [format "| %s | %.1f | %.1f | %.1f | %.2f |\n" [dict get $m name] $am $ar [dict get $m area] [expr {[dict get $m area] / $am}]]
    figure model-area-[dict get $m name] [format %.1f [expr {100.0 * ($am - [dict get $m area]) / [dict get $m area]}]]
    figure macro-area-[dict get $m name] [format %.1f [dict get $m area]]
}
append md "\nThe model's A_OH and A_ctv are fitted to single slices between taps; a macro adds its end caps, the\n"
append md "taps the latch-up rules need and the fill of its columns, which the model does not see.\n"
append md "\n### Delay (3) against extracted ngspice\n\n"
append md "| macro | corner | model (3) \[ps\] | ngspice rise / fall \[ps\] | ngspice mean \[ps\] | model vs ngspice |\n|---|---|---|---|---|---|\n"
foreach m $defaults {
    set p [dict get $m plan]
    foreach c {tt ss} {
        set tm [::ushertaper::model::delay [dict get $params $c] [dict get $p c_l] [dict get $p n]]
        lassign [point [dict get $m $c] [dict get $p c_l]] t e tr tf
        append md "| [dict get $m name] | $c | [ps $tm] | [ps $tr] / [ps $tf] | [ps $t] | [pct $tm $t] % |\n"
        figure model-delay-[dict get $m name]-$c [pct $tm $t]
    }
}

append md "\n## Rival N\n\n"
append md "For each default load: macros tiled for the model's N and its neighbours N-2 .. N+2 (both\n"
append md "polarities), extracted and simulated at the design point. The delay spec is the delay that the chosen\n"
append md "N's macro achieves (tt, and again at ss). A rival that meets that spec must be at least as large as\n"
append md "the chosen macro; a rival that is smaller must miss it. \"holds\" is no when a rival meets the spec\n"
append md "with a smaller macro.\n"
set claims_ok 1
foreach m $defaults {
    set p [dict get $m plan]
    set c_l [dict get $p c_l]
    set n0 [dict get $p n]
    set nopt [::ushertaper::model::n_opt [dict get $params tt] $product $c_l $f_hz]
    set tag [expr {round($c_l * 1e15)}]f
    set set [dict create]
    for {set n [expr {max(1, $n0 - 2)}]} {$n <= $n0 + 2} {incr n} {
        if {$n == $n0} {
            set r [dict create n $n area [dict get $m area] tt [dict get $m tt] ss [dict get $m ss]]
        } else {
            set r [rival $c_l $n $tag]
        }
        foreach c {tt ss} {
            lassign [point [dict get $r $c] $c_l] t e
            dict set r d_$c $t
            dict set r e_$c $e
        }
        dict set set $n $r
    }
    set ch [dict get $set $n0]
    append md "\n### C_L = [format %.0f [expr {$c_l * 1e15}]] fF (N_opt = $nopt, tiled N = $n0; spec tt [ps [dict get $ch d_tt]] ps, ss [ps [dict get $ch d_ss]] ps)\n\n"
    append md "| N | polarity | delay tt \[ps\] | delay ss \[ps\] | area \[um^2\] | energy tt \[pJ\] | meets the spec tt / ss | area / chosen area | holds |\n|---|---|---|---|---|---|---|---|---|\n"
    dict for {n r} $set {
        set meets {}
        set holds 1
        foreach c {tt ss} {
            set ok [expr {[dict get $r d_$c] <= [dict get $ch d_$c] * (1 + 1e-9)}]
            lappend meets [expr {$ok ? "yes" : "no"}]
            if {$ok && [dict get $r area] < [dict get $ch area] - 1e-6} { set holds 0 }
        }
        if {!$holds} { set claims_ok 0 }
        append md [format "| %d%s | %s | %s | %s | %.1f | %s | %s | %.2f | %s |\n" $n [expr {$n == $n0 ? " (chosen)" : ""}] \
            [::ushertaper::tiler::polarity $n] [ps [dict get $r d_tt]] [ps [dict get $r d_ss]] [dict get $r area] [pj [dict get $r e_tt]] \
            [join $meets " / "] [expr {[dict get $r area] / [dict get $ch area]}] [expr {$holds ? "yes" : "NO"}]]
    }
}
append md "\n[expr {$claims_ok ? "At both loads and corners, no rival meets the chosen macro's delay with a smaller macro: the chosen N gives the smallest buffer for that delay among N-2 .. N+2." : "A rival meets the chosen macro's delay with a smaller macro (rows marked NO): the model's N is not the smallest there."}]\n"

append md "\n## Against the kit\n\n"
append md "The same ngspice bench and input; kit cells from their SPICE netlists (schematic: no wiring\n"
append md "parasitics, which favours them), ours from the Magic R+C extraction. The kit inverter chain has our\n"
append md "stage list (each stage's fingers as kit inv_16/8/4/2/1 in parallel). Kit areas: the kit Liberty's cell areas\n"
append md "(placed rows, no wiring between the cells); ours: the LEF bounding box.\n\n"
append md "| C_L | corner | ushertaper delay \[ps\] | sg13g2_buf_16 \[ps\] | kit inverter chain \[ps\] | ushertaper energy \[pJ\] | buf_16 \[pJ\] | chain \[pJ\] |\n|---|---|---|---|---|---|---|---|\n"
set areas {}
set kitbest {}
foreach m $defaults {
    set p [dict get $m plan]
    set c_l [dict get $p c_l]
    set n [dict get $p n]
    set tag [expr {round($c_l * 1e15)}]f
    set ks [kit_stages $p]
    set buf [kit_bench kit_buf16_$tag buf]
    set chain [kit_bench kit_chain_$tag $ks]
    set last [dict get [lindex [dict get $p stages] end] fingers]
    foreach c {tt ss} {
        puts "macros report: kit benches at $tag $c"
        lassign [point [dict get $m $c] $c_l] t e
        lassign [kit_point $buf $c $c_l positive 16] tb eb
        lassign [kit_point $chain $c $c_l [::ushertaper::macro::sense $n] $last] tc ec
        append md "| [format %.0f [expr {$c_l * 1e15}]] fF | $c | [ps $t] | [ps $tb] | [ps $tc] | [pj $e] | [pj $eb] | [pj $ec] |\n"
        if {$c eq "tt"} {
            # the smallest kit solution that meets our delay: buf_16, the
            # chain, or any single kit inverter or buffer
            set kits {}
            if {$tb <= $t} { lappend kits [list [kit_area sg13g2_buf_16] sg13g2_buf_16] }
            if {$tc <= $t} { lappend kits [list [kit_area [concat {*}$ks]] "kit chain"] }
            foreach k {inv_1 inv_2 inv_4 inv_8 inv_16 buf_1 buf_2 buf_4 buf_8} {
                set ka [kit_area sg13g2_$k]
                if {[llength $kits] && $ka >= [lindex [lsort -real -index 0 $kits] 0 0]} continue
                set kb [kit_bench kit_${k}_$tag [list [list sg13g2_$k]]]
                lassign [kit_point $kb tt $c_l [expr {[string match buf* $k] ? "positive" : "negative"}] [string range $k 4 end]] tk
                if {$tk <= $t} { lappend kits [list $ka sg13g2_$k] }
            }
            set best [lindex [lsort -real -index 0 $kits] 0]
            if {[llength $kits]} {
                lappend kitbest [list $tag [ps $t] [dict get $m area] {*}$best]
                figure kit-ratio-$tag-tt [format %.2f [expr {[dict get $m area] / [lindex $best 0]}]]
            } else {
                lappend kitbest [list $tag [ps $t] [dict get $m area] - "none of the candidates"]
                figure kit-ratio-$tag-tt 0.00
            }
        }
    }
    lappend areas [list $tag [dict get $m area] [kit_area sg13g2_buf_16] [kit_area [concat {*}$ks]]]
}
append md "\n| C_L | ushertaper area \[um^2\] | sg13g2_buf_16 \[um^2\] | kit inverter chain \[um^2\] |\n|---|---|---|---|\n"
foreach a $areas {
    lassign $a tag ours buf chain
    append md [format "| %s | %.1f | %.1f | %.1f |\n" $tag $ours $buf $chain]
}
append md "\nThe kit's smallest solution at our tt delay (candidates: buf_16, the chain above, and each single kit\n"
append md "inverter and buffer inv_1..16, buf_1..8, same bench): the ratio ours/kit is the figure kit-ratio-* of reports/goals.md.\n\n"
append md "| C_L | our tt delay \[ps\] | our area \[um^2\] | kit's smallest that meets it | kit area \[um^2\] | ours / kit |\n|---|---|---|---|---|---|\n"
foreach k $kitbest {
    lassign $k tag t ours ka kc
    append md "| $tag | $t | [format %.1f $ours] | $kc | [expr {$ka eq "-" ? "-" : [format %.1f $ka]}] | [expr {$ka eq "-" ? "-" : [format %.2f [expr {$ours / $ka}]]}] |\n"
}
append md "\nOur slices carry what the kit's cells do not: an isolated p-well with its own bias VBN (nBuLay,\n"
append md "the NWell ring, end caps with ties, taps within 20 um). That costs area; the kit's cells tie the NMOS bulk to VSS.\n"

::ushertaper::tiler::write_file $out $md
puts "macros report: wrote $out"
