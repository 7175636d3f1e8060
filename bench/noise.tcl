lappend auto_path [file join [file dirname [info script]] .. tcl]
package require matis

set code [matis::chain::search]

# GAIN AND OUTPUT NOISE AT 200 MHZ
# onoise is divided by the gain from inp - inn, not by inoise, which is referred to the EMF.
set text [matis::chain::netlist "MATIS noise at code $code" "dc 0 ac 1" [list code $code range_high 1]]
# 5 MHz steps from 150 to 250 MHz, for the density around the band in the datasheet
append text ".control\nac lin 21 150e6 250e6\nwrite noise_gain.raw v(inp) v(inn) v(outp) v(outn)\n"
append text "noise v(outp,outn) Vemf lin 21 150e6 250e6\nsetplot noise1\nwrite noise.raw onoise_spectrum\n.endc\n.end\n"
matis::run::deck noise $text {noise_gain.raw noise.raw}

set folder [matis::run::folder]
set plot [lindex [matis::raw::read [file join $folder noise_gain.raw]] 0]
set gain [expr {pow(10, [matis::response::gain_db [matis::raw::axis $plot] [matis::chain::gain $plot] 200e6] / 20.0)}]
set plot [lindex [matis::raw::read [file join $folder noise.raw]] 0]
set at -1
set i 0
foreach f [matis::raw::axis $plot] {
    if {abs($f - 200e6) < 1.0} {
        set at $i
    }
    incr i
}
if {$at < 0} {
    error "noise plot has no point at 200 MHz"
}
set density [lindex [matis::raw::vector $plot onoise_spectrum] $at]
if {[llength $density] == 2} {
    set density [lindex $density 0]
}
matis::run::figure irn_nv [expr {$density / $gain * 1e9}]
matis::run::figure code $code %d
