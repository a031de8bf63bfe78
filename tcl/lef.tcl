# lef.tcl -- read pin shapes back from a LEF abstract.
package provide ushertaper::lef 1.0

namespace eval ::ushertaper::lef {
    namespace export pins finish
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

# The direction of each pin name of the slices and macros.
variable ::ushertaper::lef::directions {A INPUT Y OUTPUT HI OUTPUT LO OUTPUT VDD INOUT VSS INOUT VBN INOUT}

# finish TEXT ?CLASS? -> TEXT: Magic's LEF abstract made as the kit writes
# its own (sg13g2_stdcell.lef) and as OpenROAD reads without a warning:
#   - no NOWIREEXTENSIONATPIN (obsolete since LEF 5.6; ODB-0220 on every read)
#   - DIRECTION on every pin
#   - ANTENNAGATEAREA (after ANTENNAMODEL OXIDE1) and ANTENNADIFFAREA with
#     the LAYER of the pin's port
#   - SYMMETRY X Y on a block (a macro may be mirrored; slices carry it already)
proc ::ushertaper::lef::finish {text} {
    variable directions
    set out {}
    set pin ""; set layer ""; set pending {}
    set lines [split $text \n]
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        if {[string match "*NOWIREEXTENSIONATPIN*" $line]} continue
        if {[regexp {^(\s*)PIN (\S+)\s*$} $line -> ind pin]} {
            lappend out $line
            # the pin's first port layer, for the antenna lines
            set layer ""
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set l2 [lindex $lines $j]
                if {[regexp {^\s*LAYER (\S+) ;} $l2 -> layer]} break
                if {[regexp "^\\s*END $pin\\s*$" $l2]} break
            }
            set has 0
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set l2 [lindex $lines $j]
                if {[string match "*DIRECTION*" $l2]} { set has 1; break }
                if {[regexp "^\\s*END $pin\\s*$" $l2]} break
            }
            if {!$has && [dict exists $directions $pin]} {
                lappend out "$ind  DIRECTION [dict get $directions $pin] ;"
            }
            continue
        }
        if {[regexp {^(\s*)ANTENNAGATEAREA ([0-9.]+) ;\s*$} $line -> ind v]} {
            if {$layer eq ""} { return -code error "pin $pin: antenna data but no port layer" }
            lappend out "${ind}ANTENNAMODEL OXIDE1 ;" "${ind}  ANTENNAGATEAREA $v LAYER $layer ;"
            continue
        }
        if {[regexp {^(\s*)ANTENNADIFFAREA ([0-9.]+) ;\s*$} $line -> ind v]} {
            if {$layer eq ""} { return -code error "pin $pin: antenna data but no port layer" }
            lappend out "${ind}ANTENNADIFFAREA $v LAYER $layer ;"
            continue
        }
        lappend out $line
        if {[regexp {^(\s*)CLASS BLOCK ;} $line -> ind]} {
            # SYMMETRY follows SIZE in the kit's order; keep it after FOREIGN/ORIGIN/SIZE
            set pending "${ind}SYMMETRY X Y ;"
        }
        if {$pending ne "" && [regexp {^\s*SIZE } $line]} {
            lappend out $pending
            set pending ""
        }
    }
    return [join $out \n]
}
