source [file join [file dirname [info script]] helpers.tcl]

test trim-nearest {the code nearest 200 MHz} -body {
    matis::trim::nearest {14 196.1e6 15 198.2e6 16 200.3e6 17 202.2e6} 200e6
} -result 16

test trim-nearest-reversed {the same choice when the codes come in reverse} -body {
    matis::trim::nearest {17 202.2e6 16 200.3e6 15 198.2e6 14 196.1e6} 200e6
} -result 16

test trim-nearest-below {a code below the target can be the nearest} -body {
    matis::trim::nearest {20 199.9e6 21 201.7e6} 200e6
} -result 20

test trim-no-peak {a search with no peak fails} -body {
    matis::trim::nearest {} 200e6
} -returnCodes error -match glob -result {*no peak*}

test trim-peak-outside-window {a code whose peak lies outside the window fails the search} -body {
    set freqs {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend freqs [expr {150e6 + $i * 1e6}]
    }
    # falling gain across the window: the peak lies below it
    set plot [dict create plotname ac names {frequency v(outp) v(outn) v(inp) v(inn)} complex 1 \
                  vectors [dict create frequency [lmap f $freqs {list $f 0}] \
                               v(outp) [lmap f $freqs {list [expr {1e8 / $f}] 0}] \
                               v(outn) [lmap f $freqs {list 0 0}] \
                               v(inp) [lmap f $freqs {list 1 0}] \
                               v(inn) [lmap f $freqs {list 0 0}]]]
    matis::trim::peaks [list $plot] {7} v(outp) v(outn) v(inp) v(inn)
} -returnCodes error -match glob -result {*code 7*no peak*}

test trim-spread {spread of f0 over the supply as a share of the nominal} -body {
    format %.4f [matis::trim::spread_pct {198.0e6 200.0e6 201.0e6} 200.0e6]
} -result 1.5000

test trim-spread-order {the same spread with the frequencies in the other order} -body {
    format %.4f [matis::trim::spread_pct {201.0e6 200.0e6 198.0e6} 200.0e6]
} -result 1.5000

test trim-spread-reference {the spread scales with the reference, not the first value} -body {
    format %.4f [matis::trim::spread_pct {100.0e6 102.0e6} 200.0e6]
} -result 1.0000

test trim-spread-one {one frequency has no spread} -body {
    matis::trim::spread_pct {200.0e6} 200.0e6
} -returnCodes error -match glob -result {*two frequencies*}

test trim-spread-garbled {a missing peak fails} -body {
    matis::trim::spread_pct {200.0e6 nan} 200.0e6
} -returnCodes error -match glob -result {*not a positive number*}

test trim-spread-zero-reference {a zero reference fails} -body {
    matis::trim::spread_pct {200.0e6 201.0e6} 0
} -returnCodes error -match glob -result {*not a positive number*}

cleanScratch
cleanupTests
