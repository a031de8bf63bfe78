# model.tcl -- the tapered-buffer performance model of Cherkauer and Friedman,
# "A Design Methodology for Low Power, Reduced Area, Reliable CMOS Buffers".
# Equation numbers below are the paper's.
#
# Units: capacitance F, time s, power W, frequency Hz, voltage V, current A,
# area um^2.  Degradation (9) is in units of <J_BB0> (relative).
#
# A parameter set is a dict with the keys
#   vdd                 supply (V)
#   alpha_n alpha_p     alpha-power exponents (Sakurai and Newton)
#   vth_n vth_p         threshold magnitudes (V)
#   vd0_n vd0_p         saturation-voltage parameters V_D0 (V)
#   id0_n id0_p         drain current at V_GS = V_DS = V_DD of the unit stage (A)
#   cx cy               split-capacitor model: output and input capacitance
#                       of the unit (first) stage (F)
#   a_oh a_ctv          area overhead per stage and active area per unit (um^2)
#   jbb0                <J_BB0>, average bond-breaking current density (relative)
# The load, frequency and N are arguments.

package provide ushertaper::model 1.0
package require ushertaper::units

namespace eval ::ushertaper::model {
    namespace export *
    # The largest N the discrete searches look at.
    variable n_search_max 40
    # Products the paper shows to have their minimum at N = 0 or N = infinity.
    variable unrealisable_products {{power} {area} {degradation} {area power}}
    variable criteria {delay power area degradation}
}

# A value in the units a designer reads (ps, fF, pF, mW) for messages.
proc ::ushertaper::model::fmt {v unit} {
    if {![string is double -strict $v]} { return "\"$v\"" }
    return [::ushertaper::units::format_value $v $unit]
}

proc ::ushertaper::model::check_load {p c_l} {
    if {![string is double -strict $c_l] || $c_l <= 0} {
        return -code error "load capacitance C_L must be positive, got [fmt $c_l F]"
    }
    if {$c_l < [dict get $p cy]} {
        return -code error "load capacitance C_L ([fmt $c_l F]) is below the unit stage's input capacitance C_y ([fmt [dict get $p cy] F]): no buffer is needed"
    }
}

proc ::ushertaper::model::check_stages {n} {
    if {![string is integer -strict $n] || $n <= 0} {
        return -code error "number of stages N must be a positive integer, got \"$n\""
    }
}

# (2) tapering factor F = (C_L/C_y)^(1/N)
proc ::ushertaper::model::taper {p c_l n} {
    check_load $p $c_l
    check_stages $n
    return [expr {pow($c_l / [dict get $p cy], 1.0 / $n)}]
}

# Sakurai-Newton velocity-saturation factor shared by (4), (5) and (7):
#   0.9/0.8 + V_D0/(0.8 V_DD) ln(10 V_D0 / (e V_DD))
proc ::ushertaper::model::sat_factor {vd0 vdd} {
    return [expr {0.9/0.8 + $vd0/(0.8*$vdd) * log(10.0*$vd0/(exp(1.0)*$vdd))}]
}

# (4) K_HL: pull-down transition, with V_D0p and the NMOS alpha and v_Tn,
# exactly as the paper writes it.
proc ::ushertaper::model::k_hl {p} {
    set vdd [dict get $p vdd]
    set vtn [expr {[dict get $p vth_n] / $vdd}]
    set an  [dict get $p alpha_n]
    return [expr {[sat_factor [dict get $p vd0_p] $vdd] * (0.5 - (1.0-$vtn)/(1.0+$an)) + 0.5}]
}

# (5) K_LH
proc ::ushertaper::model::k_lh {p} {
    set vdd [dict get $p vdd]
    set vtp [expr {[dict get $p vth_p] / $vdd}]
    set ap  [dict get $p alpha_p]
    return [expr {[sat_factor [dict get $p vd0_n] $vdd] * (0.5 - (1.0-$vtp)/(1.0+$ap)) + 0.5}]
}

# (7) K_PSC for one device type (suffix n or p).
proc ::ushertaper::model::k_psc_of {p t} {
    set vdd [dict get $p vdd]
    set a   [dict get $p alpha_$t]
    set vt  [expr {[dict get $p vth_$t] / $vdd}]
    return [expr {[sat_factor [dict get $p vd0_$t] $vdd] / ($a + 1.0) / pow(2.0, $a - 1.0)
                  * pow(1.0 - 2.0*$vt, $a + 1.0) / pow(1.0 - $vt, $a)}]
}

