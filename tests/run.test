source [file join [file dirname [info script]] helpers.tcl]

proc inFolder {name body} {
    set dir [file join [configure -tmpdir] $name]
    file mkdir $dir
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $dir
    try {
        uplevel 1 $body
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
}

test run-good-deck {a deck that writes its raw file passes} -body {
    inFolder good {
        matis::run::deck good "good deck\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nwrite good.raw v(a)\n.endc\n.end\n" good.raw
        set plot [lindex [matis::raw::read [file join [matis::run::folder] good.raw]] 0]
        matis::raw::vector $plot v(a)
    }
} -match glob -result {1.0*}

test run-error-deck {an ngspice error fails the run} -body {
    inFolder error {
        matis::run::deck bad "bad deck\nR1 a 0 1k\nX1 a 0 no_such_cell\n.control\nop\nwrite bad.raw v(a)\n.endc\n.end\n" bad.raw
    }
} -returnCodes error -match glob -result {*ngspice*}

test run-missing-output {a deck that writes no raw file fails} -body {
    inFolder silent {
        matis::run::deck silent "silent deck\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\n.endc\n.end\n" silent.raw
    }
} -returnCodes error -match glob -result {*wrote no silent.raw*}

test run-failed-measure {a failed measure fails the run} -body {
    inFolder measure {
        matis::run::deck measure "measure deck\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\ntran 1n 10n\nmeas tran x when v(a)=5\n.endc\n.end\n" {}
    }
} -returnCodes error -match glob -result {*reported*}

test run-no-header {a command bench outside signoff fails} -body {
    set saved [array get ::env SIGNOFF_HEADER]
    unset -nocomplain ::env(SIGNOFF_HEADER)
    try {
        matis::run::preamble
    } finally {
        array set ::env $saved
    }
} -returnCodes error -match glob -result {*SIGNOFF_HEADER*}

test run-figure-nan {a figure that is not a number is not printed} -body {
    matis::run::figure gain_high_db nan
} -returnCodes error -match glob -result {*not a number*}

cleanScratch
cleanupTests
