# bodybias.tcl -- body-bias DC test on the extracted slices.
# Usage: tclsh tests/bodybias/bodybias.tcl WORKDIR TABLE.md [damaged]
# Bench: ut_capl ut_inv_1 ut_tap ut_inv_1 ut_capr, Magic R+C extracted; the
# inverters' isolated p-well reaches VBN only through the tap slice and the
# p-well resistance.  Stated range (reports/characterisation.md): VBN from
# -1.2 V (reverse, -V_DD) to +0.3 V (forward), where |I(VBN)| <= 1 nA.
# Across the range, at tt and ss, the inverter's switching threshold must
# fall strictly as VBN rises (the NMOS threshold follows VBN), by at least
# 20 mV end to end, and |I(VBN)| must stay within 1 nA with the output high
# and low.  With "damaged", the tap's p+ contacts are removed first (a
# planted fault that this test must fail on).  One PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::char
package require ushertaper::template
lassign $argv work table damaged
set work [file normalize $work]
set vbns {-1.2 -1.0 -0.8 -0.6 -0.4 -0.2 0 0.1 0.2 0.3}
set ilimit 1e-9
set row {ut_capl ut_inv_1 ut_tap ut_inv_1 ut_capr}
set damage ""
if {$damaged eq "damaged"} {
    set g ::ushertaper::template::get
    set x [expr {[::ushertaper::template::slice_width ut_capl] + [::ushertaper::template::slice_width ut_inv_1] + [$g tap_w] / 2.0}]
    set c [expr {[$g cont] / 2.0}]
    set damage "box values [expr {$x - $c}]um [$g ncont_y0]um [expr {$x + $c}]um [$g ncont_y1]um; erase psc; paint psd; paint m1"
}
set fails {}
set md [list "| corner | VBN V | switching threshold V | I(VBN) A=0 | I(VBN) A=1 |" "|---|---|---|---|---|"]
foreach corner {tt ss} {
    set d $work/$corner
    set sp [::ushertaper::char::extract ut_tap $d $top/build/mag $top/build/lef $row 1 bb_tap $damage]
    set prev ""
    set first ""
    foreach vbn $vbns {
        set vm [::ushertaper::char::switching_threshold $sp $d $corner $vbn]
        set i0 [dict get [::ushertaper::char::op $sp $d $corner {A 0} {Y} $vbn] i_vbn]
        set i1 [dict get [::ushertaper::char::op $sp $d $corner {A 1} {Y} $vbn] i_vbn]
        lappend md [format "| %s | %+.1f | %.4f | %.2e | %.2e |" $corner $vbn $vm $i0 $i1]
        if {$prev ne "" && !($vm < $prev)} { lappend fails "$corner: threshold does not fall from VBN [expr {$vbn - 0.1}] to $vbn ($prev -> $vm V)" }
        foreach i [list $i0 $i1] { if {abs($i) > $ilimit} { lappend fails "$corner VBN $vbn: |I(VBN)| = $i A beyond 1 nA" } }
        if {$first eq ""} { set first $vm }
        set prev $vm
    }
    set shift [expr {$first - $prev}]
    if {$shift < 0.020} { lappend fails "$corner: threshold moved only [format %.1f [expr {$shift*1e3}]] mV over the range" }
}
set fh [open $table w]; puts $fh [join $md \n]; close $fh
if {[llength $fails]} {
    puts [join [lrange $fails 0 9] \n]
    puts "FAIL bodybias: [llength $fails] violations over VBN -1.2..+0.3 V"
    exit 1
}
puts "PASS bodybias: threshold falls monotonically with VBN over -1.2..+0.3 V at tt and ss, |I(VBN)| <= 1 nA"
