# small_net.tcl -- writes the small SPEF that tests/spine/load.test reads,
# into the folder it is given (under build/): net y, where u_buf:Y drives
# three kit inv_16 (two named by *D, one only by small.v) and the port p;
# units fF and kOhm, a name map with escaped names, a coupling capacitor to
# a second net x.  Usage: tclsh small_net.tcl OUT.spef
set out [lindex $argv 0]
set head {
    *SPEF "ieee 1481-1999"
    *DESIGN "small"
    *DATE "written by tests/cases/ut_spine/small_net.tcl"
    *VENDOR "ushertaper"
    *PROGRAM "small_net.tcl"
    *VERSION "1.0"
    *DESIGN_FLOW "NETLIST_TYPE_VERILOG"
    *DIVIDER /
    *DELIMITER :
    *BUS_DELIMITER [ ]
    *T_UNIT 1 NS
    *C_UNIT 1 FF
    *R_UNIT 1 KOHM
    *L_UNIT 1 HENRY
}
# the name map: index -> name
set names {1 y 2 x 3 u_buf 4 {ld\[0\].u} 5 {ld\[1\].u} 6 {ld\[2\].u} 7 p 8 u_x}
# each net: total [fF], connections, capacitors {node [node2] fF}, resistors {a b kOhm}
set nets {
    1 {61.0
       {{*I *3:Y O *C 10.0 10.0 *D ut_spine_buf} {*I *4:A I *C 100.0 10.0 *L 0.0435 *D sg13g2_inv_16}
        {*I *5:A I *C 100.0 50.0 *D sg13g2_inv_16} {*I *6:A I *C 10.0 100.0} {*P *7 O}}
       {{*1:1 10.0} {*1:2 20.0} {*4:A 5.0} {*1:2 *2:1 6.0} {*6:A 10.0} {*5:A 10.0}}
       {{*3:Y *1:1 0.5} {*1:1 *1:2 1.5} {*1:2 *4:A 1.0} {*1:2 *5:A 2.0} {*1:1 *6:A 0.25} {*6:A *7 0.0}}}
    2 {6.0
       {{*I *8:Y O *D sg13g2_inv_1}}
       {{*2:1 *1:2 6.0}}
       {{*8:Y *2:1 0.1}}}
}
set t ""
foreach line [split [string trim $head] \n] { append t [string trim $line] \n }
append t "\n*NAME_MAP\n"
foreach {i n} $names { append t "*$i $n\n" }
append t "\n*PORTS\n*7 O\n"
foreach {i net} $nets {
    lassign $net total conn caps res
    append t "\n*D_NET *$i $total\n*CONN\n"
    foreach c $conn { append t "$c\n" }
    append t "*CAP\n"
    set k 0
    foreach c $caps { append t "[incr k] $c\n" }
    append t "*RES\n"
    set k 0
    foreach r $res { append t "[incr k] $r\n" }
    append t "*END\n"
}
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts -nonewline $fh $t; close $fh
file rename -force $out.tmp $out
