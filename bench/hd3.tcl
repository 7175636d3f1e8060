lappend auto_path [file join [file dirname [info script]] .. tcl]
package require matis

set code [matis::chain::search]
# The chain settles with Q/(pi f0), about 39 ns at Q 24.4, so 240 ns is six time constants,
# and 16 periods after it are analysed. With 20 ps steps to 320 ns this bench gave -58.13 dBc
# at tt; with 10 ps steps to 400 ns and the analysis from 320 ns it gave -58.77 dBc (same
# netlist and code, run by a copy of this bench), so the shorter run reads 0.6 dB high.
set f 200e6
set start 240e-9
set cycles 16
set target 100.0

# GAIN FROM THE EMF IN LOW RANGE
set text [matis::chain::netlist "MATIS hd3 gain at code $code" "dc 0 ac 1" [list code $code range_high 0]]
append text ".control\nac lin 3 199e6 201e6\nwrite hd3_gain.raw v(emf) v(inn) v(outp) v(outn)\n.endc\n.end\n"
matis::run::deck hd3_gain $text hd3_gain.raw
set plot [lindex [matis::raw::read [file join [matis::run::folder] hd3_gain.raw]] 0]
set gains [matis::response::divide \
               [matis::response::difference [matis::raw::vector $plot v(outp)] [matis::raw::vector $plot v(outn)]] \
               [matis::response::difference [matis::raw::vector $plot v(emf)] [matis::raw::vector $plot v(inn)]]]
set gain [expr {pow(10, [matis::response::gain_db [matis::raw::axis $plot] $gains 200e6] / 20.0)}]

# Output peak-to-peak and HD3 of one transient at EMF amplitude a.
proc level {name amplitude} {
    global code f start cycles
    set text [matis::chain::netlist "MATIS hd3 $name at code $code" "dc 0 sin(0 {emf_amp} 200e6)" \
                  [list code $code range_high 0 emf_amp $amplitude]]
    append text ".control\ntran 20p 320n 0 20p\nlinearize v(outp) v(outn)\nwrite $name.raw v(outp) v(outn)\n.endc\n.end\n"
    matis::run::deck $name $text $name.raw
    set plot [lindex [matis::raw::read [file join [matis::run::folder] $name.raw]] 0]
    set times [matis::raw::axis $plot]
    set out [matis::spectrum::difference [matis::raw::vector $plot v(outp)] [matis::raw::vector $plot v(outn)]]
    set stop [expr {$start + $cycles / $f}]
    set window {}
    foreach t $times v $out {
        if {$t >= $start && $t <= $stop} {
            lappend window $v
        }
    }
    set pp [expr {([tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]) * 1e3}]
    list $pp [matis::spectrum::hd3_dbc $times $out $f $start $cycles]
}

# DRIVE LEVEL
# The first drive comes from the small-signal gain. Compression lowers the fundamental, so
# a secant step through the origin and the first point sets the second drive, and a third
# through the first two points follows when the second lands more than 2 % off 100 mVpp.
set first [expr {$target / 2e3 / $gain}]
lassign [level hd3_first $first] pp1
set second [expr {$first * $target / $pp1}]
lassign [level hd3_second $second] pp2 hd3
if {abs($pp2 - $target) > 0.02 * $target && $pp2 != $pp1} {
    set third [expr {$second + ($target - $pp2) * ($second - $first) / ($pp2 - $pp1)}]
    lassign [level hd3_third $third] pp2 hd3
}

matis::run::figure hd3_dbc $hd3
matis::run::figure out_mvpp $pp2
matis::run::figure code $code %d
