source [file join [file dirname [info script]] helpers.tcl]

test worst-later-code-first {startup's later of two codes when code 0 is later} -body {
    matis::worst::largest {310.5 122.0}
} -result 310.5

test worst-later-code-second {startup's later of two codes when code 31 is later} -body {
    matis::worst::largest {122.0 310.5}
} -result 310.5

test worst-lowest-margin-orders {cmfb's lowest of three codes in every order} -body {
    set picks {}
    foreach order {{61 48 55} {48 61 55} {55 61 48} {61 55 48}} {
        lappend picks [matis::worst::smallest $order]
    }
    set picks
} -result {48 48 48 48}

test worst-largest-gap-orders {trim's largest gap in both orders of the codes} -body {
    set rising {170.0 171.8 174.1 175.9}
    list [matis::worst::largest_gap $rising] [matis::worst::largest_gap [lreverse $rising]]
} -match glob -result {2.299999* 2.299999*}

test worst-gap-unsorted {a gap is taken between sorted neighbours, not code neighbours} -body {
    matis::worst::largest_gap {170.0 175.0 172.0 174.0}
} -result 2.0

test worst-not-a-number {a figure that is not a number fails the pick} -body {
    matis::worst::largest {12.0 nan}
} -returnCodes error -match glob -result {*not a number*}

test worst-empty {an empty list fails the pick} -body {
    matis::worst::smallest {}
} -returnCodes error -match glob -result {*no value*}

cleanScratch
cleanupTests
