# ushertaper integration kit: rows around the macros (TAPCELL_TCL).  The kit
# has no tap or end-cap cells, so, as the platform's own tapcell.tcl, only
# cut the rows, here UT_HALO um around each macro.  Env: UT_HALO.
cut_rows -halo_width_x $::env(UT_HALO) -halo_width_y $::env(UT_HALO)
