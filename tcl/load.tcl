# load.tcl -- the load a macro drives on the bench, as the block has it:
#   lumped  one capacitor C_L at Y;
#   pi      OpenSTA's reduction of a routed net at its driver: C_near at Y,
#           R to a far node, C_far there (T judged at Y, as OpenSTA's arc);
#   spef    the routed net itself, read from OpenROAD's SPEF: every R and
#           C of the net (coupling capacitance grounded at its full value,
#           as OpenSTA does by default), each load pin's input capacitance
#           from the kit's Liberty at the corner (the SPEF has none; a port
#           adds nothing), T judged at the latest load pin of each edge or
#           at one named pin.
# The one RC corner: OpenRCX extracts the kit's one set of rules
# (rcx_patterns.rules, one process corner), so every PVT corner reads the
# same SPEF; only the pins' capacitances follow the corner.
#
# A load is a dict:
#   kind    lumped | pi | spef
#   lines   SPICE lines of the network, driven at node y (ground 0)
#   pins    {label node ...}: where T may be judged (lumped, pi: {Y y})
#   judged  the label T is judged at; "" for the latest pin of each edge
#   total   the net's capacitance at the corner, wire and pins [F]
#   wire_c  the wire's capacitance [F]; wire_r the sum of its resistances [Ohm]
#   wire_delay  {pin delay}: the wire's own delay to the judged pin [s] (0 at
#           Y; for a net, set by the sizer's load_at from wire_delay below)
#   tag     a short name for file names and caches; desc  one line
#   corner  (a net) the corner its pins' capacitances are taken at
#
# Units: F, Ohm, s inside; the SPEF's own units converted on reading.

package provide ushertaper::load 1.0
package require ushertaper::kitlib
package require ushertaper::units

namespace eval ::ushertaper::load {
    namespace export *
    # a resistor below this [Ohm] is written at this value (ngspice refuses 0)
    variable r_min 1e-3
}

proc ::ushertaper::load::fmt {v unit} { return [::ushertaper::units::format_value $v $unit] }

# ---- lumped and Pi --------------------------------------------------------------

proc ::ushertaper::load::lumped {c} {
    if {![string is double -strict $c] || $c <= 0} { return -code error "a load capacitance is a positive value, got \"$c\"" }
    return [dict create kind lumped lines [list "CL y 0 $c"] pins {Y y} judged Y total $c wire_c 0.0 wire_r 0.0 wire_delay {Y 0.0} \
                tag [format %.4gf [expr {$c * 1e15}]] desc "C_L = [fmt $c F]"]
}

# OpenSTA's Pi model: C_NEAR at Y, R, C_FAR at the far node.  T is judged at
# Y: the Pi stands for the net as its driver sees it, not for any load pin.
proc ::ushertaper::load::pi {r c_near c_far} {
    foreach {v what} [list $r R $c_near C_near $c_far C_far] {
        if {![string is double -strict $v] || $v < 0} { return -code error "--load-pi: $what is a value of at least 0, got \"$v\"" }
    }
    if {$c_near + $c_far <= 0} { return -code error "--load-pi: C_near + C_far is 0" }
    set lines [list "CPN y 0 $c_near" "RPI y yfar [expr {max($r, $::ushertaper::load::r_min)}]" "CPF yfar 0 $c_far"]
    return [dict create kind pi lines $lines pins {Y y} judged Y total [expr {$c_near + $c_far}] wire_c 0.0 wire_r $r wire_delay {Y 0.0} \
                tag [format "pi_%.4g_%.4gf_%.4gf" $r [expr {$c_near * 1e15}] [expr {$c_far * 1e15}]] \
                desc "Pi load: C_near [fmt $c_near F], R [fmt $r Ohm], C_far [fmt $c_far F] (judged at Y)"]
}

# ---- SPEF -------------------------------------------------------------------------

# A SPEF name as the netlist spells it: the name map resolved, escapes
# dropped.
proc ::ushertaper::load::plain {map name} {
    if {[string index $name 0] eq "*" && [dict exists $map $name]} { set name [dict get $map $name] }
    return [string map {\\ ""} $name]
}

