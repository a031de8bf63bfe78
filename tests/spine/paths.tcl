# paths.tcl -- OpenSTA on a routed ut_spine at one corner, read back: the
# path T is judged on, the driver's input (u_drv/A) at 50 % to each load
# pin of net y at 50 %, each edge at the pin; the worst pin of each edge;
# the macro's own arc A -> Y on that path; OpenSTA's Pi model of the net.
# Shared by tests/spine (sta_check, verify_check, pi_check, centre_check).
# Needs ::top; puts the project's packages on auto_path.
source [file join $::top tests sta block.tcl]
lappend auto_path [file join $::top tcl]

# A time [s] in ps, one decimal.
proc ps {v} { format %.1f [expr {$v * 1e12}] }

# spine_paths RES LOGDIR CORNER LIBS -> dict: loads (how many), pins {pin
# {rise PATH fall PATH}} [s], worst {rise {pin path arc slew} fall {...}}
# [s], pi {c2 rpi c1} [F, Ohm, F] (OpenSTA's names: C2 at the driver, C1
# at the far end; {} when OpenSTA printed none), ceff {a_rise C a_fall C}
# [F] (the macro's effective load for A rising, falling), problem ("" or
# the first error line).
proc spine_paths {res logdir corner libs} {
    lassign [sta_block $::top/tests/spine/sta.tcl $res $logdir $corner $libs] out problem
    set d [dict create loads 0 pins {} worst {} pi {} ceff {} problem $problem]
    regexp -line {^LOADS (\d+)} $out -> nl
    dict set d loads [expr {[info exists nl] ? $nl : 0}]
    set at [string first "\nDCALC" $out]
    set paths [string range $out 0 $at]
    set dcalc [string range $out $at end]
    # one report a "PATH pin edge" line (split by hand: Tcl's regexp takes
    # a non-greedy body after a greedy atom as greedy)
    set chunks [lrange [split [string map [list "\nPATH " \x01] "\n$paths"] \x01] 1 end]
    foreach chunk $chunks {
        if {![regexp {^(\S+) (rise|fall)\n(.*)$} $chunk -> pin edge body]} continue
        set times [dict create]
        foreach line [split $body \n] {
            # slew delay time edge pin (cell)
            if {[regexp {^\s*([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+[v^]\s+(\S+)\s+\(} $line -> sl dl tm p]} {
                if {![dict exists $times $p]} { dict set times $p [list $sl $dl $tm] }
            }
        }
        set want [string map {\\ ""} $pin]
        set pkey ""
        foreach p [dict keys $times] { if {[string map {\\ ""} $p] eq $want} { set pkey $p } }
        if {$pkey eq "" || ![dict exists $times u_drv/A] || ![dict exists $times u_buf/Y] || ![dict exists $times u_buf/A]} {
            dict set d problem "$corner: no path through u_drv/A, u_buf and $pin ($edge) in OpenSTA's report"
            continue
        }
        set path [expr {([lindex [dict get $times $pkey] 2] - [lindex [dict get $times u_drv/A] 2]) * 1e-9}]
        set arc [expr {([lindex [dict get $times u_buf/Y] 2] - [lindex [dict get $times u_buf/A] 2]) * 1e-9}]
        set slew [expr {[lindex [dict get $times $pkey] 0] * 1e-9}]
        dict set d pins $want $edge $path
        if {![dict exists $d worst $edge] || $path > [lindex [dict get $d worst $edge] 1]} {
            dict set d worst $edge [list $want $path $arc $slew]
        }
    }
    # OpenSTA's Pi model of the net at the driver (pF, kOhm in its report)
    if {[regexp {Pi model C2\s*=\s*([0-9.eE+-]+)\s+Rpi\s*=\s*([0-9.eE+-]+)\s+C1\s*=\s*([0-9.eE+-]+)} $dcalc -> c2 rpi c1]} {
        dict set d pi [list [expr {$c2 * 1e-12}] [expr {$rpi * 1e3}] [expr {$c1 * 1e-12}]]
    }
    # C_eff of each arc, in the report's order (A rising, then A falling)
    set arcs [regexp -all -inline -line {^A (\^|v) -> Y [v^]} $dcalc]
    set ceffs [regexp -all -inline -line {Ceff\s*=\s*([0-9.eE+-]+)} $dcalc]
    foreach {- e} $arcs {- c} $ceffs {
        if {$e ne "" && $c ne ""} { dict set d ceff [expr {$e eq "^" ? "a_rise" : "a_fall"}] [expr {$c * 1e-12}] }
    }
    return $d
}
