# zi package index

package ifneeded zi 0.1 [list source [file join $dir zi.tcl]]
