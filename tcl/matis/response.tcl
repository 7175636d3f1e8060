# Frequency-response figures of a complex transfer function sampled on a frequency axis.

namespace eval ::matis::response {}

proc ::matis::response::Magnitude {value} {
    lassign $value re im
    return [expr {hypot($re, $im)}]
}

proc ::matis::response::Db {value} {
    set magnitude [Magnitude $value]
    if {$magnitude <= 0} {
        error "zero magnitude has no level in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# Ratio of two complex lists, point by point.
proc ::matis::response::divide {numerator denominator} {
    if {[llength $numerator] != [llength $denominator]} {
        error "transfer function from vectors of unequal length"
    }
    set result {}
    foreach a $numerator b $denominator {
        lassign $a ar ai
        lassign $b br bi
        set den [expr {$br * $br + $bi * $bi}]
        if {$den == 0} {
            error "transfer function divides by a zero input"
        }
        lappend result [list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]]
    }
    return $result
}

# Difference of two complex lists (a differential voltage).
proc ::matis::response::difference {plus minus} {
    if {[llength $plus] != [llength $minus]} {
        error "differential pair of unequal length"
    }
    set result {}
    foreach a $plus b $minus {
        lappend result [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
    }
    return $result
}

proc ::matis::response::CheckAxis {freqs gains} {
    if {[llength $freqs] != [llength $gains] || [llength $freqs] < 3} {
        error "response needs at least three points with one gain each"
    }
}

# Gain in dB at frequency f, linear interpolation of the magnitude between points.
proc ::matis::response::gain_db {freqs gains f} {
    CheckAxis $freqs $gains
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$f < $first || $f > $last} {
        error "frequency $f lies outside the sweep $first to $last"
    }
    set n [llength $freqs]
    for {set i 1} {$i < $n} {incr i} {
        set f1 [lindex $freqs $i]
        if {$f1 >= $f} {
            set f0 [lindex $freqs [expr {$i - 1}]]
            set m0 [Magnitude [lindex $gains [expr {$i - 1}]]]
            set m1 [Magnitude [lindex $gains $i]]
            set t [expr {$f1 == $f0 ? 0.0 : ($f - $f0) / ($f1 - $f0)}]
            set magnitude [expr {$m0 + $t * ($m1 - $m0)}]
            if {$magnitude <= 0} {
                error "zero gain at $f"
            }
            return [expr {20.0 * log10($magnitude)}]
        }
    }
    error "frequency $f not found in the sweep"
}

# Phase in degrees at the sample nearest f.
proc ::matis::response::phase_deg {freqs gains f} {
    CheckAxis $freqs $gains
    set best 0
    set distance Inf
    set i 0
    foreach x $freqs {
        if {abs($x - $f) < $distance} {
            set distance [expr {abs($x - $f)}]
            set best $i
        }
        incr i
    }
    lassign [lindex $gains $best] re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

# The peak: a dict with f (Hz, parabolic in dB over the three highest points), gain_db,
# phase_deg and index. A peak on the first or last point is no peak in the window.
proc ::matis::response::peak {freqs gains} {
    CheckAxis $freqs $gains
    set best -1
    set bestDb -Inf
    set i 0
    foreach g $gains {
        set level [Db $g]
        if {$level > $bestDb} {
            set bestDb $level
            set best $i
        }
        incr i
    }
    if {$best == 0 || $best == [llength $gains] - 1} {
        error "no peak inside the sweep [lindex $freqs 0] to [lindex $freqs end] Hz (highest gain at its edge)"
    }
    set y0 [Db [lindex $gains [expr {$best - 1}]]]
    set y1 $bestDb
    set y2 [Db [lindex $gains [expr {$best + 1}]]]
    set x0 [lindex $freqs [expr {$best - 1}]]
    set x1 [lindex $freqs $best]
    set x2 [lindex $freqs [expr {$best + 1}]]
    # vertex of the parabola through the three points
    set den [expr {($x0 - $x1) * ($x0 - $x2) * ($x1 - $x2)}]
    set a [expr {($x2 * ($y1 - $y0) + $x1 * ($y0 - $y2) + $x0 * ($y2 - $y1)) / $den}]
    set b [expr {($x2 * $x2 * ($y0 - $y1) + $x1 * $x1 * ($y2 - $y0) + $x0 * $x0 * ($y1 - $y2)) / $den}]
    set c [expr {$y1 - $a * $x1 * $x1 - $b * $x1}]
    if {$a < 0} {
        set f [expr {-$b / (2.0 * $a)}]
        set level [expr {$c - $b * $b / (4.0 * $a)}]
    } else {
        set f $x1
        set level $y1
    }
    lassign [lindex $gains $best] re im
    return [dict create f $f gain_db $level index $best \
                phase_deg [expr {atan2($im, $re) * 180.0 / acos(-1)}]]
}

# Refuses a peak whose phase is more than 90 degrees from zero: the differential output
# must be in phase with the differential input at the peak.
proc ::matis::response::check_polarity {peak} {
    set phase [dict get $peak phase_deg]
    if {abs($phase) > 90.0} {
        error [format "output is inverted at the peak (phase %.1f degrees): a differential pair is swapped" $phase]
    }
}

# The frequency below (side -1) or above (side +1) the peak where the gain is level dB,
# by linear interpolation in dB.
proc ::matis::response::crossing {freqs gains peak level side} {
    set i [dict get $peak index]
    set n [llength $freqs]
    while 1 {
        set j [expr {$i + $side}]
        if {$j < 0 || $j >= $n} {
            error "the response does not fall to $level dB [expr {$side < 0 ? {below} : {above}}] the peak inside the sweep"
        }
        set yi [Db [lindex $gains $i]]
        set yj [Db [lindex $gains $j]]
        if {$yj <= $level} {
            set xi [lindex $freqs $i]
            set xj [lindex $freqs $j]
            return [expr {$xi + ($level - $yi) * ($xj - $xi) / ($yj - $yi)}]
        }
        set i $j
    }
}

# Q from the -3 dB points around the peak.
proc ::matis::response::q {freqs gains peak} {
    set level [expr {[dict get $peak gain_db] - 10.0 * log10(2.0)}]
    set low [crossing $freqs $gains $peak $level -1]
    set high [crossing $freqs $gains $peak $level 1]
    return [expr {[dict get $peak f] / ($high - $low)}]
}

# Phase margin in degrees of a loop gain T, defined so that the closed loop is A/(1 + T):
# 180 plus the phase of T, unwrapped from the first point, where |T| first falls through 1.
proc ::matis::response::phase_margin {freqs loop} {
    CheckAxis $freqs $loop
    set pi [expr {acos(-1)}]
    set phases {}
    set previous {}
    foreach value $loop {
        lassign $value re im
        set phase [expr {atan2($im, $re)}]
        if {$previous ne ""} {
            while {$phase - $previous > $pi} { set phase [expr {$phase - 2 * $pi}] }
            while {$phase - $previous < -$pi} { set phase [expr {$phase + 2 * $pi}] }
        }
        lappend phases $phase
        set previous $phase
    }
    if {abs([lindex $phases 0]) > $pi / 2} {
        error "loop gain is negative at [lindex $freqs 0] Hz: the loop is positive feedback there"
    }
    set n [llength $freqs]
    if {[Magnitude [lindex $loop 0]] < 1.0} {
        error "loop gain is below 1 at [lindex $freqs 0] Hz, so there is no crossover"
    }
    for {set i 1} {$i < $n} {incr i} {
        set m1 [Magnitude [lindex $loop $i]]
        if {$m1 < 1.0} {
            set m0 [Magnitude [lindex $loop [expr {$i - 1}]]]
            set t [expr {log($m0) / (log($m0) - log($m1))}]
            set phase [expr {[lindex $phases [expr {$i - 1}]] + $t * ([lindex $phases $i] - [lindex $phases [expr {$i - 1}]])}]
            return [expr {180.0 + $phase * 180.0 / $pi}]
        }
    }
    error "loop gain stays above 1 up to [lindex $freqs end] Hz"
}
