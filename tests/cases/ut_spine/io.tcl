# ut_spine's ports: the 44 load outputs o[*] in eleven groups of four along
# the top, right and bottom edges of the 240 um die (the west edge holds
# VBN's straps), so that the placer spreads their inv_16 loads, and with
# them net y, over the core; clk and d stay free.
set groups {
    top:25-35 top:75-85 top:125-135 top:175-185
    right:195-205 right:145-155 right:95-105 right:45-55
    bottom:195-205 bottom:135-145 bottom:75-85
}
set i 0
foreach region $groups {
    set pins {}
    for {set k 0} {$k < 4} {incr k} { lappend pins "o\[$i\]"; incr i }
    set_io_pin_constraint -pin_names $pins -region $region
}
