# ==============================================================================
# pkgIndex.tcl    Package index of tresd
# ==============================================================================

package ifneeded tresd            0.1 [list source [file join $dir tresd.tcl]]
package ifneeded tresd::units     0.1 [list source [file join $dir units.tcl]]
package ifneeded tresd::kit       0.1 [list source [file join $dir kit.tcl]]
package ifneeded tresd::mismatch  0.1 [list source [file join $dir mismatch.tcl]]
package ifneeded tresd::expander  0.1 [list source [file join $dir expander.tcl]]
package ifneeded tresd::schematic 0.1 [list source [file join $dir schematic.tcl]]
package ifneeded tresd::transconductor 0.1 [list source [file join $dir transconductor.tcl]]
package ifneeded tresd::transresistor  0.1 [list source [file join $dir transresistor.tcl]]
package ifneeded tresd::area           0.1 [list source [file join $dir area.tcl]]
package ifneeded tresd::bias           0.1 [list source [file join $dir bias.tcl]]
package ifneeded tresd::capacitor      0.1 [list source [file join $dir capacitor.tcl]]
package ifneeded tresd::filter         0.1 [list source [file join $dir filter.tcl]]
package ifneeded tresd::matching       0.1 [list source [file join $dir matching.tcl]]