# (7) K_PSC of the inverter: the mean of the NMOS and PMOS values
# (they are equal for the paper's symmetric Table III).
proc ::ushertaper::model::k_psc {p} {
    return [expr {0.5 * ([k_psc_of $p n] + [k_psc_of $p p])}]
}

# (11) K_P = V_DD^2 f (1 + K_PSC)   [W/F]
proc ::ushertaper::model::k_p {p f_hz} {
    return [expr {pow([dict get $p vdd], 2) * $f_hz * (1.0 + [k_psc $p])}]
}

# Sum of all stage input capacitances relative to C_y, the geometric series
# (C_L/C_y - 1)/(F - 1) that appears in (6) and (8).  For N = 1 it is 1.
proc ::ushertaper::model::stage_sum {p c_l n} {
    set r [expr {$c_l / [dict get $p cy]}]
    set f [taper $p $c_l $n]
    if {abs($f - 1.0) < 1e-12} { return [expr {double($n)}] }
    return [expr {($r - 1.0) / ($f - 1.0)}]
}

# (3) propagation delay [s].
#   t = N V_DD (C_x + F C_y) (K_HL + K_LH)/2 / I_D0
# With unequal NMOS and PMOS currents each transition is divided by its own
# current, (K_HL/I_D0n + K_LH/I_D0p)/2; for I_D0n = I_D0p this is (3) as printed.
proc ::ushertaper::model::delay {p c_l n} {
    set f [taper $p $c_l $n]
    set stage_load [expr {[dict get $p cx] + $f * [dict get $p cy]}]
    return [expr {$n * [dict get $p vdd] * $stage_load
                  * 0.5 * ([k_hl $p]/[dict get $p id0_n] + [k_lh $p]/[dict get $p id0_p])}]
}

# (3) in its per-stage form, for a stage list of any sizes, each stage's
# input edge its own.  (3) adds up Sakurai and Newton's delay of N equal
# stages: an input-slope term, the first term of (4) and (5) (the previous
# stage's transition, sat_factor V_DD X / I_D0, times 1/2 - (1 - v_T)/(1 +
# alpha)), plus half of the stage's load over its current.  Here, per stage:
#   X_i = (C_x f_i + C_y f_(i+1)) / f_i, stage i's load per unit drive (C_L
#         after the last); FINGERS the sizes f_i in unit stages, stage 1 first;
#   the edges are 20-80 % transitions, the convention of the bench and of
#         the Liberty (a stage's is 0.6 of the 0-100 % transition above);
#   the currents carry the channel-length modulation of the fit: the mean
#         current while the output swings its first half is
#         I_D0 (1 - lambda V_DD / 4);
#   falling output: a_HL 0.6 V_DD X_(i-1) / I_D0p + V_DD X_i / (2 I_n)
#   rising output:  a_LH 0.6 V_DD X_(i-1) / I_D0n + V_DD X_i / (2 I_p)
# (a_HL = K_HL - 1/2, a_LH = K_LH - 1/2, I_n, I_p the CLM currents), their
# mean.  Stage 1's input edge is TAU_IN, its 20-80 % transition (the
# driver's); without it stage 1 sees an edge like its own.  With lambda = 0,
# 0-100 % edges and an even taper from the unit stage this is (3) as printed
# (for equal NMOS and PMOS currents).  [s]
proc ::ushertaper::model::delay_stages {p fingers c_l {tau_in ""}} {
    set t 0.0
    foreach st [stage_edges $p $fingers $c_l $tau_in $tau_in] {
        lassign $st hl lh
        set t [expr {$t + ($hl + $lh) / 2.0}]
    }
    return $t
}