# A node of the SPEF (*12:A, *4:3, *7): {owner suffix} with the owner's
# name resolved; suffix "" for a port.
proc ::ushertaper::load::node_parts {map delim node} {
    set at [string last $delim $node]
    if {$at < 0} { return [list [plain $map $node] ""] }
    return [list [plain $map [string range $node 0 [expr {$at - 1}]]] [string range $node [expr {$at + 1}] end]]
}

# A user's pin name, inst/pin or inst:pin, as inst:pin.
proc ::ushertaper::load::pin_label {pin} {
    set pin [string map {\\ ""} $pin]
    if {[string first : $pin] >= 0} { return $pin }
    set at [string last / $pin]
    if {$at < 0} { return $pin }
    return "[string range $pin 0 [expr {$at - 1}]]:[string range $pin [expr {$at + 1}] end]"
}

# The scale of a SPEF unit line's value: "1 PF" -> 1e-12.
proc ::ushertaper::load::unit_scale {file what value unit} {
    set m [dict create S 1 MS 1e-3 US 1e-6 NS 1e-9 PS 1e-12 FS 1e-15 F 1 MF 1e-3 UF 1e-6 NF 1e-9 PF 1e-12 FF 1e-15 \
               OHM 1 KOHM 1e3 MOHM 1e6 HENRY 1 MH 1e-3 UH 1e-6]
    set u [string toupper $unit]
    if {![dict exists $m $u] || ![string is double -strict $value]} { return -code error "$file: unknown $what unit \"$value $unit\"" }
    return [expr {$value * [dict get $m $u]}]
}

# One net of a SPEF file, read once (cached by file and net): a dict
#   driver {label cell}, loads {{label cell node} ...} (ports: cell ""),
#   caps {node C ...} (coupling added to its node on this net), res
#   {{a b R} ...}, total (the SPEF's own total) [F, Ohm], text (the D_NET
#   block as written, for the cache's tag).
proc ::ushertaper::load::spef_net {file net} {
    variable nets
    set key [list [file normalize $file] $net]
    if {[info exists nets($key)]} { return $nets($key) }
    if {![file readable $file]} { return -code error "--spef $file: no such file" }
    set fh [open $file]; set t [read $fh]; close $fh
    if {![regexp -line {^\*SPEF\M} $t]} { return -code error "--spef $file: not a SPEF file (no *SPEF header)" }
    set delim :
    regexp -line {^\*DELIMITER\s+(\S)} $t -> delim
    set cs 1e-12; set rs 1.0
    if {[regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)} $t -> v u]} { set cs [unit_scale $file capacitance $v $u] }
    if {[regexp -line {^\*R_UNIT\s+(\S+)\s+(\S+)} $t -> v u]} { set rs [unit_scale $file resistance $v $u] }
    # the name map
    set map [dict create]
    set nm [string first "*NAME_MAP" $t]
    if {$nm >= 0} {
        # up to the next section (*PORTS, *D_NET, ...)
        set rest [string range $t [expr {$nm + 9}] end]
        set body [expr {[regexp -indices -line {^\*[A-Z]} $rest at] ? [string range $rest 0 [lindex $at 0]] : $rest}]
        foreach {- k v} [regexp -all -line -inline {^(\*\d+)\s+(\S+)\s*$} $body] { dict set map $k $v }
    }
    # the D_NET block of the net
    set want [string map {\\ ""} $net]
    set found ""
    set names {}
    foreach {whole name} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+\S+.*$} $t] {
        set p [plain $map $name]
        lappend names $p
        if {$p eq $want} { set found $whole; break }
    }
    if {$found eq ""} {
        return -code error "--net $net is not in $file ([llength $names] nets[expr {[llength $names] ? ", e.g. [join [lrange $names 0 4] {, }]" : ""}])"
    }
    set at [string first $found $t]
    set end [string first "\n*END" $t $at]
    if {$end < 0} { return -code error "$file: net $net has no *END" }
    set block [string range $t $at $end]
    regexp {^\*D_NET\s+\S+\s+(\S+)} $block -> total
    set section ""
    set driver ""; set loads {}; set caps [dict create]; set res {}
    foreach line [split $block \n] {
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} continue
        if {[regexp {^\*(CONN|CAP|RES)\M} $line -> section]} continue
        if {[string match *D_NET* $line]} continue
        switch -- $section {
            CONN {
                set w [regexp -all -inline {\S+} $line]
                lassign $w kind name dir
                set cell ""
                set di [lsearch -exact $w *D]
                if {$di >= 0} { set cell [lindex $w [expr {$di + 1}]] }
                lassign [node_parts $map $delim $name] owner pin
                set label [expr {$kind eq "*P" ? $owner : "$owner:$pin"}]
                # an instance's output drives; a port of direction I drives into the block
                if {($kind eq "*I" && $dir eq "O") || ($kind eq "*P" && $dir eq "I")} {
                    if {$driver ne ""} { return -code error "net $net in $file has two drivers: [lindex $driver 0] and $label" }
                    set driver [list $label $cell $name]
                } else {
                    lappend loads [list $label $cell $name]
                }
            }
            CAP {
                set w [regexp -all -inline {\S+} $line]
                if {[llength $w] == 3} {
                    lassign $w - n c
                } elseif {[llength $w] == 4} {
                    # coupling: grounded on this net's node
                    lassign $w - n1 n2 c
                    set n [expr {[on_net $map $delim $n1 $want $driver $loads] ? $n1 : $n2}]
                } else { return -code error "$file: net $net: a *CAP line I cannot read: \"$line\"" }
                dict set caps $n [expr {([dict exists $caps $n] ? [dict get $caps $n] : 0.0) + $c * $cs}]
            }
            RES {
                set w [regexp -all -inline {\S+} $line]
                if {[llength $w] != 4} { return -code error "$file: net $net: a *RES line I cannot read: \"$line\"" }
                lassign $w - a b r
                lappend res [list $a $b [expr {$r * $rs}]]
            }
        }
    }
    if {$driver eq ""} { return -code error "net $net in $file has no driver (no instance output or input port in its *CONN)" }
    if {![llength $loads]} { return -code error "net $net in $file has no load pin" }
    set nets($key) [dict create driver $driver loads $loads caps $caps res $res total [expr {$total * $cs}] text $block map $map delim $delim]
    return $nets($key)
}

