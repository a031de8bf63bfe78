# unmet.test -- the list of figures not yet met (tcl/figures.tcl,
# scripts/unmet.tcl) and the release gate (scripts/release.tcl): a figure
# that misses its goal enters the list, one that meets it leaves, a goal
# nobody measured counts as unmet, and a release refuses while the list has a
# row or when a goal was relaxed.
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::figures
namespace import ::ushertaper::figures::*
set cases [file join $top tests cases unmet]
set work [file join [::tcltest::temporaryDirectory] unmet_work_[pid]]
file delete -force $work
file mkdir $work
proc fresh {} {
    file delete -force $::work/fig
    file mkdir $::work/fig
}
proc run_unmet {} {
    exec tclsh $::top/scripts/unmet.tcl $::cases/goals.md $::work/fig $::work/figures.md $::work/unmet.md
}
proc release {goals args} {
    set rc [catch {exec tclsh $::top/scripts/release.tcl v9.9 $::work/unmet.md $goals $::work/rel -check-only {*}$args} out]
    return [list $rc [lindex [split $out \n] 0]]
}
proc unmet_ids {} {
    set fh [open $::work/unmet.md]; set t [read $fh]; close $fh
    set ids {}
    foreach line [split $t \n] {
        set c [::ushertaper::figures::cells $line]
        if {[llength $c] == 5 && [lindex $c 1] ni {id ---}} { lappend ids [lindex $c 1] }
    }
    return [lsort $ids]
}

test enter-1 {a figure that misses its goal enters the list; met ones do not} {
    fresh
    record $work/fig delay-err-a-tt 4.0 here
    record $work/fig delay-err-a-ss -46.2 here
    record $work/fig area 199.5 here
    record $work/fig speed 5.0 here
    run_unmet
    unmet_ids
} {delay-err-a-ss}
test enter-2 {and a release then refuses, naming the count} -body {
    release $cases/goals.md
} -match glob -result {1 {release: refused: 1 figures not yet met in */unmet.md}}
test leave-1 {once the figure meets its goal it leaves the list, and a release may be cut} {
    fresh
    record $work/fig delay-err-a-tt 4.0 here
    record $work/fig delay-err-a-ss -9.9 here
    record $work/fig area 200 here
    record $work/fig speed 7 here
    run_unmet
    list [unmet_ids] [release $cases/goals.md]
} {{} {0 {release: v9.9: may be cut (no figures outstanding, no goal relaxed)}}}
test unmeasured-1 {a goal that no figure matches is unmet ("not measured")} {
    fresh
    record $work/fig delay-err-a-tt 4.0 here
    record $work/fig area 10 here
    run_unmet
    list [unmet_ids] [lindex [release $cases/goals.md] 0]
} {speed 1}
test nan-1 {a value that is not a number never meets its goal} {
    fresh
    record $work/fig delay-err-a-tt - here
    record $work/fig area 10 here
    record $work/fig speed 9 here
    run_unmet
    unmet_ids
} {delay-err-a-tt}
test nogoal-1 {a figure with no goal is an error, not silently dropped} -body {
    fresh
    record $work/fig mystery 1 here
    run_unmet
} -returnCodes error -match glob -result {*figure mystery has no goal*}
test relax-1 {a relaxed or dropped goal is refused at release} {
    fresh
    record $work/fig delay-err-a-tt 1 here
    record $work/fig area 240 here
    run_unmet
    # the relaxed table empties the list only because area's goal grew
    exec tclsh $::top/scripts/unmet.tcl $cases/goals_relaxed.md $work/fig $work/figures.md $work/unmet.md
    release $cases/goals_relaxed.md -old-goals $cases/goals.md
} {1 {release: refused: goal area relaxed from <= 200 um^2 to <= 250 um^2; goal speed was dropped}}
test tighten-1 {tightened goals are allowed} {
    goals_relaxed [read_goals $cases/goals.md] [read_goals $cases/goals_tighter.md]
} {}
test project-1 {the project's own goals table parses, each goal a known form} {
    set g [read_goals $top/reports/goals.md]
    expr {[llength $g] >= 5 && [llength [lsearch -all -not -regexp [lmap x $g {dict get $x op}] {^(<=|>=|abs<=)$}]] == 0}
} 1
test version-1 {a malformed version is refused} {
    catch {exec tclsh $::top/scripts/release.tcl 1.0 $::work/unmet.md $cases/goals.md $::work/rel -check-only} out
    lindex [split $out \n] 0
} {release: refused: VERSION must look like v1.2 or v1.2.3, got "1.0"}
file delete -force $work
cleanupTests
