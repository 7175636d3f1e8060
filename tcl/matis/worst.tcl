# Picks of the worst of several results.

namespace eval ::matis::worst {}

proc ::matis::worst::Check {values what} {
    if {[llength $values] == 0} {
        error "no $what to pick from"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "$what '$value' is not a number"
        }
    }
}

# The largest value (startup's later code, trim's largest gap).
proc ::matis::worst::largest {values} {
    Check $values value
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

# The smallest value (cmfb's lowest phase margin over codes).
proc ::matis::worst::smallest {values} {
    Check $values value
    set best [lindex $values 0]
    foreach value $values {
        if {$value < $best} {
            set best $value
        }
    }
    return $best
}

# The largest gap between neighbouring values once sorted.
proc ::matis::worst::largest_gap {values} {
    Check $values value
    if {[llength $values] < 2} {
        error "a gap needs two values"
    }
    set sorted [lsort -real $values]
    set gaps {}
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        lappend gaps [expr {$high - $low}]
    }
    return [largest $gaps]
}
