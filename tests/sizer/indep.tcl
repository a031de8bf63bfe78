# indep.tcl -- an independent bench for the sizer's answers, sourced by the
# sizer's tests: the macro's GDS (not the .mag the sizer extracts) read by
# Magic and extracted with parasitic R and C, the supply nets' resistance
# kept, and an ngspice deck of its own (not tcl/char.tcl's) that reads both
# edges of the path.
#
# Reading GDS, the kit's Magic tech takes NWell-and-nBuLay islands narrower
# than 2.28 um for a vertical PNP's base (its cifinput "pnp" rule) and drops
# the PMOS standing in them; our slices' PMOS bands sit in such islands.
# indep_tech writes, under build/, the kit's tech files with that one rule
# left out (every other rule as the kit has it); indep_extract then checks
# that the netlist holds as many NMOS and PMOS as the CDL.
# Units: s, F.

package require ushertaper::char
package require ushertaper::bench

# The kit's Magic tech in DIR with the cifinput PNP rule left out; returns
# the tech file.
proc indep_tech {dir} {
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic
    file mkdir $dir
    foreach f [glob -directory $kit *.tech] { file copy -force $f $dir }
    set fh [open $dir/ihp-sg13g2-cifin.tech]; set t [read $fh]; close $fh
    set n [regsub -line {^ layer pnp pnparea\n} $t {} t]
    set m [regsub {( layer nwell NWELL,WELLPIN\n) and-not pnparea\n} $t {\1} t]
    if {$n != 1 || $m != 1} { return -code error "the kit's cifinput PNP rule is not where indep.tcl expects it" }
    set fh [open $dir/ihp-sg13g2-cifin.tech w]; puts -nonewline $fh $t; close $fh
    return $dir/ihp-sg13g2.tech
}

# The R+C netlist of cell NAME read from GDS, supply resistance kept, and
# its wells' junctions (NAME.wells): DIR/NAME.rc.spice.  CDL: the macro's
# CDL, whose device count the netlist must have.
proc indep_extract {gds name dir tech cdl} {
    file mkdir $dir
    set cwd [pwd]
    cd $dir
    try {
        ::ushertaper::char::magic [list UT_MODE kitrcx UT_GDSIN [file normalize $gds] UT_NAME $name \
                                       UT_SPICE $dir/$name.rc.spice UT_TECH $tech]
    } finally { cd $cwd }
    ::ushertaper::char::measure_wells $gds $name $dir/$name.wells
    set fh [open $dir/$name.rc.spice]; set t [read $fh]; close $fh
    foreach dev {sg13_lv_nmos sg13_lv_pmos} {
        set got [regexp -all -line "^X\\S+ .* $dev " $t]
        set want [cdl_count $cdl $name $dev]
        if {$got != $want} { return -code error "$name from GDS: $got $dev, the CDL has $want" }
    }
    return $dir/$name.rc.spice
}

# How many devices DEV subcircuit TOP of a CDL holds, its instances' and
# the multipliers (m=) counted.
proc cdl_count {cdl top dev} {
    set fh [open $cdl]; set c [read $fh]; close $fh
    set subs [dict create]
    set cur ""
    foreach line [split $c \n] {
        if {[regexp -nocase {^\.subckt (\S+)} $line -> cur]} { dict set subs $cur {n 0 x {}}; continue }
        if {[regexp -nocase {^\.ends} $line]} { set cur ""; continue }
        if {$cur eq ""} continue
        if {[regexp "^M\\S+ .* $dev (.*)\$" $line -> rest]} {
            set m [expr {[regexp {\mm=(\d+)} $rest -> m] ? $m : 1}]
            dict set subs $cur n [expr {[dict get $subs $cur n] + $m}]
        } elseif {[regexp {^X\S+ (.*)$} $line -> rest]} {
            dict set subs $cur x [concat [dict get $subs $cur x] [list [lindex $rest end]]]
        }
    }
    proc cdl_count_in {subs s} {
        if {![dict exists $subs $s]} { return -code error "no subcircuit $s in the CDL" }
        set n [dict get $subs $s n]
        foreach x [dict get $subs $s x] { incr n [cdl_count_in $subs $x] }
        return $n
    }
    return [cdl_count_in $subs $top]
}

