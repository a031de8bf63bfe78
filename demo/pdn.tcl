# ut_demo power grid.  The core grid is the kit platform's (ring, Metal1
# follow-pins, TopMetal1/TopMetal2 stripes) but with TopMetal1 stripes every
# 5 um (VSS, VDD, VSS, ...: pitch 10 um) so that every ushertaper macro
# (8.6 um and wider) sits under one stripe of each net; a grid over each
# macro (Metal5) joins its Metal4 VDD/VSS straps to those stripes.
# VBN is a net of its own (never VSS): every macro's VBN pin joins it here;
# demo/vbn.tcl carries it on Metal3 to the block pin.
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

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {10.0} -offset {13.600} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

define_pdn_grid -name {macros} -voltage_domains {CORE} -macro \
  -cells {ut_buf_225f ut_buf_3p ut_sampler} -grid_over_boundary
add_pdn_stripe -grid {macros} -layer {Metal5} -nets {VDD} -width {0.8} -pitch {3.2} -offset {0.8}
add_pdn_stripe -grid {macros} -layer {Metal5} -nets {VSS} -width {0.8} -pitch {3.2} -offset {2.4}
add_pdn_connect -grid {macros} -layers {Metal4 Metal5}
add_pdn_connect -grid {macros} -layers {Metal5 TopMetal1}
