source [file join [file dirname [info script]] helpers.tcl]

# T = a0 / ((1 + s/p1)(1 + s/p2)) on a log sweep, written here.
proc twoPole {a0 p1 p2 {sign 1}} {
    set freqs {}
    set loop {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e3 * pow(10, $i * 8.0 / 400)}]
        lappend freqs $f
        set x1 [expr {$f / $p1}]
        set x2 [expr {$f / $p2}]
        set dre [expr {1 - $x1 * $x2}]
        set dim [expr {$x1 + $x2}]
        set den [expr {$dre * $dre + $dim * $dim}]
        lappend loop [list [expr {$sign * $a0 * $dre / $den}] [expr {-$sign * $a0 * $dim / $den}]]
    }
    list $freqs $loop
}

# The exact margin of that loop from its crossover.
proc exactMargin {a0 p1 p2} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set m [expr {$a0 / sqrt((1 + pow($f / $p1, 2)) * (1 + pow($f / $p2, 2)))}]
        if {$m > 1} { set low $f } else { set high $f }
    }
    expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}
}

test margin-known {a two-pole loop's margin within 1 degree of the exact one} -body {
    lassign [twoPole 100 1e5 50e6] freqs loop
    expr {abs([matis::response::phase_margin $freqs $loop] - [exactMargin 100 1e5 50e6]) < 1}
} -result 1

test margin-low {a loop with its second pole close in has a low margin} -body {
    lassign [twoPole 1000 1e5 5e6] freqs loop
    set pm [matis::response::phase_margin $freqs $loop]
    list [expr {$pm < 45}] [expr {abs($pm - [exactMargin 1000 1e5 5e6]) < 1}]
} -result {1 1}

test margin-sign {a loop of the wrong sign is positive feedback and fails} -body {
    lassign [twoPole 100 1e5 50e6 -1] freqs loop
    matis::response::phase_margin $freqs $loop
} -returnCodes error -match glob -result {*positive feedback*}

test margin-no-gain {a loop gain below 1 has no crossover and fails} -body {
    lassign [twoPole 0.5 1e5 50e6] freqs loop
    matis::response::phase_margin $freqs $loop
} -returnCodes error -match glob -result {*no crossover*}

cleanScratch
cleanupTests
