# sta_check.tcl -- OpenSTA reads the kit's and our Liberty files at tt and ss
# and times the routed block; every macro must appear on a reported path
# with its arc, and no setup slack may be negative.  One PASS/FAIL line.
# Usage: tclsh tests/demo/sta_check.tcl RESULTS_DIR LOGDIR TT_LIBS SS_LIBS
set top [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv res logdir tt ss
file mkdir $logdir
set bad {}
set figs {}
foreach corner {tt ss} libs [list $tt $ss] {
    set ::env(UT_LIBS) $libs
    set ::env(UT_NETLIST) $res/6_final.v
    set ::env(UT_SPEF) $res/6_final.spef
    set ::env(UT_SDC) $res/6_final.sdc
    catch {exec sta -no_init -no_splash -exit $top/tests/demo/sta.tcl} out
    set fh [open $logdir/sta_$corner.log w]; puts $fh $out; close $fh
    if {[regexp -line {^(Error|\[ERROR).*$} $out e]} { lappend bad "$corner: $e" }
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
