# figures.tcl -- the project's measured figures against their goals.
#
# A goal is a row of reports/goals.md:
#   | id | figure | goal | unit | source |
# where id may be a glob pattern (kit-ratio-3p-*), goal is "<= X", ">= X"
# or "|x| <= X" (the magnitude of the measured value), X in the row's unit.
#
# A measured figure is a file ID.fig in the figures folder (build/figures),
# written by the step that measured it (record): one Tcl list
#   {id value where}
# value in the goal's unit (a number, or "-" when the step could not measure
# it), where = the report or check that holds the measurement.
#
# A goal is unmet when a figure matching it misses it, or when no figure
# matches it at all (a goal nobody measured is not met).  The list of unmet
# figures is reports/unmet.md; no release is cut while it holds a row.

package provide ushertaper::figures 1.0

namespace eval ::ushertaper::figures {
    namespace export record read_goals read_measured judge unmet_table figures_table goals_relaxed
}

# Write one measured figure (through a temporary file).
proc ::ushertaper::figures::record {dir id value where} {
    if {![regexp {^[a-z0-9][a-z0-9._+-]*$} $id]} { return -code error "figure id \"$id\" is not a plain name" }
    file mkdir $dir
    set fh [open $dir/$id.fig.tmp w]
    puts $fh [list $id $value $where]
    close $fh
    file rename -force $dir/$id.fig.tmp $dir/$id.fig
}

# Cells of a markdown table row.
# (an escaped "\\|" stays inside its cell, as "|")
proc ::ushertaper::figures::cells {line} {
    set line [string map [list "\\|" \x01] [string trim $line]]
    return [lmap c [lrange [split $line |] 1 end-1] { string map [list \x01 |] [string trim $c] }]
}

# Parse a goal text -> {op x}: op is <=, >= or abs<=.
proc ::ushertaper::figures::parse_goal {text} {
    if {[regexp {^\|x\|\s*<=\s*([-+0-9.eE]+)$} $text -> x]} { return [list abs<= $x] }
    if {[regexp {^(<=|>=)\s*([-+0-9.eE]+)$} $text -> op x]} { return [list $op $x] }
    return -code error "goal \"$text\" is not \"<= X\", \">= X\" or \"|x| <= X\""
}

