source [file join [file dirname [info script]] helpers.tcl]

proc ramp {step stop} {
    set times {}
    for {set i 0} {$i * $step <= $stop * (1 + 1e-12)} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

test startup-reach {a 200 ns ramp reaches 90 % at 180 ns} -body {
    set times [ramp 1e-9 300e-9]
    set values [lmap t $times {expr {$t < 200e-9 ? 1.2 * $t / 200e-9 : 1.2}}]
    expr {abs([matis::startup::reach $times $values 1.08] - 180e-9) < 1.1e-9}
} -result 1

test startup-settle-known {a condition that holds from 300 ns settles 120 ns after 180 ns} -body {
    set times [ramp 1e-9 400e-9]
    set conditions [lmap t $times {expr {$t >= 300e-9}}]
    expr {abs([matis::startup::settle $times $conditions 180e-9 400e-9] - 120e-9) < 1.1e-9}
} -result 1

test startup-settle-last-entry {a condition that holds, drops out and holds again settles at the second entry} -body {
    set times [ramp 1e-9 400e-9]
    set conditions [lmap t $times {expr {($t >= 200e-9 && $t < 250e-9) || $t >= 320e-9}}]
    expr {abs([matis::startup::settle $times $conditions 180e-9 400e-9] - 140e-9) < 1.1e-9}
} -result 1

test startup-never {a core stuck at zero never settles and fails} -body {
    set times [ramp 1e-9 400e-9]
    set current [lmap t $times {expr {0.0}}]
    set conditions [lmap i $current {expr {$i >= 0.9 * 100e-6}}]
    matis::startup::settle $times $conditions 180e-9 400e-9
} -returnCodes error -match glob -result {*never settles*}

test startup-ripple {peak-to-peak of a 1 mV amplitude ring is 2 mV} -body {
    set times [ramp 0.05e-9 1e-6]
    set values [lmap t $times {expr {1e-3 * sin(2 * acos(-1) * 200e6 * $t)}}]
    expr {abs([matis::startup::peak_to_peak $times $values 800e-9 1e-6] - 2e-3) < 1e-5}
} -result 1

cleanScratch
cleanupTests
