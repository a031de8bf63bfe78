# load.test -- tcltest of the loads the sizer's bench drives (tcl/load.tcl):
# a capacitance, OpenSTA's Pi model, and a routed net read from SPEF (a
# small SPEF that tests/cases/ut_spine/small_net.tcl writes under build/: units fF and kOhm,
# a name map with escaped names, a coupling capacitor, a port, a load pin
# whose cell only the netlist names), the wire's own delay against RC
# theory, and the bad input refused in one line.
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::load
package require ushertaper::char
package require ushertaper::sizer
set cells [::ushertaper::load::read_netlist $top/tests/cases/ut_spine/small.v]
set inv16_tt [::ushertaper::kitlib::pin_cap sg13g2_inv_16 A tt]
set inv16_ss [::ushertaper::kitlib::pin_cap sg13g2_inv_16 A ss]
set work [file join $top build spine load.test]
file delete -force $work
# the SPEF, written into the build folder by its generator
set spef $work/small.spef
exec tclsh $top/tests/cases/ut_spine/small_net.tcl $spef
proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

test lumped-1 {a capacitance: one capacitor at Y, judged at Y} {
    set ld [::ushertaper::load::lumped 2e-12]
    list [dict get $ld lines] [dict get $ld pins] [dict get $ld judged] [dict get $ld total] [dict get $ld tag]
} {{{CL y 0 2e-12}} {Y y} Y 2e-12 2000f}
test pi-1 {a Pi: C_near at Y, R, C_far at the far node; judged at Y; its total} {
    set ld [::ushertaper::load::pi 237.0 0.8e-12 1.5e-12]
    list [dict get $ld lines] [dict get $ld judged] [near [dict get $ld total] 2.3e-12 1e-12] [dict get $ld wire_r]
} {{{CPN y 0 0.8e-12} {RPI y yfar 237.0} {CPF yfar 0 1.5e-12}} Y 1 237.0}
test pi-2 {a Pi with a negative value is refused} -body {
    ::ushertaper::load::pi 237 -1e-15 1e-12
} -returnCodes error -result {--load-pi: C_near is a value of at least 0, got "-1e-15"}

