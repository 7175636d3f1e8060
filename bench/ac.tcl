lappend auto_path [file join [file dirname [info script]] .. tcl]
package require matis

set code [matis::chain::search]

# RESPONSE AT THE TRIMMED CODE
matis::chain::ranges ac "MATIS ac at code $code" $code {lin 201 150e6 250e6}

foreach range {high low} {
    set plot [lindex [matis::raw::read [file join [matis::run::folder] ac_$range.raw]] 0]
    set freqs [matis::raw::axis $plot]
    set gains [matis::chain::gain $plot]
    set peak [matis::response::peak $freqs $gains]
    matis::response::check_polarity $peak
    set top [dict get $peak gain_db]
    matis::run::figure gain_${range}_db [matis::response::gain_db $freqs $gains 200e6]
    foreach {name f} {drop_197p5 197.5e6 drop_202p5 202.5e6 rej_170 170e6 rej_230 230e6} {
        matis::run::figure ${name}_${range}_db [expr {$top - [matis::response::gain_db $freqs $gains $f]}]
    }
    if {$range eq "high"} {
        matis::run::figure f_peak_mhz [expr {[dict get $peak f] / 1e6}]
        matis::run::figure q [matis::response::q $freqs $gains $peak]
    }
}
matis::run::figure code $code %d
