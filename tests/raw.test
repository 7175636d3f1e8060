source [file join [file dirname [info script]] helpers.tcl]

test raw-binary-resonance {a known resonance from a binary raw file: 200 MHz and Q 23 within 5 %} -body {
    set dir [runCase resonance.spice]
    set plot [lindex [matis::raw::read [file join $dir resonance.raw]] 0]
    set gains [caseGain $plot v(inp) v(inn)]
    set freqs [matis::raw::axis $plot]
    set peak [matis::response::peak $freqs $gains]
    set q [matis::response::q $freqs $gains $peak]
    list [expr {abs([dict get $peak f] / 200e6 - 1) < 0.05}] [expr {abs($q / 23.0 - 1) < 0.05}]
} -result {1 1}

test raw-ascii-resonance {the same resonance from the ascii raw file} -body {
    set dir [runCase resonance.spice]
    set plot [lindex [matis::raw::read [file join $dir resonance_ascii.raw]] 0]
    set gains [caseGain $plot v(inp) v(inn)]
    set freqs [matis::raw::axis $plot]
    set peak [matis::response::peak $freqs $gains]
    set q [matis::response::q $freqs $gains $peak]
    list [expr {abs([dict get $peak f] / 200e6 - 1) < 0.05}] [expr {abs($q / 23.0 - 1) < 0.05}]
} -result {1 1}

test raw-binary-equals-ascii {both forms give the same peak} -body {
    set dir [runCase resonance.spice]
    set peaks {}
    foreach name {resonance.raw resonance_ascii.raw} {
        set plot [lindex [matis::raw::read [file join $dir $name]] 0]
        lappend peaks [dict get [matis::response::peak [matis::raw::axis $plot] [caseGain $plot v(inp) v(inn)]] f]
    }
    expr {abs([lindex $peaks 0] - [lindex $peaks 1]) < 1.0}
} -result 1

test raw-truncated-binary {a binary raw file cut short fails} -body {
    set dir [runCase resonance.spice]
    set chan [open [file join $dir resonance.raw] rb]
    set data [read $chan]
    close $chan
    set cut [file join $dir truncated.raw]
    set chan [open $cut wb]
    puts -nonewline $chan [string range $data 0 end-1000]
    close $chan
    matis::raw::read $cut
} -returnCodes error -match glob -result {*truncated*}

test raw-truncated-ascii {an ascii raw file cut short fails} -body {
    set dir [runCase resonance.spice]
    set chan [open [file join $dir resonance_ascii.raw] rb]
    set data [read $chan]
    close $chan
    set cut [file join $dir truncated_ascii.raw]
    set chan [open $cut wb]
    puts -nonewline $chan [string range $data 0 [expr {[string length $data] / 2}]]
    close $chan
    matis::raw::read $cut
} -returnCodes error -match glob -result {*raw file*}

test raw-truncated-header {a header cut off before its data fails} -body {
    set path [file join [configure -tmpdir] header_only.raw]
    set chan [open $path wb]
    puts -nonewline $chan "Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Po"
    close $chan
    matis::raw::read $path
} -returnCodes error -match glob -result {*truncated*}

test raw-promised-points {a file promising more points than it holds fails} -body {
    set path [file join [configure -tmpdir] short.raw]
    writeRaw $path {time v(a)} {{0 1e-9 2e-9} {0 1 0}} 4
    matis::raw::read $path
} -returnCodes error -match glob -result {*truncated*}

test raw-missing {a missing raw file fails} -body {
    matis::raw::read [file join [configure -tmpdir] no_such.raw]
} -returnCodes error -match glob -result {*missing*}

test raw-garbled {a garbled raw file fails} -body {
    matis::raw::read [file join $casesDir garbled.raw]
} -returnCodes error -match glob -result {*raw file*}

test raw-empty {an empty raw file fails} -body {
    set path [file join [configure -tmpdir] empty.raw]
    close [open $path w]
    matis::raw::read $path
} -returnCodes error -match glob -result {*empty*}

test raw-no-vector {asking for a vector that is not there fails} -body {
    set path [file join [configure -tmpdir] small.raw]
    writeRaw $path {time v(a)} {{0 1e-9} {0 1}}
    matis::raw::vector [lindex [matis::raw::read $path] 0] v(b)
} -returnCodes error -match glob -result {*no vector v(b)*}

test raw-written-values {values written in binary come back exactly} -body {
    set path [file join [configure -tmpdir] values.raw]
    writeRaw $path {time v(a)} {{0 1e-9 2e-9} {0.5 -1.25 3.0}}
    matis::raw::vector [lindex [matis::raw::read $path] 0] v(a)
} -result {0.5 -1.25 3.0}

cleanScratch
cleanupTests
