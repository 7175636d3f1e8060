source [file join [file dirname [info script]] helpers.tcl]

# 200 MHz tone of amplitude a1 with a third harmonic at level dbc, sampled every step.
proc tone {a1 dbc phase3 step stop} {
    set times {}
    set values {}
    set a3 [expr {$a1 * pow(10, $dbc / 20.0)}]
    set w [expr {2 * acos(-1) * 200e6}]
    for {set i 0} {$i * $step <= $stop * (1 + 1e-12)} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$a1 * sin($w * $t) + $a3 * sin(3 * $w * $t + $phase3)}]
    }
    list $times $values
}

test spectrum-fundamental {the fundamental amplitude of a written tone} -body {
    lassign [tone 0.05 -40 0.3 10e-12 100e-9] times values
    set h [matis::spectrum::harmonic $times $values 200e6 1 50e-9 10]
    expr {abs([dict get $h amplitude] / 0.05 - 1) < 0.01}
} -result 1

test spectrum-hd3 {a third harmonic 40 dB down reads -40 dBc} -body {
    lassign [tone 0.05 -40 1.1 10e-12 100e-9] times values
    expr {abs([matis::spectrum::hd3_dbc $times $values 200e6 50e-9 10] + 40) < 0.2}
} -result 1

test spectrum-hd3-level {a third harmonic 20 dB down is not read as 40} -body {
    lassign [tone 0.05 -20 0.0 10e-12 100e-9] times values
    expr {abs([matis::spectrum::hd3_dbc $times $values 200e6 50e-9 10] + 20) < 0.2}
} -result 1

test spectrum-uneven-step {an uneven time step gives the same amplitude} -body {
    lassign [tone 0.05 -40 0.0 10e-12 110e-9] times values
    set keep {}
    set kept {}
    foreach t $times v $values {
        if {int(round($t / 10e-12)) % 3 != 1} {
            lappend keep $t
            lappend kept $v
        }
    }
    set h [matis::spectrum::harmonic $keep $kept 200e6 1 50e-9 10]
    expr {abs([dict get $h amplitude] / 0.05 - 1) < 0.01}
} -result 1

test spectrum-phase-sign {a tone and its negative are 180 degrees apart} -body {
    lassign [tone 0.05 -40 0.0 10e-12 100e-9] times values
    set negative [lmap v $values {expr {-$v}}]
    set a [dict get [matis::spectrum::harmonic $times $values 200e6 1 50e-9 10] phase_deg]
    set b [dict get [matis::spectrum::harmonic $times $negative 200e6 1 50e-9 10] phase_deg]
    set d [expr {abs($a - $b)}]
    expr {abs($d - 180) < 1}
} -result 1

test spectrum-short-window {a window past the waveform's end fails} -body {
    lassign [tone 0.05 -40 0.0 10e-12 100e-9] times values
    matis::spectrum::harmonic $times $values 200e6 1 90e-9 10
} -returnCodes error -match glob -result {*does not cover*}

cleanScratch
cleanupTests
