# ushertaper integration kit: the routed block's netlist as CDL (every
# instance, fill and decap cells included, with its supply and VBN connections), for the
# kit's KLayout LVS.  Env: UT_ODB (the flow's 6_final.odb), UT_MASTERS (CDL
# files that give each master's port order: the platform's
# cdl/sg13g2_stdcell.cdl and the macros' NAME.cdl with cdl/ushertaper.cdl),
# UT_OUT.  Run: openroad -no_init -exit flow/write_cdl.tcl
read_db $::env(UT_ODB)
write_cdl -include_fillers -masters $::env(UT_MASTERS) $::env(UT_OUT)
exit
