source [file join [file dirname [info script]] helpers.tcl]

test response-known-bandpass {f0 and Q of a written bandpass within 5 %} -body {
    set freqs [sweep 150e6 250e6 0.5e6]
    set gains [bandpass 203e6 21 10.0 $freqs]
    set peak [matis::response::peak $freqs $gains]
    set q [matis::response::q $freqs $gains $peak]
    list [expr {abs([dict get $peak f] / 203e6 - 1) < 0.05}] [expr {abs($q / 21.0 - 1) < 0.05}] \
        [expr {abs([dict get $peak gain_db] - 20.0) < 0.1}]
} -result {1 1 1}

test response-q-not-halved {a Q of 46 is not taken for 23} -body {
    set freqs [sweep 150e6 250e6 0.25e6]
    set gains [bandpass 200e6 46 1.0 $freqs]
    set peak [matis::response::peak $freqs $gains]
    expr {abs([matis::response::q $freqs $gains $peak] / 46.0 - 1) < 0.05}
} -result 1

test response-gain-at {gain at 230 MHz of a Q 23 bandpass: 20 log10 of its magnitude} -body {
    set freqs [sweep 150e6 250e6 0.5e6]
    set gains [bandpass 200e6 23 1.0 $freqs]
    set x [expr {230.0 / 200.0}]
    set expected [expr {-10 * log10(1 + pow(23 * ($x - 1 / $x), 2))}]
    expr {abs([matis::response::gain_db $freqs $gains 230e6] - $expected) < 0.01}
} -result 1

test response-drop-sides {the drop below and above the peak are told apart} -body {
    set freqs [sweep 150e6 250e6 0.5e6]
    set gains [bandpass 205e6 23 1.0 $freqs]
    set below [matis::response::gain_db $freqs $gains 197.5e6]
    set above [matis::response::gain_db $freqs $gains 202.5e6]
    expr {$below < $above}
} -result 1

test response-polarity-right {an in-phase peak passes the polarity check} -body {
    set freqs [sweep 150e6 250e6 0.5e6]
    matis::response::check_polarity [matis::response::peak $freqs [bandpass 200e6 23 1.0 $freqs]]
} -result {}

test response-swapped-pair {a swapped differential pair is caught at the peak} -body {
    set freqs [sweep 150e6 250e6 0.5e6]
    matis::response::check_polarity [matis::response::peak $freqs [bandpass 200e6 23 1.0 $freqs -1]]
} -returnCodes error -match glob -result {*swapped*}

test response-swapped-pair-from-raw {the resonance read with inp and inn swapped is caught} -body {
    set dir [runCase resonance.spice]
    set plot [lindex [matis::raw::read [file join $dir resonance.raw]] 0]
    set gains [caseGain $plot v(inn) v(inp)]
    matis::response::check_polarity [matis::response::peak [matis::raw::axis $plot] $gains]
} -returnCodes error -match glob -result {*swapped*}

test response-edge-peak {a peak at the edge of the window is no peak} -body {
    set freqs [sweep 150e6 250e6 0.5e6]
    matis::response::peak $freqs [bandpass 300e6 23 1.0 $freqs]
} -returnCodes error -match glob -result {*no peak*}

test response-outside {a gain outside the sweep is refused} -body {
    set freqs [sweep 150e6 250e6 0.5e6]
    matis::response::gain_db $freqs [bandpass 200e6 23 1.0 $freqs] 260e6
} -returnCodes error -match glob -result {*outside*}

cleanScratch
cleanupTests
