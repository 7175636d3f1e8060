# Start-up figures of transient waveforms.

namespace eval ::matis::startup {}

# First time the waveform reaches level (rising).
proc ::matis::startup::reach {times values level} {
    foreach t $times v $values {
        if {$v >= $level} {
            return $t
        }
    }
    error "waveform never reaches $level"
}

# Time from start until a condition holds for good, up to end: the condition is a list of
# 0 or 1, one a sample. It must hold at the last sample before end, and the time is taken
# at its last entry, not its first.
proc ::matis::startup::settle {times conditions start end} {
    set entered {}
    set last {}
    foreach t $times ok $conditions {
        if {$t < $start} continue
        if {$t >= $end} break
        if {$ok} {
            if {$entered eq ""} {
                set entered $t
            }
        } else {
            set entered {}
        }
        set last $t
    }
    if {$last eq ""} {
        error "no sample between $start and $end s"
    }
    if {$entered eq ""} {
        error "never settles between $start and $end s"
    }
    return [expr {$entered - $start}]
}

# Peak-to-peak of a waveform between two times.
proc ::matis::startup::peak_to_peak {times values from to} {
    set window {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend window $v
        }
    }
    if {[llength $window] < 2} {
        error "fewer than two samples between $from and $to s"
    }
    expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}
}