# The deck: corner CORNER's models, the wells' junctions, the kit driver DRV
# (an R+C netlist) fed by the bench's input edge, the DUT, C_L.  Returns a
# dict [s, F]: spice_rise spice_fall (the input at 50 % to Y at 50 %, Y
# rising and falling), dut_rise dut_fall (A at 50 % to Y at 50 %), a_cin
# (the charge into A over a swing, over VDD), and path_rise path_fall: the
# path as OpenSTA sees it, the driver's delay from the kit's Liberty into
# a_cin plus dut_*.
proc indep_path {dut drv corner c_l dir} {
    set c [::ushertaper::char::corner $corner]
    set vdd [dict get $c vdd]
    set h [expr {$vdd / 2.0}]
    set dio [dict get {tt dio_tt ss dio_ss ff dio_ff tt150 dio_tt ss135 dio_ss ff165 dio_ff} $corner]
    set ramp [expr {$::ushertaper::bench::slew_in / 0.6}]
    set t1 6e-9
    lassign [::ushertaper::char::ports_of $dut] dname dports
    lassign [::ushertaper::char::ports_of $drv] vname vports
    set map [dict create A a Y y VDD vdd VSS 0 VBN vbn sub 0]
    set dmap [dict create A in Y ad VDD vdd VSS 0 sub 0]
    set l [list "* independent bench: $dname at $corner" ".lib cornerMOSlv.lib [dict get $c lib]" ".lib cornerDIO.lib $dio" \
               ".include [file normalize $dut]" ".include [file normalize $drv]" ".temp [dict get $c temp]" \
               "VDD vdd 0 $vdd" "VBN vbn 0 0" "CL y 0 $c_l" "VQA ad a 0" \
               "Xdut [lmap p $dports {dict get $map $p}] $dname" "Xdrv [lmap p $vports {dict get $dmap $p}] $vname" \
               "VIN in 0 PWL(0 0 0.2n 0 [expr {0.2e-9 + $ramp}] $vdd $t1 $vdd [expr {$t1 + $ramp}] 0)"]
    # the wells: p-well to NWell/nBuLay (anode VBN, cathode VDD), nBuLay to substrate
    set wf [file rootname [file rootname $dut]].wells
    set fh [open $wf]; set wt [read $fh]; close $fh
    set i 0
    foreach w [split [string trim $wt] \n] {
        lassign $w kind a p
        if {$kind eq "pwell"} { lappend l "XW$i vbn vdd dpwdnw aws=$a pws=$p" } else { lappend l "XW$i vdd 0 ddnwpsub abus=$a pbs=$p" }
        incr i
    }
    lappend l ".control" "set noaskquit" "tran 2p [expr {2 * $t1}]" \
        "meas tran d1 trig v(in) val=$h rise=1 targ v(y) val=$h cross=1" \
        "meas tran d2 trig v(in) val=$h fall=1 targ v(y) val=$h cross=2" \
        "meas tran a1 trig v(a) val=$h cross=1 targ v(y) val=$h cross=1" \
        "meas tran a2 trig v(a) val=$h cross=2 targ v(y) val=$h cross=2" \
        "meas tran q1 integ i(vqa) from=0 to=$t1" "meas tran q2 integ i(vqa) from=$t1 to=[expr {2 * $t1}]" \
        "meas tran ymid find v(y) at=[expr {$t1 - 0.1e-9}]" \
        "echo PATH \$&d1 \$&d2 \$&a1 \$&a2 \$&q1 \$&q2 \$&ymid" "quit" ".endc" ".end"
    file mkdir $dir
    set fh [open $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]; set init [read $fh]; close $fh
    set fh [open $dir/.spiceinit w]; puts $fh "$init\nset num_threads=1"; close $fh
    set fh [open $dir/path_$corner.spice w]; puts $fh [join $l \n]; close $fh
    set cwd [pwd]; cd $dir
    catch {exec ngspice -b path_$corner.spice 2>@1} out
    cd $cwd
    set fh [open $dir/path_$corner.log w]; puts $fh $out; close $fh
    if {![regexp -line {^PATH (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$} $out -> d1 d2 a1 a2 q1 q2 ymid]} {
        return -code error "the independent deck gave no path delay (see $dir/path_$corner.log)"
    }
    foreach v [list $d1 $d2 $a1 $a2 $q1 $q2] {
        if {![string is double -strict $v]} { return -code error "the independent deck gave no path delay (see $dir/path_$corner.log)" }
    }
    # Y's level after the input's rise says which edge the first crossing
    # was; A moves against the input (the driver inverts)
    set r [dict create a_cin [expr {(abs($q1) + abs($q2)) / 2.0 / $vdd}]]
    if {$ymid > $h} {
        dict set r spice_rise $d1; dict set r spice_fall $d2; dict set r dut_rise $a1; dict set r dut_fall $a2
        set ay {fall rise}
    } else {
        dict set r spice_rise $d2; dict set r spice_fall $d1; dict set r dut_rise $a2; dict set r dut_fall $a1
        set ay {rise fall}
    }
    # the driver as OpenSTA takes it: the kit's Liberty, its output edge A's
    set drvcell [regsub {_flat$} [lindex [::ushertaper::char::ports_of $drv] 0] {}]
    foreach e {rise fall} a $ay {
        dict set r path_$e [expr {[::ushertaper::kitlib::lookup $drvcell cell_$a $corner $::ushertaper::bench::slew_in [dict get $r a_cin]] + [dict get $r dut_$e]}]
    }
    return $r
}
