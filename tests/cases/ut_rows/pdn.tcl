# ut_rows: the supplies of every row.  VDD and VSS are the Metal1
# rails the slices abut (followpins); the platform's via stacks from the
# rails to its upper grid would pierce the VBN track (Metal3 over every VDD
# rail), so the rails join the block pins through the end caps instead
# (straps.tcl, after this).  VBN is a special net of its own.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
set block [ord::get_db_block]
if {[$block findNet VBN] eq "NULL"} {
    set vbn [odb::dbNet_create $block VBN]
    $vbn setSpecial
    $vbn setSigType GROUND
}
add_global_connection -net {VBN} -pin_pattern {^VBN$}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
