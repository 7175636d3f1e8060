lappend auto_path [file join [file dirname [info script]] .. tcl]
package require matis

set codes {0 16 31}
set supplies {1.08 1.2 1.32}
set temperatures {0 27 70}

set labels {}
foreach code $codes {
    foreach supply $supplies {
        lappend labels "code $code at $supply V"
    }
}
foreach code $codes {
    foreach celsius $temperatures {
        lappend labels "code $code at $celsius C"
    }
}
set plots [matis::raw::read [file join [matis::run::folder] drift.raw]]
set peaks [matis::trim::peaks $plots $labels v(outp) v(outn) v(inp) v(inn)]

# SUPPLY
set shifts {}
set drops {}
foreach code $codes {
    set freqs [lmap supply $supplies {dict get $peaks "code $code at $supply V"}]
    set nominal [lindex $freqs 1]
    lappend shifts [matis::trim::spread_pct $freqs $nominal]
    lappend drops [matis::trim::spread_pct [lrange $freqs 0 1] $nominal]
}
matis::run::figure supply_shift_pct [matis::worst::largest $shifts]
matis::run::figure supply_low_pct [matis::worst::largest $drops]

# TEMPERATURE
set drifts {}
foreach code $codes {
    set freqs [lmap celsius $temperatures {dict get $peaks "code $code at $celsius C"}]
    lappend drifts [matis::trim::spread_pct $freqs [lindex $freqs 1]]
    if {$code == 16} {
        lassign $freqs cold room hot
        set coefficient [expr {1e6 * ($hot - $cold) / $room / 70.0}]
    }
}
matis::run::figure temp_drift_pct [matis::worst::largest $drifts]
matis::run::figure temp_coeff_ppm $coefficient %.4g
