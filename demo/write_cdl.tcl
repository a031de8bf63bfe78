# The routed block's netlist as CDL (every instance, fill included, with its
# supply and VBN connections), for LVS.  Env: UT_ODB, UT_MASTERS (CDL files
# that give each master's port order), UT_OUT.
read_db $::env(UT_ODB)
write_cdl -masters $::env(UT_MASTERS) $::env(UT_OUT)
exit
