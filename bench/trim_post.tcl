lappend auto_path [file join [file dirname [info script]] .. tcl]
package require matis

set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}
set plots [matis::raw::read [file join [matis::run::folder] trim.raw]]
set peaks [matis::trim::peaks $plots $codes v(outp) v(outn) v(inp) v(inn)]
set freqs [lmap code $codes {expr {[dict get $peaks $code] / 1e6}}]
matis::run::figure f_min_mhz [matis::worst::smallest $freqs]
matis::run::figure f_max_mhz [matis::worst::largest $freqs]
matis::run::figure gap_max_mhz [matis::worst::largest_gap $freqs]
