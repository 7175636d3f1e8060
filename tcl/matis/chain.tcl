# Decks of the whole channel around the coil model, for the command benches.

namespace eval ::matis::chain {
    variable target 200e6
    # search window and step of the trim search: 2 MHz apart with the peak interpolated; at tt it
    # picks code 15 (200.25 MHz), as the trim deck's 801-point sweep of every code does
    variable searchStart 110e6
    variable searchStop 330e6
    variable searchPoints 111
}

# The deck's netlist part: corner, cells, top level, coil fixture and the EMF source.
proc ::matis::chain::netlist {title emf {params {}}} {
    set text "$title\n[::matis::run::preamble]"
    append text ".include design/matis_top.spice\n.include bench/coil.spice\n"
    append text "Vemf emf inn $emf\n"
    foreach {name value} $params {
        append text ".param $name=$value\n"
    }
    # rshunt puts 1 pS from every node to ground: with the folded biquad's device order the
    # operating point met a singular matrix inside gmin stepping (at tt, on a node of the
    # CMFB's rppd string), which the benches refuse. 1 pS is under 1e-6 of the conductance of
    # the largest resistor in the chain (the preamplifier's 600 kOhm rhigh re-bias, 1.7 uS).
    append text ".options method=gear reltol=1e-4 rshunt=1e12\n"
    return $text
}

# Runs the chain at one code with one AC sweep (the arguments of "ac") in each range, and
# writes NAME_high.raw and NAME_low.raw in the run folder.
proc ::matis::chain::ranges {name title code sweep} {
    set text [netlist $title "dc 0 ac 1" [list code $code]]
    append text ".control\n"
    foreach {range level} {high 1 low 0} {
        append text "alterparam range_high=$level\nreset\nac $sweep\n"
        append text "write ${name}_$range.raw v(inp) v(inn) v(outp) v(outn)\n"
    }
    append text ".endc\n.end\n"
    ::matis::run::deck $name $text [list ${name}_high.raw ${name}_low.raw]
}

# Runs one high-range AC sweep for every code in one ngspice session and returns the
# dict code -> peak frequency.
proc ::matis::chain::search_peaks {{codes {}}} {
    variable searchStart
    variable searchStop
    variable searchPoints
    if {$codes eq ""} {
        for {set code 0} {$code < 32} {incr code} {
            lappend codes $code
        }
    }
    set text [netlist "MATIS trim search" "dc 0 ac 1" {range_high 1}]
    append text ".control\nset appendwrite\n"
    foreach code $codes {
        append text "alterparam code=$code\nreset\nac lin $searchPoints $searchStart $searchStop\n"
        append text "write search.raw v(inp) v(inn) v(outp) v(outn)\n"
    }
    append text ".endc\n.end\n"
    ::matis::run::deck search $text search.raw
    set plots [::matis::raw::read [file join [::matis::run::folder] search.raw]]
    return [::matis::trim::peaks $plots $codes v(outp) v(outn) v(inp) v(inn)]
}

# The code whose high-range peak lies nearest 200 MHz.
proc ::matis::chain::search {} {
    variable target
    return [::matis::trim::nearest [search_peaks] $target]
}

# Differential gain (complex list) from inp - inn to outp - outn of an AC plot.
proc ::matis::chain::gain {plot} {
    ::matis::response::divide \
        [::matis::response::difference [::matis::raw::vector $plot v(outp)] [::matis::raw::vector $plot v(outn)]] \
        [::matis::response::difference [::matis::raw::vector $plot v(inp)] [::matis::raw::vector $plot v(inn)]]
}