test spef-1 {the net's nodes, resistances in Ohm, capacitances in F, coupling grounded, the driver at y} {
    set ld [::ushertaper::load::spef $spef y tt "" $cells]
    set r [lsort [lmap l [dict get $ld lines] { expr {[string match RW* $l] ? [lrange $l 1 3] : [continue]} }]]
    list [llength $r] [lindex $r 0] [near [dict get $ld wire_r] 5250.0 1e-9] [near [dict get $ld wire_c] 61e-15 1e-9]
} {6 {n1 n2 1500.0} 1 1}
test spef-2 {the load pins by their netlist names, the port among them; each kit pin's capacitance at the corner} {
    set tt [::ushertaper::load::spef $spef y tt "" $cells]
    set ss [::ushertaper::load::spef $spef y ss "" $cells]
    list [dict keys [dict get $tt pins]] [near [dict get $tt pin_c] [expr {3 * $inv16_tt}] 1e-9] \
        [near [dict get $ss pin_c] [expr {3 * $inv16_ss}] 1e-9] [near [dict get $tt total] [expr {61e-15 + 3 * $inv16_tt}] 1e-9]
} {{{ld[0].u:A} {ld[1].u:A} {ld[2].u:A} p} 1 1 1}
test spef-3 {the SPEF's *D names a pin's cell; without --netlist the one pin it does not name is an error} -body {
    ::ushertaper::load::spef $spef y tt
} -returnCodes error -result "load pin ld\[2\].u:A of net y: no cell named in $spef (give --netlist FILE)"
test spef-4 {a pin given as inst/pin or inst:pin; a pin not on the net is one clear error} -body {
    set a [dict get [::ushertaper::load::spef $spef y tt {ld[1].u/A} $cells] judged]
    set b [dict get [::ushertaper::load::spef $spef y tt {ld[1].u:A} $cells] judged]
    list $a $b [catch {::ushertaper::load::spef $spef y tt {ld[7].u/A} $cells} e] $e
} -result [list {ld[1].u:A} {ld[1].u:A} 1 "--pin ld\[7\].u/A is not a load pin of net y in $spef (its 4 load pins: ld\[0\].u:A, ld\[1\].u:A, ld\[2\].u:A, p)"]
test spef-5 {a net not in the file, a missing file, a file that is not SPEF: one line each} -body {
    set out {}
    foreach {f n} [list $spef z $top/nokit.spef y $top/tests/cases/ut_spine/small.v y] {
        catch {::ushertaper::load::spef $f $n tt "" $cells} e
        lappend out $e
    }
    join $out \n
} -result "--net z is not in $spef (2 nets, e.g. y, x)\n--spef $top/nokit.spef: no such file\n--spef $top/tests/cases/ut_spine/small.v: not a SPEF file (no *SPEF header)"
test guard-1 {a routed net takes the net's guard (OpenSTA's Elmore wire), a capacitance and a Pi the guard} {
    set n [::ushertaper::sizer::guard [::ushertaper::sizer::load_at [list spef $spef y "" $top/tests/cases/ut_spine/small.v] tt]]
    set c [::ushertaper::sizer::guard [::ushertaper::load::lumped 1e-12]]
    set p [::ushertaper::sizer::guard [::ushertaper::load::pi 100 1e-13 1e-12]]
    list [expr {$n > $c}] [expr {$c == $p}] [expr {$c == [::ushertaper::sizer::guard]}]
} {1 1 1}
test spef-7 {a coupling capacitor's node on the net: the net's own node or a pin its *CONN lists, not the other net's} {
    set n [::ushertaper::load::spef_net $spef y]
    lmap node {*1:2 *4:A *3:Y *2:1 *8:Y} { ::ushertaper::load::on_net [dict get $n map] : $node y [dict get $n driver] [dict get $n loads] }
} {1 1 1 0 0}
test spef-6 {the tag follows the net's text and the judged pin, not the corner} {
    set a [dict get [::ushertaper::load::spef $spef y tt "" $cells] tag]
    set b [dict get [::ushertaper::load::spef $spef y ss "" $cells] tag]
    set c [dict get [::ushertaper::load::spef $spef y ss {ld[1].u/A} $cells] tag]
    list [expr {$a eq $b}] [expr {$a ne $c}] [string match spef_y_* $a]
} {1 1 1}

