# ut_demo power grid: the kit's stdcell grid (the platform's pdn.tcl), then
# a grid over each ushertaper macro: Metal5 stripes joined to the macro's
# Metal4 VDD/VSS straps below and to the core's TopMetal1 stripes above.
# VBN is a net of its own (never VSS): every macro's VBN pin joins it here;
# demo/vbn.tcl carries it on Metal3 to the block pin.
source $::env(PLATFORM_DIR)/pdn.tcl

set block [ord::get_db_block]
if {[$block findNet VBN] eq "NULL"} {
    set vbn [odb::dbNet_create $block VBN]
    $vbn setSpecial
    $vbn setSigType GROUND
}
add_global_connection -net {VBN} -pin_pattern {^VBN$}
global_connect

define_pdn_grid -name {macros} -voltage_domains {CORE} -macro \
  -cells {ut_buf_225f ut_buf_3p ut_sampler} -grid_over_boundary
add_pdn_stripe -grid {macros} -layer {Metal5} -width {0.8} -spacing {0.8} -pitch {3.2} -offset {0.6}
add_pdn_connect -grid {macros} -layers {Metal4 Metal5}
add_pdn_connect -grid {macros} -layers {Metal5 TopMetal1}
