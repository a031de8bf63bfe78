# sta_check.tcl -- OpenSTA times the routed ut_rows block at tt and ss with
# the kit's and our Liberty: a path to each slice output (y1 y2 y3) through
# our slices' arcs, to the kit's output k, no setup slack negative, no
# error or warning.  One PASS/FAIL line.
# Usage: tclsh tests/rows/sta_check.tcl RESULTS_DIR LOGDIR TT_LIBS SS_LIBS
set top [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv res logdir tt ss
source [file join $top tests sta block.tcl]
set bad {}
set figs {}
foreach corner {tt ss} libs [list $tt $ss] {
    lassign [sta_block $top/tests/rows/sta.tcl $res $logdir $corner $libs -strict] out problem
    if {$problem ne ""} { lappend bad $problem }
    foreach o {y1 y2 y3 k} {
        if {![regexp "OUTPUT $o\n(.*?)(OUTPUT|WORST)" $out -> path]} { lappend bad "$corner: no path to $o"; continue }
        # the arcs of our slices on the path: "  incr  time ^ u16/Y (ut_inv_16)"
        set arcs [regexp -all -line {\s[v^] \S+/Y \(ut_(inv_\d+|in)\)} $path]
        if {![regexp {(-?[0-9.]+)\s+slack} $path -> slack]} { lappend bad "$corner: no slack on the path to $o"; continue }
        if {$arcs == 0 && $o ne "k"} { lappend bad "$corner: no arc of a slice on the path to $o" }
        if {$slack < 0} { lappend bad "$corner: negative slack $slack ns to $o" }
        if {![regexp {([0-9.]+)\s+data arrival time} $path -> arr]} { set arr ? }
        lappend figs "$corner $o: $arcs slice arcs, arrival $arr ns, slack $slack ns"
    }
}
puts [join $figs \n]
if {[llength $bad]} { puts [join $bad \n]; puts "FAIL sta-rows: [llength $bad] problems"; exit 1 }
puts "PASS sta-rows: tt and ss timed with the kit's and our Liberty, paths to y1 y2 y3 through the slices' arcs and to k, no negative slack"
