# sta_check.tcl -- OpenSTA reads the kit's and our Liberty files at tt and ss
# and times the routed block; every macro must appear on a reported path
# with its arc, and no setup slack may be negative.  One PASS/FAIL line.
# Usage: tclsh tests/demo/sta_check.tcl RESULTS_DIR LOGDIR TT_LIBS SS_LIBS
set top [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv res logdir tt ss
source [file join $top tests sta block.tcl]
set bad {}
set figs {}
foreach corner {tt ss} libs [list $tt $ss] {
    lassign [sta_block $top/tests/demo/sta.tcl $res $logdir $corner $libs] out problem
    if {$problem ne ""} { lappend bad $problem }
    foreach inst {u_buf225 u_buf3p u_sampler} {
        # the macro's output line of its path: "  incr  time ^ u_x/Y (cell)"
        if {![regexp "MACRO $inst\n(.*?)(MACRO|WORST)" $out -> path]} { lappend bad "$corner: no path through $inst"; continue }
        set arc ""
        foreach line [split $path \n] {
            if {[regexp "\\s(\[-0-9.\]+)\\s+\[-0-9.\]+ \[v^\] $inst/Y " $line -> incr]} { set arc $incr }
        }
        if {![regexp {(-?[0-9.]+)\s+slack} $path -> slack]} { lappend bad "$corner: no slack on the path through $inst"; continue }
        if {$arc eq ""} { lappend bad "$corner: no arc of $inst on its path" }
        if {$slack < 0} { lappend bad "$corner: negative slack $slack ns through $inst" }
        lappend figs "$corner $inst arc [expr {$arc eq "" ? "?" : $arc}] ns slack $slack ns"
    }
    if {[regexp -line {^WORST (\S+)} $out -> w]} { lappend figs "$corner worst slack $w ns" }
}
puts [join $figs \n]
if {[llength $bad]} { puts [join $bad \n]; puts "FAIL sta-demo: [llength $bad] problems"; exit 1 }
puts "PASS sta-demo: tt and ss read and timed, 3 macro arcs on paths, no negative slack"
