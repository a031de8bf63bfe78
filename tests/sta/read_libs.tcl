# read_libs.tcl -- OpenSTA script: read every Liberty file given in the
# environment (UT_LIBS) and report each library's cells.  Run by
# tests/sta/check.sh, which fails on any warning or error.
foreach lib $::env(UT_LIBS) {
    read_liberty $lib
    set l [lindex [get_libs *] end]
    puts "read [get_full_name $l]: [llength [get_lib_cells [get_full_name $l]/*]] cells"
}
