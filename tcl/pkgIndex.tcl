# Tcl package index for ushertaper's own packages (one file per concern).
package ifneeded ushertaper::units 1.0 [list source [file join $dir units.tcl]]
package ifneeded ushertaper::model 1.0 [list source [file join $dir model.tcl]]
package ifneeded ushertaper::tables 1.0 [list source [file join $dir tables.tcl]]
package ifneeded ushertaper::template 1.0 [list source [file join $dir template.tcl]]
package ifneeded ushertaper::lef 1.0 [list source [file join $dir lef.tcl]]
package ifneeded ushertaper::char 1.0 [list source [file join $dir char.tcl]]
package ifneeded ushertaper::views 1.0 [list source [file join $dir views.tcl]]
package ifneeded ushertaper::fit 1.0 [list source [file join $dir fit.tcl]]
