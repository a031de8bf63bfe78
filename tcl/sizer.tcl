# sizer.tcl -- the smallest macro that meets a delay spec, and the kit's
# smallest solution for the same spec, both on one fair bench.
#
# The bench (char.tcl driven): a kit driving cell (default sg13g2_inv_1,
# read from the kit's GDS and extracted by our Magic R+C flow) fed by a
# 100 ps ramp drives the solution's input; its output drives C_L.  The spec
# T is on the path: the driver's input at 50 % to the load at 50 %, the mean
# of the rising and falling output.  Ours are macros tiled and extracted as
# every macro; the kit's are its cells, extracted the same way, as one cell,
# two cells in series, or a chain of kit inverters sized for the spec.
#
# Our candidates: N = 1..6 stages, stage 1 of any size s (s C_y within
# --cin-max), a geometric taper F = (C_L / (s C_y))^(1/N) >= 2 from it, each
# later stage rounded down or up.  Ranked by the calibrated model (the
# driver's delay into s C_y, plus k_cal x (3) per stage) and by the tiler's
# exact plan area; the smallest ones whose model delay is within `margin` of
# T are built, extracted and simulated in order of area, and the first that
# meets T is the answer (so no built candidate that meets T is smaller).
#
# Units: F, s, um^2 inside; results cached under build/sizing.

package provide ushertaper::sizer 1.0
package require ushertaper::model
package require ushertaper::tiler
package require ushertaper::char
package require ushertaper::macro
package require ushertaper::units
package require ushertaper::template
package require ushertaper::views

namespace eval ::ushertaper::sizer {
    namespace export *
    variable top [file normalize [file join [file dirname [info script]] ..]]
    variable kit_singles {inv_1 inv_2 inv_4 inv_8 inv_16 buf_1 buf_2 buf_4 buf_8 buf_16}
    variable kit_inv_sizes {16 8 4 2 1}
    # the driver's input ramp (0 to 100 %) [s]
    variable ramp 100e-12
    variable n_max 6
    variable s_max 16
    # candidates whose model path delay is within this fraction above T are
    # built too (the calibrated model is held to +-10 %)
    variable margin 0.12
    # at most this many candidates built per spec
    variable max_builds 8
    # kit candidates whose Liberty estimate, scaled by the median of what the
    # bench gave against it so far, is within this fraction above T are
    # simulated (on the 3 pF benches the estimate came out 0.84 to 1.03 of
    # the extracted path delay)
    variable kit_margin 0.05
    # the step between the smaller tapers a candidate list tries
    variable f_step 1.08
    # how many of the feasible candidates get an exact plan
    variable plan_keep 40
}

proc ::ushertaper::sizer::say {msg} { puts "ushertaper sizer: $msg"; flush stdout }
proc ::ushertaper::sizer::root {} {
    variable top
    return [expr {[info exists ::env(UT_SIZING)] ? $::env(UT_SIZING) : [file join $top build sizing]}]
}
proc ::ushertaper::sizer::fmt {v unit} { return [::ushertaper::units::format_value $v $unit] }

# ---- the kit --------------------------------------------------------------

# The R+C netlist of a kit cell (cached).
proc ::ushertaper::sizer::kit_cell {cell} {
    set d [file join [root] kit $cell]
    if {[file exists $d/$cell.rc.spice]} { return $d/$cell.rc.spice }
    # extracted in a folder of this process's, then renamed (jobs side by side)
    set tmp $d.[pid]
    file delete -force $tmp
    ::ushertaper::char::extract_kit $cell $tmp
    if {![file exists $d/$cell.rc.spice]} {
        file delete -force $d
        file rename $tmp $d
    } else {
        file delete -force $tmp
    }
    return $d/$cell.rc.spice
}