# Whether SPEF node N belongs to net NET: one of its own nodes (*net:k), or
# a pin its *CONN lists (DRIVER, LOADS as spef_net keeps them, the SPEF
# name last).  The caller asks for a coupling line's two nodes, one of
# which is on the net.
proc ::ushertaper::load::on_net {map delim n net driver loads} {
    lassign [node_parts $map $delim $n] owner pin
    if {$owner eq $net} { return 1 }
    foreach c [concat [list $driver] $loads] { if {[lindex $c 2] eq $n} { return 1 } }
    return 0
}

# The cell of an instance pin: the SPEF's *D, else the netlist's (CELLS: a
# dict instance -> cell, from --netlist).
proc ::ushertaper::load::pin_cell {label cell cells} {
    if {$cell ne ""} { return $cell }
    set inst [lindex [split $label :] 0]
    if {[dict exists $cells $inst]} { return [dict get $cells $inst] }
    return ""
}

# The routed net NET of SPEF FILE as a load at CORNER; T judged at PIN (a
# load pin's inst/pin or inst:pin) or, when PIN is "", at the latest load
# pin of each edge.  CELLS: instance -> cell for pins whose SPEF line names
# no cell (read_netlist).
proc ::ushertaper::load::spef {file net corner {pin ""} {cells {}}} {
    variable r_min
    set n [spef_net $file $net]
    set delim [dict get $n delim]
    # SPICE node names: the driver's pin is y, every other node n1, n2, ...
    set ids [dict create [lindex [dict get $n driver] 2] y]
    set k 0
    set node {apply {{idsvar name} {
        upvar 1 $idsvar ids k k
        if {![dict exists $ids $name]} { dict set ids $name n[incr k] }
        return [dict get $ids $name]
    }}}
    set lines {}
    set wire_c 0.0; set wire_r 0.0
    set i 0
    dict for {nd c} [dict get $n caps] {
        lappend lines "CW[incr i] [{*}$node ids $nd] 0 $c"
        set wire_c [expr {$wire_c + $c}]
    }
    set i 0
    foreach r [dict get $n res] {
        lassign $r a b v
        lappend lines "RW[incr i] [{*}$node ids $a] [{*}$node ids $b] [expr {max($v, $r_min)}]"
        set wire_r [expr {$wire_r + $v}]
    }
    set pins {}
    set pin_c 0.0
    set i 0
    foreach l [dict get $n loads] {
        lassign $l label cell name
        set nd [{*}$node ids $name]
        lappend pins $label $nd
        if {[string first : $label] < 0} continue
        set cell [pin_cell $label $cell $cells]
        if {$cell eq ""} { return -code error "load pin $label of net $net: no cell named in $file (give --netlist FILE)" }
        lassign [split $label :] inst p
        set c [::ushertaper::kitlib::pin_cap $cell $p $corner]
        lappend lines "CP[incr i] $nd 0 $c"
        set pin_c [expr {$pin_c + $c}]
    }
    set judged ""
    if {$pin ne ""} {
        set judged [pin_label $pin]
        if {![dict exists $pins $judged]} {
            set ls [dict keys $pins]
            return -code error "--pin $pin is not a load pin of net $net in $file (its [llength $ls] load pins: [join [lrange $ls 0 3] {, }][expr {[llength $ls] > 4 ? ", ..." : ""}])"
        }
    }
    # the net's tag: its name and a checksum of its block (and the pin)
    set crc [format %08x [zlib crc32 [dict get $n text]]]
    set tag "spef_[regsub -all {[^A-Za-z0-9]} $net _]_$crc[expr {$judged eq "" ? "" : "_[regsub -all {[^A-Za-z0-9]} $judged _]"}]"
    return [dict create kind spef lines $lines pins $pins judged $judged total [expr {$wire_c + $pin_c}] \
                wire_c $wire_c wire_r $wire_r pin_c $pin_c tag $tag file $file net $net corner $corner \
                desc "net $net of [file tail $file]: [expr {[llength $pins] / 2}] load pins, wire [fmt $wire_r Ohm] [fmt $wire_c F], pins [fmt $pin_c F], judged at [expr {$judged eq "" ? "the latest pin" : $judged}]"]
}