test wire-1 {the wire's step response: one R into one pin is ln 2 R C (RC theory, within 1 %)} {
    set ld [dict create kind spef lines {{RW1 y n1 1000} {CP1 n1 0 1e-13}} pins {u:A n1} judged "" desc one]
    lassign [::ushertaper::load::wire_delay $ld $work/w1] pin d
    list $pin [near $d [expr {log(2) * 1000 * 1e-13}] 0.01]
} {u:A 1}
test wire-2 {the latest pin of small.spef is the one behind the most resistance, and Elmore bounds it} {
    set ld [::ushertaper::load::spef $spef y tt "" $cells]
    lassign [::ushertaper::load::wire_delay $ld $work/w2] pin d
    # Elmore to ld[1].u:A: 0.5k x all + 1.5k x the n2 subtree + 2k x its own node
    set c2 [expr {26e-15 + 5e-15 + 10e-15 + 2 * $inv16_tt}]
    set elm [expr {500 * [dict get $ld total] + 1500 * $c2 + 2000 * (10e-15 + $inv16_tt)}]
    list $pin [expr {$d < $elm}] [expr {$d > 0.5 * $elm}]
} {{ld[1].u:A} 1 1}
test wire-3 {the sizer refuses a net whose wire alone reaches T (1 - the net's guard), before any build, in one line naming the wire's delay and share} -body {
    set ld [::ushertaper::sizer::load_at [list spef $spef y "" $top/tests/cases/ut_spine/small.v] tt]
    lassign [dict get $ld wire_delay] pin w
    set g [::ushertaper::sizer::guard $ld]
    # T (1 - guard) a hair below the wire: refused before any build
    set t [expr {0.999 * $w / (1.0 - $g)}]
    set code [catch {::ushertaper::sizer::size [list spef $spef y "" $top/tests/cases/ut_spine/small.v] $t -corner tt} e]
    list $code [string match "the wire forbids T = * at tt: the wire alone (an ideal step at Y) takes * to ld\\\[1\\\].u:A, 87 % of *; a larger buffer cannot fix a resistive net*" $e] \
        [expr {[string first \n $e] < 0}]
} -result {1 1 1}
test wire-4 {just above the wire alone, the sizer goes on to the model (no candidate is that fast: the fastest achievable is named, with the wire's share)} -body {
    set ld [::ushertaper::sizer::load_at [list spef $spef y "" $top/tests/cases/ut_spine/small.v] tt]
    lassign [dict get $ld wire_delay] pin w
    set t [expr {1.001 * $w / (1.0 - [::ushertaper::sizer::guard $ld])}]
    catch {::ushertaper::sizer::size [list spef $spef y "" $top/tests/cases/ut_spine/small.v] $t -corner tt} e
    string match "T = * is below the fastest achievable at tt on the worst edge, *; the wire alone (an ideal step at Y) takes *" $e
} -result 1

# the command line's load options: one error line, exit 1, no file
proc cli {args} {
    set out $::work/cli
    file delete -force $out
    set rc [catch {exec tclsh $::top/bin/ushertaper macro {*}$args --out $out 2>@1} msg]
    set msg [regsub {\nchild process exited abnormally$} $msg ""]
    list $rc [llength [split $msg \n]] [file exists $out] $msg
}
test cli-1 {--cl with --spef or --load-pi, --net alone, --spef without --net: one error line each} -body {
    join [list [cli --cl 2p --spef $spef --net y --tmax 1n] [cli --cl 2p --load-pi 100 1p 1p --tmax 1n] \
              [cli --net y --tmax 1n] [cli --spef $spef --tmax 1n]] \n
} -result [join [list {1 1 0 {ushertaper: error: --cl and --spef exclude each other: give one load}} \
                      {1 1 0 {ushertaper: error: --cl and --load-pi exclude each other: give one load}} \
                      {1 1 0 {ushertaper: error: --net needs --spef FILE}} \
                      {1 1 0 {ushertaper: error: --spef needs --net NET (the macro's output net)}}] \n]
test cli-2 {--load-pi takes three values with units; a load for the sizer only (not with --n, not without --tmax or --stages)} -body {
    join [list [cli --load-pi 100 1p --tmax 1n] [cli --load-pi 100 1 1p --tmax 1n] [cli --load-pi 100 1p 1p --n 3 --tmax 1n] [cli --spef $spef --net y]] \n
} -result [join [list {1 1 0 {ushertaper: error: --load-pi takes three values: R C_near C_far (e.g. --load-pi 237 0.8p 1.5p)}} \
                      {1 1 0 {ushertaper: error: --load-pi C_near: "1" has no unit: give a prefix or a unit (e.g. 1p or 1pF)}} \
                      {1 1 0 {ushertaper: error: --n with --load-pi: give --tmax T or --stages A/B/C (the load is judged on the bench)}} \
                      {1 1 0 {ushertaper: error: --spef is a load for the sizer: give --tmax T or --stages A/B/C}}] \n]
test cli-3 {a routed net without the kit: one error line, no file} -body {
    set out $work/cli
    set rc [catch {exec env PDK_ROOT=$top/nokit tclsh $top/bin/ushertaper macro --spef $spef --net y --tmax 1n --out $out 2>@1} msg]
    list $rc [regsub {\nchild process exited abnormally$} $msg ""] [file exists $out]
} -result {1 {ushertaper: error: the SG13G2 kit is missing (set PDK_ROOT to the folder holding ihp-sg13g2)} 0}

file delete -force $work
cleanupTests
