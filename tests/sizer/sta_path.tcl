# sta_path.tcl -- the sizer's bench as a user's OpenSTA sees it: a kit
# sg13g2_inv_1 (the kit's Liberty) drives macro NAME (its own Liberty),
# which drives C_L; the input's transition is the bench's (100 ps, 20-80 %,
# set_input_transition).  Sourced by the sizer's tests.
#
# sta_path NAME LIB KITLIB C_L DIR -> {rise fall}: the arrival [s] at the
# output rising and falling, read from OpenSTA's report (DIR/sta.log).

proc sta_path {name lib kitlib c_l dir} {
    file mkdir $dir
    set fh [open $dir/ut_path.v w]
    puts $fh "module ut_path (in, out);\n  input in;\n  output out;\n  wire a;\n  sg13g2_inv_1 drv (.A(in), .Y(a));\n  $name dut (.A(a), .Y(out));\nendmodule"
    close $fh
    # the bench's input edge in the Liberty's time unit (ns), the load in pF
    set tr [format %.4f [expr {$::ushertaper::bench::slew_in * 1e9}]]
    set fh [open $dir/sta.tcl w]
    puts $fh [join [list "read_liberty $kitlib" "read_liberty $lib" "read_verilog $dir/ut_path.v" "link_design ut_path" \
        "set_input_transition $tr \[get_ports in\]" "set_load [format %.6f [expr {$c_l * 1e12}]] \[get_ports out\]" \
        "report_checks -unconstrained -rise_to \[get_ports out\] -format full -digits 4" \
        "report_checks -unconstrained -fall_to \[get_ports out\] -format full -digits 4"] \n]
    close $fh
    catch {exec sta -no_init -no_splash -exit $dir/sta.tcl} out
    set fh [open $dir/sta.log w]; puts $fh $out; close $fh
    if {[regexp -line {^(Error|\[ERROR|Warning).*$} $out e]} { return -code error "OpenSTA: $e (see $dir/sta.log)" }
    set arr [regexp -all -inline -line {^\s*([0-9.]+)\s+data arrival time} $out]
    if {[llength $arr] != 4} { return -code error "OpenSTA gave no arrival for both edges (see $dir/sta.log)" }
    # each report's path ends at out with the edge asked for: check it
    set ends [regexp -all -inline -line {^\s*[0-9.]+\s+[0-9.]+\s+([v^])\s+out \(out\)} $out]
    if {[lmap {- e} $ends {set e}] ne {^ v}} { return -code error "OpenSTA's paths do not end at out rising, then falling (see $dir/sta.log)" }
    return [list [expr {[lindex $arr 1] * 1e-9}] [expr {[lindex $arr 3] * 1e-9}]]
}
