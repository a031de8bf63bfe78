# function.tcl -- after extraction, ngspice agrees with the Verilog models.
# Usage: tclsh tests/function/function.tcl VERILOG WORKDIR CHAR...
# For each logic slice and corner: the DC levels that ngspice gave on the
# Magic R+C extraction (from the characterisation) read as logic values
# (>= 0.9 VDD is 1, <= 0.1 VDD is 0, else X) must equal what Icarus Verilog
# computes from the model.  Cells without logic get their stated DC test
# through a bench inverter that takes its rails and p-well through them:
#   full output swing (rails continuous), a switching threshold that rises
#   by at least 5 mV when VBN goes from 0 to -0.3 V (VBN reaches the p-well),
#   and |I(VBN)| below 1 nA (no leakage path from VBN).
# Ends with one PASS/FAIL line.
set top [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::char
lassign $argv verilog work
set chars [lrange $argv 2 end]
file mkdir $work
set fails {}
set checked 0

proc logic {v vdd} {
    if {$v >= 0.9 * $vdd} { return 1 }
    if {$v <= 0.1 * $vdd} { return 0 }
    return X
}

# Verilog: outputs of CELL for each input vector, via Icarus
proc verilog_eval {verilog work cell kind} {
    set tb [file join $work tb_$cell.v]
    set fh [open $tb w]
    switch -- $kind {
        inverter {
            puts $fh "module tb; reg A; wire Y; $cell dut(.Y(Y), .A(A));
initial begin A = 0; #5 \$display(\"A=0 Y=%b\", Y); A = 1; #5 \$display(\"A=1 Y=%b\", Y); \$finish; end
endmodule"
        }
        tie {
            puts $fh "module tb; wire HI, LO; $cell dut(.HI(HI), .LO(LO));
initial begin #5 \$display(\"HI=%b LO=%b\", HI, LO); \$finish; end
endmodule"
        }
    }
    close $fh
    exec iverilog -o $work/tb_$cell.vvp $verilog $tb
    return [exec vvp -n $work/tb_$cell.vvp]
}

foreach f $chars {
    set fh [open $f]; set d [read $fh]; close $fh
    set cell [dict get $d cell]
    set corner [dict get $d corner]
    set vdd [dict get [::ushertaper::char::corner $corner] vdd]
    set kind [dict get $d kind]
    switch -- $kind {
        inverter {
            set v [verilog_eval $verilog $work $cell inverter]
            foreach a {0 1} {
                set s [logic [dict get $d dc A=$a v(Y)] $vdd]
                if {![regexp "A=$a Y=(\\S)" $v -> m]} { lappend fails "$cell: no Verilog output"; continue }
                if {$s ne $m} { lappend fails "$cell $corner A=$a: ngspice Y=$s, Verilog Y=$m" }
            }
            incr checked
        }
        tie {
            set v [verilog_eval $verilog $work $cell tie]
            set hi [logic [dict get $d dc none v(HI)] $vdd]
            set lo [logic [dict get $d dc none v(LO)] $vdd]
            if {![regexp {HI=(\S) LO=(\S)} $v -> vhi vlo]} { lappend fails "$cell: no Verilog output"; continue }
            if {$hi ne $vhi || $lo ne $vlo} { lappend fails "$cell $corner: ngspice HI=$hi LO=$lo, Verilog HI=$vhi LO=$vlo" }
            incr checked
        }
        nologic {
            set y0 [logic [dict get $d bench_dc A=0 v(Y)] $vdd]
            set y1 [logic [dict get $d bench_dc A=1 v(Y)] $vdd]
            if {$y0 ne "1" || $y1 ne "0"} { lappend fails "$cell $corner: bench inverter gives $y0/$y1 for A=0/1 (rails broken?)" }
            set shift [expr {[dict get $d bench_vm -0.3] - [dict get $d bench_vm 0]}]
            if {$shift < 0.005} { lappend fails "$cell $corner: switching threshold moved [format %.1f [expr {$shift*1e3}]] mV for VBN 0 -> -0.3 V (VBN does not reach the p-well)" }
            foreach a {0 1} {
                set i [dict get $d bench_dc A=$a i_vbn]
                if {abs($i) > 1e-9} { lappend fails "$cell $corner: |I(VBN)| = $i A above 1 nA" }
            }
            incr checked
        }
    }
}
if {[llength $fails]} {
    puts [join $fails \n]
    puts "FAIL function: [llength $fails] disagreements over $checked cell corners"
    exit 1
}
puts "PASS function: $checked cell corners agree (logic slices with Verilog, others by their DC test)"