# The goals of a goals.md file: a list of dicts {id figure op x unit source}.
proc ::ushertaper::figures::read_goals {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set out {}
    set ids {}
    foreach line [split $t \n] {
        if {![string match |* [string trim $line]]} continue
        set c [cells $line]
        if {[llength $c] != 5 || [lindex $c 0] in {id ""} || [string match -* [lindex $c 0]]} continue
        lassign $c id figure goal unit source
        set id [string trim $id `]
        if {$id in $ids} { return -code error "$file: goal $id twice" }
        lappend ids $id
        lassign [parse_goal $goal] op x
        lappend out [dict create id $id figure $figure op $op x $x unit $unit source $source]
    }
    if {![llength $out]} { return -code error "$file: no goals" }
    return $out
}

# The measured figures in DIR: a dict id -> {value where}.
proc ::ushertaper::figures::read_measured {dir} {
    set out [dict create]
    foreach f [lsort [glob -nocomplain -directory $dir *.fig]] {
        set fh [open $f]; set t [string trim [read $fh]]; close $fh
        if {[llength $t] != 3} { return -code error "$f: not {id value where}" }
        lassign $t id value where
        dict set out $id [list $value $where]
    }
    return $out
}

# Does VALUE meet the goal {op x}?  A value that is not a number never does.
proc ::ushertaper::figures::meets {value op x} {
    if {![string is double -strict $value]} { return 0 }
    switch -- $op {
        <=    { return [expr {$value <= $x}] }
        >=    { return [expr {$value >= $x}] }
        abs<= { return [expr {abs($value) <= $x}] }
    }
    return -code error "unknown goal operator $op"
}

proc ::ushertaper::figures::goal_text {g} {
    set x [dict get $g x]
    switch -- [dict get $g op] {
        abs<= { return "|x| <= $x [dict get $g unit]" }
        default { return "[dict get $g op] $x [dict get $g unit]" }
    }
}

# Judge every measured figure against the first goal whose id pattern it
# matches.  Returns a list of rows {id figure goal value where met}: one per
# measured figure with a goal, and one per goal that no figure matched
# (value "not measured", never met).  A figure with no goal is an error:
# every measured figure must say what it is held to.
proc ::ushertaper::figures::judge {goals measured} {
    set rows {}
    set used {}
    foreach id [lsort -dictionary [dict keys $measured]] {
        lassign [dict get $measured $id] value where
        set goal ""
        foreach g $goals {
            if {[string match [dict get $g id] $id]} { set goal $g; break }
        }
        if {$goal eq ""} { return -code error "figure $id has no goal in the goals table" }
        lappend used [dict get $goal id]
        lappend rows [list $id [dict get $goal figure] [goal_text $goal] $value $where \
                          [meets $value [dict get $goal op] [dict get $goal x]]]
    }
    foreach g $goals {
        if {[dict get $g id] ni $used} {
            lappend rows [list [dict get $g id] [dict get $g figure] [goal_text $g] "not measured" \
                              [dict get $g source] 0]
        }
    }
    return $rows
}

proc ::ushertaper::figures::md_row {cells} { return "| [join [lmap c $cells {string map [list | "\\|"] $c}] { | }] |" }

# reports/unmet.md: the rows that miss their goal.
proc ::ushertaper::figures::unmet_table {rows} {
    set miss [lsearch -all -inline -index 5 -exact $rows 0]
    set t "# Figures not yet met\n\n"
    append t "Rebuilt by `make test` (scripts/unmet.tcl) from the run's own measurements against\n"
    append t "reports/goals.md. A figure enters when its measured value misses its goal and leaves when it\n"
    append t "is met; `make release` refuses while this list holds a row.\n\n"
    if {![llength $miss]} { return "${t}no figures outstanding\n" }
    append t "| figure | id | goal | measured | where measured |\n|---|---|---|---|---|\n"
    foreach r $miss {
        lassign $r id figure goal value where
        append t [md_row [list $figure $id $goal $value $where]] \n
    }
    return $t
}

# reports/figures.md: every measured figure, met or not.
proc ::ushertaper::figures::figures_table {rows} {
    set t "# Measured figures\n\n"
    append t "Every figure the last `make test` measured, against its goal in reports/goals.md.\n"
    append t "The unmet ones are listed again in reports/unmet.md.\n\n"
    append t "| id | figure | goal | measured | met | where measured |\n|---|---|---|---|---|---|\n"
    foreach r $rows {
        lassign $r id figure goal value where met
        append t [md_row [list $id $figure $goal $value [expr {$met ? "yes" : "no"}] $where]] \n
    }
    return $t
}

# Goals of NEW that are looser than in OLD, or gone from it: a list of
# lines saying which (empty when none).  A release may tighten goals, never
# relax or drop them.
proc ::ushertaper::figures::goals_relaxed {old new} {
    set out {}
    set newd [dict create]
    foreach g $new { dict set newd [dict get $g id] $g }
    foreach g $old {
        set id [dict get $g id]
        if {![dict exists $newd $id]} { lappend out "goal $id was dropped"; continue }
        set n [dict get $newd $id]
        set op [dict get $g op]
        if {[dict get $n op] ne $op || [dict get $n unit] ne [dict get $g unit]} {
            lappend out "goal $id changed its form ([goal_text $g] -> [goal_text $n])"; continue
        }
        set xo [dict get $g x]; set xn [dict get $n x]
        if {($op in {<= abs<=} && $xn > $xo) || ($op eq ">=" && $xn < $xo)} {
            lappend out "goal $id relaxed from [goal_text $g] to [goal_text $n]"
        }
    }
    return $out
}