# Instance -> cell from a structural Verilog netlist (the flow's 6_final.v):
# for SPEF files whose *CONN lines name no cell.
proc ::ushertaper::load::read_netlist {file} {
    if {![file readable $file]} { return -code error "--netlist $file: no such file" }
    set fh [open $file]; set t [read $fh]; close $fh
    set cells [dict create]
    foreach {- cell inst} [regexp -all -inline {(?:^|\n)\s*([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$\[\].]*)\s*\(} $t] {
        if {$cell in {module input output inout wire reg assign}} continue
        dict set cells [string map {\\ ""} $inst] $cell
    }
    return $cells
}

# ---- the wire alone -----------------------------------------------------------------

# The wire's own delay: an ideal step at Y (1 ps), 50 % at Y to 50 % at each
# pin.  Returns {label delay} of the judged pin, or of the latest pin when
# none is named [s].  (A real edge at Y only adds to it: the wire is a lower
# bound of what any buffer can reach.)  ngspice in DIR.
proc ::ushertaper::load::wire_delay {ld dir} {
    if {[dict get $ld kind] ne "spef"} { return [list Y 0.0] }
    set deck [list "* [dict get $ld desc]: the wire alone" {*}[dict get $ld lines] \
                  "VS y 0 PWL(0 0 10p 0 11p 1 20n 1)" ".control" "set noaskquit" "tran 0.5p 20n"]
    set i 0
    foreach {label nd} [dict get $ld pins] {
        lappend deck "meas tran w[incr i] trig v(y) val=0.5 rise=1 targ v($nd) val=0.5 rise=1" "echo WIRE $i \$&w$i"
    }
    lappend deck quit .endc .end
    set out [::ushertaper::char::ngspice $dir wire.spice [join $deck \n]]
    set best ""; set worst -1
    set i 0
    foreach {label nd} [dict get $ld pins] {
        incr i
        if {![regexp -line "^WIRE $i (\\S+)" $out -> d] || ![string is double -strict $d]} {
            return -code error "ngspice gave no wire delay to $label; see $dir/wire.spice.log"
        }
        if {[dict get $ld judged] eq $label} { return [list $label $d] }
        if {$d > $worst} { set worst $d; set best $label }
    }
    return [list $best $worst]
}
