# tables.tcl -- N_opt look-up tables (the paper's Tables I and II, and ours).
#
# A table is a list of rows {c_lo c_hi {n_a n_b}}: over loads c_lo..c_hi [F]
# the best N of each polarity is the pair {n_a n_b}.

package provide ushertaper::tables 1.0
package require ushertaper::model
package require ushertaper::units

namespace eval ::ushertaper::tables {
    namespace export *
}

# Sweep C_L logarithmically from c_min to c_max [F] with steps_per_decade
# points and merge runs of equal N_opt pairs into rows.  A row boundary is
# placed at the first swept load of the new pair (resolution 1/steps_per_decade
# of a decade).
proc ::ushertaper::tables::n_opt_table {p product c_min c_max f_hz {steps_per_decade 200}} {
    set rows {}
    set decades [expr {log10($c_max / $c_min)}]
    set steps [expr {int(ceil($decades * $steps_per_decade))}]
    set prev ""
    for {set i 0} {$i <= $steps} {incr i} {
        set c_l [expr {$c_min * pow(10.0, $decades * $i / $steps)}]
        if {$c_l < [dict get $p cy]} continue
        set pair [::ushertaper::model::n_opt_pair $p $product $c_l $f_hz]
        if {$pair ne $prev} {
            if {$prev ne ""} { lset rows end 1 $c_l }
            lappend rows [list $c_l $c_max $pair]
            set prev $pair
        }
    }
    return $rows
}

# Markdown rows "| lo -> hi | (a, b) |"
proc ::ushertaper::tables::format_rows {rows} {
    set out {}
    foreach r $rows {
        lassign $r lo hi pair
        lappend out [format "| %s -> %s | (%s) |" \
            [::ushertaper::units::format_value $lo F] \
            [::ushertaper::units::format_value $hi F] [join $pair {, }]]
    }
    return $out
}
