# cdl_merge.tcl -- one CDL from several, each subcircuit once (the macros'
# CDLs all carry the slices they use).  A subcircuit defined twice with
# different text is an error.
# Usage: tclsh scripts/cdl_merge.tcl OUT.cdl IN.cdl...
set out [lindex $argv 0]
set seen [dict create]
set text "* merged by scripts/cdl_merge.tcl from: [join [lmap f [lrange $argv 1 end] {file tail $f}] {, }]\n"
foreach f [lrange $argv 1 end] {
    set fh [open $f]; set t [read $fh]; close $fh
    foreach {- sub name} [regexp -all -inline -nocase {(\.SUBCKT (\S+?) .*?\n\.ENDS)} $t] {
        set sub [string trim $sub]
        if {[dict exists $seen $name]} {
            if {[dict get $seen $name] ne $sub} { puts stderr "cdl_merge: error: $name differs between files ($f)"; exit 1 }
            continue
        }
        dict set seen $name $sub
        append text $sub \n
    }
}
set fh [open $out.tmp w]; puts -nonewline $fh $text; close $fh
file rename -force $out.tmp $out
