package ifneeded mcml 0.1 [list apply {{dir} {
    source [file join $dir rules.tcl]
    source [file join $dir config.tcl]
    source [file join $dir sizes.tcl]
    source [file join $dir schematic.tcl]
    source [file join $dir shifter.tcl]
    source [file join $dir views.tcl]
    source [file join $dir characterise.tcl]
    source [file join $dir size.tcl]
    source [file join $dir liberty.tcl]
    if {[info commands magic::gencell] ne ""} {
        source [file join $dir draw.tcl]
        source [file join $dir frame.tcl]
        source [file join $dir devices.tcl]
        source [file join $dir build.tcl]
    }
    package provide mcml 0.1
}} $dir]