# The same stages edge by edge: a list, stage 1 first, of {hl lh}, each
# stage's delay with its output falling (hl) and rising (lh) [s].  Stage
# 1's input edge is TAU_RISE when it rises (its output then falls) and
# TAU_FALL when it falls; "" for both: an edge like its own.
proc ::ushertaper::model::stage_edges {p fingers c_l tau_rise tau_fall} {
    set vdd [dict get $p vdd]
    set in0 [dict get $p id0_n]; set ip0 [dict get $p id0_p]
    set ln [expr {[dict exists $p lambda_n] ? [dict get $p lambda_n] : 0.0}]
    set lp [expr {[dict exists $p lambda_p] ? [dict get $p lambda_p] : 0.0}]
    set in [expr {$in0 * (1.0 - $ln * $vdd / 4.0)}]
    set ip [expr {$ip0 * (1.0 - $lp * $vdd / 4.0)}]
    set edge 0.6
    set ahl [expr {[k_hl $p] - 0.5}]
    set alh [expr {[k_lh $p] - 0.5}]
    # the slope coefficients alone, for a given input edge
    set shl [expr {0.5 - (1.0 - [dict get $p vth_n] / $vdd) / (1.0 + [dict get $p alpha_n])}]
    set slh [expr {0.5 - (1.0 - [dict get $p vth_p] / $vdd) / (1.0 + [dict get $p alpha_p])}]
    set n [llength $fingers]
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        set f [lindex $fingers $i]
        set load [expr {$i + 1 < $n ? [lindex $fingers $i+1] * [dict get $p cy] : $c_l}]
        lappend xs [expr {([dict get $p cx] * $f + $load) / $f}]
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $xs $i]
        if {$i > 0 || $tau_rise eq ""} {
            set xp [lindex $xs [expr {max(0, $i - 1)}]]
            set hl [expr {$ahl * $edge * $vdd * $xp / $ip0 + $vdd * $x / (2.0 * $in)}]
            set lh [expr {$alh * $edge * $vdd * $xp / $in0 + $vdd * $x / (2.0 * $ip)}]
        } else {
            set hl [expr {$shl * $tau_rise + $vdd * $x / (2.0 * $in)}]
            set lh [expr {$slh * $tau_fall + $vdd * $x / (2.0 * $ip)}]
        }
        lappend out [list $hl $lh]
    }
    return $out
}

# The calibrated delay of a stage list edge by edge: {rise fall}, the delay
# from A rising and from A falling to Y [s] (k_cal x the alternating sums of
# stage_edges; their mean is delay_cal).  TAU_RISE, TAU_FALL: A's rising
# and falling 20-80 % transitions.
proc ::ushertaper::model::delay_edges {p fingers c_l tau_rise tau_fall} {
    set k [expr {[dict exists $p k_cal] ? [dict get $p k_cal] : 1.0}]
    set r 0.0; set f 0.0
    set i 0
    foreach st [stage_edges $p $fingers $c_l $tau_rise $tau_fall] {
        lassign $st hl lh
        # A rising: stage 1's output falls, stage 2's rises, ...
        if {$i % 2} { set r [expr {$r + $lh}]; set f [expr {$f + $hl}] } else { set r [expr {$r + $hl}]; set f [expr {$f + $lh}] }
        incr i
    }
    return [list [expr {$k * $r}] [expr {$k * $f}]]
}

# The calibrated delay: k_cal x (3) in its per-stage form [s] (k_cal from
# chains of slices, scripts/calibrate.tcl; 1 when the parameters carry none).
proc ::ushertaper::model::delay_cal {p fingers c_l {tau_in ""}} {
    set k [expr {[dict exists $p k_cal] ? [dict get $p k_cal] : 1.0}]
    return [expr {$k * [delay_stages $p $fingers $c_l $tau_in]}]
}

# (6) total power, dynamic plus short-circuit [W] at switching frequency f_hz.
proc ::ushertaper::model::power {p c_l n f_hz} {
    set f [taper $p $c_l $n]
    return [expr {[k_p $p $f_hz] * ([dict get $p cx] + $f * [dict get $p cy]) * [stage_sum $p $c_l $n]}]
}

# (8) area [um^2]
proc ::ushertaper::model::area {p c_l n} {
    return [expr {$n * [dict get $p a_oh] + [stage_sum $p $c_l $n] * [dict get $p a_ctv]}]
}

# (9) average bond-breaking current density, in units of <J_BB0>, at f_hz.
proc ::ushertaper::model::degradation {p c_l n f_hz} {
    set f [taper $p $c_l $n]
    set jbb0 [expr {[dict exists $p jbb0] ? [dict get $p jbb0] : 1.0}]
    return [expr {$f_hz * ([dict get $p cx] + $f * [dict get $p cy]) * $jbb0}]
}

