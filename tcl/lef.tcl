# lef.tcl -- read pin shapes back from a LEF abstract.
package provide ushertaper::lef 1.0

namespace eval ::ushertaper::lef {
    namespace export pins
}

# pins FILE MACRO -> dict: pin name -> list of {layer x0 y0 x1 y1} [um]
proc ::ushertaper::lef::pins {file macro} {
    set fh [open $file]; set t [read $fh]; close $fh
    if {![regexp "MACRO $macro\n(.*?)\nEND $macro\n" $t -> body]} {
        return -code error "no MACRO $macro in $file"
    }
    set out [dict create]
    foreach {- name pbody} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $body] {
        set layer ""
        foreach line [split $pbody \n] {
            if {[regexp {LAYER (\S+) ;} $line -> layer]} continue
            if {[regexp {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $line -> x0 y0 x1 y1]} {
                dict lappend out $name [list $layer $x0 $y0 $x1 $y1]
            }
        }
    }
    return $out
}
