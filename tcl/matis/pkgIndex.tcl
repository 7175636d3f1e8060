package ifneeded matis 0.1 [list apply {{dir} {
    foreach file {raw response spectrum trim worst run chain startup model} {
        source [file join $dir $file.tcl]
    }
    package provide matis 0.1
}} $dir]