proc ::ushertaper::sizer::kit_area {cell} {
    variable areas
    if {![info exists areas]} {
        set fh [open $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
        set t [read $fh]; close $fh
        set areas [dict create]
        foreach {- c a} [regexp -all -inline {cell \((sg13g2_\w+)\) \{\s*area : ([0-9.]+);} $t] { dict set areas $c $a }
    }
    if {![dict exists $areas $cell]} { return -code error "no area of $cell in the kit Liberty" }
    return [dict get $areas $cell]
}

# The A pin capacitance of a kit cell from the kit's typical Liberty [F].
proc ::ushertaper::sizer::kit_cin {cell} {
    variable cins
    if {![info exists cins]} { set cins [dict create] }
    if {![dict exists $cins $cell]} {
        set fh [open $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
        set t [read $fh]; close $fh
        set at [string first "cell ($cell)" $t]
        if {$at < 0 || ![regexp {pin \(A\) \{[^\}]*?capacitance : ([0-9.eE+-]+);} [string range $t $at end] -> c]} {
            return -code error "no pin A capacitance of $cell in the kit Liberty"
        }
        dict set cins $cell [expr {$c * 1e-12}]
    }
    return [dict get $cins $cell]
}

proc ::ushertaper::sizer::kit_inverts {cell} { return [string match sg13g2_inv_* $cell] }

# A kit solution as one subcircuit "NAME A Y VDD VSS VBN sub" over the kit
# cells' R+C netlists; STAGES is a list of stages, each a list of cells in
# parallel.  Returns the netlist file.
proc ::ushertaper::sizer::kit_netlist {name stages} {
    set d [file join [root] kitsol $name]
    file mkdir $d
    set f $d/$name.spice
    set lines {}
    set used {}
    set n [llength $stages]
    set i 0
    foreach st $stages {
        incr i
        set a [expr {$i == 1 ? "A" : "n[expr {$i - 1}]"}]
        set y [expr {$i == $n ? "Y" : "n$i"}]
        set j 0
        foreach cell $st {
            set sp [kit_cell $cell]
            lassign [::ushertaper::char::ports_of $sp] sub ports
            set map [dict create A $a Y $y X $y VDD VDD VSS VSS sub sub]
            lappend lines "X${i}_$j [lmap p $ports { if {![dict exists $map $p]} { return -code error "$cell: port $p" }; dict get $map $p }] $sub"
            if {$sp ni $used} { lappend used $sp }
            incr j
        }
    }
    set t ".subckt $name A Y VDD VSS VBN sub\n[join $lines \n]\n.ends\n"
    foreach sp $used { append t ".include [file normalize $sp]\n" }
    ::ushertaper::tiler::write_file $f $t
    return $f
}

# ---- the kit's own timing, to rank its candidates ---------------------------
# The kit's typical Liberty, parsed once: cell -> {cin F  cell_rise {i1 i2
# rows} ...}, indices in s and F, values in s.
proc ::ushertaper::sizer::kit_lib {} {
    variable kitlib
    variable kit_singles
    if {[info exists kitlib]} { return $kitlib }
    set fh [open $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
    set t [read $fh]; close $fh
    set kitlib [dict create]
    foreach c $kit_singles {
        set cell sg13g2_$c
        set at [string first "cell ($cell)" $t]
        set end [string first "\n  cell (" $t [expr {$at + 1}]]
        set body [string range $t $at $end]
        dict set kitlib $cell cin [kit_cin $cell]
        foreach g {cell_rise cell_fall rise_transition fall_transition} {
            set g0 [string first "$g (" $body]
            set g1 [string first ");" $body [string first "values" $body $g0]]
            set grp [string range $body $g0 $g1]
            regexp {index_1 \("([^"]*)"\)} $grp -> i1
            regexp {index_2 \("([^"]*)"\)} $grp -> i2
            set rows [lmap {- r} [regexp -all -inline {"([^"]*)"} [string range $grp [string first values $grp] end]] {
                lmap v [split $r ,] { expr {[string trim $v] * 1e-9} } }]
            dict set kitlib $cell $g [list [lmap v [split $i1 ,] {expr {[string trim $v] * 1e-9}}] \
                                           [lmap v [split $i2 ,] {expr {[string trim $v] * 1e-12}}] $rows]
        }
    }
    return $kitlib
}
# Bilinear look-up (linear beyond the table's edges).
proc ::ushertaper::sizer::lut {tab x y} {
    lassign $tab i1 i2 rows
    return [::ushertaper::views::lookup $i1 $i2 $rows $x $y]
}
# The kit's own estimate of a kit solution's path delay [s] (driver
# included), from its typical Liberty: each stage's cells share their load by
# size; the edge and its transition carried through; mean of both edges.
proc ::ushertaper::sizer::kit_estimate {stages c_l drvcell} {
    variable ramp
    set lib [kit_lib]
    set all [concat [list [list $drvcell]] $stages]
    set sum 0.0
    foreach start {rise fall} {
        set edge $start; set slew [expr {0.6 * $ramp}]; set t 0.0
        set n [llength $all]
        for {set i 0} {$i < $n} {incr i} {
            set st [lindex $all $i]
            set load [expr {$i + 1 < $n ? [tcl::mathfunc::double [ladd [lmap c [lindex $all $i+1] {dict get $lib $c cin}]]] : $c_l}]
            set sizes [lmap c $st { regsub {^sg13g2_\w+_} $c {} }]
            set big [lindex [lsort -integer -decreasing $sizes] 0]
            set cell [lindex $st [lsearch -exact $sizes $big]]
            set share [expr {$load * $big / double([ladd $sizes])}]
            set out [expr {[kit_inverts $cell] ? ($edge eq "rise" ? "fall" : "rise") : $edge}]
            set t [expr {$t + [lut [dict get $lib $cell cell_$out] $slew $share]}]
            set slew [lut [dict get $lib $cell ${out}_transition] $slew $share]
            set edge $out
        }
        set sum [expr {$sum + $t}]
    }
    return [expr {$sum / 2.0}]
}
proc ::ushertaper::sizer::ladd {l} { set s 0; foreach x $l { set s [expr {$s + $x}] }; return $s }

# A stage of K kit inverter fingers as kit cells (largest first).
proc ::ushertaper::sizer::kit_stage {k} {
    variable kit_inv_sizes
    set cells {}
    foreach z $kit_inv_sizes { while {$k >= $z} { lappend cells sg13g2_inv_$z; incr k -$z } }
    return $cells
}

# The kit's candidate solutions for C_L: dicts {name stages area inverting}:
# every cell alone, every two cells in series, and chains of kit inverters of
# 2 to 4 stages whose sizes (in inverter fingers, from a 1-2-3-4-6-8 series
# of decades) grow by 2x to 16x a stage; cheapest first.
proc ::ushertaper::sizer::kit_candidates {c_l} {
    variable kit_singles
    set out {}
    foreach a $kit_singles {
        lappend out [list [list sg13g2_$a]]
        foreach b $kit_singles { lappend out [list [list sg13g2_$a] [list sg13g2_$b]] }
    }
    set series {1 2 3 4 6 8 12 16 24 32 48 64 96 128 192 256}
    set chains [lmap a $series { list $a }]
    for {set n 2} {$n <= 4} {incr n} {
        set next {}
        foreach c $chains {
            if {[llength $c] != $n - 1} continue
            foreach b $series {
                set r [expr {double($b) / [lindex $c end]}]
                if {$r >= 2.0 && $r <= 16.0} { lappend next [concat $c $b] }
            }
        }
        foreach c $next { lappend out [lmap k $c { kit_stage $k }] }
        lappend chains {*}$next
    }
    set res {}
    set seen {}
    foreach st $out {
        set name kit_[join [lmap x $st { join [lmap c $x {string range $c 7 end}] + }] __]
        if {$name in $seen} continue
        lappend seen $name
        set area 0.0; set inv 0
        foreach x $st { foreach c $x { set area [expr {$area + [kit_area $c]}] }; incr inv [kit_inverts [lindex $x 0]] }
        lappend res [list name $name stages $st area $area inverting [expr {$inv % 2}]]
    }
    return [lsort -real -index 5 $res]
}

# A result cache file: a Tcl dict, or "" when absent.
proc ::ushertaper::sizer::cached {file} {
    if {![file exists $file]} { return "" }
    set fh [open $file]; set t [read $fh]; close $fh
    return $t
}
proc ::ushertaper::sizer::cache {file d} {
    file mkdir [file dirname $file]
    ::ushertaper::tiler::write_file $file $d
    return $d
}

# The path delay [s] of a DUT netlist on the bench (mean of rise and fall),
# or "" when it does not settle within the window; the result dict with
# path, dut, energy (mean) added.
proc ::ushertaper::sizer::bench {spice dir corner c_l sense window drv} {
    variable ramp
    if {[catch {::ushertaper::char::driven $spice $dir $corner $drv $c_l $sense $ramp $window 5e-12} r]} {
        if {[string match "*did not settle*" $r]} { return "" }
        return -code error $r
    }
    dict set r path [expr {([dict get $r path_rise] + [dict get $r path_fall]) / 2.0}]
    dict set r dut [expr {([dict get $r dut_rise] + [dict get $r dut_fall]) / 2.0}]
    dict set r energy [expr {([dict get $r e_rise] + [dict get $r e_fall]) / 2.0}]
    return $r
}

# A kit candidate on the bench at (C_L, corner): its result dict (cached),
# with path "" when it does not settle within WINDOW.
proc ::ushertaper::sizer::kit_result {cand c_l corner window drv} {
    set tag [format %.4gf [expr {$c_l * 1e15}]]
    set f [file join [root] results $corner $tag [dict get $cand name].res]
    set c [cached $f]
    if {$c ne "" && [dict get $c window] >= $window} { return $c }
    set sp [kit_netlist [dict get $cand name] [dict get $cand stages]]
    # the driver inverts: the bench's "sense" is the solution's own
    set r [bench $sp [file dirname $sp]/sim_${corner}_$tag $corner $c_l [expr {[dict get $cand inverting] ? "negative" : "positive"}] $window $drv]
    set d [dict merge $cand [dict create window $window path "" dut "" energy ""]]
    if {$r ne ""} { set d [dict merge $d [dict filter $r key path dut energy]] }
    return [cache $f $d]
}

# The kit's smallest solution that meets T at (C_L, corner): the cheapest
# candidate first; "" when none does.
# Those whose estimate from the kit's own Liberty (scaled to the corner by
# the driver's own ratio, and to the bench by the median ratio of the ones
# simulated) is more than kit_margin over T are not simulated.  Returns
# the result dict, or "" when no candidate meets T.
proc ::ushertaper::sizer::kit_smallest {c_l corner t_spec polarity drvcell} {
    variable kit_margin
    set drv [kit_cell $drvcell]
    # the kit's typical Liberty against the corner: the driver alone on the
    # bench against its estimate sets the factor
    set k [expr {$corner eq "tt" ? 1.0 : [driver_delay $drvcell $corner 20e-15] / [driver_delay $drvcell tt 20e-15]}]
    # and the bench against the estimate: the median of what the candidates
    # simulated so far gave (the estimate is the kit's cells as the kit
    # characterised them; ours is the same extraction as our macros')
    set ratios {}
    foreach cand [kit_candidates $c_l] {
        if {$polarity ne "any" && ([dict get $cand inverting] ? "inverting" : "noninverting") ne $polarity} continue
        set est [expr {$k * [kit_estimate [dict get $cand stages] $c_l $drvcell]}]
        set kap [expr {[llength $ratios] >= 5 ? [lindex [lsort -real $ratios] [expr {[llength $ratios] / 2}]] : 1.0}]
        if {$est * $kap > $t_spec * (1.0 + $kit_margin)} continue
        set r [kit_result $cand $c_l $corner [expr {max(2e-9, 3.0 * $t_spec)}] $drv]
        if {[dict get $r path] ne ""} { lappend ratios [expr {[dict get $r path] / $est}] }
        if {[dict get $r path] ne "" && [dict get $r path] <= $t_spec} { return $r }
    }
    return ""
}

# ---- the driver -------------------------------------------------------------

# The driver into a capacitance: lines of its delay and of its output's
# 20-80 % transition over 2..80 fF, from ngspice (cached per corner and
# driver): {a_delay b_delay a_slew b_slew} [s, s/F].
proc ::ushertaper::sizer::driver_line {drvcell corner} {
    set f [file join [root] driver $drvcell.$corner.line]
    set c [cached $f]
    if {$c ne "" && [llength $c] == 4} { return $c }
    set d [file join [root] driver $drvcell.$corner.[pid]]
    file mkdir $d
    set xs {}; set ds {}; set ss {}
    foreach cin {2e-15 10e-15 30e-15 80e-15} {
        lassign [::ushertaper::char::drive_cap [kit_cell $drvcell] $d $corner $cin [set ::ushertaper::sizer::ramp]] dl sl
        lappend xs $cin; lappend ds $dl; lappend ss $sl
    }
    package require ushertaper::fit
    lassign [::ushertaper::fit::line $xs $ds] a b
    lassign [::ushertaper::fit::line $xs $ss] c e
    file delete -force $d
    return [cache $f [list $a $b $c $e]]
}
proc ::ushertaper::sizer::driver_delay {drvcell corner cin} {
    lassign [driver_line $drvcell $corner] a b
    return [expr {$a + $b * $cin}]
}
# The driver's output edge into CIN as the model's stage-1 input edge: its
# 20-80 % transition [s].
proc ::ushertaper::sizer::driver_tau {drvcell corner cin} {
    lassign [driver_line $drvcell $corner] - - c e
    return [expr {$c + $e * $cin}]
}

# ---- ours ---------------------------------------------------------------------

# Our candidates at C_L: stage lists (sizes in unit stages, stage 1 first),
# N 1..n_max, stage 1 s with s C_y <= CIN_MAX.  For each (N, s): the even
# taper that ends at C_L, F = (C_L / (s C_y))^(1/N) >= 2, with every later
# stage rounded down or up; and tapers of smaller F (down to 2, in steps of
# f_step), each stage rounded to the nearest finger, whose last stage then
# drives more than F: the smallest buffer for a loose spec is often one whose
# last stage is not as large as an even taper would make it.
proc ::ushertaper::sizer::candidates {c_l p cin_max polarity} {
    variable n_max
    variable s_max
    variable f_step
    set cy [dict get $p cy]
    set out {}
    set seen [dict create]
    for {set n 1} {$n <= $n_max} {incr n} {
        if {$polarity ne "any" && [::ushertaper::tiler::polarity $n] ne $polarity} continue
        for {set s 1} {$s <= $s_max && $s * $cy <= $cin_max * (1 + 1e-9)} {incr s} {
            if {$c_l <= $s * $cy} continue
            set fe [expr {pow($c_l / ($s * $cy), 1.0 / $n)}]
            if {$n > 1 && $fe < 2.0} continue
            # the even taper to C_L, each later stage down or up
            set combos [list [list $s]]
            for {set i 1} {$i < $n} {incr i} {
                set t [expr {$s * pow($fe, $i)}]
                set next {}
                foreach c $combos {
                    foreach k [lsort -unique -integer [list [expr {max(1, int(floor($t)))}] [expr {max(1, int(ceil($t)))}]]] { lappend next [concat $c $k] }
                }
                set combos $next
            }
            # smaller tapers, nearest fingers
            if {$n > 1} {
                for {set f [expr {$fe / $f_step}]} {$f >= 2.0} {set f [expr {$f / $f_step}]} {
                    set c [list $s]
                    for {set i 1} {$i < $n} {incr i} { lappend c [expr {max(1, int(round($s * pow($f, $i))))}] }
                    lappend combos $c
                }
            }
            foreach c $combos {
                if {[dict exists $seen $c]} continue
                dict set seen $c 1
                lappend out $c
            }
        }
    }
    return $out
}

# A quick lower estimate of a stage list's area (one row: the strips, the
# caps and one tap per 40 um) [um^2], to choose which plans to compute.
proc ::ushertaper::sizer::area_estimate {fingers} {
    set w [expr {2 * [::ushertaper::template::get endcap_w]}]
    foreach k $fingers { set w [expr {$w + [::ushertaper::template::inv_width $k]}] }
    set w [expr {$w + [::ushertaper::template::get tap_w] * floor($w / 40.0)}]
    return [expr {$w * [::ushertaper::template::get height]}]
}

# The plan size of a stage list (cached in memory): {width height rows}.
proc ::ushertaper::sizer::plan_size {fingers} {
    variable sizes
    if {![info exists sizes]} { set sizes [dict create] }
    if {![dict exists $sizes $fingers]} {
        set st [lmap k $fingers { dict create target $k fingers $k slices [list $k] error 0.0 }]
        dict set sizes $fingers [::ushertaper::tiler::plan_size $st]
    }
    return [dict get $sizes $fingers]
}

# The model's path delay of a stage list [s]: the driver into stage 1's
# input, then the calibrated (3).
proc ::ushertaper::sizer::model_path {p fingers c_l drvcell corner} {
    set cin [expr {[lindex $fingers 0] * [dict get $p cy]}]
    return [expr {[driver_delay $drvcell $corner $cin] + [model_dut $p $fingers $c_l $drvcell $corner]}]
}
# The model's delay of the macro alone (A to Y) behind the driver [s]: the
# calibrated (3), stage 1 driven by the driver's edge.
proc ::ushertaper::sizer::model_dut {p fingers c_l drvcell corner} {
    set cin [expr {[lindex $fingers 0] * [dict get $p cy]}]
    return [::ushertaper::model::delay_cal $p $fingers $c_l [driver_tau $drvcell $corner $cin]]
}

# Build (tile and extract, cached by stage list) and simulate one of our
# stage lists on the bench at (C_L, corner).  Returns its result dict.
proc ::ushertaper::sizer::ours_result {fingers c_l corner p drvcell} {
    set drv [kit_cell $drvcell]
    variable top
    set name ut_sz_[join $fingers _]
    # one build per load (a job per load may run beside another)
    set d [file join [root] macros [format %.4gf [expr {$c_l * 1e15}]] $name]
    if {![file exists $d/$name.rc.spice]} {
        set st [lmap k $fingers { dict create target $k fingers $k slices [list $k] error 0.0 }]
        ::ushertaper::macro::build $name $c_l [llength $fingers] $p $d $top/build/mag $top/lef/ushertaper.lef \
            $top/cdl/ushertaper.cdl {} design [list -stages $st]
    }
    set tag [format %.4gf [expr {$c_l * 1e15}]]
    set f [file join [root] results $corner $tag $name.res]
    set model [model_dut $p $fingers $c_l $drvcell $corner]
    set c [cached $f]
    # (the cache holds the simulation; the model's figures follow the
    # parameters of this run)
    if {$c ne ""} { return [dict merge $c [dict create model_dut $model model_path [model_path $p $fingers $c_l $drvcell $corner]]] }
    set window [expr {max(2e-9, 3.0 * $model + 1e-9)}]
    set r [bench $d/$name.rc.spice $d/sim_${corner}_$tag $corner $c_l [::ushertaper::macro::sense [llength $fingers]] $window $drv]
    if {$r eq ""} { return -code error "$name did not settle on the bench at [fmt $c_l F], $corner" }
    lassign [plan_size $fingers] w h rows
    set res [dict create name $name fingers $fingers area [expr {$w * $h}] width $w height $h rows $rows \
                 path [dict get $r path] dut [dict get $r dut] energy [dict get $r energy] model_dut $model \
                 model_path [model_path $p $fingers $c_l $drvcell $corner]]
    return [cache $f $res]
}

# The sizer.  Returns a dict: chosen (a result dict), built (every built
# candidate's result, in the order built), fastest (the model's fastest path
# delay among the candidates), candidates (how many were ranked).
#   opts: -corner tt|ss -polarity any|inverting|noninverting -cin_max F
#         -driver CELL (kit cell name) -params FILE
proc ::ushertaper::sizer::size {c_l t_spec args} {
    variable top
    variable margin
    variable max_builds
    set o [dict merge [dict create -corner ss -polarity any -cin_max 1e-12 -driver sg13g2_inv_1 -params ""] $args]
    set corner [dict get $o -corner]
    ::ushertaper::char::corner $corner
    set pf [expr {[dict get $o -params] ne "" ? [dict get $o -params] : [file join $top params sg13g2_$corner.par]}]
    set p [::ushertaper::model::load_params $pf]
    set driver [dict get $o -driver]
    set cands [candidates $c_l $p [dict get $o -cin_max] [dict get $o -polarity]]
    if {![llength $cands]} { return -code error "no candidate stage list for C_L = [fmt $c_l F] within --cin-max [fmt [dict get $o -cin_max] F]" }
    set ranked {}
    set fastest ""
    foreach f $cands {
        set m [model_path $p $f $c_l $driver $corner]
        if {$fastest eq "" || $m < $fastest} { set fastest $m }
        if {$m <= $t_spec * (1.0 + $margin)} { lappend ranked [list $f $m] }
    }
    if {![llength $ranked]} {
        return -code error "T = [fmt $t_spec s] is below the fastest achievable at $corner, [fmt $fastest s] (calibrated model, driver $driver)"
    }
    say "[llength $cands] candidate stage lists for [fmt $c_l F], T = [fmt $t_spec s] at $corner (driver $driver)"
    # the tiler's exact plan area of the feasible candidates that a quick
    # estimate puts among the smallest (plan_keep of them)
    # (of those the model puts inside T, and of those in the margin above it)
    set keep [expr {[set ::ushertaper::sizer::plan_keep] - 1}]
    set inside {}; set band {}
    foreach r $ranked {
        lassign $r f m
        if {$m <= $t_spec} { lappend inside [list $f $m [area_estimate $f]] } else { lappend band [list $f $m [area_estimate $f]] }
    }
    set ranked [concat [lrange [lsort -real -index 2 $inside] 0 $keep] [lrange [lsort -real -index 2 $band] 0 $keep]]
    set ranked [lmap r $ranked { lassign $r f m; lassign [plan_size $f] w h; list $f $m [expr {$w * $h}] }]
    set ranked [lsort -real -index 2 $ranked]
    say "[llength $ranked] within [expr {round($margin * 100)}] % of T by the model; building the smallest"
    # first the smallest that the model says meet T, until one does; then
    # the still smaller ones within the margin (the model may be pessimistic)
    set built {}
    set chosen ""
    set tried {}
    foreach pass {inside band} {
        foreach r $ranked {
            if {[llength $built] >= $max_builds} break
            lassign $r f m a
            if {$pass eq "inside" && $m > $t_spec} continue
            if {$pass eq "band" && ($m <= $t_spec || ($chosen ne "" && $a >= [dict get $chosen area] - 1e-9))} continue
            if {$f in $tried} continue
            lappend tried $f
            say "  build [join $f /] ([format %.1f $a] um^2, model [fmt $m s])"
            set res [ours_result $f $c_l $corner $p $driver]
            lappend built $res
            set ok [expr {[dict get $res path] <= $t_spec}]
            say "    ngspice [fmt [dict get $res path] s][expr {$ok ? ": meets T" : ""}]"
            if {$ok && ($chosen eq "" || [dict get $res area] < [dict get $chosen area])} { set chosen $res; break }
        }
    }
    if {$chosen eq ""} {
        return -code error "no built candidate meets T = [fmt $t_spec s] at $corner (best built: [fmt [tcl::mathfunc::min {*}[lmap b $built {dict get $b path}]] s])"
    }
    return [dict create chosen $chosen built $built fastest $fastest candidates [llength $cands] params $p]
}