# One criterion by name.
proc ::ushertaper::model::criterion {name p c_l n f_hz} {
    switch -- $name {
        delay       { return [delay $p $c_l $n] }
        power       { return [power $p $c_l $n $f_hz] }
        area        { return [area $p $c_l $n] }
        degradation { return [degradation $p $c_l $n $f_hz] }
        default     { return -code error "unknown criterion \"$name\" (use delay, power, area, degradation)" }
    }
}

# Normalise a product given as a list of criteria (or a string such as
# "delay-power-area") to a sorted, duplicate-free list; refuse the four
# products that have no finite minimum.
proc ::ushertaper::model::product_terms {product} {
    variable criteria
    variable unrealisable_products
    set terms [lsort -unique [split [string map {- " " * " " , " "} $product]]]
    set terms [lsearch -all -inline -not -exact $terms ""]
    if {[llength $terms] == 0} { return -code error "empty product" }
    foreach t $terms {
        if {$t ni $criteria} {
            return -code error "unknown criterion \"$t\" in product \"$product\" (use delay, power, area, degradation)"
        }
    }
    if {$terms in $unrealisable_products} {
        return -code error "the [join $terms -] product has its minimum at N = 0 or N = infinity (physically unrealisable, see the paper section III.A); include delay"
    }
    return $terms
}

proc ::ushertaper::model::product_value {p terms c_l n f_hz} {
    set v 1.0
    foreach t $terms { set v [expr {$v * [criterion $t $p $c_l $n $f_hz]}] }
    return $v
}

# Polarity of an N-stage buffer: odd N inverts.
proc ::ushertaper::model::polarity_of {n} {
    return [expr {$n % 2 ? "inverting" : "noninverting"}]
}

proc ::ushertaper::model::check_polarity {pol} {
    if {$pol ni {inverting noninverting any}} {
        return -code error "unknown polarity \"$pol\" (use inverting, noninverting or any)"
    }
}

# Unconstrained N_opt over discrete N for one polarity (or "any"):
# the N in 1..n_search_max with the smallest product value.
proc ::ushertaper::model::n_opt {p product c_l f_hz {polarity any}} {
    variable n_search_max
    check_polarity $polarity
    set terms [product_terms $product]
    check_load $p $c_l
    set best ""
    for {set n 1} {$n <= $n_search_max} {incr n} {
        if {$polarity ne "any" && [polarity_of $n] ne $polarity} continue
        set v [product_value $p $terms $c_l $n $f_hz]
        if {$best eq "" || $v < $bestv} { set best $n; set bestv $v }
    }
    return $best
}

# The paper's table entry: the best N of each polarity, as a sorted pair.
proc ::ushertaper::model::n_opt_pair {p product c_l f_hz} {
    return [lsort -integer [list [n_opt $p $product $c_l $f_hz inverting] \
                                 [n_opt $p $product $c_l $f_hz noninverting]]]
}

# (10) the largest N whose power (6) stays within p_max [W]; 0 when no N does.
proc ::ushertaper::model::n_pmax {p c_l f_hz p_max} {
    check_load $p $c_l
    if {![string is double -strict $p_max] || $p_max <= 0} {
        return -code error "maximum power must be positive, got [fmt $p_max W]"
    }
    set r   [expr {$c_l / [dict get $p cy]}]
    set kp  [k_p $p $f_hz]
    set num [expr {$kp * [dict get $p cx] * ($r - 1.0) + $p_max}]
    set den [expr {$p_max - $kp * [dict get $p cy] * ($r - 1.0)}]
    if {$den <= 0} { return 0 }
    set ratio [expr {$num / $den}]
    if {$ratio <= 1.0} { return 0 }
    # A tiny tolerance keeps an exact integer from flooring one below.
    return [expr {int(floor(log($r) / log($ratio) + 1e-9))}]
}

