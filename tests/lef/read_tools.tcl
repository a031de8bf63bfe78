# read_tools.tcl -- OpenROAD, KLayout and Magic read our LEF files with no
# warning.  Usage: tclsh tests/lef/read_tools.tcl LABEL WORKDIR FILE.lef...
# The kit's technology and cell LEF are read first (their own messages are
# not ours); then every line a tool prints while it reads our files that
# says WARNING, Warning, warning or ERROR/Error is a finding.  One PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv label work
set lefs [lmap f [lrange $argv 2 end] { file normalize $f }]
file mkdir $work
set ::env(PDK) ihp-sg13g2
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
set tech $kit/sg13g2_tech.lef
set bad 0
proc findings {tool log} {
    global bad
    set n 0
    foreach line [split $log \n] {
        if {[regexp {(?i)warning|error} $line]} { puts "  $tool: $line"; incr n }
    }
    incr bad $n
    return $n
}
# OpenROAD: the kit first, a marker, then ours
set fh [open $work/read.tcl w]
puts $fh "read_lef $tech\nread_lef $kit/sg13g2_stdcell.lef\nputs OURS"
foreach f $lefs { puts $fh "read_lef $f" }
puts $fh "puts \"masters: \[llength \[\[lindex \[\[ord::get_db\] getLibs\] end\] getMasters\]\]\"\nexit"
close $fh
catch {exec openroad -no_init -no_splash -exit $work/read.tcl 2>@1} out
set fh [open $work/openroad.log w]; puts $fh $out; close $fh
set i [string first OURS $out]
if {$i < 0} { puts "FAIL lef-read $label: openroad did not get to our files (see $work/openroad.log)"; exit 1 }
set n_or [findings openroad [string range $out $i end]]
# KLayout
catch {exec klayout -b -r $top/tests/lef/read_lef.rb -rd tech=$tech -rd lefs=[join $lefs " "] 2>@1} out
set fh [open $work/klayout.log w]; puts $fh $out; close $fh
if {![regexp {klayout: .*: cell } $out]} { puts "FAIL lef-read $label: KLayout made no cell (see $work/klayout.log)"; exit 1 }
set n_kl [findings klayout $out]
# Magic (the kit's technology, then lef read of each file)
set fh [open $work/read_magic.tcl w]
foreach f $lefs { puts $fh "lef read $f" }
puts $fh "puts \"MAGIC-CELLS \[llength \[cellname list allcells\]\]\"\nquit -noprompt"
close $fh
catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $work/read_magic.tcl 2>@1} out
set fh [open $work/magic.log w]; puts $fh $out; close $fh
set j [string first "lef read" $out]
if {![regexp {MAGIC-CELLS (\d+)} $out -> nc] || $nc < 1} { puts "FAIL lef-read $label: Magic read no cell (see $work/magic.log)"; exit 1 }
# Magic's start-up lines (the kit's rc file) come before our reads
set n_mg [findings magic [string range $out [string first "Reading LEF" $out] end]]
if {$bad} { puts "FAIL lef-read $label: $bad warnings (openroad $n_or, klayout $n_kl, magic $n_mg)"; exit 1 }
puts "PASS lef-read $label: OpenROAD, KLayout and Magic read [llength $lefs] files with no warning"
