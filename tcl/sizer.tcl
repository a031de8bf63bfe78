# sizer.tcl -- the smallest macro that meets a delay spec on the fair bench
# (tcl/bench.tcl; the kit's solutions for the same spec: tcl/kitsol.tcl).
#
# The spec T is on the path, the driver's input at 50 % to the load at
# 50 %, judged on the worst edge of Y (as OpenSTA reports it) or, with
# -edge mean, on the mean of both.  The load is C_L at Y, OpenSTA's Pi
# (judged at Y) or a routed net from SPEF (judged at its latest load pin,
# or a named one; a net whose wire alone reaches T is refused before any
# build: tcl/load.tcl).  A candidate meets T when its bench delay is at
# most T (1 - guard): the guard, stated in params/sizer_band.par, covers
# the measured difference between this bench and the independent ones
# (OpenSTA on the macro's Liberty, ngspice on the extraction of the
# macro's GDS; tests/sizer; on a routed net OpenSTA's Elmore wire,
# tests/spine), and when it breaks none of its own views' limits: Y's
# transition on the bench within max_transition, and C_L (a net's whole
# capacitance) within max_capacitance (Y's transition at C_L behind the
# slowest input edge of the Liberty within max_transition, the rule
# views.tcl writes the limit by).
#
# Our candidates: N = 1..6 stages, stage 1 of any size s (s C_y within
# --cin-max), a geometric taper F = (C_L / (s C_y))^(1/N) >= 2 from it, each
# later stage rounded down or up, and smaller tapers.  The calibrated model
# (the driver's delay edge by edge, then k_cal x (3) stage by stage) has a
# measured error band on the path delay [lo, hi] (model over ngspice less
# one, params/sizer_band.par): a candidate whose model delay is above
# (1 + hi) T (1 - guard) cannot meet T.  Every other candidate is built,
# extracted and simulated in order of the tiler's exact plan area until one
# meets T; so no candidate of the list that is smaller than the answer can
# meet T while the band holds.  At most max_builds are built (a count,
# reported when it bites).
#
# Units: F, s, um^2 inside; results cached under build/sizing.

package provide ushertaper::sizer 1.0
package require ushertaper::model
package require ushertaper::tiler
package require ushertaper::char
package require ushertaper::macro
package require ushertaper::units
package require ushertaper::template
package require ushertaper::bench
package require ushertaper::kitsol
package require ushertaper::load

namespace eval ::ushertaper::sizer {
    namespace export *
    variable top [file normalize [file join [file dirname [info script]] ..]]
    variable n_max 6
    variable s_max 16
    # at most this many candidates built per spec
    variable max_builds 40
    # the step between the smaller tapers a candidate list tries
    variable f_step 1.08
    # the model's error band and the guard
    variable band_file [file join $top params sizer_band.par]
}

proc ::ushertaper::sizer::say {msg} { puts "ushertaper sizer: $msg"; flush stdout }
proc ::ushertaper::sizer::fmt {v unit} { return [::ushertaper::units::format_value $v $unit] }

# ---- the band and the guard ------------------------------------------------------
# params/sizer_band.par: "guard G", "guard_net CORNER G" and "band CORNER
# EDGE LO HI" lines (EDGE worst, mean, worst-net, mean-net).
proc ::ushertaper::sizer::band_params {} {
    variable band_file
    variable bands
    if {[info exists bands]} { return $bands }
    set fh [open $band_file]; set t [read $fh]; close $fh
    set bands [dict create]
    foreach line [split $t \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        switch -- [lindex $line 0] {
            guard { dict set bands guard [lindex $line 1] }
            guard_net { dict set bands guard_net [lindex $line 1] [lindex $line 2] }
            band  { dict set bands [lindex $line 1] [lindex $line 2] [lrange $line 3 4] }
            default { return -code error "$band_file: unknown line \"$line\"" }
        }
    }
    return $bands
}
# Whether LD is a routed net (a spef load dict), not a capacitance or a Pi.
proc ::ushertaper::sizer::is_net {ld} {
    return [expr {$ld ne "" && ![string is double -strict $ld] && [dict get $ld kind] eq "spef"}]
}

