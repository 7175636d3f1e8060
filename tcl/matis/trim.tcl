# Trim search: the code whose high-range peak lies nearest the target frequency.

namespace eval ::matis::trim {}

# peaks is a dict code -> peak frequency (Hz). Returns the chosen code.
proc ::matis::trim::nearest {peaks target} {
    if {[dict size $peaks] == 0} {
        error "trim search found no peak in its window"
    }
    set best {}
    set distance Inf
    foreach code [lsort -integer [dict keys $peaks]] {
        set f [dict get $peaks $code]
        if {![string is double -strict $f]} {
            error "trim search has no peak frequency for code $code"
        }
        if {abs($f - $target) < $distance} {
            set distance [expr {abs($f - $target)}]
            set best $code
        }
    }
    return $best
}

# Peak frequency of each code from a list of AC plots, one a code in code order, with the
# differential output and input vectors named.
proc ::matis::trim::peaks {plots codes outp outn inp inn} {
    if {[llength $plots] != [llength $codes]} {
        error "trim search expected [llength $codes] AC plots and found [llength $plots]"
    }
    set peaks [dict create]
    foreach plot $plots code $codes {
        set gains [::matis::response::divide \
                       [::matis::response::difference [::matis::raw::vector $plot $outp] [::matis::raw::vector $plot $outn]] \
                       [::matis::response::difference [::matis::raw::vector $plot $inp] [::matis::raw::vector $plot $inn]]]
        if {[catch {::matis::response::peak [::matis::raw::axis $plot] $gains} peak]} {
            error "trim search, code $code: $peak"
        }
        dict set peaks $code [dict get $peak f]
    }
    return $peaks
}

# Spread of a few peak frequencies (max minus min) as a percentage of a reference, for
# f0 at a fixed code over the supply or temperature.
proc ::matis::trim::spread_pct {freqs reference} {
    if {[llength $freqs] < 2} {
        error "a spread needs two frequencies or more"
    }
    foreach f [concat $freqs [list $reference]] {
        if {![string is double -strict $f] || $f != $f || $f <= 0} {
            error "peak frequency '$f' is not a positive number"
        }
    }
    set sorted [lsort -real $freqs]
    return [expr {100.0 * ([lindex $sorted end] - [lindex $sorted 0]) / $reference}]
}
