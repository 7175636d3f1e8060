lappend auto_path [file join [file dirname [info script]] .. tcl]
package require matis

set code [matis::chain::search]

# POLARITY AND AC REFERENCE
# The peak must be in phase; the transient's phase at 200 MHz is then held to the AC phase
# there, which is far from zero at a corner whose peak the code cannot bring to 200 MHz.
set text [matis::chain::netlist "MATIS tran polarity at code $code" "dc 0 ac 1" [list code $code]]
append text ".control\nset appendwrite\n"
foreach level {1 0} {
    append text "alterparam range_high=$level\nreset\nac lin 201 100e6 350e6\nwrite tran_ac.raw v(inp) v(inn) v(outp) v(outn)\n"
}
append text ".endc\n.end\n"
matis::run::deck tran_ac $text tran_ac.raw
set acPhase {}
foreach plot [matis::raw::read [file join [matis::run::folder] tran_ac.raw]] range {high low} {
    set freqs [matis::raw::axis $plot]
    set gains [matis::chain::gain $plot]
    matis::response::check_polarity [matis::response::peak $freqs $gains]
    dict set acPhase $range [matis::response::phase_deg $freqs $gains 200e6]
}

# 200 MHZ THROUGH THE COIL
# The EMF keeps the output near 33 mVpp (high range) and 38 mVpp (low range) at tt. The biquad's
# peak moves down as its pairs' gm compresses with the swing, and at ff and 0 C, where the high
# range gives 48 dB, 12 uV put 64 mVpp out and the phase 42 degrees from the AC phase; at 8 uV it
# is 22 degrees (sim/crossings.toml, fast_cold, scratch copies of this bench).
# The tank and the biquad settle with about 19 ns and Q/(pi f0), 36 ns at Q 22.4 (tt), so 240 ns
# is more than six of the slower one, and the 80 ns (16 periods) after it are measured. At tt this
# bench gave 44.99 and 19.17 dB (clean-clone CI run of d3cef38); 20 ps steps to 400 ns, measured
# from 320 ns, gave 45.00 and 19.17 dB (same netlist and code, `signoff sim` of a copy of this bench).
set f 200e6
set start 240e-9
set cycles 16
set text [matis::chain::netlist "MATIS tran at code $code" "dc 0 sin(0 {emf_amp} 200e6)" [list code $code emf_amp 8u]]
append text ".control\n"
foreach {range level amplitude} {high 1 8u low 0 180u} {
    append text "alterparam range_high=$level\nalterparam emf_amp=$amplitude\nreset\n"
    append text "tran 25p 320n 0 25p\nlinearize v(inp) v(inn) v(outp) v(outn) i(Vdd)\n"
    append text "write tran_$range.raw v(inp) v(inn) v(outp) v(outn) i(Vdd)\n"
}
append text ".endc\n.end\n"
matis::run::deck tran $text {tran_high.raw tran_low.raw}

foreach range {high low} {
    set plot [lindex [matis::raw::read [file join [matis::run::folder] tran_$range.raw]] 0]
    set times [matis::raw::axis $plot]
    set out [matis::spectrum::difference [matis::raw::vector $plot v(outp)] [matis::raw::vector $plot v(outn)]]
    set in [matis::spectrum::difference [matis::raw::vector $plot v(inp)] [matis::raw::vector $plot v(inn)]]
    set hout [matis::spectrum::harmonic $times $out $f 1 $start $cycles]
    set hin [matis::spectrum::harmonic $times $in $f 1 $start $cycles]
    set shift [expr {[dict get $hout phase_deg] - [dict get $hin phase_deg] - [dict get $acPhase $range]}]
    set shift [expr {fmod($shift + 540.0, 360.0) - 180.0}]
    if {abs($shift) > 30.0} {
        error [format "%s range: the transient's phase at 200 MHz is %.1f degrees from the AC phase" $range $shift]
    }
    matis::run::figure gain_${range}_db [expr {20.0 * log10([dict get $hout amplitude] / [dict get $hin amplitude])}]
    if {$range eq "high"} {
        set current 0.0
        set samples 0
        foreach t $times i [matis::raw::vector $plot i(Vdd)] {
            if {$t >= $start} {
                set current [expr {$current - $i}]
                incr samples
            }
        }
        matis::run::figure power_mw [expr {$current / $samples * $::env(SIGNOFF_VDD) * 1e3}]
    }
}
matis::run::figure code $code %d
