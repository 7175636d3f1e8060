# Amplitudes of a periodic waveform by a single-bin Fourier integral over whole periods.

namespace eval ::matis::spectrum {}

# Amplitude and phase (degrees, cosine reference) of harmonic k of frequency f in the
# waveform (times, values) over the window from start to start + cycles periods.
# Trapezoidal integration, so an uneven time step is allowed.
proc ::matis::spectrum::harmonic {times values f k start cycles} {
    if {[llength $times] != [llength $values]} {
        error "waveform with [llength $times] times and [llength $values] values"
    }
    if {$cycles < 1 || $f <= 0} {
        error "spectrum needs at least one whole period of a positive frequency"
    }
    set stop [expr {$start + $cycles / double($f)}]
    if {[lindex $times 0] > $start || [lindex $times end] < $stop * (1 - 1e-9)} {
        error "waveform from [lindex $times 0] to [lindex $times end] s does not cover $start to $stop s"
    }
    set w [expr {2.0 * acos(-1) * $k * $f}]
    set sumC 0.0
    set sumS 0.0
    set previous {}
    set count 0
    foreach t $times v $values {
        if {$t < $start || $t > $stop} continue
        set c [expr {$v * cos($w * $t)}]
        set s [expr {$v * sin($w * $t)}]
        if {$previous ne {}} {
            lassign $previous t0 c0 s0
            set dt [expr {$t - $t0}]
            set sumC [expr {$sumC + 0.5 * ($c + $c0) * $dt}]
            set sumS [expr {$sumS + 0.5 * ($s + $s0) * $dt}]
        }
        set previous [list $t $c $s]
        incr count
    }
    if {$count < 8 * $k * $cycles} {
        error "waveform has $count points over $cycles periods, too few for harmonic $k"
    }
    set a [expr {2.0 * $sumC / ($cycles / double($f))}]
    set b [expr {2.0 * $sumS / ($cycles / double($f))}]
    return [dict create amplitude [expr {hypot($a, $b)}] phase_deg [expr {atan2(-$b, $a) * 180.0 / acos(-1)}]]
}

# Difference of two waveforms on one time axis.
proc ::matis::spectrum::difference {plus minus} {
    lmap a $plus b $minus {expr {$a - $b}}
}

# Third harmonic relative to the fundamental, in dBc.
proc ::matis::spectrum::hd3_dbc {times values f start cycles} {
    set h1 [dict get [harmonic $times $values $f 1 $start $cycles] amplitude]
    set h3 [dict get [harmonic $times $values $f 3 $start $cycles] amplitude]
    if {$h1 <= 0} {
        error "no fundamental at $f Hz"
    }
    if {$h3 <= 0} {
        return -Inf
    }
    return [expr {20.0 * log10($h3 / $h1)}]
}