# The sizer's margin to T (a fraction) for a load LD: a capacitance or a
# Pi (judged at Y, as OpenSTA's arc), guard; a routed net (judged at a load
# pin, where OpenSTA adds the wire by Elmore's delay, above ngspice's),
# guard_net at the net's corner.
proc ::ushertaper::sizer::guard {{ld ""}} {
    if {[is_net $ld]} {
        set c [dict get $ld corner]
        if {![dict exists [band_params] guard_net $c]} { return -code error "no guard on a routed net at $c in [set ::ushertaper::sizer::band_file] (guard_net $c G)" }
        return [dict get [band_params] guard_net $c]
    }
    return [dict get [band_params] guard]
}
# The model's measured error band at CORNER on EDGE: {lo hi}, model over
# ngspice less one; for a routed net (LD a spef load), the band measured on
# nets (EDGE-net).
proc ::ushertaper::sizer::band {corner edge {ld ""}} {
    if {[is_net $ld]} { set edge $edge-net }
    set b [band_params]
    if {![dict exists $b $corner $edge]} { return -code error "no model error band for $corner, $edge edge in [set ::ushertaper::sizer::band_file]" }
    return [dict get $b $corner $edge]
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

# The model's path delays of a stage list, edge by edge: a dict path_rise
# path_fall (Y rising, falling; the driver's input at 50 % to Y at 50 %)
# and dut_rise dut_fall (A to Y) [s]: the driver's delay into stage 1 (s
# C_y) from the kit's Liberty, as the bench takes it, then k_cal x (3)
# stage by stage, stage 1 driven by the extracted driver's edge.  The
# driver inverts: Y rises on A falling for an odd stage count.
proc ::ushertaper::sizer::model_edges {p fingers c_l drvcell corner} {
    set cin [expr {[lindex $fingers 0] * [dict get $p cy]}]
    set s_ar [::ushertaper::bench::driver_slew $drvcell $corner $cin rise]
    set s_af [::ushertaper::bench::driver_slew $drvcell $corner $cin fall]
    set d_ar [::ushertaper::bench::driver_lib $drvcell $corner $cin rise]
    set d_af [::ushertaper::bench::driver_lib $drvcell $corner $cin fall]
    lassign [::ushertaper::model::delay_edges $p $fingers $c_l $s_ar $s_af] m_ar m_af
    if {[llength $fingers] % 2} {
        return [dict create path_rise [expr {$d_af + $m_af}] path_fall [expr {$d_ar + $m_ar}] dut_rise $m_af dut_fall $m_ar]
    }
    return [dict create path_rise [expr {$d_ar + $m_ar}] path_fall [expr {$d_af + $m_af}] dut_rise $m_ar dut_fall $m_af]
}
# The same for a load dict of tcl/load.tcl: the model at the net's whole
# capacitance, plus the wire's own delay to the judged pin (its step
# response, wire_delay in the dict; 0 for a capacitance or a Pi).
proc ::ushertaper::sizer::model_load_edges {p fingers ld drvcell corner} {
    set m [model_edges $p $fingers [dict get $ld total] $drvcell $corner]
    set w [expr {[dict exists $ld wire_delay] ? [lindex [dict get $ld wire_delay] 1] : 0.0}]
    foreach k {path_rise path_fall dut_rise dut_fall} { dict set m $k [expr {[dict get $m $k] + $w}] }
    return $m
}
# The model's path delay judged on EDGE (worst or mean) [s]; LD a
# capacitance or a load dict.
proc ::ushertaper::sizer::model_path {p fingers ld drvcell corner {edge worst}} {
    if {[string is double -strict $ld]} { set ld [::ushertaper::load::lumped $ld] }
    return [lindex [::ushertaper::bench::judged [model_load_edges $p $fingers $ld $drvcell $corner] $edge] 0]
}

# The load of a spec at CORNER: a capacitance [F], or {pi R C_NEAR C_FAR},
# or {spef FILE NET PIN NETLIST} (PIN, NETLIST may be ""): a load dict
# with wire_delay {pin delay} (the wire's step response to the judged pin,
# cached under build/sizing/wire).
proc ::ushertaper::sizer::load_at {spec corner} {
    if {[string is double -strict $spec]} { return [::ushertaper::load::lumped $spec] }
    switch -- [lindex $spec 0] {
        pi   { return [::ushertaper::load::pi {*}[lrange $spec 1 3]] }
        spef {
            lassign $spec - file net pin netlist
            set ld [::ushertaper::load::spef $file $net $corner $pin [expr {$netlist eq "" ? {} : [::ushertaper::load::read_netlist $netlist]}]]
            set f [file join [::ushertaper::bench::root] wire $corner [dict get $ld tag].wire]
            set w [::ushertaper::bench::cached $f]
            if {$w eq ""} {
                set d [sim_dir [file dirname $f] [dict get $ld tag]]
                set w [::ushertaper::bench::cache $f [::ushertaper::load::wire_delay $ld $d]]
                file delete -force $d
            }
            return [dict set ld wire_delay $w]
        }
        default { return -code error "unknown load \"$spec\" (a capacitance, pi R C_near C_far, or spef FILE NET PIN NETLIST)" }
    }
}

# The tiled and extracted stage list at C_L (cached by stage list and load):
# its folder, holding NAME.rc.spice.  Built in a folder of this process's
# and renamed into place unless another process got there first (sizers of
# the same load may run side by side); once in place it is only read.
proc ::ushertaper::sizer::built {fingers c_l p} {
    variable top
    set name ut_sz_[join $fingers _]
    set d [file join [::ushertaper::bench::root] macros [format %.4gf [expr {$c_l * 1e15}]] $name]
    if {![file exists $d/$name.rc.spice]} {
        set st [lmap k $fingers { dict create target $k fingers $k slices [list $k] error 0.0 }]
        set mine $d.[pid]
        ::ushertaper::macro::build $name $c_l [llength $fingers] $p $mine $top/build/mag $top/lef/ushertaper.lef \
            $top/cdl/ushertaper.cdl {} design [list -stages $st]
        if {[file exists $d/$name.rc.spice] || [catch {file rename $mine $d}]} { file delete -force $mine }
    }
    return $d
}

# A simulation folder of this process's under DIR (removed by done_sim once
# its results are read): benches of one macro may run side by side.
proc ::ushertaper::sizer::sim_dir {dir what} { return [file join $dir $what.[pid]] }

# The largest output transition a macro's views allow [s]: the Liberty's
# max_transition, the slowest input edge of its grid.
proc ::ushertaper::sizer::max_transition {} { return [lindex $::ushertaper::char::slews end] }

# Build and simulate one of our stage lists at (load, corner): its result
# dict (cached): name fingers area width height rows, the bench's
# path_rise path_fall spice_rise spice_fall drv_rise drv_fall a_cin
# dut_rise dut_fall dut y_slew_rise y_slew_fall energy [s, um^2, J], and
# for a net pin_rise pin_fall (the judged pins), arc_rise arc_fall (A to
# Y), pin_slew_rise pin_slew_fall.  LD: a capacitance or a load dict.
proc ::ushertaper::sizer::result {fingers ld corner p drvcell} {
    if {[string is double -strict $ld]} { set ld [::ushertaper::load::lumped $ld] }
    set c_l [dict get $ld total]
    set name ut_sz_[join $fingers _]
    set tag [dict get $ld tag]
    set f [res_file $name $tag $corner $drvcell]
    set c [::ushertaper::bench::cached $f]
    if {$c ne ""} { return $c }
    set d [built $fingers $c_l $p]
    set sd [sim_dir $d sim_${corner}_$tag]
    set r [on_bench $d/$name.rc.spice $sd $fingers $ld $corner $p $drvcell]
    file delete -force $sd
    lassign [plan_size $fingers] w h rows
    set res [dict create name $name fingers $fingers area [expr {$w * $h}] width $w height $h rows $rows]
    foreach k {path_rise path_fall spice_rise spice_fall drv_rise drv_fall a_cin dut_rise dut_fall dut y_slew_rise y_slew_fall energy} { dict set res $k [dict get $r $k] }
    if {[dict get $ld kind] ne "lumped"} {
        foreach k {pin_rise pin_fall arc_rise arc_fall pin_slew_rise pin_slew_fall} { dict set res $k [dict get $r $k] }
    }
    return [::ushertaper::bench::cache $f $res]
}

# An extracted netlist SPICE of stage list FINGERS on the bench at (load
# LD, CORNER), simulated in DIR: bench::run's dict, its settling window from
# the model (three times its path and 1 ns, at least 2 ns); an error when a
# delay does not settle.  (The sizer's candidates and make macro-verify's
# built macros alike.)
proc ::ushertaper::sizer::on_bench {spice dir fingers ld corner p drvcell} {
    set window [expr {max(2e-9, 3.0 * [model_path $p $fingers $ld $drvcell $corner] + 1e-9)}]
    set r [::ushertaper::bench::run $spice $dir $corner $ld [::ushertaper::macro::sense [llength $fingers]] $window \
               [::ushertaper::bench::kit_cell $drvcell]]
    if {$r eq ""} {
        return -code error "[file rootname [file rootname [file tail $spice]]] did not settle on the bench with [dict get $ld desc] at $corner within [fmt $window s]"
    }
    return $r
}

# The cache file of a result on the load tagged TAG (a driver other than
# sg13g2_inv_1 has a folder of its own).
proc ::ushertaper::sizer::res_file {name tag corner drvcell} {
    return [file join [::ushertaper::bench::root] results $corner $tag [expr {$drvcell eq "sg13g2_inv_1" ? "" : $drvcell}] $name.res]
}

# The result with slow_slew added (cached with it): Y's worst transition at
# C_L behind the slowest input edge of the Liberty grid, what sets the
# macro's max_capacitance [s] (C_L: the load's whole capacitance, as
# OpenSTA holds a net's capacitance against max_capacitance).  Simulated
# only for a candidate that meets T on the bench: the others are refused
# whatever their limits.  LD: a capacitance or a load dict.
proc ::ushertaper::sizer::with_slow {res ld corner p drvcell} {
    if {[dict exists $res slow_slew]} { return $res }
    if {[string is double -strict $ld]} { set ld [::ushertaper::load::lumped $ld] }
    set c_l [dict get $ld total]
    set fingers [dict get $res fingers]
    set name [dict get $res name]
    set tag [dict get $ld tag]
    set d [built $fingers $c_l $p]
    set n [llength $fingers]
    set sd [sim_dir $d slow_${corner}_$tag]
    set slow [lindex [::ushertaper::char::timing $d/$name.rc.spice $sd $corner [lindex $fingers end] \
                          [list [max_transition]] [list $c_l] [::ushertaper::macro::sense $n] [expr {0.3e-9 * ($n - 1)}] 10e-12] 0]
    file delete -force $sd
    dict set res slow_slew [expr {max([lindex $slow 4], [lindex $slow 5])}]
    return [::ushertaper::bench::cache [res_file $name $tag $corner $drvcell] $res]
}

# The limits of its own views that a result breaks: a list of sentences
# (empty when none; a result without slow_slew is judged on the bench's
# transition alone).
proc ::ushertaper::sizer::violations {res c_l} {
    set mt [max_transition]
    set out {}
    set y [expr {max([dict get $res y_slew_rise], [dict get $res y_slew_fall])}]
    if {$y > $mt} {
        lappend out "max_transition: Y's transition on the bench, [fmt $y s], is above max_transition [fmt $mt s]"
    }
    if {[dict exists $res slow_slew] && [dict get $res slow_slew] > $mt} {
        lappend out "max_capacitance: below C_L = [fmt $c_l F] (Y's transition at C_L behind the slowest input edge, [fmt $mt s], is [fmt [dict get $res slow_slew] s])"
    }
    return $out
}

# A result judged against T on EDGE with the guard: the result dict with
# path (the judged delay), edge_set (rise, fall or mean), model_path (on
# EDGE), model_rise, model_fall, model_dut, t_eff, violations and meets (1
# when the path is within T (1 - guard) and no limit is broken) added.
proc ::ushertaper::sizer::verdict {res ld t_spec edge p drvcell corner} {
    if {[string is double -strict $ld]} { set ld [::ushertaper::load::lumped $ld] }
    set t_eff [expr {$t_spec * (1.0 - [guard $ld])}]
    lassign [::ushertaper::bench::judged $res $edge] path which
    set m [model_load_edges $p [dict get $res fingers] $ld $drvcell $corner]
    set v [violations $res [dict get $ld total]]
    return [dict merge $res [dict create path $path edge_set $which t_eff $t_eff violations $v \
        model_path [lindex [::ushertaper::bench::judged $m $edge] 0] \
        model_rise [dict get $m path_rise] model_fall [dict get $m path_fall] \
        model_dut [expr {([dict get $m dut_rise] + [dict get $m dut_fall]) / 2.0}] \
        meets [expr {$path <= $t_eff && ![llength $v]}]]]
}

# The options of size and judge, checked; the parameters loaded.
proc ::ushertaper::sizer::setup {args} {
    variable top
    variable max_builds
    set o [dict merge [dict create -corner ss -polarity any -cin_max 1e-12 -driver sg13g2_inv_1 -params "" -edge worst -max_builds $max_builds] $args]
    ::ushertaper::char::corner [dict get $o -corner]
    ::ushertaper::bench::check_edge [dict get $o -edge]
    ::ushertaper::bench::check_driver [dict get $o -driver]
    ::ushertaper::model::check_polarity [dict get $o -polarity]
    if {![string is integer -strict [dict get $o -max_builds]] || [dict get $o -max_builds] < 1} {
        return -code error "--max-builds is a whole number of at least 1, got \"[dict get $o -max_builds]\""
    }
    set pf [expr {[dict get $o -params] ne "" ? [dict get $o -params] : [file join $top params sg13g2_[dict get $o -corner].par]}]
    dict set o p [::ushertaper::model::load_params $pf]
    return $o
}

# A lower bound of a stage list's plan area [um^2]: the end caps and every
# stage as one strip in one row.  (A stage of k fingers split into j <= R
# strips of R rows covers R inv_width(ceil(k/j)) >= inv_width(k) of row
# length, inv_width being a positive offset plus a whole number of pitches
# growing with k; the caps span every row; taps only add.)
proc ::ushertaper::sizer::area_bound {fingers} {
    set w [expr {[::ushertaper::template::slice_width ut_capl] + [::ushertaper::template::slice_width ut_capr]}]
    foreach k $fingers { set w [expr {$w + [::ushertaper::template::inv_width $k]}] }
    return [expr {$w * [::ushertaper::template::get height]}]
}

# The candidates within the model's band of T: a list of {fingers
# model_delay area_bound}; the model's fastest delay; how many candidates.
proc ::ushertaper::sizer::in_band {ld t_eff o} {
    if {[string is double -strict $ld]} { set ld [::ushertaper::load::lumped $ld] }
    set p [dict get $o p]
    set corner [dict get $o -corner]
    set edge [dict get $o -edge]
    set c_l [dict get $ld total]
    lassign [band $corner $edge $ld] lo hi
    set cands [candidates $c_l $p [dict get $o -cin_max] [dict get $o -polarity]]
    if {![llength $cands]} { return -code error "no candidate stage list for C_L = [fmt $c_l F] within --cin-max [fmt [dict get $o -cin_max] F]" }
    set fastest ""
    set inside {}
    foreach f $cands {
        set m [model_path $p $f $ld [dict get $o -driver] $corner $edge]
        if {$fastest eq "" || $m < $fastest} { set fastest $m }
        if {$m <= (1.0 + $hi) * $t_eff} { lappend inside [list $f $m [area_bound $f]] }
    }
    return [list [lsort -real -index 2 $inside] $fastest [llength $cands]]
}

# The next candidate in order of exact plan area (then model delay, then the
# list itself): POOLVAR holds {fingers model area} of those whose exact
# plan is known, QUEUEVAR the others, by their area bound.  An exact plan is
# computed only while a queued bound could still undercut the pool's
# smallest.  Returns {fingers model area}, or "" when both are empty.
proc ::ushertaper::sizer::next_by_area {poolvar queuevar} {
    upvar 1 $poolvar pool $queuevar queue
    while {[llength $queue]} {
        set best [expr {[llength $pool] ? [lindex [lsort -real -index 2 $pool] 0 2] : ""}]
        lassign [lindex $queue 0] f m lb
        if {$best ne "" && $lb > $best + 1e-9} break
        set queue [lrange $queue 1 end]
        lassign [plan_size $f] w h
        lappend pool [list $f $m [expr {$w * $h}]]
    }
    if {![llength $pool]} { return "" }
    set pool [lsort -dictionary -index 0 $pool]
    set pool [lsort -real -index 1 $pool]
    set pool [lsort -real -index 2 $pool]
    set next [lindex $pool 0]
    set pool [lrange $pool 1 end]
    return $next
}

# The wire's share of the path, in words: "" for a capacitance.
proc ::ushertaper::sizer::wire_words {ld t} {
    if {[dict get $ld kind] ne "spef"} { return "" }
    lassign [dict get $ld wire_delay] pin w
    return "the wire alone (an ideal step at Y) takes [fmt $w s] to $pin, [format %.0f [expr {100.0 * $w / $t}]] % of [fmt $t s]"
}

# The sizer.  LOAD: a capacitance [F] or a load spec of load_at (a Pi or a
# routed net); T is judged at the load's judged pin.  Returns a dict:
# chosen (a judged result), built (every built candidate's judged result,
# in the order built), in_band (the candidates the model's band admits:
# {fingers model area_bound}), fastest (the model's fastest path delay
# among the candidates), candidates (how many), guard, band, edge, t_eff,
# params, load (the load dict at the corner).
#   opts: -corner tt|ss|... -polarity any|inverting|noninverting -cin_max F
#         -driver CELL (a kit inverter) -params FILE -edge worst|mean
#         -max_builds N
# A net whose wire alone (its step response from Y to the judged pin)
# reaches T (1 - guard) is refused before any build: no buffer meets T
# there, whatever its size.
proc ::ushertaper::sizer::size {load t_spec args} {
    set o [setup {*}$args]
    set corner [dict get $o -corner]
    set edge [dict get $o -edge]
    set drv [dict get $o -driver]
    set p [dict get $o p]
    set ld [load_at $load $corner]
    set t_eff [expr {$t_spec * (1.0 - [guard $ld])}]
    set c_l [dict get $ld total]
    lassign [dict get $ld wire_delay] wpin wire
    if {$wire >= $t_eff} {
        return -code error "the wire forbids T = [fmt $t_spec s] at $corner: [wire_words $ld $t_spec] (T less the [format %.1f [expr {100 * [guard $ld]}]] % guard is [fmt $t_eff s]); a larger buffer cannot fix a resistive net: shorten or widen it, or move the macro to its centre (README, Large load nets)"
    }
    lassign [in_band $ld $t_eff $o] inside fastest ncand
    if {![llength $inside]} {
        return -code error "T = [fmt $t_spec s] is below the fastest achievable at $corner on the $edge edge, [fmt $fastest s] (calibrated model, driver $drv, guard [format %.1f [expr {100 * [guard $ld]}]] %)[expr {$wire > 0 ? "; [wire_words $ld $fastest]" : ""}]"
    }
    set n [llength $inside]
    lassign [band $corner $edge $ld] lo hi
    say "$ncand candidate stage lists for [dict get $ld desc] ([fmt $c_l F] in all), T = [fmt $t_spec s] at $corner on the $edge edge (driver $drv)"
    if {$wire > 0} { say "[wire_words $ld $t_spec]" }
    say "$n within the model's band ([format %+.1f [expr {100 * $lo}]] .. [format %+.1f [expr {100 * $hi}]] %) of T (1 - [format %.1f [expr {100 * [guard $ld]}]] % guard) = [fmt $t_eff s]; building in order of area"
    set builtl {}
    set chosen ""
    set pool {}
    set queue $inside
    set i 0
    while {[set r [next_by_area pool queue]] ne ""} {
        incr i
        lassign $r f m a
        if {[llength $builtl] >= [dict get $o -max_builds]} {
            return -code error "the build limit ([dict get $o -max_builds]) bites: [expr {$n - $i + 1}] of $n candidates within the model's band remain unbuilt (the next [join $f /], [format %.1f $a] um^2) and none built meets T = [fmt $t_spec s] at $corner; raise --max-builds"
        }
        say "  candidate $i of $n: [join $f /] ([format %.1f $a] um^2, model [fmt $m s])"
        set res [result $f $ld $corner $p $drv]
        if {[lindex [::ushertaper::bench::judged $res $edge] 0] <= $t_eff} { set res [with_slow $res $ld $corner $p $drv] }
        set res [verdict $res $ld $t_spec $edge $p $drv $corner]
        lappend builtl $res
        set why [expr {[dict get $res path] > $t_eff ? "misses" : "meets"}]
        say "    ngspice rise [fmt [dict get $res path_rise] s], fall [fmt [dict get $res path_fall] s]: $why[expr {[llength [dict get $res violations]] ? "; breaks [join [dict get $res violations] {; }]" : ""}]"
        if {[dict get $res meets]} { set chosen $res; break }
    }
    if {$chosen eq ""} {
        return -code error "none of the $n candidates within the model's band meets T = [fmt $t_spec s] at $corner on the $edge edge within its limits (fastest built: [fmt [tcl::mathfunc::min {*}[lmap b $builtl {dict get $b path}]] s])"
    }
    return [dict create chosen $chosen built $builtl in_band $inside fastest $fastest candidates $ncand \
                guard [guard $ld] band [list $lo $hi] edge $edge t_eff $t_eff params $p load $ld]
}

# A given stage list judged on the bench (--stages): the judged result.
# LOAD as for size.
proc ::ushertaper::sizer::judge {load t_spec fingers args} {
    set o [setup {*}$args]
    foreach k $fingers {
        if {![string is integer -strict $k] || $k < 1 || $k > 4096} { return -code error "--stages lists whole finger counts from 1, got \"[join $fingers /]\"" }
    }
    set ld [load_at $load [dict get $o -corner]]
    set res [with_slow [result $fingers $ld [dict get $o -corner] [dict get $o p] [dict get $o -driver]] $ld [dict get $o -corner] [dict get $o p] [dict get $o -driver]]
    set v [verdict $res $ld $t_spec [dict get $o -edge] [dict get $o p] [dict get $o -driver] [dict get $o -corner]]
    dict set v load $ld
    return $v
}