# Bounds of N from a maximum delay [s]: delay (3) is convex in N, so the
# N with delay <= t_max form one interval.  Returns {n_lo n_hi} or {} when
# no N meets the delay.
proc ::ushertaper::model::n_delay_bounds {p c_l t_max} {
    variable n_search_max
    check_load $p $c_l
    if {![string is double -strict $t_max] || $t_max <= 0} {
        return -code error "maximum delay must be positive, got [fmt $t_max s]"
    }
    set ok {}
    for {set n 1} {$n <= $n_search_max} {incr n} {
        if {[delay $p $c_l $n] <= $t_max} { lappend ok $n }
    }
    if {[llength $ok] == 0} { return {} }
    return [list [lindex $ok 0] [lindex $ok end]]
}

# Constrained selection (paper section III.B).
#   opts: -product (default delay-power-area-degradation), -polarity,
#         -pmax (W), -tmax (s)
# Returns a dict: n, f, n_opt, n_pmax, delay_bounds, space (list of N).
# An empty design space is an error that says why.
proc ::ushertaper::model::select {p c_l f_hz args} {
    variable n_search_max
    set o [dict merge {-product delay-power-area-degradation -polarity any -pmax "" -tmax ""} $args]
    foreach k [dict keys $o] {
        if {$k ni {-product -polarity -pmax -tmax}} { return -code error "unknown option \"$k\"" }
    }
    set polarity [dict get $o -polarity]
    check_polarity $polarity
    check_load $p $c_l
    set nopt [n_opt $p [dict get $o -product] $c_l $f_hz $polarity]
    set lo 1
    set hi $n_search_max
    set why {}
    set npm ""
    if {[dict get $o -pmax] ne ""} {
        set npm [n_pmax $p $c_l $f_hz [dict get $o -pmax]]
        set hi [expr {min($hi, $npm)}]
        if {$npm < 1} { lappend why "no N meets the power limit (P(N=1) = [fmt [power $p $c_l 1 $f_hz] W])" }
    }
    set db ""
    if {[dict get $o -tmax] ne ""} {
        set db [n_delay_bounds $p $c_l [dict get $o -tmax]]
        if {$db eq ""} {
            set tmin [delay $p $c_l 1]
            for {set n 2} {$n <= $n_search_max} {incr n} { set tmin [expr {min($tmin, [delay $p $c_l $n])}] }
            lappend why "no N meets the delay limit of [fmt [dict get $o -tmax] s] (the model's fastest is [fmt $tmin s])"
            set hi 0
        } else {
            set lo [expr {max($lo, [lindex $db 0])}]
            set hi [expr {min($hi, [lindex $db 1])}]
        }
    }
    set space {}
    for {set n $lo} {$n <= $hi} {incr n} {
        if {$polarity eq "any" || [polarity_of $n] eq $polarity} { lappend space $n }
    }
    if {[llength $space] == 0} {
        if {[llength $why] == 0} {
            set why [list "the delay and power limits leave N in $lo..$hi, with no $polarity N"]
            if {$lo > $hi} { set why [list "the delay limit needs N >= $lo but the power limit allows N <= $hi"] }
        }
        return -code error "empty design space: [join $why {; }]"
    }
    # Closest to N_opt; ties go to the smaller product value.
    set terms [product_terms [dict get $o -product]]
    set best [lindex $space 0]
    foreach n $space {
        set d  [expr {abs($n - $nopt)}]
        set db_ [expr {abs($best - $nopt)}]
        if {$d < $db_ || ($d == $db_ && [product_value $p $terms $c_l $n $f_hz] < [product_value $p $terms $c_l $best $f_hz])} {
            set best $n
        }
    }
    return [dict create n $best f [taper $p $c_l $best] n_opt $nopt n_pmax $npm \
                delay_bounds $db space $space]
}

# Load a parameter dict from a file holding "key value" pairs and comments.
proc ::ushertaper::model::load_params {file} {
    if {![file readable $file]} { return -code error "parameter file not readable: $file" }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set p [dict create]
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[llength $line] != 2} { return -code error "$file: bad line \"$line\"" }
        dict set p [lindex $line 0] [lindex $line 1]
    }
    foreach k {vdd alpha_n alpha_p vth_n vth_p vd0_n vd0_p id0_n id0_p cx cy a_oh a_ctv} {
        if {![dict exists $p $k]} { return -code error "$file: parameter $k missing" }
        if {![string is double -strict [dict get $p $k]]} { return -code error "$file: parameter $k is not a number" }
    }
    return $p
}
