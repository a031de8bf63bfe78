# ut_rows, before the floorplan: the slices' region, a voltage domain UT
# over the core's upper part (um, env UT_REGION: llx lly urx ury), holding
# every slice of the netlist; the kit's cells take the rows below it
set block [ord::get_db_block]
create_voltage_domain UT -area $::env(UT_REGION)
set grp [$block findGroup UT]
set n 0
foreach i [$block getInsts] {
    if {[string match ut_* [[$i getMaster] getName]]} { $grp addInst $i; incr n }
}
puts "domain: UT over {$::env(UT_REGION)} um holds $n slices"
