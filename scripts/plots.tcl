# plots.tcl -- PNG plots of the characterisation with gnuplot (Debian's
# gnuplot-nox): the alpha-power fits over the ngspice I-V points, and the
# switching threshold against VBN.  Build output; make plots.
# Usage: tclsh scripts/plots.tcl FITDIR BODYBIAS_TABLE.md PARDIR OUTDIR
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::model
lassign $argv fitdir bbtable pardir out
file mkdir $out
set gp "set terminal pngcairo size 900,600\nset grid\n"
foreach corner {tt ss} {
    set p [::ushertaper::model::load_params $pardir/sg13g2_$corner.par]
    set vdd [dict get $p vdd]
    append gp "set output '$out/iv_fit_$corner.png'\nset title 'Id-Vgs at |Vds| = VDD, corner $corner: ngspice (points) and alpha-power fit (lines)'\n"
    append gp "set xlabel '|Vgs| (V)'\nset ylabel '|Id| (uA)'\nset key left top\n"
    set plots {}
    foreach t {n p} {
        set a [dict get $p alpha_$t]; set vt [dict get $p vth_$t]; set i0 [dict get $p id0_$t]
        lappend plots "'$fitdir/$corner/idvg_$t.dat' using ([expr {$t eq "p" ? "$vdd-\$1" : "\$1"}]):(abs(\$2)*1e6) every 4 with points title 'sg13\\_lv\\_${t}mos'"
        lappend plots "(x > $vt ? $i0*1e6*((x-$vt)/($vdd-$vt))**$a : 0) with lines title 'fit alpha = $a, V_t = $vt'"
    }
    append gp "set xrange \[0:$vdd\]\nplot [join $plots {, }]\n"
}
# body bias: corner, VBN, threshold from the test's table
set fh [open $bbtable]; set t [read $fh]; close $fh
foreach corner {tt ss} {
    set fh [open $out/bodybias_$corner.dat w]
    foreach line [split $t \n] {
        if {[regexp "^\\| slice bench \[^|\]*\\| \[^|\]*\\| $corner \\| (\\S+) \\| (\\S+) \\|" $line -> v vm]} { puts $fh "$v $vm" }
    }
    close $fh
}
append gp "set output '$out/bodybias.png'\nset title 'Switching threshold of the extracted bench inverter against VBN'\n"
append gp "set xlabel 'VBN (V)'\nset ylabel 'switching threshold (V)'\nset key right top\nset autoscale\n"
append gp "plot '$out/bodybias_tt.dat' with linespoints title 'tt, 1.20 V, 25 C', '$out/bodybias_ss.dat' with linespoints title 'ss, 1.08 V, 125 C'\n"
set fh [open $out/plots.gp w]; puts $fh $gp; close $fh
exec gnuplot $out/plots.gp
puts "wrote $out/iv_fit_tt.png, iv_fit_ss.png, bodybias.png"
