package ifneeded habsize 0.1 [list apply {{dir} {
    foreach file {habsize.tcl sizes.tcl netlist.tcl spice.tcl table.tcl spec.tcl size.tcl bench.tcl charac.tcl cut.tcl noise.tcl benches.tcl budget.tcl dummies.tcl parasitics.tcl} {
        source [file join $dir $file]
    }
    package provide habsize 0.1
}} $dir]
